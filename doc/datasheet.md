# kastel-ladder datasheet

kastel-ladder is a 10-bit resistor-string DAC channel on SKY130 that stays monotonic at every code,
corner and mismatch sample. The code `c * 32 + f` selects coarse tap pair T(c), T(c+1) of a 32-unit
first string through buffers A (even taps) and B (odd taps), and fine tap k of a 32-unit second string
hung between the two buffer outputs. The output buffer drives the pin.

| Segment | Buffer A on | Buffer B on | Fine tap k |
|---|---|---|---|
| `c` even | T(c) | T(c+1) | f |
| `c` odd | T(c+1) | T(c) | 32 - f |

The output is `VA + (VB - VA) * k / 32` plus the output buffer's offset. Because only one buffer moves
at a coarse step, the offset difference of A and B tilts each segment and can never reverse a step.
The INL plot below shows exactly this. Every segment is a ramp whose slope alternates with the
segment's parity, and the DNL stays within a few hundredths of an LSB. The first string stands on a
foot of R/8, so code 0 sits about 4 LSB above ground, where the PMOS-input buffers with their NMOS
output stage can still follow.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| `VDDA`, `VSSA` | supply | 3.0 to 3.6 V | analog rail and ground |
| `VDDL` | supply | 1.62 to 1.98 V | logic rail, switch trees and decoder |
| `VREF` | input | 1.2 V | draws about 8 uA into the first string through the reference switch, open in power-down. The figures hold with VREF driven through 100 ohm, and each further 100 ohm adds about 0.7 LSB of negative full-scale error (8 uA times 100 ohm) |
| `CODE[9:0]` | input | VDDL logic | registered on the rising edge of `CLK` |
| `CLK` | input | VDDL logic | one edge updates all three trees |
| `RST_N` | input | VDDL logic | asynchronous, active low, selects code 0 and powers the channel down, held low until VDDL reaches 1.62 V |
| `EN` | input | VDDL logic | active high, low powers the channel down and the code is kept |
| `OUT` | output | 0 to 1.2 V | drives 5 pF with no resistive load |

One LSB is 1.2 V / 1024 = 1.172 mV.

## Operating conditions

| Corner | Process | VDDA | VDDL | Temperature | Passives |
|---|---|---|---|---|---|
| `tt` | tt | 3.3 V | 1.8 V | 27 C | typical |
| `ss_cold` | ss | 3.0 V | 1.62 V | -20 C | high |
| `ss_hot` | ss | 3.0 V | 1.62 V | 85 C | high |
| `ff_hot` | ff | 3.6 V | 1.98 V | 85 C | low |
| `sf_hot_low` | sf | 3.0 V | 1.62 V | 85 C | low |
| `sf_hot_high` | sf | 3.6 V | 1.98 V | 85 C | low |

The first four are the specification's corners. The two process skews (the kit's sf corner, named for slow NMOS and fast PMOS) are the
project's own, because there the buffers keep the least phase margin of all the crossings. Every row
without a corner list of its own runs at all six.

## Characteristics

The figures come from the CI run of commit dcb1d39 on 2026-12-22, pinned to four cores, which ended
SIGNOFF PASS on every configuration. Every analog leaf is drawn, and every channel bench simulates each
leaf as Magic extracted it (capacitance only), the leaves with MOS with their parallel fingers joined
into one device each. Linearity rows hold over six fixed-seed mismatch samples at each of the four
specification corners, the VDDA current runs at tt alone, and the other rows run at all six corners.

| Parameter | Limit | Worst | Where | Range over corners and samples |
|---|---|---|---|---|
| DNL, least over 1024 codes | at least -0.9 LSB | -0.064 LSB | ss_cold, sample 6 | -0.064 to -0.028 LSB |
| INL, endpoint fit | within 6 LSB | 0.94 LSB | ss_cold, sample 4 | 0.31 to 0.94 LSB |
| Zero-code error | within 8 LSB | 4.65 LSB | ss_cold, sample 4 | 3.18 to 4.65 LSB |
| Full-scale error | within 8 LSB | -2.28 LSB | ff_hot, sample 5 | -2.28 to -0.14 LSB |
| Settling into 5 pF to 0.5 LSB, worst of seven steps | at most 10 us | 4.46 us | ss_cold, full-scale rise | 2.22 to 4.46 us |
| The same under six mismatch samples at ss_hot | at most 10 us | 3.85 us | sample 2, full-scale rise | 3.47 to 3.85 us |
| Rejection of VDDA at 10 kHz, code 512 | at least 50 dB | 66.4 dB | ss_hot | 66.4 to 73.5 dB |
| Rejection of VDDA at 1 MHz, code 512 (stretch) | at least 25 dB | 23.8 dB, missed | ff_hot | 23.8 to 24.4 dB, missed at every corner |
| Phase margin of buffer A, codes 0, 512 and 1023 | at least 55 deg (60 by the project) | 64.0 deg | sf_hot_low, code 512 | 64.0 to 73.1 deg |
| Phase margin of buffer B, codes 32, 544 and 992 | at least 55 deg (60 by the project) | 64.2 deg | sf_hot_high, code 544 | 64.2 to 73.2 deg |
| Phase margin of the output buffer, 5 pF, codes 0, 512 and 1023 | at least 55 deg (60 by the project) | 67.2 deg | sf_hot_low, code 1023 | 67.2 to 79.1 deg |
| Bias start-up after a 10 us rail ramp | at most 20 us | 9.86 us | sf_hot_low | 7.81 to 9.86 us |
| VDDA current, reference excluded, codes 0, 512 and 1023 | at most 300 uA | 247 uA | tt, code 0 | 244 to 247 uA, tt alone, over the three codes |
| Worst settled error over the function sequence | at most 14 LSB | 3.84 LSB | ss_cold | 3.64 to 3.84 LSB |
| Smallest step between adjacent codes of the function sequence | at least 0.1 LSB | 0.976 LSB | ss_hot | 0.976 to 0.994 LSB |
| First string alone, largest tap error against its endpoint fit | at most 6 LSB | 0.276 LSB | ss_hot, sample 5 | 0.142 to 0.276 LSB |

