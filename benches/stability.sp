kastel-ladder stability bench
.include $ROOT/spice/ladder_core.spice
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* code 0: A on T0, output buffer on F0 (FA), both outputs at 4.67 mV
xdrive_c0_sa4 0 0 0 vddl vddl c0_sa4 sky130_fd_sc_hd__buf_2
xdrive_c0_sa3 0 0 0 vddl vddl c0_sa3 sky130_fd_sc_hd__buf_2
xdrive_c0_sa2 0 0 0 vddl vddl c0_sa2 sky130_fd_sc_hd__buf_2
xdrive_c0_sa1 0 0 0 vddl vddl c0_sa1 sky130_fd_sc_hd__buf_2
xdrive_c0_sa0 0 0 0 vddl vddl c0_sa0 sky130_fd_sc_hd__buf_2
xdrive_c0_sb3 0 0 0 vddl vddl c0_sb3 sky130_fd_sc_hd__buf_2
xdrive_c0_sb2 0 0 0 vddl vddl c0_sb2 sky130_fd_sc_hd__buf_2
xdrive_c0_sb1 0 0 0 vddl vddl c0_sb1 sky130_fd_sc_hd__buf_2
xdrive_c0_sb0 0 0 0 vddl vddl c0_sb0 sky130_fd_sc_hd__buf_2
xdrive_c0_sf5 0 0 0 vddl vddl c0_sf5 sky130_fd_sc_hd__buf_2
xdrive_c0_sf4 0 0 0 vddl vddl c0_sf4 sky130_fd_sc_hd__buf_2
xdrive_c0_sf3 0 0 0 vddl vddl c0_sf3 sky130_fd_sc_hd__buf_2
xdrive_c0_sf2 0 0 0 vddl vddl c0_sf2 sky130_fd_sc_hd__buf_2
xdrive_c0_sf1 0 0 0 vddl vddl c0_sf1 sky130_fd_sc_hd__buf_2
xdrive_c0_sf0 0 0 0 vddl vddl c0_sf0 sky130_fd_sc_hd__buf_2
vreference_c0 reference_c0 0 {vref}
rreference_c0 reference_c0 vref_c0 100
xcode0 vdda 0 vddl vref_c0 c0_sa4 c0_sa3 c0_sa2 c0_sa1 c0_sa0 c0_sb3 c0_sb2 c0_sb1 c0_sb0
+ c0_sf5 c0_sf4 c0_sf3 c0_sf2 c0_sf1 c0_sf0 out_c0 ladder_core
cload_c0 out_c0 0 5p

* code 512: fine tap F0, so the output buffer's input hangs on A
xdrive_c512_sa4 0 0 0 vddl vddl c512_sa4 sky130_fd_sc_hd__buf_2
xdrive_c512_sa3 vddl 0 0 vddl vddl c512_sa3 sky130_fd_sc_hd__buf_2
xdrive_c512_sa2 0 0 0 vddl vddl c512_sa2 sky130_fd_sc_hd__buf_2
xdrive_c512_sa1 0 0 0 vddl vddl c512_sa1 sky130_fd_sc_hd__buf_2
xdrive_c512_sa0 0 0 0 vddl vddl c512_sa0 sky130_fd_sc_hd__buf_2
xdrive_c512_sb3 vddl 0 0 vddl vddl c512_sb3 sky130_fd_sc_hd__buf_2
xdrive_c512_sb2 0 0 0 vddl vddl c512_sb2 sky130_fd_sc_hd__buf_2
xdrive_c512_sb1 0 0 0 vddl vddl c512_sb1 sky130_fd_sc_hd__buf_2
xdrive_c512_sb0 0 0 0 vddl vddl c512_sb0 sky130_fd_sc_hd__buf_2
xdrive_c512_sf5 0 0 0 vddl vddl c512_sf5 sky130_fd_sc_hd__buf_2
xdrive_c512_sf4 0 0 0 vddl vddl c512_sf4 sky130_fd_sc_hd__buf_2
xdrive_c512_sf3 0 0 0 vddl vddl c512_sf3 sky130_fd_sc_hd__buf_2
xdrive_c512_sf2 0 0 0 vddl vddl c512_sf2 sky130_fd_sc_hd__buf_2
xdrive_c512_sf1 0 0 0 vddl vddl c512_sf1 sky130_fd_sc_hd__buf_2
xdrive_c512_sf0 0 0 0 vddl vddl c512_sf0 sky130_fd_sc_hd__buf_2
vreference_c512 reference_c512 0 {vref}
rreference_c512 reference_c512 vref_c512 100
xcode512 vdda 0 vddl vref_c512 c512_sa4 c512_sa3 c512_sa2 c512_sa1 c512_sa0 c512_sb3 c512_sb2 c512_sb1 c512_sb0
+ c512_sf5 c512_sf4 c512_sf3 c512_sf2 c512_sf1 c512_sf0 out_c512 ladder_core
cload_c512 out_c512 0 5p

