"""The whole clock multiplier on transistors, as one deck, and the figures of its lock run."""

import math
from dataclasses import dataclass, replace

import numpy as np

import measure
import sim

# supplies of the clock multiplier, one source each so that power can be split by block; the lanes' own is apart
SUPPLIES = ("vdd_vco", "vdd_ref", "vdd_div", "vdd_pump", "vdd_drv", "vdd_bias")
COLUMNS = ["tank", "vctrl", "zero", "fdiv", "ref_buf"] + [f"i_{name}" for name in SUPPLIES]


@dataclass
class Mode:
    name: str
    f_ref: float
    tap_on: int
    width_sel: int

    @property
    def f_osc(self):
        return 32 * self.f_ref


RISE = 50e-12
LOOP_EN = 1e-9
MODES = {"m64": Mode("m64", 200e6, 1, 1), "m50": Mode("m50", 156.25e6, 0, 0)}
# free runs end here by default; the oscillator's bias settles within about 10 ns of start-up, so
# the frequency is read after it
FREE_STOP = 16e-9
FREE_SETTLED = 10e-9
# time step of every whole-loop deck in each mode; presets must be found at the lock run's own step
# 50 steps of the 6.4 GHz cycle; the trapezoidal rule at 4 ps stopped the deck at the bias supply
STEPS = {"m64": "3.125p", "m50": "3.125p"}


@dataclass
class Presets:
    band: int
    vctrl: float
    icp: int
    inj_dly: int
    ref_start: float = 6e-9
    cycles: int = 110
    # a reference phase step: every edge from step_at on comes step_shift later
    step_at: int | None = None
    step_shift: float = 0.0

    def edges(self, period):
        """Mid-swing crossings of the reference source's rising edges."""
        times = self.ref_start + RISE / 2 + np.arange(self.cycles) * period
        if self.step_at is not None:
            times[self.step_at:] += self.step_shift
        return times


# With ck_cmos held, mlc_tspc16's dynamic nodes are held by leakage alone, and at ss and -40 C the
# deck then has no operating point. The flip-flop outputs are set, as a reset would.
DIVIDER_START = ".ic " + " ".join(f"v(xdiv16.q{stage})=0" for stage in range(1, 5))


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def level(bit):
    return "hi" if bit else "lo"


def reference(start, period, cycles, rise=RISE, high="{vdd}", step_at=None, step_shift=0.0):
    """PWL of a square reference: edges every period from start, those from step_at on step_shift later."""
    points = ["0 0"]
    for k in range(cycles):
        t = start + k * period + (step_shift if step_at is not None and k >= step_at else 0.0)
        points += [f"{t:.6e} 0", f"{t + rise:.6e} {high}", f"{t + period / 2:.6e} {high}",
                   f"{t + period / 2 + rise:.6e} 0"]
    return " ".join(points)


def enables(presets, period, ref_cycles, pump_enabled):
    """PWL of loop_en and cp_en as the logic hands the loop over.

    loop_en releases the PFD's reset early in every run, so a free run is the lock run itself up to
    the first reference edge. The divider's edges before that edge leave dn set, and the edge's own
    reset clears it about 0.6 ns later. cp_en rises half a reference period after the edge, where
    the logic's falling fdiv edge lies in lock, so the pump starts with up and dn both low and the
    first pulse it passes is a whole one."""
    loop_en = f"0 0 {LOOP_EN:.6e} 0 {LOOP_EN + RISE:.6e} {{vdd}}"
    if not (ref_cycles and pump_enabled):
        return loop_en, "0 0"
    start = presets.ref_start + period / 2
    return loop_en, f"0 0 {start:.6e} 0 {start + RISE:.6e} {{vdd}}"


def detectors(code):
    """PFD, arbiter, lock detector, pump at its code and filter, as the loop connects them."""
    icp = " ".join(level(b) for b in bits(code, 6))
    return f"""* detectors, pump and filter
xpfd ref_buf fdiv loop_en up dn vdd_pump 0 mlc_pfd
xbbpd ref_buf fdiv early vdd_pump 0 mlc_bbpd
xlockdet ref_buf fdiv loop_en in_window vdd_pump 0 mlc_lockdet
xcp up dn {icp} cp_en lo lo vctrl ib_cp vdd_pump 0 mlc_cp
xlpf vctrl vdd_pump 0 mlc_lpf"""


