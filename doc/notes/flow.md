# Control through the OpenROAD flow

The tracking control (rtl/rovtrack_ctrl.sv) is built by the stock OpenROAD-flow-scripts flow for ihp-sg13g2, from the RTL to a routed layout with OpenRCX parasitics, at the 2 MHz clock. `sh flow/run.sh` (or `make flow`) runs it, and the command bench `flow` in signoff/rovtrack.toml runs the same script. Nothing of ORFS is copied into the repository. The script calls the ORFS Makefile in $FLOW_HOME with our own design configuration, and every file of the run goes to the work folder ($SIGNOFF_DIR under signoff, else build/flow). The results of an earlier run are removed first, so every step is built again from the RTL.

## Setup

| file | contents |
|---|---|
| flow/config.mk | design configuration for ORFS: slang front end, the slow and fast Liberty corners, floorplan, clock tree and repair settings |
| flow/constraint.sdc | 500 ns clock, port delays, the bound on the asynchronous inputs, 5% derate |
| flow/tracks.tcl, flow/fastroute.tcl | routing tracks and global-route layer adjustment |
| flow/corner_timing.tcl | slack of each corner, run by the flow after its final report |
| flow/run.sh | the run, then the figures |
| flow/reports.py | reads the figures from the flow's reports |

The main settings are:

- `CORNERS = slow fast` with sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, so placement, clock-tree and hold repair see both corners. Synthesis maps on the typical Liberty.
- `set_timing_derate -early 0.95` and `-late 1.05`, on cells and nets, in the SDC, which the flow carries to 6_final.sdc.
- Synchronous inputs and every output get 100 ns (a fifth of the period) against clk. The comparator bits (cmp_hi, cmp_lo) and rst_n have no clock, so they get a zero input delay, a `set_max_delay -ignore_clock_latency` of 100 ns and no hold check.
- `CTS_CLUSTER_SIZE = 8` and `CTS_BUF_DISTANCE = 50`, because Liberty's fanout limit of 8 holds on the clock tree too. `HOLD_SLACK_MARGIN = 0.1` ns.
- Tracks at 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, with a global-route adjustment of 0.3, since the platform's tracks miss the cells' grid.
- Fill cells sg13g2_fill_1 and sg13g2_fill_2 only, no decap.
- `ABC_CLOCK_PERIOD_IN_PS = 500000`. The platform takes abc's period from a literal `-period` in the SDC, and ours names it through a variable.
- One OpenROAD thread (`NUM_CORES=1`), and the tools get a private HOME in the work folder, so the run passes with an empty HOME.

After `finish` the script also runs the flow's `drc` target, the KLayout deck sg13g2_minimal.lydrc on 6_final.gds.

## Figures

flow/reports.py prints the figures below and exits non-zero when a report is missing, lacks the line it reads, or holds a line it cannot parse.

| figure | source |
|---|---|
| violations | sum of the next six |
| route_drc | the router's last `Number of violations` in 5_2_route.log, which must equal the entries of 5_route_drc.rpt |
| antenna_pins | the last `Found N pin violations` of check_antennas in 5_2_route.log |
| slew_violations, fanout_violations, cap_violations | the violation counts of 6_finish.rpt |
| klayout_drc | markers in 6_drc.lyrdb, apart from the global density rules |
| density_markers | markers of the global density rules, printed and not counted |
| slack_slow_ns, slack_fast_ns | worst of every setup and hold group (recovery and removal included) of each corner in 6_corner_slack.rpt |
| area_um2, cells | the cell type report of 6_report.log, fill cells taken out |

The final report session holds both corners, and ORFS reports only the worst over them. corner_timing.tcl (`POST_FINAL_REPORT_TCL`) reports each check again for one scene at a time, into 6_corner_slack.rpt, with the full paths in 6_corner_paths.rpt.

The global density rules (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d, TM2.c/d) are not counted as violations. They hold over a whole die after its fill, and the control is a 181 µm by 181 µm block of the IP, so they are left to the die's fill. This is a waiver, and the count is printed on every run.

The parser is tested by tests/test_flow_reports.py on report excerpts in tests/cases/flow_*.txt (`python3 -m pytest -q tests/test_flow_reports.py`, 23 passed).

## Results

The figures come from the routed layout with OpenRCX parasitics, from `signoff sim signoff/rovtrack.toml flow --out build/flow_work/sim` on the working tree's rtl/rovtrack_ctrl.sv with duty mode.

| figure | value | limit |
|---|---|---|
| violations | 0 | 0 |
| slack_slow_ns | 0.2861 (hold, clk) | at least 0 |
| slack_fast_ns | 0.1215 (hold, clk) | at least 0 |
| density_markers | 15 | not counted |
| area_um2 | 9663.5 | |
| cells | 666 | |

The die is 32629 µm² with a core of 20822 µm² at 46% utilisation. Setup slack is large at both corners (99.5 ns at slow, on the 100 ns bound of cmp_lo), so hold sets both figures.

The run took 131 CPU seconds (122.8 s user, 8.6 s system) and 130 s of wall time, within the 8 CPU minutes of the budget. Detailed routing takes 72 s of it, global routing 16 s and KLayout DRC 6 s. `env HOME= sh flow/run.sh` with SIGNOFF_DIR set to build/flow_work/empty_home gave the same figures in 129 CPU seconds.

## Problems met

- With `CTS_BUF_DISTANCE = 100` the clock root (clkbuf_0_clk) drove 16 leaf buffers against Liberty's fanout limit of 8, and 6_finish.rpt gave one max fanout violation. At 50 µm the root drives 4 buffers, each of those 4 more, and the count is 0.
- The KLayout deck gave 15 markers, all on the global density rules. With `USE_FILL = 1`, 11 stayed (only the TopMetal rules cleared), so metal fill was not taken and the rules are waived as stated above.
- ORFS ends `make route` with exit 0 while routing violations are left. A run cut to one router iteration left 38 markers and still passed, so the parser reads the router's own count and compares it with its report, never the exit code.
- ORFS' own slack lines in 6_finish.rpt are the worst over both corners, hence the per-scene report of corner_timing.tcl.
- `check_setup` listed cmp_hi, cmp_lo and rst_n without an input delay. A zero input delay on clk was added, and their max delay still replaces the setup check.