The last row is the drawn string on its own, from `signoff/string1.toml`, at every corner under six
samples. The other leaves' own rows are in the layout section below. The VDDA current is held at
tt, where the specification sets its limit. It follows the bias sinks, which run from 3.89 to 7.58 uA
over the specification corners in the block figures below, so it rises with them at the other corners,
where no row holds it. Each buffer's phase margin is the
least over three codes, with its real load: A with the output buffer's gate on F0, and B with it on
F32. The function sequence holds an adjacent pair at every carry of the fine code, in an even and an
odd segment and in both directions, so a swapped select line shows as a negative step. The windows
that this step reads drifted by at most 0.21 LSB at their ends (ss_cold, code 800). The project held
each phase margin at 60 degrees on the schematic, so that the drawn buffer's parasitics could take
some of it and still leave the specification's 55. Drawn, the buffer gained margin instead: 64.0
degrees against 61.2 on the schematic at the same corners (see the layout section). The settling row is
the slowest of seven steps: the full-scale rise, the fall to code 0, and five jumps across the scale
(0 to 192, 192 to 800, 800 to 239, 239 to 784 and 784 to 192) in which both coarse buffers move, in
both directions and both parities. Each step's final value is the output at the end of its window,
and every step must have stopped moving by then or the bench gives no figure. The run starts in
reset, which powers the channel down, so the first window holds code 0 for 20 us while the channel
wakes. The full-scale rise at ss_cold is the slowest step (4.46 us, against 4.04 us with the schematic
leaves), ahead of the fall (3.87 us) and the slowest jump (3.37 us).

The linearity figures are read at the settled end of each code's window in a transient of the analog
core, with the select levels that a co-simulation of the decoder's logic gave at that code. The first
point of that transient is an operating point at code 0, and it agreed with the code-0 sample within
0.000001 LSB in every run. The largest end-of-window drift over the 24 runs was 0.047 LSB (ss_cold,
sample 5), against 0.013 LSB with the schematic leaves. The select levels come from the decoder co-simulated alone, and the core's select pins are
driven from sources at those levels, because the kit buffers between them settle at a rail.

