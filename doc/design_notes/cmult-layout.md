# Drawn multiplier core

cmult_core holds Cb and the devices whose matching and parasitics set K and ESR: the feed
cascodes, the followers M2, the M1 cascodes and M1 pairs, the input, shared and output
samplers, the common-gate M3 stacks and the DAA/DAB loads. The follower feeds and sinks
(the VBP, VBN and VFN unit stacks) moved into a leaf of their own, cmult_feed, so the drawn
cell stays small. The flattened multiplier has exactly the same devices and nets as before the
split, and `signoff sim signoff/tidmul.toml cmult_ac --corner tt` gave the same nominal figures
before and after it (K 99.07, ESR 96.34 kΩ, Ceq at 10 Hz 197.7 pF, smallest phase lag
83.17°). The mismatch samples moved (Ceq 177.5 to 226.4 pF against 176.1 to 217.3 pF),
because a device's mismatch draw follows its instance path.

| Leaf | Ports |
|---|---|
| cmult_core | VDD VSS OUTP OUTN XA XB CAA CAB VG1A VG1B DAA DAB SNA SNB SC SOA SOB VTR VCN VCP VBN |
| cmult_feed | VDD VSS CAA CAB DAA DAB VG1A VG1B VBP VBN VFN |

![cmult_core](../datasheet/layout.png)

## Floorplan

layout/cmult_core.tcl draws the cell with the kit's Magic generators (sg13_lv_nmos,
sg13_lv_pmos, cap_cmim) and paints the wiring as straight rectangles and vias. Side A is drawn
left of the centre line and side B is its mirror image, with every net swapped for its twin
(XA for XB, SOA for SOB and so on). From the bottom up the cell holds:

| Band | Contents |
|---|---|
| sampler columns | one column a side, 44 units of 0.15u/10u on one VTR gate line, a dummy at each end |
| M1 rows | the two M1 series devices of each side split into two halves, placed as a cross-quad, and the M1 cascodes |
| M3 row | the M3 stack of each side (m3a, m3ab, m3ac), next to M1 so that VG1A and VG1B stay short |
| load row | m4t on the centre line, then M4 and the three diodes of each side |
| M2 rows | the two halves of each follower as a cross-quad, and the four quarters of each feed cascode |
| Cb | the 36.5 µm cap_cmim on the centre line |

The two M1 and two M2 rows are cross-quads: the upper row holds A then B outward from the
centre on the left and the mirror on the right, the lower row the other way round, so each
device's two halves share one centroid on the centre line. The input and output sampler units
are interleaved on each column: nine output segments of three units and five input groups of
three, spread evenly, with the half of the shared leg at the bottom. The units of a segment
or group run in series as a snake, so their inner nodes join by short Metal2 straps between
neighbours. The dummies at the column ends have gate, drain and source on VSS, and LVS drops
them.

## Wiring

Every device pin is brought up to Metal3 at its own x. In a device row the pin rises as a
vertical Metal3 stub to a Metal4 track of its net in the channel above the row. A net that
appears in more than one channel, or in a sampler column, gets a vertical Metal5 trunk, and
every track of that net ends on the trunk with a via. Row trunks take the free slots nearest
the centre line. In the columns the pads strap out
horizontally on Metal3 to trunks beside the column. Pins, tracks and trunks of different nets
never share a layer where they cross, so no router is needed. XA and XB have trunks 0.8 µm
either side of the centre line: XB runs into Cb's Metal5 bottom plate and XA steps up to
TopMetal1 3 µm below the plate and reaches the top plate, so the two paths are mirror images.
The shared leg crosses from one column to the other on a single Metal3 strap (sc_2).

Each PMOS unit has the generator's guard ring, which ties its well to the bulk net of the
schematic (VDD for the feed cascodes, XA or XB for the followers, DAA or DAB for m3a and m3ab
and the node m3ab for m3ac). Each NMOS row has a substrate tie strip under it and each
sampler column one beside it, well within the 20 µm of LU.b.

## Sizes

The table at the top of the script holds the unit sizes and counts. A device drawn as several
units in parallel keeps the schematic's width as the sum (M1 as two 1u/1u halves, M2 as two
2u/1u halves, a feed cascode as four 4u/1u quarters). LVS merges the parallel units.

## Kit generator workarounds

- The cap_cmim generator caps w and l at 30 µm unless wmax and lmax are given with the call,
  and Cb is 36.5 µm square.
- For a 0.15 µm wide unit the generator leaves the drain and source pads below the Metal1 and
  Metal2 minimum areas (M1.d, M2.d), and the ends of its gate contact strips closer to the
  pads' corners than M1.b allows. The script cuts the strips back near the pads and grows the
  pads downward. The NMOS sampler units get their gate contact on top only. The narrow PMOS
  units of M3 keep both contacts, because without the bottom one the guard ring closes in and
  the pSD no longer encloses the gate by 0.3 µm (pSD.i).

## Checks

