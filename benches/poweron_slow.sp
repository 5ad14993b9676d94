kastel-ladder slow power-on bench
* VDDA ramps over 1 ms with EN low, after code 1023 is registered
vdda vdda 0 pwl(0 0 1u 0 1001u {vdd})
vddl vddl 0 {vddl}
vreference reference 0 {vref}

* pin shapes: reset released at 0.2 us, code 1023 registered at 0.5 us, EN low
vshape_rst_n shape_rst_n 0 pwl(0 0 0.2u 0 0.202u 1)
vshape_clk shape_clk 0 pwl(0 0 0.5u 0 0.502u 1 0.8u 1 0.802u 0)
vshape_en shape_en 0 0
.include $ROOT/benches/rail_drive.inc

.include $ROOT/benches/channel.inc

* The step is left to the simulator, apart from the start, where the clock registers the code.
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 chgtol=1e-14 method=gear klu
.control
save v(out) i(vdda)
tran 1u 1010u
let out_size = abs(v(out))
meas tran out_peak max out_size
let out_peak_mv = 1e3 * out_peak
meas tran idd_end avg i(vdda) from=1005u to=1010u
let idd_end_na = 1e9 * abs(idd_end)
print out_peak_mv idd_end_na
.endc
.end
