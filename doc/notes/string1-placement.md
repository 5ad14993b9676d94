# First string placement

The 32 string units share a 5 x 8 array with the foot, which fills the middle row (row 2). Unit k goes
to the place in the table of `layout/string1.tcl`, and the script writes the result, with the pitch,
to `build/layout/string1_placement.txt`.

## What the order must do

Under a linear gradient the error at tap k against the endpoint fit is, to first order,
`UNIT * g * D(k)`, where g is the relative change of a unit per pitch, UNIT is one unit in LSB
(1024 / 32.125 = 31.9, with the foot at an eighth of a unit), and `D(k)` is the sum of the positions
of units 0 to k-1, measured in pitches from the array centre, less k/32 of the sum over all 32. A good
order keeps `D` small at every tap along both axes. With rows at -2, -1, +1 and +2 pitches and columns
at ±0.5 to ±3.5, a step of 2 rows or 3.5 columns is unavoidable, so `D` can come no closer than 1 row
and 2 columns (half a step, rounded to the half-pitch grid). An even side puts no unit on the centre,
so it can never be zero everywhere.

## The order

The drawn order holds `D` within 1 row and 2 columns at every tap. Every unit is on another row and
another column than the one before it, and 27 of the 31 steps lie on a diagonal of the array (counting
diagonals that wrap round the side). A path that steps only on diagonals keeps the colour of a
checkerboard, because the columns wrap by 8, and so reaches only 16 of the 32 places. The order was
found by a depth-first search, run while drawing and not kept in the project, over orders within those
bounds that change row and column at every step. It found none with three or fewer steps off the
diagonals, and the first with four is the one drawn.

## Placement check

`python3 -m ladder.placement build/layout/string1_placement.txt` (run by `make layout`) reads the
placement, applies a gradient of 0.1 % of a unit per pitch along x and along y, and compares the drawn
order with a plain row order over the same places (rows from the bottom, columns from the left). It
refuses a result of zero. Run of 2026-12-21 on the layout described here:

| Gradient, 0.1 % per pitch | Drawn order | Row order | Ratio |
|---|---|---|---|
| along x (columns, 3.33 um) | 0.0638 LSB at T16 | 0.255 LSB at T12 | 4.0 |
| along y (rows, 50.16 um) | 0.0319 LSB at T12 | 0.765 LSB at T16 | 24 |

A row pitch is 15 times a column pitch, so for one gradient in %/um the y figure matters more. At
0.1 % per 50 um the drawn order leaves 0.032 LSB, where a row order would leave 0.77 LSB.

## Attempts

Orders tried before the drawn one, with the worst `D` along y and x in pitches:

| Order | y | x |
|---|---|---|
| Plain rows | 24 | 8 |
| Wrapped diagonals of slope -1, four units each, rows in the cycle 1, 4, 0, 3 | 1 | 6 |
| Wrapped diagonals of slope 3 or 5 (best of the affine rules `column = a k + b (k div 4) + ...`) | 1 | 3.5 |
| Pairs mirrored through the centre (any pair order, since D after the first of a pair is its position) | 2 | 3.5 |
| Drawn order | 1 | 2 |

The affine rules are the simplest to state but leave almost twice the x residual, so the layout keeps
the order as a table.
