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

check op_values_and_errors_by_node {
    set values [hold::op_values "opnode0 = 0.3015\nopnode1 = 0.3099\n" {xp xn}]
    near [dict get $values xn] 0.3099 0 xn
    set errors [hold::tie_errors $values [dict create xp 0.30 xn 0.31]]
    near [dict get $errors xp] 1.5e-3 1e-12 xp
    near [dict get $errors xn] 1e-4 1e-12 xn
}

# a fallback is refused under its own code, and allowed where asked; a real
# error stays a plain one even in a log that also fell back
check log_refuses_transient_operating_point {
    set fallback "Warning: Transient op started\nopnode0 = 0.3\n"
    if {[catch {hold::judge_log $fallback deck.sp 0} message options] != 1
            || [dict get $options -errorcode] ne {HOLD OP_REFUSED}} {
        error "fallback not refused: $message"
    }
    hold::judge_log $fallback deck.sp 1
    hold::judge_log "opnode0 = 0.3\n" deck.sp 0
    catch {hold::judge_log "Error: no such node\nTransient op started\n" deck.sp 1} message options
    if {[dict get $options -errorcode] eq {HOLD OP_REFUSED} || ![regexp {failed: 'Error} $message]} {
        error "error line not plain: $message"
    }
    fails {hold::judge_log "Timestep too small\n" deck.sp 0} {failed}
}

check unset_environment_fails {
    fails {hold::setting CLEARSETTLE_NO_SUCH_SETTING} {not set}
}

# two sources in the input pair and one in booster_n: 3 and 4 uV add to 5 uV,
# and the OSDI device total beside them is not a noise figure
set noise_log {onoise_total = 1.3e-05
onoise_total_n.xth.xota.xmain.xin_p.nsg13_lv_pmos = 3.9e+04
onoise_total_n.xth.xota.xmain.xin_p.nsg13_lv_pmos_idid = 3.0e-06
onoise_total_n.xth.xota.xmain.xin_p.nsg13_lv_pmos_flicker = 4.0e-06
onoise_total_n.xth.xota.xboost_n.xload_p.nsg13_lv_pmos_igig = 12.0e-06
onoise_total_n.xth.xbias.xdiv1.nr1 = 1.5e-01
onoise_total_n.xth.xbias.xdiv1.nr1_body thermal noise = 0.0
onoise_total_rsp = 0.0
onoise_total_rsp_thermal = 0.0
}

check noise_split_adds_sources_by_block {
    set split [hold::noise_split $noise_log 13e-6]
    near [expr {1e6 * [dict get $split main_input]}] 5.0 1e-9 main_input
    near [expr {1e6 * [dict get $split booster_n]}] 12.0 1e-9 booster_n
    near [dict get $split main_sinks] 0 0 main_sinks
}

check noise_split_keeps_blocks_apart_in_both_orders {
    set swapped [string map {xmain.xin_p xboost_n.xin_p xboost_n.xload_p xmain.xin_p} $noise_log]
    set split [hold::noise_split $swapped 13e-6]
    near [expr {1e6 * [dict get $split main_input]}] 12.0 1e-9 main_input
    near [expr {1e6 * [dict get $split booster_n]}] 5.0 1e-9 booster_n
}

check noise_split_names_extracted_devices_by_owner {
    set numbered [string map {xmain.xin_p x8 xboost_n.xload_p x9} $noise_log]
    set split [hold::noise_split $numbered 13e-6 {xota.x8 xota.xmain.xin_p xota.x9 xota.xboost_n.xload_p}]
    near [expr {1e6 * [dict get $split main_input]}] 5.0 1e-9 main_input
    near [expr {1e6 * [dict get $split booster_n]}] 12.0 1e-9 booster_n
    set unowned [hold::noise_split $numbered 13e-6 {xota.x8 xota.xmain.xin_p}]
    near [expr {1e6 * [dict get $unowned core_wiring]}] 12.0 1e-9 core_wiring

    # track_hold extracted flat: its devices sit right under xth
    set flat [string map {xota.xmain.xin_p x8 xota.xboost_n.xload_p x9} $noise_log]
    set split [hold::noise_split $flat 13e-6 {x8 xota.xmain.xin_p x9 xota.xboost_n.xload_p}]
    near [expr {1e6 * [dict get $split main_input]}] 5.0 1e-9 main_input
    near [expr {1e6 * [dict get $split booster_n]}] 12.0 1e-9 booster_n
    set unowned [hold::noise_split $flat 13e-6 {x8 xota.xmain.xin_p}]
    near [expr {1e6 * [dict get $unowned top_wiring]}] 12.0 1e-9 top_wiring
}

check noise_split_groups_by_path {
    if {[hold::noise_group xth.xs2p.xsw.nsg13_lv_nmos] ne "s2_switches"} {error "S2 switch misplaced"}
    if {[hold::noise_group xth.xota.xmain.xsrc_cm_n.nsg13_lv_pmos] ne "main_sources"} {error "source misplaced"}
    if {[hold::noise_group xloadp.r1] ne "bench"} {error "bench load misplaced"}
}

check noise_split_fails_when_short_missing_or_garbled {
    fails {hold::noise_split $noise_log 26e-6} {adds up}
    fails {hold::noise_split "onoise_total = 1e-05\n" 1e-5} {no noise sources}
    fails {hold::noise_split [string map {3.0e-06 nan} $noise_log] 13e-6} {no valid value}
}

check with_sources_sets_each_tie_line {
    set circuit "rtie0 xp tie0 1e9 noisy=0\nvtie0 tie0 0 dc 0.329\nrtie1 xn tie1 1e9 noisy=0\nvtie1 tie1 0 dc 0.329\n.nodeset v(xp)=0.33\n"
    set text [hold::with_sources $circuit {xp xn} {xp 1.31e-01 xn 1.30e-01}]
    if {![regexp -line {^vtie0 tie0 0 dc 1.31e-01$} $text] || ![regexp -line {^vtie1 tie1 0 dc 1.30e-01$} $text]} {
        error "sources not set: $text"
    }
    if {[string first ".nodeset v(xp)=0.33" $text] < 0} {error "other lines lost"}
    fails {hold::with_sources $circuit {xp xn xth.xs2p.gate} {xp 0 xn 0 xth.xs2p.gate 0}} {no source line for tie 2}
}

# outputs 20 mV low at a difference of 0: a gain of 2e4 asks for -1 uV, and a
# second pass at -1 uV, 10 mV low, gives the secant
check next_difference_steps_by_gain_then_secant {
    near [hold::next_difference {{0 -0.02}} {}] -1e-6 1e-15 first
    near [hold::next_difference {{0 -0.02} {-1e-6 -0.01}} {}] -2e-6 1e-15 secant
}

check next_difference_interpolates_a_bracket {
    near [hold::next_difference {{0 -0.02} {-2e-6 0.02} {1e-6 -0.05}} {}] -1e-6 1e-15 bracket
}

# a step onto or past a difference whose op fell back stops halfway to it
check next_difference_stops_short_of_failures {
    near [hold::next_difference {{0 -0.02}} {-1e-6}] -5e-7 1e-15 onto
    near [hold::next_difference {{5e-7 -0.03}} {0 -1e-7}] 2.5e-7 1e-15 past
    near [hold::next_difference {{5e-7 -0.03}} {-9.9e-7}] -2.45e-7 1e-15 nearly
    near [hold::next_difference {} {0}] 5e-7 1e-15 none_converged
}

summary hold
