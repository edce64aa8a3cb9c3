#!/usr/bin/env tclsh
# Tests of the datasheet plots on a small synthetic run with known answers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]
set work [file join $root build tests plots]
file delete -force $work
file mkdir $work

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set tau 2e-9
set level -0.5

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Two holds with p2 at vdd, the last one stopped until the end, each settling
# exponentially to the level from zero; rows are 0.1 ns apart
proc frontend_table {vdd tau} {
    global level
    set text "time vod p2\n"
    for {set i 0} {$i <= 1200} {incr i} {
        set start {}
        if {$i >= 200 && $i < 400} {
            set start 200
        } elseif {$i >= 600} {
            set start 600
        }
        set p2 [expr {$start eq {} ? 0.0 : $vdd}]
        set vod [expr {$start eq {} ? 0.0 : $level * (1 - exp(-($i - $start) * 0.1e-9 / $tau))}]
        append text [format "%.6e %.9e %.6e\n" [expr {$i * 0.1e-9}] $vod $p2]
    }
    return $text
}

proc model_table {tau} {
    global level
    set text "time vod\n"
    for {set i 0} {$i <= 600} {incr i} {
        set t [expr {$i * 0.1e-9}]
        append text [format "%.6e %.9e\n" $t [expr {-$level * (1 - exp(-$t / $tau))}]]
    }
    return $text
}

# vod against vid for a gain of 10^4 (80 dB), in ascending vod
proc gain_table {} {
    set text ""
    for {set i -100} {$i <= 100} {incr i} {
        set vod [expr {0.008 * $i}]
        append text [format "%.9e %.9e\n" $vod [expr {$vod / 1e4}]]
    }
    return $text
}

proc noise_log {scale} {
    set text "sampled_uv = [expr {90 * $scale}]\nota_uv = [expr {100 * $scale}]\n"
    append text "ota_uv_main_input = [expr {50 * $scale}]\nota_uv_core_wiring = 0.00\n"
    append text "ota_uv_booster_n = [expr {40 * $scale}]\ntotal_uv = [expr {135 * $scale}]\n"
    return $text
}

# run and model folders at tt, ss_hot (the slower) and ff_cold
set run [file join $work run spec]
set model [file join $work model spec]
foreach {corner settle vdd scale} {tt 12.0 1.2 1.0 ss_hot 14.5 1.08 1.1 ff_cold 10.0 1.32 0.9} {
    write_file [file join $run frontend $corner command.log] "power_mw = 2.8\nsettle_ns = $settle\n"
    write_file [file join $run frontend $corner frontend.dat] [frontend_table $vdd $tau]
    write_file [file join $run hold_noise $corner command.log] [noise_log $scale]
    write_file [file join $model model $corner gain_table.txt] [gain_table]
    write_file [file join $model model $corner model_step.dat] [model_table $tau]
}

