#!/usr/bin/env python3
"""Draws doc/transfer.png from the gain bench logs of a sign-off run."""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.getcwd())
from putax.fit import fit_both, line  # noqa: E402

POINT = re.compile(r"^# input ([+-]\d+) ps\s+at the pins \S+ ps\s+output ([+-][\d.]+) ns")
FIT_INPUTS_PS = (10, 20, 40, 70, 100, 130, 160, 200)
CORNERS = ["tt", "ss_cold", "ff_hot"]


def points(log_path):
    with open(log_path) as handle:
        found = [POINT.match(text) for text in handle]
    pairs = [(float(match.group(1)), float(match.group(2))) for match in found
             if match and abs(float(match.group(1))) in FIT_INPUTS_PS]
    if not pairs:
        raise SystemExit(f"no transfer points in {log_path}")
    return pairs


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/putax/spec/gain"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/transfer.png"
    figure, (transfer, residual) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        pairs = points(os.path.join(run, corner, "command.log"))
        positive = [pair for pair in pairs if pair[0] > 0]
        negative = [pair for pair in pairs if pair[0] < 0]
        result = fit_both(positive, negative)
        transfer.plot([x for x, _ in pairs], [y for _, y in pairs], "o", markersize=3,
                      label=f"{corner}, gain {result['gain_pos']:.1f}")
        for side in (positive, [(-x, -y) for x, y in negative]):
            slope, intercept = line([x for x, _ in side], [y for _, y in side])
            residual.plot([x for x, _ in side], [(y - slope * x - intercept) / slope for x, y in side],
                          "-o", markersize=3, color=transfer.lines[-1].get_color())
    transfer.set_xlabel("input (ps, A leading positive)")
    transfer.set_ylabel("output interval (ns)")
    transfer.grid(True, alpha=0.3)
    transfer.legend(fontsize=8)
    residual.set_xlabel("input magnitude (ps)")
    residual.set_ylabel("residual, input-referred (ps)")
    residual.axhline(2.0, color="grey", linestyle="--", linewidth=0.8)
    residual.axhline(-2.0, color="grey", linestyle="--", linewidth=0.8)
    residual.grid(True, alpha=0.3)
    figure.suptitle("Putax transfer with the ramp core extracted (gain bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main()
