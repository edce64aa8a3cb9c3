* Bootstrapped NMOS switch after Abo and Gray, on while on is high

.subckt bootstrap_switch in out on on_b vdd vss

* main switch
* 7 um stays below 300 ohm at ss_cold over the whole output swing
Xsw in gate out vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.03p ad=1.015p ps=15.16u pd=7.58u

* boost capacitor, top plate on the gate side
* About 255 fF. The devices alone load gate and top with 24 to 36 fF as the channel charge rises with
* the signal. The drawn cell adds about 14 fF of wiring and 10 fF of well on top, and with 150 fF
* switch_ron reached 321 ohm at ss_cold and 346 ohm at ss_hot_bcs on the extraction.
Xboost top bottom cap_cmim w=13u l=13u

* precharge while off: top to vdd, bottom to vss
* Xpre has its well on top, so it stays off when top rises above vdd
Xpre top gate vdd top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Xbot is wide so the on_b edge does not kick the bottom plate far below vss
Xbot bottom on_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

* boosted path while on: top to gate, input to bottom
* Xpass has two fingers, so that the shared well stays short and gate takes only the middle drain
Xpass gate xg top top sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u
Xin in gate bottom vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* gate of Xpass
* Xkick pulls xg to the still-low bottom plate at turn-on and must beat Xpull. Two fingers of
* 1 um, with xg on the shared drain, bring the drawn switch's turn-on to 0.5 ns at ss_cold
Xpull xg gate top top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xkick xg on bottom vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u
* Xrel lifts xg at turn-off so Xpass opens early. Without it xg floated, was pushed to -0.3 V,
* and the gate discharge drained the top plate to 0.54 V with a 3 ns tail at ss_cold.
Xrel vdd on_b xg vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xxg xg gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* gate discharge into the on line
* Xtie keeps the gate pull-down below vdd. Its source follows on, so while on it sits at vdd and
* Xtie sees no more than the signal level from drain to source. A local inverter in its place
* overshot to vdd + 0.16 V on the fast on_b edge.
Xtie gate vdd on vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* n-well of Xpre, Xpass and Xpull on top, the kit's well diode at zero bias over the drawn
* well (build/layout/bootstrap_switch_nwell.txt), which neither the model nor the extraction has
Cnwell_top top vss 10.1f

.ends bootstrap_switch
