#!/usr/bin/env tclsh
# Tests of scripts/devices.tcl, which names an extracted core's numbered
# devices by the schematic's, on a small core drawn for it (tests/cases/devices)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts devices.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]

set cases [file join $root tests cases devices]
set schematic [devices::lines [list [file join $cases schematic.sp]]]
set extracted [devices::lines [list [file join $cases extracted.sp]]]

check flatten_names_inner_nets_by_block {
    set flat [devices::flatten [devices::subckts $schematic] ota_core]
    set tail [lsearch -inline -index 0 $flat xmain.xtail]
    if {[lindex $tail 2] ne {xmain_tail vss vdd vdd}} {
        error "xmain.xtail nets [lindex $tail 2]"
    }
    if {[llength $flat] != 9} {
        error "[llength $flat] devices, expected 9"
    }
}

check schematic_maps_to_itself {
    set map [devices::map $schematic $schematic]
    if {[devices::pieces $map xmain.xin_p] ne {xmain.xin_p}} {
        error "xmain.xin_p -> [devices::pieces $map xmain.xin_p]"
    }
}

check fingers_found_whichever_way_drawn {
    set map [devices::map $extracted $schematic]
    if {[lsort [devices::pieces $map xmain.xin_p]] ne {x0 x1 x2 x3}} {
        error "xmain.xin_p -> [devices::pieces $map xmain.xin_p]"
    }
    if {[lsort [devices::pieces $map xmain.xsink_p]] ne {x7 x8}} {
        error "xmain.xsink_p -> [devices::pieces $map xmain.xsink_p]"
    }
}

check serpentine_is_one_resistor {
    set map [devices::map $extracted $schematic]
    if {[lsort [devices::pieces $map xcmfb.xr_set]] ne {x13 x14 x15}} {
        error "xcmfb.xr_set -> [devices::pieces $map xcmfb.xr_set]"
    }
}

check shared_pieces_refused_for_a_probe {
    set map [devices::map $extracted $schematic]
    fails {devices::pieces $map xcmfb.xm_out1} {same model and nets}
}

check owners_name_pieces_and_leave_dummies {
    set owners [devices::owners [devices::map $extracted $schematic]]
    if {[dict get $owners x5] ne "xmain.xin_n" || [dict get $owners x17] ne "xcout"} {
        error "x5 -> [dict get $owners x5], x17 -> [dict get $owners x17]"
    }
    if {[string match xcmfb.xm_out* [dict get $owners x12]] == 0} {
        error "x12 -> [dict get $owners x12]"
    }
    if {[dict exists $owners x16]} {
        error "the dummy x16 has an owner: [dict get $owners x16]"
    }
}

check miswired_extraction_refused {
    set miswired [devices::lines [list [file join $cases extracted_miswired.sp]]]
    fails {devices::map $miswired $schematic} {xmain.xtail .* is not in the simulated ota_core}
}

check missing_file_refused {
    fails {devices::lines [list [file join $cases absent.sp]]} {cannot read}
}

# the include is written at run time, since its folder must be named in capitals
check include_keeps_the_case_of_its_path {
    set scratch [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join [file normalize $scratch] Devices_[pid]]
    file mkdir $folder
    file copy -force [file join $cases schematic.sp] [file join $folder Core.sp]
    try {
        set channel [open [file join $folder top.sp] w]
        puts $channel ".INCLUDE [file join $folder Core.sp]"
        close $channel
        set lines [devices::lines [list [file join $folder top.sp]]]
    } finally {
        file delete -force $folder
    }
    if {$lines ne $schematic} {
        error "the included netlist read [llength $lines] lines against [llength $schematic]"
    }
}

summary test_devices
