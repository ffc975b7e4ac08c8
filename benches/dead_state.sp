* dead_state: the whole circuit started in each dead state of the multiplier, does it leave

.include ../circuits/tidmul.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtm tm 0 0
vclk clk 0 0
vlvla lvla_src 0 0.40
rlvla lvla_src lvla 500
vlvlb lvlb_src 0 0.50
rlvlb lvlb_src lvlb 500
* tester cable on the level pins
clvla lvla 0 10p
clvlb lvlb 0 10p

* bench reference: a PMOS mirror from its own supply
vddref vddref 0 {vdd}
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* shunt carrying a light load, 5 mV across it at 50 mV common mode, as in the wake bench
vshp shp 0 52.5m
vshn shn 0 47.5m
rinp shp inp 1k
rinn shn inn 1k

* low: where ngspice's transient fallback leaves the operating point with EN high at tt, node
* near 0.058 V, M1 gates near 0.3 mV, ERRA and ERRB near 34 mV and VTR near 0.31 V
xdut vdd 0 inp inn outp outn ibias en tm clk sdo lvla lvlb
+ vddl rstn cmp injup injdn lvlsel sdol cmpen tidmul

* high: the state the first cut stayed in at ff, node near 1.26 V and M1 gates near 5 mV
xmref2 ibias2 refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
rinp2 shp inp2 1k
rinn2 shn inn2 1k
xdut2 vdd 0 inp2 inn2 outp2 outn2 ibias2 en tm clk sdo2 lvla lvlb
+ vddl2 rstn2 cmp2 injup2 injdn2 lvlsel2 sdol2 cmpen2 tidmul

* the test logic is unpowered in normal mode: its outputs rest low
rinjup injup 0 1meg
rinjdn injdn 0 1meg
rlvlsel lvlsel 0 1meg
rsdol sdol 0 1meg
rcmpen cmpen 0 1meg
csdo sdo 0 10p
rinjup2 injup2 0 1meg
rinjdn2 injdn2 0 1meg
rlvlsel2 lvlsel2 0 1meg
rsdol2 sdol2 0 1meg
rcmpen2 cmpen2 0 1meg
csdo2 sdo2 0 10p

* The values are held only for the operating point and released at the start of the transient.
* Where the operating point needs ngspice's transient fallback the values are not held exactly,
* so the bench prints where each case starts and stops when a start is off.
.ic v(outp)=0.0576 v(outn)=0.0576
+ v(xdut.xcmult.vg1a)=0.0003 v(xdut.xcmult.vg1b)=0.0003
+ v(xdut.xcmult.erra)=0.0339 v(xdut.xcmult.errb)=0.0339
+ v(xdut.xcmult.vtr)=0.310
.ic v(outp2)=1.258 v(outn2)=1.258
+ v(xdut2.xcmult.vg1a)=0.0045 v(xdut2.xcmult.vg1b)=0.0045
+ v(xdut2.xcmult.erra)=0.446 v(xdut2.xcmult.errb)=0.446

.control
save v(outp) v(outn) v(outp2) v(outn2) v(xdut.xcmult.vg1a) v(xdut2.xcmult.vg1a)
tran 2u 1m
let vcm = (v(outp) + v(outn))/2
let vcm2 = (v(outp2) + v(outn2))/2
let last = length(vcm) - 1
let low_start_v = vcm[0]
let low_end_v = vcm[last]
let high_start_v = vcm2[0]
let high_end_v = vcm2[last]
echo "low_start_v = $&low_start_v"
echo "low_end_v = $&low_end_v"
echo "high_start_v = $&high_start_v"
echo "high_end_v = $&high_end_v"

* A case that does not start in its dead state tests nothing, so the bench stops without a figure
* when the fallback has moved either start more than 50 mV from its .ic value.
if abs(low_start_v - 0.0576) > 0.05 or abs(high_start_v - 1.258) > 0.05
  echo "dead_state: a case did not start in its dead state"
  quit 1
end

* a case has left its dead state once the node common mode is back within 50 mV of 0.45 V
let low_left = 0
if abs(low_end_v - 0.45) < 0.05
  let low_left = 1
end
let high_left = 0
if abs(high_end_v - 0.45) < 0.05
  let high_left = 1
end
echo "low_left = $&low_left"
echo "high_left = $&high_left"
.endc
.end
