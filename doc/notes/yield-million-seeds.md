# Model yield over a million seeds, and the DNL tail at code 1

`make yield` was not fit for a million seeds a corner. The sweep drew every seed's parameters before
the first ngspice run and then joined every seed's 1024 levels into one array, 8 GB at a million
seeds, before it took any figure from them. It now draws each run's 1000 seeds inside the thread that
starts that run, reduces the run's levels to per-seed figures as soon as it returns, and deletes the
run's deck and raw file. What it keeps of every seed is its INL, worst DNL and the code of each, its
zero-code and full-scale errors and its three drawn buffer offsets (`seeds.npz`). The 20 worst seeds of
each tail (DNL, INL, zero-code and full-scale error) are kept with their full draw and their levels
near code 0 and near the worst code (`worst.json`), so that a tail can be explained and any of its
seeds run again alone with `python3 -m ladder.model`. `YIELD_CORNERS` picks the corners and
`YIELD_PROCESSES` (3 by default) the number of ngspice runs at once.

The seeds and the grouping into runs are unchanged, so the figures are the same. At 10,000 seeds on
the same characterisation at tt and ss_cold, the old and the new code gave the same four per-seed
arrays bit for bit, and every figure of `results.json` matched except the CPU and wall times.

| Code | Command (in a clone of 2504ddc, 2026-12-21) | Wall time, ss_cold and tt |
|---|---|---|
| before | `python3 -m ladder.yield_sweep --seeds 10000 --out build/helper_yield/old_10k build/helper_yield/char_*/spec/model_short/*_sample_*` (2 runs at once) | 12.4 s, 8.3 s |
| after | the same with `--processes 3 --out build/helper_yield/new_10k` | 7.2 s, 8.4 s |

The whole `make yield` with a million seeds at two corners peaked at 720 MB resident.

## A million seeds of 2504ddc

The run was `make yield YIELD_CORNERS="tt ss_cold" YIELD_SEEDS=1000000` in a clone of commit 2504ddc
whose only local changes were this sweep, its test and its Makefile target, on 2026-12-21 on the
shared 8-core machine with three ngspice runs at once. It took 32:53 in all, including the short model
bench at both corners (two samples each). Yields are over all 1,000,000 seeds, INL and DNL in LSB of
the endpoint fit, the errors in ideal LSB.

| Corner | Seeds | DNL above -0.9 LSB | Monotonic | INL mean | INL sigma | INL 99.9 % | Worst DNL | Zero-code error | Full-scale error | CPU | Wall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1,000,000 | 100 % (no failure) | 100 % | 0.853 LSB | 0.485 LSB | 2.89 LSB | -0.467 LSB at code 1, seed 115254 | 0.09 to 7.56 LSB | -5.22 to 2.79 LSB | 2126 s | 996 s |
| ss_cold | 1,000,000 | 100 % (no failure) | 100 % | 0.892 LSB | 0.513 LSB | 3.05 LSB | -0.511 LSB at code 1, seed 979964 | 0.08 to 7.77 LSB | -5.17 to 3.09 LSB | 1877 s | 877 s |

The largest INL of any seed was 4.32 LSB at tt (seed 394974) and 4.45 LSB at ss_cold (seed 961739).
At 10,000 seeds the same commit gave a worst DNL of -0.142 and -0.150 LSB and zero-code errors up
to 7.03 and 6.51 LSB.

## Where the DNL tail comes from

Every seed below -0.2 LSB has its worst step at code 1, and each of them has the offsets of buffer A
and the output buffer adding to about -4.7 mV or less. Elsewhere in the range no seed fell below
-0.158 LSB (tt, code 182) or -0.166 LSB (ss_cold, code 626), which is the ordinary spread of units and
of the A and B offsets. The five worst seeds of each corner:

| Corner | Seed | DNL | Code | Offset A | Offset B | Offset out | A + out | Output at codes 0, 1, 2 |
|---|---|---|---|---|---|---|---|---|
| tt | 115254 | -0.467 LSB | 1 | -3.07 mV | 0.20 mV | -2.28 mV | -5.35 mV | 0.095, 0.625, 1.656 LSB |
| tt | 66403 | -0.295 LSB | 1 | -2.22 mV | -0.19 mV | -2.75 mV | -4.97 mV | 0.154, 0.856, 1.866 LSB |
| tt | 758371 | -0.295 LSB | 1 | -3.14 mV | -0.48 mV | -1.92 mV | -5.06 mV | 0.137, 0.839, 1.842 LSB |
| tt | 585832 | -0.163 LSB | 1 | -2.48 mV | -0.53 mV | -2.23 mV | -4.71 mV | 0.241, 1.074, 2.104 LSB |
| tt | 104838 | -0.158 LSB | 182 | -2.04 mV | 2.57 mV | 0.06 mV | -1.98 mV | 2.33, 3.43, 4.53 LSB |
| ss_cold | 979964 | -0.511 LSB | 1 | -2.67 mV | -0.78 mV | -2.68 mV | -5.35 mV | 0.077, 0.564, 1.544 LSB |
| ss_cold | 411115 | -0.492 LSB | 1 | -2.35 mV | -0.02 mV | -2.95 mV | -5.30 mV | 0.081, 0.587, 1.604 LSB |
| ss_cold | 574838 | -0.441 LSB | 1 | -2.86 mV | -1.05 mV | -2.40 mV | -5.26 mV | 0.087, 0.643, 1.654 LSB |
| ss_cold | 624624 | -0.371 LSB | 1 | -2.50 mV | -0.15 mV | -2.64 mV | -5.14 mV | 0.102, 0.728, 1.748 LSB |
| ss_cold | 885467 | -0.345 LSB | 1 | -4.05 mV | -1.87 mV | -1.09 mV | -5.14 mV | 0.107, 0.758, 1.799 LSB |

At codes 0 to 31 buffer A sits on the first string's foot tap, 4.67 mV above ground (the R/8 foot
puts code 0 about 4 LSB up). The output buffer at code 0 therefore follows 4.67 mV plus the offsets of
A and of itself. When those two add to about -4.7 mV, the output buffer's linear output at code 0 is
near or below ground and it rests on its floor, so code 0 is lifted while code 1, one fine step
higher, is not. The step from code 0 to code 1 shrinks, and the worst DNL moves to code 1. The same
sum sets the zero-code error, which follows `4.00 LSB + 0.85 (offset A + offset out) / mV` with a
residual sigma of 0.004 LSB over the million seeds, so the two tails are one mechanism at its two
ends. The highest zero-code errors (7.56 and 7.77 LSB) come from sums of +4.17 and +4.42 mV.

Over a million seeds the sum has a mean of -0.41 mV and a sigma of 0.96 mV at tt (-0.34 and 1.02 mV
at ss_cold, where the offset spread is larger), so the seeds of the DNL tail are about 5 sigma out:

| Corner | A + out | Seeds | Worst DNL | Share with the worst step at code 1 |
|---|---|---|---|---|
| tt | below -5.0 mV | 2 | -0.467 LSB | 100 % |
| tt | -5.0 to -4.75 mV | 3 | -0.295 LSB | 100 % |
| tt | -4.75 to -4.5 mV | 11 | -0.163 LSB | 64 % |
| tt | -4.5 to -4.0 mV | 76 | -0.131 LSB | 13 % |
| ss_cold | below -5.0 mV | 5 | -0.511 LSB | 100 % |
| ss_cold | -5.0 to -4.75 mV | 6 | -0.279 LSB | 100 % |
| ss_cold | -4.75 to -4.5 mV | 22 | -0.213 LSB | 59 % |
| ss_cold | -4.5 to -4.0 mV | 144 | -0.166 LSB | 5 % |

To separate the offsets from the string units, the model was run on the corner's pooled channel with
equal units, B at the mean offset, and the offset sum set by hand, either split evenly between A and
the output buffer, or put all on the output buffer, or all on A (`build/helper_yield/handset.py` in
the clone, one ngspice run a corner).

