#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
SOURCES = {"schematic": "schematic", "layout": "extracted", "configured": "RTL or routed netlist"}
NOT_BUILT = "not built yet"


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    config: str
    name: str
    label: str
    condition: str
    digits: int
    tight: str = ""     # stretch row on the same figure, shown in the limit
    combine: str = ""   # several figures a corner (one a loop or a node): "min" or "max" of them is shown


# TABLE ROWS
FIT = "line fit over 10, 20, 40, 70, 100, 130, 160 and 200 ps, one frame each after a settling frame, offset removed"
ROWS = [
    Row("putax", "gain_pos", "Time gain, INA leading", FIT, 2, tight="gain_pos_tight"),
    Row("putax", "gain_neg", "Time gain, INB leading", FIT, 2, tight="gain_neg_tight"),
    Row("putax", "gain_pos_hot_high", "Time gain, INA leading, 1.32 V and 125 C",
        f"each corner's devices and passives, {FIT}", 2),
    Row("putax", "gain_neg_hot_high", "Time gain, INB leading, 1.32 V and 125 C",
        f"each corner's devices and passives, {FIT}", 2),
    Row("putax", "gain_zero", "Time gain through zero", "one line over 5, 10 and 20 ps of each sign at the pins", 1),
    Row("putax", "nonlinearity", "Nonlinearity",
        "worst residual of both fits at the eight fit inputs, of the 12.8 ns full scale", 2),
    Row("putax", "offset", "Input offset, untrimmed", "tt, 30 mismatch samples, mean and mean -/+ 3 sigma", 2),
    Row("putax", "memory", "Memory", "100 ps after a full-scale input, of full scale", 3),
    Row("putax", "jitter", "Jitter, input-referred rms", "estimate from .noise", 3),
    Row("putax", "headroom", "Leading node above VTH", "200 ps input, VDD 1.08 V at every corner", 1),
    Row("putax_core", "headroom", "Leading node above VTH, drawn core alone",
        "200 ps input, VDD 1.08 V at every corner", 1),
    Row("putax", "frame", "Conversion time, precharge included", "full-scale input, VDD 1.32 V at every corner", 2),
    Row("putax", "function_tt", "Wrong readings against a gain of 64", "tt, inputs of 20, 80 and 180 ps of each sign",
        0),
    Row("putax", "function", "Wrong readings against the model", "inputs of 20, 80 and 180 ps of each sign", 0),
    Row("putax", "sync_recovery", "Wrong frames after SYNC", "frame restarted from the wrong phase", 0),
    Row("putax", "special_cases", "Over-range cases read wrong",
        "0.5 ns, 5 ns, a missing edge, an edge in precharge", 0),
    Row("putax", "stability", "Phase margin of the bias loops", "worse of the reference loop and the VCN follower", 1,
        combine="min"),
    Row("putax", "startup", "Bias start-up to 1 mV", "supply ramped in 1 us, IREF from a PMOS mirror", 2),
    Row("putax", "unit_ratio", "IB1 over IB2 at VTH", "statics block run, the larger of the two nodes", 3,
        combine="max"),
    Row("putax", "model_gain", "Model gain against the transistors", "worse sign", 2),
    Row("putax", "power", "Power, analog part and sequencer", "tt, 20 MS/s, 1.2 V, 27 C", 3),
    Row("putax", "logic_bench", "Sequencer bench failures", "Icarus, checked against the model", 0),
    Row("putax", "logic_reset", "Outputs unknown after reset", "Icarus reset test", 0),
    Row("putax", "flow_violations", "Routing and DRC violations", "routed sequencer", 0),
    Row("putax", "flow_setup", "Worst setup slack", "slow and fast corners, 5% derate", 3),
    Row("putax", "flow_hold", "Worst hold slack", "slow and fast corners, 5% derate", 3),
]


# INPUTS
def read_values(path):
    if not os.path.isfile(path):
        raise TableError(f"missing {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected header {reader.fieldnames}")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise TableError(f"{path}, line {number}: no number in {record}")
            if record["netlist"] not in SOURCES:
                raise TableError(f"{path}, line {number}: unknown netlist mark {record['netlist']!r}")
            values.setdefault(record["row"], []).append(
                (record["where"], value, record["unit"], SOURCES[record["netlist"]]))
    return values


