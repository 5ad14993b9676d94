"""Power-down figures: idle currents, the output's pull-down and the wake, from one transient."""

import os

import numpy as np

from ladder.settling import end_drift, settle_time
from ladder.waveform import MeasurementError, main_guard, print_figures, read_columns, read_params, require, run_dir

SINKS = ("sink_a", "sink_b", "sink_o")
BIAS_N = ("bias_n_a", "bias_n_b", "bias_n_o")
COLUMNS = ("out", "idd", "iref") + SINKS + BIAS_N
WAKE_BAND_LSB = 0.5
SINK_DELAY = 20e-6
SINK_BAND = 0.02
BIAS_N_BAND = 1e-3
BEFORE_SPAN = 2e-6
BEFORE_DRIFT_LSB = 0.05


def average(time, value, start, end):
    """Mean of a waveform over [start, end] by the trapezoidal rule."""
    if not (time[0] <= start < end <= time[-1] + 1e-15):
        raise MeasurementError(f"span {start:.6g} to {end:.6g} s is not inside the run")
    inside = (time > start) & (time < end)
    span_time = np.concatenate(([start], time[inside], [end]))
    span_value = np.interp(span_time, time, value)
    return float(np.sum(np.diff(span_time) * (span_value[1:] + span_value[:-1])) / (2 * (end - start)))


def wake_parts(time, waves, before, en_rise, end):
    """Times from EN rising until every sink current is within 2 % and every bias_n node within 1 mV
    of its value before power-down. A sink that never comes back raises."""
    sinks = max(settle_time(time, waves[name], en_rise, end, SINK_BAND * abs(before[name]), final=before[name])
                for name in SINKS)
    bias_n = max(settle_time(time, waves[name], en_rise, end, BIAS_N_BAND, final=before[name]) for name in BIAS_N)
    return sinks, bias_n


def figures(time, waves, params):
    """Figures of the power-down bench, or the first error after the figures that could be read."""
    en_fall, en_rise, vref = require(params, "en_fall", "en_rise", "vref")
    idle, test = require(params, "idle", "test")
    try:
        idle_from, idle_to = idle
        test_from, test_to, test_current = test
    except (TypeError, ValueError):
        raise MeasurementError("the idle span needs two times and the test span two times and a current") from None
    end = float(time[-1])
    if not (BEFORE_SPAN < en_fall < idle_from < idle_to <= test_from < test_to < en_rise < end):
        raise MeasurementError("the power-down windows are out of order")
    if en_rise + SINK_DELAY > end:
        raise MeasurementError("the run ends before the sink currents are read after the wake")
    if test_current <= 0:
        raise MeasurementError("the test current must be positive")

    before = {name: average(time, waves[name], en_fall - BEFORE_SPAN, en_fall) for name in COLUMNS}
    drift = end_drift(time, waves["out"], en_fall - 2 * BEFORE_SPAN, en_fall)
    if drift > BEFORE_DRIFT_LSB * vref / 1024:
        raise MeasurementError(f"OUT still moves by {drift * 1024 / vref:.3f} LSB before EN falls, so it gives no target")
    for name in SINKS:
        if abs(before[name]) < 1e-9:
            raise MeasurementError(f"{name} is below 1 nA before power-down, so the channel was not running")

    # Currents flow out of the sources' positive terminals, so supply currents read negative.
    idle_out = average(time, waves["out"], idle_from, idle_to)
    result = {
        "out_before_mv": 1e3 * before["out"],
        "idd_pd_na": abs(1e9 * average(time, waves["idd"], idle_from, idle_to)),
        "iref_pd_na": abs(1e9 * average(time, waves["iref"], idle_from, idle_to)),
        "out_pd_mv": 1e3 * idle_out,
        "rout_pd_ohm": (average(time, waves["out"], 0.5 * (test_from + test_to), test_to) - idle_out)
        / test_current,
    }
    woken = time >= en_rise
    result["wake_overshoot_mv"] = 1e3 * max(0.0, float(np.max(waves["out"][woken])) - before["out"])
    after = {name: float(np.interp(en_rise + SINK_DELAY, time, waves[name])) for name in SINKS}
    result["sink_change_pct"] = max(100 * abs(after[name] / before[name] - 1) for name in after)

    errors = []
    try:
        result["wake_us"] = 1e6 * settle_time(time, waves["out"], en_rise, end, WAKE_BAND_LSB * vref / 1024,
                                              final=before["out"])
    except MeasurementError as error:
        errors.append(f"OUT did not come back within {WAKE_BAND_LSB} LSB of its level before power-down: {error}")
    try:
        sinks, bias_n = wake_parts(time, waves, before, en_rise, end)
        result["wake_sinks_us"] = 1e6 * sinks
        result["wake_bias_n_us"] = 1e6 * bias_n
    except MeasurementError as error:
        errors.append(f"a sink current or bias_n node did not come back: {error}")
    return result, errors


def main():
    folder = run_dir()
    params = read_params(os.path.join(folder, "powerdown.params"))
    table = read_columns(os.path.join(folder, "powerdown.data"), 1 + len(COLUMNS))
    waves = {name: table[:, column + 1] for column, name in enumerate(COLUMNS)}
    result, errors = figures(table[:, 0], waves, params)
    print_figures(result)
    if errors:
        raise MeasurementError("; ".join(errors))


if __name__ == "__main__":
    main_guard(main)