![INL and DNL at the worst of 24 runs, with the model on that run's probed parameters](img/linearity.png)

The worst INL of the 24 linearity runs is at ss_cold, sample 4 (0.94 LSB). The segments tilt in alternate directions, as the leapfrog intends, and the
DNL stays above -0.05 LSB. The model, run on the taps and buffer levels probed in the same sweep, lies
on the transistors' curve to within 0.039 LSB there. The extracted leaves hold other devices than
their schematics, so each sample draws its mismatch differently from the runs on the schematics.

![Full-scale rise and fall at the four corners](img/settling.png)

![Supply rejection at code 512](img/psrr.png)

The rejection curves are small-signal runs of the core alone at code 512 with the drawn leaves, its
selects held by kit buffers (`make psrr-curve` on commit af81d49, with the `psrr_ac`
deck's operating point run for 40 us, 2026-12-22), and the dots are the channel's transient bench
with a 50 mV tone on VDDA in the CI run of commit dcb1d39. They agree within 0.01 dB at ss_hot and
ff_hot, where the curves give 66.36 and 73.51 dB at 10 kHz and 24.17 and 23.76 dB at 1 MHz. With the
schematic leaves and the bias's earlier sizes the curve gave 30.4 dB at 1 MHz at ss_hot. On the
schematics at ff_hot the psrr bench gives 32.2 dB at 1 MHz with the bias's earlier sizes, 31.8 dB
with the buffers' release added and 30.3 dB with the larger mirror and core pair as well.

The linearity, settling and wake plots are drawn by `doc/plots.py` from the run folders of the CI run
of commit dcb1d39, as are the dots of the rejection plot. The settling plot shows the full-scale rise
and fall at the four specification corners. The five jumps and the process skews are in the settling
bench's figures only.

## Power-down

The channel runs while `EN` and `RST_N` are both high and VDDL is present. A kit and2 gate on the
logic rail forms RUN from `EN` and `RST_N`, and `ladder_enable` shifts it to the analog rail as PD and
PDB. In power-down the reference switch opens, so the foot holds every tap of the first string at 0 V
and no tree junction is forward-biased whatever VDDL does. The bias core, its start-up trickle, the
three sinks and the buffers stop, and OUT is held at VSSA by the output buffer's own output device and
by a clamp on the logic rail. The decoder keeps its code through an `EN`-low power-down, and the
output returns to it on wake.

The buffers have a power-down of their own, which the bias holds asserted until its sinks carry
current and VDDA exceeds VREF by the Vgs of a starved PMOS. On a 1 ms ramp the buffers are released at
2.49 to 2.76 V of VDDA (the slow start-up bench in the CI run of commit 0f2a003). That is 0.2 to 0.4 V
above the level at which a buffer can hold a full-scale input, 2.15 to 2.33 V over the corners, and at
least 0.24 V below the 3.0 V rail. Once released, the buffers stay up until VDDA falls by about
0.1 V more (these two figures are from the schematic, in a deck outside the project). A wake from `EN`
releases the buffers 0.27 to 0.52 us after PD falls, once the bias has restarted. When VDDA ramps up
with `EN` and `RST_N` high, PD is released near 1.2 V of VDDA, but the buffers stay down until both
conditions hold. The ramp therefore ends in the same wake as `EN` gives, on a 1 us ramp as on a 1 ms
ramp, and FA, FB and OUT do not follow VDDA up at any code.

| State | `EN` | `RST_N` | VDDL | Channel | OUT |
|---|---|---|---|---|---|
| run | high | high | present | running | the code's level |
| standby | low | high | present | powered down, code kept | VSSA |
| reset | any | low | present | powered down, code 0 | VSSA |
| logic rail missing | any | any | below 0.52 to 0.84 V | powered down | VSSA |

`RST_N` must be held low until VDDL has reached 1.62 V. The decoder's flip-flops power up at an
arbitrary code, and a channel released at once could wake at full scale. The co-simulation cannot
show that state, because its bridge reads a reset while VDDL is at 0, so this rule rests on the
argument and is not simulated. The level shifter asserts power-down when VDDL falls below 0.52 to
0.84 V, depending on the corner, rather than near 1 V (see `doc/notes/enable-vddl-trip.md`). During a
slow brown-out the tree junctions can therefore conduct between about 0.5 and 1 V of VDDL.

| Parameter | Limit | Worst | Where |
|---|---|---|---|
| VDDA current in power-down | at most 100 nA at tt, 1 uA elsewhere | 94.3 nA (63.5 nA at tt) | ss_cold |
| VREF current in power-down | at most 100 nA | 9.15 nA | sf_hot_low |
| OUT's resistance to VSSA in power-down | at most 2 kohm | 4.70 ohm | ss_hot |
| Wake at code 1023, EN rising to OUT within 0.5 LSB of its level before power-down | at most 20 us | 16.6 us | ss_cold |
| OUT's overshoot on that wake above that level | at most 10 mV | 2.28 mV | sf_hot_low |
| OUT's peak during the wake from reset at code 0 | at most 10 mV | 4.44 mV | sf_hot_low |
| Largest change of the three sink currents 20 us after EN rises | at most 10 % | 4e-9 % | sf_hot_low |
| FA and FB's peak during a 10 us VDDA ramp, `EN` and `RST_N` high, code 512 registered | at most 1.98 V | 0.981 V | tt |
| OUT's peak above its settled level during that ramp | at most 10 mV | 6.08 mV | sf_hot_low |
| FA and FB's peak during a 1 us VDDA ramp, `EN` and `RST_N` high, code 512 registered | at most 1.98 V | 0.987 V | tt |
| OUT's peak above its settled level during that ramp | at most 10 mV | 6.07 mV | sf_hot_low |
| FA and FB's peak during a 1 ms VDDA ramp, `EN` and `RST_N` high, code 1023 registered | at most 1.98 V | 1.59 V | ss_hot |
| OUT's peak above its settled level during that ramp | at most 10 mV | 2.05 mV | sf_hot_low |
| OUT's peak during a 10 us VDDA ramp, `EN` low, code 1023 registered | at most 10 mV | 6.07 mV | ss_cold |
| OUT's peak with VDDL at 0 and VREF present | at most 10 mV | 0.0085 mV | ff_hot |
| VREF current with VDDL at 0 | at most 100 nA | 9.29 nA | sf_hot_high |
| OUT's peak while VDDL returns with `EN` high and `RST_N` low for 10 us | at most 10 mV | 0.0003 mV | ss_cold |
| VDDA current at the end of that reset | at most 1 uA | 2.19 nA | sf_hot_high |
| OUT's peak during a 1 ms VDDA ramp, `EN` low | at most 10 mV | 0.25 mV | ss_cold, its only corner |

These rows are the project's own, from the CI run of commit dcb1d39, with every leaf drawn and
extracted like every channel bench. The idle currents are averages over the last 2 us of a 25 us
window with `EN` low, so the slowest nodes are still relaxing. The wake at ss_cold is made of the sinks
back within 2 % in 0.68 us, each buffer's bias_n within 1 mV of its level in 16.5 us (the stacked sink
gates charged from 1.8 mirror units, about 7 uA) and OUT within 0.5 LSB in 16.6 us, against 15.4 us
with the schematic leaves. The folding nodes start from VDDA, so that no glitch reaches OUT, and the
sinks must first discharge the Miller capacitor from there (see `doc/notes/buffer-power-down.md`). At
typical the wake takes 12.5 us. A wake at code 0 is slower, because the output stage near ground has
the least gain. At ss_cold OUT had not reached the code-0 level 25 us after the reset at the start of
the function bench, where it stayed 3.7 LSB below it and rising, so a pump woken at code 0 sees its
drive rise from 0 V over more than 20 us. The reference switch adds 18 to 32 ohm to the top of the
first string, about 0.2 LSB at full scale, and its drawn metal adds 0.84 ohm more (the enable's layout
script prints it). The zero code is unchanged.

![A wake at code 1023 at the four specification corners](img/wake.png)

## Block figures

The block benches run outside CI. The figures below are from the `make blocks` run of 2026-12-22 on
commit 98b2d1f, one corner a call, with every leaf drawn and extracted as the channel benches simulate
it (capacitance only, with the parallel fingers of the leaves with MOS joined). The buffer benches feed
the buffer from an ideal 5 uA sink, so their corners differ from the channel's only in process, supply
and temperature. The enable bench drives RUN from a source through 1 kohm and loads PD and PDB with 300
fF each. The bias's rows are from `signoff sim` of its two benches on commit 0f2a003, after the
VDDA condition was added to the buffers' release.

| Block | Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| `ladder_bias` | sink current (uA) | 5.32 | 3.89 | 5.35 | 7.58 |
| `ladder_bias` | own supply current (uA) | 22.8 | 16.6 | 22.1 | 32.4 |
| `ladder_bias` | start-up after a 10 us ramp (us) | 8.33 | 9.22 | 8.46 | 6.75 |
| `ladder_bias` | VDDA at which the buffers are released on that ramp (V) | 2.74 | 2.75 | 2.69 | 2.78 |
| `ladder_bias` | buffers released after PD falls (us) | 0.32 | 0.44 | 0.52 | 0.27 |
| `ladder_bias` | sink rejection of VDDA at 10 kHz (dB) | 71.3 | 70.2 | 70.4 | 72.2 |
| `ladder_buffer` | supply current (uA) | 70.1 | 71.2 | 71.9 | 71.1 |
| `ladder_buffer` | phase margin into 5 pF and 100 kohm (deg) | 86.9 | 91.2 | 90.4 | 82.3 |
| `ladder_buffer` | unity-gain frequency (MHz) | 1.15 | 1.19 | 0.89 | 1.10 |
| `ladder_buffer` | DC loop gain (dB) | 90.3 | 94.9 | 84.0 | 77.0 |
| `ladder_buffer` | rising step to 0.59 mV, 5 pF (us) | 2.84 | 3.09 | 3.37 | 2.57 |
| `ladder_buffer` | falling step to 4.67 mV, 5 pF (us) | 2.45 | 2.59 | 3.02 | 2.34 |
| `ladder_buffer` | rising slew at 5 uA (V/us) | 0.58 | 0.49 | 0.50 | 0.66 |
| `ladder_buffer` | output with the input at 0 V (mV) | 0.119 | 0.131 | 0.194 | 0.128 |
| `ladder_buffer` | VDDA rejection at 10 kHz (dB) | 77.5 | 74.9 | 72.6 | 78.4 |
| `ladder_tree_f` | worst path resistance over 0 to 1.2 V (kohm) | 5.77 | 16.0 | 9.95 | 3.18 |
| `ladder_tree_a` | worst path resistance over 0 to 1.2 V (kohm) | 4.81 | 13.4 | 8.30 | 2.65 |
| `ladder_tree_f` | off leakage with the taps at 1.2 V (nA) | 0.11 | 0.03 | 0.46 | 6.81 |
| `ladder_string1` | unit resistance (kohm) | 4.70 | 5.22 | 5.50 | 4.15 |
| `ladder_string1` | T0 with 1.2 V on the string (mV) | 4.669 | 4.669 | 4.669 | 4.669 |
| `ladder_string2` | unit resistance (kohm) | 3.02 | 3.32 | 3.48 | 2.70 |
| `ladder_enable` | reference switch, closed (ohm) | 18.8 | 22.9 | 32.2 | 18.0 |
| `ladder_enable` | VREF leakage, switch open (nA) | 0.055 | 0.002 | 0.85 | 3.73 |
| `ladder_enable` | OUT clamp (ohm) | 378 | 416 | 577 | 375 |
| `ladder_enable` | VDDA current, run and power-down (nA) | 0.091, 0.021 | 0.082, 0.015 | 0.159, 0.058 | 1.05, 0.33 |
| `ladder_enable` | RUN rising to PDB at half rail (ns) | 11.2 | 16.3 | 18.5 | 9.0 |
| `ladder_enable` | RUN falling to PD at half rail (ns) | 452 | 1318 | 792 | 243 |
| `ladder_enable` | VDDL falling through 1 V to PD at half rail (ns) | 684 | 1709 | 1128 | 421 |
| `ladder_enable` | PDB's peak on a 10 us VDDA ramp, RUN low (mV) | 31.7 | 42.4 | 28.1 | 22.4 |
| `ladder_enable` | PDB's peak on a 10 us VDDA ramp 2 us after VDDL is lost (mV) | 2.7 | 2.5 | 4.2 | 2.4 |

The same benches at tt on the schematics (`--schematic`) gave 78.7 dB of sink rejection and 7.06 us
of start-up for the bias (commit 98b2d1f, against 71.5 dB and 8.00 us drawn at that commit) and a
rising step of 2.57 us for the buffer (commit 0fc0305), so the extraction cost the bias 7.2 dB and
0.9 us there and costs the buffer 0.27 us, the last from
the 1.4 pF that its tail well adds to the substrate. The enable's
MIM is 3 x 3 um since drawing (see `doc/notes/enable-layout-vddl-loss.md`), and drawn it is slower to
assert power-down when RUN falls or VDDL is lost (1.3 and 1.7 us at ss_cold, against 0.9 and 1.3 us
on the schematic with the 4 x 4 um plate, commit 00481f2).

The buffer's falling step to code 0 took 4.3 to 6.4 us with the first cut's compensation. The Miller
capacitor now returns to the folding cascode's source, so at code 0 the first stage's node carries
only the output gate (see `doc/notes/buffer-code-zero-tail.md`).

The buffer has a 1000/4 input pair in weak inversion and folding sinks a fifth above the tail, each
sink two 120/20 devices in series, for an offset within the error budget's 0.5 mV rms (see Model below and `doc/notes/buffer-offset.md`). Its
output stage carries five mirror units and its Miller capacitor is 14 pF, which keep at least 62
degrees of phase margin at every CI corner, the process skews included
(`doc/notes/buffer-phase-margin.md`). The first buffer, with a 120/10 pair and 8 pF, slewed at
1.04 V/us at ss_cold against 0.61 V/us now.

## Layout

Every analog leaf is drawn by a Magic script of its own in `layout/`, with the kit's device generators
and no router, and `make layout` writes their GDS. Each leaf has a configuration of its own with its DRC,
its LVS against the schematic and one row on the leaf alone. In the CI run of commit dcb1d39 every
leaf had no DRC error in the kit's KLayout deck or in Magic's full rules and matched its schematic.
The channel benches simulate the leaves as Magic extracted them with capacitance only. For the leaves
with MOS, the fingers that Magic writes as separate devices are joined into one device each first,
which halves a channel run. The settling bench at tt moved from 2.956 us on the fingers to 2.974 us
joined (`doc/notes/extraction-cost.md`). The leaves' own rows simulate Magic's extraction as it is.

| Cell | Size | Area | MOS extracted (joined) | Wiring | Row on the leaf alone | Worst |
|---|---|---|---|---|---|---|
| `ladder_string1` | 64.1 x 349.4 um | 22,402 um2 | 0 | 719 fF | tap error against the endpoint fit, at most 6 LSB | 0.276 LSB, ss_hot, sample 5 |
| `ladder_string2` | 50.1 x 16.2 um | 812 um2 | 0 | 46 fF | tap error across one first-string unit, at most 0.45 LSB | 0.119 LSB, ss_cold, sample 6 |
| `ladder_buffer` | 329.0 x 288.3 um | 94,952 um2 | 74 (33) | 4,720 fF | phase margin alone into 5 pF, at least 55 deg | 81.4 deg, sf_hot_high |
| `ladder_bias` | 114.4 x 287.3 um | 33,084 um2 | 76 (50) | 1,883 fF | each sink current, 3.5 to 8.5 uA | 3.81 to 7.97 uA over six samples |
| `ladder_enable` | 50.3 x 109.3 um | 5,501 um2 | 54 (15) | 490 fF | PD within 15 mV of its rail | 0.001 mV, ff_hot |
| `ladder_tree_a` | 33.1 x 53.1 um | 1,762 um2 | 106 (74) | 376 fF | worst path resistance, at most 28.6 kohm | 13.8 kohm, ss_cold |
| `ladder_tree_b` | 22.1 x 53.1 um | 1,176 um2 | 98 (68) | 310 fF | (the same row) | 11.0 kohm, ss_cold |
| `ladder_tree_f` | 33.9 x 99.5 um | 3,377 um2 | 204 (140) | 758 fF | (the same row) | 16.5 kohm, ss_cold |

The leaves cover 163,066 um2, or 352,970 um2 with the three buffers, before any routing between them.
The buffer also holds its offset alone: 0.376 mV of spread over 20 samples at tt, against 0.5 mV.

Against the CI run of commit 56fd7cf, which simulated every leaf but the first string from its
schematic, the drawn leaves moved the channel's worst figures as follows. The middle column is the
CI run of commit 21eab64, the first with every leaf drawn, and the last is this datasheet's run, with
the bias's larger mirror and core pair and the buffers' release.

| Figure | Schematic leaves | Drawn leaves | Drawn leaves, bias as now |
|---|---|---|---|
| Phase margin of buffer A, least over corners and codes | 61.2 deg | 64.0 deg | 64.0 deg |
| Phase margin of the output buffer | 65.7 deg | 67.0 deg | 67.2 deg |
| Settling, ss_cold full-scale rise | 4.04 us | 4.42 us | 4.45 us |
| INL, worst of 24 runs (the samples draw differently) | 0.90 LSB | 1.06 LSB | 0.93 LSB |
| Zero-code error | 4.91 LSB | 4.45 LSB | 4.18 LSB |
| Full-scale error | -2.39 LSB | -2.57 LSB | -2.58 LSB |
| Wake at code 1023, ss_cold | 15.4 us | 16.4 us | 16.3 us |
| VDDA rejection at 1 MHz (stretch) | 30.4 dB | 24.9 dB | 23.9 dB |
| VDDA current in power-down, ss_cold | 85.5 nA | 94.2 nA | 94.2 nA |

The phase margins rose with the extraction. Part of that is Magic counting the metal4 over the MIM's
top plate as wiring on top of the device, 0.63 pF or 4.5 % of the Miller capacitor, and without it
buffer A kept 63.2 degrees at sf_hot_high in a run on an edited copy of the netlist
(`doc/notes/buffer-layout-mim-overlap.md`). Settling and the wake are slower. The buffer's own step is
0.27 us slower drawn than on its schematic at tt (see the block figures), and its tail well adds
1.4 pF to the substrate, which no schematic run saw.

### First string

The first string is drawn by `layout/string1.tcl` with the kit's `res_high_po_2p85` generator. The 40
units stand in a 5 x 8 array inside a ring of 30 dummies and a substrate tap ring, with the foot's
eight units on the middle row and the 32 string units in a diagonal-shuffle order. Even taps leave on
the left and odd taps on the right, as the trees take them.

![First string layout](img/string1_layout.png)

The order keeps the centroid of the units below every tap near the array's centre. Under a linear
gradient of 0.1 % of a unit per pitch, the placement check of `make layout` gave these figures in the
CI run of commit 5db615f, and the same in every run since:

| Gradient | Drawn order | Plain row order | Ratio |
|---|---|---|---|
| along x (3.33 um pitch) | 0.064 LSB | 0.255 LSB | 4 |
| along y (50.16 um pitch) | 0.032 LSB | 0.765 LSB | 24 |

An array of 40 units has an even side, so no unit sits on the centre and no order cancels a gradient
at every tap. The extraction holds 24 to 60 fF on a tap.

### Second string

`layout/string2.tcl` places the 32 `res_high_po_0p69` units (l = 5.3 um, about 3 kohm) in one row with
two dummies at each end and a substrate tap ring. The string meanders, each gap between two units
holds one joint, and a metal2 track rises from each joint to the pins on the top edge, FA, F1 to F31
and FB from left to right, in the order in which tree F takes them. The planted fault that repeats a
fine code is a patch to this script (`doc/notes/string2-layout.md`).

![Second string layout](img/string2_layout.png)

### Buffer

`layout/buffer.tcl` places the input pair in its own n-well on the tail net, as two units of five
100 um fingers a side in ABBA order with a dummy at each end. The folding sinks and the bias_n stack
share one NMOS row mirrored about its centre with dummies, and the mirror load is a cross-coupled quad
in two rows with dummies. The Miller capacitor is nine 27.8 um MIM units on their own area, and every
group has its guard ring and a tap column within the latch-up distance. The output stage's source
returns to the VSSA pin on a plate of its own, whose resistance the script computes from the drawn
plate and cut counts: 0.632 ohm, or 0.137 mV at 216 uA against 0.3 mV
(`doc/notes/buffer-layout-floorplan.md`).

![Buffer layout](img/buffer_layout.png)

Under a threshold gradient of 1 uV/um along x, the drawn pair leaves no offset (its centroids
coincide), where a plain side-by-side pair of the same fingers leaves 47.5 uV. Along y both leave none,
since every finger stands in one row, so the check prints no ratio. The figures are printed by `make
layout` (`python3 -m ladder.pair_placement`).

### Bias

`layout/bias.tcl` places every device as equal single-finger units in rows. The PMOS mirror is one row
mirrored about its centre, the core pair puts xmn1 on the centroid of the four xmn2 units, and the sink
mirror places xmr and the three output sinks on one common centroid, each row with dummies. The three
core resistor segments stand side by side between two dummies. The three sink lines leave on metal3
lines of their own. The buffers' release sits in the shorter rows, apart from the matched ones: the
half sink unit that tells it that the sinks run, the VDDA detector with its two PMOS on VREF beside
the start-up trickle, and the gate. Tap bars between the rows keep every
device within the latch-up distance (`doc/notes/bias-layout-latchup.md`).

![Bias layout](img/bias_layout.png)

### Enable

`layout/enable.tcl` draws the level shifter, the OUT clamp, the 3 x 3 um hold capacitor and the
reference switch as 40 fingers of 5 um on two wide bars. Nothing is matched. The script prints the
metal from the VREF pin to the switch (0.402 ohm) and from the switch to the TOP pin (0.435 ohm),
about 7 uV at 8 uA. The hold capacitor was 4 x 4 um on the schematic, and drawn at that size the
extra wiring on its node left PDB at 1.4 V on a ramp at ss_cold after VDDL was lost
(`doc/notes/enable-layout-vddl-loss.md`).

![Enable layout](img/enable_layout.png)

### Trees

`layout/trees.tcl` draws all three trees with one procedure from their number of inputs. The first
level fills the left column, every level above it interleaves in a second column in the order of an
in-order walk, and the top mux of a tree with an odd input stands in a third. Inputs enter on the left
edge in tap order, selects on the bottom edge, and the output leaves on the right
(`doc/notes/trees-layout-floorplan.md`). Each 8 um PMOS is two 4 um fingers.

![Tree A layout](img/tree_a_layout.png) ![Tree B layout](img/tree_b_layout.png) ![Tree F layout](img/tree_f_layout.png)

## Crossing corners

The four operating corners leave out some crossings of process, supply, temperature and passives.
Each block's shortest bench was run once at seven of them with `make crossings` on 2026-12-21, from
commit 612fe3f with the compensation change to `ladder_buffer` in the work tree and the first
string extracted. These corners are defined in `crossings/ladder.toml` and are never run by CI. They
were not rerun with the other leaves drawn, so every figure in this section and the next is from the
schematics of every leaf but the first string. The bias rows are also from its earlier sizes, before
its mirror and core pair grew and the buffers' release was added.

| Corner | Process | VDDA | VDDL | Temperature | Passives |
|---|---|---|---|---|---|
| `ff_cold` | ff | 3.6 V | 1.98 V | -20 C | low |
| `ff_cold_low` | ff | 3.0 V | 1.62 V | -20 C | low |
| `ff_hot_low` | ff | 3.0 V | 1.62 V | 85 C | low |
| `ss_cold_rclow` | ss | 3.0 V | 1.62 V | -20 C | low |
| `ss_hot_rclow` | ss | 3.0 V | 1.62 V | 85 C | low |
| `ff_cold_rchigh` | ff | 3.6 V | 1.98 V | -20 C | high |
| `ff_hot_rchigh` | ff | 3.6 V | 1.98 V | 85 C | high |

| Figure | `ff_cold` | `ff_cold_low` | `ff_hot_low` | `ss_cold_rclow` | `ss_hot_rclow` | `ff_cold_rchigh` | `ff_hot_rchigh` |
|---|---|---|---|---|---|---|---|
| `ladder_bias` sink current (uA) | 5.52 | 5.52 | 7.74 | 5.60 | 7.87 | 3.85 | 5.33 |
| `ladder_bias` sink rejection of VDDA at 10 kHz (dB) | 78.2 | 76.8 | 76.5 | 77.1 | 76.6 | 76.7 | 77.8 |
| `ladder_buffer` VDDA rejection at 10 kHz (dB) | 80.7 | 78.4 | 79.0 | 75.2 | 74.4 | 80.5 | 80.9 |
| `ladder_buffer` VDDA rejection at 1 MHz (dB) | 49.6 | 49.1 | 46.0 | 43.3 | 40.3 | 48.8 | 45.9 |
| `ladder_tree_f` worst path resistance over 0 to 1.2 V (kohm) | 3.02 | 6.29 | 5.95 | 16.00 | 9.95 | 3.02 | 3.18 |
| `ladder_tree_a` worst path resistance (kohm) | 2.52 | 5.24 | 4.96 | 13.36 | 8.30 | 2.52 | 2.65 |
| `ladder_tree_b` worst path resistance (kohm) | 2.02 | 4.19 | 3.97 | 10.70 | 6.64 | 2.02 | 2.12 |
| `ladder_tree_f` off leakage with the taps at 1.2 V (nA) | 0.0543 | 0.0478 | 6.88 | 0.0295 | 0.467 | 0.0543 | 6.82 |
| tree selection map errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `ladder_string1` unit resistance (kohm) | 3.94 | 3.94 | 4.15 | 3.91 | 4.12 | 5.26 | 5.54 |
| `ladder_string1` T0 with 1.2 V on the string (mV) | 4.669 | 4.669 | 4.669 | 4.669 | 4.669 | 4.669 | 4.669 |
| `ladder_string2` unit resistance (kohm) | 2.58 | 2.58 | 2.70 | 2.50 | 2.62 | 3.43 | 3.59 |

The bias and buffer benches above are small-signal ones, so the bias start-up bench, the buffer step
bench and the channel's settling bench were also run once at each crossing, by hand with
`signoff sim crossings/ladder.toml BENCH --corner X` on the same day and tree.

| Figure | `ff_cold` | `ff_cold_low` | `ff_hot_low` | `ss_cold_rclow` | `ss_hot_rclow` | `ff_cold_rchigh` | `ff_hot_rchigh` |
|---|---|---|---|---|---|---|---|
| `ladder_bias` start-up after a 10 us ramp (us) | 6.24 | 7.24 | 6.73 | 7.79 | 7.31 | 6.34 | 5.90 |
| `ladder_buffer` rising step to 0.59 mV, 5 pF (us) | 1.34 | 1.37 | 1.43 | 1.31 | 1.47 | 1.82 | 1.91 |
| `ladder_buffer` falling step to 4.67 mV, 5 pF (us) | 1.42 | 1.45 | 1.75 | 1.43 | 1.71 | 1.88 | 2.26 |
| `ladder_buffer` rising slew at 5 uA (V/us) | 1.42 | 1.39 | 1.44 | 1.41 | 1.40 | 1.17 | 1.17 |
| channel, full-scale step to 0.5 LSB (us) | 1.72 | 1.75 | 1.63 | 1.78 | 1.56 | 2.88 | 2.79 |

No block stopped working at a crossing. The worst cases are the bias current at 3.85 uA
(`ff_cold_rchigh`) and 7.87 uA (`ss_hot_rclow`), just outside the 3.91 to 7.74 uA of the four
corners, the buffer's rejection at 10 kHz of 74.4 dB (`ss_hot_rclow`), the bias start-up of 7.79 us
(`ss_cold_rclow`) and the channel's settling of 2.88 us (`ff_cold_rchigh`). The trees depend on the
process, the logic rail and the temperature alone, so their worst path stays at the 16.0 kohm of
`ss_cold`, and their worst leakage of 6.88 nA (`ff_hot_low`) is within 1 % of that of `ff_hot`.

### Process skews

The skews sf and fs were run at both temperature ends and both supply ends, with low passives, where
the MIM Miller capacitor is smallest and the phase margin least, and with high passives at the cold
and low-supply end and the hot and high-supply end, where the strings and trees are slowest. These
corners are in `crossings/ladder.toml`, except `sf_hot_low` and `sf_hot_high`, which CI runs (see
Characteristics). Phase margin is the least over each buffer's three codes.

| Corner | Process | VDDA | Temperature | Passives | PM A, B, output (deg) | Settling (us) | Function error (LSB) | Smallest step (LSB) |
|---|---|---|---|---|---|---|---|---|
| `sf_cold_low` | sf | 3.0 V | -20 C | low | 64.4, 64.6, 74.3 | 2.30 | 3.91 | 0.993 |
| `sf_cold_high` | sf | 3.6 V | -20 C | low | 64.4, 64.5, 76.2 | 2.14 | 3.83 | 0.993 |
| `fs_cold_low` | fs | 3.0 V | -20 C | low | 65.2, 65.5, 75.7 | 2.23 | 3.89 | 0.992 |
| `fs_cold_high` | fs | 3.6 V | -20 C | low | 65.3, 65.6, 75.8 | 2.13 | 3.78 | 0.993 |
| `fs_hot_low` | fs | 3.0 V | 85 C | low | 64.7, 65.0, 73.8 | 2.29 | 3.89 | 0.992 |
| `fs_hot_high` | fs | 3.6 V | 85 C | low | 65.0, 65.1, 74.4 | 1.99 | 3.79 | 0.994 |
| `sf_cold_low_rchigh` | sf | 3.0 V | -20 C | high | | 4.07 | 3.87 | 0.985 |
| `sf_hot_high_rchigh` | sf | 3.6 V | 85 C | high | | 3.51 | 3.74 | 0.977 |
| `fs_cold_low_rchigh` | fs | 3.0 V | -20 C | high | | 4.03 | 3.83 | 0.986 |
| `fs_hot_high_rchigh` | fs | 3.6 V | 85 C | high | | 3.43 | 3.71 | 0.983 |

VDDL is 1.62 V with VDDA at 3.0 V and 1.98 V with VDDA at 3.6 V. Every figure is from `signoff sim
crossings/ladder.toml BENCH --corner C` on 2026-12-21 with the buffer of the phase-margin change: the
stability and high-passive settling runs on the buffer's own commit b9a45cf, the low-passive settling
runs (`--samples 0`) and the function runs on commit 2287a82. The stability bench was not run at the
high-passive skews, where the Miller capacitor is largest. With the buffer of the offset work, sf at
85 C with low passives had left buffer A 57.0 degrees at 3.6 V and the output buffer 56.7 degrees at
3.0 V (`doc/notes/buffer-phase-margin.md`), and every fs corner and every cold sf corner kept at least
60.8 degrees.

## Model

`model/ladder.va` states the transfer function for OpenVAF: a table of the 33 first-string taps and
the 33 second-string taps, each buffer's output as a function of its input (offset, gain error and a
floor near ground), the decoder's tap mapping with the fine reversal, and the reference's source
resistance. Nothing in it depends on time. Near ground each buffer's output tends to a floor level,
where the output NMOS sits in deep triode, so the model follows the transistors at code 0 within
20 uV for offset sums down to -8 mV (`doc/notes/model-floor.md`). Its parameters come from block
runs at the corner of the bench that uses it (`ladder/characterise.py`):

