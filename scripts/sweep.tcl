# Shared parts of the sweep targets: signoff sim runs in parallel, their figures and rows

namespace eval sweep {
    variable limit 3
    variable running 0
    variable results {}
    variable report_only 0
}

# "-j N" on the command line runs fewer at once, never more than three.
# "--reuse" reads back finished runs; "--report" also starts no new run, and
# the table then lists the cases that were not run.
proc sweep::options {arguments} {
    variable limit
    variable report_only
    set report_only [expr {"--report" in $arguments}]
    set index [lsearch -exact $arguments -j]
    if {$index >= 0} {
        set count [lindex $arguments [expr {$index + 1}]]
        if {![string is integer -strict $count] || $count < 1 || $count > 3} {
            error "-j takes 1 to 3, not '$count'"
        }
        set limit $count
    }
    return [expr {"--reuse" in $arguments || $report_only}]
}

# Each job is a dict with name, config, bench, corner, out and optional extra
# arguments. Returns a dict from job name to a dict of status, output and out.
# With reuse set, a job whose folder holds a finished run is read back, not run.
proc sweep::run {jobs {reuse 0}} {
    variable limit
    variable report_only
    variable running
    variable results
    set results {}
    set queue {}
    foreach job $jobs {
        set out [dict get $job out]
        if {$reuse && [file exists [file join $out sim.status]]} {
            set channel [open [file join $out sim.log] r]
            set text [read $channel]
            close $channel
            set channel [open [file join $out sim.status] r]
            set status [string trim [read $channel]]
            close $channel
            dict set results [dict get $job name] [dict create status $status output $text out $out]
        } elseif {$report_only} {
            dict set results [dict get $job name] [dict create status "not run" output "" out $out]
        } else {
            lappend queue $job
        }
    }
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            start $job
        }
        vwait [namespace current]::running
    }
    return $results
}

proc sweep::start {job} {
    variable running
    set out [dict get $job out]
    file mkdir [file dirname $out]
    set command [list signoff sim [dict get $job config] [dict get $job bench] \
        --corner [dict get $job corner] --out $out]
    if {[dict exists $job extra]} {
        lappend command {*}[dict get $job extra]
    }
    puts "start [dict get $job name]: $command"
    flush stdout
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list [namespace current]::collect $channel $job {}]
    incr running
}

proc sweep::collect {channel job text} {
    variable running
    variable results
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list [namespace current]::collect $channel $job $text]
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set name [dict get $job name]
    set log [open [file join [dict get $job out] sim.log] w]
    puts -nonewline $log $text
    close $log
    set log [open [file join [dict get $job out] sim.status] w]
    puts $log $status
    close $log
    dict set results $name [dict create status $status output $text out [dict get $job out]]
    puts "done $name (exit $status)"
    flush stdout
    incr running -1
}

# Short variant of the frontend deck: four samples in place of six (two not
# valid, one complete hold and the stopped last hold), so frontend_post reads
# it exactly as the frontend bench. Lines in before go ahead of the run.
proc sweep::short_frontend {text what {before {}}} {
    set control "\n.control\n"
    foreach line $before {
        append control "$line\n"
    }
    set edits [list \
        {pulse\(0 \{vdd\} 1n 50p 50p 1\.2n 2\.5n 118\)} {pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n 78)} \
        {\n\.tran 50p 340n\n} "\n.tran 50p 240n\n" \
        {\n\.control\nrun\n} "${control}run\n"]
    foreach {pattern replacement} $edits {
        if {[regsub -all $pattern $text $replacement text] != 1} {
            error "frontend deck: '$pattern' does not occur exactly once, so the short variant can't be made"
        }
    }
    set lines [split $text "\n"]
    return "[string trimright [lindex $lines 0]], short variant, $what\n* Written by a sweep script from benches/frontend.sp; do not edit\n[join [lrange $lines 1 end] \n]"
}

# 1 % settling time (ns) and overshoot (% of the final value) of the stopped
# last hold in a frontend record, against the value at its end
proc sweep::hold_shape {path vdd} {
    set table [settle::read_table $path {time vod p2}]
    set time [dict get $table time]
    set vod [dict get $table vod]
    set p2 [dict get $table p2]
    set starts {}
    set after -Inf
    while {![catch {settle::crossing $time $p2 [expr {$vdd / 2}] rise $after} t]} {
        lappend starts $t
        set after $t
    }
    if {$starts eq {}} {
        error "no hold phase in $path"
    }
    set start [lindex $starts end]
    set end [lindex $time end]
    set final [settle::value_at $time $vod $end]
    set sign [expr {$final < 0 ? -1 : 1}]
    set peak 0.0
    foreach t $time v $vod {
        if {$t >= $start} {
            set peak [expr {max($peak, $sign * ($v - $final))}]
        }
    }
    set coarse [settle::settling_time $time $vod $start $end $final [expr {0.01 * abs($final)}]]
    return [list [expr {1e9 * $coarse}] [expr {100.0 * $peak / abs($final)}]]
}

