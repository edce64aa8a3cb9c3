# track_hold, the drawn blocks placed as cells and wired by hand (Magic, batch)

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Connections, as in circuits/track_hold.sp. A pin is BLOCK.PIN from the
# block's pins file (.left/.right or .bottom/.top where a name has two pieces),
# port.NAME for a port of track_hold, or bus.vdd/bus.vss. The route gives the
# moves out of the first pin (x or y, then a lane of the floorplan); from there
# the second pin is reached directly. Horizontal runs are Metal3 and vertical
# runs Metal4. "via" joins a loop-break pair of the core where the gate's
# track passes under the driver's spine.
#   net      from            to              route
set connections {
    tpp      s1p.out         sam.tpp         {x s1p_out y tpp}
    tpp      s2p.out         sam.tpp         {x s2p_out y tpp}
    tpn      s1n.out         sam.tpn         {x s1n_out y tpn}
    tpn      s2n.out         sam.tpn         {x s2n_out y tpn}
    outp     ota.outp        s4.in           {y outp}
    outp     s2p.in          s4.in           {x s2p_in y outp}
    outp     port.outp       ota.outp        {}
    outn     ota.outn        s4.out          {y outn}
    outn     s2n.in          s4.out          {x s2n_in y outn}
    outn     port.outn       ota.outn        {}
    vinp     port.vinp       s1p.in          {}
    vinn     port.vinn       s1n.in          {}
    xp       sam.xp          port.xp         {y channel}
    xn       sam.xn          port.xn         {y channel}
    amp_inp  ota.inp         port.amp_inp    {}
    amp_inn  ota.inn         port.amp_inn    {}
    vcm      bias.vcm        ota.vcm         {}
    vcm      bias.vcm        port.vcm        {x vcm_riser y vcm_exit}
    vbn      bias.vbn        ota.vbn         {}
    vbnc     bias.vbnc       ota.vbnc        {}
    vbp      bias.vbp        ota.vbp         {}
    vbpc     bias.vbpc       ota.vbpc        {}
    vrefn    bias.vrefn      ota.vrefn       {}
    vrefp    bias.vrefp      ota.vrefp       {}
    vcmi     bias.vcmi       sam.vcmi.left   {x vcmi_riser y vcmi}
    vcmi     bias.vcmi       sam.vcmi.right  {x vcmi_riser y vcmi}
    iref     port.iref       bias.iref       {}
    p1       port.p1         s1p.on          {y p1}
    p1       port.p1         s1n.on          {y p1}
    p1_b     port.p1_b       s1p.on_b        {y p1_b}
    p1_b     port.p1_b       s1n.on_b        {y p1_b}
    p1_b     port.p1_b       sam.p1_b.left   {y p1_b}
    p1_b     port.p1_b       sam.p1_b.right  {y p1_b}
    p1e      port.p1e        sam.p1e         {y p1e}
    p2       port.p2         s2p.on          {y p2}
    p2       port.p2         s2n.on          {y p2}
    p2_b     port.p2_b       s2p.on_b        {y p2_b}
    p2_b     port.p2_b       s2n.on_b        {y p2_b}
    p1r      port.p1r        s4.on           {}
    p1r_b    port.p1r_b      s4.on_b         {}
    bn_p     ota.bn_drv_p    ota.bn_gate_p   via
    bn_n     ota.bn_drv_n    ota.bn_gate_n   via
    bp_p     ota.bp_drv_p    ota.bp_gate_p   via
    bp_n     ota.bp_drv_n    ota.bp_gate_n   via
    cm       ota.cm_drv      ota.cm_gate     via
    bncm     ota.bncm_drv    ota.bncm_gate   via
    bpcm     ota.bpcm_drv    ota.bpcm_gate   via
}

