ladder_buffer full-scale steps, offset, floor and supply current

* stepping copy, code 0 (4.67 mV) to 1.2 V and back
vdds vdds 0 {vdd}
ibs biass 0 5u
vins ins_src 0 pwl(0 4.67m 2u 4.67m 2.01u 1.2 32u 1.2 32.01u 4.67m)
rins ins_src inps 1k
xduts inps outs outs biass vdds 0 0 vdds ladder_buffer
xcls outs 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* mid-scale copy
vddm vddm 0 {vdd}
ibm biasm 0 5u
vinm inm_src 0 0.6
rinm inm_src inpm 1k
xdutm inpm outm outm biasm vddm 0 0 vddm ladder_buffer
xclm outm 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* zero-input copy
vddz vddz 0 {vdd}
ibz biasz 0 5u
vinz inz_src 0 0
rinz inz_src inpz 1k
xdutz inpz outz outz biasz vddz 0 0 vddz ladder_buffer
xclz outz 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.control
save outs inps outm inpm outz vddm#branch
tran 5n 62u 0 10n

* end-of-dwell values and drift over the last 8 us of each dwell
meas tran v_high avg outs from=30u to=32u
meas tran v_low avg outs from=60u to=62u
meas tran high_max max outs from=24u to=32u
meas tran high_min min outs from=24u to=32u
meas tran low_max max outs from=54u to=62u
meas tran low_min min outs from=54u to=62u
let drift_high = high_max - high_min
let drift_low = low_max - low_min

* last exit from the 0.5 LSB band
let err_rise = abs(outs - v_high)
let err_fall = abs(outs - v_low)
meas tran t_rise_out when err_rise=0.59m fall=last from=2u to=32u
meas tran t_fall_out when err_fall=0.59m fall=last from=32u to=62u

* slew between 20 % and 80 % of the step
meas tran t20_rise when outs=0.2443 rise=1
meas tran t80_rise when outs=0.9603 rise=1
meas tran t80_fall when outs=0.9603 fall=1 from=32u
meas tran t20_fall when outs=0.2443 fall=1 from=32u

* A dwell still drifting by 0.05 LSB at its end has not settled. The undefined vector named
* in the else branch then stops the run with an error instead of printing a figure.
if drift_high < 59u
  let settle_rise_us = (t_rise_out - 2.01u)*1e6
else
  let settle_rise_us = high_dwell_not_settled
end
if drift_low < 59u
  let settle_fall_us = (t_fall_out - 32.01u)*1e6
else
  let settle_fall_us = low_dwell_not_settled
end
let slew_rise_vus = 0.716/(t80_rise - t20_rise)/1e6
let slew_fall_vus = 0.716/(t20_fall - t80_fall)/1e6

* static figures at the end of the run
meas tran out_mid avg outm from=60u to=62u
meas tran in_mid avg inpm from=60u to=62u
meas tran out_zero avg outz from=60u to=62u
meas tran idd_mid avg vddm#branch from=60u to=62u
let offset_mv = (out_mid - in_mid)*1e3
let floor_mv = out_zero*1e3
let idd_ua = -idd_mid*1e6
let low_mv = v_low*1e3

print settle_rise_us
print settle_fall_us
print slew_rise_vus
print slew_fall_vus
print offset_mv
print floor_mv
print low_mv
print idd_ua
.endc
.end
