"""Netlist rules of the hand-written cells: kit devices only, with junction geometry."""

import os
import pathlib
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import spice_statements  # noqa: E402

CELLS = sorted((pathlib.Path(__file__).parent.parent / "cells").glob("*.spice"))
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+")


def statements(path):
    return spice_statements.statements(path.read_text())


def parameter_names(line):
    return {word.split("=", 1)[0].lower() for word in line.split() if "=" in word}


def subckt_names(path):
    return {line.split()[1].lower() for line in statements(path) if line.lower().startswith(".subckt")}


LOCAL_SUBCKTS = set().union(*(subckt_names(path) for path in CELLS))


def test_cells_exist():
    names = {path.stem for path in CELLS}
    assert {"ltadc_cdac", "ltadc_core", "ltadc_bias", "ltadc_fdac", "ltadc_cmp", "ltadc_analog"} <= names


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_only_subcircuit_instances(path):
    for line in statements(path):
        first = line.split()[0].lower()
        if first.startswith("."):
            continue
        # estimated wire loads are the only plain elements, and only in the analog top
        if path.stem == "ltadc_analog" and first.startswith("cw"):
            continue
        assert first.startswith("x"), f"{path.name}: not a kit device or subcircuit: {line}"


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_instances_name_known_models(path):
    for line in statements(path):
        if not line.lower().startswith("x"):
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        model = words[-1].lower()
        assert KIT_DEVICE.fullmatch(model) or model in LOCAL_SUBCKTS, f"{path.name}: {line}"


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_mosfets_have_junction_geometry(path):
    for line in statements(path):
        if MOSFET.search(line):
            assert {"w", "l", "ad", "as", "pd", "ps"} <= parameter_names(line), f"{path.name}: {line}"


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_no_shared_mismatch_draw(path):
    for line in statements(path):
        if KIT_DEVICE.search(line):
            assert not {"m", "mult"} & parameter_names(line), f"{path.name}: {line}"
