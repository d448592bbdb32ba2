#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import levels  # noqa: E402
from g711 import STEPS, allowance, mv_to_units  # noqa: E402

SIZE = (6.4, 3.6)


def level_errors(path):
    """{polarity: (code indices, errors in allowances)} of a record."""
    keys, error_mv, _ = levels.errors(levels.read_record(path))
    found = {}
    for (polarity, segment, step), error in zip(keys, error_mv):
        magnitude = segment * STEPS + step
        indices, values = found.setdefault(polarity, ([], []))
        indices.append(magnitude)
        values.append(mv_to_units(error) / allowance(magnitude))
    return found


def plot_levels(transistors, model, title, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for path, label, style in ((transistors, "transistors", "-"), (model, "model", ":")):
        for polarity, (indices, values) in level_errors(path).items():
            axes.plot(indices, values, style, marker=".", markersize=3, linewidth=0.8,
                      label=f"{label}, {'positive' if polarity == '+' else 'negative'}")
    axes.axhline(1, color="grey", linewidth=0.6)
    axes.axhline(-1, color="grey", linewidth=0.6)
    axes.set_xlabel("magnitude code (segment x 16 + step)")
    axes.set_ylabel("error / allowance")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def read_sweep(path):
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[1] != 6 or len(data) < 2:
        sys.exit(f"{path}: expected rows of level, gain, SNDR, ideal SNDR, S/D and ideal S/D")
    return data[np.argsort(data[:, 0])]


def plot_gain(sweep, title, out):
    data = read_sweep(sweep)
    reference = np.interp(-10, data[:, 0], data[:, 1])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(data[:, 0], data[:, 1] - reference, marker="o", markersize=3)
    axes.axhline(0.1, color="grey", linewidth=0.6)
    axes.axhline(-0.1, color="grey", linewidth=0.6)
    axes.set_xlabel("level (dBm0)")
    axes.set_ylabel("gain against -10 dBm0 (dB)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def plot_sndr(sweep, title, out):
    data = read_sweep(sweep)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(data[:, 0], data[:, 2], marker="o", markersize=3, label="model")
    axes.plot(data[:, 0], data[:, 3], "--", label="ideal mu-law coder, same samples")
    axes.set_xlabel("level (dBm0)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def plot_sd(sweep, title, out):
    data = read_sweep(sweep)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(data[:, 0], data[:, 4], marker="o", markersize=3, label="model")
    axes.plot(data[:, 0], data[:, 5], "--", label="ideal mu-law coder, same samples")
    axes.set_xlabel("level (dBm0)")
    axes.set_ylabel("C-message S/D (dB)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser(description="The datasheet's plots from a levels run and a model run.")
    parser.add_argument("levels_run", help="run folder of the levels bench (levels.txt, model_levels.txt)")
    parser.add_argument("model_run", help="run folder of the model bench (model_sweep.txt)")
    parser.add_argument("--run", required=True, help="the run to name in the titles")
    arguments = parser.parse_args()
    levels_run, model_run = Path(arguments.levels_run), Path(arguments.model_run)
    doc = Path(__file__).resolve().parent
    plot_levels(levels_run / "levels.txt", levels_run / "model_levels.txt",
                f"decision-level error, {levels_run.name}, {arguments.run}", doc / "levels_error.png")
    plot_gain(model_run / "model_sweep.txt", f"gain tracking at 810 Hz, model, {model_run.name}, {arguments.run}",
              doc / "gain_tracking.png")
    plot_sndr(model_run / "model_sweep.txt", f"SNDR at 810 Hz, model, {model_run.name}, {arguments.run}",
              doc / "sndr.png")
    plot_sd(model_run / "model_sweep.txt", f"C-message S/D at 810 Hz, model, {model_run.name}, {arguments.run}",
            doc / "sd_cmessage.png")


if __name__ == "__main__":
    main()