| A + out | Split evenly, tt | All on the output buffer, tt | All on A, tt | Split evenly, ss_cold |
|---|---|---|---|---|
| -4.0 mV | -0.048 LSB (code 33) | -0.060 LSB (code 1) | -0.102 LSB (code 33) | -0.049 LSB (code 33) |
| -4.5 mV | -0.080 LSB (code 1) | -0.140 LSB (code 1) | -0.115 LSB (code 33) | -0.065 LSB (code 1) |
| -5.0 mV | -0.287 LSB (code 1) | -0.353 LSB (code 1) | -0.128 LSB (code 33) | -0.278 LSB (code 1) |
| -5.5 mV | -0.585 LSB (code 1) | -0.648 LSB (code 1) | -0.141 LSB (code 33) | -0.591 LSB (code 1) |
| -6.0 mV | -0.827 LSB (code 1) | -0.864 LSB (code 1) | -0.154 LSB (code 33) | -0.843 LSB (code 1) |
| -6.5 mV | -0.931 LSB (code 1) | -0.945 LSB (code 1) | -0.167 LSB (code 33) | -0.942 LSB (code 1) |
| -7.0 mV | -0.966 LSB (code 1) | -0.972 LSB (code 1) | -0.180 LSB (code 33) | -0.972 LSB (code 1) |

The tail needs the output buffer's floor. With the whole sum on A, buffer A rests on its own floor
at code 0, which widens the first segment's fine steps and hides the output buffer's knee, and the
worst step stays at code 33, where A's offset shortens the second segment. Split evenly, the model
crosses -0.9 LSB at a sum of about -6.35 mV, 6.2 sigma at tt, or about one seed in 3 billion.
Monotonicity itself cannot fail in the model, because its floor is a smooth, strictly rising
function, so DNL only approaches -1 LSB.

## Is the model's floor what the transistors do

The model's follower is `0.5 (lin + sqrt(lin^2 + 4 f^2))` with `lin = (1 + gain) vin + offset`. The
floor acts after the offset, which is right for an input-referred offset and an output stage that
runs out of drive near ground. `fit_buffer` takes `f` from one point, the output at zero input, and
from the offset of the straight-line fit of the same sample. The floors are not drawn. The sweep
draws new offsets and keeps that `f`, and the pooled channel is that of the first sample (`f` of the
output buffer is 0.292 mV at tt and 0.262 mV at ss_cold, while the second sample alone gives
0.146 mV at tt). The spread between samples shows that `f` is not a property of the output stage
alone. It absorbs the sample's offset because the hyperbola does not have the transistors' shape.

The output buffer of the tt sample-1 characterisation deck was swept from -8 to 6 mV at its input
(DC, 0.05 mV steps), with the deck and start-up file of that run unchanged and only the analysis
replaced (`build/helper_yield/floor/` in the clone, 2026-12-21). `lin` is the model's linear output
with that sample's fitted offset of -0.928 mV, and the DNL at code 1 is taken from a fine step of
1.164 mV on each curve against ideal LSB:

| `lin` at code 0 | Transistors, output | Model, output | Transistors, DNL at code 1 | Model, DNL at code 1 |
|---|---|---|---|---|
| -2.0 mV | 0.083 mV | 0.042 mV | -0.998 LSB | -0.956 LSB |
| -1.5 mV | 0.083 mV | 0.056 mV | -0.996 LSB | -0.899 LSB |
| -1.0 mV | 0.084 mV | 0.081 mV | -0.815 LSB | -0.728 LSB |
| -0.5 mV | 0.086 mV | 0.138 mV | -0.425 LSB | -0.441 LSB |
| 0 | 0.180 mV | 0.303 mV | -0.090 LSB | -0.189 LSB |
| 0.5 mV | 0.603 mV | 0.652 mV | -0.031 LSB | -0.077 LSB |
| 1.0 mV | 1.086 mV | 1.099 mV | -0.020 LSB | -0.041 LSB |
| 2.0 mV | 2.072 mV | 2.063 mV | -0.014 LSB | -0.020 LSB |

The same sweep of the ss_cold sample-1 deck gave the same shape with a hard floor of 60 uV: DNL at
code 1 of -0.841 LSB at `lin` = -1.0 mV (model -0.763), -0.453 LSB at -0.5 mV (model -0.468) and
-0.083 LSB at 0 (model -0.173).

The transistors have a sharper knee and a hard floor. Below about -1 mV the first stage drives the
output NMOS's gate to 2.78 V (at -3 mV input), the NMOS sinks the output PMOS's current in triode,
and OUT stays at 80 uV whatever the input, so codes 0 and 1 merge. The model instead falls towards
0 V as `f^2 / |lin|`. Over the range where the million seeds' tail lies (`lin` at code 0 from about
-0.7 to 0 mV, DNL from -0.6 to -0.1 LSB) the two agree within about 0.1 LSB, and the model is the
more pessimistic near 0. Deeper
in, the transistors are worse: they cross -0.9 LSB near `lin` = -1.2 mV where the model needs
-1.5 mV, which moves the failing sum from about -6.35 to about -6.05 mV (5.9 sigma at tt, about one
seed in 400 million). No seed of this run came near either.

