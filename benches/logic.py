#!/usr/bin/env python3
"""Logic testbench: the RTL in Icarus around model/plant.py, and the reset test."""

import argparse
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration  # noqa: E402
from model.plant import Plant, load_corner  # noqa: E402

SEED = 20261222

STATES = ("idle", "bias", "band", "kvco", "pll", "align", "locked", "fail")
S_PLL, S_ALIGN, S_LOCKED, S_FAIL = 4, 5, 6, 7

CASES = {
    "cold_m64_typical": {"corner": "typical", "mode": "m64"},
    "cold_m50_typical": {"corner": "typical", "mode": "m50"},
    "cold_m64_slow_hot": {"corner": "slow_hot", "mode": "m64"},
    "cold_m50_slow_hot": {"corner": "slow_hot", "mode": "m50"},
    "cold_m64_fast_cold": {"corner": "fast_cold", "mode": "m64"},
    "cold_m50_fast_cold": {"corner": "fast_cold", "mode": "m50"},
    "beyond_reach": {"corner": "typical", "mode": "m64", "ref_scale": 1.12, "expect_fail": True},
    "step_0p9": {"corner": "typical", "mode": "m64", "between": 0.9},
    # the target 0.4 of a step above code 13, with code 13's upper taps pulled in so it is out of
    # reach, and code 12's lower taps spread (retry locks) or pulled in (retry fails)
    "kvco_retry": {"corner": "typical", "mode": "m64", "between": 0.4,
                   "shape": {13: ("top", 0.35), 12: ("bottom", 1.3)}, "expect_bands": (13, 12),
                   "lock_limit_us": 250},
    "kvco_no_reach": {"corner": "typical", "mode": "m64", "between": 0.4,
                      "shape": {13: ("top", 0.35), 12: ("bottom", 0.6)}, "expect_bands": (13, 12),
                      "expect_fail": True, "safe_band": 13},
    "delay_step_2p8": {"corner": "typical", "mode": "m64", "step_ps": 2.8, "pump_offset_ps": 50.0,
                       "watch_align": True},
    "delay_slow_10pct": {"corner": "typical", "mode": "m64", "slow_after_lock": 1.10},
    "slip_3mhz_m50": {"corner": "typical", "mode": "m50", "beta": 0.1, "slip_hz": 3e6},
}
CASES.update({f"reset_in_{state}": {"corner": "typical", "mode": "m64", "reset_in": state} for state in STATES})
CASES["reset_in_fail"]["ref_scale"] = 1.12

OUTPUTS = ("band", "icp", "inj_dly", "vforce", "cp_en", "inj_en", "loop_en", "tap_on", "width_sel",
           "bias_en", "lock", "loss_of_lock", "cal_fail", "state", "reg_rdata")

# outputs under rst_n low (control resets to 0x06, so tap_on and width_sel read m64)
RESET_VALUES = {"band": 16, "icp": 32, "inj_dly": 64, "vforce": 0, "cp_en": 0, "inj_en": 0, "loop_en": 0,
                "tap_on": 1, "width_sel": 1, "bias_en": 0, "lock": 0, "loss_of_lock": 0, "cal_fail": 0,
                "state": 0, "reg_rdata": 0}

SETTLED_S = 2e-6
# loss_of_lock after the first of MISS_LIMIT out-of-window samples: two synchroniser flops, the
# miss count, the lock register and the sticky bit
LOSS_CYCLES = calibration.WINDOWS["miss_limit"] + 4


def state_cycles(mode):
    """Nominal clk_logic cycles spent in each state of a cold start."""
    windows = calibration.WINDOWS
    read = windows["read"]
    band = sum(windows["band_settle"] + cycles + read for cycles in windows["band"])
    band += windows["band_settle"] + windows["band_neighbour"] + read
    kvco = 2 * (windows["kvco_settle"][mode] + windows["kvco"][mode] + read)
    lock = max(windows["lock_window"] + read, windows["lock_samples"])
    align = calibration.cold_start_cycles(mode) - windows["bias"] - band - kvco - windows["pll"][mode] - lock
    return {"idle": 1000, "bias": windows["bias"], "band": band, "kvco": kvco, "pll": windows["pll"][mode],
            "align": align, "locked": 4000, "fail": 1000}


