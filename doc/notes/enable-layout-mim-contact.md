# Enable layout: the hold capacitor left unconnected

`layout/enable.tcl` joins the MIM capacitor xcx to the metal3 buses of x and VDDA by two metal4
wires, each ending in a via3 on its bus. The first cut drew each via3 as a 0.2 um square, the size of
the cut itself. Magic's DRC inside the script reported 4 errors, and LVS found three layout nets that
the schematic does not have: the capacitor's top plate with its metal4 wire, its bottom plate, and x
without the capacitor. Magic draws a contact as the cut with its enclosure, so a 0.2 um via3 is no
valid contact and writes no cut, and neither wire reached its bus.

Each via3 is now a 0.32 um square on a 0.6 um pad of metal3 and of metal4, which also covers the
enclosure on the 0.4 um bus. With that, `signoff run signoff/enable.toml --only drc,lvs,pex` reports
no DRC violation in either deck and an LVS match of 16 devices and 9 ports.

The same first run had 98 DRC errors from a slip of the script: the generator call for a unit sat
inside the `getcell` line, after the box had been moved to the unit's place, and the generator moves
the box back to the origin. Every unit was placed on top of the others at the origin. The script now
generates each cell before it sets the box.
