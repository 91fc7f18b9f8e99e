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
     - 18 sites, 8.64 um
     - 25.40 um2
   * - pp_and_dr
     - 10 sites
     - 10 sites
     - 10 sites, 4.80 um
     - 14.11 um2
   * - pp_and_st
     - 2.04 um, 5 sites
     - 5 sites
     - 5 sites, 2.40 um
     - 7.06 um2
   * - csa_bit_dr (dynamic-node form)
     - 13.57 um, 29 sites
     - 32 sites
     - 37 sites, 17.76 um
     - 52.21 um2
   * - csa_bit_ip_dr
     - 14.39 um, 30 sites
     - (no budget of its own)
     - 41 sites, 19.68 um
     - 57.86 um2
   * - folded csa_bit_dr (replaced)
     - 19.97 um, 42 sites (two strips, see below)
     - 38 sites, target 35
     - 49 sites, 23.52 um
     - 69.15 um2

The widths above are from the sign-off run on the redrawn cells at the 1.65 um edge
(``signoff run signoff/eddy_rows.toml``). tap_1, fill_1, inv_1 and csa_sum_dr kept their widths. The
rows of pp_and_st, csa_bit_dr and csa_bit_ip_dr are from the sign-off run of step 7, those of
csa_carry_dr and pp_and_dr from the sign-off run of step 8, and the folded cell's from the run before
it was replaced.

By count alone the three separate datapath cells take 17 + 17 + 10 = 44 sites, or 62.1 um2 a
carry-save bit, against 59.9 um2 for the kit's two xor2_1, one a21o_1 and two and2_1. As drawn in
step 8 they take 21 + 18 + 10 = 49 sites, 69.15 um2 a bit, and csa_sum_dr is four sites over its
count. The area row of the specification
therefore rests on the merged cell csa_bit_dr, counted below.

csa_bit_dr count and the well edge (folded form)
------------------------------------------------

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
budget of 38 sites and the target of 35 stood for the folded cell, which is described next.

The folded csa_bit_dr (replaced in step 7)
------------------------------------------

The first csa_bit_dr held its partial product and four output inverters with keepers, and every
inner node was precharged (14 precharges). It was drawn on 49 sites (23.52 um, 69.15 um2) in two
strips of W = 0.40 um, with six Metal3 lanes and one track-5 join, a foot of two devices chosen by a
pre-layout run (494, 365 and 309 ps typical for one, two and four devices), and its extracted stage
from PE to the rising S_T took 615 ps typical and 1058 ps slow (368 and 619 ps before layout). Its
layout generator, foot study and stage-delay file stand in the repository as of commit 4c66715. The
plan then replaced it by the dynamic-node form described in the next sections, which step 7 drew in
its place.

csa_carry_dr and pp_and_dr
--------------------------

Step 5 drew the two cells with the tree generator, their tree in one strip of W = 0.60 um, a Metal2
line from every lined contact to Metal3 lanes and the output stages beside the tree, on 29 and 19
sites. Step 8 redrew both by hand on 18 and 10 sites, with no Metal3. Each shares the inverter's gate
column between the nMOS and pMOS rows, runs PE from the foot up to the precharge gates, and wires the
tree in Metal1 and poly. The charge bench of step 6 let both lose every inner-node precharge (see
"Charge sharing and the inner-node precharges"), so ka_t, kc_t, ka_f, kc_f and m have none, and ka_t,
ka_f and m have no contact at all.

.. code-block:: text

   csa_carry_dr nMOS:  CO_T dyn_t VSS | kc_t C_T dyn_t A_T ka_t B_T foot B_T kc_t A_T foot PE VSS PE foot
                       A_F kc_f B_F foot B_F ka_f A_F dyn_f C_F kc_f | VSS dyn_f CO_F
   csa_carry_dr pMOS:  CO_T dyn_t VDD CO_T dyn_t PE VDD | ... the same mirrored on the false side
   pp_and_dr nMOS:     P_T dyn_t VSS | dyn_t X_T m Y_T foot X_F dyn_f Y_F foot PE VSS dyn_f P_F
   pp_and_dr pMOS:     P_T dyn_t VDD P_T dyn_t PE VDD P_F dyn_f PE VDD dyn_f P_F

