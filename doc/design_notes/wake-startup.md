# Wake-up, start-up and operating points

## Design

WAKE closes the multiplier's presets and shorts OUTP to OUTN. It is the inverted output of a Schmitt trigger on a 2.5 pF timing capacitor, which a PMOS recharges to VDD while any of these holds:

| Condition | Source |
|---|---|
| EN low | ENB from the EN buffers |
| READY low | bias block, every mirror near its final current |
| supply low | VDDLOW from the supply-level detector (trips near 0.65 V at tt) |
| TM has just fallen | a pulse of about 40 ns from the TM edge detector |

Once all four are released, seven bias units in series (about 3.6 nA from VBN) discharge the capacitor to the Schmitt threshold, a fixed hold of about 620 us at tt, because the shunt devices come up 350 to 450 us after EN and the presets must open after them (wake-mismatch.md). WAKE then falls from 4 pF through a stack of two minimum NMOS, with 0.2 pF on DONE, so the release is spread over about 0.2 us. A faster release made the Newton iterate on WAKE run away (see below).

RSTN is EN and TM and not WAKE and VDDL up. VDDL is sensed by an inverter that trips near 60% of VDD behind a slow stage (about 20 ns), so the logic leaves reset with its supply fully up. The comparator's output latch is reset by RSTN too and holds CMP low while the logic is in reset.

The settled values that the wake and startup rows compare with are taken before the transient, from a dc sweep with EN high at full supply: the load across the bench shunt is swept from 20 mV down to zero, each point starting from the one before, and the last row is the settled point. The first point converges by dynamic gmin stepping and the rest by Newton. The posts refuse a settled point that needed ngspice's transient fallback, and one whose node common mode is more than 50 mV from 0.45 V (a dead state). Both benches run with no load, because with 5 mV the node charged on the filter's 1.6 ms time constant and about 3 nA of signal ran through the multiplier against a 4 nA M1 idle.

The power-up transients hold their step to 0.2 us (wake, startup, power) and 0.1 us (selftest). The rshunt path (1 fA per volt) sits only in the benches that needed it, and it is at least 10^4 times weaker than the pseudo-resistors.

## Levels

From `signoff sim signoff/tidmul.toml BENCH --corner C --samples 0` on the schematic with the QFG multiplier, 2026-12-24.

| Figure | tt | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| READY after EN (wake), us | 31.9 | 36.3 | 27.3 |
| fixed hold after READY (wake), us | 357.3 | 384.6 | 429.7 |
| WAKE release after EN (wake), us | 389.2 | 420.9 | 456.9 |
| settled point of wake (node common mode), V | 0.4558 | 0.1326, fell back (dead) | 0.4557 |
| WAKE release after the supply is up (startup), us | 366.4 | stops at 341 us | 376.1 |
| wake_us | 1500, not settled (VTR 2.6 mV high until the release, ERRA and ERRB 3.1 mV off) | no figure | not settled |
| settle_us (startup) | 1600, not settled (ERRA 5.2 mV off at the end) | no figure | 1540 on a dead state |
| RSTN release after VDDL reaches 90%, ns | 22.5 | stops at the TM edge | 18.2 |
| active power (power), uW | 2.1422 | | |
| pdown, nA | | | 92.11 |

The M1 idle is still 16 to 20% off when the presets open, against the 0.5% that review N4 asks for, so the hold is not the limit. After the release ERRA and ERRB first rise together by about 3 mV (the M1 error passed on by the K path) and then drift apart by about 2 mV per ms.

Two dead states of the whole circuit were met, and both are the end of ngspice's pseudo-transient after a failed operating point rather than DC solutions of the multiplier (cmult-qfg.md):

| State | Node common mode | M1 gates | Found by |
|---|---|---|---|
| low | 0.06 V | about 20 mV | the operating point with EN high at tt and ss_1v08_0c, through the transient fallback |
| high | 1.26 V | about 5 mV | the first multiplier's transients at ff_1v32_70c |

The dead_state bench starts two copies of the whole circuit in these states by `.ic` and reads whether the node is back within 50 mV of 0.45 V after 1 ms. Its held operating point needs the fallback, which does not hold the `.ic` values exactly, so only the low case at tt was a real start in a dead state (it left, ending at 0.458 V, with the first multiplier).

## The NaN in the power-up transients

