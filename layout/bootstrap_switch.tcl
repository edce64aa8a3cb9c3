# Draws bootstrap_switch from the kit's generators into build/layout (Magic, batch).
# An NMOS row over a channel of Metal3 tracks, the PMOS row of the boosted well
# over a second channel, and the boost capacitor over both rows. Metal4 spines
# join the channels, the capacitor and the ports.

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Device sizes, as in circuits/bootstrap_switch.sp (w in total over all fingers, um)
#   name   type  w    l     ng  drain   gate   source
set devices {
    Xsw    nmos  7    0.13  2   in      gate   out
    Xpre   pmos  1    0.13  1   top     gate   vdd
    Xbot   nmos  4    0.13  2   bottom  on_b   vss
    Xpass  pmos  3    0.13  2   gate    xg     top
    Xin    nmos  2    0.13  1   in      gate   bottom
    Xpull  pmos  0.5  0.13  1   xg      gate   top
    Xkick  nmos  2    0.13  2   xg      on     bottom
    Xrel   nmos  0.5  0.13  1   vdd     on_b   xg
    Xxg    nmos  0.5  0.13  1   xg      gate   bottom
    Xtie   nmos  1    0.13  1   gate    vdd    on
}

# Boost capacitor (cap_cmim), sides in um, top plate on the boosted node
set boost_w 13
set boost_l 13

# Rows from the bottom up, devices from the left, each with the side its gate strap leaves on
set rows {
    nmos {Xbot left Xkick right Xrel right Xxg right Xtie right Xin left Xsw left}
    pmos {Xpre right Xpass right Xpull left}
}

# Tracks of the channel under each row, from the bottom up. vss is the strap
# along the bottom edge and takes the first channel's drops too. Row 1 reaches
# the second channel's nets upwards, so that gate, top and xg need no spine
# past row 1 and under the capacitor's bottom plate: with those spines xg took
# 9 fF and gate and top 11 fF more, which cost 95 ohm and 0.3 ns at ss_cold.
set channels {
    {on_b on bottom out in}
    {gate xg vdd top}
}

# Spacings (um)
set gate_offset 0.45
set reserve_gate 0.6
set reserve_plain 0.3
set unit_gap 0.3
set track_width 0.2
set track_space 0.35
set channel_margin 0.4
set device_lift 0.8
set strap_width 1.0
set spine_width 0.3
set row_left 1.8
set edge_margin 0.3

# drawn well to substrate at zero bias, the kit's well diode
set well_area_ff 0.07
set well_edge_ff 0.47

proc pitch {l} {return [expr {$l + 0.38}]}

# device table
foreach {name type w l ng drain gate source} $devices {
    dict set device $name [dict create type $type w $w l $l ng $ng wf [expr {double($w) / $ng}] \
        drain $drain gate $gate source $source]
}

# Horizontal placement of a row from x = left: strip centres, gate drop and
# item edges of every device
proc place_row {items left} {
    global device reserve_gate reserve_plain unit_gap gate_offset
    set x $left
    set placed [dict create]
    foreach {name side} $items {
        set model [dict get $device $name]
        set nf [dict get $model ng]
        set step [pitch [dict get $model l]]
        set reserve_left [expr {$side eq "left" ? $reserve_gate : $reserve_plain}]
        set reserve_right [expr {$side eq "right" ? $reserve_gate : $reserve_plain}]
        set first [expr {$x + $reserve_left}]
        set strips {}
        for {set strip 0} {$strip <= $nf} {incr strip} {
            lappend strips [snap [expr {$first + $strip * $step}]]
        }
        set last [lindex $strips end]
        set xg [snap [expr {$side eq "left" ? $first - $gate_offset : $last + $gate_offset}]]
        set right [expr {$last + $reserve_right}]
        dict set placed $name [dict create left $x right $right xo [snap [expr {($first + $last) / 2.0}]] \
            strips $strips xg $xg side $side edge [expr {$side eq "left" ? $first : $last}]]
        set x [expr {$right + $unit_gap}]
    }
    return $placed
}

# x of a device's terminal: the first strip of a source or drain, or the gate drop
proc terminal_x {placed name terminal} {
    set spot [dict get $placed $name]
    if {$terminal eq "gate"} {return [dict get $spot xg]}
    set index [expr {$terminal eq "source" ? 0 : 1}]
    return [lindex [dict get $spot strips] $index]
}

