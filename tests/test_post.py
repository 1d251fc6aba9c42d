import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ltadc_post as post  # noqa: E402


SPAN = 0.14


def held(x):
    """k, Ra and Rb that give the analog code x, with Ra - Rb = SPAN."""
    coarse = int(np.clip(np.floor(x / 16), 0, 63))
    held_a = (x - 16 * coarse) / 16 * SPAN
    return coarse, held_a, held_a - SPAN


def log(pairs, extra="", analog=None):
    """A deck's log for (input, code) pairs; x defaults to the code plus 0.5."""
    pairs = list(pairs)
    analog = [code + 0.5 for _, code in pairs] if analog is None else analog
    lines = ["full_scale_v = 1.000000e+00", f"conversions = {len(pairs)}"]
    for index, ((vin, code), x) in enumerate(zip(pairs, analog), start=1):
        coarse, held_a, held_b = held(x)
        lines.append(f"vin_{index} = {vin:e}")
        lines.append(f"code_{index} = {code:e}")
        lines.append(f"ra_{index} = {held_a:.9e}")
        lines.append(f"rb_{index} = {held_b:.9e}")
        lines.append(f"k_{index} = {coarse:e}")
    return "\n".join(lines) + "\n" + extra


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


# analog code x

def test_analog_code_known_answer():
    # 16*0.1/0.16 = 10 into the step above 16*1, and -2 below 16*2
    assert post.analog_codes([1], [0.1], [-0.06]) == pytest.approx([26.0])
    assert post.analog_codes([2], [-0.02], [-0.18]) == pytest.approx([30.0])


def test_analog_code_of_equal_residues_is_refused():
    with pytest.raises(post.MeasurementError):
        post.analog_codes([1], [0.1], [0.1])


# residue error and code slips

RAMP = np.array([-0.9, -0.54, -0.18, 0.18, 0.54, 0.9])


def test_residue_error_known_answer():
    # Six equally spaced inputs with the last raised by 0.6: residual 0.6*(1 - 1/6 - 2.5**2/17.5).
    analog = post.ideal_level(RAMP, 1.0) + [0, 0, 0, 0, 0, 0.6]
    expected = 0.6 * (1 - 1 / 6 - 6.25 / 17.5)
    assert post.residue_error_lsb(RAMP, analog, 1.0) == pytest.approx(expected)
    assert post.residue_error_lsb(RAMP, 2 * analog, 1.0) == pytest.approx(2 * expected)


def test_residue_error_ignores_gain_and_offset():
    bent = np.array([0, 0, 0.2, 0, 0, 0])
    assert post.residue_error_lsb(RAMP, 0.97 * post.ideal_level(RAMP, 1.0) + 3 + bent, 1.0) == pytest.approx(
        post.residue_error_lsb(RAMP, post.ideal_level(RAMP, 1.0) + bent, 1.0))


def test_residue_error_worst_in_both_orders():
    bump = np.array([0.5, 0, 0, 0, 0, -0.2])
    forward = post.residue_error_lsb(RAMP, post.ideal_level(RAMP, 1.0) + bump, 1.0)
    backward = post.residue_error_lsb(RAMP, post.ideal_level(RAMP, 1.0) + bump[::-1], 1.0)
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(0.5 * (1 - 1 / 6 - 6.25 / 17.5) + 0.2 * (1 / 6 - 6.25 / 17.5))


def test_residue_error_leaves_over_range_out():
    analog = post.ideal_level(RAMP, 1.0) + [0, 0, 0, 0, 0, 0.6]
    inputs = np.append(RAMP, [1.10, -1.10])
    wild = np.append(analog, [1150.0, -90.0])
    assert post.residue_error_lsb(inputs, wild, 1.0) == pytest.approx(
        post.residue_error_lsb(RAMP, analog, 1.0))


def test_code_slips_count_codes_off_floor_of_x():
    analog = np.array([301.02, 25.59, 512.99])
    inputs = [-0.412, -0.95, 0.001]
    assert post.code_slips(inputs, [301, 25, 512], analog, 1.0) == 0
    assert post.code_slips(inputs, [300, 25, 512], analog, 1.0) == 1
    assert post.code_slips(inputs, [301, 26, 513], analog, 1.0) == 2


def test_code_slips_judge_over_range_by_clip_only():
    inputs = [1.10, -1.10]
    wild = np.array([1066.3, -43.0])
    assert post.code_slips(inputs, [1023, 0], wild, 1.0) == 0
    assert post.code_slips(inputs, [1020, 0], wild, 1.0) == 1
    assert post.code_slips(inputs, [1023, 3], wild, 1.0) == 1


# coarse steps

