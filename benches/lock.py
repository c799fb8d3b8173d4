"""Lock run on transistors in either mode: block runs, the logic's presets at this corner, then the whole loop."""

import argparse
import math
import os
import subprocess
import sys
import tomllib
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
import presets as search  # noqa: E402
import pump  # noqa: E402
import settling  # noqa: E402
import sim  # noqa: E402
from model import step as step_model  # noqa: E402

# reference cycles of the lock run from the 90 degree step: at most 40 to lock and 40 held, and 5 more
CYCLES = {"m64": 85, "m50": 85}
# reference edge of the whole-loop run at the preset, for the loop's own pulse delay
PROBE_EDGE = 15e-9
PROBE_AFTER = 1e-9
# The free run at the lock presets ends FINAL_AFTER past its first settled fdiv edge. An edge of the run
# at the preset within FINAL_MARGIN of the settling time may fall on either side of it in that run.
FINAL_AFTER = 2e-9
FINAL_MARGIN = 50e-12
# threads of the pools; sim.run holds the ngspice runs at once to sim.workers
WORKERS = 4
# simulated time between progress lines of the whole-loop run
REPORT_EVERY = 40e-9
# pump over every lag of the pump bench, in two decks
PUMP_DECKS = 2
# arbiter mismatch samples, for the timing budget
ARBITER_SAMPLES = 20
# inj_dly where the logic's alignment search starts
ALIGN_START = 64
# the one whole-transistor lock run that sign-off keeps; every other mode and corner runs split.
# Split at m64 typical, the transistor run leaves the presets' hold point and its spur window lies
# beyond its bound (doc/notes/spur-window-rest.md); the whole run reads it 65 cycles after the step.
WHOLE_IN_SIGNOFF = ("m64", "typical")
# split run on transistors: cycles in lock, for the spur, then cycles after a 90 degree step
IN_LOCK = 20
AFTER_STEP = 10
# the split run's spur window in parts, to show where its net pump current comes from: the pump's
# first pulses, the injection's pull-in, then the drift from the presets' hold point
SPUR_WINDOW_PARTS = (0, 1, 5, 10, IN_LOCK)
# The charge a step or an enable edge leaves on C2 relaxes into C1 with R C1 C2 / (C1 + C2), 37.6 ns,
# so windows read from cycle 40, over four of those times after the step in either mode.
SETTLED_FROM = 40
# A lag offset dt from rest adds a reference sideband of beta f_osc dt at the tank (the plan's
# sideband law). Added in phase to a window's own spur S it moves S by less than SPUR_MOVE_DB while
# beta f_osc dt < (10^(SPUR_MOVE_DB / 20) - 1) 10^(S / 20), which bounds the window's dt.
SPUR_MOVE_DB = 1.0
# rest run on transistors from the presets, no step, and its table of 10-cycle blocks
REST_CYCLES = 120
REST_BLOCK = 10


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


def early_runs(pool, where):
    """Delay line codes and the arbiter, nominal and under mismatch, need no preset, so they run beside
    the search."""
    return {"delay": pool.submit(injection.delay_sweep, where / "delay"),
            "arbiter": pool.submit(arbiter.nominal, where / "arbiter"),
            "mismatch": pool.submit(arbiter.measure, where / "arbiter_mismatch", ARBITER_SAMPLES, 1, 2)}


def block_runs(mode, presets, where, early):
    """Injection transfer at the preset and pump at its code and vctrl, side by side, with the early runs."""
    setup = injection.Mode(mode.name, mode.f_ref, mode.f_osc, mode.tap_on, mode.width_sel, presets.band, presets.vctrl)
    with ThreadPoolExecutor(1) as pool:
        pumped = pool.submit(pump.measure, presets.icp, presets.vctrl, where / "pump", 1 / mode.f_ref,
                             pump.LAGS_PS, PUMP_DECKS, pump.FAR_PS)
        pulse, buffer = early["delay"].result()
        transfer = injection.transfer(setup, 64, pulse[64], where / "transfer", WORKERS)
        gain = pumped.result()
    return {"sweep": {"pulse": pulse, "buffer": float(np.median(buffer))}, "transfer": transfer, "pump": gain,
            "arbiter": early["arbiter"].result(), "mismatch": early["mismatch"].result()}


def divider_buffer(free):
    """Delay of mlc_tspc16's output buffer from q4 to fdiv in a free run, which may be more than an
    oscillator period."""
    fdiv = free["fdiv"]
    return float(fdiv[-1] - free["q4"][free["q4"] < fdiv[-1]][-1])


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
    stage_input = {"delay": float(divider - divider_buffer(free)), "rise": free["q4_rise"]}
    pulse = sweep["pulse"] - sweep["buffer"] + pulse_shift(blocks, 360 * lock_phase)
    arbiter_zero = blocks["arbiter"]["offset_ps"] * 1e-12
    pump_zero = blocks["pump"]["offset_ps"] * 1e-12

    # fdiv lag behind ref_buf for each code, with the injection holding the tank: the pulse centre
    # sits lock_phase periods after a rising crossing, and fdiv a divider delay after one
    lags = np.array([wrap(value + divider - lock_phase * period, period) for value in pulse])
    errors = np.array([wrap(lag - arbiter_zero, period) for lag in lags])

    # The line spans more than one oscillator period, so the arbiter's zero recurs once a period. The
    # search drags the oscillator along from its start code and ends on the zero nearest it.
    candidates = [k if abs(errors[k]) <= abs(errors[k + 1]) else k + 1 for k in range(len(errors) - 1)
                  if errors[k] * errors[k + 1] <= 0 and abs(errors[k + 1] - errors[k]) < period / 2]
    if not candidates:
        raise sim.SimError("the arbiter's zero lies outside the delay line's span")
    code = min(candidates, key=lambda k: abs(k - ALIGN_START))
    return code, errors[code], wrap(lags[code] - pump_zero, period), divider, stage_input


