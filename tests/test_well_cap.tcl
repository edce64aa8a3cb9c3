#!/usr/bin/env tclsh
# Tests of scripts/well_cap.tcl on small netlists and well files

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]

set script [file join $root scripts well_cap.tcl]
set folder [scratch well_cap_cases]

proc write {name text} {
    global folder
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

write switch.spice {* bootstrap_switch, extracted by Magic
.subckt other a b
R1 a b 1k
.ends other
.subckt bootstrap_switch in out on on_b vdd vss
X0 gate xg top top sg13_lv_pmos w=1.5u l=0.13u
X1 top bottom cap_cmim l=13u w=13u
Cw0 gate top 2.8e-15
.ends bootstrap_switch
}
write no_top.spice {.subckt bootstrap_switch in out on on_b vdd vss
* top appears only in this comment
X0 in gate out vss sg13_lv_nmos w=3.5u l=0.13u
.ends bootstrap_switch
}
write other_cell.spice {.subckt sampler in out
R1 in top 1k
.ends sampler
}
write twice.spice {.subckt bootstrap_switch in out on on_b vdd vss
X1 top bottom cap_cmim l=13u w=13u
Cnwell_top top vss 10.10f
.ends bootstrap_switch
}
write flat.spice {.subckt track_hold vinp outp vdd vss
X0 xs1p_gate xs1p_xg xs1p_top xs1p_top sg13_lv_pmos w=1.5u l=0.13u
X1 xs2p_gate xs2p_xg xs2p_top xs2p_top sg13_lv_pmos w=1.5u l=0.13u
.ends track_hold
}
write well.txt "area_um2 20.263 perimeter_um 18.480 cap_ff 10.10\n"
write well_words.txt "area 20.263 perimeter_um 18.480 cap_ff 10.10\n"
write well_number.txt "area_um2 20.263 perimeter_um wide cap_ff 10.10\n"
write well_short.txt "area_um2 20.263 perimeter_um 18.480\n"
write well_sum.txt "area_um2 20.263 perimeter_um 18.480 cap_ff 5.00\n"

# the output text of one run, or the script's message
proc run {netlist well {options {}}} {
    global script folder
    set out [file join $folder out.spice]
    file delete $out
    exec tclsh $script {*}$options [file join $folder $netlist] [file join $folder $well] $out
    set channel [open $out]
    set text [read $channel]
    close $channel
    return $text
}

check capacitor_before_ends {
    set text [run switch.spice well.txt]
    if {![regexp {Cw0 gate top 2.8e-15\nCnwell_top top vss 10.10f\n.ends bootstrap_switch} $text]} {
        error "no Cnwell_top before .ends:\n$text"
    }
}

check other_lines_kept {
    set text [run switch.spice well.txt]
    set lines [split $text \n]
    if {[llength [lsearch -all $lines Cnwell_top*]] != 1} {error "not exactly one Cnwell_top:\n$text"}
    set without [join [lsearch -all -inline -not $lines Cnwell_top*] \n]
    set channel [open [file join $folder switch.spice]]
    set original [read $channel]
    close $channel
    if {$without ne $original} {error "other lines changed:\n$text"}
}

check missing_well_file_refused {
    fails {run switch.spice absent.txt} {cannot read}
}

check malformed_well_file_refused {
    fails {run switch.spice well_words.txt} {is not one line}
    fails {run switch.spice well_short.txt} {is not one line}
    fails {run switch.spice well_number.txt} {positive number}
    fails {run switch.spice well_sum.txt} {area and perimeter give 10.10}
}

check missing_netlist_refused {
    fails {run absent.spice well.txt} {cannot read}
}

check netlist_without_subcircuit_refused {
    fails {run other_cell.spice well.txt} {no subcircuit bootstrap_switch}
}

check netlist_without_top_refused {
    fails {run no_top.spice well.txt} {no net top}
}

check second_capacitor_refused {
    fails {run twice.spice well.txt} {already has Cnwell_top}
}

check one_capacitor_for_each_placed_switch {
    set text [run flat.spice well.txt {-cell track_hold -nets xs1p_top,xs2p_top}]
    if {![regexp {Cnwell_xs1p_top xs1p_top vss 10.10f\nCnwell_xs2p_top xs2p_top vss 10.10f\n.ends track_hold} $text]} {
        error "no capacitor on each switch's top:\n$text"
    }
    fails {run flat.spice well.txt {-cell track_hold -nets xs1p_top,xs4_top}} {no net xs4_top}
}

file delete -force $folder
summary test_well_cap
