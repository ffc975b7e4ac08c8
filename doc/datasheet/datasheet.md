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

| Run | What | Folder | Verdict |
|---|---|---|---|
| R1 | CI run of b5f673c on 2026-12-24 | `/tmp/ciclone/build/signoff/tidmul` | SIGNOFF OPEN, spec check open |
| R2 | benches/model_filter.sp run by meas/datasheet.py on 2026-12-24 | `build/datasheet` | no verdict, the model deck has no limits |
| R3 | signoff sim of the offset and area benches | `/tmp/extra` | no verdict, these benches have no rows |

Rows marked * are open in the sign-off and are described under Open rows. A range is the least and greatest value over the mismatch samples, and "missed" marks a value outside the limit.

| Row | Limit | Unit | tt | ss_1v08_0c | ff_1v32_70c | Source | Run |
|---|---|---|---|---|---|---|---|
| multiplied capacitance at 10 Hz, untrimmed, with fixed-seed mismatch (`ceq_10hz`) * | 160 to 240 | pF | 176.1 to 217.3 (10 samples) | no figure | 28.85 to 36.76 (7 samples), missed | schematic, from the run logs of a row that is not complete | R1 |
| smallest phase lag of the multiplier's input impedance from 10 Hz to 1 kHz (phase at or below -80 degrees) (`phase_lag`) * | at least 80 | deg | 80.09 to 85.11 (10 samples) | no figure | 67.14 to 75.57 (7 samples), missed | schematic, from the run logs of a row that is not complete | R1 |
| THD of the multiplied node at 100 mV peak differential and 100 Hz (`thd`) * | at most 5 | % | 0.2491 | no figure | no figure | schematic, from the run logs of a row that is not complete | R1 |
| stretch goal for the same THD (`thd_stretch`, stretch) | at most 3 | % | 0.2491 | no figure | no figure | schematic, from the run logs of a row that is not complete | R1 |
| EN rising until every multiplier bias current is within 5% and the node common mode within 5 mV of settled (`wake`) * | at most 1000 | us | no figure | no figure | 1500, missed | schematic, from the run logs of a row that is not complete | R1 |
| stretch goal for the same wake-up (`wake_stretch`, stretch) | at most 300 | us | no figure | no figure | 1500, missed | schematic, from the run logs of a row that is not complete | R1 |
| Ceq from the test-mode count against the ac-fit Ceq at 10 Hz, whole circuit on transistors (`selftest`) * | at most 3 | % | no figure | no figure | no figure | no figure |  |
| active power with test mode off (`active_power`) * | at most 4 | uW | no figure | not specified | not specified | no figure |  |
| supply current in power-down (`pd_current`) | at most 100 | nA | not specified | not specified | 92.11 | schematic | R1 |
| DC gain of the whole filter, differential output over differential input (`gain_tt`) | 4.75 to 5.25 |  | 5.047 | not specified | not specified | schematic | R1 |
| corner frequency of the whole filter (`fc_tt`) | 90 to 110 | Hz | 102.3 | not specified | not specified | schematic | R1 |
| DC gain of the whole filter at every corner (`gain`) * | 4.5 to 5.5 |  | 5.047 | no figure | 5.13 | schematic, from the run logs of a row that is not complete | R1 |
| corner frequency of the whole filter at every corner, with the untrimmed Ceq and rhigh spread (`fc`) * | 60 to 160 | Hz | 102.3 | no figure | 674, missed | schematic, from the run logs of a row that is not complete | R1 |
| phase margin of the output common-mode loop (`cmfb_pm`) | at least 45 | deg | 58.66 | 62.85 | 53.21 | schematic | R1 |
| phase margin of the multiplied-node loop (node, follower, Cb, shunt device, output stage) with the node's real loads (`cmult_pm`) * | at least 45 | deg | 77.55 | no figure | no figure | schematic, from the run logs of a row that is not complete | R1 |
| phase margin of the multiplier's error-amplifier loop (`erramp_pm`) * | at least 45 | deg | 60.91 | no figure | 89.98 | schematic, from the run logs of a row that is not complete | R1 |
| supply ramp with EN high until every multiplier bias current is within 5% and the node common mode within 5 mV of settled (`startup`) * | at most 1000 | us | no figure | no figure | 1552, missed | schematic, from the run logs of a row that is not complete | R1 |
| model Ceq at 10 Hz from block runs at the same corner, against the transistors (`model`) * | at most 5 | % | 0.0169 | no figure | 0.0275 | model against schematic, from the run logs of a row that is not complete | R1 |
| self-checking bench of the test logic around its model (`logic_bench`) | at most 0 |  | 0 | not specified | not specified | RTL simulation | R1 |
| outputs still unknown after reset in Icarus (`logic_reset`) | at most 0 |  | 0 | not specified | not specified | RTL simulation | R1 |
| violations after routing the test logic with the kit's stock OpenROAD flow (`flow_routing`) | at most 0 |  | 0 | not specified | not specified | test logic layout (stock flow) | R1 |
| worst setup slack at the slow and fast corners with a 5% derate (`flow_setup`) | at least 0 | ns | 398.8 | not specified | not specified | test logic layout (stock flow) | R1 |
| worst hold slack at the slow and fast corners with a 5% derate (`flow_hold`) | at least 0 | ns | 0.1152 | not specified | not specified | test logic layout (stock flow) | R1 |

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

