# kastel-ladder

kastel-ladder is a 10-bit resistor-string DAC channel on SKY130 that stays monotonic at every code,
corner and mismatch sample. It sets the piezo drive amplitude in the flow-control loop of a wearable
micropump patch, where a loose INL is tolerated and a non-monotonic step is not.

The code splits into a 5-bit coarse part `c` and a 5-bit fine part `f`. A 32-unit first string on a
small foot gives taps T0 to T32. Buffer A follows the even taps and buffer B the odd taps, and a 32-unit
second string hangs between their outputs. At each coarse step only one buffer moves, two taps up,
while the other holds, so the top code of one segment and the bottom code of the next sit on the same
buffer and an offset difference between A and B can only tilt a segment. On odd segments B is the lower
end, so the decoder reverses the fine code there.

```
 VREF --+-- ladder_string1 (32 x res_high_po, foot R/8, drawn) --+-- VSSA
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
 ladder_bias: beta multiplier, start-up, three cascoded 5 uA sinks, one for each buffer
```

## Results

All figures come from the CI run of commit 5db615f on 2026-12-21 (a clean clone with an empty HOME,
on this 8-core machine), in which `signoff run` ended SIGNOFF PASS on both configurations. The CI runs
of commits 0d7ec1f and 6a0d070 before it, which differed only in how the scripts are arranged, gave the
same figures. Every
channel bench simulates the drawn first string as Magic extracted it (capacitance only), and the other
cells from their schematics with the kit's models. The model rows come from the Verilog-A model, on
parameters from block runs in the same run or probed in the linearity bench's sweep. `signoff/pending`
is empty.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Function, worst settled error over the code sequence, typical | at most 14 LSB | 3.78 LSB | tt | schematic, extracted string |
| Function, worst settled error over the code sequence | at most 14 LSB | 3.84 LSB | ss_cold | schematic, extracted string |
| Function, smallest step between adjacent codes (project row) | at least 0.1 LSB | 0.889 LSB | ss_hot | schematic, extracted string |
| DNL, least over all 1024 codes | at least -0.9 LSB | -0.065 LSB | ff_hot, sample 5 | schematic, extracted string |
| INL, endpoint fit | at most 6 LSB | 1.13 LSB | tt, sample 2 | schematic, extracted string |
| Zero-code error | within 8 LSB | 4.59 LSB | ss_cold, sample 4 | schematic, extracted string |
| Full-scale error | within 8 LSB | -2.61 LSB | ff_hot, sample 2 | schematic, extracted string |
| INL, stretch | at most 3 LSB | 1.13 LSB | tt, sample 2 | schematic, extracted string |
| Full-scale step into 5 pF, settled to 0.5 LSB | at most 10 us | 2.88 us | ss_cold | schematic, extracted string |
| The same under six mismatch samples (project row) | at most 10 us | 2.83 us | ss_hot, sample 2 | schematic, extracted string |
| VDDA rejection at 10 kHz, code 512 | at least 50 dB | 66.7 dB | ss_hot | schematic, extracted string |
| VDDA rejection at 1 MHz, code 512, stretch | at least 25 dB | 30.0 dB | ss_hot | schematic, extracted string |
| Phase margin, buffer A, least of codes 0, 512 and 1023 | at least 55 deg | 65.4 deg | ff_hot, code 512 | schematic, extracted string |
| Phase margin, buffer B, least of codes 32, 544 and 992 | at least 55 deg | 65.5 deg | ff_hot, code 544 | schematic, extracted string |
| Phase margin, output buffer into 5 pF, least of codes 0, 512 and 1023 | at least 55 deg | 73.4 deg | ff_hot, code 1023 | schematic, extracted string |
| Bias start-up after a 10 us rail ramp | at most 20 us | 7.96 us | ss_cold | schematic, extracted string |
| VDDA current, reference excluded, largest of codes 0, 512 and 1023 | at most 300 uA | 195 uA | tt, code 0 | schematic, extracted string |
| Model INL against transistors, block-run parameters, no mismatch | at most 0.5 LSB | 0.037 LSB | tt | model against schematic, extracted string |
| The same on parameters probed in the linearity sweep (project row) | at most 0.5 LSB | 0.058 LSB | tt, sample 2 | model against schematic, extracted string |
| Model DNL on block-run parameters (project rows) | at least -0.9 LSB | -0.061 LSB | tt, sample 2 | model |
| Model INL on block-run parameters (project row) | at most 6 LSB | 1.02 LSB | tt, sample 2 | model |
| First string alone, largest tap error against its endpoint fit | at most 6 LSB | 0.276 LSB | tt, sample 5 | extracted layout |
| The same at every corner (project row) | at most 6 LSB | 0.276 LSB | ss_hot, sample 5 | extracted layout |
| Decoder bench mismatches | 0 | 0 | Icarus | RTL |
| Decoder outputs unknown after reset | 0 | 0 | Icarus | RTL |
| Routed decoder, worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 10.83 ns | slow | routed layout, the flow's own extraction |
| Routed decoder, worst hold slack | at least 0 ns | 5.77 ns | slow, removal from `rst_n` | routed layout, the flow's own extraction |
| Routed decoder, detailed-route violations | 0 | 0 | | routed layout |

