# Self-test on mismatch samples

The self-test row (count against the ac fit at 10 Hz, 3 %) held at tt without mismatch, but on
mismatch samples of the circuits of 81d73f6 it read 8.91 % and 6.03 % (make check on b2f9a65),
and up to 26 % on other seeds. The row now runs on two fixed-seed samples at tt from
signoff/selftest_mismatch.toml by `make selftest-mismatch`, outside CI because each whole
test-mode run costs 25 to 50 CPU-minutes; the target writes its figures to
doc/records/selftest_mismatch.md, failed runs included.

## Cause: the retreating output ran dry

The test current puts 2 nA DC through Cb, and the class-AB output must deliver about 200 nA. The
adaptive bias adds a lift to both follower feeds that grows with a rectified difference, so that
the retreating output keeps a floor (review N2). cmult_ramp on eight samples at tt (the
multiplier alone, `signoff sim signoff/tidmul.toml cmult_ramp --corner tt --samples 8` on
81d73f6):

| Figure | Nominal | Samples |
|---|---|---|
| Ceq on the rising 2 nA ramp | 190.9 pF | 117.5 to 218.3 pF |
| Ceq on the falling 2 nA ramp | 192.3 pF | 131.2 to 210.1 pF |
| K at 2 nA against 0.2 nA (ramp_k) | −2.60 % | −3.2 to −24.9 % |
| smallest output device current (ramp_floor) | 13.4 nA | 0.21 to 14.7 nA, six of eight under 1 nA |

A copy of the bench that printed the rectifier's and the samplers' nodes showed why. The
rectifier read VG1A − VG1B, the shunt pair's gate difference. At rest that difference already
stood at −49 to +57 mV on the samples, because each M1 carries the small difference between a
150 nA feed and its follower and sinks, and a few per cent of mismatch there moves the M1 split by
a factor of two or more. The rectifier's cosh then sat off its minimum, and on one of the two
ramps the ramp moved it towards the minimum: the lift fell (the mirror gate PA rose by 5 mV
where it should fall by 17 mV), that side's M1 current dropped by about 3 nA, the error
amplifier drove its output gate to 4 mV, and the output carried 0.3 nA. The node loop lost its
gain on that side, and K at the test current fell in one direction only, as the rising and
falling counts of the failing seeds show.

## Mend

The rectifier reads the output devices' gates ERRA and ERRB instead (cmult_adapt). Their
difference is nUT times the log of the two output currents' ratio, so the lift grows exactly as
the retreating output falls, and it does not see the M1 split. With that alone the retreating
output kept 58 to 125 nA late in the ramp on all eight samples, but one sample's weaker M1 lost
the rest lift that its split had given it and ran so low that its K fell to 64.6 (127.6 pF in
cmult_ac). A quarter more M1 idle (a half unit added to the idle loop's reference) keeps it.

## Attempts

All at tt with `signoff sim signoff/tidmul.toml BENCH --corner tt --samples N` in scratch copies
of the project, 2026-12-25. Ceq is cmult_ac at 10 Hz over 10 samples; the ramp figures are
cmult_ramp over 8 samples. The same sample number is the same draw here, because the variants
change sizes and gate nets, not the device count, except the last.

| Change | Ceq at 10 Hz | cmult_ramp | Outcome |
|---|---|---|---|
| rectifier devices 1u/5u instead of 0.2u/1u | not run | floor 0.26 to 0.30 nA on the same samples | no gain: the rest offset is in the M1 split, not the rectifier |
| rectifier on ERRA/ERRB | 127.6 to 216.2 pF, nominal 199.1 | K −2.5 to +2.4 % except one sample (+26.7 %), floor 3.4 to 7.4 nA | one sample's K fell to 64.6 |
| the same with 1.5 times the M1 idle | 195.8 to 229.9 pF, nominal 216.2 (K 108.6) | nominal K −5.4 % | K near its row's top |
| the same with twice the M1 idle | four of ten fits fail | not run | the follower leaves saturation |
| the same with 1.25 times the M1 idle | 188.7 to 222.5 pF, nominal 208.4 (K 104.6) | nominal K −3.1 %, floor 2.5 to 5.9 nA | kept |
| the same with a rectifier of a third the current | not run | nominal K −6.1 % | rejected |
| both rectifiers, on VG1 and on ERR, summed | one fit fails (5.4 %), the others 207.5 to 228.1 pF | nominal K +4.7 %, one sample −10.1 % | rejected |

With the kept circuit, at tt: cmult_loop 65.2 deg, erramp_loop 50.4 deg, cmfb_loop 53.5 deg,
filter gain 5.055 and fc 96.67 Hz, active power 2.208 uW, wake_offset gain 4.98 to 5.39 over its
six samples; at ff_1v32_70c gain 5.115, power-down current 92.17 nA, erramp_loop 89.5 deg,
cmfb_loop 47.06 deg (each `signoff sim` on a copy of 5bc9682's circuits without CMP's load; make check on 1a07658 gave the same figures).

## What is left

K at the test current still sits below K at 10 Hz when the sample's small-signal K is high:
over the eight ramp samples Ceq at 2 nA stayed within 195 to 214 pF while the ac fit spread from
188.7 to 222.5 pF, so the count follows the sample's Ceq less than fully. The test-mode run on
mismatch samples also meets the simulator's limits: one sample stopped with timestep too small
at 332.5 µs, just after the reversal to sink, and on another CMP sat at the other rail for
3.4 ns at the first time step of a clock edge, with OUTP 63 mV under LVLB, and the logic ended
the rising count there (count 238 against ramps of 188.3 and 178.6 pF). A physical latch can't
flip there, since the StrongARM had not started to evaluate; CMP now carries the logic input's
5 fF, as in the comparator bench. The comparator's own offset on mismatch samples is −5 to +3 mV
with the span between the levels within −0.44 to +0.56 % (comparator bench, 8 samples, three
of them outside its ±5 mV sweep), and an offset common to both levels cancels in the count.

## Runs of the row

make check on 1a07658 read the self-test at tt without mismatch at 0.288 % (count 418, 209.0 pF
against 208.4 pF) and at ff_1v32_70c 4.63 % (count 69, 34.5 pF against 36.17 pF, where the
multiplier does not multiply); before, ff stopped at 146.0 µs. The first `make
selftest-mismatch`, run alongside it, gave no figure: both samples reached the bench's
60-minute limit on the loaded machine. The copy of the kept circuit without CMP's load
(`signoff sim signoff/tidmul.toml selftest --samples 3`) gave the two failures described above
on samples 2 and 3; its nominal run and sample 1 reached the 60-minute limit on the machine
loaded by the other scratch runs. The second `make selftest-mismatch`, with CMP's load, ran
through on sample 2: count 380, 190.0 pF against its ac fit of 203.3 pF, 6.56 %, with ramps
at 187.9 and 189.3 pF, so the count follows the node, and the 7 % is K at the test current
against K at 10 Hz (What is left). Sample 1 stopped with timestep too small at 520 µs
(doc/records/selftest_mismatch.md, 55 CPU-minutes a sample).
