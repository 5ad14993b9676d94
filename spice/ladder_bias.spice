* ladder_bias: constant-gm bias with start-up, cascoded sinks and power-down

.subckt ladder_bias VDDA VSSA VREF IBA IBB IBO PD PDB BUFFER_PD BUFFER_PDB

* PMOS mirror of the core
xmp1 p1 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 as=16 ad=16 ps=65 pd=65 $ 1:1 with xmp2, L=8 and 256 um2 for ro and matching
xmp2 p2 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 as=16 ad=16 ps=65 pd=65 $ low overdrive leaves headroom at 3.0 V
xmpc1 vbn vcp p1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 as=8 ad=8 ps=33 pd=33 $ L=1 avoids the substrate current of the L=2 to 4 models
xmpc2 vbp vcp p2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 as=8 ad=8 ps=33 pd=33 $ same drain voltage on xmp2

* NMOS pair of the core
* The pair runs in weak inversion, where the current goes as kT/q over R instead of 1/(mobility R^2),
* which keeps the spread over process and resistor corners smaller.
xmn1 n1 vbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 as=16 ad=16 ps=65 pd=65 $ W/L=8 keeps 5 uA in weak inversion, 128 um2 for matching
xmn2a n2 vbn rs VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 as=16 ad=16 ps=65 pd=65 $ four units give K=4
xmn2b n2 vbn rs VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 as=16 ad=16 ps=65 pd=65
xmn2c n2 vbn rs VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 as=16 ad=16 ps=65 pd=65
xmn2d n2 vbn rs VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 as=16 ad=16 ps=65 pd=65
xmnc1 vbn vcn n1 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=2 ad=2 ps=9 pd=9 $ narrower than the sink cascodes, so n1 sits below oa
xmnc2 vbp vcn n2 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=2 ad=2 ps=9 pd=9 $ holds xmn2 drain against VDDA

* Core resistor
xr1 rs r12 VSSA sky130_fd_pr__res_high_po_2p85 l=32 $ three 3.8 kohm segments set 5.4 uA at tt
xr2 r12 r23 VSSA sky130_fd_pr__res_high_po_2p85 l=32
xr3 r23 VSSA VSSA sky130_fd_pr__res_high_po_2p85 l=32

* NMOS cascode gate
xmp3 p3 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 as=8 ad=8 ps=33 pd=33 $ half the core current
xmpc3 vcn vcp p3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 as=4 ad=4 ps=17 pd=17
xmbn vcn vcn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 as=0.5 ad=0.5 ps=3 pd=3 $ narrow diode puts n1 near 0.3 V

* PMOS cascode gate
xmn4 n4 vbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=4 ad=4 ps=17 pd=17 $ half the core current
xmnc4 vcp vcn n4 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=1 ad=1 ps=5 pd=5
xmbp vcp vcp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 as=1 ad=1 ps=5 pd=5 $ narrow diode leaves 0.3 to 0.55 V on xmp1

* Start-up
xms1a s1 vcn VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.25 ad=0.25 ps=2 pd=2 $ trickle, three in series as L=60
xms1b s2 vcn s1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.25 ad=0.25 ps=2 pd=2
xms1c s3 vcn s2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.25 ad=0.25 ps=2 pd=2
xms0 s PD s3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.5 ad=0.5 ps=3 pd=3 $ cuts the trickle, below it so that the chain's nodes sit at VDDA; far stronger than the chain
xms2 s vbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 as=8 ad=8 ps=33 pd=33 $ sinks far more than the trickle when the core runs
xms3 vbp s VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.5 ad=0.5 ps=3 pd=3 $ pulls vbp down while the core is off
xms4 vcp s VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.5 ad=0.5 ps=3 pd=3 $ opens the PMOS cascodes while the core is off

* Power-down
* Every bias line goes to the rail that turns its devices off and s is held low, which is the
* zero-current state, so releasing PD restarts the core through the start-up circuit.
xmdbp vbp PDB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.5 ad=0.5 ps=3 pd=3 $ PMOS mirrors off, small to load vbp little
xmdcp vcp PDB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.5 ad=0.5 ps=3 pd=3 $ PMOS cascodes off, same size
xmdbn vbn PD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.5 ad=0.5 ps=3 pd=3 $ NMOS pair off, same size
xmdcn vcn PD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.5 ad=0.5 ps=3 pd=3 $ NMOS cascodes off, which turns the trickle fully on
xmdbs vbs PD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.5 ad=0.5 ps=3 pd=3 $ sinks off
xmds s PD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.21 ad=0.21 ps=1.84 pd=1.84 $ smallest, to add little to the trickle's load on s

