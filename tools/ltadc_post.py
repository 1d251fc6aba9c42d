#!/usr/bin/env python3
"""Figures of the converter benches, from the values that a deck prints into its log."""

import argparse
import math
import os
import re
import sys

import numpy as np

CODES = 1024
STEP_CODES = 16
COARSE_CODES = 64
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
    """The (input, code) pairs vin_1/code_1, vin_2/code_2, ... of the deck's conversions."""
    count = whole_number(values, "conversions", 1, 10 * CODES)
    if f"vin_{count + 1}" in values or f"code_{count + 1}" in values:
        raise MeasurementError(f"the log holds more than its {count} conversions")

    inputs, codes = [], []
    for index in range(1, count + 1):
        vin = number(values, f"vin_{index}")
        code = number(values, f"code_{index}")
        if abs(code - round(code)) > 0.05 or not 0 <= round(code) < CODES:
            raise MeasurementError(f"code_{index} is no output code: {code}")
        inputs.append(vin)
        codes.append(int(round(code)))
    return np.array(inputs), np.array(codes)


def whole_number(values, name, low, high):
    value = number(values, name)
    if abs(value - round(value)) > 0.05 or not low <= round(value) <= high:
        raise MeasurementError(f"{name} is not a whole number from {low} to {high}: {value}")
    return int(round(value))


def held_residues(values, count):
    """Coarse code, Ra and Rb of each of the first count conversions."""
    coarse, held_a, held_b = [], [], []
    for index in range(1, count + 1):
        coarse.append(whole_number(values, f"k_{index}", 0, COARSE_CODES - 1))
        held_a.append(number(values, f"ra_{index}"))
        held_b.append(number(values, f"rb_{index}"))
    return np.array(coarse), np.array(held_a), np.array(held_b)


def analog_codes(coarse, held_a, held_b):
    """x = 16k + 16*Ra/(Ra - Rb), the code that the fine search quantises."""
    coarse = np.asarray(coarse, dtype=float)
    held_a = np.asarray(held_a, dtype=float)
    span = held_a - np.asarray(held_b, dtype=float)
    if np.any(span == 0):
        raise MeasurementError("equal held residues leave no coarse step to interpolate")
    return STEP_CODES * coarse + STEP_CODES * held_a / span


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


def ideal_level(vin, full_scale):
    """Unclipped analog code of an ideal converter."""
    return (np.asarray(vin, dtype=float) + full_scale) * CODES / (2.0 * full_scale)


def inside_full_scale(vin, full_scale):
    return np.abs(np.asarray(vin, dtype=float)) < full_scale


def residue_error_lsb(inputs, analog, full_scale):
    """Largest distance of x from the least-squares line through the conversions inside full
    scale. An over-range x is an extrapolation through compressed amplifiers and stays out."""
    inside = inside_full_scale(inputs, full_scale)
    return fit_error_lsb(np.asarray(inputs)[inside], np.asarray(analog)[inside])


def code_slips(inputs, codes, analog, full_scale):
    """Conversions inside full scale whose code is not floor(x), and over-range conversions
    whose code is not the clipped one."""
    inside = inside_full_scale(inputs, full_scale)
    quantised = np.clip(np.floor(analog), 0, CODES - 1)
    expected = np.where(inside, quantised, ideal_code(inputs, full_scale))
    return int(np.count_nonzero(np.asarray(codes) != expected))


def coarse_steps_lsb(inputs, coarse, analog, full_scale):
    """Step of the error of x at each coarse transition, in input order.

    The conversions are grouped by the nearest transition of the ideal code, and each
    transition's conversions by their coarse code. A line through each group's error, taken at
    the ideal transition, gives the error just below and just above it.
    """
    inputs = np.asarray(inputs, dtype=float)
    coarse = np.asarray(coarse)
    ideal = ideal_level(inputs, full_scale)
    error = np.asarray(analog, dtype=float) - ideal
    transitions = np.round(ideal / STEP_CODES).astype(int)

    steps = []
    for transition in sorted(set(transitions)):
        members = transitions == transition
        codes = set(coarse[members])
        if codes != {transition - 1, transition}:
            raise MeasurementError(
                f"the conversions at the transition to coarse code {transition} read coarse codes "
                f"{sorted(int(code) for code in codes)}, so no step can be taken")
        level = (transition * STEP_CODES / CODES * 2.0 - 1.0) * full_scale
        below = members & (coarse == transition - 1)
        above = members & (coarse == transition)
        if np.count_nonzero(members) < 3:
            raise MeasurementError(f"the transition to coarse code {transition} has too few conversions")

        # A coarse decision more than 0.6 LSB off leaves one conversion on one side; that side
        # takes the slope of the other.
        lines = [group_line(inputs[group], error[group]) for group in (below, above)]
        for side, other in ((0, 1), (1, 0)):
            if lines[side][0] is None:
                point_input, point_error = lines[side][1]
                slope = lines[other][0]
                lines[side] = (slope, point_error - slope * point_input)
        below_error, above_error = (slope * level + offset for slope, offset in lines)
        steps.append(float(above_error - below_error))
    return steps