# Supplies, as wide runs (um)
#   net  from            to              width  route
set supplies {
    vdd  ota.vdd         bus.vdd         1.0    {}
    vss  ota.vss         bus.vss         1.0    {}
    vdd  bias.vdd        bus.vdd         1.0    {x bias_vdd}
    vss  bias.vss        bus.vss         1.0    {x bias_vss}
    vdd  s1p.vdd         s2p.vdd         1.0    {}
    vss  s1p.vss         s2p.vss         1.0    {}
    vdd  s1p.vdd         bus.vdd         1.0    {x s1p_vdd}
    vss  s1p.vss         bus.vss         1.0    {x s1p_vss}
    vdd  s1n.vdd         s2n.vdd         1.0    {}
    vss  s1n.vss         s2n.vss         1.0    {}
    vdd  s1n.vdd         bus.vdd         1.0    {x s1n_vdd}
    vss  s1n.vss         bus.vss         1.0    {x s1n_vss}
    vdd  s4.vdd          bus.vdd         1.0    {x s4_vdd}
    vss  s4.vss          bus.vss         1.0    {x s4_vss}
    vdd  sam.vdd.left    bus.vdd         1.0    {}
    vdd  sam.vdd.right   bus.vdd         1.0    {}
    vss  sam.vss.top     ota.vss_rail    3.0    {x 0}
}

# Blocks, placed by their cells' origins. A mirrored one is flipped about its
# own vertical axis.
#   name  cell              mirrored
set blocks {
    ota   ota_core          0
    bias  bias_gen          0
    sam   sampler           0
    s1p   bootstrap_switch  0
    s2p   bootstrap_switch  0
    s2n   bootstrap_switch  1
    s1n   bootstrap_switch  1
    s4    bootstrap_switch  0
}

# Floorplan (um). The core sits at the origin with bias_gen on its left. The
# sampler is centred under it with S2 and S1 on either side, S4 below, and the
# clock lanes and supply buses between them and the bottom edge.
set signal_width 0.3
set channel_y -4.0
set sampler_top -6.0
set switch_gap 5.0
set lane_step 2.0
set s4_drop 17.0
set bias_gap 4.0
set edge_margin 3.0

# The bias lines cross the core's outer spines straight at the height of its
# CMFB capacitor row, where it has no tracks between y 146.4 and 174.7, so
# bias_gen is lifted to put its outputs (141.4 to 146.6 in its own frame) there.
set bias_lift 10.0

# The sampler's vss cover is tied to the core's vss track in its lowest
# channel (y 0.9 to 1.5, vbn below it), straight up between xp and xn.
set core_vss_rail {-8.0 0.9 8.0 1.5}

# The blocks are read as GDS and written back unchanged, so the resistor
# markers that mark_resistors.py added (layers Magic does not know) survive.
start_block track_hold
gds readonly true
foreach cell [lsort -unique [lmap {name cell mirrored} $blocks {set cell}]] {
    gds read $cell.gds
}
load track_hold

# pins files, with the pieces of a repeated name told apart by their place
proc read_pins {cell} {
    set file [open ${cell}_pins.txt]
    set pieces {}
    set bbox {}
    foreach line [split [read $file] \n] {
        if {[llength $line] == 5 && [lindex $line 0] eq "bbox"} {
            set bbox [lrange $line 1 end]
        } elseif {[llength $line] == 6} {
            lappend pieces $line
        }
    }
    close $file
    set pins [dict create]
    foreach piece $pieces {
        lassign $piece name layer x0 y0 x1 y1
        set same [lsearch -all -inline -index 0 $pieces $name]
        if {[llength $same] == 1} {
            dict set pins $name [list $layer $x0 $y0 $x1 $y1]
            continue
        }
        if {[llength $same] != 2} {error "$cell: $name has [llength $same] pieces"}
        lassign [lindex $same 0] _ _ ax0 ay0 ax1 ay1
        lassign [lindex $same 1] _ _ bx0 by0 bx1 by1
        if {abs(($ax0 + $ax1) - ($bx0 + $bx1)) > 1e-6} {
            set side [expr {$x0 + $x1 < ($ax0 + $ax1 + $bx0 + $bx1) / 2.0 ? "left" : "right"}]
        } else {
            set side [expr {$y0 + $y1 < ($ay0 + $ay1 + $by0 + $by1) / 2.0 ? "bottom" : "top"}]
        }
        dict set pins $name.$side [list $layer $x0 $y0 $x1 $y1]
    }
    return [list $bbox $pins]
}

