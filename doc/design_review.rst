Design review
=============

The first table holds the findings of the design review that preceded the first issue, the
second three cases from a later reading of the plan and the specification. Each row gives the fix
that was taken and the test or run that covers it. A finding whose part is not built yet names the
step of the plan that will cover it, and its figure stands in ``signoff/pending`` until then.

Severity is the reviewer's (high, medium). Steps are those of the plan's order of work as it
stands after the template-edge review (step 3 is the first routed block, step 4 csa_bit_dr).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Cells drawn narrower than the rules allow (a contacted transistor needs 0.81 um of active, so
       inv_1 cannot be 2 sites; csa_sum_dr needs about 17 sites)
     - high
     - Widths are budgets counted from gate pitches in ``tech/template.py`` (contacted 0.51 um,
       uncontacted 0.31 um, strip end 0.34 um, break 0.21 um). inv_1, tiehi and tielo take 3 sites,
       buf_2 5.
     - ``tests/test_template.py`` (hand counts: inv_1 1.02 um and 3 sites, the csa_sum_dr nMOS row
       8.16 um and 17 sites); drawn widths in ``doc/cells.rst`` from the sign-off's lef check
       (csa_sum_dr came out at 21 sites, because of its wiring)
   * - Router vias on tracks 1 and 6 break M1.b against 0.28 um rails
     - high
     - Rail width derived from a Via1 landing on track 1 (bound 0.27 um, drawn 0.26 um). Every pin
       covers an access point on tracks 2 to 5. Power straps go on Metal4 and Metal5.
     - ``tests/test_template.py`` (rail bound and width), ``tests/test_lef.py`` (every pin takes a
       router's Via1), sign-off drc and abutment; the routed chain of ``doc/block.rst`` (sign-off
       routed check, DRC and LVS clean), whose rail vias sit only on the end caps
   * - STA setup slack at the output latches is not the delay-matching margin
     - medium
     - pgen_1 outputs are modelled as pulses, and the cascade margin is compared with data checks
       between each PE and the previous stage's outputs.
     - step 8 (pgen_1, plat_1) and step 9 (block STA); pending (``tap_margin``)
   * - The CI budget adds up to more than its own total
     - medium
     - The budget lists every step and is replaced by the first measured CI run.
     - ``doc/cells.rst`` (measured CI time of this step)
   * - First cells of every row are out of latch-up reach; small blocks get rows without taps
     - high
     - tap_1 is also the end cap (its LEF has SYMMETRY X Y), taps at most 36 um apart, tie distance
       read from the placed database before routing.
     - ``lef/tap_1.lef``; the routed chain of ``doc/block.rst`` (tap reach read from its placed
       DEF, and the sign-off's DRC of the routed block with the kit's latch-up rule)
   * - PE0 can overtake the input latches and fire both rails of a partial product
     - high
     - The cascade table gets a PE0 row with its own floor and a mismatch run; a fault moves PE0 one
       tap earlier.
     - step 7 (cascade bench) and step 9 (control path); pending (``pe0_margin``, early PE0 fault)
   * - Charge sharing flips csa_sum_dr after a code that discharged the inner nodes
     - high
     - PE-gated precharge pMOS on all four inner nodes of the XOR3 tree (x0, x1, c0, c1), counted in
       the cell's devices.
     - ``cells/csa_sum_dr/csa_sum_dr.cdl``; the charge bench (pending: ``charge_glitch``)
   * - Paths between two pulses of one REQ edge get a full period in STA
     - medium
     - pgen_1 is timed as a pulse, with a zero-cycle path from input to output latches; the
       short-chain patch must also make the STA slack negative.
     - step 7 (short-chain fault) and step 9 (block STA); pending
   * - The cut pulse node is no reliable catch in simulation
     - medium
     - The cut keeps a pull-down on the gate side, and the pulse bench bounds the width from both
       sides.
     - step 8; pending (cut-node fault, ``pulse_width_low``, ``pulse_width_high``)
   * - Domino cells cannot reach their width budget; datapath area about 62 um2 per bit against the
       static 59.9 um2
     - high
     - The template counts each cell's least width; the area row stays open until a layout beats the
       static cells. A merged sum-and-carry cell is the planned way to recover area.
     - ``tests/test_template.py``; pending (``area_per_bit``)
   * - Small cells do not fit their site counts
     - high
     - Counts replaced: inv_1 3, tiehi and tielo 4, buf_2 5, pgen_1 8, plat_1 9 sites.
     - inv_1 is drawn on 3 sites (sign-off lef check); the others with their steps
   * - Stage and element delays are about half of the kit's
     - medium
     - Budgets taken from the kit's tables (145 ps a stage, 80 ps an element) until our own runs
       replace them.
     - step 6 (characterisation) and step 7 (cascade bench)

