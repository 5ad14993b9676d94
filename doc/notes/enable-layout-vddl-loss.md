# Enable layout: PDB rose on a ramp after VDDL was lost

With every leaf extracted, `make blocks` stopped on the enable block bench at ss_cold: "PDB rose during
a VDDA ramp in power-down". In the bench's last phase VDDL collapses at 88 us, VDDA falls 2 us later,
and VDDA ramps again over 92 to 102 us with VDDL still missing. PDB peaked at 1.42 V in that ramp,
where the schematic gave 0.8 mV. The other corners stayed below 4 mV.

## Cause

After VDDL is lost, only the fail-safe stack (two 0.5/15 PMOS in series) pulls x up to VDDA, with tens
of nA at ss_cold. The drawn x node carries about 38 fF of wiring on top of the 35 fF MIM: 9.4 fF to
VSSA, 8.0 fF to runb, 6.2 fF to PDB, 4.6 fF to s and 9.9 fF to VDDA. At 89.9 us x had reached 1.3 V
instead of about 2.5 V, so when VDDA fell it took x down to -0.6 V through the MIM. The ramp then
started with x far below VDDA, PDB's inverter turned on, and the keeper, whose gate is PDB, let go of
x. PDB stayed up near 1.3 V until the stack caught up near 2.4 V of VDDA.

Removing the extracted capacitance on x, or on PDB, or only the 6.2 fF between them, brought the peak
back to 1 to 1.5 mV in the extracted netlist. Adding those 6.2 fF to the schematic alone did not
reproduce it, so it is the sum of the wiring on x that slows the stack.

## Attempts

We ran the enable bench at ss_cold on the extracted netlist with the MIM at several sizes (the first
three through edited copies of the extracted netlist, the last two drawn and extracted):

| MIM | PDB's peak in the ramp | VDDL loss to PD at half rail |
|---|---|---|
| 3 x 3 um | 2.5 mV | 1.71 us |
| 4 x 4 um (first drawn) | 1.42 V | |
| 5 x 5 um | 0.46 V | |
| 6 x 6 um | 0.39 V | |
| 8 x 8 um | 0.36 V | 2.07 us |
| 12 x 12 um | 0.32 V, and power-down was not asserted in time on a slow VDDL fall | |

A larger plate slows x after VDDL is lost, which is what the bench's second drop catches.

## Fix

The MIM is now 3 x 3 um, about 20 fF, drawn and in the schematic. With the wiring's 10 fF to VDDA it
still holds x on slow ramps. The enable bench passed at all six corners on the drawn cell, with PDB's
peak in that ramp at most 4.2 mV (ss_hot) and VDDL loss to PD at most 1.71 us (ss_cold). The 1 ms
ramps of `benches/enable_slow.sp` with VDDL missing, run by ngspice on the drawn cell's extracted
netlist, peaked PDB at 2.5 mV at ss_cold and 0.8 mV at ff_hot. On a 10 ms VDDA ramp at ff_hot with VDDL and RUN at 0 (a one-off deck on the extracted cell,
not in the project) PDB peaked at 18 mV. The 35 fF plate gave 2 mV there on the schematic.

The margin is thin at ss_cold: x reaches VDDA in about 1.7 us after VDDL is lost, against the bench's
2 us before VDDA falls. A shorter brown-out than that can still start the next ramp with PD low for a
few microseconds, as it could on the schematic with its 1.27 us.
