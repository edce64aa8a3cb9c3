#!/usr/bin/env tclsh
# make crossings: each block's shortest bench once at the corner crossings that
# the specification's ranges allow outside the locked corners; writes doc/crossings.rst

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts sweep.tcl]

set work [file join build crossings]
set config [file join $work crossings.toml]
set reuse [sweep::options $argv]

# name, process, supply, temperature, passives, what it crosses
set crossings {
    ss_cold_bcs     ss 1.08 -40 bcs "slow and cold, fast passives"
    ff_hot_low      ff 1.08 85  bcs "fast and hot at low supply"
    ff_hot_low_wcs  ff 1.08 85  wcs "fast devices, slow passives, hot"
    ff_cold_low_wcs ff 1.08 -40 wcs "fast devices, slow passives, cold"
}

# block, bench
set benches {
    bootstrap_switch switch
    phase_gen        phase
    ota_core         ota_dc
    ota_core         ota_noise
    ota_core         loops
    "bias_gen, ota_core" startup
    "hold network"   hold_loop
    "whole front-end" frontend
}

# The project's configuration with the frontend bench on its short variant, so
# the frontend rows judge it; every other bench and row is as in sign-off.
set text [sweep::schematic_config $root clearsettle_crossings]
file mkdir $work
set short [file join $work frontend_short.sp]
set channel [open [file join $root benches frontend.sp] r]
sweep::write $short [sweep::short_frontend [read $channel] "today's circuit"]
close $channel
if {[regsub {\ndeck = "benches/frontend\.sp"\n} $text "\ndeck = \"$short\"\n" text] != 1} {
    puts stderr "crossings: the schematic configuration has no single frontend deck to edit"
    exit 1
}
foreach {name process vdd temp passives what} $crossings {
    append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
    foreach kind {res cap hbt} {
        append text "$kind = \"$passives\"\n"
    }
}
sweep::write $config $text
if {[catch {exec signoff validate $config 2>@1} message]} {
    puts stderr "crossings: $config does not validate: $message"
    exit 1
}
set commits [sweep::commits $root]

# short benches first, the frontend last
set jobs {}
foreach {block bench} $benches {
    foreach {name process vdd temp passives what} $crossings {
        lappend jobs [dict create name ${bench}_$name config $config bench $bench corner $name \
            out [file join $work runs ${bench}_$name] extra {-j 1 --samples 0}]
    }
}
set results [sweep::run $jobs $reuse]

# rows judged at the typical corner alone are left out of the verdicts
set typical_only {function_typ power logic_bench logic_reset flow_setup flow_hold flow_route}
set table {}
set failures 0
set missed {}
foreach {block bench} $benches {
    foreach {name process vdd temp passives what} $crossings {
        set result [dict get $results ${bench}_$name]
        if {[dict get $result status] eq "not run"} {
            incr failures
            lappend table [list $block $bench $name none "not run"]
            continue
        }
        set output [dict get $result output]
        set rows [dict filter [sweep::rows $output] script {row entry} {expr {$row ni $typical_only}}]
        set figures {}
        dict for {row entry} $rows {
            lassign $entry verdict line
            lappend figures "$row [string trim [lindex [split $line "("] 0]]"
        }
        set notes [sweep::misses $rows]

        # A phase margin outside +-180 degrees is a phase read that was not
        # unwrapped, so a row it passes proves nothing there.
        dict for {row entry} $rows {
            if {[regexp {^([-0-9.e+]+) deg} [lindex $entry 1] -> value] && abs($value) > 180} {
                lappend notes "$row of $value deg is no valid phase margin, so its pass is not trusted"
            }
        }
        if {[dict size $rows] == 0} {
            lappend notes "no row judged"
        }
        if {[llength [sweep::figures $output $bench $name]] == 0} {
            lappend notes "no figures" {*}[sweep::reasons [dict get $result out] $bench $name]
        }
        if {[llength $notes] > 0} {
            incr failures
        }
        foreach miss [sweep::misses $rows] {
            dict lappend missed [lindex $miss 0] $name
        }
        lappend table [list $block $bench $name [join $figures {; }] \
            [expr {[llength $notes] ? [join $notes {; }] : "all rows met"}]]
    }
}

set doc "Corner crossings\n================\n\n"
append doc ".. Written by scripts/crossings.tcl (make crossings) from the runs below; do not edit.\n\n"
append doc "The locked corners pair slow devices with slow passives at 1.08 V (ss_hot, ss_cold), fast with fast at 1.32 V (ff_cold), "
append doc "and slow devices with fast passives when hot (ss_hot_bcs). The specification's ranges also allow the crossings below, "
append doc "and each block's shortest bench was run once at each of them, on the schematic, with $commits. "
append doc "The whole front-end ran in a short variant of the frontend bench (four samples, written from benches/frontend.sp), "
append doc "judged by the same rows. Mismatch samples were left out.\n\n"
set corner_rows {}
foreach {name process vdd temp passives what} $crossings {
    lappend corner_rows [list $name $process $vdd $temp $passives $what]
}
append doc [sweep::table {Crossing Process "Supply (V)" "Temp (C)" Passives Crosses} $corner_rows {16 8 8 8 8 40}]
append doc "\nSlow and cold with slow passives is the locked ss_cold, and slow devices with fast passives when hot is the locked ss_hot_bcs, "
append doc "so both are judged by signoff run and not repeated here.\n\n"
append doc "Results\n-------\n\n"
append doc "The figures are every row of the bench at that crossing, and the result names each row that is not met. "
append doc "Rows judged at the typical corner alone (function_typ, power) are left out.\n\n"
append doc [sweep::table {Block Bench Crossing Figures Result} $table {12 8 12 40 28}]
append doc "\n$failures of [llength $jobs] runs miss a row, lack a figure or give one that can't be trusted. "
dict for {row names} $missed {
    append doc "$row is missed at [join $names {, }]. "
}
append doc "\n"
sweep::write [file join $root doc crossings.rst] $doc
puts "crossings: wrote doc/crossings.rst, $failures runs with a miss or a missing figure"
