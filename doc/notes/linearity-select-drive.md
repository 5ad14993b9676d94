# Linearity core step: breakpoints of the select drive

The core step of the linearity bench spent about 21,000 time points on its 1024 codes. Each select
pin was driven by a PWL source with a 2 ns edge at every code, and every PWL corner is a breakpoint.
After a breakpoint ngspice restarts its step at a tenth of the smaller of the last step and the gap
to the next breakpoint, so after the edge's second corner every code started again at about 0.1 ns and
doubled its step up to the window's end. The aim was half the CPU time of a whole linearity run, with
every code within 0.01 LSB of the committed bench.

The trials below ran the core deck of one tt run without mismatch (`signoff sim signoff/ladder.toml
linearity --corner tt --samples 0`, commit 2504ddc) directly with ngspice in private folders on
2026-12-21, with the sign-off start-up file and one thread. Only the select drive or the options were
changed. The CPU time of a deck moved by up to 60 % from run to run with the load that other
simulations put on this machine, so the table gives ngspice's own count of transient Newton
iterations, which does not move, and times only for decks that ran side by side.

| Select drive and options | Time points | Newton iterations | Largest code difference | Drift |
|---|---|---|---|---|
| PWL, 2 ns edges (committed) | 21,107 | 80,710 | | 0.0042 LSB |
| the same without the 5 pF load | 21,103 | 80,812 | | |
| PWL, 6 ns and 20 ns edges | 20,098, 18,704 | 84,272, 88,872 | 0.0005, 0.0008 LSB | |
| PWL, 200 ns edges | | stopped at 1.8 times the committed deck's CPU time | | |
| behavioural source without breakpoints, 2 ns edges | | stopped at 1.8 times the committed deck's CPU time | | |
| behavioural source, one mark at each sample | 8,979 | 136,334 | | |
| the same with `trtol` 1000 | 7,641 | 151,148 | | |
| the same, marks at each sample and 60 or 300 ns after the edge | 16,871, 14,030 | 73,350, 83,301 | | |
| behavioural source, marks at each sample and 100, 300 or 600 ns before it | 16,504, 13,905, 13,235 | 70,506, 70,529, 99,913 | 0.0010 LSB (300 ns) | 0.0017 LSB (300 ns) |
| the 300 ns marks with `abstol` 1e-9 | 13,892 | 67,384 | 0.0010 LSB | 0.0017 LSB |
| the 300 ns marks with `reltol` 1e-3 or 3e-4 | 12,416, 13,399 | 90,889, 85,636 | | |
| PWL, 2 ns edges, `reltol` 1e-3 | 19,729 | 66,323 | | |
| PWL, 2 ns edges, device bypass | 21,246 | 81,668 | 0.0028 LSB | |

The first behavioural trials held every select line's last level badly, because `pwl()` in a
behavioural source extrapolates past its last point (a test deck ran to 1000 V). The rows with marks
before the sample were rerun with a last point far beyond the run, which the bench now writes.

Fewer time points did not mean less work. A code whose step starts at some hundreds of nanoseconds
crosses the kit buffers' switching and the buffers' response in a few long steps, and each of them
took 12 to 20 Newton iterations against about 4 in the committed deck. Long select edges did the same
inside the edge. The cheapest drive found is the behavioural source with a mark at each sample and
one 300 ns before it. The lead mark makes the step at the sample about 30 ns, so the edge 10 ns later
is crossed in a step of about 20 ns, and the code needs 13 time points instead of 20. Device bypass
saved a seventh of the load time but left the transient's first operating point at 23.9 mV where it
is 4.43 mV, as found before, so it is not used. A looser `reltol` cut the committed deck's iterations
by a fifth but raised them with the marks, and it loosens the bound that every sample relies on.

Once the marks had removed the restart, the last step of a 3 us window was about 1 us long and
carried nothing, so the windows that last 3 us now last 2 us (the first segment keeps 20 us and the
first code of every segment 12 us). With the marks and 2 us windows the core deck took 69,122
iterations and 13,190 time points, every code lay within 0.0006 LSB of the committed deck and the
largest drift was 0.0036 LSB. Windows of 1.5 us gave a drift of 0.0106 LSB at code 1023 and were not
taken.

