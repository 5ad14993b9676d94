import math
from pathlib import Path

import numpy as np
import pytest

from ladder import stimulus
from ladder.settling import end_drift, settle_time
from ladder.settling import figures as settling_figures
from ladder.waveform import MeasurementError

LSB = 1.2 / 1024
BAND = 0.5 * LSB
ROOT = Path(__file__).resolve().parent.parent
STIMULUS = ROOT / "benches" / "stimuli" / "settling.stim"
CASES = ROOT / "tests" / "cases"


def step(direction, tau=1e-6, edge=2e-6, end=30e-6, start=0.0, final=1.2):
    time = np.linspace(0, end, 300001)
    low, high = (start, final) if direction > 0 else (final, start)
    value = np.where(time < edge, low, high + (low - high) * np.exp(-(time - edge) / tau))
    return time, value, edge, end


@pytest.mark.parametrize("direction", [1, -1])
def test_exponential_step_settles_at_its_known_time(direction):
    time, value, edge, end = step(direction)
    expected = 1e-6 * math.log(1.2 / BAND)
    assert settle_time(time, value, edge, end, BAND) == pytest.approx(expected, rel=1e-3)


def test_slower_of_two_steps_is_found_in_both_orders():
    fast = settle_time(*step(1, tau=0.5e-6), BAND)
    slow = settle_time(*step(-1, tau=1.5e-6), BAND)
    assert max(fast, slow) == pytest.approx(1.5e-6 * math.log(1.2 / BAND), rel=1e-3)
    assert max(slow, fast) == max(fast, slow)
    assert slow > 2 * fast


def test_ringing_counts_its_last_excursion():
    time = np.linspace(0, 30e-6, 300001)
    edge = 1e-6
    after = np.clip(time - edge, 0, None)
    value = np.where(time < edge, 0.0, 1.0 - np.exp(-after / 1e-6) * np.cos(2 * np.pi * after / 2e-6))
    settled = settle_time(time, value, edge, 30e-6, BAND)
    # the envelope passes the band at tau * ln(1 / band); a crest lies within half a period of it
    assert 1e-6 * math.log(1 / BAND) - 1e-6 < settled <= 1e-6 * math.log(1 / BAND) + 1e-9


def test_unsettled_step_fails():
    time, value, edge, _ = step(1, tau=10e-6)
    with pytest.raises(MeasurementError):
        settle_time(time, value, edge, 30e-6, BAND)


def test_window_outside_the_run_fails():
    time, value, edge, end = step(1)
    with pytest.raises(MeasurementError):
        settle_time(time, value, edge, end + 1e-6, BAND)


def code_zero_fall(tail_tau=3.2e-6, tail=10e-3, edge=26e-6, end=46e-6, final=4.67e-3):
    # slewed full-scale fall, then a small slow tail that is still 0.02 mV high when the window ends
    time = np.linspace(0, 47e-6, 470001)
    after = np.clip(time - edge, 0, None)
    fast = (1.2 - final - tail) * np.exp(-after / 0.3e-6)
    value = np.where(time < edge, 1.2, final + fast + tail * np.exp(-after / tail_tau))
    return time, value, edge, end, final


def test_fall_with_a_long_tail_uses_the_known_final_value():
    time, value, edge, end, final = code_zero_fall()
    expected = 3.2e-6 * math.log(10e-3 / BAND)
    assert settle_time(time, value, edge, end, BAND, final=final) == pytest.approx(expected, rel=2e-3)
    # the value at the window's end is 0.017 LSB high and reads about 0.1 us short
    short = settle_time(time, value, edge, end, BAND)
    assert expected - short > 0.08e-6


def test_fall_towards_a_wrong_final_value_fails():
    time, value, edge, end, final = code_zero_fall()
    with pytest.raises(MeasurementError):
        settle_time(time, value, edge, end, BAND, final=final + 2 * BAND)
    with pytest.raises(MeasurementError):
        settle_time(time, value, edge, end, BAND, final=float("nan"))


@pytest.mark.parametrize("tau, moving", [(0.3e-6, False), (6e-6, True)])
def test_end_drift_shows_a_tail_cut_off_by_the_window(tau, moving):
    time, value, edge, end = step(1, tau=tau, end=20e-6)
    drift = end_drift(time, value, edge, end)
    assert (drift > 0.01 * 1.2 / 1024) == moving
    if moving:
        # the tail moves by its residual at mid-window less its residual at the end
        expected = 1.2 * (math.exp(-9e-6 / tau) - math.exp(-18e-6 / tau))
        assert drift == pytest.approx(expected, rel=1e-3)


ZERO = 4.67e-3


def level(code):
    return ZERO if code == 0 else code * 1.2 / 1024


def write_run(folder, params, taus=None, fall_tau=3.2e-6, stimulus_path=STIMULUS):
    """A run of the committed stimulus: each step an exponential of its own time constant, the fall
    to code 0 a fast part and a slow tail towards the operating point."""
    edges, codes = stimulus.read(stimulus_path)
    taus = taus or {}
    time = np.linspace(0, edges[-1], int(round(edges[-1] / 1e-9)) + 1)
    value = np.full_like(time, ZERO)
    for index in range(1, len(codes)):
        start, target = edges[index], level(codes[index])
        after = time >= start
        begin = float(np.interp(start, time, value))
        elapsed = time[after] - start
        if index == 2:
            tail = 10e-3
            value[after] = target + (begin - target - tail) * np.exp(-elapsed / 0.3e-6) + tail * np.exp(-elapsed / fall_tau)
        else:
            value[after] = target + (begin - target) * np.exp(-elapsed / taus.get(index, 0.25e-6))
    np.savetxt(folder / "settling.data", np.column_stack([time, value]))
    (folder / "settling.params").write_text(params)
    return edges, codes


