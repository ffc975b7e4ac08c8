* cmult_rampup: the multiplier from a 50 us supply ramp, and its operating point with no hints
.include ../circuits/cmult.sp

vdd vdd 0 dc {vdd} pwl(0 0 50u {vdd})
veni eni 0 dc {vdd} pwl(0 0 50u {vdd})
venb enb 0 0
* preset held 350 us as the wake block does
vwake wake 0 dc 0 pwl(0 0 50u {vdd} 350u {vdd} 351u 0)

* bench reference: a PMOS mirror from its own supply, which is up before the ramp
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

* the pseudo-resistors conduct about 10 pS, so the default gmin of 1 pS would load the QFG nodes
.option gmin=1e-15

.control
save v(xcmult.vg1a) v(xcmult.vg1b) v(xcmult.erra) v(xcmult.errb) v(xcmult.sna) v(xcmult.vk)

* supply ramp from zero
tran 1u 1m uic
meas tran ramp_vg1a find v(xcmult.vg1a) at=1m
meas tran ramp_vg1b find v(xcmult.vg1b) at=1m
meas tran ramp_erra find v(xcmult.erra) at=1m
meas tran ramp_errb find v(xcmult.errb) at=1m
meas tran ramp_sna find v(xcmult.sna) at=1m
let ramp_vg1_v = (ramp_vg1a + ramp_vg1b)/2
let ramp_err_v = (ramp_erra + ramp_errb)/2
let ramp_sna_mv = 1000*ramp_sna
echo "ramp_vg1_v = $&ramp_vg1_v"
echo "ramp_err_v = $&ramp_err_v"
echo "ramp_sna_mv = $&ramp_sna_mv"
set ramp_vg1 = "$&ramp_vg1_v"
set ramp_err = "$&ramp_err_v"

* the operating point at full supply with the preset open
* (op takes a PWL source at its first point, so the ramps are flattened for it)
let vs = @vdd[dc]
alter @vdd[pwl] = [ 0 $&vs 1m $&vs ]
alter @veni[pwl] = [ 0 $&vs 1m $&vs ]
alter @vwake[pwl] = [ 0 0 1m 0 ]
op
let op_vg1_v = (v(xcmult.vg1a) + v(xcmult.vg1b))/2
let op_err_v = (v(xcmult.erra) + v(xcmult.errb))/2
let op_sna_mv = 1000*v(xcmult.sna)
let op_vk_v = v(xcmult.vk)
echo "op_vg1_v = $&op_vg1_v"
echo "op_err_v = $&op_err_v"
echo "op_sna_mv = $&op_sna_mv"
echo "op_vk_v = $&op_vk_v"

* one equilibrium: the ramp must end where the operating point is, as cmult_dead judges it
let ramp_op_gap_mv = 1000*max(abs(($ramp_vg1) - op_vg1_v), abs(($ramp_err) - op_err_v))
echo "ramp_op_gap_mv = $&ramp_op_gap_mv"
.endc
.end
