"""Phase step of the whole loop: injection pull and pump together, one reference cycle at a time.

The state at each reference edge is x, the lag of the oscillator's first rising zero crossing after
the edge in degrees of the oscillator, and the charges on C1 and C2 of the filter. At each edge:

    pump       Q = I (x - x_pump) / (360 f_osc)            on C2; fdiv late gives up, which speeds up
    injection  x <- x - transfer(-x)                        the pulse sees the tank's phase as -x
    cycle      x <- x - 360 T (df_free + Kvco (v2 - v0))   the oscillator against 32 fref
               C2 and C1 share charge through R             over the same cycle, solved exactly

transfer(e) is the phase change of one pulse at a phase error e, as the injection bench measures it
(degrees, zero and falling at the lock point). x_pump is the pump's zero measured from the injection's
lock point, and df_free is the free-running offset from 32 fref at the preset vctrl v0.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import loop


@dataclass(frozen=True)
class StepLoop:
    f_ref: float
    f_osc: float
    kvco: float          # Hz/V
    current: float       # A, the pump's small-signal current (code current times its gain)
    transfer: tuple      # degrees of phase change at errors 0, 360/n, ... degrees from the lock point
    x_pump: float = 0.0  # degrees
    df_free: float = 0.0  # Hz
    filt: loop.Filter = loop.FILTER

    def pull(self, error):
        """Phase change (degrees) of one pulse at a phase error in degrees, by periodic interpolation."""
        points = len(self.transfer)
        grid = np.arange(points + 1) * 360.0 / points
        values = np.append(self.transfer, self.transfer[0])
        return float(np.interp(error % 360.0, grid, values))


def run(setup, x0, cycles, v0=0.0):
    """Lag x (degrees) at each of cycles reference edges, before the edge's pulse, from x0 and vctrl v0.

    vctrl is counted from its preset, so v0 = 0 starts the filter where the bench parks it."""
    filt = setup.filt
    period = 1 / setup.f_ref
    total = filt.c1 + filt.c2
    decay = math.exp(-period * total / (filt.r * filt.c1 * filt.c2))
    x, v1, v2 = x0, v0, v0
    lags = []
    for _ in range(cycles):
        lags.append(x)
        v2 += setup.current * (x - setup.x_pump) / (360 * setup.f_osc) / filt.c2
        x -= setup.pull(-x)
        # the cycle: the oscillator runs at the mean of vctrl over it, C2 relaxing to the shared level
        mean = (filt.c1 * v1 + filt.c2 * v2) / total
        tau = filt.r * filt.c1 * filt.c2 / total
        average = mean + (v2 - mean) * tau / period * (1 - decay)
        x -= 360 * period * (setup.df_free + setup.kvco * average)
        v2 = mean + (v2 - mean) * decay
        v1 = mean + (v1 - mean) * decay
    return np.array(lags)


def settled(setup, cycles=4000):
    """Lag where the loop settles, from a long run started at the pump's zero."""
    return float(run(setup, setup.x_pump, cycles)[-1])


def error_pct(model, measured, least=20):
    """Largest gap between two step responses, each about its settled phase, as a share of the step."""
    model, measured = np.asarray(model, dtype=float), np.asarray(measured, dtype=float)
    if len(model) != len(measured) or len(measured) < least:
        raise ValueError(f"the step responses must have the same length, at least {least} cycles")
    step = abs(measured[0])
    if step == 0:
        raise ValueError("the measured response starts at its final mean")
    return 100 * float(np.max(np.abs(model - measured))) / step
