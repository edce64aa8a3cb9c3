* Bias generator: low-Vds replicas, cascode gates, vcm and vcmi
.subckt bias_gen iref vcm vcmi vbn vbp vbnc vbpc vrefn vrefp vdd vss

* NMOS replica at the sink drain voltage; iref sets vbn
Xrep_n vrefn iref vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ the sink density, 2 uA/um
Xrep_n_cas iref vbnc vrefn vss sg13_lv_nmos w=10u l=0.25u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ matched to vbnc_diode
* vbn is the replica gate
Xvbn_link iref vbn vss rppd w=2u l=2u  $ gate line only, carries no current

* NMOS cascode gate: diode over a triode replica. vbnc_set shares the diode's
* gate and runs in triode, so the sink Vds it sets follows the device corner
* and not the resistor corner.
Xvbnc_src vbnc_c vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u  $ 20 uA
Xvbnc_src_cas vbnc vbpc vbnc_c vdd sg13_lv_pmos w=24u l=0.25u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ cascode of vbnc_src
Xvbnc_diode vbnc vbnc vbnc_r vss sg13_lv_nmos w=10u l=0.25u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ 20 uA, the cascode density
Xvbnc_set vbnc_r vbnc vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ sets the sink Vds

* PMOS replica at the source drain voltage
Xrep_p vrefp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u  $ the source density, 1.7 uA/um
Xrep_p_cas vbp vbpc vrefp vdd sg13_lv_pmos w=24u l=0.25u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ matched to vbpc_diode
Xrep_p_sink vbp_c vbn vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ 20 uA
Xrep_p_sink_cas vbp vbnc vbp_c vss sg13_lv_nmos w=10u l=0.25u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ cascode of rep_p_sink

* PMOS cascode gate: diode under a triode replica, as for vbnc
Xvbpc_sink vbpc_c vbn vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ 20 uA
Xvbpc_sink_cas vbpc vbnc vbpc_c vss sg13_lv_nmos w=10u l=0.25u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ cascode of vbpc_sink
Xvbpc_diode vbpc vbpc vbpc_r vdd sg13_lv_pmos w=24u l=0.25u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ 20 uA, the cascode density
Xvbpc_set vbpc_r vbpc vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=2.61p ad=1.74p ps=18.87u pd=12.58u  $ sets the source Vsd

* start-up
* With vbnc at ground and vbp at vdd no cascode conducts, so start_n pulls vbnc up
* until the PMOS replica draws current and start_sense lifts the start node. Two
* inverters square that node up, so start_n sees its gate at vdd, fully off, once
* the bias runs, whatever the level that start settles at.
Xstart_sense start vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ on once vbp has current
Xstart_r start vss vss rhigh w=0.5u l=140u  $ about 450 kOhm pull-down
Xstart_inv1_p start_b start vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ weak, the input sits mid-rail
Xstart_inv1_n start_b start vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ weak, the input sits mid-rail
Xstart_inv2_p start_g start_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ logic inverter
Xstart_inv2_n start_g start_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ logic inverter
Xstart_n vbnc start_g vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ weak injector

* vcm and vcmi divider
Xdiv1 vdd div3 vss rppd w=2u l=77u  $ 10 kOhm a segment
Xdiv2 div3 vcm vss rppd w=2u l=77u
Xdiv3 vcm vcmi vss rppd w=2u l=77u
Xdiv4 vcmi vss vss rppd w=2u l=77u
Xcm_dec vcm vss cap_cmim w=30u l=30u  $ 1.35 pF decoupling
Xcmi_dec vcmi vss cap_cmim w=30u l=30u  $ 1.35 pF decoupling

.ends bias_gen
