#!/usr/bin/env tclsh
# Tests of the flow bench's readers on short report excerpts

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]

source [file join [file dirname [file normalize [info script]]] harness.tcl]

# Timing logs
set slow_log {OpenROAD 26Q2
worst slack max 0.4146
worst slack min 0.2619
}
set fast_log {worst slack max 1.6235
worst slack min 0.1098
}

check slacks_read_from_log {
    set slacks [flow::worst_slacks $slow_log]
    near [dict get $slacks setup] 0.4146 0 setup
    near [dict get $slacks hold] 0.2619 0 hold
}

check negative_slack_is_kept {
    set slacks [flow::worst_slacks "worst slack max -0.0312\nworst slack min 0.0040\n"]
    near [dict get $slacks setup] -0.0312 0 setup
}

# corners given in the order listed
proc in_order {order slacks} {
    set ordered {}
    foreach corner $order {
        dict set ordered $corner [dict get $slacks $corner]
    }
    return $ordered
}

# setup is worst at slow and hold at fast, whichever corner comes first
check worst_corner_in_both_orders {
    set slacks [dict create slow [flow::worst_slacks $slow_log] fast [flow::worst_slacks $fast_log]]
    foreach order {{slow fast} {fast slow}} {
        set worst [flow::worst_over_corners [in_order $order $slacks]]
        near [dict get $worst setup] 0.4146 0 "setup ($order)"
        near [dict get $worst hold] 0.1098 0 "hold ($order)"
    }
}

# and with the roles swapped, the other corner gives each figure
check worst_corner_swapped {
    set slacks {slow {setup 1.20 hold 0.05} fast {setup 0.30 hold 0.40}}
    foreach order {{slow fast} {fast slow}} {
        set worst [flow::worst_over_corners [in_order $order $slacks]]
        near [dict get $worst setup] 0.30 0 "setup ($order)"
        near [dict get $worst hold] 0.05 0 "hold ($order)"
    }
}

check missing_or_garbled_slack_fails {
    fails {flow::worst_slacks "worst slack max 0.4146\n"} {worst slack min}
    fails {flow::worst_slacks ""} {worst slack max}
    fails {flow::worst_slacks "worst slack max INF\nworst slack min 0.1\n"} {not a timed path}
    fails {flow::worst_slacks "worst slack max 1e+30\nworst slack min 0.1\n"} {not a timed path}
    fails {flow::worst_slacks "worst slack max nan\nworst slack min 0.1\n"} {not a timed path}
    fails {flow::worst_slacks "worst slack max 0.4\nworst slack max 0.5\nworst slack min 0.1\n"} {no single}
}

check no_corner_fails {
    fails {flow::worst_over_corners {}} {no corner}
}

# Routing report and metric
set metrics_clean {{
    "detailedroute__route__drc_errors__iter:2": 0,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna_diodes_count": 0
}}
set metrics_two {{
    "detailedroute__route__drc_errors": 2
}}
set two_violations {  violation type: Short
    srcs: net17 net21
    bbox = ( 40.12, 50.4 ) - ( 40.34, 50.61 ) on Layer Metal2
  violation type: Cut Spacing
    srcs: net3 _45_
    bbox = ( 31.2, 22.05 ) - ( 31.5, 22.3 ) on Layer Via1
}

check clean_route_reads_zero {
    near [flow::route_violations "" $metrics_clean] 0 0 violations
}

check violations_counted {
    near [flow::route_violations $two_violations $metrics_two] 2 0 violations
}

check route_mismatch_or_garbled_fails {
    fails {flow::route_violations $two_violations $metrics_clean} {lists 2 violations and the metric says 0}
    fails {flow::route_violations "" "{}"} {no single}
    fails {flow::route_violations "Total: 2 markers\n" $metrics_two} {unreadable line}
}

# make print- lines
check printed_values {
    set values [flow::printed "CORNERS: slow fast\nLOG_DIR: /tmp/logs\n" {CORNERS LOG_DIR}]
    if {[dict get $values CORNERS] ne "slow fast"} {
        error "CORNERS = [dict get $values CORNERS]"
    }
    fails {flow::printed "CORNERS: \n" {CORNERS}} {no value}
    fails {flow::printed "LOG_DIR: /tmp\n" {CORNERS}} {no single}
}

# The bench itself stops before the flow when ORFS is missing
check missing_flow_home_fails {
    set status [catch {exec env FLOW_HOME=[file join $root build no_such_flow] \
        SIGNOFF_DIR=[file join $root build tests flow] \
        tclsh [file join $root scripts flow.tcl] 2>@1} output]
    if {!$status || ![regexp {no ORFS Makefile} $output]} {
        error "exit status $status: $output"
    }
    if {[regexp -line {^\w+ = } $output]} {
        error "a figure was printed: $output"
    }
}

summary flow
