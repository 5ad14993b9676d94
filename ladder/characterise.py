"""Block runs that give the channel model its parameters, and the spreads for the yield sweeps.

The first deck holds the channel's own blocks once: the drawn first string on the reference source,
the second string between two fixed levels, and the bias block feeding the three buffers with their
loads, solved at one input pair per segment. The second deck holds many separately instanced copies
(buffers at mid-scale and whole strings), each with its own mismatch draw, for the spreads.
"""

import json
import os

import numpy as np

from ladder.linearity import analyse
from ladder.model import run_model
from ladder.ngspice import bench_tokens, run_ngspice
from ladder.waveform import MeasurementError, main_guard, print_figures, read_named, run_dir

REFERENCE_SOURCE = 100.0
FOOT = 1 / 8
SEGMENTS = 32
STRING2_ENDS = (0.6, 0.6375)
BUFFER_COPIES = 64
STRING1_COPIES = 4
STRING2_COPIES = 8
CHARACTERISATION = "characterisation.json"

OPTIONS = ".options reltol=1e-6 vntol=1e-9 abstol=1e-13 klu"

# Inputs near ground, all three buffers at once, for each buffer's floor. The steps are fine where the
# knee lies for offsets up to about 1.5 mV either way.
LOW_INPUTS = (-8e-3, -4e-3, -2e-3, -1.5e-3, -1.25e-3, -1e-3, -0.75e-3, -0.5e-3, -0.25e-3, 0.0, 0.25e-3, 0.5e-3,
              0.75e-3, 1e-3, 1.25e-3, 1.5e-3, 2e-3, 3e-3, 4e-3, 6e-3)

# floor, knee, tail and tail width to start the fit from
FLOOR_STARTS = ((80e-6, 50e-6, 20e-6, 20e-3), (130e-6, 65e-6, 25e-6, 40e-3), (60e-6, 45e-6, 12e-6, 10e-3))
FLOOR_PASSES = 40

TAPS1 = [f"t{k}" for k in range(SEGMENTS)]
TAPS2 = [f"f{k}" for k in range(1, SEGMENTS)]


def ideal_fraction(tap):
    return (FOOT + tap) / (SEGMENTS + FOOT)


def code_taps(codes):
    """First-string taps of A and B and the fine tap at each code, as the decoder selects them."""
    codes = np.asarray(codes)
    coarse, fine = codes >> 5, codes & 31
    odd = coarse % 2 == 1
    return (np.where(odd, coarse + 1, coarse), np.where(odd, coarse, coarse + 1),
            np.where(odd, 32 - fine, fine))


def buffer_points(vref):
    """Input levels of A, B and the output buffer: one pair a segment, the output buffer midway."""
    points = []
    for segment in range(SEGMENTS):
        tap_a, tap_b, _ = (int(tap) for tap in code_taps(32 * segment))
        level_a, level_b = vref * ideal_fraction(tap_a), vref * ideal_fraction(tap_b)
        points.append((level_a, level_b, 0.5 * (level_a + level_b)))
    return points


def header_lines(tokens):
    return [f".include {tokens['$SIGNOFF_HEADER']}", f".include {tokens['$SIGNOFF_NETLIST']}"]


def blocks_circuit(tokens, title, references=("0", "0", "0")):
    """The first deck's circuit. Each buffer's input source sits on the node named in `references`."""
    taps1 = " ".join(TAPS1)
    taps2 = " ".join(TAPS2)
    loads = " ".join(f"load{k}" for k in range(1, SEGMENTS))
    reference_a, reference_b, reference_o = references
    return [title] + header_lines(tokens) + [
        "vdda vdda 0 {vdd}",
        "",
        "* first string on the reference source through the closed reference switch",
        "vreference reference 0 {vref}",
        f"rreference reference vref {REFERENCE_SOURCE:g}",
        "vddl vddl 0 {vddl}",
        "xenable vddl vddl vdda 0 pd pdb vref top 0 ladder_enable",
        f"xstring1 top {taps1} 0 ladder_string1",
        "",
        "* second string between two levels one coarse step apart",
        f"vfa f0 0 {STRING2_ENDS[0]}",
        f"vfb f32 0 {STRING2_ENDS[1]}",
        f"xstring2 f0 {taps2} f32 0 ladder_string2",
        "",
        "* bias and the three buffers in unity gain, A and B joined by a second string as in the core",
        "xbias vdda 0 vref sink_a sink_b sink_o 0 vdda buffer_pd buffer_pdb ladder_bias",
        "vsense_a ib_a sink_a dc 0",
        "vsense_b ib_b sink_b dc 0",
        "vsense_o ib_o sink_o dc 0",
        f"vina ina {reference_a} dc 0",
        f"vinb inb {reference_b} dc 0",
        f"vino ino {reference_o} dc 0",
        "xbuffer_a ina outa outa ib_a vdda 0 0 vdda ladder_buffer",
        "xbuffer_b inb outb outb ib_b vdda 0 0 vdda ladder_buffer",
        f"xload outa {loads} outb 0 ladder_string2",
        "xbuffer_o ino outo outo ib_o vdda 0 0 vdda ladder_buffer",
        "cload outo 0 5p",
        OPTIONS,
    ]


