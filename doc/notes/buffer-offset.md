# Buffer: input-referred offset within 0.5 mV rms

The error budget of the channel assumes a buffer offset of at most 0.5 mV rms. The first buffer
measured 0.64 to 0.75 mV rms on the 64 separately instanced copies of the short model bench
(`offset_sigma_mv`). The buffer now has a wide input pair in weak inversion, folding sinks that carry
20 % more than the tail, and a 12 pF Miller capacitor. It measures 0.36 to 0.47 mV rms over the four
corners and two samples. The Miller capacitor and the output stage's current were raised afterwards
for phase margin at the process skews, with the offset unchanged (see
[Buffer: phase margin at the process skews](buffer-phase-margin.md)).

## Where the offset came from

The kit draws only a threshold shift for each device, 8.2 mV um over the root of the gate area for
`nfet_g5v0d10v5` and 12 mV um for `pfet_g5v0d10v5` (combined models, `models_global.spice`). A
device whose drain current reaches the first stage's output adds `sigma_Vt * gm / gm_pair` to the
input-referred offset. With the gm of each device from an operating point at tt (0.6 V input, 5 uA
bias), the first cell splits as follows.

| Devices | Gate area each (um2) | gm against the pair | Share (mV rms) |
|---|---|---|---|
| Input pair (W/L 120/10) | 1200 | 1 | 0.49 |
| Folding sinks (120/20) | 2400 | 1.68 | 0.40 |
| Mirror load (20/20) | 400 | 0.31 | 0.26 |
| Sum in quadrature | | | 0.68 |

The pair alone used up the budget, so its area had to grow whatever was done to the sinks. The sinks'
and the load's shares fall only as the pair's gm rises or as their own gm times their sigma falls.
The kit models stop at L = 20 um, so a longer sink is a stack of two devices.

To split the offset of a candidate by device, we repeated the 256-copy run with `mult=1e8` on every
device outside one group. In these subcircuits `mult` enters only the mismatch term, and the random
draws stay in the same order, so each run keeps the mismatch of one group alone. For the pair at
W/L 1000/3 at ss_cold this gave 0.29 mV (pair), 0.27 (sinks), 0.18 (mirror load) and 0.11 (NMOS
cascodes, most likely through the short pair's output conductance). The PMOS cascodes, the output
stage and the bias devices gave at most 0.01 mV.

## Attempts

Every attempt was run on 2026-12-21 with decks of our own outside `benches/`, on the kit's corner
sections as `signoff sim` writes them and with `set ngbehavior=hsa`. The offset decks hold 64 copies
at 0.6 V on an ideal sink of the bias block's current (5.5 uA at tt, 4.0 uA at ss_cold) with seeds 1 and
2, which repeat the short model bench's figures for the first cell to the printed digit (0.708 and
0.654 mV at tt), and 256 copies with one more seed. Phase margin is buffer A at code 512 in a copy of
the stability bench's deck at ff_hot. The step is `benches/buffer_step.sp` at ss_cold with 5 uA,
where the first cell overshoots by 0.2 mV on the rising step.

| # | Change from the first cell | Offset, 64 copies, seeds 1 and 2 (mV) | Offset, 256 copies (mV) | PM A, ff_hot (deg) | Rising overshoot, ss_cold (mV) |
|---|---|---|---|---|---|
| 0 | none | 0.708, 0.655 (tt) | 0.701 (tt) | 65.4 | 0.2 |
| 1 | pair 240/10, sinks two 240/20 in series (sink length at constant overdrive) | 0.445, 0.500 (tt) | 0.470 (tt) | 52.7 | |
| 2 | pair 340/10, the same sinks | 0.386, 0.433 (tt) | 0.411 (tt) | 47.7 | |
| 3 | sinks two 120/20 in series, pair unchanged | 0.620, 0.664 (tt) | 0.658 (tt) | 64.1 | |
| 4 | pair 1000/2.4 | 0.443, 0.422 (tt) | 0.446 (tt) | 59.2 | 37.7 |
| 5 | pair 1000/3, Cc 12 pF | 0.460, 0.424 (ss_cold) | 0.460 (ss_cold) | 64.6 | |
| 6 | pair 1000/4, Cc 12 pF | 0.441, 0.401 (ss_cold) | 0.439 (ss_cold) | 60.7 | |
| 7 | pair 1000/4, Cc 13.6 pF | | | 63.1 | 103 |
| 8 | as 6, NMOS cascodes 40/2 | 0.438, 0.397 (ss_cold) | 0.433 (ss_cold) | 61.6 | 29 (cascodes alone, rise never settled) |
| 9 | pair 240/20 (4800 um2 at the first W/L) | not run | not run | 41.6 | 154 |
| 10 | pair 1000/5, bias_n mirror 0.6 units, Cc 12 pF | 0.464, 0.421 (ss_cold) | 0.466 (ss_cold) | 57.5 | 0.16 |
| 11 | pair 1000/4, bias_n mirror 0.6 units, Cc 12 pF (final) | 0.471, 0.430 (ss_cold) | 0.474 (ss_cold) | 60.8 | 4.2 |

