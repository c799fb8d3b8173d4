#!/usr/bin/env python3
"""Noise runs of the phase-domain model at this corner: oscillator ISF and device noise, pump and reference
path noise, pushing. Every figure it prints is an estimate from simulated sensitivities and device noise."""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
from model import noise as model  # noqa: E402

# differential coil inductance at the mode's rate, from models/coil.sp
COIL_HENRY = {"m64": 1.50e-9, "m50": 2.2e-9}
# ISF kicks: count over one cycle, oscillator cycles apart, charge and width of the triangle
KICKS = 32
SPACING = 6
KICK_CHARGE = 4e-15
KICK_WIDTH = 6e-12
# the bias settles within about 12 ns of the start
SETTLED = 12e-9
# the free-running frequency is read over this window
FREE_WINDOW = (12e-9, 18e-9)
# At 64 steps a cycle the free-running frequency reads 450 to 570 ppm low (typical), the same in every
# run of a mode. Against 100 steps gamma moved by up to 2 % and the jitter by up to 0.6 % (m50).
STEPS_PER_CYCLE = 64
BIAS_POINTS = 8
PUSH = 0.01
# PFD's shortest pulse, both pump sides on
PFD_PULSE = 430e-12
NOISE_SWEEP = "dec 10 1k 20G"
# reference levels tried for the receiver's threshold, and its edge
REF_LEVELS = np.arange(0.30, 0.96, 0.01)
REF_RISE = 50e-12
INJ_DLY = 64
WORKERS = 2
PRESETS = {
    "m64": {"band": 12, "vctrl": 0.48, "icp": 27, "beta": 0.18, "kvco": 100e6, "current": 91e-6},
    "m50": {"band": 13, "vctrl": 0.64, "icp": 36, "beta": 0.23, "kvco": 90e6, "current": 121e-6},
}


def level(bit):
    return "{vdd}" if bit else "0"


def band_sources(band):
    return "\n".join(f"vb{k} band{k} 0 {level((band >> k) & 1)}" for k in reversed(range(5)))


def kick_source(times, charge):
    """Triangular current pulses into tank_p, each of the given charge, centred on the times."""
    if not times:
        return ""
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for t in times:
        points += [f"{t - KICK_WIDTH / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_WIDTH / 2:.6e} 0"]
    return f"iisf 0 tank_p pwl({' '.join(points)})"


def oscillator_deck(mode, band, vctrl, stop, kicks=(), charge=0.0, supply="{vdd}"):
    """mlc_vco on mlc_coil, biased as in the injection bench's transfer deck, with no injection path."""
    step = 1 / (mode.f_osc * STEPS_PER_CYCLE)
    return f"""oscillator alone, charge kicks into tank_p
* cells: mlc_vco
vvco vdd_vco 0 {supply}
xcoil tank_p tank_n tap_p tap_n vdd_vco 0 mlc_coil
xvco tank_p tank_n tap_p tap_n vctrl band4 band3 band2 band1 band0 tap_on ib_vco vdd_vco 0 mlc_vco
iib_vco vdd_vco ib_vco 20u
vvctrl vctrl 0 {vctrl}
{band_sources(band)}
vtap tap_on 0 {level(mode.tap_on)}
* start-up kick, the same in every run
ikick tank_p 0 pulse(0 1m 0.1n 10p 10p 50p 1)
{kick_source(list(kicks), charge)}

.option method=trap
.save v(tank_p) v(tank_n) v(xvco.tail)
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
run
wrdata osc.txt v(tank_p) v(tank_n) v(xvco.tail)
.endc
.end
"""


def read_oscillator(where):
    time_points, wave = measure.read_columns(Path(where) / "osc.txt", ["tank_p", "tank_n", "tail"])
    return time_points, wave


