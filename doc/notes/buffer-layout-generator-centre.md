# Buffer layout: generator cells centred on their poly

Every transistor of `ladder_buffer` is drawn with its gates contacted on top only (`topc 1 botc 0`), so
that the source and drain strips can run down in metal1 into the row's channel. The first cut placed
each generator cell with its origin at the middle of the diffusion. Magic then reported 56 errors of
via.5a (metal1 overlap of via1) on the output device's source strips, and 72 of met1.2 before that.

The generator centres its cell on the extent of the poly, not of the diffusion. With a contact on one
side only, the poly reaches 0.44 um past the diffusion on top (0.485 um on a PMOS) and 0.13 um below, so
the diffusion sits 0.155 um (NMOS) or 0.1775 um (PMOS) below the cell's origin. Every strip, via and
gate bar of the script was that much off the drawn device, and the long via1 strips on the output
device's sources reached past the diffusion into the gate pads.

The script now places each cell that much higher, so that the diffusion starts exactly at the row's
height, and paints metal1 under each via1 strip with 0.1 um to spare at both ends. Magic's DRC and the
kit's KLayout deck are clean since.
