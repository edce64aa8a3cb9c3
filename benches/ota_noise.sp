ota_noise bench: input-referred noise density of ota_core at 1 MHz

* supply and reference
Vsupply vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg

Xbias iref vcm vcmi vbn vbp vbnc vbpc vrefn vrefp vdd 0 bias_gen
Xdut inp inn outp outn vcm vbn vbp vbnc vbpc vrefn vrefp
+ bn_p bn_n bn_p bn_n bp_p bp_n bp_p bp_n cm cm bncm bncm bpcm bpcm vdd 0 ota_core

* differential input about vcmi; the 50 ohm source resistors are noiseless so only the OTA is read
Vdiff diff 0 0 ac 1
Eplus srcp vcmi diff 0 0.5
Eminus srcn vcmi diff 0 -0.5
Rsrcp srcp inp 50 noisy=0
Rsrcn srcn inn 50 noisy=0

* next-stage load
Cloadp outp 0 1p
Cloadn outn 0 1p

.control

* The open-loop gain is high, so the input is first set to the offset to keep the outputs
* in their linear range for the small-signal run.
dc vdiff -40m 40m 40u
let vout = v(outp) - v(outn)
meas dc lo_coarse when vout=-0.3 cross=1
meas dc hi_coarse when vout=0.3 cross=1
let low = lo_coarse
let high = hi_coarse
if (lo_coarse > hi_coarse)
  let low = hi_coarse
  let high = lo_coarse
end
let step = (high - low) / 200
dc vdiff $&low $&high $&step
let vout = v(outp) - v(outn)
meas dc vin_zero when vout=0 cross=1
alter vdiff dc = $&vin_zero

noise v(outp,outn) vdiff lin 1 1meg 1meg
let vn_1mhz_nv = inoise_spectrum * 1e9
echo "vn_1mhz_nv = $&vn_1mhz_nv"
.endc

.end