def free_run(mode, band, vctrl, folder, supply_offset=0.0):
    """Frequency, swing and the waveform of the oscillator alone over FREE_WINDOW."""
    supply = f"{{vdd{supply_offset:+.4f}}}" if supply_offset else "{vdd}"
    stop = FREE_WINDOW[1] + 0.1e-9
    sim.run(oscillator_deck(mode, band, vctrl, stop, supply=supply), folder, "osc")
    time_points, wave = read_oscillator(folder)
    differential = wave["tank_p"] - wave["tank_n"]
    zeros = measure.crossings(time_points, differential)
    zeros = zeros[(zeros >= FREE_WINDOW[0]) & (zeros <= FREE_WINDOW[1])]
    if len(zeros) < 10:
        raise sim.SimError(f"{folder}: {len(zeros)} rising crossings in the window, the oscillator did not run")
    frequency = (len(zeros) - 1) / (zeros[-1] - zeros[0])
    late = time_points >= FREE_WINDOW[0]
    return {"f_free": frequency, "swing": float(np.max(np.abs(differential[late]))), "zeros": zeros,
            "time": time_points, "wave": wave}


def pushing(mode, band, vctrl, folder):
    """Free-running frequency against vdd_vco, from runs at +-PUSH about the corner's supply."""
    with ThreadPoolExecutor(sim.workers(WORKERS)) as pool:
        high, low = pool.map(lambda offset: free_run(mode, band, vctrl, Path(folder) / f"push_{offset:+.3f}", offset),
                             (PUSH, -PUSH))
    return push_figures(high["f_free"], low["f_free"])


def push_figures(high, low):
    return {"f_high": high, "f_low": low, "pushing_hz_per_v": (high - low) / (2 * PUSH)}


def kick_times(free, count=KICKS, spacing=SPACING):
    """Kick k lands k/count of a cycle after a rising crossing, spacing cycles after kick k - 1."""
    period = 1 / free["f_free"]
    start = np.searchsorted(free["zeros"], SETTLED)
    base = free["zeros"][start] + np.arange(count) * spacing * period
    return [float(t) for t in base + np.arange(count) / count * period]


def kick_run(mode, band, vctrl, kicks, charge, folder):
    stop = kicks[-1] + (SPACING + 1) / mode.f_osc
    sim.run(oscillator_deck(mode, band, vctrl, stop, kicks, charge), folder, "osc")
    time_points, wave = read_oscillator(folder)
    return measure.crossings(time_points, wave["tank_p"] - wave["tank_n"])


def phase_steps(reference, kicked, kicks, f_free):
    """Phase change (rad) of each kick: the mean crossing shift against the reference run over the last
    three cycles before the next kick, less the same before this kick."""
    count = min(len(reference), len(kicked))
    reference, kicked = reference[:count], kicked[:count]
    shift = kicked - reference
    period = 1 / f_free
    if np.any(np.abs(shift) > period / 4):
        raise sim.SimError("a kicked run lost a cycle against the reference run")
    period_count = SPACING * period

    def mean_shift(before):
        window = (reference > before - 3 * period) & (reference < before - 0.25 * period)
        if np.count_nonzero(window) < 2:
            raise sim.SimError(f"too few crossings before {before * 1e9:.3f} ns")
        return float(shift[window].mean())

    ends = list(kicks[1:]) + [kicks[-1] + period_count]
    return np.array([-2 * np.pi * f_free * (mean_shift(end) - mean_shift(start)) for start, end in zip(kicks, ends)])


CHARGES = (0.0, KICK_CHARGE, 2 * KICK_CHARGE)


def kick_jobs(mode, band, vctrl, folder, free, double=True):
    """The kicked runs of the ISF, as calls for a pool: no charge, KICK_CHARGE and, with double, twice it."""
    kicks = kick_times(free)
    return [lambda charge=charge: kick_run(mode, band, vctrl, kicks, charge, Path(folder) / f"kick_{charge * 1e15:.0f}fc")
            for charge in CHARGES[:3 if double else 2]]


