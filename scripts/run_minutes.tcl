# Core-minutes of a sign-off run, read off its run folders.
#
#   tclsh scripts/run_minutes.tcl build/signoff/clearsettle [more run folders...]
#
# Each simulation runs in a folder of its own on one core, so its time is the
# span from the first to the last file written in that folder. A run folder is
# spec/BENCH/RUN, or under faults/ any folder that holds a spec/BENCH/RUN of
# the planted copy. Prints one line a run folder (seconds), then the sum of
# each part in core-minutes.

# dir and every folder below it
proc tree {dir} {
    set all [list $dir]
    foreach sub [glob -nocomplain -type d -directory $dir *] {
        lappend all {*}[tree $sub]
    }
    return $all
}

proc span {dir} {
    set times {}
    foreach d [tree $dir] {
        foreach f [glob -nocomplain -type f -directory $d *] {
            lappend times [file mtime $f]
        }
    }
    if {[llength $times] == 0} { return 0 }
    set times [lsort -integer $times]
    return [expr {[lindex $times end] - [lindex $times 0]}]
}

# every spec/BENCH/RUN below root, with its part: spec, or faults for the
# planted copies
proc runs {root} {
    set found {}
    foreach d [tree $root] {
        if {[file tail $d] ne "spec"} { continue }
        set part [expr {[string first /faults/ $d] >= 0 ? "faults" : "spec"}]
        foreach bench [glob -nocomplain -type d -directory $d *] {
            foreach run [glob -nocomplain -type d -directory $bench *] {
                lappend found $part $run
            }
        }
    }
    return $found
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh scripts/run_minutes.tcl SIGNOFF_FOLDER..."
    exit 2
}
set total 0
foreach root $argv {
    if {![file isdirectory $root]} {
        puts stderr "run_minutes: no folder $root"
        exit 1
    }
    array unset sum
    set found [runs $root]
    if {[llength $found] == 0} {
        puts stderr "run_minutes: no run folder under $root"
        exit 1
    }
    foreach {part run} $found {
        set s [span $run]
        puts [format "%6d s  %s" $s $run]
        if {![info exists sum($part)]} { set sum($part) 0 }
        set sum($part) [expr {$sum($part) + $s}]
    }
    foreach part [lsort [array names sum]] {
        puts [format "%s %s: %.1f core-minutes" $root $part [expr {$sum($part) / 60.0}]]
        set total [expr {$total + $sum($part)}]
    }
}
puts [format "total: %.1f core-minutes" [expr {$total / 60.0}]]
