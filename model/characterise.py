#!/usr/bin/env python3
"""Characterise the analog blocks at the corner or sample in hand and write params.txt."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
ANALOG_TOP = ROOT / "cells" / "ltadc_analog.spice"
sys.path.insert(0, str(ROOT / "tools"))
from spice_statements import statements  # noqa: E402

BOLTZMANN = 1.380649e-23
SPEEDS = ("fast", "slow")
SPEED_LEVEL = {"fast": 1, "slow": 0}
CDAC_GROUPS = ("h1", "h2", "h3", "h4", "h5", "l1", "l2", "l3", "l4", "l5", "u6", "t", "aux")
FDAC_GROUPS = ("b32", "b16", "b8", "b4", "b2", "b1", "x")
RAILS = ("rap", "ran", "rbp", "rbn")

# Where each sampled group sits after sampling; the auxiliary unit is never sampled.
POST_SAMPLING_REFERENCE = {
    "p": {"h": "vrefp", "l": "vrefn", "u6": "vrefp", "t": "vrefn"},
    "n": {"h": "vrefp", "l": "vrefn", "u6": "vrefn", "t": "vrefp"},
}

# The analog top is instance XADC of analog_bench.sp, and these are its floating nodes.
TOP_NODES = {
    "xadc.ap": ("a", "p"), "xadc.an": ("a", "n"),
    "xadc.bp": ("b", "p"), "xadc.bn": ("b", "n"),
    "xadc.fp": ("f", "p"), "xadc.fn": ("f", "n"),
}
CDAC_PLATE = re.compile(r"^b([pn])_(h[1-5]|l[1-5]|u6|t|aux)$")
FDAC_PLATE = re.compile(r"^([pm])(32|16|8|4|2|1|x)$")

# The kit's MIM subcircuit holds one capacitor, c1, whose value carries the mismatch draw.
MIM_CELL = "sky130_fd_pr__cap_mim_m3_1"

ERROR_LINE = re.compile(
    r"^\s*error|^\s*warning from checkvalid|simulation\(s\) aborted|could not be simulated"
    r"|timestep too small|doanalyses:|no such (vector|variable)", re.IGNORECASE)
SECTION_LINE = re.compile(r"^@(\S.*?)\s*$")
VALUE_LINE = re.compile(r"^(\S+?)\s*=\s*(\S+)\s*$")


class CharacterisationError(Exception):
    pass


# reading the ngspice logs

def read_sections(text):
    """Values printed under each `@section` line of a log, as raw strings by name."""
    sections = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        section = SECTION_LINE.match(line)
        if section:
            current = sections.setdefault(section.group(1), {})
            continue
        value = VALUE_LINE.match(line)
        if value and current is not None:
            current[value.group(1).lower()] = value.group(2)
    return sections


def value(sections, section, name):
    if section not in sections:
        raise CharacterisationError(f"section '{section}' is missing from the log")
    values = sections[section]
    if name not in values:
        raise CharacterisationError(f"{name} is missing from section '{section}'")
    text = values[name]
    try:
        result = float(text)
    except ValueError:
        raise CharacterisationError(f"{name} in section '{section}' is not a number: {text!r}") from None
    if not math.isfinite(result):
        raise CharacterisationError(f"{name} in section '{section}' is not finite: {text!r}")
    return result


def vector(sections, section, name):
    """name[0], name[1], ... of a section, at least one element and no gaps."""
    values = sections.get(section, {})
    indices = sorted(int(match.group(1)) for match in
                     (re.match(rf"^{re.escape(name)}\[(\d+)\]$", key) for key in values) if match)
    if not indices:
        raise CharacterisationError(f"{name}[...] is missing from section '{section}'")
    if indices != list(range(len(indices))):
        raise CharacterisationError(f"{name}[...] in section '{section}' has a gap")
    return [value(sections, section, f"{name}[{index}]") for index in indices]


def check_log(text, name):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise CharacterisationError(f"ngspice reported a failure in the {name} run: {line.strip()}")


# capacitors of the CDACs and the fine DAC, from the netlists

def read_subcircuits(*texts):
    """Ports and body of every subcircuit; the first of two definitions wins, as in ngspice."""
    subcircuits = {}
    for text in texts:
        current = None
        for line in statements(text.lower()):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current and current[0] not in subcircuits:
                    subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current:
                current[2].append(words)
    return subcircuits


def mim_capacitors(subcircuits, cell, path, nets):
    """(ngspice name of the capacitor, net of c0, net of c1) of every MIM unit below a cell."""
    ports, body = subcircuits[cell]
    local = dict(zip(ports, nets))
    found = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        names = [word for word in words if "=" not in word]
        instance, nodes, child = names[0], names[1:-1], names[-1]
        mapped = [node if node == "0" else local.get(node, ".".join(path + [node])) for node in nodes]
        if child == MIM_CELL:
            found.append(("c." + ".".join(path + [instance, "c1"]), mapped[0], mapped[1]))
        elif child in subcircuits:
            found.extend(mim_capacitors(subcircuits, child, path + [instance], mapped))
    return found


def group_capacitors(netlist_text, analog_text):
    """Capacitor names of every group, keyed like ('a', 'p', 'h1') or ('f', 'n', 'b32')."""
    subcircuits = read_subcircuits(netlist_text, analog_text)
    if "ltadc_analog" not in subcircuits:
        raise CharacterisationError("ltadc_analog is not defined")
    ports = subcircuits["ltadc_analog"][0]
    groups = {}
    for name, first, second in mim_capacitors(subcircuits, "ltadc_analog", ["xadc"],
                                              ["xadc." + port for port in ports]):
        if first in TOP_NODES:
            top, plate = first, second
        elif second in TOP_NODES:
            top, plate = second, first
        else:
            continue
        dac, side = TOP_NODES[top]
        plate_name = plate.rsplit(".", 1)[-1]
        if dac == "f":
            match = FDAC_PLATE.match(plate_name)
            plate_side = "p" if match and match.group(1) == "p" else "n"
            group = match and ("x" if match.group(2) == "x" else "b" + match.group(2))
        else:
            match = CDAC_PLATE.match(plate_name)
            plate_side = match and match.group(1)
            group = match and match.group(2)
        if not match or plate_side != side:
            raise CharacterisationError(f"{name} joins {top} to a plate of no known group: {plate}")
        groups.setdefault((dac, side, group), []).append(name)

    expected = [(dac, side, group) for dac in "ab" for side in "pn" for group in CDAC_GROUPS]
    expected += [("f", side, group) for side in "pn" for group in FDAC_GROUPS]
    missing = [key for key in expected if key not in groups]
    if missing:
        raise CharacterisationError(f"no capacitor found for the groups {missing}")
    return groups


def capacitor_deck(groups):
    """Control lines that print the summed capacitance of every group, as ngspice drew it."""
    lines = [".control", "set numdgt=10", 'echo "@group_caps"']
    for (dac, side, group), names in sorted(groups.items()):
        vector_name = f"{dac}_{side}_{group}"
        lines.append(f"let {vector_name} = 0")
        for name in names:
            lines.append(f"let {vector_name} = {vector_name} + @{name}[capacitance]")
        lines.append(f"print {vector_name}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


# runs

def compose(title, files, header, netlist, analog_top=False, extra_control=""):
    parts = [f"{title}\n", f".include {header}\n", f".include {netlist}\n",
             ".control\nset num_threads=1\n.endc\n"]
    if analog_top:
        parts.append(f".include {ANALOG_TOP}\n")
    if extra_control:
        parts.append(extra_control)
    for name in files:
        parts.append(f"\n* ---- {name}\n")
        parts.append((DECKS / name).read_text())
    parts.append("\n.end\n")
    return "".join(parts)


def run_ngspice(out, name, deck):
    deck_path = out / f"{name}.sp"
    log_path = out / f"{name}.log"
    messages_path = out / f"{name}.messages"
    deck_path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # ngspice writes its notes to stderr, which would break the value lines if both went to one file.
    with open(log_path, "w") as log, open(messages_path, "w") as messages:
        status = subprocess.run(["ngspice", "-b", deck_path.name], cwd=out, stdout=log,
                                stderr=messages).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    text = log_path.read_text(errors="replace")
    if status != 0:
        raise CharacterisationError(f"ngspice exited with {status} in the {name} run, see {log_path}")
    check_log(text, name)
    check_log(messages_path.read_text(errors="replace"), name)
    print(f"run {name}: {seconds:.1f} s of CPU")
    return read_sections(text), seconds


# parameters

def elastance(sections, prefix, drive_name):
    """Inverse capacitance matrix (pp, nn, pn) of a node pair driven at 0 and 90 degrees.

    Per unit of drive, with i_P = 1, i_N = j and u = 1/w, V_P = a_P + K_pn u + j(c - K_pp u) and
    V_N = c + K_nn u + j(a_N - K_np u), where a and c are the resistive parts of the node and
    cross impedances. They do not change with frequency, so the slopes against u between the
    two frequencies give the elastances alone.
    """
    drive = value(sections, "dac_weights", drive_name)
    points = []
    for index in (0, 2):
        section = f"dac_weights {index}"
        names = ("p_re", "p_im", "n_re", "n_im")
        points.append([1 / (2 * math.pi * value(sections, section, "freq"))]
                      + [value(sections, section, prefix + name) / drive for name in names])
    (u0, p_re0, p_im0, n_re0, n_im0), (u1, p_re1, p_im1, n_re1, n_im1) = points
    span = u1 - u0
    if span == 0:
        raise CharacterisationError("dac_weights: the two frequencies are the same")
    pp = -(p_im1 - p_im0) / span
    nn = (n_re1 - n_re0) / span
    pn = ((p_re1 - p_re0) - (n_im1 - n_im0)) / span / 2
    if pp <= 0 or nn <= 0:
        raise CharacterisationError(f"dac_weights: the elastance of the {prefix[0]} nodes is not positive")
    return pp, nn, pn


def weights_from(capacitance, elastance_matrix):
    """Differential weights: each node's own step less what reaches the opposite node."""
    pp, nn, pn = elastance_matrix
    return {"p": capacitance["p"] * (pp - pn), "n": capacitance["n"] * (nn - pn)}