def isf(mode, band, vctrl, folder, free=None, runs=None):
    """Impulse sensitivity of the free-running oscillator to charge into tank_p, at KICKS phases.

    Gamma is normalised to q_max = C_tank V_amplitude, with C_tank the differential tank capacitance from
    the free-running frequency and the coil's differential inductance, and V_amplitude the differential
    peak swing. A run at twice the charge, where there is one, shows how linear the kicks are. runs are
    the crossings of the kicked runs when they were made elsewhere."""
    folder = Path(folder)
    free = free or free_run(mode, band, vctrl, folder / "free")
    kicks = kick_times(free)
    if runs is None:
        with ThreadPoolExecutor(sim.workers(WORKERS)) as pool:
            runs = list(pool.map(lambda job: job(), kick_jobs(mode, band, vctrl, folder, free)))
    reference, single = runs[:2]
    f_free = free["f_free"]
    steps = phase_steps(reference, single, kicks, f_free)
    # without the double run the linearity figures are left empty
    double = runs[2] if len(runs) > 2 else None
    steps_double = phase_steps(reference, double, kicks, f_free) if double is not None else np.full_like(steps, np.nan)

    # phase of each kick after the last rising crossing of the reference run
    rising = reference
    theta = np.array([2 * np.pi * ((t - rising[rising <= t][-1]) * f_free % 1.0) for t in kicks])
    c_tank = 1 / ((2 * np.pi * f_free) ** 2 * COIL_HENRY[mode.name])
    q_max = c_tank * free["swing"]
    gamma = steps * q_max / KICK_CHARGE
    fit = model.isf_fit(theta, gamma)
    differential = model.isf_differential(fit)
    grid = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    size = lambda values: float(np.sqrt(np.mean(values ** 2)))
    table = np.column_stack([np.degrees(theta), gamma, steps_double * q_max / (2 * KICK_CHARGE)])
    np.savetxt(folder / "isf.txt", table, fmt="%.6f",
               header=f"kick phase after the rising tank crossing (deg), Gamma at {KICK_CHARGE * 1e15:.0f} fC, "
                      f"Gamma at {2 * KICK_CHARGE * 1e15:.0f} fC; q_max {q_max * 1e15:.2f} fC")
    return {"f_free": f_free, "swing": free["swing"], "c_tank": c_tank, "q_max": q_max, "theta": theta.tolist(),
            "gamma": gamma.tolist(), "fit": fit.tolist(),
            "gamma_rms": float(np.sqrt(np.mean(model.isf_evaluate(grid, fit) ** 2))),
            "gamma_dc": float(fit[0]),
            "gamma_diff_rms": float(np.sqrt(np.mean(model.isf_evaluate(grid, differential) ** 2))),
            "gamma_diff_dc": float(differential[0]),
            "fit_rms": float(np.sqrt(np.mean((model.isf_evaluate(theta, fit) - gamma) ** 2))),
            "gamma_common_rms": float(np.sqrt(np.mean(model.isf_evaluate(grid, model.isf_common(fit)) ** 2))),
            "double_ratio": size(steps_double) / (2 * size(steps)),
            "double_residual": size(steps_double - 2 * steps) / size(2 * steps), "kicks": len(kicks)}


def bias_points(free, count=BIAS_POINTS):
    """Tank and tail voltages at count instants over the last whole cycle of a free run."""
    zeros = free["zeros"]
    start = zeros[-2]
    period = zeros[-1] - zeros[-2]
    instants = start + np.arange(count) / count * period
    theta = 2 * np.pi * np.arange(count) / count
    wave = free["wave"]
    values = {name: np.interp(instants, free["time"], wave[name]) for name in ("tank_p", "tank_n", "tail")}
    return [{"theta": float(theta[k]), "tank_p": float(values["tank_p"][k]), "tank_n": float(values["tank_n"][k]),
             "tail": float(values["tail"][k])} for k in range(count)]


