"""Integrals of one-sided noise spectra from ngspice's .noise."""
import math

BOLTZMANN = 1.380649e-23

# Above this many periods of the sine kernel the kernel is replaced by its mean.
AVERAGED_PERIODS = 64
STEPS_PER_PERIOD = 16
MAX_RATIO = 1.05


class NoiseError(ValueError):
    pass


def read_wrdata(text, vectors):
    """Frequencies and one column per vector from ngspice's wrdata output."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise NoiseError(f"not a number in wrdata line: {line.strip()!r}")
        if len(values) != 2 * vectors:
            raise NoiseError(f"expected {2 * vectors} columns, got {len(values)}")
        if any(values[2 * k] != values[0] for k in range(vectors)):
            raise NoiseError("vectors are on different frequencies")
        rows.append(values)
    if len(rows) < 2:
        raise NoiseError("a spectrum needs at least two points")
    freq = [row[0] for row in rows]
    columns = [[row[2 * k + 1] for row in rows] for k in range(vectors)]
    return freq, columns


def _checked(freq, density):
    if len(freq) != len(density):
        raise NoiseError("frequencies and densities differ in length")
    if len(freq) < 2:
        raise NoiseError("a spectrum needs at least two points")
    for f, s in zip(freq, density):
        if not (math.isfinite(f) and math.isfinite(s)):
            raise NoiseError("spectrum is not finite")
        if f <= 0 or s < 0:
            raise NoiseError(f"bad spectrum point {f} Hz, {s}")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise NoiseError("frequencies do not increase")
    return [float(f) for f in freq], [float(s) for s in density]


def _power_law(f0, s0, f1, s1):
    """Density between two points, straight on log-log axes."""
    if s0 <= 0 or s1 <= 0:
        return lambda f: s0 + (s1 - s0) * (f - f0) / (f1 - f0)
    exponent = math.log(s1 / s0) / math.log(f1 / f0)
    return lambda f: s0 * (f / f0) ** exponent


def band_power(freq, density):
    """Integral of a power density over the swept band, exact for power laws."""
    freq, density = _checked(freq, density)
    total = 0.0
    for f0, s0, f1, s1 in zip(freq, density, freq[1:], density[1:]):
        if s0 <= 0 or s1 <= 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        exponent = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return total


def _simpson(function, low, high, steps):
    steps = 2 * max(2, (steps + 1) // 2)
    width = (high - low) / steps
    inner = sum((4 if k % 2 else 2) * function(low + k * width) for k in range(1, steps))
    return width / 3 * (function(low) + inner + function(high))


def _weighted(freq, density, kernel, mean_kernel, period):
    """Integral of density times an oscillating kernel whose period in f is given."""
    freq, density = _checked(freq, density)
    averaged_from = AVERAGED_PERIODS * period
    total = 0.0
    for f0, s0, f1, s1 in zip(freq, density, freq[1:], density[1:]):
        shape = _power_law(f0, s0, f1, s1)

        # fine steps where the kernel still oscillates
        if f0 < averaged_from:
            top = min(f1, averaged_from)
            pieces = max(1, math.ceil(math.log(top / f0) / math.log(MAX_RATIO)))
            edges = [f0 * (top / f0) ** (k / pieces) for k in range(pieces + 1)]
            for low, high in zip(edges, edges[1:]):
                total += _simpson(lambda f: shape(f) * kernel(f), low, high,
                                  math.ceil((high - low) / period * STEPS_PER_PERIOD))
            f0 = top

        # log steps on the mean kernel above
        if f1 > f0:
            steps = 16
            ratio = (f1 / f0) ** (1 / steps)
            points = [f0 * ratio ** k for k in range(steps + 1)]
            values = [shape(f) * mean_kernel(f) * f for f in points]
            step = math.log(ratio)
            total += step * (sum(values) - 0.5 * (values[0] + values[-1]))
    return total


def window_variance(freq, density, window):
    """Variance of the integral of a noise over a window of the given length."""
    if not window > 0:
        raise NoiseError("window must be positive")
    return _weighted(freq, density,
                     lambda f: (math.sin(math.pi * f * window) / (math.pi * f)) ** 2,
                     lambda f: 0.5 / (math.pi * f) ** 2,
                     1 / window)


def difference_variance(freq, density, delay):
    """Variance of the change of a noise over the given delay."""
    if not delay > 0:
        raise NoiseError("delay must be positive")
    return _weighted(freq, density,
                     lambda f: 4 * math.sin(math.pi * f * delay) ** 2,
                     lambda f: 2.0,
                     1 / delay)
