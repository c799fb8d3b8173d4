#!/usr/bin/env python3
"""Tank bench: mlc_vco on the coil with the cells that load it in the loop, at every bank code, force tap and pump limit, in both modes."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

MODES = {"64": {"tap_on": 1, "target": 6.4e9, "step": "3p"}, "50": {"tap_on": 0, "target": 5.0e9, "step": "4p"}}
for setup in MODES.values():
    setup["slowest"] = 0.85 * setup["target"]
CODES = range(32)
LIMITS = (0.2, 1.0)
TAPS = (0.25, 0.5, 0.75)
KVCO_CODES = (0, 15, 31)
KVCO_DELTA = 0.1
# four at once on a hand run, one under sign-off
JOBS = sim.workers(4)

# run timing (ns): start-up with a kick, then each vctrl level settles and is timed over whole cycles
START = 2.0
SETTLE = 0.6
CYCLES = 4
KVCO_CYCLES = 6

CELLS = "mlc_vco mlc_inj mlc_qdiv mlc_cml2cmos mlc_driver"

# The pulse generator holds pulse_p low and pulse_n high between pulses, so the injection pair
# loads the tank with its tank_n device on and its tail switched off.
LOADS = """\
* injection pair, idle
vpulse_p pulse_p 0 0
vpulse_n pulse_n 0 {vdd}
ibinj vdd ib_inj 20u
xinj pulse_p pulse_n tank_p tank_n ib_inj vdd vss mlc_inj

* divider and converter
ibqdiv vdd ib_qdiv 20u
xqdiv tank_p tank_n i_p i_n q_p q_n ib_qdiv vdd vss mlc_qdiv
xconv i_p i_n ck_cmos vdd vss mlc_cml2cmos

* drivers on their lanes
vlanes vdd_lanes 0 {vdd}
ibdrv0 vdd ib_drv0 20u
ibdrv1 vdd ib_drv1 20u
ibdrv2 vdd ib_drv2 20u
ibdrv3 vdd ib_drv3 20u
xdrv0 i_p i_n out0_p out0_n ib_drv0 vdd vss mlc_driver
xdrv1 q_p q_n out1_p out1_n ib_drv1 vdd vss mlc_driver
xdrv2 i_p i_n out2_p out2_n ib_drv2 vdd vss mlc_driver
xdrv3 q_p q_n out3_p out3_n ib_drv3 vdd vss mlc_driver
xlanes0 out0_p out0_n vdd_lanes vss mlc_lanes
xlanes1 out1_p out1_n vdd_lanes vss mlc_lanes
xlanes2 out2_p out2_n vdd_lanes vss mlc_lanes
xlanes3 out3_p out3_n vdd_lanes vss mlc_lanes
"""


def bits(code):
    return {f"band{bit}": (code >> bit) & 1 for bit in range(5)}


def core(mode, code, vctrl):
    levels = {"tap_on": MODES[mode]["tap_on"], **bits(code)}
    sources = "\n".join(f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in levels.items())
    return f"""* cells: {CELLS}
