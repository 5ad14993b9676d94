# kastel-ladder

kastel-ladder is a 10-bit resistor-string DAC channel on SKY130 that stays monotonic at every code,
corner and mismatch sample. It sets the piezo drive amplitude in the flow-control loop of a wearable
micropump patch, where a loose INL is tolerated and a non-monotonic step is not.

The code splits into a 5-bit coarse part `c` and a 5-bit fine part `f`. A 32-unit first string on a
small foot gives taps T0 to T32. Buffer A follows the even taps and buffer B the odd taps, and a 32-unit
second string hangs between their outputs. At each coarse step only one buffer moves, two taps up,
while the other holds, so the top code of one segment and the bottom code of the next sit on the same
buffer and an offset difference between A and B can only tilt a segment. On odd segments B is the lower
end, so the decoder reverses the fine code there. While EN or RST_N is low, or VDDL is missing, the
channel is powered down: the reference switch opens, the bias and buffers stop, and OUT is held at
VSSA.

```
 TOP ---+-- ladder_string1 (32 x res_high_po, foot R/8, drawn) --+-- VSSA
        |  T0 T2 .. T32             T1 T3 .. T31
        |   |                         |
        |  ladder_tree_a 17:1       ladder_tree_b 16:1
        |   |                         |
        |  buffer A                 buffer B              ladder_buffer x3, unity gain
        |   |  FA                     |  FB
        |   +---- ladder_string2 (32 units) ----+
        |          F0 .. F32
        |          ladder_tree_f 33:1 --> output buffer --> OUT (5 pF)
        |
 CODE[9:0], CLK, RST_N --> ladder_logic: kit buffers, ladder_decoder (SystemVerilog, d_cosim), kit buffers --> trees
 EN, RST_N --> kit and2 --> RUN --> ladder_enable: level shifter to PD and PDB, reference switch VREF to TOP, OUT clamp
 ladder_bias: beta multiplier, start-up, three cascoded 5 uA sinks, one for each buffer
```

## Results

