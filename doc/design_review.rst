Design review
=============

The plan was reviewed before design by readers who had only the specification
and the plan, and the revision after the first circuit was read once more
(R11 to R15). Each finding below gave a failing case worked by hand; the fix is
built into the schematic, and the last column names the bench or test that would
show the fault if it came back. A second reading of the plan raised cases C1 to
C3, each checked as its row says.

R16 was found by the power bench once the flow existed, and R17 by the logic
bench while the sequencer's clock gates were added for R16. The clock gates
were not given a separate review reading.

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
     - Units of 80 um2 at Vov near 0.2 V (35 um2 in the first circuit),
       comparator inputs of 10 um2 (20 um2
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
       to 5 uA, and to about 5.5 uA once the core was extracted.
     - frame bench (conversion_ns)
   * - C3
     - moderate
     - Nothing aligns the free-running frame with the input edges.
     - SYNC input restarts the frame; CLK must be 25 times the input rate.
     - system bench, row sync_recovery
   * - R11
     - serious
     - With IB2 on RA and RB, a floating YA or YB recharges from its ramp node
       through a shield in subthreshold during the slow ramp (about 1.3% of
       IB2 at ss_cold), so the gain falls by about 2%.
     - The switch moved to the top of the IB1 stack. IB2 reaches RA and RB
       through its own cascodes and never through a top switch, and an off
       branch's Y node sits at X1, held by its cascode in triode. No node
       floats under a device that stays on.
     - gain bench (gain_pos, gain_neg at every corner). A return would show as
       a gain about 2% low at ss_cold.
   * - R12
     - serious
     - The offset budget recomputed from the sizes is 4.7 ps one sigma, 16.1 ps
       for mean plus three sigma.
     - Each term measured by a fixed-seed run of its block (``make
       offset-terms``). The steering term came out at 3.6 ps and the
       comparators at 3.3 ps, so the row is still missed (see the design
       notes).
     - offset bench, 30 samples (offset_ps, pending); ``make offset-terms``.
       A term that grows is visible in that study's table.
   * - R13
     - serious
     - At ff, 125 C and 1.08 V a unit drain target of 0.6 V leaves the switched
       cascode in triode, and small inputs collapse.
     - Units near Vov 0.2 V (w=8u l=10u, 2.3 times the first area) and a unit
       drain target from a 32 kOhm rppd drop (0.32 V, 0.29 to 0.35 V over the
       resistor corners). The top gates switch to VDD, which is safe at ff and
       125 C because the top is off once the slow ramp runs.
     - ``make crossings`` (stack margins at ff_hot_low and ss_cold); gain
       bench at ff_hot. A return would show as a negative YA - X1 margin in
       the crossings table.
   * - R14
     - serious
     - The off branch's intermediate node floats about 9kT/q above the running
       one, and its slew at the second edge bends small inputs.
     - Built as reviewed, the node floated to 0.98 V and the gain was 32
       (design notes, second circuit, attempt 1). With the switch on top the
       off node is held at X1. Its rise at turn-on and the charge of X1 still
       bend the transfer, so nonlinearity stays pending.
     - gain bench (inl_pct, pending); gain_zero and the per-sign offsets
       printed by the same bench.
   * - R15
     - moderate
     - A slope through zero over plus and minus 5, 10 and 20 ps turns each
       per-sign intercept into slope error at 6.7% per picosecond.
     - The gain bench takes the interval at the IP pins and prints gain_zero,
       a stretch row of the project's own, with each sign's offset.
     - gain bench (gain_zero); tests/test_fit.py checks the 6.7% per
       picosecond on a synthetic line.

   * - R16
     - serious
     - The plan gives the sequencer 0.25 mW, but in the flow's power report
       (OpenSTA, typical Liberty) its 26 flip-flops on the 500 MHz clock take
       0.79 mW and the whole routed sequencer 0.98 mW, so power_mw is
       1.68 mW against 0.9 mW.
     - Registers that change on a few edges of the frame run on clocks from
       the kit's latch-based clock gate (five gates), and the clock tree is
       built on the free-running clock alone: 0.559 mW. The row is still
       missed and stays pending (design notes, power).
     - power bench (power_mw, pending)
   * - R17
     - serious
     - A clock gate whose enable misses an edge on which its register would
       change freezes that register. A SYNC edge detector gate that never
       rearmed passed a logic bench with one SYNC cut.
     - Each enable is written from the register's next state. The logic
       bench cuts the frame with SYNC twice at the wrong phase. A random
       comparison of the gated RTL against the ungated one (2,000,000
       cycles, seed 7, run outside the repository) gave no mismatch, and
       four deliberately broken enables each gave mismatches.
     - logic bench (logic_bench); flow bench (setup and hold slack, which
       include each gate's setup and hold on its enable)
