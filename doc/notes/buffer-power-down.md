# Buffer: power-down, wake and the output at power-on

In power-down each buffer has four switches: the mirror gate (IBIAS) and the output stage's gate
(stage1) go to VDDA, bias_n goes to VSSA, and a small NMOS pulls OUT to VSSA. A fifth device, in
`ladder_enable`, clamps the channel's OUT to VSSA from the logic rail while RUN is low. Three first
cuts failed before this arrangement.

## Idle current from bias_n

The first cut left bias_n to its diode. The node then decays only logarithmically, and the folding
sinks copy that discharge from VDDA through the mirror load, so the channel drew 204 nA at tt 25 us
into power-down (`idd_pd_na`, `signoff sim signoff/ladder.toml powerdown --corner tt` on the work tree
of 2026-12-21). With bias_n pulled down it drew 21 nA, nearly all of it the buffers' nodes relaxing.

## Overshoot on wake

The plan pulls the output stage's gate to VSSA. On a wake from reset at ss_cold, OUT then rose to
2.3 V at code 0 and came back after about 5 us (settling bench, same day). The sinks are back within
0.4 us of PD falling, so the output load returns at once, but bias_n needs several microseconds to
charge its 18 pF of sink gate. Until then nothing pulls stage1 up, the output NMOS stays off and the
load charges OUT towards VDDA. With stage1 held at VDDA instead, the output NMOS holds OUT at VSSA
(3.4 ohm at ss_cold) until the first stage is biased, and OUT then rises to its code like any step.
The wake at code 1023 and ss_cold became 10.9 us, with no overshoot.

## OUT while VDDA ramps

With EN low and code 1023 registered, a 10 us VDDA ramp lifted OUT by 30.5 mV at tt, then by
37.7 mV (negative) at ss_cold once OUT's own switch was back (`poweron` bench, same day). Two causes
stack up.

- Below about 1 V of VDDA no power-down switch conducts, and OUT follows VDDA by about 1 % through the
  output load's drain junction and overlap. When stage1 finally rises, the output NMOS's gate overlap
  kicks OUT by another 20 to 30 mV.
- With VDDA at 0 and VDDL present, the outputs of buffers A and B float to about 0.48 V by leakage, and
  the second string and the fine tree carry that level to the output buffer's input. When PD comes up,
  the switches discharge them, and the input pair's 4000 um2 gate drags the floating tail and its
  n-well, and OUT with them, below ground.

A switch on the tail and a capacitor that makes PD follow VDDA from 0 V cut the peak to 12 mV at
ss_cold, but any switch on VDDA's side acts only near a threshold of VDDA. The clamp in
`ladder_enable` sits on the logic rail instead: an NMOS from OUT to VSSA with its gate on the
inverted RUN, which is at VDDL whenever RUN is low and VDDL is present. It holds OUT from the start of
the ramp, and the peaks fell to 3.7 mV at ss_cold, 1.3 mV at tt and 0.37 mV at ff_hot, and to 0.27 mV
on the 1 ms ramp at ss_cold. The tail switch and the PD capacitor were then left out. With VDDL
missing the clamp is off, and the buffers' switches hold OUT on a VDDA that is already up.

The folding sinks were later stacked for the offset, with a stronger bias_n branch (see
`doc/notes/buffer-offset.md`). The wake at code 1023 and ss_cold was then 9.9 us.

## A second glitch on wake

The wake plot of the CI run of commit 21cbcd6 showed OUT jumping to 0.25 to 0.75 V in the first
microsecond of a wake at code 1023 before it fell back and rose to its level. The settling bench's
wake from reset showed the same at code 0: 258 mV at ss_hot, 142 mV at sf_hot_low, 60 mV at
sf_hot_high and 43 mV at ff_hot. Neither row saw it, because the wake's overshoot row compares with
the level at code 1023. As PD falls, the cascode bias comes up within nanoseconds and the output
stage's gate, held at VDDA, shares its charge with the folding nodes, which sit at 0 V with the
Miller capacitor on one of them. The gate collapses, the output device turns off, and the load, back
at full current, lifts OUT until the sinks are biased. With the folding nodes pulled to VDDA in
power-down, the cascodes stay off until the sinks pull the nodes down, and OUT stays within 0.2 mV of
VSSA until the loop takes over (settling bench at ss_hot and sf_hot_low, powerdown bench at ss_cold
and ss_hot, work tree of 2026-12-21). The sinks must now discharge the Miller capacitor from VDDA, so
the wake at code 1023 grew to 15.4 us at ss_cold and 11.5 us at tt. The power-down bench's EN now
falls at 25 us, so that the wake from the reset at the start of the run has settled before it.
