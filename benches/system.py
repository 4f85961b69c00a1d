#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import cosim
from cosim import BenchError, frame_start, pair

sys.path.insert(0, os.getcwd())
from benches.blocks import BlockError, run_blocks  # noqa: E402
from benches.blocks import environment as block_environment  # noqa: E402
from putax.model import Model, ModelError  # noqa: E402

SETTLE = 80
IDEAL = [20, -20, 80, -80, 180, -180]
FOLLOW = 80
WRONG_PHASE = 30000    # input edges this far into the free-running frame before SYNC


def edges(frames):
    """Absolute A and B edge times for a list of in-frame (a, b) times, None for a missing edge."""
    ina, inb = [], []
    for index, (a, b) in enumerate(frames):
        if a is not None:
            ina.append(frame_start(index) + a)
        if b is not None:
            inb.append(frame_start(index) + b)
    return ina, inb


def ideal_deck(bench, vvp):
    frames = [pair(SETTLE)] + [pair(dt) for dt in IDEAL]
    ina, inb = edges(frames)
    stop = frame_start(len(frames) - 1) + cosim.FRAME - 1000
    return cosim.deck(bench, vvp, "system_ideal", ina, inb, stop), stop, ina, inb


SPECIAL = [
    ("0.5 ns", pair(500)),
    ("5 ns", pair(5000)),
    ("missing edge", (cosim.EDGE_IN_FRAME, None)),
    ("edge in precharge", (cosim.EDGE_IN_FRAME, 3000)),
]


def special_deck(bench, vvp):
    frames = [pair(SETTLE)]
    for _, case in SPECIAL:
        frames += [case, pair(FOLLOW)]
    ina, inb = edges(frames)
    stop = frame_start(len(frames) - 1) + cosim.FRAME - 1000
    return cosim.deck(bench, vvp, "system_special", ina, inb, stop), stop, ina, inb


# SYNC CASE
# The inputs run at 20 MS/s with their edges 30 ns into the free-running frame.
# SYNC rises 15 ns before the third pair of edges, and the frame restarts on the
# third CLK edge after it.
SYNC_BEFORE = 2
SYNC_INPUTS = [SETTLE, SETTLE, 80, -80, 180]


def sync_timing():
    edge_times = [frame_start(index) + WRONG_PHASE for index in range(len(SYNC_INPUTS))]
    sync = edge_times[SYNC_BEFORE] - cosim.SYNC_TO_EDGES
    next_clock = cosim.FIRST_FRAME + cosim.CLOCK_PERIOD * (1 + (sync - cosim.FIRST_FRAME) // cosim.CLOCK_PERIOD)
    restart = next_clock + 2 * cosim.CLOCK_PERIOD
    return edge_times, sync, restart


def sync_deck(bench, vvp):
    edge_times, sync, restart = sync_timing()
    ina = [time + pair(dt)[0] - cosim.EDGE_IN_FRAME for time, dt in zip(edge_times, SYNC_INPUTS)]
    inb = [time + pair(dt)[1] - cosim.EDGE_IN_FRAME for time, dt in zip(edge_times, SYNC_INPUTS)]
    frames_after = len(SYNC_INPUTS) - SYNC_BEFORE
    stop = restart + (frames_after - 1) * cosim.FRAME + cosim.FRAME - 1000
    return cosim.deck(bench, vvp, "system_sync", ina, inb, stop, sync=sync), stop, ina, inb


def model_right(reading, expected, dt):
    """True when a normal frame reads the right sign and a count within one of the model's."""
    if reading is None or reading[1] is None:
        return False
    _, sign, count, _ = reading
    return sign == (1 if dt > 0 else 0) and abs(count - expected.count) <= 1


def describe_model(reading):
    return f"model sign {reading.sign}, count {reading.count}, over {reading.over}"


def main():
    bench = cosim.setup()
    vvp = cosim.build_sequencer(bench)
    decks = [ideal_deck(bench, vvp), special_deck(bench, vvp), sync_deck(bench, vvp)]

    # The model's block runs share the two simulation slots with the decks.
    try:
        with ThreadPoolExecutor(max_workers=cosim.MAX_PARALLEL) as pool:
            runs = [pool.submit(cosim.simulate, path, stop) for path, stop, _, _ in decks]
            model = Model(run_blocks(block_environment(), pool))
            logs = [run.result() for run in runs]
    except (BlockError, ModelError) as error:
        raise BenchError(f"model: {error}")
    ideal, special, synced = (cosim.readings(cosim.read_vcd(path[:-3] + ".vcd")) for path, _, _, _ in decks)

    # The sources are exact. What the pins show beyond them is kickback from the IP into its drivers.
    input_error = max(cosim.input_error(log, ina, inb) for log, (_, _, ina, inb) in zip(logs, decks))
    print(f"input interval at the IP pins differs from the sources by up to {input_error:.2f} ps")

    # IDEAL INPUTS
    print(cosim.describe(f"settle frame, {SETTLE:+d} ps", cosim.reading_for(ideal, frame_start(0))))
    ideal_errors = 0
    model_errors = 0
    for index, dt in enumerate(IDEAL, start=1):
        reading = cosim.reading_for(ideal, frame_start(index))
        expected = model.reading(*pair(dt))
        right = cosim.converts_right(reading, dt)
        agrees = model_right(reading, expected, dt)
        ideal_errors += not right
        model_errors += not agrees
        print(cosim.describe(f"frame {index}, {dt:+d} ps, ideal count {cosim.model_count(dt):.2f}, "
                             f"{describe_model(expected)}", reading)
              + ("" if right else ", wrong") + ("" if agrees else ", off the model"))

    # SPECIAL CASES
    special_errors = 0
    for number, (label, _) in enumerate(SPECIAL):
        case = cosim.reading_for(special, frame_start(1 + 2 * number))
        follow = cosim.reading_for(special, frame_start(2 + 2 * number))
        over_right = case is not None and case[3] == 1
        follow_right = cosim.converts_right(follow, FOLLOW)
        special_errors += not (over_right and follow_right)
        print(cosim.describe(f"{label}, {describe_model(model.reading(*SPECIAL[number][1]))}", case)
              + ("" if over_right else ", OVER missing"))
        print(cosim.describe(f"{FOLLOW:+d} ps after {label}", follow) + ("" if follow_right else ", wrong"))

    # SYNC
    _, sync, restart = sync_timing()
    print(f"SYNC at {sync / 1000:.3f} ns, frame expected to restart at {restart / 1000:.3f} ns")
    for index in range(SYNC_BEFORE):
        reading = cosim.reading_for(synced, frame_start(index))
        print(cosim.describe(f"frame {index} before SYNC, edges at {WRONG_PHASE / 1000:.0f} ns", reading))
    sync_errors = 0
    for number, dt in enumerate(SYNC_INPUTS[SYNC_BEFORE:]):
        reading = cosim.reading_for(synced, restart + number * cosim.FRAME)
        right = cosim.converts_right(reading, dt)
        sync_errors += not right
        print(cosim.describe(f"frame {number} after SYNC, {dt:+d} ps", reading) + ("" if right else ", wrong"))

    print(f"ideal_errors = {ideal_errors}")
    print(f"model_errors = {model_errors}")
    print(f"special_errors = {special_errors}")
    print(f"sync_errors = {sync_errors}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        cosim.fail(str(error))
