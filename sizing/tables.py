#!/usr/bin/env python3
"""Sizing tables of the kit devices and inverters at each corner, written to build/sizing/<corner>/."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sim  # noqa: E402

LENGTHS = (0.13, 0.26, 0.5, 1.0)
DRAINS = (0.3, 0.6, 1.2)
GATE_STOP = 1.2
GATE_STEP = 0.005
DRAIN_STEP = 0.01
WIDTH = 2.0
FINGERS = 2
INVERTERS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4")
LOADS = (2, 5, 10, 20, 50, 100)
PERIOD = 4e-9
DEVICES = {"nmos": +1, "pmos": -1}
DEVICE_COLUMNS = ("l_um", "w_um", "vds_v", "vgs_v", "id_ua", "id_w_ua_um", "gm_us", "gm_id_per_v", "gds_us",
                  "gain", "cgg_ff", "ft_ghz", "vth_v")
INVERTER_COLUMNS = ("cell", "load_ff", "tplh_ps", "tphl_ps", "delay_ps", "rise_ps", "fall_ps")


# Device equations

def transconductance(vgs, drain_current):
    """gm = dId/dVgs along one gate sweep."""
    return np.gradient(np.asarray(drain_current, float), np.asarray(vgs, float), edge_order=2)


def output_conductance(current_low, current_high, vds_low, vds_high):
    """gds = dId/dVds from two sweeps at drain voltages either side of the bias."""
    return (np.asarray(current_high, float) - np.asarray(current_low, float)) / (vds_high - vds_low)


def gm_over_id(gm, drain_current):
    return np.asarray(gm, float) / np.abs(drain_current)


def current_density(drain_current, width):
    return np.abs(drain_current) / width


def gate_capacitance(intrinsic, source_overlap, drain_overlap):
    """Cgg seen at the gate: PSP keeps the overlap and fringe parts out of its cgg."""
    return np.asarray(intrinsic, float) + source_overlap + drain_overlap


def transit_frequency(gm, cgg):
    """fT = gm / (2 pi Cgg)."""
    return np.asarray(gm, float) / (2 * math.pi * np.asarray(cgg, float))


def intrinsic_gain(gm, gds):
    return np.asarray(gm, float) / np.asarray(gds, float)


def check_polarity(kind, vgs, drain_current, gm):
    """An NMOS sweep conducts positive drain current, a PMOS one negative, and gm is positive in both.

    A sweep with its gate voltages reversed or of the wrong sign shows up as a negative gm once the device
    conducts. Below 0.1 % of the top current leakage can bend gm either way, so those points are left out."""
    sign = DEVICES[kind]
    drain_current = np.asarray(drain_current, float)
    top = np.argmax(np.abs(vgs))
    if sign * drain_current[top] <= 0:
        raise ValueError(f"{kind} sweep: drain current {drain_current[top]:.3g} A at Vgs {vgs[top]:.3g} V has "
                         f"the wrong sign for a {kind}")
    conducting = np.abs(drain_current) > 1e-3 * np.max(np.abs(drain_current))
    if np.any(gm[conducting] <= 0):
        first = np.flatnonzero(conducting & (gm <= 0))[0]
        raise ValueError(f"{kind} sweep: gm is {gm[first]:.3g} S at Vgs {vgs[first]:.3g} V; the gate sweep "
                         f"runs the wrong way for a {kind}")


def device_rows(kind, vgs, drain_current, current_low, current_high, vds, cgg, vth, length, width=WIDTH,
                drain_step=DRAIN_STEP):
    """Table rows of one gate sweep at one length and drain voltage (signed as simulated)."""
    vgs = np.asarray(vgs, float)
    gm = transconductance(vgs, drain_current)
    check_polarity(kind, vgs, drain_current, gm)
    gds = output_conductance(current_low, current_high, vds - drain_step, vds + drain_step)
    columns = (np.full_like(vgs, length), np.full_like(vgs, width), np.full_like(vgs, vds), vgs,
               np.asarray(drain_current) * 1e6, current_density(drain_current, width) * 1e6, gm * 1e6,
               gm_over_id(gm, drain_current), gds * 1e6, intrinsic_gain(gm, gds), np.asarray(cgg) * 1e15,
               transit_frequency(gm, cgg) * 1e-9, vth)
    return [dict(zip(DEVICE_COLUMNS, values)) for values in zip(*columns)]


# ngspice output

def parse_sweep(text, columns, points, source="sweep"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, checked whole.

    Every named column, exactly `points` rows and a finite number in every field must be there, so a
    partial run raises ValueError instead of giving a partial table."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{source}: empty file, no header and no data")
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{source}: missing column(s) {', '.join(missing)}")
    if len(rows) != points:
        raise ValueError(f"{source}: truncated sweep, {len(rows)} rows where {points} were expected")
    data = np.empty((points, len(header)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{source}: line {number} has {len(row)} fields where the header names {len(header)}")
        for index, field in enumerate(row):
            try:
                data[number - 2, index] = float(field)
            except ValueError:
                raise ValueError(f"{source}: line {number}, column {header[index]}: non-numeric value "
                                 f"{field!r}") from None
            if not math.isfinite(data[number - 2, index]):
                raise ValueError(f"{source}: line {number}, column {header[index]}: non-numeric value {field!r}")
    return {name: data[:, header.index(name)] for name in [header[0], *columns]}


def read_sweep(path, columns, points):
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: no such file, so ngspice wrote no sweep")
    return parse_sweep(path.read_text(), columns, points, source=str(path))


def gate_grid():
    return np.round(np.arange(0, GATE_STOP + GATE_STEP / 2, GATE_STEP), 9)


def check_scale(scale, expected, source):
    if np.max(np.abs(np.abs(scale) - expected)) > 1e-6:
        raise ValueError(f"{source}: sweep scale does not run 0 to {expected[-1]} V in {GATE_STEP} V steps")


# Decks

def bias_points():
    return [(a, b) for a in range(len(LENGTHS)) for b in range(len(DRAINS))]


def device_deck(kinds=tuple(DEVICES)):
    """One deck holding every length and drain voltage of both devices, with one gate sweep each.

    The kit wraps the PSP device as N<name> inside its subcircuit, so an instance xm1 of sg13_lv_nmos is read
    as @n.xm1.nsg13_lv_nmos[gm] in ngspice 45. Its cgg is the intrinsic part only, and cgsol and cgdol hold
    the overlap and fringe capacitance, so the three are added (gm over 2 pi times the sum is the fug the
    device reports)."""
    lines = ["sizing sweeps of the kit MOS devices",
             "* gm and gds are differences of nearby currents, so Newton must settle far below its default 1e-3",
             ".option reltol=1e-5"]
    control = []
    for kind in kinds:
        sign = DEVICES[kind]
        gate = f"g{kind[0]}"
        lines.append(f"v{gate} {gate} 0 0")
        for a, b in bias_points():
            for part, offset in (("low", -DRAIN_STEP), ("mid", 0.0), ("high", DRAIN_STEP)):
                tag = f"{kind[0]}{part}_{a}_{b}"
                lines.append(f"vd{tag} d{tag} 0 {sign * DRAINS[b] + offset:.4f}")
                lines.append(f"x{tag} d{tag} {gate} 0 0 sg13_lv_{kind} w={WIDTH}u l={LENGTHS[a]}u ng={FINGERS}")
            device = f"@n.x{kind[0]}mid_{a}_{b}.nsg13_lv_{kind}"
            control.append(f"save i(vd{kind[0]}low_{a}_{b}) i(vd{kind[0]}mid_{a}_{b}) i(vd{kind[0]}high_{a}_{b}) "
                           + " ".join(f"{device}[{quantity}]" for quantity in ("cgg", "cgsol", "cgdol", "vth")))
        stop = sign * GATE_STOP
        control.append(f"dc v{gate} 0 {stop} {sign * GATE_STEP}")
        for a, b in bias_points():
            device = f"@n.x{kind[0]}mid_{a}_{b}.nsg13_lv_{kind}"
            for part in ("low", "mid", "high"):
                control.append(f"let id{part}_{a}_{b} = -i(vd{kind[0]}{part}_{a}_{b})")
            for quantity in ("cgg", "cgsol", "cgdol"):
                control.append(f"let {quantity}_{a}_{b} = {device}[{quantity}]")
            control.append(f"let vth_{a}_{b} = {device}[vth]")
        control.append(f"wrdata {kind}.txt " + " ".join(" ".join(sweep_columns(a, b)) for a, b in bias_points()))
    control = ["set wr_singlescale", "set wr_vecnames", *control]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def sweep_columns(a, b):
    return [f"{name}_{a}_{b}" for name in ("idlow", "idmid", "idhigh", "cgg", "cgsol", "cgdol", "vth")]


def inverter_deck(vdd):
    """Each inverter drives its load from an edge made by a copy of itself, so its input slews like a chain."""
    lines = ["sizing delay of the kit inverters", "vsupply vdd 0 {vdd}",
             f"vin in 0 pulse(0 {{vdd}} 100p 20p 20p {PERIOD / 2 - 20e-12:.4g} {PERIOD:.4g})"]
    half = vdd / 2
    for i, cell in enumerate(INVERTERS):
        for j, load in enumerate(LOADS):
            tag = f"{i}_{j}"
            lines += [f"xshape{tag} a{tag} in vdd 0 {cell}", f"xcell{tag} y{tag} a{tag} vdd 0 {cell}",
                      f"cload{tag} y{tag} 0 {load}f"]
            lines += [f".meas tran tphl_{tag} trig v(a{tag}) val={half} rise=1 targ v(y{tag}) val={half} fall=1",
                      f".meas tran tplh_{tag} trig v(a{tag}) val={half} fall=1 targ v(y{tag}) val={half} rise=1",
                      f".meas tran fall_{tag} trig v(y{tag}) val={0.8 * vdd} fall=1 targ v(y{tag}) val={0.2 * vdd} fall=1",
                      f".meas tran rise_{tag} trig v(y{tag}) val={0.2 * vdd} rise=1 targ v(y{tag}) val={0.8 * vdd} rise=1"]
    lines += [f".tran 1p {PERIOD + 100e-12:.4g}", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def run_deck(deck, folder, name):
    """These decks need only the kit, so they name no cell of ours."""
    folder = Path(folder)
    values, log = sim.run(deck, folder, name, cells=[])
    if missed := sim.failed_measures(log):
        raise sim.SimError(f"{folder / name}.sp: measures found nothing: {', '.join(missed)}")
    return values


def device_tables(folder):
    run_deck(device_deck(), folder, "devices")
    grid = gate_grid()
    tables = {}
    for kind, sign in DEVICES.items():
        columns = [name for a, b in bias_points() for name in sweep_columns(a, b)]
        sweep = read_sweep(Path(folder) / f"{kind}.txt", columns, len(grid))
        scale = next(iter(sweep.values()))
        check_scale(scale, grid, f"{kind}.txt")
        rows = []
        for a, b in bias_points():
            cgg = gate_capacitance(sweep[f"cgg_{a}_{b}"], sweep[f"cgsol_{a}_{b}"], sweep[f"cgdol_{a}_{b}"])
            rows += device_rows(kind, scale, sweep[f"idmid_{a}_{b}"], sweep[f"idlow_{a}_{b}"],
                                sweep[f"idhigh_{a}_{b}"], sign * DRAINS[b], cgg, sweep[f"vth_{a}_{b}"], LENGTHS[a])
        tables[kind] = rows
    return tables


def inverter_table(folder, vdd):
    values = run_deck(inverter_deck(vdd), folder, "inverters")
    rows = []
    for i, cell in enumerate(INVERTERS):
        for j, load in enumerate(LOADS):
            tag = f"{i}_{j}"
            found = {name: values.get(f"{name}_{tag}") for name in ("tplh", "tphl", "rise", "fall")}
            if None in found.values():
                raise ValueError(f"inverters.log: no measure for {cell} at {load} fF")
            rows.append({"cell": cell, "load_ff": load, "tplh_ps": found["tplh"] * 1e12,
                         "tphl_ps": found["tphl"] * 1e12, "delay_ps": (found["tplh"] + found["tphl"]) / 2 * 1e12,
                         "rise_ps": found["rise"] * 1e12, "fall_ps": found["fall"] * 1e12})
    return rows


def write_csv(path, columns, rows):
    """Write beside the table and rename, because other cells read these tables while we rebuild them."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part")
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[name] if isinstance(row[name], str) else f"{row[name]:.6g}" for name in columns])
    os.replace(partial, path)


