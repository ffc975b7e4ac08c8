# Self-test run time

The `selftest` command bench (meas/selftest_cmd.py) runs three ngspice decks at each corner. The first is the multiplier's ac deck, which gives the fitted Ceq at 10 Hz. The second is the operating point of the filter bench (benches/filter.sp), whose node voltages are written out as nodesets. The third is the test-mode transient on the whole transistor circuit (benches/selftest_tran.sp), with rtl/selftest.sv in Icarus through d_cosim. It stops on the start bit of the SDO frame and runs 8 µs more, so a sequence that ends early on a fault code costs no more than it needs.

The transient is set up as follows.

| Item | Setting | Why |
|---|---|---|
| CLK | 3 ns edges through 50 Ω, 2 pF of pad at the pin | real source and edges; the pad also keeps the latch clean (below) |
| bridges | adc 1 ns, dac 5 ns edges | |
| xtrtol | 7 | XSPICE drops trtol to 1 when any A device is present |
| reltol | 1e-4 (the project's) | 1e-3 moves the comparator's decisions by 4 mV |
| gmin | 1 fS | as in the multiplier's benches, 1 pS would swamp the pA of the pseudo-resistor bias |
| operating point | nodesets from the filter bench's `op`, except the comparator latch | the deck's own operating point fails (below) |
| end | 8 µs after the SDO start bit, at most 700 µs of simulated time and 200000 accepted time points | limits by count |

## Limits

Every ngspice run of the command ends by count. The ac sweep and the operating points are finite by nature, and the transient stops at 700 µs of simulated time or after 200000 accepted time points (`stop after`), about two and a half times what a whole sequence needs (82718 at tt). The deck echoes the number of accepted points and the limit, and the command fails with the reason when the transient ended on either limit before the SDO frame, or when ngspice reports an error, an aborted run, the transient fallback of an operating point or "XSPICE time is behind vtime". The command has no wall-clock limit of its own. signoff stops any bench after 30 minutes unless the bench sets `minutes`, so the selftest bench sets 60, which lets the row print its figure however long the tt run takes.

## Where the time goes

Almost all of it goes into the clock edges. Each 500 ns cycle has a rising edge, on which the StrongARM evaluates and regenerates, and a falling edge, on which it precharges. The circuit now has 855 PSP transistors and 3471 equations. In a 60 µs cut of the transient (3 ns edges, the comparator before this pass, 2026-12-24) 87% of the time went into loading the matrix, that is evaluating the devices, 7% into factoring it and 2% into solving. Each Newton iteration took 5.3 ms, and each time point tried took 3.8 iterations. Accepted points per cycle fell into the parts of the cycle as follows.

| Part of the cycle | Accepted points |
|---|---|
| rising ramp, 0 to 3 ns | 17.8 |
| regeneration and settling, 3 to 10 ns | 13.5 |
| high phase, 10 to 250 ns | 6.2 |
| falling ramp, 250 to 253 ns | 13.2 |
| precharge and the pad's RC tail, 253 to 260 ns | 28.7 |
| low phase, 260 to 500 ns | 7.5 |
| whole cycle | 86.9 |

About 20 of the points after the falling corner sit on the 100 ps RC tail of the pad, at steps of 20 to 40 ps. Besides these, 19% of the points tried were rejected.

The run time of the whole bench at tt (`signoff sim signoff/tidmul.toml selftest --corner tt -j 1 --samples 0`) was:

| Run, 2026-12-24 | Whole bench | Transient | Clock cycles | Accepted, rejected points | Per cycle |
|---|---|---|---|---|---|
| first QFG multiplier, 3 ns edges, command limit lifted | 22 min 33 s | 1337 s | | | |
| rebuilt multiplier, 3 ns edges, comparator before this pass | 18 min 51 s, stopped at 244.5 µs | about 1060 s | 439 | 39529, 8376 | 2.4 s |
| rebuilt multiplier, 3 ns edges, comparator of this pass | 36 min 38 s | 2154 s | 827 | 82718, 19129 | 2.6 s |
| the same with 1 ns edges | 1 min 51 s, stopped at 34.5 µs | | 19 | | |
| 1 ns edges, 25.5 kΩ behind LVLA (`--at lvla_ohm=25500`) | 33 min 54 s | 1981 s | 809 | 81759, 17253 | 2.4 s |
| 3 ns edges (as committed), 25.5 kΩ behind LVLA | 14 min 4 s, stopped at 205.75 µs | | 361 | | |

So the bench misses its 5-minute budget by a factor of about seven. The new comparator latch costs about 7% more points: between 160 and 230 µs (the rising count) a cycle took 97.0 accepted points against 90.4 with the NAND latch, most of the difference in the falling ramp (20.0 against 14.7), where the precharged side passes the buffers' threshold. The rebuilt multiplier costs about 60% more per Newton iteration than the first QFG cut (3471 equations against 2619). ngspice evaluates every device at every time point, so the slow multiplier pays for every step that the comparator's edges need, and device evaluation is what a time point costs.

## Attempts

Each row of this pass is the transient deck cut at 60 µs (35 µs of clock, 70 cycles) at tt with the rebuilt multiplier, run with `ngspice -b` on the deck that the bench command writes, one thread, 2026-12-24. The reference is the deck as committed at the start of this pass (3 ns edges, 178 s, 6272 accepted and 1501 rejected points). "Decisions" compares CMP 100 ns after each rising edge with OUTP against LVLA at that edge, outside ±2 mV, and the edge at which the drain's LVLA crossing was read.

| Change | Transient s | Points (accepted, rejected) | Decisions | Result |
|---|---|---|---|---|
| abstol 1e-11 | 178 | 6293, 1490 | same | no gain, the charge tolerance binds, not abstol |
| CLK edges 10 ns | stopped at 25.006 µs | | | timestep too small in the first rising edge |
| chgtol 1e-13 | stopped at 21.5 µs | | | timestep too small when TM rose |
| trapezoidal integration, pad kept | 165 | 4942, 1009 | the drain crossing read one clock late, at −3.1 mV | dropped |

The earlier attempts below were made with the first QFG multiplier (60 µs cut, 2619 equations). The kept setting then was a 3 ns pulse through 50 Ω and 2 pF with xtrtol 7, at 90 s.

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

xtrtol = 7 was checked against trtol = 1 on the first 122 µs of the whole sequence with the first QFG multiplier (435 s of transient). CMP read the drain crossing at the same edge, and the first LVLA crossing one clock earlier (116.0 against 116.5 µs), in the recovery after the reversal where OUTP moves 1.5 mV a clock. That is one count in 400, inside the 0.3% allowed for counting.

Loosening a tolerance is what would make the budget, and every such attempt either made the comparator decide wrongly or stopped the transient, so none was kept. The count depends on decisions within half a millivolt. With device evaluation at 87% of the time, KLU or another solver has little to give, and the d_cosim bridges add no breakpoints that cost points (the adc event inside the rising ramp falls between steps that the comparator needs anyway).

The latch spikes are an effect of the sharp corner at the start of a clock edge with no pad capacitance. The first step after that breakpoint now and then found the comparator's NAND latch in its other state, and the StrongARM's decision flipped it back 2 ns later. A whole run without the pad had one such spike at 148.0 µs exactly when the logic sampled CMP, and the logic took it as the LVLB crossing 60 µs early. No spike appeared with the 2 pF in place in any run.

## Timestep too small

With the rebuilt multiplier the transient at tt stopped with the timestep too small at 244.5 µs, during the rising ramp at the clock edge where the comparator was about to read the LVLB crossing (OUTP 4.1 mV above LVLB, read as below for eight clocks). The comparator alone, swept slowly across each level, showed the same kind of stop ("trouble with node clk" about 2 ns into a rising edge) in some sweeps, and it showed 8 to 11 mV of hysteresis from its NAND latch. The latch was rebuilt (doc/design_notes/comparator.md). With the new latch the whole bench stopped with 1 ns edges at 34.5 µs, when the drain current switched on ("trouble with node xdut.xcmult.xcore.m1a"), and ran through with 3 ns edges. The same deck with 1 ns edges and 25.5 kΩ behind LVLA ran through, and with 3 ns edges and 25.5 kΩ it stopped at 205.75 µs, at the start of a falling clock edge in the rising count ("cause unrecorded"). These stops move with the edge rate and the LVLA source, so they come from the step sequence at fast events rather than from a state of the circuit, and any change to the circuit or the deck can bring one back. The command reports such a stop as a failure with ngspice's message.

## Operating point

The transient's own operating point at the working state (EN high, TM low, the bench shunt at 1 mV) fails with the rebuilt multiplier. With gmin at 1 pS or 1 fS, with or without the bench's nodesets, with or without the d_cosim devices, and with itl1 = 1000, gminfactor = 3, gminsteps = 100, abstol = 1e-15 with vntol = 1e-8, or KLU, dynamic gmin stepping, true gmin stepping and source stepping all failed and ngspice fell back to the pseudo-transient, which landed on a snapshot with VTR at 0.31 V, the M1 gates at 0.3 mV and the node at 0.06 V (all `ngspice -b` on the command's op deck at tt, 2026-12-24). With the d_cosim devices replaced by the filter bench's pull-downs, the deck converged by dynamic gmin stepping with the filter bench's shunt network at 20 mV and failed at 1 mV. With the d_cosim devices in place it failed at 1, 5, 20 and −20 mV. Whether gmin stepping finds its way therefore depends on details that do not change the working point. Nodesets from the multiplier's own ac deck on the multiplier's nodes alone, or from a converged point on every node except the multiplier's, were not enough. The cause lies in the node loop as a whole, filter and multiplier together, and within that most likely in the multiplier's quasi-floating and integrating nodes, which carry pA.

The command therefore takes the operating point of the filter bench (`op`, EN high, TM low, which converges by dynamic gmin stepping at tt) and passes every node voltage to the transient as a nodeset, except the shunt nodes, which differ between the two benches, and the comparator's latch nodes A and B, which RSTN resets. From there the transient's own operating point converged by plain Newton, with no stepping and no fallback, in every run of this pass, and in the 60 µs cut it took about 3 s and landed at the working point (VG1A 0.2106 V, ERRA 0.1832 V, VTR 0.6275 V, OUTP 0.4582 V, OUTN 0.4533 V). The bench's own hints on eight multiplier nodes were dropped. The run with 25.5 kΩ behind LVLA was started before the latch nodes were left out, so its nodesets also held A and B at the values that RSTN forces at that point (A high, B low).

The slow and fast corners were not run in this pass. The multiplier has no working operating point of its own there yet (doc/design_notes/cmult-qfg.md), so the selftest can't be expected to get past its first two decks at those corners.