| Block run | What it gives |
|---|---|
| drawn first string on the 1.2 V reference through 100 ohm | tap fractions, string resistance |
| second string between 0.6 V and 0.6375 V | fine-tap fractions |
| bias block feeding the three buffers, A and B joined by a second string, at one input pair a segment and at 20 inputs from -8 to 6 mV | offset, gain error and the floor near ground (floor level, knee and the output NMOS's triode tail), fitted together |
| 64 buffers at mid-scale, 4 first strings and 8 second strings, each its own mismatch draw | spreads for the yield sweeps |

The locked agreement row compares the model on these parameters with the bench's own operating-point
sweep of the transistors, at typical without mismatch. The linearity bench also runs the model on the
taps and buffer levels probed in its own sweep, at every corner and sample, which checks the mismatch
terms that the locked row cannot see.

| Figure | Limit | Worst | Where | Range |
|---|---|---|---|---|
| Model INL against transistors, block-run parameters | at most 0.5 LSB | 0.0071 LSB | tt | |
| Model INL against transistors, probed parameters, typical (project row) | at most 0.5 LSB | 0.063 LSB | tt, sample 3 | 0.057 to 0.063 LSB |
| The same at the other corners, printed | | 0.196 LSB | ff_hot, sample 3 | 0.037 to 0.196 LSB |
| Model DNL, block-run parameters (project rows) | at least -0.9 LSB | -0.066 LSB | ss_cold, sample 2 | -0.066 to -0.045 LSB |
| Model INL, block-run parameters (project row) | at most 6 LSB | 1.12 LSB | ss_cold, sample 2 | 0.28 to 1.12 LSB |
| Buffer offset, sigma over 64 copies (project row) | at most 0.5 mV | 0.440 mV | ss_cold, sample 1 | 0.339 to 0.440 mV |

These are from the CI run of commit dcb1d39, with the block runs on the drawn and extracted leaves.
The model's floor follows the transistors near ground, which brought the locked agreement from 0.035
to 0.0036 LSB when it was added (0.0071 LSB now). The probed difference is largest
in the first segment, where the probed parameters fit each buffer with a straight line alone.
The short model bench measured these spreads under two fixed-seed samples at each corner:

| Spread | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| first-string unit, sigma (%) | 0.208, 0.208 | 0.208, 0.208 | 0.206, 0.207 | 0.207, 0.208 |
| second-string unit, sigma (%) | 1.33, 1.36 | 1.34, 1.37 | 1.31, 1.33 | 1.33, 1.35 |
| buffer offset, sigma (mV) | 0.391, 0.372 | 0.438, 0.423 | 0.409, 0.390 | 0.363, 0.339 |
| buffer offset, mean (mV) | -0.21, -0.20 | -0.14, -0.12 | -0.25, -0.23 | -0.44, -0.42 |

The buffer offset's sigma is within the 0.5 mV that the error budget assumed at every corner and
sample. The first buffer gave 0.64 to 0.75 mV, because its folding sinks carried 1.7 times the input
pair's transconductance. The wide pair in weak inversion now outweighs them, and each sink is two
L=20 devices in series (`doc/notes/buffer-offset.md`).

## Yield

`make yield` runs the short model bench at each corner under its two samples, pools their spreads,
and runs the model over 10,000 seeds a corner. Each seed draws all 32 first-string units, the foot's
eight, all 32 second-string units and the three buffer offsets. Gains, floors and the reference come
from the corner's block runs. The table is from `make yield` on commit 6a0d070 (the work tree differed
only in documents), with the first buffer and the transistor samples of the CI run of the same commit.
It was not rerun with the drawn leaves.