# Summary

def at_gm_id(rows, length, vds, target):
    """Interpolate a sweep at one gm/ID, on the side of the gm/ID peak that lies above threshold."""
    sweep = [row for row in rows if row["l_um"] == length and row["vds_v"] == vds]
    ratio = np.array([row["gm_id_per_v"] for row in sweep])
    peak = int(np.argmax(ratio))
    ratio = ratio[peak:][::-1]
    if not ratio[0] <= target <= ratio[-1]:
        return None
    return {name: np.interp(target, ratio, [row[name] for row in sweep[peak:][::-1]])
            for name in ("vgs_v", "id_w_ua_um", "ft_ghz", "gain")}


def summary(corner, tables, inverters):
    lines = [f"{corner}"]
    for kind, rows in tables.items():
        for length in (0.13, 0.5):
            vds = DEVICES[kind] * 0.6
            for target in (8, 12, 16, 20):
                pick = at_gm_id(rows, length, vds, target)
                if pick:
                    lines.append(f"  {kind} L {length} um Vds {vds:+.1f} V gm/ID {target:2d}: Vgs {pick['vgs_v']:+.3f} V, "
                                 f"ID/W {pick['id_w_ua_um']:7.2f} uA/um, fT {pick['ft_ghz']:6.1f} GHz, "
                                 f"gm/gds {pick['gain']:5.1f}")
    for row in inverters:
        if row["load_ff"] in (10, 50):
            lines.append(f"  {row['cell']} {row['load_ff']:3d} fF: delay {row['delay_ps']:6.1f} ps "
                         f"(tplh {row['tplh_ps']:.1f}, tphl {row['tphl_ps']:.1f}), rise {row['rise_ps']:.1f} ps, "
                         f"fall {row['fall_ps']:.1f} ps")
    return "\n".join(lines)