def cdac_parameters(sections, params, temperature):
    summary = []
    for dac in "ab":
        matrix = elastance(sections, f"{dac}_", "cdac_drive")
        for group in CDAC_GROUPS:
            capacitance = {side: value(sections, "group_caps", f"{dac}_{side}_{group}") for side in "pn"}
            for side, weight in weights_from(capacitance, matrix).items():
                params[f"cdac_{dac}_{side}_{group}"] = weight
        # The charge frozen on the top plates at their release has covariance kT C, so their
        # voltages have kT times the elastance.
        if dac == "a":
            pp, nn, pn = matrix
            params["noise_sample"] = math.sqrt(BOLTZMANN * temperature * (pp + nn - 2 * pn))
        cross = matrix[2] / math.sqrt(matrix[0] * matrix[1])
        summary.append((dac, attenuation(params, dac), cross))
    return summary


def attenuation(params, dac):
    return sum(params[f"cdac_{dac}_{side}_{group}"] for side in "pn" for group in CDAC_GROUPS) / 2


def sampled_weight(params, dac, side):
    return sum(params[f"cdac_{dac}_{side}_{group}"] for group in CDAC_GROUPS if group != "aux")


def cdac_offsets(sections, params):
    for dac in "ab":
        for side in "pn":
            top = value(sections, "sample_offsets", f"{dac}{side}")
            moved = 0.0
            for group in CDAC_GROUPS:
                if group == "aux":
                    continue
                reference = POST_SAMPLING_REFERENCE[side][group if group in ("u6", "t") else group[0]]
                moved += params[f"cdac_{dac}_{side}_{group}"] * (params[reference] - params["vcm"])
            params[f"cdac_{dac}_{side}_offset"] = top - params["vcm"] - moved