def quiet_inputs(dut):
    for name in ("clk_logic", "fdiv", "early", "in_window", "reg_addr", "reg_wdata", "reg_we"):
        getattr(dut, name).value = 0


def unknown_count(dut):
    return sum(1 for name in OUTPUTS if not getattr(dut, name).value.is_resolvable)


def reset_mismatches(dut):
    found = []
    for name, value in RESET_VALUES.items():
        signal = getattr(dut, name).value
        if not signal.is_resolvable or int(signal) != value:
            found.append(name)
    return found


def reshape(row, side, factor):
    """Scale a code's tuning on one side of its 0.5 vdd point."""
    row = list(row)
    for index in (3, 4) if side == "top" else (0, 1):
        row[index] = round(row[2] + factor * (row[index] - row[2]), 5)
    return row


class Bench:
    """Reference edges, fdiv edges and the clk_logic port around one plant."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.controls = {}
        self.clock = 0
        self.cycles = 0
        self.writes = []
        self.actions = []
        self.watchers = []
        self.state = 0
        self.state_since = 0
        self.window = 1
        self.in_reset = False
        self.lock_time = None
        self.restart_time = None
        self.next_ref = None
        self.next_fdiv = None
        self.fdiv_fall = None

    def sample(self):
        dut = self.dut
        for name in ("band", "icp", "inj_dly", "vforce", "cp_en", "inj_en", "loop_en"):
            self.controls[name] = int(getattr(dut, name).value)

    async def wait_until(self, when):
        from cocotb.simtime import get_sim_time
        from cocotb.triggers import Timer

        delay = int(round(when * 1e12)) - int(get_sim_time("ps"))
        if delay > 0:
            await Timer(delay, unit="ps")

    async def start(self, writes):
        from cocotb.triggers import Timer

        dut = self.dut
        dut.rst_n.value = 0
        quiet_inputs(dut)
        await Timer(20, unit="ns")
        dut.rst_n.value = 1
        self.plant.time = 20e-9
        self.restart_time = self.plant.time
        self.sample()
        self.writes = list(writes)
        self.next_ref = self.plant.time + 1 / self.plant.fref
        self.next_fdiv = self.plant.fdiv_time(self.controls)

    def schedule(self, when, action):
        self.actions.append((when, action))
        self.actions.sort(key=lambda item: item[0])

    async def run(self, until, stop=None):
        """Step the plant to until, or to the first reference edge where stop() holds."""
        plant = self.plant
        dut = self.dut
        while plant.time < until:
            events = [(self.next_ref, 0), (self.next_fdiv, 1)]
            if self.fdiv_fall is not None:
                events.append((self.fdiv_fall, 2))
            if self.actions:
                events.append((self.actions[0][0], 3))
            when, kind = min(events)
            await self.wait_until(when)
            plant.advance(when, self.controls)
            if kind == 0:
                self.on_ref()
                if stop is not None and stop():
                    return True
            elif kind == 1:
                dut.fdiv.value = 1
                plant.on_fdiv(self.controls)
                frequency = plant.frequency(self.controls["band"])
                self.fdiv_fall = when + 16 / frequency
                self.next_fdiv = plant.fdiv_time(self.controls)
                if self.next_fdiv <= when:
                    self.next_fdiv = when + 32 / frequency
            elif kind == 2:
                dut.fdiv.value = 0
                self.fdiv_fall = None
            else:
                _, action = self.actions.pop(0)
                await action()
        return False

    def on_ref(self):
        dut = self.dut
        plant = self.plant
        early, window = plant.on_ref(self.controls, self.next_fdiv)
        self.window = int(window)
        dut.early.value = int(early)
        dut.in_window.value = int(window)
        self.clock ^= 1
        dut.clk_logic.value = self.clock

        # register port on the falling edge, sampled on the next rising edge
        if self.clock == 0:
            if self.writes:
                address, value = self.writes.pop(0)
                dut.reg_addr.value = address
                dut.reg_wdata.value = value
                dut.reg_we.value = 1
            else:
                dut.reg_addr.value = 0
                dut.reg_we.value = 0

        self.next_ref += 1 / plant.fref
        self.sample()
        self.next_fdiv = plant.fdiv_time(self.controls)
        if self.clock == 0:
            return

        self.cycles += 1
        state = int(dut.state.value)
        if state != self.state:
            self.state = state
            self.state_since = self.cycles
        if self.lock_time is None and int(dut.lock.value):
            self.lock_time = plant.time
        for watcher in self.watchers:
            watcher()

    def lock_us(self):
        return None if self.lock_time is None else (self.lock_time - self.restart_time) * 1e6

    def locked_for(self, seconds):
        return self.lock_time is not None and self.plant.time > self.lock_time + seconds


def start_writes(mode, realign=True):
    control = 0b0000_0001 | (0b10 if mode == "m64" else 0) | (0b100 if realign else 0)
    return [(0x0, control)]


def make_plant(case):
    corner = load_corner(ROOT / "tests/cases/logic" / f"{case['corner']}.json")
    mode = case["mode"]
    if "step_ps" in case:
        corner["delay_step_ps"] = case["step_ps"]
    if "pump_offset_ps" in case:
        corner["pump_offset_ps"] = case["pump_offset_ps"]
    if "beta" in case:
        corner["beta"] = dict(corner["beta"], **{mode: case["beta"]})
    for code, (side, factor) in case.get("shape", {}).items():
        corner["tuning"][mode][code] = reshape(corner["tuning"][mode][code], side, factor)
    ref_scale = case.get("ref_scale", 1.0)
    if "between" in case:
        # reference a fraction of a bank step above code 13 (towards code 12) at 0.5 vdd
        tuning = corner["tuning"][mode]
        low, high = tuning[13][2], tuning[12][2]
        ref_scale = (low + case["between"] * (high - low)) * 1e9 / 32 / calibration.FREF[mode]
    return Plant(corner, mode, ref_scale=ref_scale)


def wrapped(seconds, plant):
    period = 1 / (32 * plant.fref)
    return seconds - period * round(seconds / period)


def finish(result, checks):
    result["failed"] = [name for name, ok in checks.items() if not ok]
    result["pass"] = not result["failed"]
    return result


def summary(bench, name):
    dut = bench.dut
    bench.sample()
    plant = bench.plant
    return {
        "case": name,
        "lock": int(dut.lock.value),
        "cal_fail": int(dut.cal_fail.value),
        "state": int(dut.state.value),
        "band": bench.controls["band"],
        "icp": bench.controls["icp"],
        "inj_dly": bench.controls["inj_dly"],
        "lock_us": bench.lock_us(),
        "timing_error_ps": plant.timing_error(bench.controls) * 1e12,
        "step_ps": plant.step * 1e12,
    }


def lock_checks(result, bench, limit_us=200):
    plant = bench.plant
    return {
        "lock": result["lock"] == 1 and result["lock_us"] is not None and result["lock_us"] <= limit_us,
        "timing": abs(plant.timing_error(bench.controls)) <= plant.step + 1e-12,
    }


async def cold_case(bench, case, name):
    dut = bench.dut
    plant = bench.plant
    mode = case["mode"]
    limit = case.get("lock_limit_us", 200) * 1e-6 + 60e-6
    kvco_bands = []
    tap_low = [False]
    align = {"search_step": 0, "trim_step": 0, "last": None, "fdiv_late_ps": None, "free_error": None,
             "zero": None}

    def watch_kvco():
        # one entry for each code counted at the low tap
        low = bench.state == 3 and bench.controls["vforce"] == 1
        if low and not tap_low[0]:
            kvco_bands.append(bench.controls["band"])
        tap_low[0] = low

    def watch_align():
        # sub-steps of the binary search, and of the period search outside its jumps
        if not bench.controls["inj_en"]:
            align["free_error"] = plant.error
        if bench.state == S_LOCKED and align["zero"] is None:
            align["zero"] = wrapped(plant.timing_error(bench.controls) + plant.offset, plant)
        if bench.state != S_ALIGN:
            return
        if align["fdiv_late_ps"] is None:
            align["fdiv_late_ps"] = align["free_error"] * 1e12
        code = bench.controls["inj_dly"]
        if align["last"] is not None and code != align["last"]:
            move = abs(code - align["last"])
            phase = int(dut.sequencer.phase.value)
            if phase <= 3:
                align["search_step"] = max(align["search_step"], move)
            elif not int(dut.sequencer.probe_jump.value):
                align["trim_step"] = max(align["trim_step"], move)
        align["last"] = code

    bench.watchers.append(watch_kvco)
    if case.get("watch_align"):
        bench.watchers.append(watch_align)

    await bench.start(start_writes(mode))
    await bench.run(limit, lambda: int(dut.cal_fail.value) or bench.locked_for(SETTLED_S))
    result = summary(bench, name)
    result["kvco_bands"] = " ".join(str(band) for band in kvco_bands)
    if case.get("expect_fail"):
        result["fail_reason"] = int(dut.sequencer.fail_reason.value)
        checks = {"cal_fail": result["cal_fail"] == 1, "safe_state": result["state"] == S_FAIL,
                  "injection_off": bench.controls["inj_en"] == 0, "reason_reach": result["fail_reason"] == 0}
        if "safe_band" in case:
            checks["safe_band"] = result["band"] == case["safe_band"]
    elif case.get("watch_align"):
        checks = {}
    else:
        checks = lock_checks(result, bench, case.get("lock_limit_us", 200))
    if "expect_bands" in case:
        checks["retry"] = tuple(kvco_bands) == case["expect_bands"]
    if case.get("watch_align"):
        # the aligned code, before the pump runs again
        zero = align["zero"]
        result["lock_held"] = int(dut.lock.value)
        result["fdiv_late_ps"] = align["fdiv_late_ps"]
        result["search_step"] = align["search_step"]
        result["trim_step"] = align["trim_step"]
        result["zero_error_ps"] = None if zero is None else zero * 1e12
        checks["late_start"] = align["fdiv_late_ps"] is not None and abs(align["fdiv_late_ps"] - 50) < 10
        checks["sub_steps"] = 0 < align["search_step"] <= calibration.ALIGN_SUBSTEP
        checks["trim_steps"] = align["trim_step"] <= calibration.ALIGN_SUBSTEP
        checks["arbiter_zero"] = zero is not None and abs(zero) <= plant.step
    return finish(result, checks)


async def locked_start(bench, mode, name, limit):
    """Cold start up to lock or failure, with the summary and the lock checks."""
    await bench.start(start_writes(mode))
    await bench.run(limit, lambda: int(bench.dut.cal_fail.value) or bench.locked_for(SETTLED_S))
    result = summary(bench, name)
    return result, lock_checks(result, bench)


async def slow_case(bench, case, name):
    """The delay line slows after lock, and the planned realignment must bring the timing back."""
    dut = bench.dut
    plant = bench.plant
    mode = case["mode"]
    interval = calibration.window_seconds(calibration.WINDOWS["realign_interval"], mode)
    track = {"pll_free": 0, "pll_other": 0, "align_frozen": 0, "align_other": 0, "lock_drop": 0, "back": None}

    result, checks = await locked_start(bench, mode, name, 220e-6)
    if not checks["lock"]:
        return finish(result, checks)

    plant.step *= case["slow_after_lock"]
    slowed = plant.time
    result["error_slowed_ps"] = plant.timing_error(bench.controls) * 1e12

    def watch():
        controls = bench.controls
        if bench.state == S_PLL:
            free = controls["cp_en"] and controls["loop_en"] and not controls["inj_en"]
            track["pll_free" if free else "pll_other"] += 1
        elif bench.state == S_ALIGN:
            frozen = controls["inj_en"] and not controls["cp_en"]
            track["align_frozen" if frozen else "align_other"] += 1
        elif bench.state == S_LOCKED and track["pll_free"] and track["back"] is None:
            track["back"] = plant.time
        if track["pll_free"] and not int(dut.lock.value):
            track["lock_drop"] += 1

    bench.watchers.append(watch)
    done = await bench.run(slowed + interval + 40e-6,
                           lambda: track["back"] is not None and plant.time > track["back"] + SETTLED_S)
    result.update(summary(bench, name))
    result.update({key: value for key, value in track.items() if key != "back"})
    result["loss_of_lock"] = int(dut.loss_of_lock.value)
    pll_wait = calibration.WINDOWS["pll"][mode]
    checks = {
        "realigned": done,
        "pump_first": track["pll_free"] >= pll_wait and track["pll_other"] <= 2,
        "frozen_search": track["align_frozen"] > 0 and track["align_other"] <= 2,
        "lock_held": track["lock_drop"] == 0 and result["loss_of_lock"] == 0 and result["lock"] == 1,
        "timing": abs(plant.timing_error(bench.controls)) <= plant.step + 1e-12,
    }
    return finish(result, checks)


async def slip_case(bench, case, name):
    """The oscillator slips past the injection's reach; lock must fall within the stated window."""
    dut = bench.dut
    plant = bench.plant
    mode = case["mode"]
    track = {"misses": 0, "run_start": None, "loss": None, "lock_fall": None, "lock_after": 0, "inside": 0,
             "samples": 0}

    result, checks = await locked_start(bench, mode, name, 260e-6)
    if not checks["lock"]:
        return finish(result, checks)

    plant.stuck_offset = case["slip_hz"]
    slipped = bench.cycles

    def watch():
        track["samples"] += 1
        track["inside"] += bench.window
        if bench.window:
            track["misses"] = 0
        else:
            track["misses"] += 1
            if track["misses"] == calibration.WINDOWS["miss_limit"] and track["run_start"] is None:
                track["run_start"] = bench.cycles - calibration.WINDOWS["miss_limit"] + 1
        if track["lock_fall"] is None and not int(dut.lock.value):
            track["lock_fall"] = bench.cycles
        if track["loss"] is None and int(dut.loss_of_lock.value):
            track["loss"] = bench.cycles
        if track["loss"] is not None and int(dut.lock.value):
            track["lock_after"] += 1

    bench.watchers.append(watch)
    await bench.run(plant.time + 60e-6)
    result.update(summary(bench, name))
    result["last_count"] = int(dut.sequencer.last_count.value)
    result["in_window_fraction"] = track["inside"] / max(track["samples"], 1)
    result["lock_after_loss"] = track["lock_after"]
    for key in ("run_start", "lock_fall", "loss"):
        result[f"{key}_cycles"] = None if track[key] is None else track[key] - slipped
    detect = None
    if track["loss"] is not None and track["run_start"] is not None:
        detect = track["loss"] - track["run_start"]
    result["detect_cycles"] = detect
    checks = {
        "slipping": track["run_start"] is not None,
        "loss_reported": track["loss"] is not None and track["lock_fall"] is not None,
        "within_window": detect is not None and detect <= LOSS_CYCLES,
        "no_lock_while_slipping": track["lock_after"] == 0 and result["lock"] == 0,
    }
    return finish(result, checks)


