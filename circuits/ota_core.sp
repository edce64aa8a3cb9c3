* Gain-boosted folded-cascode OTA core
.subckt ota_core inp inn outp outn vcm vbn vbp vbnc vbpc vrefn vrefp
+ bn_drv_p bn_drv_n bn_gate_p bn_gate_n bp_drv_p bp_drv_n bp_gate_p bp_gate_n
+ cm_drv cm_gate bncm_drv bncm_gate bpcm_drv bpcm_gate vdd vss
+ cc_boost_n=200f cc_boost_p=200f

Xmain inp inn outp outn fold_p fold_n src_p src_n bn_gate_p bn_gate_n bp_gate_p bp_gate_n cm_gate vbn vbp vbpc vdd vss ota_main
Xboost_n fold_p fold_n bn_drv_p bn_drv_n bncm_drv bncm_gate vrefn vbn vbp vbnc vdd vss booster_n cc_boost_n={cc_boost_n}
Xboost_p src_p src_n bp_drv_p bp_drv_n bpcm_drv bpcm_gate vrefp vbn vbp vbpc vdd vss booster_p cc_boost_p={cc_boost_p}
Xcmfb outp outn vcm cm_drv vbn vbp vbpc vdd vss cmfb

* added output load, 2.5 pF across the outputs, which the differential mode sees
* as 5 pF a side and the common-mode loop does not see. Half the units have
* their top plate on each output, so the bottom-plate parasitic loads both alike.
Xcout_1 outp outn cap_cmim w=20.4u l=20.4u  $ 0.625 pF
Xcout_2 outn outp cap_cmim w=20.4u l=20.4u  $ 0.625 pF
Xcout_3 outp outn cap_cmim w=20.4u l=20.4u  $ 0.625 pF
Xcout_4 outn outp cap_cmim w=20.4u l=20.4u  $ 0.625 pF

* estimated wire loads
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_inp inp vss 3f
Cw_inn inn vss 3f
Cw_fold_p fold_p vss 3f
Cw_fold_n fold_n vss 3f
Cw_src_p src_p vss 3f
Cw_src_n src_n vss 3f
Cw_bn_gate_p bn_gate_p vss 2f
Cw_bn_gate_n bn_gate_n vss 2f
Cw_bp_gate_p bp_gate_p vss 2f
Cw_bp_gate_n bp_gate_n vss 2f
Cw_cm_gate cm_gate vss 3f
Cw_bncm_gate bncm_gate vss 2f
Cw_bpcm_gate bpcm_gate vss 2f

.ends ota_core
