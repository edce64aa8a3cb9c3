# SNDR, SFDR and THD of a coherently sampled sine from a record of held samples

namespace eval spectrum {
    namespace export read_record fft analyse write_spectrum

    # peak of a 1.0 Vpp differential full scale, in V
    variable full_scale 0.5
    variable least_samples 4096

    # Noise at 60 to 75 dB SNDR puts -90 to -105 dBc into the two bins beside
    # the fundamental (4096 points) and a half-bin frequency error about 0 dBc.
    variable neighbour_limit_dbc -70.0

    # twiddle factors by transform length
    variable twiddles
    array set twiddles {}
}

proc spectrum::read_record {path} {
    if {![file exists $path]} {
        error "record $path: no such file"
    }
    if {[catch {
        set channel [open $path r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
    } message]} {
        error "record $path: cannot be read ($message)"
    }

    set values {}
    set number 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 1} {
            error "record $path: line $number holds [llength $fields] fields, not one number"
        }
        # Tcl takes nan and inf as doubles, so they are refused by name
        set value [lindex $fields 0]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "record $path: line $number: '$value' is not a number"
        }
        lappend values [expr {double($value)}]
    }

    if {[llength $values] == 0} {
        error "record $path: no samples in its $number lines"
    }
    return $values
}

proc spectrum::power_of_two {n} {
    expr {$n >= 2 && ($n & ($n - 1)) == 0}
}

# cos and -sin of 2 pi k / n for k below n / 2
proc spectrum::twiddles {n} {
    variable twiddles
    if {![info exists twiddles($n)]} {
        set step [expr {2 * acos(-1) / $n}]
        set cosines {}
        set sines {}
        for {set k 0} {$k < $n / 2} {incr k} {
            lappend cosines [expr {cos($step * $k)}]
            lappend sines [expr {-sin($step * $k)}]
        }
        set twiddles($n) [list $cosines $sines]
    }
    return $twiddles($n)
}

# In-place iterative radix-2 transform of a complex sequence; returns {re im}
proc spectrum::transform {re im} {
    set n [llength $re]
    if {$n == 1} {
        return [list $re $im]
    }

    # bit-reversed order
    set bits 0
    while {(1 << $bits) < $n} {
        incr bits
    }
    set reversed [list 0]
    for {set i 1} {$i < $n} {incr i} {
        lappend reversed [expr {([lindex $reversed [expr {$i >> 1}]] >> 1) | (($i & 1) << ($bits - 1))}]
    }
    set xr {}
    set xi {}
    foreach j $reversed {
        lappend xr [lindex $re $j]
        lappend xi [lindex $im $j]
    }
    unset re im

    # butterflies
    lassign [twiddles $n] cosines sines
    for {set size 2} {$size <= $n} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$n / $size}]
        for {set j 0} {$j < $half} {incr j} {
            set c [lindex $cosines [expr {$j * $stride}]]
            set s [lindex $sines [expr {$j * $stride}]]
            for {set top $j} {$top < $n} {incr top $size} {
                set bottom [expr {$top + $half}]
                set br [lindex $xr $bottom]
                set bi [lindex $xi $bottom]
                set tr [expr {$c * $br - $s * $bi}]
                set ti [expr {$c * $bi + $s * $br}]
                set ar [lindex $xr $top]
                set ai [lindex $xi $top]
                lset xr $top [expr {$ar + $tr}]
                lset xi $top [expr {$ai + $ti}]
                lset xr $bottom [expr {$ar - $tr}]
                lset xi $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $xr $xi]
}

# |X(k)|^2 for k = 0 .. n/2 of a real record, unscaled
proc spectrum::fft {values} {
    set n [llength $values]
    if {![power_of_two $n]} {
        error "FFT length $n is not a power of two of at least 2"
    }

    # Even samples go in the real part and odd ones in the imaginary part of
    # one transform of half the length, which halves the run time.
    set half [expr {$n / 2}]
    set re {}
    set im {}
    foreach {even odd} $values {
        lappend re $even
        lappend im $odd
    }
    lassign [transform $re $im] zr zi

    # split into the transforms of the even and odd samples, then combine
    lassign [twiddles $n] cosines sines
    set power {}
    for {set k 0} {$k <= $half} {incr k} {
        set ar [lindex $zr [expr {$k % $half}]]
        set ai [lindex $zi [expr {$k % $half}]]
        set br [lindex $zr [expr {($half - $k) % $half}]]
        set bi [lindex $zi [expr {($half - $k) % $half}]]
        set er [expr {($ar + $br) / 2.0}]
        set ei [expr {($ai - $bi) / 2.0}]
        set or [expr {($ai + $bi) / 2.0}]
        set oi [expr {($br - $ar) / 2.0}]
        if {$k < $half} {
            set c [lindex $cosines $k]
            set s [lindex $sines $k]
        } else {
            set c -1.0
            set s 0.0
        }
        set xr [expr {$er + $c * $or - $s * $oi}]
        set xi [expr {$ei + $c * $oi + $s * $or}]
        lappend power [expr {$xr * $xr + $xi * $xi}]
    }
    return $power
}

proc spectrum::dB {ratio} {
    expr {10 * log10($ratio)}
}

