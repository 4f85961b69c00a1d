#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import cosim  # noqa: E402
from benches.cosim import BenchError, frame_start, pair  # noqa: E402
from benches.flow import PLATFORM, SDC, flow_home, liberty, run_flow  # noqa: E402
from benches.logic import ANY, CHECK, DRIVE, PLAYER, SIGNALS, UNKNOWN, compile_bench, parse_player_log  # noqa: E402
from benches.logic import run as run_tool  # noqa: E402
from benches.logic import write_stimulus  # noqa: E402

FRAMES = 4
INPUT = 80
MEASURED_FROM = 1    # the first frame settles and is left out of the analog figure
POWER_SCRIPT = ROOT / "flow" / "power.tcl"
SCOPE = "putax_seq_tb/dut"


def measured(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError(f"{name} could not be measured")
    return float(match.group(1))


# GATE-LEVEL REPLAY
def level(value):
    return {"0": 0, "1": 1}.get(value, UNKNOWN)


def replay_stimulus(waves, stop):
    """The run's sequencer inputs as drives, and its RTL outputs as checks at every mid-cycle."""
    lines = []
    for index, name in enumerate(SIGNALS):
        changes = waves.get(f"{name}_d")
        if not changes:
            raise BenchError(f"no {name}_d in the run's waveform")
        lines += [(round(time), DRIVE, 0, [index, level(value), 0, 0, 0]) for time, value in changes]

    edge = cosim.FIRST_FRAME
    while edge + cosim.CLOCK_PERIOD // 2 < stop:
        time = edge + cosim.CLOCK_PERIOD // 2
        bits = {port: level(cosim.value_at(waves[f"{port}_d"], time)) for port in cosim.SEQUENCER_OUTPUTS}
        count_bits = [bits[f"count{bit}"] for bit in (3, 2, 1, 0)]
        count = ANY if UNKNOWN in count_bits else int("".join(map(str, count_bits)), 2)
        expected = [ANY if bits[port] == UNKNOWN else bits[port] for port in ("pre", "valid", "sign")]
        lines.append((time, CHECK, 0, expected + [count, ANY if bits["over"] == UNKNOWN else bits["over"]]))
        edge += cosim.CLOCK_PERIOD
    lines.sort(key=lambda line: (line[0], line[1]))
    return lines


def replay(flow, waves, stop, folder):
    """Run the routed netlist on the run's inputs in Icarus and return its waveform."""
    lines = replay_stimulus(waves, stop)
    stimulus = os.path.join(folder, "replay.txt")
    write_stimulus(stimulus, lines)
    cells = flow_home() / "platforms" / PLATFORM / "verilog" / "sg13g2_stdcell.v"
    parameters = [f"putax_seq_tb.FIRST_EDGE={cosim.FIRST_FRAME}", f"putax_seq_tb.PERIOD={cosim.CLOCK_PERIOD}"]
    vvp = compile_bench([cells, flow.netlist, ROOT / PLAYER], folder, "replay", parameters)
    vcd = os.path.join(folder, "replay.vcd")
    log = run_tool(["vvp", "-n", vvp, f"+stimulus={stimulus}", f"+vcd={vcd}"], folder, "replay")
    failures, _ = parse_player_log(log, len(lines), sum(kind == CHECK for _, kind, _, _ in lines))
    if failures:
        raise BenchError(f"the routed netlist differs from the RTL in the run at {len(failures)} checks, "
                         f"first {failures[0]}")
    return vcd


# POWER REPORT
def parse_power(log):
    """Total power (W) from OpenSTA's report, once every pin has its activity from the waveform."""
    for line in log.splitlines():
        if line.startswith(("Error", "Warning")):
            raise BenchError(f"OpenSTA: {line}")
    annotated = re.search(r"^Annotated (\d+) pin activities\.", log, re.MULTILINE)
    missing = re.search(r"^unannotated\s+(\d+)$", log, re.MULTILINE)
    if not annotated or not missing or int(annotated.group(1)) == 0:
        raise BenchError("OpenSTA read no activity from the waveform")
    if int(missing.group(1)):
        raise BenchError(f"OpenSTA has no activity for {missing.group(1)} pins")
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", log, re.MULTILINE)
    if not total:
        raise BenchError("no total in OpenSTA's power report")
    try:
        return float(total.group(4))
    except ValueError:
        raise BenchError(f"garbled total power {total.group(4)!r}")


def sequencer_power(flow, vcd, folder):
    environment = dict(os.environ, FLOW_LIBERTY=str(liberty("typical")), FLOW_NETLIST=str(flow.netlist),
                       FLOW_SPEF=str(flow.spef), FLOW_SDC=str(SDC), FLOW_VCD=vcd, FLOW_VCD_SCOPE=SCOPE)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(POWER_SCRIPT)],
                            capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    Path(folder, "sta_power.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"OpenSTA exited with {result.returncode}")
    return parse_power(log)


def main():
    bench = cosim.setup()
    if os.environ.get("SIGNOFF_PROCESS") != "tt":
        raise BenchError("the sequencer's power is read with the typical Liberty, so this bench runs at tt only")
    vvp = cosim.build_sequencer(bench)

    ina = [frame_start(index) + pair(INPUT)[0] for index in range(FRAMES)]
    inb = [frame_start(index) + pair(INPUT)[1] for index in range(FRAMES)]
    start, stop = frame_start(MEASURED_FROM), frame_start(FRAMES)
    window = f"from={cosim.ps(start)} to={cosim.ps(stop)}"
    measures = f"meas tran ivdd avg i(VDD) {window}\nmeas tran vdd_level avg v(vdd) {window}"
    path = cosim.deck(bench, vvp, "power", ina, inb, stop, control=measures)

    # The routed sequencer is built beside the transient, in a folder of its own.
    with ThreadPoolExecutor(max_workers=2) as pool:
        transient = pool.submit(cosim.simulate, path, stop)
        routed = pool.submit(run_flow, os.path.join(bench["folder"], "flow"))
        log, flow = transient.result(), routed.result()

    # The source current is negative while VDD delivers power.
    current = -measured(log, "ivdd")
    supply = measured(log, "vdd_level")
    if current <= 0:
        raise BenchError(f"VDD delivers no current ({current} A)")
    waves = cosim.read_vcd(path[:-3] + ".vcd")
    for index, reading in enumerate(cosim.readings(waves)):
        print(cosim.describe(f"frame {index}, {INPUT:+d} ps", reading))
    print(f"mean VDD current {current * 1e6:.2f} uA from {start / 1000:.0f} ns to {stop / 1000:.0f} ns")

    # SEQUENCER
    # The sequencer's ports from the run drive the routed netlist with the kit's
    # zero-delay cell models, and OpenSTA takes every net's activity from that
    # waveform (glitches are not counted). The Liberty is typical, 1.2 V and
    # 25 C. Its activity covers all four frames, because read_vcd counts from time zero.
    vcd = replay(flow, waves, stop, bench["folder"])
    logic_power = sequencer_power(flow, vcd, bench["folder"])

    analog = current * supply * 1e3
    print(f"analog_power_mw = {analog:.4f}")
    print(f"sequencer_power_mw = {logic_power * 1e3:.4f}")
    print(f"power_mw = {analog + logic_power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        cosim.fail(str(error))
