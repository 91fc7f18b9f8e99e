Benches
=======

The benches are built with later steps of the plan. This page fixes the rules that they must follow,
so that a bench cannot pass by being gentle.

Charge bench
------------

``eddy_rows/charge.py`` measures charge sharing in every dynamic cell. A precharged node loses charge
when the tree joins it to inner nodes that an earlier operation discharged, while no path to ground
is complete. The node that must stay high then droops, and the output inverter may let a glitch
through. The bench runs the cell on the netlist that ``signoff extract`` writes, or on a schematic
with a stated wiring capacitance on every node (``--netlist`` and ``--wiring``).

Each run is one walk through the cell's codes, an operation every 3 ns (1 ns of precharge and 2 ns
of evaluation). The walk is a de Bruijn order, so every code follows every code once (16 codes give
257 operations), and each operation's figures are filed under the pair of codes that made them. The
rails of one operation fall before PE falls, so that no inner node is recharged through the tree as
the precharge starts. In the block they fall an inverter after PE, which leaves less charge to share.
The rails of the next code then rise to 75 % of VDD as PE crosses half of VDD (zero margin), over
60 ps. The first walk has every rail on time, and one further walk for each input rail lets that rail
start 300 ps after PE. The walks run in a process pool, one ngspice thread each, in a run folder of
their own (``build/char/charge/CELL/VARIANT/CORNER/RAIL``).

In every operation the bench takes the lowest voltage of each dynamic node that must stay high, and
the highest voltage of each output that must stay low, both as a share of VDD. It refuses a run in
which a node that must fall does not reach 10 % of VDD, or a dynamic node is below 90 % of VDD as PE
rises. It reports the worst droop of every node and the worst glitch of every output with the pair of
codes and the late rail that give it. A cell's figure is its worst output glitch. For a cell whose
outputs are the dynamic nodes themselves (no inverter), an output glitches by its droop.

.. list-table::
   :header-rows: 1

   * - Option
     - Effect
   * - ``--inputs high``
     - the rails are both high while precharging, as after a csa_bit_dr stage, and the rail of the
       other value falls to 25 % of VDD as PE is at half; no rail can be late. The rails return high
       before PE falls, which csa_bit_dr's legal expression forbids, so this mode gives csa_bit_dr
       less droop than the block does.
   * - ``--static P``
     - the pair holds its code through precharge and changes while PE is low, as pp_and_st does
   * - ``--margin-ps N``
     - the rails settle N ps before PE instead of at zero margin
   * - ``--without NODE``, ``--each-precharge``
     - the precharge of an inner node is taken out of a copy of the netlist, or each in turn
   * - ``--signoff``
     - the sign-off's bench, see below

The sign-off runs the bench as ``[[bench]] charge`` of ``signoff/eddy_rows.toml`` once a corner on
its own extracted netlists of csa_sum_dr, csa_carry_dr, pp_and_dr, csa_bit_dr and csa_bit_ip_dr, and
the bench prints one ``glitch_pct`` line a cell, rounded up to 0.01 %. Each cell runs in the
condition of its place in the block, written after its name as ``CELL:INPUTS:PAIRS``: csa_bit_dr as
``csa_bit_dr:high:P`` (stages 3 and 4, whose inputs are high while they precharge, with P static from
pp_and_st) and csa_bit_ip_dr as ``csa_bit_ip_dr:low:P`` (stage 2, fed by stage 1's domino outputs,
which are low while they precharge). A domino cell without a condition runs with its inputs low, and
a dynamic cell must be given one. The specification's charge_glitch row holds each of them to 10 % of
VDD, which both dynamic-node cells miss after extraction (``doc/cells.rst``).

``tests/test_charge.py`` checks the droop of one run against a hand calculation. pp_and_dr is taken
with the keeper of dyn_t out of its extracted netlist and 2 fF added from m to VSS. Since step 8 m
is a bare diffusion of about 0.5 fF with no precharge, and on so small a node the channel charge of
the X_T device that turns on outweighs the sharing. Code 11 leaves m at 0 V, and in code 10 the late
X_T joins it to dyn_t. From the wiring of the extracted netlist and the junction, gate and overlap
capacitances of the kit's models, dyn_t has 2.73 fF, m 2.56 fF and the overlaps to X_T 0.38 fF, so
sharing alone leaves dyn_t at (2.73 + 0.38) / (2.73 + 2.56) of VDD, a droop of 41.3 %. The bench
measured 44.0 % at the typical corner in the test's run on the netlist of step 8, 1.07 of the hand
figure. The pass device cutting off near VDD less its threshold lowers the droop, and m dipping below
0 V as X_T and Y_T fall raises it. The test accepts 0.6 to 1.1 of the hand figure, so a factor of 2 either way fails.

Block bench
-----------

The block bench runs the extracted, routed block against the Python reference model at both
corners. It drives the four-phase handshake as fast as the block allows:

1. New data and a rising REQ are applied together with the falling edge of ACK.
2. The outputs are sampled at the rising edge of ACK.
3. REQ falls at once after ACK rises.

No idle time is added after an ACK edge, because a wait hides an ACK that rises before the output
latches close or falls before the dynamic nodes have recovered. The bench also reports two margins
at each corner, and both must be positive:

.. list-table::
   :header-rows: 1

   * - Margin
     - Measured from
     - To
   * - ACK rise
     - the falling edge of the output pulse at the latest plat_1, plus its hold time
     - ACK crossing 50 %
   * - ACK fall
     - the slowest dynamic node recovering to 75 % of VDD
     - ACK crossing 50 %

Area report
-----------

``area.ratio`` is the datapath cell area per carry-save bit of the block over that of the static
reference. The static slice is built twice (mapped freely by Yosys and ABC, and mapped by hand to
sg13g2_xor2_1, sg13g2_a21o_1 and sg13g2_and2_1). The denominator is the smaller of the two
datapath areas, each taken for the whole slice and divided by the same 16 bits. Free mapping
reduces the three bits whose sum input is constant to half adders, so it is usually the smaller.
