# Hold-phase output noise: .noise of the tied hold network plus the kT/C charge frozen at sampling

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hold.tcl]
source [file join $root scripts devices.tcl]

set folder [hold::workdir]
set temp [hold::setting SIGNOFF_TEMP]
set hold_nodes [concat $hold::tied $hold::checked]
set sampling_nodes [concat $hold::sampling_tied $hold::checked]
lassign [hold::levels $folder [list \
    [list $hold_nodes $hold::read_from $hold::read_to] \
    [list $sampling_nodes $hold::sampling_from $hold::sampling_to]]] hold_window sampling_window

# noise of the hold network, integrated from 10 kHz, well above the ties' pole
set deck [file join $folder hold_noise.sp]
set channel [open $deck w]
puts $channel "* hold-phase network noise"
set sources [hold::correct_ties $folder hold_noise $hold_window $hold::tied \
    [hold::tied_circuit $hold_window $hold::tied [hold::static_phases] xp xn]]
puts $channel [hold::tied_circuit $hold_window $hold::tied [hold::static_phases] xp xn $sources]
puts $channel ".control"
puts -nonewline $channel [hold::op_lines $hold_nodes]
puts $channel "alter @vsp\[acmag\] = 1"
puts $channel "noise v(outp,outn) vsp dec 20 10k 100g 1"
puts $channel "let network_noise = onoise_total"
puts $channel "print network_noise"
# every source's own total, for the split by block
puts $channel "setplot noise2\nprint all"
puts $channel ".endc\n.end"
close $channel
set text [hold::ngspice $deck]
hold::check_ties $text [lindex $hold_window 0] $hold_nodes tie
set network [dict get [hold::values $text network_noise] network_noise]
# the extracted core's devices are grouped by their schematic names
set owners [devices::owners [devices::for_netlist [hold::setting SIGNOFF_NETLIST] $root]]
set split [hold::noise_split $text $network $owners]

# Cs and the whole capacitance on xp at the sampling instant, from a current into xp and xn
set deck [file join $folder hold_sampling.sp]
set channel [open $deck w]
puts $channel "* capacitance on xp and xn at the sampling instant"
set sources [hold::correct_ties $folder hold_sampling $sampling_window $hold::sampling_tied \
    [hold::tied_circuit $sampling_window $hold::sampling_tied [hold::sampling_phases] xp xn]]
puts $channel [hold::tied_circuit $sampling_window $hold::sampling_tied [hold::sampling_phases] xp xn $sources]
puts $channel "ixp 0 xp dc 0 ac 0.5"
puts $channel "ixn 0 xn dc 0 ac 0.5 180"
puts $channel ".control"
puts -nonewline $channel [hold::op_lines $sampling_nodes]
puts $channel "ac lin 1 1meg 1meg"
puts $channel "let omega = 2 * pi * 1e6"
puts $channel "let side = mag(v(xp) - v(xn)) / 2"
puts $channel "let cap_total = 0.5 / (omega * side)"
puts $channel "let cap_sample = mag(i(vsp)) / (omega * side)"
puts $channel "print cap_total cap_sample"
puts $channel ".endc\n.end"
close $channel
set text [hold::ngspice $deck]
hold::check_ties $text [lindex $sampling_window 0] $sampling_nodes sampling_tie
set found [hold::values $text {cap_total cap_sample}]
set cs [dict get $found cap_sample]
set cp [expr {[dict get $found cap_total] - $cs}]
set sampled [hold::sampled_noise $cs $cp $temp]

puts [format "cs_pf = %.4f" [expr {1e12 * $cs}]]
puts [format "cp_pf = %.4f" [expr {1e12 * $cp}]]
puts [format "beta = %.4f" [expr {$cs / ($cs + $cp)}]]
puts [format "sampled_uv = %.2f" [expr {1e6 * $sampled}]]
puts [format "ota_uv = %.2f" [expr {1e6 * $network}]]
dict for {group value} $split {
    puts [format "ota_uv_%s = %.2f" $group [expr {1e6 * $value}]]
}
puts [format "total_uv = %.2f" [expr {1e6 * hypot($sampled, $network)}]]
