#!/usr/bin/env python3
"""Tank bench: mlc_vco on the coil with the cells that load it in the loop, at the bank codes, force taps
and pump limits that set its rows, in both modes.

Every frequency is read in a fresh transient at one bank code and one fixed vctrl: a kick starts the
tank, and four whole cycles of tank_p - tank_n are timed from READ ns on (READ_LONG for the two ends that
set the tuning rows). A small-signal run per mode finds the tank resonance of every code at both vctrl
limits and the start-up gain. Its overlap of each adjacent pair ranks the pairs. The transient measures
the least screened pair and both end pairs, then every pair that the screened overlap plus its offset from
the transient, interpolated along the band, puts within MARGIN points of the least measured overlap. Kvco
is the central difference of fresh readings at +-0.1 V around each force tap.

Where it can be wrong:
- Bias nodes with long time constants (the m64 tail-leg gate, the varactor gates and the bank switch
  nodes) still drift at READ, so the ends read there sit 40 to 700 ppm under their settled values. The
  drift is nearly the same at adjacent codes, so the overlap reads about a point low. The tuning ends
  read at READ_LONG are within about 100 ppm.
- A pair whose transient-to-screen offset departs from the trend of its neighbours by more than MARGIN
  would not be measured. `--curves` measures every code and every pair, for the tuning plot and as a check.
- The amplitude still rings slightly at READ, which scatters single readings by some tens of ppm.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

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

# fresh runs (ns): kick at the start, then whole cycles timed from the read time
READ = 3.2
READ_LONG = 10.0
CYCLES = 4

# pair search: first the least screened pair and both ends of the band, then rounds of at most PAIRS
MARGIN = 5.0
PAIRS = 4
ROUNDS = 8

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


def label(volts):
    return f"freq_{round(volts * 1000):04d}"


def points_deck(mode, code, voltages, read):
    """One fresh transient a vctrl level, all at one code: kick, then whole cycles timed from the read time."""
    stop = read + (CYCLES + 1.5) / MODES[mode]["slowest"] * 1e9
    # reset before every run: the operating point would otherwise start from the last run's end
    # and can settle in another state of the loads (6.54 instead of 6.87 GHz seen at m64 code 0)
    runs = "\n".join(
        f"reset\nalter vc dc = {volts}\n"
        f"tran {MODES[mode]['step']} {stop:.3f}n\n"
        f"let dv = v(tank_p)-v(tank_n)\n"
        f"meas tran start when dv=0 rise=1 td={read}n\n"
        f"meas tran end when dv=0 rise={CYCLES + 1} td={read}n\n"
        f"let {label(volts)} = {CYCLES}/(end-start)\n"
        f"print {label(volts)}\n"
        f"destroy all"
        for volts in voltages)
    return f"""tank points m{mode} code {code}
{core(mode, code, f"vc vctrl 0 {voltages[0]}")}
ikick tank_n tank_p pulse(0 4m 10p 10p 10p 100p)
.save v(tank_p) v(tank_n)
.control
{runs}
.endc
.end
"""


def startup_deck(mode):
    """Start-up gain = (gm/2) / (G_tank + gm/2) at mid vctrl, and the resonance at both vctrl limits, every code."""
    vdd = sim.corner()["vdd"]
    span = f"{0.8 * MODES[mode]['target']:.4g} {1.25 * MODES[mode]['target']:.4g}"
    screen = "".join(
        f"  alter vc dc = {volts}\n"
        f"  ac lin 201 {span}\n"
        f"  let yim = imag(1/(v(tank_p)-v(tank_n)))\n"
        f"  meas ac fres when yim=0\n"
        f"  echo \"screen{end}$&code = $&fres\"\n"
        for end, volts in zip(("low", "high"), LIMITS))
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
  alter vc dc = {0.5 * vdd}
  op
  let gm = @n.xvco.xm1.nsg13_lv_nmos[gm]
  set gmpair = "$&gm"
  ac lin 601 {span}
  let ydiff = 1/(v(tank_p)-v(tank_n))
  let yim = imag(ydiff)
  let yre = real(ydiff)
  meas ac fres when yim=0
  meas ac gres find yre when yim=0
  let gain = $gmpair/(2*(gres + $gmpair/2))
  echo "gain$&code = $&gain"
{screen}  let code = code + 1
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
    return name, values


class Readings:
    """Fresh-run frequencies by (mode, code, vctrl, read time), run in batches on one pool."""

    def __init__(self, pool):
        self.pool = pool
        self.freq = {}
        self.decks = set()

    def run(self, kind, wanted):
        groups = {}
        for mode, code, volts, read in wanted:
            if (mode, code, volts, read) not in self.freq:
                groups.setdefault((mode, code, read), set()).add(volts)
        jobs, keys = [], {}
        for (mode, code, read), voltages in sorted(groups.items()):
            name = f"{kind}{mode}_code{code:02d}"
            while name in self.decks:
                name += "x"
            self.decks.add(name)
            jobs.append((name, points_deck(mode, code, sorted(voltages), read)))
            keys[name] = (mode, code, read)
        for name, values in self.pool.map(simulate, jobs):
            mode, code, read = keys[name]
            for key, value in values.items():
                if key.startswith("freq_"):
                    self.freq[mode, code, int(key[5:]) / 1000, read] = value

    def __call__(self, mode, code, volts, read=READ):
        return self.freq[mode, code, round(volts, 3), read]


def overlap(low, high, code):
    """Overlap of code + 1 into code as a share of the step, and the reach of code + 1 in steps."""
    step = (low[code] + high[code] - low[code + 1] - high[code + 1]) / 2
    return 100 * (high[code + 1] - low[code]) / step, (high[code + 1] - low[code + 1]) / step


def search_pairs(readings, mode, screened, first):
    """Measure pairs until no unmeasured pair can come within MARGIN of the least measured overlap."""
    low_volts, high_volts = LIMITS
    measured = {}
    todo = set(first)
    for _ in range(ROUNDS):
        readings.run("pairs", {(mode, code, volts, READ) for pair in todo for code in (pair, pair + 1)
                               for volts in LIMITS})
        for pair in todo:
            low = {code: readings(mode, code, low_volts) for code in (pair, pair + 1)}
            high = {code: readings(mode, code, high_volts) for code in (pair, pair + 1)}
            measured[pair] = overlap(low, high, pair)
        least = min(value for value, _ in measured.values())
        codes = sorted(measured)
        offsets = [measured[pair][0] - screened[pair] for pair in codes]
        bound = {pair: screened[pair] + np.interp(pair, codes, offsets)
                 for pair in CODES[:-1] if pair not in measured}
        todo = sorted((pair for pair in bound if bound[pair] < least + MARGIN), key=bound.get)[:PAIRS]
        if not todo:
            break
    return measured


def main():
    parser = argparse.ArgumentParser(description="tank bench")
    parser.add_argument("--curves", action="store_true",
                        help="every code at every sweep level and every pair, for doc/plots/tuning.py")
    args = parser.parse_args()
    vdd = sim.corner()["vdd"]
    points = LIMITS[:1] + tuple(round(tap * vdd, 3) for tap in TAPS) + LIMITS[1:]
    kvco_points = [round(tap * vdd + sign * KVCO_DELTA, 3) for tap in TAPS for sign in (-1, 1)]
    figures = {}
    try:
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            readings = Readings(pool)

            # screen and Kvco
            startup = dict(pool.map(simulate, [(f"startup{mode}", startup_deck(mode)) for mode in MODES]))
            readings.run("kvco", {(mode, code, volts, READ) for mode in MODES for code in KVCO_CODES
                                  for volts in kvco_points})
            if args.curves:
                readings.run("curves", {(mode, code, volts, READ) for mode in MODES for code in CODES
                                        for volts in points})

            for mode, setup in MODES.items():
                target = setup["target"]
                run = startup[f"startup{mode}"]
                screen_low = {code: run[f"screenlow{code}"] for code in CODES}
                screen_high = {code: run[f"screenhigh{code}"] for code in CODES}
                screened = {pair: overlap(screen_low, screen_high, pair)[0] for pair in CODES[:-1]}

                # tuning ends, read late
                bottom = min(CODES, key=screen_low.get)
                top = max(CODES, key=screen_high.get)
                readings.run("ends", {(mode, bottom, LIMITS[0], READ_LONG), (mode, top, LIMITS[1], READ_LONG)})
                figures[f"tune{mode}_below_pct"] = 100 * (target - readings(mode, bottom, LIMITS[0], READ_LONG)) / target
                figures[f"tune{mode}_above_pct"] = 100 * (readings(mode, top, LIMITS[1], READ_LONG) - target) / target

                # overlap at the pairs the screen points to
                first = CODES[:-1] if args.curves else {min(screened, key=screened.get), 0, CODES[-2]}
                measured = search_pairs(readings, mode, screened, first)
                least = min(measured, key=lambda pair: measured[pair][0])
                figures[f"overlap{mode}_pct"] = measured[least][0]
                figures[f"overlap{mode}_code"] = least
                figures[f"overlap{mode}_pairs"] = len(measured)
                figures[f"overlap{mode}_screen_pct"] = screened[least]
                figures[f"reach{mode}_steps_min"] = min(reach for _, reach in measured.values())
                for code in sorted({code for pair in measured for code in (pair, pair + 1)}):
                    figures[f"reach{mode}_code{code:02d}_low_ghz"] = readings(mode, code, LIMITS[0]) / 1e9
                    figures[f"reach{mode}_code{code:02d}_high_ghz"] = readings(mode, code, LIMITS[1]) / 1e9

                # Kvco at the force taps, central differences of +-0.1 V
                spreads = []
                for code in KVCO_CODES:
                    slopes = []
                    for tap in TAPS:
                        center = tap * vdd
                        slope = (readings(mode, code, round(center + KVCO_DELTA, 3))
                                 - readings(mode, code, round(center - KVCO_DELTA, 3))) / (2 * KVCO_DELTA) / 1e6
                        figures[f"kvco{mode}_code{code:02d}_tap{int(tap * 100)}_mhz_per_v"] = slope
                        slopes.append(slope)
                    spreads.append(100 * (max(slopes) - min(slopes)) / (sum(slopes) / len(slopes)))
                figures[f"kvco{mode}_spread_pct"] = max(spreads)
                if args.curves:
                    secant = [(readings(mode, code, points[3]) - readings(mode, code, points[1]))
                              / (points[3] - points[1]) / 1e6 for code in CODES]
                    figures[f"kvco{mode}_secant_min_mhz_per_v"] = min(secant)
                    figures[f"kvco{mode}_secant_max_mhz_per_v"] = max(secant)

                figures[f"startup{mode}_gain"] = min(run[f"gain{code}"] for code in CODES)
                if setup["tap_on"]:
                    figures["tapsw_vgs_minus_vth_v"] = run["tapsw_vgt"]
                    figures["tapsw_ron_ohm"] = run["tapsw_ron"]
    except sim.SimError as error:
        sys.exit(f"tank: {error}")
    except KeyError as error:
        sys.exit(f"tank: a run printed no {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # processor minutes by kind of run, summed over the codes
    kinds = {}
    for name, minutes in sim.cpu_by_group(folder()).items():
        kind = re.sub(r"_code\d+x*$", "", name)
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
