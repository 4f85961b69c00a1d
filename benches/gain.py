#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())
from benches.deck import core_deck, environment, run  # noqa: E402
from putax.fit import FitError, fit_both  # noqa: E402
from putax.frames import intervals  # noqa: E402

INPUTS_PS = [10, 20, 40, 70, 100, 130, 160, 200]
SETTLE_PS = 100


def simulate(sign, env, root):
    """One back-to-back run per sign; the first frame only settles the circuit."""
    inputs = [sign * SETTLE_PS] + [sign * dt for dt in INPUTS_PS]
    deck = core_deck(f"gain, {'A' if sign > 0 else 'B'} leading", env, root, inputs)
    path = os.path.join(env["SIGNOFF_DIR"], f"gain_{'pos' if sign > 0 else 'neg'}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = run(path)
    outputs = intervals(log, range(1, len(inputs)))
    return list(zip(inputs[1:], outputs))


def main():
    env = environment()
    root = os.getcwd()
    with ThreadPoolExecutor(2) as pool:
        positive, negative = pool.map(lambda sign: simulate(sign, env, root), [1, -1])
    for dt, out in positive + negative:
        print(f"# input {dt:+.0f} ps  output {out:+.4f} ns")
    try:
        result = fit_both(positive, negative)
    except FitError as error:
        raise SystemExit(f"gain fit failed: {error}")
    print(f"gain_pos = {result['gain_pos']:.4f}")
    print(f"gain_neg = {result['gain_neg']:.4f}")
    print(f"inl_pct = {result['inl_pct']:.4f}")
    print(f"offset_pos_ps = {result['offset_pos_ps']:.3f}")
    print(f"offset_neg_ps = {result['offset_neg_ps']:.3f}")


if __name__ == "__main__":
    main()
