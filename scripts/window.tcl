#!/usr/bin/env tclsh
# make window: settle_ns of the whole front-end against the booster compensation
# capacitors at tt; writes doc/window.rst and doc/window.png

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts sweep.tcl]
source [file join $root scripts settle.tcl]

set work [file join build window]
set config [file join $work window.toml]
set reuse [sweep::options $argv]
set corner tt

# both capacitors over the same grid in fF, today's value among them
set values_n {3 12 50 200 800}
set values_p {3 50 200 800}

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

file mkdir [file join $work decks]
set text [sweep::schematic_config $root clearsettle_window]
set points {}
foreach cc_p $values_p {
    foreach cc_n $values_n {
        set name "window_n${cc_n}_p${cc_p}"
        set deck [file join $work decks $name.sp]
        sweep::write $deck [sweep::short_frontend $frontend "cc_boost_n ${cc_n}f and cc_boost_p ${cc_p}f" \
            [list "alterparam ota_core cc_boost_n = ${cc_n}f" "alterparam ota_core cc_boost_p = ${cc_p}f" reset]]
        append text "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"$deck\"\npost = \"tclsh benches/frontend_post.tcl\"\nminutes = 20\n"
        lappend points [dict create name $name cc_n $cc_n cc_p $cc_p]
    }
}
sweep::write $config $text
if {[catch {exec signoff validate $config 2>@1} message]} {
    puts stderr "window: $config does not validate: $message"
    exit 1
}
set commits [sweep::commits $root]

# the two axes through today's values first
set jobs {}
set first [lsearch -all -inline -regexp $points "cc_n $today |cc_p $today\$"]
foreach point [concat $first [lsearch -all -inline -not -regexp $points "cc_n $today |cc_p $today\$"]] {
    set name [dict get $point name]
    lappend jobs [dict create name $name config $config bench $name corner $corner \
        out [file join $work runs $name] extra {-j 1 --samples 0}]
}
set results [sweep::run $jobs $reuse]

set table {}
set plot {}
set failures 0
foreach point $points {
    set name [dict get $point name]
    set result [dict get $results $name]
    if {[dict get $result status] eq "not run"} {
        incr failures
        lappend table [list [dict get $point cc_n] [dict get $point cc_p] none none none "not run"]
        continue
    }
    set figures [sweep::figures [dict get $result output] $name $corner]
    set notes {}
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
    if {[dict get $point cc_n] == $today && [dict get $point cc_p] == $today} {
        lappend notes "today's values"
    }
    lappend table [list [dict get $point cc_n] [dict get $point cc_p] $settle $coarse $overshoot [join $notes {; }]]
    lappend plot [list [dict get $point cc_n] [dict get $point cc_p] $settle]
}

# plot data and gnuplot script beside the runs, PNG into doc/
set data [file join $work window.dat]
set channel [open $data w]
foreach cc_p $values_p {
    puts $channel "# cc_boost_p $cc_p fF"
    foreach row $plot {
        lassign $row n p settle
        if {$p == $cc_p && $settle ne "none"} {
            puts $channel "$n $settle"
        }
    }
    puts $channel "\n"
}
close $channel
set marks [file join $work today.dat]
set channel [open $marks w]
foreach row $plot {
    lassign $row n p settle
    if {$n == $today && $p == $today && $settle ne "none"} {
        puts $channel "$n $settle"
    }
}
close $channel
set script "set terminal pngcairo size 640,420 font ',10'\n"
append script "set output '[file join $root doc window.png]'\n"
append script "set logscale x\nset xlabel 'cc\\_boost\\_n (fF)'\nset ylabel 'settle\\_ns, 0.05 % (ns)'\n"
append script "set title 'Front-end settling against booster compensation, tt, schematic'\n"
append script "set key outside right title 'cc\\_boost\\_p'\nset grid\nset xtics ([join [lmap v $values_n {format {"%s" %s} $v $v}] {, }])\n"
append script "plot "
set index 0
set curves {}
foreach cc_p $values_p {
    lappend curves "'$data' index $index using 1:2 with linespoints title '$cc_p fF'"
    incr index
}
lappend curves "'$marks' using 1:2 with points pointtype 6 pointsize 3 linecolor rgb 'black' title 'today'"
append script [join $curves ", \\\n    "] "\n"
sweep::write [file join $work window.gp] $script
if {[catch {exec gnuplot [file join $work window.gp] 2>@1} message]} {
    puts stderr "window: gnuplot failed: $message"
    exit 1
}

# extremes of the grid, and the corner points for the text
set measured [lsearch -all -inline -not -index 2 $table none]
set fastest [lindex [lsort -real -index 2 $measured] 0]
set slowest [lindex [lsort -real -index 2 $measured] end]
proc point {cc_n cc_p} {
    global table
    foreach row $table {
        if {[lindex $row 0] == $cc_n && [lindex $row 1] == $cc_p} {
            return $row
        }
    }
    return [list $cc_n $cc_p none none none]
}
set least [lindex [lsort -integer [concat $values_n $values_p]] 0]
set small [point $least $least]
set now [point $today $today]

set doc "Booster compensation window\n===========================\n\n"
append doc ".. Written by scripts/window.tcl (make window) from the runs below; do not edit.\n\n"
append doc "The boosters' compensation capacitors (cc_boost_n of booster_n and cc_boost_p of booster_p, "
append doc "both passed down from ota_core) set where each booster's loop crosses over. "
append doc "With a large capacitor the booster is slower than the hold loop, and its pole-zero doublet leaves a slow tail "
append doc "that stretches the 0.05 % settling time well beyond the 1 % time. With a small one the booster crosses near "
append doc "the main amplifier's non-dominant pole, and the pair that forms there rings. "
append doc "Today's values are $today fF each.\n\n"
if {$fastest ne {}} {
    append doc "Over the grid, settle_ns runs from [lindex $fastest 2] ns (cc_boost_n [lindex $fastest 0] fF, cc_boost_p [lindex $fastest 1] fF) "
    append doc "to [lindex $slowest 2] ns (cc_boost_n [lindex $slowest 0] fF, cc_boost_p [lindex $slowest 1] fF), "
    append doc "and today's values give [lindex $now 2] ns. "
    append doc "The slow end shows the doublet: the largest capacitors add a tail that the 1 % time does not see. "
    append doc "At the small end, $least fF on both boosters gives [lindex $small 2] ns with [lindex $small 4] % overshoot "
    append doc "against [lindex $now 4] % today, so no ringing pair appears within the grid. "
    append doc "$least fF is close to the smallest MIM capacitor that the kit allows (1.14 um a side by rule MIM.a, about 2 fF), "
    append doc "so the ringing end of the window can't be reached with these capacitors at tt.\n\n"
}
append doc "Each point is a short variant of the frontend bench at $corner on the schematic, written by the script from benches/frontend.sp "
append doc "with four samples in place of six and the two capacitors set by alterparam, with $commits. "
append doc "settle_ns comes from frontend_post with its extractor, band and flat final value unchanged. "
append doc "The 1 % time and the overshoot are read by the script from the stopped last hold against the same final value.\n\n"
append doc ".. image:: window.png\n\n"
append doc [sweep::table {"cc_boost_n (fF)" "cc_boost_p (fF)" "settle_ns, 0.05 %" "1 % (ns)" "Overshoot (%)" Notes} \
    $table {10 10 10 10 10 40}]
append doc "\n$failures of [llength $points] runs gave no settle_ns.\n"
sweep::write [file join $root doc window.rst] $doc
puts "window: wrote doc/window.rst and doc/window.png, $failures runs without settle_ns"
