"""Phase noise of the locked oscillator by source, and the jitter it gives; every figure is an estimate.

The oscillator's phase x is sampled at each reference edge, in radians of the oscillator. Each edge
the injection pulls it by beta of its error against the reference r (also in oscillator radians, so
32 times the reference phase), and between edges it gathers its own free-running noise w and the
tracking loop's correction. With G(f) the tracking loop's open loop from model/loop.py and
z = exp(j 2 pi f / f_ref):

    z X = (1 - beta) X + beta R + W + (z - 1) G (R - X)
    X = [(z - 1) Phi_free + (beta + (z - 1) G) R] / D,   D = (z - 1)(1 + G) + beta

Reference path noise enters as R, the pump's as R on the tracking loop's path alone, and the free-running
oscillator's phase Phi_free = W / (z - 1). L(f) is half the single-sided phase spectrum.
"""

import math

import numpy as np

from model import loop
from model.jitter import rms_jitter, sum_sources

BANDS = {"m64": (1e4, 100e6), "m50": (1e4, 78e6)}
# the m50 ISF carries a ripple near the 16th harmonic of the cycle; 12 follow most of it
HARMONICS = 12
GRID = 256
# lowest offsets of the flicker fit of a noise current
FLICKER_FIT_MAX = 1e5


def _array(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be finite")
    return values


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _beta(beta):
    beta = float(beta)
    if not (math.isfinite(beta) and 0 < beta < 1):
        raise ValueError(f"beta must lie between 0 and 1, got {beta}")
    return beta


def _offsets(offsets):
    offsets = _array(offsets, "offsets")
    if offsets[0] <= 0 or np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must be positive and rise strictly")
    return offsets


def offsets_for(f_ref, points=600):
    """Offsets from 1 kHz to half the reference, where the sampled model ends."""
    return np.geomspace(1e3, _positive(f_ref, "f_ref") / 2, points)


# impulse sensitivity

def isf_fit(theta, gamma, harmonics=HARMONICS):
    """Fourier coefficients [c0, a1, b1, a2, b2, ...] of Gamma(theta) = c0 + sum a_n cos n theta + b_n sin n theta."""
    theta, gamma = _array(theta, "theta"), _array(gamma, "gamma")
    if theta.size != gamma.size:
        raise ValueError(f"{theta.size} phases but {gamma.size} values of Gamma")
    if theta.size < 2 * harmonics + 1:
        raise ValueError(f"{theta.size} points are too few for {harmonics} harmonics")
    columns = [np.ones_like(theta)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * theta), np.sin(n * theta)]
    return np.linalg.lstsq(np.column_stack(columns), gamma, rcond=None)[0]


def isf_evaluate(theta, coefficients):
    theta = np.asarray(theta, dtype=float)
    result = np.full_like(theta, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * n - 1] * np.cos(n * theta) + coefficients[2 * n] * np.sin(n * theta)
    return result


