"""Lock run on transistors in either mode: block runs, the logic's presets at this corner, then the whole loop."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import arbiter  # noqa: E402
import injection  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import pump  # noqa: E402
import sim  # noqa: E402
from model import calibration  # noqa: E402
from model import step as step_model  # noqa: E402

# bank codes that bracket the target at 0.5 vdd over the corners, for the first interpolation
FIRST_CODES = {"m64": (8, 20), "m50": (8, 20)}
# reference cycles of the lock run from the 90 degree step: at most 40 to lock and 40 held, and 5 more
CYCLES = {"m64": 85, "m50": 85}
# second-round points around the quadratic's estimate of vctrl
NEAR = 0.03
FREE_STOP = 16e-9
# the oscillator's bias settles within about 10 ns of start-up, so the frequency is read after it
FREE_SETTLED = 10e-9
# runs at once; each ngspice run is one thread
WORKERS = 4
# simulated time between progress lines of the whole-loop run
REPORT_EVERY = 40e-9
# lags of the pump run in the presets: enough for the zero and the gain near it
PUMP_LAGS_PS = (-20, -5, -1, 0, 1, 5, 20)
# decks the pump's lags are dealt over, run side by side
PUMP_DECKS = 3
# inj_dly where the logic's alignment search starts
ALIGN_START = 64


def folder(mode):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return sim.ROOT / "build/runs" / f"loop{mode.name[1:]}" / sim.corner()["name"]


def say(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


def stage(text):
    print(f"stage: {text}", flush=True)


def parallel(job, items):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(job, items))


def free_run(mode, presets, where, stop=FREE_STOP, detectors=True):
    """The whole loop with the reference held low, the PFD held reset and the pump parked.

    Gives the free-running frequency, the tank's rising crossings and the fdiv edges. Up to the first
    reference edge the lock run is this same circuit, so these times hold there too. The search runs
    leave the detectors and pump out (detectors=False), which takes about a third of the time and
    moved the frequency by 2.6 ppm (m64, band 12, 0.483 V, typical)."""
    text = loop.deck(mode, presets, stop, 0, data="free.txt", title="free-running loop, pump parked",
                     pump_enabled=False, detectors=detectors)
    sim.run(text, where, "free")
    time, values = measure.read_columns(where / "free.txt", loop.COLUMNS)
    zeros = measure.crossings(time, values["tank"])
    settled = zeros[zeros > FREE_SETTLED]
    if len(settled) < 10:
        raise sim.SimError(f"{where}: the oscillator did not start")
    frequency = (len(settled) - 1) / (settled[-1] - settled[0])
    fdiv = measure.crossings(time, values["fdiv"], sim.corner()["vdd"] / 2)
    if len(fdiv) < 2:
        raise sim.SimError(f"{where}: fdiv does not toggle")
    return {"frequency": frequency, "zeros": zeros, "fdiv": fdiv, "vctrl": presets.vctrl, "band": presets.band,
            "time": time, "vctrl_trace": values["vctrl"]}


def runs_at(mode, presets, points, where):
    return parallel(lambda point: free_run(mode, replace(presets, band=point[0], vctrl=point[1]),
                                           where / f"band{point[0]:02d}_{point[1]:.4f}", detectors=False), points)


def search_band(mode, presets, where):
    """The code the logic's band search keeps: the one whose frequency at 0.5 vdd is nearest 32 fref.

    The binary search with its neighbour compare ends on that code, so two runs that bracket the
    target, a linear estimate and the estimate's neighbours find it with five runs."""
    middle = sim.corner()["vdd"] / 2
    low, high = FIRST_CODES[mode.name]
    first = runs_at(mode, presets, [(low, middle), (high, middle)], where)
    slope = (first[1]["frequency"] - first[0]["frequency"]) / (high - low)
    guess = int(np.clip(round(low + (mode.f_osc - first[0]["frequency"]) / slope), 1, 30))
    codes = [code for code in (guess - 1, guess, guess + 1) if code not in (low, high)]
    seen = first + runs_at(mode, presets, [(code, middle) for code in codes], where)
    nearest = min(seen, key=lambda run: abs(run["frequency"] - mode.f_osc))
    if nearest["band"] in (0, 31) or nearest["band"] not in (guess - 1, guess, guess + 1):
        raise sim.SimError(f"band search left the bracket: {[(r['band'], r['frequency']) for r in seen]}")
    return nearest["band"], seen