proc row_right {placed} {
    set right 0.0
    dict for {name spot} $placed {set right [expr {max($right, [dict get $spot right])}]}
    return $right
}

# Row 2 is shifted so that the drain of Xpass, the boosted gate, sits over the
# drain of Xtie, which keeps the gate track short.
lassign $rows kind1 items1 kind2 items2
proc place_rows {left} {
    global items1 items2 row1 row2
    set row1 [place_row $items1 $left]
    set trial [place_row $items2 0.0]
    set row2 [place_row $items2 [snap [expr {[terminal_x $row1 Xtie drain] - [terminal_x $trial Xpass drain]}]]]
}
place_rows $row_left

# The capacitor's top pad lands just past the well (pad geometry as in
# ota_core), and a plate wider than the rows moves the rows right.
set plate_side [snap $boost_w]
set pad_x [snap [expr {[terminal_x $row2 Xpull drain] + 0.75}]]
set plate_left [expr {$pad_x - $plate_side - 3.22}]
if {$plate_left < $edge_margin} {
    set row_left [snap [expr {$row_left + $edge_margin - $plate_left}]]
    place_rows $row_left
    set pad_x [snap [expr {[terminal_x $row2 Xpull drain] + 0.75}]]
}

# Vertical layout, from the vss strap up
proc channel_tracks {nets bottom} {
    global track_width track_space channel_margin
    set y [expr {$bottom + $channel_margin}]
    set tracks [dict create]
    foreach net $nets {
        dict set tracks $net [snap [expr {$y + $track_width / 2.0}]]
        set y [expr {$y + $track_width + $track_space}]
    }
    return [list $tracks [expr {$y - $track_space + $channel_margin}]]
}

proc row_height {items} {
    global device
    set tallest 0.0
    foreach {name side} $items {set tallest [expr {max($tallest, [dict get $device $name wf])}]}
    return $tallest
}

set vss_y [expr {$strap_width / 2.0}]
lassign [channel_tracks [lindex $channels 0] [expr {$strap_width - $channel_margin + $track_space}]] tracks1 channel1_top
set base1 [snap [expr {$channel1_top + $device_lift}]]
set devices1_top [expr {$base1 + [row_height $items1] + 0.42}]
set tap1_bottom [snap [expr {$devices1_top + 0.45}]]
lassign [channel_tracks [lindex $channels 1] [snap [expr {$tap1_bottom + 1.75}]]] tracks2 channel2_top
set base2 [snap [expr {$channel2_top + $device_lift}]]
set devices2_top [expr {$base2 + [row_height $items2] + 0.42}]
set tap2_bottom [snap [expr {$devices2_top + 0.45}]]
set tap2_top [expr {$tap2_bottom + 0.6}]
dict set tracks1 vss [snap $vss_y]

# the shared well of the boosted node: the devices' own wells and the tap
set well_bottom [expr {$base2 - 0.31}]
set well_top [snap [expr {$tap2_top + 0.3}]]
set well_left [expr {[lindex [dict get $row2 Xpre strips] 0] - 0.46}]
set well_right [expr {[lindex [dict get $row2 Xpull strips] end] + 0.46}]

set vdd_bottom [snap [expr {$well_top}]]
set height [snap [expr {$vdd_bottom + $strap_width}]]

# Spines. Each stands on a terminal of one of its devices, and the top spine
# just past the well, where the capacitor's top pad lands.
set spine_x [dict create]
dict set spine_x on_b [terminal_x $row1 Xbot gate]
dict set spine_x on [terminal_x $row1 Xkick gate]
dict set spine_x vdd [terminal_x $row2 Xpre source]
dict set spine_x top $pad_x

# the plate fills the cell's height from the top edge down
set cap_x [snap [expr {$pad_x - $plate_side / 2.0 - 0.6 - 1.2 - 0.82}]]
set cap_y [snap [expr {$height - $plate_side / 2.0 - 0.6}]]
set plate_left [expr {$cap_x - $plate_side / 2.0 - 0.6}]
set plate_bottom [expr {$cap_y - $plate_side / 2.0 - 0.6}]
set tab_bottom [snap [expr {$plate_bottom - 0.8}]]
dict set spine_x bottom [snap [expr {$plate_left + 0.4}]]

