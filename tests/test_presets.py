import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
import presets  # noqa: E402
import sim  # noqa: E402
from model import calibration  # noqa: E402


def test_deck_holds_the_code_and_runs_past_its_window():
    text = presets.deck(loop.MODES["m64"], 13, 0.6)
    vdd = sim.corner()["vdd"]
    for bit, level in zip(range(5), (1, 0, 1, 1, 0)):
        assert f"vband{bit} band{bit} 0 pwl(0 {vdd * level:.6g})" in text
    assert ".ic v(vctrl)=0.6 " in text
    assert f" {presets.START + presets.WINDOW + 0.05e-9:.4e} 0 " in text
    assert f" {3.3e-9:.4e} 0 " in presets.deck(loop.MODES["m50"], 13, 0.6, 3.25e-9)


def test_ramp_holds_then_steps():
    values = [float(item) for item in presets.ramp(1.2, 0, 19e-9).strip("[] ").split()]
    assert values == pytest.approx([0, 1.2, 19e-9, 1.2, 19.05e-9, 0])


def test_frequency_of_known_crossings():
    zeros = np.arange(200) / 6.4e9
    assert presets.frequency(zeros, 1e-9, 20e-9) == pytest.approx(6.4e9, rel=1e-12)
    assert presets.frequency(zeros[::2], 1e-9, 20e-9) == pytest.approx(3.2e9, rel=1e-12)


def test_frequency_needs_enough_crossings():
    with pytest.raises(ValueError, match="rising crossings"):
        presets.frequency(np.arange(5) / 6.4e9, 0, 1e-9)


def written(path, frequency, stop, step=3.125e-12):
    time = np.arange(0, stop, step)
    np.savetxt(path, np.column_stack([time, np.sin(2 * np.pi * frequency * time)]))


def test_level_read_back_from_a_wave(tmp_path):
    written(tmp_path / "osc.txt", 6.3e9, 13.1e-9)
    point = presets.read_level(tmp_path / "osc.txt", 12, 0.6)
    assert (point["band"], point["vctrl"]) == (12, 0.6)
    assert point["frequency"] == pytest.approx(6.3e9, rel=2e-6)
    early = presets.read_level(tmp_path / "osc.txt", 8, 0.6, presets.QUICK_START, presets.QUICK_START + presets.QUICK_WINDOW)
    assert early["frequency"] == pytest.approx(6.3e9, rel=1e-5)


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "osc.txt").write_text("0 0.1\n1e-12 nonsense\n")
    with pytest.raises(sim.SimError):
        presets.read_level(tmp_path / "osc.txt", 8, 0.6)
    (tmp_path / "osc.txt").write_text("0 0.1 2\n1e-12 0.2 3\n")
    with pytest.raises(sim.SimError, match="columns"):
        presets.read_level(tmp_path / "osc.txt", 8, 0.6)


def test_wave_too_short_for_its_window_fails(tmp_path):
    written(tmp_path / "osc.txt", 6.3e9, 11e-9)
    with pytest.raises(sim.SimError, match="rising crossings"):
        presets.read_level(tmp_path / "osc.txt", 8, 0.6)


def test_guess_on_the_line_through_two_codes_in_inverse_square():
    points = [{"band": 8, "frequency": 7.0e9}, {"band": 20, "frequency": 5.8e9}]
    assert presets.guess_band(points, 6.4e9) == 13
    assert presets.guess_band(points, 6.33e9) == 14
    # a bank of equal units on a fixed capacitance: 1/f^2 is exactly linear in the code
    bank = {code: (1 + 0.02 * code) ** -0.5 * 7.5e9 for code in range(32)}
    points = [{"band": code, "frequency": bank[code]} for code in (8, 20)]
    for code in (3, 12, 13, 27):
        assert presets.guess_band(points, bank[code] * 1.001) == code
    assert presets.guess_band(points, 9e9) == 1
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


# A behavioural oscillator whose frequency follows the bank code: 1 GHz and 0.1 GHz a code, as a phase
# integrated on 1 F.
PIPED_DECK = """piped bank steps
* cells:
{bank}
bfreq 0 phase i = 1e9 * (1 + 0.1 * (v(band0) + 2 * v(band1) + 4 * v(band2) + 8 * v(band3) + 16 * v(band4)) / 1.2)
cphase phase 0 1
.ic v(phase)=0
btank tank_p 0 v = 0.5 * sin(6.283185307 * v(phase))
rtank tank_p 0 1k
vtank tank_n 0 0
{extra}
.tran 10p 100n 0 10p
.end
"""


def piped(tmp_path, monkeypatch, band, extra=""):
    monkeypatch.setattr(sim, "netlist", lambda cells=None: "")
    monkeypatch.setattr(sim, "header", lambda: "")
    monkeypatch.setattr(sim, "spiceinit", lambda folder: str(folder))
    bank = "\n".join(f"vband{bit} band{bit} 0 pwl(0 {1.2 * ((band >> bit) & 1)})" for bit in range(5))
    return presets.BandRun(PIPED_DECK.format(bank=bank, extra=extra), tmp_path / "band", band, 1.2)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_piped_run_steps_the_bank_between_stops(tmp_path, monkeypatch):
    before = len(sim.LEDGER)
    with piped(tmp_path, monkeypatch, 3) as run:
        assert run.frequency(2e-9, 10e-9) == pytest.approx(1.3e9, rel=1e-5)
        at = run.switch(20)
        assert at == pytest.approx(10e-9, abs=20e-12)
        assert run.frequency(at + 1e-9, at + 9e-9) == pytest.approx(3.0e9, rel=1e-5)
        at = run.switch(7)
        assert run.frequency(at + 1e-9, at + 9e-9) == pytest.approx(1.7e9, rel=1e-5)
    assert sim.LEDGER[before:][0][0] == (tmp_path / "band").resolve()
    assert "alter @vband4[pwl]" in (tmp_path / "band" / "osc.log").read_text()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_piped_run_fails_on_a_broken_deck(tmp_path, monkeypatch):
    with pytest.raises(sim.SimError):
        with piped(tmp_path, monkeypatch, 3, "xbroken tank_p 0 nothere") as run:
            run.frequency(2e-9, 10e-9)


def test_held_names_tell_the_own_code_from_a_cold_start_at_an_end():
    own = {"own": True}
    other = {"own": False}
    assert presets.held_name("64", 25, -40, own) == "hold64_cold"
    assert presets.held_name("64", 125, -40, own) == "hold64_cold"
    assert presets.held_name("50", -40, 125, other) == "hold50_from_cold_hot"
    assert presets.held_name("50", 125, -40, other) == "hold50_from_hot_cold"


def test_a_hand_run_moves_the_corner_and_names_the_move(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("MLC_CORNER", "typical")
    monkeypatch.setenv("MLC_TEMP", "125")
    corner = sim.corner()
    assert (corner["name"], corner["temp"], corner["vdd"], corner["process"]) == ("typical_t125", 125.0, 1.2, "tt")
    monkeypatch.setenv("MLC_VDD", "1.14")
    assert sim.corner()["name"] == "typical_t125_v1.14"


def test_sign_off_takes_no_moved_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    monkeypatch.setenv("MLC_TEMP", "125")
    with pytest.raises(sim.SimError):
        sim.corner()