def trim(mode, presets, band, middle_run, where):
    """Pump code from integer fdiv counts at the 0.25 and 0.75 vdd taps, as the logic counts them."""
    vdd = sim.corner()["vdd"]
    taps = runs_at(mode, presets, [(band, 0.25 * vdd), (band, 0.75 * vdd)], where)
    window = calibration.window_seconds(calibration.WINDOWS["kvco"][mode.name], mode.name)
    counts = [math.floor(run["frequency"] / 32 * window) for run in taps]
    dn = abs(counts[1] - counts[0])
    return calibration.trim_code(dn, mode.name), dn, counts, taps + [middle_run]


def preset_vctrl(mode, presets, band, runs, where):
    """vctrl for 32 fref at the band: a quadratic through the tap runs, then two runs near its root."""
    def root(points):
        voltages = np.array([run["vctrl"] for run in points])
        frequencies = np.array([run["frequency"] for run in points])
        fit = np.polyfit(voltages, frequencies - mode.f_osc, 2)
        roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-12 and 0.1 < r.real < 1.1]
        if not roots:
            raise sim.SimError(f"no vctrl gives 32 fref at code {band}: {list(zip(voltages, frequencies))}")
        return min(roots, key=lambda r: abs(r - np.median(voltages))), fit

    guess, _ = root(runs)
    near = runs_at(mode, presets, [(band, guess - NEAR), (band, guess + NEAR)], where)
    points = near + sorted(runs, key=lambda run: abs(run["vctrl"] - guess))[:1]
    vctrl, fit = root(points)
    kvco = float(np.polyval(np.polyder(fit), vctrl))
    scatter = float(np.max(np.abs(np.polyval(fit, [r["vctrl"] for r in points])
                                  - np.array([r["frequency"] for r in points]) + mode.f_osc)))
    nearest = min(points, key=lambda run: abs(run["vctrl"] - vctrl))
    return vctrl, kvco, nearest, scatter


def early_runs(pool, where):
    """Delay line codes and the arbiter without mismatch need no preset, so they run beside the search."""
    return {"delay": pool.submit(injection.delay_sweep, where / "delay"),
            "arbiter": pool.submit(arbiter.nominal, where / "arbiter")}


def block_runs(mode, presets, where, early):
    """Injection transfer at the preset and pump at its code and vctrl, side by side, with the early runs."""
    setup = injection.Mode(mode.name, mode.f_ref, mode.f_osc, mode.tap_on, mode.width_sel, presets.band, presets.vctrl)
    with ThreadPoolExecutor(1) as pool:
        pumped = pool.submit(pump.measure, presets.icp, presets.vctrl, where / "pump", 1 / mode.f_ref,
                             PUMP_LAGS_PS, PUMP_DECKS)
        pulse, buffer = early["delay"].result()
        transfer = injection.transfer(setup, 64, pulse[64], where / "transfer", WORKERS)
        return {"sweep": {"pulse": pulse, "buffer": float(np.median(buffer))}, "transfer": transfer,
                "pump": pumped.result(), "arbiter": early["arbiter"].result()}


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def align(mode, free, blocks):
    """inj_dly where the logic's search on the arbiter ends, its error, and the timing residual.

    In lock the pulse centre sits at the transfer curve's stable zero after a rising tank crossing, and
    fdiv follows a rising crossing by the dividers' delay, which the free run gives. The search ends
    on the code nearest its start that puts fdiv at the arbiter's own zero. The settled loop then
    holds fdiv at the pump's zero instead, and the injection holds the difference."""
    period = 1 / mode.f_osc
    sweep, lock_phase = blocks["sweep"], blocks["transfer"]["offset_deg"] / 360
    zeros, fdiv = free["zeros"], free["fdiv"]
    divider = (fdiv[-1] - zeros[zeros < fdiv[-1]][-1]) % period
    pulse = sweep["pulse"] - sweep["buffer"]
    arbiter_zero = blocks["arbiter"]["offset_ps"] * 1e-12
    pump_zero = blocks["pump"]["offset_ps"] * 1e-12

    # fdiv lag behind ref_buf for each code, with the injection holding the tank
    lags = np.array([wrap(lock_phase * period - divider - value, period) for value in pulse])
    errors = np.array([wrap(lag - arbiter_zero, period) for lag in lags])

    # The line spans more than one oscillator period, so the arbiter's zero recurs once a period. The
    # search drags the oscillator along from its start code and ends on the zero nearest it.
    candidates = [k if abs(errors[k]) <= abs(errors[k + 1]) else k + 1 for k in range(len(errors) - 1)
                  if errors[k] * errors[k + 1] <= 0 and abs(errors[k + 1] - errors[k]) < period / 2]
    if not candidates:
        raise sim.SimError("the arbiter's zero lies outside the delay line's span")
    code = min(candidates, key=lambda k: abs(k - ALIGN_START))
    return code, errors[code], wrap(lags[code] - pump_zero, period)


