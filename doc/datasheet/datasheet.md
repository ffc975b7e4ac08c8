# Tidmul datasheet

Tidmul is a first-order gm-C low-pass filter on IHP SG13G2 for the voltage across a low-side current-sense shunt. It has a DC gain of 5 and a 100 Hz corner. The input transconductor Gm1 (630 nS) drives the output pair OUTP/OUTN and the feedback transconductor Gm2 (126 nS) closes the loop, so the gain is Gm1/Gm2 and the pole sits at Gm2/(2π·Ceq). The 200 pF of Ceq is a 2 pF cap_cmim multiplied a hundredfold by a fully differential capacitance multiplier across the output pair. The IP runs in subthreshold from one supply of 1.08 to 1.32 V and takes a 100 nA reference at IBIAS.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for the whole IP |
| INP, INN | input | 0 to 100 mV common mode, ±20 mV differential | shunt sense |
| OUTP, OUTN | output | 0.45 V common mode, ±100 mV differential | filter output, the multiplied node |
| IBIAS | input | 100 nA into the IP | bias reference, opened in power-down |
| EN | input | CMOS | high is active, low is power-down |
| TM | input | CMOS | test mode |
| CLK | input | CMOS, 2 MHz | tester clock, idle low outside test mode |
| SDO | output | CMOS | serial count, MSB first |
| LVLA, LVLB | input | LVLB − LVLA = 100 mV around 0.45 V, at most 500 Ω | levels for the test mode |

The test logic sits inside the IP. Its interface to the analog part comes out of the top cell as the following nets, which are not pins of the IP.

| Net | Use |
|---|---|
| VDDL | the test logic's supply, switched by a header that is on while EN and TM are high |
| RSTN | reset of the test logic |
| CMP | comparator decision, into the logic |
| INJ_UP, INJ_DN | test current into or out of OUTP, from the logic |
| LVLSEL | comparator level select (LVLA or LVLB), from the logic |
| SDOL | the logic's serial output, clamped onto SDO |
| CMPEN | comparator enable, from the logic, low in the states that ignore CMP |

## Modes

| Mode | EN | TM | State |
|---|---|---|---|
| Normal | high | low | the filter runs with its output common mode at 0.45 V, and the test logic is unpowered |
| Power-down | low | any | IBIAS is opened, every bias gate is parked at its rail, OUTP and OUTN are shorted together and the test logic is unpowered |
| Wake-up | rising | low | WAKE presets the multiplier's quasi-floating gates until the bias is ready and for a fixed hold after |
| Test mode | high | high | the transconductors leave the node, OUTN is held at LVLA and the multiplier is timed by a 200 nA test current, and the count leaves on SDO |

In normal operation EN is high and TM low. Pulling EN low powers the IP down, with OUTP and OUTN shorted so that the filter wakes with no differential charge on its output. On EN rising (and at power-on and on TM falling) WAKE closes a preset switch across every pseudo-resistor of the multiplier's error amplifier. It is released once READY shows every bias mirror near its final current, after a fixed hold that lets the shunt devices settle, so the AC-coupled K path sees no step.

In test mode (TM high, CLK running) the multiplier is measured on the chip. OUTN is clamped to LVLA, and the logic sinks and sources 200 nA at OUTP and counts the clocks OUTP takes between LVLA and LVLB on both ramps. Ceq = Itest·(Nup + Ndown)/(2·fclk·ΔV), so a count of about 400 is 200 pF at 2 MHz and 100 mV. The sum is shifted out on SDO, MSB first. A sum that reaches 1023, or a crossing that never comes or was already passed when the logic armed, is a fault code.

## Results

The Source column says whether a figure was simulated on the schematic, on the extracted multiplier core (the other blocks as schematic) or on the Verilog-A model, and the Run column names its run.

