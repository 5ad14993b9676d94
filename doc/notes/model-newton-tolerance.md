# Model sweep one code late under the default tolerances

The first `dc` sweep of the channel model over codes 0 to 1023 put the top 28 codes (996 to 1023) one
code late. Code 1020 read 1.193368 V, the level of code 1019, on ideal parameters. Every lower code was
right.

The model's output is a step function of the code voltage, so its Jacobian holds no dependence on
the code. At a new sweep point the first Newton pass evaluates the model at the previous point's
code and solves for the new code voltage, and the output keeps the previous code's level. The next
pass evaluates the right code and moves the output by one step. ngspice accepts that as converged if
the move is within `reltol` of the output. One LSB is about 1e-3 of the output near full scale,
which the default `reltol` of 1e-3 lets through, while at low codes a step is a larger share of the
output and forces another pass.

The model deck now sets `reltol` to 1e-10 and `vntol` to 1e-15 V, so every move of a step's size
forces the pass that settles it. A level can still be left behind only by a move below about 1e-10 V.
The model tests compare the ideal staircase at every code within 1e-12 V, which catches the late
codes. Each point takes about three passes, and 1000 instances in one deck ran in about 0.9 s of
ngspice CPU time.
