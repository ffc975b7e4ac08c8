# Self-test run time

The `selftest` command bench (meas/selftest_cmd.py) runs three ngspice decks at each corner. The multiplier's ac deck gives the fitted Ceq at 10 Hz, the filter bench's operating point gives nodesets for every node except the comparator latch and the shunt, and the test-mode transient (benches/selftest_tran.sp) runs the whole transistor circuit with rtl/selftest.sv in Icarus through d_cosim. The transient stops 8 µs after the start bit on SDO.

| Item | Setting | Why |
|---|---|---|
| CLK | 3 ns edges through 50 Ω and 2 pF of pad, the pad returned to a bench rail at 2·VDD | a real tester edge; the return keeps the pad's charge away from zero (below) |
| bridges | adc 1 ns, dac 5 ns edges | |
| xtrtol | 7 | XSPICE drops trtol to 1 when any A device is present |
| reltol, abstol, chgtol | 1e-4 (the project's), defaults | 1e-3 moved the comparator's decisions by 4 mV |
| gmin | 1 fS | 1 pS would swamp the pA of the pseudo-resistor bias |
| step limit | 0.1 µs | with 0.5 µs a Newton iterate ran away just after TM rose |
| end | SDO start bit plus 8 µs, 700 µs of simulated time or 200000 accepted points | every limit by count |

The command prints what the transient cost besides its figures: accepted and rejected points, Newton iterations, points tried a clock, iterations a point, accepted points in each part of the clock cycle, its CPU time, and `cmp_wrong_decisions`, the clocks at which CMP, read 100 ns after the rising edge, disagrees with OUTP against the selected level by more than 1 mV.

## Logic image path

ngspice lowercases the d_cosim model line, the path in sim_args included. A CI run of 9b75dda in a clone under a temporary folder with capital letters (/tmp/ci.jOZ9) therefore loaded no logic: Icarus reported "Unable to open input file", ngspice only warned of mismatched co-simulator port counts, CMPEN and the injection stayed low for all 1350 clocks, and the command failed with "no SDO frame" at tt and ff_1v32_70c. The command now copies build/logic/selftest_cosim.vvp into the run folder and names it there, and it fails with its own message when the co-simulator does not load. The 60 µs cut at tt then ran in a clone under /tmp/UpperCase with the same 25096 Newton iterations as before.

## Budget

The transient's cost is Newton iterations times the cost of one. `signoff sim signoff/tidmul.toml selftest --corner C --at cut_us=60` runs only the first 60 µs from TM rising (110 clocks, with the drain's LVLA crossing at clock 22), skips the ac fit, and compares the decisions with the corner's reference in benches/selftest_decisions, which the same cut made before the changes below (commit 608e865). At ss_1v08_0c both operating points fall back to the transient solver, so the logic stays in reset and OUTP sits within 1 mV of LVLA. The cut runs from there anyway, because it gives no figure of the row.

| 60 µs cut | tt, before | tt, pad returned to 2·VDD | ss_1v08_0c, before | ss_1v08_0c, pad returned |
|---|---|---|---|---|
| points tried a clock | 127.8 | 96.5 | 132.6 | 105.1 |
| iterations a point tried | 4.01 | 4.42 | 3.89 | 5.01 |
| rejected points | 18.2 % | 19.5 % | 21.0 % | 21.7 % |
| Newton iterations | 56345 | 46916 | 56726 | 57917 |
| transient CPU time | 349 s | 280 s | 361 s | 427 s |
| accepted points a clock | 101.4 | 74.4 | 101.6 | 79.2 |
| of these, rising edge 0 to 5 ns | 20.8 | 20.9 | 15.1 | 14.9 |
| regeneration 5 to 20 ns | 5.3 | 5.3 | 11.4 | 13.0 |
| high phase | 10.9 | 11.0 | 13.7 | 13.7 |
| falling edge 250 to 255 ns | 44.0 | 23.6 | 38.9 | 24.1 |
| precharge 255 to 270 ns | 3.0 | 3.2 | 3.0 | 3.0 |
| low phase | 17.3 | 10.6 | 19.5 | 10.5 |
| decisions against the reference | reference | 0 of 110 changed | reference | 16 of 110 changed, all 0.6 to 1.1 mV below LVLA |
| decisions against OUTP, outside 1 mV | 0 wrong | 0 wrong | 1 wrong | 0 wrong |

