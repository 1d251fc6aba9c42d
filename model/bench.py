#!/usr/bin/env python3
"""Sign-off benches of the real-number model: characterise the blocks at the corner or sample in hand, then run
the model (and, for `model`, the transistor converter on the fast DC inputs)."""

import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import characterise as characterisation  # noqa: E402
import linearity  # noqa: E402
import ltadc_post  # noqa: E402
import spectrum  # noqa: E402

RTL = ["rtl/ltadc_seq.sv", "model/ltadc_analog_model.sv", "model/ltadc_model_tb.sv"]
SINE_POINTS = 4096
SINE_CYCLES = 2039          # prime, so every code of the record sits at a new phase; 99.6 kHz at 200 kS/s
SINE_AMPLITUDE_V = 0.944    # -0.5 dBFS of the 1.0 V differential full scale
SINE_SEED = 1
LEVELS = 1023
RESOLUTION_V = 1e-7


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; this bench runs under signoff")
    return value


def run(command, log, cwd=ROOT):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise BenchError(f"{' '.join(map(str, command))} failed ({result.returncode}):\n" + "\n".join(tail))


def run_name():
    corner = environment("SIGNOFF_CORNER")
    seed = os.environ.get("SIGNOFF_SEED", "")
    return f"{corner}_seed_{seed}" if seed else corner


def characterise(speeds, noise, work):
    # Runs of other configurations can share a corner name, so the run folder is in the name too.
    tag = hashlib.sha1(str(work.resolve()).encode()).hexdigest()[:8]
    params = ROOT / "build" / "model" / f"{run_name()}-{tag}"
    params.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "model/characterise.py", "--out", str(params), "--speeds", ",".join(speeds)]
    if not noise:
        command.append("--no-noise")
    run(command, work / "characterise.log")
    path = params / "params.txt"
    if not path.is_file():
        raise BenchError(f"characterisation wrote no {path}")
    return path


def build_model(work):
    vvp = work / "ltadc_model.vvp"
    run(["iverilog", "-g2012", "-I", "model", "-o", str(vvp), *RTL], work / "iverilog.log")
    return vvp


def model_codes(vvp, params, speed, inputs, noise, work, name):
    inputs_path = work / f"{name}_inputs.txt"
    codes_path = work / f"{name}_codes.txt"
    inputs_path.write_text("".join(f"{value:.9e}\n" for value in inputs))
    run(["vvp", "-n", str(vvp), f"+params={params}", "+mode=codes", f"+speed={speed}",
         f"+inputs={inputs_path}", f"+codes={codes_path}", f"+noise={int(noise)}", f"+seed={SINE_SEED}"],
        work / f"{name}.log")
    codes = linearity.read_values(codes_path, len(inputs))
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > 1023:
        raise BenchError(f"{codes_path} holds a value that is no output code")
    return codes.astype(int)


def model_levels(vvp, params, speed, work):
    levels_path = work / f"levels_{speed}.txt"
    run(["vvp", "-n", str(vvp), f"+params={params}", "+mode=levels", f"+speed={speed}",
         f"+levels={levels_path}", f"+resolution={RESOLUTION_V}"], work / f"levels_{speed}.log")
    return linearity.read_values(levels_path, LEVELS)


def dc_fast_inputs():
    """The six inputs of the transistor DC bench, read from its deck so they are written once."""
    deck = (ROOT / "benches" / "dc_fast.sp").read_text()
    values = dict(re.findall(r"\b(v[1-6])=(-?[0-9.]+)", deck))
    if sorted(values) != [f"v{index}" for index in range(1, 7)]:
        raise BenchError("benches/dc_fast.sp does not define v1 to v6")
    return [float(values[f"v{index}"]) for index in range(1, 7)]


def transistor_codes(work):
    """The fast DC bench on the transistors of this corner, as signoff would run it."""
    deck = (ROOT / "benches" / "dc_fast.sp").read_text().splitlines()
    body = "\n".join(deck[1:]).replace("$ROOT", str(ROOT))
    run_deck = work / "dc_fast.sp"
    run_deck.write_text(
        "Fast DC inputs on the transistors, for the model's agreement\n"
        f".include {environment('SIGNOFF_HEADER')}\n"
        f".include {environment('SIGNOFF_NETLIST')}\n"
        f"{body}\n")
    log = work / "dc_fast.log"
    run(["ngspice", "-b", str(run_deck)], log, cwd=work)
    text = log.read_text(errors="replace")
    try:
        characterisation.check_log(text, "transistor dc_fast")
    except characterisation.CharacterisationError as error:
        raise BenchError(str(error)) from None
    try:
        _, codes = ltadc_post.conversions(ltadc_post.read_values(text))
    except ltadc_post.MeasurementError as error:
        raise BenchError(f"{log}: {error}") from None
    if len(codes) != 6:
        raise BenchError(f"{log}: {len(codes)} conversions, expected 6")
    return codes


def bench_model(work):
    params = characterise(["fast"], noise=True, work=work)
    vvp = build_model(work)

    inputs = dc_fast_inputs()
    model = model_codes(vvp, params, "fast", inputs, False, work, "dc_fast")
    transistors = transistor_codes(work)
    for index, (vin, code_model, code_transistor) in enumerate(zip(inputs, model, transistors), start=1):
        print(f"vin_{index} = {vin:.4f}")
        print(f"code_model_{index} = {code_model}")
        print(f"code_transistor_{index} = {code_transistor}")
    print(f"agreement_lsb = {int(np.max(np.abs(model - transistors)))}")

    sine_figures(vvp, params, "fast", work, "")


def sine_figures(vvp, params, speed, work, suffix):
    phases = 2 * math.pi * SINE_CYCLES * np.arange(SINE_POINTS) / SINE_POINTS
    sine = SINE_AMPLITUDE_V * np.sin(phases)
    codes = model_codes(vvp, params, speed, sine, True, work, f"sine{suffix}")
    result = spectrum.coherent_spectrum(codes, SINE_CYCLES)
    print(f"sndr{suffix}_db = {result.sndr_db:.2f}")
    print(f"sfdr{suffix}_db = {result.sfdr_db:.2f}")
    print(f"enob{suffix}_bits = {result.enob:.2f}")


def bench_spectrum(work):
    """Both speeds' sine figures with no transistor run, for the datasheet."""
    params = characterise(["fast", "slow"], noise=True, work=work)
    vvp = build_model(work)
    for speed in ("fast", "slow"):
        sine_figures(vvp, params, speed, work, f"_{speed}")


def bench_mismatch(work):
    params = characterise(["fast", "slow"], noise=False, work=work)
    vvp = build_model(work)

    dnl, missing = [], []
    for speed in ("fast", "slow"):
        result = linearity.transition_linearity(model_levels(vvp, params, speed, work), resolution_v=RESOLUTION_V)
        print(f"dnl_{speed}_lsb = {abs(result.dnl_lsb):.4f}")
        print(f"inl_{speed}_lsb = {abs(result.inl_lsb):.4f}")
        print(f"missing_{speed} = {len(result.missing_codes)}")
        dnl.append(abs(result.dnl_lsb))
        missing.append(len(result.missing_codes))
    print(f"dnl_lsb = {max(dnl):.4f}")
    print(f"missing_codes = {max(missing)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "mismatch", "spectrum"])
    args = parser.parse_args()

    work = Path(environment("SIGNOFF_DIR"))
    benches = {"model": bench_model, "mismatch": bench_mismatch, "spectrum": bench_spectrum}
    benches[args.bench](work)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
