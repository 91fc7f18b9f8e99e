Routed block
============

The routed block is the demonstrator's four-by-four carry-save datapath, described below under
"Demonstrator datapath". ``block/generate.py`` writes its netlist from ``block/datapath.toml``, and
``make block`` places and routes it. The four-bit chain of ``block/chain.toml`` (four csa_sum_dr
stages and one carry-save stage, now of csa_bit_ip_dr with a pp_and_st each), which was routed before
the stage-1 cells were drawn, stays as a description that the generator's tests use.

Flow
----

``make block`` runs ``block/flow.tcl`` in OpenROAD and ``block/merge_gds.py`` in KLayout:

.. list-table::
   :header-rows: 1

   * - Step
     - Setting
   * - Libraries
     - the kit's technology LEF, ``tech/eddy_site.lef`` and the freshly built cell LEFs
   * - Floorplan
     - rows of ``eddy_site`` at 70 % core utilisation (``UTILISATION=70`` in the Makefile, as densely
       as a user would place an array), the core on the Metal1 and Metal2 track grids, the project's
       own ``tech/tracks.tcl``
   * - Taps
     - ``tapcell`` with tap_1 as tap and end cap, at most 36 um apart
   * - Power
     - Metal1 follow-pins (0.26 um) on the rails, a pair of Metal4 straps over the end caps at each
       side of the core (each a quarter of the tap_1 width, 0.24 um), Metal5 straps of 1.2 um at a
       17.64 um pitch, and no Metal2 over the cells
   * - Placement
     - global and detailed placement, then fill_1 in every gap
   * - Routing
     - signal routing on Metal2 to Metal5, Metal1 only for the pins
   * - Stream-out
     - the DEF with every cell's own GDS in place of its abstract (``build/block/csa_datapath.gds``)

``block/report.py`` reads the placed DEF and the flow log for the figures below, and
``block/render.py`` draws the picture.

Results
-------

Every figure on this page was made on the working tree of step 8 (the cells and views of the commit that
carries this page) on an 8-core machine: ``make all THREADS=6`` (``block/report.py`` and ``block/area.py`` on
``build/block/final.def`` and ``build/block/flow.log``), and then ``signoff run
signoff/eddy_rows.toml`` on that build, whose routed item gives the sign-off row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 48.48 x 49.56 um, 13 rows
   * - Cells
     - 8 csa_bit_dr, 4 csa_bit_ip_dr, 12 pp_and_st, 4 csa_sum_dr, 4 csa_carry_dr, 4 pp_and_dr, 10 inv_1,
       33 tap_1 (end caps and taps inside the rows), 241 fill_1
   * - Utilisation
     - 70 % of the core asked; 77.1 % of the rows, fillers left out, as ``block/report.py`` counts it
   * - Tap reach in the row
     - 18.96 um at most from a point of a cell to the centre of the nearest tap in its own row
       (s1_b0_carry)
   * - Routing
     - 3453 um of wire, 975 vias, 0 violations after the last detailed-routing pass
   * - Flow time
     - 5 min 55 s of detailed routing on 6 threads, beside other runs
   * - Sign-off
     - routed item passed (11 of 11 items): DRC with zero errors and LVS clean, every row cell in it

``tapcell`` places taps at most 36 um apart in a row, besides the end caps. The reach in the row is
within the kit's 20 um (LU.a) in this placement, and the routed DRC with its latch-up rule passes.

The power straps on Metal4 sit only over the end caps, a pair at each side of the core, each strap a
quarter of the cap width. A Metal1 to Metal4 via stack on a rail puts Metal2 within 0.15 um of the
cell edge, and csa_sum_dr has Metal2 of its own there (the x0 and c1 track at 0.205 um). With
straps across the cells, the first run shorted inner nodes of several csa_sum_dr instances to VDD.
Metal5 straps join the Metal4 straps of both sides, and the supply pins are on Metal5.

Demonstrator datapath
---------------------

``block/datapath.toml`` describes the demonstrator's four-by-four carry-save datapath, and
``block/model.py`` is its reference model. Stage 1 forms the partial products X[i] & Y[0] in four
pp_and_dr on PE0 and adds them to the incoming pair in four csa_sum_dr and four csa_carry_dr on PE1,
with S_IN[i] on A, C_IN[i] on B and the product on C. Stage k (2 to 4) is four pp_and_st, which form
X[i] & Y[k - 1] statically from the net that drives X_T in stage 1 and the true rail of Y, and four
carry-save bits on PE k: csa_bit_ip_dr in stage 2, whose inputs come from stage 1's domino outputs
and are low while they precharge, and csa_bit_dr in stages 3 and 4. Bit i takes A from the previous
sum one bit up and B from the previous carry of the same bit, and the top bit takes a dual-rail zero
from ports until tiehi and tielo exist. Bit 0 of each stage's sum is a product bit P[k - 1], and the
model checks

   P + 16 ((S_OUT >> 1) + C_OUT) = X Y + S_IN + C_IN

for every operand. A stage entry marked ``early`` runs on the PE of the stage before, which is how
the product row gets PE0. A description that gives neither width nor depth takes both from the model.

