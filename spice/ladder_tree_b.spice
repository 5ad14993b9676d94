* Odd-tap tree of the first string, 16 to 1

* two-input pass mux, A0 passes with S low
.subckt ladder_tree_b_mux A0 A1 Y S SB VDDL VSSA
xn0 A0 SB Y VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; 4 um holds the six-gate fine path near 16 kohm at ss_cold
xp0 A0 S Y VDDL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; twice the NMOS width for the 0.8 to 1.2 V range
xn1 A1 S Y VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp1 A1 SB Y VDDL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends ladder_tree_b_mux

* select complement
.subckt ladder_tree_b_inverter A Y VDDL VSSA
xn Y A VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; minimum drive is enough, select edges are far shorter than the 0.2 us path settling
xp Y A VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends ladder_tree_b_inverter

.subckt ladder_tree_b T1 T3 T5 T7 T9 T11 T13 T15 T17 T19 T21 T23 T25 T27 T29 T31 SB3 SB2 SB1 SB0
+ OUTB VDDL VSSA

* select complements
xinv_sb0 SB0 SB0_B VDDL VSSA ladder_tree_b_inverter
xinv_sb1 SB1 SB1_B VDDL VSSA ladder_tree_b_inverter
xinv_sb2 SB2 SB2_B VDDL VSSA ladder_tree_b_inverter
xinv_sb3 SB3 SB3_B VDDL VSSA ladder_tree_b_inverter

* level 0, SB0
xmux0_0 T1 T3 n1_0 SB0 SB0_B VDDL VSSA ladder_tree_b_mux
xmux0_1 T5 T7 n1_1 SB0 SB0_B VDDL VSSA ladder_tree_b_mux
xmux0_2 T9 T11 n1_2 SB0 SB0_B VDDL VSSA ladder_tree_b_mux
xmux0_3 T13 T15 n1_3 SB0 SB0_B VDDL VSSA ladder_tree_b_mux
xmux0_4 T17 T19 n1_4 SB0 SB0_B VDDL VSSA ladder_tree_b_mux
xmux0_5 T21 T23 n1_5 SB0 SB0_B VDDL VSSA ladder_tree_b_mux
xmux0_6 T25 T27 n1_6 SB0 SB0_B VDDL VSSA ladder_tree_b_mux
xmux0_7 T29 T31 n1_7 SB0 SB0_B VDDL VSSA ladder_tree_b_mux

* level 1, SB1
xmux1_0 n1_0 n1_1 n2_0 SB1 SB1_B VDDL VSSA ladder_tree_b_mux
xmux1_1 n1_2 n1_3 n2_1 SB1 SB1_B VDDL VSSA ladder_tree_b_mux
xmux1_2 n1_4 n1_5 n2_2 SB1 SB1_B VDDL VSSA ladder_tree_b_mux
xmux1_3 n1_6 n1_7 n2_3 SB1 SB1_B VDDL VSSA ladder_tree_b_mux

* level 2, SB2
xmux2_0 n2_0 n2_1 n3_0 SB2 SB2_B VDDL VSSA ladder_tree_b_mux
xmux2_1 n2_2 n2_3 n3_1 SB2 SB2_B VDDL VSSA ladder_tree_b_mux

* level 3, SB3
xmux3_0 n3_0 n3_1 OUTB SB3 SB3_B VDDL VSSA ladder_tree_b_mux

.ends ladder_tree_b
