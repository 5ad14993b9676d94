# Buffer: phase margin at the process skews

The buffer's output stage now carries 5 mirror units (`xmpl` W 50 um, 3.5 units before) and its
Miller capacitor is 14 pF (83.5 um square, 12 pF before). The input pair, the folding sinks and the
mirror load are those of the offset work (see
[Buffer: input-referred offset within 0.5 mV rms](buffer-offset.md)), so the offset is unchanged.
Every buffer keeps at least 62 degrees on the schematic at the four corners of the specification and
at the two process skews below, with the extracted first string. The project aims at 60 degrees on
the schematic so that the drawn buffer keeps the specification's 55 degrees after extraction.

## Skew corners

The crossings configuration holds the skews sf and fs at both temperature ends and both supply ends.
The eight corners for phase margin have low resistors and capacitors, where the MIM Miller capacitor
is smallest. The four for settling and function have high passives, where the strings and trees are
slowest and the Miller capacitor is largest (`sf_cold_low_rchigh`, `sf_hot_high_rchigh` and the same
for fs, at -20 C with 3.0 V and at 85 C with 3.6 V).

With the cell of the offset work, `signoff sim CONFIG stability --corner C --out
build/before_stability_C` on 2026-12-21 (working tree of `buffer-margin` at 56edf8a, with the skews
added to `crossings/ladder.toml`) gave the least margin over each buffer's three codes as follows.

| Corner | A (deg) | B (deg) | Output (deg) |
|---|---|---|---|
| tt | 64.80 | 65.06 | 74.74 |
| ss_cold | 68.06 | 68.21 | 78.33 |
| ss_hot | 67.48 | 67.77 | 78.36 |
| ff_hot | 60.75 | 60.92 | 67.02 |
| sf_cold_low | 60.82 | 61.00 | 68.17 |
| sf_cold_high | 60.89 | 60.98 | 70.79 |
| sf_hot_low | 57.02 | 57.31 | 56.74 |
| sf_hot_high | 56.98 | 57.12 | 59.58 |
| fs_cold_low | 61.82 | 62.17 | 70.62 |
| fs_cold_high | 61.89 | 62.19 | 70.44 |
| fs_hot_low | 61.49 | 61.77 | 67.22 |
| fs_hot_high | 61.71 | 61.90 | 67.94 |

Slow NMOS and fast PMOS at 85 C is the worst case at both supplies, so these two corners join the
project's CI corners:

| Name | Process | VDDA (V) | VDDL (V) | Temperature (C) | Resistors, capacitors | vref (V) |
|---|---|---|---|---|---|---|
| `sf_hot_low` | sf | 3.0 | 1.62 | 85 | low, low | 1.2 |
| `sf_hot_high` | sf | 3.6 | 1.98 | 85 | low, low | 1.2 |

A and B are weakest at mid-scale (codes 512 and 544) at every corner. The output buffer is weakest
at code 1023, and at sf_hot_low it loses 3 degrees more than at sf_hot_high. Its input then comes
through the fine tree at 1.2 V, which is most likely slower with VDDL at 1.62 V on the switches.

## What each lever does

We swept one change at a time with a script of our own, not kept in the project. It reruns the
stability bench's code decks from the run folder of `before_stability_sf_hot_low`, on the bench's own
corner header and netlists with only the buffer's subcircuit replaced and the same `.spiceinit`. It
repeats the bench's figures to the printed digit (57.02 and 56.74 degrees). The overshoot is the
peak of the rising step above its settled value in a copy of `benches/buffer_step.sp` at ss_cold
(5 uA bias) with one more measurement. Every row was run on 2026-12-21.

| Change from the cell of the offset work | A, code 512, sf_hot_low (deg) | Output, code 1023, sf_hot_low (deg) | Rising overshoot, ss_cold (mV) |
|---|---|---|---|
| none | 57.02 | 56.74 | 4.15 |
| output load 5 units | 59.05 | 62.05 | |
| Miller capacitor 14 pF | 60.21 | 62.85 | 14.5 |
| nulling resistor 2 kohm (`l=4`) | 58.66 | 58.52 | |
| output NMOS W 900 um | 54.44 | 52.05 | |
| output NMOS W 450 um | 58.41 | 59.65 | |
| output NMOS W 300 um | 59.77 | 62.90 | |
| 5 units, output NMOS W 450 um | 59.89 | 63.88 | |
| 5 units, 13 pF | 60.61 | 65.12 | 0.04 |
| 5 units, 13 pF, 1.75 kohm (`l=3.5`) | 61.43 | 66.02 | 26.3 |
| 6 units, 13 pF | 61.21 | 66.76 | |
| 6 units, 13 pF, output NMOS W 450 um | 61.81 | 68.09 | |
| 5 units, 14 pF (final) | 62.18 | 67.77 | 0.06 |
| 6 units, 14 pF | 62.79 | 69.36 | 0.004 |

Of the single changes the capacitor gives the most margin, because it lowers the crossing (1.14 to
1.05 MHz for A at sf_hot_low) away from the poles of the output stage and of the tree and string load. On its
own it raised the rising overshoot from 4.2 to 14.5 mV. A larger output current raises the output
stage's gm, and with it the margin, and it also removes that overshoot. The NMOS rows suggest that the
output gate's capacitance sits among the poles that set the margin. A narrower device would help,
but the note on the code-0 tail found the fall to code 0 slower with one, so the NMOS stays at 600 um.
A longer nulling resistor overshot again (26 mV), as it did in the offset work. Five units with 14 pF
meet the target with 2 degrees to spare, and a sixth unit would add only 0.6 degrees for another
5 uA in each buffer.

