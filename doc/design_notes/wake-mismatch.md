# Offset after wake-up with mismatch

With the kit's mismatch at typical, the filter woken from power-down settled far from zero and
stayed there. On the circuits of ef173da, the bench wake_offset (EN through 1 kΩ from power-down,
zero input until 10 ms after EN, then +20 and −20 mV for 10 ms each) read 116, −272, 310, 253
and −116 mV at zero input on samples 1, 2, 4, 5 and 6, and step gains of 6.9 to 8.1. Sample 3
stopped at 129 µs. The DC operating points of the same samples had sat within 90 mV, so the
error came from the way the filter wakes, and the DC offset added to it.

## What moved the output

| Cause | Evidence | Fix |
|---|---|---|
| The node was still settling when WAKE opened the presets. M1 then carried the Cb current of that moment, the K path took it as its zero, and the multiplier went on driving K times it into the node for as long as the quasi-floating gates remember (seconds). | The final offset grew with the distance the node still had to go at the release, about 3.5 times it (sample 1 released at 20 mV on its way to 40 mV and ended at 116 mV). A hold of 2.4 ms let the node settle first, and the same samples ended at 43, −85, 66 and −46 mV. | OUTP and OUTN are shorted while WAKE is high (cmult_output), so the node stands still at the release and charges from zero on the filter's own time constant after it. |
| The shunt devices came up only 350 to 450 µs after EN, and in some samples after the release at 440 µs. The K path then passed their settling on, K/2 times over. | Sample 5 with the short and a release at 620 µs ended at 150 mV with a step gain of 7.8, and at 25 mV with the release at 750 µs (a variant whose pA bias diode had its gate left open, see below). | Hold of 620 µs (timing capacitor 2.5 pF), WAKE falls about 650 µs after EN. |
| The side idles of the class-AB output differ at DC. The difference of the two side currents reaches the output at 8 mV per nA through Gm2. | The multiplier alone, node held at 0.45 V, drew 16.5 nA σ of differential current over 20 samples. ERRA − VK spread 14 mV σ: input offset of the error amplifier 7.5 mV σ, and the minus input's leakage shift, whose pseudo-resistor conductance followed ERRA − VK exponentially and so amplified the offset by about 1.8. | The minus pseudo-resistor takes its gate line from a replica on its own ERR, the pseudo-resistors conduct twice as much with 10 pF coupling capacitors (same corner, half the shift), and the first-stage mirror is 2u/8u. 7.05 nA σ over the same 20 samples. |
| Gm2's fold carried 20 nA, so the output stage cut off near 150 mV. With an offset on top of full scale the filter's gain rose, and past 32 mV of input it snapped to 440 mV. | DC transfer at tt, nominal. A nominal run with 16 mV of input bias (output at +80 mV) read a step gain of 6.09. | Fold of 45 nA (six sink stacks, two load stacks). The DC transfer stays monotonic to ±44 mV in (259 mV out). |

Figures on the multiplier alone are from a scratch operating-point deck, not committed (the multiplier and the
bias block, node held at 0.45 V by sources, presets open) with `signoff sim --samples 20`, and the
whole-filter figures from wake_offset with `signoff sim --samples 6`, both at tt. Samples of
circuits with different device counts are different draws, so a sample number does not follow a
sample from one variant to the next.

## Attempts on the error amplifier

Each line is the multiplier's differential current at DC (σ over 20 samples) and what else moved.
In the variants marked †, the script that made the VPR bias a port left the gate of its diode
(xmpb2) open, so their pA bias was not the designed one. Those figures show a trend only. The
kept circuit has the diode whole, and its figures were run again on it.

| Change | Differential current σ | Outcome |
|---|---|---|
| none | 16.5 nA | |
| input pair 1u/1u (weak inversion), mirror 2u/8u | 8.4 nA | error-amplifier loop 22° and node loop 34°, K at the test current off by 47 %: rejected |
| the same with half the pseudo-resistor resistance and 10 pF coupling | 6.7 nA | as above |
| the same with the minus gate line from ERR † | 5.3 nA | as above |
| input pair 2u/2u | | the quasi-floating gates leaked 180 mV off their sources: rejected |
| presets as two stacked switches | 7.9 nA | no gain: rejected |
| input pair as before, mirror 2u/8u, minus gate line from ERR, half the resistance, 10 pF | 7.05 nA | loops 68° and 52°, K at the test current −2.6 %: kept |
| the same with a 0.5u/32u mirror † | 5.9 nA | K at the test current −5.2 %: rejected |
| the same with degenerated 1u/1u inputs † | 7.6 nA | rejected |
| output idle 20 nA, 20 pF coupling | 3.8 nA | ESR 149 kΩ, phase lag 79.4° (row 80°), K at the test current −7.3 %: rejected |
| output idle 29 nA, 14 pF coupling | 6.0 nA | phase lag 81.6°, K at the test current −6.2 %: rejected |
| input pair 0.21u/4.7u, larger pA sinks | 5.8 nA | coupling corner 1.6 Hz, Ceq at 1 Hz 102 pF: rejected |

The offset of each side is set by matching alone, and in subthreshold a side's idle moves by
I/(nUT + V_SO), about 1 nA per mV of its gate. The input pair can't grow, because its gate
leakage through the pseudo-resistors shifts the quasi-floating inputs (25 to 30 mV now), and a
lower idle costs ESR and the K at the test current. So the offset that is left stands in the
wake_offset rows.

## Where it stands

From `make check` on b2f9a65, wake_offset on its six samples at tt: outputs at zero input of
148.0, −56.1, 16.4, 71.4, 102.1 and 68.0 mV, step gains of 4.98 to 5.43. Without mismatch the
output reads 0.06 mV and the gain 5.039, also after a power-on with EN high. Followed for 3 s
(`--at tstop=3.03 --at tmax=0.5m`), sample 1 stays between 135 and 161 mV and sample 2 between
−70 and −55 mV, where the old circuit drifted from −368 to −437 mV. The self-test on the same
run's two mismatch samples read 8.91 % and 6.03 % against each sample's own ac fit, where it
had read 21.6 % on a sample of the old circuit. Two whole test-mode runs cost about 70
CPU-minutes more than the CI budget leaves, so that figure stays outside CI.

The wake_offset deck holds its step to breakpoints 0.5 µs apart from 90 to 900 µs. With 1 µs or
5 µs steps some samples stopped with timestep too small between 129 µs and 1 ms.