def group_line(inputs, errors):
    """(slope, offset) of the least-squares line, or (None, (input, error)) for one conversion."""
    if len(inputs) == 1:
        return None, (inputs[0], errors[0])
    if np.ptp(inputs) == 0:
        raise MeasurementError("one side of a transition holds one input twice")
    slope, offset = np.polyfit(inputs, errors, 1)
    return float(slope), float(offset)


def channel_memory_lsb(inputs, analog):
    """Largest change of one channel's x after a sample of the other channel, against the same
    input after itself. Each distinct input is a channel, and there must be two."""
    inputs = list(np.asarray(inputs, dtype=float))
    analog = np.asarray(analog, dtype=float)
    channels = sorted(set(inputs))
    if len(channels) != 2:
        raise MeasurementError(f"the channel case needs two inputs, not {len(channels)}")

    worst = 0.0
    for channel in channels:
        after_self, after_other = [], []
        for index in range(1, len(inputs)):
            if inputs[index] == channel:
                (after_self if inputs[index - 1] == channel else after_other).append(analog[index])
        if not after_self or not after_other:
            raise MeasurementError(f"the channel at {channel:g} V does not follow both channels")
        worst = max(worst, max(abs(other - own) for other in after_other for own in after_self))
    return float(worst)


def figures(kind, values):
    """The (name, text) pairs that a bench of this kind prints, all computed before any is shown."""
    inputs, codes = conversions(values)
    full_scale = number(values, "full_scale_v")
    coarse, held_a, held_b = held_residues(values, len(inputs))
    analog = analog_codes(coarse, held_a, held_b)

    lines = []
    if kind == "coarse":
        first = whole_number(values, "mux_first", 1, len(inputs))
        last = whole_number(values, "mux_last", first + 1, len(inputs))
        mux = np.arange(len(inputs)) >= first - 1
        mux &= np.arange(len(inputs)) <= last - 1
        transition = ~mux
        steps = coarse_steps_lsb(inputs[transition], coarse[transition], analog[transition], full_scale)
        lines.append(("coarse_step_lsb", f"{max(abs(step) for step in steps):.4f}"))
        lines += [(f"step_{index}_lsb", f"{step:.4f}") for index, step in enumerate(steps, start=1)]
        lines.append(("channel_memory_lsb", f"{channel_memory_lsb(inputs[mux], analog[mux]):.4f}"))
    elif kind == "power_up":
        lines.append(("code_error_lsb", f"{code_error_lsb(inputs, codes, full_scale):g}"))
        error = analog - ideal_level(inputs, full_scale)
        lines.append(("x_error_lsb", f"{float(np.max(np.abs(error))):.4f}"))
    else:
        if kind == "function":
            lines.append(("code_error_lsb", f"{code_error_lsb(inputs, codes, full_scale):g}"))
        else:
            lines.append(("fit_error_lsb", f"{fit_error_lsb(inputs, codes):.4g}"))
        lines.append(("residue_error_lsb", f"{residue_error_lsb(inputs, analog, full_scale):.4f}"))
        lines.append(("code_slips", f"{code_slips(inputs, codes, analog, full_scale)}"))
    lines += [(f"x_{index}", f"{value:.4f}") for index, value in enumerate(analog, start=1)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["function", "dc", "coarse", "power_up"])
    parser.add_argument("log", nargs="?", help="default: $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)

    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            values = read_values(handle.read())
        lines = figures(args.figure, values)
    except (OSError, MeasurementError) as error:
        print(f"ltadc_post: {error}", file=sys.stderr)
        return 1
    for name, text in lines:
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