Second review
-------------

Each of the three cases held when its numbers were counted again from the kit's LEF (no simulation
is needed for an area count), so each is kept.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Release 1 cannot meet the area row with separate cells: 17 + 17 + 10 sites give 62.1 um2 per
       bit against 59.9 um2 (ratio 1.04), and the merged cell is planned for the next release
     - high
     - Not fixed in step 1. The count holds (44 sites of 1.41 um2). The merged sum-and-carry cell has
       to come into release 1 for the row to pass, which changes the plan's order of work and gets
       its own review before it is built.
     - pending (``area_per_bit``), with this reason
   * - No bench holds ACK to the end of the output pulse or of precharge; a bench that waits after
       each ACK edge hides both
     - high
     - The block bench samples the outputs at the rising edge of ACK, drops REQ at once and raises it
       with new data as ACK falls. It also measures ACK against latch closing plus hold and against
       the 75 % precharge point (``doc/benches.rst``).
     - step 10 (block bench); pending (``block_errors``)
   * - The area row does not say which static reference it divides by; free synthesis turns the
       three constant-input bits into half adders (about 54.8 um2 a bit on average)
     - medium
     - ``area.ratio`` divides by the smaller datapath area of the two static references, each the
       whole slice over the same 16 bits (``doc/benches.rst``).
     - step 5 (area read from the routed datapath) and step 10 (reference); pending (``area_per_bit``)

Found while building step 1
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A tap below a cell of the flipped row leaves a pSD neck 0.06 um wide, because every cell's
       pSD reaches 0.03 um past its top edge
     - high
     - tap_1 carries a pSD band along its top edge, with its N+ tie moved below it (pSD.d1).
     - sign-off abutment (every pair and flip)
   * - A keeper gate (0.15 um) between taller contacted nodes fails Gat.d, even with L = 0.26 um
     - medium
     - The nodes neck down to the gate's width next to it (dog-bone).
     - sign-off drc of csa_sum_dr
   * - csa_sum_dr cannot be wired at its counted 17 sites with one row of gate contacts
     - high
     - Drawn on 21 sites with two rows of gate contacts over a lowered tree; the area row stays
       open.
     - ``doc/cells.rst``; pending (``area_per_bit``)
   * - Four input pins of csa_sum_dr reach access points only beside in-cell Metal2, where a
       router's Via1 does not fit; three of them (A_F, B_F, C_F) also break M1.b to the tree's Via1
       landings. The router stopped on them (DRT-0073).
     - medium
     - The cell's Metal2 drops, the dyn_t jumper and the c1 riser were moved and two pin bars
       lengthened, so every pin has a point where a Via1 fits.
     - ``tests/test_lef.py`` (no listed miss left); the routed chain of ``doc/block.rst``

Review of the csa_bit_dr change
-------------------------------

