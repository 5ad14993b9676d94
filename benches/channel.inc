* channel with its reference source and load, rails and pin drivers from the deck
.include $ROOT/spice/ladder_core.spice
.include $ROOT/spice/ladder_logic.spice
.include $ROOT/spice/ladder_channel.spice

rreference reference vref 100
rsource_en en_s en 1k

xchannel vdda 0 vddl vref code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ clk rst_n en out ladder_channel
cload out 0 5p
