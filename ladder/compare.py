"""Largest move of any code's settled level between two linearity runs."""

import sys

import numpy as np

from ladder.linearity import load_levels
from ladder.waveform import MeasurementError, main_guard, print_figures


def largest_move(first, second, vref=1.2):
    """Largest difference of two runs' levels at any code, in ideal LSB, and the code."""
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != second.shape:
        raise MeasurementError("the runs hold different numbers of codes")
    moves = np.abs(first - second) / (vref / 1024)
    code = int(np.argmax(moves))
    return float(moves[code]), code


def main():
    if len(sys.argv) != 3:
        raise MeasurementError("usage: python3 -m ladder.compare RUN_FOLDER RUN_FOLDER")
    move, code = largest_move(load_levels(sys.argv[1]), load_levels(sys.argv[2]))
    print_figures({"code_move_max_lsb": move, "code_move_worst_code": code})


if __name__ == "__main__":
    main_guard(main)
