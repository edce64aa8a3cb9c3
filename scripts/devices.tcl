# Devices of the OTA core by their schematic names, in whichever netlist a
# bench simulates. The extracted core is flat and numbers its devices (X0,
# X1, ...), so each schematic device is found there by its model and the nets
# on its terminals, which keep their names: the layout labels every net, and a
# net inside a block is named with the block's instance, xboost_n_fold_n for
# xboost_n's fold_n. A device drawn as several pieces maps to all of them.

namespace eval devices {
    # each mapped block and the blocks below it, as written in circuits/
    variable blocks {
        ota_core {ota_core ota_main booster_n booster_p cmfb}
        bias_gen {bias_gen}
        track_hold {track_hold bias_gen bootstrap_switch sampler ota_core ota_main booster_n booster_p cmfb}
    }
}

# Logical lines of SPICE files, lower case: continuations joined, comments and
# end-of-line '$' comments dropped, .include followed (relative to the file).
proc devices::lines {paths} {
    set out {}
    foreach path $paths {
        if {![file readable $path]} {
            error "devices: cannot read $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set joined {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            regsub {\s\$.*$} $line {} line
            if {[string index $line 0] eq "+"} {
                if {[llength $joined] == 0} {
                    error "devices: $path starts with a continuation"
                }
                lset joined end "[lindex $joined end] [string range $line 1 end]"
            } else {
                lappend joined $line
            }
        }
        foreach line $joined {
            # an included path keeps its case; everything else is compared in lower case
            if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
                if {[file pathtype $name] ne "absolute"} {
                    set name [file join [file dirname $path] $name]
                }
                lappend out {*}[devices::lines [list $name]]
            } else {
                lappend out [string tolower $line]
            }
        }
    }
    return $out
}

# Subcircuits of those lines: dict name -> {ports LIST body LINES}
proc devices::subckts {lines} {
    set found {}
    set name {}
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set ports {}
            foreach word $rest {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
            dict set found $name [dict create ports $ports body {}]
        } elseif {[regexp {^\.ends} $line]} {
            set name {}
        } elseif {$name ne ""} {
            dict with found $name {
                lappend body $line
            }
        }
    }
    return $found
}

# A SPICE number with its scale suffix (2.5f, 1meg, 0.13u), as a plain number
proc devices::number {text} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    set lower [string tolower $text]
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.eE\]+)$suffix\$" $lower -> number] && [string is double -strict $number]} {
            return [expr {$number * $scale}]
        }
    }
    if {![string is double -strict $lower]} {
        error "cannot read the number '$text'"
    }
    return $lower
}

# An instance line's nets and the subcircuit or model it names
proc devices::instance {line} {
    set words {}
    foreach word [lrange $line 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend words $word
    }
    if {[llength $words] < 2} {
        error "devices: cannot read the instance '$line'"
    }
    return [list [lindex $line 0] [lrange $words 0 end-1] [lindex $words end]]
}

# Every primitive X device under a subcircuit: a list of {path model nets},
# the path as ngspice names it below the subcircuit (xmain.xcasn_p) and the
# nets as the layout names them (xmain_tail for xmain's tail)
proc devices::flatten {subckts top {path {}} {netmap {}}} {
    if {![dict exists $subckts $top]} {
        error "devices: no subcircuit $top"
    }
    set out {}
    foreach line [dict get $subckts $top body] {
        if {[string index $line 0] ne "x"} {
            continue
        }
        lassign [devices::instance $line] name nets model
        set outer {}
        foreach net $nets {
            if {[dict exists $netmap $net]} {
                lappend outer [dict get $netmap $net]
            } elseif {$path eq "" || $net in {vdd vss 0}} {
                lappend outer $net
            } else {
                lappend outer "[string map {. _} $path]_$net"
            }
        }
        set here [expr {$path eq "" ? $name : "$path.$name"}]
        if {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $outer]} {
                error "devices: $here has [llength $outer] nets for the [llength $ports] ports of $model"
            }
            set inner {}
            foreach port $ports net $outer {
                dict set inner $port $net
            }
            lappend out {*}[devices::flatten $subckts $model $here $inner]
        } else {
            lappend out [list $here $model $outer]
        }
    }
    return $out
}

