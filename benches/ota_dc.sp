ota_dc bench: open-loop DC transfer of ota_core with its bias generator

* supply and reference
Vsupply vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg

* The bias generator's schematic comes with the deck, so that a configuration
* listing ota_core alone judges the drawn core.
.include circuits/bias_gen.sp
Xbias iref vcm vcmi vbn vbp vbnc vbpc vrefn vrefp vdd 0 bias_gen
Xdut inp inn outp outn vcm vbn vbp vbnc vbpc vrefn vrefp
+ bn_p bn_n bn_p bn_n bp_p bp_n bp_p bp_n cm cm bncm bncm bpcm bpcm vdd 0 ota_core

* differential input about vcmi, through 50 ohm per side
Vdiff diff 0 0
Eplus srcp vcmi diff 0 0.5
Eminus srcn vcmi diff 0 -0.5
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* next-stage load
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
save outp outn diff

* coarse sweep finds the transition wherever the offset puts it
dc vdiff -40m 40m 40u
let vout = v(outp) - v(outn)
meas dc lo_coarse when vout=-0.55 cross=1
meas dc hi_coarse when vout=0.55 cross=1
if (lo_coarse < hi_coarse)
  let low = lo_coarse - 80u
  let high = hi_coarse + 80u
else
  let low = hi_coarse - 80u
  let high = lo_coarse + 80u
end
let step = (high - low) / 400

* fine sweep over the transition
dc vdiff $&low $&high $&step
let vout = v(outp) - v(outn)
meas dc vin_neg when vout=-0.5 cross=1
meas dc vin_pos when vout=0.5 cross=1
meas dc vin_zero when vout=0 cross=1
let dc_gain_db = 20 * log10(1.0 / abs(vin_pos - vin_neg))
let offset_mv = 1000 * vin_zero
echo "dc_gain_db = $&dc_gain_db"
echo "offset_mv = $&offset_mv"
.endc

.end
