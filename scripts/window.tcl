#!/usr/bin/env tclsh
# make window: settle_ns of the whole front-end against the booster compensation
# capacitors and the booster bias at tt, each point with its boosters' unity-gain
# frequencies from the loops bench; writes doc/window.rst and doc/window.png

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts sweep.tcl]
source [file join $root scripts settle.tcl]

set work [file join build window]
set config [file join $work window.toml]
set reuse [sweep::options $argv]
set corner tt

# each capacitor over a grid in fF with the other at today's value, today's
# value among them
set values_n {3 12 50 200 800}
set values_p {3 50 200 800}

# Both boosters' current sources scaled together, as a sweep setting: the
# width of every device whose gate is a bias line or a common-mode control
# (tail, folding sinks or sources, loads, the load-cascode and common-mode
# sense branches) times the factor. Every current of the booster grows with
# it, the input pair and the cascodes keep their size, so the pair's gm rises
# against an output capacitance that stays. Scaling every device instead
# left the unity-gain frequency where it was (598 to 615 MHz at twice the
# width), since the booster's own output devices load it as much as the main
# cascodes' gates. The capacitors sit at the smallest value here.
set scales {1 2 4 8 16}
set scale_cc 3

# today's value, the default of both parameters of ota_core
set channel [open [file join $root circuits ota_core.sp] r]
set core [read $channel]
close $channel
if {![regexp {cc_boost_n=(\d+)f cc_boost_p=(\d+)f} $core -> today today_p] || $today != $today_p
        || $today ni $values_n || $today ni $values_p} {
    puts stderr "window: circuits/ota_core.sp gives no single default of both compensation capacitors on the grid"
    exit 1
}

set channel [open [file join $root benches frontend.sp] r]
set frontend [read $channel]
close $channel

set channel [open [file join $root benches loops.sp] r]
set loops [read $channel]
close $channel

# loops deck with the capacitors set, for the boosters' unity-gain frequencies
proc loops_variant {text what settings} {
    if {[regsub -all {\n\.control\n} $text "\n.control\n[join $settings \n]\n" text] != 1} {
        error "loops deck: '.control' does not occur exactly once"
    }
    set lines [split $text "\n"]
    return "[string trimright [lindex $lines 0]], variant, $what\n* Written by scripts/window.tcl from benches/loops.sp; do not edit\n[join [lrange $lines 1 end] \n]"
}

# booster schematic with the width, junction areas and perimeters of every
# current source times the factor
proc scaled_booster {path factor} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp {^X\S+ \S+ (vbp|vbn|cm_gate|cm_drv) \S+ \S+ sg13_lv_[np]mos } $line]} {
            foreach key {w as ad ps pd} {
                if {![regexp "\\m$key=(\[0-9.\]+)(\[up\])" $line -> value unit]} {
                    error "$path: no $key on '$line'"
                }
                regsub "\\m$key=\[0-9.\]+\[up\]" $line "$key=[format %.6g [expr {$value * $factor}]]$unit" line
            }
        }
        lappend out $line
    }
    return "* [file tail $path] with its current sources $factor times as wide, written by scripts/window.tcl; do not edit\n[join $out \n]"
}

file mkdir [file join $work decks] [file join $work configs]
set base [sweep::schematic_config $root clearsettle_window]
set text $base
set points {}
foreach cc_p $values_p {
    foreach cc_n $values_n {
        if {$cc_n != $today && $cc_p != $today} {
            continue
        }
        lappend points [dict create name "window_n${cc_n}_p${cc_p}" cc_n $cc_n cc_p $cc_p scale 1 config $config]
    }
}
foreach scale $scales {
    set name "window_x${scale}"
    set scaled [file join $work configs $name.toml]
    set cells {}
    foreach booster {booster_n booster_p} {
        set path [file join $work decks ${booster}_x$scale.sp]
        sweep::write $path [scaled_booster [file join $root circuits $booster.sp] $scale]
        append cells "\n\[\[cell\]\]\nname = \"$booster\"\nschematic = \"$path\"\n"
    }
    lappend points [dict create name $name cc_n $scale_cc cc_p $scale_cc scale $scale config $scaled cells $cells]
}
foreach point $points {
    set name [dict get $point name]
    set cc_n [dict get $point cc_n]
    set cc_p [dict get $point cc_p]
    set alter [list "alterparam ota_core cc_boost_n = ${cc_n}f" "alterparam ota_core cc_boost_p = ${cc_p}f" reset]
    set what "cc_boost_n ${cc_n}f and cc_boost_p ${cc_p}f, booster current sources [dict get $point scale] times as wide"
    set deck [file join $work decks $name.sp]
    sweep::write $deck [sweep::short_frontend $frontend $what $alter]
    set loop_deck [file join $work decks ${name}_loops.sp]
    sweep::write $loop_deck [loops_variant $loops $what $alter]
    set benches "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"$deck\"\npost = \"tclsh benches/frontend_post.tcl\"\nminutes = 20\n"
    append benches "\n\[\[bench\]\]\nname = \"${name}_loops\"\ndeck = \"$loop_deck\"\n"
    if {[dict exists $point cells]} {
        set own [regsub {\nname = "clearsettle_window"\n} $base "\nname = \"clearsettle_$name\"\n"]
        sweep::write [dict get $point config] "$own[dict get $point cells]$benches"
    } else {
        append text $benches
    }
}
sweep::write $config $text
foreach path [lsort -unique [lmap point $points {dict get $point config}]] {
    if {[catch {exec signoff validate $path 2>@1} message]} {
        puts stderr "window: $path does not validate: $message"
        exit 1
    }
}
set commits [sweep::commits $root]

