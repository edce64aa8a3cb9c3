# Coupling bench: the clock lines' capacitance to each top plate and OTA input
# of the extracted track_hold, read from the netlist that signoff gives. A
# difference between the two top plates turns every clock edge into a
# differential step of the held value.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hold.tcl]

set clocks {p1 p1_b p1e p1e_b p1r p1r_b p2 p2_b}
set plates {xp xn amp_inp amp_inn}

set subckts [hold::netlist_subckts]
if {![dict exists $subckts track_hold]} {
    error "coupling: the netlist has no track_hold"
}
set body [dict get $subckts track_hold body]
foreach line $body {
    if {[string index $line 0] eq "x" && [dict exists $subckts [lindex [devices::instance $line] 2]]} {
        error "coupling: track_hold is its schematic ([lindex $line 0] is a block), so it has no drawn couplings"
    }
}

set sums {}
foreach plate $plates {
    dict set sums $plate 0.0
}
foreach line $body {
    if {[string index $line 0] ne "c" || [llength $line] != 4} {
        continue
    }
    lassign $line name first second value
    foreach {plate other} [list $first $second $second $first] {
        if {$plate in $plates && $other in $clocks} {
            dict set sums $plate [expr {[dict get $sums $plate] + [devices::number $value]}]
        }
    }
}

foreach plate $plates {
    puts [format "clock_%s_ff = %.4f" $plate [expr {1e15 * [dict get $sums $plate]}]]
}
puts [format "clock_difference_ff = %.4f" [expr {1e15 * abs([dict get $sums xp] - [dict get $sums xn])}]]
