import math
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import arbiter  # noqa: E402


def model(flip, first=-50):
    """A latch whose race voltage regenerates from a slightly biased start, and a skew that wanders."""

    def run(lag):
        races = []
        for read in arbiter.READS:
            gain = 0.03 * math.exp((read - 0.17e-9) / 30e-12)
            bias = 0.1 * math.exp(-(read - 0.17e-9) / 25e-12)
            races.append(1.2 * math.tanh(gain * (lag - flip - bias) / 1.2))
        skew = -8.0 + 0.05 * math.sin(3 * lag) + (0.02 if lag < flip else 0.0) + 1e-3 * first
        return arbiter.Run(lag, lag < flip, skew, races)

    return run


def halving(run, lower, upper, steps, moved=(False, False)):
    """The search the grid stands for: halve the window, keep the half that holds the flip."""
    moved = list(moved)
    for _ in range(steps):
        result = run((lower + upper) / 2)
        if result.above:
            lower, moved[0] = result.lag, True
        else:
            upper, moved[1] = result.lag, True
    return ((lower + upper) / 2, result.skew) if all(moved) else None


@pytest.mark.parametrize("seed", range(4))
def test_grid_search_ends_where_halving_does(seed):
    generator = random.Random(seed)
    for _ in range(100):
        flip = generator.uniform(-7.9, 7.9)
        asked = []

        def run(lag):
            asked.append(lag)
            return model(flip)(lag)

        start = model(flip)(-20.0)
        found = arbiter.locate(run, -8.0, 8.0, 64, generator.uniform(-2.0, 2.0), [start])
        expected = halving(model(flip), -8.0, 8.0, 6)
        if expected is None:
            assert found is None
            continue
        assert found[0] == pytest.approx(expected[0], abs=1e-9)
        assert found[1] == expected[1]
        assert len(asked) <= 6


def test_flip_on_a_boundary_is_decided_by_runs():
    for flip in (-0.25, 0.0, 0.25, 0.5 + 1e-4, 1.0 - 1e-4):
        found = arbiter.locate(model(flip), -8.0, 8.0, 64, 3.0, [model(flip)(-20.0)])
        assert found[0] == pytest.approx(halving(model(flip), -8.0, 8.0, 6)[0])


def test_flip_outside_the_window_is_not_found():
    assert arbiter.locate(model(9.0), -8.0, 8.0, 64, 0.0, [model(9.0)(-20.0)]) is None
    assert arbiter.locate(model(-8.1), -8.0, 8.0, 64, 0.0, [model(-8.1)(-20.0)]) is None


def test_second_side_steps_with_the_first_sides_slopes():
    flip = 0.37
    first = [model(flip)(lag) for lag in (-20.0, 0.25, 0.5)]
    asked = []

    def run(lag):
        asked.append(lag)
        return model(flip + 0.1, 50)(lag)

    found = arbiter.locate(run, -0.625, 1.375, 8, arbiter.estimate(first)[0], known=arbiter.slopes(first))
    assert found[0] == pytest.approx(halving(model(flip + 0.1, 50), -0.625, 1.375, 3)[0])
    assert len(asked) <= 2


def test_window_cut_by_the_zero_lag_run():
    for flip in (0.1, 0.9, 3.3):
        zero = model(flip)(0.0)
        found = arbiter.locate(model(flip), 0.0, 6.5, 64, 1.0, [model(flip)(-20.0)], ends={0: zero})
        assert found[0] == pytest.approx(halving(model(flip), 0.0, 6.5, 6, (True, False))[0])


def test_misleading_reads_fall_back_to_halving():
    def run(lag):
        result = model(1.3)(lag)
        return arbiter.Run(lag, result.above, result.skew, [-value for value in result.races])

    asked = []
    found = arbiter.locate(lambda lag: asked.append(lag) or run(lag), -8.0, 8.0, 64, -5.0)
    assert found[0] == pytest.approx(halving(run, -8.0, 8.0, 6)[0])
    assert len(asked) <= arbiter.FREE_RUNS + 6