def progress(stop, every):
    """Control lines that stop the run every so often and print the simulated time to the terminal.

    ngspice buffers its own output in batch mode, so the lines go through a shell. A stop condition
    stays true once met, so each is deleted before the next is set."""
    marks = [every * (k + 1) for k in range(int(stop / every)) if every * (k + 1) < stop]
    if not marks:
        return "run"
    lines = [f"stop when time > {marks[0]:.4e}", "run"]
    for index, mark in enumerate(marks):
        lines += [f"shell echo progress {mark * 1e9:.0f} ns of {stop * 1e9:.0f} ns", "delete all"]
        if index + 1 < len(marks):
            lines.append(f"stop when time > {marks[index + 1]:.4e}")
        lines.append("resume")
    return "\n".join(lines)


def deck(mode, presets, stop, ref_cycles, data="loop.txt", title="whole clock multiplier loop",
         pump_enabled=True, step=None, report_every=None, probes=()):
    """The lock deck: every block as transistors, the coil model, four drivers on their lane loads."""
    step = step or STEPS[mode.name]
    band = " ".join(level(b) for b in bits(presets.band, 5))
    delay = " ".join(level(b) for b in bits(presets.inj_dly, 7))
    period = 1 / mode.f_ref
    ref = reference(presets.ref_start, period, ref_cycles, step_at=presets.step_at,
                    step_shift=presets.step_shift) if ref_cycles else "0 0"
    supplies = "\n".join(f"v{name} {name} 0 {{vdd}}" for name in SUPPLIES)
    loop_en, cp_en = enables(presets, period, ref_cycles, pump_enabled)
    control = progress(stop, report_every) if report_every else "run"
    # more nodes, written to probes.txt
    saved = " ".join(f"v({node})" for node in probes)
    if probes:
        control += f"\nwrdata probes.txt {saved}"
    cells = ("mlc_bias mlc_vco mlc_refbuf mlc_pulsegen mlc_inj mlc_qdiv mlc_cml2cmos mlc_tspc16 mlc_tspc2 mlc_lpf "
             "mlc_driver mlc_pfd mlc_bbpd mlc_lockdet mlc_cp")
    return f"""{title}
* cells: {cells}
{supplies}
vlanes vdd_lanes 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0

* reference through 50 ohm
vref ref_src 0 PWL({ref})
rref ref_src ref_in 50

* bias
xbias hi ib_vco ib_inj ib_qdiv ib_cp ib_drv0 ib_drv1 ib_drv2 ib_drv3 vdd_bias 0 mlc_bias

* oscillator on the coil
xcoil tank_p tank_n tap_p tap_n vdd_vco 0 mlc_coil
xvco tank_p tank_n tap_p tap_n vctrl {band} {level(mode.tap_on)} ib_vco vdd_vco 0 mlc_vco

* injection path
xrefbuf ref_in ref_buf vdd_ref 0 mlc_refbuf
xpulse ref_buf {delay} {level(mode.width_sel)} hi pulse_p pulse_n vdd_ref 0 mlc_pulsegen
xinj pulse_p pulse_n tank_p tank_n ib_inj vdd_ref 0 mlc_inj

* dividers
xqdiv tank_p tank_n i_p i_n q_p q_n ib_qdiv vdd_div 0 mlc_qdiv
xconv i_p i_n ck_cmos vdd_div 0 mlc_cml2cmos
xdiv16 ck_cmos fdiv vdd_div 0 mlc_tspc16
xdiv2 ref_buf clk_logic vdd_ref 0 mlc_tspc2

* logic outputs that hand the loop over
vloop_en loop_en 0 PWL({loop_en})
vcp_en cp_en 0 PWL({cp_en})

{detectors(presets.icp)}

* drivers on their lanes
xdrv0 i_p i_n out0_p out0_n ib_drv0 vdd_drv 0 mlc_driver
xdrv1 q_p q_n out1_p out1_n ib_drv1 vdd_drv 0 mlc_driver
xdrv2 i_p i_n out2_p out2_n ib_drv2 vdd_drv 0 mlc_driver
xdrv3 q_p q_n out3_p out3_n ib_drv3 vdd_drv 0 mlc_driver
xlanes0 out0_p out0_n vdd_lanes 0 mlc_lanes
xlanes1 out1_p out1_n vdd_lanes 0 mlc_lanes
xlanes2 out2_p out2_n vdd_lanes 0 mlc_lanes
xlanes3 out3_p out3_n vdd_lanes 0 mlc_lanes

* preset control voltage, and a small imbalance that starts the oscillator
.ic v(vctrl)={presets.vctrl} v(tank_p)={{vdd+0.05}} v(tank_n)={{vdd-0.05}}
{DIVIDER_START}
.option method=trap
.save v(tank_p) v(tank_n) v(vctrl) v(xlpf.zero) v(fdiv) v(ref_buf) {' '.join(f'i(v{name})' for name in SUPPLIES)} {saved}
.tran {step} {stop:.4e} 0 {step}
.control
{control}
wrdata {data} v(tank_p)-v(tank_n) v(vctrl) v(xlpf.zero) v(fdiv) v(ref_buf) {' '.join(f'i(v{name})' for name in SUPPLIES)}
.endc
.end
"""


