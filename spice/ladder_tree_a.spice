* Even-tap tree of the first string, 17 to 1

* two-input pass mux, A0 passes with S low
.subckt ladder_tree_a_mux A0 A1 Y S SB VDDL VSSA
xn0 A0 SB Y VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; 4 um holds the six-gate fine path near 16 kohm at ss_cold
xp0 A0 S Y VDDL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; twice the NMOS width for the 0.8 to 1.2 V range
xn1 A1 S Y VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp1 A1 SB Y VDDL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends ladder_tree_a_mux

* select complement
.subckt ladder_tree_a_inverter A Y VDDL VSSA
xn Y A VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; minimum drive is enough, select edges are far shorter than the 0.2 us path settling
xp Y A VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends ladder_tree_a_inverter

.subckt ladder_tree_a T0 T2 T4 T6 T8 T10 T12 T14 T16 T18 T20 T22 T24 T26 T28 T30 T32 SA4 SA3 SA2 SA1
+ SA0 OUTA VDDL VSSA

* select complements
xinv_sa0 SA0 SA0_B VDDL VSSA ladder_tree_a_inverter
xinv_sa1 SA1 SA1_B VDDL VSSA ladder_tree_a_inverter
xinv_sa2 SA2 SA2_B VDDL VSSA ladder_tree_a_inverter
xinv_sa3 SA3 SA3_B VDDL VSSA ladder_tree_a_inverter
xinv_sa4 SA4 SA4_B VDDL VSSA ladder_tree_a_inverter

* level 0, SA0
xmux0_0 T0 T2 n1_0 SA0 SA0_B VDDL VSSA ladder_tree_a_mux
xmux0_1 T4 T6 n1_1 SA0 SA0_B VDDL VSSA ladder_tree_a_mux
xmux0_2 T8 T10 n1_2 SA0 SA0_B VDDL VSSA ladder_tree_a_mux
xmux0_3 T12 T14 n1_3 SA0 SA0_B VDDL VSSA ladder_tree_a_mux
xmux0_4 T16 T18 n1_4 SA0 SA0_B VDDL VSSA ladder_tree_a_mux
xmux0_5 T20 T22 n1_5 SA0 SA0_B VDDL VSSA ladder_tree_a_mux
xmux0_6 T24 T26 n1_6 SA0 SA0_B VDDL VSSA ladder_tree_a_mux
xmux0_7 T28 T30 n1_7 SA0 SA0_B VDDL VSSA ladder_tree_a_mux

* level 1, SA1
xmux1_0 n1_0 n1_1 n2_0 SA1 SA1_B VDDL VSSA ladder_tree_a_mux
xmux1_1 n1_2 n1_3 n2_1 SA1 SA1_B VDDL VSSA ladder_tree_a_mux
xmux1_2 n1_4 n1_5 n2_2 SA1 SA1_B VDDL VSSA ladder_tree_a_mux
xmux1_3 n1_6 n1_7 n2_3 SA1 SA1_B VDDL VSSA ladder_tree_a_mux

* level 2, SA2
xmux2_0 n2_0 n2_1 n3_0 SA2 SA2_B VDDL VSSA ladder_tree_a_mux
xmux2_1 n2_2 n2_3 n3_1 SA2 SA2_B VDDL VSSA ladder_tree_a_mux

* level 3, SA3
xmux3_0 n3_0 n3_1 n4_0 SA3 SA3_B VDDL VSSA ladder_tree_a_mux

* top level, SA4 picks T32
xmux_top n4_0 T32 OUTA SA4 SA4_B VDDL VSSA ladder_tree_a_mux

.ends ladder_tree_a