* code 1023: A on T32 (VREF), output buffer on F1 next to A
xdrive_c1023_sa4 vddl 0 0 vddl vddl c1023_sa4 sky130_fd_sc_hd__buf_2
xdrive_c1023_sa3 0 0 0 vddl vddl c1023_sa3 sky130_fd_sc_hd__buf_2
xdrive_c1023_sa2 0 0 0 vddl vddl c1023_sa2 sky130_fd_sc_hd__buf_2
xdrive_c1023_sa1 0 0 0 vddl vddl c1023_sa1 sky130_fd_sc_hd__buf_2
xdrive_c1023_sa0 0 0 0 vddl vddl c1023_sa0 sky130_fd_sc_hd__buf_2
xdrive_c1023_sb3 vddl 0 0 vddl vddl c1023_sb3 sky130_fd_sc_hd__buf_2
xdrive_c1023_sb2 vddl 0 0 vddl vddl c1023_sb2 sky130_fd_sc_hd__buf_2
xdrive_c1023_sb1 vddl 0 0 vddl vddl c1023_sb1 sky130_fd_sc_hd__buf_2
xdrive_c1023_sb0 vddl 0 0 vddl vddl c1023_sb0 sky130_fd_sc_hd__buf_2
xdrive_c1023_sf5 0 0 0 vddl vddl c1023_sf5 sky130_fd_sc_hd__buf_2
xdrive_c1023_sf4 0 0 0 vddl vddl c1023_sf4 sky130_fd_sc_hd__buf_2
xdrive_c1023_sf3 0 0 0 vddl vddl c1023_sf3 sky130_fd_sc_hd__buf_2
xdrive_c1023_sf2 0 0 0 vddl vddl c1023_sf2 sky130_fd_sc_hd__buf_2
xdrive_c1023_sf1 0 0 0 vddl vddl c1023_sf1 sky130_fd_sc_hd__buf_2
xdrive_c1023_sf0 vddl 0 0 vddl vddl c1023_sf0 sky130_fd_sc_hd__buf_2
vreference_c1023 reference_c1023 0 {vref}
rreference_c1023 reference_c1023 vref_c1023 100
xcode1023 vdda 0 vddl vref_c1023 c1023_sa4 c1023_sa3 c1023_sa2 c1023_sa1 c1023_sa0 c1023_sb3 c1023_sb2 c1023_sb1 c1023_sb0
+ c1023_sf5 c1023_sf4 c1023_sf3 c1023_sf2 c1023_sf1 c1023_sf0 out_c1023 ladder_core
cload_c1023 out_c1023 0 5p

