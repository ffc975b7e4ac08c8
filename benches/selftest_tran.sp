* selftest_tran: test mode on the whole circuit, the logic in Icarus through d_cosim

.include ../circuits/tidmul.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtm tm 0 dc 0 pwl(0 0 20u 0 20.005u {vdd})

* 2 MHz tester clock through 50 ohm and the pad, idle low until test mode
* Keep the pad capacitance. Without it the first time step of an edge now and then found the
* comparator's output latch in its other state for 2 ns, and the logic read that as a crossing.
* With 1 ns edges the transient at tt stopped with the timestep too small in the multiplier when
* the drain current switched on, and 3 ns edges ran through, so the edges stay at 3 ns.
* The pad capacitance returns to a bench rail at twice the supply instead of ground. A DC source
* is an AC ground, so the circuit is the same, but ngspice bounds each capacitor's truncation
* error against its own charge. Returned to ground, the pad held no charge with CLK low, and the
* 100 ps tail of every falling edge took about 25 steps of 25 ps.
vclk clk_src 0 pulse(0 {vdd} 25u 3n 3n 247n 500n)
rclk clk_src clk 50
vpad pad_return 0 {2*vdd}
cclk clk pad_return 2p

vlvla lvla_src 0 0.40
rlvla lvla_src lvla {rlvla}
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

* shunt carrying a light load, 1 mV across it at 50 mV common mode
vshp shp 0 50.5m
vshn shn 0 49.5m
rinp shp inp 1k
rinn shn inn 1k

xdut vdd 0 inp inn outp outn ibias en tm clk sdo lvla lvlb
+ vddl rstn cmp injup injdn lvlsel sdol cmpen tidmul
csdo sdo 0 10p

* test logic in Icarus, behind 5 ns bridges
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n)
.model selftest_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/selftest_cosim.vvp"]
aadc [clk rstn tm cmp] [d_clk d_rstn d_tm d_cmp] to_digital
alogic [d_cmp d_tm d_rstn d_clk] [d_cmpen d_sdol d_lvlsel d_injdn d_injup] selftest_logic
adac [d_injup d_injdn d_lvlsel d_sdol d_cmpen] [injup injdn lvlsel sdol cmpen] to_analog

* XSPICE cuts trtol to 1 as soon as an A device is present, which costs about a third more time
* per clock edge. 7 is the SPICE default, and the comparator's decisions agreed with trtol = 1 to
* within one clock.
.option xtrtol=7

* the pseudo-resistor bias runs pA through diode units, which a gmin of 1 pS would swamp
.option gmin=1e-15

.control
save v(clk) v(sdo) v(outp) v(outn) v(cmp) v(injup) v(injdn) v(lvlsel) v(xdut.xcomp.ref) v(cmpen)

* The run is bounded by simulated time and by a count of accepted time points, about two and a
* half times what a whole sequence needs. A run that stops on the count has no frame and fails.
set point_limit = 200000
stop after $point_limit
stop when v(sdo) > 0.5
* The step is held to 0.1 us. The kit's OSDI models have no voltage limiting, and with 0.5 us
* steps a Newton iterate ran away to NaN at 21.6 us at tt, just after TM rose; between clock
* edges the steps are shorter than this anyway.
tran 0.5u 700u 0 0.1u

* from the start bit, run out the frame
let sdo_last = v(sdo)[length(time) - 1]
if sdo_last > 0.5
  let frame_end = time[length(time) - 1] + 8u
  delete all
  stop after $point_limit
  stop when time > $&frame_end
  resume
end
let tran_points = length(time)
echo "tran_points = $&tran_points"
echo "tran_point_limit = $point_limit"

let clk = v(clk)
let sdo = v(sdo)
let outp = v(outp)
let injup = v(injup)
let injdn = v(injdn)
let lvlsel = v(lvlsel)
let cmp = v(cmp)
let cmpref = v(xdut.xcomp.ref)
let cmpen = v(cmpen)
set wr_singlescale
set wr_vecnames
wrdata selftest.txt clk sdo outp injup injdn lvlsel cmp cmpref cmpen
rusage all
.endc
.end
