# Enable: PDB rose during a slow VDDA ramp in power-down

The first cut held the power-down node x at VDDA during a ramp with a MIM capacitor from x to VDDA alone. It passed the 10 us ramp, but on a 1 ms ramp at ff_hot with the capacitor left out PDB rose to 1.5 V, and with 35 or 70 fF fitted a 10 ms ramp still lifted PDB to 1.35 V, with VDDL present or missing. The run pull-down (two NMOS of W=2 L=0.5 in series) leaks more at 85 C than the diode and gated PMOS of the stack conduct below about 1.4 V of VDDA. So x sat near 0 and the first inverter drove PDB up with the rail. On a slow ramp the displacement current through the capacitor is far below that leakage.

Two changes fix it. An inverter on VDDL and an NMOS follower from VDDA (gate on the inverted RUN) pull x up to VDDA, or to VDDL less a threshold, as soon as RUN is low with VDDL present. The run pull-down was cut to W=1 L=1 per device, with the keeper lengthened to L=16 to match, so that with VDDL missing the 35 fF capacitor and the stack outrun its leakage. On a 10 ms ramp at ff_hot PDB now peaks at 1.7 mV with VDDL present and 2.1 mV with VDDL missing. Without the capacitor the VDDL-missing case reaches 1.07 V, and with 18 fF it reaches 9 mV. The capacitor slows the assertion after EN falls at ss_cold from 277 ns to 916 ns.

The follower's drain first sat on VDDL. With VDDA held at 0 and VDDL present it drove x above VDDA and fed 12 uA from VDDL into VDDA through the n-well junctions on x, so the drain moved to VDDA.
