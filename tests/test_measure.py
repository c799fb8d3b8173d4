import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

F_REF = 200e6
F_OSC = 32 * F_REF
CASES = Path(__file__).resolve().parent / "cases" / "measure"


def tone(lag, cycles=10, steps=64):
    time = np.arange(cycles * 32 * steps) / (F_OSC * steps)
    return time, np.sin(2 * np.pi * F_OSC * (time - lag))


def test_phase_of_known_lag():
    time, tank = tone(lag=10e-12)
    edges = np.arange(1, 9) / F_REF
    phase = measure.phase_per_cycle(time, tank, edges, F_OSC)
    assert phase == pytest.approx(np.full(8, 360 * F_OSC * 10e-12), abs=0.05)


def test_phase_scale_and_sign():
    time, tank = tone(lag=20e-12)
    edges = np.arange(1, 9) / F_REF
    late = measure.phase_per_cycle(time, tank, edges, F_OSC)
    time, tank = tone(lag=-20e-12)
    early = measure.phase_per_cycle(time, tank, edges, F_OSC)
    assert late[0] == pytest.approx(46.08, abs=0.05)
    assert early[0] == pytest.approx(360 - 46.08, abs=0.05)


def test_phase_needs_a_crossing_after_every_edge():
    time, tank = tone(lag=0)
    with pytest.raises(ValueError, match="ends before"):
        measure.phase_per_cycle(time, tank, np.array([time[-1]]), F_OSC)


def test_lock_of_injection_recursion():
    error, phase = 90.0, []
    for _ in range(100):
        phase.append(error)
        error -= 0.1 * np.degrees(np.sin(np.radians(error)))
    cycles, held, final = measure.lock(phase)
    expected = next(n for n in range(100) if all(abs(value) <= 5 + final for value in phase[n:]))
    assert cycles == expected
    assert 25 <= cycles <= 35
    assert held == 100 - cycles


def test_lock_counts_the_last_excursion():
    phase = [90, 45, 3, 0, 12, 4, 2, 1] + [0] * 30
    cycles, held, _ = measure.lock(phase)
    assert cycles == 5
    assert held == 33


def test_lock_of_a_run_that_never_settles():
    phase = [0, 20] * 20
    cycles, held, _ = measure.lock(phase)
    assert (cycles, held) == (40, 0)


def test_lock_needs_enough_cycles():
    with pytest.raises(ValueError):
        measure.lock([0.0] * 10)


@pytest.mark.parametrize("side", [-1, 1])
def test_spur_either_side(side):
    cycles, steps = 20, 64
    time = np.arange(cycles * 32 * steps) / (F_OSC * steps)
    other = 0.001 * np.cos(2 * np.pi * (F_OSC - side * F_REF) * time)
    tank = np.cos(2 * np.pi * F_OSC * time) + 0.01 * np.cos(2 * np.pi * (F_OSC + side * F_REF) * time) + other
    assert measure.spur(time, tank, 0, cycles / F_REF, F_REF, F_OSC) == pytest.approx(-40, abs=0.1)


def test_spur_is_not_off_by_two():
    cycles, steps = 20, 64
    time = np.arange(cycles * 32 * steps) / (F_OSC * steps)
    tank = np.cos(2 * np.pi * F_OSC * time) + 0.1 * np.cos(2 * np.pi * (F_OSC + 2 * F_REF) * time)
    assert measure.spur(time, tank, 0, cycles / F_REF, F_REF, F_OSC) < -100


def test_spur_window_outside_run():
    time, tank = tone(lag=0, cycles=2)
    with pytest.raises(ValueError, match="outside"):
        measure.spur(time, tank, 0, 20 / F_REF, F_REF, F_OSC)


def test_columns_of_a_good_file():
    time, values = measure.read_columns(CASES / "good.txt", ["tank", "vctrl"])
    assert len(time) == 4
    assert values["vctrl"][2] == pytest.approx(0.62)


def test_points_that_share_a_printed_time_give_the_last_of_them():
    time, values = measure.read_columns(CASES / "repeated_time.txt", ["tank", "vctrl"])
    assert list(time) == [0.0, 1.0e-12, 2.0e-12]
    assert values["tank"][1] == pytest.approx(3.0e-03)


@pytest.mark.parametrize("name, message", [("truncated.txt", "numeric"), ("words.txt", "numeric"),
                                           ("missing_column.txt", "columns"), ("empty.txt", "empty"),
                                           ("backwards.txt", "increase")])
def test_columns_of_garbled_files(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_columns(CASES / name, ["tank", "vctrl"])


def test_net_current_from_charge_through_the_filter():
    # a constant 40 nA into C1 and C2 through R, with C2 kicked at the start and relaxing into C1
    c1, cv, r = 32e-12, 2.4e-12, 20e3
    time = np.linspace(0, 200e-9, 200001)
    current = 40e-9
    tau = r * c1 * cv / (c1 + cv)
    kick = 16e-15
    mean = (kick + current * time) / (c1 + cv)
    vctrl = mean + kick / cv * np.exp(-time / tau) - kick / (c1 + cv) * np.exp(-time / tau)
    zero = mean - kick / (c1 + cv) * np.exp(-time / tau)
    samples = np.arange(5, 40) * 5e-9
    assert measure.net_current(time, vctrl, zero, samples, c1, cv, 0, 10) == pytest.approx(current, rel=1e-3)
    # the voltage across R alone reads the relaxation as pump current
    across = (vctrl[np.searchsorted(time, samples[0])] - zero[np.searchsorted(time, samples[0])]) / r
    assert abs(across - current) > 5e-9


def test_net_current_window_must_lie_in_the_run():
    time = np.linspace(0, 10e-9, 101)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError, match="window"):
        measure.net_current(time, flat, flat, np.array([1e-9, 20e-9]), 1e-12, 1e-12, 0, 1)
    with pytest.raises(ValueError, match="no window"):
        measure.net_current(time, flat, flat, np.array([1e-9, 2e-9]), 1e-12, 1e-12, 1, 1)


def test_lags_pick_the_nearest_fdiv_edge():
    time = np.linspace(0, 50e-9, 500001)
    period = 5e-9
    ref = np.where((time % period) < period / 2, 1.0, 0.0)
    fdiv = np.where(((time - 3e-12) % period) < period / 2, 1.0, 0.0)
    edges, lag = measure.lags(time, fdiv, ref, 0.5)
    assert len(edges) == 9
    assert lag == pytest.approx(np.full(9, 3e-12), abs=2e-13)
