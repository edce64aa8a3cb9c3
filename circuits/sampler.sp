* Sampling capacitors and bottom-plate switches S3

.subckt sampler tpp tpn xp xn vcmi p1e p1_b vdd vss

* sampling capacitors, 1.2 pF each, top plate on the OTA input side
Xcsp xp tpp cap_cmim w=28.3u l=28.3u
Xcsn xn tpn cap_cmim w=28.3u l=28.3u

* S3, opening sets the sampling instant
* 4 um keeps the track time constant near 1 ns at ss_cold (Vgs only 0.78 V at vcmi) and the
* injected charge near 2 fC a side. Both sides see the same vcmi, so the injection is common mode.
Xs3p xp p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
Xs3n xn p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

* S1 opens in the gap with S3 already open, and its gate charge pulls both
* bottom plates down (60 mV at ff_cold). Through Cs that starts a slow ring
* of the output common mode, still seen in slots 16 to 18. p1_b rises on the
* same edge and gives back about half of that charge. The held value does not
* see it, since the outputs drive tpp and tpn again in hold.
Xkick_p tpp p1_b cap_cmim w=2.6u l=2.6u  $ 10.6 fF
Xkick_n tpn p1_b cap_cmim w=2.6u l=2.6u  $ matched to kick_p

.ends sampler
