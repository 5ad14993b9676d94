"""Worst settled error of the channel over a code sequence."""

import os

import numpy as np

from ladder import stimulus
from ladder.waveform import (MeasurementError, main_guard, print_figures, read_columns, read_params,
                             require, run_dir, window_samples)


def worst_error(levels, sequence, vref, bits=10):
    """Largest distance of each settled level from its ideal code, in ideal LSB, and where it falls."""
    levels = np.asarray(levels, dtype=float)
    sequence = np.asarray(sequence, dtype=float)
    if levels.shape != sequence.shape or levels.size == 0:
        raise MeasurementError(f"{levels.size} levels for {sequence.size} codes")
    if np.any(sequence < 0) or np.any(sequence >= 2 ** bits) or np.any(sequence != np.round(sequence)):
        raise MeasurementError("a code is out of range")
    ideal_lsb = vref / 2 ** bits
    error = levels / ideal_lsb - sequence
    worst = int(np.argmax(np.abs(error)))
    return float(abs(error[worst])), int(sequence[worst]), error


def smallest_step(levels, sequence, vref, bits=10):
    """Smallest step between neighbouring entries of the sequence whose codes differ by one, in ideal LSB.

    Each step is taken from the lower code to the upper one, whichever comes first, and the lower code
    of the smallest step is returned with it.
    """
    levels = np.asarray(levels, dtype=float)
    sequence = np.asarray(sequence, dtype=int)
    if levels.shape != sequence.shape:
        raise MeasurementError(f"{levels.size} levels for {sequence.size} codes")
    moves = np.diff(sequence)
    pairs = np.flatnonzero(np.abs(moves) == 1)
    if pairs.size == 0:
        raise MeasurementError("the sequence holds no pair of adjacent codes")
    steps = np.diff(levels)[pairs] * moves[pairs] / (vref / 2 ** bits)
    smallest = int(np.argmin(steps))
    first = pairs[smallest]
    return float(steps[smallest]), int(min(sequence[first], sequence[first + 1]))


def step_drift(drift, sequence):
    """Largest end-of-window drift over the windows that `smallest_step` reads, and its code."""
    drift = np.asarray(drift, dtype=float)
    sequence = np.asarray(sequence, dtype=int)
    if drift.shape != sequence.shape:
        raise MeasurementError(f"{drift.size} drifts for {sequence.size} codes")
    pairs = np.flatnonzero(np.abs(np.diff(sequence)) == 1)
    if pairs.size == 0:
        raise MeasurementError("the sequence holds no pair of adjacent codes")
    windows = np.union1d(pairs, pairs + 1)
    worst = windows[int(np.argmax(drift[windows]))]
    return float(drift[worst]), int(sequence[worst])


def main():
    folder = run_dir()
    params = read_params(os.path.join(folder, "function.params"))
    (vref,) = require(params, "vref")
    edges, sequence = stimulus.read("benches/stimuli/function.stim")
    table = read_columns(os.path.join(folder, "function.data"), 2)
    levels, drift = window_samples(table[:, 0], table[:, 1], edges)
    error, code, _ = worst_error(levels, sequence, vref)
    step, step_code = smallest_step(levels, sequence, vref)
    lsb = vref / 1024
    pair_drift, pair_drift_code = step_drift(drift, sequence)
    print_figures({
        "error_lsb": error,
        "error_code": code,
        "step_min_lsb": step,
        "step_min_code": step_code,
        "drift_max_lsb": float(np.max(drift) / lsb),
        "step_drift_max_lsb": pair_drift / lsb,
        "step_drift_code": pair_drift_code,
    })


if __name__ == "__main__":
    main_guard(main)
