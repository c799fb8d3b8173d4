"""PFD and pump together: static phase offset, pump gain against lag, code current and up/down mismatch."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import settling  # noqa: E402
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


# mlc_bias's 20 uA outputs, which are alike (the oscillator's own comes from the constant-gm line);
# each pump of a deck takes one, as the loop's pump takes ib_cp
BIAS_OUTPUTS = ("ib_cp", "ib_inj", "ib_qdiv", "ib_drv0", "ib_drv1", "ib_drv2", "ib_drv3")


def bias_lines(count):
    """mlc_bias instances for count pumps, and the bias node of each pump."""
    lines, nodes = [], []
    for block in range((count + len(BIAS_OUTPUTS) - 1) // len(BIAS_OUTPUTS)):
        lines.append(f"xbias{block} hi ib_vco{block} ib_inj{block} ib_qdiv{block} ib_cp{block} "
                     + " ".join(f"ib_drv{k}{block}" for k in range(4)) + f" vdd 0 mlc_bias")
        nodes += [f"{name}{block}" for name in BIAS_OUTPUTS]
    return lines, nodes[:count]


def deck(code, vctrl, period, lags, cycles=None):
    """One PFD and pump per lag, each with its own sources.

    Every pump takes one of mlc_bias's 20 uA outputs and pushes into its own source at vctrl. ref_buf
    and fdiv come from square waves through 200 ohm with 40 ps edges, and en rises before the first
    reference edge. The charge is read over
    the last of the cycles, and over the one before it for the settling."""
    cycles = cycles or CYCLES
    code_bits = " ".join(loop.level(bit) for bit in loop.bits(code, 6))
    window = (FIRST_EDGE + (cycles - 1.5) * period, FIRST_EDGE + (cycles - 0.5) * period)
    previous = (window[0] - period, window[0])
    lines, ib = bias_lines(len(lags))
    for index, lag in enumerate(lags):
        lines += [square(f"ref{index}", f"ref_src{index}", FIRST_EDGE, period),
                  f"rref{index} ref_src{index} ref{index} {SOURCE_OHMS}",
                  square(f"div{index}", f"div_src{index}", FIRST_EDGE + lag, period),
                  f"rdiv{index} div_src{index} div{index} {SOURCE_OHMS}",
                  f"xpfd{index} ref{index} div{index} en up{index} dn{index} vdd 0 mlc_pfd",
                  f"vhold{index} out{index} 0 {vctrl}",
                  f"xcp{index} up{index} dn{index} {code_bits} hi lo lo out{index} {ib[index]} vdd 0 mlc_cp",
                  f".meas tran charge{index} integ i(vhold{index}) from={window[0]:.6e} to={window[1]:.6e}",
                  f".meas tran before{index} integ i(vhold{index}) from={previous[0]:.6e} to={previous[1]:.6e}",
                  ""]
    stop = window[1] + 0.1e-9
    return f"""PFD and pump: net charge per cycle against the lag of fdiv
* cells: mlc_bias mlc_pfd mlc_cp
vdd vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0
ven en 0 pwl(0 0 {ENABLE:.6e} 0 {ENABLE + EDGE:.6e} {{vdd}})

{chr(10).join(lines)}

.option method=trap {OPERATING_POINT}
.tran {STEP} {stop:.6e} 0 {STEP}
.end
"""


# The pump's zero as the loop has it comes from one PFD and pump on mlc_bias, with ref_buf from
# mlc_refbuf and fdiv from mlc_tspc16's own output buffer, each on its loads in the loop. The bench
# above put the zero 9.4 ps before the loop's own at m64 slow_hot, and mlc_bias, the real edges and
# more cycles took 6.1, 4.4 and 0.7 ps of that (doc/notes/pump-loop-zero.md). vctrl stays held by a
# source, because on the filter the charge of a pump off its zero drifts further from zero each cycle.
LOOP_CYCLES = 14
# The charge is read over pairs of cycles, because mlc_tspc2 on ref_buf toggles on every reference
# edge and loads it differently on alternate edges.
PAIR = 2
# The loop's zero lay 2.2 to 4.7 ps after this bench's at the six mode-corners, so the one pump of
# the deck runs that much later, where the gain differs from the bench's by under 3 %.
LOOP_GUESS_PS = 3.3
# largest shrink from one pair's step to the next that settled_charge carries on to its limit
SETTLE_RATIO_MAX = 0.8
# the reference source's edge and resistance in the loop
REF_RISE = 50e-12
REF_OHMS = 50


def loop_deck(code, vctrl, period, lag, inj_dly, width_sel, edges, cycles=LOOP_CYCLES):
    """One PFD and pump as the loop drives and loads them, fdiv lag behind ref_buf near lag.

    edges holds the loop's delay from the reference's mid-swing crossing to ref_buf (buffer), from
    q4's mid-swing crossing to fdiv (q4_fdiv) and q4's 10 to 90 % rise time (q4_rise). q4 comes from a
    source with that rise, as in the settling deck. The charge into vctrl is read over every pair of
    cycles, and the lag at each reference edge."""
    code_bits = " ".join(loop.level(bit) for bit in loop.bits(code, 6))
    delay_bits = " ".join(loop.level(bit) for bit in loop.bits(inj_dly, 7))
    ramp = edges["q4_rise"] / 0.8
    q4_mid = FIRST_EDGE + edges["buffer"] - edges["q4_fdiv"] + lag
    measures = []
    for pair in range(cycles // PAIR):
        start = FIRST_EDGE + (PAIR * pair - 0.5) * period
        measures.append(f".meas tran charge{pair} integ i(vhold) from={max(start, 0):.6e} "
                        f"to={start + PAIR * period:.6e}")
    for edge in range(1, cycles + 1):
        measures.append(f".meas tran lag{edge} trig v(ref_buf) val={{vdd/2}} rise={edge} targ v(fdiv) val={{vdd/2}} "
                        f"rise={edge}")
    stop = FIRST_EDGE + (cycles - 0.5) * period + 0.1e-9
    return f"""PFD and pump on the loop's bias and edges: net charge per pair of cycles
