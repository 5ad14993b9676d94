# Select lines beyond their rails, and a slow part that was not there

After the jump from code 192 to 800 at ss_cold the function bench showed two things that the circuit
cannot do. The select lines sat a few millivolts beyond their rails (SB1 near -3.6 mV, SB3 near
VDDL + 4.5 mV) for 3.75 us, and OUT crept towards its final level by 1 to 2 LSB over the same time.
Both stopped at once when the clock fell, three quarters into the window. The kit buffers that drive
the select lines sit in deep triode with nothing but gate capacitance to hold, so a level beyond
the rail over microseconds pointed at the simulator.

Both come from the trapezoidal rule. A large step excites stiff nodes (the select lines, the first
string's taps and the buffers' cascode compensation), and with steps far longer than their time
constants the rule does not damp them. The solution then alternates from one time point to the next.
SB1 read -1.08 mV and +1.09 mV on alternate points 500 ns apart, and a sample between two points
reads the interpolation of that zig-zag. The buffers rectify part of it, so OUT's mean was wrong too.
The function deck's loose tolerances (chgtol 1e-12, vntol 1 uV) let the step grow to its 500 ns
limit regardless, and even at 20 ns they leave the ringing in place. With the settling deck's
tighter ones the truncation-error control sees the ringing and holds it to microvolts. At the falling clock edge ngspice cuts the step at a breakpoint and restarts
at first order, which is backward Euler, and the ringing is gone in one step.

The fix is Gear integration in the function deck, as the linearity transient already does.

## Runs

Each run is a private copy of the settling bench's deck at ss_cold, as `signoff sim
signoff/ladder.toml settling --corner ss_cold` wrote it on 2026-12-21, with the code held at 192 for
12 us, then 800 and 192 for 20 us each, and the options changed as listed. Values are 12 us after the
edge to 800, where the true final level of OUT is 937.718 mV.

| Options | Step limit | OUT error, at 3.7 and 12 us (LSB) | SB1, at 12 us and range | SB3 less VDDL, at 12 us | T25 error, at 12 us |
|---|---|---|---|---|---|
| function deck's, trapezoidal | 500 ns | -1.27, -1.33 | +0.63 mV, -1.10 to +1.10 mV | -1.07 mV | -0.49 mV |
| the same with `bypass=0` | 500 ns | identical to the last digit | | | |
| function deck's, trapezoidal | 20 ns | -0.48, -0.04 | -0.23 mV, -0.59 to +0.60 mV | +0.27 mV | -0.18 mV |
| settling deck's (vntol 0.1 uV, default chgtol), trapezoidal | 20 ns | +0.022, 0.000 | 1 uV, -4 to +4 uV | -4 uV | below 1 uV |
| function deck's with `method=gear` | 500 ns | +0.015, 0.000 | below 1 uV | below 1 uV | below 1 uV |

Device bypass, the XSPICE bridges and the kit buffers are ruled out by these runs. Bypass changes
nothing, and Gear removes every offset with the same bridges, buffers and netlist.

With Gear the jump from 192 to 800 settles to 0.5 LSB in 1.5 us at ss_cold, so there is no slow part
in the circuit at the 1 LSB level. A much smaller tail remains. On a rise from code 0 to 1023 OUT
still moves by 0.012 LSB between 5 and 10 us after the edge at ss_cold, as the buffers' `bias_n`
nodes recover from the step with a time constant near 0.7 us. This sets how short the settling
bench's windows may be (see the note "Settling: jumps across the scale"), and not the settling
figure.

## The function bench

| Figure | ss_cold, trapezoidal | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| `drift_max_lsb` | 0.943 | 0.0010 | 0.0069 | 0.0028 | 0.0006 |
| `step_drift_max_lsb` | | 0.0010 (code 800) | 0.0069 (800) | 0.0028 (31) | 0.0006 (31) |
| `step_min_lsb` | 0.922 (code 415) | 0.995 (31) | 0.993 (800) | 0.994 (800) | 0.985 (479) |
| `error_lsb` | 3.8365 | 3.7810 | 3.8365 | 3.8223 | 3.7333 |

The first column is `signoff sim signoff/ladder.toml function --corner ss_cold` on the committed
deck, the others the same command with Gear at the corner named, all of 2026-12-21 with the extracted
first string and no mismatch. The smallest step moved by 0.07 LSB at ss_cold, because the ringing had
reached the samples of the pair 415 and 416. `step_drift_max_lsb` is new. It is the largest
end-of-window drift over the windows that the smallest step reads, and it now stays below 0.007 LSB
against the 0.89 LSB between the smallest step and its 0.1 LSB limit.

Both planted faults of this bench still fail their rows with Gear. Each patch was applied to a copy
of the tree, and the function bench run there at typical.

| Fault | Figure | Clean | With the fault |
|---|---|---|---|
| `tree_b_tap_swap` | `error_lsb` | 3.78 LSB | 66.7 LSB (code 160) |
| `select_sf_swap` | `step_min_lsb` | 0.995 LSB | -14.9 LSB (codes 207 to 208) |

## Other channel decks

| Deck | Integration, tolerances, step limit | Finding |
|---|---|---|
| `function` | now Gear, chgtol 1e-12, 500 ns | was the case above |
| `settling` | trapezoidal, vntol 0.1 uV, default chgtol, 20 ns | ringing of a few microvolts, kept (see its deck) |
| `psrr` | trapezoidal, vntol 0.1 uV, default chgtol, 20 ns | the settling deck's settings, not run for this note |
| `supply` | trapezoidal, vntol 0.1 uV, default chgtol, 200 ns | a private copy of its tt deck with Gear gave the same currents within 0.01 uA and levels within 1 uV |
| `startup` | Gear | already Gear, not run for this note |
