# Decoder through the stock flow

The segment decoder (`rtl/ladder_decoder.sv`) is placed and routed on sky130hd by the unmodified
OpenROAD-flow-scripts Makefile, with the design's settings in `flow/config.mk` and its constraints in
`flow/constraint.sdc`. `flow/run.sh [WORK]` is started from the project's root and runs the whole flow
(synthesis to the final report and GDS) into WORK, `build/flow` by default. The bench `flow` of
`signoff/ladder.toml` runs `python3 -m ladder.flow`, which calls the script into its own run folder
and reads three figures from the flow's final reports.

## Constraints

| Item | Setting |
|---|---|
| Clock | `clk`, 20 ns |
| Input delay | 6 ns (30 % of the period) on `code` and `rst_n` |
| Output delay | 6 ns on `sel_a`, `sel_b` and `sel_f` |
| Derate | 0.95 early, 1.05 late, on cells and nets |
| Slow corner | `sky130_fd_sc_hd__ss_100C_1v60` |
| Fast corner | `sky130_fd_sc_hd__ff_n40C_1v95` |
| Hold repair margin | 0.1 ns |

The derate sits in the SDC, so every stage reads it, and it is still in the final SDC that the flow
writes. Port delays count from the mean clock arrival at the registers, as the sign-off command
times them. Before the clock tree exists the SDC gives them against `clk` alone. After it, the same
lines add a reference pin on the register nearest the mean arrival at each corner.

The reset is asynchronous and is constrained like the other inputs. The flow then times its recovery
and removal checks at both corners, and nothing in the results asks for a different treatment.

## Flow settings

SystemVerilog is read through the flow's own slang front end (`SYNTH_HDL_FRONTEND = slang`). The flow
takes the period that it gives ABC from the SDC in ns but passes it on as ps, so
`ABC_CLOCK_PERIOD_IN_PS` is set to 20000.

The CTS stage's own timing repair is switched off (`SKIP_CTS_REPAIR_TIMING`). In its place
`flow/post_cts.tcl` marks the tree as built, reads the SDC again so that the port delays take their
reference pin, repairs setup and hold at both corners, and legalises the placement. The CTS stage
has dropped `SDC_FILE` by then, so the path reaches the hook as `LADDER_SDC`.

The die is 60 x 60 um with the core on the site grid inside a 5 um margin, which leaves room for
the kit's met4 and met5 straps. Detailed routing uses `OR_SEED = 7`, and every tool gets two
threads. Two runs into different folders gave identical DEF files. The flow's own `make lvs` is not
used.

## Figures

The reader takes the worst slack of all paths listed under the final report's max and min
`report_checks` sections. OpenSTA lists the worst path of each path group over both corners there,
so recovery and removal on `rst_n` count as setup and hold. It also checks that the final session
read both corners' Liberty. Route violations are the entries of the detailed router's report, and
must agree with the last count in the route log.

| Figure | Value | Worst path |
|---|---|---|
| `setup_slack_ns` | 10.83 | `code_q[5]` to `sel_a[3]`, slow |
| `hold_slack_ns` | 5.77 | removal from `rst_n` at `code_q[9]`, slow |
| `route_violations` | 0 | |

These are from the CI run of commit 6a0d070, where the flow took 83 s of wall time and 94 s of CPU
time (81 s user, 12 s system). The same figures came from `signoff sim signoff/ladder.toml flow` on
the flow files before they were committed. The routed block has 84 instances over 728 um2 (30 % of the core),
among them 10 registers, 3 clock buffers and 26 port buffers.

Two limits of these figures are worth knowing. The flow's final timing uses one extraction with the
kit's nominal rules for both corners, where sign-off would pair the slow corner with maximum RC and
the fast one with minimum RC. The SDC also sets no driving cell or load on the ports. The margins are
large, so neither is expected to matter here.
