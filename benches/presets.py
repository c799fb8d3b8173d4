#!/usr/bin/env python3
"""Band, pump trim and vctrl as the logic leaves them, from the oscillator on the loads it has in the loop."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
from model import calibration  # noqa: E402

# bank codes that bracket 32 fref at 0.5 vdd over the corners, for the first interpolation
FIRST_CODES = (8, 20)
# The bias settles within about 10 ns of start-up, so a vctrl run is read from there on.
START = 10e-9
WINDOW = 3e-9
# The two first codes only aim the search, so each is a short run of its own, read while the
# oscillator starts up. They read 600 to 4900 ppm low (code 20 the most), which moved the guess by
# 0.1 to 0.2 of a code at typical and slow_hot. A wrong guess costs one more code in the band run.
QUICK_START = 1e-9
QUICK_WINDOW = 2.2e-9
# A later bank code ramps in RAMP and is read after SETTLE. The bank's switch nodes take about 5 ns
# to settle, and at 4 ns the frequency is still about 50 ppm short of its final value, which is
# plenty for choosing between codes about 5000 ppm apart.
RAMP = 50e-12
SETTLE = 4e-9
BAND_WINDOW = 2e-9
# second-round vctrl points around the quadratic's estimate, as the whole-loop search takes them
NEAR = 0.03

# inj_dly of the loop's free runs
INJ_DLY = 64

CELLS = "mlc_bias mlc_vco mlc_lpf mlc_pulsegen mlc_inj mlc_qdiv mlc_cml2cmos mlc_tspc16 mlc_driver"
# the specification's temperature range (C) and the pump's working range of vctrl (V), for the
# band held while the temperature moves
TEMPERATURES = (-40, 125)
PUMP_RANGE = (0.2, 1.0)

# line ngspice echoes back once a batch of piped commands is done
DONE = "presets-done"


def circuit(mode, band, vctrl, temp=None):
    """mlc_vco on mlc_coil with mlc_bias, the loop filter, the idle injection pair, the dividers and the
    four drivers on their lanes, as in the loop, at one bank code, at the corner's temperature or temp.

    vctrl starts on the filter at its preset, as in the loop, because a step of vctrl takes as long to
    settle as a start-up (the varactor gates are AC-coupled). Without the pulse generator behind the
    pair, the frequency came out 440 ppm low. The bank bits are PWL sources so that a piped run can
    step them."""
    vdd = sim.corner()["vdd"]
    bank = "\n".join(f"vband{bit} band{bit} 0 pwl(0 {vdd * ((band >> bit) & 1):.6g})" for bit in reversed(range(5)))
    return f"""oscillator on its loop loads
* cells: {CELLS}
vdd vdd 0 {{vdd}}
vlanes vdd_lanes 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0
vtap tap_on 0 {'{vdd}' if mode.tap_on else 0}

* bias
xbias hi ib_vco ib_inj ib_qdiv ib_cp ib_drv0 ib_drv1 ib_drv2 ib_drv3 vdd 0 mlc_bias

* oscillator on the coil, vctrl on the filter
{bank}
xcoil tank_p tank_n tap_p tap_n vdd 0 mlc_coil
xvco tank_p tank_n tap_p tap_n vctrl band4 band3 band2 band1 band0 tap_on ib_vco vdd 0 mlc_vco
xlpf vctrl vdd 0 mlc_lpf

* injection pair, idle behind the pulse generator with the reference held low
vref_buf ref_buf 0 0
xpulse ref_buf {' '.join(loop.level(bit) for bit in loop.bits(INJ_DLY, 7))} {loop.level(mode.width_sel)} hi pulse_p pulse_n vdd 0 mlc_pulsegen
xinj pulse_p pulse_n tank_p tank_n ib_inj vdd 0 mlc_inj

* dividers
xqdiv tank_p tank_n i_p i_n q_p q_n ib_qdiv vdd 0 mlc_qdiv
xconv i_p i_n ck_cmos vdd 0 mlc_cml2cmos
xdiv16 ck_cmos fdiv vdd 0 mlc_tspc16

* drivers on their lanes
{chr(10).join(f"xdrv{k} {'i' if k % 2 == 0 else 'q'}_p {'i' if k % 2 == 0 else 'q'}_n out{k}_p out{k}_n ib_drv{k} vdd 0 mlc_driver" for k in range(4))}
{chr(10).join(f"xlanes{k} out{k}_p out{k}_n vdd_lanes 0 mlc_lanes" for k in range(4))}

