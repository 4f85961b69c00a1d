#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.cosim import (CLOCK_PERIOD, EDGE_IN_FRAME, FIRST_FRAME, RESET_RELEASE, SYNC_TO_EDGES,  # noqa: E402
                           BenchError, fail, pair)
from putax.sequencer import FRAME_CYCLES, read_frame  # noqa: E402

PLAYER = "rtl/tb/putax_seq_tb.sv"
RESET_TEST = "rtl/tb/putax_seq_reset_tb.sv"
SEQUENCER = "rtl/putax_seq.sv"
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]

# STIMULUS FILE
# Each line holds eight integers: time (ps), kind, label and five values.
DRIVE, CHECK = 0, 1
SIGNALS = ["rstn", "sync", "touta", "toutb", "wina"]
ANY = -1
UNKNOWN = 2

# COMPARATOR EDGES
MIN_MARGIN = 200                  # ps between a comparator edge and any sampling clock edge
CENTRE_SHIFTS = [0, 250, -250, 500, -500, 750, -750, 1000, -1000]
FALL_IN_PRECHARGE = 1000          # comparators and WINA fall this long after the next frame opens
SYNC_HIGH = 10000
WRONG_PHASE = 30000               # input edges this far into a free-running frame

SETTLE = 80
IDEAL = [20, -20, 80, -80, 180, -180]
RANGE = [5, -5, 10, 40, -60, 100, -130, 150, 200, -200]
SPECIAL = [
    ("0.5 ns", pair(500)),
    ("-0.5 ns", pair(-500)),
    ("5 ns", pair(5000)),
    ("-5 ns", pair(-5000)),
    ("INB missing", (EDGE_IN_FRAME, None)),
    ("INA missing", (None, EDGE_IN_FRAME)),
    ("no edges", (None, None)),
    ("INB in precharge", (EDGE_IN_FRAME, 3000)),
    ("INA in precharge", (3000, EDGE_IN_FRAME)),
]
FOLLOW = 80
LATE_TRAILING = 46000             # between the flag sample (cycle 22) and the result load (cycle 24)


def edge_time(index):
    return FIRST_FRAME + index * CLOCK_PERIOD