| Corner | Seeds | Monotonic, DNL above -0.9 LSB | Above -1 LSB | INL mean | INL sigma | INL 99.9 % | Worst DNL | Zero-code error | Full-scale error | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10000 | 100 % | 100 % | 0.856 LSB | 0.479 LSB | 2.87 LSB | -0.142 LSB | 0.78 to 7.03 LSB | -4.01 to 2.22 LSB | 13.0 s |
| ss_cold | 10000 | 100 % | 100 % | 0.891 LSB | 0.512 LSB | 3.00 LSB | -0.150 LSB | 0.90 to 6.51 LSB | -3.75 to 1.85 LSB | 11.7 s |
| ss_hot | 10000 | 100 % | 100 % | 0.852 LSB | 0.483 LSB | 2.77 LSB | -0.128 LSB | 0.53 to 6.75 LSB | -4.30 to 2.02 LSB | 12.4 s |
| ff_hot | 10000 | 100 % | 100 % | 0.841 LSB | 0.473 LSB | 2.83 LSB | -0.137 LSB | 0.45 to 6.60 LSB | -4.89 to 1.40 LSB | 11.3 s |

No seed at any corner had a step below 0.1 LSB, and every seed held its zero-code and full-scale
errors within 8 LSB. The zero-code error reaches 7.03 LSB because the offsets of A and the output
buffer add at code 0. The six transistor samples of each corner sit between the 6th and the 75th
percentile of the model's INL distribution there, and between the 19th and the 98th of its worst
DNL, so the 24 samples look like draws from the model's distribution. Six samples a corner cannot
test its tail.