All figures come from the CI run of commit dcb1d39 on 2026-12-22: `.ci/run` in a clean clone with an
empty HOME and `CI=true`, pinned to four cores of this 8-core machine (`taskset -c 0-3`), in which
`signoff run` ended SIGNOFF PASS on all seven configurations and pytest passed 232 tests. Every analog
leaf is drawn, and every channel bench simulates each leaf as Magic extracted it with capacitance only.
The leaves with MOS (buffer, bias, enable and the three trees) are simulated from that extraction
with their parallel fingers joined into one device each (`doc/notes/extraction-cost.md`). The model
rows come from the Verilog-A model, on parameters from block runs on the same extracted leaves or
probed in the linearity bench's sweep. The rows run at six corners, the four of the specification and
two process skews (the kit's sf corner at 85 C with low passives, at 3.0 V and at 3.6 V), unless a row
names its own. `signoff/pending` is empty.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Function, worst settled error over the code sequence, typical | at most 14 LSB | 3.74 LSB | tt |
| Function, worst settled error over the code sequence | at most 14 LSB | 3.84 LSB | ss_cold |
| Function, smallest step between adjacent codes (project row) | at least 0.1 LSB | 0.976 LSB | ss_hot |
| DNL, least over all 1024 codes | at least -0.9 LSB | -0.064 LSB | ss_cold, sample 6 |
| INL, endpoint fit | at most 6 LSB | 0.94 LSB | ss_cold, sample 4 |
| Zero-code error | within 8 LSB | 4.65 LSB | ss_cold, sample 4 |
| Full-scale error | within 8 LSB | -2.28 LSB | ff_hot, sample 5 |
| INL, stretch | at most 3 LSB | 0.94 LSB | ss_cold, sample 4 |
| Settling to 0.5 LSB into 5 pF, worst of the full-scale rise and fall and five jumps across the scale | at most 10 us | 4.46 us | ss_cold, full-scale rise |
| The same under six mismatch samples (project row) | at most 10 us | 3.85 us | ss_hot, sample 2, full-scale rise |
| VDDA rejection at 10 kHz, code 512 | at least 50 dB | 66.4 dB | ss_hot |
| VDDA rejection at 1 MHz, code 512, stretch | at least 25 dB | 23.8 dB, missed at every corner | ff_hot |
| Phase margin, buffer A, least of codes 0, 512 and 1023 | at least 55 deg | 64.0 deg | sf_hot_low, code 512 |
| Phase margin, buffer B, least of codes 32, 544 and 992 | at least 55 deg | 64.2 deg | sf_hot_high, code 544 |
| Phase margin, output buffer into 5 pF, least of codes 0, 512 and 1023 | at least 55 deg | 67.2 deg | sf_hot_low, code 1023 |
| The three phase margins again, 5 degrees of room (project rows) | at least 60 deg | 64.0 deg | sf_hot_low, buffer A |
| Bias start-up after a 10 us rail ramp | at most 20 us | 9.86 us | sf_hot_low |
| VDDA current, reference excluded, largest of codes 0, 512 and 1023 | at most 300 uA | 247 uA | tt, its only corner, code 0 |
| VDDA current in power-down, typical (project row) | at most 100 nA | 63.5 nA | tt |
| VDDA current in power-down (project row) | at most 1 uA | 94.3 nA | ss_cold |
| VREF current in power-down (project row) | at most 100 nA | 9.15 nA | sf_hot_low |
| OUT's resistance to VSSA in power-down (project row) | at most 2 kohm | 4.70 ohm | ss_hot |
| Wake, EN rising to OUT within 0.5 LSB of its level at code 1023 before EN fell (project row) | at most 20 us | 16.6 us | ss_cold |
| OUT's overshoot on that wake (project row) | at most 10 mV | 2.28 mV | sf_hot_low |
| OUT's peak during the wake from reset at code 0 (project row) | at most 10 mV | 4.44 mV | sf_hot_low |
| Sink currents 20 us after EN rises, largest change (project row) | at most 10 % | 4e-9 % | sf_hot_low |
| FA and FB's peak during a 10 us VDDA ramp with EN and RST_N high, code 512 (project row) | at most 1.98 V | 0.981 V | tt |
| OUT's peak above its settled level during that ramp (project row) | at most 10 mV | 6.08 mV | sf_hot_low |
| FA and FB's peak during a 1 us VDDA ramp with EN and RST_N high, code 512 (project row) | at most 1.98 V | 0.987 V | tt |
| OUT's peak above its settled level during that ramp (project row) | at most 10 mV | 6.07 mV | sf_hot_low |
| FA and FB's peak during a 1 ms VDDA ramp with EN and RST_N high, code 1023 (project row) | at most 1.98 V | 1.59 V | ss_hot |
| OUT's peak above its settled level during that ramp (project row) | at most 10 mV | 2.05 mV | sf_hot_low |
| OUT's peak during a 10 us VDDA ramp with EN low (project row) | at most 10 mV | 6.07 mV | ss_cold |
| OUT's peak with VDDL at 0 and VREF present (project row) | at most 10 mV | 0.0085 mV | ff_hot |
| VREF current with VDDL at 0 (project row) | at most 100 nA | 9.29 nA | sf_hot_high |
| OUT's peak while VDDL returns with EN high and RST_N low for 10 us (project row) | at most 10 mV | 0.0003 mV | ss_cold |
| VDDA current at the end of that reset (project row) | at most 1 uA | 2.19 nA | sf_hot_high |
| OUT's peak during a 1 ms VDDA ramp with EN low (project row) | at most 10 mV | 0.25 mV | ss_cold, its only corner |
| Model INL against transistors, block-run parameters, no mismatch | at most 0.5 LSB | 0.0071 LSB | tt |
| The same on parameters probed in the linearity sweep (project row) | at most 0.5 LSB | 0.063 LSB | tt, sample 3 |
| Model DNL on block-run parameters (project rows) | at least -0.9 LSB | -0.066 LSB | ss_cold, sample 2 |
| Model INL on block-run parameters (project row) | at most 6 LSB | 1.12 LSB | ss_cold, sample 2 |
| Buffer offset, sigma over 64 copies (project row) | at most 0.5 mV | 0.440 mV | ss_cold, sample 1 |
| Decoder bench mismatches | 0 | 0 | Icarus, RTL |
| Decoder outputs unknown after reset | 0 | 0 | Icarus, RTL |
| Routed decoder, worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 10.83 ns | slow, the flow's own extraction |
| Routed decoder, worst hold slack | at least 0 ns | 5.77 ns | slow, the flow's own extraction |
| Routed decoder, detailed-route violations | 0 | 0 | routed layout |

Each leaf's own configuration judges the leaf alone, drawn and extracted by the sign-off command
without joining fingers. In the same run every leaf had no DRC error in the kit's KLayout deck or in
Magic's full rules, and matched its schematic in LVS.

| Leaf row (project rows, except the locked first string) | Limit | Worst | Where |
|---|---|---|---|
| First string, largest tap error against its endpoint fit | at most 6 LSB | 0.276 LSB | ss_hot, sample 5 |
| Second string across one first-string unit, largest tap error against its endpoint fit | at most 0.45 LSB | 0.119 LSB | ss_cold, sample 6 |
| Buffer alone, phase margin in unity gain at 0.6 V into 5 pF | at least 55 deg | 81.4 deg | sf_hot_high |
| Buffer alone, unity-gain offset, sigma over 20 samples | at most 0.5 mV | 0.376 mV | tt |
| Bias alone, each sink current | 3.5 to 8.5 uA | 3.79 uA | ss_cold, sample 3 |
| Enable alone, VDDA less PD with RUN low and with VDDL missing | at most 15 mV | 0.001 mV | ff_hot |
| Enable alone, PD above VSSA while running | at most 15 mV | 0.00001 mV | ff_hot |
| Trees alone, worst path resistance over inputs from 0 to 1.2 V | at most 28.6 kohm | 16.5 kohm | ss_cold, tree F |

Every linearity row holds over six fixed-seed mismatch samples at each of the four specification
corners, and the model rows over two at each of them. The worst INL, 0.94 LSB, is at ss_cold, sample
4, and the model on that sample's probed parameters lies within 0.039 LSB of it. The bias now holds
other devices than in the run of commit 7843454, so every sample draws differently from that run,
whose worst INL was 0.93 LSB. The linearity bench's
largest end-of-window drift was 0.047 LSB (ss_cold, sample 5), and the function bench's largest drift
in the windows that its step row reads was 0.21 LSB (ss_cold, code 800). The function bench's first
window, code 0 while the channel wakes from the reset at the start of the run, was still rising by
3.7 LSB at its end at ss_cold, below the code's level (see the datasheet's power-down section). The
supply-rejection stretch row at 1 MHz reads 23.8 to 24.4 dB and misses its 25 dB at every corner. It
read 24.9 to 26.5 dB in the run of commit 21eab64, and 30.4 dB at worst with the schematic leaves.
The larger bias mirror costs about 1.5 dB of it and the buffers' release gate 0.4 dB (psrr bench at
ff_hot on the schematics, with and without each change), and the release's VDDA detector 0.15 dB
at ff_hot on the drawn leaves (23.9 dB in the CI run of commit 7843454). A stretch row gates nothing.
All eight planted faults fail
their checks: a tap swap on the `xtree_b` instance line of `ladder_core` (`function_typical`), swapped
SF3 and SF4 select buffers (`function_step_typical`), unit 6 of the drawn second string hung from tap
F5 (`model_dnl_typical`), the three buffers on the enable's power-down instead of the bias's
(`ramp_fast_output_peak`, 478 mV at ss_hot in the same run), the bias's reference input on VSSA
(`ramp_slow_output_peak`, 1040 mV at sf_hot_high), a decoder without the fine
reversal (`decoder_failures`), a metal short across one unit of the drawn first string (its LVS) and
one input-pair finger of the drawn buffer on the wrong input (its LVS). Over 1,000,000 model seeds at tt and at ss_cold no seed lost monotonicity or
came within 1.6 LSB of the zero-code or full-scale limit, and the worst DNL was -0.122 LSB (`make
yield` on commit 9fbb3c0, with the schematic buffer before the power-down work, see the datasheet).
The datasheet, `doc/datasheet.md`, has the ranges over corners, the power-down figures, the model and
yield figures, the block figures, the layouts, the crossing corners and skews, and the main curves.

