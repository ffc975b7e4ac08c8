* model_filter: step and Bode plot of the filter model at the tt fit
* run from the project root after `make model` has compiled build/models/tidmul.osdi

* multiplier fit of cmult_ac at tt
.param k=99.07 k_ac=43.84 corner=0.7311 esr=96.31k plr=2.931g

n1 inp inn outp outn tidmul_tt
.model tidmul_tt tidmul gm1=630n gm2=126n vcm=0.45 cb=2p k={k} k_ac={k_ac} corner={corner} esr={esr} plr={plr}

* 20 mV differential step at 50 mV common mode
vinp inp 0 dc 0.05 ac 0.5 pwl(0 0.05 1m 0.05 1.001m 0.06)
vinn inn 0 dc 0.05 ac -0.5 pwl(0 0.05 1m 0.05 1.001m 0.04)

.control
pre_osdi build/models/tidmul.osdi
set num_threads=1

ac dec 50 0.01 100k
let gain = mag(v(outp)-v(outn))
let gain_dc = gain[0]
meas ac fc_hz when gain=gain_dc/sqrt(2) fall=1
meas ac gain_1khz find gain at=1k
let gain_db = 20*log10(gain_dc)
echo "gain = $&gain_dc"
echo "gain_db = $&gain_db"
echo "fc_hz = $&fc_hz"
echo "gain_1khz = $&gain_1khz"

tran 10u 30m 0 10u
let vod = v(outp)-v(outn)
meas tran vod_final find vod at=30m
let v10 = 0.1*vod_final
let v90 = 0.9*vod_final
meas tran t10 when vod=v10 rise=1
meas tran t90 when vod=v90 rise=1
let rise_ms = 1000*(t90-t10)
let tau_ms = rise_ms/ln(9)
let step_gain = vod_final/0.02
let vod_final_mv = 1000*vod_final
echo "vod_final_mv = $&vod_final_mv"
echo "step_gain = $&step_gain"
echo "rise_ms = $&rise_ms"
echo "tau_ms = $&tau_ms"
.endc
.end