async def reset_case(bench, case, name):
    """rst_n in the middle of one state: reset values at once, then a full calibration to lock."""
    from cocotb.triggers import ReadOnly, Timer

    dut = bench.dut
    plant = bench.plant
    mode = case["mode"]
    target = STATES.index(case["reset_in"])
    middle = state_cycles(mode)[case["reset_in"]] // 2
    track = {"at": None, "held": [], "at_once": None, "released": False}
    hold = 8

    async def release():
        dut.rst_n.value = 1
        await ReadOnly()
        track["after_release"] = reset_mismatches(dut)
        await Timer(1, unit="ps")
        bench.in_reset = False
        track["released"] = True
        bench.lock_time = None
        bench.restart_time = plant.time
        bench.writes = start_writes(mode)

    async def assert_reset():
        dut.rst_n.value = 0
        await ReadOnly()
        track["at_once"] = reset_mismatches(dut)
        await Timer(1, unit="ps")
        bench.in_reset = True
        bench.writes = []
        if "ref_scale" in case:
            # the reference is put right while the block is held in reset
            plant.fref = calibration.FREF[mode]
        bench.sample()
        bench.next_fdiv = plant.fdiv_time(bench.controls)
        bench.schedule(plant.time + 2 * hold / plant.fref + 0.5 / plant.fref, release)

    def watch():
        if bench.in_reset:
            track["held"] += [name for name in reset_mismatches(dut) if name not in track["held"]]
        elif track["at"] is None and bench.state == target and bench.cycles - bench.state_since >= middle:
            track["at"] = bench.cycles - bench.state_since
            track["lock_at_reset"] = int(dut.lock.value)
            bench.schedule(plant.time + 0.5 / plant.fref, assert_reset)

    bench.watchers.append(watch)
    await bench.start([] if case["reset_in"] == "idle" else start_writes(mode))
    stuck = (lambda: False) if case["reset_in"] == "fail" else (lambda: int(dut.cal_fail.value))
    landed = await bench.run(600e-6, lambda: track["released"] or stuck())
    landed = landed and track["released"]
    relocked = False
    if landed:
        relocked = await bench.run(plant.time + 230e-6,
                                   lambda: int(dut.cal_fail.value) or bench.locked_for(SETTLED_S))
    result = summary(bench, name)
    result["cycles_in_state"] = track["at"]
    result["not_reset_at_once"] = " ".join(track["at_once"] or []) or None
    result["not_reset_held"] = " ".join(track["held"]) or None
    result["not_reset_released"] = " ".join(track.get("after_release", [])) or None
    checks = {
        "landed": landed,
        "at_once": track["at_once"] == [],
        "held": not track["held"],
        "released": track.get("after_release") == [],
        "relocked": relocked,
    }
    checks.update(lock_checks(result, bench))
    return finish(result, checks)


