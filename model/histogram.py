"""Residual offset histogram of the model, one corner, from the block terms of many seeds.

Reads the model_blocks runs of one corner (each run folder's command.log and header.spice),
takes each term's mean and sigma over the seeds, draws model instances, calibrates each with the
logic's search and the amplifier's noise, and plots the residual threshold in use.
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import elmcal_model as model  # noqa: E402

LIMIT_MV = 2.0


def read_runs(folder):
    runs = sorted(Path(folder).glob("*_sample_*"))
    if len(runs) < 2:
        raise SystemExit(f"error: fewer than two seeds under {folder}")
    samples = []
    for run in runs:
        match = re.search(r"^\.temp\s+(\S+)", (run / "header.spice").read_text(), re.MULTILINE)
        if not match:
            raise SystemExit(f"error: no temperature in {run}/header.spice")
        with open(run / "command.log") as handle:
            try:
                samples.append(model.read_blocks(handle, float(match.group(1))))
            except ValueError as problem:
                raise SystemExit(f"error: {run}: {problem}")
    return samples


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder with the corner's model_blocks sample runs")
    parser.add_argument("corner")
    parser.add_argument("png")
    parser.add_argument("--count", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    samples = read_runs(args.runs)
    residuals = [value * 1e3 for value in model.residuals(samples, args.count, args.seed)]
    worst = max(abs(value) for value in residuals)
    sigma = statistics.stdev(residuals)
    mean = statistics.fmean(residuals)
    beyond = sum(1 for value in residuals if abs(value) > LIMIT_MV)
    print(f"{args.corner}: {len(samples)} seeds, {args.count} draws, residual mean {mean:.3f} mV, "
          f"sigma {sigma:.3f} mV, worst {worst:.3f} mV, {beyond} beyond {LIMIT_MV} mV")

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist(residuals, bins=40, color="#4a6fa5")
    for edge in (-LIMIT_MV, LIMIT_MV):
        axes.axvline(edge, color="#b03030", linestyle="--", linewidth=1)
    axes.set_xlabel("residual offset after calibration (mV)")
    axes.set_ylabel("draws")
    axes.set_title(f"Model, {args.corner}: {args.count} draws, terms from {len(samples)} seeds' "
                   "block runs\n(every analog block extracted)", fontsize=9)
    axes.text(0.02, 0.95, f"mean {mean:.2f} mV\nsigma {sigma:.2f} mV\nworst {worst:.2f} mV",
              transform=axes.transAxes, fontsize=8, va="top")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
