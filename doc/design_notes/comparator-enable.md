# Comparator enable

The comparator's StrongARM evaluates only while CLK and CMPEN are both high. CMPEN switches an NMOS (XFOOT, 2 µm / 0.13 µm like the tail) between the input pair's common source and the clocked tail device. With CMPEN low the tail cannot pull current, so OM and OP stay at VDD through the high phase, the latch buffers stay low and the NOR latch holds the last decision on CMP. The precharge devices and the tail still see CLK as before.

CMPEN comes from the self-test logic (cmp_en in rtl/selftest.sv). It is registered on the falling edge of CLK, so it only changes while the tail is off and no evaluation is ever cut short.

| State | cmp_en |
|---|---|
| reset, or TM low | low |
| HOLD, DRAIN | high |
| DRAIN_OVERSHOOT, UP_OVERSHOOT | low |
| UP_ARM, UP_WAIT, UP_COUNT, DOWN_ARM, DOWN_WAIT, DOWN_COUNT | high |
| SEND, FINISHED | low |

In normal mode and power-down the logic is unpowered and CMPEN rests low like its other outputs, so the switch is off in series with the tail. Benches without the logic hold CMPEN low through 1 MΩ, and the comparator bench holds it at VDD.

## Why

The whole-circuit test-mode transient (selftest-runtime.md) spends most of its Newton iterations in the StrongARM around each clock edge, where its nodes swing rail to rail in about 100 ps. The logic ignores CMP for 128 clocks in each overshoot and for the SDO frame, about 270 of the 830 clocks of a run at tt. Stopping the comparator in those clocks removes its edges from the simulation and, on silicon, its switching current. The state machine's outputs do not change, because every decision it reads is made with CMPEN high. After an overshoot the first decision reaches the state machine while CMP is still blanked (logic-selftest.md). The logic testbench checks this against a second copy of the logic whose comparator decides on every edge.

## A series switch rather than a gated clock

The first version gated CLK itself, with a NAND of CLK and CMPEN and an inverter driving the tail and the precharge devices. That gave the tail a 0.23 ns edge where CLK has 0.77 ns (10 to 90 %, comparator bench), and at LVLA the decisions then wandered. For example, on the rising sweep CMP read above from −0.8 to −0.5 mV, below from −0.4 to −0.2 mV and above again from −0.1 mV. A weaker inverter (PMOS 0.3 µm / 2 µm, NMOS 0.3 µm / 1 µm) still gave three rises and three falls, in a hand run of the bench deck at LVLA with `ngspice -b`. The precharge edge matters as much as the tail's. With only the precharge devices on the gated clock (the tail on CLK through the switch), CMP changed 12 times at tt, and with the tail alone fed through a transmission gate, 8 times. A switch in series with the tail leaves both edges as they were.

The switch went below the tail first, between its source and VSS. At tt that bench matched main, but at ff_1v32_70c the comparator bench stopped with the timestep too small at a rising clock edge ("trouble with node clk") with the switch 2, 4 or 8 µm wide. Above the tail it ran through at every corner.

From `signoff sim signoff/tidmul.toml comparator --corner tt,ss_1v08_0c,ff_1v32_70c -j 1`, 2026-12-24 (the main column at ss_1v08_0c from comparator.md):

| Figure | Corner | main | NAND gate | switch above the tail |
|---|---|---|---|---|
| threshold at LVLA, rising / falling (mV) | tt | −0.543 / −0.662 | −0.846 / −0.462, 3 rises and 3 falls | −0.542 / −0.661 |
| threshold at LVLB, rising / falling (mV) | tt | −0.684 / −0.791 | −0.686 / −0.794 | −0.680 / −0.790 |
| span_error_pct (comparator_span, ±0.2) | tt | −0.135 | −0.086 | −0.134 |
| cmp_changes (comparator_decisions, exactly 4) | tt | 4 | 8 | 4 |
| supply current at LVLA / LVLB (nA) | tt | 56.3 / 57.3 | 96.4 / 94.5 | 58.8 / 60.5 |
| span_error_pct | ff_1v32_70c | −0.234 | | −0.182 |
| cmp_changes | ff_1v32_70c | 4 | | 4 |
| span_error_pct | ss_1v08_0c | 0.70 | | 0.80 |
| cmp_changes | ss_1v08_0c | 12 | | 24 |

At ff_1v32_70c LVLA now decides 0.1 mV higher on the rising sweep, one step of the sweep, and the span row is met there. At ss_1v08_0c the comparator already chattered at LVLA, and with the switch it chatters at both levels (LVLB −0.75 mV rising and −0.66 mV falling). Both rows stay unmet at that corner, as on main. The thresholds of this bench move in steps of 0.1 mV with small changes of the netlist (the order of two device lines moved the span error at tt from −0.13 % to −0.23 %), so we read them as ±0.1 mV. These runs used the comparator bench as it was before it moved to reltol 1e-5 and the self-test's tester clock (comparator.md). With those and the wire loads the enabled comparator reads 4 changes at every corner and span errors of −0.138, −0.138 and −0.234 % at tt, ss_1v08_0c and ff_1v32_70c, the same as without the switch (`signoff sim signoff/tidmul.toml comparator --corner tt,ss_1v08_0c,ff_1v32_70c -j 3` on 5d06095).

