# Wake-up, start-up and operating points

## WAKE

WAKE closes the multiplier's presets. It is the inverted output of a Schmitt trigger on a 1.4 pF
timing capacitor, which a PMOS recharges to VDD while any of these holds:

| Condition | Source |
|---|---|
| EN low | ENB from the EN buffers |
| READY low | bias block, every mirror near its final current |
| supply low | VDDLOW from the supply-level detector (two PMOS diodes against an NMOS, trips near 0.65 V at tt) |
| TM has just fallen | a pulse of about 40 ns from the TM edge detector |

Once all four are released, seven bias units in series (about 3.6 nA from VBN) discharge the
capacitor to the Schmitt threshold. The fixed hold is about 350 us at tt, so that the M1 current
has settled before the presets open. The first cut had four units and a hold of about 200 us,
which at tt opened the presets while the M1 gates were still 0.5 mV from their final level,
about 1.3% of the M1 current.

RSTN is EN and TM and not WAKE and VDDL up. VDDL is sensed by an inverter that trips near 60%
of VDD, so its output now passes a slow stage (a weak PMOS on 54 fF, about 20 ns) before it
reaches the reset gate. The header charges VDDL within a few ns, so the logic leaves reset with
its supply fully up. Before this, RSTN rose with VDDL at 62% of VDD, 2 ns before VDDL reached
90%.

The comparator's output latch is reset by RSTN as well and holds CMP low while the test logic
is in reset. Before, the NAND latch sat at its balance point after every operating point with
CLK idle, drew 31 uA and kept the operating points of the whole circuit from converging. With
the reset, the operating point of the wake bench with EN high converged at tt by source
stepping.

## Figures

All figures are from `signoff sim signoff/tidmul.toml BENCH --corner CORNER -j 2 --samples 0`
on the schematic with the multiplier of the first landing, run on 2026-12-24 with the benches
as committed (the settle figures recomputed by `meas.settle_post` from the same runs).

| Figure | tt | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| READY after EN (wake), us | 24.0 | 27.6 | 19.9 |
| fixed hold after READY (wake), us | 355.3 | 379.9 | 428.0 |
| WAKE release after EN (wake), us | 379.4 | 407.4 | 447.9 |
| M1 current change from the release to the run's end (wake), % | 0.18 | 0.07 | 0.00003 |
| node common mode of the settled operating point (wake), V | 0.071 | 0.147 | 0.262 |
| wake_us, the row's figure | not settled | not settled | not settled |
| wake_end_us, against the run's own end | 210.5 | 247.5 | 235.8 (dead, node at 1.26 V) |
| WAKE release after the supply is up (startup), us | 356.6 | 398.7 | 309.7 |
| fixed hold after READY (startup), us | 355.2 | 379.6 | 325.2 |
| M1 current change from the release to the run's end (startup), % | 0.67 | 0.41 | 0.0001 |
| settle_end_us, against the run's own end (startup) | 242.5 | 291.3 | 255.3 (dead, node at 1.26 V) |
| VDDL at the RSTN release (reset_after_vddl), % of VDD | 100.0 | no figure | 100.0 |
| RSTN release after VDDL reaches 90% (reset_after_vddl), ns | 22.6 | no figure | 18.2 |
| highest RSTN before VDDL reaches 90% (reset_after_vddl), V | 0.032 | no figure | 0.043 |

