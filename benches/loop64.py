"""Lock run of the 6.4 GHz mode on transistors: block runs, presets at this corner, then the whole loop."""

import argparse
import math
from dataclasses import replace
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injection  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

MODE = loop.MODES["m64"]
FIRST_CODES = (11, 14)
SEARCH_ROUNDS = 3
FIRST_VCTRL = (0.45, 0.75)
ICP_UNIT = 107e-6 / 32
FREE_STOP = 16e-9
# the oscillator's bias settles within about 10 ns of start-up, so the frequency is read after it
FREE_SETTLED = 10e-9
# runs at once; each ngspice run is one thread
WORKERS = 4


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return sim.ROOT / "build/runs/loop64" / sim.corner()["name"]


def say(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


def free_run(presets, where):
    """The whole loop with the reference held low and the pump frozen.

    Gives the free-running frequency, the tank's rising crossings and the fdiv edges. Up to the first
    reference edge the lock run is this same circuit, so these times hold there too."""
    text = loop.deck(MODE, presets, FREE_STOP, 0, data="free.txt", title="free-running loop, pump frozen",
                     pump_enabled=False)
    sim.run(text, where, "free")
    time, values = measure.read_columns(where / "free.txt", loop.COLUMNS)
    zeros = measure.crossings(time, values["tank"])
    settled = zeros[zeros > FREE_SETTLED]
    if len(settled) < 10:
        raise sim.SimError(f"{where}: the oscillator did not start")
    frequency = (len(settled) - 1) / (settled[-1] - settled[0])
    fdiv = measure.crossings(time, values["fdiv"], sim.corner()["vdd"] / 2)
    return {"frequency": frequency, "zeros": zeros, "fdiv": fdiv, "vctrl": presets.vctrl, "band": presets.band}


def parallel(job, items):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(job, items))


def preset_oscillator(presets, where):
    """Bank code and vctrl for 32 fref, from rounds of four free runs each.

    The first round brackets two codes and two control voltages. Each later round brackets the estimate
    by +-15 and +-5 mV, and a quadratic through the runs at that code gives the next estimate, until it
    falls inside the bracket. The run nearest to the preset stands in for the preset's own start-up,
    which moves by well under a degree over a few millivolts."""
    target = MODE.f_osc
    corners = [(code, v) for code in FIRST_CODES for v in FIRST_VCTRL]
    runs = parallel(lambda point: free_run(replace(presets, band=point[0], vctrl=point[1]),
                                           where / f"code{point[0]:02d}_{point[1]:.3f}"), corners)
    # f = a + b code + k v + m code v, exact through the four corners
    matrix = np.array([[1, c, v, c * v] for c, v in corners])
    a, b, k, m = np.linalg.solve(matrix, [run["frequency"] for run in runs])
    middle = float(np.mean(FIRST_VCTRL))
    band = int(np.clip(round((target - a - k * middle) / (b + m * middle)), 0, 31))
    guess = (target - a - b * band) / (k + m * band)
    seen = []
    for round_ in range(SEARCH_ROUNDS):
        if not 0.35 <= guess <= 0.85 and not seen:
            step = (b + m * guess) / (k + m * band)
            band = int(np.clip(band + round((guess - middle) / step), 0, 31))
            guess = (target - a - b * band) / (k + m * band)
        guess = float(np.clip(guess, 0.2, 1.0))
        offsets = (-0.015, -0.005, 0.005, 0.015)
        seen += parallel(lambda dv: free_run(replace(presets, band=band, vctrl=guess + dv),
                                             where / f"band{band:02d}_{guess + dv:.4f}"), offsets)
        voltages = np.array([run["vctrl"] for run in seen])
        frequencies = np.array([run["frequency"] for run in seen])
        fit = np.polyfit(voltages - guess, frequencies - target, min(2, len(seen) - 1))
        roots = [r.real + guess for r in np.roots(fit) if abs(r.imag) < 1e-9 and abs(r.real) < 0.3]
        if not roots:
            raise sim.SimError(f"no vctrl gives 32 fref at code {band}: {list(zip(voltages, frequencies))}")
        vctrl = min(roots, key=lambda r: abs(r - guess))
        if abs(vctrl - guess) <= 0.02:
            kvco = float(np.polyval(np.polyder(fit), vctrl - guess))
            nearest = min(seen, key=lambda run: abs(run["vctrl"] - vctrl))
            scatter = float(np.max(np.abs(np.polyval(fit, voltages - guess) - (frequencies - target))))
            return band, vctrl, kvco, nearest, scatter
        guess = vctrl
    raise sim.SimError(f"no vctrl within 20 ppm of 32 fref after {SEARCH_ROUNDS} rounds at code {band}")


