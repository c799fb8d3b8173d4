"""Injection bench: per-pulse phase transfer of the whole injection path, and the delay line's code sweep."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
import sim

# the curve is given at POINTS phase errors, from a fit through runs at ERRORS of them
POINTS = 24
ERRORS = 16
HARMONICS = 5
# The pulse fires FIRE into the run and the phase is compared over cycles COMPARE after it. On
# mlc_bias the oscillator settles later than on ideal sources, and fired at 8 ns beta64 came out
# 0.6 % below the run fired at 14 ns (slow_hot, free-running frequency 196 ppm apart).
FIRE = 14e-9
COMPARE = (12, 24)
# The pulse runs resume from a snapshot of the free run taken LEAD before the earliest reference edge.
LEAD = 0.1e-9
CELLS = "mlc_bias mlc_vco mlc_refbuf mlc_pulsegen mlc_inj"
# Reference period of the delay-line sweep. At 2 ns the line's reset did not finish at slow_hot and
# the codes moved by up to 0.8 ps against 4 ns; at 3 ns by 0.006 ps.
SWEEP_PERIOD = 3e-9


@dataclass
class Mode:
    name: str
    f_ref: float
    f_osc: float
    tap_on: int
    width_sel: int
    band: int = 15
    vctrl: float = 0.6


MODES = {"m64": Mode("m64", 200e6, 6.4e9, 1, 1), "m50": Mode("m50", 156.25e6, 5.0e9, 0, 0)}


def level(bit):
    return "{vdd}" if bit else "0"


def code_sources(name, code, width):
    return "\n".join(f"v{name}{k} {name}{k} 0 {level((code >> k) & 1)}" for k in reversed(range(width)))


def line_deck(title, period, codes, tail, rise=50e-12):
    """Reference path alone, one reference edge a period, inj_dly codes[k] at edge k.

    Each code is set 0.6 ns before its edge, while ref_in is low. tail ends the deck."""
    edges = [period * (k + 1) for k in range(len(codes))]
    ref = ["0 0"]
    for t in edges:
        ref += [f"{t:.6e} 0", f"{t + rise:.6e} {{vdd}}", f"{t + period / 2:.6e} {{vdd}}",
                f"{t + period / 2 + rise:.6e} 0"]
    bits = []
    for k in range(7):
        points = [f"0 {level((codes[0] >> k) & 1)}"]
        for t, code in zip(edges[1:], codes[1:]):
            points += [f"{t - 0.6e-9:.6e} {points[-1].split()[1]}", f"{t - 0.55e-9:.6e} {level((code >> k) & 1)}"]
        bits.append(f"vd{k} dly{k} 0 pwl({' '.join(points)})")
    stop = edges[-1] + period
    return f"""{title}