def first_edge_after(time):
    return max(0, (time - FIRST_FRAME) // CLOCK_PERIOD + 1)


@dataclass
class Frame:
    label: str
    opens: int                    # clock edge that opens cycle 0
    ina: float = None             # input edges in the frame (ps), None when missing
    inb: float = None
    ends: int = None              # clock edge that opens the next frame
    cut: str = ""                 # what ended the frame early
    trailing_at: int = None       # move the pair so that the later comparator rises here (ps)
    shift: int = 0
    touta: int = None             # comparator rises in the frame (ps)
    toutb: int = None
    reading: object = None

    @property
    def complete(self):
        return not self.cut


class Plan:
    """Frames, resets and SYNC pulses of one bench run, in clock edges and ps."""

    def __init__(self):
        self.frames = []
        self.resets = [(0, RESET_RELEASE)]
        self.syncs = []
        self.next_open = first_edge_after(RESET_RELEASE)

    def convert(self, label, edges):
        frame = Frame(label, self.next_open, *edges, ends=self.next_open + FRAME_CYCLES)
        self.frames.append(frame)
        self.next_open = frame.ends
        return frame

    def reset_in_frame(self, label, edges, assert_at, hold):
        """A frame cut by a reset asserted ASSERT_AT ps after it opens and held for HOLD ps."""
        frame = self.convert(label, edges)
        start = edge_time(frame.opens) + assert_at
        release = start + hold
        self.resets.append((start, release))
        frame.ends = first_edge_after(release)
        frame.cut = "reset"
        self.next_open = frame.ends

    def sync_restart(self, label, sync_at):
        """A frame that a SYNC edge SYNC_AT ps after its opening restarts."""
        frame = self.convert(label, (None, None))
        rise = edge_time(frame.opens) + sync_at
        self.syncs.append((rise, rise + SYNC_HIGH))
        frame.ends = first_edge_after(rise) + 2
        frame.cut = "SYNC"
        self.next_open = frame.ends

    def sync_in_phase(self, label, edges):
        """A frame whose SYNC edge leads its input edges by the nominal 15 ns, so the restart
        falls on the edge that opens the frame anyway."""
        frame = self.convert(label, edges)
        rise = edge_time(frame.opens) + EDGE_IN_FRAME - SYNC_TO_EDGES
        self.syncs.append((rise, rise + SYNC_HIGH))

    @property
    def last_edge(self):
        return self.frames[-1].ends


def build_plan():
    plan = Plan()
    plan.convert(f"settle {SETTLE:+d} ps", pair(SETTLE))
    for dt in IDEAL + RANGE:
        plan.convert(f"{dt:+d} ps", pair(dt))
    for label, edges in SPECIAL:
        plan.convert(label, edges)
        plan.convert(f"{FOLLOW:+d} ps after {label}", pair(FOLLOW))

    # LATE EDGES
    # The trailing comparator fires after the flags are sampled, so OVER rests
    # on the missing comparator alone with COUNT below full scale.
    for dt in (180, -180):
        plan.convert(f"{dt:+d} ps, late", pair(dt)).trailing_at = LATE_TRAILING
        plan.convert(f"{FOLLOW:+d} ps after late edges", pair(FOLLOW))

    # RESET IN A FRAME
    # Once while the window is being counted, once in precharge.
    plan.reset_in_frame("reset in the window", pair(-180), 26500, 6000)
    plan.convert(f"{FOLLOW:+d} ps after reset", pair(FOLLOW))
    plan.reset_in_frame("reset in precharge", pair(80), 2500, 2000)
    plan.convert(f"{-FOLLOW:+d} ps after reset", pair(-FOLLOW))

    # SYNC AT THE WRONG PHASE
    # The frame free-runs with its input edges 30 ns in, too late for both
    # comparators to fire before the flags are sampled. SYNC then arrives 15 ns
    # ahead of a pair of edges and the frame restarts on the third CLK edge after it.
    for dt in (SETTLE, -SETTLE):
        late = WRONG_PHASE - EDGE_IN_FRAME
        a, b = pair(dt)
        plan.convert(f"{dt:+d} ps at the wrong phase", (a + late, b + late))
    plan.sync_restart("cut by SYNC", WRONG_PHASE - SYNC_TO_EDGES)
    for dt in (80, -80, 180):
        plan.convert(f"{dt:+d} ps after SYNC", pair(dt))

    # SYNC IN PHASE
    for dt in (20, -180, 80):
        plan.sync_in_phase(f"{dt:+d} ps with SYNC in phase", pair(dt))

    # SYNC AT THE WRONG PHASE AGAIN
    # The edge detector must have rearmed after the pulses above.
    plan.sync_restart("cut by SYNC again", WRONG_PHASE - SYNC_TO_EDGES)
    plan.convert(f"{FOLLOW:+d} ps after the second SYNC", pair(FOLLOW))
    return plan


# EDGE PLACEMENT
def margin(times, cycles):
    """Closest approach (ps) of any comparator edge to the clock edges 0 to CYCLES of a frame."""
    return min((abs(time - cycle * CLOCK_PERIOD) for time in times if time is not None
                for cycle in range(cycles + 1)), default=float("inf"))


def place(frame, model):
    """Comparator rises for FRAME, with the input pair moved until every rise is clear of the clock."""
    cycles = frame.ends - frame.opens
    start = 0
    if frame.trailing_at is not None:
        nominal = [rise for rise in model.comparator_edges(frame.ina, frame.inb) if rise is not None]
        if len(nominal) != 2:
            raise BenchError(f"{frame.label}: the model fires {len(nominal)} comparators")
        start = round(frame.trailing_at - max(nominal))
    for shift in (start + step for step in CENTRE_SHIFTS):
        ina = None if frame.ina is None else frame.ina + shift
        inb = None if frame.inb is None else frame.inb + shift
        rises = model.comparator_edges(ina, inb)
        if len(rises) != 2:
            raise BenchError(f"{frame.label}: the model returned {rises!r}")
        # A comparator that would fire after the frame ends is cleared by the next precharge first.
        rises = [None if rise is None or rise >= cycles * CLOCK_PERIOD else round(rise) for rise in rises]
        if any(rise is not None and rise < 0 for rise in rises):
            raise BenchError(f"{frame.label}: the model put a comparator edge before the frame")
        if margin(rises, cycles) >= MIN_MARGIN:
            break
    else:
        raise BenchError(f"{frame.label}: no centre shift keeps the comparator edges {MIN_MARGIN} ps from the clock")
    frame.shift = shift
    frame.touta, frame.toutb = rises
    if frame.complete:
        frame.reading = read_frame(frame.touta, frame.toutb)


# STIMULUS AND EXPECTED OUTPUTS
def a_first(frame):
    return frame.touta is not None and (frame.toutb is None or frame.touta < frame.toutb)


def in_reset(plan, time):
    return any(start <= time < release for start, release in plan.resets)


def frame_at(plan, edge):
    for frame in plan.frames:
        if frame.opens <= edge < frame.ends:
            return frame
    return None


def stimulus(plan):
    """Lines of the stimulus file and a description of each check label."""
    drives = [(0, index, 0) for index in range(len(SIGNALS))]
    for start, release in plan.resets:
        drives += [(start, 0, 0), (release, 0, 1)]
    for rise, fall in plan.syncs:
        drives += [(rise, 1, 1), (fall, 1, 0)]
    for frame in plan.frames:
        opens = edge_time(frame.opens)
        fall = edge_time(frame.ends) + FALL_IN_PRECHARGE
        for index, rise in ((2, frame.touta), (3, frame.toutb)):
            if rise is not None:
                drives += [(opens + rise, index, 1), (fall, index, 0)]
        if a_first(frame):
            drives += [(opens + frame.touta, 4, 1), (fall, 4, 0)]

    lines = [(time, DRIVE, 0, [signal, value, 0, 0, 0]) for time, signal, value in drives]
    labels = ["in reset before the first clock edge"]
    lines.append((RESET_RELEASE // 2, CHECK, 0, [0, 0, 0, 0, 0]))
    held = [0, 0, 0]
    for edge in range(plan.last_edge + 1):
        time = edge_time(edge) + CLOCK_PERIOD // 2
        if in_reset(plan, time) or in_reset(plan, edge_time(edge)):
            held = [0, 0, 0]
            labels.append(f"in reset, {time / 1000:.0f} ns")
            lines.append((time, CHECK, len(labels) - 1, [0, 0, 0, 0, 0]))
            continue
        frame = frame_at(plan, edge)
        cycle = edge - frame.opens if frame else 0
        if frame and frame.complete and cycle == FRAME_CYCLES - 1:
            held = [frame.reading.sign, frame.reading.count, frame.reading.over]
        labels.append(f"{frame.label if frame else 'next frame'}, cycle {cycle}")
        lines.append((time, CHECK, len(labels) - 1, [int(cycle <= 2), int(cycle == FRAME_CYCLES - 1)] + held))
    lines.sort(key=lambda line: (line[0], line[1]))
    return lines, labels


def write_stimulus(path, lines):
    with open(path, "w") as handle:
        for time, kind, label, values in lines:
            handle.write(" ".join(str(item) for item in [time, kind, label] + values) + "\n")


# ICARUS
def run(command, folder, name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: {command[0]} exited with {result.returncode}:\n{log}")
    return log


def cell_models():
    """The kit's Verilog models of the standard cells that the sequencer instantiates."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"missing cell model {path} (PDK_ROOT)")
    return paths


def compile_bench(sources, folder, name, parameters=()):
    vvp = os.path.join(folder, f"{name}.vvp")
    options = [f"-P{parameter}" for parameter in parameters]
    run(["iverilog", "-g2012", "-o", vvp] + options + [str(source) for source in sources], folder, f"{name}_build")
    return vvp


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} is printed {len(found)} times")
    try:
        return int(found[0])
    except ValueError:
        raise BenchError(f"garbled {name}: {found[0]!r}")


FAIL_LINE = re.compile(r"^FAIL (\d+) (\d+) (\w+) (\S+) (-?\d+)$")


def parse_player_log(log, lines, checks):
    """Failed checks [(time_ps, label, output, actual, expected)] and the VALID strobe count."""
    if re.search(r"^ERROR", log, re.MULTILINE):
        raise BenchError("the testbench reported an error:\n" + log)
    if figure(log, "lines") != lines:
        raise BenchError(f"the testbench read {figure(log, 'lines')} of {lines} stimulus lines")
    if figure(log, "checks") != checks:
        raise BenchError(f"the testbench made {figure(log, 'checks')} of {checks} checks")
    failures = []
    for line in log.splitlines():
        if line.startswith("FAIL"):
            match = FAIL_LINE.match(line)
            if not match:
                raise BenchError(f"garbled failure line {line!r}")
            time, label, output, actual, expected = match.groups()
            failures.append((int(time), int(label), output, actual, int(expected)))
    if figure(log, "failures") != len(failures):
        raise BenchError(f"the testbench counts {figure(log, 'failures')} failures and lists {len(failures)}")
    return failures, figure(log, "valid_strobes")


UNKNOWN_LINE = re.compile(r"^UNKNOWN (\d+) (\w+\[\d+\]) ([xz])$")


def parse_reset_log(log):
    """Unknown outputs [(time_ps, bit, value)] seen by the reset test."""
    if figure(log, "checks") <= 0:
        raise BenchError("the reset test made no check")
    unknowns = []
    for line in log.splitlines():
        if line.startswith("UNKNOWN"):
            match = UNKNOWN_LINE.match(line)
            if not match:
                raise BenchError(f"garbled unknown line {line!r}")
            unknowns.append((int(match.group(1)), match.group(2), match.group(3)))
    if figure(log, "reset_unknowns") != len(unknowns):
        raise BenchError(f"the reset test counts {figure(log, 'reset_unknowns')} unknowns and lists {len(unknowns)}")
    return unknowns


def reset_test(sequencer, folder):
    vvp = compile_bench([sequencer, *cell_models(), ROOT / RESET_TEST], folder, "reset")
    return parse_reset_log(run(["vvp", "-n", vvp], folder, "reset"))


def logic_bench(sequencer, folder, plan):
    lines, labels = stimulus(plan)
    path = os.path.join(folder, "stimulus.txt")
    write_stimulus(path, lines)
    parameters = [f"putax_seq_tb.FIRST_EDGE={FIRST_FRAME}", f"putax_seq_tb.PERIOD={CLOCK_PERIOD}"]
    vvp = compile_bench([sequencer, *cell_models(), ROOT / PLAYER], folder, "logic", parameters)
    log = run(["vvp", "-n", vvp, f"+stimulus={path}"], folder, "logic")
    checks = sum(kind == CHECK for _, kind, _, _ in lines)
    failures, strobes = parse_player_log(log, len(lines), checks)
    return [(time, labels[label], output, actual, expected) for time, label, output, actual, expected in failures], strobes


# REPORT
def describe(frame):
    def edge(value):
        return "none" if value is None else f"{value / 1000:.3f}"

    ina = None if frame.ina is None else frame.ina + frame.shift
    inb = None if frame.inb is None else frame.inb + frame.shift
    text = (f"{frame.label}: INA {edge(ina)} INB {edge(inb)} ns (shift {frame.shift:+d} ps), "
            f"TOUTA {edge(frame.touta)} TOUTB {edge(frame.toutb)} ns")
    if frame.reading is None:
        return f"{text}, cut by {frame.cut}"
    reading = frame.reading
    return f"{text}, expect sign {reading.sign} count {reading.count} over {reading.over}"


def main():
    try:
        folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise BenchError("SIGNOFF_DIR is not set")
    os.makedirs(folder, exist_ok=True)
    from putax.model import Model, design_parameters

    model = Model(design_parameters())
    plan = build_plan()
    for frame in plan.frames:
        place(frame, model)
        print(describe(frame))

    failures, strobes = logic_bench(ROOT / SEQUENCER, folder, plan)
    for time, label, output, actual, expected in failures:
        wanted = "known" if expected == ANY else expected
        print(f"FAIL at {time / 1000:.3f} ns, {label}: {output} {actual}, expected {wanted}")
    complete = sum(frame.complete for frame in plan.frames)
    print(f"{strobes} VALID strobes for {complete} whole frames")
    if strobes != complete:
        print(f"FAIL {strobes} VALID strobes, expected {complete}")

    unknowns = reset_test(ROOT / SEQUENCER, folder)
    for time, bit, value in unknowns:
        print(f"reset test: {bit} is {value} at {time / 1000:.3f} ns")

    print(f"failures = {len(failures) + (strobes != complete)}")
    print(f"reset_unknowns = {len(unknowns)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
