# Buffer: slow tail to code 0 under mismatch

With the final value of the fall taken from the operating point, the first-cut buffer settled the
full-scale fall at ss_hot in 9.40 us, a 6 % margin. Six fixed-seed mismatch samples at ss_hot
(`signoff sim signoff/ladder.toml settling --corner ss_hot --samples 6`, schematic first string) gave
8.93 to 11.53 us, so the row failed under mismatch.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| Fall to 0.5 LSB (us) | 8.93 | 11.53 | 9.01 | 9.01 | 10.40 | 9.13 |

In sample 2 the output buffer sits at 2.82 mV at code 0 (its offset is -1.63 mV), and its last
millivolts decay with a time constant of about 4.7 us against 2.7 us for buffer A at 4.45 mV. The
output NMOS is then in weak inversion and in triode, where the second stage's gain is about
`(exp(Vds/UT) - 1)/n`, roughly 0.07 at 2.8 mV and 85 C. That gain depends on the drain voltage alone,
so the `I2 / beta` rule of the plan stops helping once the device is this wide. The code-0 loop is
`gm1 * A2 / C1`, where C1 is the stage-1 node. With OUT held near AC ground by the triode device, the
whole Miller capacitor sits on that node, next to the gate of the output NMOS.

## Attempts

The first four rows were run on a copy of the sample-2 run folder at ss_hot with the cell edited. A
change that adds or removes a device shifts the mismatch draws of every later device, so row 3 is
effectively another sample.

| # | Change | Fall, sample 2 (us) | Phase margin, A at code 512, ff_hot (deg) |
|---|---|---|---|
| 1 | Output NMOS W from 600 um to 200, 300, 400, 1200, 1800 and 2400 um (L 0.5 um) | 14.85, 12.91, 12.11, 11.67, 12.38, 13.20 (11.53 at 600) | |
| 2 | Miller capacitor 6.5 to 4.5 pF, same nulling resistor | 8.18 | 59.0 |
| 3 | Capacitor (6.5 pF) from OUT to the cascode source `fold_right`, no resistor | 2.00 | 55.7 |
| 4 | As 3, with the old 13.7 kohm resistor in series | rise did not settle | 83.1, gain margin 9 dB |
| 5 | As 3, capacitor 8 pF, 4 kohm in series | 2.67 to 3.01 over six samples | 71.1 |
| 6 | As 3, capacitor 8 pF, 1.5 kohm in series (final) | 2.49 to 2.83 over six samples | 65.4 |

Attempt 1 shows the optimum near the first cut's width. A narrower device leaves weak inversion and
a wider one adds gate capacitance without adding gain. Attempt 2 helps in proportion to the smaller
capacitor, but the mid-scale crossing rises by the same factor and the margin at ff_hot falls to
59 degrees. Attempt 3 is indirect compensation. The capacitor now feeds its current through the
NMOS cascode, so at code 0 the stage-1 node carries only the output gate, and the code-0 crossing
rises from about 90 kHz to about 400 kHz. At mid-scale the loop is unchanged to first order, but the
channel's load on buffer A left only 55.7 degrees at ff_hot (55.9 for B, 62.8 for the output buffer,
full stability bench).

The phase margins of attempts 4 to 6 come from a one-copy stability deck at ff_hot (code 512, buffer
A). A resistor in series with the capacitor adds a zero and more margin as it grows, 61 degrees at
2 kohm, 72 degrees at 7 kohm and 83 degrees at 13.7 kohm, but the gain margin falls to 9 dB at the
top. The small-signal figures hide a large-signal problem. In `benches/buffer_step.sp` at ss_cold,
with the buffer fed 5 uA, the rising step to 1.2 V overshot and rang at about 2 MHz for several
microseconds. With an 8 pF capacitor the overshoot was 0.14 mV at 1.5 kohm, 0.18 mV at 2 kohm,
1.7 mV at 2.5 kohm, 8 mV at 3 kohm and 42 mV at 4 kohm, while the same operating point gave 88 degrees
in AC. Attempt 5 was therefore dropped after its channel runs had passed, and the cell now uses
1.5 kohm and 8 pF.

## Result

The final cell was run on 2026-12-21 with the extracted first string (`signoff sim
signoff/ladder.toml BENCH --corner X`, six samples where named). The rows that the change can move
all hold, and the new stability figures per code are in the note on the code ends.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Settling, worst of rise and fall (us) | 2.15 | 2.88 | 2.73 | 1.62 |
| Settling over six samples (us) | | 2.61 to 2.90 | 2.49 to 2.83 | |
| Least phase margin, A, B, output (deg) | 70.1, 70.3, 78.8 | 74.0, 74.1, 79.9 | 72.9, 73.1, 80.9 | 65.4, 65.5, 73.4 |
| VDDA rejection at 10 kHz, code 512 (dB) | 73.1 | 67.4 | 66.7 | 75.0 |
| VDDA rejection at 1 MHz, code 512 (dB) | 33.6 | 31.6 | 30.0 | 35.2 |
| Supply current, largest of codes 0, 512, 1023 (uA) | 194.6 | 147.1 | 202.8 | 280.2 |
| Bias start-up (us) | 6.82 | 7.96 | 7.36 | 5.80 |

The 1 MHz rejection fell from 38 to 48 dB to 30 to 35 dB, still above the 25 dB stretch goal. The
larger capacitor lowers the rising slew of `benches/buffer_step.sp` at ss_cold to 1.04 V/us with
5 uA, and the channel's rise at ss_cold still settles in 2.6 us.
