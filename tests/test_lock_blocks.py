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
    assert lock.spur_rest("spur_window", window, -40.2, 0.182, 6.4e9, residue_ps=0.3) == pytest.approx(1.02, abs=0.01)
    beyond = capsys.readouterr().out
    assert "beyond the 1.02 ps" in beyond and "spur_window_step_residue_ps = 0.3" in beyond
    assert re.search(r"spur_window_rest_margin_ps = -0\.1", beyond)
    assert lock.spur_rest("spur_window", dict(window, offset_ps=-0.9), -40.2, 0.182, 6.4e9) is None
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


def sine_transfer(lock_deg, amplitude_deg, centres):
    """A transfer whose fit is one falling sine through zero at lock_deg, with these pulse centres."""
    phase = np.radians(lock_deg)
    coefficients = [0.0, -amplitude_deg * np.cos(phase), amplitude_deg * np.sin(phase)] + [0.0] * 8
    return {"offset_deg": lock_deg, "beta": np.radians(amplitude_deg), "coefficients": coefficients,
            "centres": centres}


def test_transfer_fit_and_pulse_centres_read_at_any_phase():
    transfer = sine_transfer(210.0, 12.0, [(10.0, 500e-12), (100.0, 502e-12), (190.0, 504e-12), (280.0, 502e-12)])
    assert injection.change_at(transfer, 210.0) == pytest.approx(0.0, abs=1e-12)
    assert injection.change_at(transfer, 200.0) > 0 > injection.change_at(transfer, 220.0)
    assert injection.centre_at(transfer, 145.0) == pytest.approx(503e-12)
    # between the last run and the first, across a whole turn
    assert injection.centre_at(transfer, 325.0) == pytest.approx(501e-12)
    assert injection.centre_at(transfer, -35.0) == pytest.approx(501e-12)


def hold_blocks(centres, probe_deg, pump_ps, pulse_s=600e-12):
    transfer = sine_transfer(210.0, 12.0, centres)
    sweep = {"pulse": np.full(128, pulse_s), "buffer": 90e-12, "probe_phase_deg": probe_deg}
    return {"transfer": transfer, "sweep": sweep, "pump": {"offset_ps": pump_ps}}


def test_hold_point_puts_fdiv_at_the_pump_zero():
    mode = loop.MODES["m64"]
    period = 1 / mode.f_osc
    flat = [(0.0, 500e-12), (180.0, 500e-12)]
    # the lag at the lock point, and a pump zero 2 ps before it: the pulse must land 2 ps later
    divider = 100e-12
    lag_at_lock = lock.wrap(600e-12 - 90e-12 + divider - 210.0 / 360 * period, period)
    blocks = hold_blocks(flat, 0.0, 1e12 * lag_at_lock - 2.0)
    hold = lock.hold_point(mode, blocks, 64, divider)
    assert hold - 210.0 == pytest.approx(360 * mode.f_osc * 2e-12, abs=1e-3)
    # the balance on the curve matches the slope's for so small a residual
    balance = -injection.change_at(blocks["transfer"], hold) * mode.f_ref / 360
    linear = blocks["transfer"]["beta"] * mode.f_ref * mode.f_osc * 2e-12
    assert balance == pytest.approx(linear, rel=2e-3)
    # a pulse centre that moves later with the tank's phase moves the hold point on with it
    rising = [(0.0, 500e-12), (180.0, 503e-12)]
    moved = lock.hold_point(mode, hold_blocks(rising, 90.0, 1e12 * lag_at_lock - 2.0), 64, divider)
    shift = lock.pulse_shift(hold_blocks(rising, 90.0, 0.0), moved)
    assert shift > 0 and moved - hold == pytest.approx(360 * mode.f_osc * shift, abs=1e-3)


def test_a_split_run_starts_where_the_pulse_centre_lands_at_the_hold_point():
    mode = loop.MODES["m64"]
    rising = [(0.0, 500e-12), (180.0, 503e-12)]
    corner = {"blocks": hold_blocks(rising, 90.0, 0.0), "hold_deg": 214.0}
    shift = lock.pulse_shift(corner["blocks"], 214.0)
    assert lock.hold_start(mode, corner) == pytest.approx(4.0 - 360 * mode.f_osc * shift)
