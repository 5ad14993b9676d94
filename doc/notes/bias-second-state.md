# A second bias level seen once, not investigated

While the buffer's compensation was reworked, one operating point of the core at code 512 and typical
was solved with gmin stepping switched off and ten source steps (`gminsteps=0 srcsteps=10`). It
settled with sink currents of 4.47 uA where every other solve gives 5.38 uA. Nothing else was run to
find out whether `ladder_bias` has a second stable state near that current, or whether that solve
ended short of convergence.

Every channel bench prints the three sink currents. In the CI run of commit fc9acc1 the linearity
runs printed lowest sink currents of 5.07 to 5.38 uA at typical under mismatch, and the plain channel
benches 5.38 uA without it, so none of them fell into such a state. A start-up bench from a ramp that
stops at several supply levels, and a dc sweep of the bias alone from both directions, would settle
the question.
