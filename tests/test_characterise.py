import numpy as np
import pytest

from ladder.characterise import (LOW_INPUTS, SEGMENTS, TAPS1, TAPS2, buffer_points, channel_parameters, code_taps,
                                 fit_buffer, follower, ideal_fraction, linear_part, unit_spread)
from ladder.waveform import MeasurementError, read_named

FLOOR = {"floor": 80e-6, "knee": 50e-6, "tail": 18e-6, "tail_width": 20e-3}


def buffer_outputs(inputs, offset, gain, **floor):
    return follower((1 + gain) * np.asarray(inputs) + offset, **floor)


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
    low = np.array(LOW_INPUTS)
    fit = fit_buffer(inputs, buffer_outputs(inputs, -3e-4, 2e-4, **FLOOR), low,
                     buffer_outputs(low, -3e-4, 2e-4, **FLOOR))
    assert fit["offset"] == pytest.approx(-3e-4, abs=1e-9)
    assert fit["gain"] == pytest.approx(2e-4, abs=1e-9)
    for key, value in FLOOR.items():
        assert fit[key] == pytest.approx(value, rel=1e-3), key
    assert fit["fit_rms"] < 1e-9


def test_follower_tends_to_its_floor_and_to_the_line():
    lin = np.array([-0.1, -8e-3, 0.0, 5e-3, 0.6])
    outputs = follower(lin, **FLOOR)
    assert linear_part(outputs, **FLOOR) == pytest.approx(lin, abs=1e-10)
    assert outputs[0] == pytest.approx(80e-6, abs=30e-9)
    assert outputs[-1] - lin[-1] == pytest.approx(18e-6 * np.log1p(20e-3 / 0.6) + 50e-6 ** 2 / 0.6, rel=1e-3)
    plain = follower(lin, 0.0, 1e-4, 0.0, 0.0)
    assert plain == pytest.approx(0.5 * (lin + np.sqrt(lin ** 2 + 4e-8)), rel=1e-12)


def test_fit_buffer_refuses_one_level_few_low_points_or_a_dead_output():
    low = np.array(LOW_INPUTS)
    outputs = buffer_outputs(low, 0.0, 0.0, **FLOOR)
    with pytest.raises(MeasurementError, match="distinct"):
        fit_buffer([0.5, 0.5], [0.5, 0.5], low, outputs)
    with pytest.raises(MeasurementError, match="six or more"):
        fit_buffer([0.1, 0.5], [0.1, 0.5], low[:5], outputs[:5])
    outputs[0] = 0.0
    with pytest.raises(MeasurementError, match="not above ground"):
        fit_buffer([0.1, 0.5], [0.1, 0.5], low, outputs)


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
    strings = {"v(top)": np.array([node]), "i(vreference)": np.array([-current]),
               "v(f0)": np.array([0.6]), "v(f32)": np.array([0.64])}
    for tap, name in enumerate(TAPS1):
        strings[f"v({name})"] = np.array([node * ideal_fraction(tap)])
    for tap, name in enumerate(TAPS2, 1):
        strings[f"v({name})"] = np.array([0.6 + 0.04 * tap / 32])
    points = np.array(buffer_points(1.2) + [(level, level, level) for level in LOW_INPUTS])
    buffers = {}
    for column, (name, offset) in enumerate((("a", 2e-4), ("b", -2e-4), ("o", 1e-4))):
        buffers[f"v(in{name})"] = points[:, column]
        buffers[f"v(out{name})"] = buffer_outputs(points[:, column], offset, 0.0, **FLOOR)
    params = channel_parameters(strings, buffers, 1.2)
    assert params["rstring"] == pytest.approx(150e3, rel=1e-12)
    assert params["rsource"] == pytest.approx(0.01 * 150e3 / 1.19, rel=1e-9)
    assert params["taps1"][1] == pytest.approx(1.125 / 32.125, rel=1e-12)
    assert params["taps1"][32] == 1.0
    assert params["taps2"][16] == pytest.approx(0.5, rel=1e-12)
    assert [params["buffers"][name]["offset"] for name in "abo"] == pytest.approx([2e-4, -2e-4, 1e-4], abs=1e-9)
    assert params["buffers"]["o"]["floor"] == pytest.approx(80e-6, rel=1e-3)
    with pytest.raises(MeasurementError, match="expected"):
        channel_parameters(strings, {key: value[:-1] for key, value in buffers.items()}, 1.2)
    with pytest.raises(MeasurementError, match="not below"):
        channel_parameters(strings, buffers, 1.1)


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
