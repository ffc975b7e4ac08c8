# Capacitance multiplier, QFG cut

This cut replaces the DC-coupled K path of the first cut (see cmult-first-cut.md, kept as history). It works at typical with its ten mismatch samples. The slow and fast corners are still open, and what was tried there is listed at the end.

## How it works

Each side has a folded current follower. The follower M2 (PMOS, well on its source XA) copies OUTP onto XA, and the Cb current that enters XA is taken by the shunt device M1, whose source current runs through the input sampler. The M2 drain node DA is loaded by a quad on one tail: a diode of three units and one unit whose gate sits on the other side's DA. That cross-coupled unit is the cross-coupled common-gate pair of the technique. It cancels a third of the diode's conductance for the differential signal and none for the common mode, so DA's differential resistance and the follower loop gain rise by 1.5. From DA the common-gate stack M3 (PMOS, gate on VSS, cascoded) carries the signal into the M1 gate, which is an integrating node.

The input samplers are triode units on the VTR line. Both run into a shared leg SC, so SC carries the sum of the two M1 currents and no differential signal. The idle loop in cmult_adapt compares SC with a copy of the leg at twice the wanted M1 idle and trims the sinks under the followers. A copy of the leg with two hanging sampler chains is used as the reference, because the sampler units' gate leakage also flows into SC.

The adaptive bias is the rectifier of the reference technique: PMOS level shifters on VG1A and VG1B, and a cross pair whose summed current grows as cosh of the gate difference. A quarter of the sum goes into each feed (below the feed cascode, so it costs no PLR), and the same quarter twice into the idle loop's reference, so the loop accepts the lift instead of removing it.

The K path is AC-coupled through the quasi-floating-gate error amplifier in cmult_erramp. The plus input of side A gets SNA through 5 pF and VK through a pseudo-resistor, the minus input gets SOA through 5 pF and ERRA through a pseudo-resistor, so ERRA sits at VK at DC and M5 idles at 40 nA whatever M1 carries. Above the coupling corner the amplifier makes the output sampler follow the input sampler. Each output sampler has nine segments of three units against fifteen units in the input sampler, so the output current is 45 times the M1 signal (the push-replica M7 shares the sampler with M5, which costs a factor 1.25). M9 mirrors M7 four times, so each side pushes what it sinks. With 40 pF across the node, Ceq is about 200 pF.

| Leaf | Ports |
|---|---|
| cmult_core | VDD VSS OUTP OUTN XA XB CAA CAB VG1A VG1B DAA DAB SNA SNB SC SOA SOB VTR VCN VCP VFN VBP VBN |
| cmult_ktune | VDD VSS VK VPR VTR VCN VCP VBP VBN ENI ENB |
| cmult_output | VDD VSS OUTP OUTN ERRA ERRB SOA SOB VCN ENI ENB |
| cmult_erramp | VDD VSS SNA SNB SOA SOB ERRA ERRB VK VPR WAKE VBP ENB |
| cmult_adapt | VDD VSS VG1A VG1B SC CAA CAB VFN VTR VBP VBN ENI ENB |

The cmult port list is unchanged (VDD VSS OUTP OUTN VBP VBN WAKE ENI ENB), as are the net names VG1A, VG1B, ERRA, ERRB, XA and XB inside it. cmult_input is gone, its devices are in cmult_core.

### Levels at typical

| Quantity | Value |
|---|---|
| follower current, per side | about 147 nA |
| M1 idle, per side | about 8 nA (SNA 75 mV, SC 23 mV) |
| M5 and M9 idle | 41 nA (ERRA 0.183 V) |
| output sampler drop at idle | 6.9 mV, so alpha is about 5 |
| pseudo-resistor gate VPR | 0.083 V, VK 0.183 V |
| K path coupling corner | 2.05 Hz (fit) |
| supply current of the multiplier | 675 nA |

### Capacitor area

| Capacitor | Area (um2) |
|---|---|
| Cb, 2 pF | 1332 |
| node capacitor, 40 pF | 26569 |
| coupling capacitors, 4 x 5 pF | 13317 |
| Miller capacitors, 2 x 1.2 pF | 1568 |
| idle loop capacitor, 1 pF | 676 |
| total | 43462 |

That is 33% of a plain 200 pF cap_cmim (133333 um2). The node capacitor is the largest part. It sets the node loop's gain, and a smaller one needs faster follower and error loops.

## Results at typical

All figures are from the schematic, run on 2026-12-24 with `signoff sim signoff/tidmul.toml BENCH --corner tt -j 3` (samples where the row has them).

