"""Tests of the real-number model of the analog top and its bench."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import ideal_params  # noqa: E402
from linearity import read_values, transition_linearity  # noqa: E402

SOURCES = ["rtl/ltadc_seq.sv", "model/ltadc_analog_model.sv", "model/ltadc_model_tb.sv"]
LSB_V = 2 / 1024
RESOLUTION_V = 1e-7
UNIT = ideal_params.ATTENUATION / 64


@pytest.fixture(scope="session")
def vvp(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    path = tmp_path_factory.mktemp("model") / "ltadc_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", "model", "-o", str(path), *SOURCES], cwd=ROOT, check=True)
    return path


def write_params(path, changes=None):
    params = ideal_params.ideal_parameters()
    for name, value in (changes or {}).items():
        assert name in params, name
        params[name] = value
    ideal_params.write_parameters(path, params)
    return path


def run_bench(vvp, *plusargs):
    return subprocess.run(["vvp", "-n", str(vvp), *plusargs], cwd=ROOT, capture_output=True, text=True)


def codes(vvp, params, inputs, tmp_path, speed="fast", extra=()):
    inputs_path = tmp_path / "inputs.txt"
    codes_path = tmp_path / "codes.txt"
    inputs_path.write_text("".join(f"{value:.9e}\n" for value in inputs))
    result = run_bench(vvp, f"+params={params}", "+mode=codes", f"+speed={speed}", f"+inputs={inputs_path}",
                       f"+codes={codes_path}", *extra)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_values(codes_path, len(inputs)).astype(int)


def levels(vvp, params, tmp_path, speed="fast"):
    path = tmp_path / f"levels_{speed}.txt"
    result = run_bench(vvp, f"+params={params}", "+mode=levels", f"+speed={speed}", f"+levels={path}")
    assert result.returncode == 0, result.stdout + result.stderr
    return read_values(path, 1023)


def ideal_code(vin):
    return min(max(math.floor((vin + 1) / LSB_V), 0), 1023)


def quarter_lsb_inside(inputs):
    """Each input moved to a quarter LSB above the transition below it, away from any tie."""
    return [LSB_V * (math.floor((value + 1) / LSB_V) + 0.25) - 1 for value in inputs]


@pytest.fixture(scope="session")
def ideal_fast_levels(vvp, tmp_path_factory):
    directory = tmp_path_factory.mktemp("ideal")
    return levels(vvp, write_params(directory / "params.txt"), directory)


# codes

def test_ideal_codes_follow_the_code_formula(vvp, tmp_path):
    # Inputs a quarter LSB inside their codes, over the range and beyond it at both ends.
    inputs = quarter_lsb_inside([-1.5, -1.02, -0.9990, -0.5005, -0.0312, 0.0005, 0.3128, 0.7773, 0.9985, 1.02,
                                 1.5])
    params = write_params(tmp_path / "params.txt")
    for speed in ("fast", "slow"):
        assert list(codes(vvp, params, inputs, tmp_path, speed)) == [ideal_code(value) for value in inputs]


def test_hold_memory_mixes_in_the_previous_residue(vvp, tmp_path):
    # 0.5005 V leaves a residue of 0.5 mV, 0.1 V one of 6.25 mV (3.2 codes into its step). With 20%
    # memory the second held residue is 0.8 * 6.25 + 0.2 * 0.5 = 5.1 mV, 2.61 codes, so code 562
    # instead of 563. The third conversion sees the same input twice.
    params = write_params(tmp_path / "params.txt", {"hold_fast_memory": 0.2})
    assert list(codes(vvp, params, [0.5005, 0.1, 0.1], tmp_path, extra=("+noise=0",))) == [768, 562, 563]


def test_speed_selects_the_rail_tables(vvp, tmp_path):
    # 0.1 V leaves va = a * 6.25 mV = 4.06 mV. RAP of the slow table 20 mV high makes Ra = 8 * va + 0.02
    # and Ra - Rb = 8 * a * Delta + 0.02, so the crossing moves from 3.2 to 16 * 0.0525 / 0.1825 = 4.6
    # codes into the step; the fast tables stay ideal.
    changes = {f"core_slow_rap[{index}]": value + 0.02
               for index, value in enumerate(core_table("core_slow_rap"))}
    params = write_params(tmp_path / "params.txt", changes)
    assert codes(vvp, params, [0.1], tmp_path, "fast")[0] == 563
    assert codes(vvp, params, [0.1], tmp_path, "slow")[0] == 564


def core_table(name):
    params = ideal_params.ideal_parameters()
    return [params[f"{name}[{index}]"] for index in range(params["core_points"])]


def test_noise_is_seeded_and_switched_off(vvp, tmp_path):
    noisy = {"noise_cmp_coarse": 5e-4, "noise_cmp_fine": 2e-3, "noise_sample": 5e-4, "noise_fast_hold": 2e-3,
             "noise_fdac": 1e-3}
    params = write_params(tmp_path / "params.txt", noisy)
    inputs = quarter_lsb_inside(np.linspace(-0.95, 0.95, 200))
    first = codes(vvp, params, inputs, tmp_path, extra=("+seed=7",))
    again = codes(vvp, params, inputs, tmp_path, extra=("+seed=7",))
    other = codes(vvp, params, inputs, tmp_path, extra=("+seed=8",))
    quiet = codes(vvp, params, inputs, tmp_path, extra=("+noise=0",))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.array_equal(quiet, [ideal_code(value) for value in inputs])
    # 2 mV of fine comparator noise is about 1 LSB at the input, so codes spread but stay close.
    assert 0 < np.count_nonzero(first != quiet) and np.max(np.abs(first - quiet)) <= 6


# transition levels

@pytest.mark.parametrize("speed", ["fast", "slow"])
def test_ideal_levels_have_no_dnl(vvp, tmp_path, ideal_fast_levels, speed):
    found = ideal_fast_levels if speed == "fast" else levels(vvp, write_params(tmp_path / "params.txt"), tmp_path,
                                                              speed)
    expected = -1 + LSB_V * np.arange(1, 1024)
    assert np.max(np.abs(found - expected)) < 0.01 * LSB_V
    result = transition_linearity(found, LSB_V, RESOLUTION_V)
    assert np.max(np.abs(result.dnl)) < 0.01
    assert result.missing_codes == []


def test_auxiliary_unit_of_b_one_percent_high(vvp, tmp_path):
    # The aux unit of B on P, 1% high, makes the step between the residues 2.01 units instead of
    # 2, so 1.005 a*Delta. The fine search then finds code j of a coarse step at j * 1.005 LSB above
    # the step's start, while the coarse transitions stay in place: codes 16k..16k+14 are 1.005 LSB
    # wide and 16k+15 is 16 - 15 * 1.005 = 0.925 LSB. The linearity counts widths against the
    # average step, (T(1023) - T(1)) / 1022 = (1023.075 - 1.005) / 1022 LSB.
    params = write_params(tmp_path / "params.txt", {"cdac_b_p_aux": 1.01 * UNIT})
    result = transition_linearity(levels(vvp, params, tmp_path), LSB_V, RESOLUTION_V)

    average = (1023.075 - 1.005) / 1022
    code = np.arange(1, 1023)
    predicted = np.where(code % 16 == 15, 0.925 / average - 1, 1.005 / average - 1)
    assert predicted[code == 15][0] == pytest.approx(-0.07506, abs=1e-5)
    assert predicted[code == 16][0] == pytest.approx(0.00493, abs=1e-5)
    assert np.max(np.abs(result.dnl - predicted)) < 1e-3
    assert result.missing_codes == []


def test_fine_comparator_offset_shifts_every_level_alike(vvp, tmp_path, ideal_fast_levels):
    # 5 mV at FP/FN is 5 mV * 65 / (8 * 16) = 2.54 mV of A's residue, 3.906 mV or exactly 2 LSB at
    # the input, and the decisions come out high, so every level moves down by 2 LSB.
    params = write_params(tmp_path / "params.txt", {"cmp_fine_offset": 0.005})
    shift = (levels(vvp, params, tmp_path) - ideal_fast_levels) / LSB_V
    assert np.ptp(shift) < 1e-3
    assert np.mean(shift) == pytest.approx(-2.0, abs=1e-3)


def test_coarse_comparator_offset_is_absorbed_by_the_over_range(vvp, tmp_path, ideal_fast_levels):
    # 5 mV moves the coarse decisions by 3.8 LSB, well inside the 1.5 steps of over-range, and the
    # linear tables extrapolate exactly, so no level moves.
    params = write_params(tmp_path / "params.txt", {"cmp_coarse_offset": 0.005})
    shift = (levels(vvp, params, tmp_path) - ideal_fast_levels) / LSB_V
    assert np.max(np.abs(shift)) < 1e-3


# errors

def garbled(text, line, replacement):
    return text.replace(line, replacement, 1)


GARBLES = {
    "unparsed line": lambda text: text + "vcm = 0.9\n",
    "three fields": lambda text: garbled(text, "vdd 1.8\n", "vdd 1.8 V\n"),
    "not a number": lambda text: garbled(text, "vdd 1.8\n", "vdd one\n"),
    "unknown name": lambda text: text + "cdac_c_p_h1 0.1\n",
    "missing name": lambda text: garbled(text, "noise_fdac 0.0\n", ""),
    "missing element": lambda text: "\n".join(line for line in text.splitlines()
                                              if not line.startswith("core_slow_rbn[7] ")) + "\n",
    "element out of range": lambda text: text + "core_vin[121] 0.1\n",
    "scalar with index": lambda text: garbled(text, "vdd 1.8\n", "vdd[0] 1.8\n"),
    "name given twice": lambda text: text + "vdd 1.8\n",
    "even table length": lambda text: garbled(text, "core_points 121\n", "core_points 120\n"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_params_stop_the_bench(vvp, tmp_path, garble):
    text = write_params(tmp_path / "good.txt").read_text()
    bad = tmp_path / "bad.txt"
    bad.write_text(GARBLES[garble](text))
    assert bad.read_text() != text
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("0.1\n")
    good = run_bench(vvp, f"+params={tmp_path / 'good.txt'}", "+mode=codes", "+speed=fast", f"+inputs={inputs}",
                     f"+codes={tmp_path / 'codes.txt'}")
    assert good.returncode == 0, good.stdout + good.stderr
    result = run_bench(vvp, f"+params={bad}", "+mode=codes", "+speed=fast", f"+inputs={inputs}",
                       f"+codes={tmp_path / 'codes.txt'}")
    assert result.returncode != 0


@pytest.mark.parametrize("case", ["no params", "no codes", "no inputs file", "bad input line", "bad speed",
                                  "bad mode", "bad noise", "noisy levels", "no levels"])
def test_bench_arguments_are_checked(vvp, tmp_path, case):
    params = write_params(tmp_path / "params.txt")
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("0.1\n0.2 0.3\n" if case == "bad input line" else "0.1\n")
    arguments = {"params": f"+params={params}", "mode": "+mode=codes", "speed": "+speed=fast",
                 "inputs": f"+inputs={inputs}", "codes": f"+codes={tmp_path / 'codes.txt'}"}
    if case == "no params":
        del arguments["params"]
    elif case == "no codes":
        del arguments["codes"]
    elif case == "no inputs file":
        arguments["inputs"] = f"+inputs={tmp_path / 'absent.txt'}"
    elif case == "bad speed":
        arguments["speed"] = "+speed=medium"
    elif case == "bad mode":
        arguments["mode"] = "+mode=histogram"
    elif case == "bad noise":
        arguments["noise"] = "+noise=2"
    elif case == "noisy levels":
        arguments = {"params": arguments["params"], "mode": "+mode=levels", "speed": "+speed=fast",
                     "levels": f"+levels={tmp_path / 'levels.txt'}", "noise": "+noise=1"}
    elif case == "no levels":
        arguments = {"params": arguments["params"], "mode": "+mode=levels", "speed": "+speed=fast"}
    assert run_bench(vvp, *arguments.values()).returncode != 0


def test_ideal_params_command(tmp_path):
    path = tmp_path / "params.txt"
    command = [sys.executable, str(ROOT / "model" / "ideal_params.py"), "--out", str(path)]
    subprocess.run([*command, "--set", "cmp_fine_offset=0.004", "--set", "core_vin[0]=-0.07"], check=True)
    lines = path.read_text().splitlines()
    assert "cmp_fine_offset 0.004" in lines and "core_vin[0] -0.07" in lines
    assert subprocess.run([*command, "--set", "cmp_fine_ofset=0.004"], capture_output=True).returncode != 0
    assert subprocess.run([*command, "--set", "vdd=high"], capture_output=True).returncode != 0


@pytest.mark.parametrize("left_out, noise, speed, passes", [
    ("noise", "0", "fast", True), ("noise", "1", "fast", False),
    ("slow", "0", "fast", True), ("slow", "0", "slow", False), ("slow", "1", "fast", True)])
def test_groups_left_out_stop_the_bench_only_when_used(vvp, tmp_path, left_out, noise, speed, passes):
    lines = write_params(tmp_path / "full.txt").read_text().splitlines()
    if left_out == "noise":
        kept = [line for line in lines if not line.startswith("noise_")]
    else:
        kept = [line for line in lines if not line.startswith(("core_slow_", "hold_slow_", "noise_slow_"))]
    params = tmp_path / "params.txt"
    params.write_text("\n".join(kept) + "\n")
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("0.1\n")
    result = run_bench(vvp, f"+params={params}", "+mode=codes", f"+speed={speed}", f"+inputs={inputs}",
                       f"+codes={tmp_path / 'codes.txt'}", f"+noise={noise}")
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