The reviewer also found sound the logic of all 16 codes and 256 code-to-code transitions, the shared
foot, charge sharing (1.5 % droop), the front-end rules of the two strips, a gate order common to
both strips, the area arithmetic, PE0 serving only stage 1, and routing a first block before the
merged cell.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The two-strip count leaves out the wiring: most columns need Via1 and Metal2 escapes in both
       strips (0.82 um instead of 0.51 um), so 26 sites become about 31 before any net is joined
     - high
     - The span count in ``tech/template.py`` charges Metal2 escapes (M2.a + M2.b = 0.41 um each)
       and an access slot per input, and ``study/count_csa_bit.py`` assigns the escapes by one rule
       in both arrangements.
     - ``tests/test_template.py`` (hand counts of each kind of column), ``tests/test_count.py``;
       the count in ``doc/cells.rst``; the drawn cell, 49 sites against 42 counted, with the joins
       that the count leaves out (csa_bit_dr floorplan in ``doc/cells.rst``, sign-off lef check)
   * - The 30-site fallback keeps a failing one-strip cell over a passing two-strip cell
     - high
     - Both arrangements are counted by the same rule and the smaller is drawn. A drawn cell up to
       38 sites is kept (target 35), and a wider one is kept and listed.
     - the count in ``doc/cells.rst``; the drawn two-strip cell (49 sites) is kept and listed as
       ``release1:csa_bit_dr_width``
   * - The tree width is fixed by the band, so sizing cannot meet the stage budget
     - medium
     - Tree devices are 0.40 um in two strips (limit 0.41 um). The foot is sized by a pre-layout
       run before drawing, and the stage and chain budgets are restated.
     - ``tests/test_template.py`` (strip limit, one grid step past); the pre-layout foot run
       (``cells/csa_bit_dr/foot_study.txt``, two foot devices) and the stage delays before and after
       extraction (``cells/csa_bit_dr/stage_delay.txt``, 368 and 615 ps typical)
   * - Contacted pMOS gates (keepers, output inverters) cannot sit over the tree span
     - medium
     - The count places them in a part beside the tree. Only the PE-gated precharges, joined by one
       poly bar, sit over the tree.
     - ``tests/test_template.py`` (pMOS beside the tree), ``study/count_csa_bit.py``; the drawn cell's
       output stages beside the tree and its precharge row over it (sign-off drc, lvs and logic)

Review of the template edge
---------------------------

The reviewer found the edge rules at 1.65 um sound for lone cells, abutted cells in alternating flips
and three-row stacks of tap_1, fill_1 and inv_1, as well as tap_1's ties, latch-up reach with
tapcell's checkerboard and the 0.71 um pMOS band.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The csa_bit_dr budget (33 sites) sat below the only count that includes wiring (38)
     - high
     - Budget 38 sites, target 35. The area row is expected to stay open until the half-adder cell
       and two-strip stage-1 cells are taken.
     - pending (``area_per_bit``, ``release1:csa_bit_dr_width``); the drawn cell at 49 sites,
       1.15 of the static bit (``doc/cells.rst``)
   * - The edge moved before the count that decides it
     - high
     - Both arrangements are counted first, and the edge moves only if two strips win by three sites
       or more. They won by three sites (45 against 42), so the edge is at 1.65 um in every cell.
     - ``study/count_csa_bit.py`` run in ``doc/cells.rst``; ``tests/test_template.py`` (edge, bands
       and two-strip rows); sign-off drc, abutment and lvs of the redrawn cells and of csa_bit_dr in
       two strips
   * - The free Metal1 wire between the strips is no router track: a Via1 on track 2 breaks M1.b to
       both pad rows, and track 3 lies in the upper pads
     - medium
     - Over a two-strip span pins are reached on tracks 4 and 5 only. The upper pads end where a
       Via1 landing on track 4 keeps M1.b, and the LEF check rejects a pin whose every landing
       breaks M1.b.
     - ``tests/test_template.py`` (pad rows), ``tests/test_lef.py`` (planted landings at M1.b and
       one grid step closer, and every pin of the committed csa_bit_dr LEF); the count's access
       slots; csa_bit_dr uses the free wire for its foot only

Found while routing the first block
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Power via stacks from the Metal1 rails to Metal4 straps put Metal2 next to the rails, where
       csa_sum_dr has Metal2 of its own, and shorted its inner nodes to VDD in LVS
     - high
     - The Metal4 straps sit only over the tap_1 end caps, which carry no Metal2.
     - the sign-off's routed check on the chain (``doc/block.rst``)
   * - The router stretches its Metal2 at a pin to meet the kit's Metal2 area rule (about 0.72 um),
       which ran into the cell's Metal2 drops even where the Via1 landing itself fitted
     - medium
     - The drops in csa_sum_dr were lowered. ``lef.blocked_pins`` still checks only the Via1's own
       landing, so a cell can pass it and still trouble the router.
     - the routed chain; no own check yet

