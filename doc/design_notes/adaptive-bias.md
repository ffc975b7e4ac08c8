# Adaptive bias off

The adaptive bias lifts both M1 feeds by a cosh of the M1 gate difference, VG1A − VG1B, so
that the side that gives up current in a large swing does not run out. To see what the lift
buys, we ran the multiplier with the lift frozen at its rest value. The patch is
tests/cases/adaptive_bias_off.patch. It ties each rectifier device's gate to its own side, so the
rectifier sees only the common mode and delivers its 2 nA a side at every signal level.
Nothing else changes, and at rest the two circuits are the same.

The ramp figures were run on 2026-12-26 on copies of the circuits committed as d5424a8, the
patched one with the patch applied. The THD figures are
from 2026-12-24, on the circuits of that day, which also had the rectifier on the M1 gates, and
were not run again:

    signoff sim signoff/tidmul.toml cmult_ramp --corner tt -j 1 --samples 0
    signoff sim signoff/tidmul.toml thd --corner tt -j 1 --samples 0

| Figure | Adaptive bias on | Adaptive bias off |
|---|---|---|
| Ceq on the test ramp, 2 nA through Cb (cmult_ramp), pF | 191.62 | 155.2 |
| Ceq in small signal at the same point (cmult_ramp), pF | 196.73 | 198.69 |
| K at the test current against small signal (cmult_ramp), % | −2.60 | −21.89 |
| smallest output device current on the ramp (cmult_ramp), nA | 13.43 | 0.24 |
| THD at 100 Hz (thd, 2026-12-24), % | 0.2508 at 104.1 mV | 0.1946 at 103.8 mV |

On the test ramp the class-AB output runs out of current without the lift. The sinking side
falls to 0.24 nA, the node loop loses most of its gain on that side, and K drops by 22%. The
self-test count would read that 22% as a capacitor error, far outside the 3% allowed.
With the lift the same side keeps 13 nA and K stays within 2.6% of its small-signal value.

At the specified THD point the node swings 100 mV and the Cb current is about 0.13 nA, so the
lift barely moves. The small difference in THD (0.25% against 0.19%) is the cosh term itself,
which slightly modulates both feeds with the signal. Both are far inside the 5% row.

The test-mode count with the adaptive bias off was not run, since a whole test-mode run costs
about an hour of CPU time. The ramp bench above drives Cb with the same 2 nA that the test mode
gives it.