set cell_pins [dict create]
foreach {name cell mirrored} $blocks {
    if {![dict exists $cell_pins $cell]} {dict set cell_pins $cell [read_pins $cell]}
}
proc cell_bbox {cell} {
    global cell_pins
    return [lindex [dict get $cell_pins $cell] 0]
}

# placement
lassign [cell_bbox ota_core] core_left core_bottom core_right core_top
lassign [cell_bbox sampler] sampler_left sampler_bottom sampler_right sampler_top_local
lassign [cell_bbox bootstrap_switch] switch_left switch_bottom switch_right switch_top
lassign [cell_bbox bias_gen] bias_left bias_bottom bias_right bias_top
set switch_width [expr {$switch_right - $switch_left}]
set switch_height [expr {$switch_top - $switch_bottom}]
set sampler_y [snap [expr {$sampler_top - $sampler_top_local}]]
set row_y [snap [expr {$sampler_y + $sampler_bottom}]]
set inner [expr {$sampler_right + $switch_gap}]
set outer [expr {$inner + $switch_width + $switch_gap}]
set s4_y [snap [expr {$row_y - $s4_drop - $switch_height}]]
set origin [dict create \
    ota  [list 0 0] \
    bias [list [expr {$core_left - $bias_gap - $bias_right}] $bias_lift] \
    sam  [list 0 $sampler_y] \
    s2p  [list [expr {-$inner - $switch_width}] $row_y] \
    s1p  [list [expr {-$outer - $switch_width}] $row_y] \
    s2n  [list [expr {$inner + $switch_width}] $row_y] \
    s1n  [list [expr {$outer + $switch_width}] $row_y] \
    s4   [list [expr {-$switch_width / 2.0}] $s4_y]]

set pin [dict create]
set block_box [dict create]
foreach {name cell mirrored} $blocks {
    lassign [dict get $origin $name] ox oy
    set ox [snap $ox]
    set oy [snap $oy]
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    if {$mirrored} {
        getcell $cell h child 0 0 parent ${ox}um ${oy}um
    } else {
        getcell $cell child 0 0 parent ${ox}um ${oy}um
    }
    identify $name
    set sign [expr {$mirrored ? -1 : 1}]
    lassign [cell_bbox $cell] x0 y0 x1 y1
    dict set block_box $name [list [expr {min($ox + $sign * $x0, $ox + $sign * $x1)}] [expr {$oy + $y0}] \
        [expr {max($ox + $sign * $x0, $ox + $sign * $x1)}] [expr {$oy + $y1}]]
    dict for {pin_name piece} [lindex [dict get $cell_pins $cell] 1] {
        lassign $piece layer x0 y0 x1 y1
        if {$mirrored && [regexp {^(.*)\.(left|right)$} $pin_name -> base side]} {
            set pin_name $base.[expr {$side eq "left" ? "right" : "left"}]
        }
        dict set pin $name.$pin_name [list $layer [snap [expr {min($ox + $sign * $x0, $ox + $sign * $x1)}]] [snap [expr {$oy + $y0}]] \
            [snap [expr {max($ox + $sign * $x0, $ox + $sign * $x1)}]] [snap [expr {$oy + $y1}]]]
    }
}
dict set pin ota.vss_rail [list metal3 {*}$core_vss_rail]

proc pin_x {name} {
    global pin
    lassign [dict get $pin $name] layer x0 y0 x1 y1
    return [snap [expr {($x0 + $x1) / 2.0}]]
}
proc pin_y {name} {
    global pin
    lassign [dict get $pin $name] layer x0 y0 x1 y1
    return [snap [expr {($y0 + $y1) / 2.0}]]
}
proc block_edge {name side} {
    global block_box
    return [lindex [dict get $block_box $name] [lsearch {left bottom right top} $side]]
}