* Sink reference
xmp5 p5 vbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 as=16 ad=16 ps=65 pd=65 $ 1:1 copy of the core current
xmpc5 vbs vcp p5 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 as=8 ad=8 ps=33 pd=33
xmcr vbs vcn r5 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 as=8 ad=8 ps=33 pd=33 $ same as the sink cascodes
xmr r5 vbs VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=24 l=8 as=12 ad=12 ps=49 pd=49 $ 0.2 V overdrive and large area for matching

* Output sinks
xmoa oa vbs VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=24 l=8 as=12 ad=12 ps=49 pd=49 $ 1:1 copy of xmr at the same drain voltage
xmca IBA vcn oa VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 as=8 ad=8 ps=33 pd=33 $ wide, so oa sits 0.1 to 0.2 V above n1
xmob ob vbs VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=24 l=8 as=12 ad=12 ps=49 pd=49
xmcb IBB vcn ob VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 as=8 ad=8 ps=33 pd=33
xmoo oo vbs VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=24 l=8 as=12 ad=12 ps=49 pd=49
xmco IBO vcn oo VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 as=8 ad=8 ps=33 pd=33

* Buffer power-down
* The buffers stay powered down while PD is high, until the sinks carry current, and until VDDA can
* hold a full-scale input. Woken earlier on a supply ramp, each output load drives its output towards
* VDDA.
* A half sink unit pulls ready_n down against a weak pull-up once the sinks run.
xmrs ready_n vbs VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8 as=6 ad=6 ps=25 pd=25 $ half a sink, 2 uA at ss_cold
xmru1 ru VSSA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.25 ad=0.25 ps=2 pd=2 $ two in series, 0.7 uA at 3.0 V and 1.1 uA at 3.6 V
xmru2 ready_n VSSA ru VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.25 ad=0.25 ps=2 pd=2

* VDDA headroom
* A buffer holds a full-scale input once VDDA passes VREF by its pair's Vgs and its tail's Vdsat.
* headroom rises once VDDA passes VREF by the Vgs of a starved PMOS, about 0.3 V later. Until the
* sinks run, ready_n holds headroom low, so the detector never releases the buffers unbiased.
xmhd headroom VREF detector VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=6 as=0.6 ad=0.6 ps=3.2 pd=3.2 $ W/L of 0.2 against the sink sets the trip
xmhe detector PD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.5 ad=0.5 ps=3 pd=3 $ off in power-down, where ready_n holds headroom low against the detector
xmhs headroom vbs VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 as=0.25 ad=0.25 ps=2 pd=2 $ a twelfth of a sink, small so that its channel charge hardly kicks headroom
xmhr headroom ready_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.5 ad=0.5 ps=3 pd=3
xmhc VSSA headroom VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=1 ad=1 ps=5 pd=5 $ 6 fF
xmhy hyst VREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=6 as=0.25 ad=0.25 ps=2 pd=2 $ joins once released, about 0.1 V of hysteresis
xmhyp headroom BUFFER_PD hyst VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.5 ad=0.5 ps=3 pd=3
xmlp low headroom VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=1 ad=1 ps=5 pd=5 $ skewed high against kicks on headroom
xmln low headroom VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.21 ad=0.21 ps=1.84 pd=1.84

* NOR of PD and low
xmgp1 gate_mid PD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=1 ad=1 ps=5 pd=5
xmgp2 BUFFER_PDB low gate_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=1 ad=1 ps=5 pd=5
xmgn1 BUFFER_PDB PD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.5 ad=0.5 ps=3 pd=3
xmgn2 BUFFER_PDB low VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.5 ad=0.5 ps=3 pd=3
xmip BUFFER_PD BUFFER_PDB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=1 ad=1 ps=5 pd=5
xmin BUFFER_PD BUFFER_PDB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.5 ad=0.5 ps=3 pd=3

.ends