async def reset_test(dut):
    from cocotb.triggers import Timer

    quiet_inputs(dut)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    unknown = unknown_count(dut)
    for _ in range(4):
        dut.clk_logic.value = 1
        await Timer(5, unit="ns")
        dut.clk_logic.value = 0
        await Timer(5, unit="ns")
    dut.rst_n.value = 1
    for _ in range(4):
        dut.clk_logic.value = 1
        await Timer(5, unit="ns")
        dut.clk_logic.value = 0
        await Timer(5, unit="ns")
    unknown += unknown_count(dut)
    return {"case": "reset", "reset_x_outputs": unknown, "pass": unknown == 0}


async def run_case(dut, name):
    case = CASES[name]
    plant = make_plant(case)
    bench = Bench(dut, plant)
    if "reset_in" in case:
        return await reset_case(bench, case, name)
    if "slow_after_lock" in case:
        return await slow_case(bench, case, name)
    if "slip_hz" in case:
        return await slip_case(bench, case, name)
    return await cold_case(bench, case, name)


try:
    import cocotb

    @cocotb.test()
    async def logic_case(dut):
        name = os.environ["MLC_LOGIC_CASE"]
        result = await (reset_test(dut) if name == "reset" else run_case(dut, name))
        pathlib.Path(os.environ["MLC_LOGIC_RESULT"]).write_text(json.dumps(result))