# outline and supply buses
set bottom_edge [snap [expr {$s4_y - 8.0}]]
set right_edge [snap [expr {$core_right + $edge_margin}]]
set bias_vss [snap [expr {[block_edge bias left] - 2.0}]]
set bias_vdd [snap [expr {$bias_vss - 2.0}]]
set left_edge [snap [expr {$bias_vdd - 2.0}]]
set vdd_bus_y [snap [expr {$s4_y - 3.0}]]
set vss_bus_y [snap [expr {$s4_y - 5.5}]]
dict set pin bus.vdd [list metal3 $left_edge [expr {$vdd_bus_y - 0.5}] $right_edge [expr {$vdd_bus_y + 0.5}]]
dict set pin bus.vss [list metal3 $left_edge [expr {$vss_bus_y - 0.75}] $right_edge [expr {$vss_bus_y + 0.75}]]

# lanes
set lane [dict create \
    channel    $channel_y \
    tpp        [expr {$row_y - 1.5 * $lane_step}] \
    tpn        [expr {$row_y - 1.5 * $lane_step}] \
    p1_b       [expr {$row_y - 2.5 * $lane_step}] \
    p1         [expr {$row_y - 3.5 * $lane_step}] \
    p2         [expr {$row_y - 4.5 * $lane_step}] \
    p2_b       [expr {$row_y - 5.5 * $lane_step}] \
    p1e        [expr {$row_y - 6.5 * $lane_step}] \
    vcmi       [expr {$row_y - 7.5 * $lane_step}] \
    outp       [pin_y s4.in] \
    outn       [pin_y s4.out] \
    s1p_out    [expr {[block_edge s1p right] + 1.0}] \
    s2p_out    [expr {[block_edge s2p right] + 1.0}] \
    s2p_in     [expr {[block_edge s2p left] - 1.0}] \
    s1n_out    [expr {[block_edge s1n left] - 1.0}] \
    s2n_out    [expr {[block_edge s2n left] - 1.0}] \
    s2n_in     [expr {[block_edge s2n right] + 1.0}] \
    s1p_vdd    [expr {[block_edge s1p left] - 2.5}] \
    s1p_vss    [expr {[block_edge s1p left] - 4.5}] \
    s1n_vdd    [expr {[block_edge s1n right] + 2.5}] \
    s1n_vss    [expr {[block_edge s1n right] + 4.5}] \
    s4_vdd     [expr {[block_edge s4 right] + 2.5}] \
    s4_vss     [expr {[block_edge s4 left] + 15.5}] \
    bias_vdd   $bias_vdd \
    bias_vss   $bias_vss \
    vcmi_riser [expr {$core_left - 2.0}] \
    vcm_riser  [expr {$core_left - 3.0}] \
    vcm_exit   [expr {[block_edge bias top] + 2.0}]]
if {[dict get $lane vcmi] - $signal_width < [block_edge s4 top] + 1.0} {error "S4 sits in the vcmi lane"}

# Ports: clocks, inputs and outputs on Metal4 stubs at the bottom edge, the
# top plates and the OTA inputs on Metal3 at the ends of their runs, bias
# and supplies on the left edge
set clock_ports {p1e -14 p1e_b 14 p1 -20 p1_b 20 p2 -26 p2_b 26}
set bottom_ports [concat $clock_ports [list \
    p1r [pin_x s4.on] p1r_b [pin_x s4.on_b] \
    vinp [expr {[block_edge s1p left] - 1.0}] vinn [expr {[block_edge s1n right] + 1.0}] \
    outp [pin_x ota.outp] outn [pin_x ota.outn]]]