* code 32: B on T1, output buffer on F32 (FB)
xdrive_c32_sa4 0 0 0 vddl vddl c32_sa4 sky130_fd_sc_hd__buf_2
xdrive_c32_sa3 0 0 0 vddl vddl c32_sa3 sky130_fd_sc_hd__buf_2
xdrive_c32_sa2 0 0 0 vddl vddl c32_sa2 sky130_fd_sc_hd__buf_2
xdrive_c32_sa1 0 0 0 vddl vddl c32_sa1 sky130_fd_sc_hd__buf_2
xdrive_c32_sa0 vddl 0 0 vddl vddl c32_sa0 sky130_fd_sc_hd__buf_2
xdrive_c32_sb3 0 0 0 vddl vddl c32_sb3 sky130_fd_sc_hd__buf_2
xdrive_c32_sb2 0 0 0 vddl vddl c32_sb2 sky130_fd_sc_hd__buf_2
xdrive_c32_sb1 0 0 0 vddl vddl c32_sb1 sky130_fd_sc_hd__buf_2
xdrive_c32_sb0 0 0 0 vddl vddl c32_sb0 sky130_fd_sc_hd__buf_2
xdrive_c32_sf5 vddl 0 0 vddl vddl c32_sf5 sky130_fd_sc_hd__buf_2
xdrive_c32_sf4 0 0 0 vddl vddl c32_sf4 sky130_fd_sc_hd__buf_2
xdrive_c32_sf3 0 0 0 vddl vddl c32_sf3 sky130_fd_sc_hd__buf_2
xdrive_c32_sf2 0 0 0 vddl vddl c32_sf2 sky130_fd_sc_hd__buf_2
xdrive_c32_sf1 0 0 0 vddl vddl c32_sf1 sky130_fd_sc_hd__buf_2
xdrive_c32_sf0 0 0 0 vddl vddl c32_sf0 sky130_fd_sc_hd__buf_2
vreference_c32 reference_c32 0 {vref}
rreference_c32 reference_c32 vref_c32 100
xcode32 vdda 0 vddl vref_c32 c32_sa4 c32_sa3 c32_sa2 c32_sa1 c32_sa0 c32_sb3 c32_sb2 c32_sb1 c32_sb0
+ c32_sf5 c32_sf4 c32_sf3 c32_sf2 c32_sf1 c32_sf0 out_c32 ladder_core
cload_c32 out_c32 0 5p

* code 544: fine tap F32, so the output buffer's input hangs on B
xdrive_c544_sa4 0 0 0 vddl vddl c544_sa4 sky130_fd_sc_hd__buf_2
xdrive_c544_sa3 vddl 0 0 vddl vddl c544_sa3 sky130_fd_sc_hd__buf_2
xdrive_c544_sa2 0 0 0 vddl vddl c544_sa2 sky130_fd_sc_hd__buf_2
xdrive_c544_sa1 0 0 0 vddl vddl c544_sa1 sky130_fd_sc_hd__buf_2
xdrive_c544_sa0 vddl 0 0 vddl vddl c544_sa0 sky130_fd_sc_hd__buf_2
xdrive_c544_sb3 vddl 0 0 vddl vddl c544_sb3 sky130_fd_sc_hd__buf_2
xdrive_c544_sb2 0 0 0 vddl vddl c544_sb2 sky130_fd_sc_hd__buf_2
xdrive_c544_sb1 0 0 0 vddl vddl c544_sb1 sky130_fd_sc_hd__buf_2
xdrive_c544_sb0 0 0 0 vddl vddl c544_sb0 sky130_fd_sc_hd__buf_2
xdrive_c544_sf5 vddl 0 0 vddl vddl c544_sf5 sky130_fd_sc_hd__buf_2
xdrive_c544_sf4 0 0 0 vddl vddl c544_sf4 sky130_fd_sc_hd__buf_2
xdrive_c544_sf3 0 0 0 vddl vddl c544_sf3 sky130_fd_sc_hd__buf_2
xdrive_c544_sf2 0 0 0 vddl vddl c544_sf2 sky130_fd_sc_hd__buf_2
xdrive_c544_sf1 0 0 0 vddl vddl c544_sf1 sky130_fd_sc_hd__buf_2
xdrive_c544_sf0 0 0 0 vddl vddl c544_sf0 sky130_fd_sc_hd__buf_2
vreference_c544 reference_c544 0 {vref}
rreference_c544 reference_c544 vref_c544 100
xcode544 vdda 0 vddl vref_c544 c544_sa4 c544_sa3 c544_sa2 c544_sa1 c544_sa0 c544_sb3 c544_sb2 c544_sb1 c544_sb0
+ c544_sf5 c544_sf4 c544_sf3 c544_sf2 c544_sf1 c544_sf0 out_c544 ladder_core
cload_c544 out_c544 0 5p