The before columns come from commit 608e865, the others from 35485aa (the pad's return is in 5f0352e). The clock edges start 1.5 ns before the 50 % point at which a cycle is counted, so part of each ramp falls in the phase before it. At ss the comparator flips over a band of about 2.5 mV at LVLA (comparator.md), and every changed decision lies inside it.

Where the time goes:

- The falling edge of the pad. With the pad's 2 pF returned to ground, its charge is nearly zero while CLK is low, and ngspice bounds a capacitor's truncation error by reltol times its charge or chgtol, whichever is larger. The 100 ps RC tail after every falling ramp then took about 25 steps of 25 ps. With the pad returned to a rail at 2·VDD the circuit is the same (a DC source is an AC ground), its charge stays near 2.4 pC either way, and the tail takes 4 steps. This saved 27 accepted points a clock at tt, but only 17 % of the iterations, since those steps were cheap. At ss it saved points and no iterations. CLK then shows about 2 mV of error near 0 V, where the comparator's tail is off anyway.
- The comparator. The same cut at tt with the comparator's CLK tied to VSS (a hand run of the command's deck with `ngspice -b`, 45 µs, 2026-12-24) takes 44.1 accepted points a clock at 2.59 iterations a point and 11 % rejected, against 75.8, 4.39 and 20 % with the comparator clocked. About two thirds of the iterations therefore go into the StrongARM's evaluation and precharge, where its nodes swing rail to rail in 100 ps and each point needs about 7 iterations.
- The step's growth after each edge. After a breakpoint ngspice restarts at a tenth of the last step and at most doubles it, so every flat phase takes about 10 points to climb back to the 0.1 µs limit.

A whole sequence takes about 830 clocks at tt. With the pad returned it costs about 418 iterations a clock (10 µs segments of a hand run, 2026-12-24) at 5 to 6.7 ms an iteration on the shared machine, which is 29 to 39 minutes. Twenty minutes at 5.3 ms needs 270 iterations a clock. The levers measured or estimated against that:

| Lever | Effect | Status |
|---|---|---|
| pad returned to 2·VDD | −17 % iterations at tt, decisions unchanged | kept |
| wire loads on OM, OP, XP and XR (below) | not measured on a cut | taken out, the filter's operating point fell back with them |
| precharge devices 0.5u/2u and 0.3u/2u instead of 0.13 µm long | −8 % iterations in a 45 µs cut, decisions unchanged, rising edge 6 points dearer | not kept, the comparator's own figures were not rerun |
| comparator stopped by an enable in both overshoots and SEND (276 of 828 clocks, comparator-enable.md) | −18 % iterations and −14 % CPU time on a whole run at tt, count 401 against 402 | kept |
| overshoot 64 clocks instead of 128 | about −30 % (some 250 clocks) | not taken, the 70 kΩ ESR needs 128 (logic-selftest.md) |
| itl4 = 30 | no change, no point hit the iteration limit | dropped |
| abstol 1e-11, cshunt 1e-16 | no change in points | dropped |

No single lever above halves the cost, and together the kept ones reach about 0.8 of it.

## Stops

