import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ladder import linearity, stimulus
from ladder.linearity import analyse
from ladder.waveform import MeasurementError, read_columns, read_params, window_samples

VREF = 1.2
LSB = VREF / 1024
CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def ideal(offset_lsb=0.0):
    return (np.arange(1024) + offset_lsb) * LSB


def test_ideal_staircase_is_clean():
    figures = analyse(ideal(), VREF)
    assert figures["dnl_min_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["inl_abs_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["zero_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["fullscale_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_missing_code_fails_dnl_by_one_lsb():
    levels = ideal()
    levels[301:] -= LSB  # code 301 repeats code 300
    figures = analyse(levels, VREF)
    # the endpoint LSB shrinks by 1/1023, so the step of zero reads -1 exactly
    assert figures["dnl_min_lsb"] == pytest.approx(-1.0, abs=1e-9)
    assert figures["dnl_min_code"] == 301
    assert figures["dnl_min_lsb"] < -0.9


def test_known_offset_and_gain_signs():
    # foot of +4 LSB, and a full scale 0.6 LSB low
    levels = ideal(4.0)
    levels = levels[0] + (levels - levels[0]) * (1019.4 / 1023)
    figures = analyse(levels, VREF)
    assert figures["zero_error_lsb"] == pytest.approx(4.0, abs=1e-9)
    assert figures["fullscale_error_lsb"] == pytest.approx(4.0 + 1019.4 - 1023, abs=1e-9)
    assert figures["inl_abs_max_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_known_bow_gives_its_inl():
    codes = np.arange(1024)
    bow = 2.5 * np.sin(np.pi * codes / 1023)
    figures = analyse((codes + bow) * LSB, VREF)
    assert figures["inl_abs_max_lsb"] == pytest.approx(2.5, rel=1e-4)
    assert figures["inl_worst_code"] in (511, 512)


@pytest.mark.parametrize("order", [(100, 700), (700, 100)])
def test_worst_dnl_and_inl_in_both_orders(order):
    levels = ideal()
    deep, shallow = order
    levels[deep:] -= 0.95 * LSB
    levels[shallow:] -= 0.5 * LSB
    levels[900:] += 1.45 * LSB  # restore the endpoint
    figures = analyse(levels, VREF)
    assert figures["dnl_min_lsb"] == pytest.approx(-0.95, abs=1e-9)
    assert figures["dnl_min_code"] == deep


def test_truncated_sweep_fails():
    with pytest.raises(MeasurementError):
        analyse(ideal()[:1023], VREF)


def test_non_monotonic_full_scale_fails():
    with pytest.raises(MeasurementError):
        analyse(ideal()[::-1], VREF)


def test_window_sampling_reads_each_level_and_drift():
    dwell, first = 2e-6, 1e-6
    time = np.linspace(0, first + 4 * dwell, 40001)
    code = np.clip(np.floor((time - first) / dwell), 0, 3)
    value = code * LSB
    # a slow tail in window 2 that is still moving at its end
    late = (time > first + 2 * dwell)
    value = value + np.where(late & (code == 2), 0.1 * LSB * (time - first - 2 * dwell) / dwell, 0)
    samples, drift = window_samples(time, value, first + dwell * np.arange(5))
    assert samples[:2] == pytest.approx([0.0, LSB], abs=1e-12)
    assert drift[2] == pytest.approx(0.02 * LSB, rel=0.05)
    assert drift[0] == pytest.approx(0.0, abs=1e-15)


def test_run_ending_before_last_window_fails():
    time = np.linspace(0, 5e-6, 101)
    with pytest.raises(MeasurementError):
        window_samples(time, time * 0, 1e-6 + 2e-6 * np.arange(5))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "absent.data", 2)
    with pytest.raises(MeasurementError):
        read_columns(CASES / "garbled.data", 2)
    with pytest.raises(MeasurementError):
        read_columns(CASES / "short_row.data", 2)


def test_post_script_fails_without_its_inputs(tmp_path):
    (tmp_path / "linearity.params").write_text((CASES / "no_vref.params").read_text())
    result = subprocess.run([sys.executable, "-m", "ladder.linearity"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "vref" in result.stderr
    assert " = " not in result.stdout


def test_post_script_on_a_synthetic_run(tmp_path):
    edges, codes = stimulus.read(ROOT / "benches/stimuli/linearity.stim")
    time = np.concatenate([[0.0], np.column_stack([edges[:-1] + 1e-12, edges[1:] - 1e-12]).ravel()])
    code = np.concatenate([[0.0], np.repeat(codes.astype(float), 2)])
    value = (code + 4.0) * LSB
    value[1 + 2 * 300:] -= LSB  # code 300 repeats code 299
    np.savetxt(tmp_path / "linearity.data", np.column_stack([time, value]))
    (tmp_path / "linearity.params").write_text(f"vref {VREF}\n")
    result = subprocess.run([sys.executable, "-m", "ladder.linearity"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["zero_error_lsb"]) == pytest.approx(4.0, abs=1e-6)
    assert float(figures["dnl_min_lsb"]) == pytest.approx(-1.0, abs=1e-3)
    assert int(figures["dnl_min_code"]) == 300


def test_post_script_fails_on_a_truncated_run(tmp_path):
    edges, _ = stimulus.read(ROOT / "benches/stimuli/linearity.stim")
    time = np.linspace(0, edges[-2], 5000)
    np.savetxt(tmp_path / "linearity.data", np.column_stack([time, time * 0.3]))
    (tmp_path / "linearity.params").write_text(f"vref {VREF}\n")
    result = subprocess.run([sys.executable, "-m", "ladder.linearity"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "before the last window" in result.stderr


def test_params_reader_rejects_a_word(tmp_path):
    path = tmp_path / "bad.params"
    path.write_text("dwell two\n")
    with pytest.raises(MeasurementError):
        read_params(path)


def test_saved_levels_read_back(tmp_path):
    levels = np.arange(1024) * 1.2 / 1024 + 4.6e-3
    linearity.save_levels(tmp_path, levels)
    assert np.array_equal(linearity.load_levels(tmp_path), np.loadtxt(tmp_path / linearity.LEVELS))
    assert linearity.load_levels(tmp_path)[1023] == pytest.approx(levels[1023], rel=1e-9)


def test_missing_or_short_levels_fail(tmp_path):
    with pytest.raises(MeasurementError):
        linearity.load_levels(tmp_path)
    linearity.save_levels(tmp_path, np.zeros(1023))
    with pytest.raises(MeasurementError):
        linearity.load_levels(tmp_path)
    (tmp_path / linearity.LEVELS).write_text("0.1\nabc\n")
    with pytest.raises(MeasurementError):
        linearity.load_levels(tmp_path)
