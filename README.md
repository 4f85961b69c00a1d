# Putax

Putax is a dual-slope time amplifier on IHP SG13G2 for the phase detector of an
all-digital PLL. It stretches the interval between the rising edges of INA and
INB by IB1/IB2 = 64, so that a 500 MHz counter can resolve phase errors of tens
of picoseconds. Two ramp nodes are precharged to VDD. The leading node is
discharged by IB1 (64 unit sinks) until the other edge arrives, then both nodes
are discharged by IB2 (one unit each), and a comparator on each node fires at
2/3 VDD. The sequencer counts the clock periods between the two comparators and
reports the sign, the count and an over-range flag once per 50 ns frame.

IB1 is steered at the top of a two-device stack. Each branch (A, B and the
dump) is a cascode on the units' common drain X1, whose gate sits at VCN for
good, under a top switch whose gate swings from VSS to VDD. An open branch
has its intermediate node held at X1 by its own cascode, so no node floats
between frames, and the split of IB1 between two closed branches follows
their intermediate nodes, which the top devices shield from the ramp
voltages. IB1 is split-phase. From the second edge it is shared by both nodes
for a fixed T0, after which one common signal sends it to its dump and both
IB2 to their nodes, so no steering window is shorter than T0.

```
               IREF                                 CLK RSTN SYNC
                |                                     |   |   |
           +---------+   VBN VCN VBC            +----------------+
           | ta_bias |--------------+           |   putax_seq    |-- SIGN COUNT[3:0]
           +---------+              |           | (SystemVerilog)|-- OVER VALID
                                    |           +----------------+
 INA --+   +-----------+ GA1 GB1 GD1 |  ta_rampcore (drawn)  PRE ^  ^ TOUTA TOUTB WINA
       +-->| ta_steer  | GA2 NA2 ... +--------------------------+ |  |
 INB --+   | edge capt.|------------>| ta_switch   ta_sinks     | |  |
           | gating    |   PREN      | top switches 64+1+1 units| |  |
           | drivers   |<------------| cascodes                 | |  |
           +-----------+   FA FB     |    | RA | RB             | |  |
                                     | ta_ramp   2 x ta_comp    | |  |
                                     | 2 x cmim, VTH divider    | |  |
                                     +--------------------------+ |  |
                                          | FA | FB               |  |
                                          v    v                  |  |
                                     +------------+  WINA         |  |
                                     | ta_arbiter |--- buffers (ta_buf) ---+
                                     +------------+
```

## Results

The ramp core (sinks, switches, capacitors, divider, comparators) is drawn and
every analog row below is simulated with it extracted (capacitance only). The
bias, the gating logic and the arbiter are still schematics. All figures come
from the CI run of `.ci/run` (`make test`) on a clean clone of commit 3ba9b5c
with an empty HOME, read from its `build/signoff/*/spec/values.csv` and its
bench logs. signoff marks the putax rows "schematic" because the bias and the
gating logic are schematics, and the drawn core's own configuration marks the
same headroom figures "layout". The logic and flow rows come from the RTL and
the routed sequencer. The two gain rows at 1.32 V and 125 C run the gain
bench with each corner's devices and passives at that supply and temperature.
Open rows, with their reasons, are listed in
`signoff/pending`, and the datasheet (`doc/datasheet.rst`) gives the full
electrical table.

The gain of each sign is the slope of a line fitted to the output at inputs of
10, 20, 40, 70, 100, 130, 160 and 200 ps, one frame each after a settling
frame, offset removed (the gain bench). The nonlinearity is the worst residual
of the two fits at those eight inputs, in percent of the 12.8 ns full scale.

