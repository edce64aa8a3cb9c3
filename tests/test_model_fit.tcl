#!/usr/bin/env tclsh
# Tests of the model parameter fits on analytic loops, sweeps and records

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts frontend_deck.tcl]
set work [file join $root build tests model_fit]
file delete -force $work
file mkdir $work

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set pi [expr {acos(-1)}]
set vdd 1.2

proc write_table {name names rows} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.12e $value}] " "]
    }
    close $channel
    return $path
}

# Loop gain

# T(jf) of real poles and zeros, as a {re im} pair
proc loop_gain {frequency gain poles {zeros {}}} {
    set t [list $gain 0.0]
    foreach pole $poles {
        set t [loopgain::div $t [list 1.0 [expr {$frequency / $pole}]]]
    }
    foreach zero $zeros {
        set t [loopgain::mul $t [list 1.0 [expr {$frequency / $zero}]]]
    }
    return $t
}

proc loop_record {frequencies gain poles {zeros {}}} {
    lmap f $frequencies {loop_gain $f $gain $poles $zeros}
}

# exact crossover by bisection on log f, and the phase margin there
proc exact_crossover {gain poles {zeros {}}} {
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[loopgain::magnitude [loop_gain $middle $gain $poles $zeros]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc exact_margin {crossover poles {zeros {}}} {
    global pi
    set lag 0.0
    foreach pole $poles {
        set lag [expr {$lag + atan($crossover / $pole)}]
    }
    foreach zero $zeros {
        set lag [expr {$lag - atan($crossover / $zero)}]
    }
    expr {180 - $lag * 180 / $pi}
}

# 1 kHz to 100 GHz at 20 points a decade, as the hold-loop bench sweeps
set frequencies [lmap k [lsearch -all [lrepeat 161 x] x] {expr {1e3 * 10 ** ($k / 20.0)}}]

# 80 dB, dominant pole at 10 kHz, second pole for about 80 degrees
set dominant 1e4
set second 570e6

check two_pole_loop {
    set poles [list $dominant $second]
    set fit [model::loop_parameters $frequencies [loop_record $frequencies 1e4 $poles]]
    set crossover [exact_crossover 1e4 $poles]
    set margin [exact_margin $crossover $poles]
    near $margin 80 0.5 exact_margin
    near [dict get $fit crossover_mhz] [expr {$crossover / 1e6}] [expr {0.01 * $crossover / 1e6}] crossover_mhz
    near [dict get $fit pm_deg] $margin [expr {0.01 * $margin}] pm_deg
    set tau [expr {1e9 / (2 * $pi * $crossover)}]
    near [dict get $fit tau_ns] $tau [expr {0.01 * $tau}] tau_ns
    set tau_nd [expr {$tau * tan((90 - $margin) * $pi / 180)}]
    near [dict get $fit tau_nd_ns] $tau_nd [expr {0.03 * $tau_nd}] tau_nd_ns
    near [dict get $fit doublet_share] 0 0 doublet_share
}

# A single pole leaves more than 90 degrees, and the model then has no
# second pole to speak of.
check single_pole_loop {
    set fit [model::loop_parameters $frequencies [loop_record $frequencies 1e4 [list $dominant]]]
    near [dict get $fit crossover_mhz] 100 1 crossover_mhz
    near [dict get $fit tau_nd_ns] 1e-4 1e-9 tau_nd_ns
    near [dict get $fit doublet_share] 0 0 doublet_share
}

# The doublet's slow share is -(wz - wp) / wu with the time constant 1 / wz.
# The gain is scaled by fz / fp to keep the crossover near 100 MHz.
proc doublet_case {zero pole} {
    global frequencies dominant second pi
    set gain [expr {1e4 * $zero / $pole}]
    set poles [list $dominant $second $pole]
    set fit [model::loop_parameters $frequencies [loop_record $frequencies $gain $poles [list $zero]]]
    set crossover [exact_crossover $gain $poles [list $zero]]
    near [dict get $fit crossover_mhz] [expr {$crossover / 1e6}] [expr {0.01 * $crossover / 1e6}] crossover_mhz
    set share [expr {-($zero - $pole) / $crossover}]
    set measured [dict get $fit doublet_share]
    if {$measured * $share <= 0} {
        error "doublet_share = $measured has the wrong sign, expected about $share"
    }
    near $measured $share [expr {0.2 * abs($share)}] doublet_share
    set tau [expr {1e9 / (2 * $pi * $zero)}]
    near [dict get $fit tau_doublet_ns] $tau [expr {0.2 * $tau}] tau_doublet_ns
}

check doublet_zero_above_pole {
    doublet_case 7e6 5e6
}

check doublet_zero_below_pole {
    doublet_case 5e6 7e6
}

check loop_that_never_crosses_fails {
    set low [lrange $frequencies 0 80]
    fails {model::loop_parameters $low [loop_record $low 1e4 [list $dominant $second]]} {never falls through 1}
}

check short_loop_record_fails {
    set two [lrange $frequencies 0 1]
    fails {model::loop_parameters $two [loop_record $two 1e4 [list $dominant $second]]} {2 frequencies}
    fails {model::loop_parameters [lrange $frequencies 0 9] [loop_record [lrange $frequencies 0 8] 1e4 [list $dominant]]} \
        {10 frequencies and 9 values}
}

check negative_margin_fails {
    set poles [list $dominant 30e6 30e6]
    near [exact_margin [exact_crossover 1e4 $poles] $poles] -13 3 exact_margin
    fails {model::loop_parameters $frequencies [loop_record $frequencies 1e4 $poles]} {phase margin of -1[0-9]\.}
}

check garbled_loop_gain_fails {
    set gains [loop_record $frequencies 1e4 [list $dominant $second]]
    fails {model::loop_parameters $frequencies [lreplace $gains 100 100 {0.5}]} {expected floating-point number}
    fails {model::loop_parameters $frequencies [lreplace $gains 100 100 {0.5 x}]} {expected floating-point number}
}

# DC gain table

# The OTA input for an output v is v / G (1 + b v + a v^2), so the gain is
# G / (1 + 2 b v + 3 a v^2). The sign of b puts the least gain within
# +-0.5 V at the upper or the lower edge.
proc sweep_rows {gain a b {low -0.6} {high 0.6} {points 601}} {
    set rows {}
    for {set i 0} {$i < $points} {incr i} {
        set v [expr {$low + ($high - $low) * $i / ($points - 1)}]
        lappend rows [list [expr {$v / $gain * (1 + $b * $v + $a * $v * $v)}] $v]
    }
    return $rows
}

proc gain_db {gain a b v} {
    expr {20 * log10($gain / (1 + 2 * $b * $v + 3 * $a * $v * $v))}
}

proc read_pairs {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

check gain_table_least_gain_at_upper_edge {
    set sweep [write_table dc_upper.dat {v-sweep vout} [sweep_rows 1e4 1.0 0.5]]
    set out [file join $work gain_upper.txt]
    set result [model::gain_table $sweep $out]
    near [dict get $result gain_zero_db] 80 0.05 gain_zero_db
    near [dict get $result gain_edge_db] [gain_db 1e4 1.0 0.5 0.5] 0.05 gain_edge_db
    set lines [read_pairs $out]
    if {[llength $lines] != 601} {
        error "gain table has [llength $lines] lines"
    }
    lassign [lindex $lines 0] vod vid
    near $vod -0.6 1e-9 first_vod
    near $vid [expr {-0.6 / 1e4 * (1 - 0.3 + 0.36)}] 1e-12 first_vid
    lassign [lindex $lines end] vod vid
    near $vod 0.6 1e-9 last_vod
}

check gain_table_least_gain_at_lower_edge {
    set sweep [write_table dc_lower.dat {v-sweep vout} [sweep_rows 1e4 1.0 -0.5]]
    set result [model::gain_table $sweep [file join $work gain_lower.txt]]
    near [dict get $result gain_zero_db] 80 0.05 gain_zero_db
    near [dict get $result gain_edge_db] [gain_db 1e4 1.0 -0.5 -0.5] 0.05 gain_edge_db
}

check gain_table_scales_with_gain {
    set sweep [write_table dc_higher.dat {v-sweep vout} [sweep_rows 2e4 1.0 0.5]]
    set out [file join $work gain_higher.txt]
    set result [model::gain_table $sweep $out]
    near [dict get $result gain_zero_db] [expr {20 * log10(2e4)}] 0.05 gain_zero_db
    near [dict get $result gain_edge_db] [gain_db 2e4 1.0 0.5 0.5] 0.05 gain_edge_db
    set previous -Inf
    foreach line [read_pairs $out] {
        if {[lindex $line 0] <= $previous} {
            error "gain table is not ascending at $line"
        }
        set previous [lindex $line 0]
    }
}

check narrow_sweep_fails {
    set sweep [write_table dc_narrow.dat {v-sweep vout} [sweep_rows 1e4 1.0 0.5 -0.6 0.45]]
    fails {model::gain_table $sweep [file join $work gain_narrow.txt]} {not \+-0\.5 V}
    set sweep [write_table dc_narrow_low.dat {v-sweep vout} [sweep_rows 1e4 1.0 0.5 -0.45 0.6]]
    fails {model::gain_table $sweep [file join $work gain_narrow.txt]} {not \+-0\.5 V}
}

# The output folds back past 0.6 V, and a clipped output repeats its level.
check non_monotonic_sweep_fails {
    set rows [sweep_rows 1e4 1.0 0.5]
    set x [lindex $rows end 0]
    set folded [concat $rows [list [list [expr {$x + 1e-5}] 0.5893] [list [expr {$x + 2e-5}] 0.5787]]]
    set sweep [write_table dc_folded.dat {v-sweep vout} $folded]
    fails {model::gain_table $sweep [file join $work gain_folded.txt]} {input falls}
    set clipped [concat $rows [list [list [expr {$x + 1e-5}] 0.6]]]
    set sweep [write_table dc_clipped.dat {v-sweep vout} $clipped]
    fails {model::gain_table $sweep [file join $work gain_clipped.txt]} {appears twice}
}

check wrong_sweep_columns_fail {
    set rows [sweep_rows 1e4 1.0 0.5]
    set sweep [write_table dc_renamed.dat {v-sweep vo} $rows]
    fails {model::gain_table $sweep [file join $work gain_renamed.txt]} {expected the swept input and vout}
    set sweep [write_table dc_extra.dat {v-sweep vout vin} [lmap row $rows {list {*}$row [lindex $row 0]}]]
    fails {model::gain_table $sweep [file join $work gain_extra.txt]} {expected the swept input and vout}
    set sweep [write_table dc_swapped.dat {vout v-sweep} [lmap row $rows {lreverse $row}]]
    fails {model::gain_table $sweep [file join $work gain_swapped.txt]} {expected the swept input and vout}
}

check missing_or_garbled_sweep_fails {
    fails {model::gain_table [file join $work no_such_sweep.dat] [file join $work gain_missing.txt]} {no such file}
    set path [write_table dc_garbled.dat {v-sweep vout} [sweep_rows 1e4 1.0 0.5]]
    set channel [open $path a]
    puts $channel "1.0e-4 nan"
    close $channel
    fails {model::gain_table $path [file join $work gain_garbled.txt]} {not a number}
}

# Step of the hold network

# p2 starts rising at 2 ns over 0.2 ns, so its 50 % point is at 2.1 ns. The
# output leaves 0 a delay later, slews, and turns exponential with the same
# slope at the level where the slope of the exponential equals the slew rate.
proc step_rows {final rate delay {tau 1e-9} {stop 40e-9}} {
    global vdd
    set start 2.1e-9
    set leave [expr {$start + $delay}]
    set knee [expr {abs($final) - $rate * $tau}]
    set turn [expr {$leave + $knee / $rate}]
    set sign [expr {$final > 0 ? 1 : -1}]
    set rows {}
    for {set i 0} {$i * 10e-12 <= $stop + 1e-15} {incr i} {
        set t [expr {$i * 10e-12}]
        set p2 [expr {$vdd * min(1.0, max(0.0, ($t - 2e-9) / 0.2e-9))}]
        if {$t <= $leave} {
            set level 0.0
        } elseif {$t <= $turn} {
            set level [expr {$rate * ($t - $leave)}]
        } else {
            set level [expr {abs($final) - $rate * $tau * exp(-($t - $turn) / $tau)}]
        }
        lappend rows [list $t [expr {$sign * $level}] $p2]
    }
    return $rows
}

check positive_step {
    set path [write_table step_positive.dat {time vod p2} [step_rows 0.5 0.1e9 0.6e-9]]
    set fit [model::step_parameters $path 1.0]
    near [dict get $fit slew_v_per_ns] 0.1 0.002 slew_v_per_ns
    near [dict get $fit delay_ns] 0.6 0.012 delay_ns
}

check negative_step {
    set path [write_table step_negative.dat {time vod p2} [step_rows -0.5 0.08e9 0.4e-9]]
    set fit [model::step_parameters $path 1.0]
    near [dict get $fit slew_v_per_ns] 0.08 0.0016 slew_v_per_ns
    near [dict get $fit delay_ns] 0.4 0.008 delay_ns
}

check slow_step_short_of_target {
    set path [write_table step_slow.dat {time vod p2} [step_rows 0.5 0.02e9 0.6e-9]]
    set fit [model::step_parameters $path 1.0]
    near [dict get $fit slew_v_per_ns] 0.02 0.0004 slew_v_per_ns
    near [dict get $fit delay_ns] 0.6 0.012 delay_ns
}

check step_off_its_target_fails {
    set path [write_table step_short.dat {time vod p2} [step_rows 0.2 0.1e9 0.6e-9]]
    fails {model::step_parameters $path 1.0} {never reaches half}
}

check step_beyond_its_target_read_against_its_end {
    set path [write_table step_long.dat {time vod p2} [step_rows -0.53 0.1e9 0.6e-9]]
    set fit [model::step_parameters $path 1.0]
    near [dict get $fit slew_v_per_ns] 0.1 0.002 slew_v_per_ns
    near [dict get $fit delay_ns] 0.6 0.012 delay_ns
}

check missing_step_fails {
    fails {model::step_parameters [file join $work no_such_step.dat] 1.0} {no such file}
    set path [write_table step_no_p2.dat {time vod p1} [step_rows 0.5 0.1e9 0.6e-9]]
    fails {model::step_parameters $path 1.0} {no column p2}
}

# Transistor reference

# Samples of 20 slots of 2.5 ns from 1 ns: p1e high in slots 0 to 7, the input
# changing in slot 9, p2 high in slots 10 to 18, and the last p2 held to the
# end. Edges take 50 ps. The input drifts by 0.3 % a nanosecond during each
# sample, so it reaches each level exactly at p1e's 50 % fall and lies 6 % off
# it when p1e rises. In each hold vod approaches share times the sampled level
# with its own time constant from p2's 50 % point, and is reset outside.
proc reference_rows {levels taus {share 0.999} {drift 0.0} {stop 190e-9}} {
    global vdd
    set slot 2.5e-9
    set edge 50e-12
    set count [llength $taus]
    set last [expr {$count - 1}]
    set rows {}
    for {set i 0} {$i * 25e-12 <= $stop + 1e-15} {incr i} {
        set t [expr {$i * 25e-12}]
        set p1e 0.0
        set p2 0.0
        set vod 0.0
        for {set n 0} {$n < $count} {incr n} {
            set base [expr {1e-9 + 20 * $n * $slot}]
            set p1e [expr {max($p1e, [trapezoid $t $base [expr {$base + 8 * $slot}] $edge])}]
            set fall [expr {$n == $last ? Inf : $base + 19 * $slot}]
            set rise [expr {$base + 10 * $slot}]
            set p2 [expr {max($p2, [trapezoid $t $rise $fall $edge])}]
            set begin [expr {$rise + $edge / 2}]
            if {$t >= $begin && $t < $fall} {
                set vod [expr {$share * [lindex $levels $n] * (1 - exp(-($t - $begin) / [lindex $taus $n]))}]
                if {$n == $last} {
                    set vod [expr {$vod + $drift * ($t - $begin)}]
                }
            }
        }
        set changes [expr {max(0, min($count, int(floor(($t - 1e-9 - 9 * $slot) / (20 * $slot))) + 1))}]
        set vid [lindex $levels $changes]
        if {$changes < $count} {
            set sampling [expr {1e-9 + (20 * $changes + 8) * $slot + $edge / 2}]
            set vid [expr {$vid * (1 + 3e6 * ($t - $sampling))}]
        }
        lappend rows [list $t $vod $vid [expr {$vdd * $p1e}] [expr {$vdd * $p2}]]
    }
    return $rows
}

# 0 to 1 and back, rising from rise and falling from fall
proc trapezoid {t rise fall edge} {
    if {$t <= $rise || $t >= $fall + $edge} {
        return 0.0
    }
    if {$t < $rise + $edge} {
        return [expr {($t - $rise) / $edge}]
    }
    if {$t <= $fall} {
        return 1.0
    }
    return [expr {1 - ($t - $fall) / $edge}]
}

set reference_names {time vod vid p1e p2}

check reference_positive_hold {
    set path [write_table reference_positive.dat $reference_names \
        [reference_rows {0.30 -0.40 0.45 -0.35} {1.0e-9 2.0e-9 1.5e-9}]]
    lassign [model::reference_settle $path] settle final sampled
    near $settle [expr {1.5e-9 * log(1 / 5e-4)}] 25e-12 settle
    near $final [expr {0.999 * 0.45}] 1e-9 final
    near $sampled 0.45 1e-12 sampled
}

check reference_negative_hold {
    set path [write_table reference_negative.dat $reference_names \
        [reference_rows {-0.30 0.40 -0.45 0.35} {2.0e-9 1.0e-9 1.2e-9}]]
    lassign [model::reference_settle $path] settle final sampled
    near $settle [expr {1.2e-9 * log(1 / 5e-4)}] 25e-12 settle
    near $final [expr {-0.999 * 0.45}] 1e-9 final
    near $sampled -0.45 1e-12 sampled
}

check reference_with_two_holds_fails {
    set path [write_table reference_two.dat $reference_names \
        [reference_rows {0.30 -0.40 0.45} {1.0e-9 1.5e-9} 0.999 0.0 140e-9]]
    fails {model::reference_settle $path} {has 2 holds}
}

# The drift limit is half the band over the last 20 ns: 0.3 of it passes, 0.8 does not.
check reference_drift {
    set band [expr {5e-4 * 0.999 * 0.45}]
    set path [write_table reference_slow_drift.dat $reference_names \
        [reference_rows {0.30 -0.40 0.45 -0.35} {1.0e-9 2.0e-9 1.5e-9} 0.999 [expr {0.3 * $band / 20e-9}]]]
    model::reference_settle $path
    set path [write_table reference_drift.dat $reference_names \
        [reference_rows {0.30 -0.40 0.45 -0.35} {1.0e-9 2.0e-9 1.5e-9} 0.999 [expr {0.8 * $band / 20e-9}]]]
    fails {model::reference_settle $path} {not settled}
}

check reference_off_the_sampled_input_fails {
    set path [write_table reference_low.dat $reference_names \
        [reference_rows {0.30 -0.40 0.45 -0.35} {1.0e-9 2.0e-9 1.5e-9} 0.975]]
    fails {model::reference_settle $path} {not within 2 %}
    set path [write_table reference_inverted.dat $reference_names \
        [reference_rows {0.30 -0.40 0.45 -0.35} {1.0e-9 2.0e-9 1.5e-9} -0.999]]
    fails {model::reference_settle $path} {not within 2 %}
}

check missing_reference_fails {
    fails {model::reference_settle [file join $work no_such_reference.dat]} {no such file}
    set path [write_table reference_no_p1e.dat {time vod vid p1 p2} \
        [reference_rows {0.30 -0.40 0.45 -0.35} {1.0e-9 2.0e-9 1.5e-9}]]
    fails {model::reference_settle $path} {no column p1e}
}

# Model's stopped hold

proc hold_rows {level tau {drift 0.0} {stop 60e-9}} {
    set rows {}
    for {set i 0} {$i * 10e-12 <= $stop + 1e-15} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend rows [list $t [expr {$level * (1 - exp(-$t / $tau)) + $drift * $t}]]
    }
    return $rows
}

check settle_flat_exponential {
    set path [write_table hold_positive.dat {time vod} [hold_rows 0.45 1.2e-9]]
    near [model::settle_flat $path] [expr {1.2e-9 * log(1 / 5e-4)}] 10e-12 settle
    set path [write_table hold_negative.dat {time vod} [hold_rows -0.3 2.0e-9]]
    near [model::settle_flat $path] [expr {2.0e-9 * log(1 / 5e-4)}] 10e-12 settle
}

check settle_flat_rejects_bad_holds {
    set path [write_table hold_flat.dat {time vod} [lmap row [hold_rows 0.45 1.2e-9] {list [lindex $row 0] 0.45}]]
    fails {model::settle_flat $path} {flat trace}
    set path [write_table hold_short.dat {time vod} [hold_rows 0.45 1.2e-9 0.0 15e-9]]
    fails {model::settle_flat $path} {shorter than the 20 ns}
    set path [write_table hold_drift.dat {time vod} [hold_rows 0.45 1.2e-9 [expr {5e-4 * 0.45 / 20e-9}]]]
    fails {model::settle_flat $path} {not settled}
    fails {model::settle_flat [file join $work no_such_hold.dat]} {no such file}
}

# Short frontend deck

check short_frontend_from_bench {
    set template [frontend::template]
    set deck [model::short_frontend $template]
    if {[llength [lsearch -all -regexp $deck {^vclks .* 2\.5n 58\)$}]] != 1} {
        error "no clock of 58 pulses"
    }
    if {[lsearch -regexp $deck {118\)}] >= 0} {
        error "the clock of 118 pulses is still there"
    }
    set tran [lsearch -all -inline -regexp $deck {^\.tran}]
    if {$tran ne {{.tran 50p 180n}}} {
        error "tran lines: $tran"
    }
    if {[lsearch -regexp $deck {^\.save .*@}] >= 0} {
        error "a device probe is still saved"
    }
    if {[llength [lsearch -all -regexp $deck {^\.control}]] != 1 || [lindex $deck end] ne ".end"} {
        error "control block or end misplaced"
    }
    set control [lrange $deck [lsearch -regexp $deck {^\.control}] end]
    if {[lsearch -exact $control {wrdata reference.dat vod vid p1e p2}] < 0} {
        error "the control block does not write reference.dat"
    }

    # every vector the control block reads is saved
    set saved [join [lsearch -all -inline -regexp $deck {^\.save}]]
    foreach vector [regexp -all -inline {v\([a-z0-9_.]+\)} [join $control]] {
        if {[string first $vector $saved] < 0} {
            error "$vector is read but not saved"
        }
    }

    # the circuit above the control block is the bench's own
    set expected {}
    foreach line [lrange $template 0 [expr {[lsearch -regexp $template {^\.control}] - 1}]] {
        if {[regexp {^\.save .*@} $line]} {
            continue
        }
        if {[regexp {^vclks} $line]} {
            set line [string map {" 118)" " 58)"} $line]
        }
        if {[regexp {^\.tran} $line]} {
            set line {.tran 50p 180n}
        }
        lappend expected $line
    }
    if {[lrange $deck 0 [expr {[llength $expected] - 1}]] ne $expected} {
        error "the circuit lines differ from benches/frontend.sp"
    }
}

