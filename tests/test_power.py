import numpy as np
import pytest

from ladder import power
from ladder.power import COLUMNS, figures
from ladder.waveform import MeasurementError

LSB = 1.2 / 1024
EN_FALL, EN_RISE, END = 15e-6, 45e-6, 70e-6
PARAMS = {"vref": 1.2, "en_fall": EN_FALL, "en_rise": EN_RISE, "idle": [38e-6, 40e-6],
          "test": [40e-6, 44e-6, 10e-6]}


def run(wake_delay=5e-6, wake_tau=0.5e-6, sink_delay=0.3e-6, bias_n_delay=4e-6, dead=False, rout=500.0):
    """Waveforms of a power-down run: code 1023 held, EN low from 15 to 45 us."""
    time = np.linspace(0, END, 70001)
    down = (time >= EN_FALL) & (time < EN_RISE)
    after = time >= EN_RISE
    elapsed = np.clip(time - EN_RISE, 0, None)

    def recovering(level, delay, tau):
        value = np.where(time < EN_FALL, level, 0.0)
        if not dead:
            value[after] = level * np.where(elapsed[after] < delay, 0.0,
                                            1 - np.exp(-(elapsed[after] - delay) / tau))
        return value

    level = 1197e-3
    waves = {"out": recovering(level, wake_delay, wake_tau)}
    test = (time > 40e-6) & (time < 44e-6)
    waves["out"][test] += 10e-6 * rout
    waves["idd"] = np.where(down, -20e-9 - 2e-6 * np.exp(-(time - EN_FALL) / 2e-6), -230e-6)
    waves["idd"][after] = -230e-6
    waves["iref"] = np.where(down, -0.03e-9, -7.9e-6)
    for name in ("sink_a", "sink_b", "sink_o"):
        waves[name] = recovering(5.38e-6, sink_delay, 0.05e-6)
    for name in ("bias_n_a", "bias_n_b", "bias_n_o"):
        waves[name] = recovering(1.0, bias_n_delay - 1e-6, 0.2e-6)
    assert set(waves) == set(COLUMNS)
    return time, waves


def test_figures_of_a_good_wake():
    time, waves = run()
    result, errors = figures(time, waves, PARAMS)
    assert errors == []
    assert result["out_before_mv"] == pytest.approx(1197, rel=1e-9)
    assert result["idd_pd_na"] == pytest.approx(20, rel=1e-3)
    assert result["iref_pd_na"] == pytest.approx(0.03, rel=1e-6)
    assert result["rout_pd_ohm"] == pytest.approx(500, rel=1e-6)
    expected = 5e-6 + 0.5e-6 * np.log(1197e-3 / (0.5 * LSB))
    assert result["wake_us"] == pytest.approx(1e6 * expected, rel=1e-3)
    assert result["sink_change_pct"] < 1e-6
    assert result["wake_sinks_us"] == pytest.approx(0.3 + 0.05 * np.log(50), rel=1e-2)
    assert result["wake_bias_n_us"] < result["wake_us"]
    assert result["wake_overshoot_mv"] == pytest.approx(0, abs=1e-6)


def test_wake_overshoot_above_the_level_before_power_down():
    # the output load back before the first stage, as with the stage's gate pulled to VSSA
    time, waves = run()
    bump = (time > EN_RISE + 0.5e-6) & (time < EN_RISE + 3e-6)
    waves["out"][bump] = 2.3
    result, errors = figures(time, waves, PARAMS)
    assert errors == []
    assert result["wake_overshoot_mv"] == pytest.approx(2300 - 1197, rel=1e-9)


def test_idle_current_comes_from_the_end_of_the_window():
    time, waves = run()
    early = (time >= EN_FALL) & (time < 20e-6)
    waves["idd"][early] -= 1e-6
    result, _ = figures(time, waves, PARAMS)
    assert result["idd_pd_na"] == pytest.approx(20, rel=1e-3)


def test_dead_bias_fails_both_wake_figures():
    # OUT stays at the 0 V that the pull-down left, so only the level before EN fell can show it.
    time, waves = run(dead=True)
    result, errors = figures(time, waves, PARAMS)
    assert result["sink_change_pct"] == pytest.approx(100)
    assert "wake_us" not in result
    assert len(errors) == 2
    assert "did not come back" in errors[0]


def test_wake_that_settles_only_after_the_window_fails():
    time, waves = run(wake_delay=24e-6, bias_n_delay=20e-6)
    result, errors = figures(time, waves, PARAMS)
    assert "wake_us" not in result
    assert errors and "OUT did not come back" in errors[0]


def test_slow_wake_is_measured_to_its_entry_into_the_band():
    time, waves = run(wake_delay=15e-6)
    result, errors = figures(time, waves, PARAMS)
    assert errors == []
    expected = 15e-6 + 0.5e-6 * np.log(1197e-3 / (0.5 * LSB))
    assert result["wake_us"] == pytest.approx(1e6 * expected, rel=1e-3)


def test_output_still_moving_before_power_down_fails():
    time, waves = run()
    early = time < EN_FALL
    waves["out"][early] -= 1e-3 * (EN_FALL - time[early]) / EN_FALL * 10
    with pytest.raises(MeasurementError, match="still moves"):
        figures(time, waves, PARAMS)


def test_channel_not_running_before_power_down_fails():
    time, waves = run()
    waves["sink_b"][time < EN_FALL] = 0.0
    with pytest.raises(MeasurementError, match="not running"):
        figures(time, waves, PARAMS)


@pytest.mark.parametrize("change", [{"en_rise": 60e-6}, {"idle": [38e-6]}, {"test": [40e-6, 44e-6, -1e-6]},
                                    {"idle": [42e-6, 40e-6]}])
def test_windows_out_of_order_fail(change):
    time, waves = run()
    with pytest.raises(MeasurementError):
        figures(time, waves, {**PARAMS, **change})


def test_main_prints_what_it_can_and_fails_on_a_dead_bias(tmp_path, monkeypatch, capsys):
    time, waves = run(dead=True)
    np.savetxt(tmp_path / "powerdown.data", np.column_stack([time] + [waves[name] for name in COLUMNS]))
    (tmp_path / "powerdown.params").write_text("vref 1.2\nen_fall 15e-6\nen_rise 45e-6\nidle 38e-6 40e-6\n"
                                               "test 40e-6 44e-6 10e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        power.main()
    assert "sink_change_pct = 100" in capsys.readouterr().out
