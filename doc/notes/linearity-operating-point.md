# Linearity without a dc sweep

The plan was to solve `ladder_core` at every code in one ngspice `dc` sweep, each point starting
from the one before. On this machine's ngspice 45 a sweep point costs as much as a cold operating
point, so the sweep gave nothing over 1024 separate `op` runs. The measurements, all at typical:

| Circuit | Cold `op` | `dc` sweep, per point |
|---|---|---|
| three diodes on 1 kohm | 6 iterations | 6 iterations, also with a transient run first |
| two-stage follower of g5v0d10v5 devices | 8 iterations | 8 iterations, with nothing changing between points |
| `ladder_buffer` in unity gain | gmin stepping | gmin stepping at every point, about 250 iterations |
| `ladder_core` with its select buffers | gmin stepping, 2481 iterations, 6 s | gmin stepping at every point, about 3.8 s |

The first 41 codes took 155 s as a sweep, so a whole run would have taken over an hour. The failure
is not a tolerance matter. Looser `reltol`, `vntol` and `abstol`, a larger `itl2`, `rshunt`, `pivrel`,
KLU or Sparse, and a transient run before the sweep all left every point on gmin stepping. Replacing the
buffer's cascodes by shorts made the sweep converge in about 7 iterations a point, which is still a
cold start. ngspice starts each sweep point from its device predictor, and with the folded cascode
that start does not converge.

A transient is the only warm start that ngspice offers, so the second step of the linearity bench is
a transient of `ladder_core` alone, with the selects stepping at the first step's levels and the output
read at the end of each code window. A settled transient point solves the operating-point equations,
so the sample is the operating point up to whatever has not settled yet. The run's first point is a
true operating point at code 0, and the bench prints the difference as `zero_op_diff_lsb`.

## Integration settings

Trials over the first 41 codes, each against a run at `reltol` 1e-5, `vntol` 0.1 uV, `chgtol` 1e-13 and
`trtol` 1 whose end-of-window drift was 0.0006 LSB:

| Method and options | CPU time | Worst sample error |
|---|---|---|
| trapezoidal, `trtol` 7 | 16.2 s | 0.016 LSB |
| trapezoidal, `trtol` 1 | 19.9 s | 0.0049 LSB |
| backward Euler, `trtol` 7 | 21.5 s | 0.0048 LSB |
| backward Euler, `trtol` 30, maximum step 3 us | 11.2 s | 0.0091 LSB |
| second-order Gear, `trtol` 100 | 15.0 s | 0.046 LSB |
| backward Euler, `trtol` 30, device bypass | 8.4 s | 3.5 LSB |
| select edges of 300 ns or 1 us in place of 2 ns | 18.7 s, 27.9 s | 0.012, 0.019 LSB |

Backward Euler with `trtol` 30 and a 3 us maximum step is the cheapest setting within 0.01 LSB, and
the bench uses it. Device bypass moved samples by whole LSB and is never used. Slower select edges
save time points but cost more Newton iterations than they save.

The whole run at typical printed an end-of-window drift of 0.050 LSB, at code 512, and every code
above 0.01 LSB was the first code of a segment. There a coarse buffer moves by two taps, and
backward Euler with long steps decays a tail more slowly than the circuit does (by `1/(1 + h/tau)` a
step where the circuit decays by `exp(-h/tau)`), although it ends on the exact operating point. The
first code of every segment now gets a 12 us window, which costs a few long steps each.

The first whole sign-off run with these windows (a clean clone of commit 612fe3f, 24 runs) printed a
drift of up to 0.034 LSB, at ss_hot, and every code above 0.01 LSB lay between 16 and 30. The output
buffer there still holds 20 to 35 mV and settles nearly as slowly as below code 16, which had 20 us
windows already. The whole first segment now gets 20 us.

## Logic step

The first step costs about 16 time points a code whatever its tolerances, because every one of them
follows an event of the decoder or its kit buffers. With 200 ns windows and loose tolerances it took
30.6 s at typical on an otherwise idle machine, and 49 s while other simulations ran. Windows of
100 ns, `reltol` 5e-2, no select loads or the Sparse solver each changed that by less than 3 s. A code
change 5 ns after each edge saved a fifth but let the decoder register a mix of two codes (see the
note on the logic race).

## Against the whole channel's transient

`make linearity-transient` runs the first cut's linearity deck, a transient of the whole channel with
the decoder co-simulated, and the linearity bench, both at typical without mismatch, and prints the
largest difference of any code. Its run of 2026-12-21 on commit bf8a15c first gave 0.090 LSB, at
code 672, and the channel transient printed an end-of-window drift of 0.18 LSB. Its samples alternated
from point to point, which is the trapezoidal rule ringing at the buffers' cascode compensation and
not the circuit, so that deck now integrates with Gear. The rerun on the same commit with that change
gave 0.0010 LSB at most (code 1023), with a drift of 0.00016 LSB in the transient and 0.0042 LSB in
the linearity bench. The transient took 9.2 minutes and the linearity bench 2.5.