# gnuplot scripts go to the test's own folder, never to build/plots
proc plot_run {args} {
    global root work
    set status 0
    if {[catch {exec tclsh [file join $root scripts plots.tcl] -work [file join $work gnuplot] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

proc is_png {path} {
    if {![file exists $path]} {
        error "$path was not written"
    }
    set channel [open $path rb]
    set head [read $channel 8]
    close $channel
    if {$head ne "\x89PNG\r\n\x1a\n"} {
        error "$path is not a PNG"
    }
}

# Run layout

check "corners in the usual order" {
    set corners [plots::run_corners $run]
    if {$corners ne {tt ss_hot ff_cold}} {
        error "corners $corners"
    }
}

check "worst corner has the largest settle_ns" {
    set worst [plots::worst_corner [plots::settle_times $run {tt ss_hot ff_cold}]]
    if {$worst ne "ss_hot"} {
        error "worst $worst"
    }
}

check "a run without tt fails" {
    set lone [file join $work lone spec]
    write_file [file join $lone frontend ss_hot command.log] "settle_ns = 1\n"
    write_file [file join $lone frontend ff_cold command.log] "settle_ns = 1\n"
    fails {plots::run_corners $lone} {no tt corner}
}

check "a run with tt alone fails" {
    set alone [file join $work alone spec]
    write_file [file join $alone frontend tt command.log] "settle_ns = 1\n"
    fails {plots::run_corners $alone} {at least one more}
}

check "a corner without settle_ns fails" {
    set path [write_file [file join $work unsettled command.log] "power_mw = 2.8\n"]
    fails {plots::figure [plots::figures $path] settle_ns $path} {no line 'settle_ns}
}

check "a model corner in two folders fails" {
    set other [file join $work other spec]
    file mkdir [file join $other model tt]
    fails {plots::model_corners [list $model $other]} {corner tt is in both}
}

# Settling

check "last hold error against the final value" {
    set hold [plots::last_hold [file join $run frontend tt frontend.dat]]
    near [dict get $hold final] $level 1e-6 final
    # p2 steps between rows, so its 50 % rise lies half a row before the hold starts
    set points [dict get $hold points]
    set found 0
    foreach point $points {
        lassign $point ns error
        if {abs($ns - 4.05) < 1e-6} {
            near $error [expr {500 * exp(-2.0)}] 1e-3 "error at 4 ns"
            set found 1
        }
    }
    if {!$found} {
        error "no point at 4 ns after the rise"
    }
    near [lindex $points end 0] $plots::span_ns 0.1 "last time"
}

check "record that does not end in a hold fails" {
    set path [write_file [file join $work tracking.dat] "time vod p2\n0 0 0\n1e-9 0 1.2\n2e-9 0 0\n"]
    fails {plots::last_hold $path} {does not end in a hold}
}

check "model step error from its own final value" {
    set step [plots::model_step [file join $model model tt model_step.dat]]
    lassign [lindex [dict get $step points] 20] ns error
    near $ns 2.0 1e-9 time
    near $error [expr {1e3 * (0.5 * exp(-1.0) - 0.5 * exp(-30.0))}] 1e-3 "error at 2 ns"
}

# DC gain

check "gain of a linear table" {
    set curve [plots::gain_curve [file join $model model tt gain_table.txt]]
    foreach point $curve {
        near [lindex $point 1] 80.0 1e-3 "gain at [lindex $point 0] V"
    }
    near [lindex $curve 0 0] -0.496 1e-9 "first vod"
    near [lindex $curve end 0] 0.496 1e-9 "last vod"
}

check "gain table with vod out of order fails" {
    set path [write_file [file join $work unordered.txt] "-0.6 -1e-5\n0.1 1e-5\n0.0 0\n0.6 2e-5\n"]
    fails {plots::gain_curve $path} {does not ascend}
}

check "gain table short of the range fails" {
    set path [write_file [file join $work short.txt] [join [lmap v {-0.3 -0.2 -0.1 0 0.1 0.2 0.3} {expr {"$v [expr {$v / 1e4}]"}}] \n]]
    fails {plots::gain_curve $path} {short of}
}

# Hold noise

check "groups at zero everywhere are left out" {
    set noise [plots::hold_noise $run {tt ss_hot ff_cold}]
    set groups [plots::noise_groups $noise]
    if {$groups ne {main_input booster_n}} {
        error "groups $groups"
    }
    near [dict get $noise ss_hot sampled] 99.0 1e-9 "ss_hot sampled"
}

# Whole script

check "all three plots with a model folder" {
    set out [file join $work out]
    lassign [plot_run -out $out -run test $run $model] status output
    if {$status != 0} {
        error "exit $status: $output"
    }
    foreach name {settling dc_gain hold_noise} {
        is_png [file join $out $name.png]
    }
    if {![regexp {worst settling at ss_hot} $output]} {
        error "output: $output"
    }
    set script [plots::read_text [file join $work gnuplot settling.gp] script]
    if {![regexp {scripts/plots.tcl, run: test} $script]} {
        error "no footer naming the generator"
    }
}

check "no model folder: dc_gain is skipped, and said so" {
    set out [file join $work bare]
    lassign [plot_run -out $out $run] status output
    if {$status != 0 || ![regexp {dc_gain.png not made} $output]} {
        error "exit $status: $output"
    }
    if {[file exists [file join $out dc_gain.png]]} {
        error "dc_gain.png written"
    }
    is_png [file join $out settling.png]
}

check "-require-model without a model folder fails" {
    lassign [plot_run -out [file join $work required] -require-model $run] status output
    if {$status == 0 || ![regexp {needs a MODEL_FOLDER} $output]} {
        error "exit $status: $output"
    }
}

check "a model folder without the worst corner fails" {
    set partial [file join $work partial spec]
    foreach corner {tt ff_cold} {
        file mkdir [file join $partial model $corner]
        foreach name {gain_table.txt model_step.dat} {
            file copy -force [file join $model model $corner $name] [file join $partial model $corner $name]
        }
    }
    lassign [plot_run -out [file join $work partial_out] $run $partial] status output
    if {$status == 0 || ![regexp {corner ss_hot, which no MODEL_FOLDER holds} $output]} {
        error "exit $status: $output"
    }
}

check "a missing frontend table fails" {
    set broken [file join $work broken spec]
    file mkdir [file join $work broken]
    file copy $run $broken
    file delete [file join $broken frontend ss_hot frontend.dat]
    lassign [plot_run -out [file join $work broken_out] $broken] status output
    if {$status == 0 || ![regexp {ss_hot/frontend.dat} $output]} {
        error "exit $status: $output"
    }
}

summary test_plots
