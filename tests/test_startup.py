import math
from pathlib import Path

import numpy as np
import pytest

from ladder.startup import main, out_overshoot, startup_time
from ladder.waveform import MeasurementError

STIMULUS = str(Path(__file__).resolve().parents[1] / "benches/stimuli/startup.stim")


def currents(delays, tau=2e-6, final=5e-6):
    time = np.linspace(0, 80e-6, 80001)
    rows = [np.where(time < delay, 0.0, final * (1 - np.exp(-(time - delay) / tau))) for delay in delays]
    return time, np.array(rows)


@pytest.mark.parametrize("delays", [(3e-6, 12e-6, 5e-6), (12e-6, 3e-6, 5e-6)])
def test_latest_current_sets_the_time_in_any_order(delays):
    time, rows = currents(delays)
    assert startup_time(time, rows, 0.0) == pytest.approx(12e-6 + 2e-6 * math.log(50), rel=1e-3)


def test_current_that_never_starts_fails():
    time, rows = currents((3e-6, 3e-6, 3e-6))
    rows[1] = 0.0
    with pytest.raises(MeasurementError):
        startup_time(time, rows, 0.0)


def test_current_still_rising_at_the_end_fails():
    time, rows = currents((3e-6, 3e-6, 3e-6))
    rows[2] = 5e-6 * time / time[-1]
    with pytest.raises(MeasurementError):
        startup_time(time, rows, 0.0)


LSB = 1.2 / 1024


def wake(overshoot=0.0, level=516 * LSB, delay=12e-6, edge=0.5e-6, tau=1e-6, end=40e-6):
    """OUT rising to its level at code 512 over `edge`, with `overshoot` volts on top that then decays."""
    time = np.linspace(0, end, 40001)
    top = delay + edge
    out = level * np.clip((time - delay) / edge, 0, 1)
    out += np.where(time < top, 0.0, overshoot * np.exp(-(time - top) / tau))
    return time, out


@pytest.mark.parametrize("overshoot", [0.004, 0.02])
def test_overshoot_above_the_settled_level(overshoot):
    time, out = wake(overshoot)
    assert out_overshoot(time, out, 1.2, 512) == pytest.approx(overshoot, rel=1e-6)
    assert out_overshoot(time, out, 1.2, 512) > out_overshoot(*wake(overshoot / 2), 1.2, 512)


def test_overshoot_of_a_plain_rise_is_zero():
    time, out = wake()
    assert out_overshoot(time, out, 1.2, 512) == pytest.approx(0, abs=1e-9)


def test_channel_that_never_woke_fails():
    time, out = wake()
    with pytest.raises(MeasurementError):
        out_overshoot(time, np.zeros_like(out), 1.2, 512)


def test_output_at_another_code_fails():
    time, out = wake()
    with pytest.raises(MeasurementError):
        out_overshoot(time, 2 * out, 1.2, 512)


def test_output_still_moving_at_the_end_fails():
    time, out = wake(0.01, delay=25e-6, tau=10e-6)
    with pytest.raises(MeasurementError):
        out_overshoot(time, out, 1.2, 512)


def write_run(folder, fa_peak, fb_peak, columns=7):
    time, out = wake(0.005)
    currents = 5e-6 * (1 - np.exp(-time / 2e-6))
    fa = np.full_like(time, 0.6)
    fb = np.full_like(time, 0.64)
    fa[100] = fa_peak
    fb[200] = fb_peak
    table = np.column_stack([time, currents, currents, currents, fa, fb, out])[:, :columns]
    np.savetxt(folder / "startup.data", table)
    (folder / "startup.params").write_text("ramp_start 0\nvref 1.2\n")


@pytest.mark.parametrize("fa_peak, fb_peak", [(2.4, 1.1), (1.1, 2.4)])
def test_coarse_peak_is_the_higher_of_both_in_either_order(tmp_path, monkeypatch, capsys, fa_peak, fb_peak):
    write_run(tmp_path, fa_peak, fb_peak)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main([STIMULUS])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["coarse_peak_v"]) == pytest.approx(2.4)
    assert float(printed["out_overshoot_mv"]) > 0


def test_missing_column_fails(tmp_path, monkeypatch):
    write_run(tmp_path, 1.0, 1.0, columns=6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        main([STIMULUS])


def test_missing_stimulus_fails(tmp_path, monkeypatch):
    write_run(tmp_path, 1.0, 1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        main([str(tmp_path / "absent.stim")])
