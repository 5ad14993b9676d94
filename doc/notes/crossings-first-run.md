# Crossing corners: first run over every block

The four locked corners pair slow transistors with high passives, cold with low supply, and fast with
hot and high supply. The crossings that they leave out are held in `crossings/ladder.toml`, which
includes `signoff/ladder.toml` and adds seven corners. It sits outside `signoff/`, so CI never runs
it, and `make crossings` runs each block's shortest bench once at each of them.

| Corner | Process | VDDA | VDDL | Temperature | Passives |
|---|---|---|---|---|---|
| `ff_cold` | ff | 3.6 V | 1.98 V | -20 C | low |
| `ff_cold_low` | ff | 3.0 V | 1.62 V | -20 C | low |
| `ff_hot_low` | ff | 3.0 V | 1.62 V | 85 C | low |
| `ss_cold_rclow` | ss | 3.0 V | 1.62 V | -20 C | low |
| `ss_hot_rclow` | ss | 3.0 V | 1.62 V | 85 C | low |
| `ff_cold_rchigh` | ff | 3.6 V | 1.98 V | -20 C | high |
| `ff_hot_rchigh` | ff | 3.6 V | 1.98 V | 85 C | high |

The passive crossings keep the supplies of their process corner and are run at both ends of the
temperature range. A `--at` on a locked corner could give the supply and temperature crossings, but
not the passives, which come from the kit's model sections, so a configuration was needed.

## Which bench a block gets

We timed every block bench at tt on 2026-12-21. The shortest of each block are `bias_psrr` (2.1 s of
CPU against 2.3 s for the start-up bench), `buffer_psrr` (1.2 s, against 1.7 s for `buffer_loop` and
4 s for `buffer_step`), `tree` (the trees' only bench, 103 s at tt) and `string` (2.8 s). The tree
bench slows down at the fast and cold crossings, where the operating points along its sweeps fall
back to gmin stepping on the nearly floating nodes between off switches. It took 6 to 12 minutes a
corner there against 1.3 to 2.2 minutes elsewhere, and the whole `make crossings` took 35 CPU
minutes. KLU made the cold runs far slower still and is not used.

The shortest bench of the bias and of the buffer are small-signal ones, and they would not see a
start-up failure or a large-signal problem. Because the buffer's compensation had just changed, we
also ran `bias`, `buffer_step` and the channel's `settling` bench once at each crossing, by hand. They
are not part of `make crossings`.

## Result

No block stopped working and no figure came near a limit of the specification. The crossings widen
the range of the bias current to 3.85 uA (`ff_cold_rchigh`) and 7.87 uA (`ss_hot_rclow`), against
3.91 to 7.74 uA over the four corners, and the channel still settles in 2.88 us at most. The worst
tree path stays at the 16.0 kohm of ss_cold and the worst leakage (6.88 nA at `ff_hot_low`) within
1 % of that of ff_hot, because the trees see only the process, the logic rail and the temperature.
The figures are in the datasheet's section on crossing corners. No crossing needs a corner or a
row of its own.