* cells: mlc_bias mlc_refbuf mlc_pulsegen mlc_tspc2 mlc_tspc16 mlc_pfd mlc_bbpd mlc_lockdet mlc_cp
vdd vdd 0 {{vdd}}
vdd_div vdd_div 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0
ven en 0 pwl(0 0 {ENABLE:.6e} 0 {ENABLE + EDGE:.6e} {{vdd}})

* bias, the other outputs unloaded
xbias hi ib_vco ib_inj ib_qdiv ib_cp ib_drv0 ib_drv1 ib_drv2 ib_drv3 vdd 0 mlc_bias

* reference through 50 ohm into the receiver, ref_buf on its loads in the loop
vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE - REF_RISE / 2:.6e} {REF_RISE:.3e} {REF_RISE:.3e}
+ {period / 2 - REF_RISE:.6e} {period:.6e})
rref ref_src ref_in {REF_OHMS}
xrefbuf ref_in ref_buf vdd 0 mlc_refbuf
xpulse ref_buf {delay_bits} {loop.level(width_sel)} hi pulse_p pulse_n vdd 0 mlc_pulsegen
xdiv2 ref_buf clk_logic vdd 0 mlc_tspc2

* the divider's last stage and mlc_tspc16's own output buffer
vq4 q4 0 pulse(0 {{vdd}} {q4_mid - ramp / 2:.6e} {ramp:.3e} {ramp:.3e} {period / 2 - ramp:.6e} {period:.6e})
{settling.output_buffer()}

* detectors and pump as the loop connects them, vctrl held at the preset
xpfd ref_buf fdiv en up dn vdd 0 mlc_pfd
xbbpd ref_buf fdiv early vdd 0 mlc_bbpd
xlockdet ref_buf fdiv en in_window vdd 0 mlc_lockdet
xcp up dn {code_bits} hi lo lo vctrl ib_cp vdd 0 mlc_cp
vhold vctrl 0 {vctrl:.6f}

{chr(10).join(measures)}

