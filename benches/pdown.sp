* pdown: supply current in power-down, logic on standard-cell transistors behind its header

.include ../circuits/tidmul.sp
.include ../build/logic/selftest_cells.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
ven en 0 0
vtm tm 0 0
vclk clk 0 0
vlvla lvla_src 0 0.40
rlvla lvla_src lvla 500
vlvlb lvlb_src 0 0.50
rlvlb lvlb_src lvlb 500
* tester cable on the level pins
clvla lvla 0 10p
clvlb lvlb 0 10p

* bench reference: a PMOS mirror from its own supply, so only its output is counted from VDD
* (with IBIAS opened it saturates and carries nothing)
vddref vddref 0 {vdd}
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* shunt carrying a light load, 1 mV across it at 50 mV common mode
vshp shp 0 50.5m
vshn shn 0 49.5m
rinp shp inp 1k
rinn shn inn 1k

xdut vdd 0 inp inn outp outn ibias en tm clk sdo lvla lvlb
+ vddl rstn cmp injup injdn lvlsel sdol cmpen tidmul
xlogic vddl 0 clk rstn tm cmp injup injdn lvlsel sdol cmpen selftest_cells
csdo sdo 0 10p


.control
save i(vdd) v(outp) v(outn) v(vddl)
tran 10u 3m
meas tran iavg avg i(vdd) from=2m to=3m
let current_na = -iavg*1e9
echo "current_na = $&current_na"
let vddl_end = v(vddl)[length(v(vddl))-1]
echo "vddl_off_v = $&vddl_end"
.endc
.end
