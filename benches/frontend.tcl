# Front-end bench: the deck benches/frontend.sp on the netlist that signoff
# gives, then frontend_post.tcl on what it wrote

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hold.tcl]
source [file join $root scripts frontend_deck.tcl]

set folder [hold::workdir]
set deck [frontend::deck [frontend::template] [hold::setting SIGNOFF_HEADER] [hold::setting SIGNOFF_NETLIST]]
set path [file join $folder frontend_run.sp]
set channel [open $path w]
puts -nonewline $channel $deck
close $channel

# the deck writes frontend.dat into the folder it runs in
set here [pwd]
cd $folder
set text [hold::ngspice $path 1]
cd $here
# as signoff notes it for a deck: the transient's start without a true operating point
if {[hold::fell_back $text]} {
    puts "frontend: note: the operating point was reached through ngspice's transient fallback"
}
puts [format "power_mw = %s" [dict get [hold::values $text power_mw] power_mw]]

set post [file join $root benches frontend_post.tcl]
if {[catch {exec tclsh $post 2>@1} output]} {
    puts $output
    exit 1
}
puts $output