def coarse_step_at_input(params):
    """Step between the residues of B and A that the auxiliary flip makes, referred to the input."""
    differential = (params["cdac_b_p_aux"] + params["cdac_b_n_aux"]) * (params["vrefp"] - params["vrefn"])
    gain = (sampled_weight(params, "b", "p") + sampled_weight(params, "b", "n")) / 2
    return differential / gain


def fdac_parameters(sections, params, temperature):
    matrix = elastance(sections, "f_", "fdac_drive")
    for group in FDAC_GROUPS:
        capacitance = {side: value(sections, "group_caps", f"f_{side}_{group}") for side in "pn"}
        for side, weight in weights_from(capacitance, matrix).items():
            params[f"fdac_{side}_{group}"] = weight
    for side in "pn":
        params[f"fdac_{side}_offset"] = value(sections, "sample_offsets", f"f{side}") - params["vcm"]
    pp, nn, pn = matrix
    params["noise_fdac"] = math.sqrt(BOLTZMANN * temperature * (pp + nn - 2 * pn))


def cubic_at(xs, ys, x):
    """Lagrange cubic through the four points of increasing xs nearest to x."""
    index = min(max(next((i for i, point in enumerate(xs) if point >= x), len(xs) - 1) - 2, 0), len(xs) - 4)
    result = 0.0
    for i in range(index, index + 4):
        term = ys[i]
        for j in range(index, index + 4):
            if j != i:
                term *= (x - xs[j]) / (xs[i] - xs[j])
        result += term
    return result


