Design notes
============

These notes keep the departures from the plan, each design failure met on the
way with its cause and fix, and every recorded attempt at a limit that is still
missed. Figures name the run that made them. "Sweep" runs are hand decks of the
core with its bias at tt (one frame per input, inputs of 10 to 200 ps, A
leading, fitted with ``putax/fit.py``), kept outside the repository; the figures
that count are those of the project's own benches, run as
``signoff sim signoff/putax.toml BENCH --corner CORNER``. Since the ramp core is
drawn, that command simulates the extracted core; "schematic" marks the runs
made before it was drawn.

Departures from the plan
------------------------

- **IB1 steered at the top of a two-device stack.** Each IB1 branch (A, B and
  the dump D) is a fixed-gate cascode on X1 (gate VCN) under a top switch whose
  gate swings from VSS to VDD. The reviewed revision put the switch at the
  bottom (gate between VCN and VSS) under a fixed shield with its gate at VC2.
  That version was built first and failed (see "Second circuit" below). IB2
  keeps the first circuit's gate switching between VCN and VSS, into RA and RB
  directly, because its top would have to stay on after AB.
- **Unit current about 5.5 uA, not 4 uA.** With the comparator input and the
  steering drains the ramp node carries about 300 fF on the schematic and
  about 345 fF extracted, not 230 fF. At 4 uA the first circuit's trailing
  comparator fired 48.9 ns after precharge at 1.32 V (frame bench, conversion
  54.9 ns). The units ran at 5 uA until the extracted core gave conversion_ns
  51.0 at ss_cold (frame bench). Reference devices of w=7.5u gave 48.6 ns, and
  49.6 ns once the precharge switches grew to 4u. They are now w=7.2u, 10%
  narrower than a unit, so the units run near 5.5 uA and the CI run on a clean
  clone of commit 07447cd gives 48.07 ns.
- **Units of w=8u l=10u (80 um2, Vov near 0.2 V).** A DC sweep of the unit at
  5 uA puts its knee near 0.25 V at tt, ss and ff (2% below the current at
  0.6 V), against 0.3 to 0.35 V for the first circuit's w=3.5u units, so the
  unit drain can sit at 0.32 V at every corner.
- **Unit drain target from a resistor drop.** Two unit currents into a
  32 kOhm rppd set the replica drain. Probes of the sweep decks (units at 5
  to 5.3 uA, extracted core) show X1 idling at 0.30 V at ss_cold and 0.36 V at
  tt. The first circuit's triode device in series with a resistor gave 0.34 V
  at ss_cold and 0.53 V at ff_hot.
- **IB1 cascodes at about 7 uA/um** (w=48u l=0.13u ng=16) and top switches
  of w=128u l=0.26u ng=16. At 26.7 uA/um VCN had to be 1.16 V at ss_cold, above the
  1.08 V supply. A 96u/0.26u cascode carries four times the channel charge, and
  its release into X1 at every turn-on bent the transfer (attempt 4 below).
- **Comparator inputs of 10 um2, not 20 um2.** 20 um2 inputs in weak inversion
  load the ramp node with 110 fF. 10 um2 gives about 55 fF. The pair's offset
  term measured 3.28 ps one sigma (``make offset-terms``), above its 2.6 ps
  budget, and the offset row is missed.
- **Top switch edges of about 60 ps at tt and 150 ps at ss_cold, and a shared
  phase of about 220 ps.** The gate of a top switch carries about 300 fF and
  is driven from VDD by a 24u/36u inverter. T0 is five gates, two more than
  planned, so that the shared phase is no runt at ss_cold (attempt 7 below).
  The shared window, from B's top switch closing to both opening, measured
  216 ps at tt in the offset-terms study.
- **Bias current 56 uA, not 30 uA,** for the level shift in the reference loop
  and the VCN follower.
- **conversion_ns counts 6 ns after the trailing comparator** for the
  synchroniser, the register at cycle 24 and the end of the frame (case C2).
- **SYNC input.** A rising SYNC restarts the frame on the third CLK edge after
  it, so input edges must fall 14 to 16 ns after SYNC (case C3).

Design failures
---------------

Steering
~~~~~~~~

- **Gain 45.6 at the first cut (sweep).** In the shared phase both IB1 cascodes
  hang on X1, and the split follows their drain voltages through the output
  conductance (about 100 uS at 128 uA, nearly the same from l=0.13u to l=0.5u).
  The leading node, lower by IB1 dt/C, gets less. The loss is gds T0/C, about 9%
  with the 190 ps T0 of the first cut. Fix: T0 shortened to three gates after
  the later edge.
- **Dump twin three gates late (gain 52.6, sweep).** D1 was driven from GA1 and
  GB1 through a NOR and an inverter, so D1 and A1 shared IB1 for 100 ps after
  the leading edge. Fix: D1 driven from NA1 and NB1 through one NAND.
- **Break-before-make at the leading edge (offset 69 ps, INL 26%, sweep).**
  When D1 let go before A1 took over, X1 collapsed and refilled from the
  leading node. Fix: make before break.
- **Gain differed by sign (64.6 against 59.7, offsets 6 and 20 ps, gain
  bench).** The stacked NMOS of the NAND gates made the A and B paths unequal.
  Fix: every two-input gate on the paths has its stack split into two halves
  with the inputs in opposite order.
- **Edge flip-flop mismatch (offset 33.9 ps three sigma, offset bench).** The
  master-slave flip-flop put eight minimum gates between each pin and its
  cascode; a mismatch run of the steering alone gave 8.6 ps sigma between the
  A and B turn-on times. Fix: a two-gate edge capture (an ARM latch and a set
  latch) sized up, 2.84 ps sigma in the same run.
- **Half arrays tried and dropped (gain 69.7, INL 9.7%, sweep).** Splitting IB1
  into two halves with drains of their own removes the output conductance from
  the shared phase, but the half that moves from the leading to the trailing
  node sees a window of exactly dt, and the term EB and not EA glitches for
  small dt. This is the runt of R5 again.

Comparator and ramp
~~~~~~~~~~~~~~~~~~~

- **Early firing at ff, 125 C, 1.08 V.** A 4u/1u PMOS mirror left the input
  device 57 mV of drain-source voltage, so it fired 52 mV early. Fix: 16u
  mirror devices.
- **Ramp node 300 fF and comparator delay 3.8 ns.** The grounded-body input in
  weak inversion keeps most of its gate-to-bulk capacitance on the ramp, and
  the mirror pole is slow. Fix: 10 um2 inputs, mirror length 0.5 um (3.3 ns),
  unit current 5 uA. A level-shifted mirror reached 32 fF but moved the trip
  point by 27 to 42 mV, so it was not taken.

Bias
~~~~

- **Reference device of 5u ran 8% high** from the narrow-width effect. Fix: the
  reference is built from whole units.
- **Reference cascode in triode at ff_hot.** The low-voltage cascode diode
  cannot hold its drain above VBN less 60 mV, and the ff_hot drain target is
  0.60 V. Fix: a level shift in the reference loop.
- **VCN recovered in 470 ns.** A 47 kOhm source with 10 pF never settles
  between 50 ns frames while three cascode gates are switched each frame. Fix:
  a flipped voltage follower, 450 to 750 Ohm, back within 0.5 to 0.9 mV 20 ns
  after the events.
- **Power-up settling of several microseconds** with the first bias. With the
  follower it is 0.9 to 1.8 us to 1 mV, and no start-up boost was added. The
  benches start from an operating point.

Benches
~~~~~~~

- **The core fixture included the leaf blocks after signoff's netlist** (R18).
  ngspice kept the first definition, so the extracted core ran only because
  the netlist came first. The fixture now includes only ``ta_core.spice``,
  and ``tests/test_decks.py`` expands every bench's decks and fails on a
  subcircuit defined twice. The first ledger run stopped on this
  redefinition, because the ledger refuses any.
- **The drawn core's own headroom deck lost its bias and gating** once the
  fixture stopped including them, because ``putax_core`` lists only the
  drawn blocks. Its headroom deck (``benches/headroom_core.sp``) includes the
  two schematics as bench drivers and shares the measurement with the whole
  core's deck (``benches/headroom_body.spice``).
- **The ledger's netlist rewrite labelled a branch by a terminal it had
  already moved,** so the top switch's source side on YA read "to
  xsw_ya_vl2". Its pytest caught it; labels are now read before any terminal
  moves.
- **The power bench counted the bench reference's own diode branch** once
  IREF came from the PMOS mirror, because the mirror sat on the IP's VDD:
  power_mw rose from 1.2545 to 1.2649 mW (CI run of 023b332). The mirror's
  diode now sits on a pin of its own (VDDREF), which the whole-circuit decks
  tie to the bench supply, and the CI run of e6e2bbb gives 1.253 mW.
- **The ledger's gate-edge measure read a runt as a missing edge.** With top
  gate drivers of 48u/72u on the NAND3 of k=8, the gates never reached 90%
  before the shared phase ended, and the 10 to 90% measure took an early
  glitch for the start of the edge. The measure now looks for the end of an
  edge only after its start, and such a run fails with the missing crossing
  named (the variant is among the steering attempts).
- **The ledger's lead phase started at half swing of the top gate,** which
  booked most of a branch's turn-on charge (its Y node charges from about 10%
  of the gate swing) in the phase before. Phases now start at 10% of the gate.