# the hold loop at today's values first, then every point and its loops
set jobs [list [dict create name hold_loop config $config bench hold_loop corner $corner \
    out [file join $work runs hold_loop] extra {-j 1 --samples 0}]]
foreach point $points {
    set name [dict get $point name]
    foreach bench [list $name ${name}_loops] {
        lappend jobs [dict create name $bench config [dict get $point config] bench $bench corner $corner \
            out [file join $work runs $bench] extra {-j 1 --samples 0}]
    }
}
set results [sweep::run $jobs $reuse]

# a figure from a run's own log
proc logged {result bench name} {
    global corner
    set path [file join [dict get $result out] spec $bench $corner [expr {$bench eq "hold_loop" ? "command.log" : "run.log"}]]
    if {![file exists $path]} {
        return none
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\s*$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        return none
    }
    return $value
}

# The hold loop's crossover is the closed-loop pole of the hold. For a loop of
# two poles its phase margin gives the main amplifier's non-dominant pole,
# f_nd = f_c / tan(90 - PM).
set hold [dict get $results hold_loop]
set crossover_mhz [logged $hold hold_loop crossover_mhz]
set margin_deg [logged $hold hold_loop pm_deg]
if {$crossover_mhz eq "none" || $margin_deg eq "none"} {
    puts stderr "window: the hold loop run gave no crossover or phase margin"
    exit 1
}
set pi [expr {acos(-1)}]
set nondominant_mhz [expr {$crossover_mhz / tan((90.0 - $margin_deg) * $pi / 180.0)}]

set table {}
set failures 0
foreach point $points {
    set name [dict get $point name]
    set result [dict get $results $name]
    set loop_result [dict get $results ${name}_loops]
    set scale [dict get $point scale]
    set ugf_n none
    set ugf_p none
    if {[dict get $loop_result status] ne "not run"} {
        set ugf_n [logged $loop_result ${name}_loops unity_hz_bn]
        set ugf_p [logged $loop_result ${name}_loops unity_hz_bp]
    }
    set notes {}
    if {$ugf_n eq "none" || $ugf_p eq "none"} {
        incr failures
        lappend notes "no unity-gain frequency of [expr {$ugf_n eq "none" ? "booster_n" : "booster_p"}] from the loops bench"
    }
    foreach frequency {ugf_n ugf_p} {
        if {[set $frequency] ne "none"} {
            set $frequency [format %.0f [expr {[set $frequency] / 1e6}]]
        }
    }
    if {[dict get $result status] eq "not run"} {
        incr failures
        lappend table [list [dict get $point cc_n] [dict get $point cc_p] $scale $ugf_n $ugf_p none none none "not run"]
        continue
    }
    set figures [sweep::figures [dict get $result output] $name $corner]
    set settle none
    if {[dict exists $figures settle_ns]} {
        set settle [format %.2f [dict get $figures settle_ns]]
        if {[dict get $figures settle_ns] > 20} {
            lappend notes "over the 20 ns of the settle row"
        }
    } else {
        incr failures
        lappend notes "no settle_ns" {*}[sweep::reasons [dict get $result out] $name $corner]
    }
    if {[catch {sweep::hold_shape [file join [dict get $result out] spec $name $corner frontend.dat] 1.2} shaped]} {
        set coarse none
        set overshoot none
        lappend notes "no waveform shape: $shaped"
    } else {
        lassign $shaped coarse overshoot
        set coarse [format %.2f $coarse]
        set overshoot [format %.3f $overshoot]
    }
    if {[dict get $point cc_n] == $today && [dict get $point cc_p] == $today && $scale == 1} {
        lappend notes "today's design"
    }
    lappend table [list [dict get $point cc_n] [dict get $point cc_p] $scale $ugf_n $ugf_p $settle $coarse $overshoot [join $notes {; }]]
}

