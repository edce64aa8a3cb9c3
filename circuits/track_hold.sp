* clearsettle track-and-hold

* Analog track-and-hold. The sampler side (xp, xn) and the OTA inputs (amp_inn,
* amp_inp) are separate pins so the hold-loop bench can open the loop there;
* every other deck joins them (xp to amp_inn, xn to amp_inp).
.subckt track_hold vinp vinn outp outn vcm iref p1 p1_b p1e p1e_b p1r p1r_b p2 p2_b
+ xp xn amp_inn amp_inp vdd vss

xbias iref vcm vcmi vbn vbp vbnc vbpc vrefn vrefp vdd vss bias_gen

* input switches and sampling capacitors
xs1p vinp tpp p1 p1_b vdd vss bootstrap_switch
xs1n vinn tpn p1 p1_b vdd vss bootstrap_switch
xsam tpp tpn xp xn vcmi p1e p1_b vdd vss sampler

* flip-around and output reset
xs2p outp tpp p2 p2_b vdd vss bootstrap_switch
xs2n outn tpn p2 p2_b vdd vss bootstrap_switch
xs4 outp outn p1r p1r_b vdd vss bootstrap_switch

* OTA core with its five loop-break pairs joined
xota amp_inp amp_inn outp outn vcm vbn vbp vbnc vbpc vrefn vrefp
+ bn_p bn_n bn_p bn_n bp_p bp_n bp_p bp_n cm cm bncm bncm bpcm bpcm vdd vss ota_core

.ends track_hold
