Design review
=============

The plan was reviewed before design work started, by hand calculation against the
specification and the locked limits. A second reading of the plan added cases S1 to S5.
Each finding below holds for the plan as first written. The last column names the bench
that covers it now and the sign-off row that runs that bench, or says "not covered yet".
The figures of the rows added for the review's benches (ramp_k to rstn_after_vddl in
signoff/tidmul.toml) come from ``signoff sim signoff/tidmul.toml BENCH --corner C --samples 0``
of each bench on 59b4224 with those rows, 2026-12-24.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The multiplied node closes its own loop (node, follower, Cb, shunt device, output
       stage) with a gain of 2·Ceq/Cn, 200 to 400. Two multiplier poles near 50 kHz leave
       under 10° of margin, so the node rings in the filter and in the test ramp.
     - serious
     - Follower and error-amplifier poles above the crossover, capacitance across
       OUTP/OUTN where needed, and a locked phase-margin row.
     - cmult_loop (row cmult_pm)
   * - R2
     - The error amplifier's outputs see only coupling capacitors, so nothing sets their
       DC level and its offset times its gain drives ERRA/ERRB to a rail.
     - serious
     - Inputs AC-coupled as well, so the output level is the amplifier's own bias.
     - cmult_ac prints erra_v and errb_v (rows ceq_10hz and phase_lag); erramp_loop (row
       erramp_pm)
   * - R3
     - A one-way count turns every constant current at OUTP (idle mismatch, switch
       leakage) into a first-order error of 1 to 5%.
     - serious
     - Two counted ramps, up and down, so a constant current cancels to second order.
       T-switches with the middle node held in test mode, 20 nA idle per output device.
     - selftest bench (row selftest): 0.638% at tt in the CI run of e984a57 (count 401,
       row 3%); at ff_1v32_70c the transient stops at 146.0 us there and at ss_1v08_0c the
       multiplier has no operating point; mismatch samples not run
   * - R4
     - The CMFB senses after source followers but compares with VCMREF directly, so the
       output common mode lands one VGS high, above what Gm2's PMOS pair can take.
     - serious
     - Replica follower on VCMREF into the amplifier's other input.
     - cmfb_loop prints vcm_v (row cmfb_pm); the offset bench's operating point holds the
       output common mode within 20 mV of 0.45 V (row working_point, tt and ff_1v32_70c);
       filter prints vcm_out_v
   * - R5
     - Power-down at ff, 1.32 V, 70 °C is blown by flip-flop leakage, decap fill and a
       grounded IBIAS.
     - serious
     - Logic behind a PMOS header, its outputs clamped on the analog side, fill without
       decaps, IBIAS opened by a series switch.
     - pdown (row pd_current), with the logic as standard-cell transistors behind the
       header (92.11 nA at ff_1v32_70c, sign-off run of ed8b2ce)
   * - R6
     - Gate tunnelling on quasi-floating gates exceeds what a 160 ms pseudo-resistor can
       carry, so the gates walk after the preset opens.
     - serious
     - QFG gates only on small devices whose DC current a source fixes, each node's R·C
       sized from its measured leakage.
     - erramp_qfg (row qfg_mismatch, every corner): a side's two inputs differ by 0.17 mV
       at tt, 0.005 mV at ff_1v32_70c and 166.5 mV at ss_1v08_0c, so the fix does not hold
       at ss yet (doc/design_notes/cmult-qfg.md)
   * - R7
     - At the reversal the 400 nA step times the series resistance lifts OUTP above LVLA
       before the counted ramp starts, so N is 5 to 8% short.
     - serious
     - 64 clocks of overshoot, arming only once CMP reads below with the current flowing,
       a fault code otherwise.
     - logic bench (row logic_bench; CMP already past the level at arming, 75 and 100 kΩ
       at the reversal); comparator (rows comparator_span and comparator_decisions); the
       selftest bench with 25.5 kΩ at LVLA, run once on the first multiplier outside CI
       (doc/design_notes/selftest-count.md)
   * - R8
     - The preset opens at the end of a fixed pulse while mirrors are still settling, or
       while VDD is still rising, and the error is frozen for over 160 ms.
     - serious
     - WAKE held while READY or a supply detector is low, then for a fixed time. WAKE also
       on TM falling.
     - wake and startup (rows wake and startup); at tt both transients stop with timestep
       too small (129.8 and 60.3 us) in the sign-off run of ed8b2ce, so not covered there
   * - R9
     - A fixed level shift sets K through an exponential in subthreshold, so K moves by
       F^0.1 to F^-0.125 over temperature.
     - serious
     - K from ratios only: ΔVGS of matched devices, samplers scaled by K on one gate line.
     - cmult_ac at ss_1v08_0c and ff_1v32_70c (row ceq_10hz)
   * - R10
     - An NMOS follower with its body on the substrate follows with gain 1/n, so Ceq is 15
       to 25% low.
     - serious
     - PMOS follower with its N-well tied to XA.
     - cmult_ac (row ceq_10hz)

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - #
     - Failing case
     - Fix
     - Covered by
   * - M1
     - Gm was undefined, and the usual pair formula puts the pole at 50 Hz.
     - Gm is the current into one output per differential volt, 1/(R + 2/gm).
     - filter (rows fc_tt and fc)
   * - M2
     - rhigh's tc1 widens its corners, so a heavily degenerated Gm2 reaches 152 Hz at ff.
     - 2/gm kept between 20% and 40% of 1/Gm.
     - filter at the corners (row fc)
   * - M3
     - VCMREF at ±60 mV leaves Gm2's tail 80 mV at ss, 1.08 V.
     - Output common mode 0.45 V within ±20 mV, plain tail in Gm2.
     - offset (row working_point, the output common mode within 20 mV of 0.45 V at tt and
       ff_1v32_70c); cmfb_loop prints vcm_v
   * - M4
     - Gm2 at 20 nA a side compresses at full scale.
     - Gm2 at 27 nA a side or more.
     - filter, gain at a full-scale step (rows gain_tt and gain)
   * - M5
     - Capacitance at XA/XB shifts Ceq up about 1% per 35 fF.
     - K centred slightly low.
     - cmult_ac (row ceq_10hz)
   * - M6
     - LVLA carries the clamp's return current and is also the first threshold.
     - LVLA source impedance of at most 500 Ω, a tester requirement.
     - selftest bench uses 500 Ω (row selftest)
   * - M7
     - The test could start during wake-up if EN and TM rise together.
     - Logic reset while WAKE is high and for 16 clocks after.
     - logic bench (row logic_bench)
   * - M8
     - Leaving test mode reconnects saturated CMFB loads.
     - VCMC held in test mode, WAKE on TM falling.
     - not covered yet (no bench leaves test mode)
   * - M9
     - The sequence is longer than first stated.
     - About 300 µs, each counted ramp 100 µs.
     - selftest (row selftest)
   * - M10
     - lv gate area across the full supply leaks about 0.78 nA/µm² at ff.
     - Under about 20 µm² held at VDD in power-down.
     - pdown (row pd_current)
   * - M11
     - Standard-cell transistors for the logic would break the 5-minute cap of the
       self-test bench.
     - Standard-cell transistors in the pdown and power benches only.
     - not met yet: the self-test bench (row selftest) with d_cosim alone takes 22.6
       CPU-minutes at tt (signoff sim at 5d06095, selftest_runtime in signoff/pending)