foreach {name x} $bottom_ports {
    set x [snap $x]
    dict set pin port.$name [list metal4 [expr {$x - 0.15}] $bottom_edge [expr {$x + 0.15}] [expr {$bottom_edge + 1.0}]]
}
proc side_port {name x0 y x1} {
    global pin
    dict set pin port.$name [list metal3 [snap $x0] [snap [expr {$y - 0.15}]] [snap $x1] [snap [expr {$y + 0.15}]]]
}
set inp_track [snap [expr {[lindex [dict get $pin ota.inp] 2] + 0.4}]]
set inn_track [snap [expr {[lindex [dict get $pin ota.inn] 2] + 0.4}]]
side_port xp -$right_edge $channel_y [expr {1.0 - $right_edge}]
side_port xn [expr {$right_edge - 1.0}] $channel_y $right_edge
side_port amp_inp [expr {$core_left - 1.0}] $inp_track $core_left
side_port amp_inn [expr {$right_edge - 1.0}] $inn_track $right_edge
side_port iref $left_edge [pin_y bias.iref] [expr {$left_edge + 1.0}]
side_port vcm $left_edge [dict get $lane vcm_exit] [expr {$left_edge + 1.0}]

# drawing, with every shape kept for the spacing check
set shapes {}
proc draw {net layer x0 y0 x1 y1} {
    global shapes
    rect $layer $x0 $y0 $x1 $y1
    if {$layer in {metal3 metal4}} {lappend shapes [list $net $layer $x0 $y0 $x1 $y1]}
}

