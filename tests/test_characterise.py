import numpy as np
import pytest

from ladder.characterise import (SEGMENTS, TAPS1, TAPS2, buffer_points, channel_parameters, fit_buffer,
                                 code_taps, ideal_fraction, unit_spread)
from ladder.waveform import MeasurementError, read_named


def follower(vin, offset, gain, floor):
    lin = (1 + gain) * vin + offset
    return 0.5 * (lin + np.sqrt(lin ** 2 + 4 * floor ** 2))


def test_buffer_points_follow_the_leapfrog():
    assert [int(tap) for tap in code_taps(0)[:2]] == [0, 1]
    assert [int(tap) for tap in code_taps(32)[:2]] == [2, 1]
    assert [int(tap) for tap in code_taps(31 * 32)[:2]] == [32, 31]
    points = buffer_points(1.2)
    assert len(points) == SEGMENTS
    assert points[1][0] == pytest.approx(1.2 * 2.125 / 32.125)
    assert points[1][1] == pytest.approx(1.2 * 1.125 / 32.125)
    assert points[31][0] == pytest.approx(1.2)


def test_fit_buffer_recovers_offset_gain_and_floor():
    inputs = np.linspace(0.01, 1.2, 32)
    outputs = follower(inputs, -3e-4, 2e-4, 0.0)
    zero = follower(0.0, -3e-4, 2e-4, 1.5e-4)
    fit = fit_buffer(inputs, outputs, zero)
    assert fit["offset"] == pytest.approx(-3e-4, abs=1e-12)
    assert fit["gain"] == pytest.approx(2e-4, abs=1e-12)
    assert fit["floor"] == pytest.approx(1.5e-4, rel=1e-9)


def test_fit_buffer_refuses_one_level_or_a_dead_output():
    with pytest.raises(MeasurementError):
        fit_buffer([0.5, 0.5], [0.5, 0.5], 1e-4)
    with pytest.raises(MeasurementError):
        fit_buffer([0.1, 0.5], [0.1, 0.5], 0.0)


def test_unit_spread_of_known_draws():
    rng = np.random.default_rng(5)
    drops = 4700 * (1 + 0.01 * rng.standard_normal((8, 32)))
    drops *= np.array([1.0, 1.1, 0.9, 1.0, 1.2, 1.0, 0.8, 1.0])[:, None]
    assert unit_spread(drops) == pytest.approx(0.01, rel=0.1)
    assert unit_spread(2 * drops) == pytest.approx(unit_spread(drops), rel=1e-12)
    with pytest.raises(MeasurementError):
        unit_spread(-drops)
    with pytest.raises(MeasurementError):
        unit_spread(drops[0])


def test_unit_spread_counts_two_taps_wired_together():
    drops = np.ones((2, 32))
    drops[0, 5], drops[0, 6] = 0.0, 2.0
    assert unit_spread(drops) == pytest.approx(np.sqrt(2 / 62), rel=1e-12)


def test_channel_parameters_from_block_tables():
    node, current = 1.19, 1.19 / 150e3
    strings = {"v(vref)": np.array([node]), "i(vreference)": np.array([-current]),
               "v(f0)": np.array([0.6]), "v(f32)": np.array([0.64])}
    for tap, name in enumerate(TAPS1):
        strings[f"v({name})"] = np.array([node * ideal_fraction(tap)])
    for tap, name in enumerate(TAPS2, 1):
        strings[f"v({name})"] = np.array([0.6 + 0.04 * tap / 32])
    points = np.array(buffer_points(1.2) + [(0.0, 0.0, 0.0)])
    buffers = {}
    for column, (name, offset) in enumerate((("a", 2e-4), ("b", -2e-4), ("o", 1e-4))):
        buffers[f"v(in{name})"] = points[:, column]
        buffers[f"v(out{name})"] = np.append(points[:-1, column] + offset, max(offset, 1e-4))
    params = channel_parameters(strings, buffers, 1.2)
    assert params["rstring"] == pytest.approx(150e3, rel=1e-12)
    assert params["taps1"][1] == pytest.approx(1.125 / 32.125, rel=1e-12)
    assert params["taps1"][32] == 1.0
    assert params["taps2"][16] == pytest.approx(0.5, rel=1e-12)
    assert [params["buffers"][name]["offset"] for name in "abo"] == pytest.approx([2e-4, -2e-4, 1e-4], abs=1e-12)


def test_read_named_rows_and_refusals(tmp_path):
    path = tmp_path / "op.data"
    path.write_text(" a v(a) v(b)\n 1 1 0.5\n a v(a) v(b)\n 2 2 1.5\n")
    table = read_named(path)
    assert list(table) == ["v(a)", "v(b)"]
    assert table["v(b)"].tolist() == [0.5, 1.5]
    path.write_text(" a v(a) v(b)\n 1 1 0.5\n a v(a) v(c)\n 2 2 1.5\n")
    with pytest.raises(MeasurementError, match="differs"):
        read_named(path)
    path.write_text(" a v(a) v(b)\n 1 1\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_named(path)
    path.write_text("")
    with pytest.raises(MeasurementError):
        read_named(path)
