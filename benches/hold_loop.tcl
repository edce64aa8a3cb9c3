# Hold-loop gain at the OTA input, by a differential Tian probe between xp, xn and the OTA inputs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hold.tcl]

set folder [hold::workdir]
set nodes [concat $hold::tied $hold::checked]
lassign [hold::levels $folder [list [list $nodes $hold::read_from $hold::read_to]]] window

# A tied network that reached its operating point only through ngspice's
# transient fallback gives no tie or margin figures, so their rows fail on the
# missing figures while the read figure above still stands.
try {
    lassign [hold::loop_gain $folder $window $nodes] frequencies gains
} trap {HOLD OP_REFUSED} message {
    puts "hold_loop: no loop figures, $message"
    exit 0
}

# A loop that never crosses unity, as with S2 left open by a wrong tie, has no
# margin to print, so the hold_pm row fails on its missing figure.
try {
    lassign [loopgain::phase_margin $frequencies $gains] margin crossover
    puts [format "pm_deg = %.2f" $margin]
    puts [format "crossover_mhz = %.1f" [expr {$crossover / 1e6}]]
} trap {LOOPGAIN NO_MARGIN} message {
    puts "hold_loop: no phase margin, $message"
}
puts [format "dc_loop_gain_db = %.1f" [expr {20 * log10([loopgain::magnitude [lindex $gains 0]])}]]
