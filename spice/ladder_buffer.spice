* ladder_buffer
.subckt ladder_buffer INP INN OUT IBIAS VDDA VSSA PD PDB

* bias from the sink current at IBIAS
xmpb IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ mirror unit, Vdsat near 0.2 V for tail headroom
xmpt tail IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ two units, 10 uA tail
xmpl OUT IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 as=14.5 ad=14.5 ps=100.6 pd=100.6 $ 5 units, margin at sf_hot and no rising overshoot with 14 pF
xmpn bias_n IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=18 l=2 as=5.22 ad=5.22 ps=36.6 pd=36.6 $ 1.8 units, charges the sink gates within the wake
xmpnc bias_ncasc IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 as=1.45 ad=1.45 ps=10.6 pd=10.6 $ half unit
xmnb bias_n bias_n nb VSSA sky130_fd_pr__nfet_g5v0d10v5 w=90 l=20 as=26.1 ad=26.1 ps=180.6 pd=180.6 $ three quarters of a folding sink, sinks 20 % above the tail
xmnbs nb bias_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=90 l=20 as=26.1 ad=26.1 ps=180.6 pd=180.6
xmnbc bias_ncasc bias_ncasc VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=3 l=8 as=0.87 ad=0.87 ps=6.6 pd=6.6 $ long diode, folding nodes at 0.22 to 0.32 V
xmnpc bias_pcasc bias_n npc VSSA sky130_fd_pr__nfet_g5v0d10v5 w=30 l=20 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ quarter of a folding sink
xmnpcs npc bias_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=30 l=20 as=8.7 ad=8.7 ps=60.6 pd=60.6
xmpbc bias_pcasc bias_pcasc VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ long diode, loads 0.15 V above Vdsat

* input pair
* The pair bulk is tied to the tail in its own n-well. With the body at VDDA the raised |Vt|
* would leave the tail source in triode at 1.2 V input in ss_cold.
* The pair is wide for weak inversion, so that its gm outweighs the sinks and the mirror load in
* the offset. A longer pair would lower its own share further, but its gate on the tree resistance
* costs phase margin (57.5 deg for buffer A at ff_hot with L 5).
xm1 fold_left INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=4 as=290 ad=290 ps=2000.6 pd=2000.6 $ 4000 um2, 0.27 mV rms for the pair
xm2 fold_right INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=4 as=290 ad=290 ps=2000.6 pd=2000.6 $ 4000 um2, 0.27 mV rms for the pair

* folding sinks and cascodes
* Each sink is two L=20 devices in series, the kit's longest, which halves its share of the offset at
* the same current. A single wider device gains nothing, since its gm rises as its mismatch falls.
* The sinks carry 20 % more than the tail. With equal currents a full-scale rising step left the
* slewing side's folding node at the tail for about 0.8 us, and the wide pair then overshot by 40 mV.
xmn1 fold_left bias_n n1 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=120 l=20 as=34.8 ad=34.8 ps=240.6 pd=240.6 $ two in series, half the pair gm
xmn1s n1 bias_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=120 l=20 as=34.8 ad=34.8 ps=240.6 pd=240.6
xmn2 fold_right bias_n n2 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=120 l=20 as=34.8 ad=34.8 ps=240.6 pd=240.6 $ two in series, half the pair gm
xmn2s n2 bias_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=120 l=20 as=34.8 ad=34.8 ps=240.6 pd=240.6
xmnc1 mirror bias_ncasc fold_left VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ weak inversion, fits under the 0.51 V output gate at ff_hot
xmnc2 stage1 bias_ncasc fold_right VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ weak inversion, fits under the 0.51 V output gate at ff_hot

* cascoded mirror load
xmp3 load_left mirror VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ long for mirror matching
xmp4 load_right mirror VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ long for mirror matching
xmpc3 mirror bias_pcasc load_left VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ low Vdsat for gate drive at code 0
xmpc4 stage1 bias_pcasc load_right VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ low Vdsat for gate drive at code 0

* output stage
xmo OUT stage1 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 as=174 ad=174 ps=1200.6 pd=1200.6 $ W/L 1200, weak inversion at code 0, where a wider device only adds gate capacitance

* compensation
* The Miller capacitor returns to the cascode source, not to the output stage's gate. Near code 0 the
* output NMOS is in triode and holds OUT near AC ground, and a capacitor on the gate would then load
* the slow code-0 loop with its full value. On the cascode source it leaves only the gate there.
* Keep the series resistor small. At 4 kohm the small-signal margin rose further, but a rising step at
* ss_cold overshot by 42 mV and rang for several microseconds.
xrc fold_right miller VSSA sky130_fd_pr__res_high_po_0p69 l=3 $ about 1.5 kohm (1.75 kohm overshot by 17 to 26 mV at ss_cold)
xcc miller OUT sky130_fd_pr__cap_mim_m3_1 w=83.5 l=83.5 $ 14 pF against the wide pair's gm, 62 deg for buffer A at sf_hot

* power-down
* The mirror gate goes to VDDA, so the tail, the mirror branches and the output load all stop. The
* output stage's gate goes to VDDA as well, so the output device holds OUT at VSSA. With that gate
* pulled to VSSA instead, the load came back within 0.3 us of a wake while the folding sinks were
* still off, and OUT overshot to 2.3 V at code 0 (ss_cold).
* The folding nodes go to VDDA. Left low, they took the output stage's gate charge through the
* cascodes as soon as PD fell, the output device turned off while the load came back, and OUT jumped
* by up to 258 mV on a wake at code 0 (ss_hot). High, they keep the cascodes off until the sinks are
* biased.
* OUT's own switch holds it while VDDA ramps up with the channel powered down. PD follows VDDA from
* below 1 V, before the stage's gate can rise and kick OUT through the output device's overlap.
* bias_n is pulled down. Left to its diode it decays only logarithmically, and the folding sinks copy
* that discharge from VDDA through the mirror load, about 200 nA after 25 us at typical.
xpdm IBIAS PDB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
xpds stage1 PDB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xpdfl fold_left PDB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xpdfr fold_right PDB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xpdo OUT PD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.6 pd=8.6
xpdn bias_n PD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
.ends