| Run | What | Verdict |
|---|---|---|
| R1 | CI run of e984a57 | SIGNOFF OPEN, spec check open |
| R2 | benches/model_filter.sp run by `make datasheet` on 2026-12-25 | no verdict, the model deck has no limits |
| R3 | `signoff sim signoff/tidmul.toml` of the offset and area benches at the commit of R1 | no verdict, these runs are not a sign-off |

Rows marked * are open in the sign-off and are described under Open rows. A range is the least and greatest value over the mismatch samples, and "missed" marks a value outside the limit.

| Row | Limit | Unit | tt | ss_1v08_0c | ff_1v32_70c | Source | Run |
|---|---|---|---|---|---|---|---|
| multiplied capacitance at 10 Hz, untrimmed, with fixed-seed mismatch (`ceq_10hz`) * | 160 to 240 | pF | 199.2 to 226.1 (10 samples) | no figure | 32.58 to 36.67 (7 samples), missed | schematic, from the run logs of a row that is not complete | R1 |
| smallest phase lag of the multiplier's input impedance from 10 Hz to 1 kHz (phase at or below -80 degrees) (`phase_lag`) * | at least 80 | deg | 82.94 | 90.02 | 74.67, missed | schematic | R1 |
| THD of the multiplied node at 100 mV peak differential and 100 Hz (`thd`) * | at most 5 | % | no figure | no figure | no figure | no figure |  |
| stretch goal for the same THD (`thd_stretch`, stretch) | at most 3 | % | no figure | no figure | no figure | no figure |  |
| EN rising until every multiplier bias current is within 5% and the node common mode within 5 mV of settled (`wake`) * | at most 1000 | us | no figure | no figure | 1500, missed | schematic, from the run logs of a row that is not complete | R1 |
| stretch goal for the same wake-up (`wake_stretch`, stretch) | at most 300 | us | no figure | no figure | 1500, missed | schematic, from the run logs of a row that is not complete | R1 |
| Ceq from the test-mode count against the ac-fit Ceq at 10 Hz, whole circuit on transistors (`selftest`) * | at most 3 | % | 0.638 | no figure | no figure | schematic, from the run logs of a row that is not complete | R1 |
| active power with test mode off (`active_power`) | at most 4 | uW | 2.142 | not specified | not specified | schematic | R1 |
| supply current in power-down (`pd_current`) | at most 100 | nA | not specified | not specified | 91.35 | schematic | R1 |
| DC gain of the whole filter, differential output over differential input (`gain_tt`) | 4.75 to 5.25 |  | 5.05 | not specified | not specified | schematic | R1 |
| corner frequency of the whole filter (`fc_tt`) | 90 to 110 | Hz | 101.5 | not specified | not specified | schematic | R1 |
| DC gain of the whole filter at every corner (`gain`) * | 4.5 to 5.5 |  | 5.05 | no figure | 5.13 | schematic, from the run logs of a row that is not complete | R1 |
| corner frequency of the whole filter at every corner, with the untrimmed Ceq and rhigh spread (`fc`) * | 60 to 160 | Hz | 101.5 | no figure | 673.3, missed | schematic, from the run logs of a row that is not complete | R1 |
| phase margin of the output common-mode loop (`cmfb_pm`) | at least 45 | deg | 58.66 | 62.85 | 53.21 | schematic | R1 |
| phase margin of the multiplied-node loop (node, follower, Cb, shunt device, output stage) with the node's real loads (`cmult_pm`) * | at least 45 | deg | 69.3 | no figure | no figure | schematic, from the run logs of a row that is not complete | R1 |
| phase margin of the multiplier's error-amplifier loop (`erramp_pm`) * | at least 45 | deg | no figure | no figure | 89.95 | schematic, from the run logs of a row that is not complete | R1 |
| supply ramp with EN high until every multiplier bias current is within 5% and the node common mode within 5 mV of settled (`startup`) * | at most 1000 | us | no figure | no figure | 1559, missed | schematic, from the run logs of a row that is not complete | R1 |
| model Ceq at 10 Hz from block runs at the same corner, against the transistors (`model`) * | at most 5 | % | 0.0133 | no figure | 0.0254 | model against schematic, from the run logs of a row that is not complete | R1 |
| self-checking bench of the test logic around its model (`logic_bench`) | at most 0 |  | 0 | not specified | not specified | RTL simulation | R1 |
| outputs still unknown after reset in Icarus (`logic_reset`) | at most 0 |  | 0 | not specified | not specified | RTL simulation | R1 |
| violations after routing the test logic with the kit's stock OpenROAD flow (`flow_routing`) | at most 0 |  | 0 | not specified | not specified | test logic layout (stock flow) | R1 |
| worst setup slack at the slow and fast corners with a 5% derate (`flow_setup`) | at least 0 | ns | 149.4 | not specified | not specified | test logic layout (stock flow) | R1 |
| worst hold slack at the slow and fast corners with a 5% derate (`flow_hold`) | at least 0 | ns | 0.1176 | not specified | not specified | test logic layout (stock flow) | R1 |