| Bench | Figure | Value |
|---|---|---|
| cmult_ac, 10 samples | ceq_10hz_pf | 193.6 nominal, 181 to 216.7 over the samples |
| cmult_ac | phase_lag_min_deg | 82.61 (80.38 in the worst sample) |
| cmult_ac | ceq_1hz_pf, ceq_2p3hz_pf | 91.8, 140.3 |
| cmult_ac | k, corner_hz, esr_kohm, plr_gohm | 99.44, 2.05, 104.8, 2.92 |
| cmult_ac, 10 samples | corner_hz | 1.70 to 2.42 |
| cmult_ac, 10 samples | erra_v, errb_v | 0.172 to 0.196 V |
| cmult_loop | pm_deg | 70.5 |
| erramp_loop | pm_deg | 53.6 |
| cmult_latch, 10 samples | latch_ratio | 0.325 to 0.470 (0.333 nominal) |
| cmult_ramp (`-j 1 --samples 0`) | k_error_pct | -6.7 (limit 0.8) |
| cmult_ramp | out_min_na, idle_na, cb_up_na, cb_down_na | 11.0, 41.1, 2.17, -2.23 |
| filter (`--samples 0`, -j 1) | gain, fc_hz | 5.102, 100.6 Hz |

cmult_latch prints gm of the cross-coupled unit over gm of the diode on each side, 1 being the latch point. M3's own conductance at DA is left out, so the figure is an upper bound. It reads device parameters by name, which holds on the schematic only. Once the core is drawn the ratio has to come from an ac measurement at DAA and DAB.

cmult_ramp clamps OUTN, drives OUTP with 200 nA and 20 nA both ways (2 nA and 0.2 nA through Cb) and compares the two-way Ceq. A constant current at OUTP cancels between the two signs. The preset is held for 400 us first, because the transient's own operating point leaves the coupling capacitors charged (see below). It takes 45 s at one corner.

### Shifts of the quasi-floating inputs

From `signoff sim signoff/tidmul.toml erramp_qfg --corner C -j 1 --samples 0` on 2026-12-24. The amplifier runs alone with its sampler nodes held through their own resistance. The shift is the node against its DC source, from an operating point with the presets open and 10 ms after a preset release.

| Corner | plus / minus shift at the operating point (mV) | side mismatch (mV) | ERRA drift in 10 ms (mV) |
|---|---|---|---|
| tt | 4.50 / 4.61 | 0.11 | 0.16 |
| ss_1v08_0c | -183 / -255 | 71.5 | 3.5 |
| ff_1v32_70c | 0.025 / 0.024 | 0.0006 | -2.4 |

At typical the mismatch is well inside 1.5 mV. At the corners the pseudo-resistor bias does not hold its conductance: at ss_1v08_0c the nodes are set by leakage, and at ff_1v32_70c the pseudo-resistors are so conductive that the K path's corner moves to about 780 Hz (cmult_ac at that corner).

## Failures met on the way

| Failure | Cause | Fix |
|---|---|---|
| M1 off, SNA 90 mV with 0.35 pA through the sampler | the triode units leak about 1.3 nA each from a gate at VDD (6.4 nA at ff) into the sampler chain | VTR from a diode stack near 0.6 V, where a unit leaks about 50 pA, and a reference that copies the leakage |
| follower sinks at twice their current, DA at 0.04 V | a 2u/8u NMOS copy of the 1u/4u VBN unit carries 46 nA, not 25; the NMOS current hardly scales with L | every mirror copy is the 1u/4u unit, in series stacks where a fraction is needed |
| Ceq 202 to 280 pF over samples, the idle loop moving with the signal | the first idle loop sensed SNA and SNB on one PMOS pair, which follows the lower one once their DC levels differ, so it saw the differential signal | shared sampler leg SC, sensed alone |
| Ceq 539 pF, M1 carrying 2.6 times the Cb current | M4 cross-coupled straight onto DA with M3 as the only positive conductance; with the M1 gate integrating, M3's conductance vanishes at low frequency and the pair latches in the small-signal sense | diode of its own on DA on the same tail as the cross-coupled unit |
| M1 absorbing 75 to 82% of the Cb current | M3 in triode (0.06 V across it) under a high M1 gate | M1 at high density, M3 as a low-density stack with a high-density cascode |
| shift of 8 mV at typical with 14 Gohm pseudo-resistors | the NMOS dummies across the QFG nodes had their gates at VDD in normal mode and leaked about 0.6 pA into each node | dummies removed; the matched presets of a side stay on one edge |
| node loop 30 degrees, error loop 22 degrees | the follower loop pole (about 15 kHz, 250 fF on the M1 gate) and the error loop pole (about 20 kHz) sat together under a node loop gain of about 4 | no capacitor on the M1 gate, Miller capacitor raised to 1.2 pF so the error loop is the dominant pole |
| operating point fails in two samples | ngspice's gmin of 1 pS is a tenth of the pseudo-resistors' conductance | gmin of 1 fS in the multiplier's benches |
| retreating output at 1.5 nA, K 9% low in the ramp | the rectifier's rest current (0.5 nA a feed) was too small to lift M1 by the Cb current | rectifier at twice the current (1 nA a feed at rest); four times gave a 21.8 nA floor but pushed M1 gates into M3's headroom and broke one sample |

## Open points

