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

* shunt carrying a light load, 5 mV across it at 50 mV common mode
* At 1 or 2 mV the operating point with EN high failed every stepping method in one of the two
* benches and fell back to the transient solver, which left the multiplier in a dead state.
* 5 mV converges by dynamic gmin stepping in both, and the filter's own settling of this small
* step stays small in the M1 and M5 gates.
vshp shp 0 52.5m
vshn shn 0 47.5m
rinp shp inp 1k
rinn shn inn 1k

xdut vdd 0 inp inn outp outn ibias en tm clk sdo lvla lvlb
+ vddl rstn cmp injup injdn lvlsel sdol tidmul

* the test logic is unpowered in normal mode: its outputs rest low
rinjup injup 0 1meg
rinjdn injdn 0 1meg
rlvlsel lvlsel 0 1meg
rsdol sdol 0 1meg
csdo sdo 0 10p


* The multiplier's pseudo-resistor bias runs a few pA through 32 diode units, and the default
* gmin of 1 pS across each of their junctions would carry more than that, so gmin is 1 fS as
* in the filter bench and the multiplier's own benches.
* Power-down leaves many nodes held only by leakage. Without a path of 1e15 ohm (1 fA per
* volt) from every node to ground the wake transient ran away in the multiplier's hanging
* leakage-copy chains after the EN edge.
.option rshunt=1e15
.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
let vs = @vdd[dc]

* settled values first, at full supply with EN high and the presets open
* (op takes a PWL source at its first point, so the ramps are flattened for it). Taken after
* the transient, the same point fell back to the transient solver and landed on a dead state.
alter @ven[dc] = $&vs
alter @ven[pwl] = [ 0 $&vs 100u $&vs ]
alter @vdd[pwl] = [ 0 $&vs 50u $&vs ]
alter @vddref[pwl] = [ 0 $&vs 50u $&vs ]
alter @vlvla[pwl] = [ 0 0.40 50u 0.40 ]
alter @vlvlb[pwl] = [ 0 0.50 50u 0.50 ]
op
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
tran 2u 1.6m 0 0.5u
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
