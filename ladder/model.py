"""The channel's Verilog-A model, run in ngspice at every code for many parameter sets at once."""

import argparse
import json
import math
import os
import re

import numpy as np

from ladder.linearity import analyse
from ladder.ngspice import run_ngspice
from ladder.waveform import MeasurementError, main_guard, print_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "ladder.osdi")
MODULE = "ladder_model"
CODES = 1024
BUFFERS = ("a", "b", "o")
BUFFER_KEYS = ("offset", "gain", "floor", "knee", "tail", "tail_width")
FLOOR_KEYS = ("floor", "knee", "tail", "tail_width")
SCALARS = ("vref", "rsource", "rstring")
TABLES = ("taps1", "taps2")
RAW = "model.raw"

# Each code lands on a step of the model's output, which the Jacobian does not see, so the first
# Newton pass at a new code still holds the previous code's output. The default reltol of 1e-3 would
# accept that, one code late at the top of the range. These tolerances force the pass that settles it.
OPTIONS = ".options reltol=1e-10 vntol=1e-15 abstol=1e-18"


def ideal_parameters(vref=1.2, rsource=100.0, rstring=150e3, knee=1e-4):
    """Ideal taps with the R/8 foot, ideal fine fractions and ideal buffers with a plain knee at ground."""
    return {
        "vref": vref,
        "rsource": rsource,
        "rstring": rstring,
        "taps1": [(0.125 + k) / 32.125 for k in range(32)] + [1.0],
        "taps2": [k / 32 for k in range(33)],
        "buffers": {name: {"offset": 0.0, "gain": 0.0, "floor": 0.0, "knee": knee, "tail": 0.0, "tail_width": 0.0}
                    for name in BUFFERS},
    }


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise MeasurementError(f"{where} is not finite")
    return float(value)


def check_parameters(params):
    """Raise MeasurementError unless params is a complete, finite set of channel parameters."""
    if not isinstance(params, dict):
        raise MeasurementError("channel parameters are not a mapping")
    for key in SCALARS + TABLES + ("buffers",):
        if key not in params:
            raise MeasurementError(f"channel parameter {key} is missing")
    for key in SCALARS:
        _number(params[key], key)
    if params["vref"] <= 0 or params["rstring"] <= 0 or params["rsource"] < 0:
        raise MeasurementError("vref and rstring must be positive and rsource not negative")

    for key in TABLES:
        table = params[key]
        if not isinstance(table, (list, tuple)) or len(table) != 33:
            raise MeasurementError(f"{key} must hold 33 fractions")
        for index, value in enumerate(table):
            _number(value, f"{key}[{index}]")
    if abs(params["taps1"][32] - 1) > 1e-9:
        raise MeasurementError(f"taps1 ends at {params['taps1'][32]!r}, not at 1")
    if abs(params["taps2"][0]) > 1e-9 or abs(params["taps2"][32] - 1) > 1e-9:
        raise MeasurementError("taps2 must run from 0 to 1")

    buffers = params["buffers"]
    if not isinstance(buffers, dict):
        raise MeasurementError("buffers is not a mapping")
    for name in BUFFERS:
        if not isinstance(buffers.get(name), dict):
            raise MeasurementError(f"buffer {name} is missing")
        for key in BUFFER_KEYS:
            if key not in buffers[name]:
                raise MeasurementError(f"buffer {name} has no {key}")
            _number(buffers[name][key], f"buffer {name} {key}")
        for key in FLOOR_KEYS:
            if buffers[name][key] < 0:
                raise MeasurementError(f"buffer {name} has a negative {key}")

        # the model's fixed-point passes for the floor need this to converge within their count
        if buffers[name]["tail"] > buffers[name]["knee"]:
            raise MeasurementError(f"buffer {name} has a tail above its knee")


