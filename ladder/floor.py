"""The output buffer at code 0 on its transistors, for the model floor's test case."""

import argparse
import datetime
import json
import os
import re
import sys

import numpy as np

from ladder.characterise import LOW_INPUTS, SEGMENTS, blocks_circuit
from ladder.ngspice import run_ngspice
from ladder.waveform import MeasurementError, main_guard, read_named
from ladder.yield_sweep import load_characterisation

# offset sums in front of the output buffer: first, last and step (V)
SUM_SWEEP = (-8e-3, 1e-3, 0.1e-3)
SWEEP = "floor.data"


def floor_deck(header, netlist):
    """The characterisation's circuit at code 0: A on tap 0, B on tap 1, the output buffer on A.

    The output buffer's input source becomes the offset sum, in series from A's output. Only source
    references change, so every device keeps the mismatch draw it had in the characterisation.
    """
    tokens = {"$SIGNOFF_HEADER": header, "$SIGNOFF_NETLIST": netlist}
    low, high, step = SUM_SWEEP
    lines = blocks_circuit(tokens, "kastel-ladder output buffer at code 0 against the offset sum",
                           references=("t0", "t1", "outa"))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vino {low:.6g} {high + step / 2:.6g} {step:.6g}",
              f"wrdata {SWEEP} v(t0) v(outa) v(ino) v(outo)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spice_init(folder):
    """The run's `spice` folder, which holds the .spiceinit that the sample's decks ran with."""
    here = os.path.abspath(folder)
    while True:
        if os.path.isfile(os.path.join(here, "spice", ".spiceinit")):
            return os.path.join(here, "spice")
        parent = os.path.dirname(here)
        if parent == here:
            raise MeasurementError(f"no spice/.spiceinit above {folder}")
        here = parent


def zero_input_outputs(folder):
    """Each buffer's output at zero input, from the characterisation's own points."""
    table = read_named(os.path.join(folder, "buffers.data"))
    row = SEGMENTS + LOW_INPUTS.index(0.0)
    if len(table["v(ina)"]) != SEGMENTS + len(LOW_INPUTS) or abs(table["v(ino)"][row]) > 1e-12:
        raise MeasurementError(f"{folder}/buffers.data does not hold the points near ground")
    return {name: float(table[f"v(out{name})"][row]) for name in "abo"}


def sweep_sample(folder, work):
    """Code 0 of one characterised sample against the offset sum, with the sample's own parameters."""
    record = load_characterisation(folder)
    name = os.path.basename(os.path.normpath(folder))
    match = re.fullmatch(r"(\w+?)_sample_(\d+)", name)
    if not match:
        raise MeasurementError(f"{folder} is not a sample folder of the short model bench")

    os.makedirs(work, exist_ok=True)
    if os.path.exists(os.path.join(work, SWEEP)):
        os.remove(os.path.join(work, SWEEP))

    # Without the run's .spiceinit ngspice reads the kit's mismatch parameters differently, and the
    # buffers would not be the characterised ones.
    os.environ["SPICE_USERINIT_DIR"] = spice_init(folder)
    deck = floor_deck(os.path.join(os.path.abspath(folder), "header.spice"),
                      os.path.join(os.path.abspath(folder), "cells.spice"))
    run_ngspice(os.path.abspath(work), "floor", deck)
    table = read_named(os.path.join(work, SWEEP))
    return {"corner": match.group(1), "sample": int(match.group(2)),
            "channel": record["channel"],
            "zero_input_outputs": zero_input_outputs(folder),
            "tap0": float(table["v(t0)"][0]),
            "offset_sum": np.round(table["v(ino)"] - table["v(outa)"], 9).tolist(),
            "output_a": table["v(outa)"].tolist(),
            "input_o": table["v(ino)"].tolist(),
            "output_o": table["v(outo)"].tolist()}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ladder.floor",
                                     description="The output buffer at code 0 against the offset sum, on the "
                                                 "transistors of short model bench samples.")
    parser.add_argument("samples", nargs="+", help="sample folders of a short model bench run")
    parser.add_argument("--out", required=True, help="case file to write (JSON)")
    parser.add_argument("--work", default=os.path.join("build", "floor"), help="folder for the decks")
    args = parser.parse_args()
    entries = [sweep_sample(folder, os.path.join(args.work, os.path.basename(os.path.normpath(folder))))
               for folder in args.samples]
    case = {"generated": f"by `python3 -m ladder.floor {' '.join(sys.argv[1:])}` on {datetime.date.today()}, "
                         "do not edit",
            "entries": entries}
    with open(args.out, "w") as handle:
        json.dump(case, handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    main_guard(main)
