"""Linearity at every code: the decoder's logic through every code, then the analog core at each code.

The first step runs the channel's logic (kit buffers, bridges and the decoder in Icarus) through every
code and reads each select line at the end of its window. The second step drives the core's select pins
through kit buffers at those levels, code after code, and reads the settled output at the end of each
window. ngspice's dc sweep solves every point from a cold start here, at about 2500 iterations a point
for the core, so a transient is the only warm start that it offers.
"""

import os
import re
import shutil
import subprocess

import numpy as np

from ladder.linearity import STIMULUS, analyse, ramp_edges, save_levels
from ladder.waveform import (MeasurementError, main_guard, print_figures, read_columns, read_params,
                             require, run_dir, window_samples)

SELECTS = ["sa4", "sa3", "sa2", "sa1", "sa0", "sb3", "sb2", "sb1", "sb0",
           "sf5", "sf4", "sf3", "sf2", "sf1", "sf0"]
LOGIC_DECK = "benches/linearity_logic.sp"
LOGIC_STIMULUS = "benches/stimuli/logic.stim"
CORE_DECK = "benches/linearity_core.sp"
COSIM = "build/rtl/ladder_cosim.vvp"
RAIL_SHARE = 0.1
SELECT_EDGE = 2e-9

# ngspice words that void a run even where it exits with status 0
FATAL = re.compile(r"^error|simulation\(s\) aborted|timestep too small|time reversal|no convergence",
                   re.IGNORECASE | re.MULTILINE)


def render(path, tokens, seen=()):
    """A deck's text with its tokens replaced and every `.include $ROOT/...` written inline."""
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("$ROOT/"):
            inner = os.path.join(tokens["$ROOT"], fields[1][len("$ROOT/"):])
            lines.append(render(inner, tokens, seen + (path,)).rstrip("\n"))
            continue
        for token, value in tokens.items():
            line = line.replace(token, value)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    """Write a deck into the run folder and run it there. Any failure is an error of the run."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    try:
        with open(log, errors="replace") as handle:
            output = handle.read()
    except OSError as error:
        raise MeasurementError(f"ngspice wrote no log for {name}: {error}") from error
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with status {result.returncode} on {name}, see {log}")
    fatal = FATAL.search(output)
    if fatal:
        raise MeasurementError(f"ngspice reported '{fatal.group(0)}' on {name}, see {log}")


def select_levels(table, edges, vddl):
    """Select levels at the end of every code window, checked against the rails.

    A level more than a tenth of the logic rail away from both rails is an error of the run.
    Returns the levels (codes by lines) and the largest distance from a rail as a share of the rail.
    """
    if table.shape[1] != 1 + len(SELECTS):
        raise MeasurementError(f"{table.shape[1]} columns where {1 + len(SELECTS)} were expected")
    levels = np.column_stack([window_samples(table[:, 0], table[:, 1 + line], edges)[0]
                              for line in range(len(SELECTS))])
    margin = np.minimum(np.abs(levels), np.abs(vddl - levels)) / vddl
    bad = np.argwhere(margin > RAIL_SHARE)
    if bad.size:
        code, line = bad[0]
        raise MeasurementError(f"{SELECTS[line]} sits at {levels[code, line]:.4g} V at code {code}, "
                               f"more than {RAIL_SHARE:.0%} from a rail ({len(bad)} such levels)")
    return levels, float(np.max(margin))


def select_sources(levels, edges):
    """Netlist lines that hold each select pin at its level through every code window.

    Level i starts at edges[i] with a 2 ns edge and drives a kit buffer through 1 kohm.
    """
    if levels.shape[0] + 1 != len(edges):
        raise MeasurementError(f"{levels.shape[0]} codes for {len(edges)} window edges")
    lines = []
    for line, name in enumerate(SELECTS):
        column = levels[:, line]
        points = [(0.0, column[0])]
        for code in np.flatnonzero(np.diff(column)) + 1:
            points += [(edges[code], column[code - 1]), (edges[code] + SELECT_EDGE, column[code])]
        text = " ".join(f"{time:.9e} {level:.6g}" for time, level in points)
        lines += [f"vdrive_{name} drive_{name} 0 pwl({text})",
                  f"rdrive_{name} drive_{name} in_{name} 1k",
                  f"xdrive_{name} in_{name} 0 0 vddl vddl {name} sky130_fd_sc_hd__buf_2"]
    return "\n".join(lines) + "\n"


PROBES = ["v(vref)", "v(xcore.in_a)", "v(xcore.in_b)", "v(xcore.fa)", "v(xcore.fb)", "v(xcore.in_o)", "v(out)"]


def bench_tokens(folder, root):
    tokens = {"$SIGNOFF_HEADER": os.environ.get("SIGNOFF_HEADER", ""),
              "$SIGNOFF_NETLIST": os.environ.get("SIGNOFF_NETLIST", ""),
              "$SIGNOFF_DIR": folder, "$ROOT": root, "$PROBES": " ".join(PROBES)}
    for token in ("$SIGNOFF_HEADER", "$SIGNOFF_NETLIST"):
        if not tokens[token]:
            raise MeasurementError(f"{token[1:]} is not set")
    return tokens


def transistor_sweep(folder, root):
    """Both steps in the run folder. Returns the settled output, its figures and the probes at every code."""
    tokens = bench_tokens(folder, root)
    logic_edges = ramp_edges(LOGIC_STIMULUS)
    edges = ramp_edges(STIMULUS)

    # logic through every code, with its own copy of the decoder as in the plain channel benches
    cosim = os.path.join(folder, "ladder_cosim.vvp")
    shutil.copyfile(os.path.join(root, COSIM), cosim)
    run_ngspice(folder, "logic", render(LOGIC_DECK, tokens).replace(os.path.join(root, COSIM), cosim))
    (vddl,) = require(read_params(os.path.join(folder, "logic.params")), "vddl")
    levels, rail_share = select_levels(
        read_columns(os.path.join(folder, "logic.data"), 1 + len(SELECTS)), logic_edges, vddl)

    # core at every code
    with open(os.path.join(folder, "selects.inc"), "w") as handle:
        handle.write(select_sources(levels, edges))
    run_ngspice(folder, "core", render(CORE_DECK, tokens))
    vref, zero_op = require(read_params(os.path.join(folder, "core.params")), "vref", "zero_op")
    table = read_columns(os.path.join(folder, "core.data"), 5)
    output, drift = window_samples(table[:, 0], table[:, 1], edges)
    save_levels(folder, output)
    probe_table = read_columns(os.path.join(folder, "probes.data"), 1 + len(PROBES))
    probes = {name: window_samples(probe_table[:, 0], probe_table[:, 1 + column], edges)[0]
              for column, name in enumerate(PROBES)}

    lsb = vref / 1024
    figures = analyse(output, vref)
    figures["drift_max_lsb"] = float(np.max(drift) / lsb)
    figures["zero_op_diff_lsb"] = float((output[0] - zero_op) / lsb)
    figures["select_rail_share_max"] = rail_share
    figures.update(zip(["iba_ua", "ibb_ua", "ibo_ua"], (1e6 * np.min(table[:, 2:], axis=0)).tolist()))
    return output, vref, figures, probes


def main():
    # The model's comparison imports this module, so it is imported here.
    from ladder.agreement import probed_agreement

    folder = run_dir()
    output, vref, figures, probes = transistor_sweep(folder, os.getcwd())
    figures["model_inl_difference_lsb"] = probed_agreement(folder, output, probes)
    print_figures(figures)


if __name__ == "__main__":
    main_guard(main)
