* kastel-ladder logic: kit buffers around the segment decoder, co-simulated in Icarus
.subckt ladder_logic VDDL VSSA CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CLK RST_N EN
+ SA4 SA3 SA2 SA1 SA0 SB3 SB2 SB1 SB0 SF5 SF4 SF3 SF2 SF1 SF0 RUN

* logic inputs, kit buffers on the logic rail
xenter_clk CLK VSSA VSSA VDDL VDDL clk_buf sky130_fd_sc_hd__buf_2
xenter_rst_n RST_N VSSA VSSA VDDL VDDL rst_n_buf sky130_fd_sc_hd__buf_2
xenter_code9 CODE9 VSSA VSSA VDDL VDDL code9_buf sky130_fd_sc_hd__buf_2
xenter_code8 CODE8 VSSA VSSA VDDL VDDL code8_buf sky130_fd_sc_hd__buf_2
xenter_code7 CODE7 VSSA VSSA VDDL VDDL code7_buf sky130_fd_sc_hd__buf_2
xenter_code6 CODE6 VSSA VSSA VDDL VDDL code6_buf sky130_fd_sc_hd__buf_2
xenter_code5 CODE5 VSSA VSSA VDDL VDDL code5_buf sky130_fd_sc_hd__buf_2
xenter_code4 CODE4 VSSA VSSA VDDL VDDL code4_buf sky130_fd_sc_hd__buf_2
xenter_code3 CODE3 VSSA VSSA VDDL VDDL code3_buf sky130_fd_sc_hd__buf_2
xenter_code2 CODE2 VSSA VSSA VDDL VDDL code2_buf sky130_fd_sc_hd__buf_2
xenter_code1 CODE1 VSSA VSSA VDDL VDDL code1_buf sky130_fd_sc_hd__buf_2
xenter_code0 CODE0 VSSA VSSA VDDL VDDL code0_buf sky130_fd_sc_hd__buf_2

* run while enabled and out of reset
xrun EN rst_n_buf VSSA VSSA VDDL VDDL RUN sky130_fd_sc_hd__and2_1

* decoder
aenter [clk_buf rst_n_buf code9_buf code8_buf code7_buf code6_buf code5_buf code4_buf code3_buf code2_buf code1_buf code0_buf]
+ [clk_d rst_n_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] ladder_enter
adecoder [clk_d rst_n_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [sa4_d sa3_d sa2_d sa1_d sa0_d sb3_d sb2_d sb1_d sb0_d sf5_d sf4_d sf3_d sf2_d sf1_d sf0_d] ladder_decoder_cosim
aleave [sa4_d sa3_d sa2_d sa1_d sa0_d sb3_d sb2_d sb1_d sb0_d sf5_d sf4_d sf3_d sf2_d sf1_d sf0_d]
+ [sa4_raw sa3_raw sa2_raw sa1_raw sa0_raw sb3_raw sb2_raw sb1_raw sb0_raw sf5_raw sf4_raw sf3_raw sf2_raw sf1_raw sf0_raw] ladder_leave
.model ladder_enter adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}
.model ladder_decoder_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ladder_cosim.vvp"]
.model ladder_leave dac_bridge out_low=0 out_high={vddl} t_rise=0.2n t_fall=0.2n

* select drivers, kit buffers on the logic rail
xleave_sa4 sa4_raw VSSA VSSA VDDL VDDL SA4 sky130_fd_sc_hd__buf_2
xleave_sa3 sa3_raw VSSA VSSA VDDL VDDL SA3 sky130_fd_sc_hd__buf_2
xleave_sa2 sa2_raw VSSA VSSA VDDL VDDL SA2 sky130_fd_sc_hd__buf_2
xleave_sa1 sa1_raw VSSA VSSA VDDL VDDL SA1 sky130_fd_sc_hd__buf_2
xleave_sa0 sa0_raw VSSA VSSA VDDL VDDL SA0 sky130_fd_sc_hd__buf_2
xleave_sb3 sb3_raw VSSA VSSA VDDL VDDL SB3 sky130_fd_sc_hd__buf_2
xleave_sb2 sb2_raw VSSA VSSA VDDL VDDL SB2 sky130_fd_sc_hd__buf_2
xleave_sb1 sb1_raw VSSA VSSA VDDL VDDL SB1 sky130_fd_sc_hd__buf_2
xleave_sb0 sb0_raw VSSA VSSA VDDL VDDL SB0 sky130_fd_sc_hd__buf_2
xleave_sf5 sf5_raw VSSA VSSA VDDL VDDL SF5 sky130_fd_sc_hd__buf_2
xleave_sf4 sf4_raw VSSA VSSA VDDL VDDL SF4 sky130_fd_sc_hd__buf_2
xleave_sf3 sf3_raw VSSA VSSA VDDL VDDL SF3 sky130_fd_sc_hd__buf_2
xleave_sf2 sf2_raw VSSA VSSA VDDL VDDL SF2 sky130_fd_sc_hd__buf_2
xleave_sf1 sf1_raw VSSA VSSA VDDL VDDL SF1 sky130_fd_sc_hd__buf_2
xleave_sf0 sf0_raw VSSA VSSA VDDL VDDL SF0 sky130_fd_sc_hd__buf_2
.ends ladder_logic