## Blocks

| Cell | File | Contents |
|---|---|---|
| `ladder_enable` | `spice/ladder_enable.spice`, `layout/enable.tcl` | fail-safe level shifter from RUN to PD and PDB, the reference switch from VREF to the first string's top, and OUT's clamp on the logic rail |
| `ladder_bias` | `spice/ladder_bias.spice`, `layout/bias.tcl` | beta multiplier on res_high_po, start-up, three cascoded NMOS sinks, power-down switches, and the buffers' power-down, held until the sinks run and VDDA can hold a full-scale input |
| `ladder_string1` | `spice/ladder_string1.spice`, `layout/string1.tcl` | 32 res_high_po_2p85 units and a foot of eight parallel units, drawn as a diagonal-shuffle array with dummies |
| `ladder_tree_a`, `ladder_tree_b`, `ladder_tree_f` | `spice/ladder_tree_*.spice`, `layout/trees.tcl` | binary trees of low-threshold 1.8 V transmission gates, drawn by one script from their number of inputs |
| `ladder_buffer` | `spice/ladder_buffer.spice`, `layout/buffer.tcl` | folded-cascode PMOS input, common-source NMOS output, MIM Miller capacitor to the cascode source, power-down switches |
| `ladder_string2` | `spice/ladder_string2.spice`, `layout/string2.tcl` | 32 res_high_po_0p69 units between the coarse buffers, drawn in one row with dummies |
| `ladder_core` | `spice/ladder_core.spice` | the analog cells above, with loop-gain probes and bias ammeters |
| `ladder_logic` | `spice/ladder_logic.spice` | kit `sky130_fd_sc_hd__buf_2` input buffers, the kit `sky130_fd_sc_hd__and2_1` that forms RUN from EN and RST_N, bridges, the decoder in d_cosim, kit select buffers |
| `ladder_channel` | `spice/ladder_channel.spice` | `ladder_logic` and `ladder_core`, joined by the select nets |
| `ladder_decoder` | `rtl/ladder_decoder.sv`, `flow/` | code register, tap selection and fine-code reversal, placed and routed by the kit's stock OpenROAD flow |
| `ladder_model` | `model/ladder.va` | Verilog-A model of the channel's transfer for OpenVAF, on parameters from block runs |

