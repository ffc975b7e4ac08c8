* cmult_ac: differential input impedance of the capacitance multiplier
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
* the multiplier on its own supply source, so its current can be read
vddm vddm 0 {vdd}
xcmult vddm 0 outp outn vbp vbn wake eni enb cmult

* node loads until the transconductors and the CMFB exist
cnp outp 0 2p
cnn outn 0 2p

* common mode through inductors that are open at every analysed frequency
lp outp vcm 1e12
ln outn vcm 1e12
vcm vcm 0 0.45

iin outn outp dc 0 ac 1


* the pseudo-resistors conduct about 10 pS, so the default gmin of 1 pS would load the QFG nodes
.option gmin=1e-15

.control
op
let erra_v = v(xcmult.erra)
let errb_v = v(xcmult.errb)
let vg1a_v = v(xcmult.vg1a)
let vg1b_v = v(xcmult.vg1b)
let sna_mv = 1000*v(xcmult.sna)
let snb_mv = 1000*v(xcmult.snb)
let soa_mv = 1000*v(xcmult.soa)
let sob_mv = 1000*v(xcmult.sob)
echo "erra_v = $&erra_v"
echo "errb_v = $&errb_v"
echo "vg1a_v = $&vg1a_v"
echo "vg1b_v = $&vg1b_v"
echo "sna_mv = $&sna_mv"
echo "snb_mv = $&snb_mv"
echo "soa_mv = $&soa_mv"
echo "sob_mv = $&sob_mv"
let supply_na = -1e9*i(vddm)
echo "supply_na = $&supply_na"
ac dec 20 0.1 100k
let zre = real(v(outp)-v(outn))
let zim = imag(v(outp)-v(outn))
set wr_singlescale
set wr_vecnames
wrdata zin.txt zre zim
.endc
.end
