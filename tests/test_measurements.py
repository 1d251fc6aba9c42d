import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import linearity  # noqa: E402
import spectrum  # noqa: E402

LSB = 2 / 1024
COUNT = 4096
SIGNAL_BIN = 2039


def sine(amplitude, bin_=SIGNAL_BIN, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(COUNT) / COUNT + phase)


# spectrum

def test_ideal_quantised_sine_reads_its_quantisation_noise():
    codes = np.clip(np.floor(511.5 + sine(511.5)) + 0.5, 0, 1023)
    result = spectrum.coherent_spectrum(codes)
    expected = 10 * np.log10(511.5**2 / 2 / (1 / 12))
    assert result.signal_bin == SIGNAL_BIN
    assert result.sndr_db == pytest.approx(expected, abs=0.3)
    assert result.enob == pytest.approx(10.0, abs=0.06)


def test_half_scale_sine_loses_six_db():
    codes = np.floor(511.5 + sine(255.75)) + 0.5
    assert spectrum.coherent_spectrum(codes).sndr_db == pytest.approx(
        10 * np.log10(255.75**2 / 2 / (1 / 12)), abs=0.3)


def test_harmonic_of_known_level_sets_sfdr_and_sndr():
    third = 3 * SIGNAL_BIN % COUNT
    third = COUNT - third if third > COUNT // 2 else third
    record = sine(1.0) + 1e-3 * np.sin(2 * np.pi * third * np.arange(COUNT) / COUNT)
    result = spectrum.coherent_spectrum(record)
    assert result.spur_bin == third
    assert result.sfdr_db == pytest.approx(60.0, abs=1e-6)
    assert result.sndr_db == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("levels", [(1e-3, 10**-3.5), (10**-3.5, 1e-3)])
def test_larger_spur_sets_sfdr_in_either_order(levels):
    index = np.arange(COUNT)
    record = (sine(1.0) + levels[0] * np.sin(2 * np.pi * 100 * index / COUNT)
              + levels[1] * np.sin(2 * np.pi * 700 * index / COUNT))
    result = spectrum.coherent_spectrum(record)
    assert result.spur_bin == (100 if levels[0] > levels[1] else 700)
    assert result.sfdr_db == pytest.approx(60.0, abs=1e-6)


def test_sine_off_its_bin_is_refused():
    record = np.sin(2 * np.pi * (SIGNAL_BIN + 0.37) * np.arange(COUNT) / COUNT)
    with pytest.raises(ValueError, match="not coherent"):
        spectrum.coherent_spectrum(record)


@pytest.mark.parametrize("record", [np.ones(4000), np.array([np.nan] * COUNT), np.zeros(COUNT)])
def test_bad_record_is_refused(record):
    with pytest.raises(ValueError):
        spectrum.coherent_spectrum(record)


# linearity

def levels_from_widths(widths):
    return -1 + np.concatenate([[0.0], np.cumsum(widths)]) * LSB + LSB


def test_ideal_levels_read_zero():
    result = linearity.transition_linearity(levels_from_widths(np.ones(1022)))
    assert np.max(np.abs(result.dnl)) < 1e-9
    assert np.max(np.abs(result.inl)) < 1e-9
    assert result.missing_codes == []


def test_known_dnl_inl_and_missing_code():
    widths = np.ones(1022)
    widths[99], widths[100] = 1.5, 0.5      # codes 100 and 101
    widths[299], widths[300] = 0.0, 2.0     # code 300 missing, code 301 twice as wide
    result = linearity.transition_linearity(levels_from_widths(widths))
    assert result.dnl[99] == pytest.approx(0.5)
    assert result.dnl[100] == pytest.approx(-0.5)
    assert result.dnl[299] == pytest.approx(-1.0)
    assert result.dnl[300] == pytest.approx(1.0)
    assert result.inl[100] == pytest.approx(0.5)   # level 101
    assert result.inl[101] == pytest.approx(0.0)
    assert result.inl[300] == pytest.approx(-1.0)  # level 301
    assert result.missing_codes == [300]
    assert result.dnl_lsb == pytest.approx(-1.0)


def test_code_inside_the_resolution_is_missing():
    widths = np.ones(1022)
    narrow = 5e-8 / LSB                     # half the 0.1 uV resolution
    widths[9], widths[10] = narrow, 2 - narrow
    assert linearity.transition_linearity(levels_from_widths(widths), resolution_v=1e-7).missing_codes == [10]


@pytest.mark.parametrize("order", [(0.5, -0.7), (-0.7, 0.5)])
def test_worst_dnl_in_either_order(order):
    widths = np.ones(1022)
    widths[10], widths[11] = 1 + order[0], 1 - order[0]
    widths[500], widths[501] = 1 + order[1], 1 - order[1]
    assert linearity.transition_linearity(levels_from_widths(widths)).dnl_lsb == pytest.approx(-0.7)


@pytest.mark.parametrize("values", [(3.0, -5.0), (-5.0, 3.0)])
def test_worst_keeps_sign_in_either_order(values):
    assert linearity.worst(values) == -5.0


def test_levels_in_millivolts_are_refused():
    with pytest.raises(ValueError, match="LSB"):
        linearity.transition_linearity(levels_from_widths(np.ones(1022)) * 1e3)


def test_bad_levels_are_refused():
    levels = levels_from_widths(np.ones(1022))
    levels[5] = np.nan
    with pytest.raises(ValueError):
        linearity.transition_linearity(levels)


def test_read_values_refuses_garbled_and_short_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# levels\n0.5\n\n-0.25\n")
    assert list(linearity.read_values(good, 2)) == [0.5, -0.25]
    with pytest.raises(ValueError, match="expected 3"):
        linearity.read_values(good, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.5\n0.7x\n")
    with pytest.raises(ValueError, match="not a number"):
        linearity.read_values(garbled)
    with pytest.raises(OSError):
        linearity.read_values(tmp_path / "absent.txt")