.ic v(vctrl)={vctrl} v(tank_p)={{vdd+0.05}} v(tank_n)={{vdd-0.05}}
{loop.DIVIDER_START}
.option method=trap
.save v(tank_p) v(tank_n)
{'' if temp is None else f'.temp {temp:g}'}
"""


def deck(mode, band, vctrl, stop=START + WINDOW, temp=None):
    """The circuit run once from start-up to just past stop."""
    step = loop.STEPS[mode.name]
    return circuit(mode, band, vctrl, temp) + f""".tran {step} {stop + 0.05e-9:.4e} 0 {step}
.control
run
wrdata osc.txt v(tank_p)-v(tank_n)
.endc
.end
"""


def ramp(old, new, at):
    """PWL vector of a bank bit that holds old and ramps to new in RAMP from at."""
    return f"[ 0 {old:.6g} {at:.6e} {old:.6g} {at + RAMP:.6e} {new:.6g} ]"


def piped_deck(mode, band, vctrl, temp=None):
    """The circuit with a transient long enough for every bank code, which a piped run stops as it goes."""
    step = loop.STEPS[mode.name]
    stop = START + WINDOW + calibration.BAND_CODES * (SETTLE + BAND_WINDOW)
    return circuit(mode, band, vctrl, temp) + f".tran {step} {stop:.4e} 0 {step}\n.end\n"


class BandRun(sim.Piped):
    """The band deck in pipe mode, run a stop at a time, with the bank code altered between stops."""

    def __init__(self, deck, folder, band, vdd):
        super().__init__(deck, folder, "osc")
        self.band = band
        self.vdd = vdd
        self.now = 0.0

    def send(self, *commands):
        """Commands, then an echo of DONE, whose line marks the end of their output."""
        text = "".join(f"{command}\n" for command in commands) + f"echo {DONE}\n"
        return super().send(text, re.compile(rf"^{DONE}$"))

    def frequency(self, begin, end):
        """Run on past end and read the frequency from begin to end."""
        # A stop condition stays true once its time has passed, so each one is deleted before the next.
        self.send("delete all", f"stop when time > {end:.6e}", "resume" if self.now else "run",
                  "wrdata osc.txt v(tank_p)-v(tank_n)")
        try:
            time, values = measure.read_columns(self.folder / "osc.txt", ["tank"])
            self.now = time[-1]
            return frequency(measure.crossings(time, values["tank"]), begin, end)
        except ValueError as error:
            raise sim.SimError(f"{self.folder}: {error}") from None

    def switch(self, band):
        """Ramp the bank to band just after the last step run; the time the ramp starts."""
        at = self.now + 10e-12
        for bit in range(5):
            old, new = (self.vdd * ((code >> bit) & 1) for code in (self.band, band))
            if old != new:
                self.send(f"alter @vband{bit}[pwl] = {ramp(old, new, at)}")
        self.band = band
        return at


def frequency(zeros, begin, end):
    """Frequency from the rising crossings inside [begin, end], first to last."""
    inside = zeros[(zeros >= begin) & (zeros <= end)]
    if len(inside) < 10:
        raise ValueError(f"{len(inside)} rising crossings from {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def read_level(path, band, vctrl, begin=START, end=START + WINDOW):
    """The point of a finished run, from its differential tank wave."""
    try:
        time, values = measure.read_columns(path, ["tank"])
        found = frequency(measure.crossings(time, values["tank"]), begin, end)
    except ValueError as error:
        raise sim.SimError(f"{path}: {error}") from None
    return {"band": band, "vctrl": vctrl, "frequency": found}


def sweep(mode, band, vctrl, where, begin=START, end=START + WINDOW, temp=None):
    """One run at band and vctrl, read from begin to end, as a point dict."""
    where = Path(where)
    sim.run(deck(mode, band, vctrl, end, temp), where, "osc")
    return read_level(where / "osc.txt", band, vctrl, begin, end)


def band_search(mode, vctrl, where, workers=1, temp=None):
    """The code nearest 32 fref at vctrl, and the points read at it and its neighbours.

    Short runs at the two FIRST_CODES give the guess. A piped run then starts at the guess, read like
    a vctrl run, and steps to each neighbour on the target's side until the nearest code has both."""
    where = Path(where)
    target = mode.f_osc
    with ThreadPoolExecutor(sim.workers(workers)) as pool:
        first = list(pool.map(lambda code: sweep(mode, code, vctrl, where / f"quick{code:02d}", QUICK_START,
                                                 QUICK_START + QUICK_WINDOW, temp), FIRST_CODES))
    code = guess_band(first, target)
    with BandRun(piped_deck(mode, code, vctrl, temp), where / "band", code, sim.corner()["vdd"]) as run:
        points = [{"band": code, "vctrl": vctrl, "frequency": run.frequency(START, START + WINDOW)}]
        for _ in range(calibration.BAND_CODES):
            band, missing = nearest_band(points, target)
            if not missing:
                return band, points
            begin = run.switch(missing[0]) + SETTLE
            points.append({"band": missing[0], "vctrl": vctrl, "frequency": run.frequency(begin, begin + BAND_WINDOW)})
    raise sim.SimError(f"{mode.name}: the band search did not settle")


