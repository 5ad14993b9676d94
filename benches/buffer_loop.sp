ladder_buffer loop gain, unity gain at mid-scale

* far end of the second string
vmid mid 0 0.6
vdd vdda 0 {vdd}

* nominal load
ibn biasn 0 5u
vinn inn_src 0 0.6
rinn inn_src inpn 1k
xdutn inpn fbn outn biasn vdda 0 0 vdda ladder_buffer
vprobn fbn outn dc 0 ac 0
iprobn 0 fbn dc 0 ac 0
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xrln outn mid 0 sky130_fd_pr__res_high_po_0p69 l=211

* heavy load
ibh biash 0 5u
vinh inh_src 0 0.6
rinh inh_src inph 1k
xduth inph fbh outh biash vdda 0 0 vdda ladder_buffer
vprobh fbh outh dc 0 ac 0
iprobh 0 fbh dc 0 ac 0
xclh outh 0 sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45
xrlh outh mid 0 sky130_fd_pr__res_high_po_0p69 l=211

* light load
ibl biasl 0 5u
vinl inl_src 0 0.6
rinl inl_src inpl 1k
xdutl inpl fbl outl biasl vdda 0 0 vdda ladder_buffer
vprobl fbl outl dc 0 ac 0
iprobl 0 fbl dc 0 ac 0
xcll outl 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrll outl mid 0 sky130_fd_pr__res_high_po_0p69 l=211

* tree load, then the next buffer's gate behind 3 kohm
ibt biast 0 5u
vint int_src 0 0.6
rint int_src inpt 1k
xdutt inpt fbt outt biast vdda 0 0 vdda ladder_buffer
vprobt fbt outt dc 0 ac 0
iprobt 0 fbt dc 0 ac 0
xclt outt 0 sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xrst outt gatet 0 sky130_fd_pr__res_high_po_0p69 l=6.1
xcgt gatet 0 sky130_fd_pr__cap_mim_m3_1 w=59 l=59
xrlt outt mid 0 sky130_fd_pr__res_high_po_0p69 l=211

.control
save fbn fbh fbl fbt vprobn#branch vprobh#branch vprobl#branch vprobt#branch
op

* voltage injection
alter vprobn acmag=1
alter vprobh acmag=1
alter vprobl acmag=1
alter vprobt acmag=1
ac dec 20 1 100meg

* current injection
alter vprobn acmag=0
alter vprobh acmag=0
alter vprobl acmag=0
alter vprobt acmag=0
alter iprobn acmag=1
alter iprobh acmag=1
alter iprobl acmag=1
alter iprobt acmag=1
ac dec 20 1 100meg

* Tian's two-injection loop gain, with each probe's + side toward INN
let t_nom = -1/(1-1/(2*(ac1.i(vprobn)*ac2.v(fbn) - ac1.v(fbn)*ac2.i(vprobn)) + ac1.v(fbn) + ac2.i(vprobn)))
let t_heavy = -1/(1-1/(2*(ac1.i(vprobh)*ac2.v(fbh) - ac1.v(fbh)*ac2.i(vprobh)) + ac1.v(fbh) + ac2.i(vprobh)))
let t_light = -1/(1-1/(2*(ac1.i(vprobl)*ac2.v(fbl) - ac1.v(fbl)*ac2.i(vprobl)) + ac1.v(fbl) + ac2.i(vprobl)))
let t_tree = -1/(1-1/(2*(ac1.i(vprobt)*ac2.v(fbt) - ac1.v(fbt)*ac2.i(vprobt)) + ac1.v(fbt) + ac2.i(vprobt)))
let t_nom_db = db(t_nom)
let t_heavy_db = db(t_heavy)
let t_light_db = db(t_light)
let t_tree_db = db(t_tree)
let t_nom_deg = cph(t_nom)*180/pi
let t_heavy_deg = cph(t_heavy)*180/pi
let t_light_deg = cph(t_light)*180/pi
let t_tree_deg = cph(t_tree)*180/pi

* crossings
meas ac ugf_n when t_nom_db=0 fall=1
meas ac ugf_h when t_heavy_db=0 fall=1
meas ac ugf_l when t_light_db=0 fall=1
meas ac ugf_t when t_tree_db=0 fall=1
meas ac ph_n find t_nom_deg at=ugf_n
meas ac ph_h find t_heavy_deg at=ugf_h
meas ac ph_l find t_light_deg at=ugf_l
meas ac ph_t find t_tree_deg at=ugf_t
meas ac dc_db find t_nom_db at=1
meas ac dc_deg find t_nom_deg at=1

* The loop gain must start near zero phase. Otherwise the probe sits the wrong way round,
* and the undefined vector in the else branch stops the run with an error.
if abs(dc_deg) < 5
  let pm_deg = 180 + ph_n
  let pm_heavy_deg = 180 + ph_h
  let pm_light_deg = 180 + ph_l
  let pm_tree_deg = 180 + ph_t
else
  let pm_deg = loop_phase_not_zero_at_dc
end
let ugf_mhz = ugf_n/1e6
let ugf_heavy_mhz = ugf_h/1e6
let ugf_light_mhz = ugf_l/1e6
let dc_gain_db = dc_db
print pm_deg
print pm_heavy_deg
print pm_light_deg
print pm_tree_deg
print ugf_mhz
print ugf_heavy_mhz
print ugf_light_mhz
print dc_gain_db
.endc
.end