(gate nets between the node nets, a bar for a diffusion break). csa_carry_dr is drawn as its true
half and mirrored about the rail contact in the middle. In a majority tree the two kc nodes and the
two foot nodes interleave in every order, so kc_t and kc_f each join on a Metal1 wire under the
tree and the four foot contacts on one over it. Its foot keeps two devices of 0.60 um. pp_and_dr
has one foot device of 0.60 um (MF2 is gone), because a second does not fit in 10 sites, and its two
foot nodes join on Metal1 under the tree. Its only Metal2 is one short piece of P_F from the F keeper
gate over the dyn_f riser to the P_F drains, inside the pMOS band.

.. list-table::
   :header-rows: 1

   * - Cell
     - Counted (span rule, this order)
     - Step 5
     - Step 8
   * - csa_carry_dr
     - 8.27 um, 18 sites
     - 29 sites, 40.92 um2
     - 18 sites, 25.40 um2
   * - pp_and_dr
     - 4.39 um, 10 sites
     - 19 sites, 26.81 um2
     - 10 sites, 14.11 um2

csa_carry_dr's order counts 17.2 sites. The plan's 17 puts the inverters next to the foot, which
needs the true and false foot nodes joined by a Metal2 line under the whole tree, so it was not drawn.

The stage delay from PE to the rising output, worst over every code, with 1 fF on each dynamic node
and 3 fF on each output (``cells/csa_carry_dr/stage_delay.txt``, ``cells/pp_and_dr/stage_delay.txt``,
written by the commands in their first lines):

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic, typical
     - Schematic, slow
     - Extracted, typical
     - Extracted, slow
   * - csa_carry_dr, step 5 (CO_T, ABC = 101)
     - 148.0 ps
     - 237.5 ps
     - 162.1 ps
     - 264.4 ps
   * - csa_carry_dr, step 8 (CO_T, ABC = 101)
     - 136.3 ps
     - 217.0 ps
     - 134.8 ps
     - 214.3 ps
   * - pp_and_dr, step 5 (P_T, XY = 11)
     - 109.2 ps
     - 171.0 ps
     - 117.6 ps
     - 187.7 ps
   * - pp_and_dr, step 8 (P_T, XY = 11)
     - 122.2 ps
     - 192.0 ps
     - 125.7 ps
     - 199.1 ps

csa_carry_dr is 17 % faster than before, because it lost four precharge drains and most of its
wiring. pp_and_dr is 7 % slower, all of it from the single foot: in the schematic two foot devices
give 105.2 and 163.7 ps, and layout adds only 3.5 ps typical where step 5's drawing added 8.4. Stage 1
has two taps, PE0 for pp_and_dr and PE1 for the other two cells, and the plan gives each its own
delay. pp_and_dr is over its 118 and 188 ps (``release1:stage1_delay``). csa_carry_dr and csa_sum_dr
(222.8 and 365.6 ps) are within the second tap's 223 and 366 ps.

The charge bench on the extracted cells (``python -m eddy_rows.charge csa_carry_dr`` and the same for
pp_and_dr, every code pair, each rail late) gives a worst output glitch of 0.43 % typical and 0.71 %
slow for csa_carry_dr and 0.51 and 0.78 % for pp_and_dr, and a worst droop of 13.19 and 14.42 % and
0.70 and 0.67 %. csa_carry_dr droops less than step 5's drawing did with every precharge in place
(16.98 and 17.05 %). m of pp_and_dr is now a bare diffusion of about 0.5 fF, so its charge is smaller
than the channel charge of the X_T device that joins it to dyn_t.

