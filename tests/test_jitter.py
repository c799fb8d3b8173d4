import math

import numpy as np
import pytest

from model.jitter import rms_jitter, sum_sources

CARRIER = 6.4e9


def close(value, expected, rel=1e-5):
    # jitter is near 1e-13 s, below the absolute floor of pytest.approx, so compare ratios only
    return math.isclose(value, expected, rel_tol=rel, abs_tol=0.0)


def flat_closed_form(level, f_low, f_high):
    return math.sqrt(2 * 10 ** (level / 10) * (f_high - f_low)) / (2 * math.pi * CARRIER)


def test_flat_known_answer():
    jitter = rms_jitter([1e4, 1e8], [-120.0, -120.0], CARRIER, 1e4, 1e8)
    assert close(jitter, math.sqrt(2e-12 * (1e8 - 1e4)) / (2 * math.pi * 6.4e9))
    assert close(jitter, flat_closed_form(-120.0, 1e4, 1e8))


def test_flat_with_inner_points_and_narrow_band():
    offsets = np.geomspace(1e3, 1e9, 13)
    jitter = rms_jitter(offsets, np.full(13, -120.0), CARRIER, 2.5e4, 3.3e7)
    assert close(jitter, flat_closed_form(-120.0, 2.5e4, 3.3e7))


def test_twenty_db_per_decade_known_answer():
    # L = -80 dBc/Hz at 10 kHz falling 20 dB a decade, so S(f) = 1e-8 (1e4 / f)^2
    offsets = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    levels = -80.0 - 20 * np.log10(offsets / 1e4)
    power = 1e-8 * 1e8 * (1 / 1e4 - 1 / 1e8)
    expected = math.sqrt(2 * power) / (2 * math.pi * CARRIER)
    assert close(rms_jitter(offsets, levels, CARRIER, 1e4, 1e8), expected)

    # only the two end points, so the slope comes from interpolation alone
    assert close(rms_jitter([1e4, 1e8], [-80.0, -160.0], CARRIER, 1e4, 1e8), expected)


def test_piecewise_known_answer():
    # flat -100 dBc/Hz to 1 MHz, then -20 dB a decade
    offsets = [1e4, 1e6, 1e8]
    power = 1e-10 * (1e6 - 1e4) + 1e-10 * 1e12 * (1 / 1e6 - 1 / 1e8)
    expected = math.sqrt(2 * power) / (2 * math.pi * CARRIER)
    assert close(rms_jitter(offsets, [-100.0, -100.0, -140.0], CARRIER, 1e4, 1e8), expected)


def test_three_db_is_caught():
    nominal = flat_closed_form(-120.0, 1e4, 1e8)
    doubled = rms_jitter([1e4, 1e8], [-120.0 + 10 * math.log10(2)] * 2, CARRIER, 1e4, 1e8)
    assert close(doubled, math.sqrt(2) * nominal)
    assert not close(doubled, nominal, rel=0.1)


def test_swapped_band_raises():
    with pytest.raises(ValueError):
        rms_jitter([1e4, 1e8], [-120.0, -120.0], CARRIER, 1e8, 1e4)
    with pytest.raises(ValueError):
        rms_jitter([1e4, 1e8], [-120.0, -120.0], CARRIER, 1e6, 1e6)


@pytest.mark.parametrize("offsets, levels, carrier, f_low, f_high", [
    ([1e4, 1e6, 1e5, 1e8], [-120.0] * 4, CARRIER, 1e4, 1e8),
    ([1e4, 1e6, 1e6, 1e8], [-120.0] * 4, CARRIER, 1e4, 1e8),
    ([1e4, math.nan, 1e8], [-120.0] * 3, CARRIER, 1e4, 1e8),
    ([1e4, 1e6, 1e8], [-120.0, math.nan, -120.0], CARRIER, 1e4, 1e8),
    ([-1e4, 1e6, 1e8], [-120.0] * 3, CARRIER, 1e4, 1e8),
    ([0.0, 1e6, 1e8], [-120.0] * 3, CARRIER, 1e4, 1e8),
    ([1e4, 1e8], [-120.0] * 3, CARRIER, 1e4, 1e8),
    ([1e4], [-120.0], CARRIER, 1e4, 1e4),
    ([1e4, 1e8], [-120.0] * 2, CARRIER, 1e3, 1e8),
    ([1e4, 1e8], [-120.0] * 2, CARRIER, 1e4, 1e9),
    ([1e4, 1e8], [-120.0] * 2, CARRIER, -1e4, 1e8),
    ([1e4, 1e8], [-120.0] * 2, CARRIER, 1e4, math.nan),
    ([1e4, 1e8], [-120.0] * 2, 0.0, 1e4, 1e8),
    ([1e4, 1e8], [-120.0] * 2, -CARRIER, 1e4, 1e8),
    ([1e4, 1e8], [-120.0] * 2, math.nan, 1e4, 1e8),
    ([[1e4, 1e8]], [[-120.0, -120.0]], CARRIER, 1e4, 1e8),
])
def test_garbled_input_raises(offsets, levels, carrier, f_low, f_high):
    with pytest.raises(ValueError):
        rms_jitter(offsets, levels, carrier, f_low, f_high)


def test_sum_of_sources():
    total = sum_sources({"oscillator": np.array([-120.0, -130.0]), "reference": np.array([-120.0, -140.0])})
    assert total == pytest.approx([-120.0 + 10 * math.log10(2), -130.0 + 10 * math.log10(1.1)])
    assert sum_sources({"oscillator": [-125.0, -135.0]}) == pytest.approx([-125.0, -135.0])


def test_summed_jitter_adds_in_power():
    offsets = [1e4, 1e8]
    oscillator = rms_jitter(offsets, [-120.0, -120.0], CARRIER, 1e4, 1e8)
    reference = rms_jitter(offsets, [-126.0, -126.0], CARRIER, 1e4, 1e8)
    total = rms_jitter(offsets, sum_sources({"oscillator": [-120.0, -120.0], "reference": [-126.0, -126.0]}),
                       CARRIER, 1e4, 1e8)
    assert close(total, math.hypot(oscillator, reference), rel=1e-9)


@pytest.mark.parametrize("sources", [
    {},
    {"oscillator": [-120.0, -130.0], "reference": [-120.0]},
    {"oscillator": [-120.0, math.nan]},
    {"oscillator": [-120.0, math.inf]},
])
def test_garbled_sources_raise(sources):
    with pytest.raises(ValueError):
        sum_sources(sources)
