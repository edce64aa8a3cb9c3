* Three fingers of one NMOS as an extraction gives them (drain areas 1p on d
* and 2p on s each), the middle one drawn
* with drain and source the other way round, a fourth finger on another gate,
* a capacitor, a 3 fF and a 0.5 fF coupling, for the tests of scripts/merge_fingers.tcl
.subckt pair d g g2 s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.15u pre_layout=0
X1 s g d b sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=0.15u pre_layout=0
X2 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.15u pre_layout=0
X3 d g2 s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.15u pre_layout=0
X4 d s cap_cmim l=5u w=5u
C0 d b 3f
C1 d g 0.5f
.ends pair
