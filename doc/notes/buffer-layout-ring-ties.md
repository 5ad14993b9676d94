# Buffer layout: rings that reached no net

With DRC clean, LVS of `ladder_buffer` failed with every NMOS body on `untied_substrate`, every PMOS
body of the load's well on a well net of its own, and the input pair's well apart from the tail. The
tracks of VSSA, VDDA and tail ran to the rings, because the script lists each ring tie as a terminal of
its channel, but only the devices' strips and gate stubs got a via1. The three rings were metal1 that
no track touched, so the substrate and both wells floated.

Each ring tie now gets its via1 where its track crosses the ring's left side. LVS matches since,
with the pair's well on tail and the substrate on VSSA.
