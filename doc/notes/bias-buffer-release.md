# Bias: the buffers woke before the bias on a VDDA ramp

With EN and RST_N high and VDDL present, a VDDA ramp from 0 drove FA and FB to 2.47 V and OUT to
1.82 V above its code at ss_cold, for about 3 us after the ramp's end. At tt FA and FB reached
2.31 V and OUT 1.12 V above its code. FA and FB feed tree F, whose 1.8 V devices sit in VDDL wells, so
their drain junctions conducted into VDDL. The start-up benches showed it once they read FA, FB and
OUT (`signoff sim signoff/ladder.toml startup --corner C` and `startup_fast`, drawn leaves, commit
3de5b64, which added those rows).

## Cause

The level shifter releases power-down once VDDA passes about 1.2 V, and the bias only starts near
2.6 V at ss_cold. When the sinks come up, each buffer's output load (five mirror units of IBIAS)
conducts at once, while its bias_n still charges the stacked sink gates from 1.8 mirror units. The
folding sinks stay off for microseconds, nothing pulls stage1 up, and the output NMOS stays off, so
the load drives the output towards VDDA. On a wake from EN the same race is harmless, because power-down
has held stage1 at VDDA until the moment of release. On a supply ramp that hold had ended long
before the bias started.

## Fix

The bias now holds the buffers powered down until its sinks carry current. A half sink unit on vbs
pulls a node down against two long PMOS in series (0.7 uA at 3.0 V, 1.1 uA at 3.6 V), and a NOR of
that node with PD gives the buffers' own power-down, BUFFER_PD and BUFFER_PDB. PD still drives the
bias and the reference switch. Every ramp now ends in the wake that EN gives. On the drawn bias the
buffers are released at 2.4 to 2.6 V of VDDA on a 10 us ramp, and 0.2 to 0.4 us after PD falls on a
wake from EN (`make blocks`, bias block bench at the four specification corners, work tree of
2026-12-22). The detector costs about 0.7 uA of supply current at tt.

## Attempts

1. The gate above, on the schematic leaves with the bias's first sizes. FA and FB stayed below
   0.91 V and OUT within 7.7 mV of its code on the 10 us ramp at all six corners. On the 1 us ramp,
   with code 0 registered first and code 512 two microseconds later, OUT rose 39 mV above its code
   at sf_hot_low and 25 mV at sf_hot_high, because the code changed in the middle of the wake. With
   code 512 on the first clock, as the benches now have it, OUT rose 23 mV above it at ff_hot.
2. The reference switch also held open until the buffers were released, so that the taps start
   from 0 V as on a wake from EN. OUT still rose 39 mV above its code at sf_hot_low and 31 mV at
   ff_hot on the 1 us ramp. We left that change out.
3. The gate drawn into the bias. Its DRC first failed LU.2 at exactly 15 um, because the new nets
   widened the channels round the top NMOS row, so the new units moved to the row below. The
   bias's own row then failed at ss_cold, sample 5, with all three sinks near 3.4 uA against
   3.5 uA. The redrawn layout had put every mismatch sample on other draws, and 30 samples at
   ss_cold gave a sigma of 4.4 %, so the row's 10 % of room was 2.3 sigma. The PMOS mirror (now
   32/8) and the core pair (now 32/4 a unit) have four times their area, and 30 samples give 3.1 %.
   With these sizes and the drawn leaves, every start-up row holds at all six corners: FA and FB at
   most 0.99 V, and OUT at most 6.08 mV above its code (sf_hot_low and sf_hot_high, both ramps).
   The start-up after a 10 us ramp grew from 8.92 to 9.44 us at ss_cold. The CI run of commit
   7843454 gave the same figures. The larger mirror costs about 1.5 dB of rejection at 1 MHz and
   the gate 0.4 dB (psrr bench on the schematics at ff_hot), so the stretch row at 1 MHz now
   misses its 25 dB at every corner (23.9 to 24.6 dB in that run).

## Margin

What remains above the code is the buffers' own large-signal step. The input pair's 8 pF of gate
sits behind the tree and up to 40 kohm of first string, and its channel charge kicks the tap as the
pair turns on. Upward steps to mid-scale codes in the settling bench overshoot by 30 to 150 mV on
the schematic leaves (sf_hot_low and ff_hot), which its row does not limit. The wake is gentler than
such a step, but the sf corners keep only 3.9 mV of the 10 mV, and the schematic leaves gave more at
ff_hot than the drawn ones.