Found while drawing csa_bit_dr
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - In the counted gate order up to ten nets must run along the cell over one column (inner and
       dynamic nets, and inputs whose two columns lie apart), against six Metal3 lanes and one
       track-5 join
     - high
     - The cell keeps the counted arrangement and devices but takes a gate order with both A_T and
       both A_F columns side by side (one gate contact on a poly bridge each) and B_T and B_F joined
       on track 5. It needs six lanes.
     - the csa_bit_dr floorplan in ``doc/cells.rst``; sign-off drc, lvs and logic
   * - The joins use Metal3 inside a row cell, which the plan did not foresee
     - medium
     - The lanes are Metal3 OBS in the LEF, the lowest and highest keep half of M2.b from the row
       edges, and the routed chain passes with four csa_bit_dr in it.
     - sign-off abutment and routed checks (``doc/block.rst``)
   * - A pin off the router's Metal2 tracks has no access point that the LEF test accepts
     - medium
     - Every gate whose input a router reaches sits on a track, which costs two sites.
     - ``tests/test_lef.py`` over the committed LEF
   * - After extraction the stage is 1.7 times slower than before layout (615 against 368 ps
       typical), from the wiring on the dynamic and inner nodes
     - high
     - None in this step. The stage and chain budgets are set again by the cascade bench of step 7,
       which uses the extracted netlists.
     - ``cells/csa_bit_dr/stage_delay.txt``; the cascade bench (step 7)


Review of the drawn csa_bit_dr
------------------------------

A review of step 4 read the requirements (the plan and its design review), the floorplan of the
drawn cell in ``doc/cells.rst``, the schematic, the committed LEF, the foot run, the sneak-path patch
and ``tech/tracks.tcl``, and ran switch-level checks of the schematic and a geometry check of the
LEF. It did not see the generator. It found sound the logic of the schematic for all 16 codes, the two trees sharing
only the foot, the need for all ten inner precharges (each inner node can be left discharged and
then joined to a dynamic node that must stay high), the sneak-path fault (S_T goes wrong on three
codes), the two-device foot against four, the column sharing, latch-up reach inside the 36 um tap
gap, and the pin escapes and abutment.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - At 49 sites the array bit is 1.15 of the static bit and the block 1.27 of the smaller
       reference. Even with the half-adder cell and two-strip stage-1 cells the block stays near
       1.15, and the merged cell saves one site against the three separate cells while its stage is
       far slower
     - high
     - None in this step. Step 5 draws csa_carry_dr and pp_and_dr and compares the separate cells
       with csa_bit_dr in drawn area and extracted delay before the datapath takes stages 2 to 4.
     - pending (``area_per_bit``, ``release1:csa_bit_dr_width``)
   * - The Metal3 lanes lay between the router's Metal3 tracks and blocked nearly all of them
     - high
     - The lanes now sit on tracks 1 to 6, each takes one track, and both edge tracks stay free.
     - sign-off drc, abutment and routed checks; ``doc/cells.rst``
   * - Only one csa_bit_dr stage is routed, fed by csa_sum_dr, with no net between two csa_bit_dr
     - medium
     - Stages 2 to 4 of the demonstrator's datapath are csa_bit_dr in step 5.
     - the routed chain (``doc/block.rst``); step 5
   * - The extracted stage (615 ps typical, 1058 ps slow) needs about eight delay elements where the
       plan allows five
     - medium
     - Listed as ``release1:csa_bit_dr_delay``. The cascade bench of step 7 sets the chain from the
       extracted netlists.
     - ``cells/csa_bit_dr/stage_delay.txt``; pending
   * - Six lanes run side by side for 5 to 15 um, and complementary dynamic nodes can couple about
       0.1 V each through them
     - medium
     - None yet. The charge bench of step 6 must run on a netlist with coupling capacitances and with
       sequences in which a neighbouring lane falls.
     - step 6 (``release1:bench_charge``)
   * - The count that moved the edge charges no lane capacity and no room for the precharge row, and
       the drawn cell is seven sites over it, more than the three-site margin
     - medium
     - No redraw. The count rule should charge lanes and precharge room before it decides another
       arrangement.
     - none yet
   * - The precharge of the inner nodes (3.4 to 5.2 fF through 0.30 um pMOS) is not measured
     - low
     - The block bench's ACK fall margin must take the slowest inner node too.
     - ``doc/benches.rst`` rule; step 10
   * - Only the foot was set by a pre-layout run; keepers, inverters and precharges keep the plan's
       first sizes
     - low
     - Stated in ``doc/cells.rst``. The cascade and charge benches set them.
     - steps 6 and 7

