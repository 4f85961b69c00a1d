Design notes
============

These notes keep the departures from the plan, each design failure met on the
way with its cause and fix, and every recorded attempt at a limit that is still
missed. Figures name the run that made them. "Sweep" runs are hand decks of the
core with its bias at tt (one frame per input, inputs of 10 to 200 ps, A
leading), kept outside the repository; the figures that count are those of the
project's own benches, run as ``signoff sim signoff/putax.toml BENCH --corner tt``
on the schematic.

Departures from the plan
------------------------

- **Steering at the cascode gates.** Every cascode source sits on its unit
  drain (X1, X2A, X2B) at all times, and its gate is switched between VCN and
  VSS by a transmission gate and a pull-down. The plan put transmission gates in
  series with the cascode sources, which leaves those sources floating between
  frames (case C1 of the second reading in the design review).
- **Unit current 5 uA, not 4 uA.** With the comparator input and the steering
  cascode drains the ramp node carries about 300 fF, not 230 fF. At 4 uA the
  trailing comparator fired 48.9 ns after precharge at 1.32 V (frame bench,
  conversion 54.9 ns). At 5 uA it fires at 38.9 ns (conversion 44.9 ns). IB1 is
  320 uA and the analog part draws 0.59 mW at tt (power bench).
- **Units of w=3.5u l=10u (35 um2).** A w=2.5u l=14u unit at 5 uA has Vov near
  0.41 V and its drain could not sit in range at ss_cold and ff_hot at once.
- **Steering cascodes at 6.7 uA/um** (IB1 w=48u ng=16, IB2 w=0.75u). At the
  first choice of 26.7 uA/um VCN had to be 1.16 V at ss_cold, above the 1.08 V
  supply.
- **Comparator inputs of 10 um2, not 20 um2.** 20 um2 inputs in weak inversion
  load the ramp node with 110 fF. 10 um2 gives about 55 fF and an estimated
  7.4 ps three-sigma pair offset, still inside the offset budget.
- **Cascode gate edges of about 70 ps, not 20 ps.** A hand deck of the
  steering block at tt with an ideal VCN gives 70 ps (10 to 90%) at the IB1
  cascode gates, which carry about 100 fF each. The steering logic keeps T0
  longer than these edges, and the gain and nonlinearity rows carry what is
  left.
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

Co-simulation
~~~~~~~~~~~~~

- d_cosim's own ``delay`` also defaults to 1 ns; the benches set 100 ps.
- ``reltol=1e-4`` with d_cosim made the transient operating point fail at
  ss_cold. The option is therefore set in the core decks only, not for every
  simulation.
- With ``tran 20p`` the whole-circuit run stopped at a clock breakpoint
  ("timestep too small"); ``tran 200p`` with extra PWL corners after each input
  edge runs cleanly, and the benches check the final time reached.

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
- VBN and VCN settle to 1 mV in 0.9 to 1.8 us from power-up. The benches start
  from an operating point, so no bench shows this.
- The system bench sees the A-to-B interval at the IP pins up to 1.1 ps longer
  than at its sources (ss_cold), from the IP's kickback into the bench
  drivers. It is printed and does not fail the bench.

Limits still missed
-------------------

Offset (15 ps, mean plus three sigma of 30 samples at tt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A mismatch run of the steering alone (20 seeds, A and B driven together)
splits the A-to-B turn-on difference by stage: 0.74 ps sigma at the pins (the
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

The next step is larger units and comparator inputs together, which costs
node capacitance and so frame time, and a shorter pin-to-cascode path.

Gain (61.44 to 66.56) and nonlinearity (1% of full scale)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
