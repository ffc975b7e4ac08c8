# Tidmul

Tidmul is the current-sense averaging filter for the load switch of a battery-charger
power-management chip on IHP SG13G2. It is a 100 Hz first-order gm-C low-pass. Its 200 pF
capacitor is a 2 pF cap_cmim multiplied a hundredfold by a fully differential capacitance
multiplier, so the filter fits in a fraction of the area a plain 200 pF would take. It wakes
from power-down on EN, and a production tester measures the multiplied capacitance in a test
mode on TM, CLK and SDO.

```
            +------------ Gm2 (126 nS) <-----------+
            |                                      |
 INP/INN -> Gm1 (630 nS) -----> OUTP/OUTN ---------+---> filter output
                                    |    |
                      CMFB (0.45 V) +    +-- multiplier: Ceq = K*Cb, K = 100, Cb = 2 pF
                                    |
              inject (200 nA), comparator <-> test logic (VDDL domain) -> SDO
 IBIAS -> bias (VBN, VBP, VCMREF, READY)     EN, TM -> wake (WAKE, VDDL, RSTN)
```

The DC gain is Gm1/Gm2 = 5 and the pole sits at Gm2/(2π·Ceq) = 100 Hz. Every block runs in
subthreshold from one 1.08 to 1.32 V supply, biased from a 100 nA reference.

## Results

Figures come from the CI run of 56c7bcb (`.ci/run` on a fresh clone: pytest, `make core`,
`signoff run signoff/cmult.toml` and `signoff run signoff/tidmul.toml`), 2026-12-26, 35 minutes
on 8 cores and 146 CPU-minutes, shared with one test-mode run of `make selftest-mismatch`,
unless a row names another run. Its verdict is SIGNOFF OPEN for both configurations, every
failing item being in signoff/pending. Every bench simulates the extracted core.
doc/datasheet/datasheet.md is built (`make datasheet`) from the same run, and signoff/pending
lists every row that is not met yet, with its reason.

