import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ltadc_post as post  # noqa: E402


def log(pairs, extra=""):
    lines = []
    for index, (vin, code) in enumerate(pairs, start=1):
        lines.append(f"vin_{index} = {vin:e}")
        lines.append(f"code_{index} = {code:e}")
    return "\n".join(lines) + "\nfull_scale_v = 1.000000e+00\n" + extra


def run(tmp_path, figure, text, capsys):
    path = tmp_path / "run.log"
    path.write_text(text)
    status = post.main([figure, str(path)])
    return status, capsys.readouterr().out


# ideal codes

def test_ideal_code_known_values():
    assert post.ideal_code(0.3123, 1.0) == 671
    assert post.ideal_code(-0.7771, 1.0) == 114
    assert post.ideal_code(0.0, 1.0) == 512
    assert post.ideal_code(-0.0001, 1.0) == 511


def test_ideal_code_clips_both_ends():
    assert post.ideal_code(1.10, 1.0) == 1023
    assert post.ideal_code(-1.20, 1.0) == 0


def test_ideal_code_scales_with_full_scale():
    assert post.ideal_code(0.25, 0.5) == 768
    assert post.ideal_code(0.25, 1.0) == 640


# code error

def test_code_error_sign_and_size():
    assert post.code_error_lsb([0.3123], [673], 1.0) == 2
    assert post.code_error_lsb([0.3123], [669], 1.0) == 2
    assert post.code_error_lsb([0.3123], [671], 1.0) == 0


def test_code_error_takes_worst_in_both_orders():
    inputs = [0.3123, -0.7771]
    assert post.code_error_lsb(inputs, [672, 117], 1.0) == 3
    assert post.code_error_lsb(inputs, [674, 115], 1.0) == 3


def test_code_error_over_range_uses_clipped_ideal():
    assert post.code_error_lsb([1.10], [1023], 1.0) == 0
    assert post.code_error_lsb([1.10], [1020], 1.0) == 3


# best-fit error

def test_fit_error_of_a_line_is_zero():
    inputs = np.linspace(-0.95, 0.95, 6)
    codes = np.round(400 * inputs + 512)
    assert post.fit_error_lsb(inputs, 400 * inputs + 512) == pytest.approx(0, abs=1e-9)
    assert post.fit_error_lsb(inputs, codes) < 0.6


def test_fit_error_known_answer():
    # One point raised by 6 on x = 0..5: its residual is 6 * (1 - 1/6 - 2.5**2/17.5).
    inputs = np.arange(6.0)
    codes = 2 * inputs + 1
    codes[5] += 6
    assert post.fit_error_lsb(inputs, codes) == pytest.approx(6 * (1 - 1 / 6 - 6.25 / 17.5))


def test_fit_error_ignores_gain_and_offset():
    inputs = np.arange(6.0)
    bent = np.array([0, 0, 0, 1, 0, 0], dtype=float)
    assert post.fit_error_lsb(inputs, 3 * inputs + 7 + bent) == pytest.approx(
        post.fit_error_lsb(inputs, bent))


def test_fit_error_worst_in_both_orders():
    inputs = np.arange(6.0)
    forward = post.fit_error_lsb(inputs, np.array([0, 1, 2, 3, 4, 5.0]) + [0, 2, 0, 0, -1, 0])
    backward = post.fit_error_lsb(inputs[::-1], (np.array([0, 1, 2, 3, 4, 5.0]) + [0, 2, 0, 0, -1, 0])[::-1])
    assert forward == pytest.approx(backward)
    assert forward > 1.2


def test_fit_error_needs_three_inputs():
    with pytest.raises(post.MeasurementError):
        post.fit_error_lsb([0.1, 0.2], [10, 20])


# logs

def test_function_log(tmp_path, capsys):
    status, out = run(tmp_path, "function", log([(0.3123, 672), (1.10, 1023), (-0.7771, 114)]), capsys)
    assert status == 0
    assert out.strip() == "code_error_lsb = 1"


def test_dc_log(tmp_path, capsys):
    inputs = [-0.950, -0.412, -0.001, 0.251, 0.637, 0.950]
    codes = [int(c) for c in post.ideal_code(inputs, 1.0)]
    status, out = run(tmp_path, "dc", log(zip(inputs, codes)), capsys)
    assert status == 0
    assert float(out.split("=")[1]) < 0.6


BROKEN_LOGS = {
    "missing code": log([(0.3123, 672), (0.5, 700)]).replace("code_2 = 7.000000e+02\n", ""),
    "garbled code": log([(0.3123, 672)]).replace("6.720000e+02", "6.7x0e+02"),
    "fractional code": log([(0.3123, 671.5)]),
    "code out of range": log([(0.3123, 1024)]),
    "missing full scale": log([(0.3123, 672)]).replace("full_scale_v = 1.000000e+00\n", ""),
    "not a number": log([(0.3123, 672)]).replace("6.720000e+02", "nan"),
}


@pytest.mark.parametrize("text", BROKEN_LOGS.values(), ids=BROKEN_LOGS.keys())
def test_broken_log_fails(tmp_path, capsys, text):
    status, out = run(tmp_path, "function", text, capsys)
    assert status == 1
    assert out == ""


def test_empty_or_absent_log_fails(tmp_path, capsys):
    status, _ = run(tmp_path, "dc", "", capsys)
    assert status == 1
    assert post.main(["dc", str(tmp_path / "none.log")]) == 1
