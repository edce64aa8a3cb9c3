# Start-up bench: benches/startup.sp on the netlist that signoff gives, with
# its probes of the bias generator's devices written for that netlist

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hold.tcl]
source [file join $root scripts devices.tcl]

set folder [hold::workdir]
set netlist [hold::setting SIGNOFF_NETLIST]
set map [devices::for_netlist $netlist $root bias_gen]

set channel [open [file join $root benches startup.sp]]
set template [split [read $channel] \n]
close $channel
set deck [lindex $template 0]\n
append deck ".include [hold::setting SIGNOFF_HEADER]\n.include $netlist\n"
foreach line [lrange $template 1 end] {
    append deck [devices::probe_line $line xbias $map] \n
}
set path [file join $folder startup_run.sp]
set channel [open $path w]
puts -nonewline $channel $deck
close $channel

set here [pwd]
cd $folder
set text [hold::ngspice $path]
cd $here
dict for {name value} [hold::values $text {settle_us start_inject_pct}] {
    puts "$name = $value"
}
