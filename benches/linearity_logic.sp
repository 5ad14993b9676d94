kastel-ladder linearity, first step: the decoder through every code
.include $SIGNOFF_HEADER

* The decoder is co-simulated alone, fed by the stimulus's own events. Its select levels are
* rails, which the kit buffers of the channel only repeat, so they are read here from the bridge.
astimulus [rst_n_d clk_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] stimulus
.model stimulus d_source input_file="$ROOT/benches/stimuli/logic.stim"

adecoder [clk_d rst_n_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [sa4_d sa3_d sa2_d sa1_d sa0_d sb3_d sb2_d sb1_d sb0_d sf5_d sf4_d sf3_d sf2_d sf1_d sf0_d] ladder_decoder_cosim
.model ladder_decoder_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ladder_cosim.vvp"]

* An unknown output lands at mid-rail, which the sweep rejects.
aleave [sa4_d sa3_d sa2_d sa1_d sa0_d sb3_d sb2_d sb1_d sb0_d sf5_d sf4_d sf3_d sf2_d sf1_d sf0_d]
+ [sa4 sa3 sa2 sa1 sa0 sb3 sb2 sb1 sb0 sf5 sf4 sf3 sf2 sf1 sf0] ladder_leave
.model ladder_leave dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=0.2n t_fall=0.2n
.csparam vddl_level = {vddl}

.control
save v(sa4) v(sa3) v(sa2) v(sa1) v(sa0) v(sb3) v(sb2) v(sb1) v(sb0) v(sf5) v(sf4) v(sf3) v(sf2) v(sf1) v(sf0)
tran 1n 206u 0 200n
set wr_singlescale
wrdata logic.data v(sa4) v(sa3) v(sa2) v(sa1) v(sa0) v(sb3) v(sb2) v(sb1) v(sb0) v(sf5) v(sf4) v(sf3) v(sf2) v(sf1) v(sf0)
echo "vddl $&vddl_level" > logic.params
.endc
.end
