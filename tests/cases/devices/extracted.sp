* The small core of schematic.sp as a layout extraction gives it: flat,
* devices numbered, each finger its own device, the resistor drawn as a
* serpentine of three segments, a dummy on the rails, and wiring capacitance
.subckt ota_core inp inn outp outn vbn vdd vss
X0 xmain_tail inp outn vdd sg13_lv_pmos w=2u l=0.2u
X1 outn inp xmain_tail vdd sg13_lv_pmos w=2u l=0.2u
X2 xmain_tail inp outn vdd sg13_lv_pmos w=2u l=0.2u
X3 outn inp xmain_tail vdd sg13_lv_pmos w=2u l=0.2u
X4 outp inn xmain_tail vdd sg13_lv_pmos w=2u l=0.2u
X5 xmain_tail inn outp vdd sg13_lv_pmos w=4u l=0.2u
X6 outp inn xmain_tail vdd sg13_lv_pmos w=2u l=0.2u
X7 outp vbn vss vss sg13_lv_nmos w=2u l=1u
X8 vss vbn outp vss sg13_lv_nmos w=2u l=1u
X9 outn vbn vss vss sg13_lv_nmos w=4u l=1u
X10 xmain_tail vss vdd vdd sg13_lv_pmos w=2u l=0.5u
X11 xcmfb_mid outp vdd vdd sg13_lv_pmos w=2u l=0.25u
X12 vdd outp xcmfb_mid vdd sg13_lv_pmos w=2u l=0.25u
X13 xcmfb_mid net_1_2 vss rhigh w=0.5u l=10u
X14 net_3_4 net_1_2 vss rhigh w=0.5u l=10u
X15 net_3_4 outn vss rhigh w=0.5u l=10u
X16 vss vss vss vss sg13_lv_nmos w=1u l=1u
X17 outp outn cap_cmim w=20u l=20u
C0 outp vss 12f
C1 xmain_tail vss 3f
.ends ota_core
