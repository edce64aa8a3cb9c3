* Output common-mode loop: level shifts and degenerated differential-difference pair
.subckt cmfb outp outn vcm cm_drv vbn vbp vbpc vdd vss

* level shifts, 1 uA into rhigh
Xshift_src_p shift_p vbp vdd vdd sg13_lv_pmos w=5.5u l=8u ng=1 as=1.595p ad=1.595p ps=11.58u pd=11.58u  $ long channel for output resistance
Xshift_r_p shift_p outp vss rhigh w=0.5u l=52u  $ about 170 kOhm
Xshift_c_p shift_p outp cap_cmim w=8u l=8u  $ bypass, 96 fF
Xshift_src_n shift_n vbp vdd vdd sg13_lv_pmos w=5.5u l=8u ng=1 as=1.595p ad=1.595p ps=11.58u pd=11.58u  $ long channel for output resistance
Xshift_r_n shift_n outn vss rhigh w=0.5u l=52u  $ about 170 kOhm
Xshift_c_n shift_n outn cap_cmim w=8u l=8u  $ bypass, 96 fF
Xshift_src_cm shift_cm vbp vdd vdd sg13_lv_pmos w=5.5u l=8u ng=1 as=1.595p ad=1.595p ps=11.58u pd=11.58u  $ long channel for output resistance
Xshift_r_cm shift_cm vcm vss rhigh w=0.5u l=52u  $ about 170 kOhm
Xshift_c_cm shift_cm vcm cap_cmim w=8u l=8u  $ bypass, 96 fF

* pair a: outp against vcm
Xa_out vdd shift_p a_s1 vss sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ long channel for a low threshold
Xa_ref cm_drv shift_cm a_s2 vss sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ matched to a_out
Xa_deg a_s1 a_s2 vss rhigh w=0.5u l=9u  $ degeneration, about 30 kOhm
Xa_tail1 a_s1 vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u  $ 10 uA
Xa_tail2 a_s2 vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u  $ 10 uA

* pair b: outn against vcm
Xb_out vdd shift_n b_s1 vss sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ matched to a_out
Xb_ref cm_drv shift_cm b_s2 vss sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ matched to a_out
Xb_deg b_s1 b_s2 vss rhigh w=0.5u l=9u  $ degeneration, about 30 kOhm
Xb_tail1 b_s1 vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u  $ 10 uA
Xb_tail2 b_s2 vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u  $ 10 uA

* Feed-forward capacitors put a zero under the diode pole. The track-phase load is only
* 0.15 pF, which otherwise leaves this loop near 20 degrees.
Xff_p outp cm_drv cap_cmim w=4u l=4u  $ 24 fF
Xff_n outn cm_drv cap_cmim w=4u l=4u  $ matched to Xff_p

* control diode
* The diode works at the Vsd of the sources it drives, through a cascode, and diode_fix
* takes about half of the pair current, which doubles the ratio to the sources.
Xdiode diode_d cm_drv vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ 10 uA, short channel keeps this pole high
Xdiode_fix diode_d vbp vdd vdd sg13_lv_pmos w=6.8u l=0.5u ng=1 as=1.972p ad=1.972p ps=14.18u pd=14.18u  $ 11 uA, near the DDA tail current at its own Vds
Xdiode_cas cm_drv vbpc diode_d vdd sg13_lv_pmos w=24u l=0.25u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ 20 uA at the vbpc diode density

.ends cmfb
