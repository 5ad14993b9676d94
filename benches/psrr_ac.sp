kastel-ladder supply rejection against frequency, core at code 512
.include $ROOT/spice/ladder_core.spice
vdda vdda 0 dc {vdd} ac 1
vddl vddl 0 {vddl}

* code 512 held by kit buffers: A on T16, B on T17, fine tap F0
xdrive_sa4 0 0 0 vddl vddl sa4 sky130_fd_sc_hd__buf_2
xdrive_sa3 vddl 0 0 vddl vddl sa3 sky130_fd_sc_hd__buf_2
xdrive_sa2 0 0 0 vddl vddl sa2 sky130_fd_sc_hd__buf_2
xdrive_sa1 0 0 0 vddl vddl sa1 sky130_fd_sc_hd__buf_2
xdrive_sa0 0 0 0 vddl vddl sa0 sky130_fd_sc_hd__buf_2
xdrive_sb3 vddl 0 0 vddl vddl sb3 sky130_fd_sc_hd__buf_2
xdrive_sb2 0 0 0 vddl vddl sb2 sky130_fd_sc_hd__buf_2
xdrive_sb1 0 0 0 vddl vddl sb1 sky130_fd_sc_hd__buf_2
xdrive_sb0 0 0 0 vddl vddl sb0 sky130_fd_sc_hd__buf_2
xdrive_sf5 0 0 0 vddl vddl sf5 sky130_fd_sc_hd__buf_2
xdrive_sf4 0 0 0 vddl vddl sf4 sky130_fd_sc_hd__buf_2
xdrive_sf3 0 0 0 vddl vddl sf3 sky130_fd_sc_hd__buf_2
xdrive_sf2 0 0 0 vddl vddl sf2 sky130_fd_sc_hd__buf_2
xdrive_sf1 0 0 0 vddl vddl sf1 sky130_fd_sc_hd__buf_2
xdrive_sf0 0 0 0 vddl vddl sf0 sky130_fd_sc_hd__buf_2
vreference reference 0 {vref}
rreference reference vref 100
xcore vdda 0 vddl vref vddl sa4 sa3 sa2 sa1 sa0 sb3 sb2 sb1 sb0 sf5 sf4 sf3 sf2 sf1 sf0 out ladder_core
cload out 0 5p

.options reltol=1e-4 vntol=1e-7 abstol=1e-12 klu
.control
* The operating point falls back to a transient one, whose default 10 us ends while the buffers are
* still waking from the bias's hold, so it runs for 40 us.
optran 1 1 1 100n 40u 0
save v(out)
ac dec 10 10 100meg
let rejection_db = -db(v(out))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_1m_db find rejection_db at=1meg
set wr_singlescale
wrdata psrr_ac.data rejection_db
.endc
.end
