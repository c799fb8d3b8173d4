"""Phase error per reference cycle of a lock run, from the phase.txt that benches/lock.py leaves."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("phase", help="phase.txt of a lock run, degrees against the final mean")
    parser.add_argument("--model", default=None, help="phase_model.txt of the same run, the step model beside it")
    parser.add_argument("--settling", default=None, help="phase_settling.txt of the same run, the settling run beside it")
    parser.add_argument("--out", default="doc/plots/lock64_typical.png")
    parser.add_argument("--title", default="m64 lock from a 90 degree step, typical, schematic (loop64)")
    args = parser.parse_args()
    phase = np.loadtxt(args.phase, ndmin=1)
    if phase.size < 20 or not np.all(np.isfinite(phase)):
        raise SystemExit(f"lock plot: {args.phase} holds no whole lock run")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.axhspan(-5, 5, color="0.9", label="lock band")
    axis.plot(np.arange(phase.size), phase, ".-", lw=0.8, ms=3, label="transistors")
    if args.model:
        model = np.loadtxt(args.model, ndmin=1)
        if model.size != phase.size or not np.all(np.isfinite(model)):
            raise SystemExit(f"lock plot: {args.model} does not match {args.phase}")
        axis.plot(np.arange(model.size), model, "-", lw=1.0, label="step model")
    if args.settling:
        settled = np.loadtxt(args.settling, ndmin=1)
        if settled.size != phase.size or not np.all(np.isfinite(settled)):
            raise SystemExit(f"lock plot: {args.settling} does not match {args.phase}")
        axis.plot(np.arange(settled.size), settled, "--", lw=1.0, label="settling run (behavioural oscillator)")
    if args.model or args.settling:
        axis.legend(fontsize=8)
    axis.set_xlabel("reference cycle after the step")
    axis.set_ylabel("oscillator phase error (deg)")
    axis.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
