ladder_bias rejection of the analog rail at the three sinks, 10 kHz

* Each figure is the rail ripple over the ripple that the sink current puts across its diode load
* (the disturbance that a buffer's bias mirror sees), 20 log10(dVDDA / (dI / gm_load)).

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdda 1

* running, PDB at the rail as the level shifter holds it
* reference through its source resistance
vreference reference 0 {vref}
rreference reference vref 100

xdut vdda 0 vref iba ibb ibo 0 vdda buffer_pd buffer_pdb ladder_bias

* buffer bias inputs, each pin current read at the pin
xloada loada loada vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 as=5 ad=5 ps=21 pd=21
xloadb loadb loadb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 as=5 ad=5 ps=21 pd=21
xloado loado loado vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 as=5 ad=5 ps=21 pd=21
vpina loada iba 0
vpinb loadb ibb 0
vpino loado ibo 0

.control
save vdda loada loadb loado vpina#branch vpinb#branch vpino#branch

* operating point
op
let iba_op_ua = vpina#branch * 1e6
let ibb_op_ua = vpinb#branch * 1e6
let ibo_op_ua = vpino#branch * 1e6
if iba_op_ua < 1
  echo "bias: operating point found the zero-current state"
  quit 1
end
if ibb_op_ua < 1
  echo "bias: operating point found the zero-current state"
  quit 1
end
if ibo_op_ua < 1
  echo "bias: operating point found the zero-current state"
  quit 1
end
print iba_op_ua ibb_op_ua ibo_op_ua

* rail ripple at 10 kHz
ac lin 1 10k 10k
let ripple = mag(v(vdda))
let psrr_a = 20 * log10(ripple / mag(v(vdda) - v(loada)))
let psrr_b = 20 * log10(ripple / mag(v(vdda) - v(loadb)))
let psrr_o = 20 * log10(ripple / mag(v(vdda) - v(loado)))
let ib_psrr_10k_db = min(min(psrr_a, psrr_b), psrr_o)
let ib_sens_na_per_v = max(max(mag(vpina#branch), mag(vpinb#branch)), mag(vpino#branch)) / ripple * 1e9

print ib_psrr_10k_db ib_sens_na_per_v
.endc

.end
