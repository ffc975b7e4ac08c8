# Wake, inject and comparator

The figures below come from block decks run at tt (and ss where stated) on 2026-12-23 while the blocks were designed. Those decks were scratch and are not in the repository, so the figures can't be rerun from it yet.

## Inject

The test current comes from one NMOS sink of eight bias units (200 nA). For the falling ramp the sink pulls directly on OUTP. For the rising ramp the same sink current is turned around by a 1:1 PMOS reflector (W = 4 µm, L = 24 µm each, in moderate inversion for matching) whose output drives OUTP. The up and down currents therefore differ only by the reflector, which at tt reads 1.0014 at 0.45 V and 1.0003 at ss. The reflector gate is pulled to VDD outside the rising ramp, because otherwise its 2 pF gate would decay for about 100 µs and keep sourcing into the falling ramp. OUTN is clamped to LVLA by an NMOS switch of 1.2 kΩ at tt and 2.3 kΩ at ss. INJ_UP, INJ_DN and SDOL each pass a NAND with RSTN, so the unpowered logic can never steer current or drive SDO.

## Comparator

A StrongARM with NMOS inputs evaluates while CLK is high, and a latch holds the decision through the low phase (a NOR latch behind two buffers since the self-test pass, see comparator.md). While RSTN is low the latch is held with CMP low. CMP settles within a few ns of the rising edge, so the logic samples the decision of the previous edge. The selected level passes through a transmission gate onto REF, which carries a 1 pF cap_cmim. A switch in series with the tail, driven by the logic's CMPEN, stops the evaluation in the states that ignore CMP, and the latch then holds (comparator-clock-gate.md). Nothing draws static current while CLK idles low.

## Wake

EN is buffered onto ENB and ENI. The logic supply is a 20 µm PMOS header, on while EN and TM are high. WAKE is the inverted output of a Schmitt trigger on a 1.4 pF cap_cmim, which is recharged to VDD while EN is low, READY is low, the supply detector reads low, or for about 40 ns after TM falls. The first cut discharged it with four bias units in series (about 6 nA), a hold of 201 µs at tt and 210 µs at ss after READY. It now uses seven units and holds for about 350 µs (doc/design_notes/wake-startup.md). RSTN is EN and TM and not WAKE and VDDL up, where VDDL is sensed by an inverter that trips high.

## Design failures

A plain cascode on the sink gave 0.7% between the up and down currents. The sink drain moved by 8 mV between the sourcing state (drain at the reflector diode, about 0.7 V) and the sinking state (drain at OUTP), and the cascode reached a gain of only about 40 even at L = 4 µm. An amplifier now holds the sink drain (a regulated cascode, 25 nA in test mode only), which brings the mismatch to 0.14%.

The steering switch at OUTP leaked 1.7 nA at ff, 70 °C in normal mode, which is about 14 mV of output offset. The lv NMOS leaks heavily at VGS = 0. The steering node is now parked at VDD whenever no current is steered, so that the off switch at OUTP sees a negative gate-source voltage, and a series switch stacks the cascode off. The leakage dropped to 29 pA at ff, 70 °C.

The comparator trip points at LVLA and LVLB differed by 92.5 mV instead of 100 mV with OUTP behind 10 kΩ and 1.5 pF, which makes every count 7.5% short. Kickback from the input pair moved the REF node, which had almost no capacitance, by an amount that depends on the common mode. A 1 pF cap on REF brings the span back to 100.0 mV.

The first supply detector (one PMOS diode against an inverter) tripped near 0.55 V, and two long diodes tripped at 1.04 V at ss, too close to 1.08 V. Two short diodes trip near 0.65 V at tt. This is still low, so with a 50 µs supply ramp WAKE falls only 44 µs after VDD is up.

The NAND latch of the comparator sat at its metastable point after an operating point with CLK low, and the transient never left it, drawing 31 µA at tt. RSTN now resets the latch (CMP low), so no bench sets it with `.ic`.
