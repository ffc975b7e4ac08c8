* cmult_ramp: test-mode ramps with 2 nA through Cb, K and the smallest output current

* supply, reference and controls
vdd vdd 0 {vdd}
veni eni 0 {vdd}
venb enb 0 0
* the preset is held for 400 us as after a wake-up, because the operating point
* leaves the coupling capacitors with the charge of its own path
vwake wake 0 pwl(0 {vdd} 400u {vdd} 401u 0)

* bench reference: a PMOS mirror from its own supply
vddref vddref 0 {vdd}
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xbias vdd 0 ibias eni enb vbn vbp vcmref ready bias

* multiplier leaves wired here so the sampled output currents can be probed
xcn outp outn cap_cmim w=163u l=163u
xcore vdd 0 outp outn xa xb caa cab vg1a vg1b daa dab sna snb sc soa sob vtr vcn vcp vbn cmult_core
xfeed vdd 0 caa cab daa dab vg1a vg1b vbp vbn vfn cmult_feed
xktune vdd 0 vk vpr prb vtr vcn vcp vbp vbn wake eni enb cmult_ktune
xoutput vdd 0 outp outn erra errb soap sobp vcn wake eni enb cmult_output
xerramp vdd 0 sna snb soa sob erra errb vk vpr prb wake vbp enb cmult_erramp
xadapt vdd 0 vg1a vg1b sc caa cab vfn vtr vbp vbn eni enb cmult_adapt
vsoa soap soa 0
vsob sobp sob 0

* test mode: OUTN clamped, OUTP held until the ramp starts
cnp outp 0 2p
cnn outn 0 2p
vlvla lvla 0 0.45
rclamp outn lvla 500
vhold hold 0 pwl(0 1 500u 1 500.1u 0)
shold outp lvla hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* test current into OUTP, 1 us edges; 200 nA puts about 2 nA through Cb
itest 0 outp dc 0 pwl(0 0 500u 0 501u 200n)

* the pseudo-resistors conduct about 10 pS, so the default gmin of 1 pS would load the QFG nodes
.option gmin=1e-15

.control
save v(outp) v(xa) v(xb) i(vsoa) i(vsob)


* ramps at 2 nA and 0.2 nA through Cb, both signs

alter @itest[pwl] = [ 0 0 500u 0 501u 200e-9 ]
tran 0.5u 580u
let vnode = v(outp)
let vcb = v(xa) - v(xb)
meas tran v30 find vnode at=520u
meas tran v80 find vnode at=570u
meas tran x30 find vcb at=520u
meas tran x80 find vcb at=570u
meas tran ia_min min i(vsoa) from=505u to=580u
meas tran ib_min min i(vsob) from=505u to=580u
let result = (v80 - v30)/50u
set slope_up = "$&result"
let result = 1e9*2p*(x80 - x30)/50u
set cb_up = "$&result"
let result = 1e9*0.8*min(ia_min, ib_min)
set floor_up = "$&result"
meas tran ia_idle find i(vsoa) at=499u
let result = 1e9*0.8*ia_idle
set idle = "$&result"

alter @itest[pwl] = [ 0 0 500u 0 501u -200e-9 ]
tran 0.5u 580u
let vnode = v(outp)
let vcb = v(xa) - v(xb)
meas tran v30 find vnode at=520u
meas tran v80 find vnode at=570u
meas tran x30 find vcb at=520u
meas tran x80 find vcb at=570u
meas tran ia_min min i(vsoa) from=505u to=580u
meas tran ib_min min i(vsob) from=505u to=580u
let result = (v80 - v30)/50u
set slope_down = "$&result"
let result = 1e9*2p*(x80 - x30)/50u
set cb_down = "$&result"
let result = 1e9*0.8*min(ia_min, ib_min)
set floor_down = "$&result"

alter @itest[pwl] = [ 0 0 500u 0 501u 20e-9 ]
tran 0.5u 580u
let vnode = v(outp)
let vcb = v(xa) - v(xb)
meas tran v30 find vnode at=520u
meas tran v80 find vnode at=570u
meas tran x30 find vcb at=520u
meas tran x80 find vcb at=570u
meas tran ia_min min i(vsoa) from=505u to=580u
meas tran ib_min min i(vsob) from=505u to=580u
let result = (v80 - v30)/50u
set slope_upsmall = "$&result"
let result = 1e9*2p*(x80 - x30)/50u
set cb_upsmall = "$&result"
let result = 1e9*0.8*min(ia_min, ib_min)
set floor_upsmall = "$&result"

alter @itest[pwl] = [ 0 0 500u 0 501u -20e-9 ]
tran 0.5u 580u
let vnode = v(outp)
let vcb = v(xa) - v(xb)
meas tran v30 find vnode at=520u
meas tran v80 find vnode at=570u
meas tran x30 find vcb at=520u
meas tran x80 find vcb at=570u
meas tran ia_min min i(vsoa) from=505u to=580u
meas tran ib_min min i(vsob) from=505u to=580u
let result = (v80 - v30)/50u
set slope_downsmall = "$&result"
let result = 1e9*2p*(x80 - x30)/50u
set cb_downsmall = "$&result"
let result = 1e9*0.8*min(ia_min, ib_min)
set floor_downsmall = "$&result"

* a constant current at OUTP (idle mismatch, leakage) cancels between the two signs
let ceq_large = 400e-9/($slope_up - $slope_down)
let ceq_small = 40e-9/($slope_upsmall - $slope_downsmall)
let ceq_up_pf = 1e12*200e-9/$slope_up
let ceq_down_pf = -1e12*200e-9/$slope_down
let ceq_large_pf = 1e12*ceq_large
let ceq_small_pf = 1e12*ceq_small
let cb_up_na = $cb_up
let cb_down_na = $cb_down
let k_error_pct = 100*(ceq_large/ceq_small - 1)
let out_min_na = min($floor_up, $floor_down)
echo "ceq_up_pf = $&ceq_up_pf"
echo "ceq_down_pf = $&ceq_down_pf"
echo "cb_up_na = $&cb_up_na"
echo "cb_down_na = $&cb_down_na"
echo "ceq_large_pf = $&ceq_large_pf"
echo "ceq_small_pf = $&ceq_small_pf"
echo "k_error_pct = $&k_error_pct"
echo "out_min_na = $&out_min_na"
let idle_na = $idle
echo "idle_na = $&idle_na"
.endc
.end
