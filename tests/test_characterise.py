"""Parsing in the characterisation script: ngspice logs, group capacitors and the core table."""

import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise  # noqa: E402
from characterise import CharacterisationError  # noqa: E402


def log(*lines):
    return "\n".join(lines) + "\n"


# values under sections

def test_known_value_is_read():
    sections = characterise.read_sections(log(
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "@sample_offsets",
        "ap = 9.0008220000e-01",
        "fp                  =  9.005229e-01"))
    assert characterise.value(sections, "sample_offsets", "ap") == 0.9000822
    assert characterise.value(sections, "sample_offsets", "fp") == 0.9005229


def test_values_before_any_section_are_ignored():
    sections = characterise.read_sections(log("ap = 1.0", "@one", "bp = 2.0"))
    assert sections == {"one": {"bp": "2.0"}}


def test_same_name_in_two_sections_keeps_both():
    sections = characterise.read_sections(log("@core_hold 1", "vin_a = 4e-2", "@core_hold 0", "vin_a = 5e-2"))
    assert characterise.value(sections, "core_hold 1", "vin_a") == 0.04
    assert characterise.value(sections, "core_hold 0", "vin_a") == 0.05


def test_missing_value_fails():
    sections = characterise.read_sections(log("@cmp_offset", "limit = 1.6e-02"))
    with pytest.raises(CharacterisationError, match="coarse_lo is missing"):
        characterise.value(sections, "cmp_offset", "coarse_lo")


def test_missing_section_fails():
    with pytest.raises(CharacterisationError, match="section 'cmp_offset' is missing"):
        characterise.value({}, "cmp_offset", "limit")


@pytest.mark.parametrize("text", ["9.0008.2e-01", "nan", "inf", "-"])
def test_garbled_value_fails(text):
    sections = characterise.read_sections(log("@sample_offsets", f"ap = {text}"))
    with pytest.raises(CharacterisationError, match="ap in section 'sample_offsets'"):
        characterise.value(sections, "sample_offsets", "ap")


def test_vector_is_read_in_order():
    sections = characterise.read_sections(log("@t", "vin[1] = 2e-3", "vin[0] = 0", "vin[2] = 4e-3"))
    assert characterise.vector(sections, "t", "vin") == [0.0, 2e-3, 4e-3]


def test_vector_with_a_gap_fails():
    sections = characterise.read_sections(log("@t", "vin[0] = 0", "vin[2] = 4e-3"))
    with pytest.raises(CharacterisationError, match="gap"):
        characterise.vector(sections, "t", "vin")


@pytest.mark.parametrize("line", [
    "Error: measure  m_fp  find(AT) : out of interval",
    "Warning from checkvalid: vector onoise_total is not available or has zero length.",
    "doAnalyses: Too many iterations without convergence",
    "noise simulation(s) aborted",
])
def test_ngspice_failures_are_caught(line):
    with pytest.raises(CharacterisationError, match="core run"):
        characterise.check_log(log("Circuit: core", line), "core")


def test_ngspice_notes_pass():
    characterise.check_log(log("Note: Starting dynamic gmin stepping",
                               "Warning: Dynamic gmin stepping failed",
                               "Note: True gmin stepping completed"), "core")


# group capacitors of the analog top

def test_every_group_finds_its_units():
    netlist = "\n".join((ROOT / "cells" / name).read_text() for name in ("ltadc_cdac.spice", "ltadc_fdac.spice"))
    groups = characterise.group_capacitors(netlist, characterise.ANALOG_TOP.read_text())
    units = {"h1": 16, "h2": 8, "h3": 4, "h4": 2, "h5": 1, "l1": 16, "u6": 1, "t": 1, "aux": 1}
    for dac in "ab":
        for side in "pn":
            for group, count in units.items():
                assert len(groups[(dac, side, group)]) == count
    assert len(groups[("f", "p", "b32")]) == 32
    assert len(groups[("f", "n", "x")]) == 1
    assert "c.xadc.xca.xph1.xc.xa.xa.xa.xa.xc.c1" in groups[("a", "p", "h1")]


