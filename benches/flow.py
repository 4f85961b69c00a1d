#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.cosim import BenchError, fail  # noqa: E402

DESIGN = "putax_seq"
PLATFORM = "ihp-sg13g2"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "putax_seq.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
# Global density and coverage rules are met on the whole chip with its fill, not on a block alone.
CHIP_LEVEL_RULE = re.compile(r"density|coverage ratio", re.IGNORECASE)


@dataclass
class Flow:
    results: Path
    reports: Path
    logs: Path
    seconds: float

    @property
    def netlist(self):
        return self.results / "6_final.v"

    @property
    def spef(self):
        return self.results / "6_final.spef"


def flow_home():
    home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not os.path.isfile(os.path.join(home, "Makefile")):
        raise BenchError(f"no OpenROAD flow scripts in {home} (FLOW_HOME)")
    return Path(home)


def liberty(corner):
    path = flow_home() / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    if not path.is_file():
        raise BenchError(f"missing Liberty {path}")
    return path


def run_flow(folder):
    """Synthesis to the final GDS and its DRC, in a fresh work folder under FOLDER."""
    work = Path(folder) / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}"]
    # yosys-abc fails in a TMPDIR that it cannot write
    environment = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()
    for target in ("finish", "drc"):
        log_path = work / f"make_{target}.log"
        with open(log_path, "w") as log:
            result = subprocess.run(command + [target], stdout=log, stderr=subprocess.STDOUT, env=environment)
        if result.returncode != 0:
            raise BenchError(f"the flow stopped in 'make {target}' with {result.returncode}, see {log_path}")
    flow = Flow(results=work / "results" / PLATFORM / DESIGN / "base",
                reports=work / "reports" / PLATFORM / DESIGN / "base",
                logs=work / "logs" / PLATFORM / DESIGN / "base",
                seconds=time.monotonic() - start)
    for path in (flow.netlist, flow.spef, flow.results / "6_final.gds"):
        if not path.is_file():
            raise BenchError(f"the flow left no {path}")
    return flow


# VIOLATIONS
def read(path):
    if not Path(path).is_file():
        raise BenchError(f"missing report {path}")
    return Path(path).read_text()


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise BenchError(f"no {what} count in the flow's log")
    return int(found[-1])


def routing_violations(route_log):
    return last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "routing violation")


def antenna_violations(route_log):
    nets = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net")
    pins = last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin")
    return nets, pins


def drc_violations(lyrdb):
    """Items per rule in a KLayout report, split into block rules and chip-level density rules."""
    if "<report-database>" not in lyrdb or "</report-database>" not in lyrdb:
        raise BenchError("garbled DRC report")
    rules = dict(re.findall(r"<category>\s*<name>(.*?)</name>\s*<description>(.*?)</description>", lyrdb, re.S))
    items = re.findall(r"<item>(.*?)</item>", lyrdb, re.S)
    block, chip = {}, {}
    for item in items:
        match = re.search(r"<category>'?([^<']+)'?</category>", item)
        if not match or match.group(1) not in rules:
            raise BenchError(f"DRC item with no known rule: {item[:200]!r}")
        name = match.group(1)
        target = chip if CHIP_LEVEL_RULE.search(rules[name]) else block
        target[name] = target.get(name, 0) + 1
    return block, chip


# SLACK
def unannotated(log, netlist):
    """Drivers that the SPEF misses, less dummy clock loads whose output is left open."""
    listed = re.search(r"Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", log)
    if not listed:
        raise BenchError("no parasitic annotation report")
    missing = []
    for pin in listed.group(2).split():
        instance, port = pin.rsplit("/", 1)
        declared = re.search(rf"\s{re.escape(instance)} \(([^;]*)\);", netlist)
        if not declared or f".{port}(" in declared.group(1):
            missing.append(pin)
    partial = re.search(r"Found (\d+) partially unannotated drivers\.", log)
    if not partial:
        raise BenchError("no parasitic annotation report")
    return missing + [f"{partial.group(1)} partly annotated"] * (partial.group(1) != "0")


def parse_sta(log, corner, netlist):
    for line in log.splitlines():
        if line.startswith(("Error", "Warning")):
            raise BenchError(f"OpenSTA at {corner}: {line}")
    missing = unannotated(log, netlist)
    if missing:
        raise BenchError(f"OpenSTA at {corner}: no parasitics for {', '.join(missing)}")
    values = dict(re.findall(r"^(corner|setup_slack_ns|hold_slack_ns) = (\S+)$", log, re.MULTILINE))
    if values.get("corner") != corner or len(values) != 3:
        raise BenchError(f"OpenSTA at {corner}: incomplete report")
    try:
        return float(values["setup_slack_ns"]), float(values["hold_slack_ns"])
    except ValueError:
        raise BenchError(f"OpenSTA at {corner}: garbled slack")


def time_corner(flow, corner, folder):
    environment = dict(os.environ, FLOW_CORNER=corner, FLOW_LIBERTY=str(liberty(corner)),
                       FLOW_NETLIST=str(flow.netlist), FLOW_SPEF=str(flow.spef), FLOW_SDC=str(SDC))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                            capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (Path(folder) / f"sta_{corner}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"OpenSTA at {corner} exited with {result.returncode}")
    return parse_sta(log, corner, flow.netlist.read_text())


def main():
    try:
        folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise BenchError("SIGNOFF_DIR is not set")
    os.makedirs(folder, exist_ok=True)

    flow = run_flow(folder)
    print(f"flow wall time {flow.seconds:.0f} s on {CORES} cores")

    route_log = read(flow.logs / "5_2_route.log")
    routing = routing_violations(route_log)
    nets, pins = antenna_violations(route_log)
    block, chip = drc_violations(read(flow.reports / "6_drc.lyrdb"))
    print(f"routing violations {routing}, antenna violations {nets} nets and {pins} pins")
    print("DRC on the block: " + (", ".join(f"{rule} {count}" for rule, count in block.items()) or "clean"))
    if chip:
        print("chip-level density rules, not judged on the block: " + ", ".join(sorted(chip)))

    slacks = {}
    for corner in ("slow", "fast"):
        slacks[corner] = time_corner(flow, corner, folder)
        print(f"{corner}: setup slack {slacks[corner][0]:.3f} ns, hold slack {slacks[corner][1]:.3f} ns (5% derate)")

    print(f"violations = {routing + nets + pins + sum(block.values())}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
