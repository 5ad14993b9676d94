# Buffer layout: taps within the latch-up distance

The first clean cut had only a guard ring round each group. Magic's full rules reported LU.2 (N-diff
to P-tap at most 15 um) 49 times and LU.3 (P-diff to N-tap) 39 times. The fingers are 30 to 100 um
tall, so the middle of a finger lies up to 50 um from the ring above and below it.

Each device now has a tap column on both sides, 1 um from its diffusion, as tall as the device: p-tap
in the NMOS ring, n-tap in the two wells. The devices of a packed row stand 2 um apart, so neighbours
share one column, and the rings moved out to 2 um from the diffusion to keep the tap-to-tap spacing
(diff/tap.3). Each column runs on in local interconnect to its ring, down or up through the row's own
channel, where only the metal1 strips and gate stubs cross it. The lower row of the mirror load has
both of its neighbours' rows in the way, so its columns end on a local-interconnect rail between the
two mirror rows, which joins the ring's sides.