Whole-circuit transients that powered the circuit up stopped with "timestep too small" and a NaN in every node. The kit's OSDI models (PSP103 and r3_cmc) have no voltage limiting, so one Newton step on a subthreshold exponential can move a node by volts, a few iterations later the iterate stands at tens of megavolts and PSP returns NaN. OSDI devices take their voltages from the last iterate, so every retry starts from the NaN and the step shrinks to 1e-18 s.

The first iterate to leave the rails was found with a floating-point trap preloaded into ngspice (an LD_PRELOAD library that wrapped the OSDI eval functions, trapped invalid operations and printed the instance and its terminal voltages). It was a debugging aid and is not part of the project. It found:

| Run | Last good point | First node to leave the rails |
|---|---|---|
| wake, tt | 129.81 us | BA and BB in gm_feedback (3.6 V), then the multiplier's CAA |
| startup, tt | 413.2 us, at the WAKE release | WAKE (18 V) while the Schmitt trigger flipped in ns under a 0.5 us step |
| wake without rshunt, tt | 107.6 us | the hanging leakage-copy chains in cmult_adapt |
| wake with load-stack capacitors, tt | 133.8 us | the input sampler chains of cmult_core and the rectifier node in cmult_adapt |
| dead_state, tt | 6.9 us | BB in gm_feedback of the copy started high |
| thd, ss_1v08_0c | 115.7 us | CAB, the feed node under the follower cascode |

The runaways start at nodes with almost no capacitance between two subthreshold devices (load-stack midpoints, cascode sources, hanging chains), while the gate lines are still coming up. Whether a given transient finishes depends on its exact trajectory. Short step limits are what let wake, startup and power run to their ends at tt: the wake transient with a 0.5 us limit ran away at 129.8 us, with 60 Newton iterations a step also, with reltol 1e-3 at 144 us and with trapezoidal integration at 129.9 us, while 0.2 us and 0.1 us both ran through with the same figures (132 s and 219 s).

## Failures

| Attempt | Figure | Cause | Outcome |
|---|---|---|---|
| filter bench with its operating point on a dead state | gain 3.779 at tt | the operating point fell back to the transient solver | operating point by gmin stepping from the filter's own start, 5.047 and 102.3 Hz |
| abstol 1e-15 and vntol 1e-8 for every analysis | transients stopped on the EN edge | | tight tolerances dropped, settled point from the load sweep |
| two stacked PMOS recharging the timing capacitor | timestep too small at the release | the node between them is held only by leakage | one minimum PMOS |
| EN edge of 1 us | timestep too small at 100.3 us | the slow edge through the EN buffers | EN edges of 100 ns |
| settled values from a dc sweep of the supply | every step fell back at ss | leakage-held logic nodes | abandoned |
| WAKE release with the old driver | startup ran away on WAKE at 413 us | the Schmitt trigger flipped in ns | 0.2 pF on DONE and a slow pull-down |
| single 0.15u/4u WAKE pull-down on 0.3 pF | pdown 103.51 nA at ff; later the filter's operating point at tt fell back | leaks more in power-down; operating points sensitive to small changes | stack of two minimum NMOS on 4 pF, pdown 92.11 nA |
| 50 fF on the load-stack midpoints | the runaway moved to the next weak node, and the operating point with EN high fell back at 5 and 10 mV | | removed |
| start-up pull on VBP until READY | startup stopped at 29.5 us, wake at 107.6 us | runaways moved to gm_feedback and cmult_adapt | removed |
| a third thin diode under the VTR start-up follower | gates 0.9 mV off, but the settled point's sweep fell back at every point | the added node floats with WAKE low | removed |
| a thick-oxide diode in place of the second thin one | wake_us 396.7 us at tt, settled | with it the filter's operating point fell back at tt (transient stopped at 7.38 us) | not kept |
| a minimum NMOS across OUTP and OUTN on WAKE, with the thick-oxide diode | filter converged again (5.048, 102.3 Hz), power 2.1355 uW; but the multiplier's ac deck fell back at tt inside selftest and model, and thd ran away at 130.7 us | operating points with EN high converge or not on small changes | both taken out, the circuit is the one of the earlier sign-off run |
| pivtol 1e-20, pivrel 1e-6, gmin 1e-14 on the filter's operating point | no change | | |

The VTR kick and the node preset wait until the operating points are robust (review F10, F17).