def pulse_shift(blocks, phase_deg):
    """How much later the pulse centre lies when it lands phase_deg after a rising tank crossing than
    at the phase where the whole loop's probe edge put it, by the injection bench's runs."""
    transfer = blocks["transfer"]
    return injection.centre_at(transfer, phase_deg) - injection.centre_at(transfer, blocks["sweep"]["probe_phase_deg"])


def hold_point(mode, blocks, code, divider):
    """Phase (degrees after a rising tank crossing) where the pulse must land for fdiv to lag ref_buf by
    the pump's zero, with the pulse centre moved by the tank at that phase.

    fdiv follows the crossing before the pulse by the divider's delay, so its lag is the pulse's delay
    after ref_buf less the phase, plus the divider's delay. The lag falls by an oscillator period a
    turn, and the centre moves by a few ps, so there is one such phase within half a turn of the lock
    point."""
    period = 1 / mode.f_osc
    sweep, transfer = blocks["sweep"], blocks["transfer"]
    pump_zero = blocks["pump"]["offset_ps"] * 1e-12
    lock = transfer["offset_deg"]
    phases = lock + np.linspace(-180, 180, 7201)
    pulse = float(sweep["pulse"][code] - sweep["buffer"])
    gap = np.array([wrap(pulse + pulse_shift(blocks, phase) + divider - phase / 360 * period - pump_zero, period)
                    for phase in phases])
    turns = np.flatnonzero((gap[:-1] >= 0) & (gap[1:] < 0) & (np.abs(np.diff(gap)) < period / 2))
    if len(turns) == 0:
        raise sim.SimError("no phase puts fdiv at the pump's zero")
    k = turns[np.argmin(np.abs(phases[turns] - lock))]
    return float(phases[k] + (phases[k + 1] - phases[k]) * gap[k] / (gap[k] - gap[k + 1]))


def reference_start(mode, final, blocks, code, error_deg=90.0):
    """Start of the reference for a first pulse error_deg after the lock point.

    final is a free run at the lock run's own presets, which is the lock run itself up to the first
    reference edge. The first edge follows the first fdiv edge after the oscillator has settled, at
    the pump's zero."""
    period = 1 / mode.f_osc
    sweep, lock_phase = blocks["sweep"], blocks["transfer"]["offset_deg"] / 360
    zeros, fdiv = final["zeros"], final["fdiv"]
    settled = fdiv[fdiv > loop.FREE_SETTLED]
    if len(settled) == 0:
        raise sim.SimError("no fdiv edge after the oscillator has settled")
    pump_zero = blocks["pump"]["offset_ps"] * 1e-12
    start = settled[0] + error_deg / 360 * period - pump_zero - sweep["buffer"]
    centre = start + sweep["pulse"][code]
    if centre > zeros[-1]:
        raise sim.SimError("the free run ends before the first pulse")
    before = zeros[zeros <= centre][-1]
    shift = wrap((lock_phase + error_deg / 360) * period - (centre - before), period)
    # the reference source's edge takes 50 ps from 0 to vdd, so it starts half of that earlier
    return start + shift - loop.RISE / 2


def at_vctrl(mode, found, vctrl):
    """The mode with its reference moved so that the search's band gives 32 fref at vctrl, and the
    search's figures there; for a rest run at one end of the force-tap window. The pump keeps the
    code that the trim picked at the mode's own reference."""
    fit = np.array(found["fit"], dtype=float)
    moved = replace(mode, f_ref=float(np.polyval(fit, vctrl)) / 32)
    return moved, dict(found, vctrl=vctrl, kvco=float(np.polyval(np.polyder(fit), vctrl)))


