# Bias: power-down and wake

In power-down (PD at VDDA, PDB at VSSA) six small switches take every bias line to the rail that turns its devices off: vbp and vcp to VDDA, vbn, vcn and vbs to VSSA, and the start-up node s to VSSA. With vcn low the trickle chain is fully on, so a seventh switch in series cuts it, and no trickle current flows. This is the zero-current state of the beta multiplier, so when PD falls the start-up circuit restarts the core exactly as after a rail ramp and no state is carried across power-down.

The series switch first sat above the chain, at VDDA. In power-down the chain's nodes then floated down to about 1.3 V, where the chain PMOS sat at their threshold with the body effect, held only by the switch's leakage. We moved the switch below the chain, where the chain's nodes are held at VDDA by the chain itself. The switch is much stronger than the chain, so it drops little at a low rail. On a 1 ms ramp at ss_cold the start-up figure is 543.04 us with and without it.

## Results

`benches/bias.sp` holds PD high from 60 to 80 us with 1 ns edges and ends at 110 us. The supply current is that of the cell alone at the end of the window. The wake is the last entry of IBA into 2 % of its final value after PD falls, and the sink change is the largest of the three against the values before power-down.

| Corner | Cell current in power-down (nA) | Largest sink pin current in power-down (nA) | Wake (us) | Sink change (%) |
|---|---|---|---|---|
| tt | 0.179 | 0.303 | 0.30 | 3e-6 |
| ss_cold | 0.111 | 0.305 | 0.39 | 1e-5 |
| ss_hot | 0.107 | 0.210 | 0.36 | 4e-6 |
| ff_hot | 0.180 | 0.238 | 0.23 | 6e-6 |
| sf_hot_low | 0.107 | 0.214 | 0.27 | 1e-6 |
| sf_hot_high | 0.115 | 0.215 | 0.23 | 1e-6 |

The wake is short because the chain's nodes sit at VDDA in power-down and share their charge with s as soon as PD falls, after which the trickle finishes the job. The time step is at most 50 ns, so the wake figure is good to about 0.04 us.

## Stack nodes at power-down entry

The nodes between two devices that power-down turns off (p1, p2, p3, p5 under the PMOS mirrors, n1, n2, n4, r5 and the sink sources) are not switched. At entry the cascode gates' edges kick them past the rails by up to 0.46 V (p1 above VDDA at ss_cold) and 0.3 V (the sink sources below VSSA), and they relax through junction and subthreshold leakage over about 1 ms. None of them drives a gate. Their relaxation is included in the figures above, so a 20 us window reads high. With a 1 ms window the cell draws 0.025 nA at ss_cold, 0.028 nA at tt, 0.052 nA at ff_hot and 0.068 nA at sf_hot_high, and the sink pins 0.005 to 0.015 nA.

## Run state

The sink currents move by at most 0.001 % and the rejection at tt is unchanged (77.975 dB, 5.39 nA/V). The start-up after the 10 us ramp moves by -0.05 to +0.14 % at the bench's 50 ns step, and by +0.12 % (tt) and +0.19 % (sf_hot_low) at a 5 ns step. The core fires abruptly during the ramp, and the switches' capacitance moves the firing point by about 4 mV of rail. This is less than the figure's own sensitivity to the time step (0.6 % between a 20 ns and a 50 ns step at tt).
