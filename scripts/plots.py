#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet plots from the model bench and model runs
# ----------------------------------------------------------------------------

"""Writes the datasheet's PNG plots from the folders that `make model-runs` fills:
doc/chain_tt.png (coil, inp against V_m and both thresholds, data, from the
transistor run of the model bench at tt), doc/threshold_code.png (trimmed
falling threshold and release against code at three corners, from the model
bench's parameter files) and doc/chip_histogram.png (chip-width errors of the
4,096-bit model runs)."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, value = line.split()[:2]
        values[name] = float(value)
    return values


def read_columns(path, count):
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if number == 1 and fields and not fields[0][0].isdigit():
                continue
            if len(fields) != count:
                sys.exit(f"{path} line {number}: expected {count} columns")
            rows.append([float(field) for field in fields])
    if len(rows) < 2:
        sys.exit(f"{path} holds fewer than two samples")
    return list(zip(*rows))


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def chain_plot(folder, output):
    run = folder / "bench_tt" / "spec" / "model" / "tt"
    time, coil, inp, vm, data = read_columns(run / "chain.txt", 5)
    parameters = read_parameters(run / "parameters.txt")
    summary = {}
    for line in (run / "summary.txt").read_text().splitlines():
        name, _, value = line.partition(" = ")
        summary[name] = value
    if "transistor_trim_code" not in summary:
        sys.exit(f"{run / 'summary.txt'} has no transistor_trim_code")
    code = int(summary["transistor_trim_code"])
    falling = parameters[f"threshold_falling_{code}"]
    rising = falling + parameters[f"hysteresis_{code}"]

    window = [(t * 1e6, c, i - v, d) for t, c, i, v, d in zip(time, coil, inp, vm, data) if 40e-6 <= t <= 50e-6]
    t_us, coil_v, inp_mv, data_v = zip(*window)
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    axes[0].plot(t_us, coil_v, linewidth=0.3, color="#555555")
    axes[0].set_ylabel("coil (V)")
    axes[1].plot(t_us, [value * 1e3 for value in inp_mv], linewidth=0.8, color="#1e88e5", label="inp - V_m")
    axes[1].axhline(falling * 1e3, color="#e53935", linewidth=0.8, linestyle="--", label="falling threshold")
    axes[1].axhline(rising * 1e3, color="#fb8c00", linewidth=0.8, linestyle="--", label="release")
    axes[1].axhline(0.0, color="#999999", linewidth=0.5)
    axes[1].set_ylabel("inp - V_m (mV)")
    axes[1].legend(fontsize=6, loc="lower right")
    axes[2].plot(t_us, data_v, linewidth=0.8, color="#2e7d32")
    axes[2].set_ylabel("data (V)")
    axes[2].set_xlabel("time (us)")
    figure.suptitle(f"Payload at tt, transistors with the extracted slicer, code {code}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def threshold_plot(folder, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = {"tt": "#1e88e5", "slow_cold": "#2e7d32", "fast_hot": "#e53935"}
    for corner in CORNERS:
        parameters = read_parameters(folder / f"bench_{corner}" / "spec" / "model" / corner / "parameters.txt")
        codes = list(range(32))
        falling = [parameters[f"threshold_falling_{code}"] * 1e3 for code in codes]
        rising = [value + parameters[f"hysteresis_{code}"] * 1e3 for value, code in zip(falling, codes)]
        axis.plot(codes, falling, marker=".", color=colours[corner], label=f"{corner} falling")
        axis.plot(codes, rising, linestyle=":", color=colours[corner], label=f"{corner} release")
    axis.axhspan(-112, -88, color="#eeeeee", zorder=0, label="threshold after trim, -100 +-12 mV")
    axis.set_xlabel("trim code")
    axis.set_ylabel("threshold - V_m (mV)")
    axis.legend(fontsize=6, ncol=3)
    axis.set_title("Comparator thresholds against trim code (extracted slicer)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def histogram_plot(path, output):
    counts = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            if not row["run"].endswith("_none"):
                continue
            corner = row["run"].rsplit("_", 2)[0]
            depth = row["run"].rsplit("_", 2)[1]
            counts.setdefault((corner, depth), {})[int(row["bin_ns"])] = int(row["count"])
    if not counts:
        sys.exit(f"{path} holds no run without ripple")
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(6.4, 3.0), dpi=100)
    for axis, depth in zip(axes, ["25", "15"]):
        for offset, corner in enumerate(CORNERS):
            bins = counts.get((corner, depth), {})
            axis.bar([edge + 2.5 + offset * 2.5 for edge in bins], list(bins.values()), width=2.5, label=corner)
        axis.set_title(f"{depth}% depth", fontsize=9)
        axis.set_xlim(-300, 300)
        axis.set_xlabel("chip-width error (ns)")
    axes[0].set_ylabel("pulses")
    axes[0].legend(fontsize=6)
    figure.suptitle("Model, 4,096-bit PRBS15 payloads, no supply ripple, 10 ns bins, +-300 ns shown", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/model_runs", help="folder that make model-runs filled")
    parser.add_argument("--doc", default="doc", help="output folder")
    args = parser.parse_args()
    folder = Path(args.runs)
    doc = Path(args.doc)
    chain_plot(folder, doc / "chain_tt.png")
    threshold_plot(folder, doc / "threshold_code.png")
    histogram_plot(folder / "histogram.csv", doc / "chip_histogram.png")


if __name__ == "__main__":
    main()
