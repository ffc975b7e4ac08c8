# Capacitance multiplier, QFG cut

This cut replaces the DC-coupled K path of the first cut (see cmult-first-cut.md, kept as history). It works at typical with its ten mismatch samples. The slow and fast corners are still open, and what was tried there is listed at the end.

## How it works

Each side has a folded current follower. The follower M2 (PMOS, well on its source XA) copies OUTP onto XA, and the Cb current that enters XA is taken by the shunt device M1, whose source current runs through the input sampler. The M2 drain node DA is loaded by a quad on one tail: a diode of three units and one unit whose gate sits on the other side's DA. That cross-coupled unit is the cross-coupled common-gate pair of the technique. It cancels a third of the diode's conductance for the differential signal and none for the common mode, so DA's differential resistance and the follower loop gain rise by 1.5. From DA the common-gate stack M3 (PMOS, gate on VSS, cascoded) carries the signal into the M1 gate, which is an integrating node.

The input samplers are triode units on the VTR line. Both run into a shared leg SC, so SC carries the sum of the two M1 currents and no differential signal. The idle loop in cmult_adapt compares SC with a copy of the leg at twice the wanted M1 idle and trims the sinks under the followers. A copy of the leg with two hanging sampler chains is used as the reference, because the sampler units' gate leakage also flows into SC.

The adaptive bias is the rectifier of the reference technique: PMOS level shifters on VG1A and VG1B, and a cross pair whose summed current grows as cosh of the gate difference. A quarter of the sum goes into each feed (below the feed cascode, so it costs no PLR), and the same quarter twice into the idle loop's reference, so the loop accepts the lift instead of removing it.

The K path is AC-coupled through the quasi-floating-gate error amplifier in cmult_erramp. The plus input of side A gets SNA through 5 pF and VK through a pseudo-resistor, the minus input gets SOA through 5 pF and ERRA through a pseudo-resistor, so ERRA sits at VK at DC and M5 idles at 40 nA whatever M1 carries. The pseudo-resistors' gate VPR comes from a replica of 32 pseudo-resistor units in parallel carrying the pA bias, so each chain conducts about a third of what the first version's four-unit replica gave and the coupling corner sits near 0.7 Hz. Above the coupling corner the amplifier makes the output sampler follow the input sampler. Each output sampler has nine segments of three units against fifteen units in the input sampler, so the output current is 45 times the M1 signal (the push-replica M7 shares the sampler with M5, which costs a factor 1.25). M9 mirrors M7 four times, so each side pushes what it sinks. With 40 pF across the node, Ceq is about 200 pF.

Each error amplifier runs on 50 nA in its first stage and 50 nA in its second. The input pair is 0.15u/3.3u, in moderate inversion, so its gm is about what the first version's 0.5u/1u pair gave at half the current. The slew rate on the 1.2 pF Miller capacitor doubles (about 40 mV/us) while the loop's crossover stays put. This is what holds K at the test current (see the failures below).

VTR gets a start-up follower in cmult_ktune. While WAKE is high, a weak NMOS follower with two diodes under it lifts VTR from VDD, so the samplers conduct before the follower loops come up. Its level stays under the working VTR (0.628 V), so it carries nothing once the line is up and the coupling capacitors are preset at the working levels. Without it VTR crawls up on its 25 nA through the samplers' gate capacitance, every sampler is open meanwhile, the M1 gates rail at VDD and the idle loop's reference node flies up, and the transient stopped with the timestep too small when the samplers finally turned on.

| Leaf | Ports |
|---|---|
| cmult_core | VDD VSS OUTP OUTN XA XB CAA CAB VG1A VG1B DAA DAB SNA SNB SC SOA SOB VTR VCN VCP VBN |
| cmult_feed | VDD VSS CAA CAB DAA DAB VG1A VG1B VBP VBN VFN |
| cmult_ktune | VDD VSS VK VPR VTR VCN VCP VBP VBN WAKE ENI ENB |
| cmult_output | VDD VSS OUTP OUTN ERRA ERRB SOA SOB VCN ENI ENB |
| cmult_erramp | VDD VSS SNA SNB SOA SOB ERRA ERRB VK VPR WAKE VBP ENB |
| cmult_adapt | VDD VSS VG1A VG1B SC CAA CAB VFN VTR VBP VBN ENI ENB |

