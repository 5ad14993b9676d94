# Stability: phase margin at the ends of each buffer's range

The stability bench first measured each buffer at one code near mid-scale, where both stages are in
saturation. At code 0 the output NMOS of buffer A and of the output buffer is in triode, and at code
1023 the PMOS input pairs are closest to their headroom, so the bench now holds six copies of
`ladder_core`, each with its select lines tied through kit buffers to the decoder's levels for one
code.

| Code | sel_a | sel_b | sel_f | Measured there |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | A on T0, output buffer on F0 (FA) |
| 512 | 8 | 8 | 0 | A on T16, output buffer on F0 |
| 1023 | 16 | 15 | 1 | A on T32, output buffer on F1 |
| 32 | 1 | 0 | 32 | B on T1, output buffer on F32 (FB) |
| 544 | 9 | 8 | 32 | B on T17, output buffer on F32 |
| 992 | 16 | 15 | 32 | B on T31, output buffer on F32 |

The copies share only the ideal VDDA and VDDL sources, so one pair of AC runs (voltage and then
current injection) probes A in the first three copies and B in the last three at once. A second pair
probes the output buffer in the first three. Each loop gain is checked to start within 60 degrees of
zero phase at 10 Hz, so a probe that sits the wrong way round stops the run. The bench prints
`pm_a_deg`, `pm_b_deg` and `pm_out_deg` as the least over their codes, and every code's margin and
crossing as `pm_a_0_deg`, `ugf_a_0_mhz` and so on.

## Run time

Every AC analysis solves its own operating point, and the beta multiplier makes that hard. The bias
cell alone takes about 1800 Newton iterations (dynamic gmin stepping fails, true gmin stepping then
succeeds), and the six copies of the core together take about 2700. With the default sparse solver the bench took 6 min 45 s
at tt. KLU halves it. Node sets on the bias and buffer nodes did not cut the iteration count inside
the core, although they did for the bias cell alone, so the deck uses none. The bench now takes about
4 CPU minutes at tt against 1.5 minutes for the old two-copy deck.

## Figures

The first-cut buffer, run with this bench on 2026-12-21, had its least margin at mid-scale at every
corner that was run. Code 0 was at 90 degrees with a crossing near 90 kHz, the slow loop that also set
the settling tail.

| First-cut buffer (deg) | A 0 | A 512 | A 1023 | B 32 | B 544 | B 992 | Out 0 | Out 512 | Out 1023 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 89.7 | 72.4 | 85.3 | 85.9 | 72.8 | 82.6 | 89.7 | 78.8 | 75.7 |
| ss_cold | 90.0 | 76.3 | 87.9 | 88.1 | 76.5 | 85.8 | 90.0 | 82.3 | 79.6 |
| ff_hot | 89.7 | 69.7 | 83.6 | 84.5 | 70.1 | 81.0 | 89.7 | 76.8 | 73.8 |

After the compensation change of the buffer (see the note on the code-0 tail), with the extracted
first string, `signoff sim signoff/ladder.toml stability --corner X` of 2026-12-21 gave:

| Final buffer (deg) | A 0 | A 512 | A 1023 | B 32 | B 544 | B 992 | Out 0 | Out 512 | Out 1023 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 79.4 | 70.1 | 82.2 | 77.9 | 70.3 | 79.4 | 79.4 | 81.2 | 78.8 |
| ss_cold | 79.9 | 74.0 | 85.3 | 81.6 | 74.1 | 82.9 | 79.9 | 84.2 | 82.5 |
| ss_hot | 80.9 | 72.9 | 84.8 | 80.3 | 73.1 | 82.1 | 80.9 | 83.5 | 81.5 |
| ff_hot | 80.3 | 65.4 | 77.4 | 73.9 | 65.5 | 74.8 | 80.5 | 76.3 | 73.4 |

The code-0 crossing is now 0.33 to 0.43 MHz, and the mid-scale crossing of A is 0.87 MHz at ss_cold
and 1.31 MHz at ff_hot.
