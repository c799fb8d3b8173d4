"""Tuning ranges of every bank code in both modes, drawn from the printed figures of the tank bench."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

REACH = re.compile(r"^reach(64|50)_code(\d+)_(low|high)_ghz = (\S+)")


def read(path):
    reach = {"64": {}, "50": {}}
    for line in Path(path).read_text().splitlines():
        if match := REACH.match(line):
            mode, code, end, value = match.groups()
            reach[mode].setdefault(int(code), {})[end] = float(value)
    for mode, codes in reach.items():
        if len(codes) != 32 or any(len(ends) != 2 for ends in codes.values()):
            raise SystemExit(f"tuning: {path} lacks the reach of some {mode} codes (run benches/tank.py --curves)")
    return reach


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", help="output of benches/tank.py --curves")
    parser.add_argument("--out", default="doc/plots/tuning_typical.png")
    parser.add_argument("--title", default="tank bench, typical, schematic")
    args = parser.parse_args()
    reach = read(args.figures)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for axis, (mode, target) in zip(axes, (("64", 6.4), ("50", 5.0))):
        codes = sorted(reach[mode])
        low = [reach[mode][code]["low"] for code in codes]
        high = [reach[mode][code]["high"] for code in codes]
        axis.vlines(codes, low, high, lw=3)
        for share in (0.95, 1.0, 1.05):
            axis.axhline(target * share, color="0.6", lw=0.8, ls="-" if share == 1 else "--")
        axis.set_xlabel("bank code")
        axis.set_ylabel("frequency (GHz)")
        axis.set_title(f"m{mode}: vctrl 0.2 to 1.0 V", fontsize=9)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