Every linearity row holds over six fixed-seed mismatch samples at each of the four corners, and the
model rows over two at each corner. All five planted faults fail their rows: a tap swap in
`ladder_tree_b` (`function_typical`, 66.7 LSB), swapped SF3 and SF4 select buffers
(`function_step_typical`, -14.9 LSB), two adjacent units of `ladder_string2` on one tap
(`model_dnl_typical`, -1 LSB), a decoder without the fine reversal (`decoder_failures`) and a metal
short across one unit of the drawn string (LVS). Over 10,000 model seeds at each corner no seed lost
monotonicity, and the INL's 99.9th percentile was 3.0 LSB or below (`make yield`, see the datasheet).
The datasheet, `doc/datasheet.md`, has the ranges over corners, the model and yield figures, the block
figures, the crossing corners and the main curves.

## Blocks

| Cell | File | Contents |
|---|---|---|
| `ladder_bias` | `spice/ladder_bias.spice` | beta multiplier on res_high_po, start-up, three cascoded NMOS sinks |
| `ladder_string1` | `spice/ladder_string1.spice`, `layout/string1.tcl` | 32 res_high_po_2p85 units and a foot of eight parallel units, drawn as a diagonal-shuffle array with dummies |
| `ladder_tree_a`, `ladder_tree_b`, `ladder_tree_f` | `spice/ladder_tree_*.spice` | binary trees of low-threshold 1.8 V transmission gates |
| `ladder_buffer` | `spice/ladder_buffer.spice` | folded-cascode PMOS input, common-source NMOS output, MIM Miller capacitor to the cascode source |
| `ladder_string2` | `spice/ladder_string2.spice` | 32 res_high_po_0p69 units between the coarse buffers |
| `ladder_core` | `spice/ladder_core.spice` | the analog cells above, with loop-gain probes and bias ammeters |
| `ladder_logic` | `spice/ladder_logic.spice` | kit `sky130_fd_sc_hd__buf_2` input buffers, bridges, the decoder in d_cosim, kit select buffers |
| `ladder_channel` | `spice/ladder_channel.spice` | `ladder_logic` and `ladder_core`, joined by the select nets |
| `ladder_decoder` | `rtl/ladder_decoder.sv`, `flow/` | code register, tap selection and fine-code reversal, placed and routed by the kit's stock OpenROAD flow |
| `ladder_model` | `model/ladder.va` | Verilog-A model of the channel's transfer for OpenVAF, on parameters from block runs |

The first string is drawn by a Magic script with the kit's resistor generator, and `make layout`
writes its GDS and placement to `build/layout/`. `signoff/string1.toml` judges it alone (DRC, LVS and
its tap error), and `signoff/ladder.toml` simulates its extraction in every channel bench.

## Building and testing

Two commands do everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | builds the decoder for co-simulation, the drawn first string and the model, and runs the channel's function bench at typical |
| `make test` | runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The other targets run outside CI.