def read_report(path):
    if not os.path.isfile(path):
        raise TableError(f"missing {path}")
    with open(path) as handle:
        report = json.load(handle)
    try:
        items = report["checks"]["spec"]["items"]
    except KeyError:
        raise TableError(f"{path} has no spec check")
    return report, {item["name"]: item for item in items}


def read_status(path):
    """Status column of signoff's own table, keyed by each row's about text."""
    if not os.path.isfile(path):
        raise TableError(f"missing {path}")
    status = {}
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                status[cells[0]] = cells[7].replace(" on the schematic", "")
    return status


def read_limits(path):
    """Rows of a configuration and of the file that it includes, paths from the repository root."""
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        raise TableError(f"missing {full}")
    with open(full, "rb") as handle:
        config = tomllib.load(handle)
    specs = {}
    if "include" in config:
        specs.update(read_limits(config["include"]))
    specs.update({spec["name"]: spec for spec in config.get("spec", [])})
    return specs


def bench_printed(log_path, name):
    if not os.path.isfile(log_path):
        raise TableError(f"missing {log_path}")
    with open(log_path) as handle:
        match = re.search(rf"^{name}\s*=\s*(\S+)", handle.read(), re.MULTILINE)
    if not match:
        raise TableError(f"{log_path} prints no {name}")
    return float(match.group(1))


def not_built(item, figure):
    """True when signoff found no bench for the row, or a bench that ran cleanly and never prints its figure."""
    if not item or item["status"] != "fail" or "pending" not in item:
        return False
    text = item["text"]
    if text.startswith("there is no [[bench]] named"):
        return True
    runs = re.match(r"(\d+) of (\d+) runs gave no value", text)
    return bool(runs) and runs.group(1) == runs.group(2) and f"no line '{figure} = number' was printed" in text


# FORMATTING
def number(value, digits):
    text = f"{value:.{digits}f}"
    return "0" if digits == 0 and text == "-0" else text


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = f"at least {low:g}"
    return text + (" (stretch)" if spec.get("stretch") else "")


def corner_of(where):
    return where.split()[0].rstrip(",")


# ROW FIGURES
def figures(row, spec, entries):
    """Min, typ and max text and the source mark of one row, or raise when a figure is missing."""
    corners = spec.get("corners", list(CORNERS))
    if spec.get("statistic") == "3sigma":
        if len(entries) != 2 or any(corner_of(where) != "tt" for where, *_ in entries):
            raise TableError(f"{row.config}: row {row.name} needs mean - 3 sigma and mean + 3 sigma at tt, "
                             f"found {entries}")
        low, high = sorted(value for _, value, *_ in entries)
        cells = [low, (low + high) / 2, high]
    else:
        by_corner = {}
        for where, value, *_ in entries:
            corner = corner_of(where)
            if corner in by_corner and not row.combine:
                raise TableError(f"{row.config}: row {row.name} has two figures at {corner}")
            pick = max if row.combine == "max" else min
            by_corner[corner] = pick(value, by_corner.get(corner, value))
        missing = [corner for corner in corners if corner not in by_corner]
        extra = [corner for corner in by_corner if corner not in corners]
        if missing or extra:
            raise TableError(f"{row.config}: row {row.name} lacks {missing} or has unexpected {extra}")
        if len(corners) == 1:
            cells = [None, by_corner[corners[0]], None]
        else:
            spread = [by_corner[corner] for corner in corners]
            cells = [min(spread), by_corner.get("tt"), max(spread)]
    marks = {source for *_, source in entries}
    if len(marks) != 1:
        raise TableError(f"{row.config}: row {row.name} mixes netlists {sorted(marks)}")
    units = {unit for _, _, unit, _ in entries}
    if len(units) != 1:
        raise TableError(f"{row.config}: row {row.name} mixes units {sorted(units)}")
    text = ["" if cell is None else number(cell, row.digits) for cell in cells]
    return text, marks.pop(), units.pop()


