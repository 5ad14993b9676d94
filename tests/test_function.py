import numpy as np
import pytest

from ladder.function import smallest_step, worst_error
from ladder.waveform import MeasurementError

LSB = 1.2 / 1024


@pytest.mark.parametrize("order", [[0, 1023, 512], [512, 1023, 0]])
def test_worst_error_in_both_orders(order):
    offsets = {0: 4.0, 1023: -9.5, 512: 2.0}
    levels = [(code + offsets[code]) * LSB for code in order]
    error, code, _ = worst_error(levels, order, 1.2)
    assert error == pytest.approx(9.5, abs=1e-9)
    assert code == 1023


def test_error_sign_and_scale():
    error, code, signed = worst_error([(544 + 31) * LSB], [544], 1.2)
    assert error == pytest.approx(31.0, abs=1e-9)
    assert signed[0] == pytest.approx(31.0, abs=1e-9)
    assert worst_error([544 * LSB * 2], [544], 1.2)[0] == pytest.approx(544.0, abs=1e-9)


def test_mismatched_lengths_and_bad_codes_fail():
    with pytest.raises(MeasurementError):
        worst_error([0.1, 0.2], [1], 1.2)
    with pytest.raises(MeasurementError):
        worst_error([0.1], [1024], 1.2)
    with pytest.raises(MeasurementError):
        worst_error([], [], 1.2)


@pytest.mark.parametrize("order", [[207, 208, 199, 200], [200, 199, 208, 207]])
def test_smallest_step_in_both_orders(order):
    offsets = {199: 0.0, 200: 0.25, 207: 3.0, 208: 4.5}
    levels = [(code + offsets[code]) * LSB for code in order]
    step, code = smallest_step(levels, order, 1.2)
    assert step == pytest.approx(1.25, abs=1e-9)
    assert code == 199


def test_reversed_step_is_negative_and_jumps_are_ignored():
    # a swap of two fine select lines sends code 16 below code 15 of its segment
    order = [0, 1023, 207, 208, 208, 207]
    levels = [0.0, 1023 * LSB, 215 * LSB, 200 * LSB, 200 * LSB, 215 * LSB]
    step, code = smallest_step(levels, order, 1.2)
    assert step == pytest.approx(-15.0, abs=1e-9)
    assert code == 207


def test_sequence_without_adjacent_codes_fails():
    with pytest.raises(MeasurementError):
        smallest_step([0.1, 0.2, 0.3], [0, 512, 1023], 1.2)
    with pytest.raises(MeasurementError):
        smallest_step([0.1, 0.2], [0, 1, 2], 1.2)
