* cmult_dead: the multiplier started in the dead state of the whole-circuit operating point
.include ../circuits/cmult.sp

vdd vdd 0 {vdd}
veni eni 0 {vdd}
venb enb 0 0
vwake wake 0 dc 0 pwl(0 {vdd} 350u {vdd} 351u 0)

* bench reference: a PMOS mirror from its own supply
vddref vddref 0 {vdd}
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xbias vdd 0 ibias eni enb vbn vbp vcmref ready bias
xcmult vdd 0 outp outn vbp vbn wake eni enb cmult

* node held at its working common mode, as the CMFB does once it is up
cnp outp 0 2p
cnn outn 0 2p
vcm vcm 0 0.45
rcmp outp vcm 500
rcmn outn vcm 500

* the state that the whole filter's operating point stopped in at tt when every stepping method
* failed and ngspice fell back to a pseudo-transient: samplers, M1 and M5 nearly off, node low
.ic v(outp)=0.059 v(outn)=0.056
.ic v(xcmult.vg1a)=0.4m v(xcmult.vg1b)=0.4m v(xcmult.daa)=20m v(xcmult.dab)=20m
.ic v(xcmult.xa)=0.334 v(xcmult.xb)=0.334 v(xcmult.erra)=39m v(xcmult.errb)=39m
.ic v(xcmult.sna)=0.226 v(xcmult.snb)=0.226 v(xcmult.vfn)=3.6m v(xcmult.vk)=0.22
.ic v(xcmult.vpr)=0.145 v(xcmult.vtr)=0.161 v(xcmult.vcn)=0.31 v(xcmult.xadapt.scr)=0.82

* the pseudo-resistors conduct about 10 pS, so the default gmin of 1 pS would load the QFG nodes
.option gmin=1e-15

.control
save v(xcmult.vg1a) v(xcmult.vg1b) v(xcmult.erra) v(xcmult.errb) v(xcmult.sna) v(xcmult.vtr) v(xcmult.vk)

* from the dead state, the preset held 350 us as after a wake-up
tran 1u 1m
meas tran dead_vg1a find v(xcmult.vg1a) at=1m
meas tran dead_vg1b find v(xcmult.vg1b) at=1m
meas tran dead_erra find v(xcmult.erra) at=1m
meas tran dead_errb find v(xcmult.errb) at=1m
meas tran dead_sna find v(xcmult.sna) at=1m
meas tran dead_vtr find v(xcmult.vtr) at=1m
meas tran dead_vk find v(xcmult.vk) at=1m
let dead_vg1_v = (dead_vg1a + dead_vg1b)/2
let dead_err_v = (dead_erra + dead_errb)/2
let dead_sna_mv = 1000*dead_sna
let dead_vtr_v = dead_vtr
echo "dead_vg1_v = $&dead_vg1_v"
echo "dead_err_v = $&dead_err_v"
echo "dead_sna_mv = $&dead_sna_mv"
echo "dead_vtr_v = $&dead_vtr_v"

* left when the shunt gates are up and the error amplifiers sit back on VK
let dead_left = (dead_vg1_v gt 0.1) and (abs(dead_err_v - dead_vk) lt 0.01)
echo "dead_left = $&dead_left"
.endc
.end
