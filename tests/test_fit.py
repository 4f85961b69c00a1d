import csv
from pathlib import Path

import pytest

from putax.fit import FULL_SCALE_OUTPUT_NS, FitError, fit_both, fit_sign, fit_zero
from putax.frames import intervals, pin_intervals

CASES = Path(__file__).parent / "cases"
INPUTS = [10, 20, 40, 70, 100, 130, 160, 200]


def load(name):
    with open(CASES / name) as handle:
        rows = list(csv.DictReader(handle))
    positive = [(row["input_ps"], row["output_ns"]) for row in rows if float(row["input_ps"]) > 0]
    negative = [(row["input_ps"], row["output_ns"]) for row in rows if float(row["input_ps"]) < 0]
    return ([(float(x), float(y)) for x, y in positive], [(float(x), float(y)) for x, y in negative])


def outlier_residual(bump, x_bumped):
    # least-squares residual left at a single displaced point: bump * (1 - leverage)
    mean = sum(INPUTS) / len(INPUTS)
    sxx = sum((x - mean) ** 2 for x in INPUTS)
    leverage = 1 / len(INPUTS) + (x_bumped - mean) ** 2 / sxx
    return bump * (1 - leverage)


# KNOWN LINES
def test_known_slope_and_offset():
    result = fit_both(*load("linear_64.csv"))
    assert result["gain_pos"] == pytest.approx(64.0, abs=1e-6)
    assert result["gain_neg"] == pytest.approx(64.0, abs=1e-6)
    assert result["offset_pos_ps"] == pytest.approx(0.15625, abs=1e-6)
    assert result["offset_neg_ps"] == pytest.approx(-0.15625, abs=1e-6)
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-6)


def test_factor_of_two_is_seen():
    positive, negative = load("linear_64.csv")
    doubled = [(x, 2 * y) for x, y in positive]
    result = fit_both(doubled, negative)
    assert result["gain_pos"] == pytest.approx(128.0, abs=1e-6)
    assert result["gain_neg"] == pytest.approx(64.0, abs=1e-6)


def test_full_scale_is_nominal_gain_times_200_ps():
    assert FULL_SCALE_OUTPUT_NS == pytest.approx(12.8)


# SIGNS AND EDGES
def test_swapped_signs_fail():
    positive, negative = load("linear_64.csv")
    with pytest.raises(FitError):
        fit_both(negative, positive)


def test_swapped_edges_fail():
    positive, negative = load("linear_64.csv")
    swapped = [(x, -y) for x, y in positive]
    with pytest.raises(FitError):
        fit_both(swapped, negative)


def test_interval_sign_follows_the_first_comparator():
    text = "fa_1 = 1.0e-08\nfb_1 = 1.5e-08\nfa_2 = 2.0e-08\nfb_2 = 1.9e-08\n"
    assert intervals(text, [1, 2]) == pytest.approx([5.0, -1.0])


# WORST OF BOTH SIGNS, IN BOTH ORDERS
def test_worst_sign_taken_when_a_leading_is_worse():
    result = fit_both(*load("bent_pos.csv"))
    expected = 100 * outlier_residual(0.128, 100) / FULL_SCALE_OUTPUT_NS
    assert result["inl_pct"] == pytest.approx(expected, rel=1e-3)
    assert result["inl_pct"] == pytest.approx(0.8727, abs=1e-3)


def test_worst_sign_taken_when_b_leading_is_worse():
    result = fit_both(*load("bent_neg.csv"))
    expected = 100 * outlier_residual(0.128, 100) / FULL_SCALE_OUTPUT_NS
    assert result["inl_pct"] == pytest.approx(expected, rel=1e-3)


def test_smaller_bend_alone_gives_half():
    positive, negative = load("bent_pos.csv")
    straight_positive, _ = load("linear_64.csv")
    result = fit_both(straight_positive, negative)
    assert result["inl_pct"] == pytest.approx(100 * outlier_residual(0.064, 100) / FULL_SCALE_OUTPUT_NS, rel=1e-3)


