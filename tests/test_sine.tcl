#!/usr/bin/env tclsh
# Tests of the frontend_sine figures on synthetic records with known answers

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests frontend_sine]

source [file join [file dirname [file normalize [info script]]] harness.tcl]

# run the post on one record; returns {exit-status figures output}
proc post {record} {
    global root cases work env
    file delete -force $work
    file mkdir $work
    if {$record ne {}} {
        file copy [file join $cases $record] [file join $work frontend_sine.dat]
    }
    set env(SIGNOFF_DIR) $work
    set env(SIGNOFF_VDD) 1.2
    set status [catch {exec tclsh [file join $root benches frontend_sine_post.tcl] 2>@1} output]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $status $figures $output]
}

# 0.4 mV of second harmonic is 0.4096 LSB; the fit must leave all of it, and a
# read at the kick, a doubled LSB or a swapped edge moves the figure
foreach {record sample} {sine_worst_first.dat 1 sine_worst_last.dat 7} {
    check "known_residual_$record" {
        lassign [post $record] status figures output
        if {$status} {
            error "post failed: $output"
        }
        near [dict get $figures residual_lsb] 0.4096 0.002 residual_lsb
        near [dict get $figures settle_ns] [expr {0.5 * log(2000) - 0.05}] 0.02 settle_ns
        if {![regexp "worst residual at sample $sample " $output]} {
            error "worst residual not on sample $sample: $output"
        }
    }
}

foreach {record pattern} {
    sine_inverted.dat {gain of -0\.99}
    sine_doubled.dat {gain of 1\.99}
    sine_cut_hold.dat {complete holds|not the last}
    sine_truncated.dat {line \d+ has 2 fields}
} {
    check "fails_on_$record" {
        lassign [post $record] status figures output
        if {!$status || ![regexp $pattern $output]} {
            error "post did not fail as expected: $output"
        }
    }
}

check missing_record_fails {
    lassign [post {}] status figures output
    if {!$status || ![regexp {no such file} $output]} {
        error "post did not fail without a record: $output"
    }
}

summary frontend_sine_post