Found while drawing csa_carry_dr and pp_and_dr
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A strip of W = 0.60 um cannot hold the plan's 0.89 um foot
     - low
     - Two foot devices of 0.60 um share the rail contact in the middle of the strip, in both cells.
       The pre-layout delay is 5 to 7 % lower than with the plan's foot.
     - ``cells/*/stage_delay.txt``; sign-off lvs and logic
   * - A bridged PE pin had no access point, because the rail line beside it blocks track 4
     - medium
     - A bridged pin that no track-5 join crosses reaches up to track 5, where a router's Via1 fits.
     - ``tests/test_lef.py`` over the committed LEFs
   * - Drawn by the tree generator, csa_carry_dr takes 29 sites (budget 19) and pp_and_dr 19 (budget
       10), and the routed datapath is 1.39 of the smaller static reference
     - high
     - None in step 5. Step 8 redrew both by hand on 18 and 10 sites, in Metal1 and poly but for one
       short Metal2 piece, without inner-node precharges.
     - sign-off lef item (widths), ``doc/cells.rst``; the area figure of the routed datapath in
       ``doc/block.rst`` and pending (``area_per_bit``)
   * - The routed datapath's tap reach in a row is 26.2 um against LU.a 20 um
     - medium
     - None. The kit's deck counts the ties of the neighbouring rows and passes. A tap distance under
       36 um would cost a tap_1 a row.
     - the sign-off's routed DRC

Review of the stage-1 cells and the routed datapath
---------------------------------------------------

A review of step 5 read the plan and its design review, the pages ``doc/cells.rst`` and
``doc/block.rst``, the schematics and descriptions of csa_carry_dr and pp_and_dr,
``block/datapath.toml``, the committed LEFs and the pending list, and ran a search over gate orders,
a Via1 fit check on the LEFs and the area arithmetic. It did not see the generator or the tests. It
found sound the logic of both schematics for every code, the need for all five inner precharges and
the absence of a sneak path through the shared foot, the gate orders device by device (no order of
csa_carry_dr keeps every pair adjacent with fewer than two breaks), the pins on their tracks, the
gate areas in the LEFs, the area arithmetic, the datapath's bit weights and its zero on the top bit,
PE0 serving only the product row, and the routed block's DRC and LVS.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The datapath (54 sites a bit, 1.39) cannot pass its area row even with both of the plan's
       levers (46 to 47 sites, about 1.2). A pass needs 38.8 sites a bit, so csa_bit_dr near 36 sites
       with both levers, and the template's own count puts stage 1 at 60 sites at least (csa_carry_dr
       24, pp_and_dr 15)
     - high
     - None in this step. One csa_bit_dr site is worth three stage-1 sites, so the next area work is
       on csa_bit_dr, and the plan's budgets for the stage-1 cells are below what the template allows.
     - pending (``area_per_bit`` and the width rows); ``doc/block.rst``
   * - The separate stage-1 cells were to be compared with csa_bit_dr in area and delay
     - medium
     - Separate cells cost 97.4 um2 a bit against 69.15 um2, and after extraction take two stages of
       118 ps (pp_and_dr) and 223 ps (csa_sum_dr, ``cells/csa_sum_dr/stage_delay.txt``) against one of
       615 ps. The choice for stages 2 to 4 waits for the cascade bench, which prices the delay in
       chain elements.
     - ``cells/*/stage_delay.txt``; step 7
   * - The block report took each cell's reach to one tap, so a wide cell between two taps read 33.6 um
     - medium
     - ``block/report.py`` takes every point of a cell to its nearest tap (26.16 um on the datapath).
       LU.b, nMOS reach to a substrate tie, has no rule in the kit's deck and is not checked.
     - ``tests/test_block_report.py`` (a cell across the halfway point, and one grid step short of it)
   * - Two foot devices of 0.60 um buy 5 to 7 % of delay in cells far off the critical path, and one
       foot would save a column in each cell and PE load
     - low
     - None yet. The cascade bench sets the foot with the other sizes.
     - step 7
   * - The gate-level test runs 1,536 of the 65,536 operand sets and plants no error in the A offset
       or the top-bit zero
     - low
     - None yet.
     - ``tests/test_datapath.py``
   * - S_OUT[0] is the same net as P[3], so a following block takes S_OUT from bit 1 and an output
       latch holds P[3] twice
     - low
     - Stated in ``block/model.py``. The output latches of step 8 take S_OUT from bit 1.
     - step 8