def _half_turn(coefficients, sign):
    """Coefficients of Gamma(theta) + sign Gamma(theta + pi)."""
    result = np.array(coefficients, dtype=float)
    result[0] *= 1 + sign
    for n in range(1, (len(result) - 1) // 2 + 1):
        result[2 * n - 1:2 * n + 1] *= 1 + sign * (-1) ** n
    return result


def isf_differential(coefficients):
    """ISF of a current from tank_n into tank_p, from that of tank_p alone and the core's half-turn symmetry."""
    return _half_turn(coefficients, -1)


def isf_common(coefficients):
    """ISF of equal currents into both tank nodes."""
    return _half_turn(coefficients, +1)


# free-running oscillator

def flicker_fit(frequency, density, f_max=FLICKER_FIT_MAX):
    """K and S0 of density = K / f + S0 over the offsets up to f_max (A^2/Hz)."""
    frequency, density = _array(frequency, "frequency"), _array(density, "density")
    if frequency.size != density.size:
        raise ValueError("frequency and density differ in length")
    low = frequency <= f_max
    if np.count_nonzero(low) < 3:
        raise ValueError(f"fewer than three points below {f_max} Hz")
    columns = np.column_stack([1 / frequency[low], np.ones(np.count_nonzero(low))])
    k, floor = np.linalg.lstsq(columns, density[low], rcond=None)[0]
    return max(float(k), 0.0), float(floor)


def density_at(frequency, density, f):
    """Density at f, straight between points on a log-log scale."""
    frequency, density = _array(frequency, "frequency"), _array(density, "density")
    if np.any(density <= 0):
        raise ValueError("a noise density is not positive")
    return float(np.exp(np.interp(math.log(f), np.log(frequency), np.log(density))))


def _periodic(theta, values, grid):
    theta, values = _array(theta, "noise phases"), _array(values, "noise densities")
    if theta.size != values.size:
        raise ValueError(f"{theta.size} noise phases but {values.size} densities")
    return np.interp(grid, theta, values, period=2 * np.pi)


def phase_diffusion(coefficients, q_max, theta, white_d, white_c, flicker_d, flicker_c):
    """White and flicker coefficients of the free-running oscillator's phase rate, S(f) = white + flicker / f.

    Hajimiri and Lee's effective ISF: the noise current at each bias point, interpolated over the cycle,
    weights Gamma / q_max. The white part takes the mean of Gamma^2 S, the flicker part the square of
    the mean of Gamma sqrt(K), each for the differential and the common-mode current."""
    q_max = _positive(q_max, "q_max")
    grid = np.linspace(0, 2 * np.pi, GRID, endpoint=False)
    gamma_d = isf_evaluate(grid, isf_differential(coefficients)) / q_max
    gamma_c = isf_evaluate(grid, isf_common(coefficients)) / q_max
    s_d, s_c = _periodic(theta, white_d, grid), _periodic(theta, white_c, grid)
    k_d, k_c = _periodic(theta, flicker_d, grid), _periodic(theta, flicker_c, grid)
    if min(s_d.min(), s_c.min(), k_d.min(), k_c.min()) < 0:
        raise ValueError("a noise density is negative")
    white = float(np.mean(gamma_d ** 2 * s_d) + np.mean(gamma_c ** 2 * s_c))
    flicker = float(np.mean(gamma_d * np.sqrt(k_d)) ** 2 + np.mean(gamma_c * np.sqrt(k_c)) ** 2)
    return white, flicker


def free_running(offsets, white, flicker):
    """L(f) = (white + flicker / f) / (8 pi^2 f^2) in dBc/Hz."""
    offsets = _offsets(offsets)
    if not (math.isfinite(white) and math.isfinite(flicker)) or white <= 0 or flicker < 0:
        raise ValueError("white must be positive and flicker not negative")
    return 10 * np.log10((white + flicker / offsets) / (8 * math.pi ** 2 * offsets ** 2))


# pump and reference path, as timing at the reference

def fold(frequency, density, f_ref, offsets, weights):
    """Density at each offset gathered from every harmonic k of f_ref, weighted by weights(k).

    The density is taken as zero above its last frequency."""
    frequency, density = _array(frequency, "frequency"), _array(density, "density")
    offsets = _offsets(offsets)
    f_ref = _positive(f_ref, "f_ref")
    harmonics = np.arange(-int(frequency[-1] / f_ref) - 1, int(frequency[-1] / f_ref) + 2)
    shifted = np.abs(offsets[:, None] - harmonics[None, :] * f_ref)
    log_density = np.interp(np.log(np.maximum(shifted, frequency[0])), np.log(frequency), np.log(density))
    values = np.where(shifted <= frequency[-1], np.exp(log_density), 0.0)
    return values @ weights(harmonics)


def pump_timing(frequency, density, f_ref, width, current, offsets):
    """Pump current noise, on for width of each cycle, as timing at the PFD (s^2/Hz).

    A window of duty d passes d sinc(k d) of the noise at each harmonic k, and a lag t moves
    current * t * f_ref of average current."""
    duty = _positive(width, "width") * _positive(f_ref, "f_ref")
    if duty >= 1:
        raise ValueError(f"the pump is on for {duty} of a cycle")
    current = _positive(current, "pump current")
    gated = fold(frequency, density, f_ref, offsets, lambda k: (duty * np.sinc(k * duty)) ** 2)
    return gated / (current * f_ref) ** 2


def edge_timing(frequency, density, gain, slope, f_ref, offsets):
    """Output noise of a receiver at its threshold, sampled once a cycle, as timing (s^2/Hz).

    The output noise over the gain is the input noise, and over the slope of the input edge a time."""
    gain, slope = _positive(abs(gain), "gain"), _positive(abs(slope), "slope")
    return fold(frequency, density, f_ref, offsets, lambda k: np.ones(len(k))) / (gain * slope) ** 2


# locked oscillator

def transfers(offsets, f_ref, beta, current, kvco):
    """Transfers to the locked oscillator's phase: of the free-running phase, of the reference timing
    (injection and tracking loop), of the injection path alone and of the pump."""
    offsets = _offsets(offsets)
    f_ref, beta = _positive(f_ref, "f_ref"), _beta(beta)
    current, kvco = _positive(current, "pump current"), _positive(abs(kvco), "kvco")
    z = np.exp(2j * math.pi * offsets / f_ref)
    g = loop.open_loop(offsets, current, kvco)
    d = (z - 1) * (1 + g) + beta
    return {"oscillator": (z - 1) / d, "reference": (beta + (z - 1) * g) / d, "injection": beta / d,
            "pump": (z - 1) * g / d}


def locked(offsets, f_ref, f_osc, beta, current, kvco, l_free, timing):
    """L(f) in lock by source, and the total: the free-running L and the timing densities (s^2/Hz) of the
    reference path, injection path and pump, each through its own transfer."""
    offsets = _offsets(offsets)
    l_free = _array(l_free, "free-running phase noise")
    if l_free.size != offsets.size:
        raise ValueError("the free-running phase noise and the offsets differ in length")
    f_osc = _positive(f_osc, "f_osc")
    gains = transfers(offsets, f_ref, beta, current, kvco)
    result = {"oscillator": l_free + 20 * np.log10(np.abs(gains["oscillator"]))}
    for name, density in timing.items():
        density = _array(density, f"{name} timing")
        if density.size != offsets.size or np.any(density < 0):
            raise ValueError(f"{name} timing must be one density per offset, none negative")
        phase = (2 * math.pi * f_osc) ** 2 * density * np.abs(gains[name]) ** 2
        result[name] = 10 * np.log10(np.maximum(phase / 2, 1e-300))
    result["total"] = sum_sources(result)
    return result


def jitter(offsets, l_dbc_hz, f_osc, mode):
    """RMS jitter (s) over the mode's band."""
    if mode not in BANDS:
        raise ValueError(f"unknown mode {mode}")
    return rms_jitter(offsets, l_dbc_hz, f_osc, *BANDS[mode])


def supply_jitter(f_ref, f_osc, beta, current, kvco, pushing, ripple=10e-3, f_ripple=1e6):
    """Peak time deviation (s) of the locked oscillator for a supply ripple of peak ripple at f_ripple.

    The ripple moves the free-running frequency by pushing * ripple, a free-running phase of that over
    f_ripple, which reaches the output as the oscillator's own noise does."""
    if not math.isfinite(pushing):
        raise ValueError("pushing must be finite")
    ripple, f_ripple = _positive(ripple, "ripple"), _positive(f_ripple, "ripple frequency")
    gain = abs(transfers([f_ripple], f_ref, beta, current, kvco)["oscillator"][0])
    return gain * abs(pushing) * ripple / f_ripple / (2 * math.pi * _positive(f_osc, "f_osc"))
