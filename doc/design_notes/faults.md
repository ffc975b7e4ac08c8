# Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project.
The [[fault]] entry in signoff/tidmul.toml or signoff/cmult.toml names the row or check that must
catch it, and the fault counts only if that item passes on the clean copy and fails on the
patched one.

| Patch | Slip | Row | Clean | Patched | Run |
|---|---|---|---|---|---|
| swapped_cmp_edge.patch | the falling ramp starts its count on the rising CMP edge | logic_bench | 0 failures | 22 failures | `signoff run signoff/tidmul.toml --only faults` (patched), `signoff sim signoff/tidmul.toml logic` (clean) |
| vbp_park_gate.patch | the VBP park device in the bias block takes ENB instead of ENI, so VBP floats in power-down | pd_current | 92.05 nA | 121.78 nA | `signoff sim signoff/tidmul.toml pdown --corner ff_1v32_70c` |
| degeneration_node.patch | the last Gm1 degeneration segment lands on R2 instead of R3, three segments in place of four | gain_tt | 5.05 | 6.128 | `signoff sim signoff/tidmul.toml filter --corner tt` |
| push_mirror_units.patch | each push mirror (M9) has two units instead of four, so the push is half the sink on both sides | k_tt | K 99.88 | K 79.84 | `signoff sim signoff/tidmul.toml cmult_ac --corner tt --samples 0` on the tree of bb2852b, extracted core |
| soa_segment_strap.patch (signoff/cmult.toml) | the layout script leaves out the strap from SOA to the first output sampler segment of side A; the fault's build redraws the core with `make core-gds` | lvs | layout matches the schematic | 98 nets in the layout against 97, port SOA lacks one source/drain | `signoff run signoff/cmult.toml` |

The logic figures come from the circuits and RTL of 59b4224, 2026-12-24, the patched one from its
faults check (see the last section). The bias and degeneration figures come from the `signoff sim`
command shown on 9af150d, on a clean and on a patched copy, with the core extracted. The push
mirror's come from the tree named in its row, and the layout fault's from `signoff run
signoff/cmult.toml` of aea11aa.

## Degeneration fault

With three segments Gm1 rises by about 4/3 and the filter's gain with it. On the schematic core
the patched filter's operating point fell back to the transient solver and the transient stopped
at 7.27 µs, so gain_tt gave no value and the fault was listed as a miss. Since the benches start
Newton from the working point and simulate the extracted core, the patched filter reaches its
operating point at tt and reads 6.128, outside gain_tt (4.75 to 5.25).

## Push mirror fault

This is the circuit fault that moves figures of the model. The model takes K, ESR and PLR from
the multiplier's ac fit (cmult_ac with meas/zfit_post.py). With half the push on each side the
output stage delivers less current per unit of Cb current, so K falls by a fifth and ESR rises
with it. The extra sink current is common mode, so the CMFB absorbs it and the filter still has
a clean operating point at tt.

| Figure at tt | Clean | Patched |
|---|---|---|
| K (fit) | 99.07 | 79.24 |
| ESR (fit), kΩ | 96.34 | 111.6 |
| PLR (fit), GΩ | 2.93 | 4.17 |
| Ceq at 10 Hz, pF | 197.7 | 158.2 |
| smallest phase lag, 10 Hz to 1 kHz, deg | 83.17 | 83.68 |
| filter gain | 5.047 | 5.062 |
| filter corner frequency, Hz | 102.3 | 127.6 |

The ac figures come from `signoff sim signoff/tidmul.toml cmult_ac --corner tt` and the filter
figures from `signoff sim signoff/tidmul.toml filter --corner tt --samples 0`, each on a clean and
on a patched copy of 59b4224. ESR and Ceq move together, so the phase lag hardly moves and
phase_lag can't catch this fault.

The fault is aimed at k_tt, the fitted K at typical (89 to 109), rather than ceq_10hz. Signoff judges a [[spec]] row as one item over all its corners, and ceq_10hz and phase_lag are still unmet at ss_1v08_0c and ff_1v32_70c, so a fault aimed at either can catch nothing yet. With the patch four of the ten mismatch samples at tt also miss the fit's 2% bound, so ceq_10hz would report them as giving no value rather than failing. The six samples that fit read 155.1 to 165.8 pF. The fault was first aimed at fc_tt, which moved from 102.3 to 127.6 Hz in a `signoff sim` of a patched copy, but in the CI run of 8a9685d the patched filter's operating point at tt fell back and its transient stopped at 7.41 µs, so fc_tt gave no value and the fault was not counted. The ac deck of the multiplier reaches its operating point robustly, and k_tt reruns one cmult_ac run at tt, about 15 s.

Two other slips of the output stage were tried first and not kept, each with
`signoff sim signoff/tidmul.toml cmult_ac --corner tt --samples 0` on a patched copy:

| Slip | Result |
|---|---|
| side A's push mirror with two units, side B as drawn | the fit misses its 2% bound by 2.91%, so cmult_ac gives no value |
| side A's sink cascode drain on OUTP instead of OUTN | K 60.1, ESR 134 kΩ, Ceq at 10 Hz 120.1 pF, but a 40 nA differential DC current into the node, about 0.3 V of output offset at 8 mV per nA, so the filter was not run with it |

## Cost of the faults check

`signoff run signoff/tidmul.toml --only faults` also runs every spec row on a clean copy,
because it needs the clean items to compare with. That is most of a whole sign-off run, so it
was stopped after 14.6 minutes, once the degeneration and logic faults had reported (the figures
above). That run still held the sink cascode candidate, aimed at ceq_10hz, which had not started. In a whole `signoff run` the clean items come from the spec check itself, and the four
circuit and logic faults add one filter run at tt (twice), one pdown run at ff_1v32_70c and the
logic bench.
