#!/usr/bin/env python3
"""Write an ideal parameter file for the analog model, optionally with single values changed."""

import argparse
import sys
from pathlib import Path

# The coarse weights put the attenuation on the 64 sampled units, so an input Vs reaches the
# amplifiers as a*Vs. The fine DAC has no parasitic load and its weights are units / 65.
ATTENUATION = 0.65
COARSE_STEP_V = 1.0 / 32
GAIN = 8.0
RAIL_LEVEL_V = 1.1
CORE_POINTS = 121
CORE_SPAN_V = 3.0 * ATTENUATION * COARSE_STEP_V
FDAC_UNITS = 65

BINARY_SIZES = (16, 8, 4, 2, 1)
FDAC_GROUPS = (("b32", 32), ("b16", 16), ("b8", 8), ("b4", 4), ("b2", 2), ("b1", 1), ("x", 1))


def ideal_parameters():
    params = {"vdd": 1.8, "vrefp": 1.4, "vrefn": 0.4, "vcm": 0.9}

    unit = ATTENUATION / 64
    for dac in "ab":
        for side in "pn":
            prefix = f"cdac_{dac}_{side}_"
            for kind in "hl":
                for index, size in enumerate(BINARY_SIZES, start=1):
                    params[f"{prefix}{kind}{index}"] = size * unit
            for group in ("u6", "t", "aux"):
                params[prefix + group] = unit
            params[prefix + "offset"] = 0.0

    params["core_points"] = CORE_POINTS
    grid = [CORE_SPAN_V * (2 * index / (CORE_POINTS - 1) - 1) for index in range(CORE_POINTS)]
    for index, vin in enumerate(grid):
        params[f"core_vin[{index}]"] = vin
    for speed in ("fast", "slow"):
        for path in "ab":
            for side, sign in (("p", 1), ("n", -1)):
                for index, vin in enumerate(grid):
                    params[f"core_{speed}_r{path}{side}[{index}]"] = RAIL_LEVEL_V + sign * GAIN / 2 * vin
    params["hold_fast_memory"] = 0.0
    params["hold_slow_memory"] = 0.0

    for side in "pn":
        for group, size in FDAC_GROUPS:
            params[f"fdac_{side}_{group}"] = size / FDAC_UNITS
        params[f"fdac_{side}_offset"] = 0.0

    params["cmp_coarse_offset"] = 0.0
    params["cmp_fine_offset"] = 0.0
    for name in ("cmp_coarse", "cmp_fine", "sample", "fast_hold", "slow_hold", "fdac"):
        params[f"noise_{name}"] = 0.0
    return params


def apply_overrides(params, overrides):
    for item in overrides:
        name, separator, text = item.partition("=")
        if not separator or name not in params:
            raise ValueError(f"--set {item}: no parameter of that name")
        try:
            params[name] = float(text)
        except ValueError:
            raise ValueError(f"--set {item}: not a number") from None
    return params


def write_parameters(path, params):
    lines = ["# ideal parameters of the analog model"]
    for name, value in params.items():
        lines.append(f"{name} {value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="change one value, for example cdac_b_p_aux=0.0102578125")
    args = parser.parse_args()

    params = apply_overrides(ideal_parameters(), args.set)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    write_parameters(args.out, params)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"ideal_params: {error}", file=sys.stderr)
        sys.exit(1)
