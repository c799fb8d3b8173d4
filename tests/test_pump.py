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
