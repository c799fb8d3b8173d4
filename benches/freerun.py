#!/usr/bin/env python3
"""Short free run of the whole transistor loop: does it start at this corner, and at what frequency."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

PRESETS = loop.Presets(band=15, vctrl=0.6, icp=32, inj_dly=64)
STOP = 14e-9
# the oscillator's bias settles within about 10 ns, so the frequency is read after it
SETTLED = 10e-9
# least differential swing, volts peak, that counts as running
SWING = 0.2


def folder(mode):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / f"freerun_{mode.name}"
    return sim.ROOT / "build" / "runs" / "freerun" / f"{sim.corner()['name']}_{mode.name}"


def evaluate(time, values, vdd, f_osc):
    """started, free_ghz and the tank swing from a free run's columns."""
    zeros = measure.crossings(time, values["tank"])
    settled = zeros[zeros > SETTLED]
    late = time > SETTLED
    swing = float(np.max(np.abs(values["tank"][late]))) if np.any(late) else 0.0
    toggles = len(measure.crossings(time, values["fdiv"], vdd / 2)) + len(
        measure.crossings(time, values["fdiv"], vdd / 2, rising=False))

    # the frequency needs several whole cycles after the settling time
    running = swing > SWING and len(settled) >= 0.5 * f_osc * (time[-1] - SETTLED)
    free = (len(settled) - 1) / (settled[-1] - settled[0]) if len(settled) > 1 else 0.0
    return {"started": int(running and toggles >= 2), "free_ghz": free / 1e9, "swing_v": swing,
            "fdiv_toggles": toggles}


def main():
    parser = argparse.ArgumentParser(description="free run of the whole loop at the corner of $MLC_CORNER")
    parser.add_argument("--mode", choices=sorted(loop.MODES), default="m64")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    mode = loop.MODES[args.mode]
    where = Path(args.dir) if args.dir else folder(mode)
    vdd = sim.corner()["vdd"]

    text = loop.deck(mode, PRESETS, STOP, 0, data="free.txt", title="free-running loop, pump frozen",
                     pump_enabled=False)
    try:
        sim.run(text, where, "free")
        time, values = measure.read_columns(where / "free.txt", loop.COLUMNS)
    except (sim.SimError, ValueError, OSError) as error:
        sys.exit(f"freerun: {error}")
    if time[-1] < 0.99 * STOP:
        sys.exit(f"freerun: the run stopped at {time[-1] * 1e9:.2f} ns of {STOP * 1e9:.0f}")

    for name, value in evaluate(time, values, vdd, mode.f_osc).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
