Cells and row template
======================

Every cell of eddy-rows sits on one row template, which is computed in ``tech/template.py`` from
the rule table ``tech/sg13g2_rules.toml``. The table is written by ``tech/gen_rules.py`` from the
rule values file that the kit's KLayout DRC deck reads (``sg13g2_tech_default.json``), from the
maximal deck for the one rule that the values file lacks (M2.c1), and from the kit's technology LEF
for the routing pitches. ``tests/test_rules.py`` compares every entry with those files.

Row template
------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Derived from
   * - Cell height
     - 2.94 um
     - 7 Metal1 pitches of 0.42 um
   * - Site ``eddy_site``
     - 0.48 x 2.94 um, SYMMETRY Y
     - Metal2 pitch
   * - Rails
     - Metal1, 0.26 um, centred on the cell edge
     - a Via1 landing on track 1 must keep M1.b: half width at most 0.42 - 0.105 - 0.18 = 0.135 um,
       drawn one grid step below that on each side
   * - nMOS band
     - y = 0.27 to 1.34 um
     - Gat.c end cap plus half of Gat.b below, NW.d under the well edge
   * - Two nMOS strips
     - 0.27 to 0.67 um and 0.94 to 1.34 um (W = 0.40 um, at most 0.41 um)
     - Gat.c and Gat.d between the strips
   * - Metal1 pads of the strips
     - 0.31 to 0.59 um and 1.11 to 1.39 um, with one free wire at 0.77 to 0.93 um
     - M1.b to the rail and between the rows; the upper pads end where a Via1 landing on track 4
       keeps M1.b, and the pads take what is left (0.28 um, which meets M1.d at the contacted pitch)
   * - Gate-contact row
     - contact at 1.57 to 1.73 um, its Metal1 covering track 4
     - M1.b above the upper pads
   * - NWell and pSD lower edge
     - y = 1.65 um
     - the middle of the gate-contact row
   * - pMOS band
     - y = 1.96 to 2.67 um (W at most 0.71 um)
     - NW.c above the well edge, and the same end cap as the nMOS band below the top edge
   * - Side keep-outs
     - active 0.105, poly 0.09, Metal1 0.09, Metal2 0.105 um
     - half of Act.b, Gat.b, M1.b and M2.b
   * - Well overhang past the cell side
     - NWell 0.205, pSD 0.075 um
     - NW.c and pSD.c less the active keep-out, so that a lone cell encloses its own devices
   * - Pins
     - Metal1, 0.16 um wide, each on an access point (0.48 i, 0.42 j), j = 2 to 5, and j = 4 or 5
       over a two-strip span
     - router access without Metal2; a Via1 on track 2 breaks M1.b to both pad rows

Diffusion contacts on a net other than a rail stay between y = 0.44 and 2.50 um, so that their
Metal1 end cap clears the rail by M1.b. The gate-contact row keeps 0.23 um to both bands (Cnt.e is
0.14 um), and its poly pad keeps 0.16 um to them (Gat.d is 0.07 um).

Widths
------

