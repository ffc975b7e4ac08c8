* cmult_loop: loop gain of the multiplied node (node, follower, Cb, shunt, output stage)

* supply, reference and controls
vsup vdd 0 {vdd}
veni eni 0 {vdd}
venb enb 0 0
vwake wake 0 0
vtm tm 0 0
vlvla lvlasrc 0 0.40
rlvla lvlasrc lvla 500
vinp inpsrc 0 0.05
rinp inpsrc inp 1k
rinn inpsrc inn 1k

* bench reference: a PMOS mirror from its own supply
vddref vddref 0 {vdd}
iref refd 0 100n
xmrefd refd refd vddref vddref sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ibias refd vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xbias vdd 0 ibias eni enb vbn vbp vcmref ready bias

* the node's real loads
xgm1 vdd 0 inp inn outp outn vcmc tm lvla vbp vbn gm_input
xgm2 vdd 0 outp outn vcmc tm lvla vbp vbn gm_feedback
xcmfb vdd 0 outp outn vcmref vcmc tm vbp vbn cmfb
cwoutp outp 0 30f
cwoutn outn 0 30f

* multiplier leaves wired here so the loop breaks at the follower gates
xcn outp outn cap_cmim w=163u l=163u
xcore vdd 0 gp gn xa xb caa cab vg1a vg1b daa dab sna snb sc soa sob vtr vcn vcp vbn cmult_core
xfeed vdd 0 caa cab daa dab vg1a vg1b vbp vbn vfn cmult_feed
xktune vdd 0 vk vpr prb vtr vcn vcp vbp vbn wake eni enb cmult_ktune
xoutput vdd 0 outp outn erra errb soa sob vcn wake eni enb cmult_output
xerramp vdd 0 sna snb soa sob erra errb vk vpr prb wake vbp enb cmult_erramp
xadapt vdd 0 vg1a vg1b sc caa cab vfn vtr vbp vbn eni enb cmult_adapt

* differential Tian probes, one a side, injected in antiphase
vprobep gp outp dc 0 ac 1
iprobep 0 gp dc 0 ac 0
vproben gn outn dc 0 ac 1 180
iproben 0 gn dc 0 ac 0


* the pseudo-resistors conduct about 10 pS, so the default gmin of 1 pS would load the QFG nodes
.option gmin=1e-15

.control
save v(gp) i(vprobep)
op
ac dec 20 10 100meg
let vx1 = v(gp)
let ip1 = i(vprobep)
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 20 10 100meg
let vx2 = v(gp)
let ip2 = i(vprobep)
let tloop = -1/(1 - 1/(2*(ac1.ip1*vx2 - ac1.vx1*ip2) + ac1.vx1 + ip2))
let tmag = mag(tloop)
let tdeg = 180/pi*cph(tloop)
let g10hz = tmag[0]
echo "loop_gain_10hz = $&g10hz"
let ugf_hz = 0
let tdeg_ugf = 0
meas ac ugf_hz when tmag=1 fall=last
meas ac tdeg_ugf find tdeg when tmag=1 fall=last
if ugf_hz > 0
  let pm_deg = 180 + tdeg_ugf
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm_deg"
else
  echo "cmult_loop: loop gain never crosses unity"
  quit 1
end
.endc
.end
