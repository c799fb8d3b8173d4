"""Settling run of the loop with a behavioural oscillator and dividers, fitted to the corner's block runs.

The reference buffer, pulse generator, PFD, arbiter, lock detector, pump, filter and bias stay on
transistors. The oscillator is its excess phase theta against 32 fref. It runs at the frequency
that the presets' runs give against vctrl, and each injection pulse moves it by the injection
bench's own transfer curve at the phase where the pulse lands. The divider's last stage (q4) is 1/32
of the oscillator's phase, a fixed delay after a rising tank crossing, and mlc_tspc16's own output
buffer drives fdiv from it.
"""

import math
import re
from dataclasses import replace

import numpy as np

import loop
import measure
import sim

# injection Fourier terms fitted to the transfer curve
HARMONICS = 5
# nodes of mlc_tspc16's output buffer, which the settling deck keeps on transistors
BUFFER_NODES = ("q4bar", "fdiv")
# step of the settling run: ten points a pulse, and the transistor edges shorten it where they need
STEP = 25e-12
# time the transistor blocks get to settle before the first reference edge
START = 6e-9
# reference cycles of the run that sets q4's delay
CALIBRATION_CYCLES = 4
# the held phase follows theta with a 10 ps time constant between pulses
HOLD = 1e11
COLUMNS = ["theta", "vctrl", "zero", "fdiv", "ref_buf"]