| Run | Stop | Cause | Status |
|---|---|---|---|
| `signoff sim ... selftest --corner tt` at 59b4224 | timestep too small at 210.751 µs, 0.9 ns into a falling edge, after 1981 s | a Newton iterate drove SP, the buffer output on OP, to −4.7 V (a floating-point trap preloaded into ngspice on a hand run of the command's deck, a debugging aid since removed, see wake-startup.md); the pad's return did not move the stop | open, see the run below |
| hand run of the command at ff_1v32_70c, 2026-12-24 | 40.501 µs, 0.9 ns into a rising edge | not traced | |
| the same with 1 fF on SM and SP / 2 fF on SM and SP | 68.001 / 41.001 µs, rising edges | OM and OP at −3.5 and +4.1 V in one iterate, XP and XR at −0.9 V | |
| the same with 2 fF on OM, OP, XP, XR, SM and SP | ran past 74.5 µs (stopped there by hand) | | the filter bench's operating point at tt then fell back (`signoff sim` at 39247b7), so SM and SP lost theirs |
| 2 fF on OM, OP, XP and XR (37e6960) | none, tt and ff run their whole sequence (below) | | taken out: the comparator flips over a band at LVLA at tt with them, and on the merged tree the filter bench's operating point at tt fell back (comparator.md) |
| 2 fF on OM and OP only, on the merged tree (8a9685d) | 267.25 µs at tt | not traced | not kept |
| no loads, `.option cshunt=0.5f` in the test-mode deck only, on the merged tree (8a9685d) | 341.0 µs at tt | not traced | not kept |
| 1 ns clock edges, pad returned | 44.0 µs at tt, one decision a clock early | | edges stay at 3 ns |
| raised-cosine edges from a B source | 44.0 µs at tt, "trouble with node clk_src", 8.5 iterations a point | | dropped |
| StrongARM tail 0.5 µm wide | 37.5 µs at tt, 9.8 iterations a point | | dropped |
| 1 fF on every inner node of the comparator, extracted core (9af150d) | 154.001 µs at tt, at a rising edge | not traced | not kept |
| 2 fF on every inner node of the comparator, extracted core (0d742e0) | none, tt runs its whole sequence (below) | | kept |
| `.option cshunt=1f` and `2f` in the test-mode deck, without the loads (9af150d) | both still running after 20 minutes, stopped by hand once the run above had finished | | not needed |
| whole bench at ss_1v08_0c | the multiplier's ac deck needs the transient fallback | no working multiplier at ss (cmult-qfg.md) | the command fails within about a minute with that message |

The comparator's inner nodes carry 2 fF each now (wire load estimates in circuits/comparator.sp). Its own bench runs with the same tester clock as this bench (3 ns edges, pad returned to 2·VDD), and with the loads it runs through at every corner (comparator.md).

The stops come from single Newton iterates on nodes of a few fF driven by strong devices, so a stop moves with anything that changes the step sequence, and a wire load on one pair of nodes moved it to the next. Whether the filter bench's operating point converges also depends on such details: 2 fF on SM and SP as well, 1 fF on all six, or 2 fF returned to VDD instead of VSS each made it fall back at tt (hand runs of the command's op deck, 2026-12-24), although a capacitor plays no part in it.

## Whole runs

`signoff sim signoff/tidmul.toml selftest --corner tt,ss_1v08_0c,ff_1v32_70c -j 3` at 37e6960 (with the comparator's wire loads, which the committed circuit does not have), 2026-12-24, three runs side by side on the shared machine:

| Corner | Transient wall, CPU | Clocks | Points tried a clock, iterations a point | End |
|---|---|---|---|---|
| tt | 1795 s, 1792 s | 828 | 93.7, 4.28 | the whole sequence, count 376, ceq_error_pct 4.91 (selftest-count.md) |
| ff_1v32_70c | 1148 s, 1147 s | 471 | 95.0, 4.54 | the whole sequence, fault code 1022 (OUTP already below LVLB when the falling ramp armed), so no figure |
| ss_1v08_0c | none | | | the multiplier's ac deck fails its operating point after 2 min 16 s (its transient fallback stops with the timestep too small), so no figure |

`signoff sim signoff/tidmul.toml selftest --corner tt` on the circuits of 0d742e0 (core extracted, 2 fF on every inner node of the comparator), 2026-12-24, alone on a lightly loaded machine:

| Corner | Transient wall, CPU | Clocks | Points tried a clock, iterations a point | End |
|---|---|---|---|---|
| tt | 1583 s, 1573 s | 828 | 100.4, 3.98 (21.6 % rejected) | the whole sequence, count 402, Ceq 201.0 pF against 199.2 pF from the ac fit, ceq_error_pct 0.889 |

That is 399 iterations a clock, about the same as before, so the run still took 26 minutes against the 20 of the budget. With the comparator stopped in the states that ignore it (comparator-enable.md, 5d06095) the same run took 1354 s of CPU time, 327 iterations a clock, count 401 and ceq_error_pct 0.638. Of the 78.4 accepted points a clock, 22.6 sit on the rising edge and 27.2 on the falling edge. CMP agreed with OUTP against the selected level at every clock (cmp_wrong_decisions 0).

In the earlier run at 37e6960, CMP changed at clocks 22, 244, 248, 433, 621, 625, 808 and 812, and its decisions agree clock by clock with the stopped run of 59b4224 over that run's 372 clocks and with the tt reference of the cut. The transient still takes 30 minutes at tt against the 20 of the budget, at 401 iterations a clock. The limit of 200000 accepted points is about three times the 62087 a whole sequence took, so a run that ends on it would take well over an hour, and no count limit that ends every corner within 20 minutes lets tt finish today.
