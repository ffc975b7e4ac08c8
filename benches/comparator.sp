* comparator: decision threshold and hysteresis at LVLA and LVLB, clocked at 2 MHz

.include ../circuits/comparator.sp

vdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 1u 0 1.01u {vdd})

* tester clock through 50 ohm and the pad, as in the self-test bench
vclk clk_src 0 pulse(0 {vdd} 2u 3n 3n 247n 500n)
rclk clk_src clk 50
vpad pad_return 0 {2*vdd}
cclk clk pad_return 2p

vlvla lvla_src 0 0.40
rlvla lvla_src lvla 500
clvla lvla 0 10p
vlvlb lvlb_src 0 0.50
rlvlb lvlb_src lvlb 500
clvlb lvlb 0 10p
vsel lvlsel 0 0
vcmpen cmpen 0 {vdd}

* OUTP sweeps 5 mV either side of the level and back at 0.2 mV/us, 0.1 mV a clock
vin outp_src 0 pwl(0 0.395 2u 0.395 52u 0.405 102u 0.395)
rin outp_src outp 500
cin outp 0 10p

xcomp vdd 0 clk cmpen outp lvla lvlb lvlsel rstn cmp comparator
* logic input and wire
ccmp cmp 0 5f

* At the project's reltol of 1e-4 the truncation error on XP and XR early in an evaluation is
* worth a few hundred uV at the input, so decisions within about 1 mV of the level came out
* 1, 0, 1, 0 whenever the step sequence changed. 1e-5 resolves them.
.option reltol=1e-5

.control
save v(outp) v(cmp) i(vdd)

* LVLA, then LVLB
* Each plot's vectors are gone once the next transient runs, so each level prints its own figures.
* Thresholds are against the level in mV, with exactly one rise and one fall of CMP each.
tran 0.5u 102u
let hi = v(cmp) gt 0.6
let count = length(hi)
let cmp_rises_a = mean(hi[1,count-1] * (1 - hi[0,count-2])) * (count - 1)
let cmp_falls_a = mean(hi[0,count-2] * (1 - hi[1,count-1])) * (count - 1)
meas tran t_up_a when v(cmp)=0.6 rise=1
meas tran t_down_a when v(cmp)=0.6 fall=1
meas tran v_up_a find v(outp) at=t_up_a
meas tran v_down_a find v(outp) at=t_down_a
meas tran supply_a avg i(vdd) from=2u to=102u
let threshold_up_a_mv = 1000 * (v_up_a - 0.40)
let threshold_down_a_mv = 1000 * (v_down_a - 0.40)
let hysteresis_a_mv = threshold_up_a_mv - threshold_down_a_mv
let supply_a_na = -1e9 * supply_a
echo "cmp_rises_a = $&cmp_rises_a"
echo "cmp_falls_a = $&cmp_falls_a"
echo "threshold_up_a_mv = $&threshold_up_a_mv"
echo "threshold_down_a_mv = $&threshold_down_a_mv"
echo "hysteresis_a_mv = $&hysteresis_a_mv"
echo "supply_a_na = $&supply_a_na"
set rises_a = "$&cmp_rises_a"
set falls_a = "$&cmp_falls_a"
set up_a = "$&threshold_up_a_mv"
set down_a = "$&threshold_down_a_mv"

alter vsel dc=1.2
alter @vin[pwl] = [ 0 0.495 2u 0.495 52u 0.505 102u 0.495 ]
tran 0.5u 102u
let hi = v(cmp) gt 0.6
let count = length(hi)
let cmp_rises_b = mean(hi[1,count-1] * (1 - hi[0,count-2])) * (count - 1)
let cmp_falls_b = mean(hi[0,count-2] * (1 - hi[1,count-1])) * (count - 1)
meas tran t_up_b when v(cmp)=0.6 rise=1
meas tran t_down_b when v(cmp)=0.6 fall=1
meas tran v_up_b find v(outp) at=t_up_b
meas tran v_down_b find v(outp) at=t_down_b
meas tran supply_b avg i(vdd) from=2u to=102u
let threshold_up_b_mv = 1000 * (v_up_b - 0.50)
let threshold_down_b_mv = 1000 * (v_down_b - 0.50)
let hysteresis_b_mv = threshold_up_b_mv - threshold_down_b_mv
let supply_b_na = -1e9 * supply_b
echo "cmp_rises_b = $&cmp_rises_b"
echo "cmp_falls_b = $&cmp_falls_b"
echo "threshold_up_b_mv = $&threshold_up_b_mv"
echo "threshold_down_b_mv = $&threshold_down_b_mv"
echo "hysteresis_b_mv = $&hysteresis_b_mv"
echo "supply_b_na = $&supply_b_na"

* the count sees the span between the two crossings of one direction, 1 mV of 100 mV being 1%
let span_error_pct = (threshold_up_b_mv - ($up_a) + threshold_down_b_mv - ($down_a))/2
let cmp_changes = ($rises_a) + ($falls_a) + cmp_rises_b + cmp_falls_b
echo "span_error_pct = $&span_error_pct"
echo "cmp_changes = $&cmp_changes"
.endc
.end