def presets_at_corner(mode, cycles, where, rest_vctrl=None, search_temp=None):
    """The logic's presets, the block runs, and the whole loop's free runs at them.

    The search gives the band, pump code and vctrl. A whole-loop free run at that vctrl gives the
    divider's delay and the frequency, from which vctrl is corrected; the alignment and the balance
    against the pump's offset follow, and a last free run at exactly the lock presets checks them.
    With rest_vctrl the reference moves so that the loop rests there (at_vctrl); the mode it runs at
    is returned with the presets. With search_temp the band search and the pump trim run there, as a
    cold start at that temperature leaves them, and vctrl is found at the corner's own with both held."""
    vdd = sim.corner()["vdd"]
    presets = loop.Presets(band=15, vctrl=0.5 * vdd, icp=32, inj_dly=64, cycles=cycles)
    with ThreadPoolExecutor(4) as pool:
        stage(f"delay line codes and arbiter, nominal and {ARBITER_SAMPLES} mismatch samples, beside the presets")
        early = early_runs(pool, where / "blocks")
        stage("band search, pump trim and vctrl for 32 fref")
        if search_temp is None:
            found = search.find(mode, where / "presets", WORKERS)
        else:
            cold = search.find(mode, where / "cold_start", WORKERS, temp=search_temp)
            stage(f"cold start at {search_temp:g} C gave band {cold['band']} and pump code {cold['icp']}; "
                  f"vctrl at the corner's temperature with both held")
            found = dict(search.find(mode, where / "presets", WORKERS, band=cold["band"]),
                         **{key: cold[key] for key in ("icp", "dn", "counts")})
            if found["pinned"]:
                stage(f"32 fref lies beyond the held band's reach over vctrl {search.PUMP_RANGE[0]:g} to "
                      f"{search.PUMP_RANGE[1]:g} V; vctrl starts at {found['vctrl']:g} V")
        stage("the band held at the other ends of the temperature range, beside the block runs")
        held = pool.submit(search.held, mode, found["band"], where / "hold", WORKERS, search_temp)
        if rest_vctrl is not None:
            mode, found = at_vctrl(mode, found, rest_vctrl)
            stage(f"reference moved to {mode.f_ref / 1e6:.4f} MHz, for 32 fref at vctrl {rest_vctrl:.3f} V")
        presets = replace(presets, band=found["band"], vctrl=found["vctrl"], icp=found["icp"])
        stage("block runs: injection transfer and pump, and the whole loop at the preset")
        whole = pool.submit(loop.free_run, mode, presets, where / "presets" / "whole", PROBE_EDGE + PROBE_AFTER,
                            probe=PROBE_EDGE)
        loads = pool.submit(loop.filter_loads, mode, presets, where / "blocks" / "loads")
        blocks = block_runs(mode, presets, where / "blocks", early)
        blocks["loads"] = loads.result()
        free = whole.result()
        held = held.result()
    if blocks["pump"]["offset_beyond_lags"]:
        raise sim.SimError(f"the pump's zero lies beyond {max(pump.LAGS_PS)} ps of lag either way "
                           f"(extrapolated {blocks['pump']['offset_ps']:.1f} ps)")
    stage("pump on the loop's bias and edges, for the pump's zero as the loop has it")
    edges = {"buffer": free["buffer"], "q4_fdiv": divider_buffer(free), "q4_rise": free["q4_rise"]}
    bench = blocks["pump"]
    aim = (bench["offset_ps"] + pump.LOOP_GUESS_PS) * 1e-12
    in_loop = pump.loop_zero(presets.icp, presets.vctrl, 1 / mode.f_ref, aim,
                             presets.inj_dly, mode.width_sel, edges, pump.small_signal_current(bench),
                             where / "blocks" / "pump_loop")
    blocks["pump"] = dict(bench, offset_ps=in_loop["offset_ps"], bench_offset_ps=bench["offset_ps"],
                          loop=in_loop)
    # The delay-line sweep loads ref_buf and the pulse with less than the loop does (13 ps later in
    # the loop at m64 typical). Its code-to-code steps stand, and the loop's own delays at the preset
    # code replace its offsets.
    sweep = blocks["sweep"]
    shift = free["pulse"] - float(sweep["pulse"][presets.inj_dly])
    blocks["sweep"] = {"pulse": sweep["pulse"] + shift, "buffer": free["buffer"], "shift": shift,
                       "buffer_shift": free["buffer"] - sweep["buffer"], "probe_phase_deg": free["pulse_phase_deg"]}
    kvco = found["kvco"]
    # the whole loop against the search's own deck at the same band and vctrl
    offset = free["frequency"] - float(np.polyval(found["fit"], presets.vctrl))
    fit = np.array(found["fit"], dtype=float)
    fit[-1] += offset
    vctrl = presets.vctrl - (free["frequency"] - mode.f_osc) / kvco
    code, error, residual, divider, stage_input = align(mode, free, blocks)
    # Park vctrl where the pump's net charge is zero with injection on: the free-running offset whose
    # drift over a reference cycle the pulse takes back where it lands at the hold point. The pulse
    # centre moves with the tank's phase, and the curve is read at the hold point itself rather than
    # from its slope (beta f_ref f_osc times the residual).
    hold = hold_point(mode, blocks, code, divider)
    balance = -injection.change_at(blocks["transfer"], hold) * mode.f_ref / 360
    # where the rate lies beyond a held band's reach, vctrl stays at the end of the pump's range
    start = found["vctrl"] if found.get("pinned") else vctrl + balance / kvco
    presets = replace(presets, inj_dly=code, vctrl=start)
    stage("free run at the lock presets")
    # Up to the first reference edge this run follows the one at the preset within a few ps, so that
    # run's fdiv edges tell how long it must be: to the first edge after the oscillator has settled,
    # then FINAL_AFTER for the first pulse.
    edges = free["fdiv"][-1] + np.arange(3) * 32 / free["frequency"]
    edges = np.concatenate([free["fdiv"], edges[1:]])
    first = edges[edges > loop.FREE_SETTLED + FINAL_MARGIN][0]
    stop = min(first, loop.FREE_SETTLED + 1 / mode.f_ref) + FINAL_AFTER
    final = loop.free_run(mode, presets, where / "presets" / "final", stop)
    return {"mode": mode, "presets": presets, "found": found, "blocks": blocks, "kvco": kvco, "fit": fit,
            "held": held, "code": code, "error": error, "residual": residual, "divider": divider,
            "stage_input": stage_input,
            "balance": balance, "final": final, "hold_deg": hold,
            "balance_linear": blocks["transfer"]["beta"] * mode.f_ref * mode.f_osc * residual,
            "whole_offset_ppm": 1e6 * offset / mode.f_osc,
            "preset_offset_ppm": 1e6 * (final["frequency"] - mode.f_osc - balance) / mode.f_osc}


