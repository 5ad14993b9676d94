"""Datasheet plots from the run folders of a `signoff run`.

Usage: python3 doc/plots.py RUN_FOLDER [PSRR_FOLDER], where RUN_FOLDER is build/signoff/ladder of that
run and PSRR_FOLDER is build/psrr_ac from `make psrr-curve`. Writes doc/img/linearity.png,
doc/img/settling.png, doc/img/wake.png and, with PSRR_FOLDER, doc/img/psrr.png.
"""

import csv

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ladder import stimulus  # noqa: E402
from ladder.linearity import analyse, load_levels, transfer_errors  # noqa: E402
from ladder.waveform import read_columns, read_params, require  # noqa: E402

LSB = 1.2 / 1024
OUT = Path(__file__).resolve().parent / "img"


def linearity(run):
    curves = []
    for folder in sorted((run / "spec" / "linearity").iterdir()):
        levels = load_levels(folder)
        curves.append((folder.name, folder, levels, analyse(levels, 1.2)["inl_abs_max_lsb"]))
    name, folder, levels, _ = max(curves, key=lambda curve: curve[3])
    dnl, inl = transfer_errors(levels)
    model_inl = transfer_errors(np.loadtxt(folder / "model_levels.txt"))[1]
    codes = np.arange(1024)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(codes, inl, linewidth=0.8, label="transistors, extracted leaves")
    top.plot(codes, model_inl, linewidth=0.6, linestyle="--", label="model on the sweep's own taps and buffers")
    top.set_ylabel("INL (LSB)")
    top.legend(fontsize=7)
    bottom.plot(codes[1:], dnl, linewidth=0.6)
    bottom.axhline(-0.9, color="red", linewidth=0.8, linestyle="--")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Linearity at {name.replace('_', ' ')}, worst INL of {len(curves)} runs", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "linearity.png", dpi=90)


def settling(run):
    edges, _ = stimulus.read("benches/stimuli/settling.stim")
    figure, axes = plt.subplots(1, 2, figsize=(6, 2.6))
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        folder = run / "spec" / "settling" / corner
        table = read_columns(folder / "settling.data", 2)
        time, value = table[:, 0], table[:, 1]
        rise_final = np.interp(edges[2] - 10e-9, time, value)
        fall_final = np.interp(edges[3] - 10e-9, time, value)
        for axis, start, end, final in ((axes[0], edges[1], edges[2], rise_final),
                                        (axes[1], edges[2], edges[3], fall_final)):
            inside = (time >= start) & (time <= end)
            axis.plot((time[inside] - start) * 1e6, (value[inside] - final) / LSB, linewidth=0.8, label=corner)
    for axis, label in zip(axes, ("rise, code 0 to 1023", "fall, code 1023 to 0")):
        axis.axhline(0.5, color="red", linewidth=0.6, linestyle="--")
        axis.axhline(-0.5, color="red", linewidth=0.6, linestyle="--")
        axis.set_ylim(-3, 3)
        axis.set_xlim(0, 12)
        axis.set_xlabel("time after clock edge (us)")
        axis.set_title(label, fontsize=9)
    axes[0].set_ylabel("error to final (LSB)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "settling.png", dpi=90)


def wake(run):
    figure, (level, sinks) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        folder = run / "spec" / "powerdown" / corner
        table = read_columns(folder / "powerdown.data", 10)
        (en_rise,) = require(read_params(folder / "powerdown.params"), "en_rise")
        time = (table[:, 0] - en_rise) * 1e6
        inside = time >= -2
        level.plot(time[inside], table[inside, 1], linewidth=0.8, label=corner)
        sinks.plot(time[inside], table[inside, 6] * 1e6, linewidth=0.8, label=corner)
    level.set_ylabel("OUT (V)")
    level.set_title("Wake at code 1023: EN rises at 0 us", fontsize=9)
    level.legend(fontsize=7)
    sinks.set_ylabel("output buffer's sink (uA)")
    sinks.set_xlabel("time after EN rises (us)")
    figure.tight_layout()
    figure.savefig(OUT / "wake.png", dpi=90)


def transient_rejection(run):
    """The transient bench's rejection at 10 kHz and 1 MHz, by corner, from the run's values."""
    points = {}
    with open(run / "spec" / "values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] in ("psrr_10k", "psrr_1m"):
                frequency = 1e4 if row["row"] == "psrr_10k" else 1e6
                points.setdefault(row["where"], []).append((frequency, float(row["value"])))
    return points


def psrr(run, curves):
    figure, axis = plt.subplots(figsize=(6, 3))
    points = transient_rejection(run)
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        table = read_columns(curves / corner / "spec" / "psrr_ac" / corner / "psrr_ac.data", 2)
        line, = axis.semilogx(table[:, 0], table[:, 1], linewidth=0.8, label=corner)
        for frequency, value in points.get(corner, []):
            axis.plot(frequency, value, "o", color=line.get_color(), markersize=4)
    axis.axhline(50, color="red", linewidth=0.6, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VDDA rejection (dB)")
    axis.set_title("Code 512: small-signal curves of the core, dots from the channel's transient bench",
                   fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "psrr.png", dpi=90)


def main():
    run = Path(sys.argv[1])
    OUT.mkdir(exist_ok=True)
    linearity(run)
    settling(run)
    wake(run)
    if len(sys.argv) > 2:
        psrr(run, Path(sys.argv[2]))


if __name__ == "__main__":
    main()
