#!/usr/bin/env tclsh
# Tests of the spectrum figures on synthetic records with known answers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
set work [file join $root build tests spectrum]
file delete -force $work
file mkdir $work

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set pi [expr {acos(-1)}]
set samples 4096
set cycles 2047
set amplitude 0.5

# sine of a given number of cycles over n samples, which may be fractional
proc sine {n cycles amplitude {phase 0.3}} {
    global pi
    set values {}
    for {set i 0} {$i < $n} {incr i} {
        lappend values [expr {$amplitude * sin(2 * $pi * $cycles * $i / $n + $phase)}]
    }
    return $values
}

proc add {first second} {
    lmap a $first b $second {expr {$a + $b}}
}

# Gaussian noise by Box-Muller from a fixed seed
proc noise {n sigma seed} {
    global pi
    expr {srand($seed)}
    set values {}
    for {set i 0} {$i < $n} {incr i} {
        lappend values [expr {$sigma * sqrt(-2 * log(rand())) * cos(2 * $pi * rand())}]
    }
    return $values
}

proc dbc_amplitude {dbc} {
    global amplitude
    expr {$amplitude * pow(10, $dbc / 20.0)}
}

proc same {value expected what} {
    if {$value != $expected} {
        error "$what = $value, expected $expected"
    }
}

