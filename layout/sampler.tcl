# Draws the sampler from the kit's generators into build/layout (Magic, batch).

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Sampling and kick capacitors, as in circuits/sampler.sp (cap_cmim, side in um)
#   name     side   top   bottom
set capacitors {
    csp      28.3   xp    tpp
    csn      28.3   xn    tpn
    kick_p   2.6    tpp   p1_b
    kick_n   2.6    tpn   p1_b
}

# S3 switches, as in circuits/sampler.sp (w in total over all fingers, um)
#   name   type  w   l     ng  drain  gate  source
set switches {
    s3p    nmos  4   0.13  2   xp     p1e   vcmi
    s3n    nmos  4   0.13  2   xn     p1e   vcmi
}

# The p half is drawn left of the axis (x < 0) and the n half is its mirror.
set halves {
    p {sign -1 cap csp kick kick_p switch s3p top xp bottom tpp}
    n {sign 1 cap csn kick kick_n switch s3n top xn bottom tpn}
}

# Positions (um), x as the distance from the axis
set plate_inner 3.0
set cover_half 1.5
set vcmi_x 1.0
set kick_x 7.0
set tab_x 11.0
set switch_x 3.5
set xp_x 6.5
set kick_y 6.0
set plate_bottom 8.9
set vdd_height 1.2

# table checks
foreach {name side top bottom} $capacitors {
    dict set capacitor $name [dict create side $side top $top bottom $bottom]
}
foreach {name type w l ng drain gate source} $switches {
    dict set switch $name [dict create type $type w $w l $l ng $ng drain $drain gate $gate source $source]
}
dict for {half info} $halves {
    set cap [dict get $capacitor [dict get $info cap]]
    set kick [dict get $capacitor [dict get $info kick]]
    set device [dict get $switch [dict get $info switch]]
    if {[dict get $cap top] ne [dict get $info top] || [dict get $cap bottom] ne [dict get $info bottom] ||
        [dict get $kick top] ne [dict get $info bottom] || [dict get $kick bottom] ne "p1_b" ||
        [dict get $device drain] ne [dict get $info top] || [dict get $device gate] ne "p1e" ||
        [dict get $device source] ne "vcmi" || [dict get $device type] ne "nmos"} {
        error "$half half: table nets differ from the wiring drawn here"
    }
    if {[dict get $device ng] != 2} {error "[dict get $info switch]: the wiring expects 2 fingers"}
}

# Shapes of one half are given in p-half coordinates and mirrored for the n half.
proc half_rect {sign layer x0 y0 x1 y1} {
    if {$sign < 0} {
        rect $layer $x0 $y0 $x1 $y1
    } else {
        rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
    }
}

proc half_x {sign x} {
    return [snap [expr {$sign < 0 ? $x : -$x}]]
}

