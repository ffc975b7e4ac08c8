* offset: input-referred offset of the whole filter, inputs shorted at the shunt's common mode

.include ../circuits/tidmul.sp

* supplies and pins
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtm tm 0 0
vclk clk 0 0
vlvla lvla 0 0.40
vlvlb lvlb 0 0.50

* bench reference: a PMOS mirror from its own supply
vddref vddref 0 {vdd}
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* inputs at the ground offset of the shunt, with a differential source for the gain
vcm cm 0 40m
vdp inp cm dc 0
vdn inn cm dc 0

xdut vdd 0 inp inn outp outn ibias en tm clk sdo lvla lvlb
+ vddl rstn cmp injup injdn lvlsel sdol cmpen tidmul

rinjup injup 0 1meg
rinjdn injdn 0 1meg
rlvlsel lvlsel 0 1meg
rsdol sdol 0 1meg
rcmpen cmpen 0 1meg

.option gmin=1e-15

* Newton starts at the working point (meas/op_guess.py)
.include $ROOT/benches/op_guess.inc

* The gain comes from a +/-5 mV sweep around zero, so the offset reads in input volts.
.control
dc vdp -5m 5m 5m
let vout = v(outp) - v(outn)
let gain_dc = (vout[2] - vout[0]) / 10m
let offset_uv = -vout[1] / gain_dc * 1e6
echo "gain_dc = $&gain_dc"
echo "offset_uv = $&offset_uv"
let vcm_out_v = (v(outp)[1] + v(outn)[1]) / 2
echo "vcm_out_v = $&vcm_out_v"
.endc
.end
