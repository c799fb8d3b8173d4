#!/usr/bin/env python3
"""Two-level model of the switched coil: picks the tap ratio k and the tap switch width."""

# After "Modeling and Synthesis of Wide-Band Switched-Resonators for VCOs" (Sadhu, Omole, Harjani),
# Sections III to V: each switch state is reduced to a parallel RLC, the on state through the switch's
# on-resistance and the off state through its off-capacitance. Here the switch sits between two series
# coupling caps (its source and drain are biased apart from the coil), so the on state also carries the
# caps' reactance, and the off state the caps in series with the switch and their bottom plates.

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sim  # noqa: E402

F64 = 6.4e9
F50 = 5.0e9
SPAN = 0.09                 # bank and varactor reach, each side of the centre
MIN_M50_SPAN = 0.165        # whole m50 span for the bank that gives 18 % in m64
COUPLING = 20e-12           # each series cap (cap_cmim 115 x 115 um)
BOTTOM_PLATE = 0.01         # bottom plate to substrate, share of the cap (estimate)
CAP_ESR = 0.055             # cap_cmim series resistance
WIDTHS_UM = (150, 300, 450, 600, 800, 1000, 1400)
PAIR_CURRENT = 1.95e-3      # each side of the core in m64
BANK_UNIT_UM = 6.4          # bank unit switch and its series cap per side
BANK_UNIT_CAP = 12.5e-15
VARACTOR_SHARE = 0.08       # varactor share of the tank capacitance, and its Q near mid-range
VARACTOR_Q = 8.0

DECK = """resonator: switch and pair data, coil impedances
* cells: mlc_vco
vdd vdd 0 {vdd}
* switch on: Vgs = vdd, source and drain at vss, 100 um in 10 um fingers
xon don vdd 0 0 sg13_lv_nmos w=100u l=0.13u ng=10
von don 0 dc 0 ac 1
* switch off: gate, source and drain at vdd
xoff doff vdd soff 0 sg13_lv_nmos w=100u l=0.13u ng=10
voff doff 0 dc {vdd} ac 1
vsoff soff 0 dc {vdd}
* one side of the core, 40 um at its bias current, drain and gate at vdd
xpair vdd vdd spair 0 sg13_lv_nmos w=40u l=0.13u ng=8
ipair spair 0 {current}
* coil: taps shorted, taps open, and inner turns alone
xshort sp sn ta ta ctr 0 mlc_coil
xopen op on oa ob ctr 0 mlc_coil
xinner ip in ia ib ctr 0 mlc_coil
vctr ctr 0 0
ish1 0 sp dc 0 ac 1
ish2 sn 0 dc 0 ac 1
iop1 0 op dc 0 ac 1
iop2 on 0 dc 0 ac 1
iin1 0 ia dc 0 ac 1
iin2 ib 0 dc 0 ac 1
.control
op
let gm = @n.xpair.nsg13_lv_nmos[gm]
echo "pair_gm = $&gm"
{analyses}.endc
.end
"""


ANALYSIS = """ac lin 1 {freq} {freq}
let ron = real(1/(-i(von)))
let coff = imag(-i(voff))/(2*pi*{freq})
let goff = real(-i(voff))
echo "goff100_{tag} = $&goff"
let zs = v(sp)-v(sn)
let zo = v(op)-v(on)
let zi = v(ia)-v(ib)
let part = real(zs)
echo "outer_r_{tag} = $&part"
let part = imag(zs)
echo "outer_x_{tag} = $&part"
let part = real(zo)
echo "whole_r_{tag} = $&part"
let part = imag(zo)
echo "whole_x_{tag} = $&part"
let part = real(zi)
echo "inner_r_{tag} = $&part"
let part = imag(zi)
echo "inner_x_{tag} = $&part"
echo "ron100_{tag} = $&ron"
echo "coff100_{tag} = $&coff"
"""


def device_data(folder):
    analyses = "".join(ANALYSIS.format(freq=f"{freq:g}", tag=tag) for tag, freq in (("64", F64), ("50", F50)))
    deck = DECK.replace("{current}", f"{PAIR_CURRENT:g}").replace("{analyses}", analyses)
    values, log = sim.run(deck, folder, "resonator")
    if missed := sim.failed_measures(log):
        sys.exit(f"resonator: measures found nothing: {', '.join(missed)}")

    data = {"gm": values["pair_gm"]}
    for tag in ("64", "50"):
        data[tag] = {name: values[f"{name}_{tag}"] for name in
                     ("ron100", "coff100", "goff100", "outer_r", "outer_x", "whole_r", "whole_x", "inner_r", "inner_x")}
    return data


class Coil:
    """Outer and inner turns from the coil model, rescaled to tap ratio k = L_inner / L_total at equal Q."""

    def __init__(self, data, k):
        self.parts = {}
        for tag, freq in (("64", F64), ("50", F50)):
            part = data[tag]
            omega = 2 * np.pi * freq
            total_l = part["whole_x"] / omega
            outer_q = part["outer_x"] / part["outer_r"]
            inner_q = part["inner_x"] / part["inner_r"]
            self.parts[tag] = {"outer": (1 - k) * total_l * omega * (1 / outer_q + 1j),
                               "inner": k * total_l * omega * (1 / inner_q + 1j)}

    def impedance(self, tag, switch):
        outer, inner = self.parts[tag]["outer"], self.parts[tag]["inner"]
        return outer + inner * switch / (inner + switch)


