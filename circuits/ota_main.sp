* Main folded-cascode stage, PMOS input, NMOS folding sinks
.subckt ota_main inp inn outp outn fold_p fold_n src_p src_n gn_p gn_n gp_p gp_n cm_gate vbn vbp vbpc vdd vss

* tail and input pair
Xtail tail_c vbp vdd vdd sg13_lv_pmos w=300u l=0.5u ng=30 as=46.4p ad=43.5p ps=329.3u pd=308.7u  $ 0.5 mA from the vbp density
* the cascode holds the tail source at the replica Vsd, so the tail tracks the sinks
Xtail_cas tail vbpc tail_c vdd sg13_lv_pmos w=600u l=0.25u ng=60 as=89.9p ad=87p ps=638u pd=617.4u  $ 25 x the vbpc diode
Xin_p fold_n inp tail vdd sg13_lv_pmos w=360u l=0.2u ng=72 as=53.65p ad=52.2p ps=391.5u pd=380.9u  $ 72 um2 of gate, flicker at ss_hot sets the area
Xin_n fold_p inn tail vdd sg13_lv_pmos w=360u l=0.2u ng=72 as=53.65p ad=52.2p ps=391.5u pd=380.9u  $ matched to in_p

* folding sinks, 1.2 x tail
Xsink_p fold_p vbn vss vss sg13_lv_nmos w=300u l=1u ng=60 as=44.95p ad=43.5p ps=328u pd=317.4u  $ 0.6 mA, long channel for flicker
Xsink_n fold_n vbn vss vss sg13_lv_nmos w=300u l=1u ng=60 as=44.95p ad=43.5p ps=328u pd=317.4u  $ 0.6 mA, long channel for flicker

* boosted NMOS cascodes
Xcasn_p outp gn_p fold_p vss sg13_lv_nmos w=80u l=0.15u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u  $ short channel keeps the folding pole high
Xcasn_n outn gn_n fold_n vss sg13_lv_nmos w=80u l=0.15u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u  $ short channel keeps the folding pole high

* boosted PMOS cascodes
Xcasp_p outp gp_p src_p vdd sg13_lv_pmos w=120u l=0.15u ng=24 as=18.85p ad=17.4p ps=137.5u pd=127u  $ 0.35 mA at low Vsd
Xcasp_n outn gp_n src_n vdd sg13_lv_pmos w=120u l=0.15u ng=24 as=18.85p ad=17.4p ps=137.5u pd=127u  $ 0.35 mA at low Vsd

* PMOS sources, fixed part and common-mode part
Xsrc_fix_p src_p vbp vdd vdd sg13_lv_pmos w=152u l=0.5u ng=38 as=23.2p ad=22.04p ps=171.6u pd=163u  $ 0.26 mA, three quarters of the branch
Xsrc_fix_n src_n vbp vdd vdd sg13_lv_pmos w=152u l=0.5u ng=38 as=23.2p ad=22.04p ps=171.6u pd=163u  $ 0.26 mA, three quarters of the branch
Xsrc_cm_p src_p cm_gate vdd vdd sg13_lv_pmos w=36u l=0.25u ng=12 as=6.09p ad=5.22p ps=46.06u pd=39.48u  $ 9 x the CMFB diode, about 90 uA
Xsrc_cm_n src_n cm_gate vdd vdd sg13_lv_pmos w=36u l=0.25u ng=12 as=6.09p ad=5.22p ps=46.06u pd=39.48u  $ 9 x the CMFB diode, about 90 uA

.ends ota_main