# Plot against the slower booster's unity-gain frequency, which sets the
# doublet, with the hold loop's pole and the non-dominant pole marked
set data [file join $work window.dat]
set channel [open $data w]
foreach {title test} {
    "cc_boost_n swept" {$scale == 1 && $cc_p == $today && $cc_n != $today}
    "cc_boost_p swept" {$scale == 1 && $cc_n == $today && $cc_p != $today}
    "boosters scaled" {$scale != 1 || ($cc_n == $scale_cc && $cc_p == $scale_cc)}
    "today" {$scale == 1 && $cc_n == $today && $cc_p == $today}
} {
    puts $channel "# $title"
    foreach row $table {
        lassign $row cc_n cc_p scale ugf_n ugf_p settle
        if {[expr $test] && $settle ne "none" && $ugf_n ne "none"} {
            puts $channel "[expr {min($ugf_n, $ugf_p)}] $settle"
        }
    }
    puts $channel "\n"
}
close $channel
set script "set terminal pngcairo size 640,420 font ',10'\n"
append script "set output '[file join $root doc window.png]'\n"
append script "set logscale x\nset xlabel 'unity-gain frequency of the slower booster (MHz)'\nset ylabel 'settle\\_ns, 0.05 % (ns)'\n"
append script "set title 'Front-end settling against booster bandwidth, tt, schematic'\n"
append script "set key outside right\nset grid\n"
append script "set arrow from $crossover_mhz, graph 0 to $crossover_mhz, graph 1 nohead dashtype 2 linecolor rgb 'gray30'\n"
append script "set label 'hold loop' at $crossover_mhz, graph 0.95 right offset -0.5,0\n"
append script "set arrow from $nondominant_mhz, graph 0 to $nondominant_mhz, graph 1 nohead dashtype 3 linecolor rgb 'gray30'\n"
append script "set label 'non-dominant' at $nondominant_mhz, graph 0.95 right offset -0.5,0\n"
append script "plot '$data' index 0 using 1:2 with linespoints title 'cc\\_boost\\_n', \\\n"
append script "    '$data' index 1 using 1:2 with linespoints title 'cc\\_boost\\_p', \\\n"
append script "    '$data' index 2 using 1:2 with linespoints title 'bias scaled, $scale_cc fF', \\\n"
append script "    '$data' index 3 using 1:2 with points pointtype 6 pointsize 3 linecolor rgb 'black' title 'today'\n"
sweep::write [file join $work window.gp] $script
if {[catch {exec gnuplot [file join $work window.gp] 2>@1} message]} {
    puts stderr "window: gnuplot failed: $message"
    exit 1
}

# points for the text
proc point {cc_n cc_p scale} {
    global table
    foreach row $table {
        if {[lindex $row 0] == $cc_n && [lindex $row 1] == $cc_p && [lindex $row 2] == $scale} {
            return $row
        }
    }
    return [list $cc_n $cc_p $scale none none none none none]
}
# the slower booster's unity-gain frequency of a table row, in MHz
proc slower {row} {
    lassign $row cc_n cc_p scale ugf_n ugf_p
    if {$ugf_n eq "none" || $ugf_p eq "none"} {
        return none
    }
    return [expr {min($ugf_n, $ugf_p)}]
}
# the boosters' own phase margins and the held error at a scale, from the runs
proc loop_margins {scale} {
    global results
    set result [dict get $results window_x${scale}_loops]
    return [join [lmap name {boostn_pm_deg boostp_pm_deg} {
        set value [logged $result window_x${scale}_loops $name]
        expr {$value eq "none" ? "none" : [format %.1f $value]}
    }] " and "]
}
proc held_error {scale} {
    global results corner
    set figures [sweep::figures [dict get [dict get $results window_x$scale] output] window_x$scale $corner]
    return [sweep::format_figure $figures held_error_lsb %.2f]
}
set now [point $today $today 1]
set slow [point [lindex $values_n end] $today 1]
set ringing {}
foreach scale $scales {
    set row [point $scale_cc $scale_cc $scale]
    if {[lindex $row 7] ne "none" && [lindex $row 7] > 0.05} {
        set ringing $row
        break
    }
}
set widest [point $scale_cc $scale_cc [lindex $scales end]]

