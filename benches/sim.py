"""ngspice runs for the benches: kit models at a corner, the cells, and the figures a run prints."""

import argparse
import glob
import os
import re
import resource
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mainlane_clock.limits.toml"
KIT = "ihp-sg13g2"
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = [ROOT / "models" / "coil.sp", ROOT / "models" / "lanes.sp"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Unable to open|Too (few|many) parameters|could not find a valid modelname|unknown subckt", re.I)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)


class SimError(RuntimeError):
    pass


# processor seconds of every finished ngspice run of this process, by run folder
LEDGER = []
LEDGER_LOCK = threading.Lock()


def corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def corner():
    """The corner of this run: signoff's, else $MLC_CORNER, else typical. Crossings are found by name too."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("MLC_CORNER", "typical")
    table = corners()
    crossings = Path(__file__).resolve().parent / "crossings.toml"
    for entry in tomllib.loads(crossings.read_text())["corner"] if crossings.exists() else []:
        table.setdefault(entry["name"], entry)
    if name not in table:
        raise SimError(f"unknown corner {name}; the limits and crossings name {', '.join(table)}")
    return moved(table[name])


def moved(entry):
    """A hand run's corner at another temperature ($MLC_TEMP, C) or supply ($MLC_VDD, V), for a loop held
    while the temperature moves; its name says so. Sign-off hands its own models, which these would
    not reach, so it takes neither."""
    changes = {key: os.environ[variable] for key, variable in (("temp", "MLC_TEMP"), ("vdd", "MLC_VDD"))
               if os.environ.get(variable)}
    if not changes:
        return entry
    if os.environ.get("SIGNOFF_HEADER"):
        raise SimError(f"{', '.join('MLC_' + key.upper() for key in changes)} moves a hand run's corner; "
                       f"sign-off sets its own")
    try:
        values = {key: float(value) for key, value in changes.items()}
    except ValueError:
        raise SimError(f"MLC_TEMP and MLC_VDD must be numbers, not {changes}") from None
    suffix = "".join(f"_{'t' if key == 'temp' else 'v'}{value:g}" for key, value in values.items())
    return dict(entry, **values, name=entry["name"] + suffix)


def workers(default):
    """ngspice runs a bench keeps going at once: $MLC_WORKERS where set (one under sign-off, whose own
    -j counts the benches), else the bench's default for hand runs."""
    value = os.environ.get("MLC_WORKERS")
    if value is None:
        return default
    if not value.isdigit() or int(value) < 1:
        raise SimError(f"MLC_WORKERS must be a whole number of at least 1, not {value!r}")
    return int(value)


SLOTS = None
SLOTS_LOCK = threading.Lock()


def slots():
    """The semaphore that holds this process to workers(4) ngspice runs at once, whatever its pools."""
    global SLOTS
    with SLOTS_LOCK:
        if SLOTS is None:
            SLOTS = threading.BoundedSemaphore(workers(4))
        return SLOTS


def bench_folder(bench, where=None):
    """Where a bench writes its runs: signoff's folder, else where, else build/runs/BENCH/CORNER."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return Path(where) if where else ROOT / "build/runs" / bench / corner()["name"]


def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SimError(f"PDK_ROOT must hold {KIT}")
    return Path(root, KIT)


def header():
    """Model lines at the run's corner. signoff hands us its own; a hand run builds the same sections."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    entry = corner()
    models = pdk() / "libs.tech/ngspice/models"
    process = entry["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{entry.get('res', 'typ')}",
                "CAP": f"cap_{entry.get('cap', 'typ')}", "HBT": f"hbt_{entry.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}", f'.include "{pdk() / STDCELLS}"']
    lines += [f'.include "{path}"' for path in MODELS if path.exists()]
    return "\n".join(lines) + "\n"


def netlist(cells=None):
    """The cells: signoff's netlist of the bench's cells, else those named (default every cell in circuits/)."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if cells is not None:
        files = [ROOT / "circuits" / f"{cell}.sp" for cell in cells]
    else:
        files = sorted(glob.glob(str(ROOT / "circuits" / "mlc_*.sp")))
    return "\n".join(Path(name).read_text() for name in files)


def spiceinit(folder):
    """osdi loads for PSP and the kit's resistors, one thread, and the project on the source path."""
    if os.environ.get("SPICE_USERINIT_DIR") and os.environ.get("SIGNOFF_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    osdi = sorted((pdk() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi] + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return str(folder)


def prepare(deck, folder, name, cells=None, models=None):
    """Write the deck (title line first) into folder with the corner's models and the cells it needs;
    the deck's path and the environment ngspice runs in.

    A hand-run deck may name the cells it needs in a comment line '* cells: mlc_a mlc_b'. models
    replaces the corner's model lines (the mismatch sections, for one)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = deck.partition("\n")
    if cells is None and (named := re.search(r"(?im)^\*[ \t]*cells:[ \t]*(.*)$", deck)):
        cells = named[1].split()
    (folder / "cells.spice").write_text(netlist(cells))
    (folder / "header.spice").write_text(header() if models is None else models)
    # KLU took 14 % less time than Sparse on the whole loop with the same crossings to 0.2 fs. This
    # ngspice has no noise analysis with KLU, so noise decks keep Sparse.
    solver = "" if re.search(r"(?im)^\s*\.?noise\s", body) else ".option klu\n"
    path = folder / f"{name}.sp"
    path.write_text(f"{title}\n.include header.spice\n.include cells.spice\n{solver}{body}")
    return path, dict(os.environ, SPICE_USERINIT_DIR=spiceinit(folder), OMP_NUM_THREADS="1")


def reap(process, folder):
    """Wait for an ngspice process and book its processor time to folder; its exit code."""
    # reaped here rather than by Popen, for the run's own processor time
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with LEDGER_LOCK:
        LEDGER.append((Path(folder).resolve(), usage.ru_utime + usage.ru_stime))
    return process.returncode


def run(deck, folder, name="run", cells=None, label=None, models=None):
    """Run one deck (title line first) with models and cells prepended (prepare); return its figures and
    log. With a label, the deck's progress lines are passed on to our output as they come."""
    path, environment = prepare(deck, folder, name, cells, models)
    lines = []
    with slots(), subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if label and line.startswith("progress "):
                print(f"{label}: {line.strip()}", flush=True)
        reap(process, path.parent)
    log = "".join(lines)
    path.with_suffix(".log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line) and not FAILED.match(line)]
    if process.returncode or errors:
        raise SimError(f"{path}: {errors[0] if errors else 'ngspice exit ' + str(process.returncode)}")
    return figures(log), log


class Piped:
    """One ngspice process in pipe mode, for a bench whose next command follows from what the last one
    gave. Its files, slot and processor time are kept as run keeps them, and its log is written at
    the end."""

    def __init__(self, deck, folder, name, models=None):
        self.path, self.environment = prepare(deck, folder, name, models=models)
        self.folder = self.path.parent
        self.lines = []

    def __enter__(self):
        slots().acquire()
        try:
            self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.folder, env=self.environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            text=True, bufsize=1)
        except OSError:
            slots().release()
            raise
        return self

    def __exit__(self, kind, *_):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        self.lines += self.process.stdout.readlines()
        reap(self.process, self.folder)
        slots().release()
        self.path.with_suffix(".log").write_text("".join(self.lines))
        if kind is None and self.process.returncode:
            raise SimError(f"{self.path}: ngspice exit {self.process.returncode}")
        return False

    def send(self, commands, marker):
        """Write the commands and read ngspice's output up to the line that marker matches; the match."""
        self.process.stdin.write(commands)
        self.process.stdin.flush()
        for line in self.process.stdout:
            self.lines.append(line)
            if ERROR.search(line) and not FAILED.match(line):
                raise SimError(f"{self.path}: {line.strip()}")
            if found := marker.match(line.strip()):
                return found
        raise SimError(f"{self.path}: ngspice ended before {marker.pattern}")


def cpu_minutes():
    """Processor time of every finished ngspice run of this bench so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def cpu_by_group(root, depth=1):
    """Processor minutes of the finished runs under root, grouped by the first depth folders below it."""
    root = Path(root).resolve()
    groups = {}
    with LEDGER_LOCK:
        entries = list(LEDGER)
    for where, seconds in entries:
        if not where.is_relative_to(root):
            continue
        parts = where.relative_to(root).parts[:depth] or ("top",)
        key = re.sub(r"\W", "_", "_".join(parts)).lower()
        groups[key] = groups.get(key, 0.0) + seconds / 60
    return groups


def print_cpu(root, depth=1):
    """bench_cpu_min and one cpu_GROUP_min line a group of run folders."""
    for key, minutes in sorted(cpu_by_group(root, depth).items()):
        print(f"cpu_{key}_min = {minutes:.4g}", flush=True)
    print(f"bench_cpu_min = {cpu_minutes():.4g}", flush=True)


def figures(log):
    found = {}
    for line in log.splitlines():
        if line.lstrip().lower().startswith("stack ="):
            continue
        if match := FIGURE.match(line):
            found[match[1].lower()] = float(match[2])
    return found


def failed_measures(log):
    return [match[1] or match[2] for match in map(FAILED.match, log.splitlines()) if match]


def main():
    parser = argparse.ArgumentParser(description="run a bench deck at a corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    if args.corner:
        os.environ["MLC_CORNER"] = args.corner
    deck = Path(args.deck)
    folder = Path(args.dir or ROOT / "build" / "runs" / deck.stem / corner()["name"])
    try:
        values, log = run(deck.read_text(), folder, deck.stem)
    except SimError as error:
        sys.exit(f"sim: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if missed := failed_measures(log):
        sys.exit(f"sim: measures found nothing: {', '.join(missed)}")


if __name__ == "__main__":
    main()
