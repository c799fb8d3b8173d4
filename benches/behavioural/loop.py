"""Behavioural clock multiplier around the kit's filter: phase-domain oscillator with current injection,
ideal dividers, an event-driven PFD and an ideal pump, used to pick beta, icp and the presets."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import sim  # noqa: E402

MODES = {"m64": (200e6, 78.125e-12), "m50": (156.25e6, 100e-12)}
DECK = """behavioural clock multiplier loop
* cells: mlc_lpf
.param f_ref={f_ref} n=32 kvco={kvco} v0={v0} offset={offset} icp={icp} kick={kick} psi0={psi0}
vdd vdd 0 {{vdd}}
vref ref 0 PWL({ref})
vpulse pulse 0 PWL({pulse})

* oscillator phase against n*f_ref
bphase 0 theta i = 2*pi*(offset + kvco*(v(vctrl) - v0)) + kick*v(pulse)*cos(2*pi*n*f_ref*time + v(theta))
cphase theta 0 1
* keeps the operating point defined; its leak is far below one degree over the run
rphase theta 0 1e13
bfdiv fdiv 0 v = {{vdd}}/2*(1 + tanh(60*sin((2*pi*n*f_ref*time + v(theta))/n + psi0)))

* phase-frequency detector
aref [ref fdiv] [dref dfdiv] sense
.model sense adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
ahigh one high
.model high d_pullup(load=0)
aup one dref zero reset up upb flop
adn one dfdiv zero reset dn dnb flop
alow zero low
.model low d_pulldown(load=0)
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
areset [up dn] reset both
.model both d_and(rise_delay=60p fall_delay=5p)
aout [up dn] [vup vdn] drive
.model drive dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

* pump into the kit filter
bpump 0 vctrl i = icp*(v(vup) - v(vdn))/1.2
xlpf vctrl vdd 0 mlc_lpf

.ic v(theta)={theta0} v(vctrl)={v0} v(xlpf.{c1node})={v0}
.tran 2p {stop} 0 2p
.control
run
wrdata {data} v(theta) v(vctrl)
.endc
.end
"""


def edges(start, period, count, rise=50e-12, high=1.2):
    points = [(0, 0)]
    for k in range(count):
        t = start + k * period
        points += [(t, 0), (t + rise, high), (t + period / 2, high), (t + period / 2 + rise, 0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def windows(centres, width):
    points = [(0, 0)]
    for t in centres:
        points += [(t - width / 2 - 1e-12, 0), (t - width / 2, 1), (t + width / 2, 1), (t + width / 2 + 1e-12, 0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def run(mode="m64", beta=0.15, icp=107e-6, kvco=100e6, offset_ppm=0.0, mismatch=0.0, step_deg=90.0,
        cycles=120, inject_delay=300e-12, folder=None):
    f_ref, width = MODES[mode]
    n, v0 = 32, 0.6
    f_osc = n * f_ref
    period, omega = 1 / f_ref, 2 * math.pi * f_osc
    start = 2e-9
    refs = start + np.arange(cycles) * period
    centres = refs + 25e-12 + inject_delay
    # pull per pulse is (2 kick / omega) sin(omega width / 2) for a pulse centred on the peak
    kick = beta * omega / (2 * math.sin(omega * width / 2))
    settled = (math.pi / 2 - omega * centres[0]) % (2 * math.pi)
    psi0 = -(2 * math.pi * f_ref * (refs[0] + 25e-12 + mismatch) + settled / n)
    folder = Path(folder or Path(os.environ.get("SIGNOFF_DIR", sim.ROOT / "build/runs")) / "behavioural" / mode)
    deck = DECK.format(f_ref=f_ref, kvco=kvco, v0=v0, offset=offset_ppm * 1e-6 * f_osc, icp=icp, kick=kick,
                       psi0=psi0, ref=edges(start, period, cycles + 1), pulse=windows(centres, width),
                       theta0=settled + math.radians(step_deg), c1node=lpf_node(), stop=refs[-1] + period,
                       data="phase.txt")
    sim.run(deck, folder, "loop")
    time, values = measure.read_columns(folder / "phase.txt", ["theta", "vctrl"])
    theta = np.interp(centres, time, values["theta"])
    error = np.degrees((omega * centres + theta - math.pi / 2 + math.pi) % (2 * math.pi) - math.pi)
    vctrl = np.interp(refs, time, values["vctrl"])
    return error, vctrl


def lpf_node():
    """The filter's inner node, where C1 hangs, named as in circuits/mlc_lpf.sp."""
    text = (sim.ROOT / "circuits" / "mlc_lpf.sp").read_text()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xc") and "cap_cmim" in line and "vctrl" not in words[1:3]:
            return words[1] if words[2] == "vdd" else words[2]
    raise SystemExit("behavioural loop: no C1 node found in circuits/mlc_lpf.sp")


def main():
    parser = argparse.ArgumentParser(description="behavioural lock run")
    parser.add_argument("--mode", default="m64", choices=MODES)
    parser.add_argument("--beta", type=float, default=0.15)
    parser.add_argument("--icp", type=float, default=107e-6)
    parser.add_argument("--kvco", type=float, default=100e6)
    parser.add_argument("--offset-ppm", type=float, default=0.0)
    parser.add_argument("--mismatch-ps", type=float, default=0.0)
    parser.add_argument("--cycles", type=int, default=120)
    parser.add_argument("--dir", default=None, help="run folder")
    args = parser.parse_args()
    error, vctrl = run(args.mode, args.beta, args.icp, args.kvco, args.offset_ppm, args.mismatch_ps * 1e-12,
                       cycles=args.cycles, folder=args.dir)
    cycles, held, final = measure.lock(error)
    tail = vctrl[-20:]
    print(f"lock_cycles = {cycles}")
    print(f"held_cycles = {held}")
    print(f"final_phase_deg = {final:.3f}")
    print(f"vctrl_end = {vctrl[-1]:.5f}")
    print(f"vctrl_drift_mv = {1e3 * (tail[-1] - tail[0]):.4f}")
    for k in range(0, len(error), 10):
        print(f"phase_cycle{k:03d} = {error[k]:.3f}")


if __name__ == "__main__":
    main()