.option method=trap {OPERATING_POINT}
.tran {STEP} {stop:.6e} 0 {STEP}
.end
"""


def settled_charge(pairs):
    """Charge per pair of cycles once the pump's own nodes have settled, from the last three pairs,
    and the share of it that the extrapolation adds.

    The zero still moves by about 0.05 ps a pair at the end of the run (0.6 ps over the ten cycles
    before). The last three pairs are taken to approach their limit geometrically, which gave the
    zero of a 16-cycle run within 0.05 ps at m64 typical and slow_hot, where the steps shrank by 0.4
    to 0.6 a pair. Steps that change sign or shrink by less than a fifth give no reliable limit, and
    the last pair stands as it is."""
    q1, q2, q3 = pairs[-3:]
    first, second = q2 - q1, q3 - q2
    if first == 0 or not 0 < second / first < SETTLE_RATIO_MAX:
        return q3, 0.0
    tail = second * (second / first) / (1 - second / first)
    return q3 + tail, tail


def loop_run(code, vctrl, period, lag, inj_dly, width_sel, edges, cycles, where, name):
    values, log = sim.run(loop_deck(code, vctrl, period, lag, inj_dly, width_sel, edges, cycles), where, name)
    if missed := sim.failed_measures(log):
        raise sim.SimError(f"{Path(where).name}: measures found nothing: {', '.join(missed)}")
    return values


def loop_zero(code, vctrl, period, lag, inj_dly, width_sel, edges, current, where, cycles=LOOP_CYCLES):
    """The lag of zero net charge with the loop's bias and edges, from one pump run near lag.

    current is the pump's small-signal current (A) from the bench above at the same code, vctrl and
    bias, so that zero = lag - Q / (PAIR current) over a settled pair of cycles. The deck's own
    delays differ from the loop's by several ps, because q4 is a ramp, so a two-cycle run first
    gives the lag that the deck makes of the aim, and the long run corrects for it. The second
    cycle's lag lies within 0.1 ps of the settled mean."""
    aim = loop_run(code, vctrl, period, lag, inj_dly, width_sel, edges, PAIR, where, "aim")["lag2"]
    values = loop_run(code, vctrl, period, 2 * lag - aim, inj_dly, width_sel, edges, cycles, where, "loop")
    pairs = [values[f"charge{pair}"] for pair in range(cycles // PAIR)]
    lags = np.array([values[f"lag{edge}"] for edge in range(1, cycles + 1)])
    charge, tail = settled_charge(pairs)
    mean_lag = float(np.mean(lags[-PAIR:]))
    zero = mean_lag - charge / (PAIR * current)
    return {"offset_ps": zero * 1e12, "lag_ps": mean_lag * 1e12, "charge_fc": charge * 1e15,
            "tail_fc": tail * 1e15, "tail_ps": -tail / (PAIR * current) * 1e12,
            "pairs_fc": [value * 1e15 for value in pairs]}


def held_deck(code, vctrl):
    """Two pumps held up and down into vctrl, for the code current at the operating point."""
    code_bits = " ".join(loop.level(bit) for bit in loop.bits(code, 6))
    lines, ib = bias_lines(2)
    for (side, inputs), node in zip((("up", "hi lo"), ("dn", "lo hi")), ib):
        lines += [f"vhold_{side} out_{side} 0 {vctrl}",
                  f"xcp_{side} {inputs} {code_bits} hi lo lo out_{side} {node} vdd 0 mlc_cp"]
    return f"""pump held up and held down
* cells: mlc_bias mlc_cp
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


def small_signal_current(result):
    """The pump's small-signal current (A) from measure: the code current times its gain at plus and
    minus 5 ps."""
    return result["icp_ua"] * 1e-6 * float(np.mean([result["gain_ratio"][lag] for lag in (-5, 5)]))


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
    parser.add_argument("--loop", action="store_true",
                        help="also give the zero as the loop has it (loop_zero), with the options below")
    parser.add_argument("--inj-dly", type=int, default=64, help="the pulse generator's code on ref_buf")
    parser.add_argument("--width-sel", type=int, default=1, help="1 in m64, 0 in m50")
    parser.add_argument("--q4-rise", type=float, default=112e-12, help="the divider's q4 rise time in the loop")
    args = parser.parse_args()
    codes = [int(code) for code in args.codes.split(",")]
    levels = [float(level) for level in args.vctrl.split(",")]
    points = [(code, level) for code in codes for level in levels]
    where = folder()

    def job(point):
        result = measure(point[0], point[1], where, args.period)
        if args.loop:
            name = f"c{point[0]:02d}_v{round(point[1] * 100):03d}_loop"
            edges = {"buffer": 0.0, "q4_fdiv": 0.0, "q4_rise": args.q4_rise}
            found = loop_zero(point[0], point[1], args.period, (result["offset_ps"] + LOOP_GUESS_PS) * 1e-12,
                              args.inj_dly, args.width_sel, edges, small_signal_current(result), where / name)
            result = dict(result, loop_offset_ps=found["offset_ps"], loop_tail_ps=found["tail_ps"])
        return point, result

    try:
        with ThreadPoolExecutor(sim.workers(WORKERS)) as pool:
            results = list(pool.map(job, points))
    except (sim.SimError, ValueError) as error:
        sys.exit(f"pump: {error}")

    for (code, level), result in results:
        tag = f"c{code}_v{round(level * 100):03d}"
        for key in ("offset_ps", "icp_ua", "gain_ratio_min", "gain_ratio_max", "mismatch_pct", "settle_fc",
                    "loop_offset_ps", "loop_tail_ps"):
            if key in result:
                print(f"{key}_{tag} = {result[key]:.6g}")
    worst = [result for _, result in results]
    print(f"pump_offset_max_ps = {max(abs(r['offset_ps']) for r in worst):.6g}")
    print(f"pump_gain_ratio_min = {min(r['gain_ratio_min'] for r in worst):.6g}")
    print(f"pump_gain_ratio_max = {max(r['gain_ratio_max'] for r in worst):.6g}")
    print(f"pump_mismatch_max_pct = {max(r['mismatch_pct'] for r in worst):.6g}")


if __name__ == "__main__":
    main()
