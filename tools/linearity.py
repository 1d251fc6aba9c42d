#!/usr/bin/env python3
"""Static linearity (DNL, INL, missing codes) from a converter's transition levels."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np


@dataclass
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray
    missing_codes: list
    lsb_v: float

    @property
    def dnl_lsb(self):
        return worst(self.dnl)

    @property
    def inl_lsb(self):
        return worst(self.inl)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def read_values(path, count=None):
    """One number a line; blank lines and lines starting with # are skipped."""
    values = []
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            try:
                values.append(float(text))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {text!r}") from None
    if count is not None and len(values) != count:
        raise ValueError(f"{path}: {len(values)} values, expected {count}")
    return np.array(values)


def transition_linearity(levels_v, lsb_v=2 / 1024, resolution_v=1e-7):
    """Terminal-based DNL and INL from levels T(1)..T(n), where T(k) is the input at which the code reaches k.

    Code k (1..n-1) spans T(k) to T(k+1). Widths and INL are taken against the average step between the first
    and last level, as in IEEE 1241. A code no wider than the search resolution is counted missing.
    """
    levels = np.asarray(levels_v, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise ValueError("need at least three transition levels")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a transition level is not a finite number")

    average = (levels[-1] - levels[0]) / (levels.size - 1)
    # The gain is set by capacitor ratios, so an average step far from one LSB means the levels are in the
    # wrong unit or the converter is broken, and either way the figures would mislead.
    if not 0.9 * lsb_v < average < 1.1 * lsb_v:
        raise ValueError(f"average step {average:.4g} V is not within 10% of one LSB ({lsb_v:.4g} V)")

    widths = np.diff(levels)
    dnl = widths / average - 1
    inl = (levels - levels[0]) / average - np.arange(levels.size)
    missing = [int(code) for code in np.flatnonzero(widths <= resolution_v) + 1]
    return Linearity(dnl=dnl, inl=inl, missing_codes=missing, lsb_v=average)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("levels", help="file of transition levels in V, one a line")
    parser.add_argument("--count", type=int, default=1023)
    parser.add_argument("--resolution", type=float, default=1e-7, help="bisection resolution, V")
    args = parser.parse_args()

    linearity = transition_linearity(read_values(args.levels, args.count), resolution_v=args.resolution)
    print(f"dnl_lsb = {abs(linearity.dnl_lsb):.4f}")
    print(f"inl_lsb = {abs(linearity.inl_lsb):.4f}")
    print(f"missing_codes = {len(linearity.missing_codes)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
