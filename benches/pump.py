"""PFD and pump together: static phase offset, pump gain against lag, code current and up/down mismatch."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import sim  # noqa: E402

LAGS_PS = (-50, -20, -5, -1, 0, 1, 5, 20, 50)
EDGE = 40e-12
SOURCE_OHMS = 200
# The fourth cycle's charge is within 0.006 fC of the fifth's (code 27, 0.453 V, typical); the third
# is 0.02 fC off, which moves the offset by 0.25 ps.
CYCLES = 4
# Every pump starts from its operating point with the detector held reset, so a long lead-in only
# costs steps. With en at 0.1 ns and the first edge at 0.6 ns the last cycle's charges are those of a
# 3 ns lead-in to the last printed digit, because the steps follow the source edges. The cycle before,
# whose window starts on a source edge, moved by up to 1.7 aF (fast_cold).
ENABLE = 0.1e-9
FIRST_EDGE = 0.6e-9
# The charge per cycle is read to 0.01 fC (0.1 ps of lag at 100 uA). Steps of at most 3 ps give the
# charges of 1 ps steps within 0.002 fC in a third of the time; 10 ps steps are 0.09 fC off. Larger
# steps, fixed or set by truncation error, move the gain at 1 ps by 0.2 to 8 %
# (doc/notes/pump-bench-time.md).
STEP = "3p"
# Plain Newton never finds the pumps' operating point and gives up after 100 iterations in every run,
# so gmin stepping starts at once.
OPERATING_POINT = "noopiter"
# The settling error of a cycle is common to every lag, so it drops out of Q(+5 ps) - Q(-5 ps): the
# third cycle gives it within 0.07 % of the fourth (code 27, 0.453 V, typical).
GAIN_LAG_PS = 5
GAIN_CYCLES = 3
# lags that may run a cycle short, see measure
FAR_PS = 20
WORKERS = 3


def folder():
    return sim.ROOT / "build/runs/pump" / sim.corner()["name"]


def square(name, node, delay, period):
    return f"v{name} {node} 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})"


def deck(code, vctrl, period, lags, cycles=None):
    """One PFD and pump per lag, each with its own sources.

    Every pump pushes into its own source at vctrl. ref_buf and fdiv come from square waves through
    200 ohm with 40 ps edges, and en rises before the first reference edge. The charge is read over
    the last of the cycles, and over the one before it for the settling."""
    cycles = cycles or CYCLES
    code_bits = " ".join(loop.level(bit) for bit in loop.bits(code, 6))
    window = (FIRST_EDGE + (cycles - 1.5) * period, FIRST_EDGE + (cycles - 0.5) * period)
    previous = (window[0] - period, window[0])
    lines = []
    for index, lag in enumerate(lags):
        lines += [square(f"ref{index}", f"ref_src{index}", FIRST_EDGE, period),
                  f"rref{index} ref_src{index} ref{index} {SOURCE_OHMS}",
                  square(f"div{index}", f"div_src{index}", FIRST_EDGE + lag, period),
                  f"rdiv{index} div_src{index} div{index} {SOURCE_OHMS}",
                  f"xpfd{index} ref{index} div{index} en up{index} dn{index} vdd 0 mlc_pfd",
                  f"iib{index} vdd ib{index} 20u",
                  f"vhold{index} out{index} 0 {vctrl}",
                  f"xcp{index} up{index} dn{index} {code_bits} hi lo lo out{index} ib{index} vdd 0 mlc_cp",
                  f".meas tran charge{index} integ i(vhold{index}) from={window[0]:.6e} to={window[1]:.6e}",
                  f".meas tran before{index} integ i(vhold{index}) from={previous[0]:.6e} to={previous[1]:.6e}",
                  ""]
    stop = window[1] + 0.1e-9
    return f"""PFD and pump: net charge per cycle against the lag of fdiv
* cells: mlc_pfd mlc_cp
vdd vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0
ven en 0 pwl(0 0 {ENABLE:.6e} 0 {ENABLE + EDGE:.6e} {{vdd}})

{chr(10).join(lines)}

.option method=trap {OPERATING_POINT}
.tran {STEP} {stop:.6e} 0 {STEP}
.end
"""


def held_deck(code, vctrl):
    """Two pumps held up and down into vctrl, for the code current at the operating point."""
    code_bits = " ".join(loop.level(bit) for bit in loop.bits(code, 6))
    lines = []
    for side, inputs in (("up", "hi lo"), ("dn", "lo hi")):
        lines += [f"iib_{side} vdd ib_{side} 20u",
                  f"vhold_{side} out_{side} 0 {vctrl}",
                  f"xcp_{side} {inputs} {code_bits} hi lo lo out_{side} ib_{side} vdd 0 mlc_cp"]
    return f"""pump held up and held down
