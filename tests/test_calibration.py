import pathlib
import re

import pytest

from model import calibration, loop

ROOT = pathlib.Path(__file__).resolve().parent.parent


def rtl_localparams(name):
    text = (ROOT / "rtl" / name).read_text()
    found = {}
    for key, value in re.findall(r"localparam\s+(?:logic\s*\[[^\]]*\]\s*|int\s+)?(\w+)\s*=\s*([\w']+)", text):
        digits = value.split("'d")[-1]
        if digits.isdigit():
            found[key] = int(digits)
    return found


def test_rtl_trim_constants_match_model():
    params = rtl_localparams("mlc_regs.sv")
    assert params["K64_RESET"] == calibration.K["m64"]
    assert params["K50_RESET"] == calibration.K["m50"]


def test_rtl_windows_match_model():
    params = rtl_localparams("mlc_seq.sv")
    windows = calibration.WINDOWS
    assert params["BIAS_WAIT"] == windows["bias"]
    assert params["BAND_SHORT"] == windows["band"][0]
    assert params["BAND_LONG"] == windows["band"][-1] == windows["band_neighbour"]
    assert params["KVCO_WINDOW_M64"] == windows["kvco"]["m64"]
    assert params["KVCO_WINDOW_M50"] == windows["kvco"]["m50"]
    assert params["PLL_WAIT_M50"] == windows["pll"]["m50"]
    assert params["LOCK_WINDOW"] == windows["lock_window"]
    assert params["DN_MIN"] == calibration.DN_MIN


def test_trim_sets_one_megahertz():
    for mode in calibration.MODES:
        kvco = 110e6
        seconds = calibration.window_seconds(calibration.WINDOWS["kvco"][mode], mode)
        dn = round(kvco * seconds * 0.5 * calibration.VDD / calibration.DIVIDE)
        code = calibration.trim_code(dn, mode)
        bandwidth, margin = loop.crossover(code * calibration.I_UNIT, kvco)
        assert abs(bandwidth / 1e6 - 1) < 0.03
        assert margin > 55


def test_trim_known_answers():
    k = calibration.K["m64"]
    assert calibration.trim_code(k // 40, "m64") == round(k / (k // 40))
    assert calibration.trim_code(45, "m64") == pytest.approx(2 * calibration.trim_code(90, "m64"), abs=1)
    assert calibration.trim_code(1, "m64") == calibration.ICP_MAX
    assert calibration.trim_code(10_000, "m64") == calibration.ICP_MIN


def test_trim_catches_factor_of_two():
    assert calibration.trim_code(50, "m64") != calibration.trim_code(100, "m64")


@pytest.mark.parametrize("garbled", [None, "40", 40.5, -3, 0, True])
def test_trim_rejects_garbled_input(garbled):
    with pytest.raises((TypeError, ValueError)):
        calibration.trim_code(garbled, "m64")


def test_trim_rejects_unknown_mode():
    with pytest.raises(ValueError):
        calibration.trim_code(40, "m32")


def test_band_search_finds_nearest_code():
    # counts fall by 1 % a code, target between codes 12 and 13, nearer 13
    def count_at(code, cycles):
        return round(2 * cycles * (1.127 - 0.01 * code))
    code, _ = calibration.band_search(count_at)
    assert code == 13


def test_reach_needs_margin_inside_both_taps():
    target = calibration.target_count(calibration.WINDOWS["kvco"]["m64"])
    assert calibration.reach_ok(target - 40, target + 40, "m64")
    # dN of 80 leaves a margin of 10 counts
    assert calibration.reach_ok(target - 10, target + 70, "m64")
    assert not calibration.reach_ok(target - 9, target + 71, "m64")
    assert not calibration.reach_ok(target - 71, target + 9, "m64")


def test_rtl_reach_margin_matches_model():
    text = (ROOT / "rtl" / "mlc_seq.sv").read_text()
    shift = int(re.search(r"assign\s+margin\s*=\s*dn\s*>>\s*(\d+)", text).group(1))
    for dn in (30, 80, 255, 1000):
        assert dn >> shift == calibration.reach_margin(dn)


def test_cold_start_fits():
    for mode in calibration.MODES:
        assert calibration.cold_start_seconds(mode) < 200e-6