# nodes a free run with a reference edge saves besides the columns
PROBES = ("ref_in", "pulse_p", "xdiv16.q4")


def free_run(mode, presets, where, stop=FREE_STOP, probe=None):
    """The whole loop with the reference held low, the PFD held reset and the pump parked.

    Gives the free-running frequency, the tank's rising crossings and the fdiv edges. Up to the first
    reference edge the lock run is this same circuit, so these times hold there too.

    With probe, one reference edge comes at that time, and the run also gives the delays from the
    reference's mid-swing crossing to ref_buf and to the injection pulse's centre with the loop's own
    loads. Everything else is read before the edge."""
    vdd = sim.corner()["vdd"]
    if probe is None:
        text = deck(mode, presets, stop, 0, data="free.txt", title="free-running loop, pump parked",
                    pump_enabled=False)
    else:
        text = deck(mode, replace(presets, ref_start=probe), stop, 1, data="free.txt",
                    title="free-running loop, pump parked, one reference edge", pump_enabled=False,
                    probes=PROBES)
    sim.run(text, where, "free")
    time, values = measure.read_columns(where / "free.txt", COLUMNS)
    end = time[-1] if probe is None else probe
    zeros = measure.crossings(time, values["tank"])
    zeros = zeros[zeros < end]
    settled = zeros[zeros > FREE_SETTLED]
    if len(settled) < 10:
        raise sim.SimError(f"{where}: the oscillator did not start")
    frequency = (len(settled) - 1) / (settled[-1] - settled[0])
    fdiv = measure.crossings(time, values["fdiv"], vdd / 2)
    fdiv = fdiv[fdiv < end]
    if len(fdiv) < (2 if probe is None else 1):
        raise sim.SimError(f"{where}: fdiv does not toggle")
    result = {"frequency": frequency, "zeros": zeros, "fdiv": fdiv, "vctrl": presets.vctrl, "band": presets.band,
              "time": time, "vctrl_trace": values["vctrl"]}
    if probe is not None:
        _, probed = measure.read_columns(where / "probes.txt", list(PROBES))
        edge = measure.crossings(time, probed["ref_in"], vdd / 2)
        buffered = measure.crossings(time, values["ref_buf"], vdd / 2)
        rises = measure.crossings(time, probed["pulse_p"], vdd / 2)
        falls = measure.crossings(time, probed["pulse_p"], vdd / 2, rising=False)
        if len(edge) != 1 or len(buffered) != 1 or len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
            raise sim.SimError(f"{where}: {len(edge)} reference edges, {len(buffered)} buffered and {len(rises)} "
                               "pulses after the probe edge, expected one each")
        result["buffer"] = float(buffered[0] - edge[0])
        result["pulse"] = float((rises[0] + falls[0]) / 2 - edge[0])
        # where the probe's pulse lands on the tank, which moves its centre (injection.centre_at)
        result["pulse_phase_deg"] = float(360 * (((rises[0] + falls[0]) / 2 - zeros[-1]) * frequency % 1.0))
        # the divider's last stage, ahead of its output buffer, for the settling run's fdiv
        stage = probed["xdiv16.q4"]
        result["q4"] = measure.crossings(time, stage, vdd / 2)
        result["q4"] = result["q4"][result["q4"] < end]
        low = measure.crossings(time, stage, 0.1 * vdd)
        high = measure.crossings(time, stage, 0.9 * vdd)
        if len(result["q4"]) == 0:
            raise sim.SimError(f"{where}: the divider's last stage does not rise")
        last = result["q4"][-1]
        result["q4_rise"] = float(high[high > last][0] - low[low < last][-1])
    return result


