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

Build and sign-off time
-----------------------

On a clean clone with 8 cores, ``.ci/run`` took 36 s (pip install, cell generation, extraction, the
pin capacitance runs, 98 unit tests and the whole sign-off run). The plan's CI budget assumed far
more, because the block flow, the reference and the block simulation do not exist yet.