Second reading
--------------

A second reading of the plan found five more cases. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - TM rises with EN high and VDDL off. The reset condition ends as the header starts,
       so the flip-flops are reset only while unpowered and wake in random states. RTL
       and d_cosim runs reset them anyway and pass.
     - serious
     - RSTN is made in the always-on VDD domain by the wake block. It stays low until a
       level detector sees VDDL up, and the logic then counts 16 clocks.
     - reset_after_vddl (row rstn_after_vddl, tt): no figure yet, because the transient
       stops with timestep too small at 650.08 us at the TM edge; on the first multiplier
       RSTN rose 22.6 ns after VDDL reached 90% at tt
   * - S2
     - With the output gates following M1 at the signal's K, a 20 nA output idle needs
       0.2 nA in M1, which the input stage cannot set, and mismatch drives the output idle
       to hundreds of nA.
     - serious
     - A 20 nA replica for the output gates' DC and an AC-coupled error amplifier for K.
     - cmult_ac (row ceq_10hz): M5 idles at about 41 nA from the VK replica and ten
       samples at tt give 196.3 to 218.8 pF (CI run of ee8fad8); not covered at ss and ff
   * - S3
     - Gate leakage moves a quasi-floating gate for hundreds of ms after the preset opens,
       while a short bench reads an early value as settled.
     - serious
     - Settled values come from an operating point with the presets open.
     - wake and startup (rows wake and startup) take their settled values from a dc sweep
       of the load to no load with EN high, and compare the transient with it; at tt both
       run to their ends unsettled (signoff sim runs, 2026-12-24,
       doc/design_notes/wake-startup.md), but in the CI run of e984a57 their operating
       points at tt fall back, so they give no figure; at ss_1v08_0c the sweep falls back,
       so not covered there (signoff/pending)
   * - S4
     - SDO has no start mark, so a die with half the capacitance (200 = 0011001000) looks
       like a good one (400 = 0110010000) to a tester that aligns on the first 1.
     - serious
     - A start bit of 1 before the ten bits, SDO low at all other times, fault codes 1020
       to 1023 that no valid sum takes.
     - logic bench (row logic_bench: start bit and fault codes), tests/test_count.py
       (frame decoding)
   * - S5
     - Ceq and phase are held on the schematic in a configuration of kind models, though
       the specification holds them to the extracted core. 100 fF at XA/XB would move
       235 pF to 242 pF unseen.
     - serious
     - A configuration of kind analog for the drawn multiplier with Cb, holding ceq_10hz
       and phase_lag at the same limits and corners.
     - signoff/cmult.toml, kind analog, holds the drawn core extracted with ceq_10hz and
       phase_lag; not covered yet, because signoff holds a row of kind analog on extracted
       netlists only and the multiplier's other leaves are not drawn (cmult:spec rows in
       signoff/pending)

