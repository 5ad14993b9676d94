# Bias layout: latch-up distance inside the guard rings

The first cut of `layout/bias.tcl` had one p+ tap ring round the NMOS rows and the resistors, and one
n+ tap ring inside the n-well round the PMOS rows. Magic's DRC inside the script reported no error, but
the full rules that `signoff run signoff/bias.toml --only drc` applies failed LU.2 (76 places, n-diffusion
more than 15 um from a p-tap) and LU.3 (22 places, p-diffusion more than 15 um from an n-tap). The rows
sit 12 to 45 um apart once their routing channels are counted, so the middle rows were too far from
every side of their ring.

We now draw a tap bar across the ring between every two rows of the same region, of the same layers
as the ring and joined to it at both ends. The bars are tap and local interconnect only, so the metal1
stubs of the routing would cross them freely, and they lie between a row's gate channel and the next
row's source and drain channel, where no stub runs. After the change the KLayout deck and Magic's full
rules report no violation, and the cell grew from 21,384 to 22,842 um2.