def test_missing_group_fails():
    netlist = (ROOT / "cells" / "ltadc_cdac.spice").read_text()
    with pytest.raises(CharacterisationError, match="no capacitor found"):
        characterise.group_capacitors(netlist, characterise.ANALOG_TOP.read_text())


# core table

SWEEP = [index * 1e-3 for index in range(7)] + [index * 1e-3 for index in range(5, -7, -1)]


def table_log(sweep, up_shift=0.0):
    """A sweep up to +6 mV and down to -6 mV, rails linear in the input, on a 2 mV grid."""
    top = sweep.index(max(sweep))
    lines = ["@core_table 1", "grid_step = 2e-3"]
    for index, vin in enumerate(sweep):
        shift = up_shift if 0 < index < top else 0.0
        lines.append(f"vin[{index}] = {vin:e}")
        lines.append(f"rap[{index}] = {1.0 + 4 * vin + shift:.10e}")
        lines.append(f"ran[{index}] = {1.0 - 4 * vin:.10e}")
        lines.append(f"rbp[{index}] = {1.0 + 4 * vin:.10e}")
        lines.append(f"rbn[{index}] = {1.0 - 4 * vin:.10e}")
    return characterise.read_sections(log(*lines))


def test_core_table_puts_the_way_down_on_the_grid():
    grid, table, worst = characterise.core_table(table_log(SWEEP), 1)
    assert grid == pytest.approx([-6e-3, -4e-3, -2e-3, 0.0, 2e-3, 4e-3, 6e-3])
    assert table["rap"] == pytest.approx([0.976, 0.984, 0.992, 1.0, 1.008, 1.016, 1.024])
    assert worst == pytest.approx(0.0, abs=1e-12)


def test_core_table_with_two_solutions_fails():
    with pytest.raises(CharacterisationError, match="between the ways up and down"):
        characterise.core_table(table_log(SWEEP, up_shift=1e-3), 1)


def test_core_table_without_its_grid_step_fails():
    sections = table_log(SWEEP)
    del sections["core_table 1"]["grid_step"]
    with pytest.raises(CharacterisationError, match="grid_step is missing"):
        characterise.core_table(sections, 1)


# weights from the elastance

def test_elastance_separates_the_resistive_coupling():
    pp, nn, pn = 5.5e10, 5.6e10, 9e9
    resistive = {"a_p": 40.0, "a_n": 30.0, "c": 2e3}
    lines = ["@dac_weights", "cdac_drive = 0.01"]
    for index, frequency in ((0, 1e4), (2, 3e4)):
        u = 1 / (2 * math.pi * frequency)
        lines += [f"@dac_weights {index}", f"freq = {frequency:e}",
                  f"a_p_re = {0.01 * (resistive['a_p'] + pn * u):.12e}",
                  f"a_p_im = {0.01 * (resistive['c'] - pp * u):.12e}",
                  f"a_n_re = {0.01 * (resistive['c'] + nn * u):.12e}",
                  f"a_n_im = {0.01 * (resistive['a_n'] - pn * u):.12e}"]
    matrix = characterise.elastance(characterise.read_sections(log(*lines)), "a_", "cdac_drive")
    assert matrix == pytest.approx((pp, nn, pn), rel=1e-9)
    weights = characterise.weights_from({"p": 1e-12, "n": 2e-12}, matrix)
    assert weights["p"] == pytest.approx(1e-12 * (pp - pn), rel=1e-9)
    assert weights["n"] == pytest.approx(2e-12 * (nn - pn), rel=1e-9)


def test_elastance_without_its_second_frequency_fails():
    lines = ["@dac_weights", "cdac_drive = 0.01", "@dac_weights 0", "freq = 1e4",
             "a_p_re = 1", "a_p_im = -1", "a_n_re = 1", "a_n_im = -1"]
    with pytest.raises(CharacterisationError, match="section 'dac_weights 2' is missing"):
        characterise.elastance(characterise.read_sections(log(*lines)), "a_", "cdac_drive")
