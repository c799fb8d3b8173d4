import re
import sys
from concurrent.futures import Future
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import injection  # noqa: E402
import lock  # noqa: E402
import loop  # noqa: E402
import pump  # noqa: E402


def done(value):
    future = Future()
    future.set_result(value)
    return future


def linear_pump(offset_ps, current_ua=100.0, gain=1.05):
    """pump.measure on a pump whose net charge is linear in the lag, and what it was asked for."""
    asked = []

    def measure(code, vctrl, folder, period, lags_ps, decks, far_ps=None):
        asked.append((tuple(lags_ps), decks, far_ps))
        charges = {lag: gain * current_ua * 1e-6 * (lag - offset_ps) * 1e-12 * 1e15 for lag in lags_ps}
        offset, beyond = pump.zero_lag(list(lags_ps), [charges[lag] for lag in lags_ps])
        ratios = {lag: (charges[lag] - charges[0]) * 1e-15 / (lag * 1e-12 * current_ua * 1e-6)
                  for lag in lags_ps if lag}
        return {"offset_ps": offset, "offset_beyond_lags": beyond, "icp_ua": current_ua, "gain_ratio": ratios,
                "gain_ratio_min": min(ratios.values()), "gain_ratio_max": max(ratios.values()),
                "charge_fc": charges, "mismatch_pct": 1.0}

    return measure, asked


def blocks(monkeypatch, tmp_path, offset_ps):
    measure, asked = linear_pump(offset_ps)
    monkeypatch.setattr(pump, "measure", measure)
    monkeypatch.setattr(injection, "transfer", lambda *args: {"beta": 0.2, "offset_deg": 217.0})
    early = {"delay": done((0.4e-9 + np.arange(128) * 2.3e-12, np.full(128, 87e-12))),
             "arbiter": done({"offset_ps": -0.7}),
             "mismatch": done({"offset_ps": -0.7, "sigma_ps": 0.8, "three_sigma_ps": 3.1})}
    presets = loop.Presets(band=13, vctrl=0.64, icp=36, inj_dly=64)
    return lock.block_runs(loop.MODES["m50"], presets, tmp_path, early), asked


@pytest.mark.parametrize("offset_ps", [-0.87, -8.2, 7.1])
def test_pump_runs_every_lag_of_the_pump_bench_once(monkeypatch, tmp_path, offset_ps):
    result, asked = blocks(monkeypatch, tmp_path, offset_ps)
    gain = result["pump"]
    assert asked == [(pump.LAGS_PS, lock.PUMP_DECKS, pump.FAR_PS)]
    assert gain["offset_ps"] == pytest.approx(offset_ps, rel=1e-9)
    assert not gain["offset_beyond_lags"]
    assert gain["gain_ratio"][-5] == pytest.approx(1.05) and gain["gain_ratio"][5] == pytest.approx(1.05)
    assert result["mismatch"]["three_sigma_ps"] == 3.1


def test_pump_zero_beyond_the_lags_stays_flagged(monkeypatch, tmp_path):
    result, _ = blocks(monkeypatch, tmp_path, 80.0)
    assert result["pump"]["offset_beyond_lags"]
    assert result["pump"]["offset_ps"] == pytest.approx(80.0, rel=1e-9)


def pwl(deck, name):
    """Times and levels of a PWL source in a deck, vdd taken as 1."""
    values = re.search(rf"(?m)^{name} \S+ 0 pwl\((.*)\)$", deck)[1].replace("{vdd}", "1").split()
    return np.array(values[::2], dtype=float), np.array(values[1::2], dtype=float)


def test_sweep_codes_change_while_the_reference_is_low():
    deck, edges = injection.sweep_deck(injection.SWEEP_PERIOD)
    ref_time, ref_level = pwl(deck, "vref")
    for bit in range(7):
        time, level = pwl(deck, f"vd{bit}")
        changes = time[1:][np.diff(level) != 0]
        assert len(changes) > 0
        assert np.all(np.interp(changes, ref_time, ref_level) == 0)
    assert len(edges) == 129



def test_pump_starts_between_pulses():
    import loop

    mode = loop.MODES["m64"]
    presets = loop.Presets(band=15, vctrl=0.5, icp=27, inj_dly=64, ref_start=15e-9, cycles=85)
    loop_en, cp_en = loop.enables(presets, 1 / mode.f_ref, 85, True)
    rise = [float(value) for value in cp_en.split()[2::2]]
    # after the first reference edge's PFD reset, before the next divider edge
    assert rise[0] == pytest.approx(presets.ref_start + 2.5e-9)
    assert loop.enables(presets, 1 / mode.f_ref, 85, False)[1] == "0 0"
    points = loop.samples(presets.edges(1 / mode.f_ref), 1 / mode.f_ref)
    assert len(points) == 86 and points[0] == pytest.approx(presets.ref_start + loop.RISE / 2 - 1.25e-9)


def test_spur_bound_moves_the_spur_by_one_db():
    spur, beta, f_osc = -40.2, 0.182, 6.4e9
    bound = lock.spur_bound_ps(spur, beta, f_osc)
    assert bound == pytest.approx(1.02, abs=0.01)
    sideband = beta * f_osc * bound * 1e-12
    assert 20 * np.log10(10 ** (spur / 20) + sideband) - spur == pytest.approx(lock.SPUR_MOVE_DB)


def test_spur_window_says_whether_it_lies_within_its_bound(capsys):
    window = {"offset_ps": 1.2, "inet_na": 21.0, "lag_ps": 0.3}
    lock.spur_rest("spur_window", window, -40.2, 0.182, 6.4e9, residue_ps=0.3)
    beyond = capsys.readouterr().out
    assert "beyond the 1.02 ps" in beyond and "spur_window_step_residue_ps = 0.3" in beyond
    assert re.search(r"spur_window_rest_margin_ps = -0\.1", beyond)
    lock.spur_rest("spur_window", dict(window, offset_ps=-0.9), -40.2, 0.182, 6.4e9)
    within = capsys.readouterr().out
    assert "at rest within its bound" in within and "step_residue" not in within


def test_rest_at_a_force_tap_moves_the_reference_only():
    mode = loop.MODES["m64"]
    fit = np.polyfit([0.3, 0.45, 0.6, 0.9], [6.33e9, 6.4e9, 6.46e9, 6.55e9], 3)
    found = {"band": 12, "icp": 27, "vctrl": 0.45, "kvco": 4.5e8, "fit": fit}
    moved, there = lock.at_vctrl(mode, found, 0.9)
    assert moved.f_osc == pytest.approx(np.polyval(fit, 0.9))
    assert (moved.name, moved.tap_on, moved.width_sel) == (mode.name, mode.tap_on, mode.width_sel)
    assert there["vctrl"] == 0.9 and there["icp"] == 27 and there["band"] == 12
    assert there["kvco"] == pytest.approx(np.polyval(np.polyder(fit), 0.9))
