# Comparator latch

The comparator is a StrongARM with NMOS inputs, OUTP against REF (LVLA or LVLB through a transmission gate, with 1 pF on REF). It evaluates while CLK is high and precharges OM and OP to VDD while CLK is low. A switch in series with the tail, driven by CMPEN from the logic, stops the evaluation while CMPEN is low (comparator-clock-gate.md). The decision is held through the low phase by an SR latch, and CMP is high when OUTP is above the selected level.

The latch now hangs off OM and OP through a pair of inverters with a low threshold (NMOS 1u/0.13u against PMOS 0.3u/0.5u), and it is a NOR latch:

| Node | Function |
|---|---|
| SM, SP | inverted OM and OP, low while precharged, one of them pulses high on a decision |
| A | NOR of SM, B and a tied-off input |
| B | NOR of SP, A and RST |
| RST | inverted RSTN |
| CMP | inverted A |

A high SM (OUTP above) sets A low and B high, so CMP goes high, and a high SP does the opposite. While RSTN is low, RST holds B low and A high, so CMP starts low as before. The tied-off third input on the A side and a dummy inverter on B keep the loads of the two sides equal. CLK idle low leaves everything static, as before.

## Why the NAND latch went

The first latch was a NAND latch fed straight from OM and OP. Swept slowly across a level, that comparator switched 3.5 to 4.8 mV above the level on the way up and 4.5 to 6.1 mV below it on the way down, 8 to 11 mV of hysteresis (table below), and on the whole circuit it read OUTP 4.1 mV above LVLB as below for eight clocks. Two things go wrong with a latch on OM and OP. The input capacitance of a NAND gate follows its output state, so the StrongARM's two outputs are loaded unequally depending on the last decision. And near balance OM and OP fall a long way together before they part, so both NAND inputs can go low at once and the latch is left to race. The inverters' low threshold keeps SM and SP quiet until one side has clearly lost, and their input capacitance is the same on both sides at the start of every evaluation.

## Results

From `signoff sim signoff/tidmul.toml comparator --corner tt -j 1`, 2026-12-24. OUTP is swept 10 mV either side of the level and back at 0.2 mV/µs (0.1 mV a clock) through 500 Ω and 10 pF, with CLK at 2 MHz with 1 ns edges through 50 Ω and 2 pF. Thresholds are OUTP against the level at the edge where CMP changed, so they read up to 0.1 mV high on the rising sweep and low on the falling one.

| Figure | NOR latch (this pass) | NAND latch (before) |
|---|---|---|
| threshold at LVLA, rising / falling (mV) | −0.54 / −0.66 | +3.45 / −4.47 |
| threshold at LVLB, rising / falling (mV) | −0.68 / −0.79 | +4.81 / −6.10 |
| hysteresis at LVLA / LVLB (mV) | 0.12 / 0.11 | 7.92 / 10.92 |
| CMP changes per sweep | one rise, one fall | one rise, one fall |
| supply current, clock running, at LVLA / LVLB (nA) | 54.7 / 55.3 | 36.3 / 39.0 |

The NAND latch's column comes from the same deck run with `ngspice -b` on the previous circuits/comparator.sp. A hysteresis of 0.1 mV is the sweep's resolution. The span between the levels is now 99.86 mV at both crossings of a ramp, where the NAND latch gave 101.4 mV on the rising ramp and 101.6 mV on the falling one, so it inflated every count by about 1.5%.

The new latch draws about 17 nA more while the clock runs, because the low-threshold buffers conduct while OM or OP passes slowly through their threshold. This is test-mode current only. With CLK idle low in normal mode and power-down nothing switches, and the added devices only leak. The power bench reads 2.1345 µW at tt as before, and the pdown bench at ff_1v32_70c reads 100.11 nA against 101.96 nA with the NAND latch (`signoff sim signoff/tidmul.toml pdown --corner ff_1v32_70c -j 1 --samples 0`, both latches, 2026-12-24), so the new latch leaks 1.85 nA less. That row is still missed by 0.11 nA. With 3 ns edges the same deck read the same thresholds within 0.1 mV and 62 to 68 nA.

## Corners

The same bench at the corners (`signoff sim signoff/tidmul.toml comparator --corner ss_1v08_0c,ff_1v32_70c -j 1`, 2026-12-24):

| Figure | ss_1v08_0c | ff_1v32_70c |
|---|---|---|
| threshold at LVLA, rising / falling (mV) | −1.50 / −1.32, with 7 rises and 7 falls | −0.68 / −0.79 |
| threshold at LVLB, rising / falling (mV) | −0.45 / −0.56 | −0.92 / −1.02 |
| hysteresis at LVLB (mV) | 0.11 | 0.11 |
| supply current, clock running, at LVLA / LVLB (nA) | 67.5 / 39.8 | 95.7 / 111.7 |

At ss_1v08_0c and LVLA the comparator is not clean. On the way up CMP changed seven times between −1.50 and +0.90 mV, and on the way down between +0.29 and −1.62 mV, so its decisions wander over a band of about 2.5 mV there. LVLB at the same corner is clean. The cause was not found in this pass. At LVLA the common mode is lowest, and at ss and 0 °C the input pair and the tail have the least overdrive, so the StrongARM's decision is slowest there; a memory from one decision to the next is the likely mechanism. A four times wider level mux (2 µm devices, so REF recovers faster from kickback) left the chatter as it was in a scratch run (which stopped with the timestep too small at 72.5 µs, after the band), so REF's recovery does not explain it. The NAND latch, run with `ngspice -b` on the same ss deck at LVLA, switched once each way, at +1.39 and −2.82 mV (4.2 mV of hysteresis), so the chatter comes with the new latch and is open. At LVLB and at ff_1v32_70c the NAND latch was not run.