`make core` draws the cell, runs the kit's KLayout DRC on one thread and fails on any error
or a missing report (meas/drc_report.py), measures LU.b and the wide-line spacing with
meas/kit_rules.py, and runs `signoff extract signoff/cmult.toml cmult_core`, which matches
the layout against circuits/cmult_core.sp. signoff/cmult.toml, of kind analog, then holds
ceq_10hz and phase_lag on the multiplier with the extracted core and the other leaves as
schematics.

## Results

`signoff run signoff/cmult.toml` passes drc, lvs and pex on the core and catches the planted
fault (tests/faults/soa_segment_strap.patch, caught by lvs). Its verdict is SIGNOFF OPEN: the
rows stand in signoff/pending, because signoff holds a row of kind analog only on extracted
netlists and the other leaves are not drawn, and because the multiplier does not work at
ss_1v08_0c and ff_1v32_70c yet. The figures below are from commit 234da68 (2026-12-24).

| Figure | Value |
|---|---|
| core size | 74.2 µm × 179.0 µm, 13273 µm² |
| cap_cmim of the whole multiplier | 43462 µm², 32.6 % of one plain 200 pF |
| wiring capacitance on XA, XB | 42.9 fF, 49.6 fF |
| on SNA, SNB, SC | 7.9 fF, 8.8 fF, 12.8 fF |
| on SOA, SOB | 5.8 fF, 5.8 fF |
| on VG1A, VG1B | 14.8 fF, 16.3 fF |

XB carries about 7 fF more than XA, which is the bottom plate's own capacitance to the
substrate. The wiring figures come from `signoff sim signoff/cmult.toml cmult_area` on the
extracted core.

The multiplier and loop benches at tt, schematic against extracted core
(`signoff sim signoff/tidmul.toml BENCH --corner tt`, with and without `--schematic`):

| Bench | Schematic | Extracted core |
|---|---|---|
| cmult_ac, K and ESR | 99.07, 96.34 kΩ | 99.88, 98.86 kΩ |
| cmult_ac, Ceq at 10 Hz (10 samples) | 197.7 pF (177.5 to 226.4) | 199.2 pF (200.6 to 226.1) |
| cmult_ac, smallest phase lag | 83.17° | 82.94° |
| cmult_loop, phase margin | 77.55° | 69.30° |
| erramp_loop, phase margin | 60.91° | 51.56° |

The mismatch samples move with every change of the extracted netlist, because a device's
draw follows its place in the netlist.

The first floorplan had the M3 row at the top and the row trunks beyond the columns. There
both loops lost about 11° at their crossover near 30 kHz (66.12° and 50.33°). With a copy of
the extracted netlist stripped of the wiring on VG1A and VG1B (then 23 and 26 fF), cmult_loop
read 75.65°; stripped of the wiring on DAA and DAB instead, 66.87°. VG1A and VG1B are the
high-impedance gate nodes of M1, so we moved the M3 row next to the M1 rows and the row trunks
to the centre, which cut their wiring to 15 and 16 fF and gave the margins in the table. The
rest of the loss is not traced yet.

## Whole-circuit benches

Every bench of signoff/tidmul.toml simulates the extracted core. The deck benches name
circuits/tidmul.sp, and signoff fills in the leaves, with the core's extracted netlist. The
selftest and model command benches take cmult_core as their cell, so signoff hands them the
extracted core alone, and meas/selftest_cmd.py adds the schematics of the other leaves that
the netlist does not define. An earlier configuration listed tidmul itself as a [[cell]] for
the command benches, and a listed parent hides the layouts of the cells below it, so the
whole circuit then ran on the schematic core.

On the extracted core the filter bench's operating point at tt first failed every stepping
method, fell back to the transient solver and stopped at 6.95 µs, while the schematic core
converged. Newton now starts from the filter's working point (benches/op_guess.inc, written by
meas/op_guess.py from a converged filter run, `make op-guess`), and with it the benches at
`signoff sim` on 9af150d, 2026-12-24, read:

| Bench | Corner | Figure |
|---|---|---|
| filter | tt | gain 5.05, fc 101.5 Hz |
| offset | tt | output common mode 0.4558 V, gain 4.978, offset 4.6 µV |
| offset | ff_1v32_70c | output common mode 0.4558 V, gain 4.957, offset −20.2 µV |
| power | tt | 2.142 µW |
| pdown | ff_1v32_70c | 92.05 nA |
| reset_after_vddl | tt | RSTN 22.5 ns after VDDL |
| model | tt | Ceq 199.2 pF, model error 0.0133 % |

The starting guess changes no equation, and the wake, startup and dead_state benches take none,
so they still show whether the circuit finds its working point from power-down, a supply ramp
or a dead state. The guess does not settle the open item one_equilibrium. Without it the
whole-circuit operating point still lands where small details send it.

cmult_latch reads gm of the M4 and diode devices by name, which holds on the schematic only,
so it must be run with `--schematic`. No row uses it.