Review of the first landing
---------------------------

The first transistor-level cut was read as a design review, with its netlists, its
benches, a sign-off run of a clean clone and that run's waveforms. Each case below held
for that cut.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The K path is DC-coupled, so the output idle is about 60 times the unregulated M1
       idle. ERRA rails at ff_1v32_70c (gain 0.104, fc 32.9 kHz) and ten mismatch samples
       at tt spread Ceq from 31 to 279 pF.
     - serious
     - K path AC-coupled through the quasi-floating-gate error amplifier, output idle
       from the VK replica, M1 idle from a common-mode loop on the input samplers.
     - cmult_ac (row ceq_10hz) prints ERRA/ERRB and the M1 gates; its 10 samples at tt
       give 196.3 to 218.8 pF (CI run of ee8fad8). Not covered at ss_1v08_0c (no operating
       point) or ff_1v32_70c (36 pF), and the 30-sample runs were not made
   * - F2
     - Three of the five parts of the technique are missing (cross-coupled common-gate
       pair, quasi-floating-gate error amplifier, adaptive bias).
     - serious
     - Build them, with the cross-coupled pair below 0.7 of its latch point.
     - all three parts are in the circuit; cmult_latch prints the cross-coupled pair at
       0.333 of its latch point at every corner (row latch_ratio), cmult_ramp prints K at
       the test current (rows ramp_k and ramp_floor); with the adaptive bias frozen at
       rest by a patch to a copy, K at 2 nA falls from -0.44% to -22.4% and the smallest
       output current from 13.2 to 0.24 nA (doc/design_notes/adaptive-bias.md); the
       test-mode count of that copy is not run yet
   * - F3
     - A second equilibrium with the node common mode at 0.06 V. The operating point finds
       it at tt and the ff transient stays in a dead state with the node at 1.26 V.
     - serious
     - One equilibrium at every corner, by a start-up path or a topology without a second
       state.
     - open: in the CI run of e984a57 (extracted core) cmult_dead (row cmult_dead_left)
       stops at 6.13 us at tt and 10.7 us at ss_1v08_0c and stays on the fast corner's own
       point at ff_1v32_70c; cmult_rampup (row rampup_op) ends 3.50 mV from the operating
       point at tt and 14.62 mV at ff_1v32_70c and stops at 48.4 us at ss_1v08_0c;
       dead_state (rows dead_state_low and dead_state_high, tt) stops at 17.0 us; the
       offset bench's operating point (row working_point), started from the filter's
       working point, lands on it at tt and ff_1v32_70c; startup (row startup)
   * - F4
     - The node loop is held stable by 30 pF across the node and 1 pF on each M1 gate,
       which lifts ESR to 179 kΩ and the phase lag to 78°.
     - serious
     - Cn, the follower current and ESR sized together from Cn ≥ 4·Cb/(gm2·ESR).
     - cmult_loop (row cmult_pm, 77.6° at tt), cmult_ac prints ESR (96.3 kΩ, rows ceq_10hz
       and phase_lag), cmult_area prints the multiplier's cap_cmim area (43462 µm², 32.6%
       of one plain 200 pF); the corners are not covered yet
   * - F5
     - The self-test transient runs past its 7-minute limit, so no count exists.
     - serious
     - Find where the time steps go and bring one corner under 5 minutes.
     - not met: the bench takes 22.6 CPU-minutes at tt (doc/design_notes/selftest-
       runtime.md); the high-resistance case ran through once with 1 ns clock edges
       (0.90%, two errors cancelling) and stopped at 205.75 us with the committed edges
   * - F6
     - filter, wake and startup reach their operating point only through ngspice's
       transient fallback, the comparator latch starts from an .ic, and an ideal current
       into IBIAS stops ss_1v08_0c with timestep too small.
     - serious
     - A reset for the latch in the circuit, operating points that converge, the PMOS
       bench reference everywhere.
     - the comparator resets from RSTN and no bench starts the latch with .ic except the
       dead-state benches, every bench uses the PMOS reference, and the filter, wake and
       startup posts refuse a fallen-back operating point; the power bench now wakes inside
       its transient; the filter, offset and selftest benches start Newton from the
       filter's working point (benches/op_guess.inc) and converge on it at tt and
       ff_1v32_70c, but wake and startup, which take no guess, fall back at tt and
       ss_1v08_0c in the CI run of e984a57 (doc/design_notes/wake-startup.md), so open
   * - F7
     - Power-down is 94.8 nA at ff_1v32_70c against 100 nA, so new blocks can use up the
       margin.
     - minor
     - Count the gate area the new blocks hold at VDD in power-down.
     - pdown (row pd_current): 92.11 nA at ff_1v32_70c (sign-off run of ed8b2ce), after
       three parks of the multiplier that held the supply across off NMOS branches got ENB
       switches
   * - F8
     - In mismatch samples the impedance fit returns a PLR of about 1e191 GΩ with a worst
       error of 52%, and cmult_ac prints it as a figure.
     - minor
     - The fit carries a signed parallel conductance and the coupling corner, and a fit
       whose worst error exceeds 5% fails with a clear message.
     - tests/test_zfit.py (negative conductance read with its sign, a resonant sweep that
       misses the bound and fails, a known coupling corner recovered)