* code 992: B on T31, output buffer on F32 (FB)
xdrive_c992_sa4 vddl 0 0 vddl vddl c992_sa4 sky130_fd_sc_hd__buf_2
xdrive_c992_sa3 0 0 0 vddl vddl c992_sa3 sky130_fd_sc_hd__buf_2
xdrive_c992_sa2 0 0 0 vddl vddl c992_sa2 sky130_fd_sc_hd__buf_2
xdrive_c992_sa1 0 0 0 vddl vddl c992_sa1 sky130_fd_sc_hd__buf_2
xdrive_c992_sa0 0 0 0 vddl vddl c992_sa0 sky130_fd_sc_hd__buf_2
xdrive_c992_sb3 vddl 0 0 vddl vddl c992_sb3 sky130_fd_sc_hd__buf_2
xdrive_c992_sb2 vddl 0 0 vddl vddl c992_sb2 sky130_fd_sc_hd__buf_2
xdrive_c992_sb1 vddl 0 0 vddl vddl c992_sb1 sky130_fd_sc_hd__buf_2
xdrive_c992_sb0 vddl 0 0 vddl vddl c992_sb0 sky130_fd_sc_hd__buf_2
xdrive_c992_sf5 vddl 0 0 vddl vddl c992_sf5 sky130_fd_sc_hd__buf_2
xdrive_c992_sf4 0 0 0 vddl vddl c992_sf4 sky130_fd_sc_hd__buf_2
xdrive_c992_sf3 0 0 0 vddl vddl c992_sf3 sky130_fd_sc_hd__buf_2
xdrive_c992_sf2 0 0 0 vddl vddl c992_sf2 sky130_fd_sc_hd__buf_2
xdrive_c992_sf1 0 0 0 vddl vddl c992_sf1 sky130_fd_sc_hd__buf_2
xdrive_c992_sf0 0 0 0 vddl vddl c992_sf0 sky130_fd_sc_hd__buf_2
vreference_c992 reference_c992 0 {vref}
rreference_c992 reference_c992 vref_c992 100
xcode992 vdda 0 vddl vref_c992 c992_sa4 c992_sa3 c992_sa2 c992_sa1 c992_sa0 c992_sb3 c992_sb2 c992_sb1 c992_sb0
+ c992_sf5 c992_sf4 c992_sf3 c992_sf2 c992_sf1 c992_sf0 out_c992 ladder_core
cload_c992 out_c992 0 5p

* Each analysis solves its own operating point, which KLU finds in half the time of the default.
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 klu
.control
* bias currents of the code-512 copy
op
let iba_ua = 1e6 * v.xcode512.vsense_a#branch
let ibb_ua = 1e6 * v.xcode512.vsense_b#branch
let ibo_ua = 1e6 * v.xcode512.vsense_o#branch
print iba_ua ibb_ua ibo_ua

