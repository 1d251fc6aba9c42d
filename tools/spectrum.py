#!/usr/bin/env python3
"""SNDR, SFDR and ENOB of a coherently sampled sine, from the converter's codes."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from linearity import read_values


@dataclass
class Spectrum:
    power: np.ndarray
    signal_bin: int
    sndr_db: float
    sfdr_db: float
    spur_bin: int

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02


def one_sided_power(samples):
    """Power per bin of a real record, DC and Nyquist counted once, the rest twice."""
    count = samples.size
    power = np.abs(np.fft.rfft(samples)) ** 2 / count**2
    power[1:-1] *= 2
    return power


def coherent_spectrum(codes, signal_bin=None):
    samples = np.asarray(codes, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < 64 or count & (count - 1):
        raise ValueError(f"{count} samples; a coherent record needs a power of two, at least 64")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a sample is not a finite number")

    power = one_sided_power(samples - samples.mean())
    power[0] = 0.0
    if signal_bin is None:
        signal_bin = int(np.argmax(power))
    if not 0 < signal_bin < count // 2:
        raise ValueError(f"signal bin {signal_bin} is outside 1..{count // 2 - 1}")

    # A sine that is not on a bin leaks into its neighbours; its SNDR would read low for no fault of the
    # converter, so such a record is refused.
    signal = power[signal_bin]
    neighbours = power[[signal_bin - 1, signal_bin + 1]]
    if signal <= 0 or neighbours.max() > 1e-4 * signal:
        raise ValueError(f"the sine at bin {signal_bin} is not coherent (or there is none)")

    rest = power.copy()
    rest[signal_bin] = 0.0
    noise = rest.sum()
    spur_bin = int(np.argmax(rest))
    if rest[spur_bin] <= 0:
        raise ValueError("the record holds no noise at all; a quantised sine always does")
    return Spectrum(
        power=power,
        signal_bin=signal_bin,
        sndr_db=float(10 * np.log10(signal / noise)),
        sfdr_db=float(10 * np.log10(signal / rest[spur_bin])),
        spur_bin=spur_bin,
    )


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="file of codes, one a line")
    parser.add_argument("--count", type=int, default=4096)
    parser.add_argument("--bin", type=int, default=None, help="signal bin (default: the largest)")
    args = parser.parse_args()

    spectrum = coherent_spectrum(read_values(args.codes, args.count), args.bin)
    print(f"sndr_db = {spectrum.sndr_db:.2f}")
    print(f"sfdr_db = {spectrum.sfdr_db:.2f}")
    print(f"enob = {spectrum.enob:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(1)