| Command | What it does |
|---|---|
| `make layout` | draws the first string and prints its placement's gradient figures |
| `make blocks` | the block benches (bias, buffer, trees, strings) at the four corners, one corner a call |
| `make crossings` | each block's shortest bench at the seven crossing corners of `crossings/ladder.toml` |
| `make linearity-transient` | the whole channel's linearity transient and the linearity bench at typical, and the largest difference of any code |
| `make stimuli` | rewrites the code sequences in `benches/stimuli/` from `ladder/stimulus.py` |
| `make layout-png` | redraws `doc/img/string1_layout.png` with KLayout |
| `make model` | compiles `model/ladder.va` with OpenVAF into `build/model/ladder.osdi` |
| `make yield` | the short model bench at each corner, then the model over 10,000 mismatch seeds a corner; `YIELD_SEEDS=`, `YIELD_CORNERS=` and `YIELD_PROCESSES=` set the seeds, corners and parallel ngspice runs, and `YIELD_VALUES=` a sign-off run's `spec/values.csv` sets the transistor samples beside it |
| `make psrr-curve` | supply rejection against frequency at code 512, the core alone, at the four corners |

`python3 doc/plots.py build/signoff/ladder build/psrr_ac` redraws the datasheet's plots from a sign-off
run and a `make psrr-curve` run, and `python3 doc/plot_yield.py build/yield/results` the yield
histogram. Both need matplotlib, which CI does not install.

The linearity bench is a command, `python3 -m ladder.sweep`. It runs `ladder_logic` through all 1024
codes with the decoder co-simulated, reads every select line at the end of its window (a level more
than 10 % from a rail stops the run), and then runs `ladder_core` alone with its select pins driven
through kit buffers at those levels, code after code. Each code is read at the settled end of its
window, which is its operating point up to the drift that the bench prints. ngspice's dc sweep solves
every point from a cold start here, so it is not used (`doc/notes/linearity-operating-point.md`).
The select pins are driven by behavioural sources, which set no breakpoints, and one marker source
puts a breakpoint at each sample and 300 ns before it. Breakpoints at every select edge made ngspice
restart each code at 0.1 ns (`doc/notes/linearity-select-drive.md`).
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
mismatch samples, and DRC and LVS of the drawn string. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Run time

The CI run of commit 5db615f took 17 minutes 15 seconds on this 8-core machine. All its processes
together used 109.7 minutes of CPU time (user and system), which includes the package installs,
pytest, Magic, the decoder's flow and the sign-off command's own work besides the simulations. The
table gives each bench's runs from the first to the last file written in each run folder, with eight
runs side by side. The simulations sum to 108 minutes, within the budget of 120 CPU minutes, so a
2-core machine would need about an hour for them. This machine's speed varies by a fifth between
runs of the same benches: the CI runs of commits 0d7ec1f and 6a0d070 used 96.5 and 113.4 minutes. The
CI run of commit 334123d used 153 minutes, before the stability bench and the linearity bench's logic
step were made cheaper (`doc/notes/ci-time-model.md`).

| Bench | Runs | Seconds a run | Minutes in all |
|---|---|---|---|
| `linearity` | 24 | 156 to 210, 179 on average | 71.7 |
| `function` | 4, and 2 faults | 137 on average, 118 for a fault | 13.0 |
| `settling` | 10 | 29 on average | 4.7 |
| `psrr` | 4 | 69 on average | 4.6 |
| `stability` | 4 | 63 on average | 4.2 |
| `model_short` | 8, and 2 for a fault | 25 on average | 4.2 |
| `model` | 1 | 197 | 3.3 |
| `startup` | 4 | 23 on average | 1.6 |
| `flow` | 1 | 73 (81 s of CPU on two threads) | 1.2 |
| `supply` | 1 | 13 | 0.2 |

A linearity run is about 25 s of logic step and most of the rest the core's transient, which takes
21,000 time points for its 1024 codes. The `model` bench repeats that sweep at typical and adds its
block runs.

`make linearity-transient` ran on 2026-12-21 on commit 59502df, with the behavioural select drive,
its marks and the 2 us windows in both decks. The whole channel's transient and the linearity bench
agreed within 0.0038 LSB at every code (code 941), against 0.02 LSB allowed. The transient's own
end-of-window drift was 0.014 LSB and the bench's 0.0028 LSB. With 3 us windows and the earlier
select drive (commit 6a0d070) they had agreed within 0.0010 LSB.