def fourier(curve):
    """a0 and (a_n, b_n) of a transfer curve given at equal errors over a period, in radians."""
    values = np.radians(np.asarray(curve, dtype=float))
    errors = 2 * np.pi * np.arange(len(values)) / len(values)
    columns = [np.ones_like(errors)]
    for n in range(1, HARMONICS + 1):
        columns += [np.cos(n * errors), np.sin(n * errors)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    return coefficients[0], [(coefficients[2 * n - 1], coefficients[2 * n]) for n in range(1, HARMONICS + 1)]


def transfer_expression(curve, error):
    constant, terms = fourier(curve)
    parts = [f"{constant:.8e}"]
    for n, (a, b) in enumerate(terms, 1):
        parts.append(f"{a:.8e}*cos({n}*({error}))+{b:.8e}*sin({n}*({error}))")
    return "+".join(parts)


def polynomial_expression(coefficients, variable):
    """Horner form of numpy polynomial coefficients, highest power first."""
    text = f"{coefficients[0]:.10e}"
    for value in coefficients[1:]:
        text = f"({text})*{variable}+{value:.10e}"
    return text


def windows(centres, width):
    """PWL of unit-area triangles centred on the pulse centres, the hold around them, and the centre
    time of the nearest pulse in ns (a staircase that steps halfway between pulses)."""
    kick, hold, centre = ["0 0"], ["0 0"], [f"0 {centres[0] * 1e9:.9f}"]
    guard = 5e-12
    for k, t in enumerate(centres):
        kick += [f"{t - width / 2:.9e} 0", f"{t:.9e} {2 / width:.6e}", f"{t + width / 2:.9e} 0"]
        hold += [f"{t - width / 2 - guard - 1e-12:.9e} 0", f"{t - width / 2 - guard:.9e} 1",
                 f"{t + width / 2 + guard:.9e} 1", f"{t + width / 2 + guard + 1e-12:.9e} 0"]
        if k + 1 < len(centres):
            middle = (t + centres[k + 1]) / 2
            centre += [f"{middle:.9e} {t * 1e9:.9f}", f"{middle + 1e-12:.9e} {centres[k + 1] * 1e9:.9f}"]
    return " ".join(kick), " ".join(hold), " ".join(centre)


def start_phase(mode, fit, vctrl, lock_phase, centre, ref_buf, divider, lock_lag, error_deg):
    """theta at time zero for a first pulse error_deg after the lock point, with fdiv on the edge of
    the 32 nearest its lag in lock (lock_lag behind ref_buf) less the step.

    The tank's rising crossings are where 2 pi f_osc t + theta is a whole number of turns, and fdiv
    rises a divider delay after every 32nd of them."""
    omega = 2 * math.pi * mode.f_osc
    drift = 2 * math.pi * (np.polyval(fit, vctrl) - mode.f_osc) * centre
    base = (2 * math.pi * (lock_phase + error_deg / 360) - omega * centre - drift) % (2 * math.pi)
    target = ref_buf + lock_lag - error_deg / 360 / mode.f_osc
    best = None
    for turn in range(32):
        theta = base + 2 * math.pi * turn
        # fdiv rises where omega (t - divider) + theta crosses a multiple of 64 pi
        k = round((omega * (target - divider) + theta) / (64 * math.pi))
        edge = divider + (64 * math.pi * k - theta) / omega
        if best is None or abs(edge - target) < abs(best[1] - target):
            best = (theta, edge)
    return best[0]


def output_buffer():
    """mlc_tspc16's output buffer as top-level devices, from q4 to fdiv, read from the cell itself.

    The PFD's pump zero depends on the fdiv edge it sees. With fdiv from an ideal source the settling
    run's pump rested about 12 ps from the whole loop's (doc/notes/settling-run.md)."""
    text = sim.netlist(["mlc_tspc16"])
    body = re.search(r"(?ims)^\.subckt\s+mlc_tspc16\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", text)
    if body is None:
        raise sim.SimError("no mlc_tspc16 in the netlist")
    ports = dict(zip(body.groups()[:4], ("ck_cmos", "fdiv", "vdd_div", "0")))
    lines = []
    for line in body[5].splitlines():
        words = line.split()
        if not words or words[0][0] not in "xXcC" or words[1] not in BUFFER_NODES:
            continue
        nodes = [ports.get(word, word) for word in words[1:]]
        lines.append(" ".join([words[0][0] + "buffer_" + words[0][1:]] + nodes))
    if not any(line.split()[1] == "fdiv" for line in lines):
        raise sim.SimError("mlc_tspc16 has no device that drives fdiv")
    return "\n".join(lines)


def deck(mode, presets, fit, curve, lock_phase, centre_delay, width, stage_input, theta0, cycles, stop,
         data="settling.txt"):
    """The settling deck. centre_delay is the pulse centre after the reference's mid-swing crossing at
    the preset's inj_dly, stage_input the delay and rise time of the divider's last stage (q4) after
    a rising tank crossing."""
    period = 1 / mode.f_ref
    edges = presets.ref_start + loop.RISE / 2 + np.arange(cycles) * period
    kick, hold, centre = windows(edges + centre_delay, width)
    code = " ".join(loop.level(b) for b in loop.bits(presets.inj_dly, 7))
    loop_en, cp_en = loop.enables(presets, period, cycles, True)
    omega = 2 * math.pi * mode.f_osc
    error = f"{omega:.10e}*v(centre)*1e-9+v(held)-{2 * math.pi * lock_phase:.10e}"
    steep = 2 * math.atanh(0.8) / (omega / 32 * stage_input["rise"])
    delay = stage_input["delay"]
    return f"""settling run, behavioural oscillator and dividers
* cells: mlc_bias mlc_refbuf mlc_pulsegen mlc_inj mlc_tspc2 mlc_pfd mlc_bbpd mlc_lockdet mlc_cp mlc_lpf
vvdd_ref vdd_ref 0 {{vdd}}
vvdd_pump vdd_pump 0 {{vdd}}
vvdd_bias vdd_bias 0 {{vdd}}
vvdd_div vdd_div 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0

* reference through 50 ohm
vref ref_src 0 PWL({loop.reference(presets.ref_start, period, cycles + 1)})
rref ref_src ref_in 50

* bias
xbias hi ib_vco ib_inj ib_qdiv ib_cp ib_drv0 ib_drv1 ib_drv2 ib_drv3 vdd_bias 0 mlc_bias

* reference path, with the pulse generator and logic divider as its load, and the injection pair as
* the pulse generator's, its drains on a tank held at vdd
xrefbuf ref_in ref_buf vdd_ref 0 mlc_refbuf
xpulse ref_buf {code} {loop.level(mode.width_sel)} hi pulse_p pulse_n vdd_ref 0 mlc_pulsegen
xdiv2 ref_buf clk_logic vdd_ref 0 mlc_tspc2
vtank tank 0 {{vdd}}
xinj pulse_p pulse_n tank tank ib_inj vdd_ref 0 mlc_inj

* behavioural oscillator: excess phase against 32 fref, pulled once a pulse by the transfer curve
vkick kick 0 PWL({kick})
vhold hold 0 PWL({hold})
vcentre centre 0 PWL({centre})
btheta 0 theta i = 2*pi*({polynomial_expression(fit, "v(vctrl)")}-{mode.f_osc:.10e}) + v(kick)*({transfer_expression(curve, error)})
ctheta theta 0 1
rtheta theta 0 1e13
bheld 0 held i = {HOLD:.3e}*(v(theta)-v(held))*(1-v(hold))
cheld held 0 1
rheld held 0 1e13

* behavioural dividers: q4 rises its delay after every 32nd rising tank crossing, and the divider's
* own output buffer drives fdiv
bq4 q4 0 v = {{vdd}}/2*(1+tanh({steep:.6e}*sin(({omega:.10e}*(time-{delay:.6e})+v(theta))/32)))
{output_buffer()}

* logic outputs that hand the loop over
vloop_en loop_en 0 PWL({loop_en})
vcp_en cp_en 0 PWL({cp_en})

{loop.detectors(presets.icp)}

.ic v(vctrl)={presets.vctrl} v(theta)={theta0:.10e} v(held)={theta0:.10e}
.option method=trap
.save v(theta) v(vctrl) v(xlpf.zero) v(fdiv) v(ref_buf)
.tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}
.control
run
wrdata {data} v(theta) v(vctrl) v(xlpf.zero) v(fdiv) v(ref_buf)
.endc
.end
"""


def divider_error(mode, time, values, divider, after=0.0):
    """Median time by which fdiv follows a rising tank crossing later than the whole loop's divider delay."""
    edges = measure.crossings(time, values["fdiv"], sim.corner()["vdd"] / 2)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise sim.SimError("fdiv does not rise in the settling deck")
    turns = (mode.f_osc * edges + np.interp(edges, time, values["theta"]) / (2 * np.pi)) % 1
    return float(np.median((turns - mode.f_osc * divider + 0.5) % 1 - 0.5)) / mode.f_osc


def phases(time, theta, edges, f_osc):
    """Lag of the first rising tank crossing after each reference edge, in degrees of the oscillator,
    unwrapped from cycle to cycle, as measure.phase_per_cycle reads it from a tank waveform."""
    if edges[-1] >= time[-1]:
        raise ValueError("the settling run ends before its last reference edge")
    phase = 2 * np.pi * f_osc * edges + np.interp(edges, time, theta)
    return np.degrees(np.unwrap((-phase) % (2 * np.pi)))


def run(mode, presets, fit, blocks, code, divider, stage_input, lock_lag, where, error_deg=90.0):
    """Settling run from a first pulse error_deg after the lock point; phase per cycle, lock, hold,
    and the fdiv lag behind ref_buf over the last 20 cycles."""
    sweep, transfer = blocks["sweep"], blocks["transfer"]
    presets = replace(presets, ref_start=START)
    period = 1 / mode.f_ref
    first = presets.ref_start + loop.RISE / 2
    centre_delay = float(sweep["pulse"][code])
    lock_phase = transfer["offset_deg"] / 360
    theta0 = start_phase(mode, fit, presets.vctrl, lock_phase, first + centre_delay, first + sweep["buffer"],
                         divider, lock_lag, error_deg)
    # the pulse is about half an oscillator period wide; only the kick's area counts
    width = 0.5 / mode.f_osc
    stop = presets.ref_start + (presets.cycles + 0.5) * period
    # The tanh edge on q4 is not the divider's own, so the buffer's delay differs from the loop's by a
    # few ps. The first cycles of the same deck give that error, from the edges after the PFD has seen
    # a reference edge, and q4's delay takes it out.
    calibration = presets.ref_start + CALIBRATION_CYCLES * period
    text = deck(mode, presets, fit, transfer["curve"], lock_phase, centre_delay, width, stage_input, theta0,
                CALIBRATION_CYCLES, calibration)
    sim.run(text, where / "calibration", "calibration")
    time, values = measure.read_columns(where / "calibration" / "settling.txt", COLUMNS)
    shift = divider_error(mode, time, values, divider, after=presets.ref_start + period / 2)
    stage_input = dict(stage_input, delay=stage_input["delay"] - shift)

    text = deck(mode, presets, fit, transfer["curve"], lock_phase, centre_delay, width, stage_input, theta0,
                presets.cycles, stop)
    sim.run(text, where, "settling")
    time, values = measure.read_columns(where / "settling.txt", COLUMNS)
    edges = first + np.arange(presets.cycles) * period
    phase = phases(time, values["theta"], edges, mode.f_osc)
    cycles, held, final = measure.lock(phase)
    vdd = sim.corner()["vdd"]
    ref_edges, lag = measure.lags(time, values["fdiv"], values["ref_buf"], vdd / 2)
    offsets = lag[ref_edges >= edges[-20]]
    vctrl = np.interp(edges, time, values["vctrl"])
    # The pulse centre follows the edge by centre_delay, so the lag x of the first rising crossing
    # puts the pulse 360 f_osc centre_delay - x degrees after the crossing before it.
    settled = (360 * mode.f_osc * centre_delay - final - 360 * lock_phase + 180) % 360 - 180
    return {"phase": phase, "lock_cycles": cycles, "held_cycles": held, "final_phase_deg": final,
            "divider_shift_ps": 1e12 * shift,
            "divider_error_ps": 1e12 * divider_error(mode, time, values, divider, after=presets.ref_start + period / 2),
            "final_error_deg": float(settled),
            "fdiv_lag_ps": 1e12 * float(np.mean(offsets)), "vctrl": vctrl,
            "vctrl_drift_mv": 1e3 * (vctrl[-1] - vctrl[-20]),
            "time": time, "vctrl_trace": values["vctrl"], "zero_trace": values["zero"],
            "samples": loop.samples(edges, period), "lag": (ref_edges, lag)}
