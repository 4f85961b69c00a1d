Putax time amplifier
====================

Putax stretches the interval between the rising edges of INA and INB by 64,
so that a 500 MHz counter resolves the phase error of an all-digital PLL in
steps of about 31 ps. It converts once per 50 ns frame (20 MS/s) and reports
the sign, a count of clock periods and an over-range flag. It is built on IHP
SG13G2 with sg13_lv devices and is specified from 1.08 to 1.32 V and from -40
to 125 C. The gain with INA leading is below its minimum at 1.32 V and 125 C
with typical and slow devices (Limits still missed).
Full scale is 200 ps at the input and 12.8 ns at the output.

Operation
---------

Putax is an open-loop dual-slope time amplifier. Two ramp nodes, RA and RB,
each carry a 200 fF MIM capacitor (370 fF at VTH and 424 fF at VDD with the
comparator input and the extracted wiring, from the model's block runs at tt
in the CI run of .ci/run on a clean clone of fcd1bd5) and are precharged to VDD while PRE is high. The leading
node is discharged by IB1 until the other edge arrives. Then both nodes are
discharged by IB2, on the same slope, and a comparator on each node fires when
it crosses VTH = 2/3 VDD. The leading node is lower by IB1·dt/C, so it crosses
earlier by (IB1/IB2)·dt = 64·dt. To first order the gain does not depend on C,
VDD or VTH.

The currents come from one common-centroid array of 66 unit sinks (w=8u
l=10u, 5.74 uA each at tt in the power-split study below). IB1 is 64 units on the common drain X1, and
each IB2 is one unit on X2A or X2B. Every unit conducts at all times, so no
unit leaves saturation and the bias lines see no charge steps. Steering is
done above the units:

- **IB1 is switched at the top of a two-device stack.** Each of its three
  branches (A, B and the dump D) is a cascode on X1 whose gate stays at VCN,
  under a top switch whose gate (GA1, GB1, GD1) swings from VSS to VDD. An
  open branch has its intermediate node held at X1 by its own cascode, so no
  node floats between frames. When two branches are closed, their split of
  IB1 follows their intermediate nodes, which the top devices shield from
  the ramp voltages.
- **IB1 is split-phase.** The first edge closes its branch before the dump
  opens. From the second edge, IB1 is shared by both nodes for a fixed T0
  (five gates, a shared window of 216 ps at tt in ``make offset-terms`` on
  commit 07447cd). After T0 one common
  signal (AB) sends IB1 to the dump and both IB2 to their nodes. No steering
  window is therefore shorter than T0, and the shared phase adds the same
  charge to both nodes.
- **IB2 is gate-switched.** Each IB2 cascode gate is switched between VCN and
  VSS, and its twin to the dump in antiphase. An IB2 goes to its dump once its
  own comparator has fired. IB1 goes to the dump if the leading comparator
  fires before the second edge (over-range), so the nodes stop near VTH.

Each input edge is captured by a two-gate edge latch that precharge clears.
A static NAND latch on the comparator outputs (FA, FB) gives the sign, and
the sequencer counts the CLK periods during which exactly one comparator has
fired.

::

                 IREF
                  |
             +---------+  VBN, VCN, VBC
             | ta_bias |------------------------+
             +---------+                        |
                                                v
   INA --->+-----------+  GA1 GB1 GD1    +-------------+
           | ta_steer  |  GA2 NA2 GB2    | ta_rampcore |
   INB --->| edge      |  NB2 PREN       | (drawn)     |
           | latches,  |---------------->| ta_sinks    |
           | gating,   |                 | ta_switch   |
           | drivers   |     FA, FB      | ta_ramp     |
           |           |<----------------| 2 x ta_comp |
           +-----------+                 +-------------+
                 ^                              | FA, FB
                 | PRE                          v
           +-----------+  TOUTA, TOUTB,  +-------------+
   CLK --->| putax_seq |<----------------| ta_arbiter, |---> TOUTA, TOUTB
   RSTN -->|           |      WINA       | buffers     |
   SYNC -->|           |---> SIGN, COUNT[3:0], OVER, VALID
           +-----------+

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 8 76

   * - Port
     - Dir
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IREF
     - in
     - 10 uA reference current into the bias
   * - INA, INB
     - in
     - Rising edges to compare. Pulses or 20 MHz clocks of any duty cycle.
   * - CLK
     - in
     - Counter clock, 500 MHz, exactly 25 times the input rate
   * - RSTN
     - in
     - Asynchronous reset, active low
   * - SYNC
     - in
     - A rising edge restarts the frame
   * - SIGN
     - out
     - 1 when INA led
   * - COUNT[3:0]
     - out
     - CLK periods in the amplified interval, 0 to 8
   * - OVER
     - out
     - Over range, or an edge missing
   * - VALID
     - out
     - High for one CLK cycle when a result is registered
   * - TOUTA, TOUTB
     - out
     - Buffered comparator outputs (the amplified edges)

