# Self-test count on the whole circuit

The selftest bench runs the test mode on the whole transistor circuit with the logic in d_cosim and compares Ceq from the SDO count with the multiplier's ac fit at 10 Hz. The runs are at tt without mismatch. Besides the count, the command prints the Ceq that OUTP's slope gives between 0.41 and 0.49 V on each ramp, to tell a node fault from a count fault.

## Results with the rebuilt multiplier

These runs use the multiplier with all five parts (doc/design_notes/cmult-qfg.md), the comparator's NOR latch (doc/design_notes/comparator.md) and the command with its limits by count, at tt without mismatch, on 2026-12-24.

| Run | Count | Ceq from count | Ramp Ceq, up / down | Ceq, ac fit | Error | Limit |
|---|---|---|---|---|---|---|
| `signoff sim signoff/tidmul.toml selftest --corner tt -j 1 --samples 0` | 376 (189 up, 187 down) | 188.0 pF | 188.1 / 188.2 pF | 197.7 pF | 4.91% | 3% |
| the same with `--at lvla_ohm=25500` and 1 ns clock edges | 399 (180 up, 219 down) | 199.5 pF | 187.5 / 187.1 pF | 197.7 pF | 0.90% | 3% |

No fault code was reported in either run. The same count of 376 (ramp Ceq 188.0 and 188.3 pF) came again from `signoff sim signoff/tidmul.toml selftest --corner tt,ss_1v08_0c,ff_1v32_70c -j 3` at 37e6960, with the clock pad returned to a rail and wire loads in the comparator (selftest-runtime.md). The split into up and down counts is read from the waveforms (LVLSEL and INJ_DN edges).

### Where the 4.9% comes from

The count agrees with the node. Ceq from the slope of OUTP between 0.41 and 0.49 V is 188.1 and 188.2 pF on the two ramps, against 188.0 pF from the count, and the comparator read every crossing within 1 mV of its level. The error therefore lies in the ramp itself, and it splits in two.

The test current is 1.8% high. A scratch copy of the run with a zero-volt source in series with the sink switch read 203.7 nA while draining at OUTP = 0.376 V (`ngspice -b`, 2026-12-24). The count assumes 200 nA, so it reads Ceq 1.8% low. The architecture allows ±0.7% for the test current mirror, so the test current is outside its share of the budget. The source current is the sink current copied by the reflector, so it is high by about as much.

With 203.7 nA the ramps give 191.6 pF, which is 3.1% under the ac fit at 10 Hz. cmult_ramp gives K at 2 nA through Cb within 0.44% of small signal on the multiplier alone, and the coupling gap is 0.22%, so neither explains it. Both ramps also ring after each reversal of the current. For the first 5 µs the node moves at 7 to 9 mV/µs, which is 22 to 28 pF, so only the node capacitor takes the current while the K path catches up. The node then swings back against the ramp and rings with a period of about 10 µs. The ring is still there 60 µs after the reversal (slope from 0.83 to 1.40 mV/µs over 5 µs windows), so it runs through most of each counted ramp. The counted ramps started 44 µs (up) and 28.5 µs (down) after their reversal. What remains of the 3.1% is the multiplier's large-signal behaviour at the test current in the whole circuit, which these runs can't separate further.

| Event | Time | OUTP |
|---|---|---|
| drain starts, CMP reads below LVLA | 34.5, 36.0 µs | 0.405 V |
| reversal to source | 103.0 µs | 0.319 V |
| LVLA crossing read | 147.0 µs | 0.400 V |
| LVLB crossing read | 241.5 µs | 0.501 V |
| reversal to sink | 307.0 µs | 0.569 V |
| LVLB crossing read | 335.5 µs | 0.500 V |
| LVLA crossing read, end of count | 429.0 µs | 0.400 V |

### With 25.5 kΩ behind LVLA

With 25.5 kΩ more at the LVLA source (the high source resistance case of the reversal step) the count came out at 399, 0.9% from the ac fit, but this agreement is a coincidence. The node's own slopes give 187.5 and 187.1 pF, or about 375 counts, so the count is 6% above its own node, and it lands near the ac fit only because the node ramps 5% low. After the reversal to sink (302.0 µs, OUTP 0.570 V) the node fell 53 mV in 5 µs and crossed LVLB during that fast part, 8.5 µs after the reversal, then went back above LVLB for several microseconds. The logic had already switched to LVLA and counted the falling ramp from that early crossing, 219 clocks against about 187 from the slope. The rising ramp counted 180 against about 188, because its LVLA crossing came 44 µs after the reversal while the node still rang, and LVLA itself sat about 6 mV high with the clamp current through 25.5 kΩ (the comparator read OUTP 5.5 mV above 0.40 V as below). No arming fault was raised, because the node was still above LVLB at the DOWN_ARM check, 4 clocks after the reversal, and only the fast part that followed reached past it. This run used 1 ns clock edges, because the 3 ns deck was not ready when it started. The same case with the committed 3 ns deck (`signoff sim signoff/tidmul.toml selftest --corner tt -j 1 --samples 0 --at lvla_ohm=25500`, 2026-12-24) stopped with the timestep too small at 205.75 µs, in the rising count, so it gave no count.

### What is needed

The node has to follow the test current at its small-signal Ceq within a few microseconds of a 400 nA reversal, without ringing. At present the K path lags by about 5 µs, and in the first 10 µs the node covers 50 to 70 mV, about the whole 64 mV of room that 128 clocks of overshoot give at 200 pF. It then rings for more than 60 µs. A case in the multiplier's own benches with the test current reversing (2 nA through Cb changing sign) would show this, with the settled slope and the settling time as figures. On the inject side the sink has to come within 0.7% of 200 nA, which it now misses by 1.8%.

