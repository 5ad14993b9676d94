* First resistor string with its foot
.subckt ladder_string1 VREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSSA

* units, tap T(k) to T(k+1)
xunit0 T0 T1 VSSA sky130_fd_pr__res_high_po_2p85 l=40  ; l=40 gives about 4.7 kohm, 8 uA from 1.2 V
xunit1 T1 T2 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit2 T2 T3 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit3 T3 T4 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit4 T4 T5 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit5 T5 T6 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit6 T6 T7 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit7 T7 T8 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit8 T8 T9 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit9 T9 T10 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit10 T10 T11 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit11 T11 T12 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit12 T12 T13 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit13 T13 T14 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit14 T14 T15 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit15 T15 T16 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit16 T16 T17 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit17 T17 T18 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit18 T18 T19 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit19 T19 T20 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit20 T20 T21 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit21 T21 T22 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit22 T22 T23 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit23 T23 T24 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit24 T24 T25 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit25 T25 T26 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit26 T26 T27 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit27 T27 T28 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit28 T28 T29 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit29 T29 T30 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit30 T30 T31 VSSA sky130_fd_pr__res_high_po_2p85 l=40
xunit31 T31 VREF VSSA sky130_fd_pr__res_high_po_2p85 l=40

* foot, eight units in parallel
xfoot0 T0 VSSA VSSA sky130_fd_pr__res_high_po_2p85 l=40  ; R/8 puts T0 near 4 LSB above ground
xfoot1 T0 VSSA VSSA sky130_fd_pr__res_high_po_2p85 l=40
xfoot2 T0 VSSA VSSA sky130_fd_pr__res_high_po_2p85 l=40
xfoot3 T0 VSSA VSSA sky130_fd_pr__res_high_po_2p85 l=40
xfoot4 T0 VSSA VSSA sky130_fd_pr__res_high_po_2p85 l=40
xfoot5 T0 VSSA VSSA sky130_fd_pr__res_high_po_2p85 l=40
xfoot6 T0 VSSA VSSA sky130_fd_pr__res_high_po_2p85 l=40
xfoot7 T0 VSSA VSSA sky130_fd_pr__res_high_po_2p85 l=40

.ends ladder_string1
