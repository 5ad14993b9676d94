"""Linearity at every code: the decoder through every code, then the analog core settled at each code.

The kit buffers between the decoder and the trees settle at a rail and hold no DC information, so
neither step simulates them; the function bench runs them with the whole channel. ngspice's dc sweep
solves every point of the core from a cold start (gmin stepping, about 2,400 iterations a point), so
a transient whose windows settle is the warm start here.
"""

import os
import shutil

import numpy as np

from ladder.linearity import STIMULUS, analyse, ramp_edges, save_levels
from ladder.ngspice import bench_tokens, render, run_ngspice
from ladder.probed import probed_agreement
from ladder.waveform import (MeasurementError, main_guard, print_figures, read_columns, read_params,
                             require, run_dir, sample_times, window_samples)

SELECTS = ["sa4", "sa3", "sa2", "sa1", "sa0", "sb3", "sb2", "sb1", "sb0",
           "sf5", "sf4", "sf3", "sf2", "sf1", "sf0"]
LOGIC_DECK = "benches/linearity_logic.sp"
LOGIC_STIMULUS = "benches/stimuli/logic.stim"
CORE_DECK = "benches/linearity_core.sp"
COSIM = "build/rtl/ladder_cosim.vvp"
RAIL_SHARE = 0.1
SELECT_EDGE = 2e-9
HOLD = 1.0

# ngspice restarts its step at a tenth of the gap to the next breakpoint. Breakpoints at the 2 ns
# select edges restarted every code at 0.1 ns. A mark this far ahead of each sample starts the next
# code at about 20 ns instead, and longer or shorter leads took more Newton iterations.
MARK_LEAD = 300e-9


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

    Level i starts at edges[i] with a 2 ns edge. The drives are behavioural sources, whose corners are
    no breakpoints. A marker source alone sets the breakpoints: one at each window's sample time and
    one MARK_LEAD before it.
    """
    if levels.shape[0] + 1 != len(edges):
        raise MeasurementError(f"{levels.shape[0]} codes for {len(edges)} window edges")
    if edges[-1] >= HOLD:
        raise MeasurementError(f"the run outlasts the last drive point at {HOLD:g} s")
    lines = []
    for line, name in enumerate(SELECTS):
        column = levels[:, line]
        points = [(0.0, column[0])]
        for code in np.flatnonzero(np.diff(column)) + 1:
            points += [(edges[code], column[code - 1]), (edges[code] + SELECT_EDGE, column[code])]

        # pwl() in a behavioural source extrapolates past its last point, so the level is held to the end
        points.append((HOLD, column[-1]))
        text = ", ".join(f"{time:.9e}, {level:.6g}" for time, level in points)
        lines.append(f"bdrive_{name} {name} 0 v=pwl(time, {text})")

    samples = sample_times(edges)
    if np.any(samples - MARK_LEAD <= np.asarray(edges[:-1]) + SELECT_EDGE):
        raise MeasurementError(f"a window leaves no room for a mark {MARK_LEAD * 1e9:.0f} ns ahead of its sample")
    marks = np.sort(np.concatenate([samples - MARK_LEAD, samples]))
    text = " ".join(f"{time:.9e} {index % 2}" for index, time in enumerate(marks))
    lines += [f"vmark mark 0 pwl(0 0 {text})", "rmark mark 0 1k"]
    return "\n".join(lines) + "\n"


PROBES = ["v(vref)", "v(xcore.in_a)", "v(xcore.in_b)", "v(xcore.fa)", "v(xcore.fb)", "v(xcore.in_o)", "v(out)"]


def transistor_sweep(folder, root):
    """Both steps in the run folder. Returns the settled output, its figures and the probes at every code."""
    tokens = bench_tokens(folder, root, {"$PROBES": " ".join(PROBES)})
    logic_edges = ramp_edges(LOGIC_STIMULUS)
    edges = ramp_edges(STIMULUS)

    # decoder through every code, on its own copy of the compiled decoder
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
    folder = run_dir()
    output, vref, figures, probes = transistor_sweep(folder, os.getcwd())
    figures["model_inl_difference_lsb"] = probed_agreement(folder, output, probes)
    print_figures(figures)


if __name__ == "__main__":
    main_guard(main)
