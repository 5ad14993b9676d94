* kastel-ladder channel: the decoder's logic and the analog core, joined by the select nets
.subckt ladder_channel VDDA VSSA VDDL VREF CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CLK RST_N EN OUT

xlogic VDDL VSSA CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CLK RST_N EN
+ sa4 sa3 sa2 sa1 sa0 sb3 sb2 sb1 sb0 sf5 sf4 sf3 sf2 sf1 sf0 run ladder_logic

xcore VDDA VSSA VDDL VREF run sa4 sa3 sa2 sa1 sa0 sb3 sb2 sb1 sb0
+ sf5 sf4 sf3 sf2 sf1 sf0 OUT ladder_core
.ends ladder_channel
