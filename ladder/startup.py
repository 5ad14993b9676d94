"""Bias start-up time and the channel's peaks after a supply ramp."""

import argparse
import os

import numpy as np

from ladder import stimulus
from ladder.settling import settle_time
from ladder.waveform import MeasurementError, main_guard, print_figures, read_columns, read_params, require, run_dir

BAND = 0.02
LSB_COUNT = 1024

# OUT must sit on the code at the end of the run, or a channel that never woke would show no peak.
# The bound is the function bench's, the zero-code limit plus the INL limit.
LEVEL_BOUND_LSB = 14
END_DRIFT_LSB = 0.5


def startup_time(time, currents, ramp_start):
    """Time from the ramp's start after which every current stays within 2 % of its final value."""
    worst = 0.0
    for current in currents:
        final = float(current[-1])
        if abs(final) < 1e-9:
            raise MeasurementError("a bias current ends below 1 nA, so the bias did not start")
        worst = max(worst, settle_time(time, current, ramp_start, time[-1], BAND * abs(final)))
    return worst


def out_overshoot(time, out, vref, code):
    """OUT's peak above its level at the end of the run, which must be the code's and settled."""
    lsb = vref / LSB_COUNT
    final = float(out[-1])
    if abs(final - code * lsb) > LEVEL_BOUND_LSB * lsb:
        raise MeasurementError(f"OUT ends at {final:.6g} V, not at code {code}")
    tail = time >= time[-1] - 0.2 * (time[-1] - time[0])
    if np.max(np.abs(out[tail] - final)) > END_DRIFT_LSB * lsb:
        raise MeasurementError("OUT is still moving over the last fifth of the run")
    return float(np.max(out)) - final


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stimulus", help="the bench's stimulus file, whose last code OUT must settle at")
    stimulus_path = parser.parse_args(arguments).stimulus
    folder = run_dir()
    ramp_start, vref = require(read_params(os.path.join(folder, "startup.params")), "ramp_start", "vref")
    table = read_columns(os.path.join(folder, "startup.data"), 7)
    time = table[:, 0]
    _, codes = stimulus.read(stimulus_path)
    print_figures({
        "startup_us": startup_time(time, table[:, 1:4].T, ramp_start) * 1e6,
        "coarse_peak_v": float(np.max(table[:, 4:6])),
        "out_overshoot_mv": out_overshoot(time, table[:, 6], vref, int(codes[-1])) * 1e3,
    })


if __name__ == "__main__":
    main_guard(main)
