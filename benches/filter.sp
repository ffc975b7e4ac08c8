* filter: full-scale step through the bench shunt, gain and corner frequency

.include ../circuits/tidmul.sp

* supplies and pins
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

* bench shunt: 10 mohm low-side, -2 A to +2 A load step, 40 mV ground offset
iload shp shn pwl(0 -2 1m -2 1.001m 2)
rshunt shp shn 10m
vgnd shn 0 40m
rkelvinp shp inp 1k
rkelvinn shn inn 1k
cfiltp inp 0 10p
cfiltn inn 0 10p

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
* in the multiplier's own benches. With 1 pS this operating point fails every stepping method.
.option gmin=1e-15

* Newton starts at the working point (meas/op_guess.py says why). The wake and startup benches
* take no guess, so they are where the circuit must find it on its own.
.include $ROOT/benches/op_guess.inc

.control
save v(inp) v(inn) v(outp) v(outn)
tran 5u 10m
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata filter.txt vin vout
meas tran outp_end find v(outp) at=10m
meas tran outn_end find v(outn) at=10m
let vcm_out_v = (outp_end + outn_end)/2
echo "vcm_out_v = $&vcm_out_v"
.endc
.end
