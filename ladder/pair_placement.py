"""Input offset that a linear threshold gradient leaves in the buffer's drawn input pair.

    python3 -m ladder.pair_placement [build/layout/buffer_placement.txt]
"""

import sys

import numpy as np

from ladder.placement import placement_lines
from ladder.waveform import MeasurementError, main_guard, print_figures

DEFAULT_PLACEMENT = "build/layout/buffer_placement.txt"
SIDES = ("xm1", "xm2")
# threshold gradient, uV per um (1 mV/mm)
GRADIENT = 1.0
# An offset below this many uV at 1 uV/um is rounding in the placement file, not a residual.
ROUNDING_UV = 1e-6


def read_placement(path):
    """Read the finger lines that layout/buffer.tcl writes: name, device (xm1, xm2 or dummy), x and y in um.

    Returns a dict from device to an (n, 2) array of finger centres.
    """
    fingers = {"xm1": [], "xm2": [], "dummy": []}
    names = set()
    for where, line, fields in placement_lines(path):
        if len(fields) != 4 or fields[1] not in fingers:
            raise MeasurementError(f"{where}: not a finger line: {line}")
        if fields[0] in names:
            raise MeasurementError(f"{where}: finger {fields[0]} is listed twice")
        names.add(fields[0])
        try:
            place = (float(fields[2]), float(fields[3]))
        except ValueError as error:
            raise MeasurementError(f"{where}: {error}") from error
        if not all(np.isfinite(place)):
            raise MeasurementError(f"{where}: a coordinate is not finite")
        fingers[fields[1]].append(place)
    count = len(fingers["xm1"])
    if count == 0 or len(fingers["xm2"]) != count:
        raise MeasurementError(f"{path}: {count} fingers of xm1 and {len(fingers['xm2'])} of xm2, "
                               "where both sides need the same number")
    every = fingers["xm1"] + fingers["xm2"] + fingers["dummy"]
    if len(set(every)) != len(every):
        raise MeasurementError(f"{path}: two fingers share a place")
    return {device: np.array(places, dtype=float).reshape(-1, 2) for device, places in fingers.items()}


def side_by_side(placement):
    """The same active finger places, xm1 on the left half and xm2 on the right (ties broken along y)."""
    places = np.concatenate([placement["xm1"], placement["xm2"]])
    order = np.lexsort((places[:, 1], places[:, 0]))
    half = len(places) // 2
    return {"xm1": places[order[:half]], "xm2": places[order[half:]], "dummy": placement["dummy"]}


def gradient_offset_uv(placement, axis, gradient=GRADIENT):
    """Input offset in uV when the threshold grows by `gradient` uV per um along `axis` (0 for x, 1 for y).

    Equal fingers carry equal transconductance, so the offset is the gradient times the distance
    between the two sides' finger centroids.
    """
    return gradient * float(np.mean(placement["xm1"][:, axis]) - np.mean(placement["xm2"][:, axis]))


def gradient_report(placement, gradient=GRADIENT):
    """Offsets of the drawn pair and of a side-by-side pair along x and y, and their ratio where the drawn one is not zero."""
    if gradient <= 0:
        raise MeasurementError("the gradient must be positive")
    plain = side_by_side(placement)
    figures, cancelled = {}, []
    for axis, name in ((0, "x"), (1, "y")):
        drawn = abs(gradient_offset_uv(placement, axis, gradient))
        side = abs(gradient_offset_uv(plain, axis, gradient))
        figures[f"drawn_{name}_uv"] = drawn
        figures[f"side_by_side_{name}_uv"] = side
        if drawn > ROUNDING_UV * gradient:
            figures[f"ratio_{name}"] = side / drawn
        else:
            cancelled.append(name)
    if figures["side_by_side_x_uv"] <= ROUNDING_UV * gradient:
        raise MeasurementError("a side-by-side pair shows no offset along x, so the fingers were not read apart")
    return figures, cancelled


def main():
    arguments = sys.argv[1:]
    if len(arguments) > 1 or (arguments and arguments[0].startswith("-")):
        raise MeasurementError("usage: python3 -m ladder.pair_placement [PLACEMENT]")
    path = arguments[0] if arguments else DEFAULT_PLACEMENT
    placement = read_placement(path)
    figures, cancelled = gradient_report(placement)
    print(f"# {path}: {len(placement['xm1'])} fingers a side, {len(placement['dummy'])} dummies, "
          f"threshold gradient {GRADIENT:g} uV/um")
    print_figures(figures)
    for name in cancelled:
        print(f"# along {name} the drawn centroids coincide, so a linear gradient leaves no offset and the ratio is unbounded")


if __name__ == "__main__":
    main_guard(main)
