from pathlib import Path

import numpy as np
import pytest

from ladder import stimulus
from ladder.waveform import MeasurementError


def test_written_sequence_reads_back(tmp_path):
    windows = [(0, 5e-6), (1023, 20e-6), (341, 3e-6), (682, 3e-6)]
    path = tmp_path / "check.stim"
    stimulus.write(path, windows, "check")
    edges, codes = stimulus.read(path)
    assert list(codes) == [0, 1023, 341, 682]
    assert np.diff(edges) == pytest.approx([5e-6, 20e-6, 3e-6, 3e-6])


def test_code_changes_before_its_edge_and_after_the_last_one():
    table = stimulus.rows([(5, 4e-6), (9, 8e-6)])
    times = [row[0] for row in table]
    assert times == sorted(times)
    change = next(row for row in table if row[3] == 9)
    assert change[2] == 0
    assert change[0] == pytest.approx(stimulus.LEAD_IN + 3e-6)
    edge = next(row for row in table if row[3] == 9 and row[2] == 1)
    assert edge[0] == pytest.approx(stimulus.LEAD_IN + 4e-6)


def test_garbled_stimulus_fails(tmp_path):
    path = tmp_path / "bad.stim"
    path.write_text("0 0s 0s 0s\n")
    with pytest.raises(MeasurementError):
        stimulus.read(path)
    with pytest.raises(MeasurementError):
        stimulus.read(tmp_path / "absent.stim")


def test_committed_stimuli_match_their_generator(tmp_path):
    for name, windows, title in stimulus.sequences():
        path = tmp_path / f"{name}.stim"
        stimulus.write(path, windows, title)
        committed = Path(__file__).resolve().parent.parent / "benches" / "stimuli" / f"{name}.stim"
        assert path.read_text() == committed.read_text(), name