## Results with the first multiplier

These are the earlier runs, kept for comparison. Both were made on 2026-12-24 with the command's ngspice time limit lifted to 2400 s (`--limit 2400` added to the bench's command in signoff/tidmul.toml for these runs only), because the transient takes about 1000 s (see selftest-runtime.md).

| Run | Count | Ceq from count | Ceq, ac fit | Error | Limit |
|---|---|---|---|---|---|
| `signoff sim signoff/tidmul.toml selftest --corner tt -j 1 --samples 0` | 320 | 160 pF | 199 pF | 19.6% | 3% |
| the same with `--at lvla_ohm=25500` (25 kΩ more behind LVLA) | 302 | 151 pF | 199 pF | 24.1% | 3% |

No fault code was reported in either run, so the arming checks passed.

### Why the count was low

The logic counted what the comparator showed. The CMP edges in the waveform give 187 clocks on the rising ramp and 133 on the falling one, 320 in all, exactly the count on SDO. The error is in the node.

| Event at tt | Time | OUTP |
|---|---|---|
| drain starts, CMP reads below LVLA | 34.5, 36.0 µs | 0.405, 0.394 V |
| reversal to source | 103.0 µs | 0.299 V |
| LVLA crossing read | 116.5 µs | 0.405 V |
| LVLB crossing read | 210.0 µs | 0.503 V |
| reversal to sink | 275.5 µs | 0.577 V |
| LVLB crossing read | 283.0 µs | 0.494 V |
| LVLA crossing read | 349.5 µs | 0.396 V |

After each reversal of the test current, the node first moves at 11 to 14 mV/µs. That is 200 nA plus another 150 to 210 nA into the 30 pF across the node, so the multiplier's output keeps driving in the old direction while it swings over. This lasts 12 to 15 µs, and then the node stalls for 5 to 10 µs while the K path settles. Only after that does it ramp at 1.0 to 1.1 mV/µs. The output devices' gates show the cause. ERRA falls from 0.202 to 0.160 V and ERRB rises from 0.168 to 0.201 V, at about 2.5 mV/µs, over the 17 µs after the reversal at 103 µs, so the error amplifier's slew sets how fast the class-AB output trades sinking for sourcing (a 122 µs rerun saving those nets, 2026-12-24). Against a node that ramps at 190 pF from the reversal on, OUTP ends up 90 to 110 mV ahead. The 128 clocks of overshoot leave 64 mV of room at 200 pF (here 101 mV before the rising ramp, helped by the fast start of the drain, and 77 mV before the falling one). The rising ramp's LVLA crossing came 13.5 µs after the reversal, at the end of the fast part, and its count of 187 matches the settled slope. The falling ramp's LVLB crossing came only 7.5 µs after its reversal, in the middle of the recovery, and it counted 133 where about 187 were due.

The arming rule (the reversal step under half of the room) was written for the resistive step, 400 nA times ESR, the clamp and the LVLA source. The multiplier's large-signal recovery comes on top of that and is larger than the whole room.

To see what more room buys, the logic was rebuilt with 256 clocks of overshoot and the same deck run directly with `ngspice -b` (2026-12-24, 20 min). The rising ramp again counted 187, from 240.0 to 333.5 µs, so the room does not change it. The run stopped with "timestep too small" at 489.5 µs, 26 µs after the falling reversal from about 0.64 V, so it gave no falling count and no SDO frame.

Once settled, the rising ramp gives 177 to 192 pF, falling as OUTP rises from 0.43 to 0.57 V, and the falling ramp 174 to 204 pF. Even with room enough, the count would come out about 6% below the ac fit (two ramps of 187 against 199 pF), which matches the class-AB and K-at-test-current concern (the design review's N2 asks for K at the test current within 0.8% of small signal).

The comparator read the levels 3 to 5 mV late in the direction of travel. This cancels within a ramp only where the slope is the same at both crossings, and the recovery breaks that too.

With 25.5 kΩ behind LVLA the counts were 178 and 124. The clamp's current through that resistance moves LVLA itself, which is both the clamp level and the comparator's reference, by a few millivolts in opposite directions on the two ramps (crossings read at 0.408 V rising and 0.391 V falling). The recovery again dominates.

### What would fix it

The node has to ramp at its small-signal Ceq within well under 32 mV of the reversal. That is a property of the multiplier's K path under a 200 nA reversal (slew of the error amplifier and the class-AB output, with the adaptive bias in place), and it belongs in the multiplier's own benches as a case with the test current reversing. A longer overshoot only buys room at the cost of test time, and does nothing for the 5% in the settled ramp.

## Results with the first QFG cut

The same bench was run once more with the first QFG cut of the multiplier (doc/design_notes/cmult-qfg.md, before its second pass) and the 420 s limit lifted: `signoff sim signoff/tidmul.toml selftest --corner tt -j 1 --samples 0` with `--limit 2400` on the command, 2026-12-24. It took 22 min 33 s, of which the transient was 1337 s.

| Figure | Value |
|---|---|
| count (up plus down) | 410 |
| Ceq from the count | 205 pF |
| Ceq from the settled slopes, rising and falling | 189.1 and 193.2 pF |
| Ceq from the ac fit at 10 Hz | 193.6 pF |
| error | 5.87% (row: 3%) |

The count now reads high rather than low. The settled slopes sit within 2.4% of the ac fit, so most of the error comes from the time between each reversal and the settled ramp, which the two ramps no longer cancel.
