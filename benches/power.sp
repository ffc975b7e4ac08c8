* power: active supply power at rest, test mode off, logic on standard-cell transistors

.include ../circuits/tidmul.sp
.include ../build/logic/selftest_cells.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
* Enabled from the start, because waking inside the transient stopped with timestep too small.
* The operating point converged by gmin stepping under signoff sim but fell back to the
* transient solver in one sign-off run (signoff/pending, power_operating_point).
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

* bench reference: a PMOS mirror from its own supply, so only its output is counted from VDD
vddref vddref 0 {vdd}
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* shunt carrying a light load, 5 mV across it at 50 mV common mode, as in the wake and startup
* benches; at tt their sweeps to this point converged in branch runs, and 1 mV fell back
vshp shp 0 52.5m
vshn shn 0 47.5m
rinp shp inp 1k
rinn shn inn 1k

xdut vdd 0 inp inn outp outn ibias en tm clk sdo lvla lvlb
+ vddl rstn cmp injup injdn lvlsel sdol tidmul
xlogic vddl 0 clk rstn tm cmp injup injdn lvlsel sdol selftest_cells
csdo sdo 0 10p

* The unpowered logic leaves hundreds of nodes held only by leakage, and the transient stalls
* where the WAKE timer flips unless every node has a path of 1e15 ohm (1 fA per volt) to ground
* and the step is held to 0.5 us.
.option rshunt=1e15
* 1 fS, because 1 pS across the pseudo-resistor bias junctions would carry more than their pA
.option gmin=1e-15

* The operating point already has WAKE low. The run ends at 0.34 ms because one sign-off run
* stopped with timestep too small at 0.37 ms (signoff/pending, power_up_transients); the
* average from 0.2 to 0.34 ms equals the one from 0.9 to 1.2 ms at tt (2.1345 uW both).

.control
save i(vdd) v(vdd) v(outp) v(outn) v(vddl) v(xdut.wake)
tran 10u 0.34m 0 0.5u
meas tran iavg avg i(vdd) from=0.2m to=0.34m
meas tran vsup avg v(vdd) from=0.2m to=0.34m
meas tran wake_min min v(xdut.wake) from=0.2m to=0.34m
let active_uw = -iavg*vsup*1e6
* With WAKE high the presets are closed, so the window does not hold the active state and no
* figure is printed.
if wake_min > vsup/2
  echo "power: WAKE is high in the averaging window, no active figure"
else
  echo "active_uw = $&active_uw"
end
let vddl_end = v(vddl)[length(v(vddl))-1]
echo "vddl_off_v = $&vddl_end"
echo "wake_in_window_v = $&wake_min"
.endc
.end