def core_table(sections, level):
    """Input grid and tracked rails of one speed, from the sweep up to the top and back down.

    The way down, from the top to the bottom, is put on the grid; the way up must agree with
    it, or the core has more than one DC solution.
    """
    section = f"core_table {level}"
    sweep = vector(sections, section, "vin")
    step = value(sections, section, "grid_step")
    rails = {rail: vector(sections, section, rail) for rail in RAILS}
    if any(len(values) != len(sweep) for values in rails.values()):
        raise CharacterisationError(f"{section}: the rails and the input differ in length")
    top = max(range(len(sweep)), key=lambda index: sweep[index])
    if sweep[0] != 0 or top < 4 or len(sweep) - top < 8:
        raise CharacterisationError(f"{section}: the sweep does not go up from zero and back down")
    up = list(range(top + 1))
    down = list(range(len(sweep) - 1, top - 1, -1))
    if any(sweep[b] <= sweep[a] for a, b in zip(up, up[1:])):
        raise CharacterisationError(f"{section}: the input does not rise on the way up")
    if any(sweep[b] <= sweep[a] for a, b in zip(down, down[1:])):
        raise CharacterisationError(f"{section}: the input does not fall on the way down")

    span = min(sweep[top], -sweep[-1])
    count = int(math.floor(span / step + 1e-9))
    grid = [index * step for index in range(-count, count + 1)]
    down_inputs = [sweep[index] for index in down]
    table = {rail: [cubic_at(down_inputs, [rails[rail][index] for index in down], vin) for vin in grid]
             for rail in RAILS}

    up_inputs = [sweep[index] for index in up]
    worst = 0.0
    for position, vin in enumerate(grid):
        if vin < 0:
            continue
        for rail in RAILS:
            upward = cubic_at(up_inputs, [rails[rail][index] for index in up], vin)
            worst = max(worst, abs(upward - table[rail][position]))
    if worst > 5e-5:
        raise CharacterisationError(f"{section}: the rails differ by {worst * 1e3:.3f} mV between the "
                                    "ways up and down")
    return grid, table, worst


def at_grid(grid, table, vin):
    for index, point in enumerate(grid):
        if abs(point - vin) < 1e-9:
            return {rail: table[rail][index] for rail in RAILS}
    raise CharacterisationError(f"the core grid has no point at {vin * 1e3:g} mV")


