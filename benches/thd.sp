* thd: multiplied node driven to 100 mV peak differential at 100 Hz

.include ../circuits/cmult.sp

* supplies and bias
* The supply comes up with the blocks disabled, and they are enabled at 100 us. The operating
* point at zero supply is trivial, while the enabled one needs ngspice's transient fallback
* at ss_1v08_0c. THD is taken from the last two periods.
vdd vdd 0 dc {vdd} pwl(0 0 50u {vdd})
veni eni 0 dc 0 pwl(0 0 100u 0 100.1u {vdd})
venb enb 0 dc 0 pwl(0 0 50u {vdd} 100u {vdd} 100.1u 0)
vwake wake 0 0
vtm tm 0 0
vlvla lvla_src 0 0.40
rlvla lvla_src lvla 500
vin inbias 0 50m
rinp inbias inp 1k
rinn inbias inn 1k

* bench reference: a PMOS mirror from its own supply
vddref vddref 0 dc {vdd} pwl(0 0 50u {vdd})
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xbias vdd 0 ibias eni enb vbn vbp vcmref ready bias

* the node with every block that hangs on it in normal mode
xgmi vdd 0 inp inn outp outn vcmc tm lvla vbp vbn gm_input
xgmf vdd 0 outp outn vcmc tm lvla vbp vbn gm_feedback
xcmfb vdd 0 outp outn vcmref vcmc tm vbp vbn cmfb
xcmult vdd 0 outp outn vbp vbn wake eni enb cmult
cwoutp outp 0 30f
cwoutn outn 0 30f

* The node impedance at 100 Hz is 1/(Gm2 + j*w*Ceq), about 5.6 Mohm, so 17.8 nA
* gives 100 mV peak. The post script prints the amplitude it found.
isig outn outp dc 0 sin(0 17.8n 100)

* Power-down leaves many nodes held only by leakage, and the transient stalls at ss_1v08_0c
* after the enable edge unless every node has a path of 1e15 ohm (1 fA per volt) to ground.
.option rshunt=1e15

.control
save v(outp) v(outn)
tran 10u 60m 0 20u
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt vd
.endc
.end