# figures from the summary line "BENCH CORNER: name=value, name=value"
proc sweep::figures {output bench corner} {
    set figures {}
    foreach line [split $output "\n"] {
        if {[string first "$bench $corner: " $line] != 0} {
            continue
        }
        set body [string range $line [string length "$bench $corner: "] end]
        foreach pair [split $body ","] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# rows as printed by signoff sim: a dict from row name to {verdict text}
proc sweep::rows {output} {
    set rows {}
    foreach line [split $output "\n"] {
        if {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> name verdict text]} {
            dict set rows $name [list $verdict $text]
        }
    }
    return $rows
}

# rows that are not met, as short phrases for a table cell
proc sweep::misses {rows} {
    set result {}
    dict for {name entry} $rows {
        lassign $entry verdict text
        if {[string match "met*" $verdict] || [string match "measured*" $verdict]} {
            continue
        }
        regsub { on the (schematic|extracted layout)$} $verdict {} verdict
        set figure [lindex [split $text "("] 0]
        lappend result [string trim "$name $verdict [string trim $figure]"]
    }
    return $result
}

# lines of a post or run log that explain a missing figure
proc sweep::reasons {out bench corner} {
    set result {}
    set folder [file join $out spec $bench $corner]
    foreach log {post.log run.log} {
        set path [file join $folder $log]
        if {![file exists $path]} {
            continue
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text "\n"] {
            if {[regexp -nocase {no settling time|error|not settled|not within|timestep too small|failed} $line]} {
                lappend result [string trim $line]
            }
        }
    }
    return [lsort -unique $result]
}

# commit of the circuits and of the checkout, for the tables
proc sweep::commits {root} {
    set head [exec git -C $root rev-parse --short HEAD]
    set circuits [exec git -C $root log -1 --format=%h -- circuits]
    set dirty [exec git -C $root status --porcelain -- circuits]
    set text "circuits at commit $circuits, checkout at $head"
    if {$dirty ne ""} {
        append text ", with uncommitted circuit changes"
    }
    return $text
}

proc sweep::format_figure {figures name {format %.3f}} {
    if {![dict exists $figures $name]} {
        return "none"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        return $value
    }
    return [format $format $value]
}

# reStructuredText list-table from a header and rows of cells
proc sweep::table {header rows {widths {}}} {
    set text ".. list-table::\n   :header-rows: 1\n"
    if {$widths ne {}} {
        append text "   :widths: [join $widths { }]\n"
    }
    append text "\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            if {$cell eq ""} {
                set cell " "
            }
            append text [expr {$first ? "   * - " : "     - "}] $cell "\n"
            set first 0
        }
    }
    return $text
}

proc sweep::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The project's configuration with the drawn core's extracted netlist left
# out, so that the sweeps simulate the schematic core, whose compensation
# capacitors follow their parameters, and the frontend on its deck. Its text,
# named NAME, for a sweep to add its own corners and benches to.
proc sweep::schematic_config {root name} {
    set channel [open [file join $root signoff clearsettle.toml] r]
    set text [read $channel]
    close $channel
    # track_hold is listed only for its extraction; without it the decks
    # include its schematic themselves
    regsub -all {"track_hold", } $text {} text
    regsub -all {, "track_hold"\]} $text {]} text
    set drawn {\n\[\[cell\]\]\nname = "[a-z_]+"\nnetlist = "[^"]*"\n}
    set frontend {\ncommand = "tclsh benches/frontend\.tcl"\ncell = \[[^]]*\]\n}
    if {[regsub -all $drawn $text "\n" text] < 1
            || [regsub $frontend $text "\ndeck = \"benches/frontend.sp\"\npost = \"tclsh benches/frontend_post.tcl\"\n" text] != 1
            || [regsub {^include = "[^"]*"\n} $text "&name = \"$name\"\n" text] != 1} {
        error "signoff/clearsettle.toml has no extracted block, single frontend command or include line to edit"
    }
    return "# Written by the sweep that runs it from signoff/clearsettle.toml, with the schematic core; do not edit\n$text"
}
