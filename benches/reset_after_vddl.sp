* reset_after_vddl: TM raised while the logic supply is off, RSTN must wait for VDDL

.include ../circuits/tidmul.sp
.include ../build/logic/selftest_cells.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The supply comes up with EN low, EN rises at 100 us, TM only once the wake-up hold is long over.
vdd vdd 0 dc {vdd} pwl(0 0 50u {vdd})
ven en 0 dc 0 pwl(0 0 100u 0 100.1u {vdd})
vtm tm_src 0 dc 0 pwl(0 0 950u 0 950.1u {vdd})
rtm tm_src tm 500
vclk clk 0 0
* the tester's levels come up with the supply
vlvla lvla_src 0 dc 0.40 pwl(0 0 50u 0.40)
rlvla lvla_src lvla 500
vlvlb lvlb_src 0 dc 0.50 pwl(0 0 50u 0.50)
rlvlb lvlb_src lvlb 500
* tester cable on the level pins and TM
clvla lvla 0 10p
clvlb lvlb 0 10p
ctm tm 0 10p

* bench reference: a PMOS mirror from its own supply
vddref vddref 0 dc {vdd} pwl(0 0 50u {vdd})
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

* The unpowered logic leaves hundreds of nodes held only by leakage, and the transient stalls
* where the WAKE timer flips unless every node has a path of 1e15 ohm (1 fA per volt) to ground
* and the step is held to 0.2 us.
.option rshunt=1e15

.control
save v(tm) v(vddl) v(rstn) v(xdut.wake)
tran 0.2u 970u 0 0.2u
let vs = @vdd[dc]
let half = vs/2

* every measure starts from an impossible value, because a failed one keeps it; a level at
* ground can read a few microvolts below zero, so the test for -1 is against -0.5
let t_tm = -1
let t_rstn = -1
let t_vddl = -1
let vddl_at_rstn = -1
meas tran t_tm when v(tm)=half rise=1
meas tran t_rstn when v(rstn)=half rise=1
meas tran t_vddl when v(vddl)=0.9*vs rise=1
meas tran vddl_at_rstn find v(vddl) when v(rstn)=half rise=1
if t_tm < 0 or t_rstn < 0 or t_vddl < 0 or vddl_at_rstn < 0
  echo "reset_after_vddl: TM, RSTN or VDDL never rose"
  quit 1
end
let wake_at_tm = -1
meas tran wake_at_tm find v(xdut.wake) at=$&t_tm
if wake_at_tm < -0.5 or wake_at_tm > half
  echo "reset_after_vddl: WAKE still high when TM rose, the bench would not test VDDL"
  quit 1
end
let rstn_before = -1
meas tran rstn_before max v(rstn) from=0 to=$&t_vddl
if rstn_before < -0.5
  echo "reset_after_vddl: no RSTN level before VDDL was up"
  quit 1
end

let vddl_at_rstn_pct = 100*vddl_at_rstn/vs
let rstn_after_vddl_ns = (t_rstn - t_vddl)*1e9
let rstn_after_tm_ns = (t_rstn - t_tm)*1e9
let rstn_before_vddl_v = rstn_before
echo "vddl_at_rstn_pct = $&vddl_at_rstn_pct"
echo "rstn_after_vddl_ns = $&rstn_after_vddl_ns"
echo "rstn_after_tm_ns = $&rstn_after_tm_ns"
echo "rstn_before_vddl_v = $&rstn_before_vddl_v"
.endc
.end