def trim_code(kvco, resistance=20e3, c1=32e-12, c2=2e-12, bandwidth=1e6):
    """Pump code for the unity-gain frequency of the exact open-loop gain with injection off."""
    s = 2j * math.pi * bandwidth
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    per_amp = abs(impedance * kvco * 2 * math.pi / (32 * s) / (2 * math.pi))
    return int(np.clip(round(1 / per_amp / ICP_UNIT), 1, 63))


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def pump_offset_deck(code, offsets=(-4e-12, 0.0, 4e-12), cycles=8):
    """The PFD and pump at the preset code, one pair for each fdiv offset, vctrl held at 0.6 V."""
    period = 1 / MODE.f_ref
    bits = " ".join(loop.level(b) for b in loop.bits(code, 6))
    pairs = []
    for index, offset in enumerate(offsets):
        pairs.append(f"""vfb{index} fb{index} 0 pulse(0 {{vdd}} {1e-9 + offset:.4e} 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
rfb{index} fb{index} fdiv{index} 200
xpfd{index} ref_buf fdiv{index} up{index} dn{index} vdd 0 mlc_pfd
vhold{index} out{index} 0 0.6
xcp{index} up{index} dn{index} {bits} hi lo lo out{index} ib{index} vdd 0 mlc_cp
iib{index} vdd ib{index} 20u
.meas tran charge{index} integ i(vhold{index}) from={1e-9 + (cycles - 1.5) * period:.4e} to={1e-9 + (cycles - 0.5) * period:.4e}""")
    return f"""pump static phase offset with the PFD
* cells: mlc_pfd mlc_cp
vdd vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0
vref ref 0 pulse(0 {{vdd}} 1n 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
rref ref ref_buf 200
{chr(10).join(pairs)}
.tran 4p {1e-9 + cycles * period:.4e}
.end
"""


def pump_offset(code, where, offsets=(-4e-12, 0.0, 4e-12)):
    """fdiv delay, against ref_buf, at which the pump's net charge per cycle is zero."""
    values, _ = sim.run(pump_offset_deck(code, offsets), where, "pump")
    charges = [values[f"charge{index}"] for index in range(len(offsets))]
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope == 0:
        raise sim.SimError("the pump's charge does not follow the phase error")
    return -intercept / slope, slope


def block_runs(presets, where):
    """Injection transfer at the preset, delay line codes, pump and arbiter offsets, receiver delay."""
    mode = injection.Mode("m64", MODE.f_ref, MODE.f_osc, MODE.tap_on, MODE.width_sel, presets.band, presets.vctrl)
    pulse, buffer = injection.delay_sweep(where / "delay")
    sweep = {"pulse": pulse, "buffer": float(np.median(buffer))}
    jobs = {
        "transfer": lambda: injection.transfer(mode, 64, sweep["pulse"][64], where / "transfer", WORKERS),
        "pump": lambda: pump_offset(presets.icp, where / "pump"),
        "arbiter": lambda: sim.run((sim.ROOT / "benches/blocks/bbpd.sp").read_text(), where / "bbpd", "bbpd")[0],
    }
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    results["sweep"] = sweep
    return results


def align(presets, free, blocks, spo):
    """inj_dly that puts fdiv on ref_buf in lock, and the reference start for a 90 degree step.

    In lock the pulse centre sits at the transfer curve's stable zero after a rising tank crossing, and
    fdiv follows a rising crossing by the dividers' delay. The free run gives that delay."""
    period = 1 / MODE.f_osc
    sweep, lock_phase = blocks["sweep"], blocks["transfer"]["offset_deg"] / 360
    zeros, fdiv = free["zeros"], free["fdiv"]
    divider = (fdiv[0] - zeros[zeros < fdiv[0]][-1]) % period
    pulse = sweep["pulse"] - sweep["buffer"]
    # fdiv must trail ref_buf by the pump's static offset, where its net charge is zero
    wanted = wrap(lock_phase * period - divider + spo, period)
    errors = np.array([wrap(value - wanted, period) for value in pulse])
    code = int(np.argmin(np.abs(errors)))

    # first pulse 90 degrees after the lock point, with ref_buf just after the first fdiv edge
    start = fdiv[0] + period / 4 - spo - sweep["buffer"]
    centre = start + sweep["pulse"][code]
    before = zeros[zeros <= centre][-1]
    shift = wrap((lock_phase + 0.25) * period - (centre - before), period)
    # the reference source's edge takes 50 ps from 0 to vdd, so it starts half of that earlier
    return code, errors[code], start + shift - loop.RISE / 2


