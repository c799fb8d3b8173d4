"""Figures of a lock run: oscillator phase once a reference cycle, lock and hold, reference spur."""

import warnings

import numpy as np


def read_columns(path, names):
    """Columns of an ngspice wrdata file (time, value pairs), checked for shape and content."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a numeric table ({error})") from None
    if table.size == 0:
        raise ValueError(f"{path}: empty")
    if table.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: holds a value that is not finite")
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise ValueError(f"{path}: time does not increase")
    # After a breakpoint ngspice takes steps far shorter than the digits wrdata prints, so a few points
    # can share one printed time; the last of them stands for the rest.
    table = table[np.append(step > 0, True)]
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, signal, level=0.0, rising=True):
    """Times where the signal crosses the level in one direction, by linear interpolation."""
    above = signal > level
    turn = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    share = (level - signal[turn]) / (signal[turn + 1] - signal[turn])
    return time[turn] + share * (time[turn + 1] - time[turn])


def phase_per_cycle(time, tank, edges, f_osc):
    """Oscillator phase in degrees at each reference edge: the first rising zero crossing after the edge,
    as a share of the oscillator period, unwrapped from cycle to cycle."""
    zeros = crossings(time, tank)
    if len(edges) == 0:
        raise ValueError("no reference edges")
    after = np.searchsorted(zeros, edges)
    if np.any(after >= len(zeros)):
        raise ValueError("the run ends before a crossing follows every reference edge")
    lag = zeros[after] - edges
    return np.degrees(np.unwrap(2 * np.pi * f_osc * lag))


def lock(phase, band=5.0, tail=20):
    """Cycles until the phase stays within the band of its mean over the last cycles, and cycles held after.

    A run that never settles gives lock = len(phase) and held = 0."""
    phase = np.asarray(phase, dtype=float)
    if len(phase) < tail:
        raise ValueError(f"{len(phase)} cycles, fewer than the {tail} the mean needs")
    final = phase[-tail:].mean()
    outside = np.flatnonzero(np.abs(phase - final) > band)
    first = 0 if len(outside) == 0 else outside[-1] + 1
    return first, len(phase) - first, final


def spur(time, tank, start, stop, f_ref, f_osc):
    """Larger reference sideband next to the carrier, in dBc, from a window of whole reference cycles."""
    cycles = round((stop - start) * f_ref)
    if cycles < 2:
        raise ValueError("the spur window holds fewer than two reference cycles")
    stop = start + cycles / f_ref
    points = 64 * round(f_osc / f_ref) * cycles
    grid = start + np.arange(points) * (stop - start) / points
    if start < time[0] or grid[-1] > time[-1]:
        raise ValueError("the spur window lies outside the run")
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, tank)))
    carrier = round(f_osc / f_ref) * cycles
    sidebands = spectrum[[carrier - cycles, carrier + cycles]]
    return 20 * np.log10(max(sidebands.max(), 1e-30) / spectrum[carrier])


def charge(time, vctrl, zero, at, c1, cv):
    """Charge the pump has put on the filter at the given times, from C1 on the inner node and C2 with
    the loads of vctrl. Both capacitors return to vdd, which a supply source holds, so the charge
    moves with the node voltages alone."""
    return c1 * np.interp(at, time, zero) + cv * np.interp(at, time, vctrl)


def net_current(time, vctrl, zero, samples, c1, cv, first, last):
    """Net pump current between two samples, which lie at the same point of whole reference cycles."""
    if not 0 <= first < last < len(samples):
        raise ValueError(f"no window from sample {first} to {last} of {len(samples)}")
    if samples[last] > time[-1] or samples[first] < time[0]:
        raise ValueError("the window lies outside the run")
    q = charge(time, vctrl, zero, samples[[first, last]], c1, cv)
    return float((q[1] - q[0]) / (samples[last] - samples[first]))


def lags(time, fdiv, ref_buf, level):
    """fdiv's lag behind each rising ref_buf crossing, taken from the nearest rising fdiv crossing."""
    fdiv_edges = crossings(time, fdiv, level)
    ref_edges = crossings(time, ref_buf, level)
    if len(fdiv_edges) < 2 or len(ref_edges) == 0:
        raise ValueError("fdiv or ref_buf does not rise")
    nearest = np.clip(np.searchsorted(fdiv_edges, ref_edges), 1, len(fdiv_edges) - 1)
    before, after = fdiv_edges[nearest - 1], fdiv_edges[nearest]
    pick = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    return ref_edges, pick - ref_edges
