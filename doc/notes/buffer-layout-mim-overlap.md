# Buffer layout: the Miller capacitor's plates counted twice

The extracted `ladder_buffer` holds the nine MIM units of the Miller capacitor (14.13 pF by the model,
against 14.01 pF for the one 83.5 um square of the schematic, the difference being the units' edges)
and also a wiring capacitance of 0.63 pF from miller to OUT. That is Magic's metal4-over-metal3 overlap
(84 aF/um2 in the kit's extraction rules) over the 6,970 um2 of the plates. The MIM's own top plate lies
between the two metals there, so the same area is counted once as the device and once as wiring, and
the extracted Miller capacitance is about 4.5 % high.

A higher Miller capacitance lowers the crossing and raises the margin, so the extraction flatters the
drawn buffer. With buffer A in its channel (`stability` at sf_hot_high, through a temporary copy of
the channel configuration with the buffer's layout key, not committed) the margins were

| Buffer netlist | Buffer A (deg) | Buffer B (deg) | Output (deg) |
|---|---|---|---|
| schematic | 61.18 | 61.34 | 68.51 |
| extracted by Magic | 63.97 | 64.12 | 69.25 |
| extracted, without the 0.63 pF from miller to OUT | 63.18 | 63.32 | 67.49 |

The last line, taken through `extracted = ` on an edited copy of the netlist, is the fairer figure.
The same netlist gives buffer A 69.15 degrees at tt and 65.79 at ff_hot.
We leave the kit's extraction as it is and do not shrink the capacitor to make up for it.
