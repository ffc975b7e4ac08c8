* wake_offset: the whole filter woken from power-down, output at zero input and full-scale step gain

.include ../circuits/tidmul.sp

* supply up with EN low, EN rising at 100 us through the driver's 1 kohm
vdd vdd 0 dc {vdd} pwl(0 0 50u {vdd})
ven en_src 0 dc 0 pwl(0 0 100u 0 100.1u {vdd})
ren en_src en 1k
vtm tm 0 0
vclk clk 0 0
vlvla lvla_src 0 dc 0.40 pwl(0 0 50u 0.40)
rlvla lvla_src lvla 500
vlvlb lvlb_src 0 dc 0.50 pwl(0 0 50u 0.50)
rlvlb lvlb_src lvlb 500
clvla lvla 0 10p
clvlb lvlb 0 10p

* bench reference: a PMOS mirror from its own supply
vddref vddref 0 dc {vdd} pwl(0 0 50u {vdd})
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* shunt at 50 mV common mode: zero until 10 ms after EN, then +20 mV, -20 mV and zero again
vshp shp cm dc 0 pwl(0 0 10.1m 0 10.11m 10m 20.1m 10m 20.11m -10m 30.1m -10m 30.11m 0)
vshn cm shn dc 0 pwl(0 0 10.1m 0 10.11m 10m 20.1m 10m 20.11m -10m 30.1m -10m 30.11m 0)
vcm cm 0 50m
rinp shp inp 1k
rinn shn inn 1k
cinp inp 0 2p
cinn inn 0 2p

xdut vdd 0 inp inn outp outn ibias en tm clk sdo lvla lvlb
+ vddl rstn cmp injup injdn lvlsel sdol cmpen tidmul

* next stage on the outputs
coutp outp 0 1p
coutn outn 0 1p

* the test logic is unpowered in normal mode: its outputs rest low
rinjup injup 0 1meg
rinjdn injdn 0 1meg
rlvlsel lvlsel 0 1meg
rsdol sdol 0 1meg
rcmpen cmpen 0 1meg
csdo sdo 0 10p

* Breakpoints every 0.5 us from 0 to 900 us hold the step there, through the supply ramp, while
* the bias lines come up and until WAKE falls. With 1 us steps from 90 us, or free steps during
* the supply ramp, the kit's OSDI models ran away on some mismatch samples
* (doc/design_notes/wake-startup.md); the quiet remainder runs on steps of up to tmax.
vtick tick 0 pulse(0 1 0 0.5u 0.5u 0.5u 2u 450)
rtick tick 0 1meg

.option gmin=1e-15

* Stop time and longest step are parameters, so the same deck also records the output seconds
* after wake-up (tstop = 3.03, tmax = 0.5m)
.param tstop = 31m
.param tmax = 5u
.csparam tstop = {tstop}
.csparam tmax = {tmax}

.control
save v(outp) v(outn) v(xdut.wake) v(xdut.xcmult.erra) v(xdut.xcmult.errb) v(xdut.xcmult.vg1a)
+ v(xdut.xcmult.vg1b) v(xdut.xcmult.sna) v(xdut.xcmult.snb)
tran 10u $&tstop 0 $&tmax
let vout = v(outp) - v(outn)
let erra = v(xdut.xcmult.erra)
let errb = v(xdut.xcmult.errb)
let vg1a = v(xdut.xcmult.vg1a)
let vg1b = v(xdut.xcmult.vg1b)
let sna = v(xdut.xcmult.sna)
let snb = v(xdut.xcmult.snb)
let wake = v(xdut.wake)
set wr_singlescale
set wr_vecnames
wrdata wake_offset.txt vout erra errb vg1a vg1b sna snb wake
meas tran out_zero find vout at=10.1m
meas tran out_plus find vout at=20.1m
meas tran out_minus find vout at=30.1m
let out_zero_mv = 1000*out_zero
let out_end_mv = 1000*vout[length(vout)-1]
let step_gain = (out_plus - out_minus)/40m
echo "out_zero_mv = $&out_zero_mv"
echo "step_gain = $&step_gain"
echo "out_end_mv = $&out_end_mv"
.endc
.end