Review of the static-product change
-----------------------------------

After the folded csa_bit_dr was drawn, the plan moved the partial product into a static NAND2 and
inverter inside the cell. One reviewer ran that cell before layout and counted it by the span rule,
and the plan then changed again (next section). From here on, steps are those of the plan's current
order of work (step 6 is the charge bench and the pre-layout run of the dynamic-node csa_bit_dr,
step 7 its layout, step 9 the characteriser, step 10 the cascade bench).

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - With W = 0.40 um trees and output inverters the cell cannot meet its delay budget (273 and
       453 ps before layout with a 0.80 um foot, and layout adds 25 to 67 %)
     - high
     - The output inverters go, so the outputs are the dynamic nodes and the budget is the 25 %
       crossing of the falling rail. The foot is sized before layout.
     - ``study/csa_bit_dr/stage_delay.txt`` (step 6: two foot devices give 201 and 333 ps at 25 %
       from a settled precharge, typical and slow); ``cells/csa_bit_dr/stage_delay.txt`` (step 7:
       extracted, 259.7 ps typical within 263 and 433.7 ps slow over 404, listed as
       ``release1:csa_bit_dr_delay``)
   * - The static-product cell counts 41 sites, not 35
     - high
     - The product moves into its own cell pp_and_st, and the output inverters go.
     - ``study/pp_and_st/count.txt`` (5 sites) and ``study/csa_bit_dr/count.txt`` (step 6); the
       drawn widths of step 7 in ``doc/cells.rst`` (pp_and_st 5 sites, csa_bit_dr 37 against 32,
       listed as ``release1:csa_bit_dr_width``)
   * - Single-rail X and Y inside the cell break its Liberty and logic model (X rising in evaluation
       ends with all four outputs high)
     - high
     - P arrives dual-rail from pp_and_st, so every input of the dynamic cell changes only in the way
       the sign-off's precharge rule allows.
     - ``study/csa_bit_dr/csa_bit_dr.cdl`` (P_T and P_F inputs) and its logic run in ``make study``
       (step 6); the sign-off's logic items on the drawn cells, which pass at both corners (step 7),
       and its liberty and arcs items (step 9)
   * - The latency budget is missed with every stage at its delay budget (17 elements, 1.36 and
       2.11 ns against 1.156 and 1.811 ns)
     - medium
     - The latency is reported against the static path, and the specification's latency row stays a
       stretch goal.
     - the cascade bench of step 10
   * - The area row assumes that the stage-1 cells shrink to their counts
     - medium
     - The budget says that the area row stays open until stage 1 is within its budget and the array
       bit is at or below 34 sites.
     - pending (``area_per_bit``: after step 7 the routed datapath is 70.21 um2 a bit and the array
       bit 59.27 um2, 1.28 and 1.09 of the references); step 8

Review of the dynamic-node change
---------------------------------

