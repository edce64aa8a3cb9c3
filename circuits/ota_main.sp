* Main folded-cascode stage, PMOS input, NMOS folding sinks
.subckt ota_main inp inn outp outn fold_p fold_n src_p src_n gn_p gn_n gp_p gp_n cm_gate vbn vbp vbpc vdd vss

* tail and input pair
Xtail tail_c vbp vdd vdd sg13_lv_pmos w=420u l=0.5u ng=42 as=64.96p ad=60.90p ps=461.0u pd=432.2u  $ 0.7 mA from the vbp density
* the cascode holds the tail source at the replica Vsd, so the tail tracks the sinks
Xtail_cas tail vbpc tail_c vdd sg13_lv_pmos w=840u l=0.25u ng=84 as=125.86p ad=121.80p ps=893.2u pd=864.4u  $ 35 x the vbpc diode
Xin_p fold_n inp tail vdd sg13_lv_pmos w=360u l=0.2u ng=72 as=53.65p ad=52.2p ps=391.5u pd=380.9u  $ 72 um2 of gate, flicker at ss_hot sets the area
Xin_n fold_p inn tail vdd sg13_lv_pmos w=360u l=0.2u ng=72 as=53.65p ad=52.2p ps=391.5u pd=380.9u  $ matched to in_p

* folding sinks, 1.2 x tail
Xsink_p fold_p vbn vss vss sg13_lv_nmos w=420u l=1u ng=84 as=62.93p ad=60.90p ps=459.2u pd=444.4u  $ 0.84 mA, long channel for flicker
Xsink_n fold_n vbn vss vss sg13_lv_nmos w=420u l=1u ng=84 as=62.93p ad=60.90p ps=459.2u pd=444.4u  $ 0.84 mA, long channel for flicker

* boosted NMOS cascodes
Xcasn_p outp gn_p fold_p vss sg13_lv_nmos w=110u l=0.15u ng=22 as=17.94p ad=15.95p ps=130.9u pd=116.4u  $ short channel keeps the folding pole high
Xcasn_n outn gn_n fold_n vss sg13_lv_nmos w=110u l=0.15u ng=22 as=17.94p ad=15.95p ps=130.9u pd=116.4u  $ short channel keeps the folding pole high

* boosted PMOS cascodes
Xcasp_p outp gp_p src_p vdd sg13_lv_pmos w=170u l=0.15u ng=34 as=26.70p ad=24.65p ps=194.8u pd=179.9u  $ 0.49 mA at low Vsd
Xcasp_n outn gp_n src_n vdd sg13_lv_pmos w=170u l=0.15u ng=34 as=26.70p ad=24.65p ps=194.8u pd=179.9u  $ 0.49 mA at low Vsd

* PMOS sources, fixed part and common-mode part
* The steered share is about half of each branch, which keeps the common-mode
* loop's second pole (gm of src_cm over the output load) high.
Xsrc_fix_p src_p vbp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=35 as=21.92p ad=20.30p ps=158.9u pd=150.2u  $ 0.24 mA, the rest of the branch
Xsrc_fix_n src_n vbp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=35 as=21.92p ad=20.30p ps=158.9u pd=150.2u  $ 0.24 mA, the rest of the branch
Xsrc_cm_p src_p cm_gate vdd vdd sg13_lv_pmos w=102u l=0.25u ng=34 as=16.02p ad=14.79p ps=128.4u pd=118.7u  $ 25 x the CMFB diode, about 250 uA
Xsrc_cm_n src_n cm_gate vdd vdd sg13_lv_pmos w=102u l=0.25u ng=34 as=16.02p ad=14.79p ps=128.4u pd=118.7u  $ 25 x the CMFB diode, about 250 uA

.ends ota_main