Frame timing
------------

A frame is 25 CLK cycles. Cycle n starts on a rising CLK edge, 2n ns into the
frame at 500 MHz.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Cycle
     - Time
     - Event
   * - 0 to 2
     - 0 to 6 ns
     - PRE is high. The ramp nodes are precharged to VDD, the edge latches
       and the window counter are cleared, the comparators and the arbiter
       reset.
   * - 3
     - 6 ns
     - PRE falls and the edge latches are armed.
   * - 4 to 5
     - 8 to 12 ns
     - INA and INB rise (the benches centre them on 10 ns).
   * - 2 to 21
     - 4 to 42 ns
     - The comparator outputs are sampled on the first edge of each of these
       cycles. Every sample at which exactly one comparator has fired adds one
       to COUNT, up to 8. The samples pass two synchroniser flip-flops, so the
       counter moves on cycles 4 to 23.
   * - 22
     - 44 ns
     - Last sample for OVER. A comparator that has not fired by then sets it.
   * - 24
     - 48 ns
     - SIGN, COUNT and OVER are registered, and VALID is high for this cycle.

The frame row measures a full-scale conversion, precharge included, at
48.07 ns in its slowest corner (ss_cold at 1.32 V), inside the 50 ns frame
(CI run of .ci/run on a clean clone of fcd1bd5).

Usage
-----

**Clock and rate.** CLK must run at exactly 25 times the input rate (500 MHz
for 20 MS/s). The input edges must then stay 8 to 12 ns into the frame.

**SYNC.** A rising SYNC restarts the frame on the third rising CLK edge after
it, 4 to 6 ns later. To place the input edges in their window, SYNC must rise
14 to 16 ns before them. SYNC passes through its own synchroniser and needs
no timing relation to CLK. A frame cut short by SYNC gives no VALID. One SYNC
after reset is enough as long as the clock and the inputs keep their ratio.

**Reset and power-up.** RSTN low clears every register, holds PRE and VALID
low and parks the frame counter on cycle 24. The first rising CLK edge after
RSTN is released opens cycle 0 without a VALID, and the first result follows
48 ns later. After power-up the bias needs 1.51 to 2.01 us to bring VBN and VCN
within 1 mV once the supply has ramped in 1 us (startup row at the three
corners, IREF from the bench reference, CI run of .ci/run on a clean clone of
e6e2bbb), so results before then should be discarded. That time includes the
bench reference's own settling.

**Reading a result.** SIGN, COUNT and OVER change on the CLK edge that raises
VALID and hold until the same edge of the next frame. They should be captured
on the rising CLK edge at which VALID is high. COUNT is the amplified interval
in CLK periods, rounded by the sampling phase, so one count is 2 ns at the
output and about 31 ps at the input. The function_tt row holds COUNT within
one of 64·dt/2 ns for inputs of 20, 80 and 180 ps of each sign.

