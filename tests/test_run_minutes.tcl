#!/usr/bin/env tclsh
# Tests of scripts/run_minutes.tcl on small run folders with set file times

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]

set script [file join $root scripts run_minutes.tcl]
set folder [scratch run_minutes_cases]

# a file in folder/path, written at base + offset seconds
set base 1800000000
proc stamp {path offset} {
    global folder base
    set name [file join $folder $path]
    file mkdir [file dirname $name]
    close [open $name w]
    file mtime $name [expr {$base + $offset}]
}

# a sign-off folder: two spec runs, a spec run with a subfolder, a fault's run
stamp run/spec/frontend/tt/run.sp 0
stamp run/spec/frontend/tt/run.log 300
stamp run/spec/model/ss_cold/header.spice 10
stamp run/spec/model/ss_cold/passes/hold_loop.sp 70
stamp run/spec/model/ss_cold/command.log 130
stamp run/faults/slip/run/spec/model/tt/run.sp 0
stamp run/faults/slip/run/spec/model/tt/run.log 90
stamp run/faults/slip/build.log 5
# no run folder at all
file mkdir [file join $folder empty]

proc minutes {args} {
    global script
    return [exec tclsh $script {*}$args]
}

check spec_runs_summed {
    set output [minutes [file join $folder run]]
    if {![regexp {run spec: ([0-9.]+) core-minutes} $output -> spec]} { error "no spec line: $output" }
    near $spec [expr {(300 + 120) / 60.0}] 0.01 spec
}

check subfolders_count_in_their_run {
    set output [minutes [file join $folder run]]
    if {![regexp {\s+120 s\s+\S+model/ss_cold} $output]} { error "ss_cold span missing: $output" }
}

check faults_apart_from_spec {
    set output [minutes [file join $folder run]]
    if {![regexp {run faults: ([0-9.]+) core-minutes} $output -> faults]} { error "no faults line: $output" }
    near $faults 1.5 0.01 faults
}

check total_over_folders {
    set output [minutes [file join $folder run] [file join $folder run faults slip]]
    if {![regexp {total: ([0-9.]+) core-minutes} $output -> total]} { error "no total: $output" }
    near $total [expr {(300 + 120 + 90 + 90) / 60.0}] 0.01 total
}

check folder_without_runs_refused {
    fails {minutes [file join $folder empty]} {no run folder}
}

check missing_folder_refused {
    fails {minutes [file join $folder nothing]} {no folder}
}

check no_argument_refused {
    fails {minutes} {usage}
}

file delete -force $folder
summary test_run_minutes
