# Deck of the whole front-end on the netlist that signoff gives
#
# benches/frontend.sp probes the core's cascodes and booster loads by their
# schematic names. The extracted core numbers its devices, so each such probe
# is written as the pieces that the layout drew for it (scripts/devices.tcl):
# a current as their sum, a voltage from the first of them. On the schematic
# the deck runs as written.

source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval frontend {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable probe {@([a-z])\.xfe\.xth\.([a-z0-9_.]+)\.([a-z])(sg13_\w+)\[(\w+)\]}
}

# The lines of a bench deck, benches/frontend.sp unless named;
# FRONTEND_TEMPLATE names another one for a recorded comparison run
proc frontend::template {{path {}}} {
    global env
    variable root
    if {$path eq ""} {
        set path [file join $root benches frontend.sp]
        if {[info exists env(FRONTEND_TEMPLATE)]} {
            set path $env(FRONTEND_TEMPLATE)
        }
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# The bench's own standard cells (the next stage's reset timing) come from the
# kit's library unless the netlist has them already, as phase_gen's are
proc frontend::kit_cells {template netlist_lines} {
    global env
    set have [dict keys [devices::subckts $netlist_lines]]
    set need {}
    foreach line $template {
        if {[regexp -nocase {^x\S*\s.*\s(sg13g2_\w+)\s*$} $line -> cell]
                && [string tolower $cell] ni $have && $cell ni $need} {
            lappend need $cell
        }
    }
    if {[llength $need] == 0} {
        return {}
    }
    if {![info exists env(PDK_ROOT)]} {
        error "frontend: PDK_ROOT is not set, and the bench needs $need"
    }
    set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set channel [open $library]
    set lines [split [read $channel] \n]
    close $channel
    set text {}
    foreach cell $need {
        set first [lsearch -regexp $lines "^\\.subckt\\s+$cell\\s"]
        if {$first < 0} {
            error "frontend: $cell is not in $library"
        }
        set last [lsearch -start $first -regexp $lines {^\.ends}]
        append text [join [lrange $lines $first $last] \n] "\n"
    }
    return $text
}

# Deck text from the template's lines, with the circuit included from the
# header and netlist that signoff gives
proc frontend::deck {template header netlist} {
    variable root
    variable probe
    set netlist_lines [devices::lines [list $netlist]]
    set map {}
    if {[lsearch -regexp $template $probe] >= 0} {
        set map [devices::for_lines $netlist_lines $root track_hold]
    }
    set netlist_subckts [devices::subckts $netlist_lines]
    set subckts $netlist_subckts
    set listed [dict exists $subckts track_hold]
    if {!$listed} {
        set subckts [dict merge $subckts [devices::subckts [devices::lines [list [file join $root circuits track_hold.sp]]]]]
    }

    set deck {}
    set included 0
    foreach line $template {
        if {[regexp {^\.include\s+circuits/frontend\.sp\s*$} $line]} {
            append deck ".include $header\n"
            append deck ".include $netlist\n"
            append deck ".include [file join $root circuits frontend.sp]\n"
            # A configuration that lists only the drawn track_hold leaves the
            # phase generator, with its standard cells, and the next stage's
            # switches to the deck, as schematics.
            set users $template
            foreach block {phase_gen bootstrap_switch} {
                if {![dict exists $netlist_subckts $block]} {
                    set path [file join $root circuits $block.sp]
                    append deck ".include $path\n"
                    set channel [open $path]
                    lappend users {*}[split [read $channel] \n]
                    close $channel
                }
            }
            append deck [frontend::kit_cells $users $netlist_lines]
            set included 1
            continue
        }
        # the drawn track_hold comes extracted from the netlist where it is listed
        if {[regexp {^\.include\s+circuits/track_hold\.sp\s*$} $line]} {
            if {!$listed} {
                append deck ".include [file join $root circuits track_hold.sp]\n"
            }
            continue
        }
        set out [devices::probe_line $line xfe.xth $map]
        # nets inside the track-and-hold's blocks, flat once it is extracted
        set start 0
        while {[regexp -start $start -indices {v\(xfe\.xth\.(x[a-z0-9_]+\.[a-z0-9_]+)[,)]} $out whole inner]} {
            set name [devices::net $subckts track_hold [string range $out {*}$inner]]
            set out [string replace $out {*}$inner $name]
            set start [expr {[lindex $inner 0] + [string length $name]}]
        }
        append deck $out "\n"
    }
    if {!$included} {
        error "frontend: the deck no longer includes circuits/frontend.sp"
    }
    return $deck
}