def device_deck(mode, band, vctrl, points):
    """One copy of coil and core per bias point, its tank nodes held by sources; the differential and
    common-mode currents of the holding sources go out through 1 ohm transresistances."""
    copies = []
    control = ["op"]
    for k, point in enumerate(points):
        copies += [f"xcoil{k} tp{k} tn{k} ap{k} an{k} vdd_vco 0 mlc_coil",
                   f"xvco{k} tp{k} tn{k} ap{k} an{k} vctrl band4 band3 band2 band1 band0 tap_on ib{k} vdd_vco 0 mlc_vco",
                   f"iib{k} vdd_vco ib{k} 20u",
                   f"vhp{k} tp{k} 0 dc {point['tank_p']:.6f} ac 1",
                   f"vhn{k} tn{k} 0 dc {point['tank_n']:.6f}",
                   f"hd{k} od{k} 0 poly(2) vhp{k} vhn{k} 0 0.5 -0.5",
                   f"hc{k} oc{k} 0 poly(2) vhp{k} vhn{k} 0 0.5 0.5", ""]
        control += [f"let tail{k} = v(xvco{k}.tail)", f"print tail{k}"]
    for k in range(len(points)):
        for index, kind in enumerate(("d", "c")):
            plot = 2 * (2 * k + index) + 1
            control += [f"noise v(o{kind}{k}) vhp{k} {NOISE_SWEEP}", f"setplot noise{plot}",
                        f"wrdata n{kind}{k}.txt onoise_spectrum"]
    return f"""core device noise at bias points over the cycle
* cells: mlc_vco
vvco vdd_vco 0 {{vdd}}
vvctrl vctrl 0 {vctrl}
{band_sources(band)}
vtap tap_on 0 {level(mode.tap_on)}

{chr(10).join(copies)}
.control
{chr(10).join(control)}
.endc
.end
"""


def read_spectrum(path):
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] < 2 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise sim.SimError(f"{path}: not a noise spectrum")
    return table[:, 0], table[:, 1] ** 2


def device_noise(mode, band, vctrl, folder, free):
    """Differential and common-mode noise current into the held tank, at BIAS_POINTS instants."""
    folder = Path(folder)
    points = bias_points(free)
    values, _ = sim.run(device_deck(mode, band, vctrl, points), folder, "devices")
    spectra = []
    for k, point in enumerate(points):
        frequency, differential = read_spectrum(folder / f"nd{k}.txt")
        _, common = read_spectrum(folder / f"nc{k}.txt")
        point["tail_held"] = values.get(f"tail{k}", math.nan)
        spectra.append((differential, common))
    return {"points": points, "frequency": frequency, "differential": np.array([s[0] for s in spectra]),
            "common": np.array([s[1] for s in spectra])}


def pump_deck(code, vctrl):
    bits = " ".join(loop.level(bit) for bit in loop.bits(code, 6))
    return f"""pump noise, up and down held on
* cells: mlc_cp
vdd vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0
iib vdd ib 20u
vhold out 0 dc {vctrl} ac 1
xcp hi hi {bits} hi lo lo out ib vdd 0 mlc_cp
hsense sense 0 vhold 1
.control
op
let i_out = i(vhold)
print i_out
noise v(sense) vhold {NOISE_SWEEP}
setplot noise1
wrdata pump.txt onoise_spectrum
.endc
.end
"""


def pump_noise(code, vctrl, folder):
    """Output current noise of mlc_cp with both sides on, at its code and vctrl."""
    folder = Path(folder)
    values, _ = sim.run(pump_deck(code, vctrl), folder, "pump")
    frequency, density = read_spectrum(folder / "pump.txt")
    if "i_out" not in values:
        raise sim.SimError(f"{folder}: no output current")
    return {"frequency": frequency, "density": density, "i_out": values["i_out"]}


