#!/usr/bin/env python3
"""Offset shares of ltadc_core by device group, from DC sensitivities (a command bench)."""

import math
import os
import re
import subprocess
import sys
from collections import defaultdict

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
from spice_statements import statements  # noqa: E402

# threshold mismatch, mV um (sw_mm_vth0_* in the kit's models_global.spice)
A_VT = {
    "sky130_fd_pr__nfet_01v8": 3.356,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456,
    "sky130_fd_pr__pfet_01v8": 5.856,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89,
}
A_RES = 0.0206  # res_high_po body, relative, um

GROUPS = [
    ("pair", r"\.xm[12][a-z]$"),
    ("tail", r"\.xmt$"),
    ("degeneration", r"\.xd[pn]\.x"),
    ("fold", r"(\.xf[pn]\.xm\d|\.xmf[pn])$"),
    ("fold_switch", r"\.xf[pn]\.xs"),
    ("cascode", r"\.xmc[pn]$"),
    ("sink", r"\.xk[pn]$"),
    ("load", r"\.xl[pn]\.xr\d$"),
    ("load_switch", r"\.xl[pn]\.xm"),
    ("hold_switch", r"\.xt[ab][pn]\.xs([np]\d?|m)$"),
    ("follower", r"\.xmf\d*$"),
    ("follower_source", r"\.xms$"),
]