### Filter model

The Verilog-A model of the whole filter (Gm1 = 630 nS, Gm2 = 126 nS) with the multiplier fitted at tt (k=99.07 k_ac=43.84 corner=0.7311 esr=96.31k plr=2.931g). Source: model, run R2.

| Figure | Value | Unit |
|---|---|---|
| DC gain | 4.987 |  |
| Corner frequency (−3 dB) | 100.6 | Hz |
| Gain at 1 kHz | 0.5011 |  |
| Step gain after 30 ms | 5.001 |  |
| 10 to 90 % rise | 3.494 | ms |
| Time constant | 1.59 | ms |

### Offset and capacitor area

Offset is input-referred with the inputs shorted at 40 mV common mode (bench `offset`, schematic). Area is the cap_cmim area in the multiplier's netlist (bench `cmult_area`). Both are from run R3.

| Corner | Offset without mismatch (µV) | Mismatch samples (µV) |
|---|---|---|
| tt | -3.168 | 4257 mean, 12069 σ, 17649 largest (8 samples), 2 of 10 samples left out (no figure, off the working point or through the fallback) |

| cap_cmim area of the multiplier (µm²) | One plain 200 pF cap_cmim (µm²) | Ratio (%) |
|---|---|---|
| 43462 | 133333 | 32.6 |

## Open rows

These rows of the specification are not met yet, as the sign-off's pending list states them.

