"""Model INL and worst DNL over the seeds of each corner: python3 doc/plot_yield.py RESULTS_FOLDER [PNG]."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

OUT = Path(__file__).resolve().parent / "img" / "yield.png"

# worst DNL at or below this code is taken as the output buffer's floor near ground
FLOOR_CODES = 3


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 doc/plot_yield.py RESULTS_FOLDER [PNG]")
    out = Path(sys.argv[2]) if len(sys.argv) == 3 else OUT
    path = Path(sys.argv[1]) / "seeds.npz"
    try:
        data = np.load(path)
        corners = [str(name) for name in data["corners"]]
        inl = {corner: data[f"inl_abs_max_lsb.{corner}"] for corner in corners}
        dnl = {corner: data[f"dnl_min_lsb.{corner}"] for corner in corners}
        codes = {corner: data[f"dnl_min_code.{corner}"] for corner in corners}
        title = str(data["title"])
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"cannot read {path}: {error}")
    for corner in corners:
        if not (inl[corner].shape == dnl[corner].shape == codes[corner].shape) or inl[corner].size == 0:
            sys.exit(f"{path}: the arrays of {corner} differ in length or are empty")
        if not (np.all(np.isfinite(inl[corner])) and np.all(np.isfinite(dnl[corner]))):
            sys.exit(f"{path}: a figure of {corner} is not finite")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.2))
    bins = np.linspace(0, max(float(np.max(values)) for values in inl.values()) * 1.05, 60)
    for corner in corners:
        left.hist(inl[corner], bins=bins, histtype="step", linewidth=1.0,
                  label=f"{corner}, 99.9 % at {np.percentile(inl[corner], 99.9):.2f} LSB")
    left.set_xlabel("INL, largest magnitude of a seed (LSB)")
    left.set_ylabel("seeds")
    left.legend(fontsize=7)

    # log scale, so that the few seeds of the tail show
    low = min(float(np.min(values)) for values in dnl.values())
    bins = np.linspace(min(low * 1.05, -0.2), 0, 60)
    for corner in corners:
        floor = codes[corner] <= FLOOR_CODES
        line = right.hist(dnl[corner][~floor], bins=bins, histtype="step", linewidth=1.0, log=True,
                          label=f"{corner}, worst elsewhere")[2][0]
        if np.any(floor):
            right.hist(dnl[corner][floor], bins=bins, histtype="step", linewidth=1.0, log=True, linestyle="--",
                       color=line.get_edgecolor(), label=f"{corner}, worst at codes 1 to {FLOOR_CODES}")
    right.set_xlabel("DNL, least step of a seed (LSB)")
    right.set_ylabel("seeds")
    right.legend(fontsize=7)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
