# Multiplier and filter models

## Multiplier model

The multiplier is modelled as a two-terminal differential element (module `cmult` in models/cmult.va) with exactly the impedance that meas/zfit.py fits to the transistors:

    Z(s) = ESR + 1/Y(s)
    Y(s) = 1/PLR + s·K·Cb − s·K_ac·Cb·ωc/(s + ωc),   ωc = 2π·f_corner

K·Cb is the high-frequency Ceq. The part K_ac·Cb rides on the AC-coupled K path and falls away below the coupling corner, so Ceq at low frequency is (K − K_ac)·Cb. PLR keeps its sign. Near the corner the coupled path behaves like a negative conductance of K_ac·Cb·ωc, which is why the fit can return a negative PLR.

In the Verilog-A the ESR is a resistor from `p` to an internal node `mid`, and the rest sits between `mid` and `n`. The coupled term needs one state, an internal node `lag` that follows V(mid, n) through a first-order low-pass at ωc (a 1 S conductance and a 1/ωc F capacitor to ground, so `lag` is in volts). Its current is then −K_ac·Cb·d(lag)/dt. Nothing flows from `p` or `n` to ground.

| Parameter | Meaning | Unit |
|---|---|---|
| cb | Cb at the corner (2 pF, ±10 % at cap_bcs and cap_wcs) | F |
| k | K, high-frequency Ceq over Cb | |
| k_ac | part of K on the AC-coupled path | |
| corner | coupling corner of the K path | Hz |
| esr | series resistance | ohm |
| plr | parallel resistance, signed | ohm |

Every parameter is a model parameter, so a deck sets them on the `.model` card. The fit's K, ESR, PLR and corner map one to one, and k_ac is the fit's `cap_ac` over Cb.

## Filter model

Module `tidmul` in models/tidmul.va is the whole filter: Gm1 from INP/INN into OUTP/OUTN, Gm2 from the output back onto itself, and the multiplier across the output pair. Each Gm is the current into one output per volt of differential input, as in the architecture. The CMFB is an ideal hold that pulls only the output common mode towards `vcm` through `gcm`, so it puts no load on the differential output. OpenVAF can't instantiate one module inside another, so the multiplier's four lines are repeated in `tidmul`. A change to one file must go to the other.

The DC gain is Gm1/(Gm2 + 1/PLR) and the pole sits near (Gm2 + 1/PLR)/(2π·Ceq).

## The model bench

`model` is a command bench (meas/model_cmd.py). At its corner it runs benches/cmult_ac.sp through the sign-off header and netlist, fits the impedance from 2 Hz to 1 kHz with meas/zfit.py (the same band as the multiplier's ac bench), compiles models/cmult.va with OpenVAF into its own run folder, and runs benches/model_ac.sp with the fitted parameters. It prints `ceq_error_pct`, the magnitude of the model's Ceq error at 10 Hz against the transistors' (both as Im(1/Z)/ω), and the fitted figures. A failed operating point, an ngspice error, a fit worse than 2 % or a missing output ends it with a non-zero exit and a message.

Because both Ceq values come from the same fit band, the figure shows that the model equations carry the fitted impedance at 10 Hz. It says nothing about whether the multiplier itself is right. The multiplier's own rows judge that.

The comparison code is meas/model_ac.py and its tests are tests/test_model.py. They run the compiled model against a synthetic impedance of known Ceq (198 pF, 88 pF of it coupled at 0.73 Hz), check that a factor of 2 in K shows as 50 % and 100 %, that a negative PLR keeps its sign, that the multiplier inside `tidmul` has the same impedance as `cmult`, and that a missing file, an unparsable or garbled sweep, an incomplete fit result and an absent OSDI file all fail. They need openvaf and ngspice on the PATH.

## Results

Run on 2026-12-24 with `signoff sim signoff/tidmul.toml model --corner CORNER -j 1 --samples 0 --out build/runs/model_CORNER`.

| Corner | ceq_error_pct | Ceq 10 Hz, transistors / model (pF) | k | k_ac | corner_hz | esr_kohm | plr_gohm | fit error (%) | Run time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.017 | 197.7 / 197.7 | 99.07 | 43.84 | 0.7311 | 96.31 | 2.931 | 0.157 | 22 s |
| ss_1v08_0c | no value | | | | | | | | 114 s |
| ff_1v32_70c | 0.0279 | 36.36 / 36.35 | 20.62 | 0.4295 | 785.5 | 7.993 | 1.58 | 0.066 | 5 s |

At ss_1v08_0c the multiplier's ac deck has no operating point (gmin and source stepping fail, then the transient start stops with "timestep too small"), so the bench exits with 1 and the row gets no value. At ff_1v32_70c the multiplier gives about 36 pF instead of 200 pF. The model follows it within 0.03 %, so the row is met there although the multiplier is not working. Its fit (K_ac = 0.43 at a 785 Hz corner) describes a different circuit from the tt one. Both corners are being mended in the multiplier, and the model bench should be rerun at all three once they are.

`make model CORNER=tt` compiles both models into build/models, runs the bench, and then runs benches/model_filter.sp. It took 35 s on 2026-12-24.

## Filter model at tt

benches/model_filter.sp sets the tt fit above on `tidmul` (Gm1 = 630 nS, Gm2 = 126 nS), sweeps the differential gain from 10 mHz to 100 kHz and steps the input by 20 mV differential at 50 mV common mode. `make model` printed on 2026-12-24:

| Figure | Value |
|---|---|
| DC gain | 4.9865 (13.96 dB) |
| fc (−3 dB from DC) | 100.6 Hz |
| gain at 1 kHz | 0.501 |
| step output after 30 ms | 100.01 mV (gain 5.0007) |
| 10 to 90 % rise | 3.494 ms (τ = 1.590 ms) |

The DC gain is below 5 because of the positive PLR (126 nS + 0.34 nS). The step output at 30 ms is slightly above 5 because, well above the coupling corner, the coupled path acts as a negative conductance of about K_ac·Cb·ωc = 0.40 nS, which outweighs 1/PLR. The output then drifts to the DC gain on the time scale of the 0.73 Hz corner. The same deck run to 3 s instead of 30 ms (a copy outside the project, same date) gave 99.73 mV, a step gain of 4.9865.
