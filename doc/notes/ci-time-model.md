# CI over its CPU budget once the model benches came in

The CI run of commit 334123d, the first with the model benches and the decoder's flow, took 22:45 on
this 8-core machine and 153 CPU minutes for all its processes, against a budget of 120 minutes for
the simulations. Every bench ran about a third slower than in the CI run of commit 0b5d39a, so the
machine itself was slower that day, but the sum was over the budget either way. The time of each run
folder, from its first file to its last, summed per bench:

| Bench | Runs | Minutes |
|---|---|---|
| `linearity` | 24 | 94.6 |
| `function` and its two faults | 6 | 17.7 |
| `stability` | 4 | 16.5 |
| `psrr` | 4 | 6.2 |
| `settling` | 10 | 5.9 |
| `model_short` and its fault | 10 | 4.4 |
| `model` | 1 | 4.0 |
| `startup` | 4 | 2.2 |
| `flow` | 1 | 1.5 |
| `supply` | 1 | 0.4 |

Three changes were measured on single runs at typical on an otherwise idle machine (see also
`stability-copies.md`). The first two are in use:

| Change | Before | After | Effect on the figures |
|---|---|---|---|
| stability, one deck a code in place of six cores in one deck | about 200 s | 69 s | phase margins within 0.001 degree |
| linearity logic step with `bypass=1` | 41 s | 25 s | every select level within 5 nV |
| linearity core step with `bypass=1` | 165 s | 149 s | every code within 0.003 LSB, drift 0.0043 LSB against 0.0039 |

Bypass skips a device's model evaluation while its terminal voltages stay within the tolerances,
which suits the linearity steps, where most of the trees and buffers sit still between codes. On the
core step the settled codes agreed, but `make linearity-transient` then showed that the transient's
first point, the operating point at code 0, lay 16.6 LSB from the code-0 sample, and the bias
currents dipped to 3.2 uA early in the run. Bypass had let the operating point stop short, so the core
step runs without it. It was also tried on the function bench, which integrates with the trapezoidal rule. There it cut the run
from 158 s to 101 s but moved its smallest step from 0.912 to 0.857 LSB and its end-of-window drift
from 0.16 to 0.50 LSB, so it is not used there. Gear integration on the function bench took 191 s
and Backward Euler 448 s, so it stays trapezoidal.
