kastel-ladder second string across one coarse step
* The string alone, drawn and extracted, between two ideal levels one first-string unit apart near
* mid-scale, where it hangs between buffers A and B.
vlow f0 0 0.6
vhigh f32 0 {0.6 + vref / 32}
xstring2 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24
+ f25 f26 f27 f28 f29 f30 f31 f32 0 ladder_string2

.control
op
set numdgt=12
print v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15) v(f16) v(f17) v(f18) v(f19) v(f20) v(f21) v(f22) v(f23) v(f24) v(f25) v(f26) v(f27) v(f28) v(f29) v(f30) v(f31) v(f32) > string2.taps
let string_ua = -i(vhigh)/1u
print string_ua
.endc
.end
