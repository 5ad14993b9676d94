"""INL, DNL, zero-code and full-scale error of a DAC transfer curve."""

import os

import numpy as np

from ladder import stimulus
from ladder.waveform import (MeasurementError, main_guard, print_figures, read_columns, read_params,
                             require, run_dir, window_samples)


STIMULUS = "benches/stimuli/linearity.stim"
LEVELS = "levels.txt"


def transfer_errors(levels):
    """Per-code DNL and INL against the endpoint fit, in its own LSB."""
    levels = np.asarray(levels, dtype=float)
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    codes = np.arange(levels.size)
    return np.diff(levels) / lsb - 1.0, (levels - (levels[0] + codes * lsb)) / lsb


def ramp_edges(path=STIMULUS):
    """Window edges of a stimulus that must step through codes 0 to 1023 in order."""
    edges, codes = stimulus.read(path)
    if not np.array_equal(codes, np.arange(1024)):
        raise MeasurementError(f"{path} does not step through codes 0 to 1023 in order")
    return edges


def run_levels(folder):
    """Settled level and end-of-window drift at every code, from a linearity run's folder."""
    edges = ramp_edges()
    table = read_columns(os.path.join(folder, "linearity.data"), 2)
    return window_samples(table[:, 0], table[:, 1], edges)


def save_levels(folder, levels):
    np.savetxt(os.path.join(folder, LEVELS), levels, fmt="%.9e", header="settled output at codes 0 to 1023, V")


def load_levels(folder):
    """The settled levels that a linearity run saved, one a code."""
    path = os.path.join(folder, LEVELS)
    try:
        levels = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if levels.shape != (1024,) or not np.all(np.isfinite(levels)):
        raise MeasurementError(f"{path} does not hold 1024 finite levels")
    return levels


def analyse(levels, vref, bits=10):
    """Linearity figures from the settled output at every code, in code order.

    INL and DNL use the endpoint fit and its own LSB. The zero-code and full-scale errors are
    against the ideal transfer, in ideal LSB of vref / 2**bits.
    """
    levels = np.asarray(levels, dtype=float)
    count = 2 ** bits
    if levels.ndim != 1 or levels.size != count:
        raise MeasurementError(f"{levels.size} codes where {count} were expected")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a level is not finite")
    if vref <= 0:
        raise MeasurementError("reference must be positive")
    ideal_lsb = vref / count
    span = levels[-1] - levels[0]
    if span <= 0:
        raise MeasurementError("full scale is not above zero scale")
    dnl, inl = transfer_errors(levels)
    worst_dnl = int(np.argmin(dnl))
    worst_inl = int(np.argmax(np.abs(inl)))
    return {
        "dnl_min_lsb": float(dnl[worst_dnl]),
        "dnl_min_code": worst_dnl + 1,
        "dnl_max_lsb": float(np.max(dnl)),
        "inl_abs_max_lsb": float(abs(inl[worst_inl])),
        "inl_worst_code": worst_inl,
        "zero_error_lsb": float(levels[0] / ideal_lsb),
        "fullscale_error_lsb": float((levels[-1] - (count - 1) * ideal_lsb) / ideal_lsb),
    }


def main():
    folder = run_dir()
    params = read_params(os.path.join(folder, "linearity.params"))
    (vref,) = require(params, "vref")
    levels, drift = run_levels(folder)
    save_levels(folder, levels)
    figures = analyse(levels, vref)
    figures["drift_max_lsb"] = float(np.max(drift) / (vref / 1024))
    print_figures(figures)


if __name__ == "__main__":
    main_guard(main)