The pins are reached on the columns below. pp_and_dr's X_T and Y_T share the column at 1.92 um on
tracks 3 and 4, which the router takes with Via1 landings long in x.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin access points (x, y in um)
   * - csa_carry_dr
     - A_T 2.40 to 3.36 and A_F 5.28 to 6.24 on track 4, B_T 2.40 to 3.84 and B_F 4.80 to 6.24 on
       track 3, C_T 1.92 and C_F 6.72 on tracks 4 and 5, PE 4.32 on tracks 3 to 5, CO_T 0.48 and
       0.96, CO_F 7.68 and 8.16 on track 4
   * - pp_and_dr
     - X_T (1.92, 1.26), X_F (2.40, 1.26), Y_T (1.92, 1.68), Y_F (3.36, 1.26), PE (3.84, 1.26),
       P_T (0.48, 1.26), P_F (4.32, 0.84) and (4.32, 1.26)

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

A 17-site drawing of csa_sum_dr stands in ``study/csa_sum_dr/`` (``layout.py`` and its schematic,
which leaves out the precharges of c0 and c1, as the charge bench allows). It is not in the library,
because the routed datapath with it does not close (below).

.. code-block:: text

   nMOS:  S_T dyn_t VSS | c1 B_T x0 A_T dyn_t A_F x1 A_T dyn_f A_F x0 B_F c0 B_T x1 B_F c1 C_T foot C_F c0
          | foot PE VSS dyn_f S_F
   pMOS:  S_T dyn_t VDD S_T dyn_t PE VDD | x1 PE VDD | x0 PE VDD | VDD S_F dyn_f PE VDD dyn_f S_F

(gate nets between the node nets, a bar for a diffusion break). The nMOS row holds strips of 1, 10
and 2 gates (8.16 um, the count), and the tree strip of W = 0.60 um sits at the top of the nMOS band,
so that three wiring tracks fit under it and two rows of gate pads over it. Each input's two gates
sit on one pad row and one Metal1 bar joins them, which is the pin. Under the tree, x0 and c0 run on
Metal1, x1 on a Metal2 track, and c1 and the foot on a second Metal2 track at the cell's lower edge.
dyn_t and dyn_f rise on Metal2 to a track over the pMOS row (2.60 um) and run on it to their
inverter gates and precharge drains. No Metal3 is drawn.

A sign-off run on the drawing alone (``signoff run`` on a configuration holding tap_1 and this cell,
``--only drc,abutment,lvs,lef,original,logic,pex``) passed every item at both corners. Its stage
delay and charge bench were run as for the library cells:

.. list-table::
   :header-rows: 1

   * - Drawing
     - Schematic, typical
     - Schematic, slow
     - Extracted, typical
     - Extracted, slow
   * - library, 21 sites
     - 178.6 ps (001)
     - 289.3 ps (001)
     - 222.8 ps (S_F, 101)
     - 365.6 ps (S_F, 101)
   * - study, 17 sites
     - 173.5 ps (001)
     - 280.1 ps (001)
     - 193.2 ps (S_F, 110)
     - 313.8 ps (S_F, 110)

The charge bench on the extracted study cell (every code pair, each rail late) gave a worst output
glitch of 1.34 % typical and 2.04 % slow (S_F, 000 then 010) and a worst droop of 7.67 and 7.49 %
(dyn_f), against 0.66 and 1.03 % and 9.25 and 9.00 % for the library cell.

