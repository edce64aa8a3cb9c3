# bias_gen from the kit's generators, placed by rows.tcl (Magic, batch). The
# bias outputs leave on the right edge, toward the core's bias pins, and iref
# and the supplies on the left edge.

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir common.tcl]

set block_name bias_gen
set cell_prefix bias_

# Device sizes, as in circuits/ (w in total over all fingers, um)
#   name            type  w     l     ng  drain       gate        source
set devices {
    rep_n           nmos  10    1     2   vrefn       iref        vss
    rep_n_cas       nmos  10    0.25  2   iref        vbnc        vrefn

    vbnc_src        pmos  12    0.5   2   vbnc_c      vbp         vdd
    vbnc_src_cas    pmos  24    0.25  4   vbnc        vbpc        vbnc_c
    vbnc_diode      nmos  10    0.25  2   vbnc        vbnc        vbnc_r
    vbnc_set        nmos  2     1     1   vbnc_r      vbnc        vss

    rep_p           pmos  12    0.5   2   vrefp       vbp         vdd
    rep_p_cas       pmos  24    0.25  4   vbp         vbpc        vrefp
    rep_p_sink      nmos  10    1     2   vbp_c       vbn         vss
    rep_p_sink_cas  nmos  10    0.25  2   vbp         vbnc        vbp_c

    vbpc_sink       nmos  10    1     2   vbpc_c      vbn         vss
    vbpc_sink_cas   nmos  10    0.25  2   vbpc        vbnc        vbpc_c
    vbpc_diode      pmos  24    0.25  4   vbpc        vbpc        vbpc_r
    vbpc_set        pmos  12    1     2   vbpc_r      vbpc        vdd

    start_sense     pmos  4     1     1   start       vbp         vdd
    start_inv1_p    pmos  0.5   0.5   1   start_b     start       vdd
    start_inv1_n    nmos  0.5   0.5   1   start_b     start       vss
    start_inv2_p    pmos  0.5   0.13  1   start_g     start_b     vdd
    start_inv2_n    nmos  0.5   0.13  1   start_g     start_b     vss
    start_n         pmos  1     2     1   vbnc        start_g     vdd
}

# Capacitors (cap_cmim, top plate first) and resistors, sides in um
#   name            type  w     l     top         bottom
set passives {
    vbn_link        rppd  2     2     iref        vbn
    start_r         rhigh 0.5   140   start       vss
    div1            rppd  2     77    vdd         div3
    div2            rppd  2     77    div3        vcm
    div3            rppd  2     77    vcm         vcmi
    div4            rppd  2     77    vcmi        vss
    cm_dec          cap   30    30    vcm         vss
    cmi_dec         cap   30    30    vcmi        vss
}

# Dummies: fingers (or resistor segments) of their neighbours' size, every
# terminal on the rail
#   name            like          fingers
set dummies {
    dummy_sink      rep_n         1
    dummy_ncas      rep_n_cas     1
    dummy_pcas      rep_p_cas     1
    dummy_src       rep_p         1
    dummy_div       div1          2
}

set ports {iref vcm vcmi vbn vbp vbnc vbpc vrefn vrefp vdd vss}

# Rows from the bottom up, each name one unit of its device
set rows {
    nmos {dummy_sink rep_n rep_p_sink vbpc_sink vbpc_sink rep_p_sink rep_n dummy_sink
          vbnc_set start_inv1_n start_inv2_n}
    nmos {dummy_ncas rep_n_cas vbnc_diode rep_p_sink_cas vbpc_sink_cas vbpc_sink_cas rep_p_sink_cas
          vbnc_diode rep_n_cas dummy_ncas}
    pmos {dummy_pcas rep_p_cas vbpc_diode vbnc_src_cas vbnc_src_cas vbpc_diode rep_p_cas dummy_pcas}
    pmos {dummy_src rep_p vbnc_src vbnc_src rep_p dummy_src
          vbpc_set start_sense start_n start_inv1_p start_inv2_p}
    pass {dummy_div div1 div2 div3 div4 dummy_div vbn_link start_r}
    pass {cm_dec cmi_dec}
}

# Spines on the right from the axis outward, and the edge of every port
set right_nets {vbn vbnc vbp vbpc vrefn vrefp vcm vcmi}
set port_edges {}
foreach port $ports {
    dict set port_edges $port [expr {$port in $right_nets ? "right" : "left"}]
}

# Spacings (um)
set strip_reserve 0.6
set unit_gap 0.3
set gate_offset 0.45
set track_space 0.3
set channel_margin 0.4
set device_lift 0.8
set wide_nets {vdd vss}
set resistor_height 40.0
set resistor_space 0.9

source [file join $layout_dir rows.tcl]
