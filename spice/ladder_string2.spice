* Second resistor string between buffers A and B
.subckt ladder_string2 FA F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21
+ F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 FB VSSA

* units, tap k to tap k+1, drawn in one row with dummies at both ends
xunit0 FA F1 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3  ; l=5.3 gives about 3 kohm, its 1 % mismatch is 0.01 LSB a unit
xunit1 F1 F2 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit2 F2 F3 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit3 F3 F4 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit4 F4 F5 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit5 F5 F6 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit6 F6 F7 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit7 F7 F8 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit8 F8 F9 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit9 F9 F10 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit10 F10 F11 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit11 F11 F12 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit12 F12 F13 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit13 F13 F14 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit14 F14 F15 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit15 F15 F16 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit16 F16 F17 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit17 F17 F18 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit18 F18 F19 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit19 F19 F20 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit20 F20 F21 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit21 F21 F22 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit22 F22 F23 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit23 F23 F24 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit24 F24 F25 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit25 F25 F26 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit26 F26 F27 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit27 F27 F28 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit28 F28 F29 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit29 F29 F30 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit30 F30 F31 VSSA sky130_fd_pr__res_high_po_0p69 l=5.3
xunit31 F31 FB VSSA sky130_fd_pr__res_high_po_0p69 l=5.3

.ends ladder_string2