The first 17-site drawing had no pin access pattern (``DRT-0085`` in ``make block``). A_T and A_F
were each clear at 1.44 and 1.92 um, and the router found a pattern on copies of the LEF in which
either pin reached only one of the two columns. A Metal2 stub of the dyn_t track, down to 2.40 um
over the column at 1.92 um, now leaves that column to A_T, and the router reaches A_F at 1.44 um.
Our pin check judges each pin alone and passes that drawing, which is the listed miss
``tests/test_lef.py::test_pins_that_are_clear_on_the_same_two_columns_fail`` (on
``tests/cases/csa_sum_dr_a_pins_two_columns.lef``). With the stub the router then ended with Metal2
spacing errors at the A pins, whose Metal2 could not leave their columns downward past the dyn_t
Via1, so that Via1 moved right of its contact, under the riser. PE and S_F were both clear only at
x = 7.20 um, and the F inverter's gate pad and the dyn_f Via1 moved up by 80 nm to clear S_F at
7.68 um as well. A copy without this move but with the stub also found a pattern, so the router had
managed the shared column.

With all three changes, ``make block`` on a copy of the project with the study cell in place of the
library's (70 % utilisation, 64 detailed-routing iterations) ended with one violation, a Metal2 short
between the net from s1_b0_carry's CO_T and s2_b0, a csa_bit_ip_dr whose B_T pin is reached only at
x = 11.52 um under its Metal3 lanes. The 17-site cells make the die 0.48 um narrower, and in that
placement the router did not clear the short in 64 iterations. The cell waits for csa_bit_ip_dr's lanes to leave
Metal3 (``release1:csa_sum_dr_width``).

csa_bit_dr in its dynamic-node form, before layout
--------------------------------------------------

This section gives the pre-layout run of step 6. Its schematic, description and Verilog model were
written in ``study/csa_bit_dr/``, and those of the static product cell pp_and_st in
``study/pp_and_st/``. Step 7 copied both into ``cells/`` and drew them; the drawn cells are described
under "csa_bit_dr, csa_bit_ip_dr and pp_and_st, drawn" below.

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
The study's description kept the wider expression. The drawn cells of step 7 carry the narrower one,
which the plan now states as the block's contract, and pass the logic check with it.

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

csa_bit_dr, csa_bit_ip_dr and pp_and_st, drawn
----------------------------------------------

Step 7 drew csa_bit_dr in the form and sizes of the pre-layout run above, its stage-2 variant
csa_bit_ip_dr (the same cell with x0, x1, ka and la precharged by 0.30 um pMOS) and pp_and_st. The
two trees come from ``eddy_rows/tree.py``, pp_and_st from its own generator.

csa_bit_dr floorplan
~~~~~~~~~~~~~~~~~~~~

csa_bit_dr is drawn on 37 sites (17.76 um, 52.21 um2), csa_bit_ip_dr on 41 (19.68 um, 57.86 um2)
(``signoff run signoff/eddy_rows.toml``, figures ``csa_bit_dr.area_um2`` and
``csa_bit_ip_dr.area_um2``). x in um for csa_bit_dr:

.. list-table::
   :header-rows: 1

   * - Part
     - x (um)
     - Contents
   * - Left pair
     - 0.30 to 1.62
     - the cross-coupled pMOS of S_T and S_F (W = 0.15 um), drains outside and VDD in the middle
   * - Tree
     - 1.83 to 15.80
     - 12 gate columns through both nMOS strips of W = 0.40 um: the sum tree in the upper strip, both
       carry trees in the lower one, the foot (four devices) in the last two columns
   * - Precharge row over the tree
     - 1.83 to 12.65
     - four PE-gated pMOS of W = 0.40 um on S_T, S_F, CO_T and CO_F, on one poly bar
   * - Right pair
     - 16.14 to 17.46
     - the cross-coupled pMOS of CO_T and CO_F

The gate order, with a comma for an active break (upper strip first, nodes and gates alternating):

.. code-block:: text

   upper: S_T A_F x0,S_F A_F x1 B_F c1,foot P_F c0 B_F x0 A_T S_F,c0 B_T x1 A_T S_T,x0 B_T c1 P_T foot PE VSS PE foot
   lower: lb  A_F foot   A_F la B_F CO_T    P_F lb B_F foot A_T kb   B_T foot A_T ka   B_T CO_F P_T kb,foot PE VSS PE foot

