kastel-ladder power-on bench
* VDDA ramps over 10 us with EN low and code 1023 registered, VDDL then falls to 0 with VREF present,
* and returns with EN high and RST_N low for 10 us after it is back
vdda vdda 0 pwl(0 0 1u 0 11u {vdd})
vddl vddl 0 pwl(0 {vddl} 16u {vddl} 17u 0 30u 0 35u {vddl})
vreference reference 0 {vref}

* pin shapes: reset released at 0.2 us, code 1023 registered at 0.5 us, EN high from 29 us
vshape_rst_n shape_rst_n 0 pwl(0 0 0.2u 0 0.202u 1 29u 1 29.002u 0)
vshape_clk shape_clk 0 pwl(0 0 0.5u 0 0.502u 1 0.8u 1 0.802u 0)
vshape_en shape_en 0 pwl(0 0 29u 0 29.002u 1)
.include $ROOT/benches/rail_drive.inc

.include $ROOT/benches/channel.inc

.options reltol=1e-4 vntol=1e-7 abstol=1e-12 chgtol=1e-14 method=gear klu
.control
save v(out) i(vdda) i(vreference)
tran 20n 45u 0 50n
let out_size = abs(v(out))

* VDDA ramp, EN low
meas tran out_peak_ramp max out_size from=0 to=16u

* VDDL at 0, VREF present
meas tran out_peak_unpowered max out_size from=16u to=30u
meas tran iref_unpowered avg i(vreference) from=28u to=30u

* VDDL back, EN high, RST_N low
meas tran out_peak_return max out_size from=30u to=45u
meas tran idd_return avg i(vdda) from=43u to=45u

let out_peak_ramp_mv = 1e3 * out_peak_ramp
let out_peak_unpowered_mv = 1e3 * out_peak_unpowered
let out_peak_return_mv = 1e3 * out_peak_return
let iref_unpowered_na = 1e9 * abs(iref_unpowered)
let idd_return_na = 1e9 * abs(idd_return)
print out_peak_ramp_mv out_peak_unpowered_mv out_peak_return_mv iref_unpowered_na idd_return_na
.endc
.end