def build(corner, out, scratch):
    """Tables of one corner. signoff fixes its own corner through $SIGNOFF_CORNER, so only that one can run."""
    fixed = os.environ.get("SIGNOFF_CORNER")
    if fixed and fixed != corner:
        raise sim.SimError(f"SIGNOFF_CORNER is {fixed}, so corner {corner} cannot be run here")
    os.environ["MLC_CORNER"] = corner
    folder = Path(scratch) / corner
    tables = device_tables(folder)
    inverters = inverter_table(folder, sim.corner()["vdd"])
    for kind, rows in tables.items():
        write_csv(Path(out) / corner / f"{kind}.csv", DEVICE_COLUMNS, rows)
    write_csv(Path(out) / corner / "inverter.csv", INVERTER_COLUMNS, inverters)
    return summary(corner, tables, inverters)


def main():
    parser = argparse.ArgumentParser(description="gm/ID, fT, gds and inverter delay tables at each corner")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--corner", default=None, help="one corner (default $MLC_CORNER or typical)")
    choice.add_argument("--all", action="store_true", help="every corner of the limits")
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--runs", default=None, help="scratch folder for the ngspice runs")
    args = parser.parse_args()
    if args.all:
        names = list(sim.corners())
    else:
        names = [args.corner or os.environ.get("SIGNOFF_CORNER") or os.environ.get("MLC_CORNER", "typical")]
    runs = Path(args.runs or ROOT / "build" / "runs" / "sizing")
    try:
        for name in names:
            if name not in sim.corners():
                raise sim.SimError(f"unknown corner {name}; the limits name {', '.join(sim.corners())}")
            print(build(name, args.out, runs), flush=True)
    except (sim.SimError, ValueError) as error:
        sys.exit(f"tables: {error}")


if __name__ == "__main__":
    main()