def step_setup(mode, corner):
    """The step model at the presets: the pump's zero lies where the injection holds the tank, the
    hold point's distance from the lock point."""
    blocks = corner["blocks"]
    return step_model.StepLoop(
        f_ref=mode.f_ref, f_osc=mode.f_osc, kvco=corner["kvco"], current=pump.small_signal_current(blocks["pump"]),
        transfer=tuple(blocks["transfer"]["curve"]), x_pump=blocks["transfer"]["offset_deg"] - corner["hold_deg"],
        df_free=corner["balance"])


def hold_start(mode, corner):
    """reference_start's error for a first pulse whose centre lands at the hold point. reference_start
    places the centre at the probe's delay, and at the hold point the tank moves it by pulse_shift."""
    shift = pulse_shift(corner["blocks"], corner["hold_deg"])
    return corner["hold_deg"] - corner["blocks"]["transfer"]["offset_deg"] - 360 * mode.f_osc * shift


def transistor_run(mode, corner, cycles, error_deg, where, tag, step_at=None):
    """The whole loop on transistors from a first pulse error_deg after the lock point, with a 90
    degree reference step at cycle step_at where given."""
    presets = corner["presets"]
    start = reference_start(mode, corner["final"], corner["blocks"], corner["code"], error_deg)
    presets = replace(presets, ref_start=start, cycles=cycles, step_at=step_at,
                      step_shift=0.25 / mode.f_osc if step_at is not None else 0.0)
    expected = float(np.interp(start + loop.RISE / 2, corner["final"]["time"], corner["final"]["vctrl_trace"]))
    stop = presets.ref_start + (cycles + 0.5) / mode.f_ref
    stage(f"whole-loop transistor run, {cycles} cycles, {stop * 1e9:.0f} ns")
    text = loop.deck(mode, presets, stop, cycles + 1, report_every=REPORT_EVERY)
    sim.run(text, where, "lock", label=f"loop{tag}")
    result = loop.figures(where, mode, presets, sim.corner()["vdd"], first=0 if step_at is not None else None)
    # The loop must start where the presets put it. The oscillator's start-up moves vctrl through the
    # varactor before the first edge, in the free run as in the lock run, so the two are compared there.
    result["vctrl_first_edge"] = float(result["vctrl"][0])
    result["vctrl_first_edge_free"] = expected
    return result


def settling_run(mode, corner, cycles, where):
    """The settling run with behavioural oscillator and dividers, from the same 90 degree step."""
    stage(f"settling run, behavioural oscillator and dividers, {cycles} cycles")
    blocks = corner["blocks"]
    lock_lag = blocks["pump"]["offset_ps"] * 1e-12 + corner["residual"]
    presets = replace(corner["presets"], cycles=cycles)
    # The deck's pulse generator sees no tank, so its kicks land at the centre the tank gives the pulse
    # at the hold point.
    sweep = dict(blocks["sweep"], pulse=blocks["sweep"]["pulse"] + pulse_shift(blocks, corner["hold_deg"]))
    return settling.run(mode, presets, corner["fit"], dict(blocks, sweep=sweep), corner["code"], corner["divider"],
                        corner["stage_input"], lock_lag, where)


def window(result, corner, mode, first, last, samples="samples"):
    """Net pump current from the filter's charge over reference cycles first to last, the lag offset
    it implies at the pump's small-signal gain, and the mean fdiv lag over the same cycles.

    samples names the run's points where the charge is read. A window in lock before a reference step
    takes "samples_before_step": vctrl carries about 3.5 mV of the tank's ripple, and a point moved
    by the step lands on another phase of it, which put up to 70 nA into a split run's window."""
    loads = corner["blocks"]["loads"]
    current = measure.net_current(result["time"], result["vctrl_trace"], result["zero_trace"], result[samples],
                                  loads["c1"], loads["cv"], first, last)
    _, lag = result["lag"]
    if len(lag) < last:
        raise ValueError(f"{len(lag)} ref_buf edges, fewer than the window's {last} cycles")
    gain = pump.small_signal_current(corner["blocks"]["pump"])
    return {"inet_na": 1e9 * current, "offset_ps": 1e12 * current / (gain * mode.f_ref),
            "lag_ps": 1e12 * float(np.mean(lag[first:last]))}


