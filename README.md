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

All figures come from the CI run of commit 5112807 on 2026-12-21 (`.ci/run` in a clean clone with an
empty HOME and `CI=true`, on this 8-core machine), in which `signoff run` ended SIGNOFF PASS on both
configurations. Every channel bench simulates the drawn first string as Magic extracted it
(capacitance only), and the other cells from their schematics with the kit's models. The model rows
come from the Verilog-A model, on parameters from block runs in the same run or probed in the
linearity bench's sweep. The CI run of commit c9f54a7, which changed only documents, the plots and
`signoff/pending`, ended SIGNOFF PASS on both configurations with every figure equal. `signoff/pending`
holds four rows of the project's own: the linearity
bench's cost, CI's CPU time on this machine, the model's floor below ground and the text of the
locked settling row. None of them is a row of the specification.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Function, worst settled error over the code sequence, typical | at most 14 LSB | 3.81 LSB | tt | schematic, extracted string |
| Function, worst settled error over the code sequence | at most 14 LSB | 3.87 LSB | ss_cold | schematic, extracted string |
| Function, smallest step between adjacent codes (project row) | at least 0.1 LSB | 0.979 LSB | ss_cold | schematic, extracted string |
| DNL, least over all 1024 codes | at least -0.9 LSB | -0.053 LSB | ff_hot, sample 5 | schematic, extracted string |
| INL, endpoint fit | at most 6 LSB | 0.80 LSB | ss_cold, sample 4 | schematic, extracted string |
| Zero-code error | within 8 LSB | 4.31 LSB | ss_cold, sample 4 | schematic, extracted string |
| Full-scale error | within 8 LSB | -2.11 LSB | ff_hot, sample 2 | schematic, extracted string |
| INL, stretch | at most 3 LSB | 0.80 LSB | ss_cold, sample 4 | schematic, extracted string |
| Settling to 0.5 LSB into 5 pF, worst of the full-scale rise and fall and five jumps across the scale | at most 10 us | 3.41 us | ss_cold, full-scale rise | schematic, extracted string |
| The same under six mismatch samples (project row) | at most 10 us | 2.99 us | ss_hot, sample 6, jump 239 to 784 | schematic, extracted string |
| VDDA rejection at 10 kHz, code 512 | at least 50 dB | 66.1 dB | ss_hot | schematic, extracted string |
| VDDA rejection at 1 MHz, code 512, stretch | at least 25 dB | 29.9 dB | ss_hot | schematic, extracted string |
| Phase margin, buffer A, least of codes 0, 512 and 1023 | at least 55 deg | 60.8 deg | ff_hot | schematic, extracted string |
| Phase margin, buffer B, least of codes 32, 544 and 992 | at least 55 deg | 60.9 deg | ff_hot | schematic, extracted string |
| Phase margin, output buffer into 5 pF, least of codes 0, 512 and 1023 | at least 55 deg | 67.0 deg | ff_hot | schematic, extracted string |
| Bias start-up after a 10 us rail ramp | at most 20 us | 7.96 us | ss_cold | schematic, extracted string |
| VDDA current, reference excluded, largest of codes 0, 512 and 1023 | at most 300 uA | 208 uA | tt | schematic, extracted string |
| Model INL against transistors, block-run parameters, no mismatch | at most 0.5 LSB | 0.035 LSB | tt | model against schematic, extracted string |
| The same on parameters probed in the linearity sweep (project row) | at most 0.5 LSB | 0.051 LSB | tt, sample 2 | model against schematic, extracted string |
| Model DNL on block-run parameters (project rows) | at least -0.9 LSB | -0.056 LSB | ss_cold, sample 1 | model |
| Model INL on block-run parameters (project row) | at most 6 LSB | 0.65 LSB | tt, sample 2 | model |
| Buffer offset, sigma over 64 copies (project row) | at most 0.5 mV | 0.473 mV | ss_cold, sample 1 | schematic |
| First string alone, largest tap error against its endpoint fit, every corner | at most 6 LSB | 0.276 LSB | ss_hot, sample 5 | extracted layout |
| Decoder bench mismatches | 0 | 0 | Icarus | RTL |
| Decoder outputs unknown after reset | 0 | 0 | Icarus | RTL |
| Routed decoder, worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 10.83 ns | slow | routed layout, the flow's own extraction |
| Routed decoder, worst hold slack | at least 0 ns | 5.77 ns | slow | routed layout, the flow's own extraction |
| Routed decoder, detailed-route violations | 0 | 0 | | routed layout |

