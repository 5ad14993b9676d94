* ladder_enable: fail-safe power-down shifter and reference switch

.subckt ladder_enable RUN VDDL VDDA VSSA PD PDB VREF TOP OUT

* Fail-safe pull-up of x
* With RUN and VDDL high at most 1.98 V falls across the diode and the gated PMOS, two thresholds with
* body effect, so the stack leaks a few nA in the run state and conducts once RUN or VDDL falls towards 0.
xmpd s s VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=15 as=0.25 ad=0.25 ps=2 pd=2 $ long, sets the run-state leak
xmpr x RUN s VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=15 as=0.25 ad=0.25 ps=2 pd=2 $ body at VDDA adds its body effect
xmpl x VDDL s VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=15 as=0.25 ad=0.25 ps=2 pd=2 $ also pulls up when RUN is left floating

* Run pull-down
* VDDL in series cuts the pull-down when VDDL vanishes, whatever a floating RUN pin holds. Both are
* kept small because their leakage at 85 C must stay below the stack's while VDDA ramps slowly with
* VDDL missing.
xmnr x RUN r VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.5 ad=0.5 ps=3 pd=3
xmnl r VDDL VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.5 ad=0.5 ps=3 pd=3

* Fast pull-up of x while VDDL is present
* An inverter on VDDL turns a follower from VDDA on whenever RUN is low, so x rises within ns and
* tracks VDDA from the start of a ramp, long before the stack conducts. The drain is on VDDA, not VDDL,
* so that VDDL never feeds an unpowered VDDA through the n-well junctions on x.
xmpb runb RUN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.5 ad=0.5 ps=3 pd=3
xmnb runb RUN VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.25 ad=0.25 ps=2 pd=2
xmnf VDDA runb x VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.5 ad=0.5 ps=3 pd=3 $ L=1 keeps its leak into x at pA

* Output clamp on the logic rail
* It holds OUT at VSSA while RUN is low, even before VDDA rises. The buffers' own power-down switches
* act only once VDDA is near a threshold, and until then OUT rose with VDDA by about 1 %.
xmnc OUT runb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ 0.58 kohm at 1.62 V, ss_hot

* Power-up with VDDL missing
* Only the displacement current of this capacitor holds x up while a slow ramp is still below the
* stack's thresholds. Drawn, x also carries about 10 fF of wiring to VDDA and 25 fF to nets that sit
* at ground then, and a 10 ms ramp at ff_hot peaks PDB at 18 mV. A larger plate slows x after VDDL is
* lost, and at ss_cold a VDDA dip 2 us later then left PDB at 1.4 V (4 x 4 um) or 0.36 V (8 x 8 um).
xcx x VDDA sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Keeper
xmpk x PDB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 as=0.25 ad=0.25 ps=2 pd=2 $ weak, so the pull-down overrides it

* Output inverters
xmp1 PDB x VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=3 ad=3 ps=13 pd=13 $ switch gate and 300 fF within 20 ns
xmn1 PDB x VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=1.5 ad=1.5 ps=7 pd=7
xmp2 PD PDB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=2 ad=2 ps=9 pd=9
xmn2 PD PDB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=1 ad=1 ps=5 pd=5

* Reference switch
xmsw VREF PDB TOP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 m=2 as=50 ad=50 ps=201 pd=201 $ 32 ohm at ss_hot and 3.0 V, 9 nA off at sf_hot

.ends
