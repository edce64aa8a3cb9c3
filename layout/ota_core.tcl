# Draws ota_core from the kit's generators into build/layout (Magic, batch).
# Devices sit in rows about one vertical axis. Under each row runs a channel of
# Metal3 tracks, one a net, reached by Metal2 drops from every source, drain and
# gate strap. Nets shared between rows, and every port, climb Metal4 spines
# (the n half's on the right, all others on the left), where the ports are
# labelled.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}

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
    cf_ls_set       res   0.5   165   cf_ls_g     vss
    cf_shift_r_p    res   0.5   61    cf_shift_p  outp
    cf_shift_r_n    res   0.5   61    cf_shift_n  outn
    cf_shift_r_cm   res   0.5   61    cf_shift_cm vcm
    cf_a_deg        res   0.5   30    cf_a_s1     cf_a_s2
    cf_b_deg        res   0.5   30    cf_b_s1     cf_b_s2
    cf_r_deg        res   0.5   30    cf_r_s1     cf_r_s2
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
set grid 0.005
set strip_reserve 0.6
set unit_gap 0.3
set gate_offset 0.45
set track_space 0.3
set channel_margin 0.4
set device_lift 0.8
set wide_nets {vdd vss}
set resistor_height 16.0
set resistor_pitch 1.4

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Snapping each edge on its own can shave a via under its least size, and then
# Magic writes no cut at all, so the width is snapped and kept.
proc rect {layer x0 y0 x1 y1} {
    set left [snap $x0]
    set bottom [snap $y0]
    set right [snap [expr {$left + [snap [expr {$x1 - $x0}]]}]]
    set top [snap [expr {$bottom + [snap [expr {$y1 - $y0}]]}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc track_width {net} {
    global wide_nets
    return [expr {$net in $wide_nets ? 0.6 : 0.2}]
}

proc spine_width {net} {
    global wide_nets
    return [expr {$net in $wide_nets ? 1.0 : 0.3}]
}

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

# device table
foreach {name type w l ng drain gate source} $devices {
    dict set device $name [dict create type $type w $w l $l ng $ng drain $drain gate $gate source $source]
}
foreach {name type w l top bottom} $passives {
    dict set device $name [dict create type $type w $w l $l top $top bottom $bottom]
}
foreach {name like fingers} $dummies {
    set model [dict get $device $like]
    set rail [expr {[dict get $model type] eq "pmos" ? "vdd" : "vss"}]
    dict set device $name [dict create type [dict get $model type] w [expr {[dict get $model w] / [dict get $model ng] * $fingers}] \
        l [dict get $model l] ng $fingers drain $rail gate $rail source $rail dummy 1]
}

# units of each device
set units [dict create]
foreach {kind items} $rows {
    foreach name $items {
        if {![dict exists $device $name]} {error "row names unknown device $name"}
        dict incr units $name
    }
}
foreach name [dict keys $device] {
    if {![dict exists $units $name]} {error "device $name is placed in no row"}
    set model [dict get $device $name]
    if {[dict get $model type] in {pmos nmos}} {
        set ng [dict get $model ng]
        set count [expr {[dict exists $model dummy] ? 1 : [dict get $units $name]}]
        if {$ng % $count} {error "$name: $ng fingers do not split into $count units"}
        dict set device $name nf [expr {$ng / $count}]
        dict set device $name wf [expr {double([dict get $model w]) / $ng}]
    }
    # A long resistor is folded into an even number of segments in series,
    # so that both its ends come out at the bottom of the row.
    if {[dict get $model type] eq "res"} {
        set length [dict get $model l]
        set segments 2
        while {double($length) / $segments > $resistor_height} {incr segments 2}
        set piece [expr {double($length) / $segments}]
        if {abs($piece - [snap $piece]) > 1e-9} {error "$name: $segments segments of $length um are off the grid"}
        dict set device $name segments $segments
        dict set device $name piece [snap $piece]
    }
}

proc pitch {l} {return [expr {$l + 0.38}]}

# half of the circuit that a net belongs to, by its name
proc side {net} {
    if {[regexp {(_p|^inp|^outp)$} $net]} {return p}
    if {[regexp {(_n|^inn|^outn)$} $net]} {return n}
    return common
}

proc base_name {net} {
    if {[regexp {^(in|out)[pn]$} $net]} {return [string range $net 0 end-1]}
    return [regsub {_[pn]$} $net {}]
}

# Channel order from the bottom: shared nets, then one half's nets, then the
# other half's in the same order, so that no pair runs side by side. The half
# nearer the devices has the shorter drops, so the halves take turns row by row.
proc side_order {nets flip} {
    set order [dict create p {} common {} n {}]
    foreach net [lsort $nets] {dict lappend order [side $net] $net}
    set by_base {apply {{a b} {string compare [base_name $a] [base_name $b]}}}
    set halves [expr {$flip ? {n p} : {p n}}]
    return [concat [dict get $order common] [lsort -command $by_base [dict get $order [lindex $halves 0]]] \
        [lsort -command $by_base [dict get $order [lindex $halves 1]]]]
}

proc item_width {model} {
    global strip_reserve resistor_pitch
    switch [dict get $model type] {
        cap {return [expr {[dict get $model w] + 4.04}]}
        res {return [expr {([dict get $model segments] - 1) * $resistor_pitch + 1.0}]}
        default {return [expr {[dict get $model nf] * [pitch [dict get $model l]] + 2 * $strip_reserve}]}
    }
}

proc item_gap {model} {
    global unit_gap
    switch [dict get $model type] {
        cap {return 1.8}
        res {return 1.0}
        default {return $unit_gap}
    }
}

# generator cells, one per size
set made [dict create]
proc cell_of {model} {
    global made
    switch [dict get $model type] {
        cap {set key [list cap_cmim w [snap [dict get $model w]] l [snap [dict get $model l]] doports 0]}
        res {set key [list rhigh w [dict get $model w] l [dict get $model piece] bar 0 guard 0 doports 0]}
        default {
            set key [list sg13_lv_[dict get $model type] w [snap [dict get $model wf]] l [dict get $model l] \
                nf [dict get $model nf] conn_gates 1 botc 0 viasrc 50 viadrn 50 doports 0]
        }
    }
    if {![dict exists $made $key]} {
        box values 0 0 0 0
        set scratch gen[dict size $made]
        magic::gencell sg13g2::[lindex $key 0] $scratch {*}[lrange $key 1 end]
        # Magic names a generated cell by a short hash of its parameters and
        # draws a colliding size into the cell already there, so every cell is
        # renamed at once to free its name.
        set generated [instance list celldef $scratch]
        set unique ${generated}_[dict size $made]
        cellname rename $generated $unique
        dict set made $key $unique
        select cell $scratch
        delete
    }
    return [dict get $made $key]
}

drc off
load ota_core -force

# placement, row by row
set row_pins {}
set row_bounds {}
set y 0.0
set unit_count [dict create]
set imbalance [dict create]
foreach {kind items} $rows {
    set width 0.0
    foreach name $items {
        set width [expr {$width + [item_width [dict get $device $name]] + [item_gap [dict get $device $name]]}]
    }
    set width [expr {$width - [item_gap [dict get $device [lindex $items end]]]}]
    set left [expr {-$width / 2.0}]
    set pins {}

    # nets of the row and their drops, for the channel
    set drops [dict create]
    foreach name $items {
        set model [dict get $device $name]
        if {[dict get $model type] in {pmos nmos}} {
            set nf [dict get $model nf]
            dict incr drops [dict get $model source] [expr {$nf / 2 + 1}]
            dict incr drops [dict get $model drain] [expr {($nf + 1) / 2}]
            dict incr drops [dict get $model gate]
        } else {
            dict incr drops [dict get $model top]
            dict incr drops [dict get $model bottom]
        }
    }
    if {$kind eq "nmos"} {dict incr drops vss}
    if {$kind eq "pmos"} {dict incr drops vdd}

    # The half placed lower in the channel gets the longer drops, so each row
    # puts lower the half that has had the shorter drops so far.
    set cost {}
    foreach flip {0 1} {
        set first [expr {$flip ? "n" : "p"}]
        set group 0
        foreach net [dict keys $drops] {if {[side $net] eq $first} {incr group}}
        set trial $imbalance
        set total 0.0
        foreach net [dict keys $drops] {
            if {[side $net] ne $first} continue
            set sign [expr {$first eq "p" ? 1 : -1}]
            dict set trial [base_name $net] [expr {([dict exists $trial [base_name $net]] ? [dict get $trial [base_name $net]] : 0) + $sign * $group * [dict get $drops $net]}]
        }
        foreach base [dict keys $trial] {set total [expr {$total + abs([dict get $trial $base])}]}
        lappend cost $total $trial
    }
    set flip [expr {[lindex $cost 2] < [lindex $cost 0] ? 1 : 0}]
    set imbalance [lindex $cost [expr {2 * $flip + 1}]]
    set nets [side_order [lsort [dict keys $drops]] $flip]
    set channel_top [expr {$y + $channel_margin}]
    set tracks [dict create]
    foreach net $nets {
        set tw [track_width $net]
        set channel_top [expr {$channel_top + [extra_space $net]}]
        dict set tracks $net [snap [expr {$channel_top + $tw / 2.0}]]
        set channel_top [expr {$channel_top + $tw + $track_space + [extra_space $net]}]
    }
    set channel_top [expr {$channel_top - $track_space + $channel_margin}]
    set base [snap [expr {$channel_top + $device_lift}]]
    set top $base

    set x $left
    foreach name $items {
        set model [dict get $device $name]
        set type [dict get $model type]
        set span [item_width $model]
        set cell [cell_of $model]
        set instance ${name}_[dict incr unit_count $name]
        switch $type {
            cap {
                set side [snap [dict get $model w]]
                set xc [snap [expr {$x + $side / 2.0 + 0.6}]]
                set yc [snap [expr {$base + 1.2 + $side / 2.0 + 0.6}]]
                box values [snap $xc]um [snap $yc]um [snap $xc]um [snap $yc]um
                getcell $cell child 0 0 parent [snap $xc]um [snap $yc]um
                identify $instance
                set plate_left [expr {$xc - $side / 2.0 - 0.6}]
                set plate_bottom [expr {$yc - $side / 2.0 - 0.6}]
                rect metal5 $plate_left [expr {$base + 0.2}] [expr {$plate_left + 1.0}] $plate_bottom
                set xb [expr {$plate_left + 0.4}]
                rect via4 [expr {$xb - 0.1}] [expr {$base + 0.4}] [expr {$xb + 0.1}] [expr {$base + 0.6}]
                lappend pins [list $xb [dict get $model bottom] metal4 [expr {$base + 0.65}]]
                set xl [snap [expr {$xc + $side / 2.0 + 0.6 + 1.2 + 0.82}]]
                rect metal6 $xc [expr {$yc - 0.85}] [expr {$xl + 0.85}] [expr {$yc + 0.85}]
                rect metal5 [expr {$xl - 0.5}] [expr {$yc - 1.3}] [expr {$xl + 0.5}] [expr {$yc + 0.5}]
                rect via5 [expr {$xl - 0.32}] [expr {$yc - 0.32}] [expr {$xl + 0.32}] [expr {$yc + 0.32}]
                rect via4 [expr {$xl - 0.1}] [expr {$yc - 1.1}] [expr {$xl + 0.1}] [expr {$yc - 0.9}]
                lappend pins [list $xl [dict get $model top] metal4 [expr {$yc - 0.85}]]
                set top [expr {max($top, $yc + $side / 2.0 + 0.6)}]
            }
            res {
                set piece [dict get $model piece]
                set segments [dict get $model segments]
                set yr [snap [expr {$base + $piece / 2.0 + 0.6}]]
                for {set segment 0} {$segment < $segments} {incr segment} {
                    set xr [snap [expr {$x + 0.5 + $segment * $resistor_pitch}]]
                    box values ${xr}um ${yr}um ${xr}um ${yr}um
                    getcell $cell child 0 0 parent ${xr}um ${yr}um
                    identify ${instance}_$segment
                    if {$segment == $segments - 1} break
                    set pad [expr {$segment % 2 ? $yr - $piece / 2.0 - 0.38 : $yr + $piece / 2.0 + 0.1}]
                    rect metal2 [expr {$xr - 0.18}] $pad [expr {$xr + $resistor_pitch + 0.18}] [expr {$pad + 0.28}]
                }
                set xr [snap [expr {$x + 0.5}]]
                set bottom_pad [expr {$yr - $piece / 2.0 - 0.2}]
                lappend pins [list $xr [dict get $model top] metal2 $bottom_pad]
                lappend pins [list [expr {$xr + ($segments - 1) * $resistor_pitch}] [dict get $model bottom] metal2 $bottom_pad]
                set top [expr {max($top, $yr + $piece / 2.0 + 0.6)}]
            }
            default {
                set w [dict get $model wf]
                set nf [dict get $model nf]
                set step [pitch [dict get $model l]]
                set xo [snap [expr {$x + $strip_reserve + $nf * $step / 2.0}]]
                set yo [snap [expr {$base + $w / 2.0 + 0.095}]]
                box values [snap $xo]um [snap $yo]um [snap $xo]um [snap $yo]um
                getcell $cell child 0 0 parent [snap $xo]um [snap $yo]um
                identify $instance
                for {set strip 0} {$strip <= $nf} {incr strip} {
                    set xs [expr {$xo + ($strip - $nf / 2.0) * $step}]
                    set net [dict get $model [expr {$strip % 2 ? "drain" : "source"}]]
                    lappend pins [list $xs $net metal2 $yo]
                }
                # gate strap leaves on the side away from the axis
                set first [expr {$xo - $nf * $step / 2.0}]
                set last [expr {$xo + $nf * $step / 2.0}]
                if {$xo < 0} {
                    set xg [expr {$first - $gate_offset}]
                    set edge $first
                } else {
                    set xg [expr {$last + $gate_offset}]
                    set edge $last
                }
                set bar [expr {$yo + $w / 2.0}]
                rect metal2 [expr {min($xg - 0.1, $edge)}] [expr {$bar + 0.025}] [expr {max($xg + 0.1, $edge)}] [expr {$bar + 0.225}]
                lappend pins [list $xg [dict get $model gate] metal2 [expr {$bar + 0.225}]]
                set top [expr {max($top, $bar + 0.325)}]
            }
        }
        set x [expr {$x + $span + [item_gap $model]}]
    }

    # substrate or well tie along the top of the row
    if {$kind in {nmos pmos}} {
        set tap_bottom [expr {$top + 0.45}]
        set tap_left [expr {$left - 1.0}]
        set tap_right [expr {$left + $width + 0.3}]
        set diffusion [expr {$kind eq "nmos" ? "psd" : "nsd"}]
        set contact [expr {$kind eq "nmos" ? "psc" : "nsc"}]
        rect $diffusion $tap_left $tap_bottom $tap_right [expr {$tap_bottom + 0.6}]
        rect $contact [expr {$tap_left + 0.12}] [expr {$tap_bottom + 0.12}] [expr {$tap_right - 0.12}] [expr {$tap_bottom + 0.48}]
        set xt [expr {$left - 1.4}]
        rect metal1 [expr {$xt - 0.2}] [expr {$tap_bottom + 0.12}] [expr {$tap_left + 0.5}] [expr {$tap_bottom + 0.48}]
        rect via1 [expr {$xt - 0.1}] [expr {$tap_bottom + 0.2}] [expr {$xt + 0.1}] [expr {$tap_bottom + 0.4}]
        lappend pins [list $xt [expr {$kind eq "nmos" ? "vss" : "vdd"}] metal2 [expr {$tap_bottom + 0.45}]]
        if {$kind eq "pmos"} {
            rect nwell [expr {$left - 1.3}] [expr {$base - 0.45}] [expr {$left + $width + 0.6}] [expr {$tap_bottom + 0.95}]
        }
        set top [expr {$tap_bottom + 0.95}]
    }

    lappend row_pins [list $tracks $pins]
    lappend row_bounds [list $left [expr {$left + $width}]]
    set y [snap [expr {$top + 0.8}]]
}

# nets that leave their row, and the ports, get a spine line
set rows_of [dict create]
foreach row $row_pins {
    foreach net [dict keys [lindex $row 0]] {dict lappend rows_of $net x}
}
# p nets climb on the left and n nets on the right, in the same order out from
# the axis, so that the two halves see mirrored wiring; the rest go on the left
# beyond the p nets
set spine [dict create]
set rightmost 0.0
foreach bounds $row_bounds {set rightmost [expr {max($rightmost, -[lindex $bounds 0], [lindex $bounds 1])}]}
set shared {}
foreach net [dict keys $rows_of] {
    if {[llength [dict get $rows_of $net]] > 1 || $net in $ports} {lappend shared $net}
}
set halves [dict create p {} n {} common {}]
foreach net [lsort $shared] {dict lappend halves [side $net] $net}
foreach half {p n} {
    dict set halves $half [lsort -command {apply {{a b} {string compare [base_name $a] [base_name $b]}}} [dict get $halves $half]]
}
foreach {half direction nets} [list left -1 [concat [dict get $halves p] [dict get $halves common]] right 1 [dict get $halves n]] {
    set xs [expr {$direction * ($rightmost + 3.0)}]
    foreach net $nets {
        set sw [spine_width $net]
        set xs [expr {$xs + $direction * ($sw / 2.0 + [extra_space $net])}]
        dict set spine $net [list [snap $xs] {} {}]
        set xs [expr {$xs + $direction * ($sw / 2.0 + 0.4 + [extra_space $net])}]
    }
}
foreach port $ports {
    if {![dict exists $spine $port]} {error "port $port is on no device"}
}

# channels: tracks, drops and vias
set spine_span [dict create]
foreach row $row_pins {
    lassign $row tracks pins
    foreach net [dict keys $tracks] {
        set ty [dict get $tracks $net]
        set tw [track_width $net]
        set xs_net {}
        foreach pin $pins {
            lassign $pin xp pnet layer ystart
            if {$pnet ne $net} continue
            lappend xs_net $xp
            if {$layer eq "metal2"} {
                rect metal2 [expr {$xp - 0.1}] [expr {$ty - 0.15}] [expr {$xp + 0.1}] $ystart
                rect via2 [expr {$xp - 0.1}] [expr {$ty - 0.1}] [expr {$xp + 0.1}] [expr {$ty + 0.1}]
            } else {
                rect metal4 [expr {$xp - 0.1}] [expr {$ty - 0.15}] [expr {$xp + 0.1}] $ystart
                rect via3 [expr {$xp - 0.1}] [expr {$ty - 0.1}] [expr {$xp + 0.1}] [expr {$ty + 0.1}]
            }
        }
        if {[dict exists $spine $net]} {
            set xsp [lindex [dict get $spine $net] 0]
            lappend xs_net $xsp
            rect via3 [expr {$xsp - 0.1}] [expr {$ty - 0.1}] [expr {$xsp + 0.1}] [expr {$ty + 0.1}]
            dict lappend spine_span $net $ty
        }
        set xs_net [lsort -real $xs_net]
        rect metal3 [expr {[lindex $xs_net 0] - 0.15}] [expr {$ty - $tw / 2.0}] [expr {[lindex $xs_net end] + 0.15}] [expr {$ty + $tw / 2.0}]
    }
}

# spine lines and port labels
foreach net [dict keys $spine] {
    set xsp [lindex [dict get $spine $net] 0]
    set sw [spine_width $net]
    set ys [lsort -real [dict get $spine_span $net]]
    set y0 [expr {[lindex $ys 0] - 0.4}]
    set y1 [expr {[lindex $ys end] + 0.4}]
    if {$y1 - $y0 < 1.0} {set y1 [expr {$y0 + 1.0}]}
    rect metal4 [expr {$xsp - $sw / 2.0}] $y0 [expr {$xsp + $sw / 2.0}] $y1
    if {$net in $ports} {
        box values [snap [expr {$xsp - 0.1}]]um [snap [expr {$y1 - 0.3}]]um [snap [expr {$xsp + 0.1}]]um [snap [expr {$y1 - 0.1}]]um
        label $net c metal4
    }
}

select top cell
expand
gds write ota_core.gds
puts "ota_core written to [pwd]/ota_core.gds"
quit -noprompt
