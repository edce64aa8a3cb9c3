#!/usr/bin/env tclsh
# Phase generator through the kit's OpenROAD flow, with the routed block's slack and violations

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config [file join $root flow config.mk]
    variable netlist [file join $root build phase_gen phase_gen.v]

    # time-outs in minutes, for a flow that takes about one on one core
    variable flow_minutes 20
    variable timing_minutes 5
}

proc flow::fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Parsing

# Values of 'make print-NAME' lines ("NAME: value")
proc flow::printed {text names} {
    set found {}
    foreach name $names {
        set lines [regexp -all -inline -line "^$name: (.*)\$" $text]
        if {[llength $lines] != 2} {
            error "ORFS printed no single value of $name"
        }
        set value [string trim [lindex $lines 1]]
        if {$value eq ""} {
            error "ORFS gives $name no value"
        }
        dict set found $name $value
    }
    return $found
}

# Worst setup and hold slack, in ns, from report_worst_slack -max and -min
proc flow::worst_slacks {text} {
    set found {}
    foreach {side figure} {max setup min hold} {
        set lines [regexp -all -inline -line "^worst slack $side (\\S+)\\s*\$" $text]
        if {[llength $lines] != 2} {
            error "no single 'worst slack $side' line"
        }
        set value [lindex $lines 1]
        if {![regexp {^-?\d+(\.\d+)?$} $value] || abs($value) > 1e3} {
            error "worst slack $side is '$value', not a timed path's slack"
        }
        dict set found $figure $value
    }
    return $found
}

# Least setup and least hold slack over corners, from {corner {setup X hold Y} ...}
proc flow::worst_over_corners {slacks} {
    if {![dict size $slacks]} {
        error "no corner was timed"
    }
    set worst {}
    dict for {corner figures} $slacks {
        foreach figure {setup hold} {
            set value [dict get $figures $figure]
            if {![dict exists $worst $figure] || $value < [dict get $worst $figure]} {
                dict set worst $figure $value
            }
        }
    }
    return $worst
}

# Violations left by detailed routing. Its report holds three lines for each
# (violation type, srcs, bbox) and is empty for a clean route. The count must
# agree with the step's drc_errors metric.
proc flow::route_violations {report metrics} {
    set counted 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^\s*violation type:} $line]} {
            incr counted
        } elseif {![regexp {^\s*(srcs:|bbox = )} $line]} {
            error "unreadable line in the routing report: '$line'"
        }
    }

    set values [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*(-?\d+)\s*[,\}]} $metrics]
    if {[llength $values] != 2} {
        error "no single detailedroute__route__drc_errors metric"
    }
    set metric [lindex $values 1]
    if {$metric != $counted} {
        error "the routing report lists $counted violations and the metric says $metric"
    }
    return $counted
}

proc flow::read_file {path what} {
    if {![file readable $path]} {
        error "no $what ($path)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Run a command under a time-out, with its output in log
proc flow::run {minutes log what args} {
    set seconds [expr {$minutes * 60}]
    if {![catch {exec timeout -k 30 $seconds {*}$args > $log 2>@1}]} {
        return
    }
    set status [lindex $::errorCode 0]
    if {$status eq "CHILDSTATUS" && [lindex $::errorCode 2] == 124} {
        error "$what timed out after $minutes minutes, see $log"
    }
    error "$what failed, see $log"
}

proc flow::main {} {
    variable root
    variable config
    variable netlist
    variable flow_minutes
    variable timing_minutes
    global env

    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    file mkdir $work

    # Tools and inputs
    foreach tool {make openroad timeout} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool not found"
        }
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    # CI starts the benches without FLOW_HOME, so ORFS's own place is the default
    if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
        set flow_home $env(FLOW_HOME)
    } else {
        set flow_home /opt/orfs/flow
    }
    if {![file readable [file join $flow_home Makefile]]} {
        fail "no ORFS Makefile in $flow_home"
    }
    if {![file readable $netlist]} {
        fail "no synthesised netlist $netlist (make rtl)"
    }

    # A calling make would hand its jobs and command-line variables on to ORFS's
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain env($name)
    }
    set make [list make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=1]

    # Fresh work folder
    foreach folder {results logs reports objects} {
        file delete -force [file join $work $folder]
    }

    # Folders and corners as the flow sees them
    if {[catch {exec {*}$make -s print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
            print-SDC_FILE print-CORNERS 2>@1} text]} {
        fail "ORFS cannot read $config:\n$text"
    }
    if {[catch {flow::printed $text {RESULTS_DIR REPORTS_DIR LOG_DIR SDC_FILE CORNERS}} settings]} {
        fail $settings
    }
    set corners [dict get $settings CORNERS]
    set keys [lmap corner $corners {string cat [string toupper $corner] _LIB_FILES}]
    if {[catch {exec {*}$make -s {*}[lmap key $keys {string cat print- $key}] 2>@1} text]
            || [catch {flow::printed $text $keys} libraries]} {
        fail "no Liberty for the corners $corners"
    }
    set results [dict get $settings RESULTS_DIR]
    set reports [dict get $settings REPORTS_DIR]
    set logs [dict get $settings LOG_DIR]

    # Flow
    if {[catch {flow::run $flow_minutes [file join $work flow.log] "the ORFS flow" \
            {*}$make finish} message]} {
        fail $message
    }

    # Routing
    if {[catch {
        set report [flow::read_file [file join $reports 5_route_drc.rpt] "routing report"]
        set metrics [flow::read_file [file join $logs 5_2_route.json] "routing metrics"]
        flow::route_violations $report $metrics
    } violations]} {
        fail $violations
    }

    # Timing
    # We time the final odb with the flow's SPEF and the committed SDC in one
    # openroad session for each corner, with that corner's Liberty alone. The
    # SPEF is the flow's nominal OpenRCX extraction, so the corners differ in
    # their Liberty only.
    set odb [file join $results 6_final.odb]
    set spef [file join $results 6_final.spef]
    foreach path [list $odb $spef] {
        if {![file readable $path]} {
            fail "the flow left no [file tail $path]"
        }
    }
    set slacks {}
    foreach corner $corners key $keys {
        set script [file join $work timing_$corner.tcl]
        set log [file join $work timing_$corner.log]
        set check [file join $work check_setup_$corner.rpt]
        set paths [file join $work paths_$corner.rpt]
        file delete -force $log $check $paths

        set handle [open $script w]
        foreach library [dict get $libraries $key] {
            puts $handle [list read_liberty $library]
        }
        puts $handle [list read_db $odb]
        puts $handle [list read_sdc [dict get $settings SDC_FILE]]
        puts $handle "set_propagated_clock \[all_clocks\]"
        puts $handle [list read_spef $spef]
        puts $handle "check_setup -verbose > [list $check]"
        puts $handle "report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded -digits 4 > [list $paths]"
        puts $handle "report_worst_slack -max -digits 4"
        puts $handle "report_worst_slack -min -digits 4"
        close $handle

        if {[catch {
            flow::run $timing_minutes $log "timing at $corner" \
                openroad -no_init -no_splash -threads 1 -exit $script
            if {[string trim [flow::read_file $check "check_setup report"]] ne ""} {
                error "check_setup at $corner is not clean, see $check"
            }
            dict set slacks $corner [flow::worst_slacks [flow::read_file $log "timing log"]]
        } message]} {
            fail "$message ($corner)"
        }
    }
    set worst [flow::worst_over_corners $slacks]

    puts "setup_slack_ns = [format %.4f [dict get $worst setup]]"
    puts "hold_slack_ns = [format %.4f [dict get $worst hold]]"
    puts "route_violations = $violations"
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    flow::main
}