Each column carries one input in both strips, and an input with two columns must be joined inside
the cell: A_F's two neighbouring columns share one gate contact on a poly bridge, B_F and A_T join
over one column each on a poly arch above the gate-contact row, B_T joins on Metal1 along track 5,
and PE's two columns share a bridge. The order was chosen by a search over the column orders of the
ten tree inputs (226,800), leaving out those whose duplicate inputs cannot be joined in those three
ways (36,048 kept), laying each strip out as a chain of its devices with the fewest breaks, and drawing
with the generator, in every placement of the two pairs, the 3,000 strip layouts with the fewest
Metal2 lines by a quick estimate. The narrowest that drew is kept. ``study/order_csa_bit.py --keep 3000
--jobs 7 --rows 150`` runs the search and wrote ``study/csa_bit_dr/order.txt``, and
``tests/test_order.py`` checks that the drawn design is one of its designs. The search first ran as a
script outside the repository, from which the drawn order was taken, and the committed script repeats
it. None drew narrower than 36 sites. The first 36-site orders ran a Metal1 net over the PE column,
which blocks PE's only access point (PE is reached on track 5, as in the folded cell, because the VSS
line of the next node passes below), so the generator now keeps that net off PE's pin. With that, the
36-site orders draw with every pin reachable, and the first of them
(``B_F P_F B_F A_F A_F B_T A_T A_T B_T P_T``, carry trees upper) was drawn, extracted and run: it
reaches 25 % of VDD in 277.1 ps typical and 463.1 ps slow and droops by up to 40.44 % typical and
43.08 % slow in the charge bench, against 259.7, 433.7, 32.89 and 34.79 for the drawn 37-site order.
One site (1.41 um2) did not pay for missing the typical delay budget and the larger droop, so the cell
keeps the 37-site order. The other 36-site orders were not extracted. The search checks neither pin
access nor delay.

The generator gained what the form needs: the cross-coupled pairs beside the tree (their gate contacts
in the empty nMOS band, the true rail's on track 2 and the false rail's on track 4, each joined on
Metal1 to the other rail's drain), the poly arches (a precharge gate keeps Gat.b to an arch, so a
drain may sit up to 1.2 um off its line), lone nodes that take no line (ka and la, which join only
their two devices), and up to two nets on Metal1 under the precharge row where the six Metal3 lanes
run out and track 5 is free (c0 and lb here). Every other net that runs along the cell takes a Metal3
lane on tracks 1 to 6, as in the folded cell, and its LEF covers them with Metal3 OBS.

Where the room goes, against the count of 13.57 um (29 sites):

.. list-table::
   :header-rows: 1

   * - Part
     - Counted
     - Drawn
   * - Tree span
     - 10.30 um
     - 13.97 um, of which 2.95 um puts the seven reached gates on Metal2 routing tracks with a router's
       Via1 clear of the lines beside them (11.01 um without that rule), and the rest is five active
       breaks (two in the count) and a Metal2 line for every lined net at a node
   * - Pairs with Act.b to the tree
     - 2 x 1.32 um
     - 2 x 1.32 um, 0.21 um from the left pair to the tree and 0.345 um from the tree to the right
       pair, whose middle contact sits on a routing track
   * - Side keep-outs and rounding to sites
     - 0.21 um
     - 0.30 and 0.30 um

The cell is five sites over the budget of 32 drawn and eight over its count, and stays listed
(``release1:csa_bit_dr_width``): the reached gates on routing tracks take about six of the eight
sites.
csa_bit_ip_dr, in the same order, needs four more precharges over the tree and lines for ka and la,
and is 41 sites against its count of 30 (``release1:csa_bit_ip_dr_width``).

Pin access
~~~~~~~~~~

