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

tap_1 holds one P+ tie to VSS on track 1 inside its own pSD box, and one N+ tie to VDD on track 6.
The pSD box stays half of pSD.b inside each side, so two taps may abut, and its height is set by
pSD.k (0.39 um).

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
     - not drawn yet
     -

By count alone the three datapath cells take 17 + 17 + 10 = 44 sites, or 62.1 um2 a carry-save
bit, against 59.9 um2 for the kit's two xor2_1, one a21o_1 and two and2_1. The area row of the
specification (at most 1.0 of the static bit) therefore needs a merged sum-and-carry cell or two
stacked nMOS rows, as the design review found.

csa_sum_dr floorplan
--------------------

csa_sum_dr is not drawn yet. Its 23 devices fit on 21 sites, but no wiring has been found that
holds against the rules, so the cell has no generator in the tree and every check of it is pending.
The floorplan tried last, left to right:

.. list-table::
   :header-rows: 1

   * - Block
     - nMOS strip
     - pMOS strip
   * - T output
     - S_T NT VSS
     - S_T IT VDD KT dyn_t PT VDD
   * - A level
     - x1 A_F dyn_t A_T x0 A_F dyn_f A_T x1
     - x0 PX0 VDD PX1 x1, drains above the nMOS x0 and x1
   * - B and C level
     - c0 B_F x0 B_T c1 B_F x1 B_T c0 C_F foot C_T c1
     - c0 PC0 VDD PC1 c1
   * - F output
     - foot PE VSS, VSS NF S_F
     - VDD PF dyn_f KF VDD IF S_F

The six precharge gates share a poly bar along the top of the pMOS band, and the foot shares its
gate column with PF. Three rules box the wiring in:

* Every gate of the A and B strips has its contact in the one row at y = 1.45 um on a 0.51 um
  pitch, so no Metal1 can rise through that row there, and every link from the nMOS tree to the
  pMOS side must be Metal2, which then blocks the Metal2 rows.
* A contact with a Via1 on it has about 0.061 um2 of Metal1, below M1.d (0.09 um2), and cannot grow
  where Metal1 rows of other nets pass above and below it.
* A poly bar below the tree, which would join A_F with A_F and B_F with B_F, misses Gat.b to the
  next row by 20 nm.

The ways out that are left: join the true-rail inputs (A_T, B_T) with poly bars at y = 1.85 to
1.98 um, between the gate contacts and the precharge end caps, which frees one Metal1 row; run x1
on the bottom Metal2 row; move the inner precharge strips over the empty pMOS area above the B
strip; or give the cell a routing column between the strips (23 sites). The two stacked nMOS rows
that the plan names for area also remove the interleaved input pairs, at W = 0.30 um a device.

Build and sign-off time
-----------------------

On a clean clone with 8 cores, ``.ci/run`` took 36 s (pip install, cell generation, extraction, the
pin capacitance runs, 98 unit tests and the whole sign-off run). The plan's CI budget assumed far
more, because the block flow, the reference and the block simulation do not exist yet.
