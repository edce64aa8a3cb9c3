#!/usr/bin/env tclsh
# Tests of the frontend figures on synthetic records with known answers

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests frontend_post]

source [file join [file dirname [file normalize [info script]]] harness.tcl]

# run the post on one record; returns {exit-status figures output}
proc post {record} {
    global root cases work env
    file delete -force $work
    file mkdir $work
    file copy [file join $cases $record] [file join $work frontend.dat]
    set env(SIGNOFF_DIR) $work
    set env(SIGNOFF_VDD) 1.2
    set status [catch {exec tclsh [file join $root benches frontend_post.tcl] 2>@1} output]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $status $figures $output]
}

foreach record {frontend_errors_rising.dat frontend_errors_falling.dat} {
    check "known_figures_$record" {
        lassign [post $record] status figures output
        if {$status} {
            error "post failed: $output"
        }
        # largest gain error 4e-4 of 0.5 V is 0.2 mV, 0.2048 LSB, in either order
        near [dict get $figures held_error_lsb] 0.2048 0.001 held_error_lsb
        near [dict get $figures settle_ns] [expr {0.5 * log(2000)}] 0.02 settle_ns
        near [dict get $figures cm_error_mv] 4.0 0.001 cm_error_mv
        near [dict get $figures reset_mv] 0.0 0.01 reset_mv
        near [dict get $figures cascode_min_pct] 30.0 0.1 cascode_min_pct
        near [dict get $figures booster_load_margin_mv] 50.0 0.01 booster_load_margin_mv
    }
}

check read_before_the_next_stage_kick {
    lassign [post frontend_kicked.dat] status figures output
    if {$status} {
        error "post failed: $output"
    }
    # read at p2e's 90 % point the 2 mV kick would add about 2 LSB
    near [dict get $figures held_error_lsb] 0.2048 0.001 held_error_lsb
    near [dict get $figures settle_ns] [expr {0.5 * log(2000)}] 0.02 settle_ns
}

check dead_output_gets_no_settling_time {
    lassign [post frontend_dead.dat] status figures output
    if {$status} {
        error "post failed: $output"
    }
    near [dict get $figures held_error_lsb] 512.0 0.01 held_error_lsb
    if {[dict exists $figures settle_ns]} {
        error "a dead output was given settle_ns = [dict get $figures settle_ns]"
    }
    if {![regexp {no settling time.*not within 2 %} $output]} {
        error "no reason given for the missing settling time"
    }
}

check unsettled_last_hold_gets_no_settling_time {
    lassign [post frontend_creeping.dat] status figures output
    if {$status} {
        error "post failed: $output"
    }
    near [dict get $figures held_error_lsb] 0.2048 0.001 held_error_lsb
    if {[dict exists $figures settle_ns] || ![regexp {not settled, .* drift} $output]} {
        error "a creeping last hold was not refused: $output"
    }
}

check missing_column_fails {
    lassign [post frontend_no_icasn.dat] status figures output
    if {!$status || ![regexp {no column icasn} $output]} {
        error "post did not fail on a record without icasn: $output"
    }
}

check missing_record_fails {
    file delete -force $work
    file mkdir $work
    set env(SIGNOFF_DIR) $work
    set env(SIGNOFF_VDD) 1.2
    if {![catch {exec tclsh [file join $root benches frontend_post.tcl] 2>@1} output]
            || ![regexp {no such file} $output]} {
        error "post did not fail without a record: $output"
    }
}

summary frontend_post