except ImportError:
    pass


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", choices=sorted(CASES))
    args = parser.parse_args()
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/runs/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    runner.build(sources=sources, hdl_toplevel="mlc_logic", build_dir=folder / "sim",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)

    names = [args.case] if args.case else list(CASES)
    failures = 0
    finished = 0
    for name in names + ["reset"]:
        result_file = folder / f"{name}.json"
        result_file.unlink(missing_ok=True)
        os.environ["MLC_LOGIC_CASE"] = name
        os.environ["MLC_LOGIC_RESULT"] = str(result_file)
        runner.test(hdl_toplevel="mlc_logic", test_module="logic", test_dir=folder / "sim",
                    build_dir=folder / "sim", seed=SEED,
                    extra_env={"PYTHONPATH": str(ROOT / "benches") + os.pathsep + str(ROOT)})
        if not result_file.exists():
            print(f"{name}: simulation did not finish")
            sys.exit(2)
        result = json.loads(result_file.read_text())
        if name == "reset":
            reset_x = result["reset_x_outputs"]
            continue
        finished += 1
        failures += 0 if result["pass"] else 1
        figures = ", ".join(f"{key} {value:.3g}" if isinstance(value, float) else f"{key} {value}"
                            for key, value in result.items() if key not in ("case", "pass", "failed"))
        missed = "" if result["pass"] else f" (missed: {' '.join(result['failed'])})"
        print(f"{'PASS' if result['pass'] else 'FAIL'} {name}: {figures}{missed}")
    print(f"failures = {failures}")
    print(f"cases = {finished}")
    print(f"reset_x_outputs = {reset_x}")


if __name__ == "__main__":
    main()