def spur_bound_ps(spur_dbc, beta, f_osc):
    """Largest lag offset from rest (ps) that moves a spur of spur_dbc by less than SPUR_MOVE_DB."""
    return 1e12 * (10 ** (SPUR_MOVE_DB / 20) - 1) * 10 ** (spur_dbc / 20) / (beta * f_osc)


def spur_rest(name, figures, spur_dbc, beta, f_osc, residue_ps=None):
    """Print a spur window's bound, its margin and whether the window lies within it, and the step's
    residue in it where there is one; the bound, or None where the window lies within it."""
    bound = spur_bound_ps(spur_dbc, beta, f_osc)
    say(f"{name}_bound_ps", bound)
    say(f"{name}_rest_margin_ps", bound - abs(figures["offset_ps"]))
    if residue_ps is not None:
        # the share of the window's lag offset that the 90 degree step left on C1, from the step model
        say(f"{name}_step_residue_ps", residue_ps)
    if abs(figures["offset_ps"]) <= bound:
        print(f"# {name}: at rest within its bound", flush=True)
        return None
    else:
        print(f"# {name}: the loop is {figures['offset_ps']:.2f} ps from rest ({figures['inet_na']:.1f} nA), beyond "
              f"the {bound:.2f} ps under which the {spur_dbc:.1f} dBc spur moves by less than {SPUR_MOVE_DB:g} dB",
              flush=True)
        return bound


def say_window(name, figures, note=""):
    print(f"# {name}: net pump current and the lag offset it implies{note}", flush=True)
    say(f"{name}_inet_na", figures["inet_na"])
    say(f"{name}_inet_offset_ps", figures["offset_ps"])
    say(f"{name}_lag_ps", figures["lag_ps"])


def say_blocks(mode, corner, tag):
    transfer, sweep, gain = corner["blocks"]["transfer"], corner["blocks"]["sweep"], corner["blocks"]["pump"]
    presets, found = corner["presets"], corner["found"]
    say(f"beta{tag}", transfer["beta"])
    say(f"lock_range{tag}_mhz", transfer["beta"] * mode.f_ref / (2 * math.pi) / 1e6)
    for k, value in enumerate(transfer["curve"]):
        say(f"transfer{tag}_e{k * 15:03d}", value)
    span = sweep["pulse"][-1] - sweep["pulse"][0]
    say("dly_span_ps", span * 1e12)
    say("dly_step_ps", span / 127 * 1e12)
    step = float(np.max(np.diff(sweep["pulse"]))) * 1e12
    say("dly_step_max_ps", step)
    # the pump's zero as the loop has it, which the offset rows, the budget and the presets take
    say("pump_offset_ps", gain["offset_ps"])
    say("pump_bench_offset_ps", gain["bench_offset_ps"])
    say("pump_loop_lag_ps", gain["loop"]["lag_ps"])
    say("pump_loop_charge_fc", gain["loop"]["charge_fc"])
    say("pump_loop_settle_tail_ps", gain["loop"]["tail_ps"])
    say("pump_icp_ua", gain["icp_ua"])
    say("pump_gain_ratio_min", gain["gain_ratio_min"])
    say("pump_gain_ratio_max", gain["gain_ratio_max"])
    say("pump_mismatch_pct", gain["mismatch_pct"])
    say("bbpd_offset_ps", corner["blocks"]["arbiter"]["offset_ps"])

    # timing budget: the pump's zero at the trim, the arbiter at 3 sigma and one delay step
    mismatch = corner["blocks"]["mismatch"]
    say("bbpd_mean_ps", mismatch["offset_ps"])
    say("bbpd_sigma_ps", mismatch["sigma_ps"])
    say("bbpd_3sigma_ps", mismatch["three_sigma_ps"])
    say("timing_budget_ps", abs(gain["offset_ps"]) + mismatch["three_sigma_ps"] + step)
    say("divider_delay_ps", corner["divider"] * 1e12)
    say("divider_stage_input_ps", corner["stage_input"]["delay"] * 1e12)
    say("divider_stage_input_rise_ps", corner["stage_input"]["rise"] * 1e12)
    say("pulse_load_shift_ps", sweep["shift"] * 1e12)
    say("buffer_load_shift_ps", sweep["buffer_shift"] * 1e12)

    # presets, as the logic leaves them
    say("preset_band", presets.band)
    say("preset_icp", presets.icp)
    say("preset_inj_dly", presets.inj_dly)
    say("preset_vctrl", presets.vctrl)
    say("preset_vctrl_pinned", int(found.get("pinned", False)))
    say("trim_dn", found["dn"])
    say("kvco_mhz_per_v", corner["kvco"] / 1e6)
    say("search_vctrl", found["vctrl"])
    say("whole_loop_offset_ppm", corner["whole_offset_ppm"])
    say("preset_offset_ppm", corner["preset_offset_ppm"])
    say("align_error_ps", corner["error"] * 1e12)
    say("timing_residual_ps", corner["residual"] * 1e12)
    say("balance_offset_ppm", 1e6 * corner["balance"] / mode.f_osc)
    say("balance_linear_ppm", 1e6 * corner["balance_linear"] / mode.f_osc)
    say("hold_offset_deg", corner["hold_deg"] - corner["blocks"]["transfer"]["offset_deg"])
    say("pulse_probe_phase_deg", sweep["probe_phase_deg"])
    say("pulse_hold_shift_ps", 1e12 * pulse_shift(corner["blocks"], corner["hold_deg"]))
    say("filter_c1_pf", 1e12 * corner["blocks"]["loads"]["c1"])
    say("filter_cv_pf", 1e12 * corner["blocks"]["loads"]["cv"])

    # the band of this corner's search and of cold starts at the ends of the range, each held while the
    # temperature moves to the other ends
    for (start, temp), reach in corner["held"].items():
        search.say_held(tag, start, temp, reach)
    say("hold_margin_pct", min(reach["margin_pct"] for reach in corner["held"].values()))


