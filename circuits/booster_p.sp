* Booster for the PMOS cascodes, NMOS-input folded cascode with its own common-mode loop
.subckt booster_p in_p in_n out_p out_n cm_drv cm_gate vref vbn vbp vbpc vdd vss cc_boost_p=50f

* input pair
Xtail tail vbn vss vss sg13_lv_nmos w=40u l=1u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u  $ 80 uA
Xin_p fold_p in_p tail vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u  $ small gate on the main source node
Xin_n fold_n in_n tail vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u  $ matched to in_p

* folding sources and cascodes
Xsrc_p fold_p vbp vdd vdd sg13_lv_pmos w=36u l=0.5u ng=6 as=6.96p ad=5.22p ps=50.32u pd=37.74u  $ 60 uA at the source density
Xsrc_n fold_n vbp vdd vdd sg13_lv_pmos w=36u l=0.5u ng=6 as=6.96p ad=5.22p ps=50.32u pd=37.74u  $ 60 uA at the source density
Xcas_p out_p vbpc fold_p vdd sg13_lv_pmos w=24u l=0.25u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ 20 uA, the vbpc replica density
Xcas_n out_n vbpc fold_n vdd sg13_lv_pmos w=24u l=0.25u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ 20 uA, the vbpc replica density

* loads under common-mode control
Xload_p out_p cm_gate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ 1.5 x the sense diode
Xload_n out_n cm_gate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ 1.5 x the sense diode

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
Xcm_load cm_drv cm_drv vss vss sg13_lv_nmos w=7u l=1u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u  $ 10 uA, two thirds of load_p

.ends booster_p
