# Sine residual and stopped-hold settling from the frontend_sine deck's waveform table

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts settle.tcl]

# 10-bit LSB of a 1.0 V differential full scale
set lsb [expr {1.0 / 1024}]
set band_share 5e-4
set invalid_samples 2
set least_samples 6
set gain_share 0.02
# The next stage's switch moves the output as soon as p2e starts to fall, so
# each held value is read this long before p2e crosses 95 % of the supply.
set read_share 0.95
set read_lead 0.2e-9

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "frontend_sine_post: SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 1
}
set table [settle::read_table [file join $env(SIGNOFF_DIR) frontend_sine.dat] \
    {time vod vid p1e p2 p2e sine_hz}]
foreach name [dict keys $table] {
    set $name [dict get $table $name]
}
set end [lindex $time end]

set frequency [lindex $sine_hz 0]
foreach value $sine_hz {
    if {$value != $frequency} {
        error "sine_hz is not constant ($frequency and $value)"
    }
}
if {$frequency <= 0} {
    error "sine frequency $frequency is not positive"
}

proc edges {values direction share} {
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

# Least squares of y on a sin, b cos and an offset at a known frequency, by the
# normal equations; returns the residuals in the order of the samples
proc sine_residuals {times values frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set right {0.0 0.0 0.0}
    foreach t $times y $values {
        set row [list [expr {sin($omega * $t)}] [expr {cos($omega * $t)}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $y}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }

    # Gaussian elimination with partial pivoting
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-9 * $scale} {
            error "sine fit is singular: the samples do not spread over the cycle"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $right $column]
            lset right $column [lindex $right $pivot]
            lset right $pivot $swap
        }
        for {set i [expr {$column + 1}]} {$i < 3} {incr i} {
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset right $i [expr {[lindex $right $i] - $factor * [lindex $right $column]}]
        }
    }
    set solution {0.0 0.0 0.0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $right $i]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }

    lassign $solution a b c
    set residuals {}
    foreach t $times y $values {
        lappend residuals [expr {$y - ($a * sin($omega * $t) + $b * cos($omega * $t) + $c)}]
    }
    return $residuals
}

set p2_rise [edges $p2 rise 0.5]
set p2_fall [edges $p2 fall 0.5]
set p1e_fall [edges $p1e fall 0.5]
set p2e_fall [edges $p2e fall $read_share]
if {[llength $p2_rise] < $invalid_samples + 2} {
    error "only [llength $p2_rise] hold phases in the record"
}

set sample_times {}
set inputs {}
set held {}
set refused {}
set settle {}
set holds [lrange $p2_rise $invalid_samples end]
foreach start $holds {
    set sampled_at [last_before $p1e_fall $start]
    set sampled [settle::value_at $time $vid $sampled_at]
    set stop [first_after $p2e_fall $start]
    if {$stop ne {}} {
        set p2_end [first_after $p2_fall $start]
        if {$p2_end eq {} || $stop > $p2_end} {
            error "p2e falls at $stop, not before p2 in the hold starting at $start"
        }
        lappend sample_times $sampled_at
        lappend inputs $sampled
        lappend held [settle::value_at $time $vod [expr {$stop - $read_lead}]]
        continue
    }
    if {$start != [lindex $holds end]} {
        error "the hold starting at $start has no p2e fall and is not the last"
    }

    # stopped last hold: its flat end is the final value
    set final [settle::value_at $time $vod $end]
    set band [expr {$band_share * abs($final)}]
    set drift [expr {abs($final - [settle::value_at $time $vod [expr {$end - 20e-9}]])}]
    if {$drift > $band / 2} {
        lappend refused [format "not settled, %.3g mV of drift over its last 20 ns" [expr {1e3 * $drift}]]
    } elseif {[catch {
        settle::check_final $final $sampled
        settle::settling_time $time $vod $start $end $final $band
    } message options]} {
        if {![regexp {not within|not settled} $message]} {
            return -options $options $message
        }
        lappend refused $message
    } else {
        set settle $message
    }
}
if {$settle eq {} && $refused eq {}} {
    error "no stopped last hold in the record"
}
if {[llength $held] < $least_samples} {
    error "only [llength $held] complete holds, the fit needs $least_samples"
}

# the held samples must follow the input, so a dead or inverted output never fits
set product 0.0
set power 0.0
foreach x $inputs y $held {
    set product [expr {$product + $x * $y}]
    set power [expr {$power + $x * $x}]
}
if {$power == 0} {
    error "the sampled input is zero at every sample"
}
set gain [expr {$product / $power}]
if {abs($gain - 1.0) > $gain_share} {
    error [format "held samples follow the input with a gain of %.4f, not within %.3g %% of 1" \
        $gain [expr {100.0 * $gain_share}]]
}

set residuals [sine_residuals $sample_times $held $frequency]
set worst [settle::worst [lmap value $residuals {expr {abs($value)}}]]
set index [lsearch -exact [lmap value $residuals {expr {abs($value)}}] $worst]

puts [format "residual_lsb = %.4f" [expr {$worst / $lsb}]]
if {$settle ne {}} {
    puts [format "settle_ns = %.3f" [expr {1e9 * $settle}]]
} else {
    puts "frontend_sine_post: no settling time for the stopped hold at [format %.2f [expr {1e9 * [lindex $holds end]}]] ns, [join $refused {; }]"
}
puts [format "frontend_sine_post: %d held samples, gain %.5f, worst residual at sample %d sampled at %.2f ns" \
    [llength $held] $gain [expr {$index + 1}] [expr {1e9 * [lindex $sample_times $index]}]]