The least width of a cell is counted from its device strips: a contacted strip end takes
0.34 um from the gate edge, a contacted gate pitch 0.51 um, an uncontacted one 0.31 um, a
diffusion break 0.21 um, plus two side keep-outs of 0.105 um. The drawn widths below come from the
sign-off's lef check (``signoff run signoff/eddy_rows.toml``, figure ``CELL.area_um2``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Counted least width
     - Budget
     - Drawn
     - Area
   * - tap_1
     - (no devices)
     - 2 sites
     - 2 sites, 0.96 um
     - 2.82 um2
   * - fill_1
     - (no devices)
     - 1 site
     - 1 site, 0.48 um
     - 1.41 um2
   * - inv_1
     - 1.02 um, 3 sites
     - 3 sites
     - 3 sites, 1.44 um
     - 4.23 um2
   * - csa_sum_dr
     - 8.16 um, 17 sites (nMOS row: strips of 8, 3 and 2 gates)
     - 17 sites
     - 21 sites, 10.08 um
     - 29.64 um2
   * - csa_carry_dr
     - 7.76 um, 17 sites (the first review's count)
     - 19 sites
     - 29 sites, 13.92 um
     - 40.92 um2
   * - pp_and_dr
     - 10 sites
     - 10 sites
     - 19 sites, 9.12 um
     - 26.81 um2
   * - csa_bit_dr
     - 19.97 um, 42 sites (two strips, see below)
     - 38 sites, target 35
     - 49 sites, 23.52 um
     - 69.15 um2

The widths above are from the sign-off run on the redrawn cells at the 1.65 um edge
(``signoff run signoff/eddy_rows.toml``). tap_1, fill_1, inv_1 and csa_sum_dr kept their widths.

By count alone the three separate datapath cells take 17 + 17 + 10 = 44 sites, or 62.1 um2 a
carry-save bit, against 59.9 um2 for the kit's two xor2_1, one a21o_1 and two and2_1, and the drawn
csa_sum_dr is four sites over its count. The area row of the specification therefore rests on the
merged cell csa_bit_dr, counted below.

csa_bit_dr count and the well edge
----------------------------------

Before csa_bit_dr is drawn, its width was counted in both arrangements of the plan by one rule,
``Span`` and ``least_width_parts`` in ``tech/template.py``. A tree span is a row of gate columns.
A column is a gate and the node to its right, 0.51 um with a contacted node, 0.31 um with a plain
one and 0.89 um across an active break, and two strips share their columns. Every Metal2 escape that
leaves a node takes a Metal2 slot of M2.a + M2.b = 0.41 um, and so does the access point of an input
(a router's Via1 over its gate contact). A column is as wide as its devices or its slots, whichever is
more, so a column with escapes in both strips grows to 0.82 um. The keepers and the output inverters
have contacted gates, which cannot share the gate-contact row over the tree, so they form a part of
the cell beside the tree. The PE-gated precharges sit over the tree on one poly bar.

``study/count_csa_bit.py`` builds the three trees of the plan (the sum tree with its P level, and the
two carry trees A.B in parallel with P.(A + B)), each with its own inner nodes and only the foot
shared, in every series order (128 netlists). ``tests/test_count.py`` checks that every one of them
computes S and CO for all 16 codes. For each netlist and arrangement the script searches gate orders
(Euler trails with at most two breaks, a shuffled depth-first search with a fixed seed and a fixed
number of tries) and assigns escapes by one rule. Every net other than VSS and a foot that lies in
one place leaves once from each column where it lies, a net in both strips of one column leaves once,
and the net that saves the most is joined instead on the free Metal1 wire (between the pad rows, or
below a single strip). VSS in the upper strip needs an escape unless the lower strip has VSS in the
same column. Every inner node and both dynamic nodes of each tree are precharged, so 14 precharge
pMOS (10.5 um in pairs) sit over the tree, and the beside part holds four output inverters and four
keepers (6.43 um of pMOS over 2.85 um of nMOS).

The run ``build/venv/bin/python study/count_csa_bit.py --limit 150 --seed 1`` wrote
``study/csa_bit_dr/count_folded.txt``, which lists both orders in full:

.. list-table::
   :header-rows: 1

   * - Arrangement
     - Tree span
     - Cell
     - Gate order (left to right; upper strip first)
   * - one strip, W = 0.60 um
     - 14.46 um (0.41 + 21 x 0.51 + 2 x 0.82 + 1.23 + 0.47, the 1.23 um column at the break holding
       two escapes and an access slot)
     - 21.31 um, 45 sites
     - A_T B_T A_T X_T Y_T B_T Y_F B_T A_T A_F A_T A_F B_F B_T B_F X_F Y_T X_T, break,
       X_F Y_F A_F B_F B_F A_F PE
   * - two strips, W = 0.40 um
     - 13.12 um (0.41 + 5 x 1.23 + 8 x 0.82)
     - 19.97 um, 42 sites
     - Y_T X_T B_T A_T A_F B_F A_T B_T PE Y_F X_F B_F A_F, with the carry trees in the upper strip, the
       sum tree in the lower one, and the foot (PE) in the upper strip only

Both totals add the tree part, Act.b (0.21 um), the beside part (6.43 um) and two side keep-outs
(0.105 um each). Two strips win by 1.34 um, which is three whole sites, so the NWell and pSD edge
moves to 1.65 um in every cell and csa_bit_dr will be drawn in two strips of W = 0.40 um. The margin
sits exactly on the plan's threshold of three sites. The plan's template study counted 43 and 38
sites. That study is not part of this project and was not rerun here. Our count finds the one-strip cell two sites wider and the two-strip cell four sites wider, because every
inner node is precharged here, so almost every two-strip column needs escapes in both strips.

The count charges no room for the horizontal joins of escaped nets above the tree, nor for the
Metal1 that joins the keepers and inverters to the dynamic nodes, so a drawn cell will be wider. The
budget of 38 sites and the target of 35 stand. The drawn cell is described next.

csa_bit_dr floorplan
--------------------

csa_bit_dr is drawn on 49 sites (23.52 um, 69.15 um2) in the counted arrangement: two nMOS strips of
W = 0.40 um, the two carry trees in the upper strip and the sum tree in the lower one, sharing their
gate columns. Its width is seven sites over the count and eleven over the budget of 38, so the cell is
kept and listed as a miss (``release1:csa_bit_dr_width``). The figures come from the sign-off run
``signoff run signoff/eddy_rows.toml`` (lef check, ``csa_bit_dr.area_um2``).

.. list-table::
   :header-rows: 1

   * - Part
     - x (um)
     - Contents
   * - Left stages
     - 0.105 to 3.215
     - CO_T and S_T output inverters and keepers (1.45 um each, Act.b apart)
   * - Tree
     - 3.425 to 20.085
     - 13 gate columns in both strips, 23 contacts on Metal2 lines, the foot column at the right end
   * - Precharge row over the tree
     - 3.425 to 18.80
     - 14 PE-gated pMOS (10 inner nodes at W = 0.30 um, four dynamic nodes at 0.40 um) on one poly bar
   * - Right stages
     - 20.295 to 23.405
     - S_F and CO_F output inverters and keepers, mirrored

The gate order is not the counted one. Counted, the two-strip order Y_T X_T B_T A_T A_F B_F A_T B_T
PE Y_F X_F B_F A_F puts up to ten nets over one gate column that must run along the cell (six inner
and dynamic nets and four inputs whose two columns lie apart), while the row has room for six
Metal3 lanes and one Metal1 join on track 5. The drawn order is

.. code-block:: text

   upper: kb Y_T kp1 X_T dyn_ct B_T ka1 A_T foot A_T kb B_T foot B_F lb A_F foot A_F la1 B_F dyn_cf X_F lb Y_F dyn_cf,foot PE VSS
   lower: foot Y_T pt1 X_T c1 B_T x0 A_T dyn_t,dyn_f A_T x1 B_T c0 B_F x0 A_F dyn_f,dyn_t A_F x1 B_F c1,foot X_F c0 Y_F foot PE VSS

Nodes and gates alternate, and a comma marks an active break. The devices and series orders are
those of the count (carry trees with A.B as B over A, and P over A + B). Both A_T columns and both A_F columns are neighbours, so each pair shares one gate contact on
a poly bridge. B_T and B_F join on track 5 over disjoint spans. The inner and dynamic nets then need
six lanes at most, which is what the row holds. The foot takes the last column in both strips, two
devices of W = 0.40 um, as the pre-layout run below chose.

Every tree contact has a Via1 and a Metal2 line. Lines carry a node to its Metal3 lane, and one line
of each precharged net runs on up to its precharge drain. Lines keep M2.a + M2.b apart, and the two
lines of one node keep 0.51 um, so that both can end on a precharge drain. A gate whose input is
reached by a router keeps a router's Via1 M2.b clear of the lines beside it, and sits on a Metal2
routing track (x a multiple of 0.48 um), because the router's tracks start at the cell's origin. The foot joins on the free Metal1 wire between the pad rows. The generator packs the
tree from the left, and would widen it before a node where the precharge row lacks room for a
drain, its VDD contact and their Metal1. Packed without the track rule the tree spans 14.0 um and
the row then needs 1.7 um more, while with the track rule (2.7 um) the row fits with no more room. The lanes sit on the router's Metal3 tracks 1 to 6 (y = 0.42 to 2.52 um), so
each takes one track and both edge tracks stay free.

Every signal pin has at least one access point where a router's Via1 fits with both its landings
clear (``tests/test_lef.py``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Access points (x, y in um)
   * - Y_T, X_T, B_T, A_T
     - (4.32, 1.68), (5.76, 1.68), (7.20, 1.68), (8.64, 1.68)
   * - B_F, A_F, X_F, Y_F
     - (11.52, 1.68), (12.96, 1.68), (16.80, 1.68) and (16.80, 2.10), (18.24, 1.68)
   * - PE
     - (19.68, 2.10)
   * - S_T, CO_T
     - (0.48, 1.68), (0.96, 1.68); (1.92, 0.84 to 2.10), (2.40, 1.68)
   * - S_F, CO_F
     - (21.12, 1.68), (21.60, 0.84 to 2.10); (22.56, 1.68), (23.04, 1.68)

PE is reached on track 5 only, because the VSS line of the last node passes 0.155 um from its gate
below track 4.

The cell therefore uses Metal3 inside, which the plan did not foresee. Its LEF covers the lanes with
Metal3 OBS, one rectangle a segment, so a router crosses the tree span on Metal3 only on the edge
tracks and where a lane has a gap, and elsewhere on Metal4 and Metal5. The routed block below passes with it.

Where the room goes, against the count (19.97 um):

.. list-table::
   :header-rows: 1

   * - Part
     - Counted
     - Drawn
   * - Tree span
     - 13.12 um
     - 16.66 um, of which 2.7 um puts the reached gates on routing tracks
   * - Output stages with Act.b between and to the tree
     - 6.43 um (4 inverters and keepers)
     - 6.64 um
   * - Side keep-outs and rounding to sites
     - 0.42 um
     - 0.24 um

The array bit (csa_bit_dr alone) is 69.15 um2, 1.15 of the kit's static full-adder bit
(59.9 um2), where the plan expected 0.90 at 38 sites. With stage 1 at 21 + 19 + 10 sites a bit and
stages 2 to 4 at 49, the planned block averages 49.25 sites, 69.5 um2 a bit, 1.27 of the smaller
static reference (about 54.8 um2). Both stay on the miss list until the levers of the plan are
taken.

csa_bit_dr foot and stage delay
-------------------------------

The foot carries the current of all three trees, so its width was set by a pre-layout run of the
schematic before the layout was drawn, at both corners and on the worst codes of the plan
(XYAB = 1100 and 1110), with 1 fF on each dynamic node and 3 fF on each output
(``cells/csa_bit_dr/foot_study.txt``, written by ``eddy_rows/stage_delay.py``):

.. list-table::
   :header-rows: 1

   * - Foot
     - Typical
     - Slow
   * - one device of W = 0.40 um (one strip)
     - 494 ps
     - 832 ps
   * - two devices (one column in both strips)
     - 365 ps
     - 612 ps
   * - four devices (two columns in both strips)
     - 309 ps
     - 517 ps

The second device gains 26 % for no extra column, and the next two gain another 16 % for a column
of 0.51 to 0.82 um, so the cell has two foot devices (MF and MF2) in one column at the right end of
the tree. The keepers (W = 0.15 um, L = 0.26 um), the output inverters (pMOS 0.71 um, nMOS 0.30 um)
and the precharges (0.40 um on the dynamic nodes, 0.30 um on the inner nodes) keep the plan's first
sizes until the cascade and charge benches set them.

The stage delay is measured from PE crossing half of VDD to each rising output crossing half of VDD,
the worst over all 16 codes, with the same loads (on the extracted netlist the 1 fF is added to the
node's own wiring). The run that wrote ``cells/csa_bit_dr/stage_delay.txt`` gives, in ps:

.. list-table::
   :header-rows: 1

   * - Output
     - Schematic, typical
     - Schematic, slow
     - Extracted, typical
     - Extracted, slow
   * - S_T
     - 353 (1100)
     - 591 (1100)
     - 615 (1100)
     - 1058 (1100)
   * - S_F
     - 368 (1101)
     - 619 (1101)
     - 584 (1101)
     - 1010 (1101)
   * - CO_T
     - 280 (1101)
     - 465 (1101)
     - 367 (1101)
     - 625 (1101)
   * - CO_F
     - 230 (0110)
     - 382 (0110)
     - 301 (0110)
     - 512 (0110)
   * - Template study, two strips
     - 348
     - 577
     -
     -
   * - Template study, one strip
     - 288
     - 472
     -
     -

The template-study rows (348 and 577 ps, 288 and 472 ps) are the figures of the plan's template
study. Its deck is not in this project and was not rerun here, so they are no second simulation of
our measurement. Before layout the cell is 6 to 7 % slower than the study's two-strip figures. The
check on the measurement that we did run is in the script's tests, which compare its ``.meas``
result with a crossing search on the written waveforms of the same run. After extraction the sum outputs are 1.7 times slower. The layout puts 5.3 and 5.8 fF of
wiring on dyn_t and dyn_f, 3.1 and 2.8 fF on dyn_ct and dyn_cf, and 3.4 to 5.2 fF on the inner nodes
c1, c0, x0 and x1, all of which discharge through the five-high sum stack. Without the added 1 fF the
extracted S_T is 582 ps typical and 1001 ps slow, so the plan's stage budget of about 350 and 580 ps
is missed by the wiring of the drawn cell, not by the loads of the bench. The wiring capacitances and the
run without the added 1 fF come from the 47-site layout of commit 9be0cea, before the reached gates
moved onto routing tracks. The table is from the 49-site cell. The precharge edge and the falling outputs were not
measured.

csa_carry_dr and pp_and_dr
--------------------------

The two other cells of stage 1 come from the same generator as csa_bit_dr (``eddy_rows/tree.py``),
with their tree in one strip of W = 0.60 um (y = 0.74 to 1.34 um) under the upper pad row. The
generator takes a cell's gate columns, the nets of the nodes between them, the bridged inputs, the
column where each pin is reached, the precharged nets and the output stages, and reads every size
from the CDL. A one-strip cell reaches VSS from its rail contact on a Metal2 line down to a Via1 on
a Metal1 tab of the rail, below the free wire that joins the foot.

csa_carry_dr is the dual-rail majority, A.B in parallel with C.(A + B) on each rail, with
precharges on its four inner nodes (ka_t, kc_t, ka_f, kc_f). pp_and_dr is the dual-rail AND, X_T in
series with Y_T on the true rail and X_F in parallel with Y_F on the false one, with the series node
m precharged. Both have two foot devices of W = 0.60 um, one on each side of the rail contact in the
middle of the strip, instead of the plan's single 0.89 um foot, which the strip cannot hold. The
orders, with a comma for an active break:

.. code-block:: text

   csa_carry_dr: dyn_t C_T kc_t B_T foot B_T ka_t A_T dyn_t,kc_t A_T foot PE VSS PE foot A_F kc_f,dyn_f A_F ka_f B_F foot B_F kc_f C_F dyn_f
   pp_and_dr:    dyn_t X_T m Y_T foot PE VSS PE foot Y_F dyn_f X_F foot

In csa_carry_dr both columns of every input pair are neighbours, so each pair shares one gate
contact on a poly bridge and no input joins on Metal1. The pins are reached on track 4 at x = 2.40
(C_T), 3.36 (B_T), 4.80 (A_T), 8.16 (A_F), 10.08 (B_F) and 11.52 um (C_F), and PE on track 5 at
6.72 um. pp_and_dr's pins are reached at 2.40 (X_T), 3.36 (Y_T), 5.76 (Y_F) and 6.72 um (X_F) on
track 4, and PE at 4.32 um on track 5. A bridged pin that no track-5 join crosses reaches up to
track 5 like a single one, because the rail line beside the PE column blocks track 4 there.

Both cells are over their budgets and listed (``release1:csa_carry_dr_width``,
``release1:pp_and_dr_width``). csa_carry_dr takes 10.3 um for its tree, where every reached gate
sits on a routing track with Metal2 lines 0.41 um clear of it, and 3.3 um for its two output stages.
In pp_and_dr the two output stages take 3.3 of its 9.12 um, which the plan's count of 10 sites
shared with the tree.

The stage delay from PE to the rising output, worst over every code, with 1 fF on each dynamic node
and 3 fF on each output (``cells/csa_carry_dr/stage_delay.txt``, ``cells/pp_and_dr/stage_delay.txt``,
from ``eddy_rows/stage_delay.py`` on the schematic and on the extracted netlist):

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic, typical
     - Schematic, slow
     - Extracted, typical
     - Extracted, slow
   * - csa_carry_dr (CO_T, ABC = 101)
     - 148 ps
     - 238 ps
     - 162 ps
     - 264 ps
   * - pp_and_dr (P_T, XY = 11)
     - 109 ps
     - 171 ps
     - 118 ps
     - 188 ps

Their short trees gain only 8 to 11 % from layout, where csa_bit_dr gains 67 %.

csa_sum_dr floorplan
--------------------

csa_sum_dr is drawn on 21 sites (10.08 um, 29.64 um2), against a budget of 17 sites from the
device count alone. The extra four sites buy the wiring. The generator reads every device size from
the CDL.

.. list-table::
   :header-rows: 1

   * - Block
     - nMOS (left to right)
     - pMOS above it
   * - true output
     - S_T NT VSS
     - S_T IT VDD KT dyn_t PT VDD
   * - A level
     - x1 A_F dyn_t A_T x0 A_F dyn_f A_T x1
     - x0 PX0 VDD PX1 x1
   * - B and C levels
     - c0 B_F x0 B_T c1 B_F x1 B_T c0 C_F foot C_T c1
     - c0 PC0 VDD PC1 c1
   * - false output
     - foot PE VSS, VSS NF S_F
     - VDD PF dyn_f KF VDD IF S_F

The cell keeps its tree in one strip of W = 0.60 um, lowered to y = 0.44 to 1.04 um with its
contacts at 0.835 um, so that two rows of gate contacts fit above it. The false rails take the lower
row on track 3 (1.26 um), whose contacts keep exactly Cnt.e to the tree and lie inside the nMOS band,
which is legal only because no active is near them. The true rails take the upper row on track 4
(1.68 um). Neighbouring gates alternate rows, so the two gates of each input are joined by one
straight Metal1 bar on their own row, and that bar is the pin.

The precharge drains of x0, x1 and c0 sit straight above an nMOS node of the same net, so a Metal2
riser joins them. Below the tree, a Metal1 track at y = 0.42 um carries x1, c0 and the foot node,
and a Metal2 track at 0.205 um carries x0 and c1. c1 rises at x = 7.68 um and comes back along the
pMOS contact row. The drops from the tree to the Metal2 track end at 0.885 um, low enough that a
router's Metal2 at a pin above them keeps M2.b. dyn_f crosses the cell on Metal1 at 2.09 um, and
dyn_t reaches its inverter gate over a Metal2 jumper that runs under the tree. S_T and S_F run on
track 4 to the keeper gates. The six precharge gates share a poly bar along the top of the pMOS
band (2.72 to 2.85 um), and the foot (0.45 to 1.34 um) shares its gate column with PF, so PE is
one poly net with its pin on the foot's column.

At the 1.65 um edge the keepers sit at the bottom of the pMOS band (1.96 to 2.11 um), with their gate
contacts below them on the template's gate row. The nodes beside the keepers and the narrow
precharge devices neck down to the gate's width next to the gate (a dog-bone), because a gate
narrower than the contacted node beside it leaves its poly end cap in a notch of the active, which
the deck flags as Gat.d even where the notch is wider than Act.b. The pMOS contacts stay on the
highest row (2.50 um): beside a keeper the contact is 40 nm from the neck, and the deck measures
Cnt.c corner to corner, which leaves 72 nm against 70 nm. Metal1 under a Via1 on a diffusion
contact is 330 x 280 nm to meet M1.d.

Every signal pin has at least one access point where a router's Via1 and its Metal2 landing fit
and keep M1.b to other nets (``tests/test_lef.py``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Access points (x, y in um)
   * - A_F
     - (1.44, 1.26)
   * - A_T
     - (4.32, 1.68)
   * - B_F
     - (4.32, 1.26), (4.80, 1.26)
   * - B_T
     - (4.80, 1.68)
   * - C_F
     - (6.72, 1.26), (7.20, 1.26)
   * - C_T
     - (6.72, 1.68), (7.20, 1.68)
   * - PE
     - (8.16, 1.68)
   * - S_T
     - (0.48, 1.68), (0.96, 1.68)
   * - S_F
     - (8.64, 1.68), (9.12, 1.68), (9.60, 1.68), (9.60, 2.10)

On track 3 only the Via1 landings long in x fit. A_F, A_T, B_T and PE have one point each, because
the Metal2 risers block their other columns. Router wires cannot cross the cell on Metal2 between
x = 2.4 and 7.7 um, where the Metal2 track of x0 and c1 runs, so they pass over it on Metal4.

csa_bit_dr in its dynamic-node form, before layout
--------------------------------------------------

The array bit is being redrawn in its dynamic-node form. Its schematic, description and Verilog
model sit in ``study/csa_bit_dr/`` beside the signed-off folded cell, and the static
product cell pp_and_st in ``study/pp_and_st/``. Neither is drawn yet.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - P_T, P_F
     - in
     - partial product X & Y from pp_and_st, static through the operation
   * - A_T, A_F, B_T, B_F
     - in
     - sum and carry of the stage before
   * - PE
     - in
     - evaluate while high, precharge while low
   * - S_T, S_F, CO_T, CO_F
     - out
     - the dynamic nodes: both rails high while PE is low, and the rail of the false value falls in
       evaluation (S_T falls when S = 0)

The sum tree is the XOR3 tree of csa_sum_dr with P in place of C, and the carry trees are A.B in
parallel with P.(A + B) on each rail, each tree with its own inner nodes and only the foot shared.
Each output has a PE-gated precharge of 0.40 um, and the two outputs of each pair hold each other
high through cross-coupled pMOS. There are no output inverters and, in the stage 3 and 4 form, no
inner-node precharges. pp_and_st is a NAND2 (nMOS 0.60 um, pMOS 0.50 um) driving an inverter (nMOS
0.40 um, pMOS 0.71 um), so P_F = !(X & Y) and P_T = X & Y.

The cell's functions say when an output is not discharged, so they also hold for a spacer, for
example ``S_T = !(PE & (P_F&A_F&B_F | P_F&A_T&B_T | P_T&A_F&B_T | P_T&A_T&B_F))``. Its role
``dynamic`` tells the library that the outputs are high while PE is low, and its legal expression
``!PE | !(P_T & P_F) & !(A_T & A_F) & !(B_T & B_F)`` allows any code while PE is low. ``make
study`` writes Liberty files with the pins and functions of both cells and runs the sign-off's logic
check on their schematics at both corners (``signoff/study.toml``). ``signoff validate`` reads the
description. pp_and_st passes. csa_bit_dr fails 8 of 16 items, on sequences where the tool lets a
rail of a valid code fall to a spacer while PE is high and another rail then rise. For example, with
PE high, P goes from 1 to the spacer with B = 0 and then A_T rises, and S_T, which must stay high,
sits at 0.670 V typical and 0.597 V slow, because the first code discharged inner nodes that A_T
now joins to S_T. The block never drives such a sequence (P is static, and A and B only lose their
other rail before PE). With the narrower legal expression of the design review,
``!PE | (P_T ^ P_F) & (A_T ^ A_F) & (B_T ^ B_F)``, the same run passes all 24 items at both corners.
The description keeps the plan's legal expression, and step 7 decides between the two on the drawn
cell.

Count
~~~~~

``study/count_csa_bit.py --cell dynamic --limit 300 --seed 1`` counts the cell by the span rule that
counted the folded one, with the cross-coupled pMOS beside the tree and the four precharges over it
(``study/csa_bit_dr/count.txt``), and ``--cell pp_and_st`` counts pp_and_st
(``study/pp_and_st/count.txt``):

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Sites
     - Array bit with pp_and_st
   * - csa_bit_dr, one foot device a strip
     - 13.06 um (tree span 9.79 um)
     - 28
     - 33 sites
   * - csa_bit_dr, two foot devices a strip
     - 13.57 um (tree span 10.30 um)
     - 29
     - 34 sites
   * - pp_and_st
     - 2.04 um
     - 5
     -
   * - folded csa_bit_dr (for comparison)
     - 19.97 um counted, 23.52 um drawn
     - 42 counted, 49 drawn
     - 49

The count escapes a net only where it must leave the tree, for a precharge, a pin or the part beside
it. The carry series nodes ka and la lie in one column each and have no precharge, so they stay in
the tree, as a foot in one place does. The folded count escaped every such net as well, and with that
rule the cell counts 13.88 um (29 sites) and 14.39 um (30 sites)
(``study/csa_bit_dr/count_escape_every_net.txt``), which are the plan's 29 sites for one foot
device a strip. The plan's 33 sites for two foot devices a strip are not reproduced by either rule,
because the second device costs one contacted column (0.51 um) here. The joins above the tree are not
charged, as for the folded cell.

Stage delay
~~~~~~~~~~~

``eddy_rows/stage_delay.py`` measures a dynamic cell from PE at half VDD to each falling output at
50 % and at 25 % of VDD, over the eight codes. Each output carries 1 fF as its dynamic-node load and
3 fF as its output load. Every code runs twice, from a settled precharge with both rails of every pair
high (as stages 3 and 4 see them) and back to back after the complementary code, and the worse of the
two counts. The falling rails are at 25 % of VDD as PE crosses half of VDD. The run
``python -m eddy_rows.stage_delay csa_bit_dr --cell-dir study --netlist study/csa_bit_dr/csa_bit_dr.cdl
--feet 2 3 4 --cross 0.15 0.30`` wrote ``study/csa_bit_dr/stage_delay.txt``. In ps, worst code and
worse start, with the cross-coupled pMOS at W = 0.15 um:

.. list-table::
   :header-rows: 1

   * - Foot devices
     - 50 %, typical
     - 25 %, typical
     - 50 %, slow
     - 25 %, slow
     - 25 % back to back, typical and slow
   * - 2
     - 154.8
     - 201.0
     - 256.2
     - 333.1
     - 181.2, 295.9
   * - 3
     - 136.5
     - 180.0
     - 224.6
     - 297.0
     - 163.6, 266.5
   * - 4
     - 127.4
     - 169.5
     - 208.8
     - 279.1
     - 154.8, 252.0
   * - folded csa_bit_dr, 2 (rising output at 50 %)
     - 368
     -
     - 619
     -
     -

The settled start is the slower one for every code and variant, by 20 ps typical and 37 ps slow with
two foot devices, and code 000 is the worst (111 ties with it). Cross-coupled pMOS of 0.30 um are
about 4 % slower than those of 0.15 um and let the node that stays high droop a little further (the
lowest such node is 87 % of VDD at the slow corner), so the cell takes 0.15 um. ``tests/test_stage_delay.py`` repeats the settled run of code 000 with a second deck written by hand
(PULSE sources and 4 fF outside each output), which gives the same 169.5 and 279.1 ps for S_T and
75.1 and 118.0 ps for CO_T with four foot devices, within 0.1 ps. Our figures are below
the plan's (229 and 380 ps settled with two foot devices, 192 and 317 ps with four). Those come from
a study that is not part of this project, so its start state is not known here, and the bench was not
tuned toward them.

The foot rule takes the fastest foot that keeps the array bit's count within 34 sites, which is two
devices in each strip (four in all), 29 + 5 = 34 sites. Under the folded count's escape rule it would
be one device a strip (29 + 5 = 34 sites, 201 and 333 ps), so the drawing of step 7 settles it: a
drawn cell that needs escapes on ka and la is 30 sites with four devices and falls back to two. Before layout it reaches 25 % of VDD in
170 ps typical and 279 ps slow, inside the budget of 263 and 404 ps with 93 and 125 ps to spare
for layout, and inside the target of 200 and 330 ps. A third device needs a second foot column, as a
fourth does, so three devices take the width of four and are slower.

Stage 2
~~~~~~~

Stage 2 is fed by the domino outputs of stage 1, which are low while they precharge, and by P from
pp_and_st. Its inner nodes therefore keep 0 V from an earlier operation. The charge bench ran the
schematic (with its foot of four devices) with 1 fF of wiring on every node, the rails low while precharging and P static
(``--inputs low --static P``), with every rail on time, at the slow and typical corners. In code 001
(P, A, B) the tree discharges S_F through x1 and c0, and in the next code 111 S_T must stay high while
A_T and B_T join it to x1 and c0. Its droop in % of VDD, with the rails settled a margin before PE
(``study/csa_bit_dr/charge_stage2.txt``, and ``charge_stage2_wiring2.txt`` with 2 fF of wiring):

.. list-table::
   :header-rows: 1

   * - Rails before PE
     - Typical, 1 fF
     - Slow, 1 fF
     - Slow, 2 fF
   * - 0 ps (PE2 at stage 1's 75 % point)
     - 33.72
     - 35.25
     - 42.97
   * - 117 ps (one chain element at the slow corner)
     - 7.14
     - 14.32
     - 22.60
   * - 234 ps (two elements)
     - 1.58
     - 4.48
     - 8.79
   * - 351 ps (three elements)
     - 0.73
     - 1.97
     - 4.34

The droop before layout is about twice what the plan's review found (17.9 % and 6.8 %), with our
stated wiring. A later PE2 meets the plan's 5 % rule only from two chain elements, and only from
three once the inner nodes carry 2 fF, which is what layout is likely to add. The stage-2 variant
was run with all eight inner nodes precharged and then without each precharge in turn
(``study/csa_bit_dr/charge_inner.txt``, the schematic ``study/csa_bit_dr/csa_bit_dr_inner.cdl``).
The precharges of x0 and x1 (7.2 % without either) and ka and la (13.1 %) must stay, and those of
c0, c1, kb and lb may go. With only x0, x1, ka and la precharged
(``study/csa_bit_dr/csa_bit_dr_stage2.cdl``) the worst droop of any output over every code pair is
0.13 % at both corners (``study/csa_bit_dr/charge_stage2_variant.txt``).

Both remedies were counted. The variant keeps the four precharges over the tree on the same PE bar
and escapes x0, x1, ka and la to them, which the span rule counts at 14.39 um, 30 sites with two foot
devices a strip, one site more than the stage 3 and 4 form (the file's last line applies the 34-site
limit of the array bit, which does not bind this variant)
(``study/count_csa_bit.py --cell dynamic --schematic study/csa_bit_dr/csa_bit_dr_stage2.cdl``, written
to ``study/csa_bit_dr/stage2_count.txt``). In the demonstrator that is four sites (5.6 um2) for the
four cells of stage 2. A later PE2 costs no area in the array but two to three chain elements of
latency on every operation (about 150 to 225 ps typical and 234 to 351 ps slow, some 10 to 15 % of
the four stages), and two or three of the four elements of a dly_stage. Stage 2 therefore takes the variant, csa_bit_dr with x0, x1, ka and la
precharged (``study/csa_bit_dr/csa_bit_dr_stage2.cdl``), and PE2 stays at stage 1's tap with zero
margin. Stages 3 and 4 keep the form without inner-node precharges.

The chosen sizes for step 7 are tree devices of W = 0.40 um, a foot of four 0.40 um devices (two a
strip), output precharges of 0.40 um, cross-coupled pMOS of 0.15 um (L = 0.13 um), inner-node
precharges of 0.30 um on x0, x1, ka and la in the stage-2 variant only, and pp_and_st as above.

Stages 3 and 4 see both rails high while precharging, so their inner nodes charge through the tree.
The bench with ``--inputs high --static P`` on the same schematic (``study/csa_bit_dr/charge_high.txt``)
gives a worst droop of 6.17 % typical and 7.40 % slow, from the falling rail that is still at 25 % of
VDD as PE rises. That meets the specification's 10 % but not the plan's 5 %, and it is a droop of the
tap margin rather than of charge sharing, so the cascade bench of step 10 measures it again with the
real taps.

Charge sharing and the inner-node precharges
--------------------------------------------

The charge bench (``eddy_rows/charge.py``, described in ``doc/benches.rst``) ran on the extracted
netlists of the four drawn dynamic cells at both corners, as drawn and with each inner-node precharge
taken out of a copy of the netlist in turn. Every code follows every code once, once with every rail
on time and once with each input rail 300 ps late. The run
``python -m eddy_rows.charge csa_sum_dr csa_carry_dr pp_and_dr csa_bit_dr --each-precharge -j 7
--table doc/charge_precharges.txt`` wrote ``doc/charge_precharges.txt`` (358 ngspice runs, 38 min
on 7 workers). The figures are in % of VDD. The glitch is the highest level of an output that must
stay low, and the droop is the largest drop of a dynamic node that must stay high.

.. list-table::
   :header-rows: 1

   * - Cell
     - Precharge taken out
     - Glitch, typical
     - Droop, typical
     - Glitch, slow
     - Droop, slow
     - May go
   * - csa_sum_dr
     - none
     - 0.66
     - 9.25
     - 1.03
     - 9.00
     -
   * -
     - c0
     - 0.66
     - 10.90
     - 1.03
     - 10.60
     - yes
   * -
     - c1
     - 0.66
     - 9.32
     - 1.04
     - 9.05
     - yes
   * -
     - x0
     - 0.70
     - 17.73
     - 1.07
     - 18.52
     - yes
   * -
     - x1
     - 0.74
     - 36.15
     - 1.10
     - 37.89
     - yes
   * - csa_carry_dr
     - none
     - 0.31
     - 16.98
     - 0.50
     - 17.05
     -
   * -
     - ka_f
     - 0.31
     - 16.74
     - 0.50
     - 17.17
     - yes
   * -
     - ka_t
     - 0.31
     - 20.97
     - 0.50
     - 21.78
     - yes
   * -
     - kc_f
     - 0.34
     - 13.96
     - 0.53
     - 13.82
     - yes
   * -
     - kc_t
     - 0.35
     - 16.99
     - 0.53
     - 17.03
     - yes
   * - pp_and_dr
     - none
     - 0.31
     - 2.68
     - 0.50
     - 2.66
     -
   * -
     - m
     - 0.31
     - 7.99
     - 0.49
     - 9.10
     - yes
   * - csa_bit_dr (folded)
     - none
     - 0.41
     - 16.41
     - 0.66
     - 15.95
     -
   * -
     - c0, c1
     - 0.41, 0.51
     - 21.49, 27.16
     - 0.66, 0.73
     - 20.62, 25.29
     - yes
   * -
     - x0, x1
     - 0.41, 0.49
     - 28.85, 20.64
     - 0.65, 0.73
     - 28.46, 20.02
     - yes
   * -
     - pt1, kp1, kb, ka1
     - 0.41 to 0.42
     - 16.32 to 18.45
     - 0.65 to 0.66
     - 15.55 to 18.70
     - yes
   * -
     - la1, lb
     - 0.41
     - 16.39, 28.22
     - 0.66, 0.65
     - 15.97, 27.95
     - yes

Every cell meets the specification's charge_glitch row (10 %) with a wide margin, and the
sign-off's own run of the bench judges that row. By the plan's rule every inner-node precharge may
go, one at a time, because no output glitch reaches 5 % without it. The worst is csa_sum_dr
without x1, whose dyn_t droops by 38 % of VDD at the slow corner while S_T moves by 1.1 %. The
output inverter is skewed toward its pMOS, so its trip point sits well below a node that has lost a
third of its charge, and the keeper then restores the node. The XOR3 trees lose the most (x1 and x0
of csa_sum_dr, x0, c1 and lb of the folded csa_bit_dr), as the plan expected, but not enough to
flip an output.

Note that the cells as drawn already droop by 9 to 17 % with every precharge in place, which no
charge sharing explains. The bench traces it to coupling. When a late rail discharges a precharged
inner node, the node's wiring pulls the dynamic node down with it. In csa_carry_dr the extracted netlist has
0.83 fF of wiring coupling between kc_t and dyn_t, so dyn_t drops by 14 % when B_T arrives late in
code 010 and discharges kc_t. An inner-node precharge therefore adds a
swing that can couple into a dynamic node, which is one more reason to leave it out.

The rule takes one precharge at a time, and the redraws of steps 7 and 8 will leave several out
together. The bench ran each cell with every inner-node precharge taken out:

.. list-table::
   :header-rows: 1

   * - Cell
     - Precharges taken out
     - Worst glitch, typical
     - Worst glitch, slow
     - Worst droop, slow
   * - csa_sum_dr
     - c0, c1, x0, x1
     - 93.83 (S_T)
     - 98.75 (S_T)
     - 57.80 (dyn_t)
   * - csa_carry_dr
     - ka_t, ka_f, kc_t, kc_f
     - 0.31
     - 0.48
     - 13.53
   * - csa_bit_dr (folded)
     - all ten
     - 26.93 (S_T)
     - 95.41 (S_T)
     - 54.73 (dyn_t)

(``doc/charge_none_csa_sum_dr.txt``, ``doc/charge_none_csa_carry_dr.txt`` and
``doc/charge_none_csa_bit_dr.txt``, each with its command.) Without any inner precharge the XOR3
trees flip an output. In csa_sum_dr, code 001 discharges dyn_t through x1 and c1, and in the next
code 000 the late A_F joins dyn_t to both while C_T is off, so S_T rises to 94 % of VDD. The majority tree of
csa_carry_dr keeps its outputs within 0.5 % with none of its four precharges, and droops less than
with them, because no precharged inner node is discharged beside dyn_t. The redraws start from
this: csa_carry_dr and pp_and_dr can lose every inner-node precharge, and the XOR3 trees keep some,
to be chosen by running the bench on the combination that a redraw proposes.

Build and sign-off time
-----------------------

On a clean clone with 8 cores, ``.ci/run`` took 8 min 31 s at commit 8cdc671 (pip install, cell
generation, extraction, the pin capacitance runs, the routed datapath, 838 unit tests and the whole
sign-off run with its three planted faults). The sign-off's charge bench takes 4 min 37 s of it, for
both corners together. At commit 448c3f0, before the charge bench, it took 4 min 0 s. The plan's CI budget assumed far more, because the
reference and the block simulation do not exist yet.
