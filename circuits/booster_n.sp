* Booster for the NMOS cascodes, PMOS-input folded cascode with its own common-mode loop
.subckt booster_n in_p in_n out_p out_n cm_drv cm_gate vref vbn vbp vbnc vdd vss cc_boost_n=50f

* input pair
Xtail tail vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=8.7p ad=6.96p ps=62.9u pd=50.32u  $ 80 uA
Xin_p fold_p in_p tail vdd sg13_lv_pmos w=28u l=0.26u ng=4 as=5.6p ad=4.2p ps=41.6u pd=31.2u  $ twice the minimum L for output resistance on the folding node
Xin_n fold_n in_n tail vdd sg13_lv_pmos w=28u l=0.26u ng=4 as=5.6p ad=4.2p ps=41.6u pd=31.2u  $ matched to in_p

* folding sinks and cascodes
Xsink_p fold_p vbn vss vss sg13_lv_nmos w=30u l=1u ng=6 as=5.8p ad=4.35p ps=42.32u pd=31.74u  $ 60 uA at the sink density
Xsink_n fold_n vbn vss vss sg13_lv_nmos w=30u l=1u ng=6 as=5.8p ad=4.35p ps=42.32u pd=31.74u  $ 60 uA at the sink density
Xcas_p out_p vbnc fold_p vss sg13_lv_nmos w=10u l=0.25u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ 20 uA, the vbnc replica density
Xcas_n out_n vbnc fold_n vss sg13_lv_nmos w=10u l=0.25u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ 20 uA, the vbnc replica density

* cascoded loads under common-mode control, wide for a low vdsat
Xload_p load_dp cm_gate vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8 as=3.48p ad=2.616p ps=39.28u pd=27.2u  $ near moderate inversion
Xload_n load_dn cm_gate vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8 as=3.48p ad=2.616p ps=39.28u pd=27.2u  $ matched to load_p
Xlcas_p out_p lcas_g load_dp vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=4.344p ad=3.48p ps=40.64u pd=26.32u  $ the density of lb_cas
Xlcas_n out_n lcas_g load_dn vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=4.344p ad=3.48p ps=40.64u pd=26.32u  $ matched to lcas_p

* load cascode gate: lb_top runs in triode under the shared gate and sets the
* load Vsd, which then follows the device corner and the temperature
Xlb_sink lcas_g vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u  $ 10 uA
Xlb_cas lcas_g lcas_g lb_x vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=1.74p ad=1.74p ps=28.64u pd=28.64u  $ near the lcas density
Xlb_top lb_x lcas_g vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u  $ sets the load Vsd

* compensation
Xcc_p out_p vss cap_cmim w={sqrt(cc_boost_n/1.5e-3)} l={sqrt(cc_boost_n/1.5e-3)}  $ sized by the parameter
Xcc_n out_n vss cap_cmim w={sqrt(cc_boost_n/1.5e-3)} l={sqrt(cc_boost_n/1.5e-3)}  $ sized by the parameter

* common-mode sense of the inputs against vref
Xcm_tail cm_tail vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u  $ 20 uA, the vbnc replica density
Xcm_in_p vss in_p cm_tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u  $ 5 uA, weak inversion for sensing gain
Xcm_in_n vss in_n cm_tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u  $ matched to cm_in_p
Xcm_ref cm_fold vref cm_tail vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u  $ 2 x cm_in_p
* folded so that the sense pair keeps its Vds near the rail
Xcm_sink cm_fold vbn vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ 20 uA, the vbnc replica density
Xcm_cas cm_drv vbnc cm_fold vss sg13_lv_nmos w=10u l=0.25u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ cascode of cm_sink
Xcm_load cm_drv cm_drv vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.56p ad=3.48p ps=43.04u pd=28.72u  $ 10 uA, two thirds of load_p

.ends booster_n