* cells: mlc_refbuf mlc_pulsegen mlc_inj
vdd vdd 0 {{vdd}}
vref src 0 pwl({' '.join(ref)})
rsrc src ref_in 50
xrb ref_in ref_buf vdd 0 mlc_refbuf
* PFD, bbpd, TSPC and wire
cload ref_buf 0 20f
{chr(10).join(reversed(bits))}
vws wsel 0 {{vdd}}
ven en 0 {{vdd}}
xpg ref_buf dly6 dly5 dly4 dly3 dly2 dly1 dly0 wsel en pulse_p pulse_n vdd 0 mlc_pulsegen
vtank tank vdd 0
iib vdd ib 20u
xinj pulse_p pulse_n tank tank ib vdd 0 mlc_inj
.tran 5p {stop:.6e}
{tail}
.end
""", edges


def sweep_deck(period):
    """Every inj_dly code in turn, one code a reference period, after a first edge at code 0."""
    tail = ".control\nrun\nwrdata sweep.txt v(ref_in) v(pulse_p) v(ref_buf)\n.endc"
    return line_deck("delay line sweep", period, [0] + list(range(128)), tail)


def delay_sweep(folder):
    """Delays from ref_in to the pulse centre for codes 0 to 127, and to ref_buf, from one run."""
    deck, edges = sweep_deck(SWEEP_PERIOD)
    sim.run(deck, folder / "sweep", "sweep")
    time, wave = measure.read_columns(folder / "sweep" / "sweep.txt", ["ref_in", "pulse_p", "ref_buf"])
    vdd = float(sim.corner()["vdd"])
    starts = measure.crossings(time, wave["ref_in"], vdd / 2)
    rises = measure.crossings(time, wave["pulse_p"], vdd / 2)
    falls = measure.crossings(time, wave["pulse_p"], vdd / 2, rising=False)
    buffered = measure.crossings(time, wave["ref_buf"], vdd / 2)
    if len(starts) != 129 or len(rises) != 129 or len(falls) != 129 or len(buffered) != 129:
        raise sim.SimError(f"sweep: {len(starts)} reference edges, {len(rises)} pulses, {len(buffered)} buffered "
                           "edges, expected 129 each")
    return ((rises + falls) / 2 - starts)[1:], (buffered - starts)[1:]


# edges of the one-code run; the delay is read at the last
CODE_EDGES = 3


def pulse_delay(code, folder):
    """Delay from ref_in to the pulse centre at one code, as delay_sweep gives it for every code."""
    vdd = float(sim.corner()["vdd"])
    tail = "\n".join([f".meas tran edge when v(ref_in)={vdd / 2} rise={CODE_EDGES}",
                      f".meas tran pulse_on when v(pulse_p)={vdd / 2} rise={CODE_EDGES}",
                      f".meas tran pulse_off when v(pulse_p)={vdd / 2} fall={CODE_EDGES}",
                      ".meas tran delay param='(pulse_on + pulse_off) / 2 - edge'"])
    deck, _ = line_deck("pulse delay at one inj_dly code", SWEEP_PERIOD, [code] * CODE_EDGES, tail)
    values, log = sim.run(deck, folder, "delay")
    if missed := sim.failed_measures(log):
        raise sim.SimError(f"{folder}: measures found nothing: {', '.join(missed)}")
    return values["delay"]


def transfer_deck(mode, code, edge, stop, step, control=""):
    """Free-running oscillator with the injection path on its tank; one reference edge at edge (none if None)."""
    ref = "0 0" if edge is None else f"0 0 {edge:.6e} 0 {edge + 50e-12:.6e} {{vdd}}"
    return f"""injection phase transfer
* cells: {CELLS}
vdd vdd 0 {{vdd}}
vvco vdd_vco 0 {{vdd}}
xcoil tank_p tank_n tap_p tap_n vdd_vco 0 mlc_coil
xvco tank_p tank_n tap_p tap_n vctrl band4 band3 band2 band1 band0 tap_on ib_vco vdd_vco 0 mlc_vco
* The oscillator core and the injection tail take their currents from mlc_bias as in the loop. With
* ideal 20 uA sources beta came out 0.116 at m64 slow_hot, where the loop's tail gets 16.7 uA.
xbias vdd ib_vco ib_inj ib_qdiv ib_cp ib_drv0 ib_drv1 ib_drv2 ib_drv3 vdd_vco 0 mlc_bias
vvctrl vctrl 0 {mode.vctrl}
{chr(10).join(f"vb{k} band{k} 0 {level((mode.band >> k) & 1)}" for k in reversed(range(5)))}
vtap tap_on 0 {level(mode.tap_on)}
* start-up kick, the same in every run
ikick tank_p 0 pulse(0 1m 0.1n 10p 10p 50p 1)

vref src 0 pwl({ref})
rsrc src ref_in 50
xrb ref_in ref_buf vdd 0 mlc_refbuf
cload ref_buf 0 20f
{code_sources("dly", code, 7)}
vws wsel 0 {level(mode.width_sel)}
ven en 0 {{vdd}}
xpg ref_buf dly6 dly5 dly4 dly3 dly2 dly1 dly0 wsel en pulse_p pulse_n vdd 0 mlc_pulsegen
xinj pulse_p pulse_n tank_p tank_n ib_inj vdd 0 mlc_inj

* handle for resumed(), on ground alone so it adds nothing to the matrix
.model nudge r tnom=27
rnudge 0 0 nudge 1