The cmult port list is unchanged (VDD VSS OUTP OUTN VBP VBN WAKE ENI ENB), as are the net names VG1A, VG1B, ERRA, ERRB, XA and XB inside it. cmult_input is gone, its devices are in cmult_core. cmult_ktune now takes WAKE, so every bench that wires the leaves itself passes it.

### Levels at typical

| Quantity | Value |
|---|---|
| follower current, per side | about 147 nA |
| M1 idle, per side | about 8 nA (SNA 75 mV, SC 23 mV) |
| M5 and M9 idle | 41 nA (ERRA 0.183 V) |
| output sampler drop at idle | 6.8 mV, so alpha is about 5 |
| error amplifier, per side | 50 nA tail, 50 nA second stage |
| K path coupling corner | 0.73 Hz (fit) |
| supply current of the multiplier | 778 nA |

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

All figures are from the schematic, run on 2026-12-24 with `signoff sim signoff/tidmul.toml BENCH --corner tt -j 3` for cmult_ac and cmult_latch (with their ten samples) and `-j 1 --samples 0` for the rest, one bench at a time. Two signoff runs started side by side in one worktree gave mixed-up figures once, so they were not trusted.

| Bench | Figure | Value |
|---|---|---|
| cmult_ac, 10 samples | ceq_10hz_pf | 197.7 nominal, 176.1 to 217.3 over the samples (187 to 219.4 before the power-down change) |
| cmult_ac | phase_lag_min_deg | 83.17 (80.09 in the worst sample, 81.26 before) |
| cmult_ac | ceq_1hz_pf, ceq_2p3hz_pf | 167.4, 190.0 |
| cmult_ac | k, corner_hz, esr_kohm, plr_gohm | 99.07, 0.73, 96.3, 2.93 |
| cmult_ac, 10 samples | coupling_gap_pct | -0.32 to 1.07 (0.22 nominal) |
| cmult_ac, 10 samples | corner_hz | 0.56 to 1.53 (fit, see below) |
| cmult_ac, 10 samples | erra_v | 0.159 to 0.217 V |
| cmult_ac | supply_na | 778 |
| cmult_loop | pm_deg | 77.6 |
| erramp_loop | pm_deg | 60.9 |
| cmult_latch | latch_ratio | 0.333 nominal |
| cmult_ramp | k_error_pct | -0.43 (limit 0.8) |
| cmult_ramp | out_min_na, idle_na, cb_up_na, cb_down_na | 13.2, 43.1, 2.03, -2.00 |
| cmult_rampup | ramp_vg1_v, ramp_err_v, ramp_sna_mv at 1 ms | 0.2108, 0.1868 (VK 0.1836), 75.48 |
| cmult_dead | dead_left, dead_vg1_v, dead_err_v at 1 ms | 1, 0.2108, 0.1863 (it stopped at 5.5 us before the power-down change, see below) |
| filter | gain, fc_hz | 5.047, 102.3 Hz |

The table was rerun on 2026-12-24 after the power-down change below, with the same commands. The nominal figures moved in the last digit only. The mismatch samples are a new draw, because four devices were added to the netlist and the fixed-seed draws of every later device moved with them, so the spread is not comparable sample by sample with the earlier run. The worst sample's phase lag (80.09 deg) is close to its row and is worth watching on the next change.

coupling_gap_pct is the part of Ceq at 100 Hz that is missing at 10 Hz. It is what the self-test row needs, because the ramp sees the high-frequency Ceq and the row compares with Ceq at 10 Hz. The impedance fit now starts at 2 Hz. Below 1 Hz several mismatch samples carry a second slow term (Ceq rising again towards 0.1 Hz in some, falling to zero in others) that the one-corner model cannot describe, and with the fit from 1 Hz one sample missed its 2% bound. With the fit from 2 Hz a corner under 2 Hz is read from the slope it leaves in the band, so corner_hz is an estimate and coupling_gap_pct is the figure to go by.