``tests/test_datapath.py`` writes the netlist, simulates it with iverilog and the cells' Verilog
models for every X and Y (256 pairs) with six (S_IN, C_IN) pairs (all zeros, all ones and four from
a fixed seed) and compares every cell output after each PE step with the model. The outputs of stage
1 are low while their stage precharges and those of stages 2 to 4 high, so the model gives each
output its precharge level until its own PE rises, and the value after it. Five wrongly wired copies
run beside it and each must fail: A and B of two neighbouring csa_bit_dr swapped, X of two
neighbouring pp_and_st exchanged, the rails of the top bit's dual-rail zero crossed in stage 4, a
product's rails crossed at a carry cell, and a sum cell on PE0. The simulation has no delays, so it
checks function and the precharge levels before each PE, not timing. The routed netlist is this one.

Static reference slice
----------------------

``reference/static_slice.v`` describes the datapath of ``block/model.py`` in plain Verilog without a clock.
Module ``static_slice`` (ports X, Y, S_IN, C_IN, P, S_OUT and C_OUT) holds an AND partial product and a
full adder of XOR and majority expressions in every column of every stage, and ``full_adder_bit`` is
one such carry-save bit. ``make reference``, which ``make block`` runs for the area figures, calls
``python -m reference.static --out build/static --report build/static/report.txt``, which maps each with Yosys (``synth -flatten -top``, then ``abc -liberty`` on the PDK's
``sg13g2_stdcell_typ_1p20V_25C.lib`` with the script ``+strash;&get,-n;&fraig,-x;&put;scorr;dc2;strash;dch,-f;map,-a``,
then ``opt_clean``) and reads the area from ``stat -liberty``. ``tests/test_static.py`` simulates the
mapped slice with the PDK's cell models against the model for every X and Y with six (S_IN, C_IN) pairs
and checks the area against a sum of the PDK's LEF sizes. That command with Yosys 0.69+post gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Slice
     - 885.43 um2 in 104 cells, 55.34 um2 a carry-save bit
   * - Full-adder bit
     - 54.43 um2: two nand2_1, nor2_1, nor2b_1, o21ai_1 and xnor2_1

The bit matches the plan, but the slice is 10.89 um2 (0.68 um2 a bit) above the plan's 874.54 um2.
ABC keeps 18 inv_1 (97.98 um2) in the slice, while the bit needs none.
The plan names no ABC script. This one is Yosys' own script for a Liberty with ``dretime`` left out
and ``map,-a`` in place of ``&nf``, and it was fixed before any other was tried. Two others, tried
afterwards, give 896.28 um2 (``+strash;map,-a``) and 899.94 um2 (``+strash;dch,-f;map,-a``) for
the slice and the same 54.43 um2 for the bit, so the figure above is the smallest of the three.
The measured figures replace the plan's estimates in the area figures below.

Area
----

``block/area.py`` reads the placed DEF, the cells' LEF sizes and the datapath description, divides
the datapath cell area (the product, sum and carry cells) by the number of carry-save bits, and gives
each stage's bit beside it. ``make block`` passes it the report of the static slice above as its
references. On the routed datapath of the run above (``build/block/area.txt``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Datapath cells
     - 8 csa_bit_dr, 4 csa_bit_ip_dr, 12 pp_and_st, 4 csa_carry_dr, 4 csa_sum_dr, 4 pp_and_dr
   * - Datapath area
     - 1010.42 um2 over 16 carry-save bits
   * - Area a bit
     - 63.15 um2, 1.14 of the measured static slice's 55.34 um2 a bit
   * - Stage-1 bit (pp_and_dr, csa_sum_dr, csa_carry_dr)
     - 69.15 um2 (97.37 um2 before step 8)
   * - Stage-2 bit (pp_and_st, csa_bit_ip_dr)
     - 64.92 um2
   * - Stage-3 and stage-4 bit, the array bit (pp_and_st, csa_bit_dr)
     - 59.27 um2, 1.09 of the measured full-adder bit's 54.43 um2

A hand sum of the LEF sizes gives the same area: 8 x 52.2144 + 4 x 57.8592 + 12 x 7.056 +
4 x 25.4016 + 4 x 29.6352 + 4 x 14.112 = 1010.42 um2. Step 8 took stage 1 from 69 to 49 sites a bit
(csa_carry_dr 18, pp_and_dr 10, csa_sum_dr still 21). The array bit is 42 sites (37 + 5) against the
plan's 34, so the area row stays on the miss list (``eddy_rows:spec:area_per_bit``). Against the folded cell's datapath (76.20 um2 a bit, with
csa_bit_dr at 69.15 um2) the block is 13.05 um2 a bit smaller, and the array bit 9.88 um2.

The router reaches every csa_sum_dr pin through the access points listed in ``doc/cells.rst``, and
every input pin of the other domino and dynamic cells on a gate contact that sits on a Metal2 track.
The first run of step 7 stopped in pin access (DRT-0085) on csa_bit_dr and csa_bit_ip_dr, whose two
pins of each cross-coupled pair could be reached only on one Metal2 column, 0.42 um apart; the pair's
false rail then moved to track 4 (``doc/cells.rst``). Those cells cover
their lanes with Metal3 OBS, so router wires cross them on the edge tracks, on Metal4 and Metal5, or
go round them. The
first runs stopped on A_F (no access point), and later ones left Metal2 spacing errors where the
router stretched its Metal2 at a pin (the kit's Metal2 area rule) into the cell's Metal2 drops.
Both were mended in the cell.

.. image:: pictures/csa_datapath.png
   :alt: the routed datapath, drawn by block/render.py

``block/render.py build/block/csa_datapath.gds doc/pictures/csa_datapath.png --size 700`` draws
the picture with the kit's layer colours.