Every settled operating point in this set lands on a dead state, so the rows read "not
settled" (the post script prints op_dead = 1 and refuses the settled values whenever the
operating point's node common mode is more than 50 mV from 0.45 V). In an earlier run of the
wake bench at tt (before the tester's levels were ramped and the rshunt path was added) the
operating point landed on the working state, agreed with the transient's end within 0.07 mV,
and wake_us read 210.8 us. Which state the operating point finds is a matter of luck with
the present multiplier, and wake_end_us shows what the row would read once it is unique.

An M1 idle of about 4 nA moves by 20 pA when its current changes by 0.5%. The wake release
meets this at every corner. After the supply ramp it does not at tt (0.67%, about 27 pA),
because the M1 gates of the present multiplier keep drifting by tens of uV per ms long after
the mirrors have settled. That drift is the unregulated M1 idle of the present multiplier,
which the rebuilt one sets with a common-mode loop, so the hold is left at about 350 us until
the new multiplier can be run. The supply ramp case holds WAKE for 310 to 400 us after the
supply is up at every corner.

The filter bench reads a gain of 4.999 and fc of 104 Hz at tt, 2.154 and 187 Hz at
ss_1v08_0c and 0.1045 at ff_1v32_70c (node at 1.26 V). THD at tt is 0.111% at 99.6 mV. At
ss_1v08_0c the node swings only 62.8 mV and at ff_1v32_70c 2.4 mV, so no THD is taken. Active power at tt is 2.582 uW.
The CMFB loop has 58.7, 62.8 and 53.2 degrees of phase margin at tt, ss_1v08_0c and
ff_1v32_70c.

## The dead states

The whole circuit with the present multiplier has two equilibria beside the working one.

| State | Node common mode | M1 gates | Found by |
|---|---|---|---|
| low | 0.06 V | about 20 mV | the operating point with EN high at tt and ss_1v08_0c, through ngspice's transient fallback |
| high | 1.26 V | about 5 mV | every transient at ff_1v32_70c, from the supply ramp and from power-down |

In the low state the follower feed (125 nA) is smaller than the sinks under M2 (132 nA), so the
sink node sits in triode near 18 mV, the common-gate device pulls the M1 gates to ground and M1
is off. With no current in the input samplers, the error amplifier's inputs sit at ground and
its outputs near 0.12 V. The output sink then carries about 43 nA from OUTP while its mirrored
push gives only 3 to 5 nA, which holds the node at 0.06 V against the CMFB, whose loads are
fully on. The state is in the multiplier, where the M1 idle is the unregulated difference of
the feed and the sinks. The rebuilt multiplier sets the M1 idle with a common-mode loop and
should remove it. At ff_1v32_70c the circuit never reaches the working state at all: the
filter, wake and startup transients all end with the node at 1.26 V and a gain of 0.10.

The dead_state bench starts two copies of the whole circuit with `.ic` on the multiplier's
nodes in the low and the high state and prints where each starts and whether its node common
mode is back within 50 mV of 0.45 V after 1 ms. At tt the low case, started at 0.063 V, left
and ended at 0.458 V. The operating point that holds the `.ic` values needs ngspice's
transient fallback, which does not hold them exactly: the high case started at 0.054 V at tt,
and at ss_1v08_0c both started near 0.15 V, so only the low case at tt is a real start in a
dead state. At ff_1v32_70c the held operating point failed altogether.

## Operating points

This section is about the first multiplier. How the settled point is taken now is under The
settled point below.

With the present multiplier the operating point of the whole circuit with EN high mostly needs
ngspice's transient fallback, and then lands on a dead state. The benches therefore start where
the operating point is easy and let EN rise in the transient. The table gives how the
transient's initial operating point converged in the final runs.

| Bench | Start | tt | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|---|
| wake | zero supply, EN at 100 us | converges | converges | converges |
| startup | zero supply, EN tied to VDD | converges | converges | converges |
| filter | zero supply, EN at 40 us | converges | converges | converges |
| thd | zero supply, enabled at 100 us | converges | converges | converges |
| power | power-down at full supply, EN at 20 us | converges | | |
| pdown | power-down at full supply | converges | | converges |
| cmfb_loop | operating point for the ac analysis (no multiplier) | converges | converges | converges |
| reset_after_vddl | zero supply, EN at 100 us, TM at 650 us | converges | converges, the transient stops at the TM edge | converges |

The settled values of wake and startup still come from an operating point with EN high at full
supply, taken after the transient with tightened tolerances (abstol 1e-15, vntol 1e-8). In the
final set it needs the transient fallback in every run except startup at ff_1v32_70c, where it
converges directly on the high dead state, and it lands on a dead state in every run. These
are the only operating points of the final set that fall back, besides the held one of
dead_state.

The power-down operating point at full supply needs the fallback at ss_1v08_0c. The middle
nodes of the sampler segments in cmult_output float with VTR parked at ground, and swung by
4.4 V in the fallback's state.

## Design failures and attempts

| Attempt | Figure | Cause | Outcome |
|---|---|---|---|
| Filter bench on the PMOS bench reference, operating point with EN high | gain 3.779 at tt | the operating point needed the transient fallback and landed on the low dead state, so the output was still moving at the step | the filter wakes from zero supply with no load current and the step is 0 to +2 A at 1 ms: gain 4.999 and fc 104 Hz at tt (4.997 and 100.9 Hz with the old -2 A to +2 A step), 2.154 and 187 Hz at ss_1v08_0c, 0.1045 at ff_1v32_70c |
| Tolerances abstol=1e-15 and vntol=1e-8 for every analysis | the operating point converged by dynamic gmin stepping at tt | the transients then stopped with timestep too small on the EN edge | tight tolerances only for the settled operating point, after the transient |
| Two stacked PMOS to recharge the timing capacitor, to cut the off-state leakage at ff | timestep too small at the WAKE release | the node between the two devices is held only by leakage | one minimum PMOS, as before |
| EN edge of 1 us in the wake bench | timestep too small at 100.3 us | the slow edge through the EN buffers, a 100 ns edge runs | EN edges of 100 ns |
| Benches with the logic cells (power, reset_after_vddl) with steps of 10 us, 2 us and 0.5 us | timestep too small at 396 to 479 us at tt | the Schmitt trigger flips on a ramp of 2.6 mV/us at the WAKE release while hundreds of logic nodes are held only by leakage | rshunt of 1e15 ohm on every node with a step of 0.2 us (reset_after_vddl) or 0.5 us (power, 2.582 uW at tt). At ss_1v08_0c reset_after_vddl still stops, at the TM edge where the logic powers up |
| Settled values from a dc sweep of the supply with EN high | every step fell back to the transient operating point at ss | the same leakage-held nodes | abandoned |
| WAKE release with the old driver (1u/0.13u and 0.5u/0.13u, no capacitance) | startup stopped at 413 us at tt, timestep too small | the Schmitt trigger flips in ns under a 0.5 us step and the Newton iterate on WAKE ran to 18 V, then to NaN (no voltage limiting in the kit's OSDI models) | 0.2 pF on DONE, 0.3 pF on WAKE, 0.15u/4u pull-down: startup runs to its end at tt |
| WAKE pull-down of one 0.15u/4u NMOS | pdown 103.51 nA at ff_1v32_70c (101.96 nA before) | the long off device leaks more in power-down; not analysed further | stack of two minimum NMOS |
| WAKE pull-down of two minimum NMOS in series on 0.3 pF | pdown 101.53 nA, but startup stopped at 413.2 us at tt | the release took tens of ns and the iterate on WAKE ran away again | |
| The same stack behind four rhigh unit segments (about 1 Mohm) | pdown 101.53 nA, startup ran to its end, but the first point of the load sweep failed every stepping method in wake and in startup (dead state) | not established | |
| Two 0.15u/1u NMOS in series on 0.3 pF | pdown 103.03 nA, startup stopped at 60.5 us at tt | | |
| Two minimum NMOS in series on 4 pF | startup runs to its end at tt with its settled point on the working state | power's operating point fell back (3.29 uW, WAKE held high) and reset_after_vddl stopped at the TM edge at tt | kept, see below |
| One 0.15u/4u NMOS on 0.3 pF again, with the multiplier's power-down switches and the rebuilt comparator latch in | pdown 95.94 nA at ff_1v32_70c; startup runs to its end at tt (settle_us 1600, not settled); wake stops at 129.8 us at tt; but the filter bench's operating point at tt fell back to the transient solver and its transient stopped at 7.27 us (signoff run, 2026-12-24) | operating points of the whole circuit with EN high converge or not on small changes; with the stack on 4 pF (or with the old comparator latch) the same filter bench converged and read 5.047 and 102.3 Hz | dropped |
| 50 fF on the load-stack midpoints, with the settled point from the load sweep | dead_state still stops at 7.1 us at tt, thd at 115.7 us at ss_1v08_0c, wake unchanged at tt | the runaways there start elsewhere (the copy started high, CAB) | not kept |
| Start-up pull on VBP, eight VBN units switched by VRDYB until READY | startup stopped at 29.5 us and wake at 107.6 us at tt | the runaways moved to the gm_feedback load stacks and to the hanging chains of cmult_adapt | removed |
| 50 fF on the load-stack midpoints of gm_input and gm_feedback | wake passed 129.8 us once, then ran away at 133.8 us in the sampler chains; the operating point with EN high fell back at 5 and 10 mV | the runaway only moves to the next weak node, and the operating point is sensitive to any change | removed |
| Every rhigh an ideal resistor (debugging only) | wake and startup ran to their ends at tt | not established; the runaways start at MOS nodes | not a design change |
| Settled operating point after the transient, with abstol 1e-15 and vntol 1e-8 | fell back to the transient solver at tt in wake and startup, dead state (node at 0.058 V) | | operating point first, default tolerances, gmin of 1 fS, 5 mV input: converges by dynamic gmin stepping in startup (node at 0.456 V) |
| Operating point with EN high at 1 mV and 2 mV of input | fell back in one bench or the other | convergence of the gmin steps depends on small details of the circuit and stimulus | 5 mV |
| Settled operating point at tt with the default tolerances, after a transient from power-down | 7.3 mV below the transient's end on the M1 gates, although the transient was flat to 30 uV/ms | not established, the same point came out of an operating point with tight tolerances before the transient | with tight tolerances after the transient from zero supply the gap is 0.07 mV, which may be luck with the present multiplier |

The rshunt path (1 fA per volt) is kept only in the benches that needed it (wake, thd, power,
reset_after_vddl). It is at least 10^4 times weaker than the planned pseudo-resistors, so it does
not set any node of the rebuilt multiplier.

## Power-down budget

The additions hold this gate area across the full supply in power-down: the reset pull-up on
the comparator latch (0.04 um², gate at VSS under a source at VDD) and the always-on NMOS that
matches the reset device on the other side of the latch (0.07 um²). The new timing units have
their gates on VBN, which is parked at ground, and the VDDLOK delay's PMOS sits at VGS = 0.
At 0.78 nA/um² this is under 0.1 nA. The pdown bench reads 94.41 nA at ff_1v32_70c with the
final circuit (94.8 nA before this work, 95.37 nA before the VDDLOK delay, whose short PMOS the
long one replaced) and 5.38 nA at tt (before the VDDLOK delay).

## After the merge with the QFG multiplier

With the QFG multiplier in place, the power-up version of the filter bench stopped with timestep too small at 69 us (`signoff sim signoff/tidmul.toml filter --corner tt`, 2026-12-24). The filter bench therefore starts again from its operating point with EN high, on the PMOS bench reference and with the -2 A to +2 A step. That operating point now converges by dynamic gmin stepping, because the comparator resets from RSTN and the multiplier has no latch `.ic` to fight. It gives a gain of 5.047 and fc of 102.4 Hz at tt. The wake, thd and dead-state benches still power up inside the transient and stop the same way (signoff/pending, power_up_transients).

WAKE is high in power-down, and the VTR start-up follower of the QFG multiplier ran from VDD into the parked VTR line through it. That put pdown at 300 nA at ff_1v32_70c in the merged sign-off run. A PMOS switch on ENB now opens the follower's drain, and pdown reads 101.96 nA, still above the 94.41 nA of the first multiplier. With the WAKE driver
of the NaN section below (two minimum NMOS in series and capacitors, which leak nothing) it
reads 101.53 nA (`signoff sim signoff/tidmul.toml pdown --corner ff_1v32_70c`, 2026-12-24).

## The NaN in the power-up transients

Every whole-circuit transient that powered the circuit up stopped with "timestep too small" and
a NaN in every node (ngspice names the first free node, LVLA or EN, which is not the cause). The
NaN is made inside the kit's PSP model, and it comes at the end of a Newton iteration that has
already run away. The kit's OSDI models (PSP103 and r3_cmc) have no voltage limiting, so one
Newton step on a subthreshold exponential can move a node by volts. A few iterations later the
iterate stands at tens of megavolts and PSP returns NaN. ngspice then cuts the step, but OSDI
devices take their voltages from the last iterate, so every retry starts from the NaN and the
step shrinks to 1e-18 s.

The first iterate to leave the rails was found with a small preload, flow/nan_trace.c, which
traps floating-point invalid operations and prints the OSDI instance being evaluated with its
terminal voltages, and from a given time on every evaluation that sees a terminal outside -3 to
3 V. The wake bench at tt (the deck of `signoff sim signoff/tidmul.toml wake --corner tt`,
rerun by hand on 2026-12-24 with `NAN_TRACE=1 NAN_TRACE_T=1.29e-4
LD_PRELOAD=build/nan_trace.so ngspice -b run.sp`) gave:

| Run | Last good point | First node to leave the rails | NaN made in |
|---|---|---|---|
| wake, tt | 129.81 us, 0.5 us step | BA and BB in gm_feedback (3.6 V), then GA, FA and the multiplier's CAA | PSP of xmfnoff in cmult_adapt and xenbn in wake, at -1.1e8 V and -6.4e7 V |
| startup, tt | 413.2 us, at the WAKE release | WAKE (18 V), then the VTR follower's diodes and the Schmitt trigger | PSP |
| startup with a start-up pull on VBP (see the attempts), tt | 29.5 us, supply at 0.7 V | LMA and LMB in gm_feedback (-19 V) | PSP |
| wake without rshunt, tt | 107.6 us | the hanging leakage-copy chains in cmult_adapt (sra, srb) | PSP |
| wake with load-stack capacitors, operating point first, tt | 133.8 us | the input sampler chains of cmult_core (SNA, SNB side) and the rectifier node vx in cmult_adapt (10.9 V) | PSP |
| dead_state, tt | 6.9 us | BB in gm_feedback of the copy started high, then the M1 drains of its multiplier | PSP |
| thd, ss_1v08_0c | 115.7 us | CAB, the feed node under the follower cascode in cmult_core (7.6 V) | PSP |

The runaways start at nodes that have almost no capacitance and sit between two subthreshold
devices: the midpoints of two-unit load stacks, cascode source nodes, the hanging chains, and
WAKE while the Schmitt trigger flips in a few ns under a 0.5 us step. As a debugging
experiment, every rhigh was replaced by an ideal resistor, and both transients then finished. The runaways do not start at the resistors,
though, and a lone r3_cmc unit stays finite even at 1e10 V, so the resistors were left alone.

The WAKE release is now spread out: 0.2 pF on DONE slows the Schmitt trigger's flip, and WAKE
falls from 4 pF through a stack of two minimum NMOS, in about 0.2 us. The preset switches of
one side still see one edge. With it the startup transient runs through the release and to its
end at tt. The driver took several tries, because the power-down current at ff_1v32_70c moved
with it (see the attempts): a weak long NMOS on 0.3 pF raised pdown by 1 to 1.5 nA, the
minimum stack on 0.3 pF released within tens of ns and the transient ran away on WAKE again,
and a 1 Mohm rhigh string in series with that stack kept pdown but the settled point of both
benches then fell back to the transient solver. With the stack on 4 pF pdown read 101.53 nA,
and it stays in the circuit. After the merge with the multiplier's power-down switches and the
rebuilt comparator latch, the single 0.15u/4u pull-down was tried again, since the switches took
about 7.6 nA off pdown (95.94 nA at ff_1v32_70c). With it the whole-circuit operating point of
the filter bench at tt fell back to the transient solver and the transient stopped at 7.27 us
(signoff run signoff/tidmul.toml, 2026-12-24), so the stack on 4 pF was put back.

The runaways inside the blocks were not removed. 50 fF of cap_cmim on BA, BB, LMA and LMB let
the wake transient pass 129.8 us once, but the next run of the same bench (with its operating
point taken first) ran away at 133.8 us in the input sampler chains of cmult_core and in the
rectifier of cmult_adapt, and with the capacitors the operating point with EN high fell back to
the transient solver at 5 and 10 mV of input in the startup bench. They were taken out again.
The nodes that run away are the internal nodes of long subthreshold stacks while their gate
lines are still coming up (VBP falls over about 40 us after EN, VTR rises over about 30 us), so
the lasting cure is in those blocks: stack nodes that keep some capacitance, and gate lines that
come up together. Whether a given power-up transient finishes is a matter of its exact
trajectory until then, so one finished run says little about the next.

## The settled point

The settled values of wake and startup are now taken before the transient, and from a dc sweep
rather than a plain operating point. With EN high at full supply the load across the bench
shunt is swept from 20 mV down to the bench's 5 mV, each point starting from the one before,
and the last row is the settled point. The first point converges by dynamic gmin stepping, the
rest follow by plain Newton steps, and none needs the transient fallback at tt or ff_1v32_70c.
At ss_1v08_0c the first point fell back. A plain operating
point at 1, 2, 5 or 10 mV converged in some runs and fell back in others after changes as small
as a few added capacitors, and every fallback landed on the low dead state (node at 0.058 V, M1
gates at 0.3 mV, ERRA at 34 mV). The benches also take gmin of 1 fS, as the filter bench does,
and the wake bench runs without rshunt. The power bench's operating point converges by
dynamic gmin stepping at 5 mV.

## Figures with the QFG multiplier

From `signoff sim signoff/tidmul.toml BENCH --corner CORNER -j 1 --samples 0`, run on
2026-12-24. "Stops" means timestep too small after a NaN. Every run in this table except pdown
used the single 0.15u/4u pull-down for WAKE, the version before the final driver, and the tt
filter run also had the load-stack capacitors in. The runs with the final driver are listed
after the table.

| Figure | tt | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| wake transient | to its end | to its end | to its end |
| settled point of wake (node common mode), V | 0.4558 | 0.1326, fell back (dead) | 0.4557 |
| READY after EN (wake), us | 31.9 | 36.3 | 27.3 |
| fixed hold after READY (wake), us | 357.3 | 384.6 | 429.7 |
| WAKE release after EN (wake), us | 389.2 | 420.9 | 456.9 |
| M1 current change from the release to the settled point (wake), % | 16.6 | no figure (dead point) | 2.4e5 (M1 gates at the rail) |
| ERRA at the release and settled (wake), V | 0.1807, 0.1832 | 0.2709, no figure | 0.0886, 0.0961 |
| largest gap of the run's end to the settled point (wake), mV | 4.4 (ERRA) | no figure | 3.0 |
| wake_us, the row's figure | not settled | not settled | not settled |
| startup transient | to its end | stops at 341 us | to its end |
| settled point of startup (node common mode), V | 0.4558 | | 0.4557 |
| WAKE release after the supply is up (startup), us | 366.4 | | 376.1 |
| M1 current change from the release to the settled point (startup), % | 19.6 | | 2.4e5 (M1 gates at the rail) |
| largest gap of the run's end to the settled point (startup), mV | 6.4 (ERRA) | | 1.4 |
| settle_us, the row's figure | not settled | | 1540 |
| filter gain, fc | 5.047, 102.4 Hz | stops at 23.1 us | 5.13, 674 Hz |
| thd | not run | stops at 115.7 us | stops at 124.4 us |
| active power (power), uW | 2.135 (3.29 with the final driver, WAKE held high by a fallen-back operating point) | not run | not run |
| RSTN release after VDDL reaches 90% (reset_after_vddl), ns | 22.5 (stops at 650.08 us with the final driver) | stops at 650.1 us, at the TM edge | 18.2 |
| VDDL at the RSTN release, % of VDD | 100.0 | | 100.0 |
| highest RSTN before VDDL reaches 90%, V | 0.032 | | 0.043 |
| dead_state | stops at 6.9 us | stops at 23.3 us | not run |
| pdown, nA | not run | not run | 101.53 (final driver) |

With the final WAKE driver (the same command, 2026-12-24) the startup bench at tt runs to its
end with its settled point on the working state (node at 0.4558 V, converged by dynamic gmin
stepping): release 366.4 us after the supply is up, M1 current 18.1% off at the release, ERRA
6.3 mV from its settled value at the end, not settled in the run. The wake bench's settled
point also converges on the working state, but its transient stopped at 129.8 us, where the
runaway starts at BA and BB of gm_feedback (the first row of the trace table). The filter reads
a gain of 5.047 and fc of 102.4 Hz at tt, its operating point converging by dynamic gmin
stepping. Two runs went the other way with this driver. The power bench's operating point
fell back to the transient solver and kept WAKE high (the timer capacitor at VDD), so the
window average is 3.29 uW with the presets closed, the same figure as the CI run that fell
back before; at 5 mV with the 0.15u/4u driver it had converged by gmin stepping with WAKE low
and read 2.135 uW. reset_after_vddl stopped at 650.08 us, at the TM edge where the logic
powers up, where it had run through with the 0.15u/4u driver. Both follow from the operating
point and trajectory being sensitive to any change in the circuit, not from the driver itself,
as far as was seen, but they were not traced for lack of time.

At tt the settled point is the working point and the transients end near it, but neither wake
nor startup settles within the 1.6 ms run. At the release the M1 gates of the two sides are
1.1 mV and 0.2 mV off their settled values (wake), and the gap closes by only about 0.05 mV per
0.2 ms. After the release ERRA and ERRB first rise together by about 3 mV, which is the M1
error passed on by the K path (finding N4), and then drift apart by about 2 mV per ms. The
M1 idle is still 16 to 20% off when the presets open, against the 0.5% that N4 asks for, so
the hold is not the limit: the multiplier's M1 idle takes longer than the run to settle after
the excursions of the hold (the M1 gates swing to 0.83 V 50 us after EN, to 0 V at 100 us,
and are back near 0.21 V at 200 us). At ss_1v08_0c the multiplier has no working operating
point of its own, and at ff_1v32_70c its M1 gates sit at the rail, both as in the multiplier's
notes.

## Short steps, the VTR kick and the node preset

Runs of `signoff sim signoff/tidmul.toml BENCH --corner tt --samples 0` and of the decks it
wrote, rerun with `ngspice -b`, 2026-12-24.

Short steps. The wake transient with its 0.5 us step limit ran away at 129.8 us. With 60
Newton iterations a step instead of 10 it ran away at the same time, with a reltol of 1e-3 at
144 us, with trapezoidal integration at 129.9 us. With a step limit of 0.2 us it ran to its end
in 132 s, with 0.1 us in 219 s, and both gave the same figures. The wake, startup and power
benches now hold the step to 0.2 us and the self-test transient to 0.1 us (between clock
edges its steps are shorter anyway). Startup then ran to its end at tt as well, and the power
bench, which now wakes inside the transient like the wake bench instead of starting from an
operating point with EN high, read 2.1422 uW at tt (window 0.8 to 1.0 ms, WAKE low). The
self-test transient passed the old stop at 21.6 us and stopped at 210.75 us instead, at a
clock edge ("cause unrecorded"), after about 17 minutes.

No load in wake and startup. With 5 mV across the bench shunt the node charges with the
filter's own 1.6 ms time constant, so about 3 nA of signal current ran through the multiplier
(against an M1 idle of about 4 nA) and the M1 and output gates could not settle within the run.
That is the filter's step response, not bias settling, so both benches now run with no load.

VTR kick. Saving the multiplier's inner nets through the release showed VTR falling from
0.6301 V to its working 0.6275 V when WAKE fell: the start-up follower of cmult_ktune still
ran about 0.6 nA into the line and held it 2.6 mV high. The sampler nodes moved after the
coupling capacitors had been preset (SNA and SOA both by +0.42 mV), and ERRA and ERRB settled
3.1 mV above their operating point and stayed there (wake_us 1500, not settled). With a third
thin diode under the follower they settled 0.9 mV off, within the 5% band, but the settled
point's sweep then fell back to the transient solver at every point: the added node floats
with WAKE low. A thick-oxide diode in place of the second thin one (about 0.33 V more VGS at
1 nA, no added node) gave wake_us = 396.7 us at tt, settled, with the gates 0.39 mV from the
operating point at the run's end (not kept, see below).

Node preset. In the startup bench (supply ramp with EN high) the node came up 36 mV
differential and was still slewing at the release (-13 mV, about 40 mV/ms), so the K path
stored that charging current as its zero, and the node then ran to +22 mV by 1.6 ms with the
output gates 4 mV apart. A minimum-width NMOS across OUTP and OUTN, on while WAKE is high, now
would hold the node at no differential voltage during the preset (tried, see below).

Operating points. Each of these changes moved whether the whole-circuit operating points with
EN high converge. With the thick-oxide diode alone the filter bench's operating point fell
back at tt and its transient stopped at 7.38 us (a signoff run of that commit); with the node
preset added it converged again and read 5.048 and 102.3 Hz. With the original kick and the
node preset it fell back. The startup bench's sweep fell back from +20, +10 and +40 mV and
converged from -20 mV up. pivtol of 1e-20 (with or without pivrel 1e-6) and gmin of 1e-14 did
not save the filter's operating point. In the signoff run of the commit with both the
thick-oxide diode and the node preset (2026-12-24, 11.5 min) wake read no figure at ss_1v08_0c
only, power read 2.1355 uW, but the multiplier's own ac deck fell back at tt inside the
selftest and model commands, four cmult_ac runs gave no value, and the thd transient ran away
at 130.7 us at tt, where it had read 0.249 % before. Both circuit changes were therefore taken
out again, and the circuit is the one of the earlier sign-off run. What stays is the benches'
step limits, the no-load settled points and the power bench's wake-up in the transient. With
that circuit wake reads 1500 (not settled, the output gates 3.1 mV off at the end) and startup
1600 at tt. The VTR kick and the node preset wait until the operating points are robust.

The filter post now refuses a fallen-back operating point, as the settle post does, because the
dead state it lands on gives a defined-looking but meaningless gain (2.677 with the planted Gm1
fault and a 1 us step limit).
