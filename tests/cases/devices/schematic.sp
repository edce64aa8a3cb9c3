* A small core in the shape of circuits/: a top cell built of two blocks, for
* the tests of scripts/devices.tcl
.subckt ota_core inp inn outp outn vbn vdd vss
Xmain inp inn outp outn vbn vdd vss ota_main
Xcmfb outp outn vdd vss cmfb
Xcout outp outn cap_cmim w=20u l=20u
.ends ota_core

.subckt ota_main inp inn outp outn vbn vdd vss
Xin_p outn inp tail vdd sg13_lv_pmos w=8u l=0.2u ng=4
Xin_n outp inn tail vdd sg13_lv_pmos w=8u l=0.2u ng=4
Xsink_p outp vbn vss vss sg13_lv_nmos w=4u l=1u ng=2
Xsink_n outn vbn vss vss sg13_lv_nmos w=4u l=1u ng=2
Xtail tail vss vdd vdd sg13_lv_pmos w=2u l=0.5u
.ends ota_main

.subckt cmfb outp outn vdd vss
Xm_out1 mid outp vdd vdd sg13_lv_pmos w=2u l=0.25u
Xm_out2 mid outp vdd vdd sg13_lv_pmos w=2u l=0.25u
Xr_set mid outn vss rhigh w=0.5u l=30u
.ends cmfb
