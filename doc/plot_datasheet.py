#!/usr/bin/env python3
import argparse
import csv
import glob
import math
import os
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from putax.fit import FitError, fit_both, line  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FIT_INPUTS_PS = (10, 20, 40, 70, 100, 130, 160, 200)
OFFSET_LIMIT_PS = 15.0
NONLINEARITY_PS = 2.0       # 1% of the 12.8 ns full scale, at the input
CLOCK_PERIOD_NS = 2.0
GAIN = 64.0
DPI = 100
POINT = re.compile(r"^# input ([+-]\d+) ps\s+at the pins \S+ ps\s+output ([+-][\d.]+) ns")
OFFSET = re.compile(r"^offset_ps\s*=\s*(\S+)", re.MULTILINE)


class PlotError(Exception):
    pass


def need_file(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    return path


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


# SIGN-OFF RUN
def transfer_points(build):
    points = {}
    for corner in CORNERS:
        path = need_file(os.path.join(build, "putax", "spec", "gain", corner, "command.log"))
        with open(path) as handle:
            found = [POINT.match(text) for text in handle]
        pairs = [(float(match.group(1)), float(match.group(2))) for match in found
                 if match and abs(float(match.group(1))) in FIT_INPUTS_PS]
        inputs = sorted(x for x, _ in pairs)
        if inputs != sorted([float(x) for x in FIT_INPUTS_PS] + [-float(x) for x in FIT_INPUTS_PS]):
            raise PlotError(f"{path}: expected one point for each fit input of each sign, found {inputs}")
        points[corner] = pairs
    return points


def offset_samples(build):
    folders = glob.glob(os.path.join(build, "putax", "spec", "offset", "tt_sample_*"))
    numbers = sorted(int(folder.rsplit("_", 1)[1]) for folder in folders)
    if not numbers or numbers != list(range(1, len(numbers) + 1)):
        raise PlotError(f"offset samples under {build}/putax/spec/offset are not numbered 1 to N: {numbers}")
    samples = []
    for sample in numbers:
        path = need_file(os.path.join(build, "putax", "spec", "offset", f"tt_sample_{sample}", "run.log"))
        with open(path) as handle:
            found = OFFSET.findall(handle.read())
        if len(found) != 1:
            raise PlotError(f"{path}: expected one offset_ps line, found {len(found)}")
        samples.append(number(found[0], path))
    return samples


def offset_bounds(build):
    """Mean -/+ 3 sigma of the offset row, as the run's values.csv gives them."""
    path = need_file(os.path.join(build, "putax", "spec", "values.csv"))
    with open(path, newline="") as handle:
        bounds = sorted(number(record["value"], path) for record in csv.DictReader(handle)
                        if record["row"] == "offset")
    if len(bounds) != 2:
        raise PlotError(f"{path}: expected two offset figures, found {len(bounds)}")
    return bounds


# MODEL RECORDS
def model_file(model, corner, name):
    found = glob.glob(os.path.join(model, corner, "**", name), recursive=True)
    if len(found) != 1:
        raise PlotError(f"expected one {name} under {model}/{corner}, found {len(found)}")
    return found[0]


def read_table(path, columns):
    with open(need_file(path), newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {missing}")
        rows = [{column: number(record[column], f"{path}, line {index}") for column in columns}
                for index, record in enumerate(reader, start=2)]
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def model_records(model):
    if not os.path.isdir(model):
        raise PlotError(f"no model records folder {model}: run the model study first")
    records = {}
    for corner in CORNERS:
        transfer = read_table(model_file(model, corner, "transfer.csv"),
                              ("input_ps", "output_ns", "sign", "count", "over"))
        for row in transfer:
            if row["sign"] not in (0, 1) or row["over"] not in (0, 1) or row["count"] not in range(9):
                raise PlotError(f"{model}/{corner} transfer.csv: sign, count or over out of range in {row}")
        thresholds = read_table(model_file(model, corner, "thresholds.csv"), ("count", "input_ps"))
        for row in thresholds:
            if row["count"] not in range(1, 9) or row["input_ps"] == 0:
                raise PlotError(f"{model}/{corner} thresholds.csv: count or input out of range in {row}")
        keys = sorted((int(row["count"]), row["input_ps"] > 0) for row in thresholds)
        if keys != sorted((count, side) for count in range(1, 9) for side in (False, True)):
            raise PlotError(f"{model}/{corner} thresholds.csv: expected counts 1 to 8 once for each sign, "
                            f"found {keys}")
        records[corner] = (transfer, thresholds)
    spread = read_table(os.path.join(model, "offset_spread.csv"), ("sample", "offset_ps"))
    return records, [row["offset_ps"] for row in spread]


# PLOTS
def plot_transfer(points, run, target):
    figure, (transfer, residual) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    for corner in CORNERS:
        pairs = points[corner]
        positive = [pair for pair in pairs if pair[0] > 0]
        negative = [pair for pair in pairs if pair[0] < 0]
        result = fit_both(positive, negative)
        transfer.plot([x for x, _ in pairs], [y for _, y in pairs], "o", markersize=3,
                      label=f"{corner}, gain {result['gain_pos']:.1f} / {result['gain_neg']:.1f}")
        colour = transfer.lines[-1].get_color()
        for side in (positive, [(-x, -y) for x, y in negative]):
            side = sorted(side)
            slope, intercept = line([x for x, _ in side], [y for _, y in side])
            residual.plot([x for x, _ in side], [(y - slope * x - intercept) / slope for x, y in side],
                          "-o", markersize=3, color=colour)
    transfer.set_xlabel("input (ps, INA leading positive)")
    transfer.set_ylabel("output interval (ns)")
    transfer.legend(fontsize=7)
    residual.set_xlabel("input magnitude (ps), both signs")
    residual.set_ylabel("residual at the input (ps)")
    for limit in (NONLINEARITY_PS, -NONLINEARITY_PS):
        residual.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    for axes in (transfer, residual):
        axes.grid(True, alpha=0.3)
    figure.suptitle(f"Gain bench, ramp core extracted, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def plot_offset(samples, model_samples, run, model_run, target):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    everything = samples + (model_samples or []) + [-OFFSET_LIMIT_PS, OFFSET_LIMIT_PS]
    low, high = 2 * math.floor(min(everything) / 2) - 1, 2 * math.ceil(max(everything) / 2) + 1
    edges = list(range(low, high + 1, 2))
    mean, sigma = statistics.mean(samples), statistics.stdev(samples)
    axes.hist(samples, bins=edges, alpha=0.6,
              label=f"offset bench, {len(samples)} samples: mean {mean:.2f}, sigma {sigma:.2f} ps")
    title = f"Offset bench at tt, {run}"
    if model_samples:
        model_mean, model_sigma = statistics.mean(model_samples), statistics.stdev(model_samples)
        axes.hist(model_samples, bins=edges, histtype="step", linewidth=1.5,
                  label=f"model, {len(model_samples)} samples: mean {model_mean:.2f}, sigma {model_sigma:.2f} ps")
        title += f"\nmodel: {model_run}"
    axes.axvline(mean - 3 * sigma, color="C0", linestyle=":", linewidth=1, label="bench mean -/+ 3 sigma")
    axes.axvline(mean + 3 * sigma, color="C0", linestyle=":", linewidth=1)
    axes.axvline(-OFFSET_LIMIT_PS, color="grey", linestyle="--", linewidth=0.8, label="limit")
    axes.axvline(OFFSET_LIMIT_PS, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(0, axes.get_ylim()[1] * 1.5)
    axes.set_xlabel("input-referred offset (ps)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, alpha=0.3)
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def plot_thresholds(records, model_run, target):
    figure, axes = plt.subplots(figsize=(7, 3.6))
    ideal = [-250.0, 250.0]
    axes.plot(ideal, [GAIN * x / 1000.0 / CLOCK_PERIOD_NS for x in ideal], color="grey", linestyle="--",
              linewidth=0.8, label="64 times the input over 2 ns")
    for corner in CORNERS:
        transfer, thresholds = records[corner]
        transfer = sorted(transfer, key=lambda row: row["input_ps"])
        signed = [row["count"] if row["sign"] == 1 else -row["count"] for row in transfer]
        axes.step([row["input_ps"] for row in transfer], signed, where="post", linewidth=1, label=corner)
        axes.plot([row["input_ps"] for row in thresholds],
                  [math.copysign(row["count"], row["input_ps"]) for row in thresholds],
                  "o", markersize=3, color=axes.lines[-1].get_color())
    axes.set_xlabel("input (ps, INA leading positive)")
    axes.set_ylabel("COUNT, negative when SIGN is 0")
    axes.set_yticks(range(-8, 9, 2))
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, alpha=0.3)
    axes.set_title(f"Count thresholds from the model, {model_run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run and the model records.")
    parser.add_argument("build", help="the run's build/signoff folder, holding putax/")
    parser.add_argument("run", help="the sign-off run's name, printed on each plot")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--model", help="the model records folder, for example build/studies/model")
    source.add_argument("--signoff-only", action="store_true",
                        help="draw the transfer and the offset from the sign-off run alone")
    parser.add_argument("--model-run", help="the model records' run, if another than the sign-off run")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNG files")
    arguments = parser.parse_args()
    model_run = arguments.model_run or arguments.run

    # Every input is read before the first plot is drawn, so a failure leaves no mixed set.
    try:
        points = transfer_points(arguments.build)
        samples = offset_samples(arguments.build)
        low, high = offset_bounds(arguments.build)
        mean, sigma = statistics.mean(samples), statistics.stdev(samples)
        if abs(mean - 3 * sigma - low) > 0.01 or abs(mean + 3 * sigma - high) > 0.01:
            raise PlotError(f"offset logs give {mean - 3 * sigma:.3f} to {mean + 3 * sigma:.3f} ps, "
                            f"values.csv {low:.3f} to {high:.3f} ps")
        records, model_samples = model_records(arguments.model) if arguments.model else (None, None)
        plot_transfer(points, arguments.run, os.path.join(arguments.out, "transfer.png"))
        plot_offset(samples, model_samples, arguments.run, model_run, os.path.join(arguments.out, "offset.png"))
        if records:
            plot_thresholds(records, model_run, os.path.join(arguments.out, "thresholds.png"))
    except (PlotError, FitError) as error:
        sys.exit(f"plot_datasheet.py: {error}")


if __name__ == "__main__":
    main()
