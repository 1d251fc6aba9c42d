#!/usr/bin/env python3
"""Plots of the datasheet, from the folders of named signoff runs of the model benches."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import linearity  # noqa: E402
import spectrum  # noqa: E402

SINE_CYCLES = 2039


def linearity_of(run):
    levels = linearity.read_values(run / "levels_fast.txt", 1023)
    return linearity.transition_linearity(levels)


def plot_linearity(nominal, samples, output, title):
    """DNL and INL of the nominal model and of the sample with the largest DNL, fast mode."""
    worst_run = max(samples, key=lambda run: abs(linearity_of(run).dnl_lsb))
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    for run, label, colour in ((nominal, "no mismatch", "tab:blue"),
                               (worst_run, f"mismatch, {worst_run.name}", "tab:red")):
        result = linearity_of(run)
        codes = np.arange(1, 1023)
        axes[0].plot(codes, result.dnl, lw=0.6, color=colour,
                     label=f"{label}: |DNL| {abs(result.dnl_lsb):.2f} LSB")
        axes[1].plot(np.arange(1, 1024), result.inl, lw=0.6, color=colour,
                     label=f"{label}: |INL| {abs(result.inl_lsb):.2f} LSB")
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper right")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def plot_spectrum(run, output, title):
    codes = linearity.read_values(run / "sine_codes.txt", 4096)
    result = spectrum.coherent_spectrum(codes, SINE_CYCLES)
    power = result.power / result.power[result.signal_bin]
    frequency = np.arange(power.size) / 4096 * 200.0
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.plot(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-16)), lw=0.5)
    axis.set_xlabel("frequency (kHz), 200 kS/s")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"{title}: SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", type=Path, required=True,
                        help="model_mismatch run folder without mismatch (holds levels_fast.txt)")
    parser.add_argument("--samples", type=Path, required=True,
                        help="folder of the model_mismatch sample runs (tt_sample_*)")
    parser.add_argument("--sine", type=Path, required=True, help="model run folder (holds sine_codes.txt)")
    parser.add_argument("--name", required=True, help="run name shown in the titles")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()

    samples = sorted(args.samples.glob("tt_sample_*"))
    if not samples:
        raise ValueError(f"no sample runs in {args.samples}")
    plot_linearity(args.nominal, samples, args.out / "model_linearity.png",
                   f"model, fast mode, tt; run {args.name}")
    plot_spectrum(args.sine, args.out / "model_spectrum.png", f"model, fast mode, tt, 99.6 kHz at -0.5 dBFS; run {args.name}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
