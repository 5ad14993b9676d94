* Fine tree of the second string, 33 to 1

* two-input pass mux, A0 passes with S low
.subckt ladder_tree_f_mux A0 A1 Y S SB VDDL VSSA
xn0 A0 SB Y VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; 4 um holds the six-gate fine path near 16 kohm at ss_cold
xp0 A0 S Y VDDL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; twice the NMOS width for the 0.8 to 1.2 V range
xn1 A1 S Y VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp1 A1 SB Y VDDL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends ladder_tree_f_mux

* select complement
.subckt ladder_tree_f_inverter A Y VDDL VSSA
xn Y A VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; minimum drive is enough, select edges are far shorter than the 0.2 us path settling
xp Y A VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends ladder_tree_f_inverter

.subckt ladder_tree_f F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21
+ F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 SF5 SF4 SF3 SF2 SF1 SF0 OUTF VDDL VSSA

* select complements
xinv_sf0 SF0 SF0_B VDDL VSSA ladder_tree_f_inverter
xinv_sf1 SF1 SF1_B VDDL VSSA ladder_tree_f_inverter
xinv_sf2 SF2 SF2_B VDDL VSSA ladder_tree_f_inverter
xinv_sf3 SF3 SF3_B VDDL VSSA ladder_tree_f_inverter
xinv_sf4 SF4 SF4_B VDDL VSSA ladder_tree_f_inverter
xinv_sf5 SF5 SF5_B VDDL VSSA ladder_tree_f_inverter

* level 0, SF0
xmux0_0 F0 F1 n1_0 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_1 F2 F3 n1_1 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_2 F4 F5 n1_2 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_3 F6 F7 n1_3 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_4 F8 F9 n1_4 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_5 F10 F11 n1_5 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_6 F12 F13 n1_6 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_7 F14 F15 n1_7 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_8 F16 F17 n1_8 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_9 F18 F19 n1_9 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_10 F20 F21 n1_10 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_11 F22 F23 n1_11 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_12 F24 F25 n1_12 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_13 F26 F27 n1_13 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_14 F28 F29 n1_14 SF0 SF0_B VDDL VSSA ladder_tree_f_mux
xmux0_15 F30 F31 n1_15 SF0 SF0_B VDDL VSSA ladder_tree_f_mux

* level 1, SF1
xmux1_0 n1_0 n1_1 n2_0 SF1 SF1_B VDDL VSSA ladder_tree_f_mux
xmux1_1 n1_2 n1_3 n2_1 SF1 SF1_B VDDL VSSA ladder_tree_f_mux
xmux1_2 n1_4 n1_5 n2_2 SF1 SF1_B VDDL VSSA ladder_tree_f_mux
xmux1_3 n1_6 n1_7 n2_3 SF1 SF1_B VDDL VSSA ladder_tree_f_mux
xmux1_4 n1_8 n1_9 n2_4 SF1 SF1_B VDDL VSSA ladder_tree_f_mux
xmux1_5 n1_10 n1_11 n2_5 SF1 SF1_B VDDL VSSA ladder_tree_f_mux
xmux1_6 n1_12 n1_13 n2_6 SF1 SF1_B VDDL VSSA ladder_tree_f_mux
xmux1_7 n1_14 n1_15 n2_7 SF1 SF1_B VDDL VSSA ladder_tree_f_mux

* level 2, SF2
xmux2_0 n2_0 n2_1 n3_0 SF2 SF2_B VDDL VSSA ladder_tree_f_mux
xmux2_1 n2_2 n2_3 n3_1 SF2 SF2_B VDDL VSSA ladder_tree_f_mux
xmux2_2 n2_4 n2_5 n3_2 SF2 SF2_B VDDL VSSA ladder_tree_f_mux
xmux2_3 n2_6 n2_7 n3_3 SF2 SF2_B VDDL VSSA ladder_tree_f_mux

* level 3, SF3
xmux3_0 n3_0 n3_1 n4_0 SF3 SF3_B VDDL VSSA ladder_tree_f_mux
xmux3_1 n3_2 n3_3 n4_1 SF3 SF3_B VDDL VSSA ladder_tree_f_mux

* level 4, SF4
xmux4_0 n4_0 n4_1 n5_0 SF4 SF4_B VDDL VSSA ladder_tree_f_mux

* top level, SF5 picks F32
xmux_top n5_0 F32 OUTF SF5 SF5_B VDDL VSSA ladder_tree_f_mux

.ends ladder_tree_f
