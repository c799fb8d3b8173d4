import math
from pathlib import Path

import numpy as np
import pytest

from model import noise

F_REF = 200e6
F_OSC = 32 * F_REF
# a pump so weak that the tracking loop drops out, which leaves the injection alone
NO_LOOP = 1e-15


def white_fm(offsets, floor):
    """L(f) of an oscillator with flat frequency noise: 10 log h - 20 log f."""
    return 10 * math.log10(floor) - 20 * np.log10(offsets)


def injection_only(offsets, beta, floor):
    spectra = noise.locked(offsets, F_REF, F_OSC, beta, NO_LOOP, 100e6, white_fm(offsets, floor), {})
    return spectra["oscillator"]


# injection alone on white FM noise

def test_white_fm_plateau_known_answer():
    offsets = np.geomspace(1e3, 1e4, 11)
    beta, floor = 0.18, 1e3
    plateau = 10 * math.log10(floor) + 20 * math.log10(2 * math.pi / (beta * F_REF))
    assert injection_only(offsets, beta, floor) == pytest.approx(np.full(11, plateau), abs=1e-3)


def test_discrete_transfer_known_answer():
    offsets = np.geomspace(1e3, F_REF / 2, 200)
    beta = 0.23
    z = np.exp(2j * np.pi * offsets / F_REF)
    expected = np.abs(z - 1) / np.abs(z - 1 + beta)
    gains = noise.transfers(offsets, F_REF, beta, NO_LOOP, 100e6)
    assert np.abs(gains["oscillator"]) == pytest.approx(expected, rel=1e-6)


def test_beta_doubled_is_caught():
    offsets = np.geomspace(1e3, 1e4, 5)
    gap = injection_only(offsets, 0.12, 1e3) - injection_only(offsets, 0.24, 1e3)
    assert gap == pytest.approx(np.full(5, 20 * math.log10(2)), abs=1e-3)


def test_noise_power_doubled_is_caught():
    offsets = noise.offsets_for(F_REF)
    single = noise.jitter(offsets, injection_only(offsets, 0.18, 1e3), F_OSC, "m64")
    double = noise.jitter(offsets, injection_only(offsets, 0.18, 2e3), F_OSC, "m64")
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)


def test_pull_sign_at_half_reference():
    # at f_ref / 2, z = -1 and |H| = 2 / (2 - beta); a push instead of a pull would give 2 / (2 + beta)
    beta = 0.2
    gain = noise.transfers([F_REF / 2], F_REF, beta, NO_LOOP, 100e6)["oscillator"][0]
    assert abs(gain) == pytest.approx(2 / (2 - beta), rel=1e-9)
    assert abs(gain) > 1


def test_tracking_loop_passes_the_reference_in_band():
    # type II: the reference reaches the output whole at low offsets, the free-running noise does not
    gains = noise.transfers([1e3], F_REF, 0.18, 91e-6, 100e6)
    assert abs(gains["reference"][0]) == pytest.approx(1, abs=1e-3)
    assert abs(gains["oscillator"][0]) < 1e-3
    assert abs(gains["pump"][0] + gains["injection"][0] - gains["reference"][0]) < 1e-12


# cyclostationary ISF

def ideal_isf(dc=0.0, points=32):
    theta = 2 * np.pi * np.arange(points) / points
    return noise.isf_fit(theta, 0.5 * np.cos(theta) + dc)


def test_ideal_tank_white_known_answer():
    # Gamma into tank_p is cos / 2, so a current from tank_n into tank_p sees cos and mean Gamma^2 = 1/2
    q_max, density = 400e-15, 1e-22
    theta = 2 * np.pi * np.arange(8) / 8
    white, flicker = noise.phase_diffusion(ideal_isf(), q_max, theta, [density] * 8, [0.0] * 8, [0.0] * 8, [0.0] * 8)
    assert white == pytest.approx(0.5 * density / q_max ** 2, rel=1e-9)
    assert flicker == pytest.approx(0.0, abs=1e-20)
    level = noise.free_running([1e6], white, flicker)[0]
    assert level == pytest.approx(10 * math.log10(0.5 * density / q_max ** 2 / (8 * math.pi ** 2 * 1e12)), abs=1e-9)


def test_common_mode_flicker_through_isf_dc():
    # a DC of 0.01 into tank_p is 0.02 for equal currents into both nodes
    q_max, k = 400e-15, 1e-15
    theta = 2 * np.pi * np.arange(8) / 8
    white, flicker = noise.phase_diffusion(ideal_isf(0.01), q_max, theta, [1e-22] * 8, [0.0] * 8, [0.0] * 8, [k] * 8)
    assert flicker == pytest.approx(0.02 ** 2 * k / q_max ** 2, rel=1e-6)
    assert white == pytest.approx(0.5e-22 / q_max ** 2, rel=1e-6)


def test_differential_and_common_not_swapped():
    coefficients = ideal_isf(0.01)
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    differential = noise.isf_evaluate(grid, noise.isf_differential(coefficients))
    common = noise.isf_evaluate(grid, noise.isf_common(coefficients))
    assert differential == pytest.approx(np.cos(grid), abs=1e-9)
    assert common == pytest.approx(np.full(64, 0.02), abs=1e-9)