- **No bench ran typical or slow devices at 125 C.** The three corners pair
  ss with -40 C and ff with 125 C, and the crossings study adds only ss at
  1.32 V and ff at 1.08 V, so the gain with A leading fell to 61.34 (tt) and
  60.90 (ss) at 1.32 V and 125 C unseen. The gain rows now also run at 1.32 V
  and 125 C with each corner's devices and passives (gain_pos_hot_high and
  gain_neg_hot_high); the circuit is not mended yet (section Gain at 1.32 V
  and 125 C).
- **gain_zero refused a sample whose offset exceeds 5 ps.** The first
  ``make mismatch`` run stopped on 11 of 30 samples, because the fit through
  zero required every output to have the sign of its input, and a -5 ps input
  read positive under a 6 ps offset. The fit now checks only that the fitted
  slope is positive, which still catches swapped comparators (tests in
  tests/test_fit.py).

Co-simulation
~~~~~~~~~~~~~

- d_cosim's own ``delay`` also defaults to 1 ns; the benches set 100 ps.
- ``reltol=1e-4`` with d_cosim made the transient operating point fail at
  ss_cold. The option is therefore set in the core decks only, not for every
  simulation.
- With ``tran 20p`` the whole-circuit run stopped at a clock breakpoint
  ("timestep too small"); ``tran 200p`` with extra PWL corners after each input
  edge runs cleanly, and the benches check the final time reached.

Model and sequencer
~~~~~~~~~~~~~~~~~~~

- **Model 1.6 to 2.7% off on static terms alone.** IB1/IB2 at the same node
  voltage gave 64.08, 64.14 and 64.28 against the bench's 62.9 to 65.9. The
  charge that X1 and the intermediate nodes take and give back at each
  hand-over sets the rest, and no static run shows it. Fix: a steering block
  run of the real gating and switches on the real nodes, one fresh transient
  per input (attempts under "The model").
- **0.5 ns read as count 7 without OVER by the design-value model.** With a
  fixed 2 ns comparator delay the leading comparator fired at 12.2 ns, too
  late to count as over-range, while the transistors set OVER (special_cases).
  Fix: the design comparator delay falls with the square root of the ramp
  slope, so a node driven by IB1 fires within its window (logic bench).
- **Routed sequencer 0.98 mW** in the flow's power report (power bench), four
  times the plan. Fix: five kit clock gates and a clock tree on the free-
  running clock (0.559 mW); the row is still missed (see power below).
- **Clock tree under every gate.** With the gates in and the stock CTS
  settings the tree rose from 0.151 to 0.233 mW, because CTS built a root and
  leaves under each gate and added delay buffers to balance them. Fix: the
  tree is built on the free-running clock alone with no insertion-delay
  balancing and no dummy loads (flow/config.mk).
- **A SYNC edge-detector gate that never rearmed passed the logic bench,**
  which cut the frame with SYNC only once. Fix: each enable is written from
  its register's next state, and the bench cuts the frame twice at the wrong
  phase; a pytest keeps that case.
- **The first model-records run started all 30 samples at once** (eight
  ngspice runs on the machine) because the study's sample rows take
  signoff's default parallelism. Fix: ``make model-records`` runs the
  corners with ``--samples 0`` and every run with ``-j 1``.

Known limits of the first cut
-----------------------------

These were seen in the block benches of the bias and of the whole-circuit
benches (hand decks at tt, ss_cold and ff_hot, kept outside the repository),
and were left for the next round.

- The VCN follower is back within 0.51 mV (tt) and 0.88 mV (ff_hot) 20 ns
  after the cascode gates are switched, against the 0.5 mV aimed for.
- The VCN replica is off by up to 18 mV at ss, -40 C, 1.32 V. It only raises
  the unit drains, and the headroom holds.
- IB1/IB2 is 0.1 to 0.5% high in the bias block's own bench, because X1 sits
  20 to 26 mV above X2A and X2B (the IB1 cascode has 3 um fingers, the IB2
  cascode one 0.75 um finger).
- VBN and VCN settle to 1 mV in 0.9 to 1.8 us from power-up. The benches
  started from an operating point then; the start-up bench now shows it
  (section Bias: stability and start-up).
- The system bench sees the A-to-B interval at the IP pins up to 1.1 ps longer
  than at its sources (ss_cold), from the IP's kickback into the bench
  drivers. It is printed and does not fail the bench.

Second circuit: the steering stack
----------------------------------

The revision after the first circuit shields the IB1 split with a fixed-gate
device above each switched cascode. We built it as reviewed and it failed, so
the stack was turned upside down. Each attempt below names its run; "bench" is
``signoff sim signoff/putax.toml gain --corner tt``.

1. **As reviewed** (switched IB1 cascodes of 96u/0.26u on X1, gates between VCN
   and VSS, drivers four times larger; fixed shields of 64u/0.26u with
   VC2 = VCN + 0.2 V; IB2 cascode drains on YA and YB from AB; schematic with
   wire-load estimates): bench gain 32.2 on both signs, inl_pct 2.84. A
   headroom-deck probe at tt shows why. With no current, YA and YB float up to
   0.98 V, above VC2 (0.95 V). Turning a switched cascode on kicks its Y node
   to 1.19 V through the gate-drain capacitance, and IB1 then discharges YA
   for about 400 ps before RA moves. In the shared phase YB sits 0.2 to 0.3 V
   above YA, so B takes the larger part of IB1.
2. **IB2 held on YA and YB until its own comparator fires, 48u/0.13u devices**
   (bench, schematic without wire loads): gain 36.9, inl_pct 4.41. YA and YB
   now idle at 0.67 V, but YA falls to 0.51 V in the shared phase, 0.18 V
   above X1, so A's switched cascode is nearly in triode while the kick holds
   YB at 0.84 V. The split was measured at 105 uA against 215 uA.
3. **Top-switched stack** (fixed-gate 48u/0.13u cascodes on X1, top switches of
   64u/0.13u from VSS to VDD, AB chain sized up): bench gain 58.57 and 58.55,
   inl_pct 1.10 (schematic, no wire loads). An off branch now has its Y node
   held at X1 by its own cascode in triode, so nothing floats, and the gates of
   the devices on X1 never move. Sweep currents show the rest of the loss. As
   RA falls, YA follows by the top device's gds/gm and X1 by the cascode's, and
   the charge on X1, YB and YD (about 0.5 pF) feeds the units in place of A.
4. **Longer devices for more gain in the stack** (cascodes 96u/0.26u, tops
   128u/0.26u, sweep): the slope above 70 ps is right (1.003 of IB1 in charge)
   but A gains 18 ps of charge over its first 70 ps, fit gain 66.8 and
   inl_pct 2.76. The bigger cascode releases four times the channel charge into
   X1 when it leaves triode at turn-on, and D takes it back as it turns off.
5. **Top switch length between the two** (cascodes 48u/0.13u, sweeps on the
   schematic without wire loads): tops of 128u/0.26u gave 65.1 and 1.46%,
   96u/0.2u gave 61.3 and 1.25%, 112u/0.24u gave 63.2 and 1.34%. The dump top
   alone at 16u, 32u and 256u (sweeps) moved the large-input slope but not the
   build-up at small inputs.
6. **Extracted core** (the layout puts 244 fF of wiring on X1 against the 25 fF
   estimate, and 45 fF on each ramp node). Sweeps with tops of 64u/0.13u,
   80u/0.18u, 96u/0.2u and 112u/0.24u gave fit gains of 58.6, 60.0, 63.3 and
   66.1 with inl_pct 1.68, 2.10, 2.58 and 3.3. Two changes to the gating were
   tried on the 96u/0.2u core and dropped. Two more inverters before the dump
   driver (a longer make-before-break at the leading edge) gave 58.7 and 3.9%.
   AB through a single NMOS in a NOR driver, so that the end of the shared
   phase cannot depend on how long a branch had been on, gave 81.4 and 6.2%.
   ABN moved to the output side of the NAND3 stack gave 64.7 and 4.3%.

With 96u/0.2u tops the extracted gain bench gave gain_pos 63.59, gain_neg
64.67 and inl_pct 2.31 at tt, but 72.2, 73.0 and 3.48% at ss_cold. Attempts 7
and 8 (under "Limits still missed") lead to the circuit of commit 07447cd. A
crossings run on the circuit of 22:35 showed the end of the shared phase
coming 6.6 ps later on A than on B for a 20 ps input and 16.8 ps later for
200 ps (tt). On the final circuit the same deck gives 1.9 and 4.7 ps. We have
not found what in the gating makes this skew depend on the input. That is the
next thing to chase, together with a smaller X1 node in the layout.

Why the switch moved to the top:

- An off branch's node between the two devices cannot be held near the
  running level without current flowing from its ramp node, because the
  shield then conducts. With the switch on top, an off branch's Y node sits
  at X1, held by its own cascode, so nothing floats (R14).
- The gates on X1 never move, so VCN carries no switching charge from IB1,
  and X1 sees no gate kicks.
- IB2 does not pass through a top switch, so R11's recharge of a floating Y
  node through a shield in subthreshold does not arise. A top gate at VDD is
  safe at ff and 125 C, because after AB the top is off and RA is discharged
  by IB2 alone.