def reference_start(mode, final, blocks, code):
    """Start of the reference for a first pulse 90 degrees after the lock point.

    final is a free run at the lock run's own presets, which is the lock run itself up to the first
    reference edge. The first edge follows the first fdiv edge after the oscillator has settled, at
    the pump's zero."""
    period = 1 / mode.f_osc
    sweep, lock_phase = blocks["sweep"], blocks["transfer"]["offset_deg"] / 360
    zeros, fdiv = final["zeros"], final["fdiv"]
    settled = fdiv[fdiv > FREE_SETTLED]
    if len(settled) == 0:
        raise sim.SimError("no fdiv edge after the oscillator has settled")
    pump_zero = blocks["pump"]["offset_ps"] * 1e-12
    start = settled[0] + period / 4 - pump_zero - sweep["buffer"]
    centre = start + sweep["pulse"][code]
    if centre > zeros[-1]:
        raise sim.SimError("the free run ends before the first pulse")
    before = zeros[zeros <= centre][-1]
    shift = wrap((lock_phase + 0.25) * period - (centre - before), period)
    # the reference source's edge takes 50 ps from 0 to vdd, so it starts half of that earlier
    return start + shift - loop.RISE / 2


def main():
    parser = argparse.ArgumentParser(description="lock run on transistors from a 90 degree phase step")
    parser.add_argument("--mode", choices=sorted(loop.MODES), required=True)
    parser.add_argument("--cycles", type=int, default=None)
    parser.add_argument("--plot", default=None, help="write the lock transient as a PNG here")
    args = parser.parse_args()
    mode = loop.MODES[args.mode]
    cycles = args.cycles or CYCLES[mode.name]
    tag = mode.name[1:]
    where = folder(mode)
    where.mkdir(parents=True, exist_ok=True)
    vdd = sim.corner()["vdd"]
    presets = loop.Presets(band=15, vctrl=0.5 * vdd, icp=32, inj_dly=64, cycles=cycles)
    print(f"loop{tag}: corner {sim.corner()['name']}, {cycles} reference cycles", flush=True)

    try:
        with ThreadPoolExecutor(3) as pool:
            stage("delay line codes and arbiter, beside the presets")
            early = early_runs(pool, where / "blocks")
            stage("band search at 0.5 vdd")
            band, seen = search_band(mode, presets, where / "presets")
            middle = next(run for run in seen if run["band"] == band)
            stage(f"pump trim at band {band}")
            icp, dn, counts, runs = trim(mode, presets, band, middle, where / "presets")
            stage("vctrl for 32 fref")
            vctrl, kvco, _, scatter = preset_vctrl(mode, presets, band, runs, where / "presets")
            presets = replace(presets, band=band, vctrl=vctrl, icp=icp)
            # The divider's delay is read with the detectors on fdiv, as in the lock run.
            stage("block runs: injection transfer and pump, and the whole loop at the preset")
            whole = pool.submit(free_run, mode, presets, where / "presets" / "whole")
            blocks = block_runs(mode, presets, where / "blocks", early)
            free = whole.result()
        code, error, residual = align(mode, free, blocks)
        # Park vctrl where the pump's net charge is zero with injection on: the free-running offset that
        # moves the injection's static phase by the residual timing error.
        beta = blocks["transfer"]["beta"]
        balance = beta * mode.f_ref * mode.f_osc * residual
        presets = replace(presets, inj_dly=code, vctrl=vctrl + balance / kvco)
        stage("free run at the lock presets")
        # long enough for a whole fdiv period after the oscillator has settled, and the first pulse
        final = free_run(mode, presets, where / "presets" / "final", FREE_SETTLED + 1 / mode.f_ref + 2e-9)
        start = reference_start(mode, final, blocks, code)
        presets = replace(presets, ref_start=start)
        expected = float(np.interp(start + loop.RISE / 2, final["time"], final["vctrl_trace"]))
    except (sim.SimError, ValueError, KeyError) as failure:
        sys.exit(f"loop{tag}: {failure}")

    # block figures
    transfer, sweep, gain = blocks["transfer"], blocks["sweep"], blocks["pump"]
    say(f"beta{tag}", transfer["beta"])
    say(f"lock_range{tag}_mhz", transfer["beta"] * mode.f_ref / (2 * math.pi) / 1e6)
    for k, value in enumerate(transfer["curve"]):
        say(f"transfer{tag}_e{k * 15:03d}", value)
    span = sweep["pulse"][-1] - sweep["pulse"][0]
    largest = float(np.max(np.diff(sweep["pulse"])))
    say("dly_span_ps", span * 1e12)
    say("dly_step_ps", span / 127 * 1e12)
    say("dly_step_max_ps", largest * 1e12)
    say("pump_offset_ps", gain["offset_ps"])
    say("pump_icp_ua", gain["icp_ua"])
    say("pump_gain_ratio_min", gain["gain_ratio_min"])
    say("pump_gain_ratio_max", gain["gain_ratio_max"])
    say("bbpd_offset_ps", blocks["arbiter"]["offset_ps"])

    # presets, as the logic leaves them
    say("preset_band", presets.band)
    say("preset_icp", presets.icp)
    say("preset_inj_dly", presets.inj_dly)
    say("preset_vctrl", presets.vctrl)
    say("trim_dn", dn)
    say("kvco_mhz_per_v", kvco / 1e6)
    say("free_fit_scatter_ppm", 1e6 * scatter / mode.f_osc)
    say("align_error_ps", error * 1e12)
    say("balance_offset_ppm", 1e6 * balance / mode.f_osc)

    # whole loop
    period = 1 / mode.f_ref
    stop = presets.ref_start + (cycles + 0.5) * period
    stage(f"whole-loop lock run, {stop * 1e9:.0f} ns")
    text = loop.deck(mode, presets, stop, cycles + 1, report_every=REPORT_EVERY)
    try:
        sim.run(text, where / "lock", "lock", label=f"loop{tag}")
        result = loop.figures(where / "lock", mode, presets, vdd)
    except (sim.SimError, ValueError) as failure:
        sys.exit(f"loop{tag}: {failure}")


    # The loop must start where the presets put it. The oscillator's start-up moves vctrl through the
    # varactor before the first edge, in the free run as in the lock run, so the two are compared there.
    first_edge = float(result["vctrl"][0])
    say("vctrl_first_edge", first_edge)
    say("vctrl_first_edge_free", expected)
    say("vctrl_first_edge_error_mv", 1e3 * (first_edge - expected))

    say("lock_cycles", result["lock_cycles"])
    say("held_cycles", result["held_cycles"])
    say("spur_dbc", result["spur_dbc"])
    say("power_mw", result["power_mw"])
    for name, value in result["power"].items():
        say(f"power_{name.removeprefix('vdd_')}_mw", 1e3 * value)
    say("pfd_offset_ps", result["pfd_offset_ps"])
    say("vctrl_drift_khz", abs(result["vctrl_drift_mv"]) * 1e-3 * kvco / 1e3)

    phase = result["phase"] - result["final_phase_deg"]

    # the step model at this corner, from the block runs above, on the same step
    setup = step_model.StepLoop(
        f_ref=mode.f_ref, f_osc=mode.f_osc, kvco=kvco,
        current=gain["icp_ua"] * 1e-6 * float(np.mean([gain["gain_ratio"][lag] for lag in (-5, 5)])),
        transfer=tuple(transfer["curve"]), x_pump=-360 * mode.f_osc * residual, df_free=balance)
    settled = step_model.settled(setup)
    modelled = step_model.run(setup, settled + phase[0], len(phase))
    modelled -= modelled[-20:].mean()
    say("step_error_pct", step_model.error_pct(modelled, phase))
    np.savetxt(where / "phase_model.txt", modelled, fmt="%.4f")
    if abs(first_edge - expected) > 1e-3:
        sys.exit(f"loop{tag}: vctrl is {first_edge:.4f} V at the first reference edge, against {expected:.4f} V "
                 f"in the free run at the same presets")
    for k in range(0, len(phase), 10):
        say(f"phase_cycle{k:03d}", phase[k])
    say("bench_cpu_min", sim.cpu_minutes(), 4)
    np.savetxt(where / "phase.txt", phase, fmt="%.4f")
    if args.plot:
        subprocess.run([sys.executable, str(sim.ROOT / "doc/plots/lock.py"), str(where / "phase.txt"),
                        "--model", str(where / "phase_model.txt"), "--out", args.plot,
                        "--title", f"m{tag} lock from a 90 degree step, {sim.corner()['name']}, schematic (loop{tag})"],
                       check=True)


if __name__ == "__main__":
    main()
