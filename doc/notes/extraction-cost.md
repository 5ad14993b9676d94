# Cost of the extracted leaves in the channel benches

The drawn buffer extracts to 84 devices (74 MOS fingers, 8 of them dummies, 9 MIM units and the
resistor) against 32 in its schematic, and every channel bench carries three of them. Before the other
leaves went into the channel configuration, we timed one channel bench and one linearity run with the
extracted buffer against its schematic, side by side on one pinned core of this 8-core machine, in
turns (extracted, schematic, extracted, ...). Both strings were extracted in both, and the trees, the
bias and the enable were still schematic. The figures are whole-process times of `signoff sim
CONFIG BENCH --corner tt --samples 0 -j 1`, each pair's ratio taken in its own turn, on 2026-12-21 at
commit 27e36b8 with the buffer's layout from its branch (commit 8ee92e6).

| Bench | Runs of each | Extracted buffer, median | Schematic buffer, median | Ratio, median (range) |
|---|---|---|---|---|
| `settling` | 3 | 84.0 s | 64.2 s | 1.30 (1.18 to 1.42) |
| `linearity` | 2 | 124.9 s | 91.6 s | 1.36 (1.27 to 1.45) |

About a third more per channel run looked affordable, since the CI run before this work ended in 21
minutes against the 50 allowed. The other leaves were drawn at the same time and joined the channel
configuration after this measurement.

## Every leaf extracted

With every leaf extracted the channel benches were far slower than that. The pinned CI run of commit
ac7ac83 had spent 47 minutes on the function, linearity and settling benches alone when it was
stopped. Its linearity runs took 191 to 464 s against 49 to 73 s in the CI run of commit f2a4ddf, and
its function runs 351 to 434 s against 99 to 129 s. One `settling` run at tt on one core
(`/usr/bin/time`, user seconds, run side by side on four free cores) took 150 s with every leaf
extracted, 119 s with the trees from their schematics, 134 s with the buffer from its schematic and
138 s with the bias and the enable from theirs.

The cost is in the number of MOS, not in the wiring. Magic writes each finger as a device, so the
buffer extracts to 74 MOS where its schematic has 30, the three trees to 408 where theirs have 282,
the bias to 67 (40) and the enable to 54 (15). With the fingers joined they are 33, 282, 41 and 15,
the rest being dummies. On the same settling deck run by ngspice directly:

| Netlist | User seconds |
|---|---|
| as extracted, 615 MOS in the cell definitions and 2,499 capacitors | 150 |
| capacitors below 0.5 fF dropped (1,497 of them, 2.6 % of the capacitance) | 131 |
| parallel fingers joined, 381 MOS in the cell definitions, every capacitor kept | 82 |

KLU was already in use. We therefore simulate the leaves with MOS from Magic's extraction with its
parallel fingers joined: `make layout` runs `signoff extract` on the buffer's, the bias's, the
enable's and the trees' own configurations and `python3 -m ladder.netlist` joins each group of
fingers that share gate, bulk, model, length and the same two nets into one device with the summed
width, junction areas and perimeters. Every capacitor and resistor stays. The result is what the
schematic draws, plus the wiring, the dummies and the MIM units. The mismatch of a joined device is
drawn once for its whole area, which is the spread of the sum of its fingers. Magic's own `merge`
option writes the fingers as one device with `M=n`, and the kit's models then draw one finger's
mismatch for all of them, so it is not used. The joined netlist ran the settling bench at tt in 82 s
through `signoff sim` (2.974 us against 2.956 us on the fingers).