def transition(centre, step, slope=0.01, offsets=(-2.3, -0.6, 0.6, 2.3), sides=None):
    """Inputs, coarse codes and x of conversions beside the transition at code centre, with the
    error of x rising by step from the lower coarse code to the upper one."""
    levels = centre + np.array(offsets)
    sides = (levels > centre) if sides is None else np.array(sides)
    coarse = centre // 16 - 1 + sides.astype(int)
    analog = levels + slope * (levels - centre) + step * sides
    return list(levels * 2 / 1024 - 1), list(coarse), list(analog)


def steps_of(*parts):
    inputs, coarse, analog = ([], [], [])
    for part in parts:
        inputs += part[0]
        coarse += part[1]
        analog += part[2]
    return post.coarse_steps_lsb(inputs, coarse, analog, 1.0)


def test_coarse_step_known_answer():
    assert steps_of(transition(512, 0.2)) == pytest.approx([0.2])
    assert steps_of(transition(128, -0.3, slope=-0.02)) == pytest.approx([-0.3])


def test_coarse_step_of_error_scaled_by_two():
    inputs, coarse, analog = transition(768, 0.2)
    ideal = post.ideal_level(inputs, 1.0)
    doubled = ideal + 2 * (np.array(analog) - ideal)
    assert post.coarse_steps_lsb(inputs, coarse, doubled, 1.0) == pytest.approx([0.4])


def test_coarse_step_in_both_orders():
    small, large = transition(128, 0.05), transition(768, -0.22)
    assert steps_of(small, transition(512, 0.1), large) == pytest.approx([0.05, 0.1, -0.22])
    assert steps_of(large, small) == pytest.approx([0.05, -0.22])


def test_coarse_step_with_one_conversion_on_a_side():
    # The decision at 511.4 went up: the lower side keeps one conversion and the upper side's slope.
    shifted = transition(512, 0.2, sides=[False, True, True, True])
    assert steps_of(shifted) == pytest.approx([0.2])


def test_coarse_step_needs_both_coarse_codes():
    inputs, coarse, analog = transition(512, 0.2, sides=[True, True, True, True])
    with pytest.raises(post.MeasurementError):
        post.coarse_steps_lsb(inputs, coarse, analog, 1.0)


# channel memory

def test_channel_memory_known_answer_in_both_orders():
    upper, lower = 655.4 / 512 - 1, 640.6 / 512 - 1
    inputs = [upper, upper, lower, lower, upper, lower]
    analog = [655.4, 655.40, 640.67, 640.60, 655.37, 640.68]
    assert post.channel_memory_lsb(inputs, analog) == pytest.approx(0.08)
    analog = [655.4, 655.40, 640.62, 640.60, 655.31, 640.63]
    assert post.channel_memory_lsb(inputs, analog) == pytest.approx(0.09)


def test_channel_memory_needs_both_predecessors():
    with pytest.raises(post.MeasurementError):
        post.channel_memory_lsb([0.1, 0.1, 0.2, 0.1], [1.0, 1.0, 2.0, 1.1])
    with pytest.raises(post.MeasurementError):
        post.channel_memory_lsb([0.1, 0.1, 0.2, 0.3], [1.0, 1.0, 2.0, 3.0])


# logs

FUNCTION_PAIRS = [(0.3123, 672), (-0.7771, 114), (1.10, 1023), (0.5551, 796), (-0.2222, 398),
                  (0.0507, 537), (-1.10, 0)]
FUNCTION_X = [672.60, 114.10, 1066.0, 796.30, 398.42, 537.96, -40.0]


def test_function_log(tmp_path, capsys):
    status, out = run(tmp_path, "function", log(FUNCTION_PAIRS, analog=FUNCTION_X), capsys)
    assert status == 0
    values = post.read_values(out)
    inside = [0, 1, 3, 4, 5]
    inputs = np.array([FUNCTION_PAIRS[index][0] for index in inside])
    analog = np.array([FUNCTION_X[index] for index in inside])
    slope, offset = np.polyfit(inputs, analog, 1)
    assert values["code_error_lsb"] == "1"
    assert float(values["residue_error_lsb"]) == pytest.approx(
        np.max(np.abs(analog - slope * inputs - offset)), abs=1e-4)
    assert values["code_slips"] == "0"
    assert float(values["x_3"]) == pytest.approx(1066.0)
    assert float(values["x_7"]) == pytest.approx(-40.0)


def test_dc_log_counts_a_slip(tmp_path, capsys):
    inputs = [-0.950, -0.412, -0.001, 0.251, 0.637, 0.950]
    codes = [25, 300, 511, 640, 838, 998]
    analog = [25.59, 301.02, 511.49, 640.51, 838.14, 998.38]
    status, out = run(tmp_path, "dc", log(zip(inputs, codes), analog=analog), capsys)
    assert status == 0
    values = post.read_values(out)
    assert values["code_slips"] == "1"
    assert float(values["residue_error_lsb"]) < 0.1
    assert float(values["x_2"]) == pytest.approx(301.02)


