# Drawing helpers shared by the block scripts (Magic, batch)

set grid 0.005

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

# One generated cell for each generator and parameter list. Magic names a
# generated cell by a short hash of its parameters and draws a colliding size
# into the cell already there, so every cell is renamed at once to free its
# name. The prefix keeps the names of two blocks apart in one top cell.
set generated_cells [dict create]
proc generated {prefix key} {
    global generated_cells
    if {![dict exists $generated_cells $key]} {
        box values 0 0 0 0
        set scratch gen[dict size $generated_cells]
        magic::gencell sg13g2::[lindex $key 0] $scratch {*}[lrange $key 1 end]
        set made [instance list celldef $scratch]
        set unique ${prefix}${made}_[dict size $generated_cells]
        cellname rename $made $unique
        dict set generated_cells $key $unique
        select cell $scratch
        delete
    }
    return [dict get $generated_cells $key]
}

# A port piece labelled at its centre and kept for the block's pins file
set pin_lines {}
proc pin_label {name layer x0 y0 x1 y1} {
    global pin_lines
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    box values [snap [expr {$xc - 0.1}]]um [snap [expr {$yc - 0.1}]]um [snap [expr {$xc + 0.1}]]um [snap [expr {$yc + 0.1}]]um
    label $name c $layer
    lappend pin_lines [format "%s %s %.3f %.3f %.3f %.3f" $name $layer $x0 $y0 $x1 $y1]
}

# The block's pins file, which track_hold reads: its outline, then every piece
# that pin_label kept
proc write_pins {name outline} {
    global pin_lines
    set file [open ${name}_pins.txt w]
    puts $file [format "bbox %.3f %.3f %.3f %.3f" {*}$outline]
    foreach line $pin_lines {puts $file $line}
    close $file
}

# A block script starts from an empty output folder and an empty cell.
proc start_block {name} {
    global env
    set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
    file mkdir $out
    cd $out
    foreach old [glob -nocomplain $name.mag $name.gds] {file delete $old}
    drc off
    load $name -force
}
