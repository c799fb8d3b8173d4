import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import injection  # noqa: E402
import model_rows  # noqa: E402
import noise  # noqa: E402
import pump  # noqa: E402

UP, DOWN = 90e-6, 88e-6


def charge(lag):
    """Net charge per cycle of a pump with an offset of -2 ps, a gain of 1.03 and some curvature."""
    return 1.03 * (UP + DOWN) / 2 * (lag + 2e-12) + 4e6 * lag * abs(lag)


def fake_run(deck, folder, name="run", **_):
    if name == "held":
        return {"i_up": UP, "i_dn": -DOWN}, ""
    lags = []
    for line in deck.splitlines():
        if line.startswith("vdiv"):
            delay = float(line.split("pulse(")[1].split()[2])
            lags.append(delay - pump.FIRST_EDGE)
    values = {}
    for index, lag in enumerate(lags):
        values[f"charge{index}"] = charge(lag)
        values[f"before{index}"] = charge(lag)
    return values, ""


# pump small-signal gain

def test_small_signal_is_the_mean_gain_at_five_ps(monkeypatch, tmp_path):
    monkeypatch.setattr(pump.sim, "run", fake_run)
    full = pump.measure(27, 0.45, tmp_path, 5e-9, pump.LAGS_PS, 2)
    small = pump.small_signal(27, 0.45, tmp_path, 5e-9)
    mean = (full["gain_ratio"][-5] + full["gain_ratio"][5]) / 2
    assert small["gain_ratio"] == pytest.approx(mean, rel=1e-9)
    assert small["icp_ua"] == pytest.approx(full["icp_ua"], rel=1e-12)
    assert small["mismatch_pct"] == pytest.approx(full["mismatch_pct"], rel=1e-12)


def test_small_signal_runs_two_lags_for_three_cycles(monkeypatch, tmp_path):
    decks = []

    def record(deck, folder, name="run", **extra):
        decks.append(deck)
        return fake_run(deck, folder, name, **extra)

    monkeypatch.setattr(pump.sim, "run", record)
    pump.small_signal(36, 0.64, tmp_path, 6.4e-9)
    gain = [deck for deck in decks if "xpfd" in deck]
    assert len(gain) == 1
    assert len(re.findall(r"(?m)^xpfd", gain[0])) == 2
    window = float(re.search(r"charge0 integ i\(vhold0\) from=(\S+)", gain[0])[1])
    assert window == pytest.approx(pump.FIRST_EDGE + (pump.GAIN_CYCLES - 1.5) * 6.4e-9)


# noise runs

def test_reference_gain_deck_has_no_noise_analysis():
    mode = noise.loop.MODES["m64"]
    deck = noise.reference_deck(mode, [0.5, 0.6], 1.2e-9)
    assert not re.search(r"(?m)^noise ", deck)
    assert len(re.findall(r"(?m)^ac lin 1 1k 1k$", deck)) == 2
    noised = noise.reference_deck(mode, [0.56], 1.2e-9, noise=True)
    assert len(re.findall(r"(?m)^noise v\(xrb.sb\) vref", noised)) == 1
    assert "edge.txt" not in noised


def test_double_kick_run_is_optional():
    mode = noise.loop.MODES["m64"]
    free = {"f_free": 6.4e9, "zeros": [13e-9 + k / 6.4e9 for k in range(40)]}
    assert len(noise.kick_jobs(mode, 12, 0.45, "x", free)) == 3
    assert len(noise.kick_jobs(mode, 12, 0.45, "x", free, double=False)) == 2


# bench folders and the delay deck

def test_line_deck_holds_one_code_on_every_edge():
    codes = [64] * injection.CODE_EDGES
    deck, edges = injection.line_deck("one code", injection.SWEEP_PERIOD, codes, "* tail")
    assert len(edges) == injection.CODE_EDGES
    sources = {line.split()[0]: re.search(r"pwl\((.*)\)", line)[1].split()[1::2]
               for line in deck.splitlines() if re.match(r"vd\d ", line)}
    assert all(value == "{vdd}" for value in sources["vd6"])
    assert all(set(sources[f"vd{k}"]) == {"0"} for k in range(6))


def test_line_deck_steps_the_sweep_codes_in_order():
    deck, edges = injection.sweep_deck(injection.SWEEP_PERIOD)
    assert len(edges) == 129
    sources = {line.split()[0]: re.search(r"pwl\((.*)\)", line)[1].split()[1::2]
               for line in deck.splitlines() if re.match(r"vd\d ", line)}
    # the value taken before edge k + 1 is code k, bit by bit
    taken = {name: values[2::2] for name, values in sources.items()}
    for code in (0, 1, 37, 127):
        bits = [taken[f"vd{k}"][code] == "{vdd}" for k in range(7)]
        assert sum(bit << k for k, bit in enumerate(bits)) == code


def test_folders_follow_dir_unless_signed_off(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_rows.folder(tmp_path) == tmp_path
    assert model_rows.folder().parts[-2] == "model"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert model_rows.folder(tmp_path) == tmp_path / "signoff"
    assert model_rows.folder() == tmp_path / "signoff"


def test_far_lags_take_the_settling_at_zero(monkeypatch, tmp_path):
    decks = []

    def settling(deck, folder, name="run", **extra):
        values, log = fake_run(deck, folder, name, **extra)
        if name == "held":
            return values, log
        decks.append(deck)
        # the same settling error at every lag, falling with the cycle read
        start = float(re.search(r"charge0 integ i\(vhold0\) from=(\S+)", deck)[1])
        cycle = round((start - pump.FIRST_EDGE) / 5e-9 + 1.5)
        for key in values:
            values[key] -= 1e-16 * 0.4 ** (cycle - key.startswith("before"))
        return values, log

    monkeypatch.setattr(pump.sim, "run", settling)
    full = pump.measure(27, 0.45, tmp_path / "full", 5e-9, pump.LAGS_PS, 2)
    split = pump.measure(27, 0.45, tmp_path / "split", 5e-9, pump.LAGS_PS, 2, far_ps=20)
    assert len(decks) == 4
    assert len(re.findall(r"(?m)^xpfd", decks[-1])) == 4
    assert split["offset_ps"] == pytest.approx(full["offset_ps"], rel=1e-9)
    for lag, ratio in full["gain_ratio"].items():
        assert split["gain_ratio"][lag] == pytest.approx(ratio, rel=1e-9)
