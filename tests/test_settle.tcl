#!/usr/bin/env tclsh
# Tests of the settling extractor on waveforms with known answers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts settle.tcl]
set cases [file join $root tests cases]

source [file join [file dirname [file normalize [info script]]] harness.tcl]

proc load {name} {
    global cases
    set table [settle::read_table [file join $cases $name] {time vout}]
    return [list [dict get $table time] [dict get $table vout]]
}

# exponentials with a known tau
check exp_rise_recovers_tau {
    lassign [load exp_rise.dat] t v
    set ns [expr {1e9 * [settle::settling_time $t $v 1e-9 59e-9 0.5 [expr {5e-4 * 0.5}]]}]
    near $ns 22.04 0.05 settle_ns
    near [expr {$ns / log(2000)}] 2.9 0.01 tau_ns
}

check exp_fall_band_scales_with_final_value {
    lassign [load exp_fall.dat] t v
    set ns [expr {1e9 * [settle::settling_time $t $v 1e-9 59e-9 -0.5 [expr {5e-4 * 0.5}]]}]
    near $ns 24.05 0.05 settle_ns
}

check start_time_is_subtracted {
    lassign [load exp_rise.dat] t v
    set late [settle::settling_time $t $v 0 59e-9 0.5 2.5e-4]
    set early [settle::settling_time $t $v 1e-9 59e-9 0.5 2.5e-4]
    near [expr {1e9 * ($late - $early)}] 1.0 1e-6 difference_ns
}

# ringing: the last exit, not the first entry
check ringing_last_crossing {
    global cases
    set channel [open [file join $cases ringing.dat]]
    regexp {expected_settle_ns = ([0-9.]+)} [read $channel] -> expected
    close $channel
    lassign [load ringing.dat] t v
    set ns [expr {1e9 * [settle::settling_time $t $v 0 59e-9 0.5 2.5e-4]}]
    near $ns $expected 0.02 settle_ns
    if {$ns < 25} {
        error "settle_ns = $ns stops at an early band entry"
    }
}

# inputs that must fail
check missing_waveform_fails {
    fails {settle::read_table [file join $cases no_such_file.dat]} {no such file}
}

check truncated_waveform_fails {
    lassign [load truncated.dat] t v
    fails {settle::settling_time $t $v 1e-9 59e-9 0.5 2.5e-4} {truncated}
}

check cut_row_fails {
    fails {load cut_row.dat} {fields}
}

check garbled_value_fails {
    fails {load garbled.dat} {not a number}
}

check flat_trace_fails {
    lassign [load flat.dat] t v
    fails {settle::settling_time $t $v 1e-9 59e-9 0.5 2.5e-4} {flat}
}

check unsettled_at_stop_fails {
    lassign [load exp_rise.dat] t v
    fails {settle::settling_time $t $v 1e-9 10e-9 0.5 2.5e-4} {not settled}
}

check missing_column_fails {
    fails {settle::read_table [file join $cases exp_rise.dat] {time vod}} {no column}
}

# guards on the held value
check final_value_near_input {
    settle::check_final 0.499 0.5
    fails {settle::check_final 0.0 0.5} {not within}
    fails {settle::check_final -0.5 0.5} {not within}
    fails {settle::check_final 0.488 0.5} {not within}
}

# worst of unequal values, in both orders
check worst_in_both_orders {
    near [settle::worst {3.0 5.0}] 5.0 0 worst
    near [settle::worst {5.0 3.0}] 5.0 0 worst
    fails {settle::worst {}} {no values}
}

# interpolation and edges
check crossing_and_value_at {
    set t {0 1 2 3}
    set v {0 1 1 0}
    near [settle::crossing $t $v 0.5 rise] 0.5 1e-12 rise
    near [settle::crossing $t $v 0.5 fall] 2.5 1e-12 fall
    near [settle::value_at $t $v 2.75] 0.25 1e-12 value
    fails {settle::value_at $t $v 3.5} {outside}
    fails {settle::crossing $t $v 0.5 rise 1} {no rise}
}

summary settle