The floor representation is therefore adequate for the million-seed figures above, but not
conservative in the deep tail, and its `f` depends on which sample characterised the corner. A floor
level and a knee taken from a swept zero-input region would describe the output stage itself. The
model and `fit_buffer` were left as they are here, and were changed afterwards (see the note "Model
floor near ground").

A deck taken out of a sign-off run folder must be run with `SPICE_USERINIT_DIR` pointing at that run's
`spice` folder. Without it ngspice does not load `ngbehavior=hsa`, the kit's mismatch parameters are
read differently, and the same deck gave buffer A an offset of -0.46 mV in place of the run's
+0.33 mV. The first floor sweep was made that way and was discarded.

## The run after the buffer change

Once the buffer's offset is reduced, the same figures come from

    make yield YIELD_CORNERS="tt ss_cold" YIELD_SEEDS=1000000

in the work tree, with results in `build/yield/results` (`results.md`, `worst.json`, `seeds.npz`) and
the histograms from `python3 doc/plot_yield.py build/yield/results PNG`. On 2504ddc it took 32:53 on
the shared machine: about a minute of short model bench a corner, then 996 s for tt and 877 s for
ss_cold with three ngspice runs at once. The tail should shrink with the offset sigma, since the sum
of A and the output buffer must still reach about -4.7 mV before code 1 moves.

## A million seeds after the offset change

With the buffer of commit 8c3ee8e (offset 0.39 to 0.43 mV rms at tt and 0.43 to 0.47 mV at ss_cold
in the sweep's own characterisation), `make yield YIELD_CORNERS="tt ss_cold" YIELD_SEEDS=1000000` ran
on commit 59502df on 2026-12-21, with only documents changed in the work tree, while other
simulations shared the machine.

| Corner | Seeds | DNL above -0.9 LSB | Monotonic | INL mean | INL sigma | INL 99.9 % | Worst DNL | Zero-code error | Full-scale error | CPU | Wall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1,000,000 | 100 % (no failure) | 100 % | 0.606 LSB | 0.291 LSB | 1.86 LSB | -0.117 LSB at code 901, seed 226423 | 1.22 to 6.06 LSB | -3.51 to 1.31 LSB | 2106 s | 784 s |
| ss_cold | 1,000,000 | 100 % (no failure) | 100 % | 0.646 LSB | 0.321 LSB | 2.02 LSB | -0.122 LSB at code 586, seed 738777 | 1.12 to 6.31 LSB | -3.53 to 1.64 LSB | 2078 s | 791 s |

The code-1 tail is gone. The worst step of either corner now lies inside the range, where the spread
of the units and of the A and B offsets sets it.

## A million seeds after the phase-margin change and the new floor

The same command ran on commit 9fbb3c0 on 2026-12-21, in a clean clone with nothing else in its work
tree, with the buffer of the phase-margin change (output stage of 5 mirror units, 14 pF) and the
model's follower that tends to a floor level near ground (`doc/notes/model-floor.md`). It took
28:26 in all while other simulations shared the machine.

| Corner | Seeds | DNL above -0.9 LSB | Monotonic | INL mean | INL sigma | INL 99.9 % | Worst DNL | Zero-code error | Full-scale error | CPU | Wall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1,000,000 | 100 % (no failure) | 100 % | 0.608 LSB | 0.291 LSB | 1.86 LSB | -0.117 LSB at code 901, seed 226423 | 1.26 to 6.10 LSB | -3.48 to 1.33 LSB | 2372 s | 811 s |
| ss_cold | 1,000,000 | 100 % (no failure) | 100 % | 0.646 LSB | 0.321 LSB | 2.02 LSB | -0.122 LSB at code 586, seed 738777 | 1.16 to 6.34 LSB | -3.51 to 1.66 LSB | 2347 s | 804 s |

The worst seeds and codes are those of the run before. The zero-code and full-scale ranges moved by
up to 0.04 LSB, mostly because the new floor carries the output buffer's triode tail at code 0. The
model took about 12 % more CPU time a seed than in the run before, on a machine whose load differed.