def say_transistors(result, prefix=""):
    say(f"{prefix}vctrl_first_edge", result["vctrl_first_edge"])
    say(f"{prefix}vctrl_first_edge_free", result["vctrl_first_edge_free"])
    say(f"{prefix}vctrl_first_edge_error_mv", 1e3 * (result["vctrl_first_edge"] - result["vctrl_first_edge_free"]))
    say("spur_dbc", result["spur_dbc"])
    say("power_mw", result["power_mw"])
    for name, value in result["power"].items():
        say(f"power_{name.removeprefix('vdd_')}_mw", 1e3 * value)
    say(f"{prefix}fdiv_lag_ps", result["pfd_offset_ps"])
    say(f"{prefix}count_errors", result["count_errors"])
    say(f"{prefix}fdiv_periods", result["fdiv_periods"])


def rest(mode, corner, result, cycles):
    """Table of a rest run by 10-cycle blocks, and the pump's zero in the loop from cycle SETTLED_FROM on.

    The loop at rest holds fdiv at the pump's own zero, so P_loop = mean lag - I_net / (g Icp fref).
    Its time constant, from the filter, beta, Kvco and the pump's gain, is hundreds of cycles, so the
    lag and vctrl hardly move over the run and only the net pump current shows how far from rest it is."""
    loads, gain = corner["blocks"]["loads"], pump.small_signal_current(corner["blocks"]["pump"])
    tau = (loads["c1"] + loads["cv"]) * corner["blocks"]["transfer"]["beta"] * mode.f_osc / (corner["kvco"] * gain)
    print("# rest run by 10-cycle blocks: net pump current (nA), lag offset it implies (ps), mean fdiv lag (ps), "
          "vctrl at the block's end (V)", flush=True)
    blocks = []
    for first in range(0, cycles - REST_BLOCK + 1, REST_BLOCK):
        figures = window(result, corner, mode, first, first + REST_BLOCK)
        vctrl = float(np.interp(result["samples"][first + REST_BLOCK], result["time"], result["vctrl_trace"]))
        blocks.append((first, figures))
        print(f"rest cycles {first:3d} to {first + REST_BLOCK:3d}: {figures['inet_na']:8.2f} nA "
              f"{figures['offset_ps']:7.3f} ps  lag {figures['lag_ps']:7.3f} ps  vctrl {vctrl:.5f} V", flush=True)
    settled = window(result, corner, mode, SETTLED_FROM, cycles)
    late = np.array([figures["inet_na"] for first, figures in blocks if first >= SETTLED_FROM])
    scatter = float(np.std(late, ddof=1)) if len(late) > 1 else math.nan
    # what the first settled block's current would decay to over the run, at the model's time constant
    span = (blocks[-1][0] - SETTLED_FROM) / mode.f_ref
    expected = late[0] * math.exp(-span / tau)
    say("rest_tau_cycles", tau * mode.f_ref)
    say("rest_inet_na", settled["inet_na"])
    say("rest_inet_offset_ps", settled["offset_ps"])
    say("rest_lag_ps", settled["lag_ps"])
    say("rest_p_loop_ps", settled["lag_ps"] - settled["offset_ps"])
    say("rest_pump_zero_ps", corner["blocks"]["pump"]["offset_ps"])
    say("rest_pump_bench_zero_ps", corner["blocks"]["pump"]["bench_offset_ps"])
    say("rest_inet_block_scatter_na", scatter)
    say("rest_inet_first_block_na", late[0])
    say("rest_inet_last_block_na", late[-1])
    say("rest_inet_last_block_model_na", expected)
    resolution = 2 * scatter
    if abs(settled["inet_na"]) <= resolution / math.sqrt(len(late)):
        verdict = "zero within its resolution"
    elif abs(late[-1] - expected) <= resolution:
        verdict = f"decaying with the model's time constant of {tau * mode.f_ref:.0f} cycles"
    else:
        verdict = "neither zero nor decaying with the model's time constant"
    print(f"# net pump current from cycle {SETTLED_FROM}: {verdict}", flush=True)
    return settled


def check_transistors(result, tag):
    """The transistor run must start where the presets put it and count 32 tank cycles an fdiv period."""
    if abs(result["vctrl_first_edge"] - result["vctrl_first_edge_free"]) > 1e-3:
        sys.exit(f"loop{tag}: vctrl is {result['vctrl_first_edge']:.4f} V at the first reference edge, against "
                 f"{result['vctrl_first_edge_free']:.4f} V in the free run at the same presets")
    if result["count_errors"]:
        sys.exit(f"loop{tag}: {result['count_errors']} of {result['fdiv_periods']} fdiv periods do not hold 32 "
                 f"tank cycles")


