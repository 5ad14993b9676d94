kastel-ladder linearity, second step: the analog core settled at every code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/ladder_core.spice

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vreference reference 0 {vref}
rreference reference vref 100
.csparam vref_ideal = {vref}

* select pins at the first step's levels
.include $SIGNOFF_DIR/selects.inc

xcore vdda 0 vddl vref vddl sa4 sa3 sa2 sa1 sa0 sb3 sb2 sb1 sb0 sf5 sf4 sf3 sf2 sf1 sf0 out ladder_core
cload out 0 5p

* Backward Euler settles without ringing, and its settled end of a window is the operating point
* whatever the local error on the way, so the error bound may be loose. The current tolerance of 1 nA
* saves about 6 % of the Newton iterations and moved no code by more than 0.0002 LSB.
.options reltol=1e-4 vntol=1e-6 abstol=1e-9 chgtol=1e-12 method=gear maxord=1 trtol=30 klu
.control
* The operating point falls back to a transient one, whose default 10 us ends while the buffers are
* still waking from the bias's hold, so it runs for 40 us.
optran 1 1 1 100n 40u 0
save v(out) v.xcore.vsense_a#branch v.xcore.vsense_b#branch v.xcore.vsense_o#branch $PROBES
tran 100n 2937u 0 3u
set wr_singlescale
wrdata core.data v(out) v.xcore.vsense_a#branch v.xcore.vsense_b#branch v.xcore.vsense_o#branch

* string taps and buffer inputs and outputs, for the model on this run's own parameters
wrdata probes.data $PROBES

* The first point is the operating point at code 0.
let zero_op = v(out)[0]
echo "vref $&vref_ideal" > core.params
echo "zero_op $&zero_op" >> core.params
.endc
.end
