#!/usr/bin/env python3
import os

import cosim
from cosim import BenchError, frame_start, pair

SETTLE = 80


def main():
    dt = int(os.environ.get("PUTAX_INPUT_PS", "100"))
    bench = cosim.setup()
    vvp = cosim.build_sequencer(bench)
    frames = [pair(SETTLE), pair(dt)]
    ina = [frame_start(index) + a for index, (a, _) in enumerate(frames)]
    inb = [frame_start(index) + b for index, (_, b) in enumerate(frames)]
    stop = frame_start(len(frames) - 1) + cosim.FRAME - 1000
    path = cosim.deck(bench, vvp, "convert", ina, inb, stop)
    cosim.simulate_all([(path, stop)])
    reading = cosim.reading_for(cosim.readings(cosim.read_vcd(path[:-3] + ".vcd")), frame_start(1))
    if reading is None:
        raise BenchError("no VALID strobe in the converted frame")
    print(cosim.describe(f"input {dt:+d} ps, model {cosim.model_count(dt):.2f}", reading))
    print(f"sign = {reading[1]}")
    print(f"count = {reading[2]}")
    print(f"over = {reading[3]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        cosim.fail(str(error))
