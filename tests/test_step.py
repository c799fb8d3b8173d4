import math

import numpy as np
import pytest

from model import step


def linear(beta, points=24):
    """Transfer curve of a pull of beta times the error, wrapped to +-180 degrees."""
    errors = np.arange(points) * 360.0 / points
    return tuple(-beta * ((errors + 180) % 360 - 180))


def test_injection_alone_decays_by_one_minus_beta():
    setup = step.StepLoop(f_ref=200e6, f_osc=6.4e9, kvco=100e6, current=0.0, transfer=linear(0.2))
    lags = step.run(setup, 30.0, 10)
    assert lags == pytest.approx(30.0 * 0.8 ** np.arange(10), rel=1e-9)


def test_factor_of_two_in_beta_is_caught():
    one = step.run(step.StepLoop(200e6, 6.4e9, 100e6, 0.0, linear(0.2)), 30.0, 25)
    two = step.run(step.StepLoop(200e6, 6.4e9, 100e6, 0.0, linear(0.4)), 30.0, 25)
    assert step.error_pct(two, one) > 20


def test_pump_pulls_a_frequency_offset_back():
    # 1 MHz off 32 fref: the injection alone holds a static lag, the pump then removes it
    free = step.StepLoop(200e6, 6.4e9, 100e6, 0.0, linear(0.2), df_free=1e6)
    loop = step.StepLoop(200e6, 6.4e9, 100e6, 90e-6, linear(0.2), df_free=1e6)
    static = -360 * 1e6 / 200e6 / 0.2
    assert step.run(free, 0.0, 400)[-1] == pytest.approx(static, rel=1e-6)
    assert abs(step.run(loop, 0.0, 4000)[-1]) < 0.05 * abs(static)


def test_swapped_pump_sign_runs_away():
    loop = step.StepLoop(200e6, 6.4e9, 100e6, -90e-6, linear(0.2), df_free=1e6)
    assert abs(step.run(loop, 0.0, 4000)[-1]) > 10 * 360 * 1e6 / 200e6


def test_error_pct_of_a_known_gap():
    measured = np.r_[90.0, np.zeros(24)]
    model = np.r_[81.0, np.zeros(24)]
    assert step.error_pct(model, measured) == pytest.approx(10.0)


@pytest.mark.parametrize("model, measured", [
    (np.zeros(25), np.zeros(25)),
    (np.zeros(24), np.r_[90.0, np.zeros(24)]),
    (np.zeros(10), np.r_[90.0, np.zeros(9)]),
])
def test_error_pct_rejects_garbled_input(model, measured):
    with pytest.raises(ValueError):
        step.error_pct(model, measured)


def test_error_pct_over_ten_cycles_after_a_step():
    measured = 90.0 * 0.8 ** np.arange(10)
    assert step.error_pct(0.5 * measured, measured, least=10) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        step.error_pct(measured[:9], measured[:9], least=10)


def test_pull_interpolates_and_wraps():
    setup = step.StepLoop(200e6, 6.4e9, 100e6, 0.0, linear(0.2))
    assert setup.pull(15.0) == pytest.approx(-3.0)
    assert setup.pull(-15.0) == pytest.approx(3.0)
    assert setup.pull(375.0) == pytest.approx(-3.0)
    assert math.isfinite(setup.pull(179.0))
