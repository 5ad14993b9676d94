"""Settling time of a step to a band around its final value."""

import os

import numpy as np

from ladder import stimulus
from ladder.waveform import (MeasurementError, main_guard, print_figures, read_columns, read_params,
                             require, run_dir, sample_times)

# A step whose output still moves by more than this over the second half of its window has a tail
# that the window cut off, so its end value is no final value.
END_DRIFT_LSB = 0.01


def settle_time(time, value, edge, end, band, final=None):
    """Time from `edge` after which the output stays within `band` of its final value.

    The final value is `final` where it is known, else the output at `end`. The output must be inside
    the band over the last fifth of the window, or the step has not settled and no figure is given.
    """
    if not (time[0] <= edge < end <= time[-1] + 1e-15):
        raise MeasurementError(f"window {edge:.6g} to {end:.6g} s is not inside the run")
    if band <= 0:
        raise MeasurementError("band must be positive")
    if final is None:
        final = float(np.interp(end, time, value))
    elif not np.isfinite(final):
        raise MeasurementError("the final value is not finite")
    inside = (time >= edge) & (time <= end)
    window_time = time[inside]
    outside = np.abs(value[inside] - final) > band
    if not np.any(outside):
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if window_time[last] >= end - 0.2 * (end - edge):
        raise MeasurementError(f"the step at {edge:.6g} s has not settled by {end:.6g} s")

    # interpolate the band crossing after the last sample outside
    t0, t1 = window_time[last], window_time[last + 1]
    v0, v1 = value[inside][last] - final, value[inside][last + 1] - final
    level = band if v0 > 0 else -band
    crossing = t0 + (t1 - t0) * (v0 - level) / (v0 - v1) if v0 != v1 else t1
    return float(crossing - edge)


def end_drift(time, value, edge, end):
    """Largest distance from the value at `end` over the second half of the window."""
    middle = 0.5 * (edge + end)
    inside = (time >= middle) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"too few points between {middle:.6g} and {end:.6g} s")
    final = float(np.interp(end, time, value))
    return float(np.max(np.abs(value[inside] - final)))


def figures(folder, stimulus_path="benches/stimuli/settling.stim"):
    params = read_params(os.path.join(folder, "settling.params"))
    (vref,) = require(params, "vref")
    edges, codes = stimulus.read(stimulus_path)
    codes = [int(code) for code in codes]
    if codes[:3] != [0, 1023, 0] or len(codes) < 4:
        raise MeasurementError("the settling stimulus must step 0, 1023, 0 and then jump")
    table = read_columns(os.path.join(folder, "settling.data"), 2)
    time, value = table[:, 0], table[:, 1]
    lsb = vref / 1024
    band = 0.5 * lsb

    # windows end 10 ns before the next clock edge, ahead of any response to it
    ends = sample_times(edges)

    # Each step's final value is the output at its window's end, once its tail has died. The reset at
    # the start of the run holds the channel powered down, so the operating point is no code's level.
    steps = {}
    drifts = []
    for index in range(1, len(codes)):
        drift = end_drift(time, value, edges[index], ends[index])
        if drift > END_DRIFT_LSB * lsb:
            raise MeasurementError(f"the step from code {codes[index - 1]} to {codes[index]} still moves by "
                                   f"{drift / lsb:.4f} LSB over the second half of its window")
        drifts.append(drift)
        steps[index] = settle_time(time, value, edges[index], ends[index], band)
    fall = steps.pop(2)

    jumps = {}
    for index in range(3, len(codes)):
        name = f"settle_jump_{codes[index - 1]}_{codes[index]}_us"
        jumps[name] = max(jumps.get(name, 0.0), steps[index] * 1e6)
    return {
        "settle_us": max(fall, *steps.values()) * 1e6,
        "settle_rise_us": steps[1] * 1e6,
        "settle_fall_us": fall * 1e6,
        "settle_jump_us": max(jumps.values()),
        **jumps,
        "end_drift_max_lsb": max(drifts) / lsb,
        # the reset at the start powers the channel down, so the first window is a wake at code 0
        "reset_wake_peak_mv": 1e3 * float(np.max(value[time <= edges[1]])),
    }


def main():
    print_figures(figures(run_dir()))


if __name__ == "__main__":
    main_guard(main)
