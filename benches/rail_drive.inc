* logic pin drivers that follow the logic rail, as the controller's outputs do
* Each deck gives the pins' shapes from 0 to 1 as shape_rst_n, shape_clk and shape_en. Every code pin
* is high, so code 1023 is registered on the clock's edge.
brst_n rst_n_s 0 v = v(vddl) * v(shape_rst_n)
bclk clk_s 0 v = v(vddl) * v(shape_clk)
ben en_s 0 v = v(vddl) * v(shape_en)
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