def filter_loads(mode, presets, where):
    """The filter's integrating capacitance C1 and everything else on vctrl (C2, varactors, pump,
    wire), from the small-signal admittance of vctrl at the preset.

    At 1 kHz the zero resistor shorts C1 to vctrl, at 100 MHz it isolates it. The tank is at rest
    here, so the varactors count with their capacitance at the operating point rather than averaged
    over the swing. They are a few percent of C1 and C2 together."""
    band = " ".join(level(b) for b in bits(presets.band, 5))
    icp = " ".join(level(b) for b in bits(presets.icp, 6))
    text = f"""filter capacitance and the loads of vctrl at the preset
* cells: mlc_bias mlc_vco mlc_cp mlc_lpf
vvdd vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0
vset vctrl 0 dc {presets.vctrl:.6f} ac 1
xbias hi ib_vco ib_inj ib_qdiv ib_cp ib_drv0 ib_drv1 ib_drv2 ib_drv3 vdd 0 mlc_bias
xcoil tank_p tank_n tap_p tap_n vdd 0 mlc_coil
xvco tank_p tank_n tap_p tap_n vctrl {band} {level(mode.tap_on)} ib_vco vdd 0 mlc_vco
xcp lo lo {icp} hi lo lo vctrl ib_cp vdd 0 mlc_cp
xlpf vctrl vdd 0 mlc_lpf
.control
ac lin 1 1e3 1e3
let c_total = abs(imag(i(vset))) / (2 * pi * 1e3)
print c_total
ac lin 1 1e8 1e8
let c_vctrl = abs(imag(i(vset))) / (2 * pi * 1e8)
print c_vctrl
.endc
.end
"""
    found, _ = sim.run(text, where, "loads")
    if not {"c_total", "c_vctrl"} <= found.keys() or not 0 < found["c_vctrl"] < found["c_total"]:
        raise sim.SimError(f"{where}: no filter capacitance in the log")
    return {"c1": found["c_total"] - found["c_vctrl"], "cv": found["c_vctrl"]}


def samples(edges, period):
    """Points a quarter period before each reference edge and after the last, where the PFD is idle."""
    return np.append(edges, edges[-1] + period) - period / 4


def figures(folder, mode, presets, vdd, data="loop.txt", first=None):
    """Lock, hold, spur and power of a finished lock run.

    Spur, power, the fdiv lag and the vctrl drift come from the 20 cycles from cycle first on (the
    last 20 by default). Counts are the tank's rising crossings in each fdiv period, which must be 32."""
    time, values = measure.read_columns(folder / data, COLUMNS)
    period = 1 / mode.f_ref
    edges = presets.edges(period)
    if edges[-1] + 2 / mode.f_osc >= time[-1]:
        raise ValueError(f"{folder / data}: the run ends at {time[-1] * 1e9:.1f} ns, before its last reference cycle")
    phase = measure.phase_per_cycle(time, values["tank"], edges, mode.f_osc)
    cycles, held, final = measure.lock(phase)
    first = presets.cycles - 20 if first is None else first
    if first < 0 or first + 20 > presets.cycles:
        raise ValueError(f"no 20 cycles from cycle {first} in a run of {presets.cycles}")
    tail_start = edges[first]
    tail_stop = tail_start + 20 * period
    spur = measure.spur(time, values["tank"], tail_start, tail_stop, mode.f_ref, mode.f_osc)
    window = (time >= tail_start) & (time <= tail_stop)
    power = {name: -vdd * np.trapezoid(values[f"i_{name}"][window], time[window]) / (time[window][-1] - time[window][0])
             for name in SUPPLIES}
    vctrl = np.interp(edges, time, values["vctrl"])
    fdiv_edges = measure.crossings(time, values["fdiv"], vdd / 2)
    ref_edges, lag = measure.lags(time, values["fdiv"], values["ref_buf"], vdd / 2)
    offsets = lag[(ref_edges >= tail_start) & (ref_edges < tail_stop)]
    zeros = measure.crossings(time, values["tank"])
    running = fdiv_edges[(fdiv_edges > edges[0] - period) & (fdiv_edges < edges[-1])]
    counts = np.diff(np.searchsorted(zeros, running))
    points = samples(edges, period)
    # vctrl carries the tank's ripple, so charge is read where the tank stands at the same phase; a
    # run in lock before a reference step reads it on the edges the step has not moved
    steady = samples(replace(presets, step_at=None).edges(period), period)
    return {"phase": phase, "lock_cycles": cycles, "held_cycles": held, "final_phase_deg": final,
            "time": time, "vctrl_trace": values["vctrl"], "zero_trace": values["zero"], "samples": points,
            "samples_before_step": steady,
            "lag": (ref_edges, lag),
            "spur_dbc": spur, "power": power, "power_mw": 1e3 * sum(power.values()), "vctrl": vctrl,
            "pfd_offset_ps": 1e12 * float(np.mean(offsets)) if len(offsets) else math.nan,
            "vctrl_drift_mv": 1e3 * (vctrl[first + 19] - vctrl[first]),
            "count_errors": int(np.count_nonzero(counts != 32)), "fdiv_periods": len(counts)}
