"""Datasheet plots from the run folders of a `signoff run`.

Usage: python3 doc/plots.py RUN_FOLDER, where RUN_FOLDER is build/signoff/ladder of that run.
Writes doc/img/linearity.png and doc/img/settling.png.
"""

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
    for folder in sorted((run / "spec" / "linearity").glob("tt*")):
        levels = load_levels(folder)
        curves.append((folder.name, levels, analyse(levels, 1.2)["inl_abs_max_lsb"]))
    name, levels, _ = max(curves, key=lambda curve: curve[2])
    dnl, inl = transfer_errors(levels)
    codes = np.arange(1024)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(codes, inl, linewidth=0.8)
    top.set_ylabel("INL (LSB)")
    bottom.plot(codes[1:], dnl, linewidth=0.6)
    bottom.axhline(-0.9, color="red", linewidth=0.8, linestyle="--")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Linearity at tt, mismatch {name.replace('tt_', '')}, worst INL of {len(curves)}")
    figure.tight_layout()
    figure.savefig(OUT / "linearity.png", dpi=90)


def settling(run):
    edges, _ = stimulus.read("benches/stimuli/settling.stim")
    folder = run / "spec" / "settling" / "tt"
    table = read_columns(folder / "settling.data", 2)
    (zero_op,) = require(read_params(folder / "settling.params"), "zero_op")
    time, value = table[:, 0], table[:, 1]
    rise_final = np.interp(edges[2] - 10e-9, time, value)
    figure, axes = plt.subplots(1, 2, figsize=(6, 2.6))
    for axis, start, end, final, label in ((axes[0], edges[1], edges[2], rise_final, "rise"),
                                          (axes[1], edges[2], edges[3], zero_op, "fall")):
        inside = (time >= start) & (time <= end)
        axis.plot((time[inside] - start) * 1e6, (value[inside] - final) / LSB, linewidth=0.8)
        axis.axhline(0.5, color="red", linewidth=0.6, linestyle="--")
        axis.axhline(-0.5, color="red", linewidth=0.6, linestyle="--")
        axis.set_ylim(-3, 3)
        axis.set_xlabel("time after clock edge (us)")
        axis.set_title(f"full-scale {label}, tt")
    axes[0].set_ylabel("error to final (LSB)")
    figure.tight_layout()
    figure.savefig(OUT / "settling.png", dpi=90)


def main():
    run = Path(sys.argv[1])
    OUT.mkdir(exist_ok=True)
    linearity(run)
    settling(run)


if __name__ == "__main__":
    main()