proc write_file {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# FFT against a direct DFT
check fft_matches_direct_dft {
    global pi
    set values {0.31 -0.12 0.77 0.05 -0.64 0.28 0.9 -0.33 0.12 0.0 -0.41 0.56 0.2 -0.87 0.45 0.13}
    set n [llength $values]
    set power [spectrum::fft $values]
    same [llength $power] [expr {$n / 2 + 1}] bins
    for {set k 0} {$k <= $n / 2} {incr k} {
        set re 0.0
        set im 0.0
        set i 0
        foreach x $values {
            set re [expr {$re + $x * cos(2 * $pi * $k * $i / $n)}]
            set im [expr {$im - $x * sin(2 * $pi * $k * $i / $n)}]
            incr i
        }
        near [lindex $power $k] [expr {$re * $re + $im * $im}] 1e-12 "power of bin $k"
    }
}

check fft_refuses_other_lengths {
    fails {spectrum::fft {1 2 3 4 5 6}} {power of two}
    fails {spectrum::fft {1}} {power of two}
}

# SNDR against known Gaussian noise
foreach target {60 70} {
    check "sndr_with_noise_at_$target" {
        global samples cycles amplitude
        set sigma [expr {sqrt($amplitude * $amplitude / 2 / pow(10, $target / 10.0))}]
        set values [add [sine $samples $cycles $amplitude] [noise $samples $sigma 20250]]
        set result [spectrum::analyse $values $cycles]
        near [dict get $result sndr_db] $target 0.3 sndr_db
        near [dict get $result amplitude] $amplitude 1e-3 amplitude
        near [dict get $result signal_dbfs] 0.0 0.02 signal_dbfs
    }
}

# second harmonic folds to bin 2 and third to bin 2045
check second_harmonic_sets_sfdr {
    global samples cycles amplitude
    set values [add [sine $samples $cycles $amplitude] [sine $samples [expr {2 * $cycles}] [dbc_amplitude -70] 1.1]]
    set result [spectrum::analyse $values $cycles]
    near [dict get $result sfdr_db] 70.0 0.1 sfdr_db
    near [dict get $result sndr_db] 70.0 0.1 sndr_db
    near [dict get $result thd_db] -70.0 0.1 thd_db
    same [dict get $result spur_bin] 2 spur_bin
}

foreach {second third spur} {-70 -76 2 -76 -70 2045} {
    check "larger_spur_wins_at_bin_$spur" {
        global samples cycles amplitude
        set values [sine $samples $cycles $amplitude]
        set values [add $values [sine $samples [expr {2 * $cycles}] [dbc_amplitude $second] 1.1]]
        set values [add $values [sine $samples [expr {3 * $cycles}] [dbc_amplitude $third] -0.4]]
        set result [spectrum::analyse $values $cycles]
        same [dict get $result spur_bin] $spur spur_bin
        near [dict get $result sfdr_db] 70.0 0.1 sfdr_db
        near [dict get $result thd_db] [expr {10 * log10(1e-7 + 10 ** -7.6)}] 0.1 thd_db
    }
}

# ends of the spectrum
check dc_offset_is_left_out {
    global samples cycles amplitude
    set values [add [sine $samples $cycles $amplitude] [sine $samples [expr {2 * $cycles}] [dbc_amplitude -70] 1.1]]
    set result [spectrum::analyse [lmap value $values {expr {$value + 0.02}}] $cycles]
    near [dict get $result sfdr_db] 70.0 0.1 sfdr_db
    near [dict get $result sndr_db] 70.0 0.1 sndr_db
}

check spur_at_nyquist_counts {
    global samples cycles amplitude
    # a tone at half the sample rate holds the mean square of its samples
    set level [expr {sqrt($amplitude * $amplitude / 2 * 1e-7)}]
    set values {}
    set i 0
    foreach value [sine $samples $cycles $amplitude] {
        lappend values [expr {$value + ($i % 2 ? -$level : $level)}]
        incr i
    }
    set result [spectrum::analyse $values $cycles]
    same [dict get $result spur_bin] [expr {$samples / 2}] spur_bin
    near [dict get $result sfdr_db] 70.0 0.1 sfdr_db
    near [dict get $result sndr_db] 70.0 0.1 sndr_db
}

# leakage
check half_bin_error_fails {
    global samples cycles amplitude
    fails {spectrum::analyse [sine $samples [expr {$cycles + 0.5}] $amplitude] $cycles} {coherent}
    fails {spectrum::analyse [sine $samples [expr {$cycles - 0.5}] $amplitude] $cycles} {coherent}
}

check small_frequency_error_fails {
    global samples cycles amplitude
    fails {spectrum::analyse [sine $samples [expr {$cycles + 0.002}] $amplitude] $cycles} {not coherent.*beside}
}

check wrong_cycles_fails {
    global samples cycles amplitude
    fails {spectrum::analyse [sine $samples $cycles $amplitude] 2045} {not coherent.*largest bin is 2047}
}

# record and tone that must be refused
check short_record_fails {
    global amplitude
    fails {spectrum::analyse [sine 1024 511 $amplitude] 511} {too short}
    fails {spectrum::analyse [sine 4095 2047 $amplitude] 2047} {not a power of two}
}

check even_cycles_fails {
    global samples amplitude
    fails {spectrum::analyse [sine $samples 2046 $amplitude] 2046} {even}
}

# record files
check missing_file_fails {
    global work
    fails {spectrum::read_record [file join $work no_such_record.txt]} {no_such_record.txt: no such file}
}

check garbled_line_fails {
    set path [write_file garbled.txt "# held samples\n0.125\n0.25x\n0.5\n"]
    fails {spectrum::read_record $path} {garbled.txt: line 3: '0.25x' is not a number}
    set path [write_file two_numbers.txt "0.125\n\n0.25 0.5\n"]
    fails {spectrum::read_record $path} {two_numbers.txt: line 3 holds 2 fields}
    set path [write_file nan.txt "0.125\nnan\n"]
    fails {spectrum::read_record $path} {nan.txt: line 2}
}

check empty_file_fails {
    set path [write_file empty.txt ""]
    fails {spectrum::read_record $path} {empty.txt: no samples}
    set path [write_file comments_only.txt "# vod in V\n\n# nothing held\n"]
    fails {spectrum::read_record $path} {comments_only.txt: no samples}
}

check record_round_trip {
    global samples cycles amplitude
    set values [add [sine $samples $cycles $amplitude] [noise $samples 1e-4 7]]
    set text "# held vod in V, one per 50 ns\n\n"
    foreach value $values {
        append text [format "  %.17g\n" $value]
    }
    set path [write_file round_trip.txt $text]
    set read [spectrum::read_record $path]
    same [llength $read] $samples samples
    foreach a $values b $read {
        if {$a != $b} {
            error "read $b, wrote $a"
        }
    }
    set direct [spectrum::analyse $values $cycles]
    set from_file [spectrum::analyse $read $cycles]
    near [dict get $from_file sndr_db] [dict get $direct sndr_db] 1e-9 sndr_db
}

# spectrum table for plots
check spectrum_table {
    global work samples cycles amplitude
    set values [add [sine $samples $cycles $amplitude] [sine $samples [expr {2 * $cycles}] [dbc_amplitude -70] 1.1]]
    set result [spectrum::analyse $values $cycles]
    set path [spectrum::write_spectrum [file join $work spectrum.txt] $result 20e6]
    set rows {}
    set channel [open $path]
    foreach line [split [read $channel] "\n"] {
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend rows $line
        }
    }
    close $channel
    same [llength $rows] [expr {$samples / 2 + 1}] rows
    lassign [lindex $rows $cycles] bin megahertz dbc
    same $bin $cycles bin
    near $megahertz [expr {20.0 * $cycles / $samples}] 1e-6 frequency_mhz
    near $dbc 0.0 1e-3 fundamental_dbc
    lassign [lindex $rows 2] bin megahertz dbc
    near $megahertz [expr {40.0 / $samples}] 1e-6 frequency_mhz
    near $dbc -70.0 0.01 spur_dbc
    lassign [lindex $rows end] bin megahertz
    near $megahertz 10.0 1e-6 nyquist_mhz
}

summary test_spectrum