The table above was made with the first buffer, whose offset spread was 0.64 to 0.75 mV rms. A million
seeds at tt and ss_cold were run with `make yield YIELD_CORNERS="tt ss_cold" YIELD_SEEDS=1000000` on
three buffers. The first is commit 2504ddc with only the sweep changed to hold a million seeds, the
second is commit 59502df (the work tree differed only in documents), after the offset was brought
within its budget, and the last is commit 9fbb3c0, with the buffer of the phase-margin change and the
model's floor that follows the transistors near ground. The last run took 28 minutes with three
ngspice runs at once, and 2372 and 2347 s of CPU time for the model at tt and ss_cold.

| Buffer | Corner | Monotonic, DNL above -0.9 LSB | INL mean | INL sigma | INL 99.9 % | Worst DNL | Zero-code error | Full-scale error |
|---|---|---|---|---|---|---|---|---|
| first (2504ddc) | tt | 100 % | 0.853 LSB | 0.485 LSB | 2.89 LSB | -0.467 LSB at code 1 | 0.09 to 7.56 LSB | -5.22 to 2.79 LSB |
| first (2504ddc) | ss_cold | 100 % | 0.892 LSB | 0.513 LSB | 3.05 LSB | -0.511 LSB at code 1 | 0.08 to 7.77 LSB | -5.17 to 3.09 LSB |
| offset work (59502df) | tt | 100 % | 0.606 LSB | 0.291 LSB | 1.86 LSB | -0.117 LSB at code 901 | 1.22 to 6.06 LSB | -3.51 to 1.31 LSB |
| offset work (59502df) | ss_cold | 100 % | 0.646 LSB | 0.321 LSB | 2.02 LSB | -0.122 LSB at code 586 | 1.12 to 6.31 LSB | -3.53 to 1.64 LSB |
| now (9fbb3c0) | tt | 100 % | 0.608 LSB | 0.291 LSB | 1.86 LSB | -0.117 LSB at code 901 | 1.26 to 6.10 LSB | -3.48 to 1.33 LSB |
| now (9fbb3c0) | ss_cold | 100 % | 0.646 LSB | 0.321 LSB | 2.02 LSB | -0.122 LSB at code 586 | 1.16 to 6.34 LSB | -3.51 to 1.66 LSB |

