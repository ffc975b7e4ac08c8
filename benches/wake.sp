* wake: EN pulsed from power-down, multiplier bias and node common mode settling

.include ../circuits/tidmul.sp

* The supply comes up with EN low and EN rises at 100 us. The operating point at zero supply
* is trivial, while the one in power-down often needs ngspice's transient fallback, because
* power-down leaves many nodes held only by leakage.
vdd vdd 0 dc {vdd} pwl(0 0 50u {vdd})
ven en 0 dc 0 pwl(0 0 100u 0 100.1u {vdd})
vtm tm 0 0
vclk clk 0 0
* the tester's levels come up with the supply
vlvla lvla_src 0 dc 0.40 pwl(0 0 50u 0.40)
rlvla lvla_src lvla 500
vlvlb lvlb_src 0 dc 0.50 pwl(0 0 50u 0.50)
rlvlb lvlb_src lvlb 500
* tester cable on the level pins
clvla lvla 0 10p
clvlb lvlb 0 10p

* bench reference: a PMOS mirror from its own supply
vddref vddref 0 dc {vdd} pwl(0 0 50u {vdd})
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* shunt at 47.5 mV common mode with no load across it: a load current would charge the node
* with the filter's own 1.6 ms time constant, and that signal current through the multiplier
* (3 nA at first for 5 mV, against an M1 idle of about 4 nA) is not bias settling
vshp shp 0 47.5m
vshn shn 0 47.5m
rinp shp inp 1k
rinn shn inn 1k

xdut vdd 0 inp inn outp outn ibias en tm clk sdo lvla lvlb
+ vddl rstn cmp injup injdn lvlsel sdol cmpen tidmul

* the test logic is unpowered in normal mode: its outputs rest low
rinjup injup 0 1meg
rinjdn injdn 0 1meg
rlvlsel lvlsel 0 1meg
rsdol sdol 0 1meg
rcmpen cmpen 0 1meg
csdo sdo 0 10p


* The multiplier's pseudo-resistor bias runs a few pA through 32 diode units, and the default
* gmin of 1 pS across each of their junctions would carry more than that, so gmin is 1 fS as
* in the filter bench and the multiplier's own benches.
.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
let vs = @vdd[dc]

* settled values first, at full supply with EN high and the presets open
* (dc takes a PWL source at its first point, so the ramps are flattened for it)
* A direct operating point at this load (or at 1 or 2 mV) fell back to the transient solver in
* some runs and landed on a dead state, while 20 mV converged by gmin stepping. So the load is
* swept from 20 mV down to none, each point starting from the one before, and the sweep's
* last row is the settled point.
alter @ven[dc] = $&vs
alter @ven[pwl] = [ 0 $&vs 100u $&vs ]
alter @vdd[pwl] = [ 0 $&vs 50u $&vs ]
alter @vddref[pwl] = [ 0 $&vs 50u $&vs ]
alter @vlvla[pwl] = [ 0 0.40 50u 0.40 ]
alter @vlvlb[pwl] = [ 0 0.50 50u 0.50 ]
dc vshp 0.0675 0.0475 -0.0025
let supply = v(vdd)
let vcm = (v(outp) + v(outn))/2
let g_vbn = v(xdut.vbn)
let g_vbp = v(xdut.vbp)
let g_m1a = v(xdut.xcmult.vg1a)
let g_m1b = v(xdut.xcmult.vg1b)
let g_m5a = v(xdut.xcmult.erra)
let g_m5b = v(xdut.xcmult.errb)
wrdata wake_final.txt supply vcm g_vbn g_vbp g_m1a g_m1b g_m5a g_m5b

* supply ramp with EN low, EN rising at 100 us
alter @ven[dc] = 0
alter @ven[pwl] = [ 0 0 100u 0 100.1u $&vs ]
alter @vdd[pwl] = [ 0 0 50u $&vs ]
alter @vddref[pwl] = [ 0 0 50u $&vs ]
alter @vlvla[pwl] = [ 0 0 50u 0.40 ]
alter @vlvlb[pwl] = [ 0 0 50u 0.50 ]
save v(vdd) v(en) v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) v(xdut.xcmult.vg1a) v(xdut.xcmult.vg1b)
+ v(xdut.xcmult.erra) v(xdut.xcmult.errb) v(xdut.wake) v(xdut.ready)
* The step is held to 0.2 us. The kit's OSDI models have no voltage limiting, and with 0.5 us
* steps a Newton iterate on the gm_feedback load stacks ran away to NaN at 129.8 us at tt
* (doc/design_notes/wake-startup.md); 0.2 us and 0.1 us both ran to the end with the same figures.
tran 2u 1.6m 0 0.2u
let en = v(en)
let vcm = (v(outp) + v(outn))/2
let g_vbn = v(xdut.vbn)
let g_vbp = v(xdut.vbp)
let g_m1a = v(xdut.xcmult.vg1a)
let g_m1b = v(xdut.xcmult.vg1b)
let g_m5a = v(xdut.xcmult.erra)
let g_m5b = v(xdut.xcmult.errb)
let wake = v(xdut.wake)
let ready = v(xdut.ready)
wrdata wake.txt en vcm g_vbn g_vbp g_m1a g_m1b g_m5a g_m5b wake ready
.endc
.end
