kastel-ladder fast start-up bench
.param ramp = 1u
.param stop = 40u
.csparam stop_time = {stop}
.csparam max_step = 50n
.csparam ramp_start = 0
vdda vdda 0 pwl(0 0 {ramp} {vdd})

astimulus [rst_n_d clk_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] stimulus
.model stimulus d_source input_file="$ROOT/benches/stimuli/startup.stim"
.include $ROOT/benches/startup.inc
.end