Every signal pin has an access point where a router's Via1 fits with both its landings clear
(``tests/test_lef.py``). The inputs are reached on track 4 at their gate contacts (A_F 3.36,
B_F 5.28, P_F 6.72, A_T 8.64, B_T 10.56, P_T 13.44 um) and PE on track 5 at 14.88 um. Each pair has
one free Metal2 track, over its VDD contact, so both of its pins are reached there, S_T at
(0.96, 0.84) and S_F at (0.96, 1.68), CO_T at (16.80, 0.84) and CO_F at (16.80, 1.68). The first
drawing had the false rail's bar on track 3, whose Via1 landing then lay 0.42 um above the true rail's
in the same Metal2 column, and the router found no valid access pattern for instances of both cells and
stopped (DRT-0085). Our pin check takes each pin alone and passes that drawing, which stands in
``tests/test_lef.py`` as a listed miss.

pp_and_st
~~~~~~~~~

pp_and_st is drawn on 5 sites (2.40 um, 7.06 um2), its count: a NAND2 of MNX and MNY in series
(0.60 um) and MPX and MPY in parallel (0.50 um), and the inverter MNI (0.40 um) and MPI (0.71 um) on
the same three gate columns, X reached at (0.48, 1.68), Y at (1.44, 1.68), P_F at x = 0.96 um and P_T
at x = 1.92 um on tracks 2 to 5. It passes the sign-off's original check, so it equals no kit cell.

Sign-off
~~~~~~~~

pp_and_st, csa_bit_dr and csa_bit_ip_dr pass DRC, abutment, LVS, pex, LEF, original and logic at both
corners (``signoff run signoff/eddy_rows.toml`` on the build of commit 8b96f93; the items that
failed in that run are the ones ``signoff/pending`` lists). The sign-off describes the dynamic-node cells as the plan does: precharge
``!PE``, functions that say when a node is not discharged, and the narrower legal expression of the
design review, ``!PE | (P_T ^ P_F) & (A_T ^ A_F) & (B_T ^ B_F)``, which the logic check takes, so no
'tool:' row was needed. The sneak-path fault (``tests/faults/sneak_path.patch``) joins the carry
tree's kb to the sum tree's c1 in the schematic and the layout; LVS still passes and the logic check
of S_F fails, as its [[fault]] entry requires.

Extracted stage delay
~~~~~~~~~~~~~~~~~~~~~

``eddy_rows/stage_delay.py`` ran both cells on their schematics and on the sign-off's extracted
netlists, PE at half VDD to the falling output at 50 % and 25 % of VDD, worst over the eight codes
and both starts, each output with 1 fF as a dynamic node and 3 fF as an output
(``python -m eddy_rows.stage_delay CELL --netlist cells/CELL/CELL.cdl --extracted
build/extracted/CELL.spice --out build/char/stage_delay/CELL -j 2 --summary
cells/CELL/stage_delay.txt``, which wrote ``cells/csa_bit_dr/stage_delay.txt`` and
``cells/csa_bit_ip_dr/stage_delay.txt``). In ps, with the code (PAB) that gives each:

.. list-table::
   :header-rows: 1

   * - Cell and netlist
     - 50 %, typical
     - 25 %, typical
     - 50 %, slow
     - 25 %, slow
     - lowest output that stays high, typical and slow
   * - csa_bit_dr, schematic
     - 127.4 (000)
     - 169.5 (000)
     - 208.8 (000)
     - 279.1 (000)
     - 1.068 and 0.954 V
   * - csa_bit_dr, extracted
     - 183.9 (011)
     - 259.6 (011)
     - 307.6 (011)
     - 433.6 (011)
     - 0.809 and 0.709 V
   * - csa_bit_ip_dr, schematic
     - 141.4 (000)
     - 184.3 (010)
     - 232.1 (000)
     - 304.1 (010)
     - 1.123 and 1.005 V
   * - csa_bit_ip_dr, extracted
     - 215.4 (011)
     - 295.2 (011)
     - 363.5 (011)
     - 496.0 (011)
     - 0.912 and 0.815 V