def test_flicker_fit_known_answer():
    frequency = np.geomspace(1e3, 1e9, 61)
    k, floor = noise.flicker_fit(frequency, 2e-16 / frequency + 3e-22)
    assert k == pytest.approx(2e-16, rel=1e-6)
    assert floor == pytest.approx(3e-22, rel=1e-3)


# pump and reference path

def test_gated_white_pump_known_answer():
    # a white density S on for d of each cycle moves the mean current by d S, less the images above 20 GHz
    frequency = np.geomspace(1e3, 20e9, 200)
    density, width, current = 1e-22, 430e-12, 91e-6
    duty = width * F_REF
    offsets = np.array([1e4, 1e6, 5e7])
    timing = noise.pump_timing(frequency, np.full(200, density), F_REF, width, current, offsets)
    assert timing == pytest.approx(np.full(3, duty * density / (current * F_REF) ** 2), rel=0.02)
    doubled = noise.pump_timing(frequency, np.full(200, density), F_REF, width, 2 * current, offsets)
    assert timing / doubled == pytest.approx(np.full(3, 4.0), rel=1e-9)


def test_edge_timing_known_answer():
    # noise below half the reference has no images, so the timing is S / (gain slope)^2
    frequency = np.geomspace(1e3, 0.45 * F_REF, 50)
    timing = noise.edge_timing(frequency, np.full(50, 4e-18), 2.0, 20e9, F_REF, [1e4, 1e6])
    assert timing == pytest.approx(np.full(2, 4e-18 / (2.0 * 20e9) ** 2), rel=1e-9)


def test_supply_jitter_known_answer():
    beta, pushing = 0.18, -150e6
    z = np.exp(2j * np.pi * 1e6 / F_REF)
    gain = abs(z - 1) / abs(z - 1 + beta)
    expected = gain * 150e6 * 10e-3 / 1e6 / (2 * math.pi * F_OSC)
    found = noise.supply_jitter(F_REF, F_OSC, beta, NO_LOOP, 100e6, pushing)
    assert found == pytest.approx(expected, rel=1e-6)
    assert noise.supply_jitter(F_REF, F_OSC, beta, NO_LOOP, 100e6, 2 * pushing) == pytest.approx(2 * found)


def test_total_is_the_sum_of_sources():
    offsets = noise.offsets_for(F_REF)
    timing = {"reference": np.full(offsets.size, 1e-32), "pump": 1e-27 / offsets}
    spectra = noise.locked(offsets, F_REF, F_OSC, 0.18, 91e-6, 100e6, white_fm(offsets, 1e3), timing)
    power = sum(10 ** (spectra[name] / 10) for name in ("oscillator", "reference", "pump"))
    assert spectra["total"] == pytest.approx(10 * np.log10(power), abs=1e-9)
    total = noise.jitter(offsets, spectra["total"], F_OSC, "m64")
    parts = [noise.jitter(offsets, spectra[name], F_OSC, "m64") for name in ("oscillator", "reference", "pump")]
    assert total == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-3)


# garbled input

@pytest.mark.parametrize("beta", [0.0, -0.18, 1.0, 1.5, float("nan")])
def test_bad_beta_raises(beta):
    with pytest.raises(ValueError):
        noise.transfers([1e6], F_REF, beta, 91e-6, 100e6)


def test_garbled_inputs_raise():
    offsets = noise.offsets_for(F_REF)
    with pytest.raises(ValueError):
        noise.locked(offsets, F_REF, F_OSC, 0.18, 91e-6, 100e6, white_fm(offsets, 1e3)[:-1], {})
    with pytest.raises(ValueError):
        noise.locked(offsets, F_REF, F_OSC, 0.18, 91e-6, 100e6, white_fm(offsets, 1e3),
                     {"pump": -np.ones(offsets.size)})
    with pytest.raises(ValueError):
        noise.free_running([1e6, float("nan")], 1.0, 0.0)
    with pytest.raises(ValueError):
        noise.free_running([1e6, 1e5], 1.0, 0.0)
    with pytest.raises(ValueError):
        noise.isf_fit([0.0, 1.0, 2.0], [0.1, 0.2])
    with pytest.raises(ValueError):
        noise.phase_diffusion(ideal_isf(), 400e-15, [0.0, 1.0], [1e-22], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0])
    with pytest.raises(ValueError):
        noise.phase_diffusion(ideal_isf(), 0.0, [0.0], [1e-22], [0.0], [0.0], [0.0])
    with pytest.raises(ValueError):
        noise.pump_timing([1e3, 1e9], [1e-22, 1e-22], F_REF, 6e-9, 91e-6, [1e6])
    with pytest.raises(ValueError):
        noise.density_at([1e3, 1e9], [1e-22, 0.0], 1e6)
    with pytest.raises(ValueError):
        noise.jitter(offsets, white_fm(offsets, 1e3), F_OSC, "m25")
    with pytest.raises(ValueError):
        noise.supply_jitter(F_REF, F_OSC, 0.18, 91e-6, 100e6, float("inf"))


def test_rows_raise_sim_error_without_the_kit(tmp_path, monkeypatch):
    benches = Path(__file__).resolve().parent.parent / "benches"
    monkeypatch.syspath_prepend(str(benches))
    import noise as bench
    import sim
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(sim.SimError):
        bench.rows("m64", 12, 0.48, 27, 0.18, 100e6, 91e-6, tmp_path / "runs")
