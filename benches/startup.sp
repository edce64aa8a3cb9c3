startup bench: bias generator, OTA core and sampler in track from a supply ramp

* supply and reference ramp up together from zero in 200 ns
Vsupply vdd 0 pwl(0 0 200n {vdd})
Iref vdd iref pwl(0 0 200n 20u)
Rref vdd iref 10meg

Xbias iref vcm vcmi vbn vbp vbnc vbpc vrefn vrefp vdd 0 bias_gen
Xdut xn xp outp outn vcm vbn vbp vbnc vbpc vrefn vrefp
+ bn_p bn_n bn_p bn_n bp_p bp_n bp_p bp_n cm cm bncm bncm bpcm bpcm vdd 0 ota_core

* sampler in track: p1e follows the supply, the input source sits at vcm
Xsampler tpp tpn xp xn vcmi p1e 0 vdd 0 sampler
Rp1e vdd p1e 50
Rsrcp vcm tpp 100
Rsrcn vcm tpn 100

* next-stage load, and 300 ohm in place of the output reset switch, which is on in track
Cloadp outp 0 1p
Cloadn outn 0 1p
Rreset outp outn 300

.option klu
.tran 1n 5u
.control
save vbn vbp vbnc vbpc vrefn vrefp vcm vcmi outp outn
save @n.xbias.xstart_n.nsg13_lv_pmos[ids] @n.xbias.xvbnc_src.nsg13_lv_pmos[ids]
run
let outcm = (v(outp) + v(outn)) / 2
let settle_us = 0
foreach node vbn vbp vbnc vbpc vrefn vrefp vcm vcmi outcm
  let wave = $node
  let final = wave[length(wave) - 1]
  let err = abs(wave / final - 1)
  meas tran last_exit when err=0.01 cross=last
  if last_exit > settle_us
    let settle_us = last_exit
  end
end
let settle_us = settle_us * 1e6
echo "settle_us = $&settle_us"

* start-up injector left on, against the vbnc branch it feeds, over the last 0.5 us
let inject_i = @n.xbias.xstart_n.nsg13_lv_pmos[ids]
let branch_i = @n.xbias.xvbnc_src.nsg13_lv_pmos[ids]
meas tran inject avg inject_i from=4.5u to=5u
meas tran branch avg branch_i from=4.5u to=5u
let start_inject_pct = 100 * abs(inject / branch)
echo "start_inject_pct = $&start_inject_pct"
.endc

.end
