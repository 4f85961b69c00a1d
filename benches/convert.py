#!/usr/bin/env python3
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import cosim  # noqa: E402
from cosim import BenchError, frame_start, pair  # noqa: E402
from benches.blocks import BlockError, run_blocks  # noqa: E402
from benches.blocks import environment as block_environment  # noqa: E402
from putax.model import Model, ModelError  # noqa: E402

SETTLE = 80
DEFAULT_INPUT = "100"
DEFAULT_CORNER = "tt"
LIMITS = "signoff/putax.limits.toml"

# Both edges must reach the IP between 8 and 12 ns into the frame, after
# precharge has released the ramp nodes and early enough for the slow ramp.
INPUT_WINDOW_PS = 2 * (cosim.EDGE_IN_FRAME - 8000)


class InputError(Exception):
    pass


def requested_input(environ):
    """The input interval in ps from PUTAX_INPUT_PS, positive when A leads."""
    text = environ.get("PUTAX_INPUT_PS", DEFAULT_INPUT).strip()
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"PUTAX_INPUT_PS={text!r} is not a number of picoseconds")
    if not math.isfinite(value) or abs(value) > INPUT_WINDOW_PS:
        raise InputError(f"PUTAX_INPUT_PS={text} lies outside the frame, which takes "
                         f"-{INPUT_WINDOW_PS:.0f} to {INPUT_WINDOW_PS:.0f} ps")
    return value


def requested_corner(environ, root):
    """The corner from PUTAX_CORNER, one of those in the limits file."""
    name = environ.get("PUTAX_CORNER", DEFAULT_CORNER).strip()
    with open(os.path.join(root, LIMITS), "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        raise InputError(f"no corners in {LIMITS}")
    if name not in corners:
        raise InputError(f"PUTAX_CORNER={name!r} is not a corner; choose one of {', '.join(corners)}")
    return name


def convert(dt, bench):
    vvp = cosim.build_sequencer(bench)
    frames = [pair(SETTLE), pair(dt)]
    ina = [frame_start(index) + a for index, (a, _) in enumerate(frames)]
    inb = [frame_start(index) + b for index, (_, b) in enumerate(frames)]
    stop = frame_start(len(frames) - 1) + cosim.FRAME - 1000
    path = cosim.deck(bench, vvp, "convert", ina, inb, stop)
    cosim.simulate_all([(path, stop)])
    reading = cosim.reading_for(cosim.readings(cosim.read_vcd(path[:-3] + ".vcd")), frame_start(1))
    if reading is None or reading[1] is None:
        raise BenchError("no known reading at VALID in the converted frame")
    return reading




def main():
    root = os.getcwd()

    # With --check only the request is read, before anything is built.
    if "--check" in sys.argv[1:]:
        requested_input(os.environ)
        requested_corner(os.environ, root)
        return

    dt = requested_input(os.environ)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    bench = cosim.setup()
    # The model's block runs share the pool with the conversion, two simulations at most.
    with ThreadPoolExecutor(2) as pool:
        circuit = pool.submit(convert, dt, bench)
        model = Model(run_blocks(block_environment(), pool))
        _, sign, count, over = circuit.result()
    expected = model.reading(*pair(dt))

    print(f"input {dt:+g} ps at {corner}: circuit sign {sign}, count {count}, over {over}; "
          f"model sign {expected.sign}, count {expected.count}, over {expected.over}, "
          f"output {model.output_ns(dt):+.3f} ns")
    print(f"sign = {sign}")
    print(f"count = {count}")
    print(f"over = {over}")
    print(f"model_count = {expected.count}")


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        print(error, file=sys.stderr)
        sys.exit(2)
    except (BenchError, BlockError, ModelError) as error:
        cosim.fail(str(error))
