kastel-ladder power-down bench
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vreference reference 0 {vref}
.csparam vref_ideal = {vref}

* code 1023 registered at 1 us and held
.include $ROOT/benches/logic_drive.inc
astimulus [rst_n_d clk_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] stimulus
.model stimulus d_source input_file="$ROOT/benches/stimuli/powerdown.stim"

* EN low from 25 to 55 us, 2 ns edges
.param en_fall = 25u
.param en_rise = 55u
.csparam en_fall_time = {en_fall}
.csparam en_rise_time = {en_rise}
ven en_s 0 pwl(0 {vddl} {en_fall} {vddl} {en_fall + 2n} 0 {en_rise} 0 {en_rise + 2n} {vddl})

* 10 uA into OUT from 50 to 54 us, for its resistance to VSSA in power-down
.param test_current = 10u
.param idle_from = 48u
.param idle_to = 50u
.param test_to = 54u
.csparam test_level = {test_current}
.csparam idle_start = {idle_from}
.csparam idle_end = {idle_to}
.csparam test_end = {test_to}
itest 0 out pwl(0 0 {idle_to} 0 {idle_to + 10n} {test_current} {test_to} {test_current} {test_to + 10n} 0)

.include $ROOT/benches/channel.inc

* The switch edges and the restart need no tighter step than the function bench's, and the idle
* currents are read as averages over 2 us, so abstol stays at 1 pA.
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 chgtol=1e-14 method=gear klu
.control
save v(out) i(vdda) i(vreference)
+ v.xchannel.xcore.vsense_a#branch v.xchannel.xcore.vsense_b#branch v.xchannel.xcore.vsense_o#branch
+ v(xchannel.xcore.xbuffer_a.bias_n) v(xchannel.xcore.xbuffer_b.bias_n) v(xchannel.xcore.xbuffer_o.bias_n)
tran 20n 80u 0 50n
set wr_singlescale
wrdata powerdown.data v(out) i(vdda) i(vreference)
+ v.xchannel.xcore.vsense_a#branch v.xchannel.xcore.vsense_b#branch v.xchannel.xcore.vsense_o#branch
+ v(xchannel.xcore.xbuffer_a.bias_n) v(xchannel.xcore.xbuffer_b.bias_n) v(xchannel.xcore.xbuffer_o.bias_n)
echo "vref $&vref_ideal" > powerdown.params
echo "en_fall $&en_fall_time" >> powerdown.params
echo "en_rise $&en_rise_time" >> powerdown.params
echo "idle $&idle_start $&idle_end" >> powerdown.params
echo "test $&idle_end $&test_end $&test_level" >> powerdown.params
.endc
.end