Review of the revised multiplier
--------------------------------

The revised multiplier was worked through by hand against the first cut's figures. Each
case below held for the revised plan before its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The minus input's pseudo-resistor carries ERRA, which swings 1 + α times as far as
       SOA, so the K path's corner moves from 2.3 Hz to about 250 Hz and leaves about
       10 pF at 10 Hz.
     - serious
     - Corner taken as (1 + α)/(2π·R_PR·C_c), α kept small by a larger output-sampler
       drop at the idle, R_PR·C_c sized from it.
     - cmult_ac prints Ceq at 1, 2.3 and 10 Hz and the share lost below 100 Hz (row
       ceq_10hz; 0.22% at tt, -0.20 to 0.92% over samples); not covered at ss and ff
   * - N2
     - The test current's ±100 nA swing clips the retreating output at zero, so N is about
       40% low.
     - serious
     - The adaptive bias lifts each M1 by at least 1.6 nA at 2 nA through Cb.
     - cmult_ramp (rows ramp_k and ramp_floor, every corner): K at 2 nA is 0.43% below
       small signal at tt, 6.30% below at ss_1v08_0c and 0.14% above at ff_1v32_70c, where
       the multiplier gives only 38 pF, and the smallest output current is 13.15, 2.86 and
       62.6 nA
   * - N3
     - ESR of 15 kΩ, Cn of 10 pF and 45° on the node loop can't hold together, because the
       XA pole sits nine times below the crossover.
     - serious
     - Cn ≥ 4·Cb/(gm2·ESR), about 27 pF at 150 nA and 70 kΩ, and 128 clocks of overshoot.
     - cmult_loop (row cmult_pm, 77.6° at tt), 128 clocks of overshoot checked by the
       logic bench (row logic_bench); the selftest figure is missing
   * - N4
     - After the preset opens, the residual settling of the M1 current passes into the
       outputs K/2 times over, and a differential preset step of 1 mV is about 60 nA.
     - serious
     - Release once the M1 current moves by less than 20 pA, preset charge common to both
       inputs of a side.
     - the wake bench prints the release, the M1 movement after it and ERRA/ERRB through
       it; at tt the start-up follower holds VTR 2.6 mV high until the release and the
       output gates settle 3.1 mV off, so wake reads not settled; a thick-oxide stop on the
       follower settled it at 396.7 us but cost operating points elsewhere and was not kept
       (doc/design_notes/wake-startup.md); the 20 pA release criterion is not built, so open
   * - N5
     - Quasi-floating inputs small enough for the leakage budget give about 5 mV σ of
       offset across the pair, 5.4 mV σ input-referred.
     - serious
     - Input area, C_c and R_PR chosen together, offset reported from the mismatch samples.
     - not covered yet: the offset bench's ten samples at tt cost 26 CPU-minutes, so they
       run outside CI, and in that run one sample landed on the working point (3.82 mV
       input-referred) and six on a dead state (signoff/pending)