def nearest_band(points, target):
    """The code whose frequency is nearest the target, and the neighbour still to run for that.

    The frequency falls as the code rises, so only the neighbour on the target's side can be nearer."""
    middle = {point["band"]: point["frequency"] for point in points}
    code = min(middle, key=lambda band: abs(middle[band] - target))
    neighbour = code + 1 if middle[code] > target else code - 1
    missing = [] if neighbour in middle or not 0 <= neighbour < calibration.BAND_CODES else [neighbour]
    return code, missing


def guess_band(points, target):
    """Code nearest 32 fref on the line through the first two codes in 1/f^2, which the bank's
    capacitance makes nearly linear in the code."""
    (low, f_low), (high, f_high) = [(point["band"], point["frequency"]) for point in points[:2]]
    if not f_high < f_low:
        raise sim.SimError(f"the frequency does not fall with the code: {f_low:.6e} Hz at {low}, {f_high:.6e} Hz at {high}")
    share = (target ** -2 - f_low ** -2) / (f_high ** -2 - f_low ** -2)
    return int(np.clip(round(low + share * (high - low)), 1, calibration.BAND_CODES - 2))


def quadratic_root(points, target):
    """vctrl where the quadratic through the points gives the target, the root nearest their median,
    and the slope there; as the whole-loop search takes them."""
    voltages = np.array([point["vctrl"] for point in points])
    frequencies = np.array([point["frequency"] for point in points])
    coefficients = np.polyfit(voltages, frequencies - target, 2)
    roots = [r.real for r in np.roots(coefficients) if abs(r.imag) < 1e-12 and 0.1 < r.real < 1.1]
    if not roots:
        raise ValueError(f"no vctrl gives {target:.6e} Hz: {list(zip(voltages, frequencies))}")
    vctrl = float(min(roots, key=lambda r: abs(r - np.median(voltages))))
    coefficients[-1] += target
    return vctrl, float(np.polyval(np.polyder(coefficients), vctrl)), coefficients


def fit(points):
    """Polynomial of frequency (Hz) against vctrl (V) through every point, numpy's order.

    A cubic over the five points of a band missed them by up to 50 ppm (m64, typical), because the
    three varactor slices bend the curve, and gave a slope 10 % above the local one at the preset."""
    voltages = np.array([point["vctrl"] for point in points])
    frequencies = np.array([point["frequency"] for point in points])
    if len(set(voltages)) != len(points) or len(points) < 2:
        raise ValueError(f"the fit needs distinct vctrl points, got {sorted(voltages)}")
    return np.polyfit(voltages, frequencies, len(points) - 1)


def counts(f_low, f_high, mode_name):
    """Integer fdiv counts at the two force taps over the logic's kvco window, their difference and the code."""
    window = calibration.window_seconds(calibration.WINDOWS["kvco"][mode_name], mode_name)
    taps = [math.floor(value / calibration.DIVIDE * window) for value in (f_low, f_high)]
    dn = abs(taps[1] - taps[0])
    return taps, dn, calibration.trim_code(dn, mode_name)