set width [snap [expr {max([row_right $row1] + 0.3, $pad_x + 0.85, $well_right) + $edge_margin}]]

start_block bootstrap_switch

# devices
proc cell_of {model} {
    set key [list sg13_lv_[dict get $model type] w [snap [dict get $model wf]] l [dict get $model l] \
        nf [dict get $model ng] conn_gates 1 botc 0 viasrc 50 viadrn 50 viagate 0 doports 0]
    return [generated bsw_ $key]
}

# Pins: x, net, and the span that the drop to its net's track must cover.
# The gate leaves on Metal1 with its via at the drop, because the generator's
# Metal2 gate bar comes within 0.18 um of the source and drain Metal2 on the
# 0.5 um devices (M2.b).
proc draw_row {placed base} {
    global device
    set pins {}
    dict for {name spot} $placed {
        set model [dict get $device $name]
        set wf [dict get $model wf]
        set xo [dict get $spot xo]
        set yo [snap [expr {$base + $wf / 2.0 + 0.095}]]
        box values ${xo}um ${yo}um ${xo}um ${yo}um
        getcell [cell_of $model] child 0 0 parent ${xo}um ${yo}um
        identify $name
        set strip 0
        foreach xs [dict get $spot strips] {
            lappend pins [list $xs [dict get $model [expr {$strip % 2 ? "drain" : "source"}]] $yo $yo]
            incr strip
        }
        set xg [dict get $spot xg]
        set edge [dict get $spot edge]
        set bar [expr {$yo + $wf / 2.0}]
        set outer [expr {$xg < $edge ? $xg - 0.15 : $xg + 0.15}]
        rect metal1 [expr {min($outer, $edge)}] [expr {$bar + 0.02}] [expr {max($outer, $edge)}] [expr {$bar + 0.23}]
        rect via1 [expr {$xg - 0.1}] [expr {$bar + 0.025}] [expr {$xg + 0.1}] [expr {$bar + 0.225}]
        lappend pins [list $xg [dict get $model gate] [expr {$bar - 0.025}] [expr {$bar + 0.275}]]
    }
    return $pins
}

set pins1 [draw_row $row1 $base1]
set pins2 [draw_row $row2 $base2]

# substrate tie along the top of row 1, joined to the vss strap at the left
set tap_left [expr {$row_left - 1.0}]
set tap_right [expr {[row_right $row1] + 0.3}]
rect psd $tap_left $tap1_bottom $tap_right [expr {$tap1_bottom + 0.6}]
rect psc [expr {$tap_left + 0.12}] [expr {$tap1_bottom + 0.12}] [expr {$tap_right - 0.12}] [expr {$tap1_bottom + 0.48}]
set xt [expr {$row_left - 1.4}]
rect metal1 [expr {$xt - 0.2}] [expr {$tap1_bottom + 0.12}] [expr {$tap_left + 0.5}] [expr {$tap1_bottom + 0.48}]
rect via1 [expr {$xt - 0.1}] [expr {$tap1_bottom + 0.2}] [expr {$xt + 0.1}] [expr {$tap1_bottom + 0.4}]
lappend pins1 [list $xt vss [expr {$tap1_bottom + 0.45}] [expr {$tap1_bottom + 0.45}]]

# Well tie on the top net along the top of row 2. The contact stops short of
# the tie's right end, and the metal runs on past the well to a via stack
# under the top spine, because a via cannot sit on a contact in Magic.
set xtop [dict get $spine_x top]
set nsd_left [expr {$well_left + 0.3}]
set nsd_right [expr {$well_right - 0.3}]
rect nsd $nsd_left $tap2_bottom $nsd_right $tap2_top
rect nsc [expr {$nsd_left + 0.12}] [expr {$tap2_bottom + 0.12}] [expr {$nsd_right - 0.12}] [expr {$tap2_bottom + 0.48}]
rect metal1 [expr {$nsd_right - 0.5}] [expr {$tap2_bottom + 0.12}] [expr {$xtop + 0.25}] [expr {$tap2_bottom + 0.48}]
set ytap [expr {$tap2_bottom + 0.3}]
rect via1 [expr {$xtop - 0.1}] [expr {$ytap - 0.1}] [expr {$xtop + 0.1}] [expr {$ytap + 0.1}]
rect metal2 [expr {$xtop - 0.15}] [expr {$ytap - 0.25}] [expr {$xtop + 0.15}] [expr {$ytap + 0.25}]
rect via2 [expr {$xtop - 0.1}] [expr {$ytap - 0.1}] [expr {$xtop + 0.1}] [expr {$ytap + 0.1}]
rect metal3 [expr {$xtop - 0.25}] [expr {$ytap - 0.15}] [expr {$xtop + 0.25}] [expr {$ytap + 0.15}]
rect via3 [expr {$xtop - 0.1}] [expr {$ytap - 0.1}] [expr {$xtop + 0.1}] [expr {$ytap + 0.1}]
rect nwell $well_left $well_bottom $well_right $well_top

