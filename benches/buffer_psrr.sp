ladder_buffer supply rejection, unity gain at mid-scale into 5 pF
vdd vdda 0 dc {vdd} ac 1
ib bias 0 5u
vin in_src 0 0.6
rin in_src inp 1k
xdut inp out out bias vdda 0 0 vdda ladder_buffer
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.control
save out
ac dec 20 100 10meg
let gain_db = db(out)
meas ac gain_10k find gain_db at=10k
meas ac gain_1m find gain_db at=1meg
let psrr_10k_db = -gain_10k
let psrr_1m_db = -gain_1m
print psrr_10k_db psrr_1m_db
.endc
.end
