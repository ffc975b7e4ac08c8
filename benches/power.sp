* power: active supply power at rest, test mode off, logic on standard-cell transistors

.include ../circuits/tidmul.sp
.include ../build/logic/selftest_cells.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The supply comes up with EN low and EN rises at 100 us, as in the wake bench: the operating
* point with EN high at full supply failed every stepping method and the transient fallback at
* tt, while the one at zero supply is trivial.
vdd vdd 0 dc {vdd} pwl(0 0 50u {vdd})
ven en 0 dc 0 pwl(0 0 100u 0 100.1u {vdd})
vtm tm 0 0
vclk clk 0 0
vlvla lvla_src 0 dc 0.40 pwl(0 0 50u 0.40)
rlvla lvla_src lvla 500
vlvlb lvlb_src 0 dc 0.50 pwl(0 0 50u 0.50)
rlvlb lvlb_src lvlb 500
* tester cable on the level pins
clvla lvla 0 10p
clvlb lvlb 0 10p

* bench reference: a PMOS mirror from its own supply, so only its output is counted from VDD
vddref vddref 0 dc {vdd} pwl(0 0 50u {vdd})
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* shunt carrying a light load, 5 mV across it at 50 mV common mode, as in the wake and startup
* benches
vshp shp 0 52.5m
vshn shn 0 47.5m
rinp shp inp 1k
rinn shn inn 1k

xdut vdd 0 inp inn outp outn ibias en tm clk sdo lvla lvlb
+ vddl rstn cmp injup injdn lvlsel sdol cmpen tidmul
xlogic vddl 0 clk rstn tm cmp injup injdn lvlsel sdol cmpen selftest_cells
csdo sdo 0 10p

* The unpowered logic leaves hundreds of nodes held only by leakage, and the transient stalls
* where the WAKE timer flips unless every node has a path of 1e15 ohm (1 fA per volt) to ground.
.option rshunt=1e15
* 1 fS, because 1 pS across the pseudo-resistor bias junctions would carry more than their pA
.option gmin=1e-15

* WAKE releases the presets about 650 us after EN at tt (wake bench), so the window from
* 1.2 to 1.4 ms holds the active state. The step is held to 0.2 us: the kit's OSDI models have
* no voltage limiting, and with 0.5 us steps the power-up transients ran away to NaN
* (doc/design_notes/wake-startup.md).

.control
save i(vdd) v(vdd) v(outp) v(outn) v(vddl) v(xdut.wake)
tran 10u 1.4m 0 0.2u
meas tran iavg avg i(vdd) from=1.2m to=1.4m
meas tran vsup avg v(vdd) from=1.2m to=1.4m
meas tran wake_min min v(xdut.wake) from=1.2m to=1.4m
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
