"""Model rows at this corner: the tracking loop after the trim, and cold start through the logic's windows."""

import math
import os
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
import noise  # noqa: E402
import presets  # noqa: E402
import pump  # noqa: E402
import sim  # noqa: E402
from model import calibration  # noqa: E402
from model import loop as tracking  # noqa: E402

# lags of the small-signal pump gain; 1 ps is left out because the charge is read to 0.1 ps of lag
GAIN_LAGS_PS = (-5, 5)
# arbiter mismatch samples
ARBITER_SAMPLES = 20
# ngspice runs at once in a hand run; sign-off sets one
WORKERS = 4


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return sim.ROOT / "build/runs/model" / sim.corner()["name"]


def mode_rows(mode, where, sweep):
    """Band, trim and vctrl as the logic leaves them, then the pump and the injection there, the loop's
    crossover and the noise estimate."""
    lock.stage(f"{mode.name}: band, pump trim and vctrl from the loaded oscillator")
    found = presets.find(mode, where / "presets", 2)
    band, icp, dn, counts, vctrl, kvco = (found[key] for key in ("band", "icp", "dn", "counts", "vctrl", "kvco"))
    lock.stage(f"{mode.name}: pump at code {icp} and {vctrl:.3f} V, injection transfer at band {band}")
    setup = injection.Mode(mode.name, mode.f_ref, mode.f_osc, mode.tap_on, mode.width_sel, band, vctrl)
    with ThreadPoolExecutor(sim.workers(2)) as pool:
        pumped = pool.submit(pump.measure, icp, vctrl, where / "pump", 1 / mode.f_ref, pump.LAGS_PS, 2)
        transferred = pool.submit(injection.transfer, setup, 64, sweep.result()[64], where / "transfer", 2)
        gain, transfer = pumped.result(), transferred.result()

    # tracking loop with injection off, the pump at its small-signal gain
    ratio = float(np.mean([gain["gain_ratio"][lag] for lag in GAIN_LAGS_PS]))
    current = gain["icp_ua"] * 1e-6 * ratio
    bandwidth, margin = tracking.crossover(current, abs(kvco))
    retry = not calibration.reach_ok(counts[0], counts[1], mode.name)
    cold = calibration.cold_start_seconds(mode.name, retry=retry)

    lock.stage(f"{mode.name}: noise estimate")
    estimate = noise.rows(mode.name, band, vctrl, icp, transfer["beta"], kvco, current, where / "noise")
    return {"band": band, "icp": icp, "dn": dn, "vctrl": vctrl, "kvco": kvco, "gain": ratio, "current": current,
            "bandwidth": bandwidth, "margin": margin, "retry": retry, "cold": cold, "pump": gain,
            "beta": transfer["beta"], "noise": estimate}


def main():
    where = folder()
    where.mkdir(parents=True, exist_ok=True)
    print(f"model: corner {sim.corner()['name']}", flush=True)
    rows = {}
    try:
        with ThreadPoolExecutor(sim.workers(WORKERS)) as pool:
            lock.stage(f"arbiter under mismatch, {ARBITER_SAMPLES} samples, and delay line codes, beside the rest")
            spread = pool.submit(arbiter.measure, where / "arbiter", ARBITER_SAMPLES, 1, 2)
            sweep = pool.submit(lambda: injection.delay_sweep(where / "delay")[0])
            modes = {name: pool.submit(mode_rows, mode, where / name, sweep) for name, mode in loop.MODES.items()}
            rows = {name: future.result() for name, future in modes.items()}
            pulse, mismatch = sweep.result(), spread.result()
    except (sim.SimError, ValueError, KeyError) as failure:
        sys.exit(f"model: {failure}")

    # timing budget: the pump's zero at the trim's code, the arbiter at 3 sigma and one delay step
    step = float(np.max(np.diff(pulse))) * 1e12
    lock.say("dly_step_max_ps", step)
    lock.say("bbpd_mean_ps", mismatch["offset_ps"])
    lock.say("bbpd_sigma_ps", mismatch["sigma_ps"])
    lock.say("bbpd_3sigma_ps", mismatch["three_sigma_ps"])
    for name, row in rows.items():
        tag = name[1:]
        gain = row["pump"]
        lock.say(f"band{tag}", row["band"])
        lock.say(f"icp{tag}_code", row["icp"])
        lock.say(f"trim{tag}_dn", row["dn"])
        lock.say(f"vctrl{tag}", row["vctrl"])
        lock.say(f"kvco{tag}_mhz_per_v", row["kvco"] / 1e6)
        lock.say(f"pump_offset{tag}_ps", gain["offset_ps"])
        lock.say(f"pump_offset{tag}_beyond_lags", int(gain["offset_beyond_lags"]))
        lock.say(f"pump_gain{tag}_min", gain["gain_ratio_min"])
        lock.say(f"pump_gain{tag}_max", gain["gain_ratio_max"])
        lock.say(f"pump_mismatch{tag}_pct", gain["mismatch_pct"])
        lock.say(f"timing_budget{tag}_ps", abs(gain["offset_ps"]) + mismatch["three_sigma_ps"] + step)
        lock.say(f"pump{tag}_gain_ratio", row["gain"])
        lock.say(f"pump{tag}_current_ua", row["current"] * 1e6)
        lock.say(f"bw{tag}_mhz", row["bandwidth"] / 1e6)
        lock.say(f"pm{tag}_deg", row["margin"])
        lock.say(f"kvco{tag}_retry", int(row["retry"]))
        lock.say(f"cold{tag}_us", row["cold"] * 1e6)
        lock.say(f"beta{tag}", row["beta"])
        estimate = row["noise"]
        for name, key in ((f"jitter{tag}_ps", "jitter_ps"), (f"supply_jitter{tag}_ps", "supply_jitter_ps"),
                          (f"jitter{tag}_osc_ps", "jitter_osc_ps"), (f"jitter{tag}_ref_ps", "jitter_ref_ps"),
                          (f"jitter{tag}_pump_ps", "jitter_pump_ps"), (f"jitter{tag}_free_ps", "jitter_free_ps"),
                          (f"gamma{tag}_rms", "gamma_rms"), (f"pushing{tag}_mhz_per_v", "pushing_mhz_per_v")):
            lock.say(name, estimate[key])
        if not math.isfinite(row["bandwidth"]):
            sys.exit(f"model: no crossover in {name}")
    sim.print_cpu(where, depth=2)


if __name__ == "__main__":
    main()