proc place {cell name x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

proc port {name layer x0 y0 x1 y1} {
    pin_label $name $layer $x0 $y0 $x1 $y1
}

proc half_port {sign name layer x0 y0 x1 y1} {
    if {$sign < 0} {
        port $name $layer $x0 $y0 $x1 $y1
    } else {
        port $name $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
    }
}

proc mim_cell {side} {
    return [generated smp_ [list cap_cmim w [snap $side] l [snap $side] doports 0]]
}

start_block sampler

# outline from the larger plate
set largest 0.0
dict for {half info} $halves {
    set largest [expr {max($largest, [dict get $capacitor [dict get $info cap] side])}]
}
set plate_top [snap [expr {$plate_bottom + $largest + 1.2}]]
set xp_y [snap [expr {$plate_top + 2.1}]]
set stub_y [snap [expr {$xp_y + 1.0}]]
set switch_y [snap [expr {$stub_y + 2.2}]]
set vcmi_y [snap [expr {$switch_y + 2.2}]]
set top_edge [snap [expr {$vcmi_y + 1.25}]]
set outer [snap [expr {$plate_inner + $largest + 1.2 + 0.5}]]
set cover_left [expr {-$switch_x - 1.9}]
set channel_top [expr {$switch_y - 1.4}]

dict for {half info} $halves {
    set sign [dict get $info sign]
    set side [dict get $capacitor [dict get $info cap] side]
    set kick_side [dict get $capacitor [dict get $info kick] side]

    # sampling capacitor, its inner lower corner fixed beside the channel
    set plate [expr {$side + 1.2}]
    set xc [expr {-$plate_inner - $plate / 2.0}]
    place [mim_cell $side] [dict get $info cap] [half_x $sign $xc] [expr {$plate_bottom + $plate / 2.0}]

    # kick capacitor under the bottom plate, top plate strapped onto its tab
    set kick_plate [expr {$kick_side + 1.2}]
    place [mim_cell $kick_side] [dict get $info kick] [half_x $sign -$kick_x] $kick_y
    set kick_low [expr {$kick_y - $kick_plate / 2.0}]
    half_rect $sign metal5 [expr {-$tab_x - 1.0}] 2.8 [expr {-$tab_x + 1.0}] [expr {$plate_bottom + 0.5}]
    half_rect $sign metal6 [expr {-$tab_x - 0.85}] [expr {$kick_y - 0.85}] -$kick_x [expr {$kick_y + 0.85}]
    half_rect $sign via5 [expr {-$tab_x - 0.32}] [expr {$kick_y - 0.32}] [expr {-$tab_x + 0.32}] [expr {$kick_y + 0.32}]

    # bottom plate down to the edge
    half_rect $sign via4 [expr {-$tab_x - 0.1}] 3.0 [expr {-$tab_x + 0.1}] 3.2
    half_rect $sign metal4 [expr {-$tab_x - 0.3}] 0 [expr {-$tab_x + 0.3}] 3.35
    half_port $sign [dict get $info bottom] metal4 [expr {-$tab_x - 0.3}] 0 [expr {-$tab_x + 0.3}] 1.0

    # kick bottom plate (p1_b) down to its bar and the edge
    half_rect $sign metal5 [expr {-$kick_x - 0.5}] 3.05 [expr {-$kick_x + 0.5}] [expr {$kick_low + 0.1}]
    half_rect $sign via4 [expr {-$kick_x - 0.1}] 3.2 [expr {-$kick_x + 0.1}] 3.4
    half_rect $sign metal4 [expr {-$kick_x - 0.3}] 2.1 [expr {-$kick_x + 0.3}] 3.55
    half_rect $sign via3 [expr {-$kick_x - 0.1}] 2.2 [expr {-$kick_x + 0.1}] 2.4
    half_rect $sign metal3 [expr {-$kick_x - 0.15}] 0 [expr {-$kick_x + 0.15}] 2.95
    half_rect $sign via2 [expr {-$kick_x - 0.1}] 2.65 [expr {-$kick_x + 0.1}] 2.85
    half_port $sign p1_b metal3 [expr {-$kick_x - 0.15}] 0 [expr {-$kick_x + 0.15}] 1.0

    # vcmi line up the channel, beside p1e and under the vss cover
    half_rect $sign metal3 [expr {-$vcmi_x - 0.15}] 0 [expr {-$vcmi_x + 0.15}] [expr {$vcmi_y + 0.15}]
    half_rect $sign via2 [expr {-$vcmi_x - 0.1}] 1.75 [expr {-$vcmi_x + 0.1}] 1.95
    half_port $sign vcmi metal3 [expr {-$vcmi_x - 0.15}] 0 [expr {-$vcmi_x + 0.15}] 1.0

    # top plate: strap off the plate to a landing, Metal4 up to the edge
    set own_top [expr {$plate_bottom + $plate}]
    half_rect $sign metal6 [expr {-$xp_x - 0.85}] [expr {$own_top - 3.0}] [expr {-$xp_x + 0.85}] [expr {$xp_y + 0.85}]
    half_rect $sign metal5 [expr {-$xp_x - 0.5}] [expr {$xp_y - 1.3}] [expr {-$xp_x + 0.5}] [expr {$xp_y + 0.5}]
    half_rect $sign via5 [expr {-$xp_x - 0.32}] [expr {$xp_y - 0.32}] [expr {-$xp_x + 0.32}] [expr {$xp_y + 0.32}]
    half_rect $sign via4 [expr {-$xp_x - 0.1}] [expr {$xp_y - 1.1}] [expr {-$xp_x + 0.1}] [expr {$xp_y - 0.9}]
    half_rect $sign metal4 [expr {-$xp_x - 0.2}] [expr {$xp_y - 1.25}] [expr {-$xp_x + 0.2}] $top_edge
    half_port $sign [dict get $info top] metal4 [expr {-$xp_x - 0.2}] [expr {$top_edge - 1.0}] [expr {-$xp_x + 0.2}] $top_edge

    # S3, gate contacts on the side away from the top plate
    set device [dict get $switch [dict get $info switch]]
    set finger [expr {double([dict get $device w]) / [dict get $device ng]}]
    set cell [generated smp_ [list sg13_lv_[dict get $device type] w [snap $finger] l [dict get $device l] \
        nf [dict get $device ng] conn_gates 1 botc 0 viasrc 100 viadrn 100 doports 0]]
    set xs [expr {-$switch_x}]
    place $cell [dict get $info switch] [half_x $sign $xs] $switch_y

    # drain (top plate) leaves downward to the landing
    half_rect $sign metal2 [expr {$xs - 0.1}] [expr {$stub_y - 0.15}] [expr {$xs + 0.1}] [expr {$switch_y - 0.9}]
    half_rect $sign metal2 [expr {-$xp_x - 0.15}] [expr {$stub_y - 0.15}] [expr {$xs + 0.1}] [expr {$stub_y + 0.15}]
    half_rect $sign via2 [expr {-$xp_x - 0.1}] [expr {$stub_y - 0.1}] [expr {-$xp_x + 0.1}] [expr {$stub_y + 0.1}]
    half_rect $sign metal3 [expr {-$xp_x - 0.2}] [expr {$stub_y - 0.2}] [expr {-$xp_x + 0.2}] [expr {$stub_y + 0.2}]
    half_rect $sign via3 [expr {-$xp_x - 0.1}] [expr {$stub_y - 0.1}] [expr {-$xp_x + 0.1}] [expr {$stub_y + 0.1}]

    # sources (vcmi) rise over the gate strap to the vcmi track
    foreach offset {-0.51 0.51} {
        set xv [expr {$xs + $offset}]
        half_rect $sign via2 [expr {$xv - 0.1}] [expr {$switch_y - 0.1}] [expr {$xv + 0.1}] [expr {$switch_y + 0.1}]
        half_rect $sign metal3 [expr {$xv - 0.1}] [expr {$switch_y - 0.15}] [expr {$xv + 0.1}] [expr {$vcmi_y + 0.15}]
    }
    half_rect $sign metal3 [expr {$xs - 0.61}] [expr {$vcmi_y - 0.15}] [expr {-$vcmi_x + 0.15}] [expr {$vcmi_y + 0.15}]

    # substrate tie on the side away from the axis, up to the vss cover
    set xt [expr {$xs - 1.46}]
    half_rect $sign psd [expr {$xt - 0.3}] [expr {$switch_y - 1.2}] [expr {$xt + 0.3}] [expr {$switch_y + 1.2}]
    half_rect $sign psc [expr {$xt - 0.18}] [expr {$switch_y - 1.08}] [expr {$xt + 0.18}] [expr {$switch_y + 1.08}]
    half_rect $sign metal1 [expr {$xt - 0.18}] [expr {$switch_y - 1.08}] [expr {$xt + 0.18}] [expr {$switch_y + 1.08}]
    foreach {via metal} {via1 metal2 via2 metal3 via3 {}} {
        half_rect $sign $via [expr {$xt - 0.1}] [expr {$switch_y - 0.1}] [expr {$xt + 0.1}] [expr {$switch_y + 0.1}]
        if {$metal ne ""} {
            half_rect $sign $metal [expr {$xt - 0.15}] [expr {$switch_y - 0.3}] [expr {$xt + 0.15}] [expr {$switch_y + 0.3}]
        }
    }
}

# p1e up the axis to one gate strap across both switches
rect metal3 -0.15 0 0.15 [expr {$switch_y + 1.275}]
rect via2 -0.1 [expr {$switch_y + 1.025}] 0.1 [expr {$switch_y + 1.225}]
rect metal2 [expr {-$switch_x - 0.51}] [expr {$switch_y + 0.98}] [expr {$switch_x + 0.51}] [expr {$switch_y + 1.27}]
port p1e metal3 -0.15 0 0.15 1.0

# shared bars: vcmi halves and the two kick bottom plates
rect metal2 [expr {-$vcmi_x - 0.15}] 1.7 [expr {$vcmi_x + 0.15}] 2.0
rect metal2 [expr {-$kick_x - 0.15}] 2.6 [expr {$kick_x + 0.15}] 2.9

# vss cover over the channel and the switches, out at both edges. The p1e and
# vcmi pins lie under its bottom end, so the top cell brings them in on Metal3
# beneath its own vss strap.
rect metal4 -$cover_half 0 $cover_half $channel_top
rect metal4 $cover_left $channel_top [expr {-$cover_left}] $top_edge
port vss metal4 -$cover_half 0 $cover_half 1.0
port vss metal4 $cover_left [expr {$top_edge - 1.0}] [expr {-$cover_left}] $top_edge

# vdd rail along the bottom edge
rect metal2 -$outer 0 $outer $vdd_height
port vdd metal2 -$outer 0 [expr {-$outer + 1.0}] $vdd_height
port vdd metal2 [expr {$outer - 1.0}] 0 $outer $vdd_height

select top cell
expand
write_pins sampler [list -$outer 0 $outer $top_edge]

gds write sampler.gds
puts "sampler written to [pwd]/sampler.gds"
quit -noprompt
