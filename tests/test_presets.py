import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import presets  # noqa: E402
import sim  # noqa: E402
from model import calibration  # noqa: E402


def test_windows_follow_the_start_and_each_level():
    spans = presets.windows(3)
    assert spans[0] == pytest.approx((0, 10e-9, 13e-9))
    assert spans[1] == pytest.approx((13e-9, 17e-9, 19e-9))
    assert spans[2] == pytest.approx((19e-9, 23e-9, 25e-9))


def test_stepped_holds_then_ramps():
    text = presets.stepped([8, 8, 20], presets.windows(3))
    values = [float(item) for item in text.split()]
    assert values == pytest.approx([0, 8, 19e-9, 8, 19.05e-9, 20])


def test_frequency_of_known_crossings():
    zeros = np.arange(200) / 6.4e9
    assert presets.frequency(zeros, 1e-9, 20e-9) == pytest.approx(6.4e9, rel=1e-12)
    assert presets.frequency(zeros[::2], 1e-9, 20e-9) == pytest.approx(3.2e9, rel=1e-12)


def test_frequency_needs_enough_crossings():
    with pytest.raises(ValueError, match="rising crossings"):
        presets.frequency(np.arange(5) / 6.4e9, 0, 1e-9)


def written(path, bands, frequencies, step=3.125e-12):
    """A differential tank wave holding each level's frequency over its span."""
    spans = presets.windows(len(bands))
    time = np.arange(0, spans[-1][2] + 0.05e-9, step)
    index = np.searchsorted([span[0] for span in spans], time, side="right") - 1
    rate = np.array(frequencies)[index]
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(rate[1:] * np.diff(time))])
    np.savetxt(path, np.column_stack([time, np.sin(phase)]))


def test_levels_read_back_from_a_wave(tmp_path):
    frequencies = [7.0e9, 5.8e9, 6.3e9]
    written(tmp_path / "osc.txt", [8, 20, 12], frequencies)
    points = presets.read_levels(tmp_path / "osc.txt", [8, 20, 12], 0.6)
    assert [point["band"] for point in points] == [8, 20, 12]
    assert [point["vctrl"] for point in points] == [0.6] * 3
    assert [point["frequency"] for point in points] == pytest.approx(frequencies, rel=2e-6)


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "osc.txt").write_text("0 0.1\n1e-12 nonsense\n")
    with pytest.raises(sim.SimError):
        presets.read_levels(tmp_path / "osc.txt", [8], 0.6)
    (tmp_path / "osc.txt").write_text("0 0.1 2\n1e-12 0.2 3\n")
    with pytest.raises(sim.SimError, match="columns"):
        presets.read_levels(tmp_path / "osc.txt", [8], 0.6)


def test_wave_too_short_for_its_levels_fails(tmp_path):
    written(tmp_path / "osc.txt", [8, 20], [7.0e9, 5.8e9])
    with pytest.raises(sim.SimError, match="rising crossings"):
        presets.read_levels(tmp_path / "osc.txt", [8, 20, 12], 0.6)


def test_guess_on_the_line_through_two_codes():
    points = [{"band": 8, "frequency": 7.0e9}, {"band": 20, "frequency": 5.8e9}]
    assert presets.guess_band(points, 6.4e9) == 14
    assert presets.guess_band(points, 6.33e9) == 15
    with pytest.raises(sim.SimError, match="does not fall"):
        presets.guess_band([{"band": 8, "frequency": 5.8e9}, {"band": 20, "frequency": 7.0e9}], 6.4e9)


def test_nearest_band_asks_for_the_neighbour_on_the_target_side():
    middle = lambda table: [{"band": band, "frequency": value} for band, value in table.items()]
    assert presets.nearest_band(middle({12: 6.41e9, 13: 6.3e9}), 6.4e9) == (12, [])
    assert presets.nearest_band(middle({12: 6.41e9, 20: 5.8e9}), 6.4e9) == (12, [13])
    assert presets.nearest_band(middle({12: 6.39e9, 20: 5.8e9}), 6.4e9) == (12, [11])
    assert presets.nearest_band(middle({11: 6.45e9, 12: 6.39e9}), 6.4e9) == (12, [])
    assert presets.nearest_band(middle({31: 6.41e9}), 6.4e9) == (31, [])


def test_quadratic_root_and_slope():
    curve = lambda v: 6.3e9 + 200e6 * v - 50e6 * v ** 2
    points = [{"vctrl": v, "frequency": curve(v)} for v in (0.3, 0.6, 0.9)]
    vctrl, slope, coefficients = presets.quadratic_root(points, 6.4e9)
    assert curve(vctrl) == pytest.approx(6.4e9, rel=1e-12)
    assert slope == pytest.approx(200e6 - 100e6 * vctrl, rel=1e-9)
    assert np.polyval(coefficients, 0.6) == pytest.approx(curve(0.6), rel=1e-12)
    falling = [{"vctrl": p["vctrl"], "frequency": 2 * 6.4e9 - p["frequency"]} for p in points]
    assert presets.quadratic_root(falling, 6.4e9)[1] == pytest.approx(-slope, rel=1e-9)
    with pytest.raises(ValueError, match="no vctrl"):
        presets.quadratic_root(points, 7.0e9)


def test_fit_passes_through_every_point():
    volts = [0.3, 0.4224, 0.4824, 0.6, 0.9]
    curve = lambda v: 6.3e9 + 200e6 * v - 50e6 * v ** 2 + 10e6 * v ** 3
    points = [{"vctrl": v, "frequency": curve(v)} for v in volts]
    coefficients = presets.fit(points)
    assert len(coefficients) == 5
    assert np.polyval(coefficients, volts) == pytest.approx([curve(v) for v in volts], rel=1e-12)
    assert np.polyval(coefficients, 0.7) == pytest.approx(curve(0.7), rel=1e-9)
    with pytest.raises(ValueError, match="distinct"):
        presets.fit(points + points[:1])


def test_counts_and_code_as_the_logic_takes_them():
    window = calibration.window_seconds(calibration.WINDOWS["kvco"]["m64"], "m64")
    low, high = 6.37e9, 6.43e9
    taps, dn, code = presets.counts(low, high, "m64")
    assert taps == [int(np.floor(low / 32 * window)), int(np.floor(high / 32 * window))]
    assert dn == taps[1] - taps[0]
    assert code == calibration.trim_code(dn, "m64")
    assert presets.counts(high, low, "m64")[1] == dn
    _, doubled, _ = presets.counts(6.34e9, 6.46e9, "m64")
    assert doubled == pytest.approx(2 * dn, abs=1)