# A device's model and nets, in an order that does not tell drain from source
proc devices::key {model nets} {
    if {[regexp {mos} $model] && [llength $nets] == 4} {
        lassign $nets drain gate source bulk
        return [list $model $gate $bulk {*}[lsort [list $drain $source]]]
    }
    return [list $model {*}[lsort $nets]]
}

# Resistors drawn as serpentines come out as segments in series through nets
# that only they touch. Each chain becomes one device {names model nets} with
# its two ends and its bulk; every other device stays as it is, its name in a
# list of one.
proc devices::chains {devices} {
    set uses {}
    foreach device $devices {
        foreach net [lindex $device 2] {
            dict incr uses $net
        }
    }
    set out {}
    set segments {}
    foreach device $devices {
        lassign $device name model nets
        if {[regexp {^r} $model] && [llength $nets] == 3} {
            lappend segments $device
        } else {
            lappend out [list [list $name] $model $nets]
        }
    }
    # grow each chain from a segment until both ends are nets that others use too
    set left $segments
    while {[llength $left] > 0} {
        lassign [lindex $left 0] name model nets
        set left [lrange $left 1 end]
        set names [list $name]
        set ends [lrange $nets 0 1]
        set bulk [lindex $nets 2]
        set grown 1
        while {$grown} {
            set grown 0
            foreach side {0 1} {
                set end [lindex $ends $side]
                if {[dict get $uses $end] != 2} {
                    continue
                }
                set index 0
                foreach other $left {
                    lassign $other other_name other_model other_nets
                    set at [lsearch -exact [lrange $other_nets 0 1] $end]
                    if {$other_model eq $model && $at >= 0} {
                        lappend names $other_name
                        lset ends $side [lindex $other_nets [expr {1 - $at}]]
                        set left [lreplace $left $index $index]
                        set grown 1
                        break
                    }
                    incr index
                }
            }
        }
        lappend out [list $names $model [list {*}$ends $bulk]]
    }
    return $out
}

# Whether the block in these lines is its schematic: every device of the
# schematic is there under its own path
proc devices::is_schematic {subckts top schematic} {
    if {![dict exists $subckts $top]} {
        error "devices: the netlist has no $top"
    }
    set paths {}
    foreach device [devices::flatten $subckts $top] {
        dict set paths [lindex $device 0] 1
    }
    foreach device $schematic {
        if {![dict exists $paths [lindex $device 0]]} {
            return 0
        }
    }
    return 1
}

# dict schematic path -> list of the simulated core's device names. For the
# schematic core each path maps to itself. For an extracted core every
# schematic device must be found; devices that share their model and nets
# (two halves of one mirror) share their pieces, and pieces drawn as dummies,
# with all terminals on a rail, map to no path.
proc devices::map {netlist_lines schematic_lines {top ota_core}} {
    set simulated [devices::subckts $netlist_lines]
    set schematic [devices::flatten [devices::subckts $schematic_lines] $top]
    set map {}
    if {[devices::is_schematic $simulated $top $schematic]} {
        foreach device $schematic {
            dict set map [lindex $device 0] [list [lindex $device 0]]
        }
        return $map
    }
    set pieces {}
    foreach device [devices::chains [devices::flatten $simulated $top]] {
        lassign $device names model nets
        dict lappend pieces [devices::key $model $nets] {*}$names
    }
    # resistors in series through nets of their own (the divider) are one
    # chain in the schematic as in the layout, and each shares the chain's pieces
    foreach device [devices::chains $schematic] {
        lassign $device paths model nets
        set key [devices::key $model $nets]
        if {![dict exists $pieces $key]} {
            error "devices: [join $paths { and }] ($model on [join $nets {, }]) is not in the simulated $top"
        }
        foreach path $paths {
            dict set map $path [dict get $pieces $key]
        }
    }
    return $map
}

