"""Timing rows at this corner: the pump's zero and gain against lag, the arbiter under mismatch and the delay step."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import arbiter  # noqa: E402
import injection  # noqa: E402
import lock  # noqa: E402
import loop  # noqa: E402
import presets  # noqa: E402
import pump  # noqa: E402
import sim  # noqa: E402

# arbiter mismatch samples, for the mean and 3 sigma
ARBITER_SAMPLES = 20
# ngspice runs at once in a hand run; sign-off sets one
WORKERS = 4


def folder(where=None):
    return sim.bench_folder("timing", where)


def mode_rows(mode, where):
    """Pump trim and vctrl as the logic leaves them, then the pump's offset and gain there."""
    lock.stage(f"{mode.name}: band, pump trim and vctrl from the loaded oscillator")
    found = presets.find(mode, where / "presets", 2)
    lock.stage(f"{mode.name}: pump at code {found['icp']} and {found['vctrl']:.3f} V over {len(pump.LAGS_PS)} lags")
    gain = pump.measure(found["icp"], found["vctrl"], where / "pump", 1 / mode.f_ref, pump.LAGS_PS, 2,
                        pump.FAR_PS)
    return {"icp": found["icp"], "vctrl": found["vctrl"], "pump": gain}


def main():
    parser = argparse.ArgumentParser(description="timing rows at this corner")
    parser.add_argument("--dir", default=None, help="run folder, build/runs/timing/CORNER by default")
    args = parser.parse_args()
    where = folder(args.dir)
    where.mkdir(parents=True, exist_ok=True)
    print(f"timing: corner {sim.corner()['name']}", flush=True)
    try:
        with ThreadPoolExecutor(sim.workers(WORKERS)) as pool:
            lock.stage(f"arbiter under mismatch, {ARBITER_SAMPLES} samples, and delay line codes, beside the rest")
            spread = pool.submit(arbiter.measure, where / "arbiter", ARBITER_SAMPLES, 1, 2)
            sweep = pool.submit(lambda: injection.delay_sweep(where / "delay")[0])
            modes = {name: pool.submit(mode_rows, mode, where / name) for name, mode in loop.MODES.items()}
            rows = {name: future.result() for name, future in modes.items()}
            pulse, mismatch = sweep.result(), spread.result()
    except (sim.SimError, ValueError, KeyError) as failure:
        sys.exit(f"timing: {failure}")

    # timing budget: the pump's zero at the trim's code, the arbiter at 3 sigma and one delay step
    step = float(np.max(np.diff(pulse))) * 1e12
    lock.say("dly_step_max_ps", step)
    lock.say("bbpd_mean_ps", mismatch["offset_ps"])
    lock.say("bbpd_sigma_ps", mismatch["sigma_ps"])
    lock.say("bbpd_3sigma_ps", mismatch["three_sigma_ps"])
    for name, row in rows.items():
        tag = name[1:]
        gain = row["pump"]
        lock.say(f"icp{tag}_code", row["icp"])
        lock.say(f"vctrl{tag}", row["vctrl"])
        lock.say(f"pump_offset{tag}_ps", gain["offset_ps"])
        lock.say(f"pump_offset{tag}_beyond_lags", int(gain["offset_beyond_lags"]))
        lock.say(f"pump_gain{tag}_min", gain["gain_ratio_min"])
        lock.say(f"pump_gain{tag}_max", gain["gain_ratio_max"])
        lock.say(f"pump_mismatch{tag}_pct", gain["mismatch_pct"])
        lock.say(f"timing_budget{tag}_ps", abs(gain["offset_ps"]) + mismatch["three_sigma_ps"] + step)
    sim.print_cpu(where, depth=2)


if __name__ == "__main__":
    main()
