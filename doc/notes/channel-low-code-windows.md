# Unsettled samples near code 0

The first linearity run at typical, with 3 us for every code, printed an end-of-window drift of up to
0.12 LSB over six mismatch samples, against the 0.01 LSB that a sample needs. Every window above
0.01 LSB was one of codes 1 to 8, plus code 881 at exactly 0.01 LSB. At those codes buffer A and the
output buffer hold 5 to 14 mV with their output NMOS in deep triode, where the loop is slow and a
one-LSB step decays with a time constant near 2 us. A drift of 0.12 LSB over the last 0.6 us of such a
window leaves an error of about 0.3 LSB at the sample, which would have distorted the DNL where it is
smallest.

The linearity stimulus now gives codes 0 to 15 windows of 20 us and keeps 3 us for the rest. Settled
stretches cost few time points, so the run grows by about 0.27 ms of channel time and little CPU time.
The function bench likewise gives its first three windows (0, 1023, 0) 12 us, because the falling
full-scale step takes up to 9.3 us to reach 0.5 LSB at ss_hot.

The linearity bench that reads the analog core alone by backward Euler settles these codes more
slowly still, and gives the whole first segment (codes 0 to 31) 20 us windows.