# bin of a tone at h times the fundamental, folded into 0 .. n/2
proc spectrum::folded_bin {h cycles n} {
    set bin [expr {($h * $cycles) % $n}]
    expr {$bin > $n / 2 ? $n - $bin : $bin}
}

# Figures of a record that holds exactly `cycles` periods of the input, with a
# rectangular window. DC is left out of every sum, and noise plus distortion
# is every bin from 1 to n/2 but the fundamental.
proc spectrum::analyse {values cycles {full_scale {}}} {
    variable least_samples
    variable neighbour_limit_dbc
    if {$full_scale eq {}} {
        set full_scale $::spectrum::full_scale
    }

    # record and tone
    set n [llength $values]
    if {![power_of_two $n]} {
        error "record length $n is not a power of two"
    }
    if {$n < $least_samples} {
        error "record of $n samples is too short, at least $least_samples are needed"
    }
    if {![string is integer -strict $cycles] || $cycles < 1 || $cycles >= $n / 2} {
        error "cycles '$cycles' must be an integer from 1 to [expr {$n / 2 - 1}]"
    }
    if {$cycles % 2 == 0} {
        error "cycles $cycles is even, so it shares a factor with the record length $n"
    }
    if {![string is double -strict $full_scale] || $full_scale <= 0} {
        error "full scale '$full_scale' must be a positive amplitude in V"
    }

    # one-sided power in V^2, summing to the mean square of the record
    set half [expr {$n / 2}]
    set power {}
    set k 0
    foreach raw [fft $values] {
        set scale [expr {$k == 0 || $k == $half ? 1.0 : 2.0}]
        lappend power [expr {$scale * $raw / double($n) / $n}]
        incr k
    }
    set signal [lindex $power $cycles]

    # largest bins other than DC
    set peak 1
    set spur 0
    set noise 0.0
    for {set k 1} {$k <= $half} {incr k} {
        set p [lindex $power $k]
        if {$p > [lindex $power $peak]} {
            set peak $k
        }
        if {$k == $cycles} {
            continue
        }
        set noise [expr {$noise + $p}]
        if {$spur == 0 || $p > [lindex $power $spur]} {
            set spur $k
        }
    }

    # coherence
    if {$signal == 0} {
        error "record holds nothing but DC, the fundamental bin $cycles is empty"
    }
    if {$peak != $cycles} {
        error "record is not coherent with $cycles cycles: the largest bin is $peak, not $cycles"
    }
    set beside 0.0
    foreach k [list [expr {$cycles - 1}] [expr {$cycles + 1}]] {
        if {$k >= 1} {
            set beside [expr {$beside + [lindex $power $k]}]
        }
    }
    set beside_dbc [expr {$beside > 0 ? [dB [expr {$beside / $signal}]] : -Inf}]
    if {$beside_dbc > $neighbour_limit_dbc} {
        error [format "record is not coherent with %d cycles: the bins beside the fundamental hold %.1f dBc (limit %.0f dBc)" \
            $cycles $beside_dbc $neighbour_limit_dbc]
    }
    if {$noise == 0} {
        error "record holds no noise or distortion at all, so SNDR and SFDR are unbounded"
    }

    # harmonics 2 to 5
    set harmonic_bins {}
    set harmonic_power 0.0
    for {set h 2} {$h <= 5} {incr h} {
        set bin [folded_bin $h $cycles $n]
        lappend harmonic_bins $bin
        set harmonic_power [expr {$harmonic_power + [lindex $power $bin]}]
    }

    set amplitude [expr {sqrt(2 * $signal)}]
    set sndr [dB [expr {$signal / $noise}]]
    return [dict create \
        samples $n \
        cycles $cycles \
        amplitude $amplitude \
        signal_dbfs [expr {20 * log10($amplitude / $full_scale)}] \
        sndr_db $sndr \
        enob [expr {($sndr - 1.76) / 6.02}] \
        sfdr_db [dB [expr {$signal / [lindex $power $spur]}]] \
        spur_bin $spur \
        thd_db [dB [expr {$harmonic_power / $signal}]] \
        harmonic_bins $harmonic_bins \
        beside_dbc $beside_dbc \
        power $power]
}

# Table of bin, frequency and power against the fundamental, from a result of
# analyse. An empty bin is written at -300 dBc to keep the logarithm finite.
proc spectrum::write_spectrum {path result rate} {
    if {![string is double -strict $rate] || $rate <= 0} {
        error "sample rate '$rate' must be positive, in Hz"
    }
    set power [dict get $result power]
    set n [dict get $result samples]
    set cycles [dict get $result cycles]
    set signal [lindex $power $cycles]

    set lines {}
    lappend lines [format "# %d samples at %.6g MS/s, fundamental in bin %d, SNDR %.2f dB, SFDR %.2f dB" \
        $n [expr {$rate / 1e6}] $cycles [dict get $result sndr_db] [dict get $result sfdr_db]]
    lappend lines "# bin frequency_mhz power_dbc"
    set k 0
    foreach p $power {
        set ratio [expr {max($p / $signal, 1e-30)}]
        lappend lines [format "%d %.6f %.3f" $k [expr {$k * $rate / $n / 1e6}] [dB $ratio]]
        incr k
    }

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}