def model_card(name, params):
    """The `.model` card of one parameter set, eight values a line."""
    check_parameters(params)
    values = [(key, params[key]) for key in SCALARS]
    values += [(f"t{k}", params["taps1"][k]) for k in range(32)]
    values += [(f"f{k}", params["taps2"][k]) for k in range(1, 32)]
    values += [(f"{key}_{buffer}", params["buffers"][buffer][key]) for buffer in BUFFERS for key in BUFFER_KEYS]
    words = [f"{key}={float(value)!r}" for key, value in values]
    lines = [f".model {name} {MODULE}"]
    lines += ["+ " + " ".join(words[start:start + 8]) for start in range(0, len(words), 8)]
    return "\n".join(lines)


def model_deck(params_list, osdi):
    """One deck: every parameter set as its own instance on one code source, swept over every code."""
    lines = ["* kastel-ladder channel model at every code", "vcode code 0 0", OPTIONS, ".save v(code)"]
    for index, params in enumerate(params_list):
        lines += [f"nchannel{index} code out{index} channel{index}", model_card(f"channel{index}", params),
                  f".save v(out{index})"]
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", f"dc vcode 0 {CODES - 1} 1",
              "set filetype=binary", f"write {RAW}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Vectors of an ngspice binary raw file with real data, by name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise MeasurementError(f"{path} is not a binary raw file")
    header = data[:mark].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[number + 1:] if len(row.split()) >= 3]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasurementError(f"{path} holds complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path} has no variable or point count") from error
    if len(names) != count:
        raise MeasurementError(f"{path} names {len(names)} variables of {count}")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasurementError(f"{path} holds {len(body)} bytes for {count} variables at {points} points")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}


def model_levels(vectors, instances, path=RAW):
    """The output of every instance at every code, checked against the sweep."""
    code = vectors.get("v(code)")
    if code is None or code.shape != (CODES,) or not np.array_equal(code, np.arange(CODES, dtype=float)):
        raise MeasurementError(f"{path} does not sweep the code through 0 to {CODES - 1}")
    levels = np.empty((instances, CODES))
    for index in range(instances):
        vector = vectors.get(f"v(out{index})")
        if vector is None:
            raise MeasurementError(f"{path} has no output of instance {index}")
        levels[index] = vector
    if not np.all(np.isfinite(levels)):
        raise MeasurementError(f"{path} holds an output that is not finite")
    return levels


def run_model(params_list, folder, osdi=None):
    """The model's output at every code, one row a parameter set, from one ngspice run in folder."""
    params_list = list(params_list)
    if not params_list:
        raise MeasurementError("no parameter sets to run")
    osdi = os.path.abspath(osdi or OSDI)
    if not os.path.isfile(osdi):
        raise MeasurementError(f"compiled model {osdi} does not exist")
    if re.search(r"\s", osdi):
        raise MeasurementError(f"compiled model path {osdi} holds white space")
    for params in params_list:
        check_parameters(params)
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    raw = os.path.join(folder, RAW)
    if os.path.exists(raw):
        os.remove(raw)
    run_ngspice(folder, "model", model_deck(params_list, osdi))
    return model_levels(read_raw(raw), len(params_list), raw)


def load_parameters(path):
    """Channel parameters from a JSON file, or the channel of a characterisation file."""
    try:
        with open(path) as handle:
            params = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if isinstance(params, dict) and "channel" in params:
        params = params["channel"]
    check_parameters(params)
    return params


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ladder.model",
                                     description="Linearity of the channel model on one parameter set.")
    parser.add_argument("params", help="channel parameters (JSON), or a characterisation file")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model", "run"), help="run folder")
    parser.add_argument("--osdi", default=None, help="compiled model")
    args = parser.parse_args()
    params = load_parameters(args.params)
    (levels,) = run_model([params], args.out, args.osdi)
    figures = analyse(levels, params["vref"])
    print_figures({key: figures[key] for key in
                   ("dnl_min_lsb", "inl_abs_max_lsb", "zero_error_lsb", "fullscale_error_lsb")})


if __name__ == "__main__":
    main_guard(main)
