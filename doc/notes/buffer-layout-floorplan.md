# Buffer layout

`layout/buffer.tcl` draws `ladder_buffer` in Magic with the kit's 5 V MOS, MIM and res_high_po
generators. `make layout-buffer` runs it, writes `build/layout/ladder_buffer.gds` and the input pair's
placement `build/layout/buffer_placement.txt`, and prints the placement's gradient figures and the
resistance of the output stage's return. The schematic is drawn unchanged.

## Floorplan

| Group | Contents | Matching |
|---|---|---|
| NMOS ring, lower row | folding sinks `xmn1`/`xmn1s`, `xmn2`/`xmn2s` (two 60 um units each), bias_n diode `xmnb`/`xmnbs`, quarter sink `xmnpc`/`xmnpcs`, all L 20 um | one row mirrored about its centre: `xmn1` onto `xmn2`, `xmn1s` onto `xmn2s`, a dummy at each end |
| NMOS ring, upper row | cascodes `xmnc1`, `xmnc2`, `xmnbc`, output stage `xmo` (12 fingers of 50 um), switches `xpdn`, `xpdo` | none |
| n-well on tail | input pair `xm1`, `xm2`, two units of five 100 um fingers each | ABBA in one row, a dummy at each end |
| n-well on VDDA | mirror load `xmp3`/`xmp4` (two 10 um units each, L 20 um), cascodes `xmpc3`, `xmpc4`, bias mirror from IBIAS, PMOS switches | load as a cross-coupled quad in two rows, a dummy at each row end |
| beside the VDDA well | Miller capacitor, nine 27.83 um MIM units (the generator stops at 30 um) | nothing under it |
| between the NMOS ring and the wells | `xrc`, and the miller line from it to the MIM | |

Each device's strips run down in metal1 into a channel below its row and its gate up into a channel
above, onto metal2 tracks. Nets that leave their channel go on to a metal3 bus, most of them in the gap
between the two wells, with a bias or supply bus between each two signal buses that swing against each
other. Every device has a tap column on both sides, tied to its ring in local interconnect (see
[Buffer layout: taps within the latch-up distance](buffer-layout-latchup.md)).

The output stage's seven source strips join a metal2 plate 49.8 um tall that runs on its own through
the ring's right side to the VSSA pin. The rest of VSSA reaches the pin on its own bus and meets the
plate only there. The script computes the return from the drawn plate and the cut counts with the
kit's typical sheet and contact resistances: 0.632 ohm, 0.137 mV at 216 uA, against 0.3 mV at ff_hot.

## Results

| Figure | Value |
|---|---|
| Cell | 329.0 x 288.3 um, 94,952 um2 by signoff |
| Extracted devices | 84 (74 MOS fingers, 8 of them shorted dummies, 9 MIM units, 1 resistor), against 32 in the schematic |
| Pair offset under a 1 uV/um threshold gradient along x | 0 drawn (the centroids coincide), 47.5 uV side by side |
| The same along y | 0 drawn and side by side, since all fingers share one row |

Wiring capacitance of the extracted cell on the high-impedance nets and OUT, each the sum over all its
neighbours (`signoff extract signoff/buffer.toml`):

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| stage1 | 86.5 | VSSA 40.5, OUT 21.7, bias_ncasc 9.4 |
| fold_left | 233.3 | INN 81.9, tail 69.2, bias_n 27.9 |
| fold_right | 219.9 | INP 81.9, tail 57.6, bias_n 27.0 |
| mirror | 87.4 | VDDA 47.0, VSSA 9.6, bias_ncasc 7.0 |
| miller | 650.7 | OUT 628.2, VSSA 21.8 |
| OUT | 900.6 | miller 628.2, VSSA 233.7, stage1 21.7 |

Most of it belongs to the fingers themselves: Magic extracts the coupling from each gate and each
source strip to the drain strips beside it along the whole finger, which is why fold_left and
fold_right carry 82 fF to their own gate and 58 to 69 fF to tail. The 628 fF from miller to OUT is
counted twice (see [Buffer layout: the Miller capacitor's plates counted twice](buffer-layout-mim-overlap.md)).

`signoff run signoff/buffer.toml` passes DRC, LVS, extraction, both rows and the fault. The buffer alone
in unity gain at 0.6 V into 5 pF (`benches/buffer_alone.sp`) gives, drawn and extracted:

| Corner | Phase margin (deg) | Crossing (MHz) | Offset without mismatch (mV) |
|---|---|---|---|
| tt | 86.91 | 1.155 | -0.207 |
| ss_cold | 91.22 | 1.187 | -0.100 |
| ss_hot | 90.47 | 0.891 | -0.248 |
| ff_hot | 82.39 | 1.104 | -0.426 |
| sf_hot_low | 81.49 | 1.056 | -0.431 |
| sf_hot_high | 81.38 | 1.081 | -0.509 |

On the schematic (`signoff sim signoff/buffer.toml buffer_alone --schematic`) the offsets agree within
3 uV and the margins are 0.2 to 0.3 degrees lower, since the extracted Miller capacitance is higher.
Under mismatch (20 samples at tt) the offset spreads by 0.376 mV rms about its mean, against 0.5 mV.

## Tail well

The pair's well is the tail net, so the extraction puts 1.39 pF from the well to the substrate on tail,
which no schematic run sees. We expect it to slow the rising step, since the 10 uA tail charges it as
the inputs rise. With the buffer bench of the channel configuration at ss_cold (`buffer_step`, through the
temporary copy with the buffer's layout key):

| Buffer netlist | Rising settling (us) | Falling settling (us) | Rising slew (V/us) |
|---|---|---|---|
| schematic | 2.85 | 2.60 | 0.554 |
| extracted by Magic | 3.08 | 2.59 | 0.488 |
| extracted, without the 0.63 pF from miller to OUT | 2.97 | 2.47 | 0.504 |

The channel's settling row allows 10 us and the schematic channel takes 4.04 us, so the drawn buffers
leave ample room there.