**Corners.** Neither corner works yet. The attempts so far are recorded here, each run with `signoff sim signoff/tidmul.toml cmult_ac` (or erramp_qfg) `--corner C -j 1 --samples 0` on 2026-12-24.

| Attempt | Figure | Cause |
|---|---|---|
| the baseline of this cut | ss_1v08_0c: no operating point (gmin and source stepping fail). ff_1v32_70c: ceq_10hz_pf 35.9, phase lag 74.95 deg, M1 gates at 0.76 V and the follower loop at its rail | at ff the M1 cascode gate VCN (0.23 V) leaves M1 no drain room over SNA; at ss the QFG nodes have no DC level that the solver can reach |
| M1 cascode gate on VTR instead of VCN | ff unchanged (ceq_10hz_pf 34.2, M1 gates 0.71 V), phase lag at tt fell to 79.6 deg | VTR is only 0.35 V at ff, so the sampler units run near weak inversion and SNA rises to 0.29 V; reverted |
| VTR from four sampler units in series at 50 nA | tt ceq_10hz_pf 311, ff still dead, ss no operating point | the stack runs in moderate inversion, so VTR is 0.46 V at tt, the units' resistance and nonlinearity change and K moves by half; reverted |
| pseudo-resistor bias with a saturated 0.15u/4u diode | corner at tt 6.1 Hz (ceq_10hz_pf 158), ss shift unchanged at -183 mV | the bias current rose several times at tt and the ss operating point is not set by the bias; reverted |
| the same diode with twelve units in the pA stack | tt corner 2.55 Hz, ceq_10hz_pf 190.6; ss shift -171 / -258 mV | at ss, 0 C the pA stack's gate (pb1) sits at 76 mV, so the replica carries far less than a pA, VPR ends 13 mV under VK and the last pseudo-resistor unit of each chain is open; the QFG nodes then follow junction leakage; reverted |

With the presets closed, the operating point at ss_1v08_0c converges (M1 gates 0.25 V, SNA 44 mV, ERRA 0.272 V), so the slow corner's missing operating point is the QFG nodes and not the follower. The mirrors that make the pA bias change geometry on the way (0.15u/16u from the 1u/4u VBP unit), and their ratio does not hold in subthreshold across corners.

What comes next, in order: a VTR line that holds the units' overdrive (a replica unit held at a fixed resistance by a small loop in cmult_ktune); a VCN line for the M1 cascode that follows SNA; a pseudo-resistor bias built from stacks of one unit geometry, so its current does not collapse at ss, 0 C; then the ramp K error.

**One equilibrium.** The operating point at typical is the working one, but a transient's own operating point lands elsewhere: with OUTP and OUTN held at 0.45 V, ngspice's transient operating point has the M1 gates at 0.78 V and ERRA at 0.22 V. The follower recovers in about 50 us, but the coupling capacitors keep the wrong charge for the 0.5 s of the pseudo-resistors. With the preset held for the first 400 us the circuit settles to the operating point's values (41 nA idle) and stays there after the release, so a preset held through the wake-up gets round it, but the second state itself is still there. The filter bench at typical still reaches gain 5.102 and fc 100.6 Hz.

**Coupling corner in the samples.** One of the ten samples at typical reads a corner of 2.42 Hz, over the 2.3 Hz aimed at. Pseudo-resistors of 32 units instead of 20 put the corner at 1.23 to 1.57 Hz over the samples (ceq_10hz_pf 177.1 to 217, cmult_pm 70.5, erramp_pm 53.5), but the filter bench's transient then stopped at 6.1 us with the timestep too small at IBIAS, with the bench's ideal reference and with a PMOS reference alike. That transient starts from the railed operating point described below, so the longer pseudo-resistors were reverted until the second state is gone.

**K at the test current.** cmult_ramp reads K 6.7% low at 2 nA through Cb against 0.2 nA, with the retreating output at 11 nA. The limit is 0.8%. With a diode of two units on DA (latch ratio 0.5) it read 3.6% low, so the follower loop gain bears on it. Not yet located; the triode samplers see about 35 mV more at 2 nA, and the follower loop's absorption of the Cb current (about 90% at low frequency) changes with the M1 current.

**Self-test agreement.** The ramp's small-current Ceq (196.8 pF) follows the high-frequency Ceq, which is 3 to 4% above Ceq at 10 Hz because of the coupling corner. The self-test row compares with Ceq at 10 Hz, so a lower corner (1 Hz) will be needed there.

**Other.** The phase_lag row is met at the nominal point (82.6 deg); the worst mismatch sample reads 80.4 deg. The idle loop trims the sinks under the followers rather than the feeds themselves, which has the same effect on the M1 idle and keeps the trim's conductance off XA. Power-down was not run with this cut; the new parking devices are on VTR, VCN, VCP, VFN, the rectifier's mirror and the error amplifier's nodes.

The whole-circuit benches (wake, startup, thd, power, pdown, selftest) were not run with this cut.