def core_parameters(sections, params, speeds):
    summary = []
    grids = []
    for speed in speeds:
        level = SPEED_LEVEL[speed]
        grid, table, hysteresis = core_table(sections, level)
        grids.append(grid)

        section = f"core_hold {level}"
        far_input = {"a": value(sections, section, "vin_a"), "b": value(sections, section, "vin_b")}
        readings = {kind: {rail: value(sections, section, f"{kind}_{rail}") for rail in RAILS}
                    for kind in ("zero_tracked", "zero_held", "closing", "step_tracked", "step_held")}
        tracked_far = {rail: at_grid(grid, table, far_input[rail[1]])[rail] for rail in RAILS}

        # Held rail = tracked rail + what the rails move after the opening, taken as a straight
        # line in the input through the moves at zero and at the far input of the path.
        for rail in RAILS:
            far_vin = far_input[rail[1]]
            jump_zero = readings["zero_held"][rail] - readings["zero_tracked"][rail]
            jump_far = readings["step_held"][rail] - readings["step_tracked"][rail]
            slope = (jump_far - jump_zero) / far_vin
            for index, (vin, tracked) in enumerate(zip(grid, table[rail])):
                params[f"core_{speed}_{rail}[{index}]"] = tracked + jump_zero + slope * vin

        # Memory: what is left at the second opening of the step from the rails at the closing
        # to the tracked rails of the table at the new input, on each path's differential rail.
        memories = []
        for path in "ab":
            p, n = f"r{path}p", f"r{path}n"
            start = readings["closing"][p] - readings["closing"][n]
            settled = tracked_far[p] - tracked_far[n]
            reached = readings["step_tracked"][p] - readings["step_tracked"][n]
            memories.append((reached - settled) / (start - settled))
        memory = sum(memories) / len(memories)
        if memory < 0:
            raise CharacterisationError(f"the {speed} hold memory comes out negative ({memory:.2e})")
        params[f"hold_{speed}_memory"] = memory

        middle = grid.index(0.0) if 0.0 in grid else None
        if middle is None or middle == 0 or middle == len(grid) - 1:
            raise CharacterisationError("the core grid has no inner point at zero")
        gains = []
        span = grid[middle + 1] - grid[middle - 1]
        for path in "ab":
            p, n = f"core_{speed}_r{path}p", f"core_{speed}_r{path}n"
            gains.append(((params[f"{p}[{middle + 1}]"] - params[f"{n}[{middle + 1}]"])
                          - (params[f"{p}[{middle - 1}]"] - params[f"{n}[{middle - 1}]"])) / span)
        summary.append((speed, gains, memories, hysteresis))

    if len(grids) == 2 and grids[0] != grids[1]:
        raise CharacterisationError("the fast and slow core grids differ")
    params["core_points"] = len(grids[0])
    for index, vin in enumerate(grids[0]):
        params[f"core_vin[{index}]"] = vin
    return summary


def core_noise(sections, params, speeds):
    summary = []
    for speed in speeds:
        section = f"core_noise {SPEED_LEVEL[speed]}"
        total = value(sections, section, "onoise_total")
        params[f"noise_{speed}_hold"] = total

        resistor_power = 0.0
        resistors = 0
        for name in sections[section]:
            if re.match(r"^onoise_total_r\.xcore\..*\.(rbody|rhead)$", name):
                resistor_power += value(sections, section, name) ** 2
                resistors += 1
        share = resistor_power / total ** 2
        if resistors == 0 or not share > 0.01:
            raise CharacterisationError(
                f"the poly resistors of the core make {share:.2%} of its {speed} output noise "
                f"({resistors} found); their noise model is not active")
        summary.append((speed, share, resistors))
    return summary


