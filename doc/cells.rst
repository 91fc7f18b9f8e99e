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
     - y = 0.27 to 1.16 um
     - Gat.c end cap plus half of Gat.b below, NW.d to the well edge
   * - pMOS band
     - y = 1.78 to 2.67 um
     - NW.c above the well edge, mirror of the nMOS band
   * - NWell and pSD lower edge
     - y = 1.47 um
     - NW.d above the nMOS band
   * - Side keep-outs
     - active 0.105, poly 0.09, Metal1 0.09, Metal2 0.105 um
     - half of Act.b, Gat.b, M1.b and M2.b
   * - Well overhang past the cell side
     - NWell 0.205, pSD 0.075 um
     - NW.c and pSD.c less the active keep-out, so that a lone cell encloses its own devices
   * - Pins
     - Metal1, 0.16 um wide, each on an access point (0.48 i, 0.42 j), j = 2 to 5
     - router access without Metal2

Diffusion contacts on a net other than a rail stay between y = 0.44 and 2.50 um, so that their
Metal1 end cap clears the rail by M1.b.

A gate that is narrower than the contacted nodes on either side of it leaves its poly end cap in
a notch of the active, and the deck flags that as Gat.d even where the notch is wider than Act.b
(as beside a keeper with L = 0.26 um). Such nodes must neck down to the gate's width next to the
gate (a dog-bone) before they widen to hold a contact.

tap_1 holds one P+ tie to VSS on track 1 inside its own pSD box, and one N+ tie to VDD below a pSD
band along its top edge. The pSD box stays half of pSD.b inside each side, so two taps may abut,
and its height is set by pSD.k (0.39 um). The band is there because every cell's pSD reaches
0.03 um past the top edge (pSD.i around the pMOS gates): without it, a tap below a cell of the
flipped row leaves a pSD neck 0.06 um wide at the corner, which fails pSD.a.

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
     - 24 sites, 11.52 um
     - 33.87 um2

By count alone the three datapath cells take 17 + 17 + 10 = 44 sites, or 62.1 um2 a carry-save
bit, against 59.9 um2 for the kit's two xor2_1, one a21o_1 and two and2_1. The drawn csa_sum_dr
alone is 24 sites, so the wired cells are further from that mark than the count. The area row of the
specification (at most 1.0 of the static bit) therefore needs a merged sum-and-carry cell or two
stacked nMOS rows, as the design review found.

csa_sum_dr floorplan
--------------------

csa_sum_dr is drawn on 24 sites (11.52 um, 33.87 um2), against a budget of 17 sites from the
device count alone. The extra seven sites buy the wiring: with one Metal1 row of gate contacts
between the bands, the cell could not be wired at the counted width.

The nMOS tree is split into three strips so that the two gates of each input are neighbours that
do not interleave with another input's pair:

.. list-table::
   :header-rows: 1

   * - Strip
     - nMOS (left to right)
     - pMOS above it, every gate on PE
   * - A level
     - x0 A_T dyn_t A_F x1 A_T dyn_f A_F x0
     - VDD PT dyn_t PT VDD PF dyn_f PF VDD
   * - B level
     - x0 B_T c1 B_F x1 B_T c0 B_F x0
     - x0 PX0 VDD PX1 x1 PX1 VDD PX0 x0
   * - C level
     - c1 C_T ft C_F c0
     - c1 PC1 VDD PC0 c0
   * - foot
     - ft PE VSS
     -

Each pMOS node that is not VDD sits straight above the nMOS node of the same net, so a Metal2
riser joins them. The precharge devices are drawn as two fingers where the alternating pattern
needs it, which makes PT, PF, PX0 and PX1 0.60 um wide. The six precharge gates and the foot share
one poly bar along the top of the pMOS band, so PE is a single poly net with its contact on the foot's
column.

The true rails (A_T, B_T) join their two gate columns with a poly bar below the tree, which is why
the tree devices are 0.56 um wide and start at y = 0.60 um. The false rails join their gate
contacts on a Metal1 row above the contact row. Below the tree, a Metal1 row carries x0 and the
foot node, and a Metal2 row carries x1, c0 and dyn_t. A Metal1 row between the contacts and the
precharge strips carries dyn_f and c1.

The output inverters and keepers stand at the left end, each as one pMOS strip
(dyn_t KT VDD IT S_T and its mirror for the false rail) over its inverter nMOS. The keeper's
source node necks down to the keeper's 0.15 um width next to its gate (a dog-bone), because a gate
narrower than the contacted node beside it leaves its poly end cap in a notch of the active, which
the deck flags as Gat.d even where the notch is wider than Act.b.

The sizes that differ from the plan's first cut are listed below. All of them are set again by the
cascade and charge benches.

.. list-table::
   :header-rows: 1

   * - Devices
     - Plan
     - Drawn
     - Reason
   * - tree (A, B, C levels)
     - 0.60 um
     - 0.56 um
     - the poly bars below the tree
   * - PT, PF
     - 0.40 um
     - 0.60 um (two fingers)
     - the alternating precharge strip
   * - PX0, PX1
     - small
     - 0.60 um (two fingers)
     - the alternating precharge strip
   * - PC0, PC1
     - small
     - 0.30 um
     - a contacted node is 0.30 um tall

Build and sign-off time
-----------------------

On a clean clone with 8 cores, ``.ci/run`` took 1 min 44 s (pip install, cell generation,
extraction, the pin capacitance runs, the unit tests and the whole sign-off run with its two planted
faults). The plan's CI budget assumed far more, because the block flow, the reference and the block
simulation do not exist yet.
