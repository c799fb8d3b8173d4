import math

import pytest

from model import calibration
from model.kvco import COUNT_FULL, counts, kvco_from_counts


def window(mode):
    return calibration.window_seconds(calibration.WINDOWS["kvco"][mode], mode)


def taps():
    return 0.25 * calibration.VDD, 0.75 * calibration.VDD


def tap_counts(mode, kvco, offset_hz=0.0):
    """Counts of an oscillator whose tuning is a straight line through the lock frequency at 0.5 vdd."""
    centre = calibration.FREF[mode] * calibration.DIVIDE + offset_hz
    return tuple(counts(centre + kvco * (volts - 0.5 * calibration.VDD), window(mode)) for volts in taps())


@pytest.mark.parametrize("mode", calibration.MODES)
@pytest.mark.parametrize("kvco", [40e6, 100e6, 163.7e6, -85e6])
@pytest.mark.parametrize("offset_hz", [0.0, -210e6, 377e6])
def test_linear_oscillator_known_answer(mode, kvco, offset_hz):
    low, high = tap_counts(mode, kvco, offset_hz)
    estimate, bound = kvco_from_counts(low, high, window(mode), *taps())
    assert abs(estimate - kvco) < bound
    assert bound == pytest.approx(calibration.DIVIDE / (window(mode) * 0.5 * calibration.VDD))


def test_lock_counts():
    for mode in calibration.MODES:
        target = calibration.target_count(calibration.WINDOWS["kvco"][mode])
        assert counts(calibration.FREF[mode] * calibration.DIVIDE, window(mode)) == target
        assert counts(calibration.FREF[mode] * calibration.DIVIDE * 0.99999, window(mode)) == target - 1


def test_counter_saturates():
    assert counts(1e12, window("m64")) == COUNT_FULL
    with pytest.raises(ValueError):
        kvco_from_counts(6000, COUNT_FULL, window("m64"), *taps())


def test_factor_of_two_is_caught():
    for mode in calibration.MODES:
        low, high = tap_counts(mode, 200e6)
        estimate, bound = kvco_from_counts(low, high, window(mode), *taps())
        assert abs(estimate - 100e6) > 20 * bound


def test_swapped_counts_flip_sign():
    low, high = tap_counts("m64", 100e6)
    rising, bound = kvco_from_counts(low, high, window("m64"), *taps())
    falling, _ = kvco_from_counts(high, low, window("m64"), *taps())
    assert rising > 0 > falling
    assert falling == pytest.approx(-rising)
    assert abs(falling + 100e6) < bound


@pytest.mark.parametrize("count_low, count_high, window_s, v_low, v_high", [
    (-1, 7000, 30.72e-6, 0.3, 0.9),
    (5000, -7000, 30.72e-6, 0.3, 0.9),
    (5000.0, 7000, 30.72e-6, 0.3, 0.9),
    (5000, 7000.5, 30.72e-6, 0.3, 0.9),
    ("5000", 7000, 30.72e-6, 0.3, 0.9),
    (True, 7000, 30.72e-6, 0.3, 0.9),
    (math.nan, 7000, 30.72e-6, 0.3, 0.9),
    (5000, 7000, 0.0, 0.3, 0.9),
    (5000, 7000, -30.72e-6, 0.3, 0.9),
    (5000, 7000, math.nan, 0.3, 0.9),
    (5000, 7000, math.inf, 0.3, 0.9),
    (5000, 7000, 30.72e-6, 0.6, 0.6),
    (5000, 7000, 30.72e-6, 0.9, 0.3),
    (5000, 7000, 30.72e-6, math.nan, 0.9),
    (5000, 7000, 30.72e-6, 0.3, math.nan),
])
def test_garbled_input_raises(count_low, count_high, window_s, v_low, v_high):
    with pytest.raises(ValueError):
        kvco_from_counts(count_low, count_high, window_s, v_low, v_high)


@pytest.mark.parametrize("frequency_hz, window_s, divide", [
    (-6.4e9, 30.72e-6, 32),
    (math.nan, 30.72e-6, 32),
    (6.4e9, 0.0, 32),
    (6.4e9, -30.72e-6, 32),
    (6.4e9, 30.72e-6, 0),
    (6.4e9, 30.72e-6, 32.0),
])
def test_garbled_counts_input_raises(frequency_hz, window_s, divide):
    with pytest.raises(ValueError):
        counts(frequency_hz, window_s, divide)


def test_garbled_divide_raises():
    with pytest.raises(ValueError):
        kvco_from_counts(5000, 7000, 30.72e-6, 0.3, 0.9, divide=0)