Input-referred offset: not run.

| cap_cmim area of the multiplier (µm²) | One plain 200 pF cap_cmim (µm²) | Ratio (%) |
|---|---|---|
| 43462 | 133333 | 32.6 |

## Open rows

These rows of the specification are not met yet, as the sign-off's pending list states them.

| Row | State | Where it stands |
|---|---|---|
| `ceq_10hz` | unmet | 197.7 pF at tt, 176.1 to 217.3 pF over its 10 samples (met there); at ss_1v08_0c every run's operating point needs the transient fallback (nine samples then read 44.8 pF, which is not a defined figure) and sample 3 gives none; at ff_1v32_70c seven samples read 28.9 to 36.8 pF (K 20.6) and three give no value; seven recorded attempts at the corners in doc/design_notes/cmult-qfg.md, best ff figure 129.4 pF with the typical operating point lost, so it waits until the whole specification is built |
| `phase_lag` | unmet | 83.17 deg at tt (80.09 in the worst sample); no operating point at ss_1v08_0c; 74.5 deg at ff_1v32_70c; same attempts as ceq_10hz |
| `thd` | unmet | 0.2491 % at tt with 104.1 mV peak; the power-up transients at ss_1v08_0c and ff_1v32_70c stop with timestep too small (a Newton runaway to NaN in the kit's OSDI models, which have no voltage limiting) |
| `gain` | unmet | 5.047 at tt; 5.13 at ff_1v32_70c; the ss_1v08_0c transient stops with timestep too small at 23.6 us |
| `fc` | unmet | 102.3 Hz at tt; 674 Hz at ff_1v32_70c, where the multiplier gives about 36 pF; no figure at ss_1v08_0c |
| `cmult_pm` | unmet | 77.55 deg at tt; no operating point at ss_1v08_0c and no crossover at ff_1v32_70c, where the multiplier does not multiply |
| `erramp_pm` | unmet | 60.91 deg at tt and 89.98 deg at ff_1v32_70c; no operating point at ss_1v08_0c |
| `wake` | unmet | the wake transient at tt runs away at 129.8 us in the gm_feedback load stacks (BA, BB), a Newton runaway to NaN in the kit's OSDI models; at ss_1v08_0c its settled point needs the transient fallback, so the post now gives no figure there; at ff_1v32_70c it ends on a dead state (wake_us 1500, not settled); on the first multiplier the release came 379 us after EN with M1 moving 0.18 % after it |
| `startup` | unmet | at tt the transient runs away at 60.3 us (in a branch run it reached its end: settle_us 1600, M1 19.6 % off at the release and ERRA 6.4 mV from settled); 1552 us at ff_1v32_70c on a dead state; at ss_1v08_0c the settled point needs the transient fallback, so the post gives no figure (1600 us before the post refused such points) |
| `selftest` | unmet | at tt the test-mode transient runs away at 21.6 us in this run; best figure 4.91 % at tt (count 376, 188.0 pF against 197.7 pF) from a branch run with the same multiplier, 36.6 minutes, where the test current is 1.8 % high and the multiplier lags for about 5 us after each reversal and rings for 60 us (doc/design_notes/selftest-count.md); no operating point at ss_1v08_0c, dead state at ff_1v32_70c |
| `active_power` | unmet | the power bench's operating point with EN high fails every stepping method and the transient fallback at tt, so no figure; 2.13 uW from branch runs where it converged, and the bench prints nothing while WAKE holds the presets closed |
| `model` | unmet | 0.0169 % at tt and 0.0275 % at ff_1v32_70c; no figure at ss_1v08_0c, where the multiplier's ac deck has no operating point |

Other open items of the sign-off:

| Item | State |
|---|---|
| `tidmul:faults:degeneration_node` | open: with the planted Gm1 degeneration fault the filter bench's transient at tt runs away at 7.27 us, so gain_tt gives no value instead of a high gain, and signoff does not count a missing value as a catch |
| `one_equilibrium` | open: the multiplier alone lands at its working point, but whole-circuit operating points with EN high (filter, power, selftest, offset) converge or fall back to the transient solver on small changes of the circuit or stimulus, and a fallen-back point sits on a dead state (node near 0.06 V, WAKE high) |
| `power_up_transients` | open: the kit's PSP103 and r3_cmc OSDI models have no voltage limiting, so a Newton step on a low-capacitance subthreshold stack node runs to about 1e8 V and NaN (traced with flow/nan_trace.c); WAKE's own runaway is mended, the ones at the gm_feedback load stacks, the cmult_core sampler chains and the cmult_adapt chains are not, and whether a transient finishes depends on its exact trajectory |
| `selftest_runtime` | open: the whole-circuit test-mode transient takes 36.6 minutes at tt (87 to 97 time points a clock cycle, 5.3 ms a Newton iteration), against 5 minutes a bench, and it makes the whole CI run longer than 30 minutes when it runs through |
| `comparator_ss` | open: with the rebuilt comparator latch, CMP flips back and forth over a band of about 2.5 mV near LVLA at ss_1v08_0c (doc/design_notes/comparator.md); cause not found |
| `reset_after_vddl` | open: benches/reset_after_vddl.sp gave RSTN 22.5 ns after VDDL reached 90 % at tt with the weak WAKE pull-down; with the present stacked pull-down it stops at the TM edge (650 us) at tt and ss_1v08_0c; no row uses it |
| `adaptive_bias_run` | open: with the adaptive bias frozen at rest, K at 2 nA falls to -22.4 % and the smallest output current to 0.24 nA (cmult_ramp, doc/design_notes/adaptive-bias.md); the test-mode count of that copy is not run, because the selftest does not reach a count reliably |
| `offset_mismatch` | not run yet: the offset bench's operating point at tt lands on a dead state (output common mode 0.057 V), so no valid input-referred offset exists for the 10 samples |
| `core` | not built yet: the drawn multiplier core with Cb (make core), its DRC, LVS and extraction |
| `cmult_analog` | not built yet: signoff/cmult.toml, the configuration of kind analog that holds ceq_10hz and phase_lag on the extracted core (its locked limits are copied) |
| `kit_rules` | not run on a layout yet: meas/kit_rules.py measures LU.b and the wide-line spacing and passes its tests on drawn cases, but the core it checks is not drawn |
| `fault_circuit_model` | not built yet: a planted circuit fault that moves a figure of the model |
| `fault_layout` | not built yet: a planted layout fault, which needs the drawn core |
| `k_range_1000` | not built yet: the second K range (1000) for a 10 Hz corner |

## Plots

### Filter step

![Filter step](step.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-24, from spec/filter/CORNER/filter.txt of R1 at tt, ff_1v32_70c.

### Filter model Bode plot

![Filter model Bode plot](bode.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-24, from benches/model_filter.sp with the tt multiplier fit (R2).

### Multiplier input impedance

![Multiplier input impedance](zin.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-24, from spec/cmult_ac/CORNER/zin.txt of R1 at tt, ff_1v32_70c.

### Wake-up

![Wake-up](wake.png)

Made by meas/datasheet.py (`make datasheet`) on 2026-12-24, from spec/wake/CORNER/wake.txt of R1 at ff_1v32_70c.

### THD against amplitude

No plot: not run, as the thd bench ran at most one amplitude a corner.