Every linearity row holds over six fixed-seed mismatch samples at each of the four corners, and the
model rows over two at each corner. The linearity bench's largest end-of-window drift was 0.0095 LSB
(ss_cold, sample 3), and the function bench's largest drift in the windows that its step row reads
was 0.078 LSB (ss_cold, code 800). All five planted faults fail their rows: a tap swap in
`ladder_tree_b` (`function_typical`, 66.7 LSB), swapped SF3 and SF4 select buffers
(`function_step_typical`, -14.9 LSB), two adjacent units of `ladder_string2` on one tap
(`model_dnl_typical`, -1 LSB), a decoder without the fine reversal (`decoder_failures`) and a metal
short across one unit of the drawn string (LVS). Over 1,000,000 model seeds at tt and at ss_cold no
seed lost monotonicity or came within 1.6 LSB of the zero-code or full-scale limit, and the worst DNL
was -0.122 LSB (`make yield`, see the datasheet). The datasheet, `doc/datasheet.md`, has the ranges
over corners, the model and yield figures, the block figures, the crossing corners and the main
curves.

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
mismatch samples, and DRC and LVS of the drawn string. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Run time

The CI run of commit 5112807 took 30 minutes 33 seconds on this 8-core machine. All its processes
together used 196.4 minutes of CPU time (user and system), which includes the package installs,
pytest, Magic, the decoder's flow and the sign-off command's own work besides the simulations. The
table gives each bench's runs from the first to the last file written in each run folder, with eight
runs side by side. The simulations sum to about 196 minutes, far over the budget of 100 CPU minutes,
and a 2-core machine would need about 100 minutes for them, close to CI's two hours. The CPU time
over budget is listed in `signoff/pending`. The CI run of commit c9f54a7 took 30 minutes 31 seconds
and 193.5 CPU minutes for all its processes. Its linearity runs averaged 285 s, and its simulations
summed about 195 minutes.

This machine ran slower on this day than on the day of the CI run of commit 5db615f. The benches that
did not change ran 1.7 to 2.2 times as long (`psrr` 69 s then, 115 s now, `startup` 23 s and 45 s,
`supply` 13 s and 29 s, `stability` 63 s and 123 s a corner). The linearity bench took 299 s a run
against 179 s then, which at the same speed would be about 160 s. Run side by side with the bench it
replaced, on the same tree and corner, a linearity run now takes 281 s of CPU time against 316 s, a
ratio of 1.12 where 2 was the aim (`doc/notes/linearity-select-drive.md`).

| Bench | Runs | Seconds a run | Minutes in all |
|---|---|---|---|
| `linearity` | 24 | 250 to 359, 299 on average | 119.5 |
| `function` | 4, and 2 faults | 282 on average, 277 for a fault | 28.0 |
| `settling` | 10 | 96 on average | 16.1 |
| `stability` | 4, one deck a code | 123 a corner on average | 8.2 |
| `psrr` | 4 | 115 on average | 7.7 |
| `model_short` | 8, and 2 for a fault | 36 on average, 40 for a fault | 6.2 |
| `model` | 1 | 282 | 4.7 |
| `startup` | 4 | 45 on average | 3.0 |
| `flow` | 1 | 100 on two threads | 1.7 |
| `supply` | 1 | 29 | 0.5 |
| `string1` | 24 | 1.1 on average | 0.4 |

A linearity run is about 40 s of logic step and 230 s of the core's transient, which takes about
13,000 time points for its 1024 codes. The `model` bench repeats that sweep at typical and adds its
block runs. The settling bench doubled its cost with the five jumps, and the function bench gained
about a tenth from Gear integration. Every command bench's time-out is at least three times its
slowest run here: `linearity` and `model` 20 minutes, `stability` 10, `model_short` 5 and `flow` 30.

`make linearity-transient` ran on 2026-12-21 on commit 59502df, with the behavioural select drive,
its marks and the 2 us windows in both decks. The whole channel's transient and the linearity bench
agreed within 0.0038 LSB at every code (code 941), against 0.02 LSB allowed. The transient's own
end-of-window drift was 0.014 LSB and the bench's 0.0028 LSB. With 3 us windows and the earlier
select drive (commit 6a0d070) they had agreed within 0.0010 LSB.
