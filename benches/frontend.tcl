# Front-end bench: a deck of the whole front-end (benches/frontend.sp unless
# named) on the netlist that signoff gives, then its post script
# (benches/frontend_post.tcl unless named) on what it wrote

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hold.tcl]
source [file join $root scripts frontend_deck.tcl]

lassign [concat $argv {{} {}}] template_path post
if {$post eq ""} {
    set post [file join $root benches frontend_post.tcl]
}
set template [frontend::template $template_path]
set folder [hold::workdir]
set deck [frontend::deck $template [hold::setting SIGNOFF_HEADER] [hold::setting SIGNOFF_NETLIST]]
set path [file join $folder [file rootname [file tail [expr {$template_path eq "" ? "frontend.sp" : $template_path}]]]_run.sp]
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
# the supply power, where the deck measures it
if {[lsearch -regexp $template {power_mw}] >= 0} {
    puts [format "power_mw = %s" [dict get [hold::values $text power_mw] power_mw]]
}

if {[catch {exec tclsh $post 2>@1} output]} {
    puts $output
    exit 1
}
puts $output
