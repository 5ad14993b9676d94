"""Reading ngspice output and sampling a clocked staircase."""

import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    """Raised when a bench's output cannot give a figure."""


def read_columns(path, columns):
    """Read a wrdata file written with wr_singlescale: time first, then one column a vector."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasurementError(f"{path} holds no data")
    data = []
    for number, row in enumerate(rows, 1):
        if len(row) != columns:
            raise MeasurementError(f"{path}:{number}: {len(row)} columns where {columns} were expected")
        try:
            data.append([float(field) for field in row])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    table = np.array(data)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return table


def read_params(path):
    """Read the `key value ...` lines a deck writes next to its data."""
    params = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) < 2:
                    raise MeasurementError(f"{path}:{number}: no value for {fields[0]}")
                try:
                    values = [float(field) for field in fields[1:]]
                except ValueError as error:
                    raise MeasurementError(f"{path}:{number}: {error}") from error
                params[fields[0].lower()] = values if len(values) > 1 else values[0]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    return params


def read_named(path):
    """Read wrdata rows written with wr_vecnames, by vector name, one array element a row.

    Appended runs repeat the header line, and every header must name the same vectors. The first
    column is the plot's scale and is dropped.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    names = None
    rows = []
    for number, fields in enumerate(lines, 1):
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if names is not None and fields != names:
                raise MeasurementError(f"{path}:{number}: a header that differs from the first") from None
            names = fields
            continue
        if names is None:
            raise MeasurementError(f"{path}:{number}: data before any header")
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns where {len(names)} were named")
    if names is None or not rows:
        raise MeasurementError(f"{path} holds no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name.lower(): table[:, column] for column, name in enumerate(names) if column > 0}


def parse_number(text, where, kind=float):
    """A finite number from a report's text, or a MeasurementError that names where it was."""
    try:
        value = kind(text)
    except ValueError as error:
        raise MeasurementError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text!r} is not finite")
    return value


def require(params, *keys):
    missing = [key for key in keys if key not in params]
    if missing:
        raise MeasurementError("missing parameter: " + ", ".join(missing))
    return [params[key] for key in keys]


def sample_times(edges):
    """Where each window of a clocked staircase is read: 10 ns before it closes, or 1 % of a short window."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("window edges must rise")
    return edges[1:] - np.minimum(10e-9, 0.01 * np.diff(edges))


def window_samples(time, value, edges, tail=0.2):
    """End-of-window samples of a clocked staircase whose window i runs from edges[i] to edges[i + 1].

    Returns the value at each window's sample time and, for each window, the largest distance
    from that value over the window's last `tail` share, which shows an unsettled sample.
    """
    ends = sample_times(edges)
    edges = np.asarray(edges, dtype=float)
    lengths = np.diff(edges)
    if ends[-1] > time[-1] + 1e-15 or edges[0] < time[0]:
        raise MeasurementError(f"the run ends at {time[-1]:.6g} s, before the last window at {ends[-1]:.6g} s")
    samples = np.interp(ends, time, value)
    starts = ends - tail * lengths
    left = np.searchsorted(time, starts, side="left")
    right = np.searchsorted(time, ends, side="right")
    drift = np.empty(samples.size)
    for index in range(samples.size):
        inside = value[left[index]:right[index]]
        edge = np.interp(starts[index], time, value)
        drift[index] = max(abs(edge - samples[index]), float(np.max(np.abs(inside - samples[index]), initial=0.0)))
    return samples, drift


def print_figures(figures):
    for name, number in figures.items():
        if not math.isfinite(number):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {number:.6g}")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return folder


def main_guard(function):
    """Run a post script, turning a measurement error into a message and exit status 1."""
    try:
        function()
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
