Design review
=============

The plan was reviewed before design by readers who had only the specification
and the plan, and the revision after the first circuit was read once more
(R11 to R15). Each finding below gave a failing case worked by hand; the fix is
built into the schematic, and the last column names the bench or test that would
show the fault if it came back. A second reading of the plan raised cases C1 to
C3, each checked as its row says.

R16 was found by the power bench once the flow existed, and R17 by the logic
bench while the sequencer's clock gates were added for R16. R42 was found by
the gain bench at the crossings of 1.32 V and 125 C. The clock gates
were not given a separate review reading.

R18 to R32 come from two later readings of the plan, one of the revision after
the second circuit and one of the candidate stacks (the design review of the
architecture, sections Review of the revision after the second circuit and
Reading of the candidate stacks). R18 and R24 were found by reading the
benches and the design notes beside the first of these, and R25 and R32 by
probes of the extracted core. Their fixes are in the plan (the architecture,
section Revision after the second circuit). The measurements they ask for are
built (the charge ledger, the stability and start-up benches, the deck test,
the mismatch run at two corners), but the steering and power fixes are not, so
the rows they cover stay pending. R20 and R26 were dropped from
the plan.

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

   * - R18
     - moderate
     - The core fixture and the whole-circuit decks included the ramp core's
       schematic (the fixture also the bias and the gating logic) after the
       netlist that signoff writes. ngspice keeps the first of two
       definitions, so the extracted core ran only because of that order, and
       with the order swapped the schematic would run under a drawn block's
       row without a warning.
     - A deck includes only the levels above the listed leaf blocks (ta_core,
       putax) and never a leaf block's own file. The core fixture and the
       whole-circuit decks now include those levels alone.
     - tests/test_decks.py, which expands the decks of every bench with their
       includes and fails on a subcircuit defined twice
   * - R19
     - serious
     - The plan blamed the top switch's channel charge (about 150 fC), but in
       moderate inversion it holds 10 to 20 fC. The hand-overs move 40 to 85 fC
       per Y node and X1 (about 0.9 pF) settles in 130 to 250 ps, so a ledger
       kept at the ramp nodes would book all of it as top switch current.
     - The ledger also prints C dV of X1, YA, YB and YD and the current of each
       fixed cascode in each phase.
     - charge ledger (studies/ledger.py, arithmetic in putax/ledger.py,
       tests/test_ledger.py), ``make ledger``
   * - R20
     - serious
     - Antiphase dummy switches on RA and RB stay in weak inversion when the
       shared phase ends, cancel only the overlap kick that both nodes already
       share, and add a charge that grows with the input. They also put about
       80 fF on each node, 6.1 ns more slow ramp at 1.32 V against 0.48 ns of
       frame margin. A dump release that ends before a 5 ps input cannot be had
       with gate edges of 60 to 150 ps.
     - Dropped. Neither the dummy switches nor the early dump release is in
       the plan.
     - none, dropped
   * - R21
     - serious
     - A gain sigma of 0.8 holds only at a mean of 64. At the ss_cold mean of
       65.90, three sigma fits inside 66.56 only with a sigma of 0.22, below
       what the units alone give (0.27 to 0.4).
     - Corner means within plus or minus 1.0 of 64, a gain sigma of at most
       0.5, and the mismatch run made at tt and ss_cold.
     - ``make mismatch`` at tt and ss_cold (30 fixed-seed samples each);
       pending key gain_mismatch
   * - R22
     - serious
     - One window synchroniser saves 66 uW and gating its clock about 13 uW,
       because the comparators fire from 9 ns to 43.5 ns. The sequencer stays
       near 490 uW and the total near 960 uW with every analog line met.
     - The window counter is clocked through a kit clock gate enabled by the
       raw window and Gray-coded so that a count stays within one. TOUTA and
       TOUTB are read on the mark clock at cycles 22 to 24, and the SYNC
       synchroniser is clocked near the frame's end once locked. Sequencer
       budget 390 uW.
     - power bench (power_mw, pending in signoff/pending)
   * - R23
     - serious
     - An IB1 of 330 uW at today's ramp time needs a node of 277 fF, but the
       cmim, the comparator input and the ramp wiring already make 300 fF, and
       at 300 fF the ramp grows 2.4 ns at 1.32 V against 0.48 ns of margin. A
       bias of 25 uW allows 3.6 unit currents where the loop uses nine plus
       IREF.
     - IB1 budgeted from the node that the steering fix leaves, with the ramp
       lengthened by an earlier precharge and input window. Bias at 55 uW,
       total 883 uW. Stopping IB1 between frames is not planned.
     - power bench (power_mw, pending in signoff/pending)
   * - R24
     - serious
     - The built top switch edges take 60 ps at tt and 150 ps at ss_cold, not
       the 20 ps of R5. At ss_cold the fixed cascodes leave saturation in the
       lead and shared phases (-5 to -16 mV) and YB is 128 mV below YA when AB
       comes, so the shared phase ends before the split settles, at the corner
       with the worst nonlinearity (1.84%).
     - Top switches small enough for fast edges at ss_cold (35 to 55 ps since
       R27), every fixed cascode at least 50 mV inside saturation in every
       phase at ss_cold, and a shared phase of five settling constants of
       YA - YB.
     - charge ledger (top gate edges, shared phase and ledger_margin at each
       corner of its run)
   * - R25
     - serious
     - A probe of the extracted core at tt (zero-volt sources in series with
       each top switch and cascode, inputs of 10, 40 and 200 ps) finds each top
       switch edge moving about 45 fC, 60% of the full-scale signal, and the
       ramp node lifted 0.19 V above VDD at turn-on. The drawn switch couples
       RA to YA by 25 fF and to GA1 by 4 fF, so device currents alone give an
       A - B of 0.80 of IB1 times the input at 200 ps, against about 0.99 from
       the node voltages.
     - The ledger counts every branch into each node, the extracted coupling
       capacitors included. The steering aims at ten times less gate charge on
       any switch that touches a ramp node, and the top switch is drawn with
       its source wiring away from the ramp node.
     - charge ledger (every branch into each node of the extracted core, and
       the closure of each node's sum)
   * - R26
     - serious
     - The current-steering cell puts each switch's drain on its ramp node, so
       in the shared phase I_A - I_B = gds (RA - RB). At ss_cold the leading
       node loses 4 to 8% of slope, and the common node and X1 following RA in
       the lead phase cost 3 to 6% more. The first circuit lost 9% the same
       way.
     - Dropped. The plan keeps the top-switched stack.
     - none, dropped
   * - R27
     - serious
     - At ss_cold and 1.08 V today's 128u/0.26u top switch has a lead-phase
       margin of 115 mV at X1 = 0.30 V and 65 mV at 0.35 V, so the 50 mV rule
       lets it shrink about threefold, not tenfold. Tenfold needs l=0.13u,
       which gave a gain of 58.6 (design notes, second circuit, attempt 6). A
       35 to 60 fF gate still takes 35 to 55 ps at ss_cold, and a top gate
       level below VDD puts the fixed cascodes in triode.
     - Top gates driven to VDD, X1 at most 0.30 V at ss_cold, wider fixed
       cascodes, and top gate edges of 35 to 55 ps planned for.
     - charge ledger (ledger_margin); headroom bench at 1.08 V; ``make
       crossings`` (stack margins)
   * - R28
     - serious
     - An off branch's Y node held near its on-level leaves its cascode
       saturated at the on branch's Vgs, so it conducts as much (10 mV above X1
       draws 40 to 50 uA). The Y nodes therefore swing 0.19 to 0.25 V at every
       hand-over, and X1 steps 35 to 45 mV at both ends of the shared phase.
     - Held Y nodes removed from the plan. The exchanges must finish inside T0
       and land equally on A and B.
     - charge ledger (C dV of the Y nodes and X1, A - B by branch and phase)
   * - R29
     - serious
     - Read when the slow ramp starts, the A - B charge misses what X1, YD and
       the off Y nodes still move for nanoseconds after AB (the model's gain
       moved 0.5 to 0.9% between readings at 1.5 and 3 ns). Read at tt and
       ss_cold alone it misses the worst crossing (2.37% at ss_cold_high
       against 1.84% at ss_cold), and without mismatch it misses the split's
       share of the offset.
     - The charge is read at a fixed time at least 3 ns after the second edge
       and must hold within 0.05 fC over the next 2 ns, at tt, ss_cold,
       ss_cold_high and ff_hot_low. The sigma of each sign's intercept over 30
       samples at tt must sit within the offset budget's steering lines before
       the core is drawn.
     - charge ledger (ledger_settle, ledger_deviation, the slopes and the
       intercept sigmas, with ss_cold_high and ff_hot_low among its corners)
   * - R30
     - serious
     - IB1 at 330 uW is 25% less current for 8 to 11% less node capacitance,
       so the slow ramp grows 5 to 7 ns at 1.32 V and slower comparator tails
       add about 1 ns. Against 0.48 ns left at ff_hot_wcs and about 4 ns from
       an earlier precharge, the shortfall of 2 to 3 ns costs 23 to 34 uW
       against 17 uW of margin.
     - A frame budget in nanoseconds at ff_hot_wcs, from block runs, before
       any power change. The sequencer's cycle counter gives way first.
     - power bench (power_mw, pending in signoff/pending); frame bench at
       ff_hot_wcs in ``make crossings``
   * - R31
     - moderate
     - By hand the reference loop's phase margin is about 42 degrees at tt,
       from a lag doublet of the follower's output resistance and the 1 kOhm
       isolation resistor into the array's gate line. Every bench fed IREF
       from an ideal source, which in a supply ramp drives its node above the
       rising supply. An operating point of the bias block puts the IREF node
       at 0.78 V at ss_cold (the hand estimate was 0.95 to 1.05 V), which
       leaves 0.30 V for a PMOS mirror.
     - The stability bench decides, with a larger isolation resistor as the
       first lever. The bias, stability and start-up decks feed IREF through a
       PMOS mirror on the same VDD.
     - stability bench (benches/stability.sp, row stability) and start-up
       bench (benches/startup.sp, row startup); both rows still pending
   * - R32
     - serious
     - A second probe of the extracted gain deck at tt (an ideal capacitor on
       X1, or the AB chain five inverters longer) shows two terms. With 3 or
       15 pF on X1 the slope above 100 ps is flat at 62.6 to 64.2, but an
       excess below 100 ps stays (local slope 83 falling to 64), which a shared
       phase 100 ps longer shrinks. With 15 pF the 200 ps input's margin at
       1.2 V falls from 121.5 to 76.6 mV, and with the longer shared phase too
       it goes below VTH. The small, fast X1 of the plan removes neither term.
     - X1 stiff against the hand-overs or its wave shown within budget, and
       each branch's own hand-over (Y node and top edge) settled well inside T0
       at ss_cold. The ledger decides between them.
     - charge ledger
   * - R42
     - moderate
     - No bench ran tt or ss devices at 125 C. At 1.32 V and 125 C the
       A-leading gain is 61.34 (tt) and 60.90 (ss).
     - Gain rows at 1.32 V and 125 C for each corner; circuit not mended yet.
     - gain_pos_hot_high, gain_neg_hot_high
