# Offset bench: the held output of the hold network for a zero input, which
# carries the OTA's offset times (Cs + Cp)/Cs and the switches' charge
# injection mismatch. make corners runs it over mismatch samples.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hold.tcl]

set folder [hold::workdir]
set deck [file join $folder offset_step.sp]
set channel [open $deck w]
puts $channel "* zero-input hold for the front-end offset"
puts $channel [hold::step_circuit 0.0][hold::core_instance xp xn][hold::track_ic]
puts $channel ".save v(outp) v(outn)"
puts $channel ".option klu"
puts $channel ".tran 50p 60n"
puts $channel ".control\nrun\nlet vod = v(outp) - v(outn)"
puts $channel "meas tran held avg vod from=55n to=60n"
puts $channel "meas tran drift pp vod from=50n to=60n"
puts $channel "print held drift\n.endc\n.end"
close $channel

set here [pwd]
cd $folder
set text [hold::ngspice $deck]
cd $here
set values [hold::values $text {held drift}]
puts [format "held_offset_mv = %.4f" [expr {1e3 * [dict get $values held]}]]
puts [format "offset_drift_mv = %.4f" [expr {1e3 * [dict get $values drift]}]]