Every analog leaf is drawn by its own Magic script in `layout/` with the kit's device generators, and
`make layout` writes their GDS to `build/layout/`. `signoff/ladder.toml` lists each leaf with its
layout, so every channel bench simulates the leaves as Magic extracted them, with capacitance only.
Each leaf also has a configuration of its own, of kind analog, with its DRC, its LVS against the
schematic and one row on the leaf alone. These configurations share the corners in
`signoff/blocks.corners.toml`, except the first string's, whose corners and row are locked.

| Configuration | Cells | Row on the leaf alone |
|---|---|---|
| `signoff/string1.toml` | `ladder_string1` | largest tap error against the endpoint fit, six samples at four corners |
| `signoff/string2.toml` | `ladder_string2` | the same across one first-string unit, six samples at four corners |
| `signoff/buffer.toml` | `ladder_buffer` | phase margin in unity gain into 5 pF at six corners, and the offset's spread over 20 samples at tt |
| `signoff/bias.toml` | `ladder_bias` | each sink's current, six samples at six corners |
| `signoff/enable.toml` | `ladder_enable` | PD's distance from VDDA with RUN low and with VDDL missing, and from VSSA while running, at six corners |
| `signoff/trees.toml` | `ladder_tree_a`, `ladder_tree_b`, `ladder_tree_f` | worst path resistance over inputs from 0 to 1.2 V at six corners |

## Building and testing

Two commands do everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | builds the decoder for co-simulation, the drawn leaves and the model, and runs the channel's function bench at typical |
| `make test` | runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The other targets run outside CI.