def main():
    parser = argparse.ArgumentParser(description="lock runs of the whole loop at this corner")
    parser.add_argument("--mode", choices=sorted(loop.MODES), required=True)
    parser.add_argument("--run", choices=("auto", "whole", "split", "rest"), default="auto",
                        help="whole: every block on transistors from the 90 degree step; split: the settling run "
                             "and cycles on transistors started in lock; auto: whole for m64 at typical only; "
                             "rest: every block on transistors from the presets with no step")
    parser.add_argument("--cycles", type=int, default=None)
    parser.add_argument("--vctrl", type=float, default=None,
                        help="rest run only: move the reference so that the loop rests at this vctrl")
    parser.add_argument("--search-temp", type=float, default=None,
                        help="whole or rest run only: the band search and pump trim at this temperature (C), "
                             "the loop at the corner's")
    parser.add_argument("--plot", default=None, help="write the lock transient as a PNG here")
    args = parser.parse_args()
    mode = loop.MODES[args.mode]
    kind = args.run
    if args.vctrl is not None and kind != "rest":
        parser.error("--vctrl moves the reference, which only a rest run may do")
    if args.search_temp is not None and kind not in ("whole", "rest"):
        parser.error("--search-temp is for a whole or rest run")
    cycles = args.cycles or (REST_CYCLES if kind == "rest" else CYCLES[mode.name])
    tag = mode.name[1:]
    corner_name = sim.corner()["name"]
    if kind == "auto":
        kind = "whole" if (mode.name, corner_name) == WHOLE_IN_SIGNOFF else "split"
    where = folder(mode)
    if kind == "rest":
        where = where.with_name(where.name + "_rest" + (f"_v{args.vctrl:.2f}" if args.vctrl is not None else ""))
    if args.search_temp is not None:
        where = where.with_name(where.name + f"_search{args.search_temp:+.0f}")
    where.mkdir(parents=True, exist_ok=True)
    print(f"loop{tag}: corner {corner_name}, {kind} run", flush=True)

    try:
        corner = presets_at_corner(mode, cycles, where, args.vctrl if kind == "rest" else None, args.search_temp)
        mode = corner["mode"]
        say_blocks(mode, corner, tag)
        setup = step_setup(mode, corner)
        settled = step_model.settled(setup)
        if kind == "rest":
            result = transistor_run(mode, corner, cycles, hold_start(mode, corner), where / "rest", tag)
            say_transistors(result)
            rest(mode, corner, result, cycles)
            sim.print_cpu(where, depth=2)
            check_transistors(result, tag)
            return
        if kind == "whole":
            with ThreadPoolExecutor(2) as pool:
                behavioural = pool.submit(settling_run, mode, corner, cycles, where / "settling")
                result = transistor_run(mode, corner, cycles, 90.0, where / "lock", tag)
                behavioural = behavioural.result()
        else:
            # In lock at the presets' hold point, then a 90 degree step. From the phase where the
            # settling run ends, which drifts with the deck's own pump current, one split run in each
            # of two sign-off runs moved by more than the 5 degrees a run in lock may.
            start = hold_start(mode, corner)
            with ThreadPoolExecutor(2) as pool:
                behavioural = pool.submit(settling_run, mode, corner, cycles, where / "settling")
                result = transistor_run(mode, corner, IN_LOCK + AFTER_STEP, start, where / "lock", tag,
                                        step_at=IN_LOCK)
                behavioural = behavioural.result()
    except (sim.SimError, ValueError, KeyError) as failure:
        sys.exit(f"loop{tag}: {failure}")

    # settling run, against the step model on the same step
    phase_b = behavioural["phase"] - behavioural["final_phase_deg"]
    modelled = step_model.run(setup, settled + phase_b[0], len(phase_b))
    modelled -= modelled[-20:].mean()
    say("settling_lock_cycles", behavioural["lock_cycles"])
    say("settling_held_cycles", behavioural["held_cycles"])
    say("settling_step_error_pct", step_model.error_pct(modelled, phase_b))
    say("settling_fdiv_lag_ps", behavioural["fdiv_lag_ps"])
    say("settling_divider_shift_ps", behavioural["divider_shift_ps"])
    say("settling_divider_error_ps", behavioural["divider_error_ps"])
    say("settling_vctrl_drift_khz", abs(behavioural["vctrl_drift_mv"]) * 1e-3 * corner["kvco"] / 1e3)
    say_window(f"settling_c{SETTLED_FROM}_{cycles}", window(behavioural, corner, mode, SETTLED_FROM, cycles))
    say_window("settling_tail", window(behavioural, corner, mode, cycles - 20, cycles))
    say_transistors(result)

    beta = corner["blocks"]["transfer"]["beta"]
    if kind == "whole":
        phase = result["phase"] - result["final_phase_deg"]
        modelled = step_model.run(setup, settled + phase[0], len(phase))
        residue = 1e12 * (float(np.mean(modelled[cycles - 20:cycles])) - settled) / (360 * mode.f_osc)
        modelled -= modelled[-20:].mean()
        print("# lock_cycles, held_cycles, spur, power and step error: whole loop on transistors", flush=True)
        say("lock_cycles", result["lock_cycles"])
        say("held_cycles", result["held_cycles"])
        say("step_error_pct", step_model.error_pct(modelled, phase))
        say("settling_gap_deg", float(np.max(np.abs(phase_b - phase))))
        say("vctrl_drift_khz", abs(result["vctrl_drift_mv"]) * 1e-3 * corner["kvco"] / 1e3)
        say_window(f"whole_c{SETTLED_FROM}_{cycles}", window(result, corner, mode, SETTLED_FROM, cycles))
        spur_window = window(result, corner, mode, cycles - 20, cycles)
        say_window("spur_window", spur_window)
        beyond = spur_rest("spur_window", spur_window, result["spur_dbc"], beta, mode.f_osc, residue)
    else:
        # in lock before the step, the reference for both runs' step responses
        phase = result["phase"] - float(np.mean(result["phase"][:IN_LOCK]))
        band = float(np.max(np.abs(phase[:IN_LOCK])))
        after = phase[IN_LOCK:]
        modelled = step_model.run(setup, settled + after[0], len(after)) - settled
        print("# lock_cycles and held_cycles: settling run; spur, power and step error: transistors in lock",
              flush=True)
        say("lock_cycles", behavioural["lock_cycles"])
        say("held_cycles", behavioural["held_cycles"])
        say("in_lock_start_deg", start)
        say("settling_final_error_deg", behavioural["final_error_deg"])
        say("in_lock_band_deg", band)
        say("step_deg", after[0])
        say("step_corrected_pct", 100 * (1 - abs(after[-1]) / abs(after[0])))
        say("step_error_pct", step_model.error_pct(modelled, after, least=AFTER_STEP))
        say("vctrl_drift_khz", abs(result["vctrl_drift_mv"]) * 1e-3 * corner["kvco"] / 1e3)
        spur_window = window(result, corner, mode, 0, IN_LOCK, samples="samples_before_step")
        say_window("spur_window", spur_window, ", from the pump's enable edge on (the transistor run starts there)")
        beyond = spur_rest("spur_window", spur_window, result["spur_dbc"], beta, mode.f_osc)
        for first, last in zip(SPUR_WINDOW_PARTS[:-1], SPUR_WINDOW_PARTS[1:]):
            part = window(result, corner, mode, first, last, samples="samples_before_step")
            say(f"spur_window_c{first:02d}_{last:02d}_inet_na", part["inet_na"])
            say(f"spur_window_c{first:02d}_{last:02d}_inet_offset_ps", part["offset_ps"])
        say_window("after_step", window(result, corner, mode, IN_LOCK, IN_LOCK + AFTER_STEP),
                   ", from the reference step on")
    for k in range(0, len(phase), 10):
        say(f"phase_cycle{k:03d}", phase[k])
    sim.print_cpu(where, depth=2)
    np.savetxt(where / "phase.txt", phase, fmt="%.4f")
    np.savetxt(where / "phase_settling.txt", phase_b, fmt="%.4f")
    np.savetxt(where / "phase_model.txt", modelled, fmt="%.4f")

    if args.search_temp is not None and kind == "whole":
        # a held band's lock run is judged by the specification's lock and hold rows
        rows = {row["name"]: row for row in tomllib.loads(sim.LIMITS.read_text())["spec"]}
        most, least = rows["lock" if tag == "64" else "lock50"]["max"], rows["hold" if tag == "64" else "hold50"]["min"]
        if result["lock_cycles"] > most or result["held_cycles"] < least:
            sys.exit(f"loop{tag}: on the band of a cold start at {args.search_temp:g} C the loop does not lock at "
                     f"{sim.corner()['temp']:g} C: lock {result['lock_cycles']} cycles (at most {most}), held "
                     f"{result['held_cycles']} (at least {least})")
    check_transistors(result, tag)
    if kind == "split":
        if band > 5:
            sys.exit(f"loop{tag}: the transistor run started {band:.1f} degrees out of lock")
        if not abs(after[1]) < abs(after[0]) or abs(after[-1]) >= abs(after[0]):
            sys.exit(f"loop{tag}: the transistors do not correct the step ({after[0]:.1f}, {after[1]:.1f}, "
                     f"{after[-1]:.1f} degrees)")
    if args.plot and kind == "whole":
        subprocess.run([sys.executable, str(sim.ROOT / "doc/plots/lock.py"), str(where / "phase.txt"),
                        "--model", str(where / "phase_model.txt"), "--settling", str(where / "phase_settling.txt"),
                        "--out", args.plot,
                        "--title", f"m{tag} lock from a 90 degree step, {corner_name}, schematic (loop{tag})"],
                       check=True)
    # The spur is that of a loop at rest only where the window's lag offset lies within its bound.
    if beyond is not None:
        sys.exit(f"loop{tag}: the spur window lies {spur_window['offset_ps']:.2f} ps from rest, beyond the "
                 f"{beyond:.2f} ps under which its spur moves by less than {SPUR_MOVE_DB:g} dB")


if __name__ == "__main__":
    main()
