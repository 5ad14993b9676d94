* channel enabled while VDDA ramps from 0
.include $ROOT/benches/channel_fixture.inc

* Trapezoidal integration shows a false bias error while the rail ramps, so gear is used.
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 klu method=gear
.control
save v.xchannel.xcore.vsense_a#branch v.xchannel.xcore.vsense_b#branch v.xchannel.xcore.vsense_o#branch
+ v(xchannel.xcore.fa) v(xchannel.xcore.fb) v(out) v(xchannel.xcore.buffer_pd) v(vdda)
tran $&max_step $&stop_time 0 $&max_step
set wr_singlescale
wrdata startup.data v.xchannel.xcore.vsense_a#branch v.xchannel.xcore.vsense_b#branch v.xchannel.xcore.vsense_o#branch
+ v(xchannel.xcore.fa) v(xchannel.xcore.fb) v(out)
echo "ramp_start $&ramp_start" > startup.params
echo "vref $&vref_ideal" >> startup.params
let last = length(time) - 1
let iba_ua = 1e6 * v.xchannel.xcore.vsense_a#branch[last]
let ibb_ua = 1e6 * v.xchannel.xcore.vsense_b#branch[last]
let ibo_ua = 1e6 * v.xchannel.xcore.vsense_o#branch[last]
print iba_ua ibb_ua ibo_ua

* VDDA at which the buffers are released
let half_rail = v(xchannel.xcore.buffer_pd) - 0.5 * v(vdda)
meas tran release_s when half_rail=0 fall=last
meas tran release_vdda find v(vdda) at=release_s
print release_vdda
.endc
