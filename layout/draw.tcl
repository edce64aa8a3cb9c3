# Magic only reports an error in a script and carries on, so the drawing is
# run from here and any error in it ends Magic with a non-zero status.
if {[catch {source [file join [file dirname [file normalize [info script]]] ota_core.tcl]} message]} {
    puts stderr "ota_core layout: $message"
    exit 1
}