Attempts 1 and 2 follow the plan's route, longer sinks at constant overdrive and a larger pair. They
reach the offset, but the sinks' doubled width loads the folding nodes, where the Miller capacitor
returns, and buffer A kept only 48 to 53 degrees at ff_hot. They also put four times the gate on
bias_n. A stack at the first width (attempt 3) halves the sinks' share in the split above, but at
W/L 3 the stack needs more headroom than the 0.20 V folding node at ss_cold gives, and the cascodes'
share then grew, so the total fell by 6 % only.

The wide pair (attempts 4 to 8) raises its gm from 62 to 106 uS at tt, and the sinks' and the load's
shares fall by the same factor. Its crossing then rises, which the larger Miller capacitor takes
back. The pair's gate area costs margin on its own, because it sits on the tree and string resistance
in the loop: at W 1000 the margin at ff_hot was 64.6, 62.5 and 60.7 degrees for L of 3, 3.5 and 4 um
with 12 pF, and a pair of 240/20 at the first cell's gm kept only 41.6 degrees.

The wide pair brought a large-signal fault. On a rising step the slewing side's pair device carries
the whole tail, and the sink below it carried only 8 % more. The charge that the pair's gate and
overlap capacitance couples onto the tail at the edge lifted that folding node to the tail
(1.4 V at ss_cold), where it stayed for about 0.8 us instead of 0.4 us, and the output overshot by
40 mV (attempt 4). The pair's drain junction is not the cause, since a pair with a tenth of its drain
area overshot by 59 mV, and tying the pair's body to VDDA still left 25 mV. A bias_n mirror of
0.6 units instead of 0.5 puts the sinks about 20 % above the tail and cut the overshoot to 2.5 mV at
the first capacitor and to 4.2 mV with 12 pF, and 0.65 units cut it to 0.4 mV. Every step of sink
current raises the sinks' and the load's gm, so 0.6 units is the compromise (0.456 mV at ss_cold with
0.55 units, 0.474 with 0.6 and 0.493 with 0.65, 256 copies). Cutting the tail to 1.8 units instead
gave the same offset and 1.8 mV of overshoot with 10.4 pF, but a slower slew.

## Final cell

| Device | First cell | Final cell |
|---|---|---|
| Input pair, each | W/L 120/10, 1200 um2 | W/L 1000/4, 4000 um2 |
| Folding sinks, each | W/L 120/20, 2400 um2 | unchanged |
| bias_n mirror (`xmpn`) | W 5 um, 0.5 unit | W 6 um, 0.6 unit |
| Sink current at tt, 5.5 uA bias | 11.9 uA, 1.07 times the tail | 13.7 uA, 1.23 times the tail |
| Gate on bias_n (sinks, diode, `xmnpc`) | 6000 um2 | unchanged |
| Miller capacitor | 8 pF (63.1 um square) | 12 pF (77.3 um square) |
| Nulling resistor, output NMOS, mirror load, cascodes | | unchanged |

The supply current of one buffer at tt rises from 58.5 to 63.1 uA. The folding node keeps 55 mV above
the sinks' Vdsat at ss_cold (71 mV before) and 105 mV at ff_hot (136 mV before), and the output-side
NMOS cascode keeps 0.17 V at ff_hot.

## Results

Each figure below comes from `signoff sim signoff/ladder.toml BENCH --corner C --out
build/helper_buffer/NAME` on 2026-12-21 with the extracted first string, `--samples 2` for
`model_short` and `--samples 0` for the other benches unless a sample count is named. The before
column was run on commit 2504ddc's buffer in the working tree of that morning, and the settling bench
was being extended by its own work at the same time (see below).