Side by side (decks started together on an otherwise similar load), the core deck with the marks took
250 s of CPU time against 298 s for the committed one, and the marks with 2 us windows took 226 s
against 249 s for the marks alone.

The whole bench, before and after, ran side by side at tt without mismatch on the first buffer, in
two clean clones of commit 2504ddc, one of them with the new scripts, decks and stimulus
(`signoff sim signoff/ladder.toml linearity --corner tt --samples 0`, started together at 11:26 on
2026-12-21). The committed bench took 316 s of CPU time (logic step 57 s, core step 261 s) and the new
one 281 s (logic step 59 s, core step 225 s), a ratio of 1.12 for the run and 1.16 for the core step.
Every code lay within 0.001 LSB of the committed bench's. Half was asked for, and this is far from it.

The Newton iterations of every drive that was tried stayed between 66,000 and 90,000 except the long
steps. The time of an iteration is set by about 465 BSIM4 devices, every one of them evaluated at
every iteration, so a factor of two is not in reach with the select drive, the windows or the
integration settings.

Device bypass on the final deck (marks and 2 us windows) took 194 s against 226 s side by side, with
every code within 0.0026 LSB of the committed deck, but its first operating point was again 23.9 mV.
A separate operating-point deck without bypass would cost about 5 s and restore the code-0 check.
Bypass is still not used, because an earlier trial moved samples by whole LSB and a 0.003 LSB
agreement at one corner does not show that it holds at the others.

`make linearity-transient` on commit 59502df, with the new buffer, the marks and 2 us windows in both
decks, gave a largest difference of 0.0038 LSB (code 941) against the 0.02 LSB allowed. The whole
channel's transient drifted by up to 0.014 LSB at the end of its 2 us windows, against 0.00016 LSB
with 3 us, and the bench by 0.0028 LSB. Single runs of the bench at ss_cold and ss_hot without
mismatch printed drifts of 0.0076 and 0.0062 LSB.

## Without the kit buffers

The logic step ran the decoder between the kit's input buffers, the bridges and the kit's select
buffers, and the core step drove each select pin through a kit buffer. Those 27 and 15 buffers only
repeat a rail once they settle, and the function bench already runs them with the whole channel. The
logic step now co-simulates the decoder alone, fed by the stimulus's own events, and reads its outputs
from a bridge, whose undefined level sits at mid-rail so that an unknown output still fails the rail
check. The core step drives the select pins directly from the behavioural sources. That removes 90 of
the core deck's BSIM4 devices from every Newton iteration. A current tolerance of 1 nA in place of
1 pA then saved a further 6 % of the iterations (67,311 against 72,123 on the same deck) and moved no
code by more than 0.0002 LSB.

Both clean clones ran `signoff sim signoff/ladder.toml linearity --corner tt --samples 0`, started
together, with the CPU time of the whole command (user and system) from `/usr/bin/time`, on
2026-12-21 on the shared 8-core machine with other simulations running beside them.

| Pair | 56edf8a | New bench | Ratio | Logic step | Core step |
|---|---|---|---|---|---|
| commit 63e0208, without the tolerance change | 106.4 s | 68.8 s | 0.65 | 18.6 s to 0.5 s | 84.1 s to 65.3 s |
| commit c22d26e | 125.6 s | 78.5 s | 0.63 | 22.0 s to 0.6 s | 99.8 s to 74.7 s |

The step times are wall times between the files that each step wrote. Without mismatch, every code
lay within 0.00016 LSB of 56edf8a's at tt (code 786) and within 0.00020 LSB at ss_cold (code 942).
`make linearity-transient` on commit c22d26e gave a largest difference of 0.0038 LSB (code 941)
between the whole channel's transient and the bench, against the 0.02 LSB allowed, with drifts of
0.014 LSB in the transient and 0.0033 LSB in the bench.

The dc route stays closed. In the review of 56edf8a (the design review's case E3), a dc sweep of an
unconnected source on the core deck of that CI run's tt sample 1, with the sign-off's own start-up
file, fell back to true gmin stepping at every one of its six points (14,496 iterations, about 2,400
a point), against about 67 a code in the transient. `ladder_buffer` alone on a string tap with an
ideal bias sink fell back to gmin stepping at every point too (about 290 iterations a point), while
`ladder_tree_a` alone took 15 a point. We did not repeat those runs.
