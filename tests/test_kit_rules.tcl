#!/usr/bin/env tclsh
# Tests of the LU.b and wide-metal spacing measure on small drawn cases

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set folder [scratch kit_rule_cases]
exec $python [file join $here cases make_rule_cases.py] $folder

# figures of one case, and whether the measure passed it
proc measure {name args} {
    global python root folder
    set gds [expr {[string match /* $name] ? $name : [file join $folder $name.gds]}]
    set status ok
    if {[catch {exec $python [file join $root scripts kit_rules.py] $gds {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        set status [expr {$code eq "" ? "error" : $code}]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {dict set figures $key $value}
    }
    return [list $status $figures $output]
}

proc expect {name status figures} {
    lassign [measure $name] got values output
    if {$got ne $status} {error "$name exited with $got, expected $status: $output"}
    foreach {key value} $figures {
        if {![dict exists $values $key]} {error "$name printed no $key"}
        near [dict get $values $key] $value 0.01 $key
    }
}

# LU.b
check lub_19_passes {expect lub_19 ok {lu_b_worst_um 19.0 lu_b_violations 0}}
check lub_21_fails {expect lub_21 1 {lu_b_worst_um 21.0 lu_b_violations 1}}
check lub_corner_19_passes {expect lub_corner_19 ok {lu_b_worst_um 19.0 lu_b_violations 0}}
check lub_corner_21_fails {expect lub_corner_21 1 {lu_b_worst_um 21.0 lu_b_violations 1}}
check lub_worst_far_first {expect lub_far_first ok {lu_b_worst_um 18.0 lu_b_violations 0}}
check lub_worst_far_last {expect lub_far_last ok {lu_b_worst_um 18.0 lu_b_violations 0}}
check lub_well_is_exempt {expect lub_in_well ok {lu_b_worst_um 0.0 lu_b_violations 0}}

# wide-metal spacing
check m1_wide_0p23_passes {expect m1_0p23 ok {m1_wide_violations 0}}
check m1_wide_0p21_fails {expect m1_0p21 1 {m1_wide_violations 1}}
check m2_wide_0p25_passes {expect m2_0p25 ok {m2_wide_violations 0}}
check m2_wide_0p23_fails {expect m2_0p23 1 {m2_wide_violations 1 m3_wide_violations 0 wide_space_violations 1}}
check m2_narrow_lines_exempt {expect m2_narrow_0p23 ok {m2_wide_violations 0}}
check m2_short_run_exempt {expect m2_short_run_0p23 ok {m2_wide_violations 0}}
check m3_very_wide_0p65_passes {expect m3_0p65 ok {m3_very_wide_violations 0 m3_wide_violations 0}}
check m3_very_wide_0p55_fails {expect m3_0p55 1 {m3_very_wide_violations 1 m3_wide_violations 0}}
check tm2_5p5_passes {expect tm2_5p5 ok {tm2_wide_violations 0 wide_space_violations 0}}
check tm2_4p5_fails {expect tm2_4p5 1 {tm2_wide_violations 1}}

# inputs that must not pass
check missing_gds_fails {
    lassign [measure [file join $folder absent.gds]] status
    if {$status ne 2} {error "exited with $status"}
}
check garbled_gds_fails {
    lassign [measure garbled] status
    if {$status ne 2} {error "exited with $status"}
}
check missing_layer_fails {
    lassign [measure no_metal3] status figures output
    if {$status ne 2 || ![string match *Metal3* $output]} {error "exited with $status: $output"}
}
check unused_layer_must_be_absent {
    lassign [measure m2_0p25 --unused Metal2] status
    if {$status ne 2} {error "exited with $status"}
}

file delete -force $folder
summary test_kit_rules
