#!/usr/bin/env python3
"""Block benches, the tank bench and the free run at every crossing corner, with a summary table."""

import os
import signal
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
# ngspice runs at once; the tank bench takes two of them
SLOTS = 3
TANK_JOBS = 2
# seconds a bench may take before it is stopped and counted as failed
TIMEOUT = 2400


def crossings():
    return [entry["name"] for entry in tomllib.loads((BENCHES / "crossings.toml").read_text())["corner"]]


def jobs(corner, where):
    found = []
    for deck in sorted((BENCHES / "blocks").glob("*.sp")):
        command = [sys.executable, str(BENCHES / "sim.py"), str(deck), "--corner", corner,
                   "--dir", str(where / corner / deck.stem)]
        found.append((deck.stem, command, {}, 1))
    found.append(("tank", [sys.executable, str(BENCHES / "tank.py")],
                  {"MLC_JOBS": str(TANK_JOBS), "SIGNOFF_DIR": str(where / corner)}, TANK_JOBS))
    found.append(("freerun", [sys.executable, str(BENCHES / "freerun.py"), "--dir", str(where / corner / "freerun")],
                  {}, 1))
    return found


class Slots:
    """Counts ngspice runs in flight, so that a bench with two runs holds two slots."""

    def __init__(self, total):
        self.free = total
        self.turn = threading.Condition()

    def hold(self, count):
        with self.turn:
            self.turn.wait_for(lambda: self.free >= count)
            self.free -= count

    def release(self, count):
        with self.turn:
            self.free += count
            self.turn.notify_all()


def run(job, corner, where, slots):
    name, command, extra, count = job
    environment = dict(os.environ, MLC_CORNER=corner, **extra)
    environment.pop("SIGNOFF_CORNER", None)
    slots.hold(count)
    timed_out = False
    try:
        # The bench runs in its own process group, so that a time-out also stops its ngspice runs.
        with subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                              text=True, start_new_session=True) as process:
            try:
                stdout, stderr = process.communicate(timeout=TIMEOUT)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                stdout, stderr = process.communicate()
                timed_out = True
    finally:
        slots.release(count)
    (where / corner).mkdir(parents=True, exist_ok=True)
    (where / corner / f"{name}.out").write_text(stdout + stderr)
    if timed_out:
        return corner, name, "fail", f"stopped after {TIMEOUT} s"
    if process.returncode:
        last = (stderr.strip() or stdout.strip() or f"exit {process.returncode}").splitlines()[-1]
        return corner, name, "fail", last[:160]
    figures = [line.strip() for line in stdout.splitlines() if " = " in line]
    return corner, name, "ran", f"{len(figures)} figures"


def main():
    where = Path(os.environ.get("CROSSINGS_DIR", ROOT / "build" / "runs" / "crossings"))
    slots = Slots(SLOTS)
    work = [(corner, job) for corner in crossings() for job in jobs(corner, where)]
    with ThreadPoolExecutor(len(work)) as pool:
        results = list(pool.map(lambda item: run(item[1], item[0], where, slots), work))

    lines = ["| corner | bench | result | detail |", "|---|---|---|---|"]
    lines += [f"| {corner} | {name} | {state} | {detail} |" for corner, name, state, detail in sorted(results)]
    table = "\n".join(lines) + "\n"
    (where / "summary.md").write_text(table)
    print(table, end="")
    if any(state == "fail" for _, _, state, _ in results):
        sys.exit("crossings: a bench failed, see the table")


if __name__ == "__main__":
    main()