COARSE_INPUTS = [125.7, 127.4, 655.4, 655.4, 640.6, 640.6, 655.4, 640.6, 128.6, 130.3]


def coarse_log(extra="mux_first = 3\nmux_last = 8\n"):
    analog = [125.70, 127.40, 655.40, 655.40, 640.60, 640.60, 655.45, 640.53, 128.70, 130.40]
    pairs = [(level / 512 - 1, int(np.floor(x))) for level, x in zip(COARSE_INPUTS, analog)]
    return log(pairs, extra, analog=analog)


def test_coarse_log(tmp_path, capsys):
    status, out = run(tmp_path, "coarse", coarse_log(), capsys)
    assert status == 0
    values = post.read_values(out)
    assert float(values["coarse_step_lsb"]) == pytest.approx(0.1, abs=1e-4)
    assert float(values["channel_memory_lsb"]) == pytest.approx(0.07, abs=1e-4)
    assert float(values["x_10"]) == pytest.approx(130.4)


def test_power_up_log(tmp_path, capsys):
    vin = 0.5 + 1 / 1024
    pairs = [(vin, 807), (vin, 768), (vin, 768)]
    status, out = run(tmp_path, "power_up", log(pairs, analog=[809.60, 768.54, 768.53]), capsys)
    assert status == 0
    values = post.read_values(out)
    assert values["code_error_lsb"] == "39"
    assert float(values["x_error_lsb"]) == pytest.approx(809.60 - 768.5, abs=1e-4)
    assert float(values["x_3"]) == pytest.approx(768.53)


FUNCTION_LOG = log(FUNCTION_PAIRS, analog=FUNCTION_X)
BROKEN_LOGS = {
    "missing code": ("function", FUNCTION_LOG.replace("code_2 = 1.140000e+02\n", "")),
    "garbled code": ("function", FUNCTION_LOG.replace("6.720000e+02", "6.7x0e+02")),
    "fractional code": ("function", FUNCTION_LOG.replace("6.720000e+02", "6.715000e+02")),
    "code out of range": ("function", FUNCTION_LOG.replace("6.720000e+02", "1.024000e+03")),
    "missing full scale": ("function", FUNCTION_LOG.replace("full_scale_v = 1.000000e+00\n", "")),
    "not a number": ("function", FUNCTION_LOG.replace("6.720000e+02", "nan")),
    "missing count": ("function", FUNCTION_LOG.replace("conversions = 7\n", "")),
    "count too small": ("function", FUNCTION_LOG.replace("conversions = 7\n", "conversions = 6\n")),
    "count too large": ("function", FUNCTION_LOG.replace("conversions = 7\n", "conversions = 8\n")),
    "missing residue": ("dc", re.sub(r"ra_4 = \S+\n", "", FUNCTION_LOG)),
    "garbled residue": ("dc", re.sub(r"rb_2 = (\S+)", r"rb_2 = \1x", FUNCTION_LOG)),
    "missing coarse code": ("function", re.sub(r"k_5 = \S+\n", "", FUNCTION_LOG)),
    "fractional coarse code": ("function", re.sub(r"k_5 = \S+", "k_5 = 2.45e+01", FUNCTION_LOG)),
    "coarse code out of range": ("function", re.sub(r"k_5 = \S+", "k_5 = 6.4e+01", FUNCTION_LOG)),
    "equal residues": ("function", re.sub(r"rb_1 = \S+", "rb_1 = " + re.search(
        r"ra_1 = (\S+)", FUNCTION_LOG).group(1), FUNCTION_LOG)),
    "missing multiplexer case": ("coarse", coarse_log("")),
    "one channel": ("coarse", coarse_log().replace(f"{640.6 / 512 - 1:e}", f"{655.4 / 512 - 1:e}")),
    "one coarse code at a transition": ("coarse", re.sub(r"k_([12]) = \S+", r"k_\1 = 8", coarse_log())),
}


@pytest.mark.parametrize("figure, text", BROKEN_LOGS.values(), ids=BROKEN_LOGS.keys())
def test_broken_log_fails(tmp_path, capsys, figure, text):
    status, out = run(tmp_path, figure, text, capsys)
    assert status == 1
    assert out == ""


def test_empty_or_absent_log_fails(tmp_path, capsys):
    status, _ = run(tmp_path, "dc", "", capsys)
    assert status == 1
    assert post.main(["dc", str(tmp_path / "none.log")]) == 1
