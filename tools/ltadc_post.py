#!/usr/bin/env python3
"""Figures of the converter benches, from the values that a deck prints into its log."""

import argparse
import math
import os
import re
import sys

import numpy as np

CODES = 1024
VALUE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class MeasurementError(Exception):
    pass


def read_values(text):
    """Every `name = value` line of a log; names that appear twice keep the last value."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    return values


def number(values, name):
    if name not in values:
        raise MeasurementError(f"{name} is missing")
    try:
        result = float(values[name])
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {values[name]!r}") from None
    if not math.isfinite(result):
        raise MeasurementError(f"{name} is not finite: {values[name]!r}")
    return result


def conversions(values):
    """The (input, code) pairs vin_1/code_1, vin_2/code_2, ... in order, at least one."""
    count = 0
    while f"vin_{count + 1}" in values or f"code_{count + 1}" in values:
        count += 1
    if count == 0:
        raise MeasurementError("no conversion in the log")

    inputs, codes = [], []
    for index in range(1, count + 1):
        vin = number(values, f"vin_{index}")
        code = number(values, f"code_{index}")
        if abs(code - round(code)) > 0.05 or not 0 <= round(code) < CODES:
            raise MeasurementError(f"code_{index} is no output code: {code}")
        inputs.append(vin)
        codes.append(int(round(code)))
    return np.array(inputs), np.array(codes)


def ideal_code(vin, full_scale):
    """Code of an ideal converter with range +/-full_scale, clipped at both ends."""
    lsb = 2.0 * full_scale / CODES
    return np.clip(np.floor((np.asarray(vin) + full_scale) / lsb), 0, CODES - 1).astype(int)


def code_error_lsb(inputs, codes, full_scale):
    """Largest distance between a code and the ideal one."""
    return float(np.max(np.abs(np.asarray(codes) - ideal_code(inputs, full_scale))))


def fit_error_lsb(inputs, codes):
    """Largest distance between a code and the least-squares line through all of them."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(inputs) < 3 or np.ptp(inputs) == 0:
        raise MeasurementError("a line needs three or more distinct inputs")
    slope, offset = np.polyfit(inputs, codes, 1)
    return float(np.max(np.abs(codes - (slope * inputs + offset))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["function", "dc"])
    parser.add_argument("log", nargs="?", help="default: $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)

    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            values = read_values(handle.read())
        inputs, codes = conversions(values)
        if args.figure == "function":
            result = code_error_lsb(inputs, codes, number(values, "full_scale_v"))
            print(f"code_error_lsb = {result:g}")
        else:
            print(f"fit_error_lsb = {fit_error_lsb(inputs, codes):.4g}")
    except (OSError, MeasurementError) as error:
        print(f"ltadc_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
