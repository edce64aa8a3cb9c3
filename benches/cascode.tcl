# Cascode bench: the least current of the main amplifier's NMOS cascodes in a
# full-scale hold step, against their current at the settled end of that hold

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hold.tcl]
source [file join $root scripts devices.tcl]
source [file join $root scripts settle.tcl]

set folder [hold::workdir]
set map [devices::for_netlist [hold::setting SIGNOFF_NETLIST] $root track_hold]

# hold network stepped to full scale, hold from 25 ns
set circuit [hold::step_circuit 0.5]

# a device drawn in several pieces carries the sum of their currents
set saved {}
set currents {}
foreach side {p n} {
    set pieces [lmap name [devices::pieces $map xota.xmain.xcasn_$side] {
        format {@n.xth.%s.nsg13_lv_nmos[ids]} $name
    }]
    lappend saved {*}$pieces
    lappend currents "let icas$side = [join $pieces { + }]"
}

set deck [file join $folder cascode_step.sp]
set channel [open $deck w]
puts $channel "* full-scale hold step for the cascode currents"
puts $channel $circuit[hold::core_instance xp xn][hold::track_ic]
puts $channel ".save v(p2) [join $saved]"
puts $channel ".option klu"
puts $channel ".tran 50p 70n"
puts $channel ".control\nrun"
puts $channel [join $currents \n]
puts $channel "set wr_singlescale\nset wr_vecnames\nwrdata cascode.dat icasp icasn\n.endc\n.end"
close $channel

set here [pwd]
cd $folder
set text [hold::ngspice $deck]
cd $here

set table [settle::read_table [file join $folder cascode.dat] {icasp icasn}]
set time [settle::column $table time]
set icasp [settle::column $table icasp]
set icasn [settle::column $table icasn]

# quiescent current over the last 5 ns, least current over the whole hold
set hold_start 25e-9
set end [lindex $time end]
set sum 0.0
set count 0
set least Inf
foreach t $time p $icasp n $icasn {
    if {$t >= $end - 5e-9} {
        set sum [expr {$sum + $p + $n}]
        incr count 2
    }
    if {$t >= $hold_start} {
        set least [expr {min($least, $p, $n)}]
    }
}
set quiescent [expr {$sum / $count}]
if {$quiescent <= 0} {
    error "cascode: quiescent cascode current $quiescent is not positive"
}
puts [format "quiescent_ua = %.2f" [expr {1e6 * $quiescent}]]
puts [format "cascode_min_pct = %.1f" [expr {100.0 * $least / $quiescent}]]
