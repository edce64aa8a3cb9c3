# Settling and sampling measurements on ngspice waveform tables

namespace eval settle {
    namespace export read_table column value_at crossing settling_time check_final worst
}

# Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames.
# Returns a dict from column name to list of values. Comment lines start with '#'.
proc settle::read_table {path {required {}}} {
    if {![file exists $path]} {
        error "waveform $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set columns {}
    set count 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$names eq {}} {
            set names $fields
            foreach name $names {
                dict set columns $name {}
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "waveform $path: line $number has [llength $fields] fields, the header has [llength $names]"
        }
        foreach name $names value $fields {
            # Tcl takes nan and inf as doubles, and ngspice writes them for a failed point
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "waveform $path: line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
        incr count
    }

    if {$names eq {}} {
        error "waveform $path: empty"
    }
    if {$count < 2} {
        error "waveform $path: $count data rows"
    }
    foreach name $required {
        if {![dict exists $columns $name]} {
            error "waveform $path: no column $name (has [join $names {, }])"
        }
    }
    set time [lindex [dict values $columns] 0]
    set previous -Inf
    foreach t $time {
        if {$t < $previous} {
            error "waveform $path: time runs backwards at $t"
        }
        set previous $t
    }
    return $columns
}

proc settle::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name"
    }
    return [dict get $table $name]
}

# Linear interpolation; a time outside the record is an error, never a clamp
proc settle::value_at {times values t} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t < $first || $t > $last} {
        error "time $t lies outside the record ($first to $last)"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Time of the first crossing of level in direction rise or fall after a given time
proc settle::crossing {times values level direction {after -Inf}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 <= $after} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level)
                || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            if {$t > $after} {
                return $t
            }
        }
    }
    error "no $direction crossing of $level after $after"
}

# Time from start until the signal last leaves final +- band, up to stop.
# A trace that never leaves the band, or is still outside it at stop, is an error.
proc settle::settling_time {times values start stop final band} {
    if {$band <= 0} {
        error "band must be positive, got $band"
    }
    if {$stop <= $start} {
        error "stop $stop is not after start $start"
    }
    if {[lindex $times end] < $stop} {
        error "waveform truncated: it ends at [lindex $times end], the measurement needs $stop"
    }
    if {[lindex $times 0] > $start} {
        error "waveform starts at [lindex $times 0], after the start $start"
    }

    set last_out -1
    set last_in_window -1
    set n [llength $times]
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $times $i]
        if {$t < $start} {
            continue
        }
        if {$t > $stop} {
            break
        }
        set last_in_window $i
        if {abs([lindex $values $i] - $final) > $band} {
            set last_out $i
        }
    }
    if {$last_out < 0} {
        error "flat trace: the signal never left the band of $band about $final"
    }
    if {$last_out == $last_in_window} {
        error "not settled: the signal is still outside the band at $stop"
    }

    # interpolate the band entry between the last sample outside and the next
    set t0 [lindex $times $last_out]
    set t1 [lindex $times [expr {$last_out + 1}]]
    set e0 [expr {abs([lindex $values $last_out] - $final)}]
    set e1 [expr {abs([lindex $values [expr {$last_out + 1}]] - $final)}]
    set t [expr {$e0 == $e1 ? $t1 : $t0 + ($t1 - $t0) * ($e0 - $band) / ($e0 - $e1)}]
    return [expr {$t - $start}]
}

# The held value must lie within a share of the sampled input, so a dead or
# inverted output is never reported as settled
proc settle::check_final {final expected {share 0.02}} {
    if {$expected == 0} {
        error "expected value is zero, so no band can be scaled from it"
    }
    if {abs($final - $expected) > $share * abs($expected)} {
        error [format "final value %.6g is not within %.3g %% of the sampled input %.6g" \
            $final [expr {100.0 * $share}] $expected]
    }
    return $final
}

proc settle::worst {values} {
    if {[llength $values] == 0} {
        error "no values to take a worst from"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}
