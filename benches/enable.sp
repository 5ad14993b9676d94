ladder_enable power-up state, run and power-down levels, idle currents and the reference switch

* sequence (us)
*   0 to 10    VDDA ramps with EN low, then power-down to 20
*   20 to 30   EN high, run
*   30 to 35   EN low
*   40 to 50   VDDL collapses in 100 ns and stays missing
*   50 to 66   VDDL back with EN high, then a slow VDDL fall over 55 to 59
*   68 to 88   VDDA falls and ramps again over 70 to 80 with EN high, run to 88
*   88 to 102  VDDL collapses, VDDA falls at 90 and ramps over 92 to 102 with VDDL missing

* supplies
vsupply vdda_s 0 pwl(0 0 10u {vdd} 68u {vdd} 69u 0 70u 0 80u {vdd} 90u {vdd} 91u 0 92u 0 102u {vdd})
rsupply vdda_s vdda 1
vidda vdda vdda_cell 0
vlogic vddl_s 0 pwl(0 {vddl} 40u {vddl} 40.1u 0 50u 0 50.1u {vddl} 55u {vddl} 59u 0 66u 0 66.1u {vddl} 88u {vddl} 88.1u 0)
vvddl vddl_s vddl_cell 0

* RUN from the kit and2 on VDDL, 2 ns edges through 1 kohm
ven en 0 pwl(0 0 20u 0 20.002u 1 30u 1 30.002u 0 35u 0 35.002u 1)
brun run_s 0 v = v(vddl_s) * v(en)
vrun run_s run_d 0
rsource_run run_d run 1k

* reference and the string's resistance
vreference vref_s 0 {vref}
viref vref_s vref 0
rstring top 0 151k

xdut run vddl_cell vdda_cell 0 pd pdb vref top out ladder_enable
cpd pd 0 300f
cpdb pdb 0 300f

* OUT's clamp, 10 uA in power-down from 17 to 19.5 us
cout out 0 5p
iclamp 0 out pwl(0 0 17u 0 17.01u 10u 19.5u 10u 19.51u 0)

.option method=gear
.control
save vidda#branch vvddl#branch vrun#branch viref#branch v(pd) v(pdb) v(vdda) v(vddl_s) v(run) v(vref) v(top) v(out)
tran 5n 104u 0 20n

meas tran vdd_level find v(vdda) at=19.9u
meas tran vddl_level find v(vddl_s) at=19.9u
let half_a = vdd_level / 2
let half_l = vddl_level / 2

* power-up with EN low
meas tran pdb_ramp_peak_v max v(pdb) from=0 to=15u

* power-down, end of window
meas tran idda_pd find vidda#branch at=19.9u
meas tran iddl_cell_pd find vvddl#branch at=19.9u
meas tran irun_pd find vrun#branch at=19.9u
meas tran pd_pd_v find v(pd) at=19.9u
meas tran pdb_pd_v find v(pdb) at=19.9u
meas tran iref_pd find viref#branch at=19.9u
let idda_pd_na = 1e9 * idda_pd
let iddl_pd_na = 1e9 * (iddl_cell_pd + irun_pd)
let iref_pd_na = 1e9 * iref_pd
meas tran out_clamp find v(out) at=19.4u
let clamp_ohm = out_clamp / 10u

* wake and run, end of window
meas tran wake trig v(run) val=$&half_l rise=1 targ v(pdb) val=$&half_a rise=1 td=19u
let wake_ns = 1e9 * wake
meas tran idda_run find vidda#branch at=29.9u
meas tran iddl_cell_run find vvddl#branch at=29.9u
meas tran irun_run find vrun#branch at=29.9u
meas tran pd_run_v find v(pd) at=29.9u
meas tran pdb_run_v find v(pdb) at=29.9u
meas tran iref_run find viref#branch at=29.9u
meas tran top_run find v(top) at=29.9u
meas tran vref_run find v(vref) at=29.9u
let idda_run_na = 1e9 * idda_run
let iddl_run_na = 1e9 * (iddl_cell_run + irun_run)
let ron_ohm = (vref_run - top_run) / iref_run

* EN low
meas tran sleep trig v(run) val=$&half_l fall=1 targ v(pd) val=$&half_a rise=1 td=29u
let sleep_ns = 1e9 * sleep

* VDDL collapse from the run state
meas tran vddl_loss trig v(vddl_s) val=1.0 fall=1 targ v(pd) val=$&half_a rise=1 td=39u
let vddl_loss_ns = 1e9 * vddl_loss
meas tran idda_off find vidda#branch at=49.9u
meas tran pd_off_v find v(pd) at=49.9u
meas tran pdb_off_v find v(pdb) at=49.9u
meas tran iref_off find viref#branch at=49.9u
let idda_off_na = 1e9 * idda_off
let iref_off_na = 1e9 * iref_off

* VDDL back with EN high, a slow VDDL fall, then a VDDA ramp with EN high
meas tran pdb_return_v find v(pdb) at=54.9u
meas tran pd_slow_v find v(pd) at=65.9u
meas tran pdb_ramp_run_v find v(pdb) at=87.9u
meas tran pdb_ramp_vddl_missing_peak_v max v(pdb) from=91u to=104u

print pdb_ramp_peak_v pd_pd_v pdb_pd_v idda_pd_na iddl_pd_na iref_pd_na clamp_ohm
print wake_ns pd_run_v pdb_run_v idda_run_na iddl_run_na ron_ohm
print sleep_ns vddl_loss_ns pd_off_v pdb_off_v idda_off_na iref_off_na
print pdb_return_v pd_slow_v pdb_ramp_run_v pdb_ramp_vddl_missing_peak_v

* broken states
let high = 0.95 * vdd_level
let low = 0.05 * vdd_level
if pd_pd_v < high or pdb_pd_v > low or pd_off_v < high or pdb_off_v > low or pd_slow_v < high
  echo "enable: power-down not asserted"
  quit 1
end
if pd_run_v > low or pdb_run_v < high or pdb_return_v < high or pdb_ramp_run_v < high
  echo "enable: run state not reached"
  quit 1
end
if pdb_ramp_peak_v > 0.5 or pdb_ramp_vddl_missing_peak_v > 0.5
  echo "enable: PDB rose during a VDDA ramp in power-down"
  quit 1
end
.endc

.end
