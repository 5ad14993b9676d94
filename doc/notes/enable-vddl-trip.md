# Enable: VDDL level at which power-down asserts

Power-down is meant to assert once VDDL falls below about 1 V. With RUN following VDDL down (EN and RST_N high), it asserts at 0.52 to 0.84 V in `benches/enable_slow.sp`, lowest at sf_hot and 3.0 V, highest at ss_cold and 3.6 V. The trip is where the run pull-down, two NMOS gated by RUN and VDDL, falls to the current of the PMOS stack. That stack must leak at most a few nA with VDDA - RUN at 1.98 V (3.6 V against 1.62 V), so at VDDA - VDDL near 2.2 V it still carries only nA, and the NMOS pair has to be in weak inversion before it loses. No enhancement-only circuit referred to VDDA can tell 1.98 V (run) from 2.0 V (VDDL at 1.0 V, VDDA at 3.0 V).

Between about 0.5 V and 1 V of VDDL the channel therefore stays in the run state. The tree PMOS n-wells then sit up to 0.7 V below the top taps, so their junctions can conduct during a slow brown-out, though not once VDDL has gone.
