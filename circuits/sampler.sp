* Sampling capacitors and bottom-plate switches S3

.subckt sampler tpp tpn xp xn vcmi p1e vdd vss

* sampling capacitors, 1.2 pF each, top plate on the OTA input side
Xcsp xp tpp cap_cmim w=28.3u l=28.3u
Xcsn xn tpn cap_cmim w=28.3u l=28.3u

* S3, opening sets the sampling instant
* 4 um keeps the track time constant near 1 ns at ss_cold (Vgs only 0.78 V at vcmi) and the
* injected charge near 2 fC a side. Both sides see the same vcmi, so the injection is common mode.
Xs3p xp p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
Xs3n xn p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

* estimated wire loads
Cwxp xp vss 5f
Cwxn xn vss 5f
Cwtpp tpp vss 5f
Cwtpn tpn vss 5f
* estimated bottom-plate parasitic of the MIM capacitors
Cplatep tpp vss 10f
Cplaten tpn vss 10f

.ends sampler
