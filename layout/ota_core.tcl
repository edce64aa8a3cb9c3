# ota_core from the kit's generators, placed by rows.tcl (Magic, batch). The n
# half's spines are on the right, all others on the left, where the ports are
# labelled.

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir common.tcl]

set block_name ota_core
set cell_prefix {}

# Device sizes, as in circuits/ (w in total over all fingers, um)
#   name            type  w     l     ng  drain       gate        source
set devices {
    main_tail       pmos  420   0.5   42  main_tail_c vbp         vdd
    main_tail_cas   pmos  840   0.25  84  main_tail   vbpc        main_tail_c
    main_in_p       pmos  360   0.2   72  fold_n      inp         main_tail
    main_in_n       pmos  360   0.2   72  fold_p      inn         main_tail
    main_sink_p     nmos  420   1     84  fold_p      vbn         vss
    main_sink_n     nmos  420   1     84  fold_n      vbn         vss
    main_casn_p     nmos  110   0.15  22  outp        bn_gate_p   fold_p
    main_casn_n     nmos  110   0.15  22  outn        bn_gate_n   fold_n
    main_casp_p     pmos  170   0.15  34  outp        bp_gate_p   src_p
    main_casp_n     pmos  170   0.15  34  outn        bp_gate_n   src_n
    main_src_fix_p  pmos  140   0.5   35  src_p       vbp         vdd
    main_src_fix_n  pmos  140   0.5   35  src_n       vbp         vdd
    main_src_cm_p   pmos  102   0.25  34  src_p       cm_gate     vdd
    main_src_cm_n   pmos  102   0.25  34  src_n       cm_gate     vdd

    bn_tail         pmos  48    0.5   8   bn_tail     vbp         vdd
    bn_in_p         pmos  28    0.26  4   bn_fold_p   fold_p      bn_tail
    bn_in_n         pmos  28    0.26  4   bn_fold_n   fold_n      bn_tail
    bn_sink_p       nmos  30    1     6   bn_fold_p   vbn         vss
    bn_sink_n       nmos  30    1     6   bn_fold_n   vbn         vss
    bn_cas_p        nmos  10    0.25  2   bn_drv_p    vbnc        bn_fold_p
    bn_cas_n        nmos  10    0.25  2   bn_drv_n    vbnc        bn_fold_n
    bn_load_p       pmos  24    0.5   8   bn_ldrain_p bncm_gate   vdd
    bn_load_n       pmos  24    0.5   8   bn_ldrain_n bncm_gate   vdd
    bn_lcas_p       pmos  24    0.5   4   bn_drv_p    bn_lcas_g   bn_ldrain_p
    bn_lcas_n       pmos  24    0.5   4   bn_drv_n    bn_lcas_g   bn_ldrain_n
    bn_lb_sink      nmos  5     1     1   bn_lcas_g   vbn         vss
    bn_lb_cas       pmos  12    0.5   2   bn_lcas_g   bn_lcas_g   bn_lb_x
    bn_lb_top       pmos  5     1     1   bn_lb_x     bn_lcas_g   vdd
    bn_cm_tail      pmos  12    0.5   2   bn_cm_tail  vbp         vdd
    bn_cm_in_p      pmos  8     0.5   2   vss         fold_p      bn_cm_tail
    bn_cm_in_n      pmos  8     0.5   2   vss         fold_n      bn_cm_tail
    bn_cm_ref       pmos  16    0.5   4   bn_cm_fold  vrefn       bn_cm_tail
    bn_cm_sink      nmos  10    1     2   bn_cm_fold  vbn         vss
    bn_cm_cas       nmos  10    0.25  2   bncm_drv    vbnc        bn_cm_fold
    bn_cm_load      pmos  16    0.5   4   bncm_drv    bncm_drv    vdd

    bp_tail         nmos  40    1     8   bp_tail     vbn         vss
    bp_in_p         nmos  28    0.26  4   bp_fold_p   src_p       bp_tail
    bp_in_n         nmos  28    0.26  4   bp_fold_n   src_n       bp_tail
    bp_src_p        pmos  36    0.5   6   bp_fold_p   vbp         vdd
    bp_src_n        pmos  36    0.5   6   bp_fold_n   vbp         vdd
    bp_cas_p        pmos  24    0.25  4   bp_drv_p    bp_fcas_g   bp_fold_p
    bp_cas_n        pmos  24    0.25  4   bp_drv_n    bp_fcas_g   bp_fold_n
    bp_fb_sink      nmos  5     1     1   bp_fcas_g   vbn         vss
    bp_fb_cas       pmos  12    0.25  2   bp_fcas_g   bp_fcas_g   bp_fb_x
    bp_fb_top       pmos  2.4   1     1   bp_fb_x     bp_fcas_g   vdd
    bp_load_p       nmos  20    0.5   8   bp_ldrain_p bpcm_gate   vss
    bp_load_n       nmos  20    0.5   8   bp_ldrain_n bpcm_gate   vss
    bp_lcas_p       nmos  32    1     4   bp_drv_p    bp_lcas_g   bp_ldrain_p
    bp_lcas_n       nmos  32    1     4   bp_drv_n    bp_lcas_g   bp_ldrain_n
    bp_lb_src       pmos  6     0.5   1   bp_lcas_g   vbp         vdd
    bp_lb_cas       nmos  16    1     2   bp_lcas_g   bp_lcas_g   bp_lb_x
    bp_lb_bottom    nmos  2.5   1     1   bp_lb_x     bp_lcas_g   vss
    bp_cm_tail      nmos  10    1     2   bp_cm_tail  vbn         vss
    bp_cm_in_p      nmos  8     0.5   2   vdd         src_p       bp_cm_tail
    bp_cm_in_n      nmos  8     0.5   2   vdd         src_n       bp_cm_tail
    bp_cm_ref       nmos  16    0.5   4   bp_cm_fold  vrefp       bp_cm_tail
    bp_cm_src       pmos  12    0.5   2   bp_cm_fold  vbp         vdd
    bp_cm_cas       pmos  24    0.25  4   bpcm_drv    vbpc        bp_cm_fold
    bp_cm_load      nmos  10    0.5   4   bpcm_drv    bpcm_drv    vss

    cf_ls_feed      pmos  1.2   0.5   1   cf_ls_d     vbp         vdd
    cf_ls_ref       nmos  4     4     1   cf_ls_d     cf_ls_g     vss
    cf_ls_follow    nmos  4     1     1   cf_ls_m     cf_ls_d     cf_ls_g
    cf_ls_dio       pmos  24    3     2   cf_ls_m     cf_ls_m     vdd
    cf_shift_src_p  pmos  24    3     2   cf_shift_p  cf_ls_m     vdd
    cf_shift_src_n  pmos  24    3     2   cf_shift_n  cf_ls_m     vdd
    cf_shift_src_cm pmos  24    3     2   cf_shift_cm cf_ls_m     vdd
    cf_a_out        nmos  10    2     2   vdd         cf_shift_p  cf_a_s1
    cf_a_ref        nmos  10    2     2   cm_drv      cf_shift_cm cf_a_s2
    cf_a_tail1      nmos  1.5   1     1   cf_a_s1     vbn         vss
    cf_a_tail2      nmos  1.5   1     1   cf_a_s2     vbn         vss
    cf_b_out        nmos  10    2     2   vdd         cf_shift_n  cf_b_s1
    cf_b_ref        nmos  10    2     2   cm_drv      cf_shift_cm cf_b_s2
    cf_b_tail1      nmos  1.5   1     1   cf_b_s1     vbn         vss
    cf_b_tail2      nmos  1.5   1     1   cf_b_s2     vbn         vss
    cf_r_out        nmos  10    2     2   vdd         cf_shift_cm cf_r_s1
    cf_r_ref        nmos  10    2     2   cf_r_d      cf_shift_cm cf_r_s2
    cf_r_tail1      nmos  1.5   1     1   cf_r_s1     vbn         vss
    cf_r_tail2      nmos  1.5   1     1   cf_r_s2     vbn         vss
    cf_r_dio        pmos  2     0.25  1   cf_r_dd     cf_r_d      vdd
    cf_r_cas        pmos  6     0.25  1   cf_r_d      vbpc        cf_r_dd
    cf_m_out1       pmos  2     0.25  1   cf_m_dd     cf_r_d      vdd
    cf_m_out2       pmos  2     0.25  1   cf_m_dd     cf_r_d      vdd
    cf_m_cas1       pmos  6     0.25  1   cm_drv      vbpc        cf_m_dd
    cf_m_cas2       pmos  6     0.25  1   cm_drv      vbpc        cf_m_dd
}