With the first buffer the DNL tail sat at code 1. When the offsets of A and the output buffer sum to
about -4.7 mV, the output buffer's code-0 level reaches its floor and the step to code 1 shrinks. The
same sum sets the zero-code error, about `4.00 LSB + 0.85 (offset A + offset out) / mV`. With the
offset within 0.47 mV rms, no seed of either corner comes near that sum, and every seed holds its
zero-code and full-scale errors within 8 LSB and its DNL above -0.9 LSB. The phase-margin change and
the model's new floor moved the ranges of the zero-code and full-scale errors by at most 0.04 LSB
and the INL and DNL figures by at most 0.002 LSB. The analysis is in `doc/notes/yield-million-seeds.md`.

![Model INL and worst DNL over 1,000,000 seeds at tt and ss_cold](img/yield.png)

The plot is drawn by `doc/plot_yield.py` from the million-seed run of commit 9fbb3c0. The dashed
curves are the seeds whose worst step lies at codes 1 to 3, where the first buffer's tail was.

The yield has not been rerun with the buffer of the power-down work, whose stacked sinks lower the
offset to 0.36 to 0.44 mV over the short bench's eight estimates, against 0.36 to 0.47 mV in the CI
run of commit 6fe71d7, whose buffer is that of the sweep on 9fbb3c0.

## Decoder timing

The decoder is placed and routed by the kit's stock OpenROAD flow on sky130hd (`flow/`), at a 20 ns
clock with 6 ns input and output budgets and a 5 % derate, timed at the slow (`ss_100C_1v60`) and
fast (`ff_n40C_1v95`) corners. In the CI run of commit 5db615f it had 84 instances over 728 um2, and
the flow took 73 s. The RTL has not changed since, and the CI run of commit 5112807 gave the same
slacks and no violation, in 100 s.

| Figure | Limit | Value | Worst path |
|---|---|---|---|
| Setup slack | at least 0 ns | 10.83 ns | `code_q[5]` to `sel_a[3]`, slow |
| Hold slack | at least 0 ns | 5.77 ns | removal from `rst_n`, slow |
| Detailed-route violations | 0 | 0 | |
