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
    assert len(lines) == LINES + 2
    assert lines[0] == "bdrive_sa4 sa4 0 v=pwl(time, 0.000000000e+00, 0, 1.000000000e+00, 0)"
    changed = next(line for line in lines if line.startswith("bdrive_sf0 "))
    assert changed == ("bdrive_sf0 sf0 0 v=pwl(time, 0.000000000e+00, 0, 4.000000000e-06, 0, "
                       "4.002000000e-06, 1.8, 1.000000000e+00, 1.8)")


def test_select_sources_mark_each_sample_and_a_lead_before_it():
    edges = np.array([1e-6, 4e-6, 7e-6, 10e-6])
    lines = sweep.select_sources(np.zeros((3, LINES)), edges).splitlines()
    marker = next(line for line in lines if line.startswith("vmark "))
    times = [float(field) for field in marker[marker.index("(") + 1:-1].split()[2::2]]
    samples = edges[1:] - 10e-9
    expected = np.sort(np.concatenate([samples - sweep.MARK_LEAD, samples]))
    assert np.allclose(times, expected, rtol=0, atol=1e-15)
    assert "rmark mark 0 1k" in lines


def test_select_sources_refuse_a_run_past_the_held_level():
    edges = np.array([1e-6, 4e-6, 7e-6, 2 * sweep.HOLD])
    with pytest.raises(MeasurementError, match="outlasts"):
        sweep.select_sources(np.zeros((3, LINES)), edges)


def test_select_sources_refuse_windows_too_short_for_the_marks():
    edges = np.arange(4) * 0.2e-6 + 1e-6
    with pytest.raises(MeasurementError, match="no room for a mark"):
        sweep.select_sources(np.zeros((3, LINES)), edges)


def test_select_sources_need_one_edge_more_than_codes():
    with pytest.raises(MeasurementError):
        sweep.select_sources(np.zeros((3, LINES)), np.arange(3) * 1e-6)


def test_command_fails_without_the_signoff_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError):
        sweep.main()
