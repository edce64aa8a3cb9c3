# Front-end figures from the frontend deck's waveform table

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts settle.tcl]

# 10-bit LSB of a 1.0 V differential full scale
set lsb [expr {1.0 / 1024}]
set band_share 5e-4
set invalid_samples 2

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "frontend_post: SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 1
}
set table [settle::read_table [file join $env(SIGNOFF_DIR) frontend.dat] \
    {time vod vid ocm p1 p1e p1r p2 p2e icasp icasn lmargin}]
foreach name [dict keys $table] {
    set $name [dict get $table $name]
}
set end [lindex $time end]

# edges at half the supply, or at another share of it
proc edges {values direction {share 0.5}} {
    global time env
    set level [expr {$share * $env(SIGNOFF_VDD)}]
    set found {}
    set after -Inf
    while {![catch {settle::crossing $time $values $level $direction $after} t]} {
        lappend found $t
        set after $t
    }
    return $found
}

proc last_before {list limit} {
    set result {}
    foreach t $list {
        if {$t < $limit} {
            set result $t
        }
    }
    if {$result eq {}} {
        error "no edge before $limit"
    }
    return $result
}

proc first_after {list limit} {
    foreach t $list {
        if {$t > $limit} {
            return $t
        }
    }
    return {}
}

proc minimum_between {values from to} {
    global time
    set result Inf
    foreach t $time v $values {
        if {$t >= $from && $t <= $to && $v < $result} {
            set result $v
        }
    }
    return $result
}

set p2_rise [edges $p2 rise]
set p2_fall [edges $p2 fall]
# The next stage's switch moves the output as soon as p2e starts to fall, so a
# hold is read 0.2 ns before p2e leaves 95 % of the supply, while p2e is still high.
set read_lead 0.2e-9
set p2e_fall [lmap t [edges $p2e fall 0.95] {expr {$t - $read_lead}}]
set p1e_fall [edges $p1e fall]
# the reset is read where p1 and p1r start to fall, before p2 starts the hold
set p1_fall [edges $p1 fall 0.9]
set p1r_fall [edges $p1r fall 0.9]
if {[llength $p2_rise] < $invalid_samples + 2} {
    error "only [llength $p2_rise] hold phases in the record"
}

# quiescent cascode current from the flat end of the stopped last hold
set quiescent [expr {([settle::value_at $time $icasp $end] + [settle::value_at $time $icasn $end]) / 2.0}]
if {$quiescent <= 0} {
    error "quiescent cascode current $quiescent is not positive"
}

set errors {}
set settles {}
set refused {}
set cm_errors {}
set resets {}
set cascode_mins {}
set index 0
foreach start [lrange $p2_rise $invalid_samples end] {
    incr index
    set sampled [settle::value_at $time $vid [last_before $p1e_fall $start]]
    foreach edge [list [last_before $p1_fall $start] [last_before $p1r_fall $start]] {
        lappend resets [expr {abs([settle::value_at $time $vod $edge])}]
    }

    set stop [first_after $p2e_fall $start]
    if {$stop ne {} && [first_after $p2_fall $start] eq {}} {
        error "p2e falls near $stop in a hold whose p2 never falls"
    }
    set flat 1
    if {$stop eq {}} {
        # last sample: the clock is stopped with p2 high, so the flat end is the final value
        set stop $end
        set final [settle::value_at $time $vod $end]
        set band [expr {$band_share * abs($final)}]
        set drift [expr {abs($final - [settle::value_at $time $vod [expr {$end - 20e-9}]])}]
        if {$drift > $band / 2} {
            set flat 0
            lappend refused [format "hold at %.2f ns: not settled, %.3g mV of drift over its last 20 ns" \
                [expr {1e9 * $start}] [expr {1e3 * $drift}]]
        }
    } else {
        if {$stop > [first_after $p2_fall $start]} {
            error "p2e falls near $stop, after p2 in the hold starting at $start"
        }
        set final [settle::value_at $time $vod $stop]
        set band [expr {$band_share * abs($final)}]
        lappend errors [expr {abs($final - $sampled)}]
        lappend cm_errors [settle::value_at $time $ocm $stop]
    }
    # a held value off the sampled input, or a hold that never settles, gets no
    # settling time; the row then fails as not measured while the error is still read
    if {!$flat} {
        # refused above
    } elseif {[catch {
        settle::check_final $final $sampled
        settle::settling_time $time $vod $start $stop $final $band
    } message options]} {
        if {![regexp {not within|not settled} $message]} {
            return -options $options $message
        }
        lappend refused [format "hold at %.2f ns: %s" [expr {1e9 * $start}] $message]
    } else {
        lappend settles $message
    }
    lappend cascode_mins [expr {min([minimum_between $icasp $start $stop], [minimum_between $icasn $start $stop])}]
}
if {[llength $errors] == 0} {
    error "no complete hold phase to read a held error from"
}

set cm_worst 0.0
foreach value $cm_errors {
    if {abs($value) > abs($cm_worst)} {
        set cm_worst $value
    }
}
set cascode_least [expr {-[settle::worst [lmap value $cascode_mins {expr {-$value}}]]}]

# least booster load margin over vdsat from the first valid hold to the end
set first_hold [lindex $p2_rise $invalid_samples]
set load_margin [minimum_between $lmargin $first_hold $end]
if {$load_margin == Inf} {
    error "no booster load margin after $first_hold"
}

puts [format "held_error_lsb = %.4f" [expr {[settle::worst $errors] / $lsb}]]
if {[llength $refused] == 0} {
    puts [format "settle_ns = %.3f" [expr {1e9 * [settle::worst $settles]}]]
} else {
    puts "frontend_post: no settling time, [join $refused {; }]"
}
puts [format "cm_error_mv = %.3f" [expr {1e3 * $cm_worst}]]
puts [format "reset_mv = %.3f" [expr {1e3 * [settle::worst $resets]}]]
puts [format "cascode_min_pct = %.1f" [expr {100.0 * $cascode_least / $quiescent}]]
puts [format "booster_load_margin_mv = %.1f" [expr {1e3 * $load_margin}]]
puts "frontend_post: $index valid samples, [llength $errors] held errors read"