def expected(codes, index, tau):
    return tau * math.log(abs(level(codes[index]) - level(codes[index - 1])) / BAND) * 1e6


def test_figures_from_a_run_folder(tmp_path):
    edges, codes = write_run(tmp_path, "vref 1.2\n", fall_tau=0.7e-6)
    figures = settling_figures(str(tmp_path), STIMULUS)
    # the fast part and the tail of the fall together cross the band
    fast = level(1023) - ZERO - 10e-3
    low, high = 0.0, 10e-6
    for _ in range(60):
        middle = 0.5 * (low + high)
        if fast * math.exp(-middle / 0.3e-6) + 10e-3 * math.exp(-middle / 0.7e-6) > BAND:
            low = middle
        else:
            high = middle
    assert figures["settle_fall_us"] == pytest.approx(1e6 * low, rel=2e-3)
    assert figures["settle_rise_us"] == pytest.approx(expected(codes, 1, 0.25e-6), rel=2e-3)
    assert figures["settle_us"] == figures["settle_fall_us"]
    for index in range(3, len(codes)):
        name = f"settle_jump_{codes[index - 1]}_{codes[index]}_us"
        assert figures[name] == pytest.approx(expected(codes, index, 0.25e-6), rel=2e-3)
    assert figures["settle_jump_192_800_us"] > figures["settle_jump_0_192_us"] + 0.2


def test_glitch_during_the_wake_from_reset_shows(tmp_path):
    edges, _ = write_run(tmp_path, "vref 1.2\n", fall_tau=0.7e-6)
    table = np.loadtxt(tmp_path / "settling.data")
    assert settling_figures(str(tmp_path), STIMULUS)["reset_wake_peak_mv"] == pytest.approx(1e3 * ZERO, rel=1e-9)
    glitch = (table[:, 0] > 1e-6) & (table[:, 0] < 2e-6)
    table[glitch, 1] = 0.258
    np.savetxt(tmp_path / "settling.data", table)
    assert settling_figures(str(tmp_path), STIMULUS)["reset_wake_peak_mv"] == pytest.approx(258, rel=1e-9)


def test_slow_rise_sets_the_figure(tmp_path):
    _, codes = write_run(tmp_path, "vref 1.2\n", taus={1: 0.45e-6}, fall_tau=0.4e-6)
    figures = settling_figures(str(tmp_path), STIMULUS)
    assert figures["settle_us"] == figures["settle_rise_us"]
    assert figures["settle_rise_us"] == pytest.approx(expected(codes, 1, 0.45e-6), rel=2e-3)
    assert figures["settle_fall_us"] < 0.9 * figures["settle_rise_us"]


@pytest.mark.parametrize("slow", [3, 6])
def test_slowest_jump_sets_the_figure_wherever_it_lies(tmp_path, slow):
    _, codes = write_run(tmp_path, "vref 1.2\n", taus={slow: 0.42e-6}, fall_tau=0.3e-6)
    figures = settling_figures(str(tmp_path), STIMULUS)
    name = f"settle_jump_{codes[slow - 1]}_{codes[slow]}_us"
    assert figures[name] == pytest.approx(expected(codes, slow, 0.42e-6), rel=2e-3)
    assert figures["settle_us"] == figures[name] == figures["settle_jump_us"]
    assert figures["settle_rise_us"] < 0.8 * figures["settle_us"]


def test_jump_cut_off_by_its_window_fails(tmp_path):
    # a 2 us tail still moves by several LSB over the second half of its window
    write_run(tmp_path, "vref 1.2\n", taus={5: 2e-6})
    with pytest.raises(MeasurementError, match="still moves"):
        settling_figures(str(tmp_path), STIMULUS)


def test_stimulus_without_jumps_fails(tmp_path):
    path = tmp_path / "short.stim"
    stimulus.write(path, [(0, 5e-6), (1023, 12.5e-6), (0, 12.5e-6)], "no jumps")
    write_run(tmp_path, "vref 1.2\n", stimulus_path=path)
    with pytest.raises(MeasurementError):
        settling_figures(str(tmp_path), path)


def test_fall_tail_cut_off_by_its_window_fails(tmp_path):
    # a 3.2 us tail towards code 0 is still 0.17 LSB high when the window closes
    write_run(tmp_path, "vref 1.2\n", fall_tau=3.2e-6)
    with pytest.raises(MeasurementError, match="from code 1023 to 0 still moves"):
        settling_figures(str(tmp_path), STIMULUS)


def test_garbled_run_fails(tmp_path):
    write_run(tmp_path, "vref 1.2\n")
    (tmp_path / "settling.data").write_text((CASES / "garbled.data").read_text())
    with pytest.raises(MeasurementError):
        settling_figures(str(tmp_path), STIMULUS)
