* Bootstrapped NMOS switch after Abo and Gray, on while on is high

.subckt bootstrap_switch in out on on_b vdd vss

* main switch
* 7 um stays below 300 ohm at ss_cold over the whole output swing
Xsw in gate out vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.03p ad=1.015p ps=15.16u pd=7.58u

* boost capacitor, top plate on the gate side
* 150 fF, about 4x the gate load (Xsw, Xin, Xpre, Xpull, Xxg, Xtie and wiring). The load is
* 24 to 36 fF as the channel charge rises with the signal, which leaves 0.86 to 0.81 vdd of drive.
Xboost top bottom cap_cmim w=10u l=10u

* precharge while off: top to vdd, bottom to vss
* Xpre has its well on top, so it stays off when top rises above vdd
Xpre top gate vdd top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Xbot is wide so the on_b edge does not kick the bottom plate far below vss
Xbot bottom on_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

* boosted path while on: top to gate, input to bottom
Xpass gate xg top top sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xin in gate bottom vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* gate of Xpass
* Xkick pulls xg to the still-low bottom plate at turn-on and must beat Xpull, so it is twice as wide
Xpull xg gate top top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xkick xg on bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Xrel lifts xg at turn-off so Xpass opens early. Without it xg floated, was pushed to -0.3 V,
* and the gate discharge drained the top plate to 0.54 V with a 3 ns tail at ss_cold.
Xrel vdd on_b xg vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xxg xg gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* gate discharge into the on line
* Xtie keeps the gate pull-down below vdd. Its source follows on, so while on it sits at vdd and
* Xtie sees no more than the signal level from drain to source. A local inverter in its place
* overshot to vdd + 0.16 V on the fast on_b edge.
Xtie gate vdd on vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* estimated wire loads
Cwgate gate vss 3f
Cwtop top vss 2f
Cwbottom bottom vss 2f
* estimated bottom-plate parasitic of the MIM capacitor
Cplate bottom vss 5f

.ends bootstrap_switch