def reference_deck(mode, levels, period, noise=False):
    """mlc_refbuf into mlc_pulsegen, fed through 50 ohm: one edge for the slope and the gain at each level
    at the foot of the noise sweep, or with noise, the noise at each level."""
    delay = "\n".join(f"vd{k} dly{k} 0 {level((INJ_DLY >> k) & 1)}" for k in reversed(range(7)))
    edge = period / 2
    control = [] if noise else ["tran 1p 1.2n", "wrdata edge.txt v(ref_in) v(ref_buf)"]
    foot = NOISE_SWEEP.split()[2]
    for k, volts in enumerate(levels):
        control += [f"alter vref dc = {volts:.4f}", "op", f"let out{k} = v(xrb.sb)", f"print out{k}"]
        if noise:
            control += [f"noise v(xrb.sb) vref {NOISE_SWEEP}", f"setplot noise{2 * k + 1}",
                        f"wrdata ref{k}.txt onoise_spectrum inoise_spectrum"]
        else:
            control += [f"ac lin 1 {foot} {foot}", f"let gain{k} = mag(v(xrb.sb))", f"print gain{k}"]
    return f"""reference path noise
* cells: mlc_refbuf mlc_pulsegen
vdd vdd 0 {{vdd}}
vref src mid dc 0 ac 1
vedge mid 0 pwl(0 0 {edge:.4e} 0 {edge + REF_RISE:.4e} {{vdd}})
rsrc src ref_in 50
xrb ref_in ref_buf vdd 0 mlc_refbuf
* PFD, bbpd, TSPC and wire
cload ref_buf 0 20f
{delay}
vws wsel 0 {level(mode.width_sel)}
ven en 0 {{vdd}}
xpg ref_buf dly6 dly5 dly4 dly3 dly2 dly1 dly0 wsel en pulse_p pulse_n vdd 0 mlc_pulsegen
.control
{chr(10).join(control)}
.endc
.end
"""


def reference_noise(mode, folder):
    """Timing noise of the receiver, as its input noise at the threshold over the input edge's slope.

    The receiver's gain to ref_buf is taken at each level of REF_LEVELS, at the foot of the noise sweep,
    and the level of the largest gain is taken as its threshold. Only that level is noised, because the
    gain is the ratio of output to input noise there. The input noise is over the slope of ref_in at
    that level, in an edge of REF_RISE through 50 ohm."""
    folder = Path(folder)
    levels = REF_LEVELS * float(sim.corner()["vdd"]) / 1.2
    values, _ = sim.run(reference_deck(mode, levels, 1.2e-9), folder, "reference")
    gains = [values.get(f"gain{k}", math.nan) for k in range(len(levels))]
    if not np.all(np.isfinite(gains)):
        raise sim.SimError(f"{folder}: no receiver gain at some levels")
    best = int(np.argmax(gains))
    sim.run(reference_deck(mode, [levels[best]], 1.2e-9, noise=True), folder / "noise", "reference")
    table = np.loadtxt(folder / "noise" / "ref0.txt", ndmin=2)
    if table.shape[1] != 4 or table.shape[0] < 10 or not np.all(table[:, [1, 3]] > 0):
        raise sim.SimError(f"{folder}: the receiver noise table is garbled")
    frequency, output, inputs = table[:, 0], table[:, 1] ** 2, table[:, 3] ** 2
    time_points, wave = measure.read_columns(folder / "edge.txt", ["ref_in", "ref_buf"])
    threshold = levels[best]
    rising = np.flatnonzero((wave["ref_in"][:-1] < threshold) & (wave["ref_in"][1:] >= threshold))
    if len(rising) != 1:
        raise sim.SimError(f"{folder}: ref_in crosses {threshold:.3f} V {len(rising)} times in its edge")
    k = rising[0]
    slope = (wave["ref_in"][k + 1] - wave["ref_in"][k]) / (time_points[k + 1] - time_points[k])
    return {"frequency": frequency, "input": inputs, "output": output, "threshold": float(threshold),
            "gain": gains[best], "slope": float(slope), "ref_buf": values.get(f"out{best}", math.nan)}


