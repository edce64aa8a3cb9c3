* The fingers of fingers.sp with a word that is not a parameter on one line:
* the merge must refuse it rather than drop it
.subckt pair d g g2 s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.15u pre_layout=0 bogus
X1 s g d b sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=0.15u pre_layout=0
X2 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.15u pre_layout=0 bogus
X3 d g2 s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.15u pre_layout=0 bogus
X4 d s cap_cmim l=5u w=5u
C0 d b 3f
.ends pair
