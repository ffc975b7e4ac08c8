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
| Wake-up | rising | low | WAKE presets the multiplier's quasi-floating gates and shorts OUTP to OUTN until the bias is ready and for a fixed hold after |
| Test mode | high | high | the transconductors leave the node, OUTN is held at LVLA and the multiplier is timed by a 200 nA test current, and the count leaves on SDO |

In normal operation EN is high and TM low. Pulling EN low powers the IP down. On EN rising (and at power-on and on TM falling) WAKE closes a preset switch across every pseudo-resistor of the multiplier's error amplifier and shorts OUTP to OUTN, so the node stands still when the presets open. WAKE falls once READY shows every bias mirror near its final current and a fixed hold of about 620 µs has let the shunt devices settle, about 650 µs after EN at tt. The output then settles from zero on the filter's own time constant. The wake-up row covers EN raised with the supply up. After power-on with EN high the output at zero input settles the same way (0.06 mV at tt without mismatch, 10 ms after a 50 µs supply ramp, from wake_offset at b2f9a65 with its EN source tied high), but the start-up row, which judges the bias gates and the common mode, is not met (Open rows).

In test mode (TM high, CLK running) the multiplier is measured on the chip. OUTN is clamped to LVLA, and the logic sinks and sources 200 nA at OUTP and counts the clocks OUTP takes between LVLA and LVLB on both ramps. Ceq = Itest·(Nup + Ndown)/(2·fclk·ΔV), so a count of about 400 is 200 pF at 2 MHz and 100 mV. The sum is shifted out on SDO, MSB first. A sum that reaches 1023, or a crossing that never comes or was already passed when the logic armed, is a fault code.

## Results

The Source column says whether a figure was simulated on the schematic, on the extracted multiplier core (the other blocks as schematic) or on the Verilog-A model, and the Run column names its run.

| Run | What | Verdict |
|---|---|---|
| R1 | the CI run of 56c7bcb (.ci/run, make check on a fresh clone), 2026-12-26 | SIGNOFF OPEN, spec check open |
| R2 | benches/model_filter.sp run by `make datasheet` on 2026-12-26 | no verdict, the model deck has no limits |
| R3 | `signoff sim signoff/cmult.toml cmult_area` at the commit of R1 | no verdict, this run is not a sign-off |

Rows marked * are open in the sign-off and are described under Open rows. A range is the least and greatest value over the mismatch samples, and "missed" marks a value outside the limit.