def find(mode, where, workers=1, temp=None, band=None):
    """Band, icp code, dN, tap counts, vctrl for 32 fref and kvco there, with the fit and every point run.

    The band search runs at 0.5 vdd (band_search), unless band is given, and every run at the corner's
    temperature or temp. A given band may leave 32 fref beyond its reach; vctrl is then the end of
    the pump's range nearest it, and pinned is set.
    Each vctrl at the band is a run of its own: the two force taps, then two points NEAR either side of
    the quadratic's root. workers runs each pair side by side. fit passes through the five points at
    the band, over the force-tap window, and local is the quadratic that vctrl and kvco come from."""
    where = Path(where)
    vdd = sim.corner()["vdd"]
    middle = round(0.5 * vdd, 4)
    target = mode.f_osc
    held_band = band is not None
    if band is None:
        band, points = band_search(mode, middle, where, workers, temp)
        if band in (0, calibration.BAND_CODES - 1):
            raise sim.SimError(f"{mode.name}: 32 fref lies at the end of the bank, code {band}")
    else:
        points = [sweep(mode, band, middle, where / f"band{band:02d}_{middle:.4f}", temp=temp)]

    def runs(voltages):
        with ThreadPoolExecutor(sim.workers(workers)) as pool:
            found = pool.map(lambda volts: sweep(mode, band, volts, where / f"band{band:02d}_{volts:.4f}", temp=temp),
                             voltages)
            return list(found)

    low, high = round(0.25 * vdd, 4), round(0.75 * vdd, 4)
    taps = runs([low, high])
    tap_counts, dn, icp = counts(taps[0]["frequency"], taps[1]["frequency"], mode.name)
    centre = [point for point in points if point["band"] == band][-1]
    pinned = False
    try:
        guess_vctrl, _, _ = quadratic_root(taps + [centre], target)
        near = runs([round(guess_vctrl - NEAR, 4), round(guess_vctrl + NEAR, 4)])
        nearest_tap = min(taps + [centre], key=lambda point: abs(point["vctrl"] - guess_vctrl))
        vctrl, kvco, local = quadratic_root(near + [nearest_tap], target)
        curve = fit(taps + [centre] + near)
    except ValueError as error:
        if not held_band:
            raise sim.SimError(f"{mode.name}, band {band}: {error}") from None
        # A held code may leave the rate beyond its reach: vctrl then starts at the end of the pump's
        # range nearest the rate, where the pump would take it.
        near = runs(list(PUMP_RANGE))
        reach = [point["frequency"] for point in near]
        if min(reach) <= target <= max(reach):
            raise sim.SimError(f"{mode.name}, band {band}: {error}") from None
        vctrl = min(near, key=lambda point: abs(point["frequency"] - target))["vctrl"]
        curve = fit(taps + [centre] + near)
        kvco, local, pinned = float(np.polyval(np.polyder(curve), vctrl)), curve, True
    points += taps + near
    return {"band": band, "icp": icp, "dn": dn, "counts": tap_counts, "vctrl": vctrl, "kvco": kvco,
            "fit": curve, "window": (low, high), "local": local, "pinned": pinned,
            "points": [(point["band"], point["vctrl"], point["frequency"]) for point in points]}


def held(mode, band, where, workers=1, own=None):
    """Every cold start's bank code held at the other ends of the temperature range: the frequency at
    the pump's limits there, and the margin of 32 fref inside that reach as a share of it (negative
    where the rate lies beyond the reach).

    The cold starts are the corner's own search (band, at the corner's temperature or own) and a band
    search at 0.5 vdd at each end of the range that own is not; each is held at every end it was not
    chosen at. Results are keyed by (start, held) temperatures."""
    where = Path(where)
    own = sim.corner()["temp"] if own is None else own
    middle = round(0.5 * sim.corner()["vdd"], 4)
    others = [temp for temp in TEMPERATURES if temp != own]
    with ThreadPoolExecutor(sim.workers(workers)) as pool:
        searched = pool.map(lambda temp: band_search(mode, middle, where / f"search{temp:+04d}", 1, temp)[0], others)
        bands = dict([(own, band)] + list(zip(others, searched)))
    jobs = [(start, temp, volts) for start in bands for temp in TEMPERATURES if temp != start for volts in PUMP_RANGE]
    with ThreadPoolExecutor(sim.workers(workers)) as pool:
        found = pool.map(lambda job: sweep(mode, bands[job[0]], job[2],
                                           where / f"b{bands[job[0]]:02d}_t{job[1]:+04d}_{job[2]:.2f}",
                                           temp=job[1])["frequency"], jobs)
        reach = dict(zip(jobs, found))
    target = mode.f_osc
    result = {}
    for start, temp in dict.fromkeys((start, temp) for start, temp, _ in jobs):
        low, high = reach[start, temp, PUMP_RANGE[0]], reach[start, temp, PUMP_RANGE[1]]
        result[start, temp] = {"band": bands[start], "own": start == own, "low": low, "high": high,
                               "margin_pct": 100 * min(high - target, target - low) / target}
    return result