vdd vdd 0 {{vdd}}
vss vss 0 0
ib vdd ibias 20u
{sources}
{vctrl}
xcoil tank_p tank_n tap_p tap_n vdd vss mlc_coil
xvco tank_p tank_n tap_p tap_n vctrl band4 band3 band2 band1 band0 tap_on ibias vdd vss mlc_vco
{LOADS}"""


def level_time(mode, cycles):
    return SETTLE + (cycles + 1.5) / MODES[mode]["slowest"] * 1e9


def sweep_deck(mode, code, voltages, cycles):
    """One transient: start-up, then vctrl stepped through the voltages, each timed over whole cycles."""
    span = level_time(mode, cycles)
    points = [(0.0, voltages[0])]
    for index, volts in enumerate(voltages[1:], 1):
        edge = START + index * span
        points += [(edge - 0.01, voltages[index - 1]), (edge, volts)]
    pwl = " ".join(f"{time:.2f}n {volts}" for time, volts in points)
    stop = START + len(voltages) * span
    timing = "\n".join(
        f"meas tran start{index} when dv=0 rise=1 td={START + index * span + SETTLE:.3f}n\n"
        f"meas tran end{index} when dv=0 rise={cycles + 1} td={START + index * span + SETTLE:.3f}n\n"
        f"let freq = {cycles}/(end{index}-start{index})\n"
        f"echo \"freq{index} = $&freq\"\n"
        f"let late = end{index} - {(START + (index + 1) * span) * 1e-9:.6g}\n"
        f"echo \"late{index} = $&late\""
        for index in range(len(voltages)))
    return f"""tank sweep m{mode} code {code}
{core(mode, code, f"vc vctrl 0 pwl({pwl})")}
ikick tank_n tank_p pulse(0 4m 10p 10p 10p 100p)
.tran {MODES[mode]["step"]} {stop:.3f}n
.control
run
let dv = v(tank_p)-v(tank_n)
{timing}
.endc
.end
"""


def startup_deck(mode):
    """Operating point and differential tank admittance at every code; gain = (gm/2) / (G_tank + gm/2)."""
    vdd = sim.corner()["vdd"]
    return f"""tank start-up m{mode}
{core(mode, 0, f"vc vctrl 0 {0.5 * vdd}")}
iap 0 tank_p dc 0 ac 1
ian tank_n 0 dc 0 ac 1
.control
let code = 0
op
let vgt = @n.xvco.xsw.nsg13_lv_nmos[vgt]
let ron = 1/@n.xvco.xsw.nsg13_lv_nmos[gds]
echo "tapsw_vgt = $&vgt"
echo "tapsw_ron = $&ron"
while code < 32
  let level = {vdd}*(code - 2*floor(code/2))
  alter vband0 dc = $&level
  let level = {vdd}*(floor(code/2) - 2*floor(code/4))
  alter vband1 dc = $&level
  let level = {vdd}*(floor(code/4) - 2*floor(code/8))
  alter vband2 dc = $&level
  let level = {vdd}*(floor(code/8) - 2*floor(code/16))
  alter vband3 dc = $&level
  let level = {vdd}*floor(code/16)
  alter vband4 dc = $&level
  op
  let gm = @n.xvco.xm1.nsg13_lv_nmos[gm]
  set gmpair = "$&gm"
  ac lin 601 {0.8 * MODES[mode]["target"]:.4g} {1.25 * MODES[mode]["target"]:.4g}
  let ydiff = 1/(v(tank_p)-v(tank_n))
  let yim = imag(ydiff)
  let yre = real(ydiff)
  meas ac fres when yim=0
  meas ac gres find yre when yim=0
  let gain = $gmpair/(2*(gres + $gmpair/2))
  echo "gain$&code = $&gain"
  echo "fres$&code = $&fres"
  let code = code + 1