* cells: mlc_cp
vdd vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0
{chr(10).join(lines)}
.option {OPERATING_POINT}
.control
op
let i_up = i(vhold_up)
let i_dn = i(vhold_dn)
print i_up i_dn
.endc
.end
"""


def held_currents(code, vctrl, where):
    """Up and down code currents at vctrl, both positive."""
    held, _ = sim.run(held_deck(code, vctrl), where, "held")
    if "i_up" not in held or "i_dn" not in held:
        raise sim.SimError(f"{Path(where).name}: no held currents")
    return held["i_up"], -held["i_dn"]


def zero_lag(lags, charges):
    """Lag of zero net charge, between the two lags that bracket it, and whether it lies beyond them.

    The net charge must rise with the lag. With one sign over every lag the zero is put on the line
    through the two lags at the end nearer it, and flagged, so that a pump far off (a crossed code
    bit, for one) still gives its other figures and fails its offset row."""
    order = np.argsort(lags)
    lag_sorted, charge_sorted = np.asarray(lags, dtype=float)[order], np.asarray(charges, dtype=float)[order]
    if len(lag_sorted) < 2 or not np.all(np.isfinite(charge_sorted)):
        raise ValueError(f"no zero from lags {list(lag_sorted)} and charges {list(charge_sorted)}")
    if charge_sorted[-1] <= charge_sorted[0]:
        raise ValueError("the net charge does not rise with the lag")
    crossing = np.nonzero(np.diff(np.sign(charge_sorted)))[0]
    if len(crossing) > 1:
        raise ValueError(f"the net charge crosses zero {len(crossing)} times over the lags")
    beyond = len(crossing) == 0
    if beyond:
        k = 0 if charge_sorted[0] > 0 else len(lag_sorted) - 2
    else:
        k = crossing[0]
    step = (lag_sorted[k + 1] - lag_sorted[k]) / (charge_sorted[k + 1] - charge_sorted[k])
    return float(lag_sorted[k] - charge_sorted[k] * step), beyond


def gain_ratios(charges_fc, icp_ua):
    """(Q(L) - Q(0)) / (L I) at every lag L but 0, from the net charges in fC by lag in ps."""
    zero = charges_fc[0]
    return {lag: (charge - zero) * 1e-15 / (lag * 1e-12 * icp_ua * 1e-6)
            for lag, charge in charges_fc.items() if lag != 0}


def measure(code, vctrl, folder, period=5e-9, lags_ps=LAGS_PS, decks=1, far_ps=None):
    """Offset, code current, gain against lag and mismatch of the PFD and pump at one code and vctrl.

    offset_ps is the lag of fdiv behind ref_buf (positive: fdiv late) at zero net charge per cycle,
    interpolated between the two lags that bracket it (see zero_lag for a zero beyond them). The gain at a lag L is
    (Q(L) - Q(0)) / (L * I), with Q the net charge per cycle and I the code current (the mean of
    the held up and down currents at vctrl, from an operating point), so 1 is a pump that delivers
    exactly its code current. The lags are dealt over decks runs side by side; every deck has the same
    sources and window, so the split changes the time and not the charges.

    With far_ps, the lags of at least that size go in a deck of their own, one cycle shorter, and
    their charges are moved by the last cycle's settling at zero lag. The settling of a cycle is
    common to every lag within 0.005 fC (code 27, 0.453 V, typical), which is 0.1 % of the gain at
    50 ps, and the lags near the zero keep every cycle."""
    lags = [lag * 1e-12 for lag in lags_ps]
    if 0 not in lags_ps:
        raise ValueError("the lags must include 0")
    name = f"c{code:02d}_v{round(vctrl * 100):03d}"
    near = [index for index, lag in enumerate(lags_ps) if far_ps is None or abs(lag) < far_ps]
    far = [index for index in range(len(lags)) if index not in near]
    if far:
        groups, cycles = [near, far], [CYCLES, CYCLES - 1]
    else:
        groups = [near[k::decks] for k in range(decks)]
        cycles = [CYCLES] * decks

    def run(k):
        where = Path(folder) / (name if len(groups) == 1 else f"{name}_{k}")
        values, log = sim.run(deck(code, vctrl, period, [lags[i] for i in groups[k]], cycles[k]), where, "pump")
        if missed := sim.failed_measures(log):
            raise sim.SimError(f"{where.name}: measures found nothing: {', '.join(missed)}")
        return values

    up, down = held_currents(code, vctrl, Path(folder) / f"{name}_held")
    with ThreadPoolExecutor(sim.workers(len(groups))) as pool:
        results = list(pool.map(run, range(len(groups))))
    values = {}
    for k, group in enumerate(groups):
        for local, index in enumerate(group):
            for key in ("charge", "before"):
                values[f"{key}{index}"] = results[k][f"{key}{local}"]
    zero_index = lags_ps.index(0)
    shift = values[f"charge{zero_index}"] - values[f"before{zero_index}"]
    for index in far:
        for key in ("charge", "before"):
            values[f"{key}{index}"] += shift
    charges = np.array([values[f"charge{index}"] for index in range(len(lags))])
    before = np.array([values[f"before{index}"] for index in range(len(lags))])
    current = (up + down) / 2
    try:
        offset, beyond = zero_lag(lags, charges)
    except ValueError as error:
        raise sim.SimError(f"{name}: {error}") from None
    charge_fc = dict(zip(lags_ps, charges * 1e15))
    ratios = gain_ratios(charge_fc, current * 1e6)
    return {"offset_ps": offset * 1e12, "offset_beyond_lags": beyond, "icp_ua": current * 1e6,
            "gain_ratio_min": min(ratios.values()),
            "gain_ratio_max": max(ratios.values()), "mismatch_pct": 200 * abs(up - down) / (up + down),
            "settle_fc": float(np.max(np.abs(charges - before))) * 1e15,
            "gain_ratio": ratios, "charge_fc": charge_fc}


def small_signal(code, vctrl, folder, period=5e-9, lag_ps=GAIN_LAG_PS, cycles=GAIN_CYCLES):
    """Code current, mismatch and the gain ratio for small lags, from one deck at -lag and +lag.

    The ratio is the mean of the gains at -lag and +lag of measure, (Q(+lag) - Q(-lag)) / (2 lag I), in
    which Q(0) drops out."""
    name = f"c{code:02d}_v{round(vctrl * 100):03d}"
    up, down = held_currents(code, vctrl, Path(folder) / f"{name}_held")
    lag = lag_ps * 1e-12
    where = Path(folder) / f"{name}_gain"
    values, log = sim.run(deck(code, vctrl, period, [-lag, lag], cycles), where, "pump")
    if missed := sim.failed_measures(log):
        raise sim.SimError(f"{where.name}: measures found nothing: {', '.join(missed)}")
    current = (up + down) / 2
    return {"icp_ua": current * 1e6, "gain_ratio": (values["charge1"] - values["charge0"]) / (2 * lag * current),
            "mismatch_pct": 200 * abs(up - down) / (up + down)}


def main():
    parser = argparse.ArgumentParser(description="PFD and pump: offset, gain and currents at this corner")
    parser.add_argument("--codes", default="20,32,48")
    parser.add_argument("--vctrl", default="0.3,0.6,0.9")
    parser.add_argument("--period", type=float, default=5e-9)
    args = parser.parse_args()
    codes = [int(code) for code in args.codes.split(",")]
    levels = [float(level) for level in args.vctrl.split(",")]
    points = [(code, level) for code in codes for level in levels]
    where = folder()

    def job(point):
        return point, measure(point[0], point[1], where, args.period)

    try:
        with ThreadPoolExecutor(sim.workers(WORKERS)) as pool:
            results = list(pool.map(job, points))
    except (sim.SimError, ValueError) as error:
        sys.exit(f"pump: {error}")

    for (code, level), result in results:
        tag = f"c{code}_v{round(level * 100):03d}"
        for key in ("offset_ps", "icp_ua", "gain_ratio_min", "gain_ratio_max", "mismatch_pct", "settle_fc"):
            print(f"{key}_{tag} = {result[key]:.6g}")
    worst = [result for _, result in results]
    print(f"pump_offset_max_ps = {max(abs(r['offset_ps']) for r in worst):.6g}")
    print(f"pump_gain_ratio_min = {min(r['gain_ratio_min'] for r in worst):.6g}")
    print(f"pump_gain_ratio_max = {max(r['gain_ratio_max'] for r in worst):.6g}")
    print(f"pump_mismatch_max_pct = {max(r['mismatch_pct'] for r in worst):.6g}")


if __name__ == "__main__":
    main()
