# Whole-circuit benches

## Failures met while putting the filter together

| Failure | Cause | Fix |
|---|---|---|
| Filter output swinging ±1 V at about 45 kHz, common mode near 0.87 V | the multiplier's node loop rang, which the ac bench (common mode held by 1e12 H) cannot show | 30 pF across OUTP/OUTN and 1 pF on each M1 gate (doc/design_notes/cmult-first-cut.md) |
| Comparator drawing 31 uA at tt with CLK idle | the operating point leaves the NAND latch at its balance point and the transient never leaves it | RSTN resets the latch in the circuit, and the benches no longer set it with `.ic` |
| No operating point in the wake and power benches | with exactly 0 V across the shunt the operating point of the symmetric circuit failed; 20 mV (filter bench) converged | benches put 1 mV across the shunt, a light load current |
| Settled values of the start-up bench taken at VDD = 0 | `op` uses a PWL source at its first point, not its dc value | the ramps are flattened with `alter` for the operating point and restored for the transient |
| Wake and power transients stopping with timestep too small at LVLA | the level pins had only their 500 ohm source | 10 pF of tester cable on LVLA and LVLB |
| Self-test transient over its 7-minute limit | 2 MHz clock edges through d_cosim for 420 us on the whole transistor circuit; a 20 ns step limit made it worse | step limit raised to 0.5 us, still over the limit, open |

## Operating points still open

At tt the start-up bench's operating point lands on a second equilibrium with the node common
mode at 0.07 V and the M1 gates near 18 mV, while the transient from the supply ramp reaches
0.454 V. Whether the circuit can stay in that state on silicon has not been checked. A start-up
aid in the multiplier's follower bias would remove the question.
