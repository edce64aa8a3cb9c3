# Row placer for the drawn blocks (Magic, batch). Devices sit in rows about
# one vertical axis. Under each row runs a channel of Metal3 tracks, one a net,
# reached by Metal2 drops from every source, drain and gate strap. Nets shared
# between rows, and every port, climb Metal4 spines on either side. A block
# script sets its tables and spacings and then sources this file.

if {![info exists right_nets]} {set right_nets {}}
if {![info exists port_edges]} {set port_edges {}}
set resistor_types {rhigh rppd}

proc track_width {net} {
    global wide_nets
    return [expr {$net in $wide_nets ? 0.6 : 0.2}]
}

proc spine_width {net} {
    global wide_nets
    return [expr {$net in $wide_nets ? 1.0 : 0.3}]
}

if {[info procs extra_space] eq ""} {
    proc extra_space {net} {return 0.0}
}

proc resistor_segments {length} {
    global resistor_height
    set segments 2
    while {double($length) / $segments > $resistor_height} {incr segments 2}
    return $segments
}

proc resistor_pitch {model} {
    global resistor_space
    return [expr {[dict get $model w] + $resistor_space}]
}

# device table
foreach {name type w l ng drain gate source} $devices {
    dict set device $name [dict create type $type w $w l $l ng $ng drain $drain gate $gate source $source]
}
foreach {name type w l top bottom} $passives {
    dict set device $name [dict create type $type w $w l $l top $top bottom $bottom]
}
# A resistor's dummy has as many segments of its neighbour's length as fingers
foreach {name like fingers} $dummies {
    set model [dict get $device $like]
    set type [dict get $model type]
    set rail [expr {$type eq "pmos" ? "vdd" : "vss"}]
    if {$type in $resistor_types} {
        set length [expr {double([dict get $model l]) / [resistor_segments [dict get $model l]] * $fingers}]
        dict set device $name [dict create type $type w [dict get $model w] l $length top $rail bottom $rail dummy 1]
        continue
    }
    dict set device $name [dict create type $type w [expr {[dict get $model w] / [dict get $model ng] * $fingers}] \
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
    if {[dict get $model type] in $resistor_types} {
        set length [dict get $model l]
        set segments [resistor_segments $length]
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
    global strip_reserve
    switch [dict get $model type] {
        cap {return [expr {[dict get $model w] + 4.04}]}
        rhigh - rppd {return [expr {([dict get $model segments] - 1) * [resistor_pitch $model] + [dict get $model w] + 0.5}]}
        default {return [expr {[dict get $model nf] * [pitch [dict get $model l]] + 2 * $strip_reserve}]}
    }
}

proc item_gap {model} {
    global unit_gap
    switch [dict get $model type] {
        cap {return 1.8}
        rhigh - rppd {return 1.0}
        default {return $unit_gap}
    }
}

# On a short finger under 1 um wide, the kit's generator puts the gate's
# Metal2 pad 0.18 um from the contact pads' Metal2 (M2.b wants 0.21), so the
# gate contact is moved out by 0.05 um.
proc gate_lift {model} {
    if {[dict get $model type] ni {pmos nmos}} {return 0.0}
    return [expr {[dict get $model wf] < 1.0 && [dict get $model l] < 0.3 ? 0.05 : 0.0}]
}

# generator cells, one per size
proc cell_of {model} {
    global cell_prefix
    switch [dict get $model type] {
        cap {set key [list cap_cmim w [snap [dict get $model w]] l [snap [dict get $model l]] doports 0]}
        rhigh - rppd {set key [list [dict get $model type] w [dict get $model w] l [dict get $model piece] bar 0 guard 0 doports 0]}
        default {
            set key [list sg13_lv_[dict get $model type] w [snap [dict get $model wf]] l [dict get $model l] \
                nf [dict get $model nf] conn_gates 1 botc 0 viasrc 50 viadrn 50 doports 0]
            if {[gate_lift $model] > 0} {
                lappend key gate_to_polycont [expr {[dict get $::sg13g2::ruleset gate_to_polycont] + [gate_lift $model]}]
            }
        }
    }
    return [generated $cell_prefix $key]
}

start_block $block_name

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
            rhigh - rppd {
                set piece [dict get $model piece]
                set segments [dict get $model segments]
                set resistor_pitch [resistor_pitch $model]
                set inset [expr {([dict get $model w] + 0.5) / 2.0}]
                set yr [snap [expr {$base + $piece / 2.0 + 0.6}]]
                for {set segment 0} {$segment < $segments} {incr segment} {
                    set xr [snap [expr {$x + $inset + $segment * $resistor_pitch}]]
                    box values ${xr}um ${yr}um ${xr}um ${yr}um
                    getcell $cell child 0 0 parent ${xr}um ${yr}um
                    identify ${instance}_$segment
                    if {$segment == $segments - 1} break
                    set pad [expr {$segment % 2 ? $yr - $piece / 2.0 - 0.38 : $yr + $piece / 2.0 + 0.1}]
                    rect metal2 [expr {$xr - 0.18}] $pad [expr {$xr + $resistor_pitch + 0.18}] [expr {$pad + 0.28}]
                }
                set xr [snap [expr {$x + $inset}]]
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
                set lift [gate_lift $model]
                # the generator centres the taller cell, so the pad moves by half the lift
                set strap [expr {$bar + 0.025 + $lift / 2.0}]
                rect metal2 [expr {min($xg - 0.1, $edge)}] $strap [expr {max($xg + 0.1, $edge)}] [expr {$strap + 0.2}]
                lappend pins [list $xg [dict get $model gate] metal2 [expr {$strap + 0.2}]]
                set top [expr {max($top, $strap + 0.3)}]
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
# beyond the p nets, except those of right_nets, which follow the n nets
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
set left_spines {}
foreach net [concat [dict get $halves p] [dict get $halves common]] {
    if {$net ni $right_nets} {lappend left_spines $net}
}
set right_spines [dict get $halves n]
foreach net $right_nets {
    if {$net in $shared && $net ni $right_spines} {lappend right_spines $net}
}
foreach {half direction nets} [list left -1 $left_spines right 1 $right_spines] {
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

# Ports named in port_edges leave their spine on a Metal3 stub above the top
# row and run out to the outline on their side, one stub over the other.
set stub_y [dict create]
set band [dict create left [expr {$y + 0.6}] right [expr {$y + 0.6}]]
foreach port $ports {
    if {![dict exists $port_edges $port]} continue
    set edge [dict get $port_edges $port]
    set sw [spine_width $port]
    set ys [expr {[dict get $band $edge] + $sw / 2.0}]
    dict set stub_y $port [snap $ys]
    dict set band $edge [expr {$ys + $sw / 2.0 + 0.4}]
}

# spine lines
set pin_lines {}
foreach net [dict keys $spine] {
    set xsp [lindex [dict get $spine $net] 0]
    set sw [spine_width $net]
    set ys [lsort -real [dict get $spine_span $net]]
    set y0 [expr {[lindex $ys 0] - 0.4}]
    set y1 [expr {[lindex $ys end] + 0.4}]
    if {$y1 - $y0 < 1.0} {set y1 [expr {$y0 + 1.0}]}
    if {[dict exists $stub_y $net]} {
        set y1 [expr {[dict get $stub_y $net] + $sw / 2.0}]
    }
    rect metal4 [expr {$xsp - $sw / 2.0}] $y0 [expr {$xsp + $sw / 2.0}] $y1
    if {$net in $ports && ![dict exists $stub_y $net]} {
        box values [snap [expr {$xsp - 0.1}]]um [snap [expr {$y1 - 0.3}]]um [snap [expr {$xsp + 0.1}]]um [snap [expr {$y1 - 0.1}]]um
        label $net c metal4
        lappend pin_lines [list $net metal4 [snap [expr {$xsp - $sw / 2.0}]] [snap $y0] [snap [expr {$xsp + $sw / 2.0}]] [snap $y1]]
    }
}

# port stubs to the outline and their labels
# The stubs reach 0.5 um past the outermost spines, so that the outermost one
# keeps Metal3's least area.
select top cell
lassign [box values] outline_left outline_bottom outline_right outline_top
set outline_left [expr {$outline_left - 0.5}]
set outline_right [expr {$outline_right + 0.5}]
foreach port [dict keys $stub_y] {
    set xsp [lindex [dict get $spine $port] 0]
    set sw [spine_width $port]
    set ys [dict get $stub_y $port]
    if {[dict get $port_edges $port] eq "left"} {
        set x0 $outline_left
        set x1 [expr {$xsp + $sw / 2.0}]
        set label_x0 $x0
    } else {
        set x0 [expr {$xsp - $sw / 2.0}]
        set x1 $outline_right
        set label_x0 [expr {$x1 - 0.2}]
    }
    rect metal3 $x0 [expr {$ys - $sw / 2.0}] $x1 [expr {$ys + $sw / 2.0}]
    set cut [expr {$sw / 2.0 - 0.05}]
    rect via3 [expr {$xsp - $cut}] [expr {$ys - $cut}] [expr {$xsp + $cut}] [expr {$ys + $cut}]
    box values [snap $label_x0]um [snap [expr {$ys - 0.1}]]um [snap [expr {$label_x0 + 0.2}]]um [snap [expr {$ys + 0.1}]]um
    label $port c metal3
    lappend pin_lines [list $port metal3 [snap $x0] [snap [expr {$ys - $sw / 2.0}]] [snap $x1] [snap [expr {$ys + $sw / 2.0}]]]
}

select top cell
lassign [box values] outline_left outline_bottom outline_right outline_top
set pins_file [open ${block_name}_pins.txt w]
puts $pins_file [format "bbox %.3f %.3f %.3f %.3f" $outline_left $outline_bottom $outline_right $outline_top]
foreach line [lsort -index 0 $pin_lines] {puts $pins_file [join $line " "]}
close $pins_file

select top cell
expand
gds write $block_name.gds
puts "$block_name written to [pwd]/$block_name.gds"
quit -noprompt
