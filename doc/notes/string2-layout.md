# Second string layout

`layout/string2.tcl` draws `ladder_string2` in Magic with the kit's `sky130_fd_pr__res_high_po_0p69`
generator (w = 0.69 um, l = 5.3 um, about 3 kohm, no guard ring of its own). `make layout` runs it and
writes `build/layout/ladder_string2.gds`.

## Row

The 32 units stand upright in one row at a pitch of 1.29 um, with two dummy units of the same size at
each end whose pads are strapped to the substrate ring (VSSA). The string runs as a meander: tap k joins
units k-1 and k at the top for odd k and at the bottom for even k, so each gap between two units holds
exactly one joint. A metal2 track rises from each joint through its own gap to the pin row on the top
edge, which carries FA, F1 to F31 and FB from left to right, the order in which tree F takes them. FA
and FB leave from the bottom pads of the end units. Metal2 crosses the resistor bodies but no other
track.

| | Size |
|---|---|
| Whole cell, with tap ring | 50.1 x 16.2 um (812 um2) |

No current flows in the tap tracks, and the 0.4 uA that the string carries between the buffers drops
nothing that matters in its metal, so the tracks are minimum width.

## The repeated fine tap

The planted fault that repeats a fine code now lives in this script (`tests/faults/string2_repeat.patch`),
because the schematic's tap-wire resistors that it used to move are gone. The first version joined F6's
track to F5's, which makes the two ports one net. Magic can't extract a cell with two shorted ports, so
the fault could never reach the model. The fault now hangs unit 6 from F5 instead of from unit 5, so unit
5 carries no current and F6 sits on its open end at F5's level. Those stay two nets, LVS reports the
misplaced resistor end, and the model's DNL reads -1 LSB at typical (`model_short` at tt without
mismatch, run on this layout).
