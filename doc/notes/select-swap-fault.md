# Swapped fine select buffers

The planted fault `select_sf_swap` crosses the outputs of the kit buffers that drive SF3 and SF4 in
`ladder_logic`. Fine taps 8 to 15 then trade places with 16 to 23. Each was run once at typical on a
patched copy of the tree on 2026-12-21, with the drawn first string:

| Bench | Figure | Clean | With the swap |
|---|---|---|---|
| `function` | `step_min_lsb` | 0.986 LSB | -14.9 LSB (codes 207 to 208) |
| `function` | `error_lsb` | 3.82 LSB | 10.8 LSB, still inside its 14 LSB bound |
| `linearity`, no mismatch | `dnl_min_lsb` | -0.003 LSB | -16.0 LSB (code 1009) |
| `linearity`, no mismatch | `inl_abs_max_lsb` | 0.045 LSB | 8.04 LSB |

The function bench's error alone would have passed the swap, because its worst code sits 8 LSB off
and the zero error adds 4. The smallest-step figure catches it at the 15-16 carry of segment 6, and
the sign-off run holds that figure at the DNL limit (`function_step_typical`), which is the row that
the fault entry names. The linearity bench, which co-simulates the same logic, fails as well.