| Command | What it does |
|---|---|
| `make layout` | draws every analog leaf, prints the gradient figures of the first string's and the input pair's placements and the resistance of the buffer's and the enable's DC returns |
| `make blocks` | the block benches (bias, enable, buffer, trees, strings) at the four corners, one corner a call |
| `make crossings` | each block's shortest bench at the seven crossing corners of `crossings/ladder.toml` |
| `make linearity-transient` | the whole channel's linearity transient and the linearity bench at typical, and the largest difference of any code |
| `make stimuli` | rewrites the code sequences in `benches/stimuli/` from `ladder/stimulus.py` |
| `make layout-png` | redraws the layout pictures `doc/img/*_layout.png` with KLayout |
| `make model` | compiles `model/ladder.va` with OpenVAF into `build/model/ladder.osdi` |
| `make yield` | the short model bench at each corner, then the model over 10,000 mismatch seeds a corner; `YIELD_SEEDS=`, `YIELD_CORNERS=` and `YIELD_PROCESSES=` set the seeds, corners and parallel ngspice runs, and `YIELD_VALUES=` a sign-off run's `spec/values.csv` sets the transistor samples beside it |
| `make psrr-curve` | supply rejection against frequency at code 512, the core alone, at the four corners |
| `make floor-case` | rewrites `tests/cases/model_floor.json`, the output buffer at code 0 on its transistors against the offset sum, from the short model bench at tt, ss_cold and ss_hot |

`python3 doc/plots.py build/signoff/ladder build/psrr_ac` redraws the datasheet's plots from a sign-off
run and a `make psrr-curve` run, and `python3 doc/plot_yield.py build/yield/results` the yield
histogram. Both need matplotlib, which CI does not install. `python3 doc/run_time.py
build/signoff/ladder` writes the run-time table below from a sign-off run folder.

The linearity bench is a command, `python3 -m ladder.sweep`. It runs the decoder alone through all
1024 codes in d_cosim and reads each select line from the bridge at the end of its window (a level more
than 10 % from a rail, which is where an unknown output lands, stops the run). It then runs
`ladder_core` alone with its select pins driven by behavioural sources at those levels, code after
code. The kit buffers between the decoder and the trees only repeat a rail once they settle, so
neither step simulates them, and the function bench runs them with the whole channel. Each code is
read at the settled end of its window, which is its operating point up to the drift that the bench
prints. ngspice's dc sweep solves every point from a cold start here, so it is not used
(`doc/notes/linearity-operating-point.md`). The select sources set no breakpoints, and one marker
source puts a breakpoint at each sample and 300 ns before it. Breakpoints at every select edge made
ngspice restart each code at 0.1 ns (`doc/notes/linearity-select-drive.md`).
After the sweep the bench runs the channel model on the taps and buffer levels that it probed and
prints the largest INL difference, which a project row holds to 0.5 LSB at every typical sample.

The channel model (`model/ladder.va`, compiled by `make model`) takes its parameters from block runs
at the bench's own corner (`ladder/characterise.py`). The `model` bench compares it with its own sweep
of the transistors, as the linearity bench runs it. The `model_short` bench runs the block runs and
the model alone at every corner, under two mismatch samples, and measures the spreads of the buffer
offset and of both strings' units from 64 buffers, 4 first strings and 8 second strings, each its
own draw. `make yield` repeats that characterisation and runs the model over 10,000 seeds a corner.
The `flow` bench runs the decoder through the kit's stock OpenROAD flow (`flow/run.sh`) and reads its
slacks and route violations.

Required tools: ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Magic,
Netgen and KLayout, OpenVAF, Yosys with `read_slang` and OpenROAD, OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. `signoff` judges every row of the specification over the corners and
mismatch samples, and DRC and LVS of every drawn leaf. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Run time

CI has two hours, and a later host may have only 2 cores, so the measure is a wall time under a
fixed share of this machine: the CI run in a clean clone, pinned to four cores (`taskset -c 0-3 bash
.ci/run`, empty HOME, `CI=true`, nothing else running), must end within 50 minutes, which leaves a
2-core host about 100 of its 120. The CI run of commit dcb1d39 on 2026-12-22 ended in 33 minutes 33
seconds. All its processes together used 122.8 minutes of CPU time (user and system), which includes
the package installs, pytest, Magic, the decoder's flow and the sign-off command's own work besides
the simulations. Earlier issues set a budget of 100 CPU minutes for the simulations. It no longer
holds with every leaf extracted, and the 50-minute wall time above is the measure now.