def comparator_parameters(sections, params):
    for name in ("coarse", "fine"):
        low = value(sections, "cmp_offset", f"{name}_lo")
        high = value(sections, "cmp_offset", f"{name}_hi")
        limit = value(sections, "cmp_offset", "limit")
        if not (-limit < low < high < limit):
            raise CharacterisationError(f"the {name} comparator's offset lies outside +/-{limit * 1e3:g} mV")
        # OUTP goes high above the trip point, so the offset is its negative.
        params[f"cmp_{name}_offset"] = -(low + high) / 2


def comparator_noise(sections, params):
    for name in ("coarse", "fine"):
        params[f"noise_cmp_{name}"] = value(sections, f"cmp_noise {name}", "inoise_total")
        if value(sections, "cmp_integration", f"t_{name}") <= 0:
            raise CharacterisationError(f"the {name} comparator's integration time is not positive")


# output

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VREFP",
             "SIGNOFF_VREFN", "SIGNOFF_VCM"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(f"not set: {', '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    for name in names[2:]:
        try:
            float(values[name])
        except ValueError:
            raise CharacterisationError(f"{name} is not a number: {values[name]!r}") from None
    return values


def write_params(path, params, comments):
    names = ["vdd", "vrefp", "vrefn", "vcm"]
    names += [f"cdac_{dac}_{side}_{group}" for dac in "ab" for side in "pn" for group in CDAC_GROUPS]
    names += [f"cdac_{dac}_{side}_offset" for dac in "ab" for side in "pn"]
    names += ["core_points"] + [f"core_vin[{index}]" for index in range(params["core_points"])]
    for speed in SPEEDS:
        for rail in RAILS:
            names += [f"core_{speed}_{rail}[{index}]" for index in range(params["core_points"])
                      if f"core_{speed}_{rail}[{index}]" in params]
    names += [f"hold_{speed}_memory" for speed in SPEEDS if f"hold_{speed}_memory" in params]
    names += [f"fdac_{side}_{group}" for side in "pn" for group in FDAC_GROUPS]
    names += [f"fdac_{side}_offset" for side in "pn"]
    names += ["cmp_coarse_offset", "cmp_fine_offset"]
    names += [name for name in ("noise_cmp_coarse", "noise_cmp_fine", "noise_sample",
                                "noise_fast_hold", "noise_slow_hold", "noise_fdac") if name in params]

    lines = [f"# {line}" for line in comments]
    for name in names:
        number = params[name]
        lines.append(f"{name} {number}" if isinstance(number, int) else f"{name} {number:.10e}")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="folder for params.txt, decks and logs")
    parser.add_argument("--speeds", default="fast,slow", help="speeds of the core tables (fast,slow)")
    parser.add_argument("--no-noise", action="store_true", help="skip .noise and write no noise_* lines")
    args = parser.parse_args(argv)

    speeds = [speed for speed in args.speeds.split(",") if speed]
    if not speeds or any(speed not in SPEEDS for speed in speeds) or len(set(speeds)) != len(speeds):
        raise CharacterisationError(f"--speeds takes fast, slow or both, not {args.speeds!r}")
    speeds = [speed for speed in SPEEDS if speed in speeds]
    env = environment()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    temperature = float(env["SIGNOFF_TEMP"]) + 273.15

    params = {"vdd": float(env["SIGNOFF_VDD"]), "vrefp": float(env["SIGNOFF_VREFP"]),
              "vrefn": float(env["SIGNOFF_VREFN"]), "vcm": float(env["SIGNOFF_VCM"])}
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    groups = group_capacitors(Path(netlist).read_text(), ANALOG_TOP.read_text())

    # Three ngspice runs. Reading the analog top takes most of its run, and every analysis on
    # it costs several times one on the core or the comparators alone, so only the weights and
    # the sampling offsets, which depend on its loading, are measured there.
    levels = " ".join(str(SPEED_LEVEL[speed]) for speed in speeds)
    speed_control = f".control\nset core_speeds = ( {levels} )\n.endc\n"
    runs = [
        ("analog", "Analog top: CDAC and fine DAC weights, offsets after sampling",
         ["analog_bench.sp", "dac_weights.sp", "sample_offsets.sp"],
         True, capacitor_deck(groups)),
        ("core", "Residue core: held-rail tables, hold memory and noise",
         ["core_bench.sp", "core_tables.sp", "core_hold.sp"] + ([] if args.no_noise else ["core_noise.sp"]),
         False, speed_control),
        ("cmp", "Comparators: offsets and noise",
         ["cmp_bench.sp", "cmp_offset.sp"] + ([] if args.no_noise else ["cmp_noise.sp"]),
         False, ""),
    ]
    sections = {}
    total_seconds = 0.0
    for name, title, files, analog_top, extra in runs:
        deck = compose(title, files, header, netlist, analog_top, extra)
        found, seconds = run_ngspice(out, name, deck)
        sections.update(found)
        total_seconds += seconds

    cdac_summary = cdac_parameters(sections, params, temperature)
    cdac_offsets(sections, params)
    fdac_parameters(sections, params, temperature)
    core_summary = core_parameters(sections, params, speeds)
    comparator_parameters(sections, params)
    noise_summary = []
    if args.no_noise:
        for name in ("noise_sample", "noise_fdac"):
            params.pop(name)
    else:
        noise_summary = core_noise(sections, params, speeds)
        comparator_noise(sections, params)

    # coverage of the amplifier tables
    for dac, a, _ in cdac_summary:
        reach = 2.5 * a * (params["vrefp"] - params["vrefn"]) / 32
        if min(abs(params["core_vin[0]"]), params[f"core_vin[{params['core_points'] - 1}]"]) < reach:
            raise CharacterisationError(f"the core grid does not cover +/-{reach * 1e3:.1f} mV")

    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    seed = os.environ.get("SIGNOFF_SEED", "")
    comments = [f"analog model parameters, corner {corner}" + (f", mismatch seed {seed}" if seed else ""),
                "CDAC weights are differential: a group's step on its own top plate less what reaches "
                "the opposite plate",
                "DAC weights and the sampling offsets are measured in fast mode",
                f"speeds {','.join(speeds)}" + (", no noise" if args.no_noise else "")]
    write_params(out / "params.txt", params, comments)

    for dac, a, cross in cdac_summary:
        print(f"cdac {dac}: attenuation {a:.4f}, {cross:.3f} of a step crosses to the opposite plate")
    print(f"cdac: coarse step at the input {coarse_step_at_input(params) * 1e3:.3f} mV, offsets "
          + " ".join(f"{params[f'cdac_{d}_{s}_offset'] * 1e6:+.1f}" for d in "ab" for s in "pn") + " uV")
    fine_total = sum(params[f"fdac_p_{group}"] for group in FDAC_GROUPS)
    print(f"fdac: attenuation {fine_total:.4f}, offsets {params['fdac_p_offset'] * 1e6:+.1f} "
          f"{params['fdac_n_offset'] * 1e6:+.1f} uV")
    for speed, gains, memories, hysteresis in core_summary:
        print(f"core {speed}: gain A {gains[0]:.3f}, B {gains[1]:.3f}, hold memory "
              f"{memories[0]:.2e} (A) {memories[1]:.2e} (B), sweep ways agree to {hysteresis * 1e6:.2f} uV")
    print(f"comparators: offset coarse {params['cmp_coarse_offset'] * 1e3:+.4f} mV, "
          f"fine {params['cmp_fine_offset'] * 1e3:+.4f} mV")
    if not args.no_noise:
        for speed, share, count in noise_summary:
            print(f"noise check {speed}: {count} poly resistor elements give {share:.1%} of the core's output noise")
        print("noise (uV rms): " + ", ".join(
            f"{name} {params['noise_' + name] * 1e6:.1f}"
            for name in ("cmp_coarse", "cmp_fine", "sample", "fast_hold", "slow_hold", "fdac")
            if "noise_" + name in params))
    print(f"params: {out / 'params.txt'}, {total_seconds:.1f} s of CPU in ngspice")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacterisationError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