## Run time

The 60 µs budget cut at tt (`signoff sim signoff/tidmul.toml selftest --corner tt --at cut_us=60`, 2026-12-24) covers 110 clocks. The drain crosses LVLA at clock 22 and the comparator stops at clock 29 for DRAIN_OVERSHOOT, so it is stopped for 85 of them (the first 4 are the reset and TM synchronisers).

| 60 µs cut at tt | main (9af150d) | switch above the tail | switch below the tail | NAND gate |
|---|---|---|---|---|
| transient wall time, CPU time (s) | 196, 195 | 126, 125 | 115, 114 | 117, 116 |
| Newton iterations | 46991 | 25574 | 24510 | 26604 |
| points tried a clock | 96.4 | 64.0 | 65.0 | 72.8 |
| iterations a point | 4.43 | 3.63 | 3.43 | 3.32 |
| rejected points | 19.5 % | 14 % | 15.0 % | 17.2 % |
| accepted points a clock | 74.4 | 51.9 | 52.1 | 57.2 |
| clocks with the comparator stopped | none | 85 | 85 | 85 |
| decisions against the reference | 0 of 110 changed | 0 of 25 changed | 0 of 25 changed | clock 21 changed (OUTP 0.19 mV above LVLA read as below) |

The reference decisions (benches/selftest_decisions) predate the enable. A stopped comparator holds its last decision, so the command now leaves the stopped clocks out of both the comparison and cmp_wrong_decisions, and prints their number as gated_clocks. The reference files stay as they were.

Iterations a clock, from the cut: if the 25 running clocks cost about 427 each as on main, a stopped clock costs about 175. A 45 µs hand run with the comparator's CLK tied to VSS took about 128 (selftest-runtime.md), so a stopped clock is close to the cost of the rest of the circuit. Over a whole run with about 270 of 830 clocks stopped this predicts about 20 % fewer iterations than main.

The cut above ran on the circuits without the wire loads. With them the same cut gives (2026-12-25):

| 60 µs cut at tt, with the wire loads | without the enable (0d742e0) | with the enable (e984a57) |
|---|---|---|
| transient wall time, CPU time (s) | 277, 258 | 141, 131 |
| Newton iterations | 47766 | 25096 |
| points tried a clock | 107.6 | 67.7 |
| iterations a point | 4.03 | 3.37 |
| decisions against the reference | 0 of 110 changed | 0 of 25 changed, 85 clocks stopped |

The whole run at tt (`signoff sim signoff/tidmul.toml selftest --corner tt` on the circuits of 5d06095, with 2 fF of wire on every inner node of the comparator including the node between the switch and the tail, 2026-12-24) ran its whole sequence:

| Whole run at tt | without the enable (0d742e0) | with the enable (5d06095) |
|---|---|---|
| transient CPU time | 1573 s | 1354 s |
| clocks, of these stopped | 828, none | 828, 276 |
| points tried a clock | 100.4 | 85.4 |
| iterations a point | 3.98 | 3.82 |
| count, Ceq against the ac fit | 402, 201.0 pF against 199.2 pF (0.889 %) | 401, 200.5 pF against 199.2 pF (0.638 %) |
| decisions against OUTP, outside 1 mV | 0 wrong | 0 wrong |

That is 18 % fewer Newton iterations and 14 % less CPU time, close to the cut's prediction, but still 22.6 minutes against the 20 of the budget (selftest-runtime.md).

Without the wire loads the enable did not run through. Four whole runs at tt on the circuits before 0d742e0, with the switch in different places, each stopped with the timestep too small about 1 ns into a clock edge, with more than 1100 Newton iterations on the last time point and no node named. The same tree without the enable ran its whole sequence (`signoff sim signoff/tidmul.toml selftest --corner tt` at 9af150d: transient 1820 s, 1674 s of CPU time, count 402, 0.889 %).

| Switch | Stop | Iterations up to the stop |
|---|---|---|
| above the tail, 2 µm (as kept) | 122.252 µs, clock 194, in UP_WAIT | 49844 |
| below the tail, 2 µm | 193.501 µs, clock 337, in UP_COUNT | 103234 |
| below the tail, 4 µm | 313.251 µs, clock 576, after UP_OVERSHOOT | not kept |
| below the tail, 8 µm | 308.251 µs, clock 566, after UP_OVERSHOOT | 166574 |

Every stop came at an edge of the running comparator, not at a stopped clock. The iteration counts are ngspice's "Total iterations", because its transient counters read double in an aborted run. Before the stops, a running clock cost about 404 iterations as on main and a stopped one about 162, in line with the whole run above.