# The simulated device names of one schematic path; an error where the path
# shares its model and nets with another, since its pieces can't be told apart
proc devices::pieces {map path} {
    if {![dict exists $map $path]} {
        error "devices: no device $path in the core's schematic"
    }
    set names [dict get $map $path]
    dict for {other others} $map {
        if {$other ne $path && $others eq $names && $names ne [list $path]} {
            error "devices: $path has the same model and nets as $other, so its pieces are not its own"
        }
    }
    return $names
}

# The inverse, for naming a simulated device by its schematic path: dict
# simulated name -> schematic path (of shared pieces, one of their owners,
# which lie in one block)
proc devices::owners {map} {
    set out {}
    dict for {path names} $map {
        foreach name $names {
            if {[dict exists $out $name]} {
                if {[devices::block [dict get $out $name]] ne [devices::block $path]} {
                    error "devices: $name is shared by [dict get $out $name] and $path, in two blocks"
                }
            }
            dict set out $name $path
        }
    }
    return $out
}

# The block of a schematic path: xboost_n for xboost_n.xload_p, none at the top
proc devices::block {path} {
    set parts [split $path .]
    if {[llength $parts] < 2} {
        return {}
    }
    return [lindex $parts 0]
}

# The map for a bench: the lines of the netlist it simulates against circuits/
proc devices::for_lines {netlist_lines root {top ota_core}} {
    variable blocks
    # a top that the netlist does not hold (track_hold where it is not drawn
    # yet) is its schematic around the netlist's blocks
    if {![dict exists [devices::subckts $netlist_lines] $top]} {
        lappend netlist_lines {*}[devices::lines [list [file join $root circuits $top.sp]]]
    }
    set files {}
    foreach block [dict get $blocks $top] {
        lappend files [file join $root circuits $block.sp]
    }
    return [devices::map $netlist_lines [devices::lines $files] $top]
}

proc devices::for_netlist {netlist root {top ota_core}} {
    return [devices::for_lines [devices::lines [list $netlist]] $root $top]
}

# One line of a deck with every probe of a device under prefix written as the
# simulated pieces of map: in a save line all of them, in a current their sum,
# otherwise the first. A deck on the schematic keeps its probes as written.
proc devices::probe_line {line prefix map} {
    set probe "@(\[a-z\])\\.[string map {. \\.} $prefix]\\.(\[a-z0-9_.\]+)\\.(\[a-z\])(sg13_\\w+)\\\[(\\w+)\\\]"
    set out {}
    set start 0
    while {[regexp -start $start -indices $probe $line whole]} {
        lassign $whole from to
        regexp $probe [string range $line $from $to] -> kind path letter model parameter
        if {$letter ne $kind} {
            error "devices: cannot read the probe '[string range $line $from $to]'"
        }
        set pieces {}
        foreach name [devices::pieces $map $path] {
            lappend pieces "@$kind.$prefix.$name.$kind$model\[$parameter\]"
        }
        if {[regexp {^\.?save\M} [string trimleft $line]]} {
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
    return $out
}

# A net inside a block of top, as the simulated netlist names it: xs1p.gate
# where top still holds the block xs1p as an instance, xs1p_gate where top
# is extracted flat
proc devices::net {subckts top path} {
    if {![dict exists $subckts $top]} {
        error "devices: the netlist has no $top"
    }
    set parts [split $path .]
    if {[llength $parts] == 1} {
        return $path
    }
    set instance [lindex $parts 0]
    foreach line [dict get $subckts $top body] {
        if {[lindex $line 0] eq $instance && [dict exists $subckts [lindex [devices::instance $line] 2]]} {
            return $path
        }
    }
    return [join $parts _]
}
