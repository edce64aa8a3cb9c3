# Magic only reports an error in a script and carries on, so a block's drawing
# is run from here and any error in it ends Magic with a non-zero status.
# LAYOUT_BLOCK names the block (ota_core unless set).
set block [expr {[info exists env(LAYOUT_BLOCK)] ? $env(LAYOUT_BLOCK) : "ota_core"}]
if {[catch {source [file join [file dirname [file normalize [info script]]] $block.tcl]} message]} {
    puts stderr "$block layout: $message"
    exit 1
}
