"""RMS jitter from single-sideband phase noise, and the sum of noise sources."""

import math

import numpy as np

# integration grid, points per decade of offset
GRID_DENSITY = 1000


def _spectrum(offsets_hz, l_dbc_hz):
    offsets = np.asarray(offsets_hz, dtype=float)
    levels = np.asarray(l_dbc_hz, dtype=float)
    if offsets.ndim != 1 or levels.ndim != 1:
        raise ValueError("offsets and phase noise must be one-dimensional")
    if offsets.size != levels.size:
        raise ValueError(f"{offsets.size} offsets but {levels.size} phase noise points")
    if offsets.size < 2:
        raise ValueError("phase noise needs at least two points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(levels))):
        raise ValueError("offsets and phase noise must be finite")
    if offsets[0] <= 0:
        raise ValueError(f"offsets must be positive, got {offsets[0]}")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must rise strictly")
    return offsets, levels


def _frequency(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def rms_jitter(offsets_hz, l_dbc_hz, f_carrier, f_low, f_high):
    """sigma_t = sqrt(2 int 10^(L/10) df) / (2 pi f_carrier), with L taken over f_low..f_high.

    L is interpolated linearly in dB against log offset, which is straight on a log-log plot.
    """
    offsets, levels = _spectrum(offsets_hz, l_dbc_hz)
    f_carrier = _frequency(f_carrier, "f_carrier")
    f_low = _frequency(f_low, "f_low")
    f_high = _frequency(f_high, "f_high")
    if f_high <= f_low:
        raise ValueError(f"f_high ({f_high}) must lie above f_low ({f_low})")
    if f_low < offsets[0] or f_high > offsets[-1]:
        raise ValueError(f"band {f_low}..{f_high} Hz lies outside the data {offsets[0]}..{offsets[-1]} Hz")

    # the data points are kept on the grid, so every segment is integrated as a straight line in dB
    decades = math.log10(f_high / f_low)
    grid = np.geomspace(f_low, f_high, max(2, math.ceil(decades * GRID_DENSITY) + 1))
    inside = offsets[(offsets > f_low) & (offsets < f_high)]
    grid = np.union1d(grid, inside)
    level = np.interp(np.log10(grid), np.log10(offsets), levels)

    # df = f dln(f) on the log grid
    density = 10 ** (level / 10) * grid
    power = np.trapezoid(density, np.log(grid))
    return math.sqrt(2 * power) / (2 * math.pi * f_carrier)


def sum_sources(sources):
    """Total L in dBc/Hz of uncorrelated sources given on the same offsets."""
    if not sources:
        raise ValueError("no noise sources")
    levels = {name: np.asarray(level, dtype=float) for name, level in sources.items()}
    shapes = {level.shape for level in levels.values()}
    if len(shapes) != 1:
        raise ValueError(f"sources differ in shape: {sorted(shapes)}")
    for name, level in levels.items():
        if not np.all(np.isfinite(level)):
            raise ValueError(f"source {name} is not finite")
    return 10 * np.log10(sum(10 ** (level / 10) for level in levels.values()))
