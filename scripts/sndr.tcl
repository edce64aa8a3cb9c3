#!/usr/bin/env tclsh
# make sndr: the model bench at every corner with a 16384-sample record; writes
# doc/model_spectrum.rst and doc/model_spectrum.png

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts sweep.tcl]
source [file join $root scripts spectrum.tcl]

set work [file join build sndr]
set reuse [sweep::options $argv]
set corners {tt ss_hot ss_hot_bcs ss_cold ff_cold}
set samples 16384
set cycles [expr {$samples / 2 - 1}]
set rate 20e6

# the model bench reads its record length from here
set env(MODEL_SAMPLES) $samples

set jobs {}
foreach corner $corners {
    lappend jobs [dict create name $corner config signoff/clearsettle.toml bench model \
        corner $corner out [file join $work $corner]]
}
set results [sweep::run $jobs $reuse]

# every 'name = value' line of the bench's own log; signoff's summary line is cut short
proc logged_figures {folder} {
    set path [file join $folder command.log]
    set figures {}
    if {![file exists $path]} {
        return $figures
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

set rows {}
set failures 0
set spectra {}
foreach corner $corners {
    set result [dict get $results $corner]
    set folder [file join [dict get $result out] spec model $corner]
    set figures [logged_figures $folder]
    set notes {}
    if {![dict exists $figures sndr_db]} {
        incr failures
        lappend notes "no figures" {*}[sweep::reasons [dict get $result out] model $corner]
    } else {
        # the record length is checked from the record itself, not taken on trust
        set record [spectrum::read_record [file join $folder model_record.txt]]
        if {[llength $record] != $samples} {
            error "sndr: the record at $corner holds [llength $record] samples, not $samples"
        }
        dict set spectra $corner [file join $folder model_spectrum.txt]
        foreach {name limit} {sndr_db 60 sfdr_db 72} {
            if {[dict get $figures $name] < $limit} {
                lappend notes "$name under $limit dB"
            }
        }
    }
    lappend rows [list $corner \
        [sweep::format_figure $figures sndr_db %.2f] \
        [sweep::format_figure $figures sfdr_db %.2f] \
        [sweep::format_figure $figures thd_db %.2f] \
        [expr {[dict exists $figures sampled_noise_v] ? [format %.1f [expr {1e6 * [dict get $figures sampled_noise_v]}]] : "none"}] \
        [expr {[dict exists $figures ota_noise_v] ? [format %.1f [expr {1e6 * [dict get $figures ota_noise_v]}]] : "none"}] \
        [sweep::format_figure $figures dc_gain_edge_db %.1f] \
        [sweep::format_figure $figures model_settle_ns %.2f] \
        [sweep::format_figure $figures reference_settle_ns %.2f] \
        [sweep::format_figure $figures settle_error_pct %.2f] \
        [join $notes {; }]]
}

# spectrum plot at the corner of least SNDR
set worst {}
foreach row $rows {
    if {[string is double -strict [lindex $row 1]] && ($worst eq {} || [lindex $row 1] < [lindex $worst 1])} {
        set worst $row
    }
}
if {$worst ne {}} {
    set corner [lindex $worst 0]
    set script "set terminal pngcairo size 720,420 font ',10' noenhanced\n"
    append script "set output '[file join $root doc model_spectrum.png]'\n"
    append script "set xlabel 'frequency (MHz)'\nset ylabel 'power (dBc)'\nset grid\nset key off\n"
    append script "set yrange \[-160:10\]\nset xrange \[0:10.1\]\n"
    append script "set title 'Model output spectrum, $samples samples at 20 MS/s, $cycles cycles ([format %.4f [expr {$rate * $cycles / $samples / 1e6}]] MHz), $corner'\n"
    append script "set label 1 'scripts/sndr.tcl (make sndr), [sweep::commits $root]' at graph 0.02, graph 0.95\n"
    append script "set label 2 'SNDR [lindex $worst 1] dB, SFDR [lindex $worst 2] dB' at graph 0.02, graph 0.89\n"
    append script "plot '[dict get $spectra $corner]' using 2:3 with lines linecolor rgb '#1f4e79'\n"
    sweep::write [file join $work spectrum.gp] $script
    if {[catch {exec gnuplot [file join $work spectrum.gp] 2>@1} message]} {
        puts stderr "sndr: gnuplot failed: $message"
        exit 1
    }
}

set text "Model spectrum\n==============\n\n"
append text ".. Written by scripts/sndr.tcl (make sndr) from its runs; do not edit.\n\n"
append text "These figures come from the real-number model, run by the model bench of signoff/clearsettle.toml at each corner "
append text "with its parameters taken from that corner's block runs on the extracted core ([sweep::commits $root]). "
append text "Each record holds $samples held samples of a full-scale sine (0.5 V peak differential) at $cycles cycles, "
append text "[format %.4f [expr {$rate * $cycles / $samples / 1e6}]] MHz, just below Nyquist, with no quantizer. "
append text "The noise terms are rms at the differential output, and the settling columns compare the model with the three-sample transistor reference of the same run.\n\n"
append text [sweep::table {Corner "SNDR (dB)" "SFDR (dB)" "THD (dB)" "kT/C (uV)" "OTA (uV)" "Least DC gain (dB)" "Model settle (ns)" "Transistor settle (ns)" "Error (%)" Notes} $rows]
if {$worst ne {}} {
    append text "\n.. image:: model_spectrum.png\n\nThe plot shows the spectrum at [lindex $worst 0], the corner of least SNDR.\n"
}
sweep::write [file join $root doc model_spectrum.rst] $text
puts "sndr: doc/model_spectrum.rst written, $failures corners without figures"
exit [expr {$failures > 0}]