| Row | Limit | Unit | tt | ss_1v08_0c | ff_1v32_70c | Source | Run |
|---|---|---|---|---|---|---|---|
| multiplied capacitance at 10 Hz, untrimmed, with fixed-seed mismatch (`ceq_10hz`) * | 160 to 240 | pF | 174.6 to 219.1 (10 samples) | no figure | 28.6 to 36.36 (6 samples), missed | schematic, from the run logs of a row that is not complete | R1 |
| smallest phase lag of the multiplier's input impedance from 10 Hz to 1 kHz (phase at or below -80 degrees) (`phase_lag`) * | at least 80 | deg | 83.09 | 90.02 | 74.23, missed | schematic | R1 |
| THD of the multiplied node at 100 mV peak differential and 100 Hz (`thd`) * | at most 5 | % | no figure | no figure | no figure | no figure |  |
| stretch goal for the same THD (`thd_stretch`, stretch) | at most 3 | % | no figure | no figure | no figure | no figure |  |
| EN rising until every multiplier bias current is within 5% and the node common mode within 5 mV of settled (`wake`) * | at most 1000 | us | 1500, missed | no figure | 1500, missed | schematic, from the run logs of a row that is not complete | R1 |
| stretch goal for the same wake-up (`wake_stretch`, stretch) | at most 300 | us | 1500, missed | no figure | 1500, missed | schematic, from the run logs of a row that is not complete | R1 |
| Ceq from the test-mode count against the ac-fit Ceq at 10 Hz, whole circuit on transistors (`selftest`) * | at most 3 | % | 1.44 | no figure | no figure | schematic, from the run logs of a row that is not complete | R1 |
| active power with test mode off (`active_power`) | at most 4 | uW | 2.202 | not specified | not specified | schematic | R1 |
| supply current in power-down (`pd_current`) | at most 100 | nA | not specified | not specified | 91.56 | schematic | R1 |
| DC gain of the whole filter, differential output over differential input (`gain_tt`) | 4.75 to 5.25 |  | 5.06 | not specified | not specified | schematic | R1 |
| corner frequency of the whole filter (`fc_tt`) | 90 to 110 | Hz | 101.2 | not specified | not specified | schematic | R1 |
| DC gain of the whole filter at every corner (`gain`) * | 4.5 to 5.5 |  | 5.06 | no figure | 5.117 | schematic, from the run logs of a row that is not complete | R1 |
| corner frequency of the whole filter at every corner, with the untrimmed Ceq and rhigh spread (`fc`) * | 60 to 160 | Hz | 101.2 | no figure | 677.9, missed | schematic, from the run logs of a row that is not complete | R1 |
| phase margin of the output common-mode loop, on the cmfb_loop bench, 200 pF and 1.5 pF a side standing in for the multiplier (`cmfb_pm`) | at least 45 | deg | 59.07 | 63.19 | 53.42 | schematic | R1 |
| phase margin of the output common-mode loop broken at VCMC in the whole circuit, the multiplier, inject and comparator on the outputs (`cmfb_pm_whole`) | at least 45 | deg | 51.33 | not run: no operating point | 49.15 | schematic | R1 |
| phase margin of the multiplied-node loop (node, follower, Cb, shunt device, output stage) with the node's real loads (`cmult_pm`) * | at least 45 | deg | 67.89 | no figure | no figure | schematic, from the run logs of a row that is not complete | R1 |
| phase margin of the multiplier's error-amplifier loop (`erramp_pm`) * | at least 45 | deg | 52.08 | no figure | 89.53 | schematic, from the run logs of a row that is not complete | R1 |
| supply ramp with EN high until every multiplier bias current is within 5% and the node common mode within 5 mV of settled (`startup`) * | at most 1000 | us | 1600, missed | no figure | 1600, missed | schematic, from the run logs of a row that is not complete | R1 |
| model Ceq at 10 Hz from block runs at the same corner, against the transistors (`model`) * | at most 5 | % | 0.0121 | no figure | 0.0748 | model against schematic, from the run logs of a row that is not complete | R1 |
| self-checking bench of the test logic around its model (`logic_bench`) | at most 0 |  | 0 | not specified | not specified | RTL simulation | R1 |
| outputs still unknown after reset in Icarus (`logic_reset`) | at most 0 |  | 0 | not specified | not specified | RTL simulation | R1 |
| violations after routing the test logic with the kit's stock OpenROAD flow (`flow_routing`) | at most 0 |  | 0 | not specified | not specified | test logic layout (stock flow) | R1 |
| worst setup slack at the slow and fast corners with a 5% derate (`flow_setup`) | at least 0 | ns | 149.4 | not specified | not specified | test logic layout (stock flow) | R1 |
| worst hold slack at the slow and fast corners with a 5% derate (`flow_hold`) | at least 0 | ns | 0.1176 | not specified | not specified | test logic layout (stock flow) | R1 |

The CMFB phase margins of `cmfb_pm` are the stand-in's: the cmfb_loop bench loads OUTP and OUTN with a 200 pF capacitor and 1.5 pF to ground on each side in place of the multiplier. The row under it, `cmfb_pm_whole`, gives the margins with the multiplier in place: the cmfb_whole bench breaks the loop at VCMC in the whole circuit, with the multiplier, inject and comparator on the outputs. It is not measured at ss_1v08_0c, because the whole circuit has no operating point at that corner. The DC gain at ss_1v08_0c fails. The filter bench gives no figure there, but the wake_offset bench, which wakes the whole filter and steps it by ±20 mV, runs through and reads a full-scale step gain of 3.678 against the 4.5 limit (`signoff sim signoff/tidmul.toml wake_offset --corner ss_1v08_0c` at b2f9a65, without mismatch).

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

