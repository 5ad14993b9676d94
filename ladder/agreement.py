"""The model against the transistors, on block-run parameters."""

import os

import numpy as np

from ladder.characterise import bench_vref, characterise
from ladder.linearity import analyse
from ladder.model import run_model
from ladder.ngspice import bench_tokens
from ladder.probed import inl_difference
from ladder.sweep import transistor_sweep
from ladder.waveform import main_guard, print_figures, run_dir


def main():
    folder = run_dir()
    vref = bench_vref()
    result, sinks = characterise(folder, bench_tokens(folder, os.getcwd()), vref, with_spreads=False)
    model_levels = run_model([result["channel"]], folder)[0]
    levels, _, transistor, _ = transistor_sweep(folder, os.getcwd())
    model = analyse(model_levels, vref)
    figures = {"inl_agreement_lsb": inl_difference(model_levels, levels),
               "model_inl_abs_max_lsb": model["inl_abs_max_lsb"],
               "model_dnl_min_lsb": model["dnl_min_lsb"],
               "transistor_inl_abs_max_lsb": transistor["inl_abs_max_lsb"],
               "transistor_dnl_min_lsb": transistor["dnl_min_lsb"],
               "level_difference_max_lsb": float(np.max(np.abs(model_levels - levels)) / (vref / 1024))}
    figures.update(zip(["iba_ua", "ibb_ua", "ibo_ua"], (1e6 * np.array(sinks)).tolist()))
    print_figures(figures)


if __name__ == "__main__":
    main_guard(main)