cmult_latch prints gm of the cross-coupled unit over gm of the diode on each side, 1 being the latch point. M3's own conductance at DA is left out, so the figure is an upper bound. It reads device parameters by name, which holds on the schematic only. Once the core is drawn the ratio has to come from an ac measurement at DAA and DAB.

cmult_ramp clamps OUTN, drives OUTP with 200 nA and 20 nA both ways (2 nA and 0.2 nA through Cb) and compares the two-way Ceq. A constant current at OUTP cancels between the two signs. The preset is held for 400 us first, because the transient's own operating point leaves the coupling capacitors charged (see below). It takes about 30 s at one corner.

### Shifts of the quasi-floating inputs

From `signoff sim signoff/tidmul.toml erramp_qfg --corner C -j 1 --samples 0` on 2026-12-24. The amplifier runs alone with its sampler nodes held through their own resistance. The shift is the node against its DC source, from an operating point with the presets open and 10 ms after a preset release.

| Corner | plus / minus shift at the operating point (mV) | side mismatch (mV) | ERRA drift in 10 ms (mV) |
|---|---|---|---|
| tt, first version | 4.50 / 4.61 | 0.11 | 0.16 |
| tt, this pass | 38.96 / 39.13 | 0.17 | 0.67 |
| ss_1v08_0c, first version | -183 / -255 | 71.5 | 3.5 |
| ss_1v08_0c, this pass | -184.6 / -351.1 (0.12 / -5.71 after 10 ms) | 166.5 (5.84 after 10 ms) | 6.33 |
| ss_1v08_0c, series-stack VPR bias (not kept) | -189.2 / -318.3 (0.12 / -0.36 after 10 ms) | 129.1 (0.47 after 10 ms) | 0.98 |
| ff_1v32_70c, first version | 0.025 / 0.024 | 0.0006 | -2.4 |
| ff_1v32_70c, this pass | 0.048 / 0.053 | 0.005 | 2.57 |

The rows of this pass were rerun on 2026-12-24 with the power-down change in. The series-stack row is the VPR bias of the second corner pass (below) in the amplifier alone. With 10 ms against an R_PR C_c of about 2 s at ss, the transient figures show how little the nodes move after the release rather than where they settle, and the operating point still puts both inputs far under their sources, which we have not explained. The shift at typical grew about eight times this pass, because the pseudo-resistors conduct a third as much and the input pair's gate leakage now works against them. Plus and minus still shift alike, so the side mismatch (0.18 mV) stays well inside 1.5 mV.

At typical the mismatch is well inside 1.5 mV. At the corners the pseudo-resistor bias does not hold its conductance: at ss_1v08_0c the nodes are set by leakage, and at ff_1v32_70c the nodes are tied to their sources, but by the presets rather than the pseudo-resistors (see the corner attempts below), which is why the shift there is so small.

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

| K 6.7% low at 2 nA through Cb in cmult_ramp | the error amplifiers slewed at about 20 mV/us (25 nA into 1.2 pF). At the start of the ramp M1B overshot to about 22 nA (SNB 179 mV against 92 mV settled), ERRB rose at the slew limit and the two sides rang at about 25 kHz through the whole measuring window, so the window's average slope read low. At 0.2 nA the same bench settles within 15 us | twice the current in both stages and an input pair in moderate inversion, so the slew doubles at the same crossover |
| the filter transient stopped at 6.1 us, timestep too small at IBIAS, once the pseudo-resistors were made less conductive | the transient's own operating point failed every stepping method and fell back to ngspice's pseudo-transient, which stops with the nodes still moving (capacitor currents of a few nA at the "operating point", VTR at 0.16 V, M1 gates at 0.4 mV, node at 0.06 V). The transient then started from that snapshot | in the filter bench the output latch's .ic was the difference: without it the operating point converges by dynamic gmin stepping. The bench also takes gmin = 1 fS, as the multiplier's benches do, because 32 pseudo-resistor diode units each get gmin across a junction, which with 1 pS would carry more than their pA bias |
| the supply-ramp transient of the multiplier stopped at 72 us, timestep too small at the bench reference | VTR rose on its 25 nA through the samplers' gate capacitance, so for tens of microseconds every sampler was open, the M1 gates sat at 1.06 V and the idle loop's reference node SCR at VDD. When the samplers turned on, SCR fell by 0.6 V in 1 us and the step collapsed | start-up follower on VTR during WAKE |
| power-down current 101.96 nA at ff_1v32_70c, about 10 nA of it in the multiplier | three parks held a full VDD across an off NMOS branch (VCP over its VBN unit, the rectifier mirror over M18, the push mirror over the M7 cascode) | a 0.3u/1u PMOS switch on ENB between each parked node and its NMOS branch, 94.38 nA |

