#!/usr/bin/env tclsh
# Tests of the Tian loop-gain solution and the phase margin on loops with known answers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loopgain.tcl]
namespace import loopgain::*

source [file join [file dirname [file normalize [info script]]] harness.tcl]

# probe readings of a two-port, solved directly
proc probe_runs {y11 y12 y21 y22} {
    set sum [loopgain::add [loopgain::add $y11 $y12] [loopgain::add $y21 $y22]]
    set vd1 [loopgain::neg [loopgain::div [loopgain::add $y12 $y22] $sum]]
    set w1 [loopgain::add [loopgain::mul $y21 $vd1] [loopgain::mul $y22 [loopgain::add $vd1 {1 0}]]]
    set v2 [loopgain::div {1 0} $sum]
    set w2 [loopgain::neg [loopgain::mul [loopgain::add $y11 $y12] $v2]]
    return [list $vd1 $w1 $v2 $w2]
}

check tian_unilateral_loop {
    # transconductor of 4 mS into 1 kohm and 1 pF at 100 MHz, input with 0.5 pF
    set s [expr {2 * acos(-1) * 1e8}]
    set y11 [list 1e-3 [expr {$s * 1e-12}]]
    set y12 {4e-3 0}
    set y21 {0 0}
    set y22 [list 0 [expr {$s * 0.5e-12}]]
    set t [tian {*}[probe_runs $y11 $y12 $y21 $y22]]
    set expected [loopgain::div [loopgain::add $y12 $y21] [loopgain::add $y11 $y22]]
    near [lindex $t 0] [lindex $expected 0] 1e-9 re
    near [lindex $t 1] [lindex $expected 1] 1e-9 im
    near [loopgain::magnitude $t] [expr {4e-3 / hypot(1e-3, $s * 1.5e-12)}] 1e-9 magnitude
}

check tian_bilateral_loop {
    set y11 {2e-4 3e-4}
    set y12 {5e-3 -1e-3}
    set y21 {-3e-5 2e-4}
    set y22 {1e-5 6e-4}
    set t [tian {*}[probe_runs $y11 $y12 $y21 $y22]]
    set expected [loopgain::div [loopgain::add $y12 $y21] [loopgain::add $y11 $y22]]
    near [lindex $t 0] [lindex $expected 0] 1e-9 re
    near [lindex $t 1] [lindex $expected 1] 1e-9 im
}

# two-pole loop: gain 1e4, poles at 1e-4 and p2
proc two_pole {p2 frequencies} {
    lmap f $frequencies {
        set a [loopgain::mul [list 1 [expr {$f / 1e-4}]] [list 1 [expr {$f / $p2}]]]
        loopgain::div {1e4 0} $a
    }
}

proc expected_margin {p2} {
    set low 1e-3
    set high 1e3
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set m [expr {1e4 / (hypot(1, $middle / 1e-4) * hypot(1, $middle / $p2))}]
        if {$m > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {180 - (atan($low / 1e-4) + atan($low / $p2)) * 180 / acos(-1)}
}

set frequencies [lmap k [lrange [lsearch -all [lrepeat 161 x] x] 0 end] {expr {10 ** (-6 + $k / 20.0)}}]

check margin_60_degrees {
    # crossover at sqrt(3)/2 with p2 = 1.5 puts the second pole's lag at exactly 30 degrees
    set p2 1.5
    lassign [phase_margin $frequencies [two_pole $p2 $frequencies]] margin frequency
    near $margin [expected_margin $p2] 0.3 margin
    near $margin 60 1.0 margin
}

check margin_30_degrees {
    lassign [phase_margin $frequencies [two_pole 0.3 $frequencies]] margin frequency
    near $margin [expected_margin 0.3] 0.3 margin
}

check positive_feedback_fails {
    set gains [lmap t [two_pole 1 $frequencies] {loopgain::neg $t}]
    fails {phase_margin $frequencies $gains} {positive feedback}
}

check no_crossing_fails {
    set gains [lmap t [two_pole 1 $frequencies] {loopgain::mul $t {1e12 0}}]
    fails {phase_margin [lrange $frequencies 0 40] [lrange $gains 0 40]} {never falls}
}

check short_record_fails {
    fails {phase_margin {1 2} {{10 0} {0.1 0}}} {record}
}

# a loop with no margin is told apart from a bad record by its error code
check no_margin_has_its_own_code {
    set gains [lmap f $frequencies {list 0.5 0}]
    catch {phase_margin $frequencies $gains} message options
    if {[dict get $options -errorcode] ne {LOOPGAIN NO_MARGIN}} {error "code [dict get $options -errorcode]: $message"}
    catch {phase_margin {1 2} {{10 0} {0.1 0}}} message options
    if {[dict get $options -errorcode] eq {LOOPGAIN NO_MARGIN}} {error "bad record taken as no margin"}
}

summary loopgain
