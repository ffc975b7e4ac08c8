# Rows on the review's benches

Signoff simulates a bench only when a row uses it, so the benches that the design review names
as covers (doc/design_review.rst) each get a row of the project's own in signoff/tidmul.toml.
Each row takes its limit from the finding it covers. The rows run at every corner unless the
CI budget or a known failure says otherwise, and every miss is listed in signoff/pending.

## Results

From `signoff sim signoff/tidmul.toml cmult_ramp cmult_dead cmult_rampup dead_state offset cmult_latch erramp_qfg comparator reset_after_vddl -j 2 --samples 0` on the circuits of 59b4224, 2026-12-24, each row at its own corners. The
figures outside a row's corners (in brackets) come from the same benches run with `--corner`.
"Stops" means the transient ended with the timestep too small.

| Row | Finding | Limit | tt | ss_1v08_0c | ff_1v32_70c | CPU (s) |
|---|---|---|---|---|---|---|
| ramp_k | N2 | within ±0.8 % | −0.43 % | −6.30 % | 0.14 % | 107 |
| ramp_floor | N2 | at least 2 nA | 13.15 nA | 2.86 nA | 62.6 nA | (same runs) |
| cmult_dead_left | F3 | 1 | 1 | stops at 11.8 µs | 0 | 24 |
| rampup_op | F3 | at most 10 mV | 3.42 mV | stops at 71.3 µs | 14.26 mV | 41 |
| dead_state_low, dead_state_high | F3 | 1 | stops at 16.8 µs | (stops at 23.7 µs) | (no operating point) | 97 |
| working_point | F3, R4 | 0.43 to 0.47 V | 0.4558 V | (0.130 V, fallback) | 0.4558 V | 20 |
| latch_ratio | F2 | at most 0.7 | 0.333 | 0.333 | 0.333 | 27 |
| qfg_mismatch | R6 | at most 1.5 mV | 0.17 mV | 166.5 mV | 0.005 mV | 15 |
| comparator_span | R7 | within ±0.2 % | −0.135 % | 0.70 % | −0.234 % | 131 |
| comparator_decisions | R7 | exactly 4 | 4 | 12 | 4 | (same runs) |
| rstn_after_vddl | S1 | at least 0 ns | stops at 650.08 µs | | | 345 |

The whole set costs 807 CPU-seconds (13.5 minutes), 9.4 minutes on two cores. The bracketed
corners cost 254 s (dead_state) and about 110 s (offset at ss_1v08_0c) more, which is why those
rows leave them out. The offset bench's ten mismatch samples at tt took 26 CPU-minutes
(`signoff sim signoff/tidmul.toml offset --corner tt --samples 10`), so the offset itself stays
a recorded run outside CI.

## Notes on the figures

The ramp at ff_1v32_70c passes ramp_k only because the multiplier gives 38 pF there, so a
test current that hardly moves K says little. At ss_1v08_0c the 2 nA ramps read 189.5 pF
against 202.2 pF at 0.2 nA. We have not traced that yet.

cmult_dead at ff_1v32_70c ends with the M1 gates at 0.81 V, which is the fast corner's own
operating point (review F9) rather than a dead state, and cmult_rampup at ff ends 14.26 mV from
its operating point on ERRA for the same reason. The ss stops of both come at the bench
reference (node refd).

latch_ratio reads 1/3 at every corner because, at balance, the cross-coupled unit and the
three diode units it works against are copies of one device on one source at the same gate
voltage, so the figure is set by their count. Mismatch samples would move it. It reads device parameters by name, which holds only while cmult_core is a schematic.

comparator_span and comparator_decisions come from a sweep of 5 mV either side of each level
(doc/design_notes/comparator.md). The comparator's rows in the table predate its wire loads
and the deck's reltol of 1e-5. With both, comparator_decisions reads 4 at every corner and
comparator_span −0.138, −0.138 and −0.233 % (comparator.md, circuits of 0d742e0).
