startup_latched bench: bias generator, OTA core and sampler in track, released from railed booster outputs

* supply and reference already up
Vsupply vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg

Xbias iref vcm vcmi vbn vbp vbnc vbpc vrefn vrefp vdd 0 bias_gen
Xdut xn xp outp outn vcm vbn vbp vbnc vbpc vrefn vrefp
+ bn_p bn_n bn_p bn_n bp_p bp_n bp_p bp_n cm cm bncm bncm bpcm bpcm vdd 0 ota_core

* sampler in track, as in the startup bench
Xsampler tpp tpn xp xn vcmi p1e 0 vdd 0 sampler
Rp1e vdd p1e 50
Rsrcp vcm tpp 100
Rsrcn vcm tpn 100
Cloadp outp 0 1p
Cloadn outn 0 1p
Rreset outp outn 300

* The operating point is found with every booster output held at the rail that
* turns its cascodes fully on, the latched state of a core that powered up
* wrongly, and the transient then lets go of them.
.ic v(bn_p)={vdd} v(bn_n)={vdd} v(bp_p)=0 v(bp_n)=0

.option klu
.tran 1n 5u
.control
save vbn vbp vbnc vbpc vrefn vrefp outp outn bn_p bn_n bp_p bp_n xdut.fold_p xdut.src_p
run
let outcm = (v(outp) + v(outn)) / 2
let latched_settle_us = 0
foreach node bn_p bn_n bp_p bp_n xdut.fold_p xdut.src_p outcm
  let wave = $node
  let final = wave[length(wave) - 1]
  let err = abs(wave / final - 1)
  meas tran last_exit when err=0.01 cross=last
  if last_exit > latched_settle_us
    let latched_settle_us = last_exit
  end
end
let latched_settle_us = latched_settle_us * 1e6
echo "latched_settle_us = $&latched_settle_us"

* the released core must land where a normal start-up lands
let fold_mv = 1000 * v(xdut.fold_p)[length(v(xdut.fold_p)) - 1]
let booster_n_v = v(bn_p)[length(v(bn_p)) - 1]
echo "latched_fold_mv = $&fold_mv"
echo "latched_booster_n_v = $&booster_n_v"
.endc

.end