def read_subckts(text):
    subckts = {}
    current = None
    for line in statements(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = {"ports": ports, "defaults": defaults, "body": []}
            subckts[words[1].lower()] = current
        elif key == ".ends":
            current = None
        elif current is not None:
            current["body"].append(words)
    return subckts


def evaluate(value, params):
    value = value.strip()
    if value.startswith("{") and value.endswith("}"):
        return float(eval(value[1:-1], {"__builtins__": {}}, params))
    return float(value)


def flatten(subckts, name, path, nets, params, out):
    cell = subckts[name]
    local = {}
    for key, value in cell["defaults"].items():
        local[key] = evaluate(value, params)
    local.update(params)

    def net(node):
        if node in nets:
            return nets[node]
        if node.upper() in ("VSS", "0"):
            return "0"
        return f"{path}.{node}".lower()

    for words in cell["body"]:
        inst = words[0].lower()
        nodes = [w for w in words[1:] if "=" not in w]
        args = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = nodes[-1].lower()
        nodes = nodes[:-1]
        full = f"{path}.{inst}"
        values = {k.lower(): evaluate(v, local) for k, v in args.items()}
        if model in subckts:
            inner = subckts[model]
            mapping = {port: net(node) for port, node in zip(inner["ports"], nodes)}
            flatten(subckts, model, full, mapping, values, out)
        else:
            out.append((full, model, [net(n) for n in nodes], values))


def deck_lines(devices):
    lines = []
    sources = []
    resistors = []
    for index, (full, model, nodes, values) in enumerate(devices):
        params = " ".join(f"{k}={v:.6g}" for k, v in values.items())
        if model in A_VT:
            drain, gate, source, bulk = nodes
            probe = f"vg{index}"
            lines.append(f"{probe} g{index} {gate} 0")
            lines.append(f"xd{index} {drain} g{index} {source} {bulk} {model} {params}")
            sources.append((probe, full, model, values))
        elif model == "sky130_fd_pr__res_high_po":
            top, bottom, body = nodes
            probe = f"vr{index}"
            lines.append(f"{probe} {top} r{index} 0")
            lines.append(f"xd{index} r{index} {bottom} {body} {model} {params}")
            resistors.append((probe, full, values, top, bottom))
        elif model == "sky130_fd_pr__cap_mim_m3_1":
            lines.append(f"xd{index} {' '.join(nodes)} {model} {params}")
        else:
            raise SystemExit(f"unknown device {model} at {full}")
    return lines, sources, resistors


def group_of(full):
    for group, pattern in GROUPS:
        if re.search(pattern, full):
            return group
    return None


def path_of(full):
    if ".xampa." in full or full.split(".")[1] in ("xtap", "xtan"):
        return "a"
    if ".xampb." in full or full.split(".")[1] in ("xtbp", "xtbn"):
        return "b"
    return None


def main():
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    workdir = os.environ["SIGNOFF_DIR"]
    subckts = read_subckts(netlist)

    ports = subckts["ltadc_core"]["ports"]
    nets = {port: port.lower() for port in ports}
    nets["VSS"] = "0"
    devices = []
    flatten(subckts, "ltadc_core", "xcore", nets, {}, devices)
    body, sources, resistors = deck_lines(devices)

    control = ["set num_threads=1"]
    probes = [probe for probe, *_ in sources] + [probe for probe, *_ in resistors]
    for speed in ("fast", "slow"):
        if speed == "slow":
            control.append("alter vspd dc=0")
        control.append("alter vdif dc=1m")
        control.append("op")
        control.append(f"echo gain_{speed} = $&v(rap) $&v(ran) $&v(rbp) $&v(rbn)")
        control.append("alter vdif dc=0")
        control.append("op")
        control.append(f"echo base_{speed} = $&v(rap) $&v(ran) $&v(rbp) $&v(rbn)")
        for probe, full, values, top, bottom in resistors:
            ends = " ".join("0" if node == "0" else f"$&v({node})" for node in (top, bottom))
            control.append(f"echo segment {speed} {probe} {ends}")
        for probe in probes:
            control.append(f"alter {probe} dc=1m")
            control.append("op")
            control.append(f"echo shift {speed} {probe} $&v(rap) $&v(ran) $&v(rbp) $&v(rbn)")
            control.append(f"alter {probe} dc=0")
    text = "\n".join([
        "ltadc_core offset sensitivities",
        header,
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "VDDS vdd 0 {vdd}",
        "IBS vdd ibias {ibias}",
        "RBS vdd ibias 10meg",
        "VCMS vcm 0 {vcm}",
        "VTRK trkh 0 {vdd}",
        "VSPD spd 0 {vdd}",
        "VDIF vd 0 0",
        "EAP inap vcm vd 0 0.5",
        "EAN inan vcm vd 0 -0.5",
        "EBP inbp vcm vd 0 0.5",
        "EBN inbn vcm vd 0 -0.5",
        "XBIAS ibias spd pbias pcas pfol vdd 0 ltadc_bias",
        *body,
        ".control",
        *control,
        ".endc",
        ".end",
    ])
    deck = os.path.join(workdir, "shares.sp")
    with open(deck, "w") as handle:
        handle.write(text + "\n")
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=workdir)
    with open(os.path.join(workdir, "shares.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in run.stderr.lower():
        print(run.stderr[-2000:], file=sys.stderr)
        raise SystemExit("ngspice failed")
    parse(run.stdout, sources, resistors)


def parse(stdout, sources, resistors):
    gains, base, segments, shifts = {}, {}, defaultdict(dict), defaultdict(dict)
    for line in stdout.splitlines():
        words = line.split()
        if line.startswith("gain_"):
            gains[words[0][5:]] = [float(w) for w in words[2:6]]
        elif line.startswith("base_"):
            base[words[0][5:]] = [float(w) for w in words[2:6]]
        elif words[:1] == ["segment"]:
            segments[words[1]][words[2]] = abs(float(words[3]) - float(words[4]))
        elif words[:1] == ["shift"]:
            shifts[words[1]][words[2]] = [float(w) for w in words[3:7]]
    probes = len(sources) + len(resistors)
    if set(gains) != {"fast", "slow"} or set(base) != {"fast", "slow"} or any(
            len(shifts[s]) != probes for s in gains):
        raise SystemExit("missing operating points in the ngspice output")

    for speed in ("fast", "slow"):
        # sigma of each probe's own source, in mV of that source
        sigmas = {}
        for probe, full, model, values in sources:
            sigmas[probe] = (full, A_VT[model] / math.sqrt(values["w"] * values["l"]))
        for probe, full, values, top, bottom in resistors:
            relative = A_RES / math.sqrt(values["w"] * values["l"])
            sigmas[probe] = (full, 1e3 * segments[speed][probe] * relative)

        rap, ran, rbp, rbn = base[speed]
        y0 = {"a": rap - ran, "b": rbp - rbn}
        rap, ran, rbp, rbn = gains[speed]
        gain = {"a": (rap - ran - y0["a"]) / 1e-3, "b": (rbp - rbn - y0["b"]) / 1e-3}
        squares = defaultdict(float)
        for probe, (full, sigma) in sigmas.items():
            group, path = group_of(full), path_of(full)
            if group is None or path is None:
                continue
            rap, ran, rbp, rbn = shifts[speed][probe]
            y = (rap - ran) if path == "a" else (rbp - rbn)
            # input-referred shift per mV of the probe, in mV, times the probe's sigma
            share = 1e3 * (y - y0[path]) / gain[path] * sigma
            squares[(group, path)] += share * share
        total = 0.0
        for group, _ in GROUPS:
            both = squares[(group, "a")] + squares[(group, "b")]
            total += both
            print(f"{group}_{speed}_mv = {math.sqrt(both):.4f}")
        print(f"total_{speed}_mv = {math.sqrt(total):.4f}")
        print(f"gain_{speed} = {gain['a']:.4f}")


if __name__ == "__main__":
    main()
