# First string layout

`layout/string1.tcl` draws `ladder_string1` in Magic with the kit's `sky130_fd_pr__res_high_po_2p85`
generator (w = 2.85 um, l = 40 um, no guard ring of its own). `make layout` runs it and writes
`build/layout/ladder_string1.gds` and the placement `build/layout/string1_placement.txt`, then prints
the placement's gradient figures (see the placement note).

## Array

The 40 active units stand upright in 5 rows of 8, at a pitch of 3.33 um across and 50.16 um up. The
middle row holds the foot's eight units, so the foot's centroid is the array centre. Its bottom pads are
joined by one metal1 strap that runs on to the substrate ring (VSSA), and its top pads by one bar that
is T0. The 32 string units fill the other four rows in the order described in the placement note.

A ring of 30 dummy units of the same size surrounds the array, at the same pitch, with both pads tied
to VSSA. LVS drops them as shorted dummies. A p+ substrate tap ring in li and metal1 surrounds the
dummies and is VSSA, which also gives every unit's body terminal its net.

| | Size |
|---|---|
| Units with dummies (10 x 7) | 32.8 x 345.1 um |
| Whole cell, with tap ring and buses | 64.1 x 349.4 um (22,402 um2) |

## Routing

Every pad reaches its tap net through a metal1 stub into the channel between unit rows, a via1 onto a
horizontal metal2 track, and a via2 onto a vertical metal3 bus beside the array. Even taps (T0, T2 ...
T30 and VREF, which is T32) run to the left, odd taps to the right, as the trees take them. Tracks whose
spans do not overlap share a height, which needs nine tracks a channel. No metal crosses a resistor
body. Each bus carries its port label in the top cell (VREF, T0 to T31), and VSSA is labelled on the
ring. The port order is the schematic's.

The schematic `spice/ladder_string1.spice` is exactly what is drawn: the units join at the tap nets
directly, and the wire resistors and capacitors that stood in before the layout existed are gone.
Capacitance-only extraction adds 719 fF of wiring in all, 24 to 60 fF on a tap (8 fF on VREF), most
of it on the metal3 buses. The estimate that the schematic carried was 5 fF. Behind the string's
largest tap resistance (about 38 kohm at mid-string) 60 fF adds about 2 ns, small beside the 3 to 7 pF
of buffer input gate that the tree path already drives.

## Results

From `signoff run signoff/string1.toml` on 2026-12-21 (working tree on commit 0461cc5, before this
layout was committed), extracted layout:

| Check | Result |
|---|---|
| DRC, kit KLayout deck and Magic full rules | no violation |
| LVS | 40 devices and 34 ports match |
| `string1_tap_error` (locked row, tt, 6 samples) | 0.276 LSB worst, tt sample 5, limit 6 |
| `string1_tap_error_corners` (4 corners x 6 samples) | 0.276 LSB worst, ss_hot sample 5, limit 6 |
| Planted fault `string1_unit_short` | caught by LVS: ports T5 and T6 shorted |

The whole run, planted fault included, took 15 s on this 8-core machine and 28 s of CPU time. The tap
error is set by unit mismatch, so it hardly moves between corners (0.2760 at tt, 0.2762 at
ss_hot for the same seed). The six typical samples with their post scripts took 5.2 s of CPU time
(`signoff sim signoff/string1.toml string1 --corner tt`).

The channel's `function` bench ran once on the extracted string (`signoff sim signoff/ladder.toml
function --corner tt`, same date and tree): error 3.82 LSB, smallest step 0.986 LSB, in 113 s of CPU
time. The other cells in that run were schematics.

## Problems met

- **The locked row draws its samples at typical only.** Its `samples = 6` has no `corners` key, so
  signoff ran it at tt alone and noted that no run set the resistor corner. The project adds
  `string1_tap_error_corners`, the same figure and limit at all four corners with six samples each.
- **The corner supply reaches nothing.** signoff refuses a row whose deck never uses `{vdd}` unless
  the row gives a reason, so the added row says that the string is passive and fed from the
  reference alone.
- **Tap voltages from an operating point.** `wrdata` after `op` writes a scale column of its own
  before the vectors, so the deck prints the 33 tap voltages to `string1.taps` with `numdgt=12`
  instead and the post script reads them by name.
- **Contact enclosures.** Magic's via1 and via2 areas need metal beyond them in one direction
  (0.03 um on metal2 for via1, 0.045 um on metal2 and 0.025 um on metal3 for via2). The tracks
  and stubs now run at least 0.1 um past each via, with via1 at 0.26 um and via2 at 0.28 um square.
