import pytest

from ladder.pair_placement import gradient_offset_uv, gradient_report, read_placement, side_by_side
from ladder.waveform import MeasurementError


def write(tmp_path, rows, name="placement.txt"):
    path = tmp_path / name
    path.write_text("# finger, device, x, y\n" + "".join(f"{n} {d} {x} {y}\n" for n, d, x, y in rows))
    return path


def abba(pitch=4.29, fingers=5, y=100.0):
    """One row: dummy, xm1, xm2, xm2, xm1, dummy, each unit `fingers` wide."""
    rows, x = [("d0", "dummy", 0.0, y)], pitch
    for unit, device in enumerate(("xm1", "xm2", "xm2", "xm1")):
        for k in range(fingers):
            rows.append((f"{device}.{unit}.{k}", device, x, y))
            x += pitch
    rows.append(("d1", "dummy", x, y))
    return rows


def test_abba_cancels_and_side_by_side_does_not(tmp_path):
    figures, cancelled = gradient_report(read_placement(write(tmp_path, abba())))
    assert figures["drawn_x_uv"] == pytest.approx(0.0, abs=1e-9)
    # side by side, the two centroids lie ten fingers apart
    assert figures["side_by_side_x_uv"] == pytest.approx(10 * 4.29, rel=1e-9)
    assert figures["drawn_y_uv"] == 0 and figures["side_by_side_y_uv"] == 0
    assert cancelled == ["x", "y"] and "ratio_x" not in figures


def test_uneven_order_gives_a_ratio(tmp_path):
    # xm1 xm2 xm1 xm2: the centroids lie one finger apart, against two side by side
    rows = [(f"f{k}", device, float(k), 0.0) for k, device in enumerate(("xm1", "xm2", "xm1", "xm2"))]
    figures, cancelled = gradient_report(read_placement(write(tmp_path, rows)), gradient=2.0)
    assert figures["drawn_x_uv"] == pytest.approx(2.0)
    assert figures["side_by_side_x_uv"] == pytest.approx(4.0)
    assert figures["ratio_x"] == pytest.approx(2.0)
    assert cancelled == ["y"]


def test_cross_quad_cancels_along_y(tmp_path):
    rows = [("a", "xm1", 0, 0), ("b", "xm2", 1, 0), ("c", "xm2", 0, 1), ("d", "xm1", 1, 1)]
    placement = read_placement(write(tmp_path, rows))
    assert gradient_offset_uv(placement, 1) == pytest.approx(0.0)
    plain = side_by_side(placement)
    assert sorted(map(tuple, plain["xm1"])) == [(0, 0), (0, 1)]


@pytest.mark.parametrize("rows", [
    [("a", "xm1", 0, 0), ("b", "xm2", 1, 0), ("c", "xm2", 2, 0)],
    [("a", "xm1", 0, 0), ("b", "xm2", 0, 0)],
    [("a", "xm1", 0, 0), ("a", "xm2", 1, 0)],
    [("a", "xm3", 0, 0), ("b", "xm2", 1, 0)],
    [("a", "xm1", "0.x", 0), ("b", "xm2", 1, 0)],
    [("a", "xm1", 0, 0), ("b", "xm2", 0, 1)],
])
def test_bad_placement_fails(tmp_path, rows):
    with pytest.raises(MeasurementError):
        gradient_report(read_placement(write(tmp_path, rows)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_placement(tmp_path / "absent.txt")
