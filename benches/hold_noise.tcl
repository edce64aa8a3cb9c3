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

# A tied network that reached its operating point only through ngspice's
# transient fallback gives none of its figures, so the rows on them fail as
# missing while the read figure above and the other network's figures stand.
set network {}
set sampled {}

# the extracted blocks' devices are grouped by their schematic names
set owners [devices::owners [devices::for_netlist [hold::setting SIGNOFF_NETLIST] $root track_hold]]
try {
    lassign [hold::network_noise $folder $hold_window $hold_nodes $owners] network split
} trap {HOLD OP_REFUSED} message {
    puts "hold_noise: no hold-phase noise, $message"
}

try {
    lassign [hold::sampling_caps $folder $sampling_window $sampling_nodes] cs cp
    set sampled [hold::sampled_noise $cs $cp $temp]
    puts [format "cs_pf = %.4f" [expr {1e12 * $cs}]]
    puts [format "cp_pf = %.4f" [expr {1e12 * $cp}]]
    puts [format "beta = %.4f" [expr {$cs / ($cs + $cp)}]]
    puts [format "sampled_uv = %.2f" [expr {1e6 * $sampled}]]
} trap {HOLD OP_REFUSED} message {
    puts "hold_noise: no sampled noise, $message"
}

if {$network ne {}} {
    puts [format "ota_uv = %.2f" [expr {1e6 * $network}]]
    dict for {group value} $split {
        puts [format "ota_uv_%s = %.2f" $group [expr {1e6 * $value}]]
    }
}
if {$network ne {} && $sampled ne {}} {
    puts [format "total_uv = %.2f" [expr {1e6 * hypot($sampled, $network)}]]
}
