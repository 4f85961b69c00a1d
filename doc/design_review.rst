Design review
=============

The plan was reviewed before design by readers who had only the specification
and the plan. Each finding below gave a failing case worked by hand; the fix is
built into the schematic, and the last column names the bench or test that would
show the fault if it came back. A second reading of the plan raised cases C1 to
C3, each checked as its row says.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Transmission gates at the ramp node share IB1's charge with the 64-drain
       node, so the gain falls to 51 to 58.
     - Steering at the low-voltage unit drains (X1, X2A, X2B). Each ramp node
       sees the same cascode drains in both phases.
     - gain bench (gain_pos, gain_neg); system bench (ideal_errors)
   * - R2
     - serious
     - Make-before-break into a dump at VDD joins a ramp node to VDD, losing 5
       to 10% of the charge.
     - Ramp nodes connect only to cascode drains; no conducting path joins a
       ramp node to a dump.
     - gain bench
   * - R3
     - serious
     - Units switched off between frames release charge onto VBN when they
       return, so IB2 runs 2 to 3% high.
     - Every unit conducts at all times; IB2 has its own dumps and goes there
       once its comparator fires.
     - gain and memory benches
   * - R4
     - serious
     - One comparator and 14 um2 units in the offset budget give 15.6 ps.
     - Units of 35 um2 at Vov 0.3 V, comparator inputs of 10 um2 (20 um2
       loaded the ramp node with 110 fF, see the design notes), two
       comparators in the budget.
     - offset bench, 30 fixed-seed mismatch samples (still missed, pending)
   * - R5
     - serious
     - A 10 ps window from static gates is a runt pulse and bends the transfer
       near zero.
     - Split-phase steering: no steering window is shorter than T0.
     - gain bench (inl_pct, points from 10 ps)
   * - R6
     - moderate
     - OVER flagged only a missing comparator, so 0.5 ns read as a valid count.
     - OVER also when COUNT reaches 8.
     - system bench, row special_cases
   * - R7
     - moderate
     - The comparator kick on VTH decays inside the output window.
     - 11.75 pF of MOS decoupling on VTH (157 ns).
     - gain bench
   * - R8
     - moderate
     - Node parasitics made the frame late; the frame deck never precharged.
     - Whole node capacitance in the budget, precharge of three cycles,
       register at cycle 24, two back-to-back frames with a late edge.
     - frame bench (conversion_ns)
   * - R9
     - moderate
     - Power added flow power that a plain deck cannot give.
     - Power is a command bench on the whole circuit; the routed logic is
       added once the flow exists.
     - power bench (analog part printed; row open)
   * - R10
     - moderate
     - The jitter estimate left out IB1 and one IB2.
     - Each node's sink noise over its own window, IB1 over its window.
     - jitter bench (open)
   * - C1
     - serious
     - Floating cascode sources between TG and cascode kick X1 when switched
       in, bending the transfer.
     - Cascode sources tied to the unit drains; the gates are switched between
       VCN and VSS, and VCN comes from a follower with 10 pF. The circuit was
       built this way from the start, so the plan's series gates were never
       simulated.
     - gain bench (inl_pct)
   * - C2
     - serious
     - The frame row ends at the trailing comparator, but the sequencer needs
       about 4 ns more, and comparator inputs load the ramp node well beyond
       the plan.
     - conversion_ns counts 6 ns after the trailing comparator. The case
       held: with the comparator input the node carried about 300 fF and the
       trailing comparator fired 48.9 ns after precharge at 1.32 V. Units went
       to 5 uA.
     - frame bench (conversion_ns)
   * - C3
     - moderate
     - Nothing aligns the free-running frame with the input edges.
     - SYNC input restarts the frame; CLK must be 25 times the input rate.
     - system bench, row sync_recovery
