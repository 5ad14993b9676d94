from pathlib import Path

import numpy as np
import pytest

from ladder.placement import (LSB, gradient_report, gradient_tap_errors, read_placement, read_taps, row_order,
                              tap_error_lsb)
from ladder.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"

# one unit in LSB: 1024 / (32 + 1/8), with the foot at an eighth of a unit
UNIT_LSB = 1024 / 32.125


def straight(offset=0.004667, top=1.2):
    return offset + (top - offset) * np.arange(33) / 32


# tap error against the endpoint fit

def test_bow_reads_its_peak():
    taps = straight() + 2.0 * LSB * np.sin(np.pi * np.arange(33) / 32)
    assert tap_error_lsb(taps) == pytest.approx(2.0, rel=1e-9)


def test_straight_string_reads_zero():
    assert tap_error_lsb(straight()) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bumps", [((3, 1.0), (20, -2.5)), ((3, -2.5), (20, 1.0))])
def test_larger_bump_wins_in_either_order(bumps):
    taps = straight()
    for tap, size in bumps:
        taps[tap] += size * LSB
    assert tap_error_lsb(taps) == pytest.approx(2.5, rel=1e-9)


def test_missing_or_falling_taps_fail():
    with pytest.raises(MeasurementError):
        tap_error_lsb(straight()[:32])
    with pytest.raises(MeasurementError):
        tap_error_lsb(straight()[::-1])
    taps = straight()
    taps[7] = np.nan
    with pytest.raises(MeasurementError):
        tap_error_lsb(taps)


def test_bench_output_reads_in_order():
    taps = read_taps(CASES / "string1_tt_sample1.taps")
    assert taps.size == 33 and np.all(np.diff(taps) > 0)
    assert taps[0] == pytest.approx(4.665463177007e-03)


def test_truncated_or_garbled_bench_output_fails(tmp_path):
    lines = (CASES / "string1_tt_sample1.taps").read_text().splitlines()
    short = tmp_path / "short.taps"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError):
        read_taps(short)
    garbled = tmp_path / "garbled.taps"
    garbled.write_text("\n".join(lines[:5] + ["v(t5) = 0.19x"] + lines[6:]) + "\n")
    with pytest.raises(MeasurementError):
        read_taps(garbled)
    with pytest.raises(MeasurementError):
        read_taps(tmp_path / "absent.taps")


# gradient over the placement

def test_placement_reads_every_unit():
    placement = read_placement(CASES / "string1_placement.txt")
    assert placement["shape"] == (5, 8)
    assert len(placement["string"]) == 32 and len(placement["foot"]) == 8
    assert all(row == 2 for row, _ in placement["foot"])


@pytest.mark.parametrize("name", ["string1_placement_garbled.txt", "string1_placement_shared.txt",
                                  "string1_placement_short.txt", "absent.txt"])
def test_bad_placement_fails(name):
    with pytest.raises(MeasurementError):
        read_placement(CASES / name)


def test_row_order_bows_by_the_running_sum():
    # Row order fills rows 0 and 1 first, so after 16 units the sum of row offsets from the
    # centre is 8 * -2 + 8 * -1 = -24 pitches, and the lower taps sit below the line.
    plain = row_order(read_placement(CASES / "string1_placement.txt"))
    along_y = gradient_tap_errors(plain, 0, 1e-3)
    assert along_y[16] == pytest.approx(-24 * 1e-3 * UNIT_LSB, rel=2e-3)
    along_x = gradient_tap_errors(plain, 1, 1e-3)
    assert np.max(np.abs(along_x)) == pytest.approx(8 * 1e-3 * UNIT_LSB, rel=2e-3)


def test_shuffle_residual_and_ratios():
    figures = gradient_report(read_placement(CASES / "string1_placement.txt"), 1e-3)
    assert figures["shuffle_y_lsb"] == pytest.approx(1 * 1e-3 * UNIT_LSB, rel=5e-3)
    assert figures["shuffle_x_lsb"] == pytest.approx(2 * 1e-3 * UNIT_LSB, rel=5e-3)
    assert figures["ratio_y"] == pytest.approx(24, rel=1e-2)
    assert figures["ratio_x"] == pytest.approx(4, rel=1e-2)


def test_reversed_string_gives_the_same_worst():
    placement = read_placement(CASES / "string1_placement.txt")
    reversed_placement = dict(placement, string=placement["string"][::-1])
    for axis in (0, 1):
        forward = np.max(np.abs(gradient_tap_errors(placement, axis)))
        backward = np.max(np.abs(gradient_tap_errors(reversed_placement, axis)))
        assert backward == pytest.approx(forward, rel=1e-2)


def test_no_gradient_is_refused():
    with pytest.raises(MeasurementError):
        gradient_report(read_placement(CASES / "string1_placement.txt"), 0.0)
