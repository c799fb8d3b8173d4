import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402

LAGS = [lag * 1e-12 for lag in (-50, -20, -5, -1, 0, 1, 5, 20, 50)]


def charges(offset, current=90e-6):
    return [current * (lag - offset) for lag in LAGS]


def test_zero_between_the_lags():
    offset, beyond = pump.zero_lag(LAGS, charges(-2.3e-12))
    assert offset == pytest.approx(-2.3e-12, rel=1e-9)
    assert not beyond
    assert pump.zero_lag(LAGS, charges(+4e-12))[0] == pytest.approx(4e-12, rel=1e-9)


def test_order_of_the_lags_does_not_matter():
    shuffled = [4, 0, 8, 2, 6, 1, 3, 7, 5]
    offset, _ = pump.zero_lag([LAGS[k] for k in shuffled], [charges(3e-12)[k] for k in shuffled])
    assert offset == pytest.approx(3e-12, rel=1e-9)


def test_zero_beyond_the_lags_is_flagged():
    offset, beyond = pump.zero_lag(LAGS, charges(110e-12))
    assert beyond
    assert offset == pytest.approx(110e-12, rel=1e-9)
    offset, beyond = pump.zero_lag(LAGS, charges(-80e-12))
    assert beyond
    assert offset == pytest.approx(-80e-12, rel=1e-9)


def test_falling_or_garbled_charge_fails():
    with pytest.raises(ValueError, match="rise"):
        pump.zero_lag(LAGS, [-q for q in charges(0)])
    with pytest.raises(ValueError, match="no zero"):
        pump.zero_lag(LAGS, charges(0)[:-1] + [float("nan")])
    wavy = charges(0)
    wavy[1] = 1e-15
    wavy[4] = -1e-17
    with pytest.raises(ValueError, match="crosses zero"):
        pump.zero_lag(LAGS, wavy)


def enable_times(text):
    """Times of the en source's PWL points, its last level ({vdd}) left out."""
    line = next(line for line in text.splitlines() if line.startswith("ven"))
    return [float(value) for value in line.split("(", 1)[1].split()[:-1]][0::2]


@pytest.mark.parametrize("period", [5e-9, 6.4e-9])
def test_detector_is_released_before_the_first_edge(period):
    text = pump.deck(27, 0.45, period, [-5e-12, 0.0, 5e-12])
    times = enable_times(text)
    assert times == sorted(times) and times[0] == 0
    assert times[-1] < pump.FIRST_EDGE - 5e-12


def test_windows_lie_inside_the_run():
    text = pump.deck(27, 0.45, 5e-9, [0.0], cycles=4)
    stop = float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[2])
    charge = next(line for line in text.splitlines() if line.startswith(".meas tran charge0"))
    before = next(line for line in text.splitlines() if line.startswith(".meas tran before0"))
    start, end = (float(part.split("=")[1]) for part in charge.split()[-2:])
    assert end - start == pytest.approx(5e-9)
    assert float(before.split()[-1].split("=")[1]) == pytest.approx(start)
    assert start > pump.FIRST_EDGE + 2 * 5e-9 and end < stop


def test_settled_charge_takes_a_geometric_tail_to_its_limit():
    limit, ratio = -0.2e-15, 0.5
    pairs = [limit + 0.4e-15 * ratio ** k for k in range(7)]
    charge, tail = pump.settled_charge(pairs)
    assert charge == pytest.approx(limit, rel=1e-9)
    assert tail == pytest.approx(limit - pairs[-1], rel=1e-9)


def test_settled_charge_keeps_a_last_pair_that_does_not_shrink():
    assert pump.settled_charge([1e-15, 2e-15, 3e-15]) == (3e-15, 0.0)
    assert pump.settled_charge([1e-15, 2e-15, 1.5e-15]) == (1.5e-15, 0.0)


def loop_values(zero, current, lag, cycles=pump.LOOP_CYCLES, offset=-7e-12):
    """Figures of a loop deck whose own delays put fdiv offset from the aim, and whose pump is settled."""
    values = {f"lag{edge}": lag + offset for edge in range(1, cycles + 1)}
    values.update({f"charge{pair}": pump.PAIR * current * (lag + offset - zero) for pair in range(cycles // pump.PAIR)})
    return values


def test_loop_zero_aims_again_and_reads_the_settled_pair(monkeypatch, tmp_path):
    asked = []

    def run(code, vctrl, period, lag, inj_dly, width_sel, edges, cycles, where, name):
        asked.append((name, lag, cycles))
        return loop_values(2.6e-12, 78e-6, lag, cycles)

    monkeypatch.setattr(pump, "loop_run", run)
    found = pump.loop_zero(27, 0.53, 5e-9, 1.4e-12, 64, 1, {}, 78e-6, tmp_path)
    assert [name for name, _, _ in asked] == ["aim", "loop"]
    assert asked[0][2] == pump.PAIR and asked[1][2] == pump.LOOP_CYCLES
    assert asked[1][1] == pytest.approx(1.4e-12 + 7e-12)
    assert found["lag_ps"] == pytest.approx(1.4)
    assert found["offset_ps"] == pytest.approx(2.6)


def test_loop_deck_drives_the_pump_as_the_loop_does():
    text = pump.loop_deck(27, 0.53, 5e-9, 1e-12, 64, 1, {"buffer": 90e-12, "q4_fdiv": 40e-12, "q4_rise": 150e-12})
    for line in ("xrefbuf ref_in ref_buf", "xpulse ref_buf", "xdiv2 ref_buf", "xbbpd ref_buf fdiv",
                 "xlockdet ref_buf fdiv", "xpfd ref_buf fdiv", "vhold vctrl 0 0.530000"):
        assert line in text
    assert "ib_cp vdd 0 mlc_cp" in text and "mlc_bias" in text
    assert text.count(".meas tran charge") == pump.LOOP_CYCLES // pump.PAIR
