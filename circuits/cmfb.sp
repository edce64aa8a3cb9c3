* Output common-mode loop: level shifts, degenerated differential-difference pairs, mirror load
.subckt cmfb outp outn vcm cm_drv vbn vbp vbpc vdd vss

* shift current as V/R: the follower ls_follow holds the gate of ls_ref across
* ls_set, so the current is Vgs/R of a matched rhigh and the shift follows
* neither the resistor corner nor the resistor temperature coefficient
Xls_feed ls_d vbp vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ 2 uA at the vbp density
Xls_ref ls_d ls_g vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ long, for a steady Vgs
Xls_follow ls_m ls_d ls_g vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ follower that closes the loop
Xls_set ls_g vss vss rhigh w=0.5u l=165u  $ Vgs over this sets the shift current
Xls_dec ls_d vss cap_cmim w=10u l=10u  $ 150 fF, the dominant pole of the V/R loop
Xls_dio ls_m ls_m vdd vdd sg13_lv_pmos w=24u l=3u ng=2 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ mirror input, matched to the shifters

* level shifts; the bypass capacitors are large against the DDA gates, so the
* shifters' pole and zero nearly cancel in the common-mode loop
Xshift_src_p shift_p ls_m vdd vdd sg13_lv_pmos w=24u l=3u ng=2 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ moderate inversion, saturated at the top of the swing
Xshift_r_p shift_p outp vss rhigh w=0.5u l=61u  $ the shift resistor
Xshift_c_p shift_p outp cap_cmim w=23u l=23u  $ bypass, 0.8 pF
Xshift_src_n shift_n ls_m vdd vdd sg13_lv_pmos w=24u l=3u ng=2 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ matched to shift_src_p
Xshift_r_n shift_n outn vss rhigh w=0.5u l=61u  $ matched to shift_r_p
Xshift_c_n shift_n outn cap_cmim w=23u l=23u  $ bypass, 0.8 pF
Xshift_src_cm shift_cm ls_m vdd vdd sg13_lv_pmos w=24u l=3u ng=2 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ matched to shift_src_p
Xshift_r_cm shift_cm vcm vss rhigh w=0.5u l=61u  $ matched to shift_r_p
Xshift_c_cm shift_cm vcm cap_cmim w=23u l=23u  $ bypass, 0.8 pF

* pair a: outp against vcm
Xa_out vdd shift_p a_s1 vss sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ long channel for a low threshold
Xa_ref cm_drv shift_cm a_s2 vss sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ matched to a_out
Xa_deg a_s1 a_s2 vss rhigh w=0.5u l=30u  $ about 100 kOhm, linear over +-0.3 V
Xa_tail1 a_s1 vbn vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ 3 uA
Xa_tail2 a_s2 vbn vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ 3 uA

* pair b: outn against vcm
Xb_out vdd shift_n b_s1 vss sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ matched to a_out
Xb_ref cm_drv shift_cm b_s2 vss sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ matched to a_out
Xb_deg b_s1 b_s2 vss rhigh w=0.5u l=30u  $ matched to a_deg
Xb_tail1 b_s1 vbn vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ 3 uA
Xb_tail2 b_s2 vbn vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ 3 uA

* replica pair, both gates on shift_cm
* Its reference side sets the load of cm_drv, so the pairs balance where the outputs
* average to vcm, whatever the tail Vds, and cm_drv is a high-gain node.
Xr_out vdd shift_cm r_s1 vss sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ matched to a_out
Xr_ref r_d shift_cm r_s2 vss sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ matched to a_ref
Xr_deg r_s1 r_s2 vss rhigh w=0.5u l=30u  $ matched to a_deg
Xr_tail1 r_s1 vbn vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ matched to a_tail1
Xr_tail2 r_s2 vbn vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ matched to a_tail2

* mirror load, both sides held at the low Vsd of src_cm by vbpc cascodes
Xr_dio r_dd r_d vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ the src_cm density
Xr_cas r_d vbpc r_dd vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ the vbpc diode density
Xm_out1 m_dd r_d vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ matched to r_dio
Xm_out2 m_dd r_d vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ matched to r_dio
Xm_cas1 cm_drv vbpc m_dd vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ matched to r_cas
Xm_cas2 cm_drv vbpc m_dd vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ matched to r_cas

* Miller compensation. The pole at cm_drv then sets the loop bandwidth in track and hold
* alike, about 40 MHz, whatever the output load.
Xcc_p outp cm_drv cap_cmim w=6.6u l=6.6u  $ 65 fF; 45 fF left the track-phase loop 26 degrees at ff_cold on the drawn core, 90 fF slowed the hold-phase common mode
Xcc_n outn cm_drv cap_cmim w=6.6u l=6.6u  $ matched to cc_p

.ends cmfb