The budget is the static bit's delay to 25 % of VDD after extraction, at most 263 ps typical and
404 ps slow. Extracted, csa_bit_dr meets it at the typical corner (259.7 ps, rounded up) and misses
it at the slow one (433.7 ps), and csa_bit_ip_dr misses both (295.3 and 496.1 ps). Both misses are
listed (``release1:csa_bit_dr_delay``, ``release1:csa_bit_ip_dr_delay``). The worst start is the
settled one for csa_bit_dr and back to back for csa_bit_ip_dr, whose precharged inner nodes add
load to the sum stack.

Coupling on the dynamic outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The outputs are the dynamic nodes, so a droop of the one that must stay high reaches the next stage
unbuffered. The charge bench (``doc/benches.rst``) ran the extracted netlists, csa_bit_dr with its
inputs high while precharging and back high before PE falls, and P static (``python -m
eddy_rows.charge csa_bit_dr --netlist build/extracted/csa_bit_dr.spice --inputs high --static P``),
csa_bit_ip_dr with its inputs low (``--inputs low --static P``). ``eddy_rows/coupling.py`` lists the
coupling between signal nets of each extracted netlist and writes a copy with every such capacitor
split into two of the same value to VSS, one on each net, and the same runs on those copies
(``--netlist`` the copy) separate the coupling from the load. Worst droop over every code pair, in %
of VDD:

.. list-table::
   :header-rows: 1

   * - Cell and netlist
     - Typical
     - Slow
   * - csa_bit_dr, schematic (step 6, ``study/csa_bit_dr/charge_high.txt``)
     - 6.17
     - 7.40
   * - csa_bit_dr, extracted
     - 32.89 (S_F, 111 then 000)
     - 34.79 (S_F, 111 then 000)
   * - csa_bit_dr, extracted, coupling to VSS
     - 4.26 (CO_F)
     - 5.80 (CO_F)
   * - csa_bit_ip_dr, extracted
     - 35.15 (S_F, 100 then 000)
     - 32.30 (S_F, 100 then 000)
   * - csa_bit_ip_dr, extracted, coupling to VSS
     - 0.43
     - 0.39

With its inputs back high only after PE falls, as in the block, csa_bit_dr droops further than the
table shows.

So the droop is coupling. The sum and carry nets run side by side on neighbouring Metal3 lanes over
most of the cell, and in every code some of them fall while the output that stays high floats, joined
through the tree to other lanes. The largest pairs in csa_bit_dr (``python -m eddy_rows.coupling
build/extracted/csa_bit_dr.spice csa_bit_dr``) are c1 and x0 (1.41 fF), CO_T and x0 (1.31 fF), S_T
and c1 (1.30 fF), S_F and x1 (1.20 fF) and CO_T and x1 (1.12 fF). Ordering the lanes so that the two
rails of each pair are not neighbours (``opposed`` in the design) raised the lowest high output of the
stage-delay bench from 0.694 to 0.809 V typical and from 0.600 to 0.709 V slow, because S_T and S_F
had been neighbours over 7.6 um (2.04 fF) in the drawing before it, but that is not enough. Cross-coupled pMOS of 0.30 and
0.60 um, tried on a copy of the extracted netlist, leave the typical droop at 32.45 and 29.89 %,
because the coupling acts before the falling rail turns them on. The charge glitch of the
specification (at most 10 %) is therefore missed by both cells and listed
(``eddy_rows:spec:charge_glitch``); what is needed is a floorplan that keeps switching lines off the
outputs and their tree nodes, and that is not drawn yet.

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
both corners together. At commit 448c3f0, before the charge bench, it took 4 min 0 s. At commit
c364352 (step 8) it took 10 min 47 s with 1044 unit tests. That run was not split into its parts. The plan's CI budget assumed far more, because the
reference and the block simulation do not exist yet.
