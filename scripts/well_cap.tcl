#!/usr/bin/env tclsh
# Adds the n-well capacitance of the boosted node to the extracted bootstrap_switch:
#   tclsh scripts/well_cap.tcl ?-cell NAME -nets NET,NET? EXTRACTED NWELL OUT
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

# In the extracted track_hold every placed switch has its own boosted net
# (xs1p_top and the rest), each with one such well: -cell track_hold -nets LIST.
set cell bootstrap_switch
set nets {top}
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -cell {set cell [string tolower [lindex $argv 1]]}
        -nets {set nets [split [string tolower [lindex $argv 1]] ,]}
        default {fail "unknown option [lindex $argv 0]"}
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 3 || [llength $nets] == 0} {
    fail "usage: well_cap.tcl ?-cell NAME? ?-nets NET,NET? EXTRACTED NWELL OUT"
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
set found {}
set index 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $fields 0]]
    if {$start < 0} {
        if {$first eq ".subckt" && [string tolower [lindex $fields 1]] eq $cell} {
            set start $index
        }
    } elseif {$first eq ".ends"} {
        set finish $index
        break
    } elseif {$first ne "" && ![string match {[*$]*} $first]} {
        if {[string match -nocase cnwell_* $first]} {
            fail "$extracted already has $first"
        }
        foreach net $nets {
            if {$net in [string tolower [lrange $fields 1 end]]} {
                dict set found $net 1
            }
        }
    }
    incr index
}
if {$start < 0} {
    fail "$extracted has no subcircuit $cell"
}
if {$finish < 0} {
    fail "$extracted has no .ends for $cell"
}
set added {}
foreach net $nets {
    if {![dict exists $found $net]} {
        fail "$extracted has no net $net in $cell"
    }
    lappend added "Cnwell_$net $net vss ${cap}f"
}

set lines [linsert $lines $finish {*}$added]
set channel [open $target w]
puts -nonewline $channel [join $lines \n]
close $channel
