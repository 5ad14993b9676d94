"""The channel model on the taps and buffer levels probed in a linearity run's own sweep."""

import json
import os

import numpy as np

from ladder.characterise import code_taps
from ladder.linearity import transfer_errors
from ladder.model import run_model
from ladder.waveform import MeasurementError

PROBED = "probed.json"
MODEL_LEVELS = "model_levels.txt"


def inl_difference(model_levels, levels):
    """Largest difference of the two INL curves at any code, each against its own endpoint fit."""
    model_levels = np.asarray(model_levels, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if model_levels.shape != levels.shape or levels.ndim != 1 or levels.size < 3:
        raise MeasurementError(f"{model_levels.size} model levels against {levels.size} transistor levels")
    return float(np.max(np.abs(transfer_errors(model_levels)[1] - transfer_errors(levels)[1])))


def follower_fit(inputs, outputs):
    slope, offset = np.polyfit(np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float), 1)
    return {"offset": float(offset), "gain": float(slope - 1), "floor": 0.0, "knee": 0.0, "tail": 0.0,
            "tail_width": 0.0}


def tap_medians(values, taps, wanted):
    """Median of the values at the codes that select each wanted tap."""
    medians = []
    for tap in wanted:
        chosen = values[taps == tap]
        if chosen.size == 0:
            raise MeasurementError(f"no code selects tap {tap}")
        medians.append(float(np.median(chosen)))
    return np.array(medians)


def probed_parameters(probes):
    """Model parameters from the buffer inputs and outputs at every code of a sweep.

    A buffer's input carries its tap's level, since the trees end on gates, so each first-string tap
    is read at the codes that select it (even taps through A, odd through B), and each second-string
    fraction from the output buffer's input between FA and FB. The sweep holds no buffer input near
    ground, so no floor can be read there and it is set to zero.
    """
    columns = {name: np.asarray(probes[name], dtype=float) for name in
               ("v(vref)", "v(xcore.in_a)", "v(xcore.in_b)", "v(xcore.fa)", "v(xcore.fb)", "v(xcore.in_o)",
                "v(out)")}
    if any(values.shape != (1024,) for values in columns.values()):
        raise MeasurementError("the probes do not hold 1024 codes")
    tap_a, tap_b, fine = code_taps(np.arange(1024))
    taps = np.empty(33)
    taps[0::2] = tap_medians(columns["v(xcore.in_a)"], tap_a, range(0, 33, 2))
    taps[1::2] = tap_medians(columns["v(xcore.in_b)"], tap_b, range(1, 32, 2))
    if np.any(taps <= 0):
        raise MeasurementError("a first-string tap is not above ground")
    low, high = columns["v(xcore.fa)"], columns["v(xcore.fb)"]
    step = high - low
    if np.any(np.abs(step) < 1e-3):
        raise MeasurementError("the coarse buffers sit less than 1 mV apart at some code")
    taps2 = tap_medians((columns["v(xcore.in_o)"] - low) / step, fine, range(33))
    buffers = {"a": follower_fit(columns["v(xcore.in_a)"], low),
               "b": follower_fit(columns["v(xcore.in_b)"], high),
               "o": follower_fit(columns["v(xcore.in_o)"], columns["v(out)"])}
    # T32 is read through A at the top segment, and the source's drop is already in every tap.
    return {"vref": float(taps[32]), "rsource": 0.0, "rstring": 1.0,
            "taps1": (taps / taps[32]).tolist(), "taps2": [0.0] + taps2[1:32].tolist() + [1.0],
            "buffers": buffers}


def probed_agreement(folder, levels, probes):
    """INL difference of the model on a sweep's probed parameters and the sweep's own output."""
    params = probed_parameters(probes)
    with open(os.path.join(folder, PROBED), "w") as handle:
        json.dump(params, handle, indent=1)
    model_levels = run_model([params], folder)[0]
    np.savetxt(os.path.join(folder, MODEL_LEVELS), model_levels, fmt="%.9e",
               header="model output at codes 0 to 1023 on the probed parameters, V")
    return inl_difference(model_levels, levels)
