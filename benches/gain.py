#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())
from benches.deck import core_deck, environment, run  # noqa: E402
from putax.fit import FitError, fit_both, fit_zero  # noqa: E402
from putax.frames import intervals, pin_intervals  # noqa: E402

INPUTS_PS = [10, 20, 40, 70, 100, 130, 160, 200]
ZERO_INPUTS_PS = [5, 10, 20]
SETTLE_PS = 100


def simulate(sign, env, root):
    """One back-to-back run per sign; the first frame only settles the circuit."""
    steps = [5] + INPUTS_PS
    inputs = [sign * SETTLE_PS] + [sign * dt for dt in steps]
    deck = core_deck(f"gain, {'A' if sign > 0 else 'B'} leading", env, root, inputs)
    path = os.path.join(env["SIGNOFF_DIR"], f"gain_{'pos' if sign > 0 else 'neg'}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = run(path)
    frames = range(1, len(inputs))
    return list(zip(inputs[1:], pin_intervals(log, frames), intervals(log, frames)))


def main():
    env = environment()
    root = os.getcwd()
    with ThreadPoolExecutor(2) as pool:
        positive, negative = pool.map(lambda sign: simulate(sign, env, root), [1, -1])
    for dt, pins, out in positive + negative:
        print(f"# input {dt:+.0f} ps  at the pins {pins:+.3f} ps  output {out:+.4f} ns")
    try:
        result = fit_both([(dt, out) for dt, _, out in positive if abs(dt) in INPUTS_PS],
                          [(dt, out) for dt, _, out in negative if abs(dt) in INPUTS_PS])
        zero = fit_zero([(pins, out) for dt, pins, out in positive + negative if abs(dt) in ZERO_INPUTS_PS])
    except FitError as error:
        raise SystemExit(f"gain fit failed: {error}")
    print(f"gain_pos = {result['gain_pos']:.4f}")
    print(f"gain_neg = {result['gain_neg']:.4f}")
    print(f"inl_pct = {result['inl_pct']:.4f}")
    print(f"offset_pos_ps = {result['offset_pos_ps']:.3f}")
    print(f"offset_neg_ps = {result['offset_neg_ps']:.3f}")
    print(f"gain_zero = {zero['gain_zero']:.4f}")
    print(f"zero_offset_ps = {zero['zero_offset_ps']:.3f}")


if __name__ == "__main__":
    main()
