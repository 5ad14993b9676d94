# Switch trees layout

`layout/trees.tcl` draws `ladder_tree_a`, `ladder_tree_b` and `ladder_tree_f` in Magic with the kit's
`sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt` generators. One procedure draws a tree
from its list of inputs and its list of selects: a full binary tree over the largest power of two, and
for 17 or 33 inputs a top mux that picks the last input (T32 or F32) against the full tree's output,
as the schematics do. `make layout-trees` runs it and writes `build/layout/ladder_tree_a.gds`,
`ladder_tree_b.gds` and `ladder_tree_f.gds`.

## Floorplan

The first level of a tree fills the left column, one mux a slot. Every level above it shares the
second column: a mux sits halfway up between its two children, and the positions that gives at
levels 1 and up never coincide, so those levels interleave in the order of an in-order walk of the
tree. An inner node leaves its mux on a metal2 track, runs one metal1 jog in the channel right of its
column and enters its parent on another metal2 track. The first channel needs one jog track, and the
second one track a level, since the jogs of one level never overlap. The top mux of tree A or F sits
in a third column at the height of the full tree's root, so the root's output is a 1.3 um jog. The
longest jog is the one into the full tree's root, about 20 um of metal1 in tree F and 10 um in trees
A and B.

A column holds, from left to right, a p+ substrate tap strip (VSSA), the two NMOS, the VDDL n-well
with the two PMOS, and an n+ tap strip (VDDL). Every mux has both NMOS at 4/0.15 and both PMOS as two
fingers of 4/0.35, which LVS merges into the schematic's 8 um device. The S gates are strapped on
metal1 above the devices and the SB gates below them, and each strap rises to its level's select line
on metal3. Each column carries the S and SB lines of its levels, and the select inverters of those
levels stand in rows at its foot, in the same well and substrate strips.

Inputs enter on the left edge on metal2 in tap order from the bottom, with the odd input (T32, F32)
on a metal2 track over the top of the columns and down the top mux's jog track. The selects leave the
bottom edge on metal3 and the output leaves the right edge on metal2. VSSA is a tap rail along the
bottom that all VSSA strips stand on, and VDDL a metal1 rail along the top that all n-tap straps
reach. No DC current flows in a tree, so the rails and straps are sized for nothing but ties.

| Cell | Inputs | Levels | Size | Area |
|---|---|---|---|---|
| `ladder_tree_a` | 17 | 5 | 33.1 x 53.1 um | 1,762 um2 |
| `ladder_tree_b` | 16 | 4 | 22.1 x 53.1 um | 1,176 um2 |
| `ladder_tree_f` | 33 | 6 | 33.9 x 99.5 um | 3,377 um2 |

The first cut gave each level a column of its own (2,570, 2,065 and 5,758 um2), which left the upper
columns nearly empty. Folding the upper levels took 31 to 43 % off the areas with the same jogs.

## Extraction

The schematics' estimated wire capacitors are gone. The capacitance-only extraction gives each inner
node 12 to 16 fF of wiring and each output 6.5 to 7 fF, against the 2 fF and 10 fF that the estimates
carried. Of the worst node, n4_1 of tree F, 8.6 fF is coupling to the other terminals of the two
muxes it joins, 2.2 fF goes to VDDL and VSSA, 2.5 fF to the select lines overhead and 1.2 fF to F32,
whose jog track runs beside its own. Behind a path of 16 kohm, 16 fF is 0.26 ns, nothing beside the
3 to 7 pF of buffer input that the path drives.

| Cell | Wiring in all | Output | Worst inner node | MOS extracted | MOS in the schematic |
|---|---|---|---|---|---|
| `ladder_tree_a` | 376 fF | 6.5 fF | 13.9 fF (n3_1) | 106 | 74 |
| `ladder_tree_b` | 310 fF | 7.0 fF | 13.6 fF (n3_1) | 98 | 68 |
| `ladder_tree_f` | 758 fF | 6.5 fF | 15.8 fF (n4_1) | 204 | 140 |

The extracted netlists hold one device a PMOS finger, 32 more in tree A, 30 in B and 64 in F.

## Path resistance

`benches/trees_alone.sp` holds each tree at one code with all inputs on one level, steps the level
from 0 to 1.2 V by 25 mV, and takes the selected path's resistance from +-1 uA into the output. The
first cut stepped through all 33 codes, which took 89 s a run in CI. Every path through a tree's full
depth passes the same gates at the same voltages, so the bench now runs code 0 and code 32 (the odd
inputs' short paths) only, about 5 s a run, and its worst path differs from the all-code figure by at
most 0.04 % (ff_hot) on commit c550283. The
first string's taps span 0 to 1.2 V, and buffers A and B put the same span on the second string. The
row `trees_path_resistance` in `signoff/trees.toml` holds the worst path of the three trees to 28.6
kohm, which is 0.2 us over 7 pF of input pair, the settling budget of a tree path.

From `signoff run signoff/trees.toml -j 2` on commit 540a8da, extracted layouts, kohm (the same to
four digits on the first cut's layouts, since the extraction adds capacitance only):

| Tree | tt | ss_cold | ss_hot | ff_hot | sf_hot_low | sf_hot_high |
|---|---|---|---|---|---|---|
| F | 6.03 | 16.52 | 10.49 | 3.26 | 8.65 | 3.99 |
| A | 5.02 | 13.78 | 8.75 | 2.72 | 7.21 | 3.32 |
| B | 4.02 | 11.04 | 7.00 | 2.18 | 5.77 | 2.66 |

The schematic gives 16.19 kohm for tree F at ss_cold on the same bench (`signoff sim ... --schematic`).
The drawn PMOS are two 4 um fingers where the schematic has one 8 um device. That is the only
difference between the devices of the two netlists, so we put the 2 % higher extracted path down to
it. The datasheet's 16.0 kohm came from the tree bench's 50 mV steps, which step over part of the
peak near 0.85 V.

## Results

From the same run:

| Check | Result |
|---|---|
| DRC, kit KLayout deck and Magic full rules | no violation in any of the three cells |
| LVS | all three match, with the schematics' port order |
| pex | capacitance only, as above |
| `trees_path_resistance`, six corners | 16.52 kohm worst, tree F at ss_cold, limit 28.6 |

## Problems met

- **VDDL straps open from the rail.** The first LVS run found each n-well as a net of its own with one
  inverter source on it. The n-tap strip's metal1 stops 0.2 um inside the strip, and the strap up to
  the VDDL rail started at the strip's end, so a 0.2 um gap was left in every column. The strap now
  starts 0.4 um inside the strip.
- **Via1 enclosure.** Magic wants metal1 and metal2 0.03 um past via1's metal on two opposite sides.
  The generator's source and drain straps are 0.23 um wide, under a 0.26 um via, so every via1 now
  carries its own metal1 pad along the strap and metal2 pad along the track. On a gate strap the pad
  came within 0.13 um of a PMOS source strap, so the select vias there use the strap itself.
- **One Magic session for three cells.** After `cellname rename` there is no cell to `edit`, and an
  `edit` after `load` of the second cell left the first as the edit cell, so every placement went to
  the wrong cell. The script now relies on `load` alone, which makes the new cell the edit cell.
- **The corner supply reaches nothing.** The trees run from VDDL alone, so the row gives signoff the
  reason that its deck never uses `{vdd}`. A row's `cell` names one cell only, so the row over three
  trees names none. Its bench instantiates all three, and signoff counts each as measured.
