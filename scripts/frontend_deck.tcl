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
    variable probe {@([a-z])\.xfe\.xth\.xota\.([a-z0-9_.]+)\.([a-z])(sg13_\w+)\[(\w+)\]}
}

proc frontend::template {} {
    variable root
    set channel [open [file join $root benches frontend.sp]]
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

# one probe of a schematic device, as the simulated core's pieces; the kit's
# MOS is a subcircuit whose device is named by its kind and model
proc frontend::probe_pieces {map path kind device} {
    set out {}
    foreach name [devices::pieces $map $path] {
        lappend out "@$kind.xfe.xth.xota.$name.$kind$device"
    }
    return $out
}

# Deck text from the template's lines, with the circuit included from the
# header and netlist that signoff gives
proc frontend::deck {template header netlist} {
    variable root
    variable probe
    set netlist_lines [devices::lines [list $netlist]]
    set map {}
    if {[lsearch -regexp $template $probe] >= 0} {
        set map [devices::for_lines $netlist_lines $root]
    }

    set deck {}
    set included 0
    foreach line $template {
        if {[regexp {^\.include\s+circuits/frontend\.sp\s*$} $line]} {
            append deck ".include $header\n"
            append deck ".include $netlist\n"
            append deck ".include [file join $root circuits frontend.sp]\n"
            append deck [frontend::kit_cells $template $netlist_lines]
            set included 1
            continue
        }
        set out {}
        set start 0
        while {[regexp -start $start -indices $probe $line whole]} {
            lassign $whole from to
            regexp $probe [string range $line $from $to] -> kind path letter model parameter
            if {$letter ne $kind} {
                error "frontend: cannot read the probe '[string range $line $from $to]'"
            }
            set pieces [frontend::probe_pieces $map $path $kind "$model\[$parameter\]"]
            if {[string match .save* $line]} {
                set text [join $pieces " "]
            } elseif {$parameter eq "ids"} {
                set text "([join $pieces { + }])"
            } else {
                set text [lindex $pieces 0]
            }
            append out [string range $line $start [expr {$from - 1}]] $text
            set start [expr {$to + 1}]
        }
        append out [string range $line $start end]
        append deck $out "\n"
    }
    if {!$included} {
        error "frontend: the deck no longer includes circuits/frontend.sp"
    }
    return $deck
}
