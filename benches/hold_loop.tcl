# Hold-loop gain at the OTA input, by a differential Tian probe between xp, xn and the OTA inputs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hold.tcl]
source [file join $root scripts loopgain.tcl]

set folder [hold::workdir]
set nodes [concat $hold::tied $hold::checked]
lassign [hold::levels $folder [list [list $nodes $hold::read_from $hold::read_to]]] window

# xp drives the OTA's inn, xn its inp
set deck [file join $folder hold_loop.sp]
set channel [open $deck w]
puts $channel "* hold loop through a Tian probe"
set probe "vtp amp_inn xp dc 0 ac 0.5\nvtn amp_inp xn dc 0 ac 0.5 180\nitp 0 amp_inn dc 0 ac 0\nitn 0 amp_inp dc 0 ac 0\n"
set sources [hold::correct_ties $folder hold_loop $window $hold::tied \
    "[hold::tied_circuit $window $hold::tied [hold::static_phases] amp_inn amp_inp]$probe"]
puts $channel [hold::tied_circuit $window $hold::tied [hold::static_phases] amp_inn amp_inp $sources]
puts -nonewline $channel $probe
puts $channel ".control"
puts -nonewline $channel [hold::op_lines $nodes]
foreach run {1 2} {
    if {$run == 2} {
        puts $channel "alter @vtp\[acmag\] = 0\nalter @vtn\[acmag\] = 0"
        puts $channel "alter @itp\[acmag\] = 0.5\nalter @itn\[acmag\] = 0.5\nalter @itn\[acphase\] = 180"
    }
    puts $channel "ac dec 20 1k 100g"
    puts $channel "let vd = v(xp) - v(xn)"
    puts $channel "let w = i(vtn) - i(vtp)"
    puts $channel "let vdr = real(vd)\nlet vdi = imag(vd)\nlet wr = real(w)\nlet wi = imag(w)"
    puts $channel "set wr_singlescale\nset wr_vecnames"
    puts $channel "wrdata [file join $folder probe$run.dat] vdr vdi wr wi"
}
puts $channel ".endc\n.end"
close $channel
set text [hold::ngspice $deck]
hold::check_ties $text [lindex $window 0] $nodes tie

source [file join $root scripts settle.tcl]
set first [settle::read_table [file join $folder probe1.dat] {frequency vdr vdi wr wi}]
set second [settle::read_table [file join $folder probe2.dat] {frequency vdr vdi wr wi}]
set gains [lmap vdr1 [dict get $first vdr] vdi1 [dict get $first vdi] wr1 [dict get $first wr] wi1 [dict get $first wi] \
    vdr2 [dict get $second vdr] vdi2 [dict get $second vdi] wr2 [dict get $second wr] wi2 [dict get $second wi] {
    loopgain::tian [list $vdr1 $vdi1] [list $wr1 $wi1] [list $vdr2 $vdi2] [list $wr2 $wi2]
}]
lassign [loopgain::phase_margin [dict get $first frequency] $gains] margin crossover
puts [format "pm_deg = %.2f" $margin]
puts [format "crossover_mhz = %.1f" [expr {$crossover / 1e6}]]
puts [format "dc_loop_gain_db = %.1f" [expr {20 * log10([loopgain::magnitude [lindex $gains 0]])}]]