| Row | Limit | tt | ss_1v08_0c | ff_1v32_70c | Status |
|---|---|---|---|---|---|
| DC gain (filter) | 4.75 to 5.25 at tt, 4.5 to 5.5 | 5.06 | fails: the filter bench stops, and wake_offset read a step gain of 3.678 (on b2f9a65) | 5.117 | met at tt and ff only |
| corner frequency (filter) | 90 to 110 Hz at tt, 60 to 160 Hz | 101.2 Hz | no figure | 677.9 Hz | met at tt only |
| Ceq at 10 Hz (cmult_ac) | 160 to 240 pF, 10 samples a corner | 199.1 pF, samples 174.6 to 219.1 | every operating point falls back (44 pF, no defined figure) | 28.6 to 36.4 pF, four samples give no fit | met at tt only |
| smallest phase lag, 10 Hz to 1 kHz | at least 80 deg | 83.09 deg | fallen-back point | 74.23 deg | met at tt only |
| THD at 100 mV peak, 100 Hz | at most 5 % | no figure, the transient stops at 139.3 us | no figure | no figure | open |
| node loop phase margin (cmult_loop) | at least 45 deg | 67.89 deg | no operating point | no crossover | met at tt only |
| error-amplifier phase margin | at least 45 deg | 52.08 deg | no operating point | 89.53 deg | open at ss |
| CMFB phase margin with the multiplier in place (cmfb_whole, row cmfb_pm_whole, the project's own) | at least 45 deg | 51.33 deg | no operating point | 49.15 deg | met at tt and ff; not measured at ss |
| CMFB phase margin on the stand-in (cmfb_loop, row cmfb_pm: 200 pF and 1.5 pF a side in place of the multiplier) | at least 45 deg | 59.07 deg | 63.19 deg | 53.42 deg | met on the stand-in |
| active power | at most 4 uW at tt | 2.202 uW | | | met at tt |
| power-down current | at most 100 nA at ff | | | 91.56 nA | met |
| wake-up | at most 1 ms | 1500, not settled (2.60 mV off at the end) | settled point falls back | 1500, not settled | open |
| start-up | at most 1 ms | 1600, not settled | settled point falls back | 1600, not settled | open |
| self-test Ceq against the ac fit | within 3 % | 1.44 % without mismatch (count 404, 202.0 pF against 199.1 pF); fails on mismatch samples: 5.78 % on one (count 375, 187.5 pF against 199.0 pF), the other stops with timestep too small (doc/records/selftest_mismatch.md) | no operating point | stops with timestep too small at 146 us | fails at tt with mismatch |
| model Ceq against the transistors | within 5 % | 0.0121 % | no figure | 0.0748 % | met where the multiplier runs |
| step gain after wake-up, six mismatch samples (wake_gain, the project's own) | 4.5 to 5.5 | 4.98 to 5.44 | | | met |
| output at zero input after wake-up, six mismatch samples (wake_zero, the project's own) | within ±100 mV | −56.5 to 148.0 mV, two samples outside (148.0 and 102.4 mV) | | | open |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | met |
| test logic through the stock OpenROAD flow: violations, setup and hold slack | 0, at least 0 ns | 0, 149.4 ns, 0.118 ns | | | met |
| fitted K at typical (k_tt, the project's own) | 89 to 109 | 99.97 | | | met |
| Ceq at 10 Hz at typical, 70 °C, 1.2 and 1.32 V (ceq_10hz_hot, the project's own) | 160 to 240 pF | 188.9 and 186.4 pF | | | met |
| adaptive bias inputs on the M1 gates (adapt_on_m1, the project's own) | 4 of 4 | 4 | | | met |
| comparator decisions a sweep (the project's own) | exactly 4 | 4 | 4 | 4 | met |
| planted faults caught (signoff/tidmul.toml, signoff/cmult.toml) | each fault | swapped_cmp_edge, vbp_park_gate, degeneration_node, push_mirror_units, soa_segment_strap (lvs) | | | met |
| drawn core (signoff/cmult.toml) | DRC, LVS, LU.b and wide-line spacing | clean, 13273 um², XA 42.9 fF and XB 49.6 fF of wiring | | | met |

The multiplier carries the whole technique (cross-coupled common-gate loads, the
quasi-floating-gate error amplifier, the adaptive bias on the M1 pair's gate difference, the VK
replica for the output idle and a common-mode loop for the M1 idle) and holds its rows at
typical, 1.2 V and 27 °C, with mismatch. At typical process and 70 °C Ceq at 10 Hz reads
188.9 pF at 1.2 V and 186.4 pF at 1.32 V (row ceq_10hz_hot), though the K path's coupling
corner moves to 6 Hz (65 pF at 1 Hz, K 117.8). At 1.08 V and 70 °C the impedance fit misses the
sweep by 64 %, and at 0 °C the ac run finds no operating point (`signoff sim
signoff/tidmul.toml cmult_ac --corner tt` with `--at temp=0,70` and `--at vdd=1.08,1.2,1.32`
on a copy of d5424a8, 2026-12-26). It does not work at the slow and fast corners yet
(doc/design_notes/cmult-qfg.md has every attempt).

Woken from power-down on the six mismatch samples of rows wake_zero and wake_gain, the
filter's full-scale step gain stays within 4.98 to 5.44, but its output at zero input reads
−57 to +148 mV, so it leaves the ±100 mV full scale on two samples (148.0 and 102.4 mV). The
offset left is the
matching of the multiplier's two output idles, which reach the node at 8 mV per nA
(doc/design_notes/wake-mismatch.md). Followed for 3 s, the sample at 148 mV stayed between 135
and 161 mV (`signoff sim signoff/tidmul.toml wake_offset --samples 2 --at tstop=3.03 --at
tmax=0.5m` at b2f9a65). Most
whole-circuit transients that power the circuit up stop with timestep too small: the kit's OSDI
models have no voltage limiting, so a Newton step on a low-capacitance subthreshold node runs
away (doc/design_notes/wake-startup.md). Whether the whole circuit's operating point with EN high
converges also depends on small details. The benches that start with EN high now take a
starting guess from the filter's working point, and 2 fF wire loads on the comparator's inner
nodes carried the test-mode transient through its clock edges at tt on 1a07658, where it took 48
CPU-minutes on a machine shared with other runs (22.6 on a quieter one at 5d06095), against the
20 of the budget; on b5696ee it took 3577 CPU-seconds alone on a quiet machine, and in the run
above it took 1529 CPU-seconds (doc/design_notes/selftest-runtime.md). The multiplier's cap_cmim area is 56779 µm², 42.6% of one plain 200 pF
(`signoff sim signoff/cmult.toml cmult_area`).

The drawn core, cmult_core, is placed and wired by one Magic script (layout/cmult_core.tcl,
doc/design_notes/cmult-layout.md). It passes the kit's DRC, our LU.b and wide-line checks and
LVS. Every bench of signoff/tidmul.toml simulates its extracted netlist, and the other
leaves as schematics. Benches that start with EN high take a starting guess for Newton
from a converged filter run (benches/op_guess.inc, `make op-guess` after a circuit change).

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools listed below:

    make tran CORNER=tt     # the whole filter: a full-scale step through a bench shunt, gain and fc
    make check              # pytest, make core, signoff run on cmult.toml and tidmul.toml, signoff/pending

| Target | What it does |
|---|---|
| `make tran CORNER=tt` | whole filter from the bench shunt model (±20 mV full scale) to OUTP/OUTN |
| `make ac BLOCK=cmult CORNER=ss_1v08_0c` | multiplier input impedance, fitted Ceq, K, ESR, PLR, and a table of Ceq and phase from 1 Hz to 1 kHz |
| `make wake` | EN pulsed from power-down |
| `make selftest` | the test mode on the whole circuit, logic in Icarus through d_cosim |
| `make selftest-mismatch` | the self-test row on two fixed-seed mismatch samples at tt (signoff/selftest_mismatch.toml), outside CI for its cost; writes doc/records/selftest_mismatch.md, failed runs included |
| `make check` | unit tests of the measurements, the drawn core, the sign-off runs of signoff/cmult.toml and signoff/tidmul.toml, and the pending list |
| `make model CORNER=tt` | the Verilog-A models compiled by OpenVAF, fitted to the multiplier's ac run, and the filter model's step and Bode figures |
| `make flow` | the test logic through the stock OpenROAD flow, with its routing and slack figures |
| `make datasheet` | doc/datasheet from a finished sign-off folder (SIGNOFF_DIR, LABEL, EXTRA) |
| `make core` | draws cmult_core into build/core, runs the kit's DRC and our two kit rules on it, and extracts it (LVS included) |
| `make core-gds` | only draws cmult_core |
| `make core-png` | redraws doc/datasheet/layout.png |

CORNER is one of tt, ss_1v08_0c and ff_1v32_70c. An unknown CORNER or BLOCK stops with an error.

## Sign-off

`signoff` (the machine's sign-off command, see `signoff help`) is a required tool. It runs
the benches of signoff/tidmul.toml at every corner of signoff/tidmul.limits.toml, a locked
copy of the specification's limits, and holds each figure to its limit. signoff/cmult.toml,
of kind analog, checks the drawn core (DRC, LVS, extraction) and holds the multiplier's Ceq
and phase rows of the locked signoff/cmult.limits.toml on it. Its last line is the
verdict. Only SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is
SIGNOFF OPEN.

Other tools used as they are installed on the machine: ngspice 45 with d_cosim (ivlng),
Icarus Verilog, Yosys, OpenVAF, Magic, KLayout, netgen, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME
(/opt/orfs/flow by default), the IHP SG13G2 PDK under $PDK_ROOT. Python packages are pinned in
requirements.txt and installed into build/venv by `make venv`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, tidmul.sp is the top level |
| layout/ | the Magic script that draws cmult_core, and the KLayout script of its picture |
| benches/ | ngspice decks, one per bench of signoff/tidmul.toml |
| meas/ | measurements on simulator output (impedance fit, THD, settling, counts) and on layout (kit rules LU.b and wide-line spacing) |
| rtl/ | the test logic and its d_cosim wrapper |
| flow/ | synthesis of the test logic onto the standard cells and its stock OpenROAD flow settings |
| models/ | Verilog-A models of the multiplier and the filter |
| tests/ | pytest tests of the measurements, tests/cases/ holds their inputs |
| doc/ | design review table, design notes and the datasheet |
