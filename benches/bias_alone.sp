ladder_bias sink currents after a supply ramp

vsupply vdda 0 pwl(0 0 10u {vdd})
* reference through its source resistance
vreference reference 0 {vref}
rreference reference vref 100

xdut vdda 0 vref iba ibb ibo pd pdb buffer_pd buffer_pdb ladder_bias
vpd pd 0 0
vpdb pdb 0 pwl(0 0 10u {vdd})

* buffer bias inputs, each current read at the pin
xloada loada loada vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 as=5 ad=5 ps=21 pd=21
xloadb loadb loadb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 as=5 ad=5 ps=21 pd=21
xloado loado loado vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 as=5 ad=5 ps=21 pd=21
vpina loada iba 0
vpinb loadb ibb 0
vpino loado ibo 0

.option method=gear

.control
save vpina#branch vpinb#branch vpino#branch
tran 10n 40u 0 50n
meas tran ia find vpina#branch at=40u
meas tran ib find vpinb#branch at=40u
meas tran io find vpino#branch at=40u
meas tran ia_early find vpina#branch at=30u

* zero-current state and drift
if ia < 1u
  echo "bias: IBA stayed near zero, the core did not start"
  quit 1
end
if abs(ia - ia_early) > 0.002 * ia
  echo "bias: IBA still moving at the end"
  quit 1
end

* one figure, printed once for each sink
let sink_ua = ia * 1e6
print sink_ua
let sink_ua = ib * 1e6
print sink_ua
let sink_ua = io * 1e6
print sink_ua
.endc

.end
