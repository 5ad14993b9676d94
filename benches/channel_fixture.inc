* channel with its bench drivers, reference and load
.include $ROOT/spice/ladder_core.spice
.include $ROOT/spice/ladder_logic.spice
.include $ROOT/spice/ladder_channel.spice

* logic rail and reference through 100 ohm
vddl vddl 0 {vddl}
vreference reference 0 {vref}
rreference reference vref 100
.csparam vref_ideal = {vref}

.include $ROOT/benches/logic_drive.inc

xchannel vdda 0 vddl vref code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ clk rst_n out ladder_channel
cload out 0 5p