check short_frontend_rejects_changed_bench {
    set template [frontend::template]
    set clock [lsearch -regexp $template {^vclks}]
    set tran [lsearch -regexp $template {^\.tran}]
    set changed [lreplace $template $clock $clock {vclks clks 0 pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n 120)}]
    fails {model::short_frontend $changed} {found only 'tran'}
    set changed [lreplace $template $tran $tran {.tran 50p 300n}]
    fails {model::short_frontend $changed} {found only 'clock'}
    fails {model::short_frontend [lreplace $template $clock $clock]} {changed}
}

# Model smoke run, when Icarus is installed

if {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""} {
    check model_step_settles {
        set folder [file join $work model]
        file mkdir $folder
        set table [file join $folder gain_table.txt]
        model::gain_table [write_table dc_model.dat {v-sweep vout} [sweep_rows 1e4 1.0 0.0]] $table
        set parameters [dict create BETA 0.8 TAU_NS 1.5 TAU_ND_NS 0.01 DOUBLET_SHARE 0.0 \
            TAU_DOUBLET_NS 10.0 SLEW_V_PER_NS 0.1 DELAY_NS 0.2 SAMPLED_NOISE_V 0.0 OTA_NOISE_V 0.0]
        model::build $folder $parameters $table
        set wave [file join $folder model_step.dat]
        model::simulate $folder +mode=step +out=$wave +level=0.45 +hold=60

        # error e from 0.45 V to the band under de/dt = -SR tanh(e / (SR tau)),
        # which takes tau ln(sinh(e0 / SR tau) / sinh(e1 / SR tau))
        set band [expr {5e-4 * 0.45}]
        set expected [expr {0.2e-9 + 1.5e-9 * log(sinh(0.45 / 0.15) / sinh($band / 0.15))}]
        near [model::settle_flat $wave] $expected 0.3e-9 settle

        # held value of the flip-around, v = 0.45 - vid(v) / beta
        set held 0.45
        for {set i 0} {$i < 8} {incr i} {
            set held [expr {0.45 - $held / 1e4 * (1 + $held * $held) / 0.8}]
        }
        set final [lindex [settle::column [settle::read_table $wave {vod}] vod] end]
        near $final $held 1e-6 final
    }
}

summary model_fit