* A snapshot taken under KLU crashes ngspice-45 on resume, so these runs keep Sparse.
.option sparse
.tran {step:.3e} {stop:.6e}
{control}.end
"""


def resumed(mode, code, edge, stop, step, snapshot, folder):
    """One run from the free run's snapshot, with the reference edge at edge (none if None)."""
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = transfer_deck(mode, code, edge, stop, step).partition("\n")
    (folder / "circuit.sp").write_text(f"{title}\n.include header.spice\n.include cells.spice\n{body}")
    # snload refuses to load over a circuit unless the one loaded is named a script. It sets the device
    # temperatures at 27 C whatever .temp says, and a model change in mid-run sets them again at the
    # run's own temperature, so we re-set one model to its own value.
    deck = f"""injection transfer script
* cells: {CELLS}
.control
snload circuit.sp {snapshot}
altermod nudge tnom = 27
resume
wrdata wave.txt v(tank_p) v(tank_n) v(pulse_p)
quit
.endc
.end
"""
    sim.run(deck, folder, "resume")


def zero_crossings(path):
    time, wave = measure.read_columns(path, ["tank_p", "tank_n", "pulse_p"])
    return time, wave, measure.crossings(time, wave["tank_p"] - wave["tank_n"])


def fourier(angle, value, harmonics):
    columns = [np.ones_like(angle)]
    for n in range(1, harmonics + 1):
        columns += [np.sin(n * angle), np.cos(n * angle)]
    return np.column_stack(columns), np.linalg.lstsq(np.column_stack(columns), value, rcond=None)[0]


def evaluate(angle, coefficients):
    result = np.full_like(angle, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * n - 1] * np.sin(n * angle) + coefficients[2 * n] * np.cos(n * angle)
    return result


def transfer(mode, code, centre_delay, folder, workers):
    """Phase change of the oscillator for one pulse, in degrees, at ERRORS phase errors over one period
    and, from a fit of HARMONICS harmonics, at POINTS.

    The pulse fires FIRE into the run, after the start-up kick has died down, and the phase is compared
    with the run without a pulse over the COMPARE cycles after it. The run without a pulse is saved LEAD
    before the earliest reference edge, and every pulse run resumes from there."""
    period = 1 / mode.f_osc
    step = period / 64
    stop = FIRE + (COMPARE[1] + 2) * period + 0.2e-9
    branch = FIRE - centre_delay - LEAD
    control = "\n".join([".control", f"stop when time = {branch:.6e}", "run", "snsave free.snap", "resume",
                          "wrdata wave.txt v(tank_p) v(tank_n) v(pulse_p)", "quit", ".endc", ""])

    start = folder / f"{mode.name}_free"
    sim.run(transfer_deck(mode, code, None, stop, step, control), start, start.name)
    _, _, free = zero_crossings(start / "wave.txt")
    local = np.flatnonzero((free > FIRE - 10 * period) & (free < FIRE))
    f_free = (len(local) - 1) / (free[local[-1]] - free[local[0]])
    anchor = free[np.searchsorted(free, FIRE)]

    # pulse runs from the snapshot
    targets = np.arange(ERRORS) / ERRORS
    edges = [anchor + share / f_free - centre_delay for share in targets]
    snapshot = (start / "free.snap").resolve()
    with ThreadPoolExecutor(sim.workers(workers)) as pool:
        list(pool.map(lambda k: resumed(mode, code, edges[k], stop, step, snapshot, folder / f"{mode.name}_e{k:02d}"),
                      range(ERRORS)))

    vdd = float(sim.corner()["vdd"])
    raw, change, centres = [], [], []
    for k in range(ERRORS):
        time, wave, zeros = zero_crossings(folder / f"{mode.name}_e{k:02d}" / "wave.txt")
        on = measure.crossings(time, wave["pulse_p"], vdd / 2)
        off = measure.crossings(time, wave["pulse_p"], vdd / 2, rising=False)
        if len(on) != 1 or len(off) != 1:
            raise sim.SimError(f"{mode.name} point {k}: {len(on)} pulses, expected one")
        centre = (on[0] + off[0]) / 2
        before = free[free <= centre][-1]
        raw.append(2 * np.pi * ((centre - before) * f_free % 1.0))
        # The tank reaches the pulse generator's output through the pair's gates, so the pulse centre
        # moves with the tank's phase (by up to 3 ps either way at m64 slow_hot). Its delay after the
        # reference's mid-swing crossing is kept for each phase.
        centres.append(centre - (edges[k] + 25e-12))

        # a pulse run holds the crossings from the snapshot on, so they are matched by time
        late = free[(free > centre + COMPARE[0] * period) & (free < centre + COMPARE[1] * period)]
        shift = zeros[np.minimum(np.searchsorted(zeros, late - period / 2), len(zeros) - 1)] - late
        if len(shift) < 10:
            raise sim.SimError(f"{mode.name} point {k}: {len(shift)} crossings to compare")
        if np.abs(shift).max() > period / 4:
            raise sim.SimError(f"{mode.name} point {k}: a crossing moved by more than a quarter period")
        change.append(-360 * f_free * shift.mean())
    raw, change = np.array(raw), np.array(change)

    # fit, lock point where the curve falls through zero
    _, coefficients = fourier(raw, change, HARMONICS)
    grid = np.linspace(0, 2 * np.pi, 3600, endpoint=False)
    curve = evaluate(grid, coefficients)
    falling = np.flatnonzero((curve >= 0) & (np.roll(curve, -1) < 0))
    if len(falling) != 1:
        raise sim.SimError(f"{mode.name}: the transfer curve falls through zero {len(falling)} times")
    offset = grid[falling[0]]
    beta = np.hypot(coefficients[1], coefficients[2])
    fitted = evaluate(raw, coefficients)
    return {
        "beta": np.radians(beta),
        "offset_deg": np.degrees(offset),
        "curve": evaluate(offset + np.radians(np.arange(POINTS) * 360 / POINTS), coefficients),
        "fit_rms_deg": float(np.sqrt(np.mean((fitted - change) ** 2))),
        "f_free": f_free,
        "points": list(zip(np.degrees(raw), change)),
        "coefficients": [float(value) for value in coefficients],
        "centres": sorted(zip(np.degrees(raw).tolist(), centres)),
    }


