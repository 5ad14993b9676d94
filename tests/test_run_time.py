import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import run_time  # noqa: E402


def write_run(folder, times):
    folder.mkdir(parents=True)
    for index, stamp in enumerate(times):
        path = folder / f"file{index}"
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def test_spans_run_from_first_to_last_file_with_faults_apart(tmp_path):
    write_run(tmp_path / "spec" / "settling" / "tt", [1000.0, 1096.0, 1040.0])
    write_run(tmp_path / "spec" / "settling" / "ss_hot_sample_1", [2000.0, 2030.0])
    write_run(tmp_path / "spec" / "linearity" / "tt_sample_1", [500.0, 580.0])
    write_run(tmp_path / "faults" / "tree_b_tap_swap" / "run" / "spec" / "function" / "tt", [0.0, 120.0])
    (tmp_path / "spec" / "table.md").write_text("not a bench")

    spans = run_time.run_spans(str(tmp_path))
    assert sorted(spans[("settling", "")]) == [30.0, 96.0]
    assert spans[("linearity", "")] == [80.0]
    assert spans[("function", "tree_b_tap_swap")] == [120.0]

    rows = run_time.table(spans).splitlines()
    assert rows[2].startswith("| `settling` | 2 | 30 to 96, 63 on average | 2.1 | 38.7 % |")
    assert rows[3].startswith("| `function`, fault `tree_b_tap_swap` | 1 |")
    assert rows[-1] == "| all | 4 | | 5.4 | 100 % |"


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        run_time.run_spans(str(tmp_path))