## Open points

**Corners.** Neither corner works yet. The attempts so far are recorded here, each run with `signoff sim signoff/tidmul.toml cmult_ac` (or erramp_qfg) `--corner C -j 1 --samples 0` on 2026-12-24.

| Attempt | Figure | Cause |
|---|---|---|
| the baseline of this cut | ss_1v08_0c: no operating point (gmin and source stepping fail). ff_1v32_70c: ceq_10hz_pf 35.9, phase lag 74.95 deg, M1 gates at 0.76 V and the follower loop at its rail | at ff the M1 cascode gate VCN (0.23 V) leaves M1 no drain room over SNA; at ss the QFG nodes have no DC level that the solver can reach |
| M1 cascode gate on VTR instead of VCN | ff unchanged (ceq_10hz_pf 34.2, M1 gates 0.71 V), phase lag at tt fell to 79.6 deg | VTR is only 0.35 V at ff, so the sampler units run near weak inversion and SNA rises to 0.29 V; reverted |
| VTR from four sampler units in series at 50 nA | tt ceq_10hz_pf 311, ff still dead, ss no operating point | the stack runs in moderate inversion, so VTR is 0.46 V at tt, the units' resistance and nonlinearity change and K moves by half; reverted |
| pseudo-resistor bias with a saturated 0.15u/4u diode | corner at tt 6.1 Hz (ceq_10hz_pf 158), ss shift unchanged at -183 mV | the bias current rose several times at tt and the ss operating point is not set by the bias; reverted |
| the same diode with twelve units in the pA stack | tt corner 2.55 Hz, ceq_10hz_pf 190.6; ss shift -171 / -258 mV | at ss, 0 C the pA stack's gate (pb1) sits at 76 mV, so the replica carries far less than a pA, VPR ends 13 mV under VK and the last pseudo-resistor unit of each chain is open; the QFG nodes then follow junction leakage; reverted |
| this pass (32-unit replica, 50 nA error amplifiers), no corner change | ss_1v08_0c: no operating point, the transient fallback also fails. ff_1v32_70c: ceq_10hz_pf 36.4, phase lag 74.5 deg, k 20.6, M1 gates 0.81 V, SNA 196 mV, VTR 0.347 V | unchanged causes. At ff the pA stack's diode gate pb1 sits at 1.5 mV, so the replica carries nothing and VPR is set by leakage. With the presets lengthened to 0.15u/10u the ff Ceq stayed at 35 pF from 0.1 Hz to 10 kHz, so the 785 Hz corner that the fit reads there only describes a K path that does not work |

With the presets closed, the operating point at ss_1v08_0c converges (M1 gates 0.25 V, SNA 44 mV, ERRA 0.272 V), so the slow corner's missing operating point is the QFG nodes and not the follower. The mirrors that make the pA bias change geometry on the way (0.15u/16u from the 1u/4u VBP unit), and their ratio does not hold in subthreshold across corners.

What comes next, in order: a VTR line that holds the units' overdrive (a replica unit held at a fixed resistance by a small loop in cmult_ktune); a VCN line for the M1 cascode that follows SNA; a pseudo-resistor bias built from stacks of one unit geometry, so its current does not collapse at ss, 0 C and does not vanish at ff, 70 C.

