# Loop gain from a Tian probe, and phase margin

namespace eval loopgain {
    namespace export tian phase_margin
}

# complex numbers as {re im}
proc loopgain::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc loopgain::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc loopgain::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc loopgain::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero in the loop-gain solution"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc loopgain::neg {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}
proc loopgain::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# The probe is a voltage source vt from the driver node d to the driven node g
# (v(g) = v(d) + vt) and a current source it into g. Run 1 has vt = 1 and it = 0,
# run 2 vt = 0 and it = 1. Each run gives v(d) and the current w through the
# source from d to g. The rest of the circuit is taken as a two-port whose
# currents into d and g are y11 vd + y12 vg and y21 vd + y22 vg; the loop's
# characteristic equation is then 1 + T = 0 with T = (y12 + y21) / (y11 + y22),
# so T is positive at low frequency for negative feedback.
proc loopgain::tian {vd1 w1 vd2 w2} {
    set one {1.0 0.0}
    # run 2: both nodes at vd2
    set s [div [neg $w2] $vd2]
    set p [div [add $w2 $one] $vd2]
    # run 1: v(g) = vd1 + 1
    set y12 [sub [neg $w1] [mul $s $vd1]]
    set y22 [sub $w1 [mul $p $vd1]]
    set y11 [sub $s $y12]
    set y21 [sub $p $y22]
    return [div [add $y12 $y21] [add $y11 $y22]]
}

# Phase in degrees of each gain, unwrapped from the first
proc loopgain::phases {gains} {
    set pi [expr {acos(-1)}]
    set phases {}
    set previous {}
    foreach t $gains {
        set phase [expr {atan2([lindex $t 1], [lindex $t 0]) * 180 / $pi}]
        if {$previous ne {}} {
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
            }
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# Phase margin at the last unity crossing of |T| going down, with the phase
# unwrapped from the lowest frequency, where T must be above 1 and near 0 degrees.
# A loop with no such crossing raises LOOPGAIN NO_MARGIN, a bad record a plain error.
proc loopgain::phase_margin {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 3} {
        error "loop gain record has [llength $frequencies] frequencies and [llength $gains] values"
    }
    set phases [loopgain::phases $gains]
    set first [lindex $gains 0]
    if {[magnitude $first] <= 1} {
        throw {LOOPGAIN NO_MARGIN} "loop gain [magnitude $first] is not above 1 at the lowest frequency"
    }
    if {abs([lindex $phases 0]) > 90} {
        throw {LOOPGAIN NO_MARGIN} "loop gain phase [lindex $phases 0] degrees at the lowest frequency: positive feedback or a swapped probe"
    }

    set crossing {}
    set n [llength $gains]
    for {set i 1} {$i < $n} {incr i} {
        set m0 [magnitude [lindex $gains [expr {$i - 1}]]]
        set m1 [magnitude [lindex $gains $i]]
        if {$m0 >= 1 && $m1 < 1} {
            set crossing $i
        }
    }
    if {$crossing eq {}} {
        throw {LOOPGAIN NO_MARGIN} "loop gain never falls through 1 in the record"
    }
    set i $crossing
    set f0 [lindex $frequencies [expr {$i - 1}]]
    set f1 [lindex $frequencies $i]
    set m0 [expr {log10([magnitude [lindex $gains [expr {$i - 1}]]])}]
    set m1 [expr {log10([magnitude [lindex $gains $i]])}]
    set share [expr {$m0 / ($m0 - $m1)}]
    set frequency [expr {10 ** (log10($f0) + $share * (log10($f1) - log10($f0)))}]
    set phase [expr {[lindex $phases [expr {$i - 1}]] + $share * ([lindex $phases $i] - [lindex $phases [expr {$i - 1}]])}]
    return [list [expr {180 + $phase}] $frequency]
}
