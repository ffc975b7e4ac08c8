# Test logic through the stock ORFS flow

The test logic (rtl/selftest.sv) is placed and routed with the stock OpenROAD-flow-scripts flow for ihp-sg13g2, so that we know it closes on the kit's cells at both Liberty corners. `flow/orfs.sh` runs the flow from the project root with `flow/config.mk`, from synthesis through the final report (`make finish`), and writes everything into build/flow, which it empties first. Nothing is copied into the flow's own tree. The flow's `make lvs` fails as installed, so we stop at `finish`.

`make flow` runs the command bench `flow`, which calls `flow/orfs.sh` and then reads the reports with meas/flow_reports.py. A missing or unreadable report fails the bench.

| Figure | Read from | Meaning |
|---|---|---|
| route_violations | logs/.../5_2_route.json | detailed-routing DRC errors plus nets that break the antenna rule |
| setup_slack_ns | reports/.../6_corners.rpt | worst setup or recovery slack over every path group, slow and fast corner |
| hold_slack_ns | reports/.../6_corners.rpt | worst hold or removal slack over every path group, slow and fast corner |

## Flow settings

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | the flow repairs and reports both, SLOW_LIB_FILES at 1.08 V 125 °C and FAST_LIB_FILES at 1.32 V −40 °C |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.60 | small block, routing stays easy |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 also binds the clock leaves |
| CTS_BUF_DISTANCE | 100 µm | gives the root of the tree buffers |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again once the tree is built, then timing is repaired |
| HOLD_SLACK_MARGIN | 0.1 ns | keeps the flow's hold repair ahead of small differences in later extraction |
| MAKE_TRACKS | flow/make_tracks.tcl | tracks at 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap, because the logic is on the switched VDDL and decap would leak in power-down |
| POST_FINAL_REPORT_TCL | flow/final_corners.tcl | writes 6_corners.rpt, the slack of each path group at each corner on its own |

The platform's own track script puts Metal1 and Metal3 on a 0.48 µm pitch in both directions and Metal2 and Metal4 on 0.42 µm, which misses the cells' grid. With our tracks the global router reports a capacity reduction of about 34 % on Metal2 and Metal3.

## Constraints

flow/selftest.sdc defines CLK on port clk at 500 ns (the 2 MHz tester clock), with 0.2 ns setup and 0.05 ns hold uncertainty. Every cell and net delay is derated by 5 %, early 0.95 and late 1.05. The derates survive into the SDC that the flow writes at each step, and removing them at the final step moves the fast-corner hold slack from 0.1152 ns to 0.1239 ns, so they are in effect.

| Port | Direction | Budget against CLK | Note |
|---|---|---|---|
| rstn, tm, cmp | input | max 100 ns, min 0 | driven by sg13g2_buf_4 |
| inj_up, inj_dn, lvlsel, sdo, cmp_en | output | max 100 ns, min 0 | 10 fF load |

The budgets are a fifth of the period and count from the mean clock arrival at the registers (`at_mean_arrival` from /opt/signoff/sdc.tcl). That arrival exists only after clock tree synthesis, which is why post_cts.tcl sets `::clock_tree_built`, reads the SDC again and only then runs `repair_timing_helper` and `detailed_placement`. The flow unsets SDC_FILE by then, so the path is passed as SELFTEST_SDC. All three inputs go into two-stage synchronisers (rstn into the reset-release pair), but we keep them as clocked inputs so that they get hold repair like every other path. `check_setup -verbose` on the final database reports nothing.

## Results

Run with `signoff sim signoff/tidmul.toml flow` on 2026-12-24, with cmp_en in the logic:

| Row | Figure | Limit |
|---|---|---|
| flow_routing | 0 violations | at most 0 |
| flow_setup | 149.3974 ns | at least 0 |
| flow_hold | 0.1176 ns | at least 0 |

The per-corner report of that run:

| Corner | Setup (ns) | Hold (ns) |
|---|---|---|
| slow | 149.3974 (output cmp_en) | 0.3576 |
| fast | 149.6331 | 0.1176 (output sdo) |

The worst setup path is the output cmp_en, because its flip-flop launches on the falling edge and so has half a period less than the other outputs. Before cmp_en the worst setup slack was 398.8018 ns in the asynchronous group. Worst hold is the output path to sdo at the fast corner, which the 0.1 ns margin sets. The block has 447 standard cells besides fill (5659 µm² of cells in a 17781 µm² core), 38 clock sinks and 6 hold buffers from the repair after the tree, and the detailed router reached 0 violations with no antenna violations. The bench took 2 min 40 s on two threads, next to other simulations.

Note that the CTS step's metrics in 4_1_cts.json show a hold slack of −0.387 ns. The flow records them before POST_CTS_TCL runs, so they are from before our hold repair, and the global-route step already shows +0.131 ns.

## Failures met

| What | Cause | Fix |
|---|---|---|
| `report_worst_slack -corner slow` stopped the per-corner report (STA-0562) | the OpenSTA in this OpenROAD (26Q2) names corners as scenes, and report_worst_slack takes no corner at all | `report_checks -scenes CORNER -path_delay max or min -format slack_only`, one section a corner and check, parsed group by group |

## Not done

The flow's KLayout DRC and LVS were not run, and the slack is the flow's own OpenSTA on its own extraction, not an independent sign-off timing run. The GDS in build/flow is not committed.
