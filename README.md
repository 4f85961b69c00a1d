# Putax

Putax is a dual-slope time amplifier on IHP SG13G2 for the phase detector of an
all-digital PLL. It stretches the interval between the rising edges of INA and
INB by IB1/IB2 = 64, so that a 500 MHz counter can resolve phase errors of tens
of picoseconds. Two ramp nodes are precharged to VDD. The leading node is
discharged by IB1 (64 unit sinks) until the other edge arrives, then both nodes
are discharged by IB2 (one unit each), and a comparator on each node fires at
2/3 VDD. The sequencer counts the clock periods between the two comparators and
reports the sign, the count and an over-range flag once per 50 ns frame.

Steering happens at the low-voltage drains of the unit sinks: every unit
conducts at all times, and the gates of the cascodes above them are switched
between VCN and VSS. IB1 is split-phase. From the second edge it is shared by
both nodes for a fixed T0, after which one common signal sends it to its dump
and both IB2 to their nodes, so no steering window is shorter than T0.

```
               IREF                          CLK RSTN SYNC
                |                              |   |   |
           +---------+   VBN VCN VBC     +----------------+
           | ta_bias |------------+      |   putax_seq    |-- SIGN COUNT[3:0]
           +---------+            |      | (SystemVerilog)|-- OVER VALID
                                  v      +----------------+
 INA --+   +-----------+  X1,X2A,X2B  +----------+   PRE ^  ^ TOUTA TOUTB WINA
       +-->| ta_steer  |<-------------| ta_sinks |       |  |
 INB --+   | edge capt.|              | 64+1+1   |       |  |
           | gating    |              | units    |       |  |
           | cascodes  |              +----------+       |  |
           +-----------+                                 |  |
             | RA   | RB        +---------+              |  |
             v      v           | ta_ramp |  VTH = 2/3 VDD  |
           +---------------+    | 2 x cmim|----+          |
           | ta_comp (x2)  |<---+---------+    |          |
           +---------------+<------------------+          |
             | FA   | FB                                  |
             v      v                                     |
           +------------+  WINA                           |
           | ta_arbiter |-------- buffers (ta_buf) -------+
           +------------+
```

## Results at typical

Every figure below is from the schematic (hand-written SPICE with the kit's
estimated wire loads), at tt, 1.2 V and 27 C unless the row says otherwise.
Nothing is drawn yet. All figures come from one run of
`signoff run signoff/putax.toml` on the schematic of this commit (the command
that CI runs), read from its `build/signoff/putax/spec/values.csv`, and the
power figure from the power bench's log in that run. Open rows, with their
reasons, are listed in `signoff/pending`.

| row | figure at tt | limit | status |
|---|---|---|---|
| gain_pos | 60.50 | 61.44 to 66.56 | missed, pending |
| gain_neg | 60.50 | 61.44 to 66.56 | missed, pending |
| nonlinearity | 1.28 % | at most 1 % | missed, pending |
| offset (mean plus three sigma, 30 samples) | -17.5 ps | within 15 ps | missed, pending |
| function_tt (ideal_errors) | 0 | 0 | met |
| memory | 0.011 % | at most 1 % | met |
| headroom at 1.08 V | 95.9 mV | at least 0 | met |
| frame at 1.32 V (conversion_ns) | 44.9 ns | at most 50 ns | met |
| jitter (estimate from .noise) | 0.513 ps | at most 0.5 ps (stretch) | missed, gates nothing |
| analog power (power_mw waits for the flow) | 0.5925 mW | 0.9 mW in all | open, pending |
| sync_recovery (own row) | 0 | 0 | met |
| special_cases (own row) | 0 | 0 | met |

![Transfer and residuals at three corners](doc/transfer.png)

The plot is drawn by `doc/plot_transfer.py` (`make plots`) from the gain bench
logs of that run. The dashed lines on the right are 1% of full scale.

At ss_cold and ff_hot the same run gave gain 57.4 and 60.9, nonlinearity 0.79%
and 1.62%, frame 46.2 ns and 43.7 ns, headroom 90.9 mV and 99.0 mV, and memory
0.011% and 0.019%. The model, the logic bench, the flow and the drawn core are
not built yet, so their rows are open.

## Using it

The PDK is the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), simulated with
ngspice 45, and the sequencer runs in ngspice through d_cosim with Icarus
Verilog. Sign-off uses the `signoff` command, which the project needs installed
and on PATH. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means every failing item is on the pending list.

Two commands:

- `make convert` runs one whole-circuit conversion at tt (the analog blocks on
  transistors, the sequencer in co-simulation) and prints the sign and the
  count. The input is 100 ps with A leading; set `PUTAX_INPUT_PS` for another.
- `make test` runs the tests: pytest, then `signoff run`, whole, on each
  configuration in `signoff/`.

CI runs `.ci/run`, which installs what it uses and calls `make test`.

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
| `cells/` | one block a file: `ta_bias`, `ta_sinks` (written by `gen_sinks.py`), `ta_steer`, `ta_ramp`, `ta_comp`, `ta_arbiter`; `ta_core` and `putax` are the levels above |
| `rtl/` | the sequencer and its single-vector wrapper for d_cosim |
| `benches/` | one bench for each row of the specification, plain decks where possible |
| `putax/` | the gain fit and the noise arithmetic that the benches use |
| `tests/` | pytest cases; synthetic inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |
