ladder_buffer alone, unity gain at mid-scale into 5 pF

vdd vdda 0 {vdd}
ib bias 0 5u
vin in_src 0 0.6
rin in_src inp 1k
xdut inp fb out bias vdda 0 0 vdda ladder_buffer
vprob fb out dc 0 ac 0
iprob 0 fb dc 0 ac 0
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.control
save inp out fb vprob#branch
op
let offset_mv = (v(out) - v(inp))*1000
print offset_mv

* voltage injection, then current injection
alter vprob acmag=1
ac dec 20 1 100meg
alter vprob acmag=0
alter iprob acmag=1
ac dec 20 1 100meg

* Tian's two-injection loop gain, with the probe's + side toward INN
let t_loop = -1/(1-1/(2*(ac1.i(vprob)*ac2.v(fb) - ac1.v(fb)*ac2.i(vprob)) + ac1.v(fb) + ac2.i(vprob)))
let t_db = db(t_loop)
let t_deg = cph(t_loop)*180/pi
meas ac ugf when t_db=0 fall=1
meas ac ph find t_deg at=ugf
meas ac dc_db find t_db at=1
meas ac dc_deg find t_deg at=1

* The loop gain must start near zero phase, else the probe sits the wrong way round and the
* undefined vector stops the run.
if abs(dc_deg) < 5
  let pm_deg = 180 + ph
else
  let pm_deg = loop_phase_not_zero_at_dc
end
let ugf_mhz = ugf/1e6
let dc_gain_db = dc_db
print pm_deg
print ugf_mhz
print dc_gain_db
.endc
.end