- The cost is the charge of the Y nodes and of X1 at each hand-over, which is
  what limits the linearity now.

The drawn core
--------------

``layout/ta_rampcore.tcl`` draws the ramp core in Magic from the kit's device
generators (``make layout`` writes ``build/layout/ta_rampcore.gds``). The sink
array is 13 by 8 units in the order of ``gen_sinks.py`` with dummies all round,
the A and B halves of the switches are mirrored about the dump parts on the
axis, the two capacitors sit side by side with the divider between them, and
the comparators are mirrored. ``signoff run signoff/putax_core.toml`` gives
DRC clean, LVS matched and an area of 24,860 um2 (CI run on a clean clone of commit 07447cd).

- **X1 carries 244 fF of wiring, not the 25 fF estimated.** About half of it is
  the 64 units' own drain strips and the lanes over their gates, so it stays
  with this unit shape. The ramp nodes carry 45 fF each against 15 fF. This is
  what moved the gain from 61.3 to 63.3 and the nonlinearity from 1.25% to
  2.58% between the schematic and the extracted sweeps with the same devices.
- **Frame at ss_cold after extraction.** The extra ramp-node capacitance gave
  conversion_ns 51.0 at ss_cold (frame bench). The units were raised to about
  5.5 uA through the reference devices (48.07 ns in the CI run on a clean clone of commit 07447cd).
- **Over-range at ss_cold.** With a missing edge the leading node falls to
  -0.12 V before its comparator stops IB1, because the comparator needs 2 to
  4 ns there and X1 follows RA down. The 2u precharge switch took 4 ns to
  bring the node back, the comparator output was still high when the next
  frame began, and the system bench read the following 80 ps frame as count
  4. Precharge switches of 4u fixed it (special_cases 0 at ss_cold).

Corners, crossings and mismatch
-------------------------------

``make crossings`` ran once on commit 07447cd (extracted core for the project's
benches, schematic for the stack, tail and leakage decks, which probe device
operating points). ss_cold_high is ss, -40 C, 1.32 V with the passives at wcs;
ff_hot_low is ff, 125 C, 1.08 V with them at bcs; ss_cold_bcs and ff_hot_wcs
set the passives against the transistors at the ss_cold and ff_hot supplies.
Headroom always runs at 1.08 V and frame at 1.32 V, as their rows say.

.. list-table::
   :header-rows: 1

   * - crossing
     - headroom (mV)
     - frame (ns)
     - memory (%)
     - gain pos / neg
     - inl_pct
   * - ss_cold_high
     - 55.5
     - 48.07
     - 0.032
     - 64.55 / 65.43
     - 2.37
   * - ff_hot_low
     - 65.0
     - 45.61
     - 0.007
     - 62.38 / 62.93
     - 1.09
   * - ss_cold_bcs
     - 17.3
     - 43.85
     - 0.026
     - 63.52 / 64.12
     - 1.16
   * - ff_hot_wcs
     - 102.7
     - 49.52
     - 0.024
     - 64.01 / 64.71
     - 0.72

Every row of the crossings that is met at the corners is met here too; the
nonlinearity is missed at three of the four, as at the corners. Two figures are
close to their limits and are the first to watch: headroom at ss_cold_bcs
(17 mV, the smallest capacitors and the highest unit drain target) and frame at
ff_hot_wcs (0.48 ns left, the largest capacitors).

The stack deck (``studies/stack.sp``, 200 ps and 20 ps inputs) prints the
margins of the fixed cascodes, YA - X1 (or YB - X1) less their Vdsat from the
model's operating point:

- Lead phase: 115 mV (ss_cold) to 314 mV (ff_hot) at 200 ps. At 20 ps the
  leading branch has not finished rising when B closes, and the margin reads
  -5 mV at ss_cold and -9 mV at ss_cold_bcs.
- Shared phase: 84 mV at tt and 138 mV at ff_hot, but -8.5 mV (200 ps) and
  -16 mV (20 ps) at ss_cold, where YB is still 128 mV below YA when AB comes.
  This is the corner with the worst nonlinearity.
- At the VTH crossing the top switch is open and IB2 discharges the node
  through its own cascode, whose margin is 192 mV (ff_hot_low) to 349 mV.
  The ramp node sits 359 to 461 mV above YA (which is then at X1).
- X1 dips to 0.20 V at ss_cold_bcs at the hand-over to the dump, when both top
  switches have opened and the dump has not yet closed. It recovers before the
  slow ramp, so no row moves with it. A opens 1.3 to 2.8 ps later than B at
  20 ps and 2.9 to 8.6 ps later at 200 ps.

The two cases the first plan review left open:

- Comparator tail at ss_cold with its inputs near 0.72 V (``studies/tail.sp``):
  the tail device keeps 137 mV above its saturation voltage, and its current is
  94% of its value with the inputs at 0.9 V. It saturates for inputs of
  0.56 V and up.
- Leakage onto the ramp nodes at ff_hot (``studies/leak.sp``, nodes held by a
  source): 2 nA out of a node at VDD, 21 nA into it at 5/6 VDD and 25 nA at
  0.7 VDD, mostly through the precharge switch. It is the same on both nodes;
  over 10 mismatch samples the difference has a sigma of 2.5 to 3 nA, about
  0.1% of IB2, so it costs well under the 1% of gain that 40 nA would.

``make mismatch`` ran the gain bench over 30 fixed-seed samples at tt on the
extracted core of commit 07447cd. The bench printed 29 of them; sample 29
stopped because its 10 ps point read with the other sign (offset above 10 ps),
which the per-sign fit then refused. The fit now judges swapped edges by the
slope alone, and all 30 samples were fitted again from the points in their
logs with the fixed code:

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - mean minus and plus three sigma
     - lowest and highest sample
   * - gain_pos
     - 62.95
     - 1.60
     - 58.2 to 67.7
     - 59.14 and 66.76
   * - gain_neg
     - 63.63
     - 1.38
     - 59.5 to 67.8
     - 61.07 and 66.16
   * - inl_pct
     - 1.27
     - 0.14
     - 0.85 to 1.68
     - 0.97 and 1.56

The gain limit is untrimmed, so three sigma should sit inside 61.44 to 66.56,
and it does not: the spread is about 2.5% of the gain one sigma, four times
the 0.6% that the plan gives for one unit against the average of 64. The
sign-off gain rows run without mismatch and pass; this spread is listed in
signoff/pending as its own row. The units' own mismatch cannot explain it,
so the steering (the split and the end of the shared phase, both of which set
the charge difference) is the place to look, as for the offset.

The model
---------

``putax/model.py`` takes its parameters from block runs of the extracted ramp
core with its bias and gating logic (``benches/blocks.py``), made by each
bench that needs them at its own corner: DC sweeps of IB1 and IB2 into a
forced ramp node and the node capacitance against voltage (statics), ramps
through VTH for the comparator delay against slope and the kick on VTH
(comparators), and one transient per input of the real gating and switches
on the real nodes, read 3 ns after the second edge (steering). The output is
the extra charge that the leading node loses before the slow ramp, divided by
IB2 at the node's own voltage with C(V) integrated, plus each comparator's
delay at its slope and the first comparator's kick on the second.

A model from the static terms alone (IB1/IB2 at the same node voltage, 64.08
at tt, 64.14 at ss_cold and 64.28 at ff_hot) misses the transistors by 1.9%,
2.7% and 1.6%. The missing term is the charge that X1 and the intermediate
nodes take and give back at each hand-over, which only the steering run
shows. Attempts, model gain against the gain bench (signoff sim on the
working tree of 3a52ec1 with the model's files):

1. Static terms only: 1.9, 2.7 and 1.6% off at tt, ss_cold and ff_hot.
2. Steering run with the nodes held by sources: 61.07 and 61.75 at tt,
   about 3% low. Holding the nodes apart to read the split gave 58.1 and
   57.7.
3. Real nodes, back-to-back frames: 61.35 and 62.01 at tt. The bias lines
   carry charge from frame to frame.
4. One fresh transient per input: 61.98 and 62.68 at tt.
5. The kick measured with the first node held low until the second
   comparator has fired: 62.66 and 63.26 at tt, 64.57 and 65.04 at
   ss_cold, 63.56 and 64.13 at ff_hot.
6. The slow-state capacitance taken on a falling ramp at the real slope,
   because the comparator load near VTH is about 3% above what a slow
   up-and-down ramp gives: 62.55 and 63.15 at tt, 64.63 and 65.09 at
   ss_cold.
7. Nodes read 3 ns after the second edge instead of 1.5 ns: model_error_pct
   0.11, 0.33 and 0.59% (CI run of .ci/run on a clean clone of fcd1bd5).

The model's comparator edges at the sequencer land 0.13 to 0.3 ns earlier
than the transistors' at ff_hot, because the 60 ps of the two buffer stages
is an estimate, not a block run. The counts stay within one (model_errors 0
at every corner). The model's other figures from the same block runs (model
records, the commands of ``make model-records`` on the files of fcd1bd5):
inl_pct 1.14, 1.73 and 1.05% against the bench's 1.17, 1.84 and 0.80%, and
jitter 0.543, 0.483 and 0.594 ps (estimates from .noise) against 0.540,
0.480 and 0.590 ps. Over 30 fixed-seed samples of its block runs at tt the
model's offset has a mean of 1.60 ps and a sigma of 7.77 ps (offset bench
6.39 ps), and its gain a sigma of 1.55 (A leading) and 1.42 (B leading),
close to the 1.60 and 1.38 of ``make mismatch``. The block runs therefore
hold the cause of the gain spread, and the model's samples are where to
trace it term by term for the gain_mismatch row.