# boost capacitor over the rows
set cap_cell [generated bsw_ [list cap_cmim w $plate_side l [snap $boost_l] doports 0]]
box values ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
getcell $cap_cell child 0 0 parent ${cap_x}um ${cap_y}um
identify Xboost
set xb [dict get $spine_x bottom]
rect metal5 $plate_left $tab_bottom [expr {$plate_left + 1.0}] $plate_bottom
rect via4 [expr {$xb - 0.1}] [expr {$tab_bottom + 0.2}] [expr {$xb + 0.1}] [expr {$tab_bottom + 0.4}]
rect metal6 $cap_x [expr {$cap_y - 0.85}] [expr {$pad_x + 0.85}] [expr {$cap_y + 0.85}]
rect metal5 [expr {$pad_x - 0.5}] [expr {$cap_y - 1.3}] [expr {$pad_x + 0.5}] [expr {$cap_y + 0.5}]
rect via5 [expr {$pad_x - 0.32}] [expr {$cap_y - 0.32}] [expr {$pad_x + 0.32}] [expr {$cap_y + 0.32}]
rect via4 [expr {$pad_x - 0.1}] [expr {$cap_y - 1.1}] [expr {$pad_x + 0.1}] [expr {$cap_y - 0.9}]

# ends of each spine besides its tracks
set spine_ends [dict create on_b 0 on 0 bottom [expr {$tab_bottom + 0.15}] \
    top [list [expr {$cap_y - 1.15}] [expr {$ytap + 0.25}]] vdd [expr {$vdd_bottom + $strap_width / 2.0}]]

# channels: drops, vias and tracks; a port's track runs on to its edge
set port_edge [dict create in 0 out $width]
set spine_span [dict create]
set drops {}
set all_tracks [dict merge $tracks1 $tracks2]
foreach pins [list $pins1 $pins2] {
    dict for {net ty} $all_tracks {
        set xs {}
        foreach pin $pins {
            lassign $pin xp pnet low high
            if {$pnet ne $net} continue
            lappend xs $xp
            set y0 [expr {min($ty - 0.15, $low)}]
            set y1 [expr {max($ty + 0.15, $high)}]
            rect metal2 [expr {$xp - 0.1}] $y0 [expr {$xp + 0.1}] $y1
            rect via2 [expr {$xp - 0.1}] [expr {$ty - 0.1}] [expr {$xp + 0.1}] [expr {$ty + 0.1}]
            lappend drops [list $net [expr {$xp - 0.1}] $y0 [expr {$xp + 0.1}] $y1]
        }
        if {[llength $xs] == 0} continue
        if {[dict exists $spine_x $net]} {
            set xsp [dict get $spine_x $net]
            lappend xs $xsp
            rect via3 [expr {$xsp - 0.1}] [expr {$ty - 0.1}] [expr {$xsp + 0.1}] [expr {$ty + 0.1}]
            dict lappend spine_span $net $ty
        }
        dict lappend track_xs $net {*}$xs
    }
}
dict for {net ty} $all_tracks {
    if {$net eq "vss"} continue
    if {![dict exists $track_xs $net]} {error "track $net has no pin"}
    set xs [lsort -real [dict get $track_xs $net]]
    set x0 [expr {[lindex $xs 0] - 0.15}]
    set x1 [expr {max([lindex $xs end] + 0.15, $x0 + 0.8)}]
    if {$net eq "in"} {set x0 0}
    if {$net eq "out"} {set x1 $width}
    rect metal3 $x0 [expr {$ty - $track_width / 2.0}] $x1 [expr {$ty + $track_width / 2.0}]
    dict set track_rect $net [list $x0 [expr {$ty - $track_width / 2.0}] $x1 [expr {$ty + $track_width / 2.0}]]
}

