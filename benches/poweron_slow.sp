kastel-ladder slow power-on bench
* VDDA ramps over 1 ms with EN low, after code 1023 is registered
vdda vdda 0 pwl(0 0 1u 0 1001u {vdd})
vddl vddl 0 {vddl}
vreference reference 0 {vref}

vshape_rst_n shape_rst_n 0 pwl(0 0 0.2u 0 0.202u 1)
vshape_clk shape_clk 0 pwl(0 0 0.5u 0 0.502u 1 0.8u 1 0.802u 0)
brst_n rst_n_s 0 v = v(vddl) * v(shape_rst_n)
bclk clk_s 0 v = v(vddl) * v(shape_clk)
ven en_s 0 0
bcode code_s 0 v = v(vddl)
rsource_rst_n rst_n_s rst_n 1k
rsource_clk clk_s clk 1k
rsource_code9 code_s code9 1k
rsource_code8 code_s code8 1k
rsource_code7 code_s code7 1k
rsource_code6 code_s code6 1k
rsource_code5 code_s code5 1k
rsource_code4 code_s code4 1k
rsource_code3 code_s code3 1k
rsource_code2 code_s code2 1k
rsource_code1 code_s code1 1k
rsource_code0 code_s code0 1k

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