**Corners, second pass.** We took those three items in turn and found three more mechanisms at ff, 70 C on the way. None of the changes is kept, because together they still leave both corners failing and they cost K and ESR at typical. The circuits are back at the typical-only design (plus the power-down change) and the findings are recorded here for the next pass. Every figure is from `signoff sim signoff/tidmul.toml cmult_ac --corner C -j 1 --samples 0` on 2026-12-24 unless another bench is named, and from scratch operating points of the same circuit for the node levels.

The committed circuit reads, at the corners:

| Corner | ceq_1hz_pf, ceq_2p3hz_pf, ceq_10hz_pf | phase_lag_min_deg | k | cmult_loop pm_deg | erramp_loop pm_deg |
|---|---|---|---|---|---|
| tt | 167.4, 190.0, 197.7 | 83.17 | 99.07 | 77.6 | 60.9 |
| ff_1v32_70c | 36.35, 36.36, 36.36 | 74.5 | 20.6 | no crossover (loop gain 0.0002 at 10 Hz) | 90.0 |
| ss_1v08_0c | no operating point | | | | |

What we learned, one mechanism at a time:

| Mechanism | Evidence | What it needs |
|---|---|---|
| the samplers' gates draw a large share of the VTR line | a diode of 20 sampler units in series sets 0.623 / 0.555 / 0.693 V (tt / ff / ss) on its own at 25 nA, with a unit resistance of 0.47 / 0.52 / 0.44 Mohm, but only 0.578 and 0.433 V in the multiplier at tt and ff | more current in the line, or a driven line |
| the three NMOS diodes on VTR follow 3 Vt | VTR 0.628 V at tt, 0.347 V at ff, so at ff the 15-unit input sampler drops 0.51 V at the M1 idle once M1 has headroom | a line that tracks one threshold, such as the sampler-unit diode above |
| the M1 cascode gate VCN has no room over SNA at ff | VCN 0.227 V with SNA 0.18 to 0.20 V, so M1 sits in triode and its gates rail at 0.6 to 0.81 V | a separate M1 cascode line that follows SNA |
| the NMOS presets conduct at ff | 0.15u/1u at VGS = -0.08 V conducts about 6 nS at ff, 70 C (1.5 pS at tt), which ties each QFG node to its source through 170 Mohm. This, not the pseudo-resistors, is why the first cut's fit read a 785 Hz corner | a preset that is off by a few hundred mV at ff |
| a PMOS preset gate at VDD tunnels into the node | 0.6u/0.3u with its gate at VDD leaks 0.53 pA at tt and 2.5 pA at ff into a node at 0.1 V, 0.15u/0.15u leaks 0.11 and 0.53 pA. The input pair leaks 0.26 pA at ff | an off level a few hundred mV over the node, not VDD |
| the pA bias of VPR has no floor at ff | no NMOS diode can carry a sub-nA current there, because a 0.15u/10u unit already carries 1.0 nA at VGS = 0 (24.5 pA at tt, 0.24 pA at ss) | a divider that works in every region, such as a series stack of VBN units |
| the pseudo-resistors' own floor at ff | a 0.15u/8u unit conducts 101 pS at VSG = 0 at ff, 1 pS at tt and 0.025 pS at ss | chains long enough that VSG = 0 is acceptable at ff, with the bias setting tt and ss |
| a pseudo-resistor saturates when the leakage shift passes a few UT | with 5 units of 0.15u/50u, ff shifts of 78 and 60 mV put ERRA 25 mV above VK; once the far end sits several UT over the source the chain carries a fixed current, and the amplifier's DC follower action is lost | the product of shift and coupling corner is I_leak (1 + alpha) / (2 pi C_c), about 280 mV Hz at ff with a 1.74 pA leak and 5 pF. A 1 Hz corner with a shift of one UT needs under about 0.15 pA per node, or a larger C_c |

The attempts, in order:

| Attempt | Figure | Cause |
|---|---|---|
| VTR from eight sampler units in series on four VBP units (100 nA), and a new M1 cascode line VCM in cmult_core (two diodes over six sampler units at 25 nA) | tt: ceq_10hz_pf 188.9, k 94.78, esr_kohm 112.7, phase lag 82.39. ff: M1 gates 0.25 V, SNA 173 mV, but Ceq 36 to 39 pF from 10 to 100 Hz and a fit error of 5.2% | VTR rose from 0.628 to 0.713 V at tt, which lowered K and raised ESR. At ff the NMOS presets short the QFG nodes |
| the same with PMOS presets, gates from an inverter on VDD | tt: ceq_10hz_pf 188.4, ceq_1hz_pf 135.1. ff: 135 pF from 30 Hz to 1 kHz, ceq at 10 Hz 108 pF with the phase at -148 deg | the preset's gate overlap tunnels into each QFG node at ff (2.5 pA for this preset on its own; with the gates at VBP instead, 1.74 pA was measured into a node in the multiplier, 1.54 pA of it from the preset). The K path's high-pass corner sits near 15 Hz, and below it the impedance turns negative-real |
| VPR from eight 2u/1u replica diodes on 62 VBN units in series (about 0.55 nA), with chains of 32 units | tt and ss: no operating point, the transient fallback fails too. ff: ceq_10hz_pf 69.4 | 128 pA-level chain nodes break the operating point |
| the same bias with five-unit chains | tt: corner 1.73 Hz, gap 1.83%, ceq_10hz_pf 186. ff: ceq_10hz 134 pF with the phase at -149 deg, fitted k 75.9. ss: no operating point | the bias now holds the unit conductance (24 / 172 / 13 pS per unit at tt / ff / ss), but the leakage shift at ff still sets the corner |
| preset gates off at VBP, or at a follower level 0.3 V over VK | tt: no operating point. ff: ceq_10hz 62 pF | the lower off level cuts the tunnelling but the typical operating point then fails every stepping method; not found why |
| the original VTR with VCM and the PMOS presets | tt unchanged (197.6 pF, 83.18 deg, k 99.17). ff: 37 pF | VTR 0.347 V at ff leaves SNA at 0.51 V |
| the eight-unit VTR line, VCM, the series-stack VPR bias with five-unit chains, minimum (0.15u/0.15u) PMOS presets gated from VDD and 20 pF coupling capacitors, with the power-down switches in | ff: ceq_1hz_pf -194.9, ceq_2p3hz_pf -76.2, ceq_10hz_pf 110.2, fitted corner 2.65 Hz, gap 17.9%, k 74.6, flat 134 pF from 30 Hz to 1 kHz. With VCM over ten sampler units instead of six, k 77.8 and ceq_10hz_pf 129.4. tt: no operating point | the larger C_c brought the corner down about fourfold, as the shift-corner product says. The multiplied part of Ceq at ff is still only 0.69 of typical. At ff the M3 cascode (gate on VSS) has its source at 0.253 V and its drain, VG1A, at 0.251 V, so it sits in deep triode (39 mV across it at tt), and the follower loop does not take the whole Cb current into M1 (the same loss as the M3 failure in the table above). VG1A is high at ff because SNA is (173 mV). A lower SNA at ff, or a cascode with a larger VSG, is needed there. The typical operating point failed with this mix and with each of its parts undone in turn (C_c back at 5 pF, presets back at 0.6u/0.3u), so the combination does not converge robustly |

At ss_1v08_0c no variant with the presets open reaches an operating point. With the presets closed (WAKE high) it converges (VTR 0.782 V, VK 0.272 V, VPR 0.105 V with the series-stack bias), and the bias block alone converges at ss, so the missing point is in the QFG nodes. Nodesets of 0.25 V on the QFG nodes, a gmin of up to 1 pS and itl1 = 1000 did not help. With the preset gates tied to VDD and WAKE low (presets closed, start-up follower off) the ss point converges, so it is the open QFG nodes and not the VTR follower. In the amplifier alone (erramp_qfg) the ss point exists but sits 185 and 351 mV under its sources, so the minus input ends below VSS at the operating point.

