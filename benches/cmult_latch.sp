* cmult_latch: positive-feedback gain of the cross-coupled loads of the follower drains

.include ../circuits/cmult.sp

vdd vdd 0 {vdd}
veni eni 0 {vdd}
venb enb 0 0
vwake wake 0 0

* bench reference: a PMOS mirror from its own supply
vddref vddref 0 {vdd}
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xbias vdd 0 ibias eni enb vbn vbp vcmref ready bias
xcmult vdd 0 outp outn vbp vbn wake eni enb cmult

* node held at its common mode
vcmp outp 0 0.45
vcmn outn 0 0.45

* the pseudo-resistors conduct about 10 pS, so the default gmin of 1 pS would load the QFG nodes
.option gmin=1e-15

.control
op
* The ratio is gm of the cross-coupled unit over gm of the diode it works against,
* on each side; 1 is the latch point. M3's own conductance at the node is left out,
* so the figure is an upper bound. Device names hold on the schematic only.
let gm4a = @n.xcmult.xcore.xm4a.nsg13_lv_nmos[gm]
let gm4b = @n.xcmult.xcore.xm4b.nsg13_lv_nmos[gm]
let gmda = @n.xcmult.xcore.xmda0.nsg13_lv_nmos[gm] + @n.xcmult.xcore.xmda1.nsg13_lv_nmos[gm] + @n.xcmult.xcore.xmda2.nsg13_lv_nmos[gm]
let gmdb = @n.xcmult.xcore.xmdb0.nsg13_lv_nmos[gm] + @n.xcmult.xcore.xmdb1.nsg13_lv_nmos[gm] + @n.xcmult.xcore.xmdb2.nsg13_lv_nmos[gm]
let latch_ratio_a = gm4a/gmda
let latch_ratio_b = gm4b/gmdb
let latch_ratio = max(latch_ratio_a, latch_ratio_b)
echo "latch_ratio_a = $&latch_ratio_a"
echo "latch_ratio_b = $&latch_ratio_b"
echo "latch_ratio = $&latch_ratio"
.endc
.end
