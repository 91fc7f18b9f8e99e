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

.PHONY: all cells lef extract lib views test pytest signoff pending clean

all: cells lef extract lib

cells: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)
lib: $(LIB)

build/gds/%.gds: cells/%/layout.py cells/$$*/$$*.cdl eddy_rows/cdl.py eddy_rows/draw.py tech/template.py \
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

clean:
	rm -rf build