# MISSING OR GARBLED INPUT
def test_garbled_output_fails():
    with open(CASES / "garbled.csv") as handle:
        rows = list(csv.DictReader(handle))
    positive = [(row["input_ps"], row["output_ns"]) for row in rows if float(row["input_ps"]) > 0]
    negative = [(row["input_ps"], row["output_ns"]) for row in rows if float(row["input_ps"]) < 0]
    with pytest.raises(FitError):
        fit_both(positive, negative)


def test_missing_sign_fails():
    positive, _ = load("linear_64.csv")
    with pytest.raises(FitError):
        fit_both(positive, [])


def test_too_few_points_fail():
    with pytest.raises(FitError):
        fit_sign([10, 20], [0.64, 1.28])


def test_missing_comparator_edge_fails():
    with pytest.raises(FitError):
        intervals("fa_1 = 1.0e-08\n", [1])


def test_garbled_edge_time_fails():
    with pytest.raises(FitError):
        intervals("fa_1 = 1.0e-08\nfb_1 = nan-ish\n", [1])


def test_non_finite_output_fails():
    with pytest.raises(FitError):
        fit_sign([10, 20, 40], [0.64, float("nan"), 2.56])


# GAIN THROUGH ZERO
def zero_points(gain, offset_ps=0.0, intercepts_ps=(0.0, 0.0)):
    points = []
    for dt in (5, 10, 20):
        points.append((dt, gain * (dt + offset_ps + intercepts_ps[0]) / 1000))
        points.append((-dt, gain * (-dt + offset_ps - intercepts_ps[1]) / 1000))
    return points


def test_zero_fit_known_line():
    result = fit_zero(zero_points(64.0, offset_ps=0.5))
    assert result["gain_zero"] == pytest.approx(64.0, abs=1e-9)
    assert result["zero_offset_ps"] == pytest.approx(0.5, abs=1e-9)


def test_zero_fit_sees_a_factor_of_two():
    assert fit_zero(zero_points(128.0))["gain_zero"] == pytest.approx(128.0, abs=1e-9)


def test_zero_fit_turns_a_per_sign_intercept_into_slope():
    # 1 ps added away from zero on each sign raises the slope by 6.7% per ps (R15)
    result = fit_zero(zero_points(64.0, intercepts_ps=(1.0, 1.0)))
    assert result["gain_zero"] / 64.0 - 1 == pytest.approx(0.0667, abs=1e-3)


def test_zero_fit_needs_both_signs():
    with pytest.raises(FitError):
        fit_zero([(5, 0.32), (10, 0.64), (20, 1.28)])


def test_zero_fit_rejects_swapped_comparators():
    swapped = [(x, -y) for x, y in zero_points(64.0)]
    with pytest.raises(FitError):
        fit_zero(swapped)


def test_zero_fit_keeps_a_point_read_with_the_other_sign():
    # an offset of 6 ps puts the -5 ps point on the positive side
    result = fit_zero(zero_points(64.0, offset_ps=6.0))
    assert result["gain_zero"] == pytest.approx(64.0, abs=1e-9)
    assert result["zero_offset_ps"] == pytest.approx(6.0, abs=1e-9)


def test_pin_intervals_signed_by_the_first_edge():
    text = "ina_1 = 1.0e-08\ninb_1 = 1.002e-08\nina_2 = 6.00005e-08\ninb_2 = 6.0e-08\n"
    assert pin_intervals(text, [1, 2]) == pytest.approx([20.0, -0.5])


def test_pin_intervals_missing_or_garbled_fail():
    with pytest.raises(FitError):
        pin_intervals("ina_1 = 1.0e-08\n", [1])
    with pytest.raises(FitError):
        pin_intervals("ina_1 = 1.0e-08\ninb_1 = garbled\n", [1])


def test_small_input_read_with_the_other_sign_is_kept():
    # an offset of -15 ps puts the 10 ps point below zero; the gain is still 64
    inputs = [10, 20, 40, 70, 100, 130, 160, 200]
    result = fit_sign(inputs, [64.0 * (x - 15.0) / 1000 for x in inputs])
    assert result["gain"] == pytest.approx(64.0, abs=1e-9)
    assert result["offset_ps"] == pytest.approx(-15.0, abs=1e-9)
