ladder_enable power-up state on 1 ms VDDA ramps and the VDDL level that asserts power-down

* VDDA ramps over 0 to 1 ms with EN low and VDDL present. EN rises at 1.2 ms and VDDL falls over 1.3
* to 2.3 ms, slowly enough that the assertion shows the level at which VDDL counts as missing. VDDA
* falls at 2.4 ms and ramps again over 2.5 to 3.5 ms with VDDL missing.

vsupply vdda_s 0 pwl(0 0 1m {vdd} 2.4m {vdd} 2.41m 0 2.5m 0 3.5m {vdd})
rsupply vdda_s vdda 1
vlogic vddl 0 pwl(0 {vddl} 1.3m {vddl} 2.3m 0)
ven en 0 pwl(0 0 1.2m 0 1.200002m 1)
brun run_s 0 v = v(vddl) * v(en)
rsource_run run_s run 1k
vreference vref 0 {vref}
rstring top 0 151k

xdut run vddl vdda 0 pd pdb vref top out ladder_enable
cpd pd 0 300f
cpdb pdb 0 300f

.option method=gear
.control
save v(pd) v(pdb) v(vdda) v(vddl)
tran 100n 3.6m 0

meas tran vdd_level find v(vdda) at=1.1m
let half_a = vdd_level / 2
meas tran pdb_slow_ramp_peak_v max v(pdb) from=0 to=1.1m
meas tran pdb_run_v find v(pdb) at=1.29m
meas tran vddl_trip_v find v(vddl) when v(pd)=$&half_a rise=1 td=1.25m
meas tran pdb_vddl_missing_ramp_peak_v max v(pdb) from=2.45m to=3.6m
print pdb_slow_ramp_peak_v pdb_run_v vddl_trip_v pdb_vddl_missing_ramp_peak_v
.endc

.end