end
.endc
.end
"""


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "tank"
    return sim.ROOT / "build" / "runs" / "tank" / sim.corner()["name"]


def simulate(job):
    name, deck = job
    values, log = sim.run(deck, folder() / name, name)
    if missed := sim.failed_measures(log):
        raise sim.SimError(f"{name}: measures found nothing: {', '.join(missed)}")
    if overrun := [key for key, value in values.items() if key.startswith("late") and value > 0]:
        raise sim.SimError(f"{name}: timing window ran into the next vctrl level: {', '.join(overrun)}")
    return name, values


def evaluate(results, points):
    figures = {}
    for mode, setup in MODES.items():
        target = setup["target"]
        sweeps = {code: results[f"sweep{mode}_code{code:02d}"] for code in CODES}
        low = {code: sweeps[code]["freq0"] for code in CODES}
        high = {code: sweeps[code][f"freq{len(points) - 1}"] for code in CODES}
        for code in CODES:
            figures[f"reach{mode}_code{code:02d}_low_ghz"] = low[code] / 1e9
            figures[f"reach{mode}_code{code:02d}_high_ghz"] = high[code] / 1e9
        figures[f"tune{mode}_below_pct"] = 100 * (target - min(low.values())) / target
        figures[f"tune{mode}_above_pct"] = 100 * (max(high.values()) - target) / target

        # a higher code adds capacitance, so code + 1 must reach up into code's range
        overlaps, reaches = [], []
        for code in CODES[:-1]:
            step = (low[code] + high[code] - low[code + 1] - high[code + 1]) / 2
            overlaps.append(100 * (high[code + 1] - low[code]) / step)
            reaches.append((high[code + 1] - low[code + 1]) / step)
        figures[f"overlap{mode}_pct"] = min(overlaps)
        figures[f"reach{mode}_steps_min"] = min(reaches)

        # Kvco at the force taps, central differences of +-0.1 V
        slopes = []
        for code in KVCO_CODES:
            run = results[f"kvco{mode}_code{code:02d}"]
            for index, tap in enumerate(TAPS):
                slope = (run[f"freq{2 * index + 1}"] - run[f"freq{2 * index}"]) / (2 * KVCO_DELTA) / 1e6
                figures[f"kvco{mode}_code{code:02d}_tap{int(tap * 100)}_mhz_per_v"] = slope
                slopes.append((code, slope))
        spreads = []
        for code in KVCO_CODES:
            values = [slope for owner, slope in slopes if owner == code]
            spreads.append(100 * (max(values) - min(values)) / (sum(values) / len(values)))
        figures[f"kvco{mode}_spread_pct"] = max(spreads)
        secant = [(sweeps[code]["freq3"] - sweeps[code]["freq1"]) / (points[3] - points[1]) / 1e6 for code in CODES]
        figures[f"kvco{mode}_secant_min_mhz_per_v"] = min(secant)
        figures[f"kvco{mode}_secant_max_mhz_per_v"] = max(secant)

        startup = results[f"startup{mode}"]
        figures[f"startup{mode}_gain"] = min(startup[f"gain{code}"] for code in CODES)
        if setup["tap_on"]:
            figures["tapsw_vgs_minus_vth_v"] = startup["tapsw_vgt"]
            figures["tapsw_ron_ohm"] = startup["tapsw_ron"]
    return figures


def main():
    points = LIMITS[:1] + tuple(round(tap * sim.corner()["vdd"], 4) for tap in TAPS) + LIMITS[1:]
    kvco_points = tuple(round(tap * sim.corner()["vdd"] + sign * KVCO_DELTA, 4) for tap in TAPS for sign in (-1, 1))
    jobs = [(f"startup{mode}", startup_deck(mode)) for mode in MODES]
    jobs += [(f"kvco{mode}_code{code:02d}", sweep_deck(mode, code, kvco_points, KVCO_CYCLES))
             for mode in MODES for code in KVCO_CODES]
    jobs += [(f"sweep{mode}_code{code:02d}", sweep_deck(mode, code, points, CYCLES)) for mode in MODES for code in CODES]
    try:
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            results = dict(pool.map(simulate, jobs))
    except sim.SimError as error:
        sys.exit(f"tank: {error}")
    try:
        figures = evaluate(results, points)
    except KeyError as error:
        sys.exit(f"tank: a run printed no {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # processor minutes by kind of run, summed over the codes
    kinds = {}
    for name, minutes in sim.cpu_by_group(folder()).items():
        kind = re.sub(r"_code\d+$", "", name)
        kinds[kind] = kinds.get(kind, 0.0) + minutes
    for kind, minutes in sorted(kinds.items()):
        print(f"cpu_{kind}_min = {minutes:.4g}")
    print(f"bench_cpu_min = {sim.cpu_minutes():.4g}")
    needed = ["tune64_below_pct", "tune64_above_pct", "tune50_below_pct", "tune50_above_pct",
              "overlap64_pct", "overlap50_pct", "startup64_gain"]
    if missing := [name for name in needed if name not in figures]:
        sys.exit(f"tank: figures missing: {', '.join(missing)}")


if __name__ == "__main__":
    main()
