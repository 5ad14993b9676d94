kastel-ladder linearity, first step: the decoder's logic through every code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/ladder_logic.spice

vddl vddl 0 {vddl}
.csparam vddl_level = {vddl}
.include $ROOT/benches/logic_drive.inc

astimulus [rst_n_d clk_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] stimulus
.model stimulus d_source input_file="$ROOT/benches/stimuli/logic.stim"

xlogic vddl 0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 clk rst_n
+ sa4 sa3 sa2 sa1 sa0 sb3 sb2 sb1 sb0 sf5 sf4 sf3 sf2 sf1 sf0 ladder_logic

* tree gate loads
* The heaviest select, SF0, switches 16 muxes of about 30 fF each, so every line gets 0.5 pF.
csa4 sa4 0 0.5p
csa3 sa3 0 0.5p
csa2 sa2 0 0.5p
csa1 sa1 0 0.5p
csa0 sa0 0 0.5p
csb3 sb3 0 0.5p
csb2 sb2 0 0.5p
csb1 sb1 0 0.5p
csb0 sb0 0 0.5p
csf5 sf5 0 0.5p
csf4 sf4 0 0.5p
csf3 sf3 0 0.5p
csf2 sf2 0 0.5p
csf1 sf1 0 0.5p
csf0 sf0 0 0.5p

* Only the rail levels at the end of each window are read. Bypass skips the idle buffers' model
* evaluation and cut the run by 40 % with every select level within 5 nV of a run without it.
.options reltol=1e-2 vntol=1e-3 abstol=1e-9 chgtol=1e-10 method=gear klu bypass=1
.control
save v(sa4) v(sa3) v(sa2) v(sa1) v(sa0) v(sb3) v(sb2) v(sb1) v(sb0) v(sf5) v(sf4) v(sf3) v(sf2) v(sf1) v(sf0)
tran 1n 206u 0 200n
set wr_singlescale
wrdata logic.data v(sa4) v(sa3) v(sa2) v(sa1) v(sa0) v(sb3) v(sb2) v(sb1) v(sb0) v(sf5) v(sf4) v(sf3) v(sf2) v(sf1) v(sf0)
echo "vddl $&vddl_level" > logic.params
.endc
.end
