"""Tap errors of a string against its endpoint fit, simulated, or for the first string from its placement under a gradient.

    python3 -m ladder.placement [build/layout/string1_placement.txt]
    python3 -m ladder.placement --taps [string1|string2]     (post script of the string benches)
"""

import os
import re
import sys

import numpy as np

from ladder.waveform import MeasurementError, main_guard, print_figures, run_dir

LSB = 1.2 / 1024
TAPS = 33
STRING_UNITS = 32
FOOT_UNITS = 8
GRADIENT = 1e-3
DEFAULT_PLACEMENT = "build/layout/string1_placement.txt"


def endpoint_errors(taps):
    """Each tap's distance from the straight line through the first and last tap, in volts."""
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or taps.size != TAPS:
        raise MeasurementError(f"{taps.size} tap voltages where {TAPS} were expected")
    if not np.all(np.isfinite(taps)):
        raise MeasurementError("a tap voltage is not finite")
    if taps[-1] <= taps[0]:
        raise MeasurementError("the top tap does not lie above the bottom tap")
    line = taps[0] + (taps[-1] - taps[0]) * np.arange(TAPS) / (TAPS - 1)
    return taps - line


def tap_error_lsb(taps):
    """Largest tap error against the endpoint fit, in LSB of 1.2 V / 1024."""
    return float(np.max(np.abs(endpoint_errors(taps)))) / LSB


def read_taps(path):
    """Read the `v(tK) = value` (or `v(fK)`) lines that the string decks print, one for each of taps 0 to 32."""
    pattern = re.compile(r"^v\([tf](\d+)\)\s*=\s*(\S+)$", re.IGNORECASE)
    values = {}
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        match = pattern.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a tap voltage: {line}")
        index = int(match.group(1))
        if index >= TAPS or index in values:
            raise MeasurementError(f"{path}:{number}: tap {index} is out of range or repeated")
        try:
            values[index] = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    missing = [index for index in range(TAPS) if index not in values]
    if missing:
        raise MeasurementError(f"{path}: no voltage for taps " + ", ".join(str(index) for index in missing))
    return np.array([values[index] for index in range(TAPS)])


# placement

def placement_lines(path):
    """Each line of a placement file that is neither blank nor a comment, as (place, line, fields)."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if line and not line.startswith("#"):
            yield f"{path}:{number}", line, line.split()


def read_placement(path):
    """Read the placement that layout/string1.tcl writes.

    Returns the array's rows and columns, its pitch in um, and the (row, column) of string units
    0 to 31 and of the eight foot units.
    """
    shape = pitch = None
    places = {"unit": {}, "foot": {}}
    for where, line, fields in placement_lines(path):
        try:
            if fields[0] == "pitch_um" and len(fields) == 3:
                pitch = (float(fields[1]), float(fields[2]))
                continue
            if fields[0] == "array" and len(fields) == 3:
                shape = (int(fields[1]), int(fields[2]))
                continue
            match = re.fullmatch(r"(unit|foot)(\d+)", fields[0])
            if not match or len(fields) != 3:
                raise MeasurementError(f"{where}: not a placement line: {line}")
            kind, index = match.group(1), int(match.group(2))
            place = (int(fields[1]), int(fields[2]))
        except ValueError as error:
            raise MeasurementError(f"{where}: {error}") from error
        if index in places[kind]:
            raise MeasurementError(f"{where}: {kind}{index} is placed twice")
        places[kind][index] = place
    if shape is None or pitch is None:
        raise MeasurementError(f"{path}: the array size or pitch is missing")
    rows, columns = shape
    string = [places["unit"].get(index) for index in range(STRING_UNITS)]
    foot = [places["foot"].get(index) for index in range(FOOT_UNITS)]
    if None in string or None in foot or len(places["unit"]) != STRING_UNITS or len(places["foot"]) != FOOT_UNITS:
        raise MeasurementError(f"{path}: units 0 to {STRING_UNITS - 1} and foot units 0 to {FOOT_UNITS - 1} "
                               "must each be placed once")
    every = string + foot
    if len(set(every)) != len(every):
        raise MeasurementError(f"{path}: two units share a place")
    if any(not (0 <= row < rows and 0 <= column < columns) for row, column in every):
        raise MeasurementError(f"{path}: a unit lies outside the {rows} x {columns} array")
    if rows * columns != len(every):
        raise MeasurementError(f"{path}: {len(every)} units do not fill the {rows} x {columns} array")
    return {"shape": shape, "pitch_um": pitch, "string": string, "foot": foot}


def row_order(placement):
    """The same places, with the string filling them row by row from the bottom left."""
    plain = dict(placement)
    plain["string"] = sorted(placement["string"])
    return plain


def gradient_tap_errors(placement, axis, gradient=GRADIENT):
    """Tap errors in LSB against the endpoint fit when each unit's resistance grows by `gradient`
    per pitch along `axis` (0 for rows, along y; 1 for columns, along x) from the array centre."""
    centre = (placement["shape"][axis] - 1) / 2
    string = np.array([1 + gradient * (place[axis] - centre) for place in placement["string"]])
    foot = 1 / np.sum([1 / (1 + gradient * (place[axis] - centre)) for place in placement["foot"]])
    nodes = foot + np.concatenate(([0.0], np.cumsum(string)))
    taps = 1.2 * nodes / nodes[-1]
    return endpoint_errors(taps) / LSB


def worst(errors):
    index = int(np.argmax(np.abs(errors)))
    return abs(float(errors[index])), index


def gradient_report(placement, gradient=GRADIENT):
    """Worst tap error under a gradient along x and along y, drawn and in plain row order, and their ratios."""
    figures = {}
    plain = row_order(placement)
    for axis, name in ((1, "x"), (0, "y")):
        drawn, drawn_tap = worst(gradient_tap_errors(placement, axis, gradient))
        rows, rows_tap = worst(gradient_tap_errors(plain, axis, gradient))
        # The array has an even side and no unit on its centre, so a placement that shows no residual
        # means that the gradient never reached the units.
        if drawn < 1e-9 or rows < 1e-9:
            raise MeasurementError(f"a gradient along {name} leaves no tap error, which this array cannot give")
        figures[f"shuffle_{name}_lsb"] = drawn
        figures[f"shuffle_{name}_tap"] = drawn_tap
        figures[f"row_{name}_lsb"] = rows
        figures[f"row_{name}_tap"] = rows_tap
        figures[f"ratio_{name}"] = rows / drawn
    return figures


def main():
    arguments = sys.argv[1:]
    if arguments[:1] == ["--taps"] and len(arguments) <= 2:
        string = arguments[1] if len(arguments) == 2 else "string1"
        if string not in ("string1", "string2"):
            raise MeasurementError(f"no tap file is written for {string}")
        taps = read_taps(os.path.join(run_dir(), f"{string}.taps"))
        print_figures({"tap_error_lsb": tap_error_lsb(taps)})
        return
    if len(arguments) > 1 or (arguments and arguments[0].startswith("-")):
        raise MeasurementError("usage: python3 -m ladder.placement [PLACEMENT] | --taps [string1|string2]")
    path = arguments[0] if arguments else DEFAULT_PLACEMENT
    placement = read_placement(path)
    print(f"# {path}, gradient {GRADIENT:g} of a unit per pitch")
    print_figures(gradient_report(placement))


if __name__ == "__main__":
    main_guard(main)
