"""Loop gain of each buffer with its real load, by zero-value probes, at the codes where it is weakest.

Each code gets a deck of its own with one copy of the core. Six copies in one deck took about eight
times as long to reach their operating point as one copy does, and each AC analysis solves it anew.
"""

import os

import numpy as np

from ladder.characterise import code_taps
from ladder.ngspice import bench_tokens, run_ngspice
from ladder.waveform import MeasurementError, main_guard, print_figures, read_params, require, run_dir

# A and the output buffer at codes 0, 512 and 1023 (output on F0, F0 and F1, next to A); B at codes
# 32, 544 and 992 (output on F32, at B)
CODES = {0: ("a", "out"), 512: ("a", "out"), 1023: ("a", "out"), 32: ("b",), 544: ("b",), 992: ("b",)}
SELECTS = ["sa4", "sa3", "sa2", "sa1", "sa0", "sb3", "sb2", "sb1", "sb0",
           "sf5", "sf4", "sf3", "sf2", "sf1", "sf0"]
# probe source, probed node and feedback source of each buffer in the core
PROBES = {"a": ("xcore.vprobe_a", "xcore.iprobe_a", "xcore.fa"),
          "b": ("xcore.vprobe_b", "xcore.iprobe_b", "xcore.fb"),
          "out": ("xcore.vprobe_o", "xcore.iprobe_o", "out")}
# input of each buffer, which its output must follow at the operating point
INPUTS = {"a": "xcore.in_a", "b": "xcore.in_b", "out": "xcore.in_o"}
OPERATING_BOUND = 10e-3
BIAS_CODE = 512


def select_bits(code):
    """Select levels (1 or 0) of the core's pins at a code, in the port order of SELECTS."""
    tap_a, tap_b, fine = (int(value[0]) for value in code_taps([code]))
    words = [(tap_a // 2, 5), ((tap_b - 1) // 2, 4), (fine, 6)]
    return [(word >> bit) & 1 for word, width in words for bit in reversed(range(width))]


def loop_lines(name, run):
    """Control lines for one buffer's loop by Tian's method: a voltage run, then a current run."""
    vprobe, iprobe, node = PROBES[name]
    first = f"ac{run}"
    return [
        f"* buffer {name}",
        f"alter @v.{vprobe}[acmag] = 1",
        "ac dec 20 10 100meg",
        f"let vx = v({node})",
        f"let iv = v.{vprobe}#branch",
        f"alter @v.{vprobe}[acmag] = 0",
        f"alter @i.{iprobe}[acmag] = 1",
        "ac dec 20 10 100meg",
        f"alter @i.{iprobe}[acmag] = 0",
        f"let loop = -1/(1-1/(2*({first}.iv*v({node}) - {first}.vx*v.{vprobe}#branch)"
        f" + {first}.vx + v.{vprobe}#branch))",
        "let loop_mag = mag(loop)",
        "let loop_phase = 180/pi*cph(loop)",
        f"meas ac ugf_{name} when loop_mag=1 fall=1",
        f"meas ac crossing_{name} find loop_phase at=ugf_{name}",
        f"meas ac start_{name} find loop_phase at=10",
        f"echo \"{name}_start $&start_{name}\" >> loops.params",
        f"echo \"{name}_crossing $&crossing_{name}\" >> loops.params",
        f"echo \"{name}_ugf $&ugf_{name}\" >> loops.params",
    ]


def code_deck(tokens, code):
    drives = [f"xdrive_{pin} {'vddl' if bit else '0'} 0 0 vddl vddl {pin} sky130_fd_sc_hd__buf_2"
              for pin, bit in zip(SELECTS, select_bits(code))]
    lines = [f"kastel-ladder stability at code {code}",
             f".include {tokens['$SIGNOFF_HEADER']}",
             f".include {tokens['$SIGNOFF_NETLIST']}",
             f".include {tokens['$ROOT']}/spice/ladder_core.spice",
             "vdda vdda 0 {vdd}",
             "vddl vddl 0 {vddl}",
             "",
             "* selects held by kit buffers"] + drives + [
             "vreference reference 0 {vref}",
             "rreference reference vref 100",
             "xcore vdda 0 vddl vref vddl " + " ".join(SELECTS) + " out ladder_core",
             "cload out 0 5p",
             "",
             ".options reltol=1e-4 vntol=1e-7 abstol=1e-12 klu",
             ".control",
             "* Every operating point here falls back to a transient one. Its default 10 us ended while",
             "* the buffers were still waking from the bias's hold, so it runs for 40 us.",
             "optran 1 1 1 100n 40u 0",
             "op",
             "let iba = v.xcore.vsense_a#branch",
             "let ibb = v.xcore.vsense_b#branch",
             "let ibo = v.xcore.vsense_o#branch",
             "echo \"iba $&iba\" > loops.params",
             "echo \"ibb $&ibb\" >> loops.params",
             "echo \"ibo $&ibo\" >> loops.params"]
    for name in CODES[code]:
        lines += [f"let {name}_error = v({PROBES[name][2]}) - v({INPUTS[name]})",
                  f"echo \"{name}_error $&{name}_error\" >> loops.params"]
    for index, name in enumerate(CODES[code]):
        lines += loop_lines(name, 1 + 2 * index)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def phase_margin(start, crossing, name, code):
    """Phase margin from the loop's phase at 10 Hz and at its unity-gain frequency.

    A loop that does not start within 60 degrees of zero phase has its probe the wrong way round.
    """
    if abs(start) >= 60:
        raise MeasurementError(f"the loop of buffer {name} at code {code} starts at {start:.1f} degrees")
    return 180 + crossing


def check_operating_point(error, name, code):
    """A buffer whose output is not on its input at the operating point has no valid loop there."""
    if abs(error) > OPERATING_BOUND:
        raise MeasurementError(f"buffer {name} at code {code} sits {error * 1e3:.1f} mV off its input at the operating point")


def main():
    folder = run_dir()
    tokens = bench_tokens(folder, os.getcwd())
    figures, margins = {}, {"a": {}, "b": {}, "out": {}}
    for code, names in CODES.items():
        code_folder = os.path.join(folder, f"code{code}")
        os.makedirs(code_folder, exist_ok=True)
        run_ngspice(code_folder, "stability", code_deck(tokens, code))
        params = read_params(os.path.join(code_folder, "loops.params"))
        if code == BIAS_CODE:
            currents = require(params, "iba", "ibb", "ibo")
            figures.update(zip(["iba_ua", "ibb_ua", "ibo_ua"], (1e6 * np.array(currents)).tolist()))
        for name in names:
            check_operating_point(require(params, f"{name}_error")[0], name, code)
            start, crossing, ugf = require(params, f"{name}_start", f"{name}_crossing", f"{name}_ugf")
            margins[name][code] = phase_margin(start, crossing, name, code)
            figures[f"ugf_{name}_{code}_mhz"] = ugf / 1e6
    for name, by_code in margins.items():
        figures[f"pm_{name}_deg"] = min(by_code.values())
        figures.update({f"pm_{name}_{code}_deg": value for code, value in by_code.items()})
    print_figures(figures)


if __name__ == "__main__":
    main_guard(main)
