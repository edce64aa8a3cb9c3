* Booster for the PMOS cascodes, NMOS-input folded cascode with its own common-mode loop
.subckt booster_p in_p in_n out_p out_n cm_drv cm_gate vref vbn vbp vbpc vdd vss cc_boost_p=50f

* input pair
Xtail tail vbn vss vss sg13_lv_nmos w=40u l=1u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u  $ 80 uA
Xin_p fold_p in_p tail vss sg13_lv_nmos w=28u l=0.26u ng=4 as=5.6p ad=4.2p ps=41.6u pd=31.2u  $ twice the minimum L for output resistance on the folding node
Xin_n fold_n in_n tail vss sg13_lv_nmos w=28u l=0.26u ng=4 as=5.6p ad=4.2p ps=41.6u pd=31.2u  $ matched to in_p

* folding sources and cascodes
Xsrc_p fold_p vbp vdd vdd sg13_lv_pmos w=36u l=0.5u ng=6 as=6.96p ad=5.22p ps=50.32u pd=37.74u  $ 60 uA at the source density
Xsrc_n fold_n vbp vdd vdd sg13_lv_pmos w=36u l=0.5u ng=6 as=6.96p ad=5.22p ps=50.32u pd=37.74u  $ 60 uA at the source density
Xcas_p out_p fcas_g fold_p vdd sg13_lv_pmos w=24u l=0.25u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ 20 uA, short to keep the folding pole
Xcas_n out_n fcas_g fold_n vdd sg13_lv_pmos w=24u l=0.25u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ 20 uA, short to keep the folding pole

* cascode gate with the sources out of triode
Xfb_sink fcas_g vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u  $ 10 uA
Xfb_cas fcas_g fcas_g fb_x vdd sg13_lv_pmos w=12u l=0.25u ng=2 as=2.61p ad=2.61p ps=18.87u pd=18.87u  $ the cas_p density
Xfb_top fb_x fcas_g vdd vdd sg13_lv_pmos w=2.4u l=1u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u  $ sets the source Vsd

* cascoded loads under common-mode control, wide for a low vdsat
Xload_p load_dp cm_gate vss vss sg13_lv_nmos w=20u l=0.5u ng=8 as=2.9p ad=2.18p ps=34.28u pd=23.44u  $ near moderate inversion
Xload_n load_dn cm_gate vss vss sg13_lv_nmos w=20u l=0.5u ng=8 as=2.9p ad=2.18p ps=34.28u pd=23.44u  $ matched to load_p
Xlcas_p out_p lcas_g load_dp vss sg13_lv_nmos w=32u l=1u ng=4 as=5.792p ad=4.64p ps=52.64u pd=34.32u  $ the density of lb_cas
Xlcas_n out_n lcas_g load_dn vss sg13_lv_nmos w=32u l=1u ng=4 as=5.792p ad=4.64p ps=52.64u pd=34.32u  $ matched to lcas_p

* load cascode gate: lb_bottom runs in triode under the shared gate and sets the load Vds
Xlb_src lcas_g vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ 10 uA
Xlb_cas lcas_g lcas_g lb_x vss sg13_lv_nmos w=16u l=1u ng=2 as=2.32p ad=2.32p ps=36.64u pd=36.64u  $ near the lcas density
Xlb_bottom lb_x lcas_g vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u  $ sets the load Vds

* compensation
Xcc_p out_p vss cap_cmim w={sqrt(cc_boost_p/1.5e-3)} l={sqrt(cc_boost_p/1.5e-3)}  $ sized by the parameter
Xcc_n out_n vss cap_cmim w={sqrt(cc_boost_p/1.5e-3)} l={sqrt(cc_boost_p/1.5e-3)}  $ sized by the parameter

* common-mode sense of the inputs against vref
Xcm_tail cm_tail vbn vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ 20 uA
Xcm_in_p vdd in_p cm_tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u  $ 5 uA, weak inversion for sensing gain
Xcm_in_n vdd in_n cm_tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u  $ matched to cm_in_p
Xcm_ref cm_fold vref cm_tail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u  $ 2 x cm_in_p
* folded, since a diode load under inputs near vdd leaves the pair no Vds
Xcm_src cm_fold vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u  $ 20 uA
Xcm_cas cm_drv vbpc cm_fold vdd sg13_lv_pmos w=24u l=0.25u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ cascode of cm_src
Xcm_load cm_drv cm_drv vss vss sg13_lv_nmos w=10u l=0.5u ng=4 as=2.9p ad=2.18p ps=29.64u pd=20.32u  $ 10 uA, half of load_p, since the fold sources carry 20 uA more than the pair

.ends booster_p