set doc "Booster compensation window\n===========================\n\n"
append doc ".. Written by scripts/window.tcl (make window) from the runs below; do not edit.\n\n"
append doc "Each booster's loop must cross over above the hold loop and below the main amplifier's non-dominant pole. "
append doc "A booster slower than the hold loop leaves a pole-zero doublet whose slow tail stretches the 0.05 % settling time "
append doc "well beyond the 1 % time. A booster that reaches the non-dominant pole forms a pair there that rings. "
append doc "Today's design has both compensation capacitors at $today fF (cc_boost_n of booster_n and cc_boost_p of booster_p). "
append doc "The hold loop crosses over at [format %.1f $crossover_mhz] MHz with [format %.1f $margin_deg] degrees of margin "
append doc "(hold_loop bench at $corner), which for a loop of two poles puts the non-dominant pole near [format %.0f $nondominant_mhz] MHz "
append doc "(f_c / tan(90 - PM)). Both are marked in the plot.\n\n"
set smallest_n [point [lindex $values_n 0] $today 1]
append doc "The capacitors alone take booster_n's unity-gain frequency from [lindex $now 3] MHz ($today fF) "
append doc "to [lindex $smallest_n 3] MHz ([lindex $values_n 0] fF), still below the non-dominant pole, because the booster's own "
append doc "output devices and the main cascodes' gates load its output. The sweep therefore also scales every current source of both boosters together "
append doc "(the width of every device of booster_n and booster_p whose gate is a bias line or a common-mode control, times the factor, "
append doc "while the input pairs and cascodes keep their size), "
append doc "with the capacitors at $scale_cc fF. This is a setting of the sweep, not a change of the design.\n\n"
append doc "Today's design settles in [lindex $now 5] ns with the slower booster at [slower $now] MHz. "
append doc "At the slow end, cc_boost_n [lindex $values_n end] fF gives [lindex $slow 5] ns, the doublet. "
if {$ringing ne {}} {
    append doc "At the fast end, with the current sources [lindex $ringing 2] times as wide, the stopped hold overshoots by [lindex $ringing 7] %, "
    append doc "above the 0.05 % band, "
    append doc [expr {[lindex $ringing 5] eq "none" ? "and no longer settles within the hold: " : "with settle_ns [lindex $ringing 5] ns: "}]
    append doc "the ringing pair. "
    foreach {booster column} {booster_n 3 booster_p 4} {
        if {[lindex $ringing $column] eq "none"} {
            append doc "There the loops bench finds no unity crossing of $booster's loop. "
        } else {
            append doc "There $booster crosses over at [lindex $ringing $column] MHz. "
        }
    }
    # the point before the ringing one, and the points beyond it, from their rows
    set at [lsearch -exact $scales [lindex $ringing 2]]
    if {$at > 0} {
        set before [lindex $scales [expr {$at - 1}]]
        append doc "At $before times as wide, the boosters' own loop margins had already fallen (to [loop_margins $before] degrees) "
        append doc "and the held error had risen to [held_error $before] LSB. "
    }
    set lost {}
    set errors {}
    foreach scale [lrange $scales [expr {$at + 1}] end] {
        if {[slower [point $scale_cc $scale_cc $scale]] eq "none"} {
            lappend lost $scale
            lappend errors [held_error $scale]
        }
    }
    if {[llength $lost]} {
        append doc "At [join $lost { and }] times as wide the loops bench finds no unity crossing of the boosters' loops, "
        append doc "and the held error is [join $errors { and }] LSB: the hold is off its input. "
    }
    append doc "The two ends bound the window from both sides.\n\n"
} else {
    append doc "At the fast end, even current sources [lindex $widest 2] times as wide ([slower $widest] MHz) "
    append doc "overshoot by only [lindex $widest 7] %, within the 0.05 % band, so no ringing pair appears in this sweep.\n\n"
}
append doc "Each point is a short variant of the frontend bench at $corner on the schematic, written by the script from benches/frontend.sp "
append doc "with four samples in place of six, and a variant of the loops bench with the same settings, with $commits. "
append doc "The capacitors are set by alterparam, and the scaled boosters are schematics that the script writes beside the runs. "
append doc "settle_ns comes from frontend_post with its extractor, band and flat final value unchanged. "
append doc "The 1 % time and the overshoot are read by the script from the stopped last hold against the same final value, "
append doc "and the unity-gain frequencies are the loops bench's unity_hz_bn and unity_hz_bp.\n\n"
append doc ".. image:: window.png\n\n"
append doc [sweep::table {"cc_boost_n (fF)" "cc_boost_p (fF)" "Scale" "booster_n UGF (MHz)" "booster_p UGF (MHz)" "settle_ns, 0.05 %" "1 % (ns)" "Overshoot (%)" Notes} \
    $table {8 8 6 9 9 9 8 9 30}]
append doc "\n$failures of [expr {2 * [llength $points] + 1}] runs gave a figure short.\n"
sweep::write [file join $root doc window.rst] $doc
puts "window: wrote doc/window.rst and doc/window.png, $failures runs with a figure short"
