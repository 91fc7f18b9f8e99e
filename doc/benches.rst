Benches
=======

The benches are built with later steps of the plan. This page fixes the rules that they must follow,
so that a bench cannot pass by being gentle.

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