## Rows and the shorter sweep

Two rows hold the comparator at every corner. comparator_span is the error of the span between
the LVLA and LVLB decisions of one sweep direction against 100 mV, averaged over both
directions, because the count sees exactly that span (1 mV is 1% of Ceq). It must stay within
±0.2%, the share of the self-test budget that the reversal step and the comparator get
together. comparator_decisions counts the changes of CMP over both sweeps, which must be
exactly one rise and one fall a level. The hysteresis itself needs no row, because the logic
compares crossings of the same direction.

To keep the bench near two CPU-minutes over the three corners (137 s in the run below, against 246 s before), the sweep now spans 5 mV either
side of the level (it was 10 mV) at the same 0.2 mV/µs, which still holds the band where CMP
wanders at ss_1v08_0c. From `signoff sim signoff/tidmul.toml comparator --corner tt,ss_1v08_0c,ff_1v32_70c -j 1 --samples 0`, 2026-12-24:

| Figure | tt | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| threshold at LVLA, rising / falling (mV) | −0.54 / −0.66 | −1.29 / −1.12, with 5 rises and 5 falls | −0.68 / −0.79 |
| threshold at LVLB, rising / falling (mV) | −0.68 / −0.79 | −0.45 / −0.56 | −0.92 / −1.02 |
| span_error_pct | −0.135 | 0.70 | −0.234 |
| cmp_changes | 4 | 12 | 4 |

At tt and ff_1v32_70c every threshold agrees with the 10 mV sweep within 0.01 mV. At
ss_1v08_0c the band at LVLA gave 7 rises and 7 falls and a span error of 0.90% with the 10 mV
sweep, so the count of changes there depends on where the sweep starts. At ff_1v32_70c LVLB
decides 0.24 mV lower than LVLA, which misses the span row by 0.03%. Both misses are in
signoff/pending.

## Decisions near the level and reltol

Every CMP change in the tables above sits within about 1 mV of the level, where the first
nanoseconds of an evaluation carry the whole decision. At the project's reltol of 1e-4 the
truncation error on XP and XR there is worth a few hundred µV at the input, so such decisions
follow the step sequence. With 1 fF of wire on every inner node the bench at tt gave 9 rises
and 9 falls at LVLA, and the same deck run by hand with reltol 1e-5 gave one of each, at −0.44
and −0.55 mV (`ngspice -b` on the run's deck, 2026-12-24). The chatter at ss_1v08_0c above is
therefore at least partly the simulator's, and the bench now runs at reltol 1e-5.

The bench also takes the self-test bench's tester clock (3 ns edges, the pad returned to a
rail at 2·VDD), because with 1 ns edges, reltol 1e-5 and no wire loads it stopped with the
timestep too small at 47 µs at ss_1v08_0c. With both, and with the wire loads below
(`signoff sim signoff/tidmul.toml comparator --corner tt,ss_1v08_0c,ff_1v32_70c -j 3` on the
circuits of 0d742e0, 2026-12-24):

| Figure | tt | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| threshold at LVLA, rising / falling (mV) | −0.43 / −0.55 | −0.30 / −0.41 | −0.57 / −0.68 |
| threshold at LVLB, rising / falling (mV) | −0.58 / −0.68 | −0.44 / −0.54 | −0.81 / −0.91 |
| span_error_pct | −0.138 | −0.138 | −0.233 |
| cmp_changes | 4 | 4 | 4 |

Every corner now decides once each way at both levels. At ff_1v32_70c LVLB still decides
0.24 mV lower than LVLA, which misses the span row by 0.033 % (signoff/pending). The same
loads at reltol 1e-4 gave 6, 10 and 6 changes.

## Timestep too small

In scratch sweeps with OUTP straight from a source (`ngspice -b`, tt, 2026-12-24) the comparator alone stopped with the timestep too small about 2 ns into a rising edge ("trouble with node clk") in some sweeps near 0.5 V with 3 ns edges, with either latch, and with OUTP several millivolts from the level. The same sweeps with 1 ns edges ran through, a cshunt of 1e-18 F let one failing sweep through and 1e-17 F did not. The committed deck ran through with both edge rates. The stop depends on the step sequence rather than on a property of the circuit (see selftest-runtime.md for the whole circuit).

## Wire loads

Every inner node of the comparator carries 2 fF of wire to VSS (about 20 µm of Metal1 each).
Without them a Newton iterate at a clock edge of the whole-circuit test-mode transient threw
OM and OP to −3.5 and +4.1 V (ff_1v32_70c), because the kit's OSDI models have no voltage
limiting, and the transient stopped (selftest-runtime.md). With 2 fF on OM, OP, XP and XR only
it still stopped at 137.5 µs at tt, with 1 fF on every node at 154.0 µs, and with 2 fF on every
node it ran its whole sequence at tt.

Earlier the loads cost the filter bench its operating point at tt (it failed every stepping
method and the transient stopped at 7.35 µs, `signoff sim signoff/tidmul.toml filter --corner
tt` at 4fa3fd2), although a capacitor plays no part in a DC solution. Since Newton starts from
the working point (benches/op_guess.inc) the filter converges with them, at 5.05 and 101.5 Hz on
the extracted core.

The loads raise the supply current with the clock running from about 58 nA to 84 nA at tt and
LVLA (the bench above), which is test-mode current only.
