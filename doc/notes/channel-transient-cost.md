# Cost of the channel transient

A first function run needed 111 s for 40 us of channel time, which would have made one linearity
sweep of 1024 codes more than two hours long. Three causes were found, each by a 20-code run at
typical.

1. The print step of `tran` also capped the time step at 20 ns. The decks now give a separate
   maximum step of 500 ns.
2. Each code had three digital events (code change, clock rise, clock fall), and the kit buffers'
   sub-nanosecond edges cost about 50 time points each. The clock now falls together with the next
   code change, which leaves two events a code.
3. The local error bound on charge (chgtol 1e-14) forced tiny steps on the femtofarad logic nodes.
   The linearity and function decks read only the settled end of each window, so they use
   chgtol 1e-12 with reltol 1e-4 and vntol 1 uV. The settling, supply rejection and start-up decks
   keep the default chgtol, because their waveforms are measured.

Together with KLU these brought a code to about 0.5 s at typical. About 11 s of every run is netlist
parsing and subcircuit expansion.

With eight runs side by side in CI a linearity run now takes about 13 minutes, which is still the
largest part of CI's time. ngspice's device bypass (`.options bypass=1`) cut a short 20-code run by
about a third, but the operating point then reported a failed gmin step. It is not used, because its
effect on the samples has not been checked.

`make tolerance-record` ran the deck at typical without mismatch at these tolerances and at reltol
1e-5, vntol 0.1 uV and chgtol 1e-13. No code moved by more than 0.0012 LSB. The tight run took 50
minutes against 11, and its largest end-of-window drift was 0.0005 LSB against 0.0093 LSB, so the
loose charge bound shows up in the drift figure and not in the samples.

That target is gone. `make linearity-transient` now compares this deck, integrated with Gear, with
the linearity bench (see the note on linearity without a dc sweep).
