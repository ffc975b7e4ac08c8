* cmfb_loop: output common-mode loop gain at VCMC (Tian probe) and output common mode

* supply, reference and controls
vsup vdd 0 {vdd}
veni eni 0 {vdd}
venb enb 0 0
vtm tm 0 0
vlvla lvlasrc 0 0.45
rlvla lvlasrc lvla 500

* bench reference: a PMOS mirror from its own supply
vddref vddref 0 {vdd}
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* shunt inputs, 50 mV common mode through the source resistance
vinp inpsrc 0 0.05
vinn innsrc 0 0.05
rinp inpsrc inp 1k
rinn innsrc inn 1k

xbias vdd 0 ibias eni enb vbn vbp vcmref ready bias
xgm1 vdd 0 inp inn outp outn vcmcin tm lvla vbp vbn gm_input
xgm2 vdd 0 outp outn vcmcin tm lvla vbp vbn gm_feedback
xcmfb vdd 0 outp outn vcmref vcmcdrv tm vbp vbn cmfb

* node load standing in for the multiplier, replaced by it once it is in
cdiff outp outn 200p
cnodep outp 0 1.5p
cnoden outn 0 1.5p

* Tian probe, loop broken between the CMFB output and the load gates
vprobe vcmcin vcmcdrv dc 0 ac 1
iprobe 0 vcmcin dc 0 ac 0

.control
save v(outp) v(outn) v(vcmcin) i(vprobe)
op
let vcm = (v(outp) + v(outn))/2
echo "vcm_v = $&vcm"

ac dec 20 1 100meg
let vx1 = v(vcmcin)
let ip1 = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
let vx2 = v(vcmcin)
let ip2 = i(vprobe)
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
  echo "cmfb_loop: loop gain never crosses unity"
  quit 1
end
.endc

.end
