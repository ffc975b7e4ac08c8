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
| R1 | the CI run of 7079ae7 (.ci/run, make check on a fresh clone, the circuits of b5696ee), 2026-12-26 | SIGNOFF OPEN, spec check open |
| R2 | benches/model_filter.sp run by `make datasheet` on 2026-12-26 | no verdict, the model deck has no limits |
| R3 | `signoff sim signoff/cmult.toml cmult_area` at the commit of R1 | no verdict, this run is not a sign-off |

Rows marked * are open in the sign-off and are described under Open rows. A range is the least and greatest value over the mismatch samples, and "missed" marks a value outside the limit.

| Row | Limit | Unit | tt | ss_1v08_0c | ff_1v32_70c | Source | Run |
|---|---|---|---|---|---|---|---|
| multiplied capacitance at 10 Hz, untrimmed, with fixed-seed mismatch (`ceq_10hz`) * | 160 to 240 | pF | 188.7 to 222.5 (10 samples) | no figure | 29.9 to 36.37 (6 samples), missed | schematic, from the run logs of a row that is not complete | R1 |
| smallest phase lag of the multiplier's input impedance from 10 Hz to 1 kHz (phase at or below -80 degrees) (`phase_lag`) * | at least 80 | deg | 83 | 90.01 | 73.61, missed | schematic | R1 |
| THD of the multiplied node at 100 mV peak differential and 100 Hz (`thd`) * | at most 5 | % | no figure | no figure | no figure | no figure |  |
| stretch goal for the same THD (`thd_stretch`, stretch) | at most 3 | % | no figure | no figure | no figure | no figure |  |
| EN rising until every multiplier bias current is within 5% and the node common mode within 5 mV of settled (`wake`) * | at most 1000 | us | 1500, missed | no figure | 1500, missed | schematic, from the run logs of a row that is not complete | R1 |
| stretch goal for the same wake-up (`wake_stretch`, stretch) | at most 300 | us | 1500, missed | no figure | 1500, missed | schematic, from the run logs of a row that is not complete | R1 |
| Ceq from the test-mode count against the ac-fit Ceq at 10 Hz, whole circuit on transistors (`selftest`) * | at most 3 | % | 0.768 | no figure | no figure | schematic, from the run logs of a row that is not complete | R1 |
| active power with test mode off (`active_power`) | at most 4 | uW | 2.208 | not specified | not specified | schematic | R1 |
| supply current in power-down (`pd_current`) | at most 100 | nA | not specified | not specified | 91.56 | schematic | R1 |
| DC gain of the whole filter, differential output over differential input (`gain_tt`) | 4.75 to 5.25 |  | 5.056 | not specified | not specified | schematic | R1 |
| corner frequency of the whole filter (`fc_tt`) | 90 to 110 | Hz | 96.66 | not specified | not specified | schematic | R1 |
| DC gain of the whole filter at every corner (`gain`) * | 4.5 to 5.5 |  | 5.056 | no figure | 5.115 | schematic, from the run logs of a row that is not complete | R1 |
| corner frequency of the whole filter at every corner, with the untrimmed Ceq and rhigh spread (`fc`) * | 60 to 160 | Hz | 96.66 | no figure | 673.3, missed | schematic, from the run logs of a row that is not complete | R1 |
| phase margin of the output common-mode loop, on the cmfb_loop bench, 200 pF and 1.5 pF a side standing in for the multiplier (`cmfb_pm`) | at least 45 | deg | 59.07 | 63.19 | 53.42 | schematic | R1 |
| phase margin of the output common-mode loop broken at VCMC in the whole circuit, the multiplier, inject and comparator on the outputs (`cmfb_pm_whole`) | at least 45 | deg | 51.39 | not run: no operating point | 49.19 | schematic | R1 |
| phase margin of the multiplied-node loop (node, follower, Cb, shunt device, output stage) with the node's real loads (`cmult_pm`) * | at least 45 | deg | 65.25 | no figure | no figure | schematic, from the run logs of a row that is not complete | R1 |
| phase margin of the multiplier's error-amplifier loop (`erramp_pm`) * | at least 45 | deg | 50.36 | no figure | 89.53 | schematic, from the run logs of a row that is not complete | R1 |
| supply ramp with EN high until every multiplier bias current is within 5% and the node common mode within 5 mV of settled (`startup`) * | at most 1000 | us | 1600, missed | no figure | 1600, missed | schematic, from the run logs of a row that is not complete | R1 |
| model Ceq at 10 Hz from block runs at the same corner, against the transistors (`model`) * | at most 5 | % | 0.0108 | no figure | 0.037 | model against schematic, from the run logs of a row that is not complete | R1 |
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
| tt sample 1 | 148.3 | 5.263 |
| tt sample 2 | -56.3 | 5.134 |
| tt sample 3 | 16.2 | 4.978 |
| tt sample 4 | 71.47 | 5.193 |
| tt sample 5 | 100 | 5.396 |
| tt sample 6 | 67.33 | 5.173 |

