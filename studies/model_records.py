#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys

sys.path.insert(0, os.getcwd())
from benches.blocks import BlockError, environment, run_blocks  # noqa: E402
from putax.fit import FitError  # noqa: E402
from putax.model import Model, ModelError, pair  # noqa: E402

TRANSFER_POINTS = 1000
TRANSFER_SPAN_PS = 250.0
COUNTS = range(1, 9)
SEARCH_STEP_PS = 0.5
SEARCH_LIMIT_PS = 1000.0
RESOLUTION_PS = 0.01


def transfer(model):
    rows = []
    for index in range(TRANSFER_POINTS):
        dt = -TRANSFER_SPAN_PS + 2 * TRANSFER_SPAN_PS * index / (TRANSFER_POINTS - 1)
        reading = model.reading(*pair(dt))
        rows.append((f"{dt:.4f}", f"{model.output_ns(dt):.5f}", reading.sign, reading.count, reading.over))
    return rows


def first_input(model, count, sign):
    """Smallest lead (ps, signed) at which the model's count reaches COUNT, or None within the search."""
    def reached(lead):
        reading = model.reading(*pair(sign * lead))
        return reading.count >= count and reading.sign == (1 if sign > 0 else 0)

    low, lead = 0.0, SEARCH_STEP_PS
    while lead <= SEARCH_LIMIT_PS and not reached(lead):
        low, lead = lead, lead + SEARCH_STEP_PS
    if lead > SEARCH_LIMIT_PS:
        return None
    high = lead
    while high - low > RESOLUTION_PS:
        middle = (low + high) / 2
        low, high = (low, middle) if reached(middle) else (middle, high)
    return sign * high


def thresholds(model):
    rows = []
    for sign in (1, -1):
        for count in COUNTS:
            lead = first_input(model, count, sign)
            rows.append((count, "" if lead is None else f"{lead:.2f}"))
    return rows


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def records():
    env = environment()
    model = Model(run_blocks(env))
    folder = env["SIGNOFF_DIR"]
    write(os.path.join(folder, "transfer.csv"), ["input_ps", "output_ns", "sign", "count", "over"], transfer(model))
    write(os.path.join(folder, "thresholds.csv"), ["count", "input_ps"], thresholds(model))
    fit = model.fit()
    print(f"# model from block runs at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, "
          f"transfer.csv and thresholds.csv in {folder}")
    print("# jitter_ps is an estimate from .noise, because ngspice has no periodic noise analysis")
    print(f"gain_pos = {fit['gain_pos']:.4f}")
    print(f"gain_neg = {fit['gain_neg']:.4f}")
    print(f"inl_pct = {fit['inl_pct']:.4f}")
    print(f"offset_ps = {model.offset_ps():.3f}")
    print(f"jitter_ps = {model.jitter_ps():.4f}")


def collect(folder, target):
    """offset_ps of every mismatch sample under FOLDER, into a CSV; a sample without it fails."""
    found = []
    for root, _, files in os.walk(folder):
        match = re.search(r"_sample_(\d+)$", root)
        if match and "command.log" in files:
            with open(os.path.join(root, "command.log")) as handle:
                value = re.search(r"^offset_ps = (\S+)$", handle.read(), re.MULTILINE)
            if not value:
                raise SystemExit(f"no offset_ps in {root}/command.log")
            found.append((int(match.group(1)), float(value.group(1))))
    if not found:
        raise SystemExit(f"no sample runs under {folder}")
    found.sort()
    samples = [sample for sample, _ in found]
    if samples != list(range(1, len(samples) + 1)):
        raise SystemExit(f"samples missing under {folder}: found {samples}")
    write(target, ["sample", "offset_ps"], [(sample, f"{offset:.3f}") for sample, offset in found])
    print(f"{len(found)} samples into {target}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--collect", nargs=2, metavar=("FOLDER", "CSV"),
                        help="gather offset_ps of the sample runs under FOLDER into CSV")
    arguments = parser.parse_args()
    try:
        if arguments.collect:
            collect(*arguments.collect)
        else:
            records()
    except (BlockError, ModelError, FitError) as error:
        raise SystemExit(f"model records: {error}")


if __name__ == "__main__":
    main()