The plan then took the paper's own form for csa_bit_dr, with the dynamic nodes as outputs held by
cross-coupled pMOS and P_T and P_F from pp_and_st. One reviewer ran it before layout, ran the sign-off
tool's state machine on the planned Liberty functions and counted the cell.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The planned description (``legal`` excluding only both rails high, ``S_T = !PE | S``) gives 0
       for a spacer while the cell holds all four outputs high, and rules out the both-high inputs of
       stages 3 and 4
     - high
     - The functions say when a node is discharged, and ``legal`` allows any code while PE is low.
       Where the tool cannot take this, a 'tool:' row and the narrower legal (valid codes only while
       PE is high) stand in.
     - ``study/csa_bit_dr/cell.toml`` and ``make study`` (step 6): ``signoff validate`` reads it, and
       the logic run on the schematic fails where the tool lets a valid rail fall to a spacer while PE
       is high and another rail then rise (S_T at 0.670 V typical), which the block never drives. With
       the narrower legal the same run passes at both corners. The drawn cells carry the narrower legal,
       and the sign-off's logic check passes on both at both corners (step 7), so no 'tool:' row is
       open.
   * - The first operation after a long precharge is the slowest (inner nodes charged through the
       tree while every rail is high)
     - medium
     - The pre-layout run and the cascade bench measure from a settled precharge and back to back,
       and size from the worse.
     - ``study/csa_bit_dr/stage_delay.txt`` (step 6: settled is 20 ps slower typical and 37 ps slower
       slow at 25 % with two foot devices) and ``tests/test_stage_delay.py`` (both starts in both
       orders give the same worst); the cascade table of step 10
   * - The delay budget needs four foot devices, and with them the array bit counts 38 sites
     - medium
     - Step 6 runs two, three and four foot devices and takes the fastest foot that keeps the array
       bit's count within 34 sites.
     - ``study/csa_bit_dr/stage_delay.txt`` and ``study/csa_bit_dr/count.txt`` (step 6, the foot
       chosen in ``doc/cells.rst``)
   * - Stage 2's inner nodes start an operation at 0 V, and the node that must stay high droops by
       17.9 % of VDD at the slow corner with PE2 at stage 1's 75 % point
     - medium
     - Both remedies are counted and simulated, a later PE2 and a stage-2 variant with inner-node
       precharges, and the cheaper is taken.
     - ``study/csa_bit_dr/charge_stage2.txt``, ``charge_stage2_wiring2.txt``, ``charge_inner.txt`` and
       ``charge_stage2_variant.txt`` (step 6, decision in ``doc/cells.rst``); stage 2's droop at its
       tap in the cascade table of step 10

Findings of step 7
------------------

Drawing and routing the dynamic-node cells found two faults of the floorplan that no review had named.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The output that must stay high droops by more than 32.89 % typical and 34.79 % slow in the
       extracted csa_bit_dr (35.15 % in csa_bit_ip_dr), against 6.17 and 7.40 % before layout,
       because its tree nets couple to the falling ones on neighbouring Metal3 lanes
     - high
     - None yet. The lanes are ordered so that the two rails of a pair are not neighbours, which
       raised the lowest high output from 0.694 to 0.809 V typical; wider cross-coupled pMOS do not
       help. A floorplan that keeps switching lines off the outputs is still to be drawn.
     - the charge bench on the extracted netlists and on copies with the coupling moved to VSS
       (``eddy_rows/coupling.py``, figures in ``doc/cells.rst``); pending
       (``eddy_rows:spec:charge_glitch``)
   * - Both pins of a cross-coupled pair can be reached only on one Metal2 column, 0.42 um apart, so
       the router finds no access pattern (DRT-0085)
     - high
     - The false rail's bar moves from track 3 to track 4, so the two Via1 landings sit 0.84 um apart.
     - the routed datapath of ``doc/block.rst`` (zero violations at 70 % utilisation, the sign-off's
       routed item); ``tests/test_lef.py`` keeps the first drawing as a listed miss of our pin check,
       which takes each pin alone

Findings of step 8
------------------

