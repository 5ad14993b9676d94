from pathlib import Path

import numpy as np
import pytest

from ladder import stimulus
from ladder.function import main as function_main
from ladder.function import smallest_step, step_drift, worst_error
from ladder.waveform import MeasurementError

LSB = 1.2 / 1024
ROOT = Path(__file__).resolve().parent.parent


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


@pytest.mark.parametrize("order", [[207, 208, 512, 199, 200], [200, 199, 512, 208, 207]])
def test_step_drift_in_both_orders(order):
    drifts = {199: 0.02, 200: 0.07, 207: 0.01, 208: 0.03, 512: 0.9}
    drift, code = step_drift([drifts[code] * LSB for code in order], order)
    assert drift == pytest.approx(0.07 * LSB, rel=1e-12)
    assert code == 200


def test_step_drift_reads_both_windows_of_a_pair():
    # the upper window of the last pair drifts most, the lone jump to 512 is not read
    order = [0, 512, 31, 32]
    drift, code = step_drift([0.0, 1.0, 0.1, 0.4], order)
    assert drift == pytest.approx(0.4)
    assert code == 32


def test_step_drift_without_pairs_or_with_a_short_list_fails():
    with pytest.raises(MeasurementError):
        step_drift([0.1, 0.2, 0.3], [0, 512, 1023])
    with pytest.raises(MeasurementError):
        step_drift([0.1, 0.2], [31, 32, 33])


def write_run(folder, settle_tau, edges, sequence, vref=1.2):
    """Staircase at the ideal codes, each step an exponential from the level before."""
    time = np.linspace(edges[0] - 0.5e-6, edges[-1] + 0.5e-6, 200001)
    value = np.zeros_like(time)
    level = 0.0
    for start, code in zip(edges[:-1], sequence):
        target = code * vref / 1024
        after = time >= start
        value[after] = target + (level - target) * np.exp(-(time[after] - start) / settle_tau)
        level = target
    np.savetxt(folder / "function.data", np.column_stack([time, value]))
    (folder / "function.params").write_text(f"vref {vref}\n")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    function_main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_figures_of_a_slow_staircase(tmp_path, monkeypatch, capsys):
    edges, sequence = stimulus.read(ROOT / "benches" / "stimuli" / "function.stim")
    tau = 0.4e-6
    write_run(tmp_path, tau, edges, sequence)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["error_lsb"] < 0.01
    assert figures["step_min_lsb"] == pytest.approx(1.0, abs=0.01)

    # Each window moves over its last fifth by about jump * (exp(-0.8 T / tau) - exp(-(T - 10 ns) / tau)),
    # which after a jump of about 600 codes into a 5 us window is 0.05 LSB.
    jumps = np.abs(np.diff(np.concatenate([[0], sequence])))
    lengths = np.diff(edges)
    moves = jumps * (np.exp(-0.8 * lengths / tau) - np.exp(-(lengths - 10e-9) / tau))
    pairs = np.flatnonzero(np.abs(np.diff(sequence)) == 1)
    read = np.union1d(pairs, pairs + 1)
    assert figures["step_drift_max_lsb"] == pytest.approx(np.max(moves[read]), rel=0.05)
    assert figures["step_drift_max_lsb"] > 0.01
    assert figures["drift_max_lsb"] >= figures["step_drift_max_lsb"]


def test_garbled_or_missing_run_fails(tmp_path, monkeypatch, capsys):
    edges, sequence = stimulus.read(ROOT / "benches" / "stimuli" / "function.stim")
    write_run(tmp_path, 0.4e-6, edges, sequence)
    (tmp_path / "function.data").write_text((ROOT / "tests" / "cases" / "garbled.data").read_text())
    with pytest.raises(MeasurementError):
        run_main(tmp_path, monkeypatch, capsys)
    (tmp_path / "function.data").unlink()
    with pytest.raises(MeasurementError):
        run_main(tmp_path, monkeypatch, capsys)