So the ff row needs, together: a VTR line that does not sag under the samplers' tunnelling (and a K retrimmed at typical, or VTR held at 0.63 V there), the VCM line, presets whose off level is a few hundred mV over the node and whose operating point converges, and a leakage per QFG node near 0.15 pA (the input pair's share is 0.26 pA at ff, from 0.5 um2 at a VSG of about 0.3 V, so the presets must first come well under it) or coupling capacitors near 20 pF. The ss row needs the QFG operating point first. One way to get presets that are off at ff without any gate over VDD is to lift the QFG DC sources by about 0.2 V (matched followers on VK and ERRA), so the NMOS presets see a VGS of about -0.3 V. This costs tail headroom at ss and was not tried.

**One equilibrium.** No second equilibrium of the multiplier was found at typical. Each "dead state" met so far was the end of ngspice's pseudo-transient after a failed operating point, not a DC solution: in the whole-circuit start-up operating point the capacitors still carried nA (1.2 nA in the node capacitor, 2.2 nA in the coupling capacitors, 3.6 nA in the Miller capacitors). Plain operating points with no nodesets land at the working point:

| Bench | VG1A (V) | ERRA (V) | SNA (mV) | VTR (V) | how it converged |
|---|---|---|---|---|---|
| cmult_ac | 0.2108 | 0.1833 | 75.47 | 0.628 | dynamic gmin stepping |
| cmult_rampup, op | 0.2108 | 0.1833 | 75.47 | | dynamic gmin stepping |
| filter, transient operating point (step at -2 A) | 0.2095 | 0.1827 | 74.70 | 0.626 | dynamic gmin stepping |

cmult_dead starts the multiplier (node held at 0.45 V) in the filter's pseudo-transient snapshot by .ic, holds the preset for 350 us and reads the state at 1 ms. cmult_rampup ramps the supply from zero in 50 us with the preset held to 350 us. With the final start-up follower cmult_rampup reaches VG1 = 0.2108 V, SNA = 75.46 mV and ERRA = 0.1867 V against VK = 0.1836 V at 1 ms. cmult_dead, which passed (dead_left = 1) with no start-up follower and ran to the end with the earlier followers, stopped at 5.5 us with the timestep too small at the bench reference with the final follower. With the power-down switches in it runs to the end again and leaves the snapshot (dead_left = 1, VG1 0.2108 V, ERRA 0.1863 V at 1 ms, 2026-12-24). Which node the switches relieved was not traced. The start-up follower took these tries:

| Start-up follower | cmult_rampup ERRA at 1 ms against VK 0.184 V | cause |
|---|---|---|
| none | the transient stopped at 72 us | samplers open while VTR crawls up, see the failures above |
| one 1u/1u NMOS, then one 0.15u/10u NMOS | 0.246 V | the follower held VTR near 0.79 V during the preset, so the step at the release stayed on the coupling capacitors |
| 0.15u/10u follower and one diode | 0.206 V (cmult_dead ran through, dead_left = 0 by its 10 mV criterion) | VTR still 0.655 V under the preset |
| follower and two diodes | 0.187 V (cmult_dead stops at 5.5 us) | kept |

The filter bench reads gain 5.051 and fc 101.9 Hz, its transient operating point converging by dynamic gmin stepping. Its output latch's .ic was removed: with it the transient operating point fell back to the pseudo-transient, the coupling capacitors kept the wrong charge and the gain read 3.16.

The whole-circuit benches of the integration branch start from zero supply and wake the filter at 40 us. With either change of this pass alone (the 32-unit replica or the new error amplifier, without the VTR follower) its filter bench stopped at about 70 us with the timestep too small at LVLA, and its startup bench at 14.5 us at EN. The same bench with the integration branch's own multiplier runs at reltol 1e-4 but stops at 67 us at LVLA with reltol 2e-4, so that transient was already on an edge. These runs were made in a scratch copy of that branch and not repeated with the VTR follower.