* buffers A and B, each copy probed at once, since the copies share only ideal rails
alter @v.xcode0.vprobe_a[acmag] = 1
alter @v.xcode512.vprobe_a[acmag] = 1
alter @v.xcode1023.vprobe_a[acmag] = 1
alter @v.xcode32.vprobe_b[acmag] = 1
alter @v.xcode544.vprobe_b[acmag] = 1
alter @v.xcode992.vprobe_b[acmag] = 1
ac dec 20 10 100meg
let vx_a_0 = v(xcode0.fa)
let iv_a_0 = v.xcode0.vprobe_a#branch
let vx_a_512 = v(xcode512.fa)
let iv_a_512 = v.xcode512.vprobe_a#branch
let vx_a_1023 = v(xcode1023.fa)
let iv_a_1023 = v.xcode1023.vprobe_a#branch
let vx_b_32 = v(xcode32.fb)
let iv_b_32 = v.xcode32.vprobe_b#branch
let vx_b_544 = v(xcode544.fb)
let iv_b_544 = v.xcode544.vprobe_b#branch
let vx_b_992 = v(xcode992.fb)
let iv_b_992 = v.xcode992.vprobe_b#branch
alter @v.xcode0.vprobe_a[acmag] = 0
alter @i.xcode0.iprobe_a[acmag] = 1
alter @v.xcode512.vprobe_a[acmag] = 0
alter @i.xcode512.iprobe_a[acmag] = 1
alter @v.xcode1023.vprobe_a[acmag] = 0
alter @i.xcode1023.iprobe_a[acmag] = 1
alter @v.xcode32.vprobe_b[acmag] = 0
alter @i.xcode32.iprobe_b[acmag] = 1
alter @v.xcode544.vprobe_b[acmag] = 0
alter @i.xcode544.iprobe_b[acmag] = 1
alter @v.xcode992.vprobe_b[acmag] = 0
alter @i.xcode992.iprobe_b[acmag] = 1
ac dec 20 10 100meg
alter @i.xcode0.iprobe_a[acmag] = 0
alter @i.xcode512.iprobe_a[acmag] = 0
alter @i.xcode1023.iprobe_a[acmag] = 0
alter @i.xcode32.iprobe_b[acmag] = 0
alter @i.xcode544.iprobe_b[acmag] = 0
alter @i.xcode992.iprobe_b[acmag] = 0

* A loop that does not start within 60 degrees of zero phase has its probe the wrong way
* round, and the undefined vector in the else branch then stops the run.