def blocks_deck(tokens, vref):
    lines = blocks_circuit(tokens, "kastel-ladder model parameters: the channel's blocks, one copy each") + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        "op",
        "wrdata strings.data v(top) i(vreference) " + " ".join(f"v({tap})" for tap in TAPS1)
        + " v(f0) " + " ".join(f"v({tap})" for tap in TAPS2) + " v(f32)",
    ]
    # the points near ground come last
    points = buffer_points(vref) + [(level, level, level) for level in LOW_INPUTS]
    for level_a, level_b, level_o in points:
        lines += [f"alter vina {level_a:.9g}", f"alter vinb {level_b:.9g}", f"alter vino {level_o:.9g}", "op",
                  "wrdata buffers.data v(ina) v(outa) v(inb) v(outb) v(ino) v(outo)"
                  " i(vsense_a) i(vsense_b) i(vsense_o)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spreads_deck(tokens, vref, sink):
    lines = ["kastel-ladder model spreads: separately instanced copies, each its own draw"] + header_lines(tokens) + [
        "vdda vdda 0 {vdd}",
        f"vmid mid 0 {vref / 2:.9g}",
        f"vtop top 0 {vref:.9g}",
        f"vlow low 0 {STRING2_ENDS[0]}",
        f"vhigh high 0 {STRING2_ENDS[1]}",
        "",
        "* buffers at mid-scale, each on a sink equal to the bias block's",
    ]
    for copy in range(BUFFER_COPIES):
        lines += [f"xbuffer{copy} mid out{copy} out{copy} bias{copy} vdda 0 0 vdda ladder_buffer",
                  f"ibias{copy} bias{copy} 0 {sink:.6g}"]
    lines += ["", "* whole first strings on an ideal reference"]
    for copy in range(STRING1_COPIES):
        taps = " ".join(f"s{copy}_{tap}" for tap in TAPS1)
        lines.append(f"xstring1_{copy} top {taps} 0 ladder_string1")
    lines += ["", "* whole second strings"]
    for copy in range(STRING2_COPIES):
        taps = " ".join(f"u{copy}_{tap}" for tap in TAPS2)
        lines.append(f"xstring2_{copy} low {taps} high 0 ladder_string2")
    saved = [f"v(out{copy})" for copy in range(BUFFER_COPIES)]
    saved += [f"v(s{copy}_{tap})" for copy in range(STRING1_COPIES) for tap in TAPS1]
    saved += [f"v(u{copy}_{tap})" for copy in range(STRING2_COPIES) for tap in TAPS2]
    lines += [OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "op",
              "wrdata spreads.data v(mid) v(top) v(low) v(high) " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hyperbola(x, knee):
    """Positive root of u - knee**2 / u = x."""
    return 0.5 * (x + np.sqrt(x ** 2 + 4 * knee ** 2))


def follower(lin, floor, knee, tail, tail_width):
    """The model's follower at its linear output `lin`, as model/ladder.va solves it."""
    lin = np.asarray(lin, dtype=float)
    rise = hyperbola(lin - floor, knee)
    last = 2 * rise
    for _ in range(FLOOR_PASSES):
        if not (tail > 0 and knee > 0 and np.any(np.abs(rise - last) > 1e-9 * rise)):
            break
        last = rise
        rise = hyperbola(lin - floor + tail * np.log1p(tail_width / rise), knee)
    return floor + rise


def linear_part(outputs, floor, knee, tail, tail_width):
    """The linear output that the follower turns into each of these outputs, all above the floor."""
    rise = np.asarray(outputs, dtype=float) - floor
    return floor + rise - knee ** 2 / rise - tail * np.log1p(tail_width / rise)


def least_squares(residuals, start, iterations=200):
    """Levenberg-Marquardt on a residual function of a few parameters, from one start."""
    params = np.array(start, dtype=float)
    current = residuals(params)
    cost = current @ current
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((current.size, params.size))
        for column in range(params.size):
            step = np.zeros(params.size)
            step[column] = 1e-6
            jacobian[:, column] = (residuals(params + step) - current) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        while damping < 1e12:
            trial = params - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
            values = residuals(trial)
            if np.all(np.isfinite(values)) and values @ values < cost:
                params, current, cost = trial, values, values @ values
                damping = max(damping / 5, 1e-12)
                break
            damping *= 5
        else:
            break
    return params, cost


def fit_buffer(inputs, outputs, low_inputs, low_outputs):
    """Offset, gain error and floor of a follower from its settled points and its points near ground.

    All six come from one least-squares fit over every point, started from the settled points' straight
    line and a few floor shapes. The fit works on the offset in millivolts and the gain error in parts
    per thousand, on the logarithms of the floor, knee and tail width so that they stay positive, and
    on the tail as a share of the knee, because the model's fixed-point passes need it no larger.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    low_inputs = np.asarray(low_inputs, dtype=float)
    low_outputs = np.asarray(low_outputs, dtype=float)
    if inputs.size < 2 or inputs.size != outputs.size or np.ptp(inputs) <= 0:
        raise MeasurementError("a buffer needs two or more distinct input levels")
    if low_inputs.size < 6 or low_inputs.size != low_outputs.size:
        raise MeasurementError("a buffer's floor needs six or more points near ground")
    if np.min(low_outputs) <= 0:
        raise MeasurementError(f"a buffer's output of {np.min(low_outputs):.3g} V near ground is not above ground")
    every_input = np.concatenate([low_inputs, inputs])
    every_output = np.concatenate([low_outputs, outputs])

    def unpack(params):
        floor, knee, tail_width = np.exp(params[[2, 3, 5]])
        tail = 0.5 * knee * (1 + np.tanh(params[4] / 2))
        return 1e-3 * params[0], 1e-3 * params[1], floor, knee, tail, tail_width

    def residuals(params):
        offset, gain, *floor = unpack(params)
        return 1e6 * (follower((1 + gain) * every_input + offset, *floor) - every_output)

    slope, offset = np.polyfit(inputs, outputs, 1)
    starts = [[1e3 * offset, 1e3 * (slope - 1), np.log(floor), np.log(knee), np.log(tail / (knee - tail)),
               np.log(tail_width)] for floor, knee, tail, tail_width in FLOOR_STARTS]
    params, cost = min((least_squares(residuals, start) for start in starts), key=lambda fit: fit[1])
    offset, gain, floor, knee, tail, tail_width = (float(value) for value in unpack(params))
    return {"offset": offset, "gain": gain, "floor": floor, "knee": knee, "tail": tail, "tail_width": tail_width,
            "fit_rms": 1e-6 * float(np.sqrt(cost / every_input.size))}


def channel_parameters(strings, buffers, vref):
    """Model parameters from the first deck's strings and buffer points (the points near ground last)."""
    node = float(strings["v(top)"][0])
    current = -float(strings["i(vreference)"][0])
    if node <= 0 or current <= 0:
        raise MeasurementError("the first string draws no current from the reference")
    if node >= vref:
        raise MeasurementError("the first string's top is not below the reference")
    taps1 = [float(strings[f"v({tap})"][0]) / node for tap in TAPS1] + [1.0]
    low, high = float(strings["v(f0)"][0]), float(strings["v(f32)"][0])
    taps2 = [0.0] + [(float(strings[f"v({tap})"][0]) - low) / (high - low) for tap in TAPS2] + [1.0]
    count = len(buffers["v(ina)"])
    if count != SEGMENTS + len(LOW_INPUTS):
        raise MeasurementError(f"{count} buffer points where {SEGMENTS + len(LOW_INPUTS)} were expected")
    fits = {}
    for name in "abo":
        inputs, outputs = buffers[f"v(in{name})"], buffers[f"v(out{name})"]
        fits[name] = fit_buffer(inputs[:SEGMENTS], outputs[:SEGMENTS], inputs[SEGMENTS:], outputs[SEGMENTS:])
    # The source's resistance and the reference switch's are one series resistance in the model.
    return {"vref": float(vref), "rsource": (vref - node) / current, "rstring": node / current,
            "taps1": taps1, "taps2": taps2, "buffers": fits}


def unit_spread(drops):
    """Relative sigma of units from their drops, copies by rows, each copy against its own mean.

    A single drop of zero is a finding (two taps wired together) and counts as a unit 100 % low.
    """
    drops = np.asarray(drops, dtype=float)
    if drops.ndim != 2 or drops.shape[1] < 2 or np.any(drops.mean(axis=1) <= 0):
        raise MeasurementError("unit drops must be given copies by units, each copy's mean positive")
    errors = drops / drops.mean(axis=1, keepdims=True) - 1
    return float(np.sqrt(np.sum(errors ** 2) / (drops.size - drops.shape[0])))


def spreads(table):
    mid = float(table["v(mid)"][0])
    offsets = np.array([table[f"v(out{copy})"][0] for copy in range(BUFFER_COPIES)]) - mid
    top, low, high = (float(table[name][0]) for name in ("v(top)", "v(low)", "v(high)"))
    string1 = np.array([[table[f"v(s{copy}_{tap})"][0] for tap in TAPS1] + [top]
                        for copy in range(STRING1_COPIES)])
    string2 = np.array([[low] + [table[f"v(u{copy}_{tap})"][0] for tap in TAPS2] + [high]
                        for copy in range(STRING2_COPIES)])
    return {"string1_unit_sigma": unit_spread(np.diff(string1, axis=1)),
            "string1_units": int(STRING1_COPIES * SEGMENTS),
            "string2_unit_sigma": unit_spread(np.diff(string2, axis=1)),
            "string2_units": int(STRING2_COPIES * SEGMENTS),
            "offset_mean_v": float(np.mean(offsets)),
            "offset_sigma_v": float(np.std(offsets, ddof=1)),
            "buffers": int(BUFFER_COPIES)}


def characterise(folder, tokens, vref, with_spreads=True):
    """Run the block decks in the run folder. Returns the characterisation and the sink currents."""
    for name in ("strings.data", "buffers.data", "spreads.data"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    run_ngspice(folder, "blocks", blocks_deck(tokens, vref))
    strings = read_named(os.path.join(folder, "strings.data"))
    buffers = read_named(os.path.join(folder, "buffers.data"))
    result = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
              "channel": channel_parameters(strings, buffers, vref)}
    sinks = [float(buffers[f"i(vsense_{name})"][-1]) for name in "abo"]
    if min(sinks) <= 0:
        raise MeasurementError("a bias sink carries no current")
    if with_spreads:
        run_ngspice(folder, "spreads", spreads_deck(tokens, vref, float(np.mean(sinks))))
        result["spreads"] = spreads(read_named(os.path.join(folder, "spreads.data")))
    with open(os.path.join(folder, CHARACTERISATION), "w") as handle:
        json.dump(result, handle, indent=1)
    return result, sinks


def bench_vref():
    try:
        vref = float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"SIGNOFF_VREF does not hold the reference: {error}") from error
    if vref <= 0:
        raise MeasurementError("SIGNOFF_VREF must be positive")
    return vref


def main():
    folder = run_dir()
    vref = bench_vref()
    result, sinks = characterise(folder, bench_tokens(folder, os.getcwd()), vref)
    levels = run_model([result["channel"]], folder)[0]
    figures = {name: value for name, value in analyse(levels, vref).items()
               if name in ("dnl_min_lsb", "inl_abs_max_lsb", "zero_error_lsb", "fullscale_error_lsb")}
    spread = result["spreads"]
    figures["string1_unit_sigma_pct"] = 100 * spread["string1_unit_sigma"]
    figures["string2_unit_sigma_pct"] = 100 * spread["string2_unit_sigma"]
    figures["offset_mean_mv"] = 1e3 * spread["offset_mean_v"]
    figures["offset_sigma_mv"] = 1e3 * spread["offset_sigma_v"]
    figures.update(zip(["iba_ua", "ibb_ua", "ibo_ua"], (1e6 * np.array(sinks)).tolist()))
    print_figures(figures)


if __name__ == "__main__":
    main_guard(main)
