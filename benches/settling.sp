kastel-ladder settling bench
.include $ROOT/benches/channel_fixture.inc
vdda vdda 0 {vdd}

astimulus [rst_n_d clk_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] stimulus
.model stimulus d_source input_file="$ROOT/benches/stimuli/settling.stim"

* The trapezoidal rule stays here, because at 20 ns steps its point-to-point ringing is a few
* microvolts. Gear moved the figures by at most 0.013 us at ss_cold.
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 klu
.control
save v(out) v.xchannel.xcore.vsense_a#branch v.xchannel.xcore.vsense_b#branch v.xchannel.xcore.vsense_o#branch
tran 10n 97u 0 20n
set wr_singlescale
wrdata settling.data v(out)
echo "vref $&vref_ideal" > settling.params
let last = length(time) - 1
let iba_ua = 1e6 * v.xchannel.xcore.vsense_a#branch[last]
let ibb_ua = 1e6 * v.xchannel.xcore.vsense_b#branch[last]
let ibo_ua = 1e6 * v.xchannel.xcore.vsense_o#branch[last]
print iba_ua ibb_ua ibo_ua
.endc
.end