## Attempts

The full benches were run with `signoff sim signoff/ladder.toml BENCH --corner C --out build/NAME`,
and with `crossings/ladder.toml` for the skews, on 2026-12-21 in the working tree of `buffer-margin`.
Phase margin is the least over each buffer's codes, given as A, B, output. Settling is the worst
step of the settling bench without mismatch, and the worst of its six mismatch samples.

| # | Change | Offset at ss_cold, samples 1 and 2 (mV) | PM at sf_hot_low (deg) | PM at sf_hot_high (deg) | PM at ff_hot (deg) | Settling at ss_cold (us) | Rising overshoot, ss_cold (mV) |
|---|---|---|---|---|---|---|---|
| 0 | cell of the offset work | 0.473, 0.426 (offset note) | 57.0, 57.3, 56.7 | 57.0, 57.1, 59.6 | 60.8, 60.9, 67.0 | 3.41 (offset note) | 4.2 |
| 1 | output load 5 units, Miller capacitor 14 pF | 0.473, 0.426 | 62.2, 62.5, 67.8 | 62.2, 62.3, 70.7 | 64.5, 64.7, 75.0 | 4.01, 4.10 | 0.06 |

Attempt 1 met every row and is the final cell. Its run folders start with `a1_`.

## Results

| Figure | tt | ss_cold | ss_hot | ff_hot | sf_hot_low | sf_hot_high |
|---|---|---|---|---|---|---|
| Phase margin A (deg) | 68.26 | 71.54 | 70.87 | 64.51 | 62.18 | 62.16 |
| Phase margin B (deg) | 68.51 | 71.68 | 71.14 | 64.68 | 62.46 | 62.32 |
| Phase margin, output buffer (deg) | 78.43 | 80.67 | 80.24 | 74.98 | 67.77 | 70.73 |
| `offset_sigma_mv`, samples 1 and 2 (mV) | 0.429, 0.388 | 0.473, 0.426 | 0.439, 0.398 | 0.397, 0.363 | | |
| `settle_us`, worst step (us) | 2.73 | 4.01 | 3.38 | 2.02 | 2.46 | 2.33 |
| `settle_us` over six samples (us) | 2.51 to 2.75 | 3.66 to 4.10 | 3.13 to 3.40 | 1.94 to 2.01 | 2.39 to 2.46 | 2.28 to 2.33 |

The offset runs used `--samples 2`. Each settling run also ran the six fixed-seed samples of the
settling row under mismatch. The full-scale rise at ss_cold is now the slowest step of all (4.01 us,
3.41 us before), and the slowest jump across the scale takes 3.11 us there. At the high-passive skews
the worst step takes 4.07 us (`sf_cold_low_rchigh`), 4.03 us (`fs_cold_low_rchigh`), 3.51 us
(`sf_hot_high_rchigh`) and 3.43 us (`fs_hot_high_rchigh`), and at most 4.16 us over six samples.

At the other skews the least margin is 64.40, 64.56 and 74.30 degrees (sf_cold_low), 64.44, 64.54 and
76.15 (sf_cold_high), 65.19, 65.51 and 75.74 (fs_cold_low), 65.31, 65.59 and 75.83 (fs_cold_high),
64.74, 64.99 and 73.75 (fs_hot_low) and 64.95, 65.12 and 74.43 degrees (fs_hot_high).

| Figure | Corner | Value | Run folder |
|---|---|---|---|
| `error_lsb`, `step_min_lsb` (LSB) | tt | 3.82, 0.994 | `a1_function_tt` |
| `psrr_10k_db`, `psrr_1m_db` (dB) | tt | 72.8, 32.6 | `a1_psrr_tt` |
| | ss_hot | 65.7, 30.4 (66.1, 29.9 before) | `a1_psrr_ss_hot` |
| `startup_us` (us) | tt | 6.83 | `a1_startup_tt` |
| | ss_cold | 7.97 | `a1_startup_ss_cold` |
| `idd_ua` (uA) | tt | 233.9 (208.2 before) | `a1_supply_tt` |
| Linearity, INL, least DNL, model INL difference (LSB) | tt, no mismatch | 0.041, -0.0027, 0.041 (0.042, -0.0026, 0.042 before) | `a1_linearity_tt_s0` |
| Buffer alone, 5 uA: rise, fall to 0.5 LSB (us), supply (uA) | ss_cold | 2.94, 2.58, 66.5 (2.73, 2.17, 58.4 before) | `a1_buffer_step_ss_cold` |

The stability folders are `a1_stability_C`, the offset folders `a1_model_short_C_s2` and the
settling folders `a1_settling_C_s0` for the four specification corners (no `--samples` given) and
`a1_settling_C` for the skews. The function, rejection, start-up and supply rows were run once at
tt, and rejection and start-up once more at their worst corners of the offset work. The linearity
bench ran once, at tt with `--samples 0`. The before figures in these tables come from the offset
note's results, except the buffer step, which was rerun here (`before_buffer_step_ss_cold`).
