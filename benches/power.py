#!/usr/bin/env python3
import re

import cosim
from cosim import BenchError, frame_start, pair

FRAMES = 4
INPUT = 80
MEASURED_FROM = 1    # the first frame settles and is left out


def measured(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError(f"{name} could not be measured")
    return float(match.group(1))


def main():
    bench = cosim.setup()
    vvp = cosim.build_sequencer(bench)

    ina = [frame_start(index) + pair(INPUT)[0] for index in range(FRAMES)]
    inb = [frame_start(index) + pair(INPUT)[1] for index in range(FRAMES)]
    start, stop = frame_start(MEASURED_FROM), frame_start(FRAMES)
    window = f"from={cosim.ps(start)} to={cosim.ps(stop)}"
    measures = f"meas tran ivdd avg i(VDD) {window}\nmeas tran vdd_level avg v(vdd) {window}"
    path = cosim.deck(bench, vvp, "power", ina, inb, stop, control=measures)
    log = cosim.simulate(path, stop)

    # The source current is negative while VDD delivers power.
    current = -measured(log, "ivdd")
    supply = measured(log, "vdd_level")
    if current <= 0:
        raise BenchError(f"VDD delivers no current ({current} A)")

    for index, reading in enumerate(cosim.readings(cosim.read_vcd(path[:-3] + ".vcd"))):
        print(cosim.describe(f"frame {index}, {INPUT:+d} ps", reading))
    print(f"mean VDD current {current * 1e6:.2f} uA from {start / 1000:.0f} ns to {stop / 1000:.0f} ns")
    print(f"analog_power_mw = {current * supply * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        cosim.fail(str(error))