proc via_at {net x y width {clip {}}} {
    set half [expr {max(0.1, ($width - 0.1) / 2.0)}]
    set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    if {$clip ne ""} {
        lassign $clip cx0 cy0 cx1 cy1
        lassign $box bx0 by0 bx1 by1
        set box [list [expr {max($bx0, $cx0 + 0.05)}] [expr {max($by0, $cy0 + 0.05)}] \
            [expr {min($bx1, $cx1 - 0.05)}] [expr {min($by1, $cy1 - 0.05)}]]
        lassign $box bx0 by0 bx1 by1
        if {$bx1 - $bx0 < 0.2 || $by1 - $by0 < 0.2} {
            set box [list [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
        }
    }
    rect via3 {*}$box
}

proc segment {net width ax ay bx by} {
    set half [expr {$width / 2.0}]
    if {$ay == $by && $ax != $bx} {
        draw $net metal3 [expr {min($ax, $bx) - $half}] [expr {$ay - $half}] [expr {max($ax, $bx) + $half}] [expr {$ay + $half}]
    } elseif {$ax == $bx && $ay != $by} {
        draw $net metal4 [expr {$ax - $half}] [expr {min($ay, $by) - $half}] [expr {$ax + $half}] [expr {max($ay, $by) + $half}]
    }
}

proc clamp {value low high} {
    if {$low > $high} {return [snap [expr {($low + $high) / 2.0}]]}
    return [snap [expr {min(max($value, $low), $high)}]]
}

# A pin is vertical (fixed x), horizontal (fixed y) or, for a Metal3 pin at a
# block's bottom edge or a Metal2 pad, a fixed point. The sampler's Metal3
# pins lie under its vss cover, so they are led down on Metal3 first.
proc pin_kind {name} {
    global pin
    lassign [dict get $pin $name] layer x0 y0 x1 y1
    if {$layer eq "metal2"} {return point}
    if {$layer eq "metal3" && [string match sam.* $name]} {return point}
    if {$x1 - $x0 < $y1 - $y0} {return vertical}
    return horizontal
}

proc pin_point {net name width} {
    global pin
    lassign [dict get $pin $name] layer x0 y0 x1 y1
    set x [snap [expr {($x0 + $x1) / 2.0}]]
    if {$layer eq "metal2"} {
        set y [snap [expr {($y0 + $y1) / 2.0}]]
        rect via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        draw $net metal3 [expr {$x - $width / 2.0}] [expr {$y - $width / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $width / 2.0}]
        return [list $x $y metal3]
    }
    set y [snap [expr {$y0 - 1.0}]]
    draw $net metal3 $x0 [expr {$y - 0.15}] $x1 $y0
    return [list $x $y metal3]
}

proc lane_value {name} {
    global lane
    return [snap [expr {[string is double -strict $name] ? $name : [dict get $lane $name]}]]
}

# one run of a connection: the route's moves, then straight to the second pin
proc route {net from to moves width} {
    global pin
    set points {}
    set kind_from [pin_kind $from]
    set kind_to [pin_kind $to]
    lassign [dict get $pin $from] layer_from fx0 fy0 fx1 fy1
    lassign [dict get $pin $to] layer_to tx0 ty0 tx1 ty1
    set half [expr {$width / 2.0}]

    # first point
    set first_axis [lindex $moves 0]
    set first_value [expr {[llength $moves] ? [lane_value [lindex $moves 1]] : ""}]
    switch $kind_from {
        point {lassign [pin_point $net $from $width] x y layer_from}
        vertical {
            set x [snap [expr {($fx0 + $fx1) / 2.0}]]
            if {$first_axis eq "y"} {
                set y [clamp $first_value [expr {$fy0 + $half}] [expr {$fy1 - $half}]]
            } elseif {$first_axis eq "" && $kind_to ne "point"} {
                set y [clamp [expr {($ty0 + $ty1) / 2.0}] [expr {$fy0 + $half}] [expr {$fy1 - $half}]]
            } else {
                error "$net: $from needs a vertical first move"
            }
        }
        horizontal {
            set y [snap [expr {($fy0 + $fy1) / 2.0}]]
            if {$first_axis eq "x"} {
                set x [clamp $first_value [expr {$fx0 + $half}] [expr {$fx1 - $half}]]
            } elseif {$first_axis eq ""} {
                set x [clamp [expr {($tx0 + $tx1) / 2.0}] [expr {$fx0 + $half}] [expr {$fx1 - $half}]]
            } else {
                error "$net: $from needs a horizontal first move"
            }
        }
    }
    lappend points [list $x $y]

    # moves
    set last ""
    foreach {axis name} $moves {
        set value [lane_value $name]
        if {$axis eq "x"} {set x $value} else {set y $value}
        lappend points [list $x $y]
        set last $axis
    }

    # last leg
    switch $kind_to {
        point {
            lassign [pin_point $net $to $width] px py layer_to
            if {$last eq "x"} {
                lappend points [list $x $py] [list $px $py]
            } else {
                lappend points [list $px $y] [list $px $py]
            }
        }
        vertical {
            set px [snap [expr {($tx0 + $tx1) / 2.0}]]
            set py [clamp $y [expr {$ty0 + $half}] [expr {$ty1 - $half}]]
            lappend points [list $px $y] [list $px $py]
        }
        horizontal {
            set py [snap [expr {($ty0 + $ty1) / 2.0}]]
            set px [clamp $x [expr {$tx0 + $half}] [expr {$tx1 - $half}]]
            lappend points [list $x $py] [list $px $py]
        }
    }

    # drop repeated points, then draw the runs and the vias at the bends
    set path {}
    foreach point $points {
        if {![llength $path] || $point ne [lindex $path end]} {lappend path $point}
    }
    for {set i 0} {$i < [llength $path] - 1} {incr i} {
        lassign [lindex $path $i] ax ay
        lassign [lindex $path [expr {$i + 1}]] bx by
        if {$ax != $bx && $ay != $by} {error "$net: diagonal run from $from to $to"}
        segment $net $width $ax $ay $bx $by
    }
    set layers {}
    for {set i 0} {$i < [llength $path] - 1} {incr i} {
        lassign [lindex $path $i] ax ay
        lassign [lindex $path [expr {$i + 1}]] bx by
        lappend layers [expr {$ay == $by ? "metal3" : "metal4"}]
    }
    if {![llength $layers]} {
        if {$layer_from ne $layer_to} {via_at $net {*}[lindex $path 0] $width}
        return
    }
    if {[lindex $layers 0] ne $layer_from} {
        via_at $net {*}[lindex $path 0] $width [expr {$kind_from eq "point" ? {} : [list $fx0 $fy0 $fx1 $fy1]}]
    }
    for {set i 1} {$i < [llength $layers]} {incr i} {
        if {[lindex $layers $i] ne [lindex $layers [expr {$i - 1}]]} {
            via_at $net {*}[lindex $path $i] $width
        }
    }
    if {[lindex $layers end] ne $layer_to} {
        via_at $net {*}[lindex $path end] $width [expr {$kind_to eq "point" ? {} : [list $tx0 $ty0 $tx1 $ty1]}]
    }
}

# A loop-break pair: the gate's spine holds one track, which runs inward
# under the driver's spine; the driver's spine is lengthened to it if short.
proc join_pair {net driver gate} {
    global pin
    lassign [dict get $pin $driver] _ dx0 dy0 dx1 dy1
    lassign [dict get $pin $gate] _ gx0 gy0 gx1 gy1
    if {abs($gy1 - $gy0 - 1.0) > 1e-6} {error "$gate holds more than one track"}
    set xd [snap [expr {($dx0 + $dx1) / 2.0}]]
    set xg [expr {($gx0 + $gx1) / 2.0}]
    if {$xd * $xg <= 0 || abs($xd) >= abs($xg)} {error "$gate's track does not pass under $driver"}
    set y [snap [expr {$gy0 + 0.4}]]
    if {$y - 0.15 < $dy0} {draw $net metal4 $dx0 [expr {$y - 0.15}] $dx1 $dy0}
    if {$y + 0.15 > $dy1} {draw $net metal4 $dx0 $dy1 $dx1 [expr {$y + 0.15}]}
    rect via3 [expr {$xd - 0.1}] [expr {$y - 0.1}] [expr {$xd + 0.1}] [expr {$y + 0.1}]
}

# supply buses
foreach bus {vdd vss} {
    lassign [dict get $pin bus.$bus] layer x0 y0 x1 y1
    draw $bus metal3 $x0 $y0 $x1 $y1
}

# port stubs
foreach name [dict keys $pin port.*] {
    lassign [dict get $pin $name] layer x0 y0 x1 y1
    draw [string range $name 5 end] $layer $x0 $y0 $x1 $y1
}

# wiring
foreach {net from to how} $connections {
    if {$how eq "via"} {
        join_pair $net $from $to
    } else {
        route $net $from $to $how $signal_width
    }
}
foreach {net from to width how} $supplies {
    route $net $from $to $how $width
}

# port labels
set ports [concat [dict keys $bottom_ports] {xp xn amp_inp amp_inn iref vcm}]

foreach name $ports {
    pin_label $name {*}[dict get $pin port.$name]
}
foreach bus {vdd vss} {
    lassign [dict get $pin bus.$bus] layer x0 y0 x1 y1
    pin_label $bus $layer $x0 $y0 [expr {$x0 + 1.0}] $y1
}

# Spacing check of the drawn wiring against itself and the block pins, by
# net. It catches slips in the tables; the kit's DRC has the last word.
set pin_net [dict create]
foreach {net from to how} $connections {
    dict set pin_net $from $net
    dict set pin_net $to $net
}
foreach {net from to width how} $supplies {
    dict set pin_net $from $net
    dict set pin_net $to $net
}
set checked $shapes
dict for {name piece} $pin {
    if {![string match port.* $name] && ![string match bus.* $name]} {
        set net [expr {[dict exists $pin_net $name] ? [dict get $pin_net $name] : $name}]
        lappend checked [list $net {*}$piece]
    }
}
set clashes 0
for {set i 0} {$i < [llength $checked]} {incr i} {
    lassign [lindex $checked $i] net_a layer_a ax0 ay0 ax1 ay1
    for {set j [expr {$i + 1}]} {$j < [llength $checked]} {incr j} {
        lassign [lindex $checked $j] net_b layer_b bx0 by0 bx1 by1
        if {$net_a eq $net_b || $layer_a ne $layer_b} continue
        set gap_x [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
        set gap_y [expr {max($by0 - $ay1, $ay0 - $by1)}]
        if {max($gap_x, $gap_y) < 0.21} {
            puts stderr "too close on $layer_a: $net_a $ax0 $ay0 $ax1 $ay1 and $net_b $bx0 $by0 $bx1 $by1"
            incr clashes
        }
    }
}
if {$clashes} {error "$clashes wiring clashes"}

write_pins track_hold [list $left_edge $bottom_edge $right_edge $core_top]

select top cell
expand
gds write track_hold.gds
puts "track_hold written to [pwd]/track_hold.gds"
quit -noprompt
