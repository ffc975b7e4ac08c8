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

## The rectifier stays on the M1 gates

The specification names an adaptive bias that follows the gate-source difference of the M1
pair, and cmult_adapt reads exactly that pair (VG1A and VG1B, whose sources sit on the samplers'
SNA and SNB). The row stays unmet on mismatch samples with it. For a while the rectifier read
the output devices' gates ERRA and ERRB instead (5bc9682), whose difference is nUT times the log
of the two output currents' ratio. That kept the retreating output at 58 to 125 nA late in the
ramp on all eight samples, but it is another technique, and one sample's weaker M1 then lost the
rest lift that its split had given it (K 64.6 in cmult_ac). The quarter more M1 idle added for
that sample broke Ceq at typical process and 70 °C.

| Case, cmult_ac at tt and 70 °C | Ceq at 10 Hz, 1.2 V | Ceq at 10 Hz, 1.32 V |
|---|---|---|
| rectifier on ERRA/ERRB, a quarter more idle (0855e1d) | 141.5 pF | 130.8 pF |
| rectifier on the M1 gates, a quarter more idle | 141.8 pF | 131.2 pF |
| rectifier on the M1 gates, an eighth more idle | 183.0 pF | 178.4 pF |
| rectifier on the M1 gates, idle as before (kept) | 188.9 pF | 186.4 pF |

With the quarter more idle the impedance turns inductive below about 3 Hz at 70 °C (Ceq at 1 Hz
−62 pF), and the fit misses the sweep on most mismatch samples there. The extra idle also
leaves a slow tail after the preset opens. After a 1 ms supply ramp and a release at 1.3 ms, the
error amplifier's outputs still sat 3.35 mV above their operating point 20 ms later with the
output-gate rectifier and a quarter more idle, 3.36 mV with the quarter on the M1-gate
rectifier, 2.33 mV with an eighth, and 0.05 mV with the idle as before (a scratch copy
of cmult_rampup run to 20 ms, not committed, on the same copies as the attempts below). That is about 13 % and 9 % of the output idle, decaying with a
time constant of about half a second. With the rectifier on the M1 gates the weaker M1 keeps its rest
lift, so the plain idle holds Ceq on every sample (174.6 to 219.1 pF), and it was kept.

## Attempts with the rectifier on the M1 gates

All at tt with `signoff sim signoff/tidmul.toml BENCH --corner tt` in scratch copies of the
project, 2026-12-26, a233a30 with each change and d5424a8 for the kept row: Ceq is cmult_ac at 10 Hz over its 10 samples, the ramp figures are
cmult_ramp over 8 samples, and the 70 °C figure is at 1.32 V. The same sample number is the
same draw in each copy.

| Change | Ceq at 10 Hz | Ceq at 70 °C | cmult_ramp on 8 samples | Outcome |
|---|---|---|---|---|
| none (kept) | 199.1 pF, samples 174.6 to 219.1 | 186.4 pF | K −24.9 to −3.2 %, floor 0.21 nA | the row's miss stands |
| an eighth more M1 idle | 203.8 pF, samples 188.7 to 218.3 | 178.4 pF | K −24.7 to −5.3 %, floor 0.21 nA | no gain, and a slow tail |
| half more M1 idle | not run | no fit (misses by 10.9 %) | K −26.0 to −6.1 %, floor 0.21 nA | rejected |
| rectifier pair twice as wide, an eighth more idle | not run | 45.5 pF | K −24.9 to −3.2 %, floor 0.21 nA | rejected |

Six of the eight samples keep less than 1 nA in every row, seven with the wider pair, the same
samples each time. Neither more idle nor a larger rest lift moves them, because the lift still
falls on one ramp while the rest split sits off the cosh minimum. More idle in any form lowers Ceq at 70 °C. Earlier attempts on 2026-12-25, on the
circuits of that day, are in the next table. The first row was on the M1 gates, the others on
the output gates.

| Change | Ceq at 10 Hz | cmult_ramp | Outcome |
|---|---|---|---|
| rectifier devices 1u/5u instead of 0.2u/1u | not run | floor 0.26 to 0.30 nA on the same samples | no gain: the rest offset is in the M1 split, not the rectifier |
| rectifier on ERRA/ERRB | 127.6 to 216.2 pF, nominal 199.1 | K −2.5 to +2.4 % except one sample (+26.7 %), floor 3.4 to 7.4 nA | one sample's K fell to 64.6 |
| the same with 1.5 times the M1 idle | 195.8 to 229.9 pF, nominal 216.2 (K 108.6) | nominal K −5.4 % | K near its row's top |
| the same with twice the M1 idle | four of ten fits fail | not run | the follower leaves saturation |
| the same with 1.25 times the M1 idle | 188.7 to 222.5 pF, nominal 208.4 (K 104.6) | nominal K −3.1 %, floor 2.5 to 5.9 nA | lost Ceq at 70 °C |
| the same with a rectifier of a third the current | not run | nominal K −6.1 % | rejected |
| both rectifiers, on VG1 and on ERR, summed | one fit fails (5.4 %), the others 207.5 to 228.1 pF | nominal K +4.7 %, one sample −10.1 % | rejected |

## What is left

The row needs a lift that does not see the M1 split at rest, and a rectifier on the M1 gates
sees it. The test-mode run on mismatch samples also meets the simulator's limits.
On one sample a run stopped with timestep too small at 332.5 µs, just after the reversal to sink.
On another, CMP sat at the other rail for 3.4 ns at the first time step of a clock edge, with
OUTP 63 mV under LVLB, and the logic ended the rising count there. A physical latch can't flip
there, since the StrongARM had not started to evaluate, so CMP carries the logic input's 5 fF,
as in the comparator bench. The comparator's own offset on mismatch samples is −5 to +3 mV with
the span between the levels within −0.44 to +0.56 % (comparator bench, 8 samples, three of them
outside its ±5 mV sweep), and an offset common to both levels cancels in the count.

## Runs of the row

On the present circuits, with the rectifier on the M1 gates, the CI run of 56c7bcb read the
self-test at tt without mismatch at 1.44 % (count 404, 202.0 pF against 199.1 pF). `make
selftest-mismatch` on 56c7bcb read 5.78 % on sample 2 (count 375, 187.5 pF against its ac fit
of 199.0 pF). Its ramps read 171.8 pF rising and 185.8 pF falling, so K at the test current
falls on one ramp more than on the other, as described under the cause. Sample 1 stopped with
timestep too small at 67.5 µs (doc/records/selftest_mismatch.md).

On the output-gate rectifier, make check on 1a07658 read the self-test at tt without mismatch at 0.288 % (count 418, 209.0 pF
against 208.4 pF) and at ff_1v32_70c 4.63 % (count 69, 34.5 pF against 36.17 pF, where the
multiplier does not multiply); before, ff stopped at 146.0 µs. The first `make
selftest-mismatch`, run alongside it, gave no figure: both samples reached the bench's
60-minute limit on the loaded machine. The copy of that circuit without CMP's load
(`signoff sim signoff/tidmul.toml selftest --samples 3`) gave the two failures described above
on samples 2 and 3; its nominal run and sample 1 reached the 60-minute limit on the machine
loaded by the other scratch runs. The second `make selftest-mismatch`, with CMP's load, ran
through on sample 2: count 380, 190.0 pF against its ac fit of 203.3 pF, 6.56 %, with ramps
at 187.9 and 189.3 pF, so the count follows the node, and the 7 % is K at the test current
against K at 10 Hz. Sample 1 stopped with timestep too small at 520 µs
(doc/records/selftest_mismatch.md, 55 CPU-minutes a sample).