# Capacitors (cap_cmim, top plate first) and resistors (rhigh), sides in um.
# The boosters' compensation follows the cc_boost parameters of ota_core.
set cc_boost [expr {sqrt(200e-15 / 1.5e-3) * 1e6}]
set passives [subst {
    bn_cc_p         cap   $cc_boost $cc_boost  bn_drv_p    vss
    bn_cc_n         cap   $cc_boost $cc_boost  bn_drv_n    vss
    bp_cc_p         cap   $cc_boost $cc_boost  bp_drv_p    vss
    bp_cc_n         cap   $cc_boost $cc_boost  bp_drv_n    vss
    cout_1          cap   20.4  20.4  outp        outn
    cout_2          cap   20.4  20.4  outn        outp
    cout_3          cap   20.4  20.4  outp        outn
    cout_4          cap   20.4  20.4  outn        outp
    cf_ls_dec       cap   10    10    cf_ls_d     vss
    cf_shift_c_p    cap   23    23    cf_shift_p  outp
    cf_shift_c_n    cap   23    23    cf_shift_n  outn
    cf_shift_c_cm   cap   23    23    cf_shift_cm vcm
    cf_cc_p         cap   6.6   6.6   outp        cm_drv
    cf_cc_n         cap   6.6   6.6   outn        cm_drv
    cf_ls_set       rhigh 0.5   165   cf_ls_g     vss
    cf_shift_r_p    rhigh 0.5   61    cf_shift_p  outp
    cf_shift_r_n    rhigh 0.5   61    cf_shift_n  outn
    cf_shift_r_cm   rhigh 0.5   61    cf_shift_cm vcm
    cf_a_deg        rhigh 0.5   30    cf_a_s1     cf_a_s2
    cf_b_deg        rhigh 0.5   30    cf_b_s1     cf_b_s2
    cf_r_deg        rhigh 0.5   30    cf_r_s1     cf_r_s2
}]

