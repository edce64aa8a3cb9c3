#!/usr/bin/env tclsh
# Adds the n-well capacitance of the boosted node to the extracted bootstrap_switch:
#   tclsh scripts/well_cap.tcl build/extracted/bootstrap_switch.spice build/layout/bootstrap_switch_nwell.txt OUT
#
# The layout script writes the drawn well's area, perimeter and junction
# capacitance, which neither the PSP model nor Magic's extraction carries. The
# capacitor goes from top to vss just before the subcircuit's .ends, and every
# other line is copied as it is.

proc fail {message} {
    puts stderr "well_cap: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] != 3} {
    fail "usage: well_cap.tcl EXTRACTED NWELL OUT"
}
lassign $argv extracted nwell target

# the well: area_um2 A perimeter_um P cap_ff C, with C = 0.07 A + 0.47 P
set words [regexp -all -inline {\S+} [read_text $nwell]]
if {[llength $words] != 6 || [lindex $words 0] ne "area_um2" || [lindex $words 2] ne "perimeter_um"
        || [lindex $words 4] ne "cap_ff"} {
    fail "$nwell is not one line 'area_um2 A perimeter_um P cap_ff C'"
}
lassign $words -> area -> perimeter -> cap
foreach value [list $area $perimeter $cap] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$nwell has '$value' where a positive number belongs"
    }
}
# The file gives C to 0.01 fF, so a larger difference is a file that was edited or mixed up.
set expected [expr {0.07 * $area + 0.47 * $perimeter}]
if {abs($cap - $expected) > 0.006} {
    fail "$nwell gives $cap fF, but its area and perimeter give [format %.2f $expected] fF"
}

# the subcircuit and its top net
set lines [split [read_text $extracted] \n]
set start -1
set finish -1
set has_top 0
set index 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $fields 0]]
    if {$start < 0} {
        if {$first eq ".subckt" && [string tolower [lindex $fields 1]] eq "bootstrap_switch"} {
            set start $index
        }
    } elseif {$first eq ".ends"} {
        set finish $index
        break
    } elseif {$first ne "" && ![string match {[*$]*} $first]} {
        if {[string match -nocase cnwell_top $first]} {
            fail "$extracted already has Cnwell_top"
        }
        if {"top" in [lrange $fields 1 end]} {
            set has_top 1
        }
    }
    incr index
}
if {$start < 0} {
    fail "$extracted has no subcircuit bootstrap_switch"
}
if {$finish < 0} {
    fail "$extracted has no .ends for bootstrap_switch"
}
if {!$has_top} {
    fail "$extracted has no net top in bootstrap_switch"
}

set lines [linsert $lines $finish "Cnwell_top top vss ${cap}f"]
set channel [open $target w]
puts -nonewline $channel [join $lines \n]
close $channel
