# Output common-mode loop with the multiplier in place

The cmfb_pm row runs on the cmfb_loop bench, where 200 pF and 1.5 pF a side stand in for the
multiplier. Widening Gm2's fold to 45 nA (six sink stacks, two PMOS load stacks a side on VCMC)
left that bench at 47.06 deg at ff_1v32_70c, but the same loop in the whole circuit read less.

## The bench that shows it

benches/cmfb_whole.sp is the top level with VCMC split into the CMFB output and the load gates
of both transconductors, a Tian probe between them (Middlebrook's double injection), the
multiplier, inject and comparator on OUTP/OUTN as tidmul instances them, 1 kohm and 2 pF on each
input at 50 mV, 1 pF on each output, EN high, TM low, the operating point from Newton at the
filter's working point (benches/op_guess.inc). tests/test_cmfb_whole.py holds the bench's copy of
the top level equal to circuits/tidmul.sp but for the split. Row cmfb_pm_whole in
signoff/tidmul.toml holds it to 45 deg at tt and ff_1v32_70c; at ss_1v08_0c the operating point
falls back to the transient solver and lands on a dead state (output common mode 12.7 mV), so
the bench stops there and the row does not run there.

On the circuits of f5fbb10 (`signoff sim signoff/tidmul.toml cmfb_whole` at tt and ff_1v32_70c):
45.89 deg at tt (101.9 kHz, loop gain 1458 at 1 Hz) and 42.25 deg at ff_1v32_70c (97.5 kHz, 536).

## Cause

The loop's dominant pole sits near 280 Hz at ff_1v32_70c; the phase is already 5.7 deg past
the single pole's 90 at 10 kHz and 48 deg past it at the crossover, so the next poles sit a
little above the crossover. The second VCMC stack raised the gain from VCMC to the output
common mode by about a fifth (536 against 446 with the 20 nA fold), which pushed the crossover
from 83 to 98 kHz into those poles. Two copies that move the poles confirm where they are
(ff_1v32_70c, the 45 nA fold unchanged): without the 54 fF hold capacitor on VCMC the margin read
44.63 deg, and with the sense followers at twice their current 48.59 deg, so the followers'
output resistance into the averaging pair's capacitors sets the nearer of them.

## Attempts

| Copy | tt | ff_1v32_70c | Outcome |
|---|---|---|---|
| one load stack a side on VBP instead of VCMC, same devices (12.7 nA fixed at tt, 13.9 nA left on VCMC) | 51.39 deg, 90.9 kHz, gain 1217 | 49.19 deg, 87.2 kHz, gain 445 | kept |
| the same stack on VBP at w=2u, 25 nA fixed | 50.58 deg | 48.88 deg | less margin, and a different device size |

The kept copy leaves the fold at 45 nA and the devices as they were, so mismatch samples draw
the same numbers. On it (`signoff sim` of each bench at tt, and ff_1v32_70c where named):
cmfb_loop 59.07 / 63.19 / 53.42 deg at tt / ss_1v08_0c / ff_1v32_70c (was 53.53 / 57.64 /
47.06); filter gain 5.056 and fc 96.66 Hz at tt, 5.115 and 673.3 Hz at ff_1v32_70c (5.055,
96.67, 5.115, 673.3); active power 2.2081 uW; power-down 91.56 nA at ff_1v32_70c (92.17);
offset bench common mode 0.4458 V at tt and 0.4447 V at ff_1v32_70c; cmult_loop 65.25 deg and
erramp_loop 50.36 deg at tt. The DC transfer on the cmfb_loop bench at tt (input swept from −60
to +60 mV) is monotonic to ±44 mV in (260 mV out) and snaps past 46 mV, as before the change, to
0.1 mV. The multiplier's own benches (cmult_ac: ceq_10hz, phase_lag, k_tt) do not hold Gm2 and
were not rerun.

## wake_offset's supply ramp

On the kept copy wake_offset's sample 1 at tt stopped with timestep too small at 15.7 us, during
the 50 us supply ramp, where the deck let the step grow freely; samples 2 to 6 read within 0.6 mV
and 0.01 of gain of the circuit before. The deck's 0.5 us breakpoints now start at 0 instead of
90 us. With them sample 1 runs through: 148.32 mV and a step gain of 5.263 on the kept copy,
148.28 mV and 5.274 on the circuit before, as make check on 1a07658 read without them, and
sample 2 −56.30 and −55.89 mV.

## In make check on b5696ee

cmfb_pm_whole 51.39 deg at tt and 49.19 deg at ff_1v32_70c, cmfb_pm 59.07 / 63.19 / 53.42 deg;
the other figures as in the copy above, except these runs, whose course changed with the
circuit: the thd transient at tt no longer stops at 129.3 us but had not finished after the
bench's 30 minutes (run alone it had reached 1.83 ms of its 60 ms after 7.8 CPU-minutes); the
dead_state runs at tt now run through, but both cases start at 0.877 V from the fallback's operating point instead of their dead states, so the bench now stops without a figure when a start is off; the filter bench at ss_1v08_0c stops
at 31.7 us instead of 7.39 us; the self-test at ff_1v32_70c stops with timestep too small at
146 us (4.63 % before) and at tt reached its 60-minute limit (0.288 % in 48 CPU-minutes on
1a07658). The tt test-mode run was then repeated on this circuit and on the same tree with Gm2's
loads as before, side by side on a quiet machine with the limit raised to 110 minutes in a
scratch copy of the configuration: 0.768 % (count 420, 3577 CPU-seconds, 295010 iterations)
against 0.288 % (count 418, 3538 CPU-seconds, 294530 iterations). The run costs the same with
either circuit, and one count is 0.24 %, so the figure moved by two counts. The ff_1v32_70c stop
at 146 us is of the kind listed as power_up_transients; the multiplier does not multiply at
that corner (36 pF), and the 4.63 % it read before compared two figures of that state. The
change was kept with both. make check took 287 CPU-minutes in all.