| Row | State | Where it stands |
|---|---|---|
| `ceq_10hz` | unmet | 197.7 pF at tt, 176.1 to 217.3 pF over its 10 samples (met there); at ss_1v08_0c every run's operating point needs the transient fallback (nine samples then read 44.8 pF, which is not a defined figure) and sample 3 gives none; at ff_1v32_70c seven samples read 28.9 to 36.8 pF (K 20.6) and three give no value; seven recorded attempts at the corners in doc/design_notes/cmult-qfg.md, best ff figure 129.4 pF with the typical operating point lost, so it waits until the whole specification is built |
| `phase_lag` | unmet | 83.17 deg at tt (80.09 in the worst sample); no operating point at ss_1v08_0c; 74.5 deg at ff_1v32_70c; same attempts as ceq_10hz |
| `thd` | unmet | 0.2491 % at tt with 104.1 mV peak; the power-up transients at ss_1v08_0c and ff_1v32_70c stop with timestep too small (a Newton runaway to NaN in the kit's OSDI models, which have no voltage limiting); the thd deck lists the leaves, so it now simulates the extracted core, and at tt its transient stops with timestep too small at 129.6 us (signoff sim at 8a9685d); in the CI run of e984a57 the transient stops with timestep too small at 129.6 us at tt, 115.7 us at ss_1v08_0c and 1682 us at ff_1v32_70c |
| `gain` | unmet | 5.05 at tt on the extracted core (signoff sim at 9af150d); 5.13 at ff_1v32_70c on the schematic core; the ss_1v08_0c transient stops with timestep too small at 23.6 us; CI run of e984a57: 5.05 at tt and 5.13 at ff_1v32_70c on the extracted core, the ss_1v08_0c operating point falls back and its transient stops at 23.6 us |
| `fc` | unmet | 101.5 Hz at tt on the extracted core (signoff sim at 9af150d); 674 Hz at ff_1v32_70c on the schematic core, where the multiplier gives about 36 pF; no figure at ss_1v08_0c; CI run of e984a57: 101.5 Hz at tt and 673.3 Hz at ff_1v32_70c on the extracted core, no figure at ss_1v08_0c |
| `cmult_pm` | unmet | 77.55 deg at tt; no operating point at ss_1v08_0c and no crossover at ff_1v32_70c, where the multiplier does not multiply |
| `erramp_pm` | unmet | 60.91 deg at tt and 89.98 deg at ff_1v32_70c; no operating point at ss_1v08_0c; on the extracted core the bench read 51.56 deg at tt in the CI run of 2e60c0c, but its operating point there converged only by the transient fallback, so that figure is not defined (69.30 deg for cmult_loop converged) |
| `wake` | unmet | with the step held to 0.2 us the wake transient at tt runs to its end, and with no load wake_us reads 1500 (not settled): the start-up follower holds VTR 2.6 mV high until the release, and the output gates settle 3.1 mV off their operating point (signoff sim, 2026-12-24); a thick-oxide stop on the follower gave 396.7 us at tt but cost the operating points of cmult_ac and thd, so it was not kept (doc/design_notes/wake-startup.md); at ss_1v08_0c the settled point falls back; at ff_1v32_70c it ends on a dead state; in the CI run of e984a57 the operating point at tt and ss_1v08_0c falls back to the transient solver (this bench takes no starting guess, so that it shows the circuit finding its working point from power-down), so no figure, and ff_1v32_70c reads 1500 (not settled) |
| `startup` | unmet | with the step held to 0.2 us the startup transient at tt runs to its end, settle_us 1600 (not settled, ERRA 5.2 mV off at the end, the node still slewing from its asymmetric power-up when WAKE releases; signoff sim, 2026-12-24); at ss_1v08_0c the settled point falls back; 1552 us at ff_1v32_70c on a dead state; in the CI run of e984a57 the operating point at tt and ss_1v08_0c falls back, so no figure, and ff_1v32_70c reads 1559 us |
| `selftest` | unmet | 0.638 % at tt (count 401, 200.5 pF against 199.2 pF from the ac fit; signoff sim at 5d06095, transient 1354 s of CPU time), met there, since 2 fF wire loads on every inner node of the comparator carry the transient through the clock edges where Newton ran away before (doc/design_notes/selftest-runtime.md); no operating point at ss_1v08_0c, where the multiplier's ac deck falls back; at ff_1v32_70c the whole sequence ran before the comparator's enable and counted 69, 34.5 pF against 36.39 pF from the ac fit, 5.2 % (signoff sim at 0d742e0, transient 1481 s), where the multiplier does not multiply (tidmul:spec:ceq_10hz), and with the enable it stopped with timestep too small at 146.0 us (CI run of e984a57); the count at tt is the same figure in that CI run |
| `model` | unmet | 0.0169 % at tt and 0.0275 % at ff_1v32_70c; no figure at ss_1v08_0c, where the multiplier's ac deck has no operating point; CI run of e984a57: 0.0133 % at tt and 0.0254 % at ff_1v32_70c |
| `ramp_k` | unmet | -0.43 % at tt; 0.14 % at ff_1v32_70c, where the multiplier gives 38 pF; -6.30 % at ss_1v08_0c, where the 2 nA ramps read 189.5 pF against 202.2 pF at 0.2 nA; cause not traced; in the CI run of e984a57 (extracted core) -2.92 % at tt, -6.96 % at ss_1v08_0c and 0.17 % at ff_1v32_70c |
| `cmult_dead_left` | unmet | 1 at tt; at ss_1v08_0c the transient stops with timestep too small at 11.8 us (node refd); 0 at ff_1v32_70c, which ends with the M1 gates at 0.81 V and SNA at 196 mV, the fast corner's own operating point where the multiplier does not multiply (review F9); in the CI run of e984a57 (extracted core) the transient stops with timestep too small at 6.13 us at tt and 10.7 us at ss_1v08_0c, and ff_1v32_70c reads 0 |
| `rampup_op` | unmet | 3.42 mV at tt; at ss_1v08_0c the ramp stops with timestep too small at 71.3 us (node refd); 14.26 mV at ff_1v32_70c, ERRA at 0.110 V after the ramp against 0.096 V at the operating point; CI run of e984a57 (extracted core): 3.50 mV at tt, 14.62 mV at ff_1v32_70c, the ss_1v08_0c ramp stops at 48.4 us |
| `dead_state_low` | unmet | no value at tt, where the operating point falls back to the transient solver and the transient stops with timestep too small at 16.8 us (node lvla); outside the row's corners it stops at 23.7 us at ss_1v08_0c and finds no operating point at ff_1v32_70c; in the CI run of e984a57 the transient stops with timestep too small at 17.0 us at tt |
| `dead_state_high` | unmet | no value, the same run as dead_state_low |
| `qfg_mismatch` | unmet | 0.17 mV at tt and 0.005 mV at ff_1v32_70c; 166.5 mV at ss_1v08_0c, where the plus inputs sit 184.6 mV and the minus inputs 351.1 mV under their sources, set by leakage rather than by the pseudo-resistors (doc/design_notes/cmult-qfg.md); in the CI run of 2e60c0c the ss_1v08_0c operating point of erramp_qfg converged only by the transient fallback, so the ss figure is not defined |
| `comparator_span` | unmet | -0.138 % at tt and ss_1v08_0c; -0.233 % at ff_1v32_70c, where LVLB decides 0.24 mV lower than LVLA (signoff sim at 0d742e0 with the deck at reltol 1e-5 and the self-test's tester clock); cause of the level dependence not traced |
| `latch_ratio` | unmet | no value under signoff run, because the bench reads gm of the M4 and diode devices by name, which holds only with signoff sim --schematic (0.333 at every corner there); in the run the core is extracted and the devices renumbered, so the ratio needs an ac measurement at DAA and DAB (CI run of 8a9685d) |
| `rstn_after_vddl` | open | 22.5 ns at tt in the CI run of 2e60c0c and on the extracted core in signoff sim at 9af150d (met there), but the same bench stopped with timestep too small at 650.08 us at the TM edge (node tm) in the signoff sim runs of 59b4224 and 8a9685d, so whether it runs through depends on the trajectory (power_up_transients); kept listed until it runs through reliably |

Other open items of the sign-off:

| Item | State |
|---|---|
| `one_equilibrium` | open: the multiplier alone lands at its working point, but whole-circuit operating points with EN high (filter, power, selftest, offset) converged or fell back to the transient solver on small changes of the circuit or stimulus, and a fallen-back point sits on a dead state (node near 0.06 V, WAKE high); these benches now start Newton from the filter's working point (benches/op_guess.inc), which lands filter, offset, power and pdown on it at tt and ff_1v32_70c on the extracted core (signoff sim at 9af150d), but a starting guess shows no more than that the working point is a solution |
| `power_up_transients` | open: the kit's PSP103 and r3_cmc OSDI models have no voltage limiting, so a Newton step on a low-capacitance subthreshold stack node runs to about 1e8 V and NaN (traced with a floating-point trap preloaded into ngspice, doc/design_notes/wake-startup.md); step limits of 0.2 us (wake, startup, power) and 0.1 us (selftest) let those transients through at tt, and the comparator's wire loads carry the selftest through its clock edges at tt, but thd at ss_1v08_0c and ff_1v32_70c still stops, and whether a transient finishes depends on its exact trajectory (1 fF instead of 2 fF on the comparator's nodes stopped the selftest at 154.0 us) |
| `selftest_runtime` | open: the whole-circuit test-mode transient takes 1354 s of CPU time at tt with the comparator stopped in the overshoots and SEND (signoff sim at 5d06095: 828 clocks, 276 of them stopped, 85.4 points tried a clock, 3.82 iterations a point, 327 iterations a clock) against 20 minutes; at ff_1v32_70c it took 1481 s before the enable (0d742e0); the three levers taken so far are the pad's return to 2*VDD (-17 % iterations), the comparator's enable (-18 %) and the wire loads that let it run through, and the next are a cheaper precharge (about -8 % in a 45 us cut) and fewer points after each edge (doc/design_notes/selftest-runtime.md); the limit of 200000 accepted points does not end a run within 20 minutes |
| `adaptive_bias_run` | open: with the adaptive bias frozen at rest, K at 2 nA falls to -22.4 % and the smallest output current to 0.24 nA (cmult_ramp, doc/design_notes/adaptive-bias.md); the test-mode count of that copy is not run, because the selftest does not reach a count reliably |
| `offset_mismatch` | not run in CI: ten samples of the offset bench at tt cost about 26 CPU-minutes; with Newton started from the working point and the core extracted (signoff sim signoff/tidmul.toml offset --corner tt --samples 10 on 9af150d, 2026-12-24) eight samples land on it, with input-referred offsets from -12.6 to +17.7 mV (mean 4.3 mV, sigma 12.1 mV over the eight, against 5.4 mV sigma expected from the input pair alone in the design review) and output common modes from 0.421 to 0.474 V; sample 2 falls back to the transient solver and lands on a dead state (0.066 V) and sample 9 has no operating point; the same run on e984a57 for the datasheet gives the same eight figures within 0.05 mV, with sample 9 falling back to a dead state (0.058 V); the cause of the spread beyond the input pair is not traced |
| `k_range_1000` | not built yet: the second K range (1000) for a 10 Hz corner |
| `cmult:spec:ceq_10hz` | not measured: signoff holds a row of kind analog on extracted netlists only, and bias, cmult_feed, cmult_ktune, cmult_output, cmult_erramp and cmult_adapt are not drawn yet |
| `cmult:spec:ceq_10hz/schematic` | unmet: 199.2 pF at tt, 200.6 to 226.1 pF over its 10 samples (met there); at ss_1v08_0c every run's operating point needs the transient fallback (44.4 pF, 43.9 to 44.7 pF over the samples, K 20.4, not a defined figure); at ff_1v32_70c 36.4 pF (K 20.6), seven samples read 32.6 to 36.7 pF and three give no value (sample 1: the impedance fit misses the sweep by 7.19 %); the multiplier does not work at its corners yet and its schematic misses the same way (tidmul:spec:ceq_10hz) |
| `cmult:spec:phase_lag` | not measured, for the same reason as cmult:spec:ceq_10hz |
| `cmult:spec:phase_lag/schematic` | unmet: 82.94 deg at tt; 74.67 deg at ff_1v32_70c; 90.02 deg at ss_1v08_0c from a fallen-back operating point (not a defined figure); same cause as cmult:spec:ceq_10hz/schematic |

## Plots

### Filter step

![Filter step](step.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-25, from spec/filter/CORNER/filter.txt of R1 at tt, ff_1v32_70c.

### Filter model Bode plot

![Filter model Bode plot](bode.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-25, from benches/model_filter.sp with the tt multiplier fit (R2).

### Multiplier input impedance

![Multiplier input impedance](zin.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-25, from spec/cmult_ac/CORNER/zin.txt of R1 at tt, ff_1v32_70c.

### Wake-up

![Wake-up](wake.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-25, from spec/wake/CORNER/wake.txt of R1 at ff_1v32_70c.

### THD against amplitude

No plot: not run, as the thd bench ran at most one amplitude a corner.
