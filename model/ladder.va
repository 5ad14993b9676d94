// kastel-ladder channel, transfer at every code
`include "disciplines.vams"

module ladder_model(code, out);
inout code, out;
electrical code, out;

// reference and its source resistance
parameter real vref = 1.2;
parameter real rsource = 100 from [0:inf);
parameter real rstring = 150e3 from (0:inf);

// first string, tap fractions of the whole string with its R/8 foot (T32 = 1)
parameter real t0 = 0.125 / 32.125;
parameter real t1 = 1.125 / 32.125;
parameter real t2 = 2.125 / 32.125;
parameter real t3 = 3.125 / 32.125;
parameter real t4 = 4.125 / 32.125;
parameter real t5 = 5.125 / 32.125;
parameter real t6 = 6.125 / 32.125;
parameter real t7 = 7.125 / 32.125;
parameter real t8 = 8.125 / 32.125;
parameter real t9 = 9.125 / 32.125;
parameter real t10 = 10.125 / 32.125;
parameter real t11 = 11.125 / 32.125;
parameter real t12 = 12.125 / 32.125;
parameter real t13 = 13.125 / 32.125;
parameter real t14 = 14.125 / 32.125;
parameter real t15 = 15.125 / 32.125;
parameter real t16 = 16.125 / 32.125;
parameter real t17 = 17.125 / 32.125;
parameter real t18 = 18.125 / 32.125;
parameter real t19 = 19.125 / 32.125;
parameter real t20 = 20.125 / 32.125;
parameter real t21 = 21.125 / 32.125;
parameter real t22 = 22.125 / 32.125;
parameter real t23 = 23.125 / 32.125;
parameter real t24 = 24.125 / 32.125;
parameter real t25 = 25.125 / 32.125;
parameter real t26 = 26.125 / 32.125;
parameter real t27 = 27.125 / 32.125;
parameter real t28 = 28.125 / 32.125;
parameter real t29 = 29.125 / 32.125;
parameter real t30 = 30.125 / 32.125;
parameter real t31 = 31.125 / 32.125;

// second string, tap fractions from FA (F0 = 0, F32 = 1)
parameter real f1 = 1 / 32.0;
parameter real f2 = 2 / 32.0;
parameter real f3 = 3 / 32.0;
parameter real f4 = 4 / 32.0;
parameter real f5 = 5 / 32.0;
parameter real f6 = 6 / 32.0;
parameter real f7 = 7 / 32.0;
parameter real f8 = 8 / 32.0;
parameter real f9 = 9 / 32.0;
parameter real f10 = 10 / 32.0;
parameter real f11 = 11 / 32.0;
parameter real f12 = 12 / 32.0;
parameter real f13 = 13 / 32.0;
parameter real f14 = 14 / 32.0;
parameter real f15 = 15 / 32.0;
parameter real f16 = 16 / 32.0;
parameter real f17 = 17 / 32.0;
parameter real f18 = 18 / 32.0;
parameter real f19 = 19 / 32.0;
parameter real f20 = 20 / 32.0;
parameter real f21 = 21 / 32.0;
parameter real f22 = 22 / 32.0;
parameter real f23 = 23 / 32.0;
parameter real f24 = 24 / 32.0;
parameter real f25 = 25 / 32.0;
parameter real f26 = 26 / 32.0;
parameter real f27 = 27 / 32.0;
parameter real f28 = 28 / 32.0;
parameter real f29 = 29 / 32.0;
parameter real f30 = 30 / 32.0;
parameter real f31 = 31 / 32.0;

// buffers A, B and output
parameter real offset_a = 0;
parameter real gain_a = 0;
parameter real floor_a = 0 from [0:inf);
parameter real knee_a = 1e-4 from [0:inf);
parameter real tail_a = 0 from [0:inf);
parameter real tail_width_a = 0 from [0:inf);
parameter real offset_b = 0;
parameter real gain_b = 0;
parameter real floor_b = 0 from [0:inf);
parameter real knee_b = 1e-4 from [0:inf);
parameter real tail_b = 0 from [0:inf);
parameter real tail_width_b = 0 from [0:inf);
parameter real offset_o = 0;
parameter real gain_o = 0;
parameter real floor_o = 0 from [0:inf);
parameter real knee_o = 1e-4 from [0:inf);
parameter real tail_o = 0 from [0:inf);
parameter real tail_width_o = 0 from [0:inf);

analog function real tap1;
  input k;
  integer k;
  case (k)
    0: tap1 = t0;
    1: tap1 = t1;
    2: tap1 = t2;
    3: tap1 = t3;
    4: tap1 = t4;
    5: tap1 = t5;
    6: tap1 = t6;
    7: tap1 = t7;
    8: tap1 = t8;
    9: tap1 = t9;
    10: tap1 = t10;
    11: tap1 = t11;
    12: tap1 = t12;
    13: tap1 = t13;
    14: tap1 = t14;
    15: tap1 = t15;
    16: tap1 = t16;
    17: tap1 = t17;
    18: tap1 = t18;
    19: tap1 = t19;
    20: tap1 = t20;
    21: tap1 = t21;
    22: tap1 = t22;
    23: tap1 = t23;
    24: tap1 = t24;
    25: tap1 = t25;
    26: tap1 = t26;
    27: tap1 = t27;
    28: tap1 = t28;
    29: tap1 = t29;
    30: tap1 = t30;
    31: tap1 = t31;
    default: tap1 = 1;
  endcase
endfunction

analog function real tap2;
  input k;
  integer k;
  case (k)
    0: tap2 = 0;
    1: tap2 = f1;
    2: tap2 = f2;
    3: tap2 = f3;
    4: tap2 = f4;
    5: tap2 = f5;
    6: tap2 = f6;
    7: tap2 = f7;
    8: tap2 = f8;
    9: tap2 = f9;
    10: tap2 = f10;
    11: tap2 = f11;
    12: tap2 = f12;
    13: tap2 = f13;
    14: tap2 = f14;
    15: tap2 = f15;
    16: tap2 = f16;
    17: tap2 = f17;
    18: tap2 = f18;
    19: tap2 = f19;
    20: tap2 = f20;
    21: tap2 = f21;
    22: tap2 = f22;
    23: tap2 = f23;
    24: tap2 = f24;
    25: tap2 = f25;
    26: tap2 = f26;
    27: tap2 = f27;
    28: tap2 = f28;
    29: tap2 = f29;
    30: tap2 = f30;
    31: tap2 = f31;
    default: tap2 = 1;
  endcase
endfunction

// positive root of u - knee^2 / u = x
analog function real hyperbola;
  input x, knee;
  real x, knee;
  hyperbola = 0.5 * (x + sqrt(x * x + 4 * knee * knee));
endfunction

// unity-gain follower with its low-swing floor
// Near ground the output's rise u above the floor level solves
//   u - knee^2 / u - tail * ln(1 + tail_width / u) = lin - level,
// where the log term is the output NMOS in triode and the knee is the first stage running out of
// swing. Fixed-point passes solve it, each shrinking the error by a factor of at most
// tail / (2 knee), and stop once a pass moves u by less than a part in 1e9.
analog function real follow;
  input vin, offset, gain, level, knee, tail, tail_width;
  real vin, offset, gain, level, knee, tail, tail_width;
  real lin, rise, last;
  integer pass;
  begin
    lin = (1 + gain) * vin + offset;
    rise = hyperbola(lin - level, knee);
    last = 2 * rise;
    pass = 0;
    while (tail > 0 && knee > 0 && abs(rise - last) > 1e-9 * rise && pass < 40) begin
      last = rise;
      rise = hyperbola(lin - level + tail * ln(1 + tail_width / rise), knee);
      pass = pass + 1;
    end
    follow = level + rise;
  end
endfunction

integer n, coarse, fine, tap_a, tap_b, k;
real top, va, vb;

analog begin
  // code, rounded and clamped
  n = floor(min(max(V(code), 0), 1023) + 0.5);
  coarse = n / 32;
  fine = n % 32;

  // decoder: A on even taps, B on odd taps, fine code reversed on odd segments
  if (coarse % 2 == 0) begin
    tap_a = coarse;
    tap_b = coarse + 1;
    k = fine;
  end else begin
    tap_a = coarse + 1;
    tap_b = coarse;
    k = 32 - fine;
  end

  // coarse buffers on the first string
  top = vref * rstring / (rstring + rsource);
  va = follow(top * tap1(tap_a), offset_a, gain_a, floor_a, knee_a, tail_a, tail_width_a);
  vb = follow(top * tap1(tap_b), offset_b, gain_b, floor_b, knee_b, tail_b, tail_width_b);

  // second string and output buffer
  V(out) <+ follow(va + (vb - va) * tap2(k), offset_o, gain_o, floor_o, knee_o, tail_o, tail_width_o);
end

endmodule
