import pytest

from ladder.stability import CODES, check_operating_point, code_deck, loop_lines, phase_margin, select_bits
from ladder.waveform import MeasurementError

TOKENS = {"$SIGNOFF_HEADER": "header.spice", "$SIGNOFF_NETLIST": "cells.spice", "$ROOT": "/root"}


@pytest.mark.parametrize("code, bits", [
    (0, "000000000000000"),
    (512, "010001000000000"),
    (544, "010011000100000"),
    (1023, "100001111000001"),
    (32, "000010000100000"),
    (992, "100001111100000"),
])
def test_select_bits_follow_the_decoder(code, bits):
    assert "".join(map(str, select_bits(code))) == bits


def test_each_code_probes_its_own_buffers():
    assert set(CODES) == {0, 512, 1023, 32, 544, 992}
    deck = code_deck(TOKENS, 32)
    assert "vprobe_b[acmag] = 1" in deck and "vprobe_a" not in deck and "vprobe_o" not in deck
    assert "xdrive_sa0 vddl 0 0" in deck and "xdrive_sf5 vddl 0 0" in deck and "xdrive_sf4 0 0 0" in deck
    deck = code_deck(TOKENS, 512)
    assert deck.count("ac dec 20 10 100meg") == 4
    assert "ac3.iv*v(out)" in deck and "ac1.iv*v(xcore.fa)" in deck


def test_loop_lines_use_their_own_runs():
    lines = "\n".join(loop_lines("out", 3))
    assert "ac3.vx" in lines and "ac1" not in lines
    assert "meas ac ugf_out when" in lines


def test_phase_margin_and_a_probe_the_wrong_way_round():
    assert phase_margin(-0.5, -110.0, "a", 512) == pytest.approx(70.0)
    assert phase_margin(59.0, -100.0, "b", 32) == pytest.approx(80.0)
    with pytest.raises(MeasurementError, match="starts at"):
        phase_margin(179.5, -100.0, "a", 0)
    with pytest.raises(MeasurementError):
        phase_margin(-61.0, -100.0, "out", 0)


def test_operating_point_runs_long_enough_and_reports_each_buffer():
    deck = code_deck(TOKENS, 512)
    assert deck.index("optran 1 1 1 100n 40u 0") < deck.index("\nop\n")
    assert "let a_error = v(xcore.fa) - v(xcore.in_a)" in deck
    assert "let out_error = v(out) - v(xcore.in_o)" in deck and "b_error" not in deck


@pytest.mark.parametrize("error", [0.0125, -0.0125])
def test_output_off_its_input_fails_in_either_direction(error):
    check_operating_point(error / 2, "a", 0)
    with pytest.raises(MeasurementError, match="off its input"):
        check_operating_point(error, "a", 0)
