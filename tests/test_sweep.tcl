#!/usr/bin/env tclsh
# Tests of the sweep scripts' readers on recorded signoff output and synthetic records

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root scripts settle.tcl]
source [file join $root scripts sweep.tcl]

set channel [open [file join $cases sweep_output.txt] r]
set output [read $channel]
close $channel

check figures_of_the_named_run {
    set figures [sweep::figures $output hold_loop ff_hot_low_wcs]
    near [dict get $figures pm_deg] 70.01 1e-9 pm_deg
    near [dict get $figures tie_error_mv] 5.1829 1e-9 tie_error_mv
    # the mismatch summary line is another run's and must not be read as ota_dc's own
    near [dict get [sweep::figures $output ota_dc ff_1v08_85c] offset_mv] 1.8868e-08 1e-15 offset_mv
    if {[dict size [sweep::figures $output hold_loop tt]] != 0} {
        error "figures read for a corner that did not run"
    }
}

check misses_leave_met_and_measured_rows_out {
    set misses [sweep::misses [sweep::rows $output]]
    set names [lmap miss $misses {lindex $miss 0}]
    if {[lsort $names] ne [lsort {hold_loop_ties hold_loop_read dc_gain dc_gain_mismatch}]} {
        error "misses are $names"
    }
    if {![regexp {hold_loop_ties missed 5\.1829 mV} [join $misses ";"]]} {
        error "miss text lost its figure: $misses"
    }
}

check no_output_no_figures {
    if {[dict size [sweep::figures "" frontend tt]] != 0 || [dict size [sweep::rows "garbled\nrow"]] != 0} {
        error "figures or rows read from nothing"
    }
}

# rising and falling records, exponential with tau 0.5 ns from p2's 50 % point:
# 1 % is reached after 0.5 ns x ln(100) and nothing overshoots
foreach record {frontend_errors_rising.dat frontend_errors_falling.dat} {
    check "hold_shape_$record" {
        lassign [sweep::hold_shape [file join $cases $record] 1.2] coarse overshoot
        near $coarse [expr {0.5 * log(100)}] 0.02 coarse_ns
        near $overshoot 0.0 1e-6 overshoot_pct
    }
}

# 10 % overshoot on either sign of final value
foreach record {hold_overshoot_positive.dat hold_overshoot_negative.dat} {
    check "hold_shape_$record" {
        lassign [sweep::hold_shape [file join $cases $record] 1.2] coarse overshoot
        near $coarse 3.8 0.001 coarse_ns
        near $overshoot 10.0 1e-6 overshoot_pct
    }
}

check hold_shape_fails_on_a_cut_record {
    fails {sweep::hold_shape [file join $cases sine_truncated.dat] 1.2} {line \d+ has 2 fields}
    fails {sweep::hold_shape [file join $cases no_such_record.dat] 1.2} {no such file}
}

# the sweeps' configuration: the project's, with the schematic core and the
# frontend on its deck, so that the compensation parameters still act
check schematic_config_drops_the_extracted_core {
    set text [sweep::schematic_config $root clearsettle_test]
    if {[string match {*netlist = "build/extracted*} $text]} {
        error "the extracted core is still named"
    }
    if {![string match "*\ndeck = \"benches/frontend.sp\"\npost = \"tclsh benches/frontend_post.tcl\"\n*" $text]
            || ![string match "*\nname = \"clearsettle_test\"\n*" $text]} {
        error "no frontend deck or name in the configuration"
    }
}

summary sweep
