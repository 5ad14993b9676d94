ladder_enable PD levels in power-down, in the run state and with VDDL missing

* VDDA ramps with RUN low, RUN rises at 20 us, VDDL collapses at 30 us
vsupply vdda 0 pwl(0 0 10u {vdd})
vlogic vddl 0 pwl(0 {vddl} 30u {vddl} 30.1u 0)
ven en 0 pwl(0 0 20u 0 20.002u 1)
brun run_s 0 v = v(vddl) * v(en)
rsource_run run_s run 1k

vreference vref 0 {vref}
rstring top 0 151k

xdut run vddl vdda 0 pd pdb vref top out ladder_enable
cpd pd 0 300f
cpdb pdb 0 300f
cout out 0 5p

.option method=gear
.control
save v(pd) v(vdda)
tran 5n 40u 0 20n
meas tran pd_down find v(pd) at=19.9u
meas tran pd_run find v(pd) at=29.9u
meas tran pd_missing find v(pd) at=39.9u
meas tran vdda_level find v(vdda) at=39.9u

* distance from the rail that PD must hold, once for RUN low and once for VDDL missing
let pd_down_mv = abs(vdda_level - pd_down) * 1e3
print pd_down_mv
let pd_down_mv = abs(vdda_level - pd_missing) * 1e3
print pd_down_mv
let pd_run_mv = abs(pd_run) * 1e3
print pd_run_mv
.endc

.end
