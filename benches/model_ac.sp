* model_ac: differential impedance of the multiplier model
* meas.model_cmd puts the fitted parameters and the compiled model in front of this body

n1 p 0 cmult_fit
.model cmult_fit cmult cb={cb} k={k} k_ac={k_ac} corner={corner} esr={esr} plr={plr}
iin 0 p dc 0 ac 1

.control
pre_osdi $OSDI
op
ac dec 20 0.1 100k
let zre = real(v(p))
let zim = imag(v(p))
set wr_singlescale
set wr_vecnames
wrdata $OUTPUT zre zim
.endc
.end
