* cmfb_whole: output common-mode loop gain in the whole circuit, loop broken at VCMC

* The loop runs from the CMFB output through the load gates of both transconductors, the
* output node with the multiplier, inject and comparator on it, and back through the CMFB
* sense. The subcircuit below is circuits/tidmul.sp with VCMC split into the CMFB output
* (VCMCDRV) and the load gates (VCMC), the probe between them; tests/test_cmfb_whole.py
* holds every other line equal to tidmul's. Names inside match tidmul's, so the starting
* guess applies.
.include ../circuits/cmult.sp

.subckt tidmul_cmbreak VDD VSS INP INN OUTP OUTN IBIAS EN TM CLK SDO LVLA LVLB
+ VDDL RSTN CMP INJ_UP INJ_DN LVLSEL SDOL CMPEN

* control and bias
xwake VDD VSS EN TM READY VBN ENI ENB WAKE VDDL RSTN wake
xbias VDD VSS IBIAS ENI ENB VBN VBP VCMREF READY bias

* filter core
xgmi VDD VSS INP INN OUTP OUTN VCMC TM LVLA VBP VBN gm_input
xgmf VDD VSS OUTP OUTN VCMC TM LVLA VBP VBN gm_feedback
xcmfb VDD VSS OUTP OUTN VCMREF VCMCDRV TM VBP VBN cmfb
xcmult VDD VSS OUTP OUTN VBP VBN WAKE ENI ENB cmult

* test mode
xinject VDD VSS TM RSTN INJ_UP INJ_DN SDOL SDO OUTP OUTN LVLA VBP VBN inject
xcomp VDD VSS CLK CMPEN OUTP LVLA LVLB LVLSEL RSTN CMP comparator

* wire load estimates
* OUTP and OUTN run to five blocks, about 300 um each at 0.1 fF/um on Metal2
cwoutp OUTP VSS 30f
cwoutn OUTN VSS 30f
cwout OUTP OUTN 5f
* bias lines run across the core, about 400 um each
cwvbn VBN VSS 40f
cwvbp VBP VDD 40f
cwvcmc VCMC VSS 20f
cwlvla LVLA VSS 30f
* the logic's synchroniser input and its wire; without it CMP was a bare inverter output, and at
* the first time step of a clock edge Newton now and then put it at the other rail for 3 ns
cwcmp CMP VSS 5f

* Tian probe: voltage in series from the CMFB output to the load gates, current into VCMC
vprobe VCMC VCMCDRV dc 0 ac 1
iprobe VSS VCMC dc 0 ac 0
.ends tidmul_cmbreak

* supplies and pins; EN high, TM low, CLK idle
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

* zero differential input at the shunt's 50 mV common mode, 1 kohm and 2 pF a pin
vinp inpsrc 0 0.05
vinn innsrc 0 0.05
rinp inpsrc inp 1k
rinn innsrc inn 1k
cinp inp 0 2p
cinn inn 0 2p

xdut vdd 0 inp inn outp outn ibias en tm clk sdo lvla lvlb
+ vddl rstn cmp injup injdn lvlsel sdol cmpen tidmul_cmbreak

* next stage on each output
coutp outp 0 1p
coutn outn 0 1p

* the test logic is unpowered in normal mode: its outputs rest low
rinjup injup 0 1meg
rinjdn injdn 0 1meg
rlvlsel lvlsel 0 1meg
rsdol sdol 0 1meg
rcmpen cmpen 0 1meg

* as in the filter bench: the multiplier's pseudo-resistor bias needs gmin under its pA
.option gmin=1e-15

* Newton starts at the working point (meas/op_guess.py)
.include $ROOT/benches/op_guess.inc

.control
save v(outp) v(outn) v(xdut.vcmc) v(xdut.wake) i(v.xdut.vprobe)
op
let vcm_v = (v(outp) + v(outn))/2
let vnode_mv = 1000*(v(outp) - v(outn))
let wake_v = v(xdut.wake)
echo "vcm_v = $&vcm_v"
echo "vnode_mv = $&vnode_mv"
echo "wake_v = $&wake_v"
* a margin read on a dead state is not the loop's; the working point holds 0.45 V
if vcm_v < 0.40 or vcm_v > 0.50
  echo "cmfb_whole: operating point off the working state"
  quit 1
end

* voltage run, then current run (Middlebrook's double injection, Tian's form)
ac dec 20 1 100meg
let vx1 = v(xdut.vcmc)
let ip1 = i(v.xdut.vprobe)
alter @v.xdut.vprobe[acmag]=0
alter @i.xdut.iprobe[acmag]=1
ac dec 20 1 100meg
let vx2 = v(xdut.vcmc)
let ip2 = i(v.xdut.vprobe)
let tloop = -1/(1 - 1/(2*(ac1.ip1*vx2 - ac1.vx1*ip2) + ac1.vx1 + ip2))
let tmag = mag(tloop)
let tdeg = 180/pi*cph(tloop)
let g1hz = tmag[0]
echo "loop_gain_1hz = $&g1hz"

let ugf_hz = 0
let tdeg_ugf = 0
meas ac ugf_hz when tmag=1 fall=1
meas ac tdeg_ugf find tdeg when tmag=1 fall=1
if ugf_hz > 0
  let pm_deg = 180 + tdeg_ugf
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm_deg"
else
  echo "cmfb_whole: loop gain never crosses unity"
  quit 1
end
.endc

.end