def held_name(tag, start, temp, reach):
    """hold64_cold for the corner's own code held at -40 C; hold64_from_hot_cold for the code of a cold
    start at 125 C held at -40 C."""
    end = "cold" if temp < 0 else "hot"
    return f"hold{tag}_{end}" if reach["own"] else f"hold{tag}_from_{'cold' if start < 0 else 'hot'}_{end}"


def say_held(tag, start, temp, reach):
    """A held code's reach at temp and the rate's margin inside it."""
    name = held_name(tag, start, temp, reach)
    print(f"{name}_band = {reach['band']}")
    print(f"{name}_low_ghz = {reach['low'] / 1e9:.7f}")
    print(f"{name}_high_ghz = {reach['high'] / 1e9:.7f}")
    print(f"{name}_margin_pct = {reach['margin_pct']:.4f}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="the logic's presets from the oscillator on its loop loads")
    parser.add_argument("--mode", choices=sorted(loop.MODES), required=True)
    parser.add_argument("--whole", action="store_true", help="also run the whole loop free at the preset")
    parser.add_argument("--hold", action="store_true",
                        help="also hold the band at the other ends of the temperature range")
    parser.add_argument("--search-temp", type=float, default=None,
                        help="run the search at this temperature (C) rather than the corner's")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    mode = loop.MODES[args.mode]
    where = Path(args.dir or os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build/runs/presets" / sim.corner()["name"])
    where = where / mode.name
    try:
        found = find(mode, where, sim.workers(1), args.search_temp)
    except (sim.SimError, ValueError) as error:
        sys.exit(f"presets: {error}")
    tag = mode.name[1:]
    for band, volts, value in found["points"]:
        print(f"point{tag}_b{band:02d}_v{round(volts * 1e4):04d}_ghz = {value / 1e9:.7f}")
    for key in ("band", "icp", "dn", "vctrl"):
        print(f"{key}{tag} = {found[key]:.6g}")
    print(f"kvco{tag}_mhz_per_v = {found['kvco'] / 1e6:.6g}")
    print(f"counts{tag}_low = {found['counts'][0]}")
    print(f"counts{tag}_high = {found['counts'][1]}")
    if args.hold:
        try:
            moved = held(mode, found["band"], where / "hold", sim.workers(1), args.search_temp)
        except (sim.SimError, ValueError) as error:
            sys.exit(f"presets: {error}")
        for (start, temp), reach in moved.items():
            say_held(tag, start, temp, reach)
        print(f"hold{tag}_margin_pct = {min(reach['margin_pct'] for reach in moved.values()):.4f}")
    if args.whole:
        # the loaded oscillator against the whole loop, detectors on, at the same band and vctrl
        presets = loop.Presets(band=found["band"], vctrl=found["vctrl"], icp=found["icp"], inj_dly=INJ_DLY)
        try:
            own = sweep(mode, found["band"], found["vctrl"], where / "preset")["frequency"]
            whole = loop.free_run(mode, presets, where / "whole")["frequency"]
        except (sim.SimError, ValueError) as error:
            sys.exit(f"presets: {error}")
        print(f"preset{tag}_ghz = {own / 1e9:.7f}")
        print(f"whole{tag}_ghz = {whole / 1e9:.7f}")
        print(f"whole{tag}_minus_preset_ppm = {1e6 * (whole - own) / own:.4g}")
        print(f"whole{tag}_vctrl_correction_mv = {1e3 * (mode.f_osc - whole) / found['kvco']:.4g}")
    sim.print_cpu(where, depth=1)


if __name__ == "__main__":
    main()
