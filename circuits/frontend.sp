* clearsettle front-end: the phase generator and the track-and-hold

* Whole front-end, clocked by the bench clock
.subckt frontend vinp vinn outp outn p2e p2e_b vcm clk rst_n iref vdd vss
xpg clk rst_n p1 p1_b p1e p1e_b p1r p1r_b p2 p2_b p2e p2e_b vdd vss phase_gen
xth vinp vinn outp outn vcm iref p1 p1_b p1e p1e_b p1r p1r_b p2 p2_b xp xn xp xn vdd vss track_hold

* estimated phase-line loads, from the generator to the switch gates
cwp1 p1 vss 20f
cwp1b p1_b vss 20f
cwp1e p1e vss 15f
cwp1eb p1e_b vss 15f
cwp1r p1r vss 15f
cwp1rb p1r_b vss 15f
cwp2 p2 vss 20f
cwp2b p2_b vss 20f
.ends frontend
