Routed block
============

The routed block is the demonstrator's four-by-four carry-save datapath, described below under
"Demonstrator datapath". ``block/generate.py`` writes its netlist from ``block/datapath.toml``, and
``make block`` places and routes it. The four-bit chain of ``block/chain.toml`` (four csa_sum_dr
stages and one csa_bit_dr stage), which was routed before the stage-1 cells were drawn, stays as a
description that the generator's tests use.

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
     - rows of ``eddy_site`` at 45 % utilisation, the core on the Metal1 and Metal2 track grids,
       the project's own ``tech/tracks.tcl``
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

Every figure on this page but the CI time was made at commit 3e17ae2 on an 8-core machine, by one
``make -j8 all`` run (``block/report.py`` and ``block/area.py`` on ``build/block/final.def`` and
``build/block/flow.log``) and then ``signoff run signoff/eddy_rows.toml`` on that build, whose routed
item gives the sign-off row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 62.88 x 64.26 um, 18 rows
   * - Cells
     - 12 csa_bit_dr, 4 csa_sum_dr, 4 csa_carry_dr, 4 pp_and_dr, 10 inv_1, 46 tap_1 (end caps and
       taps inside the rows), 1012 fill_1
   * - Utilisation
     - 49.3 % of the rows, fillers left out
   * - Tap reach in the row
     - 26.16 um at most from a point of a cell to the centre of the nearest tap in its own row
       (s1_b2_product)
   * - Routing
     - 4001 um of wire, 842 vias, 0 violations after the last detailed-routing pass
   * - Flow time
     - 49 s of detailed routing on 8 threads
   * - CI time
     - 3 min 55 s, the clean-clone ``.ci/run`` of commit 3e17ae2
   * - Sign-off
     - routed item passed (9 of 9 items): DRC with zero errors (main and extra rules) and LVS clean,
       every row cell in it

``tapcell`` places taps at most 36 um apart in a row, besides the end caps. The reach in the row is
above the kit's 20 um (LU.a), but the kit's deck counts the ties of the neighbouring rows too, and the
routed DRC with its latch-up rule passes.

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
with S_IN[i] on A, C_IN[i] on B and the product on C. Stage k (2 to 4) is four csa_bit_dr on PE k,
which fold in X & Y[k - 1]. Bit i takes A from the previous sum one bit up and B from the previous
carry of the same bit, and the top bit takes a dual-rail zero from ports until tiehi and tielo exist.
Bit 0 of each stage's sum is a product bit P[k - 1], and the model checks

   P + 16 ((S_OUT >> 1) + C_OUT) = X Y + S_IN + C_IN

for every operand. A stage entry marked ``early`` runs on the PE of the stage before, which is how
the product row gets PE0. A description that gives neither width nor depth takes both from the model.

``tests/test_datapath.py`` writes the netlist, simulates it with iverilog and the cells' Verilog
models for every X and Y (256 pairs) with six (S_IN, C_IN) pairs (all zeros, all ones and four from
a fixed seed) and compares every cell output after each PE step with the model. Three wrongly wired
copies (A and B of two neighbouring csa_bit_dr swapped, a product's rails crossed at a carry cell, a
sum cell on PE0) run beside it and each must fail. The simulation has no delays, so it checks
function and the spacer before each PE, not timing. The routed netlist is this one.

Area
----

``block/area.py`` reads the placed DEF and the cells' LEF sizes and divides the datapath cell area
(the domino cells) by the number of carry-save bits (one csa_sum_dr or csa_bit_dr a bit). On the
routed datapath of the same run (``build/block/area.txt``, written by ``make block``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Datapath cells
     - 12 csa_bit_dr, 4 csa_carry_dr, 4 csa_sum_dr, 4 pp_and_dr
   * - Datapath area
     - 1219.28 um2 over 16 carry-save bits
   * - Area a bit
     - 76.20 um2
   * - Against the smaller static reference (about 54.8 um2, the freely mapped slice)
     - 1.39
   * - Against the hand-mapped static bit (59.9 um2)
     - 1.27
   * - Array bit (csa_bit_dr alone) against the static full-adder bit
     - 69.15 um2, 1.15

A hand sum of the LEF sizes gives the same area: 12 x 69.1488 + 4 x 40.9248 + 4 x 29.6352 +
4 x 26.8128 = 1219.28 um2. The datapath is well above both references, so the area row stays on
the miss list. Stage 1 costs 97.37 um2 a bit in three separate cells (29 + 21 + 19 sites), and each
csa_bit_dr 69.15 um2. The plan's next levers (a half-adder cell on the three top bits, two-strip
stage-1 cells) start from these figures. The 54.8 um2 is still the plan's estimate, until the static
reference of step 10 is built and routed.

The router reaches every csa_sum_dr pin through the access points listed in ``doc/cells.rst``, and
every pin of the other domino cells on a gate contact that sits on a Metal2 track. Those cells cover
their lanes with Metal3 OBS, so router wires cross them on the edge tracks, on Metal4 and Metal5, or
go round them. The
first runs stopped on A_F (no access point), and later ones left Metal2 spacing errors where the
router stretched its Metal2 at a pin (the kit's Metal2 area rule) into the cell's Metal2 drops.
Both were mended in the cell.

.. image:: pictures/csa_datapath.png
   :alt: the routed datapath, drawn by block/render.py

``block/render.py build/block/csa_datapath.gds doc/pictures/csa_datapath.png --size 700`` draws
the picture with the kit's layer colours.
