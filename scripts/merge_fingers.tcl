#!/usr/bin/env tclsh
# Merges the fingers of the extracted core into multi-finger devices:
#   tclsh scripts/merge_fingers.tcl build/extracted/ota_core.spice OUT
#
# The extraction gives every finger of a MOS device its own instance (901 in
# the core), which makes each bench on it two to three times slower than on
# the schematic. Fingers with the same model, gate, bulk and length, whose
# drain and source are the same two nets in either order, are one device with
# ng fingers: w, ad, as, pd and ps add up (areas and perimeters by the net they
# touch), as in the schematic's own multi-finger devices.
#
# The extraction also gives some 900 coupling capacitors under 1 fF (about
# 100 fF of the 4.4 pF), which fill the circuit matrix and made the front-end
# run 1.85 times as long at ss_cold. Each of those is moved to ground at both
# of its nets, so that every net keeps its whole capacitance; only the coupling
# between the two nets, under 1 fF, is lost. Every other line is copied as it
# is.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] devices.tcl]

# a SPICE number with its scale suffix, or the script's failure
proc value {text} {
    if {[catch {devices::number $text} number]} {
        fail $number
    }
    return $number
}

# Couplings that touch a net of -keep stay at their value between their two
# nets: in track_hold the top plates, the OTA inputs and the clock lines, where
# a few tenths of a femtofarad move the held value.
set keep {}
if {[lindex $argv 0] eq "-keep"} {
    set keep [split [string tolower [lindex $argv 1]] ,]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 2} {
    fail "usage: merge_fingers.tcl ?-keep NET,NET,...? EXTRACTED OUT"
}
lassign $argv input target
if {![file readable $input]} {
    fail "cannot read $input"
}
set channel [open $input]
set lines [split [read $channel] \n]
close $channel

# coupling capacitors under this are moved to ground at both ends
set smallest 1e-15
set ground vss

set out {}
set groups {}
set order {}
set count 0
set grounded 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[regexp -nocase {^c} [lindex $words 0]] && [llength $words] == 4} {
        lassign $words name first second number
        set farads [value $number]
        if {$farads < $smallest && $first ne $ground && $second ne $ground && $first ne $second
                && [string tolower $first] ni $keep && [string tolower $second] ni $keep} {
            lappend out "$name $first $ground $number" "${name}_g $second $ground $number"
            incr grounded
            continue
        }
    }
    if {![regexp -nocase {^x} [lindex $words 0]] || [llength $words] < 6
            || ![regexp -nocase {^sg13_(lv|hv)_(n|p)mos$} [lindex $words 5]]} {
        lappend out $line
        continue
    }
    lassign $words name drain gate source bulk model
    set parameters {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-zA-Z_]+)=(\S+)$} $word -> key number]} {
            fail "cannot read '$word' in: $line"
        }
        dict set parameters [string tolower $key] $number
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            fail "no $key in: $line"
        }
    }
    set ends [lsort [list $drain $source]]
    # every parameter but the summed ones must agree for fingers to merge
    set fixed [dict remove $parameters w ad as pd ps ng]
    set key [list $model $gate $bulk {*}$ends [lsort -stride 2 $fixed]]
    if {![dict exists $groups $key]} {
        lappend out "@merged [llength $order]"
        lappend order $key
        dict set groups $key [dict create name $name drain $drain source $source bulk $bulk gate $gate \
            model $model fixed $fixed w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    }
    set group [dict get $groups $key]
    set fingers [expr {[dict exists $parameters ng] ? [value [dict get $parameters ng]] : 1}]
    dict set group w [expr {[dict get $group w] + [value [dict get $parameters w]]}]
    dict set group ng [expr {[dict get $group ng] + int($fingers)}]
    # areas and perimeters go with the net, whichever way the finger was drawn
    set same [expr {$drain eq [dict get $group drain]}]
    foreach {mine theirs} {ad ad as as pd pd ps ps} {
        if {!$same} {
            set theirs [string map {ad as as ad pd ps ps pd} $mine]
        }
        if {[dict exists $parameters $mine]} {
            dict set group $theirs [expr {[dict get $group $theirs] + [value [dict get $parameters $mine]]}]
        }
    }
    dict set groups $key $group
    incr count
}

set text {}
foreach line $out {
    if {[regexp {^@merged (\d+)$} $line -> index]} {
        set group [dict get $groups [lindex $order $index]]
        dict with group {
            set device [list $name $drain $gate $source $bulk $model]
            lappend device [format "w=%.6gu" [expr {$w * 1e6}]] [format "l=%s" [dict get $fixed l]] "ng=$ng"
            foreach key {ad as} {
                lappend device [format "$key=%.6gp" [expr {[set $key] * 1e12}]]
            }
            foreach key {pd ps} {
                lappend device [format "$key=%.6gu" [expr {[set $key] * 1e6}]]
            }
            dict for {other number} [dict remove $fixed l] {
                lappend device "$other=$number"
            }
        }
        append text [join $device " "] "\n"
    } else {
        append text $line "\n"
    }
}
set text "* fingers merged by scripts/merge_fingers.tcl from [file tail $input]: $count MOS instances into [llength $order] devices, $grounded coupling capacitors under 1 fF moved to ground\n$text"
file mkdir [file dirname $target]
set channel [open $target w]
puts -nonewline $channel [string trimright $text \n]
puts $channel ""
close $channel
puts "merge_fingers: $count MOS instances into [llength $order] devices, $grounded small couplings grounded, $target"
