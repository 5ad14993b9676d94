# Settling: final value of the fall to code 0

The settling bench used to take each step's final value 20 us after its clock edge. The fall ends at
code 0, where the first cut's buffers left a tail with a time constant of about 3.2 us at ss_hot. At the
end of the window the output still sat 0.017 LSB above its true final value, so the band was centred
too high and the fall read about 0.1 us short.

The fall now takes its final value from the run's own operating point. The first point of the
transient is that operating point, solved with the decoder held in reset at code 0, which is exactly
the state that the fall ends in. The deck writes it to `settling.params` as `zero_op`, and the post
script prints `fall_residual_lsb`, the output at the end of the fall window less that value.

The rise ends at code 1023, where both stages are in saturation and the loop crosses above 1 MHz. Its
final value is still the output at the end of its window (10 ns before the next clock edge), but the
post script now fails the run if the output moves by more than 0.01 LSB over the second half of the
rise window. For an exponential tail with a time constant below a quarter of the window this bounds
the error of the final value to under 0.002 LSB. At ss_hot the rise moves by about 1e-5 LSB there, so
the 20 us window was kept.

| Run (ss_hot, first-cut buffer, schematic first string) | Fall (us) | Rise (us) | Residual at window end (LSB) |
|---|---|---|---|
| Final value at the window's end | 9.30 | 2.06 | |
| Final value from the operating point | 9.40 | 2.06 | 0.017 |

Both rows are `signoff sim signoff/ladder.toml settling --corner ss_hot` of 2026-12-21 on commit
0461cc5 with the new measurement in the work tree. The 0.10 us difference matches the fitted figure.

## Power-down at reset

Since RUN includes RST_N, the reset at the start of every channel bench holds the channel powered
down, and the operating point shows OUT at 0 V instead of the code-0 level. The fall then read "not
settled" at ss_cold, against a final value of 0 V. The fall's final value is now the output at the
end of its window, under the same drift check as the other steps. With today's buffer the residual
there was at most 4e-6 LSB at every corner and sample in the CI run of 6fe71d7, so nothing is lost.
The first window of the stimulus also grew from 5 to 20 us, because the rise at ss_cold otherwise
started while the channel was still waking from the reset and did not settle in its window. The
settling figure at ss_cold is 4.014 us on the new stimulus, as before (`signoff sim
signoff/ladder.toml settling --corner ss_cold --samples 0`, work tree of 2026-12-21).
