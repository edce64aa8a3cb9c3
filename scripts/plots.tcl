#!/usr/bin/env tclsh
# Datasheet plots of a sign-off run: settling, DC gain and hold noise, as PNGs in doc/

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_hot ss_hot_bcs ss_cold ff_cold}
    variable colors {tt #1f5fa8 ss_hot #c62828 ss_hot_bcs #ef8a17 ss_cold #7b3fa0 ff_cold #2e8b3a}
    variable spare_colors {#555555 #8c564b #17becf #bcbd22}
    variable band_share 5e-4
    variable span_ns 25.0
    variable gain_limit 0.5
    # slope over this many neighbours on each side of a gain table point
    variable gain_reach 2
}

proc plots::usage {} {
    return "usage: tclsh scripts/plots.tcl ?-run TEXT? ?-out DIR? ?-work DIR? ?-require-model? RUN_FOLDER ?MODEL_FOLDER ...?"
}

proc plots::read_text {path what} {
    if {![file exists $path]} {
        error "$what $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc plots::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run layout

# Corners under frontend/ in the usual order, any others after them
proc plots::run_corners {run} {
    variable corners
    set folder [file join $run frontend]
    if {![file isdirectory $folder]} {
        error "$folder: no such folder, so $run is not the spec folder of a sign-off run"
    }
    set present [lsort [lmap path [glob -nocomplain -type d -directory $folder *] {file tail $path}]]
    set ordered [lmap corner $corners {expr {$corner in $present ? $corner : [continue]}}]
    foreach corner $present {
        if {$corner ni $ordered} {
            lappend ordered $corner
        }
    }
    if {"tt" ni $ordered} {
        error "$folder holds no tt corner (has [plots::listing $ordered])"
    }
    if {[llength $ordered] < 2} {
        error "$folder holds only tt, and the plots need at least one more corner"
    }
    return $ordered
}

proc plots::listing {items} {
    if {$items eq {}} {
        return none
    }
    return [join $items {, }]
}

# "name = value" lines of a bench's command.log
proc plots::figures {path} {
    set figures {}
    foreach line [split [plots::read_text $path "command log"] \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc plots::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path: no line '$name = ...'"
    }
    return [dict get $figures $name]
}

# settle_ns of every corner, and the corner where it is largest
proc plots::settle_times {run corners} {
    set times {}
    foreach corner $corners {
        set path [file join $run frontend $corner command.log]
        dict set times $corner [plots::figure [plots::figures $path] settle_ns $path]
    }
    return $times
}

proc plots::worst_corner {times} {
    set worst {}
    dict for {corner value} $times {
        if {$worst eq {} || $value > [dict get $times $worst]} {
            set worst $corner
        }
    }
    return $worst
}

# Corner folders of the model runs, from CORNER to MODEL_FOLDER/model/CORNER
proc plots::model_corners {folders} {
    set found {}
    foreach folder $folders {
        set model [file join $folder model]
        if {![file isdirectory $model]} {
            error "$model: no such folder, so $folder holds no model run"
        }
        foreach path [lsort [glob -nocomplain -type d -directory $model *]] {
            set corner [file tail $path]
            if {[dict exists $found $corner]} {
                error "model corner $corner is in both [dict get $found $corner] and $path"
            }
            dict set found $corner $path
        }
    }
    return $found
}

# Every file each corner needs, listed in one error when any is missing
proc plots::require {run corners worst models} {
    set missing {}
    foreach corner $corners {
        foreach path [list [file join $run frontend $corner command.log] [file join $run hold_noise $corner command.log]] {
            if {![file exists $path]} {
                lappend missing $path
            }
        }
    }
    foreach corner [lsort -unique [list tt $worst]] {
        set path [file join $run frontend $corner frontend.dat]
        if {![file exists $path]} {
            lappend missing $path
        }
    }
    if {[llength $models] > 0} {
        foreach corner $corners {
            set names gain_table.txt
            if {$corner in [list tt $worst]} {
                lappend names model_step.dat
            }
            if {![dict exists $models $corner]} {
                lappend missing "[join $names { and }] of corner $corner, which no MODEL_FOLDER holds"
                continue
            }
            foreach name $names {
                set path [file join [dict get $models $corner] $name]
                if {![file exists $path]} {
                    lappend missing $path
                }
            }
        }
    }
    if {$missing ne {}} {
        error "missing for the plots:\n    [join $missing "\n    "]"
    }
}

# Settling

# Error of the stopped last hold against its own final value, as {ns mV} pairs
# from the 50 % rise of p2. The clock stops with p2 high, so the last row is the final value.
proc plots::last_hold {path} {
    set table [settle::read_table $path {time vod p2}]
    set time [dict get $table time]
    set vod [dict get $table vod]
    set p2 [dict get $table p2]
    set high [lindex $p2 end]
    if {$high <= 0} {
        error "waveform $path: p2 ends at $high V, so the record does not end in a hold"
    }
    set level [expr {0.5 * $high}]
    set start {}
    set after -Inf
    while {![catch {settle::crossing $time $p2 $level rise $after} t]} {
        set start $t
        set after $t
    }
    if {$start eq {}} {
        error "waveform $path: p2 never rises through [format %.3g $level] V"
    }
    return [plots::error_points $time $vod $start]
}

# The model's step starts at its hold, with its final value in the last row
proc plots::model_step {path} {
    set table [settle::read_table $path {time vod}]
    return [plots::error_points [dict get $table time] [dict get $table vod] 0.0]
}

# Error against the final value (the last row), in mV, from start over the plotted span
proc plots::error_points {time vod start} {
    variable span_ns
    set final [lindex $vod end]
    set points {}
    foreach t $time v $vod {
        set ns [expr {1e9 * ($t - $start)}]
        if {$ns < 0} {
            continue
        }
        if {$ns > $span_ns} {
            break
        }
        lappend points [list $ns [expr {1e3 * abs($v - $final)}]]
    }
    return [dict create final $final points $points]
}

# DC gain

# Gain in dB against vod from the least-squares slope d vod / d vid over a few
# neighbours, which keeps the solver's last-digit noise out of the curve
proc plots::gain_curve {path} {
    variable gain_limit
    variable gain_reach
    set vods {}
    set vids {}
    set number 0
    foreach line [split [plots::read_text $path "gain table"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            error "gain table $path: line $number is not two numbers"
        }
        if {$vods ne {} && [lindex $fields 0] <= [lindex $vods end]} {
            error "gain table $path: vod does not ascend at line $number"
        }
        lappend vods [lindex $fields 0]
        lappend vids [lindex $fields 1]
    }
    set count [llength $vods]
    if {$count < 2 * $gain_reach + 1} {
        error "gain table $path: $count points"
    }
    if {[lindex $vods 0] > -$gain_limit || [lindex $vods end] < $gain_limit} {
        error [format "gain table %s: vod spans %.3f to %.3f V, short of +-%.2f V" \
            $path [lindex $vods 0] [lindex $vods end] $gain_limit]
    }

    set curve {}
    for {set i $gain_reach} {$i < $count - $gain_reach} {incr i} {
        set vod [lindex $vods $i]
        if {abs($vod) > $gain_limit} {
            continue
        }
        set xs [lrange $vids [expr {$i - $gain_reach}] [expr {$i + $gain_reach}]]
        set ys [lrange $vods [expr {$i - $gain_reach}] [expr {$i + $gain_reach}]]
        set mean_x [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        set mean_y [expr {[tcl::mathop::+ {*}$ys] / double([llength $ys])}]
        set sxy 0.0
        set sxx 0.0
        foreach x $xs y $ys {
            set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
            set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        }
        if {$sxx == 0 || $sxy <= 0} {
            error [format "gain table %s: no positive gain near vod = %.3f V" $path $vod]
        }
        lappend curve [list $vod [expr {20 * log10($sxy / $sxx)}]]
    }
    return $curve
}

# Hold noise

# Per corner: sampled, ota and total in uV rms, and the OTA's groups in log order
proc plots::hold_noise {run corners} {
    set noise {}
    foreach corner $corners {
        set path [file join $run hold_noise $corner command.log]
        set figures [plots::figures $path]
        set groups {}
        dict for {name value} $figures {
            if {[regexp {^ota_uv_(\w+)$} $name -> group]} {
                dict set groups $group $value
            }
        }
        if {$groups eq {}} {
            error "$path: no ota_uv_GROUP lines"
        }
        dict set noise $corner [dict create groups $groups \
            sampled [plots::figure $figures sampled_uv $path] \
            ota [plots::figure $figures ota_uv $path] \
            total [plots::figure $figures total_uv $path]]
    }
    return $noise
}

# Groups in the order of the first corner's log, without those at zero everywhere
proc plots::noise_groups {noise} {
    set names {}
    dict for {corner entry} $noise {
        foreach group [dict keys [dict get $entry groups]] {
            if {$group ni $names} {
                lappend names $group
            }
        }
    }
    set kept {}
    foreach group $names {
        dict for {corner entry} $noise {
            set groups [dict get $entry groups]
            if {[dict exists $groups $group] && [dict get $groups $group] != 0} {
                lappend kept $group
                break
            }
        }
    }
    return $kept
}

# gnuplot

# a corner outside the usual five takes the next spare colour
proc plots::color {corner} {
    variable colors
    variable spare_colors
    if {![dict exists $colors $corner]} {
        set spare [lindex $spare_colors 0]
        set spare_colors [concat [lrange $spare_colors 1 end] $spare]
        dict set colors $corner $spare
    }
    return [dict get $colors $corner]
}

proc plots::quote {text} {
    return "'[string map {' ''} $text]'"
}

# Terminal, output and the footer that names the generator and the run
proc plots::preamble {png width height title footer} {
    set text "set terminal pngcairo noenhanced size $width,$height font 'Sans,10'\n"
    append text "set output [plots::quote $png]\n"
    append text "set title [plots::quote $title]\n"
    append text "set label 99 [plots::quote $footer] at screen 0.985,0.025 right font ',8' textcolor rgb '#666666'\n"
    append text "set grid lc rgb '#dddddd'\nset border lc rgb '#444444'\n"
    return $text
}

proc plots::write_points {path points {comment {}}} {
    set text ""
    if {$comment ne {}} {
        append text "# $comment\n"
    }
    foreach point $points {
        append text [join [lmap value $point {format %.6g $value}] " "] \n
    }
    plots::write_text $path $text
}

proc plots::gnuplot {script} {
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
}

proc plots::settling_plot {run work png footer times worst models} {
    variable band_share
    variable span_ns
    set shown tt
    if {$worst ne "tt"} {
        lappend shown $worst
    }
    set curves {}
    set bands {}
    foreach corner $shown {
        set hold [plots::last_hold [file join $run frontend $corner frontend.dat]]
        set data [file join $work settling_$corner.dat]
        plots::write_points $data [dict get $hold points] "ns from p2 rise, |vod - final| mV, final [dict get $hold final] V"
        set label [format "%s, settle_ns %.2f ns" $corner [dict get $times $corner]]
        if {$corner eq $worst} {
            append label " (worst)"
        }
        lappend curves "[plots::quote $data] using 1:2 with lines lw 2 lc rgb '[plots::color $corner]' title [plots::quote $label]"
        lappend bands [expr {1e3 * $band_share * abs([dict get $hold final])}]
        if {[dict exists $models $corner]} {
            set step [plots::model_step [file join [dict get $models $corner] model_step.dat]]
            set data [file join $work model_step_$corner.dat]
            plots::write_points $data [dict get $step points] "ns from hold start, |vod - final| mV, final [dict get $step final] V"
            lappend curves "[plots::quote $data] using 1:2 with lines lw 1.5 dt 2 lc rgb '[plots::color $corner]' title [plots::quote "$corner, model"]"
        }
    }

    # The finals of the corners differ by little, so their band lines overlap and
    # only the first one is named in the key.
    set title [format "0.05 %% band (%.3f mV)" [lindex $bands 0]]
    foreach band $bands {
        lappend curves "$band with lines lw 1.5 dt 4 lc rgb '#000000' title [plots::quote $title]"
        set title ""
    }

    set script [plots::preamble $png 640 400 "Settling of a full-scale step, last hold" $footer]
    append script "set bmargin 4.5\n"
    append script "set xlabel 'Time from p2 rise (ns)'\nset ylabel '|vod - final| (mV)'\n"
    append script "set logscale y\nset format y '%g'\nset xrange \[0:$span_ns\]\nset yrange \[1e-3:1e3\]\n"
    append script "set key top right box opaque\n"
    append script "plot [join $curves ", \\\n    "]\n"
    set gp [file join $work settling.gp]
    plots::write_text $gp $script
    plots::gnuplot $gp
}

proc plots::gain_plot {corners work png footer models} {
    variable gain_limit
    set curves {}
    foreach corner $corners {
        set curve [plots::gain_curve [file join [dict get $models $corner] gain_table.txt]]
        set data [file join $work dc_gain_$corner.dat]
        plots::write_points $data $curve "vod V, gain dB"
        lappend curves "[plots::quote $data] using 1:2 with lines lw 2 lc rgb '[plots::color $corner]' title [plots::quote $corner]"
    }
    set script [plots::preamble $png 640 400 "OTA DC gain against output voltage" $footer]
    append script "set bmargin 4.5\n"
    append script "set xlabel 'Differential output vod (V)'\nset ylabel 'DC gain (dB)'\n"
    append script "set xrange \[-$gain_limit:$gain_limit\]\nset xtics 0.25\n"
    append script "set key outside right top vertical\n"
    append script "plot [join $curves ", \\\n    "]\n"
    set gp [file join $work dc_gain.gp]
    plots::write_text $gp $script
    plots::gnuplot $gp
}

proc plots::noise_plot {noise work png footer} {
    set corners [dict keys $noise]
    set groups [plots::noise_groups $noise]
    set text "# group [join $corners { }]\n"
    append text "sampled_kT/C [join [lmap corner $corners {dict get $noise $corner sampled}] { }]\n"
    foreach group $groups {
        set row [list $group]
        foreach corner $corners {
            set values [dict get $noise $corner groups]
            lappend row [expr {[dict exists $values $group] ? [dict get $values $group] : 0}]
        }
        append text [join $row " "] \n
    }
    set data [file join $work hold_noise.dat]
    plots::write_text $data $text

    set curves {}
    set column 2
    foreach corner $corners {
        set label [format "%s: %.0f total, %.0f OTA" $corner [dict get $noise $corner total] [dict get $noise $corner ota]]
        set using [expr {$column == 2 ? "using 2:xtic(1)" : "using $column"}]
        lappend curves "[plots::quote $data] $using lc rgb '[plots::color $corner]' title [plots::quote $label]"
        incr column
    }
    set script [plots::preamble $png 800 480 "Hold-phase output noise by block" $footer]
    append script "set bmargin 6.5\n"
    append script "set style data histograms\nset style histogram clustered gap 1\n"
    append script "set style fill solid 0.9 border -1\nset boxwidth 1\n"
    append script "set grid noxtics ytics\nset xtics rotate by 35 right nomirror scale 0\n"
    append script "set ylabel 'Output noise (uV rms)'\nset yrange \[0:*\]\n"
    append script "set key top right box opaque title 'uV rms'\n"
    append script "plot [join $curves ", \\\n    "]\n"
    set gp [file join $work hold_noise.gp]
    plots::write_text $gp $script
    plots::gnuplot $gp
}

# Command line

proc plots::options {arguments} {
    variable root
    set options [dict create run {} out [file join $root doc] work [file join $root build plots] \
        require_model 0 folders {}]
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set argument [lindex $arguments $i]
        switch -- $argument {
            -run - -out - -work {
                incr i
                if {$i >= [llength $arguments]} {
                    error "$argument needs a value\n[plots::usage]"
                }
                set value [lindex $arguments $i]
                if {$argument ne "-run"} {
                    set value [file normalize $value]
                }
                dict set options [string range $argument 1 end] $value
            }
            -require-model {
                dict set options require_model 1
            }
            default {
                if {[string index $argument 0] eq "-"} {
                    error "unknown option $argument\n[plots::usage]"
                }
                dict lappend options folders $argument
            }
        }
    }
    if {[llength [dict get $options folders]] < 1} {
        error [plots::usage]
    }
    set folders [dict get $options folders]
    dict set options run_folder [file normalize [lindex $folders 0]]
    dict set options model_folders [lmap folder [lrange $folders 1 end] {file normalize $folder}]
    if {[dict get $options run] eq {}} {
        dict set options run [lindex $folders 0]
    }
    return $options
}

proc plots::main {arguments} {
    variable root
    set options [plots::options $arguments]
    set run [dict get $options run_folder]
    set out [dict get $options out]
    set work [dict get $options work]
    set footer "scripts/plots.tcl, run: [dict get $options run]"

    if {[dict get $options require_model] && [dict get $options model_folders] eq {}} {
        error "-require-model is set, and dc_gain.png needs a MODEL_FOLDER"
    }

    set corners [plots::run_corners $run]
    set models [plots::model_corners [dict get $options model_folders]]
    set times [plots::settle_times $run $corners]
    set worst [plots::worst_corner $times]
    plots::require $run $corners $worst $models
    set noise [plots::hold_noise $run $corners]

    file mkdir $work $out
    set written {}
    plots::settling_plot $run $work [file join $out settling.png] $footer $times $worst $models
    lappend written settling.png
    if {[dict size $models] > 0} {
        plots::gain_plot $corners $work [file join $out dc_gain.png] $footer $models
        lappend written dc_gain.png
    } else {
        puts "plots: dc_gain.png not made, no MODEL_FOLDER given"
    }
    plots::noise_plot $noise $work [file join $out hold_noise.png] $footer
    lappend written hold_noise.png

    puts "plots: corners [join $corners {, }], worst settling at $worst"
    puts "plots: wrote [join $written {, }] into $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
