import numpy as np
import pytest

from ladder.probed import inl_difference, probed_parameters
from ladder.characterise import code_taps
from ladder.waveform import MeasurementError

CODES = np.arange(1024)


def sweep_probes(vref=1.19, offset_a=1e-4, offset_b=-3e-4, gain_b=1e-3, offset_o=-2e-4, bent_tap=None):
    """Buffer nodes of an ideal channel with the given buffer errors, at every code."""
    taps = vref * (0.125 + np.arange(33)) / 32.125
    if bent_tap is not None:
        taps[bent_tap] += 1e-3
    tap_a, tap_b, fine = code_taps(CODES)
    in_a, in_b = taps[tap_a], taps[tap_b]
    fa = in_a + offset_a
    fb = in_b * (1 + gain_b) + offset_b
    in_o = fa + (fb - fa) * fine / 32
    return taps, {"v(vref)": np.full(1024, vref), "v(xcore.in_a)": in_a, "v(xcore.in_b)": in_b,
                  "v(xcore.fa)": fa, "v(xcore.fb)": fb, "v(xcore.in_o)": in_o, "v(out)": in_o + offset_o}


def test_decoder_taps_at_segment_ends():
    tap_a, tap_b, fine = code_taps([0, 31, 32, 63, 64, 1023])
    assert tap_a.tolist() == [0, 0, 2, 2, 2, 32]
    assert tap_b.tolist() == [1, 1, 1, 1, 3, 31]
    assert fine.tolist() == [0, 31, 32, 1, 0, 1]


def test_probed_parameters_recover_each_buffer_and_both_tables():
    taps, probes = sweep_probes(bent_tap=7)
    params = probed_parameters(probes)
    assert params["vref"] == pytest.approx(taps[32], rel=1e-12)
    assert params["rsource"] == 0
    assert np.allclose(params["taps1"], taps / taps[32], rtol=0, atol=1e-12)
    assert np.allclose(params["taps2"], np.arange(33) / 32, rtol=0, atol=1e-12)
    buffers = params["buffers"]
    assert buffers["a"]["offset"] == pytest.approx(1e-4, abs=1e-12)
    assert buffers["b"]["offset"] == pytest.approx(-3e-4, abs=1e-12)
    assert buffers["b"]["gain"] == pytest.approx(1e-3, abs=1e-12)
    assert buffers["a"]["gain"] == pytest.approx(0, abs=1e-12)
    assert buffers["o"]["offset"] == pytest.approx(-2e-4, abs=1e-12)


@pytest.mark.parametrize("offsets", [(4e-4, -4e-4), (-4e-4, 4e-4)])
def test_offsets_of_a_and_b_are_kept_apart_in_both_orders(offsets):
    _, probes = sweep_probes(offset_a=offsets[0], offset_b=offsets[1], gain_b=0)
    buffers = probed_parameters(probes)["buffers"]
    assert (buffers["a"]["offset"], buffers["b"]["offset"]) == pytest.approx(offsets, abs=1e-12)


def test_missing_or_short_or_flat_probes_fail():
    _, probes = sweep_probes()
    with pytest.raises(KeyError):
        probed_parameters({name: value for name, value in probes.items() if name != "v(out)"})
    with pytest.raises(MeasurementError, match="1024 codes"):
        probed_parameters({name: value[:-1] for name, value in probes.items()})
    flat = dict(probes, **{"v(xcore.fb)": probes["v(xcore.fa)"]})
    with pytest.raises(MeasurementError, match="1 mV apart"):
        probed_parameters(flat)


def test_inl_difference_reads_a_bow_and_ignores_a_gain():
    line = 0.005 + CODES * 1.17e-3
    bow = 0.3 * 1.17e-3 * np.sin(np.pi * CODES / 1023)
    assert inl_difference(line * 1.01, line) == pytest.approx(0, abs=1e-9)
    assert inl_difference(line + bow, line) == pytest.approx(0.3, rel=1e-3)
    assert inl_difference(line, line + bow) == pytest.approx(0.3, rel=1e-3)


def test_inl_difference_refuses_unequal_sweeps():
    with pytest.raises(MeasurementError):
        inl_difference(np.zeros(1023), np.zeros(1024))
