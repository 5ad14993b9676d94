# Cost of the extracted buffer in the channel benches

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

About a third more per channel run was affordable, since the CI run before this work ended in 21
minutes against the 50 allowed. The other leaves were drawn at the same time and joined the channel
configuration after this measurement. Their extracted devices (106, 98
and 204 MOS in the trees against 74, 68 and 140, 72 in the bias against 43 and 55 in the enable
against 16) come mostly from split fingers and dummies. The README's run-time table has the CI run
with every leaf extracted.
