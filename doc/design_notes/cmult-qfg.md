# Capacitance multiplier, QFG cut

This cut replaces the DC-coupled K path of the first cut (cmult-first-cut.md, kept as history). It holds its rows at typical with ten mismatch samples. The slow and fast corners are still open, and the mechanisms found there are listed at the end.

## Design

Each side has a folded current follower. The follower M2 (PMOS, well on its source XA) copies OUTP onto XA, and the Cb current that enters XA is taken by the shunt device M1, whose source current runs through the input sampler. The M2 drain node DA is loaded by a quad on one tail: a diode of three units and one unit whose gate sits on the other side's DA. That cross-coupled unit cancels a third of the diode's conductance for the differential signal and none for the common mode, so the follower loop gain rises by 1.5. From DA the common-gate stack M3 (PMOS, gate on VSS, cascoded) carries the signal into the M1 gate, which is an integrating node.

The input samplers are triode units on the VTR line. Both run into a shared leg SC, which carries the sum of the two M1 currents and no differential signal. The idle loop in cmult_adapt compares SC with a copy of the leg at twice the wanted M1 idle and trims the sinks under the followers. The copy has two hanging sampler chains, because the sampler units' gate leakage also flows into SC.

The adaptive bias is a rectifier: PMOS level shifters on VG1A and VG1B, and a cross pair whose summed current grows as cosh of the gate difference. A quarter of the sum goes into each feed (below the feed cascode, so it costs no PLR), and the same quarter twice into the idle loop's reference, so the loop accepts the lift instead of removing it.

The K path is AC-coupled through the quasi-floating-gate error amplifier in cmult_erramp. The plus input of side A gets SNA through 10 pF and VK through a pseudo-resistor, the minus input gets SOA through 10 pF and ERRA through a pseudo-resistor, so ERRA sits at VK at DC and M5 idles at 40 nA whatever M1 carries. VPR comes from a replica of 32 pseudo-resistor units carrying a pA bias, which puts the coupling corner near 0.8 Hz. The minus pseudo-resistor of each side takes its gate from a replica of 16 units on its own ERR, so its conductance, and with it the minus input's leakage shift, does not follow an offset of ERR (wake-mismatch.md). Each output sampler has nine segments of three units against fifteen units in the input sampler, so the output current is 45 times the M1 signal (the push replica M7 shares the sampler with M5, a factor 1.25). M9 mirrors M7 four times, so each side pushes what it sinks. With 40 pF across the node, Ceq is about 200 pF.

Each error amplifier runs on 50 nA in each of its two stages, with a 0.15u/3.3u input pair in moderate inversion and a 1.2 pF Miller capacitor. The slew rate (about 40 mV/us) is what holds K at the test current.

While WAKE is high a weak NMOS follower with two diodes under it lifts VTR from VDD, so the samplers conduct before the follower loops come up. Its level stays under the working VTR (0.628 V), so it carries nothing once the line is up.

| Leaf | Ports |
|---|---|
| cmult_core | VDD VSS OUTP OUTN XA XB CAA CAB VG1A VG1B DAA DAB SNA SNB SC SOA SOB VTR VCN VCP VBN |
| cmult_feed | VDD VSS CAA CAB DAA DAB VG1A VG1B VBP VBN VFN |
| cmult_ktune | VDD VSS VK VPR VTR VCN VCP VBP VBN WAKE ENI ENB |
| cmult_output | VDD VSS OUTP OUTN ERRA ERRB SOA SOB VCN ENI ENB |
| cmult_erramp | VDD VSS SNA SNB SOA SOB ERRA ERRB VK VPR WAKE VBP ENB |
| cmult_adapt | VDD VSS VG1A VG1B SC CAA CAB VFN VTR VBP VBN ENI ENB |

In power-down three parks used to hold VDD across an off NMOS branch (VCP over its VBN unit, the rectifier mirror over M18, the push mirror over the M7 cascode). Each branch now hangs from its parked node through a 0.3u/1u PMOS switch on ENB. The switch is 1 um long because a minimum-length PMOS leaked 1.8 nA in the push path by itself. The multiplier's share of the power-down current at ff_1v32_70c fell from 10.0 to 1.56 nA (scratch transient of the five leaves on their own supplies).

### Capacitor area

| Capacitor | Area (um2) |
|---|---|
| Cb, 2 pF | 1332 |
| node capacitor, 40 pF | 26569 |
| coupling capacitors, 4 x 10 pF | 26634 |
| Miller capacitors, 2 x 1.2 pF | 1568 |
| idle loop capacitor, 1 pF | 676 |
| total | 56779 |

That is 43% of a plain 200 pF cap_cmim (133333 um2).

## Levels