# Dummies: fingers of their neighbours' size, every terminal on the rail
#   name         like         fingers
set dummies {
    dummy_sink   main_sink_p  2
    dummy_in     main_in_p    2
}

set ports {inp inn outp outn vcm vbn vbp vbnc vbpc vrefn vrefp
    bn_drv_p bn_drv_n bn_gate_p bn_gate_n bp_drv_p bp_drv_n bp_gate_p bp_gate_n
    cm_drv cm_gate bncm_drv bncm_gate bpcm_drv bpcm_gate vdd vss}

# Rows from the bottom up. Each listed name is one unit of that device, and
# the units of a device share its fingers equally. Capacitors may sit in a MOS
# row beside the devices on their node; resistors need a row of their own.
set rows {
    nmos {dummy_sink main_sink_p main_sink_n main_sink_n main_sink_p main_sink_p main_sink_n dummy_sink}
    nmos {dummy_sink main_sink_n main_sink_p main_sink_p main_sink_n main_sink_n main_sink_p dummy_sink}
    nmos {bn_cm_sink bn_lb_sink bn_cas_p bn_sink_p bn_sink_n main_casn_p main_casn_p main_casn_n main_casn_n
          bn_sink_n bn_sink_p bn_cas_n bn_cm_cas}
    nmos {bp_cm_load bp_cm_in_p bp_cm_tail bp_cc_p bp_lcas_p bp_load_p bp_tail bp_in_p bp_in_n bp_in_n bp_in_p
          bp_tail bp_load_n bp_lcas_n bp_cc_n bp_cm_ref bp_cm_in_n}
    nmos {bp_fb_sink bp_lb_bottom bp_lb_cas cf_ls_ref cf_ls_follow
          cf_a_tail1 cf_a_out cf_a_ref cf_a_tail2 cf_r_tail1 cf_r_out cf_r_ref cf_r_tail2
          cf_b_tail2 cf_b_ref cf_b_out cf_b_tail1}
    pass {cf_cc_p cf_shift_c_p cf_shift_r_p cf_a_deg cf_ls_set cf_shift_r_cm cf_shift_c_cm
          cf_r_deg cf_ls_dec cf_b_deg cf_shift_r_n cf_shift_c_n cf_cc_n}
    pass {cout_1 cout_2 cout_3 cout_4}
    pmos {main_casp_p main_casp_p main_src_fix_p main_src_fix_n main_src_cm_p main_src_cm_n
          main_src_fix_p main_src_fix_n main_src_fix_n main_src_fix_p main_src_fix_n main_src_fix_p
          main_src_cm_n main_src_cm_p main_src_fix_n main_src_fix_p main_casp_n main_casp_n}
    pmos {dummy_in main_in_p main_in_n main_in_n main_in_p main_in_n main_in_p main_in_p main_in_n dummy_in}
    pmos {main_tail_cas main_tail_cas main_tail main_tail main_tail_cas main_tail_cas}
    pmos {bn_cm_load bn_cm_in_p bn_cm_tail bn_cc_p bn_lcas_p bn_load_p bn_tail bn_in_p bn_in_n bn_in_n bn_in_p
          bn_tail bn_load_n bn_lcas_n bn_cc_n bn_cm_ref bn_cm_in_n}
    pmos {bn_lb_top bn_lb_cas bp_fb_top bp_fb_cas bp_lb_src bp_cm_cas bp_cas_p bp_src_p bp_src_n
          bp_src_n bp_src_p bp_cas_n bp_cm_src}
    pmos {cf_ls_feed cf_ls_dio cf_shift_src_p cf_r_dio cf_r_cas cf_m_out1 cf_m_cas1 cf_m_cas2 cf_m_out2
          cf_shift_src_cm cf_shift_src_n}
}

# Spacings (um)
set strip_reserve 0.6
set unit_gap 0.3
set gate_offset 0.45
set track_space 0.3
set channel_margin 0.4
set device_lift 0.8
set wide_nets {vdd vss}
set resistor_height 16.0
set resistor_space 0.9

# The loop-break outputs are the high-impedance nodes of their loops, so their
# tracks and lines keep extra space on both sides. Beside the CMFB shift line
# cm_drv had taken 76 fF. So do the sources of the CMFB's degenerated pairs:
# side by side in one channel they took 29 to 46 fF from each other and from
# ls_d, unequal between the a and b pairs, and every full-scale hold then left
# a common-mode error of about 25 mV whose sign followed the output's.
set isolated_space 1.2
proc extra_space {net} {
    global isolated_space
    return [expr {[string match *_drv* $net] || [regexp {^cf_[abr]_s[12]$} $net] ? $isolated_space : 0.0}]
}

source [file join $layout_dir rows.tcl]
