#!/usr/bin/env python3
"""Plots of the model runs for the model notes: spectrum, weight convergence, DNL and INL."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

SIZE = (6.0, 3.2)
DPI = 100


def read_columns(path, columns):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: expected {columns} fields")
            rows.append(fields)
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def read_truth(path):
    pairs = {}
    for name, value in read_columns(path, 2):
        pairs[name] = float(value)
    return pairs


def plot_spectrum(dout_path, cycles, title, out):
    record = spectrum.read_record(dout_path)
    power = spectrum.power_spectrum(record - np.mean(record))
    sndr = spectrum.sndr_db(record, cycles)
    reference = power[cycles]
    level = 10 * np.log10(np.maximum(power[1:], 1e-30) / reference)
    frequency = np.arange(1, power.size) / record.size
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency, level, linewidth=0.6)
    axes.set_xlim(0, 0.5)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("dBc")
    axes.set_title(f"{title}, SNDR {sndr:.2f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_weights(weights_path, truth_path, title, out):
    rows = np.array(read_columns(weights_path, 13), dtype=float)
    truth = read_truth(truth_path)
    scale = truth["a_hat"] / truth["true_a"]
    figure, axes = plt.subplots(figsize=SIZE)
    for k in (1, 2, 3, 5, 9):
        target = scale * truth[f"true_w{k}"]
        axes.plot(rows[:, 0] / 1000, rows[:, k] - target, linewidth=0.8, label=f"w{k}")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("frames (thousands)")
    axes.set_ylabel("weight less true x a_hat/a (LSB)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, ncol=5)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_linearity(ramp_path, title, out):
    rows = read_columns(ramp_path, 6)
    codes = np.array([int(row[5]) for row in rows])
    # Beyond S - a one of the two conversions clips and DOUT moves at half the slope, and the
    # ramp runs past the ends, so 16 codes at each end are left out.
    first, last = int(codes.min()) + 16, int(codes.max()) - 16
    inside = codes[(codes >= first) & (codes <= last)]
    dnl, inl = spectrum.linearity(inside, first, last)
    axis = np.arange(first, last + 1)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    upper.plot(axis, dnl, linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"{title}\ncodes {first} to {last}: DNL {dnl.min():+.2f}/{dnl.max():+.2f}, "
                    f"INL {inl.min():+.2f}/{inl.max():+.2f} LSB", fontsize=8)
    lower.plot(axis, inl, linewidth=0.7)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("DOUT")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    return dnl, inl, first, last


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dout", required=True, help="DOUT record of the calibrated sine")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--weights", required=True, help="weights every few thousand frames")
    parser.add_argument("--truth", required=True, help="the seed's true weights")
    parser.add_argument("--ramp", required=True, help="record of the slow ramp")
    parser.add_argument("--label", required=True, help="corner and seed for the titles")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        plot_spectrum(arguments.dout, arguments.cycles, f"Calibrated, -1 dBFS, {arguments.label}",
                      os.path.join(arguments.out, "model_spectrum.png"))
        plot_weights(arguments.weights, arguments.truth, f"Weights from nominal, {arguments.label}",
                     os.path.join(arguments.out, "model_weights.png"))
        dnl, inl, first, last = plot_linearity(arguments.ramp, f"Ramp, calibrated weights, {arguments.label}",
                                  os.path.join(arguments.out, "model_linearity.png"))
    except (OSError, ValueError) as error:
        print(f"model_plots.py: {error}", file=sys.stderr)
        return 1
    print(f"linearity_first_code = {first}")
    print(f"linearity_last_code = {last}")
    print(f"dnl_min_lsb = {dnl.min():.3f}")
    print(f"dnl_max_lsb = {dnl.max():.3f}")
    print(f"inl_min_lsb = {inl.min():.3f}")
    print(f"inl_max_lsb = {inl.max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