def change_at(result, phase_deg):
    """Phase change (degrees) of one pulse whose centre lands phase_deg after a rising tank crossing,
    from the transfer's fit."""
    return float(evaluate(np.radians(np.atleast_1d(phase_deg) % 360), np.array(result["coefficients"]))[0])


def centre_at(result, phase_deg):
    """Pulse centre's delay after the reference's mid-swing crossing (s) for a pulse that lands
    phase_deg after a rising tank crossing, by periodic interpolation between the transfer's runs."""
    phases, delays = np.array(result["centres"]).T
    return float(np.interp(phase_deg % 360, phases, delays, period=360))


def main():
    parser = argparse.ArgumentParser(description="injection phase transfer and delay line sweep")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--modes", default="m64,m50")
    parser.add_argument("--code", type=int, default=int(os.environ.get("MLC_INJ_DLY", 64)), help="preset inj_dly")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    if args.corner:
        os.environ["MLC_CORNER"] = args.corner
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "runs" / "injection")

    try:
        delays, _ = delay_sweep(folder)
        steps = np.diff(delays)
        print(f"dly0_ps = {delays[0] * 1e12:.3f}")
        print(f"dly_preset_ps = {delays[args.code] * 1e12:.3f}")
        print(f"dly_span_ps = {(delays[-1] - delays[0]) * 1e12:.3f}")
        print(f"dly_step_ps = {(delays[-1] - delays[0]) / 127 * 1e12:.4f}")
        print(f"dly_step_max_ps = {steps.max() * 1e12:.4f}")
        print(f"dly_step_min_ps = {steps.min() * 1e12:.4f}")
        for name in args.modes.split(","):
            mode = MODES[name]
            tag = name[1:]
            result = transfer(mode, args.code, delays[args.code], folder, args.workers)
            print(f"f_free{tag}_ghz = {result['f_free'] / 1e9:.5f}")
            print(f"beta{tag} = {result['beta']:.5f}")
            print(f"lock_range{tag}_mhz = {result['beta'] * mode.f_ref / (2 * np.pi) / 1e6:.4f}")
            print(f"inj_offset{tag}_deg = {result['offset_deg']:.2f}")
            print(f"transfer{tag}_fit_rms_deg = {result['fit_rms_deg']:.4f}")
            for k, value in enumerate(result["curve"]):
                print(f"transfer{tag}_e{k * 360 // POINTS} = {value:.4f}")
            with open(folder / f"transfer{tag}.txt", "w") as table:
                table.write("# pulse centre after the rising tank crossing (deg), phase change (deg)\n")
                table.writelines(f"{raw:.3f} {change:.5f}\n" for raw, change in result["points"])
    except (sim.SimError, ValueError) as error:
        sys.exit(f"injection: {error}")


if __name__ == "__main__":
    main()