def switch_states(data, width_um, tag):
    """Two levels of the tap switch as seen across the taps, series caps included."""
    omega = 2 * np.pi * (F64 if tag == "64" else F50)
    part = data[tag]
    caps = 2 / (1j * omega * COUPLING) + 2 * CAP_ESR
    on = part["ron100"] * 100 / width_um + caps
    node = (part["goff100"] + 1j * omega * part["coff100"]) * width_um / 100 + 1j * omega * BOTTOM_PLATE * COUPLING
    off = caps + 2 / node
    return on, off


def tank(data, width_um, k):
    """Inductive side of the tank in both modes: L, Q and the m50 frequency at the m64 mid-code C."""
    coil = Coil(data, k)
    on, _ = switch_states(data, width_um, "64")
    z64 = coil.impedance("64", on)
    omega64 = 2 * np.pi * F64
    l64 = z64.imag / omega64
    capacitance = 1 / (omega64 ** 2 * l64)

    _, off = switch_states(data, width_um, "50")
    z50 = coil.impedance("50", off)
    l50 = z50.imag / (2 * np.pi * F50)
    f50 = 1 / (2 * np.pi * np.sqrt(l50 * capacitance))
    return {"l64": l64, "q64": z64.imag / z64.real, "l50": l50, "q50": z50.imag / z50.real,
            "f50": f50, "capacitance": capacitance}


def solve_k(data, width_um):
    low, high = 0.05, 0.7
    for _ in range(60):
        k = (low + high) / 2
        if tank(data, width_um, k)["f50"] > F50:
            low = k
        else:
            high = k
    return (low + high) / 2


def m50_span(data, width_um, k):
    """Relative m50 span for the capacitance range that gives +-SPAN in m64.

    The off-state tap capacitance raises the inner turns' L as the frequency rises, which squeezes it."""
    base = tank(data, width_um, k)
    coil = Coil(data, k)
    part = data["50"]
    spans = []
    for scale in ((1 + SPAN) ** -2, (1 - SPAN) ** -2):
        capacitance = base["capacitance"] * scale
        freq = F50
        for _ in range(30):
            omega = 2 * np.pi * freq
            node = (part["goff100"] + 1j * omega * part["coff100"]) * width_um / 100 + 1j * omega * BOTTOM_PLATE * COUPLING
            off = 2 / (1j * omega * COUPLING) + 2 / node
            inner = coil.parts["50"]["inner"].real + 1j * coil.parts["50"]["inner"].imag * freq / F50
            outer = coil.parts["50"]["outer"].real + 1j * coil.parts["50"]["outer"].imag * freq / F50
            z = outer + inner * off / (inner + off)
            freq = 1 / (2 * np.pi * np.sqrt(z.imag / omega * capacitance))
        spans.append(freq / F50 - 1)
    return sorted(spans)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    folder = Path(args.dir or sim.ROOT / "build" / "runs" / "resonator" / sim.corner()["name"])
    data = device_data(folder)

    print(f"switch, 100 um at L 0.13u: Ron {data['64']['ron100']:.2f} ohm, Coff {data['64']['coff100'] * 1e15:.1f} fF "
          f"(drain to AC ground, gate at vdd)")
    print("width_um     k   L64_nH   Q64   L50_nH   Q50   m50_span_pct   worst_Q")
    rows = []
    for width in WIDTHS_UM:
        k = solve_k(data, width)
        result = tank(data, width, k)
        low, high = m50_span(data, width, k)
        worst = min(result["q64"], result["q50"])
        rows.append((width, k, result, high - low, worst))
        print(f"{width:8d}  {k:5.3f}  {result['l64'] * 1e9:6.3f}  {result['q64']:5.2f}  {result['l50'] * 1e9:6.3f}  "
              f"{result['q50']:5.2f}  {100 * low:+6.2f}/{100 * high:+5.2f}   {worst:6.2f}")

    # A wider switch lifts Q64 but its off-capacitance squeezes the m50 span: take the best worst-mode Q
    # among the widths that keep the m50 span.
    width, k, result, span, worst = max((row for row in rows if row[3] >= MIN_M50_SPAN), key=lambda row: row[4])
    print(f"chosen: switch {width} um, k = {k:.3f}, the best worst-mode coil Q ({worst:.2f}) among the widths "
          f"that keep the m50 span at {100 * MIN_M50_SPAN:.1f} % or more ({100 * span:.1f} %)")
    print(f"coil model: k = {data['64']['inner_x'] / data['64']['whole_x']:.3f} at 6.4 GHz, "
          f"Q {data['64']['outer_x'] / data['64']['outer_r']:.2f} with the taps shorted, "
          f"Q {data['50']['whole_x'] / data['50']['whole_r']:.2f} at 5.0 GHz with the taps open")

    omega = 2 * np.pi * F64
    bank_q = 1 / (omega * data["64"]["ron100"] * 100 / BANK_UNIT_UM * BANK_UNIT_CAP / 2)
    bank_share = 0.5
    inverse_q = 1 / result["q64"] + bank_share / bank_q + VARACTOR_SHARE / VARACTOR_Q
    rp = omega * result["l64"] / inverse_q
    gain = data["gm"] * rp / 2
    print(f"bank Q {bank_q:.1f}, tank Q {1 / inverse_q:.2f}, Rp {rp:.0f} ohm differential at the fullest code")
    print(f"startup64_margin = {gain:.3f}")
    print(f"(gm {data['gm'] * 1e3:.1f} mS a side at {PAIR_CURRENT * 1e3:.2f} mA; start-up needs gm*Rp/2 > 1)")


if __name__ == "__main__":
    main()
