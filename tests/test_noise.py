import math

import pytest

from putax.noise import NoiseError, band_power, difference_variance, read_wrdata, window_variance

WINDOW = 25e-9


def sweep(start, stop, per_decade=20):
    decades = math.log10(stop / start)
    count = round(decades * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def lorentzian(freq, white, corner):
    return [white / (1 + (f / corner) ** 2) for f in freq]


# BAND POWER
def test_white_band():
    freq = sweep(1e3, 1e11)
    assert band_power(freq, [2e-24] * len(freq)) == pytest.approx(2e-24 * (1e11 - 1e3), rel=1e-9)


def test_flicker_band():
    freq = sweep(1e3, 1e11)
    assert band_power(freq, [3e-18 / f for f in freq]) == pytest.approx(3e-18 * math.log(1e8), rel=1e-9)


# WINDOWED INTEGRAL
def test_white_window_is_half_density_times_window():
    freq = sweep(1.0, 1e14)
    assert window_variance(freq, [4e-25] * len(freq), WINDOW) == pytest.approx(4e-25 * WINDOW / 2, rel=0.005)


def test_lorentzian_window():
    # integral of an Ornstein-Uhlenbeck noise of variance sigma2 and time constant tau
    white, corner = 1e-24, 10e6
    tau = 1 / (2 * math.pi * corner)
    sigma2 = white * corner * math.pi / 2
    expected = 2 * sigma2 * tau ** 2 * (WINDOW / tau - 1 + math.exp(-WINDOW / tau))
    freq = sweep(1.0, 1e14)
    variance = window_variance(freq, lorentzian(freq, white, corner), WINDOW)
    assert variance == pytest.approx(expected, rel=0.005)


# CHANGE OVER A DELAY
def test_lorentzian_difference():
    white, corner, delay = 1e-16, 1e6, 12.8e-9
    tau = 1 / (2 * math.pi * corner)
    sigma2 = white * corner * math.pi / 2
    freq = sweep(1.0, 1e14)
    expected = 2 * sigma2 * (1 - math.exp(-delay / tau))
    variance = difference_variance(freq, lorentzian(freq, white, corner), delay)
    assert variance == pytest.approx(expected, rel=0.005)


# BAD INPUT
def test_wrdata_columns():
    freq, (first, second) = read_wrdata(" 1e3 2e-8 1e3 3e-8\n 2e3 1e-8 2e3 4e-8\n", 2)
    assert freq == [1e3, 2e3]
    assert first == [2e-8, 1e-8]
    assert second == [3e-8, 4e-8]


@pytest.mark.parametrize("text", ["", " 1e3 2e-8\n", " 1e3 2e-8\n 2e3 nope\n", " 1e3 2e-8\n 2e3\n",
                                  " 1e3 2e-8 1e3 3e-8\n 2e3 1e-8 3e3 4e-8\n"])
def test_wrdata_garbled(text):
    with pytest.raises(NoiseError):
        read_wrdata(text, 2 if "3e-8" in text else 1)


@pytest.mark.parametrize("freq, density", [([1e3], [1e-20]), ([1e3, 2e3], [1e-20]),
                                           ([2e3, 1e3], [1e-20, 1e-20]), ([1e3, 2e3], [1e-20, -1e-20]),
                                           ([1e3, 2e3], [1e-20, math.nan])])
def test_bad_spectrum(freq, density):
    with pytest.raises(NoiseError):
        window_variance(freq, density, WINDOW)
    with pytest.raises(NoiseError):
        band_power(freq, density)
