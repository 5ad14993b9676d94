"""Histogram of the model's INL per corner: python3 doc/plot_yield.py RESULTS_FOLDER [PNG]."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

OUT = Path(__file__).resolve().parent / "img" / "yield.png"


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 doc/plot_yield.py RESULTS_FOLDER [PNG]")
    out = Path(sys.argv[2]) if len(sys.argv) == 3 else OUT
    path = Path(sys.argv[1]) / "seeds.npz"
    try:
        data = np.load(path)
        corners = [str(name) for name in data["corners"]]
        inl = {corner: data[f"inl_abs_max_lsb.{corner}"] for corner in corners}
        title = str(data["title"])
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"cannot read {path}: {error}")

    figure, axis = plt.subplots(figsize=(6, 3))
    bins = np.linspace(0, max(float(np.max(values)) for values in inl.values()) * 1.05, 60)
    for corner in corners:
        axis.hist(inl[corner], bins=bins, histtype="step", linewidth=1.0,
                  label=f"{corner}, 99.9 % at {np.percentile(inl[corner], 99.9):.2f} LSB")
    axis.set_xlabel("INL, largest magnitude of a seed (LSB)")
    axis.set_ylabel("seeds")
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