| Figure | Corner | Before | After | Run folder (after) |
|---|---|---|---|---|
| `offset_sigma_mv`, samples 1 and 2 (mV) | tt | 0.708, 0.654 | 0.429, 0.388 | `after_model_short_tt_s2` |
| | ss_cold | 0.750, 0.687 | 0.473, 0.426 | `after_model_short_ss_cold_s2` |
| | ss_hot | 0.702, 0.652 | 0.440, 0.398 | `after_model_short_ss_hot_s2` |
| | ff_hot | 0.685, 0.636 | 0.398, 0.362 | `after_model_short_ff_hot_s2` |
| Model DNL, least of the eight (LSB) | all | -0.061 | -0.056 | the same |
| Model INL, largest of the eight (LSB) | all | 1.016 | 0.650 | the same |
| Phase margin A, B, output (deg) | tt | 70.1, 70.3, 78.8 | 64.8, 65.1, 74.7 | `after_stability_tt` |
| | ss_cold | 74.0, 74.1, 79.9 | 68.1, 68.2, 78.3 | `after_stability_ss_cold` |
| | ss_hot | 72.9, 73.1, 80.9 | 67.5, 67.8, 78.4 | `after_stability_ss_hot` |
| | ff_hot | 65.4, 65.5, 73.4 | 60.8, 60.9, 67.0 | `after_stability_ff_hot` |
| `settle_us`, worst step (us) | tt | 2.14 | 2.44 | `after_settling_tt_s0` |
| | ss_cold | no figure (see below) | 3.41 | `after_settling_ss_cold_s0` |
| | ss_hot | 2.73 | 2.99 | `after_settling_ss_hot_s6` |
| | ff_hot | 1.62 | 2.17 | `after_settling_ff_hot_s0` |
| `settle_us` over six samples (us) | ss_hot | 2.49 to 2.83 | 2.87 to 2.99 | `after_settling_ss_hot_s6` |
| Worst jump across the scale (us) | ss_cold | 1.73 (note on settling jumps) | 3.23 | `after_settling_ss_cold_s0` |
| `psrr_10k_db`, `psrr_1m_db` (dB) | ss_hot | 66.7, 30.0 | 66.1, 29.9 | `after_psrr_ss_hot_s0` |
| `idd_ua` (uA) | tt | 194.6 | 208.2 | `after_supply_tt_s0` |
| `error_lsb`, `step_min_lsb` (LSB) | tt | 3.78, 0.995 | 3.81, 0.989 | `after_function_tt_s0` |
| Linearity, INL, least DNL, model INL difference (LSB) | tt, no mismatch | no figure (see below) | 0.042, -0.0026, 0.042 | `after_linearity_tt_s0` |
| `inl_agreement_lsb` (LSB) | tt | 0.037 (README, CI run of 5db615f) | 0.035 | `after_model_tt_s0` |
| `startup_us` (us) | ss_cold | 7.96 (README, CI run of 5db615f) | 7.96 | `after_startup_ss_cold_s0` |

Every locked row and every project row that these benches hold is met after the change. Buffer A's
margin at tt is 64.8 degrees, 0.2 below the design target of 65. A copy of the stability deck at tt
gave 65.6 degrees with a 1.75 kohm nulling resistor and 65.9 with a 12.7 pF capacitor, but the
resistor raised the rising overshoot at ss_cold from 4.2 to 17.5 mV in `benches/buffer_step.sp`, and
each picofarad slows the steps further, so the cell keeps 1.5 kohm and 12 pF.

The larger capacitor and the pair's gate slow every step. The worst step at ss_cold takes 3.41 us
where the first cell took 2.88 us (note on settling jumps), and the jumps across the scale take up
to 3.2 us where they took 1.7 us. This is a third of the 10 us limit, and it adds about 0.5 us to
the wake budget's full-scale settling.

Two before runs gave no figure for reasons outside the cell. The settling bench at ss_cold ran while
the jumps across the scale were being added to it and stopped with "the step from code 192 to 800
still moves by 0.1163 LSB over the second half of its window". The before figure for the jumps is
therefore taken from the note on settling jumps, not rerun here. The linearity bench at tt stopped
with `NameError: name 'render' is not defined` in the command while its scripts were being
rearranged, and ran after the change.

## bias_n after a wake

The sink released from zero was measured with a deck of our own that is not kept in `benches/`.
In it `ladder_bias` at ss_cold feeds buffer A through a kit NMOS switch that closes at 2 us, and
the buffer follows 0.6 V through 1 kohm into 5 pF. bias_n has no power-down switch yet, so every node of
the buffer starts from its state with IBIAS open.

| Figure at ss_cold (us after the switch closes) | First cell | Final cell |
|---|---|---|
| bias_n at 90 % of its final value | 2.39 | 2.11 |
| bias_n within 10 mV of its final value | 5.53 | 5.29 |
| Output within 0.5 LSB of its final value | 6.03 | 6.20 |

The gate on bias_n is unchanged and the larger mirror (0.6 units) charges it about 10 % faster. The
output's own settling after the release is slower by 0.17 us.