# Drops of row 1 and row 2 meet in the second channel, so no two of different nets may come closer than M2.b.
foreach first $drops {
    foreach second $drops {
        lassign $first net ax0 ay0 ax1 ay1
        lassign $second other bx0 by0 bx1 by1
        if {$net ne $other && $ax0 < $bx1 + 0.21 && $bx0 < $ax1 + 0.21 && $ay0 < $by1 + 0.21 && $by0 < $ay1 + 0.21} {
            error "drops of $net and $other meet: $first, $second"
        }
    }
}

# straps
rect metal3 0 0 $width $strap_width
rect metal3 0 $vdd_bottom $width $height
set xsp [dict get $spine_x vdd]
set yv [expr {$vdd_bottom + $strap_width / 2.0}]
rect via3 [expr {$xsp - 0.1}] [expr {$yv - 0.1}] [expr {$xsp + 0.1}] [expr {$yv + 0.1}]

# spines, with a check that no two of them meet
set spine_rect [dict create]
dict for {net xsp} $spine_x {
    set ys [dict get $spine_span $net]
    if {[dict exists $spine_ends $net]} {lappend ys {*}[dict get $spine_ends $net]}
    set ys [lsort -real $ys]
    set y0 [expr {[lindex $ys 0] == 0 ? 0 : [lindex $ys 0] - 0.4}]
    set y1 [expr {[lindex $ys end] + 0.4}]
    if {$net eq "vdd"} {set y1 [expr {$vdd_bottom + $strap_width - 0.1}]}
    set x0 [expr {$xsp - $spine_width / 2.0}]
    set x1 [expr {$xsp + $spine_width / 2.0}]
    dict for {other box} $spine_rect {
        lassign $box ox0 oy0 ox1 oy1
        if {$x0 < $ox1 + 0.3 && $ox0 < $x1 + 0.3 && $y0 < $oy1 + 0.3 && $oy0 < $y1 + 0.3} {
            error "spines $net and $other meet"
        }
    }
    dict set spine_rect $net [list $x0 $y0 $x1 $y1]
    rect metal4 $x0 $y0 $x1 $y1
}

# port labels, each on a small box at the cell's edge, and the pins file for the top cell
proc port {name layer piece spot} {
    global pins_out
    lassign $spot x0 y0 x1 y1
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    puts $pins_out [format "%s %s %.3f %.3f %.3f %.3f" $name $layer {*}[lmap value $piece {snap $value}]]
}
set pins_out [open bootstrap_switch_pins.txt w]
puts $pins_out [format "bbox 0.000 0.000 %.3f %.3f" $width $height]
set piece [dict get $track_rect in]
lassign $piece x0 y0 x1 y1
port in metal3 $piece [list 0 $y0 0.2 $y1]
set piece [dict get $track_rect out]
lassign $piece x0 y0 x1 y1
port out metal3 $piece [list [expr {$width - 0.2}] $y0 $width $y1]
foreach net {on on_b} {
    lassign [dict get $spine_rect $net] x0 y0 x1 y1
    port $net metal4 [list $x0 0 $x1 $y1] [list $x0 0 $x1 0.3]
}
port vdd metal3 [list 0 $vdd_bottom $width $height] [list 0.1 [expr {$vdd_bottom + 0.3}] 0.5 [expr {$height - 0.3}]]
port vss metal3 [list 0 0 $width $strap_width] [list 0.1 0.3 0.5 [expr {$strap_width - 0.3}]]
close $pins_out

# n-well junction capacitance of the top net, which neither the model nor the extraction carries
set well_width [snap [expr {$well_right - $well_left}]]
set well_height [snap [expr {$well_top - $well_bottom}]]
set area [expr {$well_width * $well_height}]
set perimeter [expr {2.0 * ($well_width + $well_height)}]
set well_out [open bootstrap_switch_nwell.txt w]
puts $well_out [format "area_um2 %.3f perimeter_um %.3f cap_ff %.2f" $area $perimeter \
    [expr {$well_area_ff * $area + $well_edge_ff * $perimeter}]]
close $well_out

select top cell
expand
gds write bootstrap_switch.gds
puts "bootstrap_switch written to [pwd]/bootstrap_switch.gds, [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
