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
     - 21 sites, 10.08 um
     - 29.64 um2

By count alone the three datapath cells take 17 + 17 + 10 = 44 sites, or 62.1 um2 a carry-save
bit, against 59.9 um2 for the kit's two xor2_1, one a21o_1 and two and2_1. The drawn csa_sum_dr
alone is 21 sites, so the wired cells are further from that mark than the count. The area row of the
specification (at most 1.0 of the static bit) therefore needs a merged sum-and-carry cell or two
stacked nMOS rows, as the design review found.

csa_sum_dr floorplan
--------------------

csa_sum_dr is drawn on 21 sites (10.08 um, 29.64 um2), against a budget of 17 sites from the
device count alone. The extra four sites buy the wiring. Every device has the size of the plan's
first cut.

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

The tree sits from y = 0.44 to 1.04 um with its contacts at 0.86 um, which leaves room for two rows
of gate contacts above it. The false rails take the lower row (y = 1.26 um) and the true rails the
upper one (1.68 um). Neighbouring gates alternate rows, so the two gates of each input are joined
by one straight Metal1 bar on their own row, and that bar is the pin.

The precharge drains of x0, x1, c0 and c1 sit straight above an nMOS node of the same net, so a
Metal2 riser joins them. Below the tree, a Metal1 track at y = 0.42 um carries x1, c0 and the foot
node, and a Metal2 track at 0.205 um carries x0 and c1 under the risers. dyn_f crosses the cell on
a Metal1 track at 2.08 um, and dyn_t reaches its inverter gate over a short Metal2 jumper. S_T and
S_F run on Metal1 at 1.68 um to the keeper gates. The six precharge gates share a poly bar along
the top of the pMOS band, and the foot shares its gate column with PF, so PE is one poly net with
its pin on the foot's column.

The nodes beside the keepers and the narrow precharge devices neck down to the gate's width next
to the gate (a dog-bone), because a gate narrower than the contacted node beside it leaves its
poly end cap in a notch of the active, which the deck flags as Gat.d even where the notch is wider
than Act.b. Metal1 under a Via1 on a diffusion contact is 330 x 280 nm to meet M1.d.

Every signal pin covers an access point, but A_F, B_F, C_F and C_T cover them only beside Metal2
of the cell, where a router's Via1 does not fit. ``tests/test_lef.py`` lists them as a known miss.
The routed block of step 2 will show whether the router reaches them on Metal1 or the cell must
change.

Build and sign-off time
-----------------------

On a clean clone with 8 cores, ``.ci/run`` took 1 min 25 s (pip install, cell generation,
extraction, the pin capacitance runs, the unit tests and the whole sign-off run with its two planted
faults). The plan's CI budget assumed far more, because the block flow, the reference and the block
simulation do not exist yet.
