"""Tracking loop with injection off: charge pump, passive second-order filter, oscillator, divide by N."""

import math
from dataclasses import dataclass

from scipy.optimize import brentq


@dataclass(frozen=True)
class Filter:
    r: float = 20e3
    c1: float = 32e-12
    c2: float = 2e-12


FILTER = Filter()
N = 32


def impedance(s, filt=FILTER):
    """Z(s) of R in series with C1, both across C2."""
    total = filt.c1 + filt.c2
    return (1 + s * filt.r * filt.c1) / (s * total * (1 + s * filt.r * filt.c1 * filt.c2 / total))


def open_loop(f, icp, kvco, n=N, filt=FILTER):
    """G(j 2 pi f) = Icp/(2 pi) Z(s) 2 pi Kvco/s / N, with Icp in A and Kvco in Hz/V."""
    s = 2j * math.pi * f
    return icp * impedance(s, filt) * kvco / (n * s)


def crossover(icp, kvco, n=N, filt=FILTER):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop."""
    bandwidth = brentq(lambda f: abs(open_loop(f, icp, kvco, n, filt)) - 1, 1e3, 1e9)
    margin = 180 + math.degrees(math.atan2(open_loop(bandwidth, icp, kvco, n, filt).imag,
                                           open_loop(bandwidth, icp, kvco, n, filt).real))
    return bandwidth, margin


def icp_for(bandwidth, kvco, n=N, filt=FILTER):
    """Pump current that puts the unity-gain frequency at bandwidth."""
    return 1 / abs(open_loop(bandwidth, 1.0, kvco, n, filt))