The table gives each bench's runs of the channel configuration from the first to the last file
written in each run folder (`python3 doc/run_time.py build/signoff/ladder` on that run), with four
runs side by side. A run is one ngspice process at a time, so its span is close to its CPU time, and
the share is of the sum of all spans.

| Bench | Runs | Seconds a run | Minutes in all | Share |
|---|---|---|---|---|
| `linearity` | 24 | 73 to 158, 107 on average | 43.0 | 35.3 % |
| `stability` | 6 | 172 to 214, 191 on average | 19.1 | 15.7 % |
| `function` | 6 | 91 to 118, 107 on average | 10.7 | 8.8 % |
| `settling` | 12 | 39 to 50, 43 on average | 8.6 | 7.0 % |
| `model_short` | 8 | 41 to 49, 43 on average | 5.8 | 4.7 % |
| `psrr` | 6 | 45 to 56, 50 on average | 5.0 | 4.1 % |
| `startup_slow`, fault `bias_reference_on_ground` | 6 | 21 to 76, 42 on average | 4.2 | 3.5 % |
| `startup_fast`, fault `buffers_on_pd` | 6 | 18 to 59, 37 on average | 3.7 | 3.1 % |
| `powerdown` | 6 | 32 to 37, 35 on average | 3.5 | 2.9 % |
| `model` | 1 | 165 to 165, 165 on average | 2.7 | 2.3 % |
| `model_short`, fault `string2_repeat` | 2 | 48 to 92, 70 on average | 2.3 | 1.9 % |
| `function`, fault `tree_b_tap_swap` | 1 | 135 to 135, 135 on average | 2.2 | 1.8 % |
| `function`, fault `select_sf_swap` | 1 | 126 to 126, 126 on average | 2.1 | 1.7 % |
| `startup` | 6 | 19 to 23, 21 on average | 2.1 | 1.7 % |
| `startup_slow` | 6 | 18 to 22, 19 on average | 1.9 | 1.6 % |
| `startup_fast` | 6 | 14 to 18, 16 on average | 1.6 | 1.3 % |
| `flow` | 1 | 93 to 93, 93 on average | 1.5 | 1.3 % |
| `poweron` | 6 | 10 to 13, 11 on average | 1.1 | 0.9 % |
| `supply` | 1 | 17 to 17, 17 on average | 0.3 | 0.2 % |
| `poweron_slow` | 1 | 10 to 10, 10 on average | 0.2 | 0.1 % |
| `decoder`, fault `decoder_no_reversal` | 1 | 0 to 0, 0 on average | 0.0 | 0.0 % |
| `decoder` | 1 | 0 to 0, 0 on average | 0.0 | 0.0 % |
| all | 114 | | 121.7 | 100 % |

The stability bench's operating points now run a 40 us transient each, where ngspice's default of
10 us ended before the buffers had woken from the bias's hold, so it takes 19.1 minutes against
6.8 in the CI run of commit 7843454, which ended in 30 minutes 13 seconds.

The run of commit 21eab64 on the same day, without the `startup_fast` bench and its fault, took 40
minutes 53 seconds and 153.0 CPU minutes. A linearity run took 97 to 242 s there against 69 to 170 s
here, so most of the difference is the host's speed, which varies by about two times between days. The
`startup_fast` fault's runs last longer than the clean ones because OUT and the coarse buffers swing
far in them. The figures above hold for this host on this day only. Every command bench's time-out is
at least three times its slowest run in the earlier run: `linearity` 30 minutes, `model` 40,
`stability` 20, `model_short` 15 and `flow` 30.

`make linearity-transient` ran on 2026-12-21 on commit c22d26e, with the bench's new select drive and
the schematic leaves, and was not rerun with the drawn ones.
The whole channel's transient and the linearity bench agreed within 0.0038 LSB at every code (code
941), against 0.02 LSB allowed. The transient's own end-of-window drift was 0.014 LSB and the
bench's 0.0033 LSB.
