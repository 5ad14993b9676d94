kastel-ladder function bench
.include $ROOT/benches/channel_fixture.inc
vdda vdda 0 {vdd}

astimulus [rst_n_d clk_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] stimulus
.model stimulus d_source input_file="$ROOT/benches/stimuli/function.stim"

* Only the settled end of each window is read, so the local error may be loose on charge.
* With the trapezoidal rule the select lines, the taps and OUT rang from point to point after a large
* step, by millivolts and by up to 1.3 LSB at OUT, until the next clock edge. Gear damps it, as in
* the linearity transient.
.options reltol=1e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-12 method=gear klu
.control
save v(out) v.xchannel.xcore.vsense_a#branch v.xchannel.xcore.vsense_b#branch v.xchannel.xcore.vsense_o#branch
tran 100n 884u 0 500n
set wr_singlescale
wrdata function.data v(out)
echo "vref $&vref_ideal" > function.params
let last = length(time) - 1
let iba_ua = 1e6 * v.xchannel.xcore.vsense_a#branch[last]
let ibb_ua = 1e6 * v.xchannel.xcore.vsense_b#branch[last]
let ibo_ua = 1e6 * v.xchannel.xcore.vsense_o#branch[last]
print iba_ua ibb_ua ibo_ua
.endc
.end
