# Model floor near ground

Near ground the buffer's output no longer follows its input. The output NMOS sinks the output
PMOS's current with less and less drain voltage, so the first stage must lift its gate, and the
follower's error grows as the output falls. Once the first stage runs out of swing the NMOS sits in
deep triode with its gate near 2.8 V, and the output stays on a floor of I times its on-resistance
whatever the input does. The channel meets this at code 0, where the output buffer follows buffer A
on the first string's foot tap (4.67 mV plus both offsets), and again in the million-seed DNL tail at
code 1.

The model's follower now has the same three parts. With `lin = (1 + gain) vin + offset`, the output
is `floor + u`, where u solves

    u - knee^2 / u - tail * ln(1 + tail_width / u) = lin - floor

The log term is the NMOS in triode (its gate must rise by about n UT ln(1 / (1 - exp(-Vds / UT))) and
the first stage's gain turns that into an input error), `knee` sets how sharply the output leaves the
floor, and `floor` is the level it tends to as `lin` falls. The old follower,
`0.5 (lin + sqrt(lin^2 + 4 f^2))`, is this equation with floor and tail at zero and `knee = f`, and it
fell towards 0 V as f^2 / |lin|. `model/ladder.va` solves the equation by fixed-point passes through
the hyperbola, which converge because each pass shrinks the error by a factor of at most
tail / (2 knee), and the fit holds the tail at or below the knee. The passes stop when one moves u by
less than a part in 1e9. The same function in Python (`follower` in `ladder/characterise.py`) is
what the fit uses, and the model's tests hold the two together.

## The transistors

The output buffer of each characterisation deck was swept with its input from -8 to 8 mV in 0.1 mV
steps (all three buffer inputs on one source, the rest of the deck unchanged, run with the sample's
own `.spiceinit`). The table gives the output buffer of the first sample of each corner, in uV,
against the old fit (commit 56edf8a) and the new one. The output buffer's fitted offset is -0.68 mV
at tt, -0.75 mV at ss_cold and -0.70 mV at ss_hot, so the knee lies near 0.7 mV of input.

| Input (mV) | tt transistors | tt old | tt new | ss_cold transistors | ss_cold old | ss_cold new | ss_hot transistors | ss_hot old | ss_hot new |
|---|---|---|---|---|---|---|---|---|---|
| -8 | 80.2 | 7.6 | 81.9 | 60.1 | 6.0 | 59.8 | 126.2 | 13.4 | 131.7 |
| -4 | 81.6 | 14.0 | 82.1 | 61.1 | 11.0 | 60.2 | 129.6 | 24.8 | 132.2 |
| -2 | 82.8 | 24.3 | 82.5 | 62.0 | 18.9 | 60.8 | 132.7 | 42.8 | 132.9 |
| -1 | 83.8 | 38.3 | 83.0 | 62.8 | 29.4 | 61.6 | 135.3 | 66.7 | 134.1 |
| 0 | 86.1 | 86.1 | 85.3 | 64.4 | 64.4 | 64.9 | 141.4 | 141.4 | 138.8 |
| 0.5 | 92.9 | 182.9 | 98.6 | 68.2 | 136.5 | 76.9 | 154.7 | 261.7 | 161.2 |
| 0.6 | 120.6 | 221.1 | 117.3 | 82.2 | 166.9 | 87.7 | 172.8 | 302.1 | 183.0 |
| 0.7 | 172.9 | 268.6 | 164.8 | 117.5 | 206.7 | 114.2 | 227.0 | 349.6 | 226.5 |
| 0.8 | 243.4 | 325.7 | 238.6 | 175.2 | 257.1 | 169.4 | 296.7 | 404.3 | 292.7 |
| 1 | 413.4 | 465.3 | 414.5 | 336.3 | 388.5 | 335.2 | 461.2 | 534.2 | 459.2 |
| 2 | 1377.7 | 1372.1 | 1379.9 | 1300.6 | 1294.4 | 1302.4 | 1410.0 | 1399.0 | 1412.0 |
| 4 | 3361.8 | 3343.8 | 3360.1 | 3286.7 | 3269.8 | 3287.0 | 3384.9 | 3350.2 | 3384.9 |
| 6 | 5354.5 | 5336.4 | 5351.3 | 5280.4 | 5263.6 | 5279.9 | 5373.1 | 5337.0 | 5372.0 |

At -8 mV of input the floor is 80 to 87 uV at tt, 60 to 66 uV at ss_cold and 126 to 135 uV at ss_hot
over all three buffers of both samples, and it has drifted down by 4 to 15 uV from its level at 0 V. Above
the knee the transistors sit about 30 uV above their straight line at 5 mV of output, which the old
hyperbola gave only in part. Over the whole sweep, and for every buffer of both samples at all three
corners, the new fit stays within 12.1 uV of the transistors (largest at ss_hot sample 2, buffer B),
where the old one was up to 130 uV off.

## The fit

The short model bench's first deck now solves 20 more operating points after the 32 settled ones,
with all three buffer inputs at -8, -4, -2, -1.5 to 1.5 in 0.25 mV steps, 2, 3, 4 and 6 mV. The fine
steps cover the knee for offsets of about 1.5 mV either way. This took the deck from about 13 s to
about 22 s a sample on the shared machine. `fit_buffer` then fits offset, gain error, floor, knee,
tail and tail width together by least squares over all 52 points of each buffer. Two simpler fits
were tried first and dropped:

- The line from the settled points and the floor from the 20 points alone met the 20 uV at tt and at
  the slow corners, but at ff_hot it extrapolated the tail to a width of 94 to 169 mV, which put the
  model 12 to 17 uV above the transistors at the lowest settled points (42 to 100 mV).
- Alternating the line and the floor over all points converged slowly. With model-made data it left
  the offset 1.4 uV off after two rounds and needed about ten.

The fitted output buffer, with the largest error over its own 52 points (the first samples of the
runs named below):

| Corner | Floor (uV) | Knee (uV) | Tail (uV) | Tail width (mV) | Largest error at its points (uV) |
|---|---|---|---|---|---|
| tt | 81.7 | 45.4 | 23.1 | 14.2 | 6.8 |
| ss_cold | 59.4 | 61.2 | 14.9 | 34.8 | 8.7 |
| ss_hot | 131.2 | 67.2 | 27.4 | 59.2 | 6.5 |
| ff_hot | 133.9 | 35.5 | 35.5 | 70.1 | 6.8 |

At ff_hot the tail reaches its limit of the knee on some buffers, and the largest error of any buffer
there is 9.1 uV. The yield sweep keeps each corner's floor, knee, tail and width as characterised and
draws only the offsets, as it did with the old floor.

## Code 0 against the transistors

`python3 -m ladder.floor` takes the characterisation deck of a sample at code 0 (A on tap 0, B on
tap 1 with the second string between them, the output buffer on A's output) and sweeps a source in
front of the output buffer from -8 to 1 mV, which stands for the sum of A's and the output buffer's
offsets beyond the sample's own. The model gets the same sum on the output buffer's offset. `make
floor-case` runs it on the first sample of tt, ss_cold and ss_hot and writes the model's test case.
Outputs in uV, old model on the old fit of the same sample:

| Corner | Offset sum (mV) | Output buffer input (mV) | Transistors | Old model | New model | Old error | New error |
|---|---|---|---|---|---|---|---|
| tt | 0 | 4.93 | 4285.9 | 4245.4 | 4282.2 | -40.5 | -3.8 |
| tt | -2 | 2.93 | 2296.2 | 2259.1 | 2294.9 | -37.0 | -1.2 |
| tt | -4 | 0.93 | 349.4 | 395.9 | 347.9 | +46.5 | -1.5 |
| tt | -6 | -1.07 | 83.7 | 36.3 | 82.9 | -47.4 | -0.8 |
| tt | -8 | -3.07 | 82.1 | 17.3 | 82.2 | -64.7 | +0.2 |
| ss_cold | 0 | 5.08 | 4359.8 | 4330.4 | 4357.8 | -29.4 | -2.0 |
| ss_cold | -2 | 3.08 | 2368.1 | 2340.9 | 2367.3 | -27.3 | -0.9 |
| ss_cold | -4 | 1.08 | 405.9 | 437.9 | 404.3 | +32.1 | -1.6 |
| ss_cold | -6 | -0.92 | 62.9 | 30.5 | 61.7 | -32.4 | -1.1 |
| ss_cold | -8 | -2.92 | 61.6 | 14.1 | 60.4 | -47.4 | -1.1 |
| ss_hot | 0 | 4.96 | 4339.3 | 4267.1 | 4336.8 | -72.2 | -2.5 |
| ss_hot | -2 | 2.96 | 2355.4 | 2291.0 | 2354.6 | -64.4 | -0.8 |
| ss_hot | -4 | 0.96 | 427.3 | 482.2 | 423.0 | +55.0 | -4.3 |
| ss_hot | -6 | -1.04 | 135.2 | 64.0 | 134.0 | -71.2 | -1.2 |
| ss_hot | -8 | -3.04 | 130.9 | 30.8 | 132.4 | -100.1 | +1.6 |

Over every 0.1 mV step from 0 to -8 mV the largest error of the new model is 8.4 uV at tt, 7.7 uV at
ss_cold and 10.5 uV at ss_hot (old model 90.5, 84.0 and 109.7 uV). On the second samples, swept the
same way, it is 8.1, 5.6 and 6.4 uV (old 83.0, 62.7 and 129.1 uV). The old model was already 30 to
75 uV low at an offset sum of 0, because both A and the output buffer lacked the tail at 5 mV.

With the sum on the output buffer, the first sample's DNL at code 1 crosses -0.9 LSB at a sum of
-5.4 mV at tt (old -5.7 mV), -5.5 mV at ss_cold (old -5.7 mV) and -5.4 mV at ss_hot (old -5.9 mV).
The model now reaches the failing DNL earlier, as the transistors do.

## Effect on the channel figures

Codes 0 to 31 move most, where buffer A sits on the foot tap and both A and the output buffer now
carry their tails. Code 0 rises by 37 and 39 uV on the two tt samples, 27 and 26 uV at ss_cold and
70 and 72 uV at ss_hot. Codes 32 to 63 move by up to 6 uV at tt and 18 uV at ss_hot, and the rest
by up to 5 uV at tt and 10 uV at ss_hot (0.009 LSB), because the joint fit shares the lowest settled
points between the line and the tail. At the settled points above 0.1 V the new fit is the closer
one to the transistors, with a largest error of 1.1 uV against 3.5 uV at tt and 2.8 uV against
7.0 uV at ss_hot (first samples). Because code 0 is an end of the endpoint fit, INL moves by up to
0.05 LSB. The model bench, which compares the model with the linearity sweep of the same transistors
without mismatch, shows that the move is towards the transistors.

| Figure | Corner | Before (56edf8a) | After |
|---|---|---|---|
| `model_short.dnl_min_lsb`, samples 1 and 2 | tt | -0.0515, -0.0496 | -0.0515, -0.0496 |
| `model_short.inl_abs_max_lsb` | tt | 0.307, 0.650 | 0.333, 0.625 |
| `model_short.zero_error_lsb` | tt | 3.623, 3.846 | 3.654, 3.880 |
| `model_short.fullscale_error_lsb` | tt | -1.129, -0.837 | -1.125, -0.834 |
| `model_short.dnl_min_lsb` | ss_cold | -0.0560, -0.0494 | -0.0560, -0.0494 |
| `model_short.inl_abs_max_lsb` | ss_cold | 0.424, 0.641 | 0.443, 0.624 |
| `model_short.zero_error_lsb` | ss_cold | 3.695, 4.001 | 3.719, 4.023 |
| `model_short.fullscale_error_lsb` | ss_cold | -0.978, -0.583 | -0.975, -0.581 |
| `model_short.inl_abs_max_lsb` | ss_hot | 0.330, 0.639 | 0.381, 0.592 |
| `model_short.zero_error_lsb` | ss_hot | 3.641, 3.856 | 3.701, 3.918 |
| `model.inl_agreement_lsb`, no mismatch | tt | 0.0345 | 0.0029 |
| `model.level_difference_max_lsb` | tt | 0.0363 | 0.0064 |
| `model.model_inl_abs_max_lsb` (transistors 0.0416) | tt | 0.0086 | 0.0387 |

At ff_hot, run after the change only, the short bench gave a DNL of -0.0477 and -0.0494 LSB and an
INL of 0.318 and 0.562 LSB. The model itself is slower: 1000 parameter sets over all codes took
1.3 s against 0.67 s with the old follower. From the CPU time of the last million-seed sweep we
expect that to add about 40 % to it, which was not measured.

## Runs

All on 2026-12-21, in a clone of 56edf8a on the shared machine, each `signoff sim` with its own
`--out` folder under `build/`.

| What | Command | Code |
|---|---|---|
| before | `signoff sim signoff/ladder.toml model_short --corner C --samples 2` for tt, ss_cold and ss_hot, and `signoff sim signoff/ladder.toml model --corner tt --samples 0` | 56edf8a |
| transistor sweeps | the first deck of each before run with the three buffer inputs on one swept source, `dc` from -8 to 8 mV in 0.1 mV steps (-8 to 6 mV for tt sample 1), with `SPICE_USERINIT_DIR` on the run's `spice` folder | deck only |
| after | the same `signoff sim` commands, and `model_short` at ff_hot | working tree of model-floor, as committed |
| test case | `make floor-case`, then `python3 -m ladder.floor` on the three second samples of that run | working tree of model-floor, as committed |

The mismatch draws are the same before and after, because the decks keep every device in its place
and only add sources and operating points.

## With the buffer of the phase-margin change

The figures above are for the buffer of the offset work. The phase-margin change (output stage of
5 mirror units, 14 pF) came in afterwards, and its larger output current lifts the floor. `make
floor-case` was run again on 2026-12-21 on the merged tree (commit 4b4f0b2 with the test case
rewritten), and the test case now holds that buffer. At an offset sum of -8 mV the transistors give
117, 87 and 186 uV at tt, ss_cold and ss_hot (first samples). The model on each sample's fitted
parameters stays within 8.3, 9.9 and 12.4 uV of them from 0 to -8 mV, against 118, 106 and 149 uV
for the old follower.