| row | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|
| gain_pos | 62.90 | 65.37 | 63.29 | 61.44 to 66.56 | met |
| gain_neg | 63.61 | 65.80 | 63.97 | 61.44 to 66.56 | met |
| gain_pos_hot_high (A leading at 1.32 V and 125 C, each corner's devices and passives) | 61.34 | 60.90 | 63.29 | 61.44 to 66.56 | missed with tt and ss devices, pending |
| gain_neg_hot_high (B leading at 1.32 V and 125 C) | 62.04 | 61.63 | 63.97 | 61.44 to 66.56 | met |
| model_gain (model against transistors, worse sign) | 0.11 % | 0.33 % | 0.59 % | at most 1 % | met |
| function (model_errors) | 0 | 0 | 0 | 0 | met |
| function_tt (ideal_errors) | 0 | | | 0 | met |
| nonlinearity, at the eight fit inputs | 1.18 % | 1.83 % | 0.78 % | at most 1 % | missed, pending |
| offset (mean plus and minus three sigma, 30 samples) | -18.2 to 22.6 ps | | | within 15 ps | missed, pending |
| memory | 0.046 % | 0.045 % | 0.008 % | at most 1 % | met |
| headroom at 1.08 V | 65.6 mV | 58.1 mV | 66.0 mV | at least 0 | met |
| frame at 1.32 V (conversion_ns) | 46.41 ns | 48.15 ns | 45.67 ns | at most 50 ns | met |
| stability, worse of the two bias loops (phase margin) | 63.2 deg | 61.4 deg | 60.8 deg | at least 45 deg | met |
| startup (VBN and VCN within 1 mV after the supply ramp) | 2.01 us | 1.51 us | 1.85 us | at most 5 us | met |
| power (analog 0.694 mW on transistors, routed sequencer 0.559 mW from the flow's power report) | 1.253 mW | | | at most 0.9 mW | missed, pending |
| logic_bench (failures) | 0 | | | 0 | met |
| logic_reset (unknown outputs) | 0 | | | 0 | met |
| flow_violations | 0 | | | 0 | met |
| flow_setup (worst of slow and fast, 5% derate) | 0.216 ns | | | at least 0 | met |
| flow_hold (worst of slow and fast, 5% derate) | 0.109 ns | | | at least 0 | met |
| jitter (estimate from .noise, stretch) | 0.543 ps | 0.485 ps | 0.594 ps | at most 0.5 ps | missed at tt and ff_hot, gates nothing |
| gain within 2% (stretch) | met | 65.37 and 65.80 | met | 62.72 to 65.28 | missed at ss_cold, gates nothing |
| gain_zero (own stretch row) | 71.2 | 74.6 | 75.9 | 61.44 to 66.56 | missed, gates nothing |
| unit_ratio (own row, larger of the two nodes) | 64.229 | 64.255 | 64.458 | 63.36 to 64.64 | met |
| sync_recovery (own row) | 0 | 0 | 0 | 0 | met |
| special_cases (own row) | 0 | 0 | 0 | 0 | met |
| headroom, drawn core alone (putax_core, "layout") | 65.6 mV | 58.1 mV | 66.0 mV | at least 0 | met |
| gain over 30 mismatch samples, mean minus and plus three sigma (`make mismatch` on commit 38a05b0, extracted core) | pos 56.95 to 68.11, neg 58.94 to 68.28 | pos 58.94 to 71.03, neg 60.72 to 70.86 | | 61.44 to 66.56, untrimmed | missed, pending (own row) |
| charge ledger, worst deviation of the A - B charge from its line (`make ledger` on commit a8a17a3, extracted core) | 0.85 fC | 1.35 fC | | at most 0.3 fC before the core is redrawn | missed, pending (own row); 1.85 fC at ss_cold_high and 0.97 fC at ff_hot_low |

The drawn core passes DRC and LVS in `signoff run signoff/putax_core.toml`;
its area is 24,860 um2. The four planted faults are caught in the same run of
`signoff/putax.toml`: a minimum-size driver for ABN fails the headroom row,
the RB wire taken the long way round in the layout fails the frame row, the
IB2 unit of A drawn with l=9u fails unit_ratio (the ratio bench on a patched
copy of the tree of a8a17a3 read 58.82 for node A at tt, outside CI), and the
window counter left uncleared by precharge fails the logic bench. That CI run
of 3ba9b5c took 892 s on the otherwise idle 8-core machine; its longest bench
is the gain bench, about 353 s at ss_cold (313 s at tt and at ff_hot, 235 to
296 s at 1.32 V and 125 C), read from the times of its run folders.

The gain with A leading is missed at 1.32 V and 125 C with typical and slow
devices (61.34 and 60.90 against at least 61.44), so the gain is met at the
three corners but not over the whole specified range of supply and
temperature. The charge ledger puts the loss in the lead phase, where the
dump's intermediate node YD drains into X1 after the leading edge and has not
given the charge back by 200 ps at 125 C. A smaller dump top switch with a
longer T0 brings both gains into the window at every crossing of supply and
temperature, and with a stronger dump driver at the three corners and at
1.32 V and 125 C, but each raises the nonlinearity at ff_hot by more than a
tenth, so it was left out (`doc/design_notes.rst`, gain at 1.32 V and 125 C).
Nonlinearity, offset and power are
still missed, and so is the gain over mismatch. The charge ledger (`make ledger`) measures where the transfer
bends: a wave through X1 and each branch's own hand-over, 0.85 to 1.85 fC off
a straight line against the 0.3 fC that the plan asks before the core is
redrawn. Seven kinds of steering change were tried on ledger block runs and
none passed, so the core is as drawn before. `doc/design_notes.rst` gives the
ledger, each attempt with its figure, and what is left to try.

![Transfer and residuals at three corners](doc/transfer.png)

The plot is drawn by `doc/plot_datasheet.py` (`make plots RUN=...`) from the
gain bench logs of that run. The dashed lines on the right are 1% of full
scale.

![The drawn ramp core](doc/layout.png)

The core as drawn by `layout/ta_rampcore.tcl`, pictured by
`layout/snapshot.py` (`make plots`). The sink array is at the bottom, the
switches with the dump on the axis above it, the comparators and capacitors at
the top.

## Using it

The PDK is the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), simulated with
ngspice 45, and the sequencer runs in ngspice through d_cosim with Icarus
Verilog. Sign-off uses the `signoff` command, which the project needs installed
and on PATH. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means every failing item is on the pending list.

Two commands:

- `make convert` runs one whole-circuit conversion (the analog blocks on
  transistors, the sequencer in co-simulation) and prints the circuit's sign,
  count and OVER beside the model's count for the same input, from the model's
  own block runs at the same corner. The input is `PUTAX_INPUT_PS` in ps
  (decimal, positive when INA leads, default 100, at most 4000 either way so
  that both edges fall 8 to 12 ns into the frame) and the corner is
  `PUTAX_CORNER` (tt, ss_cold or ff_hot, default tt), for example
  `make convert PUTAX_INPUT_PS=-12.5 PUTAX_CORNER=ss_cold`. A value that is not
  a number or lies outside the frame is refused with one line naming the
  variable, before anything is built.
- `make test` runs the tests: pytest, then `signoff run`, whole, on each
  configuration in `signoff/`. It draws the core first (`make layout`, Magic).

CI runs `.ci/run`, which installs what it uses and calls `make test`.

These studies run outside CI and are recorded in `doc/design_notes.rst`:

- `make crossings` runs the short benches and the gain bench at the crossings
  of the specification's ranges (ss at -40 C and 1.32 V, ff at 125 C and
  1.08 V, and the passives against the transistors), and prints the stack's
  margins, the comparator tail at ss_cold and the ramp-node leakage at ff_hot.