def measure_all(mode_name, band, vctrl, icp_code, folder, double=True):
    """Every run the noise model needs at this corner, two ngspice at a time; double adds the ISF's
    linearity run."""
    mode = loop.MODES[mode_name]
    folder = Path(folder)
    with ThreadPoolExecutor(sim.workers(WORKERS)) as pool:
        free = pool.submit(free_run, mode, band, vctrl, folder / "free")
        pump = pool.submit(pump_noise, icp_code, vctrl, folder / "pump")
        reference = pool.submit(reference_noise, mode, folder / "reference")
        free = free.result()
        kicked = [pool.submit(job) for job in kick_jobs(mode, band, vctrl, folder, free, double)]
        devices = pool.submit(device_noise, mode, band, vctrl, folder / "devices", free)
        pushed = [pool.submit(free_run, mode, band, vctrl, folder / f"push_{offset:+.3f}", offset)
                  for offset in (PUSH, -PUSH)]
        pump, reference, devices = pump.result(), reference.result(), devices.result()
        kicked = [run.result() for run in kicked]
        push = push_figures(*(run.result()["f_free"] for run in pushed))
    sensitivity = isf(mode, band, vctrl, folder, free, kicked)
    return {"mode": mode, "free": free, "isf": sensitivity, "devices": devices, "pump": pump,
            "reference": reference, "push": push}


def estimate(runs, beta, kvco, current):
    """The model's phase noise in lock by source, its jitter and the supply jitter, from the runs."""
    mode = runs["mode"]
    f_osc = mode.f_osc
    offsets = model.offsets_for(mode.f_ref)
    sensitivity, devices = runs["isf"], runs["devices"]

    # free-running oscillator
    frequency = devices["frequency"]
    theta = [point["theta"] for point in devices["points"]]
    white = {kind: [model.density_at(frequency, density, sensitivity["f_free"]) for density in devices[kind]]
             for kind in ("differential", "common")}
    flicker = {kind: [model.flicker_fit(frequency, density)[0] for density in devices[kind]]
               for kind in ("differential", "common")}
    diffusion, upconverted = model.phase_diffusion(sensitivity["fit"], sensitivity["q_max"], theta,
                                                   white["differential"], white["common"],
                                                   flicker["differential"], flicker["common"])
    l_free = model.free_running(offsets, diffusion, upconverted)

    # reference path and pump as timing at the reference
    pump, reference = runs["pump"], runs["reference"]
    timing = {"reference": model.edge_timing(reference["frequency"], reference["output"], reference["gain"],
                                             reference["slope"], mode.f_ref, offsets),
              "pump": model.pump_timing(pump["frequency"], pump["density"], mode.f_ref, PFD_PULSE, current, offsets)}
    spectra = model.locked(offsets, mode.f_ref, f_osc, beta, current, kvco, l_free, timing)
    jitter = {name: model.jitter(offsets, level, f_osc, mode.name) for name, level in spectra.items()}
    supply = model.supply_jitter(mode.f_ref, f_osc, beta, current, kvco, runs["push"]["pushing_hz_per_v"])

    at = lambda level, f: float(np.interp(math.log(f), np.log(offsets), level))
    corner = np.mean(flicker["differential"]) / np.mean(white["differential"])
    result = {
        "jitter_ps": jitter["total"] * 1e12,
        "supply_jitter_ps": supply * 1e12,
        "jitter_osc_ps": jitter["oscillator"] * 1e12,
        "jitter_ref_ps": jitter["reference"] * 1e12,
        "jitter_pump_ps": jitter["pump"] * 1e12,
        "jitter_free_ps": model.jitter(offsets, l_free, f_osc, mode.name) * 1e12,
        "gamma_rms": sensitivity["gamma_rms"],
        "gamma_dc": sensitivity["gamma_dc"],
        "gamma_diff_rms": sensitivity["gamma_diff_rms"],
        "gamma_diff_dc": sensitivity["gamma_diff_dc"],
        "isf_kicks": sensitivity["kicks"],
        "isf_fit_rms": sensitivity["fit_rms"],
        "gamma_common_rms": sensitivity["gamma_common_rms"],
        "isf_double_ratio": sensitivity["double_ratio"],
        "isf_double_residual_pct": 100 * sensitivity["double_residual"],
        "f_free_ghz": sensitivity["f_free"] / 1e9,
        "swing_v": sensitivity["swing"],
        "c_tank_ff": sensitivity["c_tank"] * 1e15,
        "q_max_fc": sensitivity["q_max"] * 1e15,
        "noise_diff_white_a2hz": float(np.mean(white["differential"])),
        "noise_common_white_a2hz": float(np.mean(white["common"])),
        "noise_diff_corner_mhz": float(corner) / 1e6,
        "phase_white_rad2hz": diffusion,
        "phase_flicker_rad2": upconverted,
        "l_free_1mhz": at(l_free, 1e6),
        "l_free_10mhz": at(l_free, 1e7),
        "l_lock_100khz": at(spectra["total"], 1e5),
        "l_lock_1mhz": at(spectra["total"], 1e6),
        "l_lock_10mhz": at(spectra["total"], 1e7),
        "pushing_mhz_per_v": runs["push"]["pushing_hz_per_v"] / 1e6,
        "pump_held_net_ua": pump["i_out"] * 1e6,
        "pump_white_a2hz": model.density_at(pump["frequency"], pump["density"], mode.f_ref),
        "ref_threshold_v": reference["threshold"],
        "ref_gain": reference["gain"],
        "ref_slope_v_per_ns": reference["slope"] * 1e-9,
        "offsets": offsets,
        "spectra": spectra,
    }
    return result


