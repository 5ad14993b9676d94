kastel-ladder supply current bench
.include $ROOT/benches/channel_fixture.inc
vdda vdda 0 {vdd}

* codes 0, 512 and 1023, registered at 1, 21 and 41 us
astimulus [rst_n_d clk_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] stimulus
.model stimulus d_source input_file="$ROOT/benches/stimuli/supply.stim"

.options reltol=1e-4 vntol=1e-7 abstol=1e-12 klu
.control
save v(out) v.xchannel.xcore.vsense_a#branch v.xchannel.xcore.vsense_b#branch v.xchannel.xcore.vsense_o#branch i(vdda)
tran 100n 61u 0 200n

* last 8 us of each code
meas tran idd_0 avg i(vdda) from=13u to=21u
meas tran idd_512 avg i(vdda) from=33u to=41u
meas tran idd_1023 avg i(vdda) from=53u to=61u
let idd_0_ua = -1e6 * idd_0
let idd_512_ua = -1e6 * idd_512
let idd_1023_ua = -1e6 * idd_1023
let idd_ua = max(max(idd_0_ua, idd_512_ua), idd_1023_ua)
print idd_ua idd_0_ua idd_512_ua idd_1023_ua

* output levels, so that a code that was never applied shows
meas tran out_0 avg v(out) from=13u to=21u
meas tran out_512 avg v(out) from=33u to=41u
meas tran out_1023 avg v(out) from=53u to=61u
let out_0_mv = 1e3 * out_0
let out_512_mv = 1e3 * out_512
let out_1023_mv = 1e3 * out_1023
print out_0_mv out_512_mv out_1023_mv

let last = length(time) - 1
let iba_ua = 1e6 * v.xchannel.xcore.vsense_a#branch[last]
let ibb_ua = 1e6 * v.xchannel.xcore.vsense_b#branch[last]
let ibo_ua = 1e6 * v.xchannel.xcore.vsense_o#branch[last]
print iba_ua ibb_ua ibo_ua
.endc
.end
