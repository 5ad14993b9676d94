# Code change 5 ns after the clock edge

To save time in the linearity bench's logic step, its stimulus once brought the next code, and the
clock's fall, 5 ns after each rising edge, so that each code's events came in one burst. At typical
the step took 24.7 s in place of 30.6 s with the same levels at every code.

The CI run of commit 89104b6 then failed the DNL row at ff_hot, sample 2: -3.94 LSB at code 420, with
code 419 settled 4.8 LSB high. The logic step had set SF2 to 0 at code 419. The decoder had registered
f = 7, which is code 420's bit 2 together with code 419's bits 1 and 0, so the rising edge reached
Icarus after part of the next code. ngspice backs up time steps after events, and d_cosim cannot take
Icarus back with it, so an event can reach the decoder several nanoseconds late. The real circuit has
no such race, because the clock and each code bit pass through one kit buffer each.

The logic stimulus again changes the code three quarters into each 200 ns window, 150 ns after the
edge, as in every other bench. All 24 runs of the CI run of commit 612fe3f, which used that timing,
matched the decoder's table at every code. The DNL row is what caught the race, and it would catch
it again.
