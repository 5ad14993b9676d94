kastel-ladder slow start-up bench
* Code 1023 is registered before the ramp, so the buffers need the most headroom as they wake.
.param delay = 2u
.param ramp = 1m
.param stop = 1.3m
.csparam stop_time = {stop}
.csparam max_step = 1u
.csparam ramp_start = {delay}
vdda vdda 0 pwl(0 0 {delay} 0 {delay + ramp} {vdd})

astimulus [rst_n_d clk_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] stimulus
.model stimulus d_source input_file="$ROOT/benches/stimuli/startup_slow.stim"
.include $ROOT/benches/startup.inc
.end
