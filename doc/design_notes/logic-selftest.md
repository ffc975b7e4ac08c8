# Self-test logic

The self-test logic (rtl/selftest.sv) measures the multiplied capacitance by timing two ramps of OUTP with the 2 MHz tester clock. It runs from VDDL behind the header in the wake block, so it only has a supply in test mode, and it is held in reset by RSTN while EN or TM is low, WAKE is high or VDDL is not yet up.

## Ports

| Port | Direction | Use |
|---|---|---|
| clk | input | tester clock, 2 MHz, idle low outside test mode |
| rstn | input | asynchronous reset from the wake block, active low |
| tm | input | test mode, synchronised by two flip-flops |
| cmp | input | comparator output, high when OUTP is above the selected level, synchronised by two flip-flops |
| inj_up | output | source 200 nA into OUTP |
| inj_dn | output | sink 200 nA from OUTP |
| lvlsel | output | low selects LVLA, high selects LVLB at the comparator |
| sdo | output | start bit and result, MSB first |
| cmp_en | output | comparator enable, high in the states that read CMP |

Every flip-flop has an asynchronous reset, and the release of RSTN is synchronised by two more flip-flops. All outputs are low after reset, and inj_up and inj_dn are never high together.

## Sequence

After reset the logic waits for 16 clocks with TM high and then steps through the states below. The comparator decides on the rising edge of CLK, and its decision reaches the state machine two clocks later through the synchroniser. For this reason CMP is ignored for 4 clocks after every change of LVLSEL or of the current.

| State | Current | LVLSEL | cmp_en | Leaves when |
|---|---|---|---|---|
| HOLD | off | LVLA | high | 16 clocks have passed |
| DRAIN | sink | LVLA | high | CMP has read below for 4 clocks running |
| DRAIN_OVERSHOOT | sink | LVLA | low | 128 clocks have passed |
| UP_ARM | source | LVLA | high | after the blanking, CMP must read below |
| UP_WAIT | source | LVLA | high | CMP reads above (the LVLA crossing) |
| UP_COUNT | source | LVLB | high | CMP reads above (the LVLB crossing) |
| UP_OVERSHOOT | source | LVLB | low | 128 clocks have passed |
| DOWN_ARM | sink | LVLB | high | after the blanking, CMP must read above |
| DOWN_WAIT | sink | LVLB | high | CMP reads below (the LVLB crossing) |
| DOWN_COUNT | sink | LVLA | high | CMP reads below (the LVLA crossing) |
| SEND | off | LVLA | low | start bit and 10 bits have been sent |
| FINISHED | off | LVLA | low | reset |

The counter runs in UP_COUNT and DOWN_COUNT only, so it holds Nup + Ndown at the end. Because both crossings of a ramp are seen with the same latency and the same comparator offset, these cancel. A constant current at OUTP speeds one ramp and slows the other, so it cancels to second order in the sum. The capacitance follows from

Ceq = Itest · (Nup + Ndown) / (2 · fclk · dV)

with Itest = 200 nA, fclk = 2 MHz and dV = LVLB − LVLA = 100 mV, so a sum of 400 is 200 pF and one count is 0.5 pF.

The 128 clocks of overshoot on each side give the reversal step (400 nA through the series resistance of the node) about 64 mV of room at 200 pF before the counted ramp starts. We keep the step under half of that, 32 mV, which allows 80 kΩ in series (ESR, the clamp and the LVLA source). 64 clocks were enough for the 15 kΩ ESR first planned, but not for the 70 kΩ that the node loop needs. The arming check catches a step larger than the room.

## Result

SDO is low except during the frame. The frame starts on the clock after the last crossing is seen, with a start bit of 1 followed by the ten result bits, MSB first. SDO changes just after the rising edge of CLK, so the tester samples it on the falling edge. For example, a sum of 400 (0b0110010000) is sent as 1 0110010000.

| Code | Meaning |
|---|---|
| 0 to 1019 | Nup + Ndown |
| 1020 | a crossing that is waited for without counting did not come within 1023 clocks (DRAIN, UP_WAIT, DOWN_WAIT) |
| 1021 | CMP already above LVLA at the UP_ARM check, so the reversal step reached past LVLA |
| 1022 | CMP already below LVLB at the DOWN_ARM check |
| 1023 | the sum reached 1020 (overflow) |

If TM falls at any point, the logic returns to HOLD with every output low.

## Comparator enable

cmp_en drives a switch in series with the comparator's tail (comparator-clock-gate.md). It is registered on the falling edge of CLK from the state and the synchronised TM, so it changes only while CLK is low and the comparator never starts or stops an evaluation halfway. It is low in reset, with TM low, and in the states that ignore CMP, which are about 270 of the roughly 830 clocks of a run at 200 pF. While it is low the comparator holds its last decision.

HOLD keeps the comparator running, because DRAIN counts CMP from its first clock and a comparator that had not yet decided would still show its reset level, which reads as below. After an overshoot the comparator restarts on the first clock of the ARM state. Its first decision reaches the state machine while CMP is still blanked, and the arming check reads the second, as it would with the comparator never stopped.

## Testbench

benches/logic/selftest_tb.sv wraps the logic in a behavioural model of the node: a capacitor charged by the steered current plus a constant current, a series resistance that gives the reversal step, and a comparator with offset that decides on the rising edges with cmp_en high and settles 40 ns later. The model counts the crossings from its own samples, and a correct logic must match that count exactly. The sum must also lie within 2 counts of the ideal 2·fclk·dV·Ceq/Itest. The bench is run by benches/logic/run.py, which prints `failures` and `reset_unknown_outputs` and fails if the simulation does not finish.

| Case | Expected |
|---|---|
| 160, 200, 240 pF | 320, 400, 480 within 2, and equal to the model's count |
| ±3 nA constant current at OUTP | 400, with Nup and Ndown unequal |
| 190 nA up and 210 nA down | the model's count, Nup > Ndown |
| OUTP starting below LVLA or at 0.7 V | 400 |
| 100 kΩ series at 200 pF, 75 kΩ at 160 pF | the model's count (both fail with 64 clocks of overshoot) |
| 250 kΩ series resistance | 1021 (CMP already high at the rising reversal) |
| −150 nA constant current with 50 kΩ | 1022 |
| CMP stuck high, no source current, sink lost after the rising ramp, CMP stuck low | 1020 |
| 700 pF | 1023 |
| TM dropped during a run | outputs low within 4 clocks, then a clean run |
| reset with clock stopped and unknown inputs | every output known and low, and still low for the 16-clock hold |
| every rising edge of every case | cmp_en low in reset and with TM low, high in the states that read CMP and low in the others |
| every change of cmp_en outside reset | on a falling edge of CLK |
| every rising edge, against a second copy of the logic whose comparator decides on every edge | the same inj_up, inj_dn, lvlsel and sdo |

tests/faults/swapped_cmp_edge.patch is a deliberate bug, entered as a [[fault]] of signoff/tidmul.toml, that starts the falling-ramp count on the wrong CMP edge. With it applied the bench reports 22 failures.

## Synthesis

flow/synth_logic.sh maps the RTL onto the sg13g2 cells at the typical 1.20 V corner and writes build/logic/selftest_cells.sp, a subckt `selftest_cells` with ports VDDL VSS clk rstn tm cmp inj_up inj_dn lvlsel sdo cmp_en, for the power-down, power and reset_after_vddl benches. The netlist has 318 cells, 38 of them flip-flops, and about 4500 µm² of cell area. Yosys no longer recodes the state register to one-hot since cmp_en decodes it, so the state takes 4 flip-flops instead of 12.