At typical, from `signoff sim signoff/tidmul.toml BENCH --corner tt` on the schematic (2026-12-24), cmult_ac with its ten samples.

| Quantity | Value |
|---|---|
| follower current, per side | about 147 nA |
| M1 idle, per side | about 8 nA (SNA 75 mV, SC 23 mV) |
| M5 and M9 idle | 41 nA (ERRA 0.183 V) |
| output sampler drop at idle | 6.8 mV, so alpha is about 5 |
| K path coupling corner (fit) | 0.73 Hz, 0.56 to 1.53 Hz over the samples |
| supply current of the multiplier | 778 nA |

| Corner | ceq_1hz, ceq_2p3hz, ceq_10hz (pF) | phase lag (deg) | K | ESR (kohm) | cmult_loop pm (deg) | erramp_loop pm (deg) |
|---|---|---|---|---|---|---|
| tt | 167.4, 190.0, 197.7 (176.1 to 217.3 over the samples) | 83.17 (80.09 worst sample) | 99.07 | 96.3 | 77.6 | 60.9 |
| ff_1v32_70c | 36.35, 36.36, 36.36 | 74.5 | 20.6 | | no crossover | 90.0 |
| ss_1v08_0c | no operating point with the presets open | | | | | |

Other figures at tt: coupling_gap_pct -0.32 to 1.07 over the samples (0.22 nominal), ERRA 0.159 to 0.217 V, cmult_latch ratio 0.333, cmult_ramp k_error_pct -0.44 with the smallest output current 13.2 nA, cmult_rampup and cmult_dead both end at VG1 0.2108 V and ERRA 0.187 V against VK 0.184 V.

coupling_gap_pct is the part of Ceq at 100 Hz that is missing at 10 Hz, which is what the self-test row needs. The impedance fit starts at 2 Hz, because below 1 Hz several samples carry a second slow term that the one-corner model cannot describe, so corner_hz is an estimate.

Shifts of the quasi-floating inputs, from erramp_qfg (the amplifier alone, operating point with the presets open and 10 ms after a release):

| Corner | plus / minus shift (mV) | side mismatch (mV) | ERRA drift in 10 ms (mV) |
|---|---|---|---|
| tt | 38.96 / 39.13 | 0.17 | 0.67 |
| ss_1v08_0c | -184.6 / -351.1 | 166.5 | 6.33 |
| ff_1v32_70c | 0.048 / 0.053 | 0.005 | 2.57 |

At ff the nodes are tied to their sources by the NMOS presets rather than the pseudo-resistors, which is why the shift there is so small.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| M1 off, SNA 90 mV with 0.35 pA through the sampler | the triode units leak about 1.3 nA each from a gate at VDD into the chain | VTR from a diode stack near 0.6 V, and a reference that copies the leakage |
| follower sinks at twice their current | a 2u/8u NMOS copy of the 1u/4u unit carries 46 nA, not 25 | every mirror copy is the 1u/4u unit, in series stacks for a fraction |
| Ceq 202 to 280 pF over samples | the first idle loop sensed SNA and SNB on one pair, which follows the lower one, so it saw the signal | shared sampler leg SC, sensed alone |
| Ceq 539 pF, M1 carrying 2.6 times the Cb current | M4 cross-coupled onto DA with M3 as the only positive conductance, which vanishes at low frequency | a diode of its own on DA on the tail of the cross-coupled unit |
| M1 absorbing 75 to 82% of the Cb current | M3 in triode under a high M1 gate | M1 at high density, M3 as a low-density stack with a high-density cascode |
| shift of 8 mV at typical | NMOS dummies across the QFG nodes leaked about 0.6 pA into each | dummies removed |
| node loop 30 deg, error loop 22 deg | follower and error loop poles together under a node loop gain of about 4 | no capacitor on the M1 gate, Miller capacitor of 1.2 pF |
| operating point fails in two samples | gmin of 1 pS is a tenth of the pseudo-resistors' conductance | gmin of 1 fS in the multiplier's benches |
| retreating output at 1.5 nA, K 9% low in the ramp | rectifier rest current too small | rectifier at 1 nA a feed at rest |
| K 6.7% low at 2 nA through Cb | the error amplifiers slewed at 20 mV/us and the sides rang at 25 kHz | both stages at twice the current, input pair in moderate inversion (K error -0.61%, then -0.44% with the VTR follower; 1.0 pF Miller gave -1.40%) |
| filter transient stopped at 6.1 us | the output latch's .ic made the operating point fall back to the pseudo-transient | no .ic, gmin of 1 fS |
| supply-ramp transient stopped at 72 us | VTR crawled up on 25 nA, every sampler open meanwhile | start-up follower on VTR during WAKE (no diode: ERRA 0.246 V at 1 ms, one diode 0.206 V, two diodes 0.187 V, kept) |
| power-down current 101.96 nA at ff | three parks held VDD across off NMOS branches | PMOS switches on ENB, 94.38 nA |