Review of the third landing
---------------------------

The landed tree of 59b4224 was read with its sign-off run, waveforms and four mismatch
samples of the whole filter. Each case below held for that tree.

.. list-table::
   :header-rows: 1
   :widths: 4 38 30 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - F9
     - ff_1v32_70c gives 36 pF flat (K 20.6) with the M1 gates at 0.81 V and SNA at 196
       mV. The multiplier's nA currents sit on the lv devices' off and gate currents
       (parks, NMOS presets, about 140 sampler gates on the 25 nA of VTR).
     - The Corners rules: off devices at most 5% of their node, gate lines loaded at most
       5%, only PMOS on a quasi-floating node, every leaf sized at ff and ss first.
     - cmult_ac, cmult_loop and erramp_loop at every corner (rows ceq_10hz with its 10
       samples, phase_lag, cmult_pm and erramp_pm); not met at ff_1v32_70c (28.9 to 36.8
       pF) or ss_1v08_0c (signoff/pending)
   * - F10
     - ss_1v08_0c has no operating point while the presets are open, in cmult_ac,
       cmult_loop, erramp_loop and model, and through the fallback in filter, thd, wake
       and startup.
     - The same rules for the quasi-floating nodes and their pseudo-resistor bias.
     - every row's bench at ss_1v08_0c in the sign-off run, whose notes list each
       fallback; not met (signoff/pending)
   * - F11
     - K depends on the samplers' overdrive: the input sampler drops 75 mV and the output
       sampler 6.8 mV at tt, which raises K' by about 30%.
     - Both drops near 10 mV, (V_SN − V_SO)/(Vov − V_SN) within 5% at every corner and
       sample.
     - not covered yet: cmult_ac prints SNA, SOA and K at every corner and sample (row
       ceq_10hz), but no row holds the ratio of the drops
   * - F12
     - The filter's offset is not known and likely large (ERRA − ERRB spans −41 to +59 mV
       over ten samples at tt), and whole-filter samples at tt stop or fall back.
     - The offset budget of the Corners section, and the whole filter run through on its
       mismatch samples.
     - not covered yet: the offset bench's ten samples run outside CI (see N5)
   * - F13
     - The self-test stops with timestep too small at 210.75 us at tt after 15 minutes,
       and a whole run takes 36 minutes at tt.
     - A budget per clock from the measured factors, and the stops at clock edges found
       and fixed.
     - selftest at every corner (row selftest): 2 fF wire loads on the comparator's inner
       nodes carry the transient through at tt (0.638% in the CI run of e984a57), but at
       ff_1v32_70c it stops at 146.0 us there; not met (signoff/pending)
   * - F14
     - The planted degeneration fault catches nothing, because the patched filter stops at
       7.3 us and gives no value.
     - A circuit fault aimed at a bench that runs through with the slip, the degeneration
       fault kept as a listed miss.
     - the faults check: push_mirror_units moves k_tt from 99.88 to 79.84, and on the
       extracted core degeneration_node moves gain_tt from 5.05 to 6.128, so both are
       caught (4 of 4 in the CI run of e984a57, doc/design_notes/faults.md)
   * - F15
     - signoff runs only benches that a row uses, so several benches that the review names
       as covers never ran in CI.
     - A row of the project's own for each bench that covers a finding, or its figure
       moved into a bench that a row uses.
     - rows ramp_k, ramp_floor, cmult_dead_left, rampup_op, dead_state_low,
       dead_state_high, working_point, latch_ratio, qfg_mismatch, comparator_span,
       comparator_decisions and rstn_after_vddl; cmult_area in signoff/cmult.toml (rows area_ratio,
       xa_wiring, xb_wiring)
   * - F16
     - A floating-point trap for the simulator sits in the product, the datasheet names temporary folders as its
       runs, and two design notes exceed 30 kB.
     - Remove the trap and keep its finding in the notes, name runs by commit and command,
       condense the notes.
     - reading
   * - F17
     - After a short EN drop at tt the output settles about 250 mV away from where it was,
       held there by the quasi-floating gates, and with EN driven through 1 kΩ there is no
       operating point.
     - The release waits until the K path is settled (N4), and every operating point
       converges robustly (F10).
     - not covered yet: wake runs from a long power-down only (row wake), and no bench
       drops EN for a short time

