* erramp_qfg: shift of each quasi-floating input of the error amplifier, alone

* supply, reference and controls
vdd vdd 0 {vdd}
veni eni 0 {vdd}
venb enb 0 0
* the preset opens at 100 us, as at the end of a wake-up
vwake wake 0 pwl(0 {vdd} 100u {vdd} 101u 0)

* bench reference: a PMOS mirror from its own supply
vddref vddref 0 {vdd}
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xbias vdd 0 ibias eni enb vbn vbp vcmref ready bias
xktune vdd 0 vk vpr prb vtr vcn vcp vbp vbn wake eni enb cmult_ktune

* samplers at their idle levels, through their own resistance
vsn snsrc 0 75m
rsna snsrc sna 6.5meg
rsnb snsrc snb 6.5meg
vso sosrc 0 7m
rsoa sosrc soa 140k
rsob sosrc sob 140k

* amplifier with the output devices' gates as its load
xerramp vdd 0 sna snb soa sob erra errb vk vpr prb wake vbp enb cmult_erramp
cla erra 0 150f
clb errb 0 150f

* the pseudo-resistors conduct about 10 pS, so the default gmin of 1 pS would load the QFG nodes
.option gmin=1e-15

.control
save v(vdd) v(vk) v(erra) v(errb) v(xerramp.pa) v(xerramp.ma) v(xerramp.pb) v(xerramp.mb)

* settled point with the presets open
alter @vwake[pwl] = [ 0 0 1 0 ]
op
let vdd_now = v(vdd)
let pa_shift_op_mv = 1000*(v(xerramp.pa) - v(vk))
let ma_shift_op_mv = 1000*(v(xerramp.ma) - v(erra))
let pb_shift_op_mv = 1000*(v(xerramp.pb) - v(vk))
let mb_shift_op_mv = 1000*(v(xerramp.mb) - v(errb))
echo "pa_shift_op_mv = $&pa_shift_op_mv"
echo "ma_shift_op_mv = $&ma_shift_op_mv"
echo "pb_shift_op_mv = $&pb_shift_op_mv"
echo "mb_shift_op_mv = $&mb_shift_op_mv"
let side_mismatch_op_mv = max(abs(pa_shift_op_mv - ma_shift_op_mv), abs(pb_shift_op_mv - mb_shift_op_mv))
echo "side_mismatch_op_mv = $&side_mismatch_op_mv"
let erra_op = v(erra)
set erra_op = "$&erra_op"

* release of the presets and 10 ms after
alter @vwake[pwl] = [ 0 $&vdd_now 100u $&vdd_now 101u 0 ]
tran 10u 10.1m
let pa = 1000*(v(xerramp.pa) - v(vk))
let ma = 1000*(v(xerramp.ma) - v(erra))
let pb = 1000*(v(xerramp.pb) - v(vk))
let mb = 1000*(v(xerramp.mb) - v(errb))
meas tran pa_end find pa at=10.1m
meas tran ma_end find ma at=10.1m
meas tran pb_end find pb at=10.1m
meas tran mb_end find mb at=10.1m
meas tran erra_rel find v(erra) at=101u
meas tran erra_end find v(erra) at=10.1m
let pa_shift_mv = pa_end
let ma_shift_mv = ma_end
let pb_shift_mv = pb_end
let mb_shift_mv = mb_end
let side_mismatch_mv = max(abs(pa_end - ma_end), abs(pb_end - mb_end))
let erra_drift_mv = 1000*(erra_end - erra_rel)
let erra_from_op_mv = 1000*(erra_end - $erra_op)
echo "pa_shift_mv = $&pa_shift_mv"
echo "ma_shift_mv = $&ma_shift_mv"
echo "pb_shift_mv = $&pb_shift_mv"
echo "mb_shift_mv = $&mb_shift_mv"
echo "side_mismatch_mv = $&side_mismatch_mv"
echo "erra_drift_mv = $&erra_drift_mv"
echo "erra_from_op_mv = $&erra_from_op_mv"
.endc
.end
