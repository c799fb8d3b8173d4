import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sizing import tables  # noqa: E402

CASES = Path(__file__).parent / "cases" / "sizing"
K = 2e-4
VT = 0.4
LAMBDA = 0.1
CGG = 2e-15
STEP = 0.005


def square_law(vgs, vds=0.6, sign=+1):
    """Saturation current of a long-channel device, signed as simulated (negative for a PMOS)."""
    overdrive = sign * np.asarray(vgs) - VT
    return sign * K / 2 * overdrive ** 2 * (1 + LAMBDA * abs(vds))


def gate_sweep(sign=+1):
    """Vgs from 50 mV above threshold to 1.2 V, so every point is in saturation."""
    return sign * np.round(np.arange(VT + 0.05, 1.2 + STEP / 2, STEP), 9)


def follows_square_law(ratio, overdrive):
    return np.allclose(ratio, 2 / overdrive, rtol=1e-6, atol=0)


# Known answers

def test_square_law_gm_over_id_is_two_over_overdrive():
    vgs = gate_sweep()
    drain_current = square_law(vgs)
    ratio = tables.gm_over_id(tables.transconductance(vgs, drain_current), drain_current)
    assert follows_square_law(ratio, vgs - VT)
    assert ratio[np.argmin(abs(vgs - 0.6))] == pytest.approx(10.0, rel=1e-9)


def test_factor_of_two_is_caught():
    vgs = gate_sweep()
    overdrive = vgs - VT
    drain_current = square_law(vgs)
    ratio = tables.gm_over_id(tables.transconductance(vgs, drain_current), drain_current)
    assert not np.allclose(ratio, 1 / overdrive, rtol=0.1)
    assert not np.allclose(ratio, 4 / overdrive, rtol=0.1)
    assert not follows_square_law(ratio / 2, overdrive)
    assert not follows_square_law(ratio * 2, overdrive)
    assert not follows_square_law(ratio * 1.001, overdrive)


def test_weak_inversion_gm_over_id_is_one_over_n_ut():
    slope = 1.3 * 0.025852
    vgs = np.round(np.arange(0, 0.3 + STEP / 2, STEP), 9)
    drain_current = 1e-9 * np.exp(vgs / slope)
    ratio = tables.gm_over_id(tables.transconductance(vgs, drain_current), drain_current)

    # central differences of an exponential read high by (h/nUt)^2/6, here 0.4 %, and the one-sided ends low
    assert np.allclose(ratio[1:-1], 1 / slope, rtol=5e-3)
    assert np.allclose(ratio, 1 / slope, rtol=1e-2)
    assert not np.allclose(ratio, 2 / slope, rtol=0.1)


def test_output_conductance_and_gain():
    vgs = gate_sweep()
    delta = 0.01
    low, high = square_law(vgs, 0.6 - delta), square_law(vgs, 0.6 + delta)
    gds = tables.output_conductance(low, high, 0.6 - delta, 0.6 + delta)
    overdrive = vgs - VT
    assert np.allclose(gds, K / 2 * overdrive ** 2 * LAMBDA, rtol=1e-9)

    gm = tables.transconductance(vgs, square_law(vgs))
    expected = 2 * (1 + LAMBDA * 0.6) / (LAMBDA * overdrive)
    assert np.allclose(tables.intrinsic_gain(gm, gds), expected, rtol=1e-6)


def test_transit_frequency_and_density():
    assert tables.transit_frequency(2 * math.pi * 1e-3, 1e-14) == pytest.approx(1e11, rel=1e-12)
    assert tables.gate_capacitance(1e-15, 0.5e-15, 0.25e-15) == pytest.approx(1.75e-15, rel=1e-12)
    assert tables.current_density(-40e-6, 2.0) == pytest.approx(20e-6, rel=1e-12)


def test_device_rows_of_square_law():
    vgs = gate_sweep()
    delta = 0.01
    rows = tables.device_rows("nmos", vgs, square_law(vgs), square_law(vgs, 0.6 - delta),
                              square_law(vgs, 0.6 + delta), 0.6, np.full_like(vgs, CGG), np.full_like(vgs, VT),
                              0.13, width=2.0, drain_step=delta)
    row = rows[int(np.argmin(abs(vgs - 0.65)))]
    drain_current = K / 2 * 0.25 ** 2 * 1.06
    assert row["gm_id_per_v"] == pytest.approx(8.0, rel=1e-6)
    assert row["id_w_ua_um"] == pytest.approx(drain_current / 2.0 * 1e6, rel=1e-9)
    assert row["ft_ghz"] == pytest.approx(K * 0.25 * 1.06 / (2 * math.pi * CGG) * 1e-9, rel=1e-6)
    assert row["cgg_ff"] == pytest.approx(2.0)

    pick = tables.at_gm_id(rows, 0.13, 0.6, 8)
    assert pick["vgs_v"] == pytest.approx(0.65, abs=1e-4)
    assert pick["id_w_ua_um"] == pytest.approx(drain_current / 2.0 * 1e6, rel=1e-3)


# Signs

def test_pmos_sweep_gives_positive_gm_over_id():
    vgs = gate_sweep(-1)
    drain_current = square_law(vgs, -0.6, -1)
    assert np.all(drain_current < 0) and np.all(vgs < 0)
    gm = tables.transconductance(vgs, drain_current)
    assert np.all(gm > 0)
    assert follows_square_law(tables.gm_over_id(gm, drain_current), -vgs - VT)

    delta = 0.01
    rows = tables.device_rows("pmos", vgs, drain_current, square_law(vgs, -0.6 - delta, -1),
                              square_law(vgs, -0.6 + delta, -1), -0.6, np.full_like(vgs, CGG),
                              np.full_like(vgs, VT), 0.13, drain_step=delta)
    assert all(row["gm_id_per_v"] > 0 and row["gds_us"] > 0 and row["ft_ghz"] > 0 for row in rows)


