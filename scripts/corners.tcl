#!/usr/bin/env tclsh
# make corners: the frontend bench over process, supply and temperature, and the
# untrimmed offset over mismatch at tt and at the worst case; writes doc/corners.rst

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts sweep.tcl]

set work [file join build corners]
set config [file join $work corners.toml]
set samples 10
set reuse [sweep::options $argv]

set processes {tt ss ff sf fs}
set supplies {1.08 1.32}
set temperatures {-40 85}

# passives follow the devices as in the locked corners; the crossings take the other pairings
proc passives {process} {
    return [dict get {tt typical ss wcs ff bcs sf typical fs typical} $process]
}

proc case_name {process vdd temp} {
    set supply [string map {. v} [format %.2f $vdd]]
    set temperature [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return "${process}_${supply}_${temperature}c"
}

# configuration with corners of its own
set cases {}
set text [sweep::schematic_config $root clearsettle_corners]
foreach process $processes {
    foreach vdd $supplies {
        foreach temp $temperatures {
            set name [case_name $process $vdd $temp]
            lappend cases [dict create name $name process $process vdd $vdd temp $temp passives [passives $process]]
            append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
            if {[passives $process] ne "typical"} {
                foreach kind {res cap hbt} {
                    append text "$kind = \"[passives $process]\"\n"
                }
            }
        }
    }
}
# the held offset of the whole hold network, for the mismatch runs only
append text "\n\[\[bench\]\]\nname = \"offset\"\ncommand = \"tclsh benches/offset.tcl\"\n"
append text "cell = \[\"ota_core\", \"bias_gen\", \"bootstrap_switch\", \"sampler\"\]\n"
file mkdir $work
sweep::write $config $text
if {[catch {exec signoff validate $config 2>@1} message]} {
    puts stderr "corners: $config does not validate: $message"
    exit 1
}
set commits [sweep::commits $root]

# frontend at every case
set jobs {}
foreach case $cases {
    set name [dict get $case name]
    lappend jobs [dict create name $name config $config bench frontend corner $name \
        out [file join $work runs $name] extra {-j 1 --samples 0}]
}
set results [sweep::run $jobs $reuse]

# rows that hold at every corner; function_typ and power are judged at tt alone
set judged {function settle settle_stretch cm_error reset}
set table {}
set failures 0
set missed {}
set worst {}
set worst_error -1
foreach case $cases {
    set name [dict get $case name]
    set result [dict get $results $name]
    set output [dict get $result output]
    set figures [sweep::figures $output frontend $name]
    set rows [dict filter [sweep::rows $output] script {row entry} {expr {$row in $judged}}]
    set notes [sweep::misses $rows]
    if {[dict get $result status] eq "not run"} {
        incr failures
        lappend table [list $name [dict get $case process] [dict get $case vdd] [dict get $case temp] \
            [dict get $case passives] none none none none "not run"]
        continue
    }
    foreach figure {held_error_lsb settle_ns power_mw cm_error_mv} {
        if {![dict exists $figures $figure]} {
            lappend notes "no $figure"
        }
    }
    if {![dict exists $figures held_error_lsb]} {
        lappend notes {*}[sweep::reasons [dict get $result out] frontend $name]
        if {[dict get $result status] != 0} {
            lappend notes "signoff sim exit [dict get $result status]"
        }
    } elseif {[dict get $figures held_error_lsb] > $worst_error} {
        set worst_error [dict get $figures held_error_lsb]
        set worst $name
    }
    if {[llength $notes] > 0} {
        incr failures
    }
    foreach miss [sweep::misses $rows] {
        dict lappend missed [lindex $miss 0] $name
    }
    lappend table [list $name [dict get $case process] [dict get $case vdd] [dict get $case temp] \
        [dict get $case passives] \
        [sweep::format_figure $figures held_error_lsb %.3f] \
        [sweep::format_figure $figures settle_ns %.2f] \
        [sweep::format_figure $figures power_mw %.3f] \
        [sweep::format_figure $figures cm_error_mv %.2f] \
        [expr {[llength $notes] ? [join $notes {; }] : "all rows met"}]]
}

# offset over mismatch at tt and at the case with the largest held error
set mismatch_cases [list tt]
if {$worst ne {}} {
    lappend mismatch_cases $worst
}
set jobs {}
foreach corner $mismatch_cases {
    lappend jobs [dict create name mismatch_$corner config $config bench ota_dc corner $corner \
        out [file join $work mismatch $corner] extra [list -j 1 --samples $samples]]
    lappend jobs [dict create name held_$corner config $config bench offset corner $corner \
        out [file join $work held $corner] extra [list -j 1 --samples $samples]]
}
set mismatch [sweep::run $jobs $reuse]

proc sample_figures {out corner count figure {bench ota_dc}} {
    set values {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set path [file join $out spec $bench ${corner}_sample_$sample [expr {$bench eq "ota_dc" ? "run.log" : "command.log"}]]
        if {![file exists $path]} {
            error "no run log for sample $sample at $corner"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "no $figure in sample $sample at $corner"
        }
        lappend values $value
    }
    return $values
}

# sigma, mean and largest magnitude of a list of samples
proc spread {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set square 0.0
    set largest 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
        set largest [expr {max($largest, abs($value))}]
    }
    return [list [expr {sqrt($square / ([llength $values] - 1))}] $mean $largest]
}