Sequencer, logic bench and flow
-------------------------------

The logic bench (``benches/logic.py``) plays comparator edges into the RTL in
Icarus and checks every SIGN, COUNT, OVER and VALID. The edges come from the
model with its design values (``design_parameters``), and the expected
reading from ``putax/sequencer.py``, which restates the RTL's sampling
cycles. An input whose comparator edge would land within 200 ps of a
sampling clock edge has its frame's edge centre moved in 250 ps steps, so
every expected value is exact. The run holds 49 whole frames: the
function's inputs, ten more from 5 to 200 ps, 0.5 ns and 5 ns of each sign,
missing edges, edges in precharge, frames that free-run at the wrong phase
before SYNC, and a reset in the middle of a frame.

- **Slips tried on copies of the RTL** (run folder, not kept): VALID a cycle
  early, a restart on the SYNC level, a one-stage SYNC edge detector, PRE one
  cycle long, OVER without the B flag and a count that does not saturate were
  all caught. Sampling SIGN from the raw WINA was not, because a zero-delay
  RTL simulation cannot show a synchroniser missing. The window counter left
  uncleared by precharge is the planted fault ``window_not_cleared``.
- **Reset test** (``rtl/tb/putax_seq_reset_tb.sv``): inputs start unknown,
  RSTN falls from unknown, and PRE, SIGN, COUNT, OVER and VALID are checked at
  every clock edge through the first frame. With COUNT left without its reset
  (``tests/cases/logic_count_without_reset.patch``, applied by a pytest to a
  copy) it counts 224 unknowns.
- **Flow** (``benches/flow.py``, ``flow/``): the stock ORFS flow on the
  ihp-sg13g2 platform with CORNERS = slow fast, the 5% derate in the SDC,
  HOLD_SLACK_MARGIN 0.1 ns, CTS clusters of 8, and the tracks on the cell
  grid. Slack is timed again by OpenSTA on the final netlist and SPEF at each
  corner. The flow's extraction has one RC corner, so both slack corners use
  the nominal SPEF. Violations count detailed-routing DRC, antenna nets and
  pins, and the kit's KLayout DRC on the final GDS. KLayout's global density
  and coverage rules are printed but not counted, because they are fill
  rules for a whole chip, which a 114 um block alone cannot meet.

The charge ledger
-----------------

``make ledger`` (``studies/ledger.py`` with ``studies/ledger.toml``, arithmetic
in ``putax/ledger.py``) runs one block run of the extracted ramp core with its
bias and gating at tt, ss_cold, ss_cold_high and ff_hot_low. The core's netlist
is rewritten with a zero-volt source in series with every terminal on RA, RB,
X1, X2A, X2B, YA, YB and YD, the extracted wiring capacitors included, one
source for each kind of branch into a node. Each input of 5 to 200 ps of each
sign gets a transient of its own from an operating point, and the charge of
every branch is integrated over five phases: before the first edge, lead (from
10% of the leading top gate), shared (from 10% of the trailing top gate), end
of the shared phase (from half swing of the first top gate to fall, 1 ns long)
and slow ramp. The sum of all branches into each node closes at zero to
0.01 fC, which checks the booking.

The A - B charge held by the ramp nodes is read at 5.2 ns, 3.1 ns after the
later edge of a 200 ps input, as the charge above VTH on each node's slow
capacitance curve from the model's statics run. The same reading 2 ns later
gives the settling. Each sign gets its own line, and the slope is compared
with IB1, the units' own drain current in the same run. ``make
ledger-mismatch`` repeats the tt run over 30 fixed-seed samples for the sigma
of each sign's intercept.

Ledger of today's core
~~~~~~~~~~~~~~~~~~~~~~

``make ledger`` on the working tree of commit a8a17a3 (the core of commit
f0de057 as drawn, with the bias of this round):

.. list-table::
   :header-rows: 1

   * - condition
     - worst deviation (fC)
     - slope over IB1, A / B leading
     - intercept (fC), A / B leading
     - settling over 2 ns (fC)
     - worst cascode margin (mV)
     - ledger gain, A / B leading
   * - tt
     - 0.854
     - 0.980 / 0.991
     - +1.24 / -0.12
     - 0.014
     - 124.6
     - 62.87 / 63.55
   * - ss_cold
     - 1.353
     - 1.013 / 1.021
     - +1.01 / +0.08
     - 0.023
     - 35.8
     - 65.00 / 65.53
   * - ss_cold_high
     - 1.851
     - 0.999 / 1.013
     - +0.86 / -0.73
     - 0.018
     - 133.3
     - 64.12 / 64.97
   * - ff_hot_low
     - 0.967
     - 0.974 / 0.982
     - +1.82 / +0.67
     - 0.027
     - 117.8
     - 62.51 / 63.03

The ledger gain is the line's slope over IB2, so it can be held against the
gain bench without the comparators. At tt it gives 62.87 and 63.55 against the
CI run's 62.91 and 63.59, and at ss_cold 65.00 and 65.53 against 65.35 and
65.90. At 200 ps the A - B charge is 73.82 fC (A leading) and 73.23 fC (B
leading) at tt, which is 12.933 and 12.829 ns of the run's IB2 (5.708 uA). The
gain bench at tt on the tree of commit a826359 outputs 12.993 and 12.889 ns
there, so the ledger is 0.46% and 0.47% short of it, inside the 2% asked; the
comparators' delay and kick are in the bench's figure only. No branch is
missing.
Only the settling meets its acceptance figure (0.05 fC); the deviation misses
0.3 fC by three to six times, and the slope is outside 1% of IB1 at every
condition but ss_cold_high.

The terms, named from the tt record:

- **The wave through X1.** X1 carries 933 fF (ac at the operating point). It
  rises by up to 15 mV when the leading top switch closes while the dump is
  still on, rises again by 3 to 27 mV in the shared phase and falls by 20 to 24 mV
  when both top switches open before the dump closes. It has not settled when
  the second edge comes, so the split at the second edge depends on the input.
  The deviation follows it: +0.68 fC at 40 ps, -0.86 fC at 130 ps and
  +0.81 fC at 200 ps at tt, and -1.61 fC at 130 ps and +1.87 fC at 200 ps at
  ss_cold_high, where X1 is slowest.