def run_name(folder):
    folder = Path(folder).resolve()
    return str(folder.relative_to(sim.ROOT)) if folder.is_relative_to(sim.ROOT) else str(folder)


def save_spectra(result, mode_name, folder):
    names = ["oscillator", "reference", "pump", "total"]
    table = np.column_stack([result["offsets"]] + [result["spectra"][name] for name in names])
    path = Path(folder) / "spectra.txt"
    header = (f"{mode_name} at {sim.corner()['name']}, L(f) in lock by source (dBc/Hz), an estimate from the model\n"
              f"run {run_name(folder)}\n"
              + " ".join(f"{name} = {result[name]:.4g}" for name in ("jitter_ps", "jitter_osc_ps", "jitter_ref_ps",
                                                                        "jitter_pump_ps", "supply_jitter_ps", "gamma_rms"))
              + "\noffset_hz " + " ".join(names))
    np.savetxt(path, table, header=header, fmt="%.6e")
    return path


def rows(mode_name, band, vctrl, icp_code, beta, kvco_hz_per_v, pump_current_a, folder, double=True):
    """Jitter by source and supply jitter in lock at this corner, an estimate from the model."""
    try:
        runs = measure_all(mode_name, band, vctrl, icp_code, folder, double)
        result = estimate(runs, beta, kvco_hz_per_v, pump_current_a)
        save_spectra(result, mode_name, folder)
        return result
    except (ValueError, OSError, IndexError, KeyError) as error:
        raise sim.SimError(f"noise {mode_name}: {error}") from error


def main():
    parser = argparse.ArgumentParser(description="noise rows of the model at one corner, an estimate")
    parser.add_argument("--mode", choices=sorted(loop.MODES), default="m64")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--icp", type=int)
    parser.add_argument("--beta", type=float)
    parser.add_argument("--kvco", type=float)
    parser.add_argument("--current", type=float, help="pump small-signal current, A")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    if args.corner:
        os.environ["MLC_CORNER"] = args.corner
    preset = PRESETS[args.mode]
    pick = lambda value, key: preset[key] if value is None else value
    where = Path(args.dir or sim.ROOT / "build/runs/noise" / sim.corner()["name"] / args.mode)
    started = time.monotonic()
    try:
        result = rows(args.mode, pick(args.band, "band"), pick(args.vctrl, "vctrl"), pick(args.icp, "icp"),
                      pick(args.beta, "beta"), pick(args.kvco, "kvco"), pick(args.current, "current"), where)
    except sim.SimError as error:
        sys.exit(f"noise: {error}")
    print(f"# {args.mode} at {sim.corner()['name']}: estimates from the model, not from a noise analysis")
    for name, value in result.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.6g}")
    print(f"run_s = {time.monotonic() - started:.1f}")
    return result


if __name__ == "__main__":
    main()