**Coupling corner.** The replica of 32 units puts the fitted corner at 0.73 Hz nominal and the Ceq lost between 100 Hz and 10 Hz at 0.92% or less in every sample (0.22% nominal), against 3 to 4% before. A replica of 12 units gave 0.97 Hz (0.77 to 1.14 Hz). The fitted corner reads 0.11 to 1.74 Hz over the samples because of the slow second term described above, so the aim of 0.7 Hz in every sample is not shown by the fit. Part of the worst gap is the rise of Ceq from 30 to 100 Hz rather than the coupling.

**K at the test current.** The cause was the error amplifiers' slew, described in the failures above. The attempts, each `signoff sim signoff/tidmul.toml cmult_ramp --corner tt -j 1 --samples 0` on 2026-12-24:

| Attempt | k_error_pct | out_min_na | cause |
|---|---|---|---|
| the first version, 25 nA stages, 1.2 pF | -6.64 | 10.96 | slew, ringing through the window |
| 50 nA stages, 0.15u/3.3u inputs, 1.2 pF | -0.61 | 11.5 | met. cmult_pm 77.6, erramp_pm 61.0 |
| the same with the final VTR start-up follower | -0.44 | 13.2 | met, kept |
| the same with 1.0 pF Miller capacitors | -1.40 | 10.9 | faster loop, less damped; reverted |


**Self-test agreement.** With the gap under 1% in every sample, the ramp's high-frequency Ceq and the ac Ceq at 10 Hz agree well inside the 3% row, but the whole self-test was not run.

**Other.** The phase_lag row is met at the nominal point and in every sample (figures above). The idle loop trims the sinks under the followers rather than the feeds themselves, which has the same effect on the M1 idle and keeps the trim's conductance off XA. The VTR start-up follower's gate is WAKE, which is high in power-down, so its drain is opened by ENB there.

**Power-down.** The multiplier drew about 10 nA in power-down at ff, 70 C. Three parks put a full VDD across an off NMOS: the VCP park over the VBN unit that pulls VCP down, the rectifier mirror's park over M18, and the push mirror's park over the M7 cascode and M7. An lv NMOS with VGS = 0 and VDS = 1.32 V leaks about 1 to 3 nA there. Each of these NMOS branches now hangs from its parked node through a PMOS switch gated by ENB (0.3u/1u, on in normal mode with at least 0.4 V of VSG). The switch is 1 um long because a minimum-length PMOS leaked 1.8 nA in the push path by itself. The gate tunnelling of the parks that are on is what is left.

| Leaf | before (nA) | after (nA) |
|---|---|---|
| cmult_core | 0.40 | 0.41 |
| cmult_ktune | 3.56 | 0.37 |
| cmult_output | 2.39 | 0.35 |
| cmult_erramp | 0.24 | 0.24 |
| cmult_adapt | 3.41 | 0.19 |
| multiplier | 10.0 | 1.56 |

The leaf figures come from a scratch transient of the five leaves on their own supplies, with VBP at VDD, VBN, ENI at 0 and ENB, WAKE at VDD, 2 ms at ff_1v32_70c. The pdown bench (`signoff sim signoff/tidmul.toml pdown --corner ff_1v32_70c -j 1 --samples 0`, 2026-12-24, about 70 s) reads 94.38 nA, against 101.96 nA before the change, so the row is met by 5.6 nA. The rest is outside the multiplier.

At typical the change leaves the multiplier's figures where they were (table above). The wake bench stops at 130 us with the timestep too small at LVLA with and without the change. The startup bench stopped at 413 us at EN before the change. With it, it runs to the end and misses its row (settle_us 1600, ERRA and ERRB end at 0.035 V against 0.168 V at the release, so the multiplier leaves its working point after the preset). Both runs are `signoff sim signoff/tidmul.toml BENCH --corner tt -j 1 --samples 0` on 2026-12-24. That start-up failure is open and belongs with the VTR start-up follower work.

The whole-circuit benches thd, power and selftest were not run with this cut.