Review of the corners plan
--------------------------

The Corners section and the CI budget were worked through with concrete numbers against the
circuits and figures of 59b4224. Each case below held before its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 38 30 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - C1
     - At ss_1v08_0c with OUTP at 0.45 V the feed cascode of the follower stack has 20 mV
       across it, so its output conductance reaches the node K/2 times over (80 to
       170 nS).
     - A headroom table of the follower stack at ss with OUTP at its highest level in each
       mode, and M2 wide enough for at most about 0.35 V of VSG.
     - not covered yet: no bench holds OUTP at 0.52 V or the test top at ss, and cmult_ac,
       which prints PLR (row ceq_10hz), has no operating point at ss_1v08_0c
   * - C2
     - 0.5 µm² inputs give 6.2 mV σ between the sides, 45 to 55 mV σ at the output, so a
       3σ sample passes the full scale.
     - The idle, input area and C_c chosen with the offset in view, M7 built at M5's size.
     - not covered yet: the offset bench prints the input-referred offset but not ERRA −
       ERRB or SOA − SOB, and its ten samples run outside CI
   * - C3
     - Cb and Cn move ±10% at the cap corners, so today's samples would read 158.5 pF at
       ff and 239 pF at ss before K moves, and the σ of Ceq is about 6%.
     - A line of the K budget for mismatch (σ of Ceq at most 1.7%), and today's spread
       traced sample by sample.
     - cmult_ac with the 10-sample row ceq_10hz at ss and ff; the 30-sample run with
       per-side figures is not made
   * - C4
     - The self-test count reads 4.91% low at tt, 3.1% of it after the 400 nA reversals,
       where the node lags for 5 us and rings for over 60 us.
     - The step plus the excursion under half the room, the slope within 0.2% of settled
       before the counted ramp.
     - not covered yet: cmult_ramp (rows ramp_k and ramp_floor) has no reversing case
   * - C5
     - The cost model of the self-test left out 3.8 iterations a point and 23% rejected
       points, and none of its levers reaches 15 minutes.
     - A budget per clock from the measured factors, 20 minutes at the worst corner.
     - the 60 us cut (`signoff sim signoff/tidmul.toml selftest --at cut_us=60`) prints
       points tried a clock, iterations a point and the decisions against the reference;
       not met: 22.6 CPU-minutes at tt after the pad return, the wire loads and the
       comparator enable (doc/design_notes/selftest-runtime.md)

Wake-up with mismatch
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - W1
     - Mismatch samples at tt woke 310 mV off, with step gains up to 8.1.
     - Node shorted while WAKE is high, later release, matched error-amplifier sides, wider
       Gm2 fold.
     - rows wake_zero and wake_gain; the self-test on two mismatch samples runs outside CI

Self-test with mismatch
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - T1
     - Mismatch samples at tt counted up to 26% low; the retreating output fell to 0.3 nA.
     - Not mended. The rectifier reads the M1 gates as specified (T2).
     - row selftest_mismatch, outside CI (make selftest-mismatch)
   * - T2
     - An output-gate rectifier and a quarter more M1 idle, not the specified technique, read
       141.5 pF at 70 °C (signoff sim on a233a30).
     - Rectifier on the M1 gates, idle reference as before.
     - rows adapt_on_m1 and ceq_10hz_hot

Common-mode loop with the multiplier
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - L1
     - With the multiplier in place the common-mode loop read 42.25 deg at ff_1v32_70c.
     - One Gm2 load stack a side on VBP instead of VCMC.
     - row cmfb_pm_whole (cmfb_whole bench)
