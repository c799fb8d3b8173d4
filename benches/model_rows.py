"""Model rows at this corner: the tracking loop after the trim, cold start through the logic's windows, and noise."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import injection  # noqa: E402
import lock  # noqa: E402
import loop  # noqa: E402
import noise  # noqa: E402
import presets  # noqa: E402
import pump  # noqa: E402
import sim  # noqa: E402
from model import calibration  # noqa: E402
from model import loop as tracking  # noqa: E402

# inj_dly of the transfer runs
INJ_DLY = 64
# ngspice runs at once in a hand run; sign-off sets one
WORKERS = 4


def folder(where=None):
    return sim.bench_folder("model", where)


def mode_rows(mode, where, delay):
    """Band, trim and vctrl as the logic leaves them, then the pump and the injection there, the loop's
    crossover and the noise estimate."""
    lock.stage(f"{mode.name}: band, pump trim and vctrl from the loaded oscillator")
    found = presets.find(mode, where / "presets", 2)
    band, icp, dn, counts, vctrl, kvco = (found[key] for key in ("band", "icp", "dn", "counts", "vctrl", "kvco"))
    lock.stage(f"{mode.name}: pump at code {icp} and {vctrl:.3f} V, injection transfer at band {band}")
    setup = injection.Mode(mode.name, mode.f_ref, mode.f_osc, mode.tap_on, mode.width_sel, band, vctrl)
    with ThreadPoolExecutor(sim.workers(2)) as pool:
        pumped = pool.submit(pump.small_signal, icp, vctrl, where / "pump", 1 / mode.f_ref)
        transferred = pool.submit(injection.transfer, setup, INJ_DLY, delay.result(), where / "transfer", 2)
        gain, transfer = pumped.result(), transferred.result()

    # tracking loop with injection off, the pump at its small-signal gain
    current = gain["icp_ua"] * 1e-6 * gain["gain_ratio"]
    bandwidth, margin = tracking.crossover(current, abs(kvco))
    retry = not calibration.reach_ok(counts[0], counts[1], mode.name)
    cold = calibration.cold_start_seconds(mode.name, retry=retry)

    lock.stage(f"{mode.name}: noise estimate")
    estimate = noise.rows(mode.name, band, vctrl, icp, transfer["beta"], kvco, current, where / "noise", double=False)
    return {"band": band, "icp": icp, "dn": dn, "vctrl": vctrl, "kvco": kvco, "gain": gain["gain_ratio"],
            "current": current, "bandwidth": bandwidth, "margin": margin, "retry": retry, "cold": cold,
            "beta": transfer["beta"], "noise": estimate}


def main():
    parser = argparse.ArgumentParser(description="model rows at this corner")
    parser.add_argument("--dir", default=None, help="run folder, build/runs/model/CORNER by default")
    args = parser.parse_args()
    where = folder(args.dir)
    where.mkdir(parents=True, exist_ok=True)
    print(f"model: corner {sim.corner()['name']}", flush=True)
    try:
        with ThreadPoolExecutor(sim.workers(WORKERS)) as pool:
            delay = pool.submit(injection.pulse_delay, INJ_DLY, where / "delay")
            modes = {name: pool.submit(mode_rows, mode, where / name, delay) for name, mode in loop.MODES.items()}
            rows = {name: future.result() for name, future in modes.items()}
            delay = delay.result()
    except (sim.SimError, ValueError, KeyError) as failure:
        sys.exit(f"model: {failure}")

    lock.say("inj_delay_ps", delay * 1e12)
    for name, row in rows.items():
        tag = name[1:]
        lock.say(f"band{tag}", row["band"])
        lock.say(f"icp{tag}_code", row["icp"])
        lock.say(f"trim{tag}_dn", row["dn"])
        lock.say(f"vctrl{tag}", row["vctrl"])
        lock.say(f"kvco{tag}_mhz_per_v", row["kvco"] / 1e6)
        lock.say(f"pump{tag}_gain_ratio", row["gain"])
        lock.say(f"pump{tag}_current_ua", row["current"] * 1e6)
        lock.say(f"bw{tag}_mhz", row["bandwidth"] / 1e6)
        lock.say(f"pm{tag}_deg", row["margin"])
        lock.say(f"kvco{tag}_retry", int(row["retry"]))
        lock.say(f"cold{tag}_us", row["cold"] * 1e6)
        lock.say(f"beta{tag}", row["beta"])
        estimate = row["noise"]
        for label, key in ((f"jitter{tag}_ps", "jitter_ps"), (f"supply_jitter{tag}_ps", "supply_jitter_ps"),
                           (f"jitter{tag}_osc_ps", "jitter_osc_ps"), (f"jitter{tag}_ref_ps", "jitter_ref_ps"),
                           (f"jitter{tag}_pump_ps", "jitter_pump_ps"), (f"jitter{tag}_free_ps", "jitter_free_ps"),
                           (f"gamma{tag}_rms", "gamma_rms"), (f"pushing{tag}_mhz_per_v", "pushing_mhz_per_v")):
            lock.say(label, estimate[key])
        if not math.isfinite(row["bandwidth"]):
            sys.exit(f"model: no crossover in {name}")
    sim.print_cpu(where, depth=2)


if __name__ == "__main__":
    main()
