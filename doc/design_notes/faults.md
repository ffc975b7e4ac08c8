# Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project,
named under [[fault]] in signoff/tidmul.toml or signoff/cmult.toml with the check that must catch it.

| Patch | Slip | Row | Result |
|---|---|---|---|
| swapped_cmp_edge.patch | the falling ramp starts its count on the rising CMP edge | logic_bench | caught, 22 failures |
| degeneration_node.patch | the last Gm1 degeneration segment lands on R2 instead of R3, three segments in place of four | gain_tt | not caught: the patched filter's transient at tt runs away at 7.27 us, so gain_tt gives no value, and signoff counts only a value that moves from pass to fail (listed in signoff/pending) |
| vbp_park_gate.patch | the VBP park device in the bias block takes ENB instead of ENI, so VBP floats in power-down | pd_current | pdown reads 121.63 nA at ff_1v32_70c against 92.08 nA without it (`signoff sim signoff/tidmul.toml pdown --corner ff_1v32_70c` on a patched copy, 2026-12-24) |
| soa_segment_strap.patch (signoff/cmult.toml) | the layout script leaves out the strap from SOA to the first output sampler segment of side A; the fault's build redraws the core with `make core-gds` | lvs | caught: 98 nets in the layout against 97, port SOA lacks one source/drain (`signoff run signoff/cmult.toml` of aea11aa) |

The degeneration fault is kept as a listed miss. With three segments Gm1 rises by about 4/3,
so the gain would read near 6.7 once the filter's transient runs through.
