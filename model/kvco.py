"""Kvco from the fdiv counts taken with vctrl forced to the low and high taps."""

import math
import numbers

from model import calibration

# mlc_counter holds at all ones once it fills
COUNT_FULL = 0xFFFF


def _integer(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _divide(divide):
    divide = _integer(divide, "divide")
    if divide < 1:
        raise ValueError(f"divide must be positive, got {divide}")
    return divide


def _window(window_s):
    window_s = _real(window_s, "window_s")
    if window_s <= 0:
        raise ValueError(f"window_s must be positive, got {window_s}")
    return window_s


def _count(value, name):
    value = _integer(value, name)
    if not 0 <= value < COUNT_FULL:
        raise ValueError(f"{name} must lie in 0..{COUNT_FULL - 1}, got {value}")
    return value


def counts(frequency_hz, window_s, divide=calibration.DIVIDE):
    """fdiv edges in a window of window_s seconds, as mlc_counter holds them."""
    frequency_hz = _real(frequency_hz, "frequency_hz")
    if frequency_hz < 0:
        raise ValueError(f"frequency_hz must not be negative, got {frequency_hz}")
    # nudge up before the floor so a window of exactly 6144 edges does not read 6143 from rounding
    edges = math.floor(frequency_hz * _window(window_s) / _divide(divide) + 1e-9)
    return min(edges, COUNT_FULL)


def kvco_from_counts(count_low, count_high, window_s, v_low, v_high, divide=calibration.DIVIDE):
    """Kvco in Hz/V and its quantisation bound, from counts at v_low and v_high.

    Kvco = (count_high - count_low) divide / (window_s (v_high - v_low)). It is negative when the
    oscillator slows as vctrl rises. The bound is one count of dN, which covers the floor of both counts.
    """
    count_low = _count(count_low, "count_low")
    count_high = _count(count_high, "count_high")
    window_s = _window(window_s)
    v_low = _real(v_low, "v_low")
    v_high = _real(v_high, "v_high")
    divide = _divide(divide)
    if v_high <= v_low:
        raise ValueError(f"v_high ({v_high}) must lie above v_low ({v_low})")

    hertz_per_count = divide / (window_s * (v_high - v_low))
    return (count_high - count_low) * hertz_per_count, hertz_per_count
