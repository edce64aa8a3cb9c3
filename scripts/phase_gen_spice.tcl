#!/usr/bin/env tclsh
# Synthesise the phase generator and write circuits/phase_gen.sp over sg13g2_stdcell

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "phase_gen_spice: $message"
    exit 1
}

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set stdcell_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $stdcell_dir lib sg13g2_stdcell_typ_1p20V_25C.lib]
set cell_spice [file join $stdcell_dir spice sg13g2_stdcell.spice]
set build_dir build/phase_gen
set netlist [file join $build_dir phase_gen.v]
set output [expr {$argc > 0 ? [lindex $argv 0] : "circuits/phase_gen.sp"}]

# Estimated wire load on each output, until the block is drawn
set wire_cap 5f

set ports {clk rst_n p1 p1_b p1e p1e_b p1r p1r_b p2 p2_b p2e p2e_b}
set outputs [lrange $ports 2 end]

# Synthesis
foreach path [list $liberty $cell_spice] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
file mkdir $build_dir
file delete -force [file join $build_dir stdcell.lib] $netlist
file link -symbolic [file join $build_dir stdcell.lib] $liberty

set env(TMPDIR) /tmp
if {[catch {exec yosys -q -l [file join $build_dir yosys.log] -s scripts/phase_gen.ys >@ stdout 2>@ stderr} message]} {
    fail "yosys failed: $message"
}

# Cell port order from the kit's SPICE
set handle [open $cell_spice]
set pin_order [dict create]
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        dict set pin_order $name [regexp -all -inline {\S+} $pins]
    }
}
close $handle

# Gate netlist
set handle [open $netlist]
set text [read $handle]
close $handle
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text

proc verilog_net {token} {
    set token [string trim $token]
    if {[string index $token 0] eq "\\"} {
        set token [string range $token 1 end]
    }
    return [string map {" " ""} $token]
}

proc spice_name {name} {
    regsub {^logic_core\.} $name core_ name
    set name [string map {[ _ ] ""} $name]
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

set instances {}
set alias [dict create]
foreach statement [split $text ";"] {
    set statement [string trim $statement]
    if {$statement eq ""} continue
    set keyword [lindex [regexp -inline {^\S+} $statement] 0]
    switch -- $keyword {
        module - endmodule - input - output - wire {
        }
        assign {
            if {![regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right] \
                    || [regexp {[{}']} $statement]} {
                fail "cannot read '$statement'"
            }
            dict set alias [verilog_net $left] [verilog_net $right]
        }
        default {
            if {![regexp {^(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*)\)$} $statement -> cell name body]} {
                fail "cannot read '$statement'"
            }
            set pins [dict create]
            foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
                if {[regexp {'} $net]} {
                    fail "constant on $name.$pin (every constant must come from a tie cell)"
                }
                dict set pins $pin [verilog_net $net]
            }
            lappend instances [list $cell [verilog_net $name] $pins]
        }
    }
}

proc resolve {net} {
    global alias
    for {set step 0} {$step < 100 && [dict exists $alias $net]} {incr step} {
        set net [dict get $alias $net]
    }
    return $net
}

# Node names
set node_of [dict create]
set net_of [dict create]
foreach port $ports {
    dict set node_of $port $port
    dict set net_of $port $port
}
dict set net_of vdd vdd
dict set net_of vss vss

proc node {net} {
    global node_of net_of
    set net [resolve $net]
    if {![dict exists $node_of $net]} {
        set name [spice_name $net]
        if {[dict exists $net_of $name]} {
            fail "nets $net and [dict get $net_of $name] both become node $name"
        }
        dict set node_of $net $name
        dict set net_of $name $net
    }
    return [dict get $node_of $net]
}

# Instances
set lines {}
set open_pin 0
set driven {}
foreach instance $instances {
    lassign $instance cell name pins
    if {![dict exists $pin_order $cell]} {
        fail "$cell is not in $cell_spice"
    }
    set line "X[spice_name $name]"
    foreach pin [dict get $pin_order $cell] {
        switch -- $pin {
            VDD { append line " vdd" }
            VSS { append line " vss" }
            default {
                if {[dict exists $pins $pin]} {
                    set net [node [dict get $pins $pin]]
                    if {$pin in {X Y Q Q_N L_HI L_LO}} {
                        lappend driven $net
                    }
                } elseif {$pin in {Q_N L_HI L_LO}} {
                    set net "open_[incr open_pin]"
                } else {
                    fail "$name ($cell) has no net on pin $pin"
                }
                append line " $net"
            }
        }
    }
    lappend lines "$line $cell"
}

foreach port $outputs {
    if {$port ni $driven} {
        fail "output $port has no driver"
    }
}

# Write
set handle [open $output w]
puts $handle "* Generated by scripts/phase_gen_spice.tcl from rtl/phase_gen.sv and scripts/phase_gen.ys. Do not edit."
puts $handle "* [llength $instances] sg13g2_stdcell instances, synthesised against the typical Liberty"
puts $handle ""
puts $handle ".subckt phase_gen $ports vdd vss"
foreach line $lines {
    puts $handle $line
}
puts $handle ""
puts $handle "* estimated wire load on each output, to be replaced by extraction"
foreach port $outputs {
    puts $handle "Cwire_$port $port vss $wire_cap"
}
puts $handle ".ends phase_gen"
close $handle

puts "wrote $output ([llength $instances] cells)"