* A at code 0
let loop_a_0 = -1/(1-1/(2*(ac1.iv_a_0*v(xcode0.fa) - ac1.vx_a_0*v.xcode0.vprobe_a#branch) + ac1.vx_a_0 + v.xcode0.vprobe_a#branch))
let mag_a_0 = mag(loop_a_0)
let phase_a_0 = 180/pi*cph(loop_a_0)
meas ac ugf_a_0 when mag_a_0=1 fall=1
meas ac crossing_a_0 find phase_a_0 at=ugf_a_0
meas ac start_a_0 find phase_a_0 at=10
if abs(start_a_0) < 60
  let pm_a_0_deg = 180 + crossing_a_0
else
  let pm_a_0_deg = loop_a_0_not_in_phase_at_dc
end
let ugf_a_0_mhz = ugf_a_0 / 1e6

* A at code 512
let loop_a_512 = -1/(1-1/(2*(ac1.iv_a_512*v(xcode512.fa) - ac1.vx_a_512*v.xcode512.vprobe_a#branch) + ac1.vx_a_512 + v.xcode512.vprobe_a#branch))
let mag_a_512 = mag(loop_a_512)
let phase_a_512 = 180/pi*cph(loop_a_512)
meas ac ugf_a_512 when mag_a_512=1 fall=1
meas ac crossing_a_512 find phase_a_512 at=ugf_a_512
meas ac start_a_512 find phase_a_512 at=10
if abs(start_a_512) < 60
  let pm_a_512_deg = 180 + crossing_a_512
else
  let pm_a_512_deg = loop_a_512_not_in_phase_at_dc
end
let ugf_a_512_mhz = ugf_a_512 / 1e6

* A at code 1023
let loop_a_1023 = -1/(1-1/(2*(ac1.iv_a_1023*v(xcode1023.fa) - ac1.vx_a_1023*v.xcode1023.vprobe_a#branch) + ac1.vx_a_1023 + v.xcode1023.vprobe_a#branch))
let mag_a_1023 = mag(loop_a_1023)
let phase_a_1023 = 180/pi*cph(loop_a_1023)
meas ac ugf_a_1023 when mag_a_1023=1 fall=1
meas ac crossing_a_1023 find phase_a_1023 at=ugf_a_1023
meas ac start_a_1023 find phase_a_1023 at=10
if abs(start_a_1023) < 60
  let pm_a_1023_deg = 180 + crossing_a_1023
else
  let pm_a_1023_deg = loop_a_1023_not_in_phase_at_dc
end
let ugf_a_1023_mhz = ugf_a_1023 / 1e6

* B at code 32
let loop_b_32 = -1/(1-1/(2*(ac1.iv_b_32*v(xcode32.fb) - ac1.vx_b_32*v.xcode32.vprobe_b#branch) + ac1.vx_b_32 + v.xcode32.vprobe_b#branch))
let mag_b_32 = mag(loop_b_32)
let phase_b_32 = 180/pi*cph(loop_b_32)
meas ac ugf_b_32 when mag_b_32=1 fall=1
meas ac crossing_b_32 find phase_b_32 at=ugf_b_32
meas ac start_b_32 find phase_b_32 at=10
if abs(start_b_32) < 60
  let pm_b_32_deg = 180 + crossing_b_32
else
  let pm_b_32_deg = loop_b_32_not_in_phase_at_dc
end
let ugf_b_32_mhz = ugf_b_32 / 1e6

* B at code 544
let loop_b_544 = -1/(1-1/(2*(ac1.iv_b_544*v(xcode544.fb) - ac1.vx_b_544*v.xcode544.vprobe_b#branch) + ac1.vx_b_544 + v.xcode544.vprobe_b#branch))
let mag_b_544 = mag(loop_b_544)
let phase_b_544 = 180/pi*cph(loop_b_544)
meas ac ugf_b_544 when mag_b_544=1 fall=1
meas ac crossing_b_544 find phase_b_544 at=ugf_b_544
meas ac start_b_544 find phase_b_544 at=10
if abs(start_b_544) < 60
  let pm_b_544_deg = 180 + crossing_b_544
else
  let pm_b_544_deg = loop_b_544_not_in_phase_at_dc
end
let ugf_b_544_mhz = ugf_b_544 / 1e6

* B at code 992
let loop_b_992 = -1/(1-1/(2*(ac1.iv_b_992*v(xcode992.fb) - ac1.vx_b_992*v.xcode992.vprobe_b#branch) + ac1.vx_b_992 + v.xcode992.vprobe_b#branch))
let mag_b_992 = mag(loop_b_992)
let phase_b_992 = 180/pi*cph(loop_b_992)
meas ac ugf_b_992 when mag_b_992=1 fall=1
meas ac crossing_b_992 find phase_b_992 at=ugf_b_992
meas ac start_b_992 find phase_b_992 at=10
if abs(start_b_992) < 60
  let pm_b_992_deg = 180 + crossing_b_992
else
  let pm_b_992_deg = loop_b_992_not_in_phase_at_dc
end
let ugf_b_992_mhz = ugf_b_992 / 1e6

let pm_a_deg = min(min(pm_a_0_deg, pm_a_512_deg), pm_a_1023_deg)
let pm_b_deg = min(min(pm_b_32_deg, pm_b_544_deg), pm_b_992_deg)
print pm_a_deg pm_a_0_deg pm_a_512_deg pm_a_1023_deg ugf_a_0_mhz ugf_a_512_mhz ugf_a_1023_mhz
print pm_b_deg pm_b_32_deg pm_b_544_deg pm_b_992_deg ugf_b_32_mhz ugf_b_544_mhz ugf_b_992_mhz

* output buffer
alter @v.xcode0.vprobe_o[acmag] = 1
alter @v.xcode512.vprobe_o[acmag] = 1
alter @v.xcode1023.vprobe_o[acmag] = 1
ac dec 20 10 100meg
let vx_out_0 = v(out_c0)
let iv_out_0 = v.xcode0.vprobe_o#branch
let vx_out_512 = v(out_c512)
let iv_out_512 = v.xcode512.vprobe_o#branch
let vx_out_1023 = v(out_c1023)
let iv_out_1023 = v.xcode1023.vprobe_o#branch
alter @v.xcode0.vprobe_o[acmag] = 0
alter @i.xcode0.iprobe_o[acmag] = 1
alter @v.xcode512.vprobe_o[acmag] = 0
alter @i.xcode512.iprobe_o[acmag] = 1
alter @v.xcode1023.vprobe_o[acmag] = 0
alter @i.xcode1023.iprobe_o[acmag] = 1
ac dec 20 10 100meg
alter @i.xcode0.iprobe_o[acmag] = 0
alter @i.xcode512.iprobe_o[acmag] = 0
alter @i.xcode1023.iprobe_o[acmag] = 0

* output buffer at code 0
let loop_out_0 = -1/(1-1/(2*(ac3.iv_out_0*v(out_c0) - ac3.vx_out_0*v.xcode0.vprobe_o#branch) + ac3.vx_out_0 + v.xcode0.vprobe_o#branch))
let mag_out_0 = mag(loop_out_0)
let phase_out_0 = 180/pi*cph(loop_out_0)
meas ac ugf_out_0 when mag_out_0=1 fall=1
meas ac crossing_out_0 find phase_out_0 at=ugf_out_0
meas ac start_out_0 find phase_out_0 at=10
if abs(start_out_0) < 60
  let pm_out_0_deg = 180 + crossing_out_0
else
  let pm_out_0_deg = loop_out_0_not_in_phase_at_dc
end
let ugf_out_0_mhz = ugf_out_0 / 1e6

* output buffer at code 512
let loop_out_512 = -1/(1-1/(2*(ac3.iv_out_512*v(out_c512) - ac3.vx_out_512*v.xcode512.vprobe_o#branch) + ac3.vx_out_512 + v.xcode512.vprobe_o#branch))
let mag_out_512 = mag(loop_out_512)
let phase_out_512 = 180/pi*cph(loop_out_512)
meas ac ugf_out_512 when mag_out_512=1 fall=1
meas ac crossing_out_512 find phase_out_512 at=ugf_out_512
meas ac start_out_512 find phase_out_512 at=10
if abs(start_out_512) < 60
  let pm_out_512_deg = 180 + crossing_out_512
else
  let pm_out_512_deg = loop_out_512_not_in_phase_at_dc
end
let ugf_out_512_mhz = ugf_out_512 / 1e6

* output buffer at code 1023
let loop_out_1023 = -1/(1-1/(2*(ac3.iv_out_1023*v(out_c1023) - ac3.vx_out_1023*v.xcode1023.vprobe_o#branch) + ac3.vx_out_1023 + v.xcode1023.vprobe_o#branch))
let mag_out_1023 = mag(loop_out_1023)
let phase_out_1023 = 180/pi*cph(loop_out_1023)
meas ac ugf_out_1023 when mag_out_1023=1 fall=1
meas ac crossing_out_1023 find phase_out_1023 at=ugf_out_1023
meas ac start_out_1023 find phase_out_1023 at=10
if abs(start_out_1023) < 60
  let pm_out_1023_deg = 180 + crossing_out_1023
else
  let pm_out_1023_deg = loop_out_1023_not_in_phase_at_dc
end
let ugf_out_1023_mhz = ugf_out_1023 / 1e6

let pm_out_deg = min(min(pm_out_0_deg, pm_out_512_deg), pm_out_1023_deg)
print pm_out_deg pm_out_0_deg pm_out_512_deg pm_out_1023_deg ugf_out_0_mhz ugf_out_512_mhz ugf_out_1023_mhz
.endc
.end