- **Each branch's own hand-over.** A closing branch lifts its Y node by about
  0.2 V within the gate edge and by 0.33 V over a 200 ps lead, on about
  200 fF (YD's ac figure with its branch on), of which the top switch's own
  gate-source capacitance is most by a hand estimate from its size. That
  charge comes out of the ramp node through the top switch. For a 5 ps input
  YA and YB are still rising by 50 to 65 mV in the shared phase when AB comes.
- **The edge charge.** The top switch's gate edge drives about 45 fC into the
  ramp node through its gate-drain capacitance at turn-on and takes it back at
  turn-off, lifting the node to 1.40 V at tt. Through the top switch's drain
  terminal alone, A - B over all phases is 1.20, 0.89 and 0.79 of IB1 times
  the input at 5, 40 and 200 ps (the plan's probe found 0.80 at 200 ps). The
  rest passes through the 25 fF of drawn wiring from RA to YA (up to 5.8 fC
  in a phase) and the comparator's input.
- **The dump edge.** When the dump opens, its gate edge takes YD from 0.77 V to
  0.32 V, below X1 (0.38 V), and the dump cascode carries up to 450 uA in
  reverse for about 50 ps.
- At ss_cold the top gates rise in 157 to 167 ps and the fixed cascodes of A
  and B keep only 34 to 36 mV of saturation margin in the shared phase,
  against 50 mV asked.

Attempts on the steering, with the ledger
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each variant was run as a ledger block run before any gain bench, on the
schematic core with every wiring capacitor of the extraction added (variant
files of the ledger, run folder ``/work/runs/ledger``, outside the
repository). This stand-in gives a deviation of 0.71 fC and slopes of 0.957 and
0.967 at tt against 0.85 fC and 0.980 and 0.991 extracted, so it ranks
variants but does not replace the drawn core. Headroom is RA above VTH 300 ps
after the top gates open, for the 200 ps input at the corner's supply (1.2 V
at tt, 1.08 V at ss_cold).

.. list-table::
   :header-rows: 1

   * - variant
     - deviation (fC)
     - slope over IB1, A / B
     - headroom (mV)
     - note
   * - as built, tt
     - 0.71
     - 0.957 / 0.967
     - 110
     -
   * - as built, ss_cold
     - 1.17
     - 0.986 / 0.993
     - 42
     - cascode margin 29 mV
   * - 1. 3 pF cap_cmim on X1, tt
     - 1.23
     - 1.041 / 1.049
     - 59
     - wave gone, excess below 70 ps (local slope 1.19 of IB1)
   * - 1. 10 pF on X1, tt
     - 1.12
     - 1.016 / 1.025
     - 74
     - as above
   * - 2. top switches of 64 um (8 fingers), tt
     -
     -
     -
     - run stopped at the first edge, timestep too small
   * - 2. the same with 3 pF on X1, tt
     - 1.04
     - 0.990 / 1.000
     - 9
     - settling 0.34 fC
   * - 3. top switches of 48 um (6 fingers), drivers 12u/18u, tt
     - 0.72
     - 0.871 / 0.884
     - 38
     - edge kick on RA 0.09 V instead of 0.2 V
   * - 3. the same with cascodes of 96 um, tt
     - 0.93
     - 0.851 / 0.864
     - 29
     - cascode margin 25 mV
   * - 3. 48 um tops, 5 pF on X1, AB chain two inverters shorter, tt
     -
     -
     -
     - run stopped at the first edge; with 96 um cascodes the 200 ps input
       fired its comparator before the read (no headroom left)
   * - 4. dump driver pull-down 6u (later dump release), tt
     - 1.06
     - 0.881 / 0.891
     - 126
     -
   * - 4. dump driver pull-down 3u, tt
     - 1.68
     - 0.817 / 0.819
     - 149
     -
   * - 4. dump driver pull-down 48u and ND1 k=16 (earlier release), tt
     - 0.86
     - 1.026 / 1.037
     - 102
     -
   * - 4. the same with ND1 k=24, tt
     - 1.47
     - 1.016 / 1.026
     - 115
     -
   * - 5. AB chain two inverters longer, tt
     - 0.76
     - 0.937 / 0.948
     - 79
     -
   * - 6. top switches of 96 um, cascodes of 64 um, ss_cold
     - 1.18
     - 0.942 / 0.950
     - 19
     - cascode margin 1 mV
   * - 6. the same with drivers 36u/54u, ss_cold
     - 1.23
     - 1.029 / 1.035
     - 31
     - cascode margin -3 mV
   * - 6. drivers 48u/72u with the 128 um tops, ss_cold
     -
     -
     -
     - the NAND3 of k=8 cannot drive them, and the top gates never reach
       90% before the shared phase ends
   * - 7. the 25 fF coupling of RA to YA removed (the layout's direction), tt
     - 0.63
     - 0.890 / 0.900
     - 127
     -
   * - 7. the same, ss_cold
     - 1.30
     - 0.925 / 0.932
     - 55
     -

What the attempts show:

- A stiff X1 removes the wave, as the plan's probe found, but each branch then
  carries nearly IB1 in the shared phase, so each node loses about twice the
  shared-phase charge. At 10 pF the headroom at 1.2 V falls from 110 to 74 mV,
  which leaves nothing at ss_cold and 1.08 V, and the excess below 70 ps stays
  (B's own hand-over has not finished when AB comes). The excess is not
  removed by a shorter shared phase, which the headroom would need.
- Smaller top switches lift less edge charge and Y charge, but the slope falls
  by 13 to 15%, because the leading branch then reaches IB1 only as X1 comes
  back down from the hand-over with the dump, and the headroom falls as well
  (38 mV at tt), because faster top edges lengthen the conducting part of the
  shared phase.
- Every change to the dump's timing or to the shared phase moves the slope by
  3 to 18% while the deviation moves little or grows. The gain is a balance of
  exchanged charges, as the plan's probe said, and 25 fF of layout coupling
  alone is worth 7% of it.

No variant passes the acceptance (0.3 fC at four conditions), so the core was
not redrawn and the steering is unchanged.

``make ledger-mismatch`` on commit a8a17a3 (30 fixed-seed samples at tt) gives
a sigma of 2.03 fC for each sign's intercept, 5.5 ps at the input, against
the 2.5 ps (RSS) of the steering lines of the offset budget (turn-on 2.0 ps,
end of the shared phase 0.5 ps, IB1 split 1.5 ps). The slope over IB1 has a
sigma of 0.029 (A leading) and 0.024 (B leading), and the ledger gain 1.86 and
1.56, close to the gain bench's 1.60 and 1.38 over mismatch. The steering
therefore holds most of both the offset's and the gain's spread, as the
model's samples suggested.
What the ledger points to for the next round is a hand-over that moves no
node by more than a few millivolts. That is outside the stack of one fixed
cascode under one top switch per branch: X1 cannot settle within an input of
5 to 200 ps (its time constant is at least 90 ps even at the units' whole
current in weak inversion), and holding it stiff costs the shared phase's
headroom that the frame does not leave.

Bias: stability and start-up
----------------------------

The bias block holds two loops. The reference loop runs from the IREF node
through the level shift XMSF to vbr, the reference pair and the cascode XMRC
back to IREF, with its dominant pole on XCREF. The VCN follower runs from fy
through the shunt XMF2 to VCN and back through the sense device XMF1. VBN
reaches the unit gates (about 28 pF) through the isolation resistor XRVBN,
which sits in the reference loop's path.

Every deck that biases the core now feeds IREF from ``bench_iref``
(``benches/iref.spice``), a 1:1 PMOS mirror of 80u/20u on the same VDD, so
that IREF cannot rise above a supply that is still rising. The output has only
0.30 V across it at ss_cold (IREF at 0.78 V), and a 40u/10u mirror was 1.04%
short there; at 80u/20u it delivers 9.973, 9.922 and 9.979 uA at tt, ss_cold
and ff_hot (stability runs below). Its gate carries about 23 pF, so the mirror
itself takes 1.2 to 1.6 us to reach 1% after the supply ramp, which is most
of the block's start-up time.

``benches/stability.sp`` holds the bias block, the mirror and the extracted
core between frames, so VBN, VCN and VBC carry their real loads. Each loop is
broken by a zero-volt source in ``ta_bias`` (VPROBEREF between IREF and XMSF's
gate, VPROBEVCN between fy and XMF2's gate), which leaves the operating point
alone, and Tian's two injections give the loop gain,
T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)). Middlebrook's double injection
agreed within 0.02 degrees in runs outside CI. The probes are allowed because
``ta_bias`` is a schematic that no LVS reads; once the block is drawn they must
move to a copy of the loops in the deck. ``benches/startup.sp`` ramps the
supply from 0 V in 1 us with every node at 0 V (``uic``), runs 30 us and takes
the final values at the end (both nodes move under 0.05 uV from 20 to 30 us).

With XRVBN of about 1 kOhm the reference loop had 41.4 degrees at tt and
34.5 degrees at ff_hot, near the review's hand estimate. The lag doublet of
vbr's output resistance and the gate line moves below the unity-gain
frequency as XRVBN grows (stability deck outside CI, rppd w=1u):

.. list-table::
   :header-rows: 1

   * - XRVBN
     - reference loop, tt / ss_cold / ff_hot (deg)
   * - l=4u, 1.1 kOhm (before)
     - 41.4 / 50.9 / 34.5
   * - l=8u
     - 59.3 / 67.8 / 50.0
   * - l=12u, 3.2 kOhm (kept)
     - 68.6 / 73.8 / 60.8
   * - l=16u
     - 72.6 / 75.3 / 67.4

The follower does not see XRVBN. With l=12u, ``signoff sim signoff/putax.toml
stability --corner CORNER`` and ``startup --corner CORNER`` on the working tree
of commit a826359 gave:

.. list-table::
   :header-rows: 1

   * - corner
     - reference loop (deg, unity MHz)
     - VCN follower (deg, unity MHz)
     - settle_us (VBN / VCN)
   * - tt
     - 68.6 at 2.86
     - 63.2 at 29.0
     - 2.01 (1.53 / 2.01)
   * - ss_cold
     - 73.8 at 3.96
     - 61.4 at 31.4
     - 1.51 (1.35 / 1.51)
   * - ff_hot
     - 60.8 at 1.89
     - 93.0 at 2.30
     - 1.85 (1.85 / 0.86)

The gate line's time constant grew from about 30 to about 90 ns. The memory
row moved from 0.0030% to 0.0169% at tt (memory deck) and headroom at ss_cold
from 55.5 to 55.75 mV, both far inside their limits.

No zero-current state was found at any corner (runs outside CI). With IREF
forced by the mirror, the reference branch can carry nothing only with IREF at
VDD, and then XMSF lifts VBN, the PMOS bias raises VCR and XMRC turns on. The
follower cannot rest with XMF1 off, because XMNF then pulls fy down and turns
XMF2 on. An operating point with every node of each loop set near such a state
(``.nodeset``, each loop alone and both) converged to the normal one, a
transient from those states held by ``.ic`` left them within 1.0 to 2.0 us,
and a supply sweep up and down agreed within 0.11 mV on VBN and VCN.

Failures met on the way:

- An ideal sink in the bench reference pulled the mirror gate below VSS while
  the supply was under a PMOS threshold. The sink fades out below about 0.1 V,
  as a real one does.
- The start-up deck's comparison operating point came out at 0 V, because a
  PWL source gives its t = 0 value to an operating point. The supply source
  has a DC value at the corner supply, and the transient still starts from 0 V.
- While the mirror output inverts during the ramp it draws its channel charge
  from IREF, which goes 0.08 to 0.27 V below VSS for a few hundred
  nanoseconds. The block is off then, and IREF never rises above VDD.

CI time
-------

The planted fault ``ib2a_unit_short`` made signoff rerun the whole gain bench
at three corners (782 s of the 1,877 s CI run on a clean clone of f0de057).
It is now caught by a short bench of its own. ``benches/ratio.py`` runs the
model's statics block run alone and prints IB1/IB2 of each node at the resting
VTH, and the project's row ``unit_ratio`` holds both within 1% of 64. On the
tree of commit a8a17a3 (``signoff sim signoff/putax.toml ratio --corner C``,
on a copy without and a copy with the patch and ``make layout``):

.. list-table::
   :header-rows: 1

   * - corner
     - clean, A and B
     - under the fault, A / B
     - wall time
   * - tt
     - 64.229
     - 58.820 / 64.229
     - 21 s
   * - ss_cold
     - 64.255
     - 59.507 / 64.255
     - 22 s
   * - ff_hot
     - 64.458
     - 58.520 / 64.458
     - 28 s

The clean design sits 0.36 to 0.72% above 64 at VTH, more than the 0.3% that
the plan's gain budget gives the unit ratio (X1 sits above X2A and X2B), so a
row at 0.3% would fail the clean design and the row holds 1%.

We also tried the gain bench as one ngspice run per frame. A frame started
from an operating point differs from the same frame in today's back-to-back
run by up to 24.3 ps at the output (gain 62.784 against 62.909 at tt), because
the bias lines carry the previous frame; with a 100 ps settling frame before
each measured one the difference is 7.2 ps. Each split run then holds two
frames, and at two workers the split bench took 249 to 261 s of transients at
tt against 134 s for today's two runs, so the bench keeps its two back-to-back
runs. Its transients are now checked against their end time, so a run that
stops short fails even when every measure fell before the stop.

One finding of that comparison is left open. The bench's ``tran 20p`` is not
converged in time step: one 160 ps frame moves by about 22 ps at the output
between a 20 ps and a 2.5 ps maximum step (0.17% of full scale), and a 100 ps
step moves the 100 ps frames by 13 ps. The step was left as it is, because a
finer one would lengthen the longest bench of CI.

Gain over mismatch at tt and ss_cold
------------------------------------

``make mismatch`` on commit 38a05b0 ran the gain bench over 30 fixed-seed
samples at tt and at ss_cold (ramp core extracted). The untrimmed gain holds
over mismatch only when |mean - 64| + 3 sigma is at most 2.56:

.. list-table::
   :header-rows: 1

   * - corner, sign
     - mean
     - sigma
     - mean -/+ 3 sigma
     - abs(mean - 64) + 3 sigma
   * - tt, A leading
     - 62.53
     - 1.86
     - 56.95 to 68.11
     - 7.05
   * - tt, B leading
     - 63.61
     - 1.56
     - 58.94 to 68.28
     - 5.06
   * - ss_cold, A leading
     - 64.98
     - 2.01
     - 58.94 to 71.03
     - 7.03
   * - ss_cold, B leading
     - 65.79
     - 1.69
     - 60.72 to 70.86
     - 6.86

The same run gives inl_pct 1.25% (sigma 0.17) at tt and 1.89% (0.22) at
ss_cold, and each sign's offset a sigma of 6.6 to 6.7 ps at tt and 9.2 ps at
ss_cold. The sigma is about three times what the plan allows (0.5), and the
means at tt are within 1.5 of 64 while ss_cold's B-leading mean is 1.8 above
it. The ledger over the same kind of samples (``make ledger-mismatch``)
places most of the spread in the steering's charge, not in the units, so the
row stays pending until the steering changes.

Limits still missed
-------------------

Offset (15 ps, mean plus three sigma of 30 samples at tt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run on a clean clone of commit 07447cd gives 19.3 ps (mean 0.08 ps, sigma 6.39 ps, offset
bench, ramp core extracted). The CI run on a clean clone of 023b332, with the
bench reference's mirror in the fixture, gives 22.6 ps (-18.2 to 22.6 ps)
with the same core. The mirror is not the cause. With an ideal IREF the
offset bench gives 19.26 ps again, and with the ideal IREF plus an unconnected
copy of the mirror it gives 22.57 ps (offset bench at tt, copies of the tree
of 38a05b0, run folder ``/work/runs/offcheck`` outside the repository). Two
more devices shift the fixed-seed draws to other devices, so the 30 samples
are a different set, and the figure moves by 3.3 ps. That is the 13% scatter
of a 30-sample sigma that the plan allows for, and it is why the budget needs
margin. ``make offset-terms`` measures each term of the
revised budget with 30 fixed-seed samples of its block at tt, on the block
schematics with the study's own wire-load estimates. On commit 07447cd it gave
these one-sigma figures at the input:

.. list-table::
   :header-rows: 1

   * - term
     - sigma
     - budget
   * - steering turn-on, A against B at the top gates
     - 4.29 ps
     - 2.0 ps
   * - X2A against X2B
     - 2.12 ps
     - 2.1 ps
   * - comparators
     - 3.28 ps
     - 2.6 ps
   * - IB1 split over the shared phase (2.52% of IB1 over 216 ps)
     - 5.44 ps
     - 1.4 ps
   * - RSS
     - 7.95 ps
     - 4.1 ps

The split term is a DC split multiplied by the whole shared window, so it
counts the edges at full weight and may overstate the term. The RSS of the
terms (7.95 ps) is above the bench's total sigma of 6.39 ps. The longer T0 of
attempt 7 widened the window this term scales with from 156 ps to 216 ps; on
the circuit of 22:22 the study gave 3.55, 2.22, 3.29 and 2.06 ps for the four
terms and its offset bench a sigma of 6.26 ps.

The same study shows a term the budget leaves out. The end of the shared
phase, A against B, has 3.55 ps sigma (3.15 ps on the circuit of 22:22),
uncorrelated with the turn-on, because NA1 and NB1 take ABN through separate
gates. The steering and the comparators are the two terms to
work on, and the comparator inputs cannot grow without losing frame margin.

First circuit (offset bench, schematic with wire-load estimates). A mismatch
run of its steering alone (20 seeds, A and B driven together) split the A-to-B
turn-on difference by stage: 0.74 ps sigma at the pins (the
bench drivers), 1.73 ps after the edge capture, 2.06 ps after NA1 and 2.78 ps
at the cascode gates. With about 2.3 ps from the IB2 units and 2.5 ps from the
comparators this adds up to the 5.5 ps sigma seen. Attempts, offset bench:

1. Master-slave edge flip-flops, 4 uA units, 20 um2 comparator inputs:
   -31.2 to 33.9 ps (sigma 10.8 ps).
2. Two-gate edge capture, 5 uA units, 10 um2 comparator inputs: -17.8 ps
   (sigma 5.67 ps).
3. Bench drivers of 6u/9u so that they add less of their own mismatch:
   -17.5 ps (sigma 5.52 ps). Gating gates sized up further gave -16.7 ps
   (sigma 5.18 ps) but broke the linearity (gain attempt 6), so that was not
   kept.

The second circuit took the larger units (80 um2) of that plan; its offset
is the 19.3 ps above.

Power (0.9 mW at 20 MS/s, 1.2 V and 27 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power bench adds the analog part on transistors (0.6955 mW, ramp core
extracted) to the routed sequencer's power, which OpenSTA reports from the
flow's netlist and SPEF with the typical Liberty and the activity of the same
whole-circuit run (the run's sequencer inputs replayed on the routed netlist
in Icarus). The analog part alone leaves 0.2045 mW, against 0.25 mW in the
plan. A study deck that gives each part its own supply
(``studies/power_parts.toml``, schematic, cells of commit 3a52ec1) splits it
as 440.7 uW for the 64 IB1 units (5.74 uA each), 13.8 uW for IB2, 64.4 uW
bias, 12.0 uW IREF, 67.3 uW comparators, 24.1 uW divider, 63.5 uW gating and
drivers and 5.6 uW arbiter and buffers. The unit current is set by the frame
at ss_cold after extraction (see the drawn core), so IB1 cannot fall back to
the plan's 4 uA.

Attempts, ``signoff sim signoff/putax.toml power --corner tt`` with the flow
bench for slack (worst of slow and fast, setup / hold), run in a copy of the
repository:

1. Stock flow with CTS buffers of size 2: sequencer 0.9802 mW, power_mw
   1.6758 (slack 0.265 / 0.125 ns). The 26 flip-flops on the 500 MHz clock
   take 0.79 mW and the clock tree 0.15 mW.
2. PRE, VALID, the WINA synchroniser, SIGN, COUNT, OVER and the window
   counter on clocks from the kit's latch-based gate (sg13g2_slgcp_1), each
   enable high on every edge where its register would change: 0.7398 mW,
   power_mw 1.4354 with the stock clock tree, which grew from 0.151 to
   0.233 mW because CTS built a tree under every gate. With the tree built
   on the free-running clock alone and no insertion-delay balancing:
   0.6618 mW, power_mw 1.3573 (0.349 / 0.108 ns).
3. The upper three bits of the frame counter and the SYNC edge detector on
   gates of their own, redundant data enables removed and CTS buffers of
   size 1: 0.5590 mW, power_mw 1.2545 (0.216 / 0.109 ns). Kept.

Of the 0.559 mW, the eight flip-flops that must see every clock edge (the
TOUTA, TOUTB and SYNC synchronisers and the two lower frame counter bits)
take 0.264 mW, more than the 0.2045 mW left. OpenSTA counts 26 uW for an
idle sg13g2_dfrbpq_1 at 500 MHz because it adds the Liberty's unconditional
CLK table to the state-dependent one. An ngspice run of the kit's flip-flop
netlist gave 9.9 uW (run folder, not in the repository). Even at that
figure the row needs the analog part to fall by about 0.1 mW, which the
unit current of today's frame does not allow. The plan's power budget
(883 uW) gives a lever for every part: fewer flip-flops on the free-running
clock, a longer slow ramp from an earlier precharge, a smaller bias and
comparator tails and a higher-resistance divider. None of these has been tried
yet, so the row stays pending with 1.2545 mW.

Gain at 1.32 V and 125 C (61.44 to 66.56)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain bench ran once at every crossing of 1.08 and 1.32 V with -40 and
125 C, for tt, ss and ff devices with each corner's passives
(``signoff sim signoff/putax.toml gain --corner tt,ss_cold,ff_hot --at
vdd=1.08,1.32 --at temp=-40,125`` on the cells of commit 6e71c7f, ramp core
extracted). Each cell gives gain_pos, gain_neg and inl_pct:

.. list-table::
   :header-rows: 1

   * - devices, passives
     - -40 C, 1.08 V
     - -40 C, 1.32 V
     - 125 C, 1.08 V
     - 125 C, 1.32 V
   * - tt, typical
     - 64.70 / 65.31 / 1.91%
     - 64.02 / 64.91 / 1.62%
     - 62.24 / 62.72 / 0.91%
     - 61.34 / 62.04 / 0.80%
   * - ss, wcs
     - 65.37 / 65.80 / 1.83%
     - 64.52 / 65.40 / 2.42%
     - 62.22 / 62.68 / 0.89%
     - 60.90 / 61.63 / 0.61%
   * - ff, bcs
     - 64.67 / 65.38 / 1.39%
     - 63.49 / 64.39 / 1.03%
     - 62.38 / 62.94 / 1.10%
     - 63.29 / 63.97 / 0.78%

The A-leading gain is under 61.44 with tt and ss devices at 1.32 V and
125 C. With tt and ss devices the gain falls by 4 to 6% from -40 to 125 C and
by 1.1 to 2.1% more from 1.08 to 1.32 V at 125 C. The nonlinearity falls as
the temperature rises. gain_pos_hot_high and gain_neg_hot_high hold both
gains at 1.32 V and 125 C with each corner's devices and passives; the
B-leading one is met (61.63 at ss) and the A-leading one stays in
signoff/pending.

The charge ledger at the same conditions (``signoff sim studies/ledger.toml
ledger --corner tt,tt_hot_high,ss_hot_high,ff_hot`` and ``--corner
ss_cold,ff_hot_low``, cells of commit 6e71c7f) agrees with the gain bench
within 0.4 (0.07 at ss_hot_high) and shows where the charge goes. Slope
over IB1 (A / B leading) and ledger gain:

.. list-table::
   :header-rows: 1

   * - condition
     - slope over IB1
     - ledger gain
     - dump's charge into X1 in the lead phase at 10, 40, 100, 200 ps (fC)
   * - ss_cold
     - 1.013 / 1.021
     - 65.00 / 65.53
     - 3.7, 14.0, 29.8, 6.4
   * - tt
     - 0.980 / 0.991
     - 62.87 / 63.55
     - 3.7, 13.8, 25.0, 7.9
   * - tt_hot_high (tt, 1.32 V, 125 C)
     - 0.959 / 0.969
     - 61.52 / 62.19
     - 3.7, 13.7, 25.3, 15.0
   * - ss_hot_high (ss, 1.32 V, 125 C, wcs)
     - 0.950 / 0.960
     - 60.97 / 61.60
     - 3.6, 13.9, 28.2, 13.9
   * - ff_hot
     - 0.990 / 1.000
     - 63.49 / 64.14
     - 3.7, 13.6, 19.0, 9.7

The loss is in the lead phase. Between tt and tt_hot_high (same IB1,
366 uA) the A - B charge of the fixed cascodes at X1 loses 0.75 fC per
100 ps of input, and the dump's cascode is the branch that changes: YD drains
into X1 after the leading edge at every condition, up to 25 to 30 fC at
100 ps, and at -40 and 27 C the reverse refill after the dump's gate kick has
brought most of it back by 200 ps (6.4 and 7.9 fC left). At 125 C with tt and
ss devices 14 to 15 fC is still out at 200 ps, so the units take that charge
from YD instead of A across the whole fit range. Fitted over 10 to 200 ps,
the dump's lead-phase charge takes 3.2% of IB1 times the input at tt, 15.1%
at tt_hot_high and 16.2% at ss_hot_high. YD sits 0.39 V above X1 with the
dump on at tt and 0.45 V at ss_hot_high (0.50 V at ff_hot, whose faster
gating returns the charge sooner).

Attempts, each first as a ledger block run on the cells of commit 6e71c7f
(variant files of the ledger in the run folder ``/work/runs/variants``,
outside the repository) at ss_cold, tt and ss_hot_high. A circuit change that worsened a listed miss by more than
a tenth was left out. None was kept, so the core and the gating are as
before.

1. **A faster dump release** (the dump's NAND2 at k=12 and its driver's
   pull-down at 36u): slope over IB1 1.128 / 1.135 at ss_cold, 1.044 /
   1.055 at tt and 1.010 / 1.020 at ss_hot_high (ledger gains 72.40 / 72.84,
   66.99 / 67.68 and 64.82 / 65.49). The release moves the gain by 11% at
   ss_cold and 6% at ss_hot_high, so it widens the spread over temperature
   that it was meant to close.
2. **A half step of the same with T0 two inverters longer.** T0 alone, two
   inverters longer, gave 0.970 / 0.978 at ss_cold, 0.959 / 0.969 at tt and
   0.928 / 0.938 at ss_hot_high, the same ratio of cold to hot as the
   release. Together (NAND2 at k=10, pull-down 30u): 1.029 / 1.036,
   0.993 / 1.005 and 0.960 / 0.970, ledger gain 61.60 at ss_hot_high and
   66.56 (B leading) at ss_cold, with the headroom at ss_cold down from 59.4
   to 11.5 mV and the deviation up from 1.35 to 2.14 fC. Left out.
3. **A higher unit drain target** (XRY from 61 to 66 and 69 um, about 8% and
   13% more X1), which raised the gain more at 125 C than at -40 C in the
   ledger (66 um: 1.019 / 1.028 at ss_cold, 0.993 / 1.004 at tt,
   0.961 / 0.971 at ss_hot_high). Gain bench on a copy of the tree of
   6e71c7f with 66 um: 63.80 / 64.50 and inl_pct 1.45% at tt, 65.75 / 66.32 and 1.86% at
   ss_cold, 63.54 / 64.21 and 0.74% at ff_hot, 61.99 / 62.72 with tt and
   61.64 / 62.35 with ss devices at 1.32 V and 125 C. Every gain is met, but
   the nonlinearity at tt rises from 1.18% to 1.45%, more than a tenth, so
   it was left out. With 69 um the hot crossings read 62.44 and 62.09 (A
   leading), but ss_cold reads 66.55 with B leading and tt 1.65%.

The three levers that move the gain all act on the dump's exchange at X1
through its timing or its levels, and the first two scale with the gate
delays, which are longest at ss_cold. A mend at the cause takes YD's charge
out of the lead phase, which is a change to the drawn switches.

The next attempts changed the dump's own top device (XTD), whose drain is on
VDD and which therefore needs no gm/gds. As a twin of XTA (128u/0.26u) it
holds YD 0.41 V above X1 with the dump on at tt, and its falling gate kicks
YD 66 to 77 mV below X1, after which the dump's cascode refills YD from X1
in reverse for 100 to 250 ps. Each variant was first a ledger block run on
the extracted core of the cells of commit 585ad7e, with XTD's fingers
removed or shortened in the extracted netlist (variant files in the run
folder ``/work/runs/variants``, outside the repository). The first row is
the ledger run of the cells of 6e71c7f above, whose core and gating are the
same. T0 is the landed one unless the row says otherwise. Ledger gain with
A / B leading, worst deviation and, at ss_cold, the ledger's headroom:

.. list-table::
   :header-rows: 1

   * - XTD, dump driver (XGD1), T0
     - tt
     - ss_hot_high
     - ss_cold
     - headroom at ss_cold
   * - 128u/0.26u as drawn, 24u/36u, five gates
     - 62.87 / 63.55, 0.85 fC
     - 60.97 / 61.60, 0.66 fC
     - 65.00 / 65.53, 1.35 fC
     - 59.4 mV
   * - 16u/0.26u
     - 62.99 / 63.70, 1.49 fC
     - 65.51 / 66.21, 1.51 fC
     - 63.00 / 63.50, 1.02 fC
     - 91.0 mV
   * - 128u/0.13u
     - 68.99 / 69.70, 1.11 fC
     - 66.42 / 67.09, 0.67 fC
     - 72.43 / 72.94, 1.79 fC
     - 31.4 mV
   * - 64u/0.13u
     - 65.30 / 66.02, 0.85 fC
     - 64.57 / 65.25, 0.96 fC
     - 67.36 / 67.88, 0.75 fC
     - 64.2 mV
   * - 48u/0.13u
     - 64.78 / 65.49, 1.06 fC
     - 64.52 / 65.22, 1.12 fC
     - 66.59 / 67.11, 0.64 fC
     - 70.5 mV
   * - 32u/0.13u
     - 64.86 / 65.58, 1.27 fC
     - 65.12 / 65.83, 1.30 fC
     - 66.61 / 67.12, 0.76 fC
     - 73.7 mV
   * - 64u/0.13u, T0 two inverters longer
     - 63.99 / 64.71, 0.56 fC
     - 63.19 / 63.90, 0.62 fC
     - 64.63 / 65.15, 1.24 fC
     - 25.5 mV
   * - 64u/0.13u, XGD1 36u/36u
     - 65.06 / 65.76, 0.84 fC
     - 64.43 / 65.11, 0.92 fC
     - 66.35 / 66.86, 0.67 fC
     - 65.9 mV
   * - 64u/0.13u, XGD1 48u/36u
     - 64.51 / 65.20, 0.89 fC
     - 63.99 / 64.65, 0.94 fC
     - 65.00 / 65.51, 0.81 fC
     - 69.1 mV
   * - 64u/0.13u, XGD1 24u/42u
     - 64.37 / 65.07, 0.96 fC
     - 63.80 / 64.47, 1.03 fC
     - 65.68 / 66.21, 0.71 fC
     - 69.1 mV
   * - 64u/0.13u, XGD1 24u/48u
     - 63.51 / 64.20, 1.05 fC
     - 63.06 / 63.71, 1.08 fC
     - 64.15 / 64.68, 0.89 fC
     - 73.8 mV

A 32u/0.26u top gave 61.90 / 62.59 at ss_hot_high. With the 64u/0.13u top,
XGD1 at 12u/36u, 24u/54u and 24u/72u gave 64.42, 62.70 and 60.58 (A leading)
at tt, and at 6u/9u and 4u/9u the gain rose to 76.28 and 73.77 at ss_cold.
The dump's PMOS, which turns the dump back on at the end of the shared
phase, is the strongest of these levers and adds the most headroom. In the
ledger of attempt 4 below the 64u/0.13u top holds YD 0.32 V above X1 at tt
and its gate kicks YD 44 to 48 mV below X1, so the dump's charge into X1 in the lead
phase is nearly flat from 130 ps on (16.4, 15.1 and 14.7 fC at 130, 160 and
200 ps at tt, 21.2, 20.4 and 20.1 fC at tt_hot_high), where the drawn top
gives it back by 7 to 8 fC over the same inputs at tt. The ledger gain then
rises by 5.9% at ss_hot_high, 3.9% at tt and 3.6% at ss_cold, which leaves
ss_cold above the window (67.88 with B leading), so a second lever has to
bring the cold gain down.

Three of them were drawn (the 64u/0.13u top in the layout generator, DRC
and LVS clean, area unchanged) and run on the gain bench with the core
extracted, on a copy of the tree of 585ad7e:

4. **The 64u/0.13u top with T0 two inverters longer.** At every crossing of
   1.08 and 1.32 V with -40 and 125 C both gains lie within 62.10 and 65.91
   (tt 64.06 / 64.79, ss_cold 64.85 / 65.45, ff_hot 63.62 / 64.39, 62.95 and
   63.27 with A leading at 1.32 V and 125 C with tt and ss devices). The
   nonlinearity is 0.58% at tt and 1.52% at ss_cold, but 0.88% at ff_hot
   against 0.78%. The offset bench at tt gives -23.8 to 24.5 ps (22.6 ps
   before). The longer T0 costs the headroom at ss_cold: 25.1 mV on the
   headroom bench, and -18.6 mV with the passives at bcs (``signoff sim
   studies/crossings.toml headroom --corner ss_cold_bcs``), where the
   crossings study had 17.3 mV. Left out, because the leading node then
   ends below VTH at a crossing of the specification's ranges and the
   nonlinearity at ff_hot is 13% worse. ``make ledger`` on the drawn core
   gives a worst deviation of 0.54, 1.21, 0.65, 0.68, 0.70 and 0.60 fC at
   tt, ss_cold, ss_cold_high, ff_hot_low, tt_hot_high and ss_hot_high.
5. **The 64u/0.13u top with XGD1 at 24u/48u.** Gains 63.35 / 64.02 at tt,
   64.08 / 64.75 at ss_cold, 63.91 / 64.59 at ff_hot, 63.02 and 62.96 with
   A leading at 1.32 V and 125 C; headroom 73.6 mV at ss_cold and 35.2 mV
   at ss_cold_bcs. The nonlinearity is 1.21% at tt and 1.09% at ss_cold,
   but 1.66% at ff_hot against 0.78%, so it was left out.
6. **The 64u/0.13u top with XGD1 at 48u/36u.** Gains 64.37 / 65.09 at tt,
   65.08 / 65.53 at ss_cold, 65.01 / 65.70 at ff_hot, 64.04 and 63.89 with
   A leading at 1.32 V and 125 C. The nonlinearity is 1.04% at tt and 1.00%
   at ss_cold, but 1.54% at ff_hot, so it was left out.

Each of the three brings every gain that was run into the window (at
every crossing for attempt 4, at the three corners and at 1.32 V and 125 C
for attempts 5 and 6) and lowers the worst nonlinearity of the three corners (1.52%, 1.66% and 1.54% against 1.83%),
but each worsens the nonlinearity at ff_hot by more than a tenth. Of the
three, only the longer T0 keeps ff_hot near its figure (0.88%) and
straightens the transfer at tt, and it takes 33 to 36 mV of headroom at
ss, -40 C and 1.08 V, which the plan's longer slow ramp is meant to give
back. The circuit therefore stays as drawn, and gain_pos_hot_high stays in
signoff/pending with the gain bench's figures of the landed circuit.

Gain (61.44 to 66.56) and nonlinearity (1% of full scale)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain rows are met at the three corners since the second circuit, though
not at 1.32 V and 125 C with tt and ss devices (section Gain at 1.32 V and
125 C). The CI run on a clean clone of commit 07447cd gave gain_pos 62.91,
65.35 and 63.28 and gain_neg 63.59, 65.90 and 63.96 at tt, ss_cold and
ff_hot. The nonlinearity is 1.17%, 1.84% and 0.80% at the
eight fit inputs. The third round measured the exchange with the charge
ledger and tried seven kinds of steering change on ledger block runs (section
The charge ledger); none was drawn. Two more attempts on the extracted core
in the second round, after the six of the second circuit above:

7. **T0 two inverters longer.** At ss_cold the top switch edges take about
   150 ps, and the shared phase was a runt there, so B took less than its half
   and the gain was 72.2 and 73.0 with inl_pct 3.48 (bench, ss_cold). Two
   more inverters in the AB chain gave 60.4 and 1.61% at ss_cold and 59.7 and
   0.99% at tt (sweeps, 96u/0.2u tops).
8. **Tops of 128u/0.26u with the longer T0** to bring the gain back up:
   sweeps gave 64.0 and 1.50% at ss_cold and 62.5 and 1.05% at tt. This is the
   circuit of commit 07447cd.

First-circuit attempts (gain bench, schematic with wire-load estimates):

The shared phase costs gain through the cascodes' output conductance, and the
hand-overs at X1 bend the transfer below about 50 ps. Attempts, each at tt:

1. Dump twin three gates after the ramp cascode, master-slave flip-flops
   (gain bench): gain 60.80 on both signs, inl_pct 1.84, offset 7.4 ps.
2. Two-gate edge capture, dump twin one NAND after NA1 and NB1, cascodes of
   w=48u (gain bench, 4 uA bias): gain 48.9, inl_pct 6.3. T0 became shorter
   than the cascode gate edges, so the shared phase was a runt.
3. Same, with the dump twin's NAND sized up and 5 uA units (gain bench):
   gain_pos 60.42, gain_neg 60.46, inl_pct 1.47, offset -3.9 ps.
4. T0 longer by two and four inverters (sweeps): gain 58.0 and 55.6, inl_pct
   1.69 and 1.59. Longer T0 loses gain as gds T0/C predicts and barely helps
   linearity, so the bend at small inputs does not come from T0.

5. Two halves of IB1 joined by a link switch that opens at the second edge,
   so that each node draws its own half in the shared phase (sweep): gain
   48.9, inl_pct 5.25. The 48 um cascode's gate-drain kick (about 50 mV on a
   ramp node at each switching) and the link's own switching spoil it; dropped.
6. Gating gates sized up for matching (NA1 k=5, GA1 6u/9u, edge capture k=8
   and k=12; whole sign-off run): inl_pct 3.2 to 3.4 at every corner and
   function_tt 2 at tt, because the dump twin now lagged further behind the
   ramp cascodes. Reverted.

7. The dump twin's path sized with the ramp cascodes' path (GA1, GB1 and GD1
   at 6u/9u, ND1 k=5): the bend below 50 ps goes (sweep: inl_pct 1.02, offset
   0.8 ps), but the gain bench gives gain 60.65 and inl_pct 1.52, now set by a
   compression above 130 ps where the leading cascode's output conductance
   grows as its drain falls. Not kept, because the official figure is worse.

What is left to try: smaller cascodes from a lower unit Vov (a lower X lets VCN
fall, so the cascodes can run denser and switch faster), which shortens both T0
and the X1 excursion at the second edge.
