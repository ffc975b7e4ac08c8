# Self-test run time

The `selftest` command bench (meas/selftest_cmd.py) runs three ngspice decks at each corner. The first is the multiplier's ac deck, which gives the fitted Ceq at 10 Hz in about 2 s. The second is an operating point of the test-mode deck (benches/selftest_tran.sp), whose node voltages are written out as nodesets. The third is the test-mode transient on the whole transistor circuit, with rtl/selftest.sv in Icarus through d_cosim. It stops on the start bit of the SDO frame and runs 8 µs more, so a sequence that ends early on a fault code costs no more than it needs.

The transient is set up as follows.

| Item | Setting | Why |
|---|---|---|
| CLK | 3 ns edges through 50 Ω, 2 pF of pad at the pin | real source and edges; the pad also keeps the latch clean (below) |
| bridges | adc 1 ns, dac 5 ns edges | as before |
| xtrtol | 7 | XSPICE drops trtol to 1 when any A device is present |
| reltol | 1e-4 (the project's) | 1e-3 moves the comparator's decisions by 4 mV |
| operating point | `op` of the same deck, then every node as a nodeset | the transient's own operating point fails (below) |
| end | 8 µs after the SDO start bit, at most 700 µs | |

## Where the time goes

Almost all of it goes into the clock edges. Each 500 ns cycle has a rising edge, on which the StrongARM evaluates and regenerates, and a falling edge, on which it precharges. At reltol = 1e-4 a cycle took 60 to 90 accepted time points: about 14 inside the 3 ns rising ramp, 17 to climb from the 30 ps step that ngspice restarts with after the corner of the pulse back to 100 ns, and 25 around the falling edge. The 2 pF at the pin adds about 12 steps of 25 ps on the RC tail after the falling corner. Between edges the step reaches 80 to 110 ns. Each time point took 3.7 to 4.6 Newton iterations, and each iteration 2.4 to 3.0 ms for the 621 PSP transistors and 64 rhigh resistors (2619 equations).

The whole bench at tt (`signoff sim signoff/tidmul.toml selftest --corner tt -j 1 --samples 0`, 2026-12-24, with the command's ngspice time limit lifted to 2400 s for this run) took 16 min 56 s. The transient took 1001 s for 359 µs, which is 668 clock cycles: 60574 accepted and 12704 rejected time points, 259687 Newton iterations, 1.5 s a cycle. The sequence ended at 359 µs only because the node ran through most of each overshoot in its recovery from the reversal (see selftest-count.md). With a multiplier that ramps at 200 pF from the reversal on, the sequence is about 950 cycles after the first 35 µs, or about 24 minutes.

So the bench misses its 5-minute budget by a factor of three to five, and the command's own 420 s limit stops it at tt (the same command as committed, 2026-12-24: "ngspice did not finish within 420 s" after 7 min 14 s). We left that limit as it is. ngspice evaluates all 685 devices at every time point, so the slow multiplier pays for every step that the comparator's edges need. What is left to gain lies outside the bench: a comparator that settles in fewer time points at the same tolerance, or a sequence of fewer clock cycles.

## Attempts

Each row is the transient deck cut at 60 µs (35 µs of clock, 70 cycles) at tt, run with `ngspice -b` on the deck that the bench command writes, one thread, 2026-12-24. "Decisions" compares CMP 100 ns after each rising edge with OUTP against LVLA at that edge (outside ±2 mV), and "latch spikes" counts CMP pulses inside a rising edge while CMP read low before and after.

| Change | Transient s | Points (accepted, rejected) | Decisions | Result |
|---|---|---|---|---|
| as found: 5 ns pulse straight onto CLK, trtol 1, operating point by fallback | 141 (plus 40 s of operating point) | 8256, 2915 | | node started at 0.07 V, and in that state the logic was still held in reset at 40 µs |
| 3 ns pulse through 50 Ω and 2 pF, xtrtol 7, nodesets from `op` | 90 | 6377, 1400 | all right | kept |
| same with smoothstep edges and one breakpoint per edge (PWL) | 90 | 5926, 1925 | all right | no gain |
| same with 1 ns pulse edges | 105 | 6230, 1267 | all right | no gain |
| 50 Ω without the 2 pF | 70 | 4494, 1010 | all right, 3 latch spikes | dropped, see below |
| same with trapezoidal integration | 66 | 3528, 766 | 4 latch spikes | dropped |
| smoothstep edges without the 2 pF | 100 | 4305, 1394 | 17 latch spikes | dropped |
| reltol 1e-3 | 55 | 3284, 447 | 14 wrong, OUTP 3.8 to 4.1 mV above LVLA read as below | dropped |
| reltol 1e-4, xtrtol 70 | 46 | 3294, 462 | 18 wrong, one 31 mV from the level | dropped |
| smoothstep, no pad, reltol 1e-3 | 30 | 1550, 395 | 13 wrong, "XSPICE time is behind vtime" | dropped |
| pulse, no pad, reltol 1e-3 | aborted at 51 µs | | "XSPICE time is behind vtime" | dropped |
| tanh clock with no breakpoints, 100 ns step limit, reltol 1e-3 | 45 | 1663, 912 | CMP wrong | one 30 ns step crossed a rising edge and left the StrongARM at its balance point |
| KLU, reltol 1e-3 (40 µs only) | 17 | 1056, 123 | | KLU refuses nodesets ("cannot create a new element"), and its own operating point converged in one netlist and not in the next |

The setting that was kept, xtrtol = 7, was checked against trtol = 1 on the first 122 µs of the whole sequence (435 s of transient, 2026-12-24). CMP read the drain crossing at the same edge, and the first LVLA crossing one clock earlier (116.0 against 116.5 µs), in the recovery after the reversal where OUTP moves 1.5 mV a clock. That is one count in 400, inside the 0.3% allowed for counting, and the only difference.

Loosening the tolerances is what would have made the budget, and every such attempt made the comparator decide wrongly. The count depends on decisions within half a millivolt, so these were all dropped.

The latch spikes are a numerical effect of the sharp corner at the start of a clock edge with no pad capacitance. The first step after that breakpoint (0.3 ns, first order) now and then found the comparator's NAND latch in its other state, and the StrongARM's decision flipped it back 2 ns later. A whole run without the pad (`signoff sim signoff/tidmul.toml selftest --corner tt`, 2026-12-24, 378 s of transient for 223 µs) had one such spike at 148.0 µs exactly when the logic sampled CMP. The logic took it as the LVLB crossing 60 µs early, so the up overshoot ran out while OUTP was still short of LVLB, and the sequence ended with code 1022. No spike appeared with the 2 pF in place in any run.

## Operating point

The transient's own operating point, with the comparator latch held by `.ic`, failed dynamic gmin, true gmin and source stepping in every variant with the default solver and fell back to the pseudo-transient. That took 30 to 40 s and landed wherever the ramp happened to go: with the node at 0.07 V (the multiplier's second equilibrium) in the deck as found, and at 0.456 V in a deck that differed only by a nodeset on VDDL. A plain `op` of the same deck converged in some netlists and not in others (a 2 pF capacitor on CLK, which does nothing at DC, was enough to send it to the fallback). The multiplier's second equilibrium is the likely cause, and it is being removed in the multiplier itself.

Until then the bench gives nodesets at the intended equilibrium on OUTP, OUTN, XA, XB, VG1A, VG1B, ERRA and ERRB, after which `op` converged by dynamic gmin stepping in 11 s. These nodesets alone are not enough for the transient's operating point, which still fell back. The command passes that operating point to the transient as nodesets on every node except the two latch nodes, and the transient's operating point then converges by plain Newton in about 3 s. This holds at tt only. The same `op` deck with the models, supply and temperature of ss_1v08_0c and ff_1v32_70c (`ngspice -b`, 2026-12-24) failed every stepping method and fell back, landing on dead states with the node at 0.15 V (ss) and 1.26 V (ff). Without the bench's nodesets, ss fell back to the same state, and ff converged by source stepping, but to the same dead state at 1.26 V. The bench therefore stops at its operating point at those corners until the multiplier has one equilibrium.

The command fails if any deck reports the transient fallback or "XSPICE time is behind vtime" (d_cosim cannot step back when ngspice rejects a time point).