**Over range.** OVER is set when COUNT reaches 8 (at 243.0 ps at tt, 219.8 ps
at ss_cold and 241.1 ps at ff_hot with INA leading, in the model records on
the files of fcd1bd5 with the benches' clock phase) or when a comparator has not fired
by cycle 22. The second case covers an interval longer than the frame allows
and a missing edge. COUNT saturates at
8 and SIGN still names the edge that came first. The frame after an
over-range frame is read correctly (special_cases row).

**Inputs.** Each input must be low at some time after PRE falls, so that its
edge latch is armed, and must rise once in the window. An edge during
precharge is ignored and the input is then treated as missing. Only the
rising edges are used, so the inputs may be pulses or 20 MHz clocks.

Electrical characteristics
--------------------------

Min and max are taken over the three corners and typ is tt:

- tt: tt devices, 1.2 V, 27 C
- ss_cold: ss devices, 1.08 V, -40 C, passives at wcs
- ff_hot: ff devices, 1.32 V, 125 C, passives at bcs

The headroom and frame rows set their own supply (1.08 V and 1.32 V) at every
corner, and the two gain rows at 1.32 V and 125 C set both with each corner's
devices and passives. Rows with figures at tt only are given as typ.

Where each figure comes from: every row of the ``putax`` configuration is
simulated with the ramp core extracted from its layout (capacitance only),
while the bias, the gating logic, the arbiter and the buffers are schematics.
signoff marks these rows "schematic" because part of the circuit is still
schematic. The row of the drawn core alone (``putax_core``) is marked
"extracted" and the area "layout". Jitter is an estimate from .noise, because
ngspice has no periodic noise analysis.

.. include:: electrical.rst

Every row of the specification has a figure in that run. The logic and flow
rows come from the RTL and the routed sequencer, which signoff marks
"configured". The spread of the gain over mismatch is under "Limits still
missed".

Power
-----

The specification counts power at 20 MS/s, 1.2 V and 27 C, as the analog part
on transistors plus the routed sequencer from the flow's power report. The
power bench gives 1.2545 mW: 0.6955 mW for the analog part (extracted core,
80 ps frames) and 0.559 mW for the routed sequencer, which OpenSTA reports
with the typical Liberty and the activity of the same whole-circuit run (CI
run of .ci/run on a clean clone of fcd1bd5). The limit of 0.9 mW is missed.

We split the analog part with a study deck that puts each part on a supply of
its own and reads the sink currents in series with X1, X2A and X2B
(``signoff sim studies/power_parts.toml parts --corner tt --schematic``, run
on the cells of commit 3a52ec1). It runs on the schematics, because the
extracted core has a single VDD. The average is taken over three 80 ps
frames after one settling frame.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18

   * - Part
     - Current (uA)
     - Power (uW)
   * - IB1, 64 units (through the ramp nodes or the dump)
     - 367.2
     - 440.7
   * - IB2, two units
     - 11.5
     - 13.8
   * - Bias (ta_bias)
     - 53.7
     - 64.4
   * - Reference current IREF
     - 10.0
     - 12.0
   * - Two comparators
     - 56.1
     - 67.3
   * - VTH divider
     - 20.0
     - 24.1
   * - Gating logic and switch drivers (ta_steer)
     - 52.9
     - 63.5
   * - Arbiter and output buffers
     - 4.6
     - 5.6
   * - Analog part, study total
     - 576.0
     - 691.2
   * - Analog part, power bench (extracted core)
     - 579.6
     - 695.5

The switch block's own supply delivers 454.4 uW, the sink units' current to
within 0.1 uW, so precharge draws nothing beyond what the units sink. The
units run at 5.74 uA in this study. The three top switch gates (about 300 fF
each, charged once a frame) account for about 26 uW of the gating logic's
share by C·V²·f.

The sequencer runs its registers that change on only a few edges of the frame
from five of the kit's clock gates. Of its 0.559 mW, the eight flip-flops that
see every 500 MHz edge (the TOUTA, TOUTB and SYNC synchronisers and the two
lower frame counter bits) take 0.264 mW in OpenSTA's report, more than the
0.2045 mW that the analog part leaves. The design notes give the attempts, and
the power budget of the plan (883 uW) names a lever for every part that has
not been tried yet, so the row stays pending.

Plots
-----

.. figure:: transfer.png

   Transfer and input-referred residuals of each sign's line fit at the three
   corners (gain bench, CI run of .ci/run on a clean clone of e6e2bbb). The
   dashed lines are 1% of full scale. Drawn by ``doc/plot_datasheet.py``.

.. figure:: offset.png

   Offset over the 30 fixed-seed mismatch samples of the offset bench at tt
   (CI run of .ci/run on a clean clone of fcd1bd5), with the model's offset
   over 30 fixed-seed samples of its own block runs (model records on the
   files of fcd1bd5, mean 1.60 ps, sigma 7.77 ps). The dotted lines are the
   bench's mean plus and minus three sigma, the dashed lines the 15 ps limit.

.. figure:: thresholds.png

   Count against input from the model at the three corners (model records on
   the files of fcd1bd5, the commands of ``make model-records``). The dots are
   the inputs at which each count is first reached, for example 15.6, 55.5,
   90.9 and 122.4 ps for counts 1 to 4 at tt with INA leading. The clock phase
   is that of the benches, with the edges centred 10 ns into the frame.

.. figure:: layout.png

   The ramp core as drawn by ``layout/ta_rampcore.tcl`` and pictured by
   ``layout/snapshot.py``. The sink array is at the bottom, the switches with
   the dump branches on the axis above it, and the comparators, capacitors
   and VTH divider at the top. Area 24,860 um2.

Limits still missed
-------------------

The rows below are missed in the CI run of .ci/run on a clean clone of
3ba9b5c, unless another run is named. The design notes keep every attempt,
and the charge ledger's record of where the transfer bends.

.. list-table::
   :header-rows: 1
   :widths: 18 22 14 46

   * - Row
     - Best figure
     - Limit
     - Reason
   * - Nonlinearity
     - 1.18% at tt, 1.83% at ss_cold, 0.78% at ff_hot, at the eight fit
       inputs
     - 1% of full scale
     - The charge ledger (``make ledger`` on commit a8a17a3) reads the A - B
       charge 0.85 to 1.85 fC off its line at its four conditions. A wave
       through X1, which is still settling when the second edge comes, adds
       to each branch's own hand-over (Y nodes lifted 0.2 to 0.33 V, about
       45 fC of top-gate edge charge into the ramp node). Seven kinds of
       steering change were tried on ledger block runs; none passed, so the
       core was not redrawn.
   * - Time gain, INA leading, at 1.32 V and 125 C
     - 61.34 with tt devices, 60.90 with ss devices and wcs passives
       (63.29 with ff devices)
     - 61.44 to 66.56
     - Gain bench at 1.32 V and 125 C. The B-leading gain is met there
       (62.04 and 61.63). The charge ledger (``signoff sim
       studies/ledger.toml ledger`` on the cells of commit 6e71c7f) puts the
       loss in the lead phase: YD drains into X1 after the leading edge, and
       at 125 C 14 to 15 fC of it is still out at 200 ps, against 6 to 8 fC
       at -40 and 27 C. Six attempts were left out. Three changes to the
       gating and the bias raised the ledger gain at ss_cold to 66.56 or
       more, cut the headroom at ss_cold to 11.5 mV, or raised the
       nonlinearity at tt by more than a tenth. A smaller dump top switch
       (64u/0.13u), drawn with a longer T0 or a stronger dump driver, put
       every gain that was run within 62.10 to 65.91 (every crossing of
       supply and temperature for the longer T0, the three corners and
       1.32 V and 125 C for the drivers) but raised the nonlinearity at
       ff_hot from 0.78% to between 0.88% and 1.66%, and the longer T0 left
       -18.6 mV of headroom at ss, -40 C and 1.08 V with bcs passives
       (gain and headroom benches on copies of commit 585ad7e).
   * - Offset
     - -18.2 to 22.6 ps (mean plus and minus three sigma)
     - 15 ps, mean plus three sigma
     - The steering's share alone is 2.03 fC sigma of each sign's intercept,
       5.5 ps at the input (``make ledger-mismatch``), against 2.5 ps in the
       budget. The comparators (3.28 ps) and X2A against X2B (2.12 ps) come
       from ``make offset-terms`` on commit 07447cd. The same core gave
       19.3 ps in an earlier CI run with another draw of the fixed seeds.
   * - Gain over mismatch (own row)
     - mean minus and plus three sigma 56.95 to 68.11 and 58.94 to 68.28 at
       tt, 58.94 to 71.03 and 60.72 to 70.86 at ss_cold
     - 61.44 to 66.56, untrimmed
     - ``make mismatch`` on commit 38a05b0, A leading then B leading. The
       ledger over mismatch puts most of the spread in the steering's
       charge. The sign-off gain rows run without mismatch and are met.
   * - Gain within 2% (stretch)
     - 65.37 and 65.80 at ss_cold
     - 62.72 to 65.28
     - Met at tt and ff_hot.
   * - Gain through zero (stretch)
     - 71.2 at tt, 74.6 at ss_cold, 75.9 at ff_hot
     - 61.44 to 66.56
     - The intercepts of the two line fits enter the slope through zero at
       about 6.7% per picosecond.
   * - Jitter (stretch)
     - 0.543 ps at tt, 0.594 ps at ff_hot (0.485 ps at ss_cold)
     - 0.5 ps rms
     - Estimate from .noise. The stretch row gates nothing.
   * - Power
     - 1.253 mW at tt (analog 0.694 mW, routed sequencer 0.559 mW)
     - 0.9 mW
     - The IB1 units take 0.44 mW at the unit current that today's frame
       needs at ss_cold, and the eight flip-flops on the free-running
       500 MHz clock take 0.264 mW in OpenSTA's report. The levers of the
       plan's power budget have not been tried yet.

Two margins met at the corners are thin at the crossings of the
specification's ranges (``make crossings`` on commit 07447cd): headroom is
17.3 mV at ss, -40 C, 1.08 V with the passives at bcs, and the conversion
takes 49.52 ns at ff, 125 C, 1.32 V with the passives at wcs.
