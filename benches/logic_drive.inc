* logic pin drivers of the channel benches
* 2 ns edges through 1 kohm
adrive [rst_n_d clk_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [rst_n_s clk_s code9_s code8_s code7_s code6_s code5_s code4_s code3_s code2_s code1_s code0_s] drive
.model drive dac_bridge out_low=0 out_high={vddl} t_rise=2n t_fall=2n
rsource_rst_n rst_n_s rst_n 1k
rsource_clk clk_s clk 1k
rsource_code9 code9_s code9 1k
rsource_code8 code8_s code8 1k
rsource_code7 code7_s code7 1k
rsource_code6 code6_s code6 1k
rsource_code5 code5_s code5 1k
rsource_code4 code4_s code4 1k
rsource_code3 code3_s code3 1k
rsource_code2 code2_s code2 1k
rsource_code1 code1_s code1 1k
rsource_code0 code0_s code0 1k