def main():
    parser = argparse.ArgumentParser(description="6.4 GHz lock run on transistors")
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--plot", default=None, help="write the lock transient as a PNG here")
    args = parser.parse_args()
    where = folder()
    where.mkdir(parents=True, exist_ok=True)
    vdd = sim.corner()["vdd"]
    presets = loop.Presets(band=15, vctrl=0.6, icp=32, inj_dly=64, cycles=args.cycles)

    try:
        band, vctrl, kvco, free, scatter = preset_oscillator(presets, where / "presets")
        presets = replace(presets, band=band, vctrl=vctrl, icp=trim_code(kvco))
        blocks = block_runs(presets, where / "blocks")
        spo, pump_gain = blocks["pump"]
        code, residual, start = align(presets, free, blocks, spo)
        # Park vctrl where the pump's net charge is zero with injection on: the free-running offset
        # that moves the injection's static phase by the alignment residual.
        beta = blocks["transfer"]["beta"]
        balance = beta * MODE.f_ref * MODE.f_osc * residual
        presets = replace(presets, inj_dly=code, ref_start=start, vctrl=vctrl + balance / kvco)
    except (sim.SimError, ValueError, KeyError) as error:
        sys.exit(f"loop64: {error}")

    # block figures
    transfer, sweep = blocks["transfer"], blocks["sweep"]
    say("beta64", transfer["beta"])
    say("lock_range64_mhz", transfer["beta"] * MODE.f_ref / (2 * math.pi) / 1e6)
    for k, value in enumerate(transfer["curve"]):
        say(f"transfer64_e{k * 15:03d}", value)
    span = sweep["pulse"][-1] - sweep["pulse"][0]
    step = np.max(np.diff(sweep["pulse"]))
    say("dly_span_ps", span * 1e12)
    say("dly_step_ps", span / 127 * 1e12)
    say("dly_step_max_ps", step * 1e12)
    say("pump_offset_ps", spo * 1e12)
    say("pump_gain_ua", pump_gain * 1e6)
    arbiter = blocks["arbiter"]["offset_ps"] * 1e-12
    say("bbpd_offset_ps", arbiter * 1e12)
    say("timing_residual_ps", (abs(spo) + abs(arbiter) + step) * 1e12)

    # presets
    say("preset_band", presets.band)
    say("preset_vctrl", presets.vctrl)
    say("preset_icp", presets.icp)
    say("preset_inj_dly", presets.inj_dly)
    say("kvco_mhz_per_v", kvco / 1e6)
    # The preset sits on the fit through the free runs, moved on purpose by the balance offset below.
    say("free_offset_ppm", 1e6 * balance / MODE.f_osc)
    say("free_fit_scatter_ppm", 1e6 * scatter / MODE.f_osc)
    say("align_residual_ps", residual * 1e12)
    say("balance_offset_ppm", 1e6 * balance / MODE.f_osc)

    # whole loop
    period = 1 / MODE.f_ref
    stop = presets.ref_start + (args.cycles + 0.5) * period
    text = loop.deck(MODE, presets, stop, args.cycles + 1)
    try:
        sim.run(text, where / "lock", "lock")
        result = loop.figures(where / "lock", MODE, presets, vdd)
    except (sim.SimError, ValueError) as error:
        sys.exit(f"loop64: {error}")
    say("lock_cycles", result["lock_cycles"])
    say("held_cycles", result["held_cycles"])
    say("spur_dbc", result["spur_dbc"])
    say("power_mw", result["power_mw"])
    for name, value in result["power"].items():
        say(f"power_{name.removeprefix('vdd_')}_mw", 1e3 * value)
    say("pfd_offset_ps", result["pfd_offset_ps"])
    say("vctrl_drift_khz", abs(result["vctrl_drift_mv"]) * 1e-3 * kvco / 1e3)
    for k in range(0, len(result["phase"]), 10):
        say(f"phase_cycle{k:03d}", result["phase"][k] - result["final_phase_deg"])
    np.savetxt(where / "phase.txt", result["phase"] - result["final_phase_deg"], fmt="%.4f")
    if args.plot:
        subprocess.run([sys.executable, str(sim.ROOT / "doc/plots/lock.py"), str(where / "phase.txt"), "--out", args.plot],
                       check=True)


if __name__ == "__main__":
    main()