set offset_table {}
foreach corner $mismatch_cases {
    set out [dict get [dict get $mismatch mismatch_$corner] out]
    if {[dict get [dict get $mismatch mismatch_$corner] status] eq "not run"} {
        incr failures
        lappend offset_table [list $corner none none none none "not run"]
        continue
    }
    if {[catch {sample_figures $out $corner $samples offset_mv} values]
            || [catch {sample_figures $out $corner $samples dc_gain_db} gains]} {
        incr failures
        lappend offset_table [list $corner none none none none "failed: $values $gains"]
        continue
    }
    set gains [lsort -real $gains]
    set gain_range [format "%.1f to %.1f" [lindex $gains 0] [lindex $gains end]]
    if {[lindex $gains 0] < 72} {
        incr failures
        append gain_range ", below the 72 dB of dc_gain_mismatch"
    }
    lassign [spread $values] sigma mean largest
    lappend offset_table [list $corner [format %.3f $sigma] [format %.3f $mean] [format %.3f $largest] $gain_range \
        [join [lmap value $values {format %.3f $value}] {, }]]
}

# held output for a zero input, differential at the output
set held_table {}
foreach corner $mismatch_cases {
    set result [dict get $mismatch held_$corner]
    if {[dict get $result status] eq "not run"} {
        incr failures
        lappend held_table [list $corner none none none "not run"]
        continue
    }
    if {[catch {sample_figures [dict get $result out] $corner $samples held_offset_mv offset} values]} {
        incr failures
        lappend held_table [list $corner none none none "failed: $values"]
        continue
    }
    lassign [spread $values] sigma mean largest
    lappend held_table [list $corner [format %.3f $sigma] [format %.3f $mean] [format %.3f $largest] \
        [join [lmap value $values {format %.3f $value}] {, }]]
}

# document
set doc "Corners\n=======\n\n"
append doc ".. Written by scripts/corners.tcl (make corners) from the runs below; do not edit.\n\n"
append doc "The whole front-end was run in the frontend bench over every combination of process (tt, ss, ff, sf, fs), "
append doc "supply (1.08 and 1.32 V) and temperature (-40 and 85 C), on the schematic, with $commits. "
append doc "The passives follow the devices as in the locked corners (wcs with ss, bcs with ff, typical otherwise), "
append doc "and the crossings document covers the other pairings. "
append doc "Each case is a corner of the configuration that the script writes into build/corners, run with signoff sim.\n\n"
append doc "The result column lists every row of the frontend bench that is not met at that case, "
append doc "among the rows that hold at every corner (function, settle, settle_stretch, cm_error, reset). "
append doc "Power is judged at tt alone (at most 5 mW) and is given for reference. "
append doc "A missing figure means that the bench did not produce it, with the reason the run gave.\n\n"
append doc [sweep::table {Case Process "Supply (V)" "Temp (C)" Passives "Held error (LSB)" "Settle (ns)" "Power (mW)" "CM error (mV)" Result} \
    $table {12 6 6 6 7 8 7 7 7 34}]
append doc "\n$failures of [expr {[llength $cases] + [llength $mismatch_cases]}] runs have a row that is not met or a figure missing. "
if {[dict size $missed] == 0} {
    append doc "No frontend row is missed at any case.\n\n"
} else {
    dict for {row names} $missed {
        append doc "$row is missed at [llength $names] of [llength $cases] cases. "
    }
    append doc "\n\n"
}
append doc "Offset over mismatch\n--------------------\n\n"
append doc "The untrimmed offset is taken from the ota_dc bench (offset_mv, the input-referred offset of ota_core with its bias generator, "
append doc "open loop), which resolves it directly. The held error of a zero input in the frontend would need a long run for each seed "
append doc "and mixes the offset with charge injection. Each corner ran $samples samples with signoff's fixed seeds. "
if {$worst ne {}} {
    append doc "The second corner is $worst, the case with the largest held error above.\n\n"
} else {
    append doc "No frontend case gave a held error, so only tt was run.\n\n"
}
append doc "The DC gain of the same samples is given beside the offset.\n\n"
append doc [sweep::table {Corner "Sigma (mV)" "Mean (mV)" "Worst (mV)" "DC gain (dB)" "Samples (mV)"} $offset_table {10 8 8 8 16 40}]
append doc "\nThe front-end's own untrimmed offset is the held differential output for a zero input, from the offset bench "
append doc "(held_offset_mv): the hold network of track_hold sampled at 20 ns and read over 55 to 60 ns of its hold, "
append doc "with the same samples and seeds. It holds the OTA's offset times (Cs + Cp)/Cs and the charge-injection mismatch "
append doc "of S1, S3 and S2, and is referred to the output, where one LSB is 0.977 mV.\n\n"
append doc [sweep::table {Corner "Sigma (mV)" "Mean (mV)" "Worst (mV)" "Samples (mV)"} $held_table {10 8 8 8 50}]
sweep::write [file join $root doc corners.rst] $doc
puts "corners: wrote doc/corners.rst, $failures runs with a miss or a missing figure"
