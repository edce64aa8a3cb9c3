#!/usr/bin/env tclsh
# Tests of the hold-phase bench helpers on known answers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hold.tcl]

source [file join [file dirname [file normalize [info script]]] harness.tcl]

# 2kT/(beta Cs) with Cs 1 pF and Cp 0.25 pF at 85 C is 111 uV
check sampled_term_at_85c {
    near [expr {1e6 * [hold::sampled_noise 1e-12 0.25e-12 85]}] 111.2 0.2 sampled_uv
}

# without Cp it is the plain 2kT/C, 91 uV at 27 C for 1 pF
check sampled_term_without_cp {
    near [expr {1e6 * [hold::sampled_noise 1e-12 0 27]}] 91.0 0.2 sampled_uv
}

check sampled_term_rejects_bad_capacitance {
    fails {hold::sampled_noise 0 0.25e-12 27} {positive}
    fails {hold::sampled_noise 1e-12 -1e-13 27} {positive}
}

check values_reads_named_figures {
    set found [hold::values "x = 1\n level0 = 2.5e-01 from= 1e-9\nswing0 = 3e-4\n" {level0 swing0}]
    near [dict get $found level0] 0.25 0 level0
    near [dict get $found swing0] 3e-4 0 swing0
}

check values_fails_on_missing_or_nan {
    fails {hold::values "level0 = 0.25\n" {level0 swing0}} {no value of swing0}
    fails {hold::values "level0 = nan\n" {level0}} {no value of level0}
}

check ties_judged_by_voltage_in_both_orders {
    set levels [dict create xp 0.30 xn 0.31]
    near [hold::check_ties "opnode0 = 0.3015\nopnode1 = 0.3099\n" $levels {xp xn} tie] 1.5e-3 1e-9 worst
    near [hold::check_ties "opnode0 = 0.3001\nopnode1 = 0.3125\n" $levels {xp xn} tie] 2.5e-3 1e-9 worst
    fails {hold::check_ties "opnode0 = 0.3015\n" $levels {xp xn} tie} {no value of opnode1}
}

check unset_environment_fails {
    fails {hold::setting CLEARSETTLE_NO_SUCH_SETTING} {not set}
}

summary hold