### Offset after wake-up

The filter is woken from power-down on the kit's mismatch samples at tt, with its inputs at zero until 10 ms after EN and then at +20 and −20 mV (bench `wake_offset`, rows `wake_zero` and `wake_gain`, run R1). This is the offset a user sees. The `offset` bench's DC operating points start Newton at the nominal working point, which is not where a mismatch sample goes from power-down, so they are not given here.

| Run | Output at zero input, 10 ms after EN (mV) | Full-scale step gain |
|---|---|---|
| tt sample 1 | 148 | 5.246 |
| tt sample 2 | -56.53 | 5.137 |
| tt sample 3 | 16.98 | 4.98 |
| tt sample 4 | 71.51 | 5.199 |
| tt sample 5 | 102.4 | 5.442 |
| tt sample 6 | 67.99 | 5.182 |

The largest output at zero input is 148 mV (tt sample 1). On 2 of 6 samples the output at zero input leaves the ±100 mV full scale after a wake-up, which fails the row.

### Capacitor area

The cap_cmim area in the multiplier's netlist (bench `cmult_area`), from run R3.

| cap_cmim area of the multiplier (µm²) | One plain 200 pF cap_cmim (µm²) | Ratio (%) |
|---|---|---|
| 56780 | 133333 | 42.58 |

## Open rows

These rows of the specification are not met yet, as the sign-off's pending list states them.

