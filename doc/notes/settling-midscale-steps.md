# Settling: jumps across the scale

The settling bench used to run only the full-scale rise and the fall to code 0. Those steps move one
coarse buffer each way while the output buffer reads it directly. A jump across the scale is
different: both coarse buffers move by many taps, and the output buffer's input can move from the
second string's FA end to its FB end. In the function bench such a jump (192 to 800 at ss_cold)
seemed to have a slow part of 1 to 2 LSB, and a private deck with the function bench's settings was
still 1.27 LSB short of the final level 3.7 us after the edge.

That slow part was not in the circuit. It was the trapezoidal rule ringing from point to point in the
function deck, as the note "Select lines beyond their rails, and a slow part that was not there"
shows. With Gear, or with the settling deck's own tolerances and 20 ns steps, the same jump settles
in 1.5 us at ss_cold.

## The bench

After the full-scale rise and fall the code now jumps across the scale five times. Each jump moves
both coarse buffers, and each direction starts and ends once in an even and once in an odd segment.

| Step | Segments | Direction | Fine tap of the output buffer |
|---|---|---|---|
| 0 to 1023 | 0 to 31 | rise | F0 (FA) to F1 |
| 1023 to 0 | 31 to 0 | fall, final value from the operating point | F1 to F0 |
| 0 to 192 | 0 to 6 | up, even to even | F0 to F0 |
| 192 to 800 | 6 to 25 | up, even to odd | F0 to F32 (FB) |
| 800 to 239 | 25 to 7 | down, odd to odd | F32 to F17 |
| 239 to 784 | 7 to 24 | up, odd to even | F17 to F16 |
| 784 to 192 | 24 to 6 | down, even to even | F16 to F0 |

`settle_us` is the worst of every step, and each step's figure is printed beside it
(`settle_rise_us`, `settle_fall_us`, `settle_jump_192_800_us` and so on). Every step except the fall
takes its final value at the end of its window, and the run gives no figure if the output still
moves by more than 0.01 LSB over the second half of any such window.

The windows are as short as that check allows with some margin. At ss_cold the rise still moves by
0.012 LSB over the second half of a 10 us window and the jump from 192 to 800 by 0.013 LSB over an
8 us window, so the rise and fall keep 12.5 us and the jumps take 10 us. The drift is then at most
0.0031 LSB (ss_cold). The fall's 12.5 us window can show a settling time up to the 10 us limit,
because its output only has to stay inside the band over the last fifth. The run is 81 us long,
where it was 46 us. Run side by side at ss_cold on a loaded machine, the old deck took 33 s and the
new one 64 s.

## Figures

Every figure below is `signoff sim signoff/ladder.toml settling --corner C --samples 0` of 2026-12-21
with the extracted first string. The first line is the committed bench as given in the note "Buffer:
slow tail to code 0 under mismatch", and its ss_cold figure was repeated here (2.881 us). The other
lines are the bench with the jumps.

| Figure (us) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Before: `settle_us`, worst of rise and fall | 2.15 | 2.88 | 2.73 | 1.62 |
| `settle_us`, worst of every step | 2.147 | 2.881 | 2.726 | 1.618 |
| `settle_rise_us` | 1.740 | 2.600 | 2.160 | 1.364 |
| `settle_fall_us` | 2.147 | 2.881 | 2.726 | 1.618 |
| `settle_jump_0_192_us` | 0.771 | 1.230 | 1.102 | 0.733 |
| `settle_jump_192_800_us` | 1.379 | 1.500 | 1.399 | 1.105 |
| `settle_jump_800_239_us` | 1.262 | 1.575 | 1.242 | 1.106 |
| `settle_jump_239_784_us` | 1.241 | 1.701 | 1.485 | 1.348 |
| `settle_jump_784_192_us` | 1.122 | 1.732 | 1.480 | 0.908 |
| `end_drift_max_lsb` | 0.0011 | 0.0031 | 0.0019 | 0.0004 |

The fall to code 0 stays the slowest step at every corner, and the worst jump settles in 1.73 us
(784 to 192 at ss_cold). Under the six mismatch samples at ss_hot (`--corner ss_hot --samples 6`)
`settle_us` was 2.488 to 2.833 us (sample 2), the same as before the jumps, the worst jump 1.424 to
1.505 us and `end_drift_max_lsb` at most 0.0020.

At ss_cold the same bench with Gear integration moved every step by at most 0.013 us (2.878 us for
the fall, 2.598 us for the rise, 1.512 us for the jump from 192 to 800), so the deck keeps the
trapezoidal rule, whose ringing at 20 ns steps is a few microvolts. Those two runs had 12.5 us windows
for the jumps.

## The remaining tail

What sets the window lengths is a tail of about 0.1 LSB with a time constant near 0.7 us at ss_cold.
It comes from the `bias_n` node of each buffer. That node carries the gates of both folding sinks
and their mirrors, about 6000 um2 of gate, and is held only by the diode-connected `xmnb` on half a
mirror unit. While a buffer slews, its folding nodes swing by some 35 mV and pull `bias_n` down by up
to 4 mV, and `bias_n` then recovers at the diode's pace. A private deck of the rise at ss_cold showed
the same time constant on `bias_n`, on `bias_pcasc` (whose branch mirrors `bias_n`) and on OUT.

We tried one change on a private copy of the buffer, which we did not commit. With `xmpn` at w=10
and `xmnb` at w=60 (a whole mirror unit into a diode twice as wide, so the sinks still mirror two
units) the tail shrank about thirty-fold, but every step settled a little later. `bias_n` sat 6 mV
lower, which lowers the sink current by a few percent.

| Bench at ss_cold | Committed buffer (`signoff sim`) | Prototype (private copy of that deck) |
|---|---|---|
| `settle_us` (fall) | 2.881 | 2.937 |
| `settle_rise_us` | 2.600 | 2.672 |
| worst jump | 1.732 (784 to 192) | 1.794 (192 to 800) |
| `end_drift_max_lsb` | 0.0031 | 0.0001 |
| drift of the worst jump over an 8 us window (LSB) | 0.013 | 0.0012 |

With that buffer the jumps could take 8 us windows, which would save about 12 us of the 81 us run.
It also costs one more half unit of current in each buffer.
