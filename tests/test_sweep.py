import numpy as np
import pytest

from ladder import sweep
from ladder.waveform import MeasurementError

VDDL = 1.8
LINES = len(sweep.SELECTS)


def staircase(levels, edges, points=20):
    """A table of time and one column a select line, holding each code's levels over its window."""
    times, rows = [], []
    for code, row in enumerate(levels):
        for time in np.linspace(edges[code], edges[code + 1] - 1e-9, points):
            times.append(time)
            rows.append(row)
    times.append(edges[-1])
    rows.append(levels[-1])
    return np.column_stack([times, rows])


def test_select_levels_read_each_window_and_its_margin():
    edges = np.arange(5) * 1e-6
    levels = np.zeros((4, LINES))
    levels[1, 0] = VDDL
    levels[2, LINES - 1] = 0.05 * VDDL
    levels[3, :] = VDDL - 0.02 * VDDL
    read, share = sweep.select_levels(staircase(levels, edges), edges, VDDL)
    assert np.allclose(read, levels)
    assert share == pytest.approx(0.05)


@pytest.mark.parametrize("line", [0, LINES - 1])
def test_select_level_between_the_rails_fails(line):
    edges = np.arange(4) * 1e-6
    levels = np.zeros((3, LINES))
    levels[2, line] = 0.5 * VDDL
    with pytest.raises(MeasurementError, match=sweep.SELECTS[line]):
        sweep.select_levels(staircase(levels, edges), edges, VDDL)


def test_select_table_with_a_missing_line_fails():
    edges = np.arange(3) * 1e-6
    table = staircase(np.zeros((2, LINES)), edges)[:, :-1]
    with pytest.raises(MeasurementError):
        sweep.select_levels(table, edges, VDDL)


def test_select_sources_step_only_where_a_line_changes():
    edges = np.array([1e-6, 4e-6, 7e-6, 10e-6])
    levels = np.zeros((3, LINES))
    levels[1:, LINES - 1] = VDDL
    text = sweep.select_sources(levels, edges)
    lines = text.splitlines()
    assert len(lines) == 3 * LINES
    assert lines[0] == "vdrive_sa4 drive_sa4 0 pwl(0.000000000e+00 0)"
    changed = next(line for line in lines if line.startswith("vdrive_sf0 "))
    assert changed == ("vdrive_sf0 drive_sf0 0 pwl(0.000000000e+00 0 4.000000000e-06 0 "
                       "4.002000000e-06 1.8)")
    assert "xdrive_sf0 in_sf0 0 0 vddl vddl sf0 sky130_fd_sc_hd__buf_2" in lines


def test_select_sources_need_one_edge_more_than_codes():
    with pytest.raises(MeasurementError):
        sweep.select_sources(np.zeros((3, LINES)), np.arange(3) * 1e-6)


def test_render_inlines_project_includes(tmp_path):
    (tmp_path / "inner.inc").write_text("r1 a b 1k\n.include $ROOT/deep.inc\n")
    (tmp_path / "deep.inc").write_text("c1 b 0 $VALUE\n")
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/inner.inc\n.include $SIGNOFF_HEADER\n")
    tokens = {"$ROOT": str(tmp_path), "$SIGNOFF_HEADER": "/x/header.spice", "$VALUE": "1p"}
    assert sweep.render(str(tmp_path / "deck.sp"), tokens) == (
        "title\nr1 a b 1k\nc1 b 0 1p\n.include /x/header.spice\n")


def test_render_fails_on_a_missing_or_looping_include(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/absent.inc\n")
    with pytest.raises(MeasurementError):
        sweep.render(str(tmp_path / "deck.sp"), {"$ROOT": str(tmp_path)})
    (tmp_path / "loop.sp").write_text("title\n.include $ROOT/loop.sp\n")
    with pytest.raises(MeasurementError):
        sweep.render(str(tmp_path / "loop.sp"), {"$ROOT": str(tmp_path)})


def test_command_fails_without_the_signoff_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError):
        sweep.main()