| Row | State | Where it stands |
|---|---|---|
| `ceq_10hz` | unmet | met at typical, 1.2 V and 27 °C, 199.1 pF and 174.6 to 219.1 pF over its 10 samples, and at typical process and 70 °C at 1.2 V and 1.32 V (row ceq_10hz_hot, 188.9 and 186.4 pF), with the K path's coupling corner at 6 Hz there (65 pF at 1 Hz, K 117.8); at ss_1v08_0c every operating point needs the transient fallback (about 44.5 pF, not a defined figure); at ff_1v32_70c 35.85 pF (K 20.59), six samples read 28.6 to 36.36 pF and four give no value (the CI run of 56c7bcb, 2026-12-26); at 1.08 V and 70 °C the impedance fit misses the sweep by 64.3 %, and at 0 °C the ac run finds no operating point at 1.08, 1.2 or 1.32 V (signoff sim signoff/tidmul.toml cmult_ac --corner tt with --at temp=0,70 and vdd=1.08,1.2,1.32 on a copy of d5424a8, 2026-12-26); seven recorded attempts at the corners in doc/design_notes/cmult-qfg.md, best ff figure 129.4 pF with the typical operating point lost, so it waits until the whole specification is built |
| `phase_lag` | unmet | 83.09 deg at tt, 81.65 deg in the worst of its samples (the CI run of 56c7bcb, 2026-12-26); no operating point at ss_1v08_0c; 74.23 deg at ff_1v32_70c; same attempts as ceq_10hz |
| `thd` | unmet | the transient stops with timestep too small at 139.3 us at tt, 114.8 us at ss_1v08_0c and 124.9 us at ff_1v32_70c (the CI run of 56c7bcb, 2026-12-26), a Newton runaway in the kit's OSDI models, which have no voltage limiting (power_up_transients); on b5696ee the tt run had not finished after the bench's 30 minutes (make check, 2026-12-26); 0.2491 % at tt with 104.1 mV peak on the schematic core in the sign-off run of 2026-12-24, before the core was extracted |
| `gain` | unmet | 5.06 at tt and 5.117 at ff_1v32_70c (the CI run of 56c7bcb, 2026-12-26); the gain at ss_1v08_0c fails: the filter bench's transient stops with timestep too small at 78.5 us, and wake_offset, which wakes the whole filter and steps it by +-20 mV, runs through there and read a full-scale step gain of 3.678 against 4.5 (signoff sim signoff/tidmul.toml wake_offset --corner ss_1v08_0c at b2f9a65, not run since) |
| `fc` | unmet | 101.2 Hz at tt and 677.9 Hz at ff_1v32_70c, where the multiplier gives about 36 pF; no figure at ss_1v08_0c, where the filter bench's transient stops at 78.5 us (the CI run of 56c7bcb, 2026-12-26) |
| `cmult_pm` | unmet | 67.89 deg at tt (the CI run of 56c7bcb, 2026-12-26); no operating point at ss_1v08_0c and no crossover at ff_1v32_70c, where the multiplier does not multiply |
| `erramp_pm` | unmet | 52.08 deg at tt and 89.53 deg at ff_1v32_70c (the CI run of 56c7bcb, 2026-12-26), both from operating points that converged; at ss_1v08_0c the operating point needs the transient fallback |
| `wake` | unmet | 1500 at tt (not settled): WAKE falls 657 us after EN, and ERRA ends 2.60 mV from its operating point against a band of 1.47 mV (the CI run of 56c7bcb, 2026-12-26); at ss_1v08_0c the settled point needs the transient fallback; ff_1v32_70c reads 1500 (not settled, 28.3 mV off at the end, on the fast corner's own operating point where the multiplier does not multiply) |
| `startup` | unmet | 1600 at tt (not settled, 2.60 mV off at the end) and 1600 at ff_1v32_70c (the CI run of 56c7bcb, 2026-12-26); at ss_1v08_0c the settled point needs the transient fallback; the output at zero input after power-on with EN high (a 50 us supply ramp, wake_offset with EN tied high, nominal at tt, on the circuits of b2f9a65) stayed within 0.06 mV of its value after EN rising, but the start-up row judges the bias gates and the common mode and is not met |
| `selftest` | unmet | 1.44 % at tt (count 404, 202.0 pF against 199.1 pF from the ac fit, 1529 CPU-seconds), met there; ff_1v32_70c stops with timestep too small at 146.0 us, where the multiplier does not multiply (tidmul:spec:ceq_10hz), and ss_1v08_0c has no operating point, where the multiplier's ac deck falls back (the CI run of 56c7bcb, 2026-12-26) |
| `model` | unmet | 0.0121 % at tt and 0.0748 % at ff_1v32_70c (the CI run of 56c7bcb, 2026-12-26); no figure at ss_1v08_0c, where the multiplier's ac deck has no operating point |
| `ramp_k` | unmet | -2.60 % at tt, -6.87 % at ss_1v08_0c and 0.16 % at ff_1v32_70c (the CI run of 56c7bcb, 2026-12-26); on mismatch samples at tt the retreating output falls to 0.21 nA on six of eight samples and K at 2 nA falls by 3.2 to 24.9 % (doc/design_notes/selftest-mismatch.md) |
| `cmult_dead_left` | unmet | the transient stops with timestep too small at 5.89 us at tt and 10.6 us at ss_1v08_0c, and ff_1v32_70c reads 0, the fast corner's own operating point where the multiplier does not multiply (the CI run of 56c7bcb, 2026-12-26) |
| `rampup_op` | unmet | 7.05 mV at tt and 32.1 mV at ff_1v32_70c, and the ss_1v08_0c ramp stops with timestep too small at 48.4 us (the CI run of 56c7bcb, 2026-12-26) |
| `dead_state_low` | unmet | no value at tt: the bench's operating point comes only through ngspice's transient fallback, which does not hold the .ic values, and the case starts at 0.877 V instead of 0.058 V, so the bench stops without a figure (the CI run of 56c7bcb, 2026-12-26, where the fallback's own transient also stopped with timestep too small at 640.8 us); without the stop the rows read 1 from that start (make check on b5696ee and the CI run of 7079ae7); on the circuits before b5696ee the transient stopped with timestep too small at 16.6 us (make check on 1a07658, 2026-12-25) |
| `dead_state_high` | unmet | no value at tt, the same run as dead_state_low; the case starts at 0.878 V instead of 1.258 V |
| `qfg_mismatch` | unmet | 0.196 mV at tt and 0.0067 mV at ff_1v32_70c; 164.4 mV at ss_1v08_0c from an operating point that needs the transient fallback, so not a defined figure (the CI run of 56c7bcb, 2026-12-26); at ss the inputs' shifts are set by leakage rather than by the pseudo-resistors (doc/design_notes/cmult-qfg.md) |
| `comparator_span` | unmet | -0.138 % at tt and ss_1v08_0c; -0.233 % at ff_1v32_70c, where LVLB decides 0.24 mV lower than LVLA (signoff sim at 0d742e0 with the deck at reltol 1e-5 and the self-test's tester clock); cause of the level dependence not traced |
| `latch_ratio` | unmet | no value under signoff run, because the bench reads gm of the M4 and diode devices by name, which holds only with signoff sim --schematic (0.333 at every corner there); in the run the core is extracted and the devices renumbered, so the ratio needs an ac measurement at DAA and DAB (CI run of 8a9685d) |
| `wake_zero` | unmet | woken from power-down on its six mismatch samples at tt the output at zero input reads 148.0, -56.5, 17.0, 71.5, 102.4 and 68.0 mV, so samples 1 and 5 leave the +-100 mV full scale (the CI run of 56c7bcb, 2026-12-26); followed for 3 s sample 1 stayed between 135 and 161 mV (signoff sim signoff/tidmul.toml wake_offset --samples 2 --at tstop=3.03 --at tmax=0.5m at b2f9a65); what is left is the matching of the multiplier's two output idles, 7.05 nA sigma of differential current at DC over 20 samples of the multiplier alone (b2f9a65), and the attempts at it are in doc/design_notes/wake-mismatch.md; the offset bench's DC points start Newton at the nominal working point and are not the offset after a wake-up |
| `rstn_after_vddl` | open | the transient stopped with timestep too small at 950.08 us, at the TM edge (the CI run of 56c7bcb, 2026-12-26), as in make check on b5696ee and the signoff sim runs of 59b4224 and 8a9685d; 22.4 ns at tt when it ran through (signoff sim signoff/tidmul.toml reset_after_vddl at b2f9a65), so whether it runs through depends on the trajectory (power_up_transients) |

Other open items of the sign-off:

| Item | State |
|---|---|
| `one_equilibrium` | open: the multiplier alone lands at its working point, but whole-circuit operating points with EN high (filter, power, selftest, offset) converged or fell back to the transient solver on small changes of the circuit or stimulus, and a fallen-back point sits on a dead state (node near 0.06 V, WAKE high); these benches now start Newton from the filter's working point (benches/op_guess.inc), which lands filter, offset, power and pdown on it at tt and ff_1v32_70c on the extracted core (signoff sim at 9af150d), but a starting guess shows no more than that the working point is a solution |
| `power_up_transients` | open: the kit's PSP103 and r3_cmc OSDI models have no voltage limiting, so a Newton step on a low-capacitance subthreshold stack node runs to about 1e8 V and NaN (traced with a floating-point trap preloaded into ngspice, doc/design_notes/wake-startup.md); step limits of 0.2 us (wake, startup, power) and 0.1 us (selftest) let those transients through at tt, and the comparator's wire loads carry the selftest through its clock edges at tt, but thd at ss_1v08_0c and ff_1v32_70c still stops, and whether a transient finishes depends on its exact trajectory (1 fF instead of 2 fF on the comparator's nodes stopped the selftest at 154.0 us) |
| `selftest_runtime` | open: the whole-circuit test-mode transient at tt took 1529 CPU-seconds in the CI run of 56c7bcb, 2026-12-26, where the whole CI took 146 CPU-minutes, against 20 minutes for the run; on b5696ee it had reached the bench's 60-minute limit (make check, 2026-12-26: 287 CPU-minutes in all); 294529 iterations in make check on 1a07658 (887 clocks, 276 of them stopped, 86.7 points tried a clock, 3.83 iterations a point; 270508 iterations and 1354 s at 5d06095 on a quieter machine); the three levers taken so far are the pad's return to 2*VDD (-17 % iterations), the comparator's enable (-18 %) and the wire loads that let it run through, and the next are a cheaper precharge (about -8 % in a 45 us cut) and fewer points after each edge (doc/design_notes/selftest-runtime.md); the limit of 200000 accepted points does not end a run within 20 minutes |
| `adaptive_bias_run` | open: with the adaptive bias frozen at rest, K at 2 nA falls to -21.89 % and the smallest output current to 0.24 nA (signoff sim signoff/tidmul.toml cmult_ramp --corner tt on a patched copy of the circuits with the rectifier back on the M1 gates, 2026-12-26, doc/design_notes/adaptive-bias.md); that copy's test-mode count has not been run |
| `k_range_1000` | not built yet: the second K range (1000) for a 10 Hz corner |
| `cmult:spec:ceq_10hz` | not measured: signoff holds a row of kind analog on extracted netlists only, and bias, cmult_feed, cmult_ktune, cmult_output, cmult_erramp and cmult_adapt are not drawn yet |
| `cmult:spec:ceq_10hz/schematic` | unmet: met at typical, 1.2 V and 27 °C: 199.1 pF, 174.6 to 219.1 pF over its 10 samples; at ss_1v08_0c every run's operating point needs the transient fallback (about 44.5 pF, K 20.4, not a defined figure); at ff_1v32_70c 35.85 pF (K 20.59), six samples read 28.6 to 36.36 pF and four give no value (sample 1: the impedance fit misses the sweep by 8.47 %) (the CI run of 56c7bcb, 2026-12-26); the multiplier does not work at its corners yet and its schematic misses the same way (tidmul:spec:ceq_10hz) |
| `cmult:spec:phase_lag` | not measured, for the same reason as cmult:spec:ceq_10hz |
| `cmult:spec:phase_lag/schematic` | unmet: 83.09 deg at tt; 74.23 deg at ff_1v32_70c; 90.02 deg at ss_1v08_0c from a fallen-back operating point (not a defined figure) (the CI run of 56c7bcb, 2026-12-26); same cause as cmult:spec:ceq_10hz/schematic |
| `selftest_mismatch:spec:selftest_mismatch` | unmet: on its two fixed-seed samples at tt, each against its own ac fit at 10 Hz, sample 2 reads 5.78 % (count 375, 187.5 pF against 199.0 pF, ramps at 171.8 and 185.8 pF) and sample 1 stops with timestep too small at 67.5 us (make selftest-mismatch on 56c7bcb, 2026-12-26, doc/records/selftest_mismatch.md); on the output-gate rectifier of 1a07658 sample 2 read 6.56 % and sample 1 stopped at 520 us; at tt without mismatch the row reads 1.44 % (tidmul:spec:selftest); cause and attempts in doc/design_notes/selftest-mismatch.md: on the specified rectifier the retreating output keeps 0.21 nA on six of eight samples of cmult_ramp whatever the M1 idle; run outside CI by make selftest-mismatch, because each test-mode run costs 25 to 60 CPU-minutes |

## Plots

### Filter step

![Filter step](step.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-26, from spec/filter/CORNER/filter.txt of R1 at tt, ff_1v32_70c.

### Filter model Bode plot

![Filter model Bode plot](bode.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-26, from benches/model_filter.sp with the tt multiplier fit (R2).

### Multiplier input impedance

![Multiplier input impedance](zin.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-26, from spec/cmult_ac/CORNER/zin.txt of R1 at tt, tt, tt, ff_1v32_70c.

### Wake-up

![Wake-up](wake.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-26, from spec/wake/CORNER/wake.txt of R1 at tt, ff_1v32_70c.

### THD against amplitude

No plot: not run, as the thd bench ran at most one amplitude a corner.