## Slow parts after large steps

The settling work found a slow part of 1 to 2 LSB after the jump from code 192 to 800 at ss_cold and
traced it to the integration method of the function deck. To see whether the buffer adds a slow
part of its own, we stepped buffer A's input by 0.7 V (0.25 to 0.95 V and back) through 20 kohm,
with the second string to a fixed 0.6 V, the fine tree on its taps selecting FA and the output
buffer into 5 pF, at ss_cold with ideal 4 uA sinks. This deck is not kept in `benches/` either.

| Figure at ss_cold, output buffer | First cell | Final cell |
|---|---|---|
| Rising step, settled to 0.5 LSB (us) | 1.84 | 2.10 |
| Falling step, settled to 0.5 LSB (us) | 1.81 | 2.09 |
| Error 2 us after the rising edge (LSB) | 0.063 | 0.95 |
| Error 3 us after the rising edge (LSB) | 0.061 | 0.001 |
| Peak of the slewing side's folding node (V) | 0.86 | 1.45 |

Neither cell shows a slow part of 1 to 2 LSB. The folding node on the slewing side is kicked on every
large rising step, far further with the final cell, and it returns before the output leaves the slew.
In `benches/buffer_step.sp` at ss_cold, bias_n moved by about 18 mV at the rising edge and was back
within 0.5 us with the first cell and within about 2 us with the pair of attempt 6 on the first
capacitor. The first cell
leaves a residue of 0.06 LSB that has not decayed between 2 and 3 us, which the final cell does not
show. The one large-signal effect we did find is the rising overshoot with equal sink and tail
currents described above, which the sink margin brings down to 4.2 mV.

## The power-down switches and a fresh draw

Adding the power-down switches (all off in the run state) moved every later buffer copy of the short
model bench onto other mismatch draws. The trial sign-off run of commit 4d9ef2b then gave 0.417 to
0.525 mV over the eight estimates, and ss_cold sample 2 failed the 0.5 mV row. The same netlist with
the previous buffer (ports added, no switches) gave 0.442 and 0.471 mV at ss_cold, where the CI run of
6fe71d7 had shown 0.473 and 0.426, so the design's sigma at ss_cold was about 0.46 mV and the row had
passed on a lucky draw. An estimate over 64 copies scatters by about 9 %, so every one of eight passes
reliably only below about 0.42 mV.

We split the offset at ss_cold from 64 separately instanced copies of each device, biased at its
operating current (seed 1), and the gm ratios of one buffer's operating point.

| Device | sigma of Vgs (mV) | gm against the pair | Share at the input (mV) |
|---|---|---|---|
| input pair, 1000/4 | 0.195 | 1 | 0.276 |
| folding sink, 120/20 | 0.154 | 1.18 | 0.257 |
| mirror load, 20/20 | 0.648 | 0.22 | 0.204 |
| sum | | | 0.428 |

The kit's g5v0d10v5 models stop at L = 20 um, so a longer sink is two devices in series. A wider
single sink gains nothing (a 240/20 device showed 0.108 mV, but its gm rises by the same factor).

| Attempt | Offset, eight estimates (mV) | Phase margin A at sf_hot (deg) | Wake at ss_cold (us) | Outcome |
|---|---|---|---|---|
| previous buffer, fresh draw | 0.417 to 0.525 | 62.2 | 10.9 | row failed |
| stacked mirror load and stacked sinks, bias_n branch 1.8 units | 0.38 to 0.48 | 46.0 | | rejected, the mirror's pole fell onto the crossing |
| stacked sinks, bias_n branch 1.2 units | 0.29 to 0.41 | 61.2 | about 13 | the wake slowed |
| stacked sinks, bias_n branch 1.8 units | 0.29 to 0.405 | 61.2 | 9.9 | kept |

With the sinks stacked, the composite needs a higher gate voltage, so it came on later in the bias_n
ramp, and the tail meanwhile charged the folding nodes up to 1.6 V. A bias_n branch of 1.8 mirror units
(the diode three quarters of a sink, so the sinks stay 20 % above the tail) charges the larger gate
area faster. It costs about 5 uA a buffer, and the channel draws 249 uA at tt against 234 uA before.
Every figure in the table is from `signoff sim` on the work tree of 2026-12-21 (`model_short` at the
four corners under two samples, `stability` at sf_hot_high, `powerdown` at ss_cold).

The folding-node switches added afterwards (see `doc/notes/buffer-power-down.md`) moved the draws
once more. In the CI run of commit 56fd7cf the eight estimates lie at 0.36 to 0.44 mV, the worst at
ss_cold, sample 2.