No second equilibrium of the multiplier was found at typical. Each dead state met so far was the end of ngspice's pseudo-transient after a failed operating point, whose capacitors still carried nA, and plain operating points with no nodesets land at the working point (VG1A 0.2108 V, ERRA 0.1833 V, SNA 75.47 mV in cmult_ac and cmult_rampup, by dynamic gmin stepping).

## Corners

Every figure here is from `signoff sim signoff/tidmul.toml cmult_ac --corner C --samples 0` (or erramp_qfg) on 2026-12-24. None of the changes below is kept, because each still left both corners failing or cost K and ESR at typical.

| Mechanism at the corners | Evidence | What it needs |
|---|---|---|
| the samplers' gates load the VTR line | 20 sampler units in series set 0.623 / 0.555 / 0.693 V (tt / ff / ss) at 25 nA alone, but only 0.578 and 0.433 V in the multiplier at tt and ff | more current in the line, or a driven line |
| three NMOS diodes on VTR follow 3 Vt | VTR 0.628 V at tt, 0.347 V at ff, so the input sampler drops 0.51 V at ff | a line that tracks one threshold |
| the M1 cascode gate VCN has no room over SNA at ff | VCN 0.227 V with SNA 0.18 to 0.20 V, M1 in triode, its gates at 0.6 to 0.81 V | an M1 cascode line that follows SNA |
| NMOS presets conduct at ff | 0.15u/1u at VGS = -0.08 V conducts about 6 nS at ff, 70 C (1.5 pS at tt) | a preset off by a few hundred mV at ff |
| a PMOS preset gate at VDD tunnels into the node | 0.6u/0.3u leaks 0.53 pA at tt and 2.5 pA at ff | an off level a few hundred mV over the node |
| the pA bias of VPR has no floor at ff | a 0.15u/10u NMOS unit carries 1.0 nA at VGS = 0 | a divider that works in every region |
| the pseudo-resistors saturate once the leakage shift passes a few UT | ERRA 25 mV above VK with 78 and 60 mV shifts at ff | shift times corner is I_leak (1 + alpha)/(2 pi C_c), about 280 mV Hz at ff with 1.74 pA and 5 pF |
| no QFG operating point at ss | converges with the presets closed (VTR 0.782 V, VK 0.272 V) and fails with them open, also with nodesets, gmin up to 1 pS and itl1 = 1000 | a DC level for each QFG node that the solver can reach |

| Attempt | Figure | Outcome |
|---|---|---|
| M1 cascode gate on VTR | ff unchanged (34.2 pF), tt phase lag 79.6 deg | reverted |
| VTR from four sampler units at 50 nA | tt 311 pF, ff dead, ss no operating point | reverted |
| VPR bias from a saturated 0.15u/4u diode, then with twelve units in the pA stack | tt corner 6.1 Hz (158 pF), then 2.55 Hz (190.6 pF), ss shift -171 / -258 mV | reverted |
| 32-unit replica and 50 nA error amplifiers (kept for tt) | ff 36.4 pF, K 20.6, M1 gates 0.81 V, SNA 196 mV; ss no operating point | the present cut |
| eight-unit VTR line on 100 nA and an M1 cascode line VCM | tt 188.9 pF, K 94.78, ESR 112.7 kohm; ff 36 to 39 pF | the NMOS presets short the QFG nodes at ff |
| the same with PMOS presets | ff 108 pF at 10 Hz, phase -148 deg | the presets tunnel into the nodes |
| VPR from a series VBN stack, 32-unit chains | tt and ss no operating point, ff 69.4 pF | 128 pA-level chain nodes |
| the same with five-unit chains | tt 186 pF, corner 1.73 Hz; ff 134 pF at 10 Hz, K 75.9; ss no operating point | the leakage shift at ff sets the corner |
| preset gates off at VBP or 0.3 V over VK | tt no operating point, ff 62 pF | reverted |
| all of the above with 0.15u/0.15u PMOS presets and 20 pF coupling capacitors | ff 110.2 pF at 10 Hz (129.4 pF with VCM over ten units), K 74.6, gap 17.9%; tt no operating point | at ff M3's cascode sits in deep triode (2 mV across it) because SNA is high; reverted |

The ff row needs a VTR line that does not sag under the samplers' tunnelling, the VCM line, presets that are off at ff and converge, and a leakage per QFG node near 0.15 pA or coupling capacitors near 20 pF. The ss row needs the QFG operating point first. Lifting the QFG DC sources by about 0.2 V (matched followers on VK and ERRA) would let the NMOS presets see a VGS of about -0.3 V, at a cost in tail headroom at ss, and was not tried.