def test_pmos_with_reversed_gate_sweep_is_caught():
    vgs = gate_sweep(-1)
    drain_current = square_law(vgs, -0.6, -1)
    with pytest.raises(ValueError, match="wrong way"):
        tables.device_rows("pmos", -vgs, drain_current, drain_current, drain_current, -0.6,
                           np.full_like(vgs, CGG), np.full_like(vgs, VT), 0.13)


def test_nmos_sweep_read_as_pmos_is_caught():
    vgs = gate_sweep()
    drain_current = square_law(vgs)
    with pytest.raises(ValueError, match="wrong sign"):
        tables.device_rows("pmos", vgs, drain_current, drain_current, drain_current, -0.6,
                           np.full_like(vgs, CGG), np.full_like(vgs, VT), 0.13)


# ngspice output

def test_good_sweep_is_read_whole():
    sweep = tables.read_sweep(CASES / "sweep_good.txt", ["id", "cgg"], 7)
    assert list(sweep) == ["v-sweep", "id", "cgg"]
    assert sweep["v-sweep"][-1] == pytest.approx(1.2)
    assert sweep["id"][0] == pytest.approx(4e-6)
    ratio = tables.gm_over_id(tables.transconductance(sweep["v-sweep"], sweep["id"]), sweep["id"])
    assert follows_square_law(ratio, sweep["v-sweep"] - VT)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty file"),
    ("sweep_truncated.txt", "truncated sweep, 5 rows where 7"),
    ("sweep_cut_row.txt", "line 8 has 2 fields"),
    ("sweep_non_numeric.txt", "line 5, column id: non-numeric value '1.80000000e-0x'"),
    ("sweep_missing_column.txt", "missing column.* cgg"),
    ("no_such_sweep.txt", "no such file"),
])
def test_garbled_sweep_is_refused(name, message):
    with pytest.raises(ValueError, match=message):
        tables.read_sweep(CASES / name, ["id", "cgg"], 7)


def test_nan_is_refused():
    text = (CASES / "sweep_good.txt").read_text().replace("2.5000000000e-05", "nan")
    with pytest.raises(ValueError, match="column id: non-numeric value 'nan'"):
        tables.parse_sweep(text, ["id", "cgg"], 7)


def test_scale_off_the_grid_is_refused():
    grid = tables.gate_grid()
    with pytest.raises(ValueError, match="sweep scale"):
        tables.check_scale(grid[:-1] * 1.01, grid[:-1], "shifted")
    tables.check_scale(-grid, grid, "pmos")


# Kit device

def kit_ready():
    pdk = os.environ.get("PDK_ROOT")
    return shutil.which("ngspice") is not None and pdk is not None and Path(pdk, "ihp-sg13g2").is_dir()


@pytest.mark.skipif(not kit_ready(), reason="needs ngspice and the IHP SG13G2 kit")
def test_kit_device_derivatives_match_its_own_operating_point(tmp_path, monkeypatch):
    """gm and gds from current differences against the PSP values, and fT against its fug."""
    monkeypatch.setenv("MLC_CORNER", "typical")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    device = "@n.xm.nsg13_lv_nmos"
    deck = "\n".join([
        "sizing check of one kit device", ".option reltol=1e-5", "vg g 0 0",
        "vdlow dlow 0 0.59", "vdmid dmid 0 0.6", "vdhigh dhigh 0 0.61",
        "xlow dlow g 0 0 sg13_lv_nmos w=2u l=0.13u ng=2", "xm dmid g 0 0 sg13_lv_nmos w=2u l=0.13u ng=2",
        "xhigh dhigh g 0 0 sg13_lv_nmos w=2u l=0.13u ng=2", ".control",
        f"save i(vdlow) i(vdmid) i(vdhigh) {device}[gm] {device}[gds] {device}[cgg] {device}[cgsol] "
        f"{device}[cgdol] {device}[fug]",
        "dc vg 0 1.2 0.005", "set wr_singlescale", "set wr_vecnames",
        "let low = -i(vdlow)", "let mid = -i(vdmid)", "let high = -i(vdhigh)",
        f"let gm = {device}[gm]", f"let gds = {device}[gds]", f"let fug = {device}[fug]",
        f"let cgg = {device}[cgg] + {device}[cgsol] + {device}[cgdol]",
        "wrdata check.txt low mid high gm gds fug cgg", ".endc", ".end", ""])
    tables.run_deck(deck, tmp_path, "check")
    sweep = tables.read_sweep(tmp_path / "check.txt", ["low", "mid", "high", "gm", "gds", "fug", "cgg"], 241)

    vgs = sweep["v-sweep"]
    conducting = vgs >= 0.3
    gm = tables.transconductance(vgs, sweep["mid"])
    gds = tables.output_conductance(sweep["low"], sweep["high"], 0.59, 0.61)
    assert np.allclose(gm[conducting], sweep["gm"][conducting], rtol=5e-3)
    assert np.allclose(gds[conducting], sweep["gds"][conducting], rtol=5e-3)
    assert np.allclose(tables.transit_frequency(sweep["gm"], sweep["cgg"])[conducting], sweep["fug"][conducting],
                       rtol=1e-6)
