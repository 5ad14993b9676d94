ladder_bias start-up from a supply ramp, settled output currents, power-down and wake

.param ramp = 10u
.param tdown = 60u
.param tup = 80u
.param tend = 110u
.param edge = 1n
.csparam tdown = {tdown}
.csparam tup = {tup}
.csparam tend = {tend}
.csparam rail = {vdd}

* supply ramp through its source resistance
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdda 1
vcell vdda cellsupply 0

* power-down from tdown to tup, PDB following the rail as the level shifter's output does
vpd pd 0 pwl(0 0 {tdown} 0 {tdown + edge} {vdd} {tup} {vdd} {tup + edge} 0)
vpdb pdb 0 pwl(0 0 {ramp} {vdd} {tdown} {vdd} {tdown + edge} 0 {tup} 0 {tup + edge} {vdd})

* reference through its source resistance
vreference reference 0 {vref}
rreference reference vref 100

xdut cellsupply 0 vref iba ibb ibo pd pdb buffer_pd buffer_pdb ladder_bias

* the three buffers' power-down switch gates
xgatep vdda buffer_pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 as=7.5 ad=7.5 ps=31 pd=31
xgaten 0 buffer_pd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 as=7.5 ad=7.5 ps=31 pd=31

* buffer bias inputs, each pin current read at the pin
xloada loada loada vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 as=5 ad=5 ps=21 pd=21
xloadb loadb loadb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 as=5 ad=5 ps=21 pd=21
xloado loado loado vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 as=5 ad=5 ps=21 pd=21
vpina loada iba 0
vpinb loadb ibb 0
vpino loado ibo 0

* Trapezoidal integration rings in the pin currents while the rail ramps and shows errors of several
* percent that gear does not, so gear is used.
.option method=gear

.control
save vsupply#branch vcell#branch vpina#branch vpinb#branch vpino#branch v(buffer_pd) v(vdda)
tran 10n $&tend 0 50n

let ia = vpina#branch
let ib = vpinb#branch
let io = vpino#branch
let last = length(ia) - 1

* settled run state, just before power-down
meas tran ia_run find ia at=$&tdown
meas tran ib_run find ib at=$&tdown
meas tran io_run find io at=$&tdown
meas tran icell_run find vcell#branch at=$&tdown
meas tran isupply_run find vsupply#branch at=$&tdown
let iba_ua = ia_run * 1e6
let ibb_ua = ib_run * 1e6
let ibo_ua = io_run * 1e6
let idd_bias_ua = icell_run * 1e6
let idd_total_ua = -isupply_run * 1e6

* zero-current state
if iba_ua < 1
  echo "bias: IBA stayed near zero, the core did not start"
  quit 1
end

* drift over the last 10 us before power-down
let tlate = tdown - 10u
meas tran ia_late find ia at=$&tlate
let drift = abs(ia_run - ia_late) / ia_run
if drift > 0.002
  echo "bias: IBA still moving before power-down"
  quit 1
end

* last entry into the 2 % band before power-down
let ramp_window = time lt $&tdown
let outside = (abs(ia - ia_run) - 0.02 * ia_run) * ramp_window - 1e-9 * (1 - ramp_window)
meas tran startup_s when outside=0 fall=last
let startup_us = startup_s * 1e6

* leakage at the end of the power-down window
meas tran icell_pd find vcell#branch at=$&tup
meas tran ia_pd find ia at=$&tup
meas tran ib_pd find ib at=$&tup
meas tran io_pd find io at=$&tup
let idd_pd_na = icell_pd * 1e9
let isink_pd_na = max(max(abs(ia_pd), abs(ib_pd)), abs(io_pd)) * 1e9

* A core left at zero current after the release fails here.
if ia[last] < 1e-6
  echo "bias: IBA stayed near zero after power-down, the core did not restart"
  quit 1
end

* last entry into the 2 % band after the release
let wake_window = time gt $&tup
let outside_wake = (abs(ia - ia[last]) - 0.02 * ia[last]) * wake_window + 1e-9 * (1 - wake_window)
meas tran wake_s when outside_wake=0 fall=last
let wake_us = (wake_s - $&tup) * 1e6

* sink currents at the end against their values before power-down
let change_a = abs(ia[last] - ia_run) / ia_run
let change_b = abs(ib[last] - ib_run) / ib_run
let change_o = abs(io[last] - io_run) / io_run
let sink_change_pct = max(max(change_a, change_b), change_o) * 100

* buffers' power-down: held until the sinks run and VDDA can hold a full-scale input, on the ramp and after the release
let half_rail = v(buffer_pd) - 0.5 * v(vdda)
meas tran release_ramp_s when half_rail=0 fall=1 td=1u
meas tran release_ramp_vdda find v(vdda) at=release_ramp_s
meas tran release_wake_s when half_rail=0 fall=last
let release_ramp_us = release_ramp_s * 1e6
let release_wake_us = (release_wake_s - $&tup) * 1e6
meas tran buffer_pd_down find v(buffer_pd) at=$&tup
let buffer_pd_down_v = buffer_pd_down - rail

print iba_ua ibb_ua ibo_ua idd_bias_ua idd_total_ua startup_us idd_pd_na isink_pd_na wake_us sink_change_pct
print release_ramp_us release_ramp_vdda release_wake_us buffer_pd_down_v
.endc

.end
