"""Phase noise in lock by source, from the spectra table that benches/noise.py leaves in its run folder."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE = re.compile(r"(\w+) = (\S+)")

SOURCES = ("oscillator", "reference", "pump", "total")
STYLES = {"oscillator": "C0", "reference": "C2", "pump": "C1", "total": "k"}


def read(path):
    lines = Path(path).read_text().splitlines()
    header = [line[1:].strip() for line in lines if line.startswith("#")]
    if len(header) != 4 or header[-1].split() != ["offset_hz", *SOURCES]:
        raise SystemExit(f"noise plot: {path} is not a spectra table of benches/noise.py")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 1 + len(SOURCES) or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise SystemExit(f"noise plot: {path} holds no usable spectra")
    return header, table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectra", help="spectra.txt in a run folder of benches/noise.py")
    parser.add_argument("--out", help="PNG to write, by default noise.png beside the table")
    args = parser.parse_args()
    header, table = read(args.spectra)
    out = Path(args.out) if args.out else Path(args.spectra).with_name("noise.png")

    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    for index, name in enumerate(SOURCES):
        axis.semilogx(table[:, 0], table[:, index + 1], color=STYLES[name], lw=1.6 if name == "total" else 1.0,
                      label=name)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    figures = {name: float(value) for name, value in FIGURE.findall(header[2])}
    try:
        summary = (f"jitter {figures['jitter_ps']:.3f} ps rms (oscillator {figures['jitter_osc_ps']:.3f}, reference "
                   f"{figures['jitter_ref_ps']:.3f}, pump {figures['jitter_pump_ps']:.3f}), supply "
                   f"{figures['supply_jitter_ps']:.2f} ps peak")
    except KeyError as missing:
        raise SystemExit(f"noise plot: {args.spectra} lacks {missing}") from None
    axis.set_title(f"{header[0]}\n{header[1]}\n{summary}", fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"noise plot: {out}")


if __name__ == "__main__":
    main()
