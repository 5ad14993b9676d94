# Probing every tap made the linearity run 15 % slower

The model's comparison in the linearity bench needs the taps of both strings and each buffer's input
and output at every code. The first version saved all of them in the core's transient: VREF, the 32
first-string taps, FA, the 31 second-string taps, FB, the three buffer inputs and the output, 69
vectors beside the four that the bench already saved. At typical, on a loaded machine, the core's
transient then took 194 s of CPU time against 169 s without them, which over the 24 runs of CI is
about 10 CPU minutes.

The trees end on the buffers' gates and carry no current at a settled code, so a buffer's input is the
level of the tap that it is on. Each first-string tap is now read from A's or B's input at the codes
that select it (even taps through A, odd taps through B), and each second-string fraction from the
output buffer's input between FA and FB. Seven vectors are saved: VREF, the three buffer inputs, FA,
FB and the output. The core's transient with these was not timed on its own. The whole bench (logic,
core and model) took 214 s of wall time at typical on the same loaded machine, and gave a model INL
difference of 0.045 LSB, as the full set did.