def table_rows(build):
    configs = {}
    for config in sorted({row.config for row in ROWS}):
        folder = os.path.join(build, config)
        configs[config] = {
            "values": read_values(os.path.join(folder, "spec", "values.csv")),
            "report": read_report(os.path.join(folder, "report.json")),
            "status": read_status(os.path.join(folder, "spec", "table.md")),
            "limits": read_limits(f"signoff/{config}.toml"),
        }

    # Every figure of the run must land in the table.
    for config, data in configs.items():
        known = {row.name for row in ROWS if row.config == config} | {row.tight for row in ROWS if row.config == config}
        unknown = sorted(set(data["values"]) - known)
        if unknown:
            raise TableError(f"{config}/spec/values.csv has rows that the table does not list: {unknown}")

    lines = []
    for row in ROWS:
        data = configs[row.config]
        spec = data["limits"].get(row.name)
        if spec is None:
            raise TableError(f"signoff/{row.config}.toml has no row {row.name}")
        limit = limit_text(spec)
        status = data["status"].get(spec["about"])
        if status is None:
            raise TableError(f"{row.config}/spec/table.md has no line for row {row.name}")
        if row.tight:
            tight = data["limits"][row.tight]
            if tight["about"] not in data["status"]:
                raise TableError(f"{row.config}/spec/table.md has no line for row {row.tight}")
            limit += f", stretch {limit_text(tight).removesuffix(' (stretch)')}"
            status += f", stretch {data['status'][tight['about']].removesuffix(' (stretch)')}"

        entries = data["values"].get(row.name)
        if entries and status.startswith("not measured"):
            raise TableError(f"{row.config}: row {row.name} has figures but table.md says {status!r}")
        if entries:
            cells, source, unit = figures(row, spec, entries)
            if row.tight and sorted(data["values"].get(row.tight, [])) != sorted(entries):
                raise TableError(f"{row.config}: row {row.tight} does not carry the figures of {row.name}")
        else:
            item = data["report"][1].get(row.name)
            if not not_built(item, spec["figure"].split(".")[1]):
                reason = item["text"] if item else "and the report has no item for it"
                raise TableError(f"{row.config}: row {row.name} has no figure in values.csv ({reason})")
            cells, source, unit, status = ["", NOT_BUILT, ""], "", spec.get("unit", ""), "open"
        lines.append([row.label, row.condition] + cells + [unit, limit, status, source])

        # The power bench prints the two parts of power_mw beside it.
        if row.name == "power":
            log = os.path.join(build, "putax", "spec", "power", "tt", "command.log")
            marks = {entry[3] for entry in data["values"]["power"]}
            if len(marks) != 1:
                raise TableError(f"putax/spec/values.csv mixes netlists {sorted(marks)}, so the power bench's is unknown")
            mark = marks.pop()
            lines.append(["Power, analog part", "tt, power bench, 80 ps frames", "",
                          number(bench_printed(log, "analog_power_mw"), 4), "", "mW", "", "", mark])
            if entries:
                lines.append(["Power, sequencer", "tt, routed, from the flow's power report", "",
                              number(bench_printed(log, "sequencer_power_mw"), 4), "", "mW", "", "", mark])

    area = configs["putax_core"]["report"][0].get("figures", {}).get("ta_rampcore.area_um2")
    if area is None:
        raise TableError("putax_core/report.json has no ta_rampcore.area_um2")
    lines.append(["Area of the drawn ramp core", "sinks, switches, capacitors, divider, comparators", "",
                  number(area, 0), "", "um2", "", "", "layout"])
    return lines


# OUTPUT
def write(lines, run, target):
    header = ["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Status", "Netlist"]
    text = [f".. Generated by doc/tables.py from the {run}. Run the script again rather than editing this file.",
            "",
            f".. list-table:: Electrical characteristics, {run}",
            "   :header-rows: 1",
            "   :widths: 22 26 7 9 7 5 16 14 9",
            ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    with open(target, "w") as handle:
        handle.write("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's electrical table from a sign-off run.")
    parser.add_argument("build", help="the run's build/signoff folder, holding putax/ and putax_core/")
    parser.add_argument("run", help="the run's name, for example 'CI run of .ci/run on a clean clone of 3a52ec1'")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "electrical.rst"))
    arguments = parser.parse_args()
    try:
        lines = table_rows(arguments.build)
    except TableError as error:
        sys.exit(f"tables.py: {error}")
    write(lines, arguments.run, arguments.out)


if __name__ == "__main__":
    main()