The largest output at zero input is 148.3 mV (tt sample 1). On 2 of 6 samples the output at zero input leaves the ±100 mV full scale after a wake-up, which fails the row.

### Capacitor area

The cap_cmim area in the multiplier's netlist (bench `cmult_area`), from run R3.

| cap_cmim area of the multiplier (µm²) | One plain 200 pF cap_cmim (µm²) | Ratio (%) |
|---|---|---|
| 56780 | 133333 | 42.58 |

## Open rows

These rows of the specification are not met yet, as the sign-off's pending list states them.

| Row | State | Where it stands |
|---|---|---|
| `ceq_10hz` | unmet | met at typical, 1.2 V and 27 °C, 208.4 pF and 188.7 to 222.5 pF over its 10 samples (make check on b5696ee, 2026-12-26); at typical process and 70 °C Ceq at 10 Hz read 188.9 pF with the K path's coupling corner at 6 Hz (65 pF at 1 Hz, K 117.8), and at 0 °C the ac run found no operating point (signoff sim signoff/tidmul.toml cmult_ac --corner tt --at temp=0,70 at b2f9a65, before the rectifier moved to the output gates; not run since); at ss_1v08_0c every operating point needs the transient fallback (about 44.5 pF, not a defined figure); at ff_1v32_70c 36.17 pF (K 20.55), six samples read 29.9 to 36.37 pF and four give no value; seven recorded attempts at the corners in doc/design_notes/cmult-qfg.md, best ff figure 129.4 pF with the typical operating point lost, so it waits until the whole specification is built |
| `phase_lag` | unmet | 83.0 deg at tt, 81.89 deg in the worst of its samples (make check on b5696ee, 2026-12-26); no operating point at ss_1v08_0c; 73.61 deg at ff_1v32_70c; same attempts as ceq_10hz |
| `thd` | unmet | at tt the transient had not finished after the bench's 30 minutes, and at ss_1v08_0c and ff_1v32_70c it stops with timestep too small at 115.2 us and 125.3 us (make check on b5696ee, 2026-12-26); the same tt deck run alone had reached 1.83 ms of its 60 ms after 7.8 CPU-minutes, 1609 points of 1.1 us on average; on the circuits before b5696ee it stopped at 129.3 us at tt, a Newton runaway in the kit's OSDI models, which have no voltage limiting (power_up_transients); 0.2491 % at tt with 104.1 mV peak on the schematic core in the sign-off run of 2026-12-24, before the core was extracted |
| `gain` | unmet | 5.056 at tt and 5.115 at ff_1v32_70c (make check on b5696ee, 2026-12-26); the gain at ss_1v08_0c fails: the filter bench's transient stops with timestep too small at 31.7 us, and wake_offset, which wakes the whole filter and steps it by +-20 mV, runs through there and read a full-scale step gain of 3.678 against 4.5 (signoff sim signoff/tidmul.toml wake_offset --corner ss_1v08_0c at b2f9a65, not run since) |
| `fc` | unmet | 96.66 Hz at tt and 673.3 Hz at ff_1v32_70c, where the multiplier gives about 36 pF; no figure at ss_1v08_0c, where the filter bench's transient stops at 31.7 us (make check on b5696ee, 2026-12-26) |
| `cmult_pm` | unmet | 65.25 deg at tt (make check on b5696ee, 2026-12-26); no operating point at ss_1v08_0c and no crossover at ff_1v32_70c, where the multiplier does not multiply |
| `erramp_pm` | unmet | 50.36 deg at tt and 89.53 deg at ff_1v32_70c (make check on b5696ee, 2026-12-26), both from operating points that converged; at ss_1v08_0c the operating point needs the transient fallback |
| `wake` | unmet | 1500 at tt (not settled): WAKE falls about 650 us after EN, and ERRA ends 3.6 mV from its operating point against a band of 2.0 mV (make check on b5696ee, 2026-12-26); at ss_1v08_0c the settled point needs the transient fallback; ff_1v32_70c reads 1500 (not settled, 31.6 mV off at the end, on the fast corner's own operating point where the multiplier does not multiply) |
| `startup` | unmet | 1600 at tt (not settled, 3.6 mV off at the end) and 1600 at ff_1v32_70c (make check on b5696ee, 2026-12-26); at ss_1v08_0c the settled point needs the transient fallback; the output at zero input after power-on with EN high (a 50 us supply ramp, wake_offset with EN tied high, nominal at tt, on the circuits of b2f9a65) stayed within 0.06 mV of its value after EN rising, but the start-up row judges the bias gates and the common mode and is not met |
| `selftest` | unmet | on b5696ee (make check, 2026-12-26) the tt run reached the bench's 60-minute limit, ff_1v32_70c stopped with timestep too small at 146 us, and ss_1v08_0c has no operating point, where the multiplier's ac deck falls back; the figures before it, on 1a07658 (make check, 2026-12-25), are 0.288 % at tt (count 418, 209.0 pF against 208.4 pF from the ac fit), met there, and 4.63 % at ff_1v32_70c (count 69, 34.5 pF against 36.17 pF), where the multiplier does not multiply (tidmul:spec:ceq_10hz); run side by side on an otherwise quiet machine with the limit raised to 110 minutes in a scratch copy of the configuration (signoff sim signoff/tidmul.toml selftest --corner tt), the tt test-mode run read 0.768 % on b5696ee (count 420, 210.0 pF against 208.4 pF, 3577 CPU-seconds, 295010 iterations) and 0.288 % on the same tree with Gm2's loads as before it (count 418, 3538 CPU-seconds, 294530 iterations), two counts apart where one count is 0.24 %, so the run costs the same and the 60-minute limit is what it reaches on this machine (selftest_runtime) |
| `model` | unmet | 0.0108 % at tt and 0.037 % at ff_1v32_70c (make check on b5696ee, 2026-12-26); no figure at ss_1v08_0c, where the multiplier's ac deck has no operating point |
| `ramp_k` | unmet | -3.08 % at tt, +7.14 % at ss_1v08_0c and 0.45 % at ff_1v32_70c (make check on b5696ee, 2026-12-26); on mismatch samples at tt K at 2 nA stays near 200 pF of Ceq while the small-signal K spreads with the sample, so the error grows with the sample's K (doc/design_notes/selftest-mismatch.md) |
| `cmult_dead_left` | unmet | the transient stops with timestep too small at 7.07 us at tt and 12.6 us at ss_1v08_0c, and ff_1v32_70c reads 0, the fast corner's own operating point where the multiplier does not multiply (make check on b5696ee, 2026-12-26) |
| `rampup_op` | unmet | 1.83 mV at tt and 35.9 mV at ff_1v32_70c, and the ss_1v08_0c ramp stops with timestep too small at 48.4 us (make check on b5696ee, 2026-12-26) |
| `dead_state_low` | unmet | no value at tt: the bench's operating point comes only through ngspice's transient fallback, which does not hold the .ic values, and the case starts at 0.877 V instead of 0.058 V, so the bench stops without a figure (signoff sim signoff/tidmul.toml dead_state --corner tt on bb3dc7f with that stop, 2026-12-26); without the stop the rows read 1 from that start (make check on b5696ee and the CI run of 7079ae7); on the circuits before b5696ee the transient stopped with timestep too small at 16.6 us (make check on 1a07658, 2026-12-25) |
| `dead_state_high` | unmet | no value at tt, the same run as dead_state_low; the case starts at 0.878 V instead of 1.258 V |
| `qfg_mismatch` | unmet | 0.196 mV at tt and 0.0067 mV at ff_1v32_70c; 164.4 mV at ss_1v08_0c from an operating point that needs the transient fallback, so not a defined figure (make check on b5696ee, 2026-12-26); at ss the inputs' shifts are set by leakage rather than by the pseudo-resistors (doc/design_notes/cmult-qfg.md) |
| `comparator_span` | unmet | -0.138 % at tt and ss_1v08_0c; -0.233 % at ff_1v32_70c, where LVLB decides 0.24 mV lower than LVLA (signoff sim at 0d742e0 with the deck at reltol 1e-5 and the self-test's tester clock); cause of the level dependence not traced |
| `latch_ratio` | unmet | no value under signoff run, because the bench reads gm of the M4 and diode devices by name, which holds only with signoff sim --schematic (0.333 at every corner there); in the run the core is extracted and the devices renumbered, so the ratio needs an ac measurement at DAA and DAB (CI run of 8a9685d) |
| `wake_zero` | unmet | woken from power-down on its six mismatch samples at tt the output at zero input reads 148.3, -56.3, 16.2, 71.5, 100.03 and 67.3 mV, so sample 1 leaves the +-100 mV full scale and sample 5 sits 0.03 mV past its edge (99.8 mV before b5696ee) (make check on b5696ee, 2026-12-26); followed for 3 s sample 1 stayed between 135 and 161 mV (signoff sim signoff/tidmul.toml wake_offset --samples 2 --at tstop=3.03 --at tmax=0.5m at b2f9a65); what is left is the matching of the multiplier's two output idles, 7.05 nA sigma of differential current at DC over 20 samples of the multiplier alone (b2f9a65), and the attempts at it are in doc/design_notes/wake-mismatch.md; the offset bench's DC points start Newton at the nominal working point and are not the offset after a wake-up |
| `rstn_after_vddl` | open | the transient stopped with timestep too small at 950.08 us, at the TM edge (make check on b5696ee, 2026-12-26), as in the signoff sim runs of 59b4224 and 8a9685d; 22.4 ns at tt when it ran through (signoff sim signoff/tidmul.toml reset_after_vddl at b2f9a65), so whether it runs through depends on the trajectory (power_up_transients) |

Other open items of the sign-off:

| Item | State |
|---|---|
| `one_equilibrium` | open: the multiplier alone lands at its working point, but whole-circuit operating points with EN high (filter, power, selftest, offset) converged or fell back to the transient solver on small changes of the circuit or stimulus, and a fallen-back point sits on a dead state (node near 0.06 V, WAKE high); these benches now start Newton from the filter's working point (benches/op_guess.inc), which lands filter, offset, power and pdown on it at tt and ff_1v32_70c on the extracted core (signoff sim at 9af150d), but a starting guess shows no more than that the working point is a solution |
| `power_up_transients` | open: the kit's PSP103 and r3_cmc OSDI models have no voltage limiting, so a Newton step on a low-capacitance subthreshold stack node runs to about 1e8 V and NaN (traced with a floating-point trap preloaded into ngspice, doc/design_notes/wake-startup.md); step limits of 0.2 us (wake, startup, power) and 0.1 us (selftest) let those transients through at tt, and the comparator's wire loads carry the selftest through its clock edges at tt, but thd at ss_1v08_0c and ff_1v32_70c still stops, and whether a transient finishes depends on its exact trajectory (1 fF instead of 2 fF on the comparator's nodes stopped the selftest at 154.0 us) |
| `selftest_runtime` | open: the whole-circuit test-mode transient at tt reached the bench's 60-minute limit in make check on b5696ee (2026-12-26), where make check took 287 CPU-minutes in all; it took 2906 s of CPU time at tt on a machine loaded with the rest of the sign-off and two more test-mode runs (make check on 1a07658, 2026-12-25: 887 clocks, 276 of them stopped, 86.7 points tried a clock, 3.83 iterations a point, 294529 iterations; 270508 iterations and 1354 s at 5d06095 on a quieter machine) against 20 minutes; the three levers taken so far are the pad's return to 2*VDD (-17 % iterations), the comparator's enable (-18 %) and the wire loads that let it run through, and the next are a cheaper precharge (about -8 % in a 45 us cut) and fewer points after each edge (doc/design_notes/selftest-runtime.md); the limit of 200000 accepted points does not end a run within 20 minutes |
| `adaptive_bias_run` | open: with the adaptive bias frozen at rest, K at 2 nA fell to -22.4 % and the smallest output current to 0.24 nA (cmult_ramp on the circuits of 2026-12-24, rectifier on the M1 gates, doc/design_notes/adaptive-bias.md); neither that copy's test-mode count nor the frozen lift on the output-gate rectifier has been run |
| `k_range_1000` | not built yet: the second K range (1000) for a 10 Hz corner |
| `cmult:spec:ceq_10hz` | not measured: signoff holds a row of kind analog on extracted netlists only, and bias, cmult_feed, cmult_ktune, cmult_output, cmult_erramp and cmult_adapt are not drawn yet |
| `cmult:spec:ceq_10hz/schematic` | unmet: met at typical, 1.2 V and 27 °C: 208.4 pF, 188.7 to 222.5 pF over its 10 samples; at ss_1v08_0c every run's operating point needs the transient fallback (about 44.5 pF, K 20.4, not a defined figure); at ff_1v32_70c 36.17 pF (K 20.55), six samples read 29.9 to 36.37 pF and four give no value (sample 1: the impedance fit misses the sweep by 7.37 %) (make check on b5696ee, 2026-12-26); the multiplier does not work at its corners yet and its schematic misses the same way (tidmul:spec:ceq_10hz) |
| `cmult:spec:phase_lag` | not measured, for the same reason as cmult:spec:ceq_10hz |
| `cmult:spec:phase_lag/schematic` | unmet: 83.0 deg at tt; 73.61 deg at ff_1v32_70c; 90.01 deg at ss_1v08_0c from a fallen-back operating point (not a defined figure) (make check on b5696ee, 2026-12-26); same cause as cmult:spec:ceq_10hz/schematic |
| `selftest_mismatch:spec:selftest_mismatch` | unmet: on its two fixed-seed samples at tt, each against its own ac fit at 10 Hz, sample 2 reads 6.56 % (count 380, 190.0 pF against 203.3 pF, ramps at 187.9 and 189.3 pF, so the count follows the node and K at the test current sits 7 % under K at 10 Hz) and sample 1 stops with timestep too small at 520 us (second run of make selftest-mismatch on 1a07658, 2026-12-25, doc/records/selftest_mismatch.md; the first run, alongside make check, reached the 60-minute limit on both samples, and so did both samples of the run on 4a8fb8a, 2026-12-26, alongside make check and two more test-mode runs, whose record was not kept); in a copy without CMP's 5 fF load sample 2 read 41.5 % after a 3.4 ns excursion of CMP at a clock edge; at tt without mismatch the row reads 0.288 % (tidmul:spec:selftest); cause, mend and seven attempts in doc/design_notes/selftest-mismatch.md; run outside CI by make selftest-mismatch, because each test-mode run costs 25 to 55 CPU-minutes |

## Plots

### Filter step

![Filter step](step.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-26, from spec/filter/CORNER/filter.txt of R1 at tt, ff_1v32_70c.

### Filter model Bode plot

![Filter model Bode plot](bode.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-26, from benches/model_filter.sp with the tt multiplier fit (R2).

### Multiplier input impedance

![Multiplier input impedance](zin.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-26, from spec/cmult_ac/CORNER/zin.txt of R1 at tt, ff_1v32_70c.

### Wake-up

![Wake-up](wake.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-26, from spec/wake/CORNER/wake.txt of R1 at tt, ff_1v32_70c.

### THD against amplitude

No plot: not run, as the thd bench ran at most one amplitude a corner.
