# eddy-rows: `make` builds the views, `make test` runs the tests and the sign-off.
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIG = signoff/eddy_rows.toml

# cells with a layout generator
CELLS := $(sort $(notdir $(patsubst %/layout.py,%,$(wildcard cells/*/layout.py))))
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

# corners of the locked specification
CORNERS := $(shell PYTHONPATH=$(CURDIR) $(PYTHON) -m eddy_rows.library corners)
ifeq ($(strip $(CORNERS)),)
$(error no corners: $(PYTHON) -m eddy_rows.library corners printed none)
endif
LIB := $(CORNERS:%=build/lib/eddy_rows_%.lib)

.SECONDEXPANSION:

.PHONY: all cells lef extract lib block reference views test pytest signoff pending study clean

all: cells lef extract lib block

cells: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)
lib: $(LIB)

build/gds/%.gds: cells/%/layout.py cells/$$*/$$*.cdl eddy_rows/cdl.py eddy_rows/draw.py eddy_rows/tree.py tech/template.py \
		tech/sg13g2_rules.toml
	@mkdir -p $(@D)
	$(PYTHON) $< $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl cells/$$*/cell.toml eddy_rows/lef.py eddy_rows/library.py \
		eddy_rows/cdl.py
	@mkdir -p $(@D)
	$(PYTHON) eddy_rows/lef.py $< cells/$*/$*.cdl $@

# signoff's own extraction is the netlist that its checks simulate, so we characterise that one
build/extracted/%.spice: build/gds/%.gds build/lef/%.lef cells/$$*/$$*.cdl
	$(SIGNOFF) extract $(CONFIG) $*

$(LIB) &: $(EXTRACTED) $(LEF) $(CELLS:%=cells/%/cell.toml) eddy_rows/liberty.py eddy_rows/capacitance.py \
		eddy_rows/library.py eddy_rows/cdl.py signoff/eddy_rows.limits.toml
	$(PYTHON) -m eddy_rows.liberty build/lib --lef build/lef --cells $(CELLS)

# routed block
TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
# the routed block is the demonstrator's datapath
BLOCK = csa_datapath
DESCRIPTION = block/datapath.toml
THREADS ?= $(shell nproc)

block: build/block/$(BLOCK).gds build/block/report.txt build/block/area.txt

build/block/$(BLOCK).v: $(DESCRIPTION) block/generate.py block/model.py eddy_rows/library.py eddy_rows/cdl.py \
		$(wildcard cells/*/cell.toml cells/*/*.cdl)
	$(PYTHON) -m block.generate $(DESCRIPTION) $@

build/block/final.odb build/block/final.def &: build/block/$(BLOCK).v block/flow.tcl $(LEF) tech/tracks.tcl \
		tech/eddy_site.lef
	TOP=$(BLOCK) OUT=build/block NETLIST=$< TECH_LEF=$(TECH_LEF) CELL_LEFS="$(LEF)" UTILISATION=70 \
		openroad -exit -no_init -threads $(THREADS) block/flow.tcl > build/block/flow.log 2>&1 \
		|| { tail -20 build/block/flow.log; exit 1; }

build/block/$(BLOCK).gds: build/block/final.def block/merge_gds.py $(GDS) $(LEF)
	$(PYTHON) block/merge_gds.py $< $@ --top $(BLOCK) --lef $(TECH_LEF) tech/eddy_site.lef $(LEF) --gds $(GDS)

build/block/report.txt: build/block/final.def block/report.py
	$(PYTHON) block/report.py $< --lef $(LEF) --log build/block/flow.log > $@

build/block/area.txt: build/block/final.def block/area.py block/generate.py $(DESCRIPTION) $(LEF) build/static/report.txt
	$(PYTHON) -m block.area $< --lef $(LEF) --description $(DESCRIPTION) --static build/static/report.txt --out $@

# static reference slice, mapped by Yosys and ABC on the kit's typical Liberty
reference: build/static/report.txt

build/static/report.txt: reference/static.py reference/static_slice.v
	$(PYTHON) -m reference.static --out build/static --report $@

# copy the built views over the committed ones
views: lef lib
	cp $(LEF) lef/
	cp $(LIB) lib/

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# logic of the cells under study, on their schematics
study:
	$(PYTHON) -m eddy_rows.liberty build/study/lib --study study --cells csa_bit_dr pp_and_st
	$(SIGNOFF) run signoff/study.toml --only logic

clean:
	rm -rf build
