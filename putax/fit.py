"""Line fit of the time amplifier's transfer, one sign at a time."""
import math

FULL_SCALE_INPUT_PS = 200.0
NOMINAL_GAIN = 64.0
FULL_SCALE_OUTPUT_NS = NOMINAL_GAIN * FULL_SCALE_INPUT_PS / 1000.0


class FitError(ValueError):
    pass


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{what} is not a number: {value!r}")
    if not math.isfinite(number):
        raise FitError(f"{what} is not finite: {value!r}")
    return number


def line(inputs_ps, outputs_ns):
    """Least-squares slope and intercept of output against input."""
    if len(inputs_ps) != len(outputs_ns):
        raise FitError("inputs and outputs differ in length")
    if len(inputs_ps) < 3:
        raise FitError("a line needs at least three points")
    x = [_number(value, "input") for value in inputs_ps]
    y = [_number(value, "output") for value in outputs_ns]
    n = len(x)
    mean_x = sum(x) / n
    mean_y = sum(y) / n
    sxx = sum((a - mean_x) ** 2 for a in x)
    if sxx == 0:
        raise FitError("all inputs are equal")
    sxy = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def fit_sign(inputs_ps, outputs_ns):
    """Gain, input-referred offset and worst residual for one sign.

    Inputs and outputs are magnitudes: a positive input is the lead of the
    leading edge in ps, a positive output the lead of its comparator in ns.
    """
    for value in inputs_ps:
        if _number(value, "input") <= 0:
            raise FitError(f"input {value} ps is not a lead of this sign")
    # A small input can read with the other sign when the offset exceeds it,
    # so swapped edges are caught by the slope, not by each point.
    slope, intercept = line(inputs_ps, outputs_ns)
    gain = slope * 1000.0
    if gain <= 0:
        raise FitError("output falls as the input grows (swapped edges or comparators)")
    residuals = [y - (slope * x + intercept) for x, y in zip(inputs_ps, outputs_ns)]
    return {
        "gain": gain,
        "offset_ps": intercept / slope,
        "worst_ns": max(abs(r) for r in residuals),
    }


def fit_both(positive, negative):
    """Fit each sign of a signed transfer.

    positive and negative are lists of (input_ps, output_ns) with A leading
    taken as positive on both axes. Nonlinearity is the worse sign's largest
    residual in percent of full-scale output.
    """
    if not positive or not negative:
        raise FitError("both signs are needed")
    pos = fit_sign([x for x, _ in positive], [y for _, y in positive])
    neg = fit_sign([-_number(x, "input") for x, _ in negative], [-_number(y, "output") for _, y in negative])
    worst = max(pos["worst_ns"], neg["worst_ns"])
    return {
        "gain_pos": pos["gain"],
        "gain_neg": neg["gain"],
        "offset_pos_ps": pos["offset_ps"],
        "offset_neg_ps": neg["offset_ps"],
        "inl_pct": 100.0 * worst / FULL_SCALE_OUTPUT_NS,
    }


def fit_zero(points):
    """Gain through zero: one line over small inputs of both signs.

    points are (input_ps, output_ns) with A leading positive on both axes,
    the input taken at the IP pins. Both signs must be present, because a
    per-sign intercept is what this fit exists to expose. A point may read
    with the other sign, since the offset can exceed the smallest input.
    """
    if not any(_number(x, "input") > 0 for x, _ in points) or not any(_number(x, "input") < 0 for x, _ in points):
        raise FitError("gain through zero needs inputs of both signs")
    slope, intercept = line([x for x, _ in points], [y for _, y in points])
    if slope <= 0:
        raise FitError("output falls as the input grows (swapped edges or comparators)")
    return {"gain_zero": slope * 1000.0, "zero_offset_ps": intercept / slope}