Redrawing the stage-1 cells within their counts found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The first 17-site csa_sum_dr passed every drawn-cell check, but the router found no pin access
       pattern for it (DRT-0085). A_T and A_F were each clear on the same two Metal2 columns
     - high
     - A Metal2 stub of the dyn_t track over one column leaves it to A_T alone, and the dyn_t Via1
       moved so that the A pins' Metal2 can leave downward. The datapath with the 17-site cell then
       ended with one Metal2 short at a csa_bit_ip_dr pin under its Metal3 lanes, so the library keeps
       the 21-site cell and the 17-site one stays in ``study/csa_sum_dr/``. Our pin check still takes
       each pin alone.
     - pending (``release1:csa_sum_dr_width``); ``doc/cells.rst``; ``tests/test_lef.py`` keeps the
       first drawing as a listed miss of our pin check
   * - A second foot device of 0.60 um does not fit in pp_and_dr's 10 sites, and with one the cell
       takes 125.7 ps typical and 199.1 ps slow, over the plan's 118 and 188 ps for stage 1's first tap
     - medium
     - None yet. A wider foot needs a step in the tree's active, where the foot nodes join on Metal1.
       csa_sum_dr and csa_carry_dr sit on the second tap, so time they save cannot pay for pp_and_dr.
     - ``cells/pp_and_dr/stage_delay.txt``; pending (``release1:stage1_delay``); the cascade bench of
       step 10
   * - Without the precharges of c0 and c1, the 17-site csa_sum_dr's worst output glitch doubles
       (0.66 to 1.34 % typical, 1.03 to 2.04 % slow)
     - low
     - None. It stays far below the 5 % of the plan's rule and the specification's 10 %, and the
       dynamic nodes droop less than before (7.67 % against 9.25 % typical).
     - the charge bench on the study cell (``doc/cells.rst``)

Review of step 8
----------------

A review of step 8 read the plan and its design review, the schematics, descriptions, LEFs and
stage-delay files of the three redrawn cells, the sections of ``doc/cells.rst`` on them,
``doc/block.rst`` and the pending list. It did not see the generators or the tests. It read the
17-site csa_sum_dr while that cell stood in ``cells/``, before the routed run sent it back to
``study/``. Its own pre-layout ngspice bench (kit models, both corners, every code pair with up to
three input groups late) found the logic of all three schematics right, both outputs low while PE is
low, no sneak path through x0, x1, c0, c1 or the shared foot, a worst glitch of 0.37 % and a worst
droop of 11.6 % (csa_carry_dr with C late). It also found sound the widths (45 sites a bit with the
17-site cell), the gate areas in the LEFs, the pins on the track grid in every flip and the figures
of ``doc/cells.rst``. The bench stays outside the repository, so its figures below are the
reviewer's, not a committed run.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The 17-site csa_sum_dr was not yet routed in the datapath, while the cell pages gave it as
       the library's cell
     - high
     - It was routed on a copy of the project and left one violation, so it went back to
       ``study/csa_sum_dr/``, and the pages, block figures and pending rows give the 21-site cell.
     - ``doc/cells.rst``; pending (``release1:csa_sum_dr_width``)
   * - pp_and_dr misses its own line of the stage-1 delay budget, which the time gained in
       csa_sum_dr cannot pay for
     - medium
     - Listed, see the row above in "Findings of step 8".
     - pending (``release1:stage1_delay``)
   * - The precharge edge is not measured, and without its four inner precharges csa_carry_dr's reset
       (PE fall to the output at 50 %) slows from 191 to 291 ps at the slow corner before layout
     - low
     - None in this step. The ACK fall of the block must cover the slowest reset.
     - the cascade bench of step 10 and the block bench of step 13
   * - In the 17-site csa_sum_dr, A_F had one access point whose Metal2 minimum-area patch fitted with
       no margin under the dyn_t track, and PE takes only Via1 landings long in y
     - low
     - The dyn_t Via1 moved right of its contact, so router Metal2 on A_T and A_F can run down their
       columns.
     - the routed copy of ``doc/cells.rst``, where the A pins no longer fail
   * - The 17-site csa_sum_dr's Metal2 runs across the top and the bottom of the cell, so router
       Metal2 crosses it only at its edges
     - low
     - None. Both are within the rules, and the router crosses on Metal3 and Metal4.
     - the routed copy of ``doc/cells.rst``
