# Bias: the buffers woke before VDDA could hold a full-scale input

On a 1 ms VDDA ramp with `EN` and `RST_N` high and code 1023 registered, FA and FB followed VDDA to
2.00 V at tt and 2.16 V at sf_hot_high, above the 1.98 V top of the logic rail that tree F's devices
are built for, and OUT rose 0.87 to 1.04 V above its code at every corner. The slow start-up bench
showed it once it was added (`signoff sim signoff/ladder.toml startup_slow --corner C`, drawn leaves,
commit 64ff740).

## Cause

The bias released the buffers as soon as its sinks carried current. On a fast ramp the bias starts
only at 2.4 to 2.6 V of VDDA, which hid the fault. On a slow ramp it starts at 1.4 to 1.8 V, while a
buffer holds a 1.2 V input only once VDDA passes VREF by its input pair's Vgs and its tail's Vdsat,
2.15 to 2.33 V over the corners (a buffer alone on a 1 ms ramp, schematic). Until then the pair's tail
is in triode, the output load wins, and the output follows VDDA.

## Fix

The release now also waits for VDDA. A starved PMOS (1.2/6) with its gate on VREF and its source on
VDDA sources current into the node headroom, which a twelfth of a sink unit pulls down. headroom rises
once VDDA passes VREF by that PMOS's Vgs, and an inverter skewed high turns it into the signal low.
Until the sinks run, ready_n holds headroom low through its own NMOS, so the buffers' power-down is
simply the NOR of PD and low. The trip tracks VREF and the PMOS threshold, as the buffers' need does.
A second, smaller PMOS joins the first once the buffers are released, which gives about 0.1 V of
hysteresis. A PMOS switch on PD cuts the detector in power-down. The bias gained a VREF port, which
loads VREF with gates only.

On the drawn bias the buffers are released at 2.49 to 2.76 V on the 1 ms ramp, FA and FB stay below
1.6 V, and OUT stays within 2.05 mV of its code (the slow start-up bench at all six corners, work tree
of 2026-12-22). The trip sits 0.25 V below the 3.0 V rail at sf_hot_low. A wake from `EN` releases the
buffers 0.27 to 0.52 us after PD falls, against 0.21 to 0.36 us before.

## Attempts

The first three were run on the schematic in a deck outside the project, a bias and two buffers on
ramps of 10 us to 1 ms at the six corners.

1. An NMOS gated by the detector's node in series with the half sink unit that pulls ready_n down. As
   vbs started, the channel of the half sink unit formed from the floating node between the two
   devices, which rose above VDDA to 2.15 V at ss_cold and dragged the gate node with it to 1.74 V,
   while VDDA was only 1.48 V. The release survived by a race with the sinks.
2. The same NMOS moved below the half sink unit. The gate node still rose to 1.47 V at ss_cold,
   now from the channel charge of its own 6/8 sink device, and charge sharing with the node between
   the series devices pulled ready_n down to 0.79 V at 1.48 V of VDDA.
3. A three-input NOR of PD, ready_n and low, with the detector's sink reduced to 0.5/2 and 6 fF of
   gate capacitance on its node. The kick at the bias's start fell to 0.52 V (ss_cold). On a 10 us
   ramp, though, the bias starts above the point where the PMOS conducts. The node had risen with no
   sink to hold it, and the buffers were released at 2.35 V at ff_hot before the sink pulled it down
   (the bias block bench on the drawn bias).
4. The version above, where ready_n holds the node low until the sinks run. Its first drawn run
   failed the power-down supply rows with 1.9 to 5.8 uA, the PMOS's current into that hold. The PMOS
   switch on PD mends it, and the rows read 29 to 94 nA again.
