* clearsettle front-end wiring

* Analog track-and-hold. The sampler side (xp, xn) and the OTA inputs (amp_inn,
* amp_inp) are separate pins so the hold-loop bench can open the loop there;
* every other deck joins them (xp to amp_inn, xn to amp_inp).
.subckt track_hold vinp vinn outp outn vcm iref p1 p1_b p1e p1e_b p1r p1r_b p2 p2_b
+ xp xn amp_inn amp_inp vdd vss

xbias iref vcm vcmi vbn vbp vbnc vbpc vrefn vrefp vdd vss bias_gen

* input switches and sampling capacitors
xs1p vinp tpp p1 p1_b vdd vss bootstrap_switch
xs1n vinn tpn p1 p1_b vdd vss bootstrap_switch
xsam tpp tpn xp xn vcmi p1e vdd vss sampler

* S1 opens in the gap with S3 already open, and its gate charge pulls both
* bottom plates down (60 mV at ff_cold). Through Cs that starts a slow ring
* of the output common mode, still seen in slots 16 to 18. p1_b rises on the
* same edge and gives back about half of that charge. The held value does not
* see it, since the outputs drive tpp and tpn again in hold.
xkick_p tpp p1_b cap_cmim w=2.6u l=2.6u  $ 10.6 fF
xkick_n tpn p1_b cap_cmim w=2.6u l=2.6u  $ matched to kick_p

* flip-around and output reset
xs2p outp tpp p2 p2_b vdd vss bootstrap_switch
xs2n outn tpn p2 p2_b vdd vss bootstrap_switch
xs4 outp outn p1r p1r_b vdd vss bootstrap_switch

* OTA core with its five loop-break pairs joined
xota amp_inp amp_inn outp outn vcm vbn vbp vbnc vbpc vrefn vrefp
+ bn_p bn_n bn_p bn_n bp_p bp_n bp_p bp_n cm cm bncm bncm bpcm bpcm vdd vss ota_core

* estimated wire loads
cwtpp tpp vss 8f
cwtpn tpn vss 8f
cwxp xp vss 4f
cwxn xn vss 4f
cwoutp outp vss 15f
cwoutn outn vss 15f
cwvcmi vcmi vss 10f
.ends track_hold

* Whole front-end, clocked by the bench clock
.subckt frontend vinp vinn outp outn p2e p2e_b vcm clk rst_n iref vdd vss
xpg clk rst_n p1 p1_b p1e p1e_b p1r p1r_b p2 p2_b p2e p2e_b vdd vss phase_gen
xth vinp vinn outp outn vcm iref p1 p1_b p1e p1e_b p1r p1r_b p2 p2_b xp xn xp xn vdd vss track_hold

* estimated phase-line loads, from the generator to the switch gates
cwp1 p1 vss 20f
cwp1b p1_b vss 20f
cwp1e p1e vss 15f
cwp1eb p1e_b vss 15f
cwp1r p1r vss 15f
cwp1rb p1r_b vss 15f
cwp2 p2 vss 20f
cwp2b p2_b vss 20f
.ends frontend