- `make mismatch` runs the gain bench over 30 fixed-seed mismatch samples at tt
  and at ss_cold (`SAMPLES=3` for a quick check), about two hours.
- `make ledger` runs the charge ledger of the extracted core at tt, ss_cold,
  ss_cold_high and ff_hot_low, and with tt and ss devices at 1.32 V and
  125 C (tt_hot_high, ss_hot_high): the charge of every branch into the ramp
  nodes, X1 and the Y nodes in each phase of a conversion, for inputs of 5 to
  200 ps of each sign, and the A - B charge against its line. `make ledger-mismatch` repeats it at tt over 30 fixed-seed samples
  for the spread of each sign's intercept (about 45 minutes).
- `make offset-terms` measures each term of the offset budget with 30
  fixed-seed samples of its block.
- `make model-records` runs the model's block runs at tt, ss_cold and ff_hot
  and writes the transfer over 1,000 inputs from -250 to 250 ps and the count
  thresholds for each, then the model's offset over 30 fixed-seed samples at
  tt (about an hour).
- `make datasheet RUN=... MODEL_RUN=...` writes `doc/electrical.rst` and the
  datasheet plots from a sign-off build folder (`BUILD`, default
  `build/signoff`) and the model records, each named in the captions.

## Ports

| port | dir | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | in | 10 uA reference current into the bias |
| INA, INB | in | rising edges to compare |
| CLK | in | 500 MHz counter clock, exactly 25 times the input rate |
| RSTN | in | asynchronous reset, active low |
| SYNC | in | a rising edge restarts the frame; input edges must fall 14 to 16 ns after it |
| SIGN | out | 1 when INA led |
| COUNT[3:0] | out | clock periods in the amplified interval, saturating at 8 |
| OVER | out | count reached 8 or a comparator had not fired by cycle 24 |
| VALID | out | one-cycle strobe per frame |
| TOUTA, TOUTB | out | buffered comparator outputs, the amplified edges |

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one block a file: `ta_bias`, `ta_sinks` (written by `gen_sinks.py`), `ta_switch`, `ta_ramp`, `ta_comp` (these four make up the drawn `ta_rampcore`), `ta_steer` (the gating logic), `ta_arbiter`; `ta_core` and `putax` are the levels above |
| `layout/` | the Magic script that draws `ta_rampcore` into `build/layout/`, and the script for its picture |
| `rtl/` | the sequencer, its single-vector wrapper for d_cosim, and in `rtl/tb/` the logic bench's player and the reset test |
| `flow/` | the ORFS configuration, SDC and OpenSTA scripts of the routed sequencer |
| `benches/` | one bench for each row of the specification, plain decks where possible |
| `putax/` | the model (`model.py`), the sequencer's reading of a frame, the gain fit and the noise arithmetic |
| `tests/` | pytest cases; synthetic inputs in `tests/cases/`; the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`putax`, kind models, and `putax_core`, the drawn core), their locked limits and the pending list |
| `studies/` | the crossings, mismatch, offset-term, model-record and power-split studies, outside CI |
| `doc/` | the datasheet, design notes and the design review, and the scripts that write the datasheet's table and plots |
