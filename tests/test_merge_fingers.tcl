#!/usr/bin/env tclsh
# Tests of scripts/merge_fingers.tcl on small extracted cases (tests/cases/devices)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join [file dirname [file normalize [info script]]] harness.tcl]

set cases [file join $root tests cases devices]
set script [file join $root scripts merge_fingers.tcl]
set work [file join $root build tests merge_fingers]
file mkdir $work

proc merge {name {options {}}} {
    global cases script work
    set out [file join $work $name]
    exec tclsh $script {*}$options [file join $cases $name] $out
    set channel [open $out]
    set text [read $channel]
    close $channel
    return $text
}

check fingers_become_one_device {
    set text [merge fingers.sp]
    if {![regexp -line {^X0 d g s b sg13_lv_nmos w=6u l=0.15u ng=3 ad=3p as=6p pd=12u ps=18u pre_layout=0$} $text]} {
        error "merged line not as expected:\n$text"
    }
}

check other_gate_and_other_lines_kept {
    set text [merge fingers.sp]
    foreach pattern {{^X3 d g2 s b sg13_lv_nmos w=2u l=0.15u ng=1 } {^X4 d s cap_cmim l=5u w=5u$} {^C0 d b 3f$}} {
        if {![regexp -line $pattern $text]} {
            error "no line like '$pattern' in:\n$text"
        }
    }
    if {[regexp -line {^X[12] } $text]} {
        error "a merged finger is left:\n$text"
    }
}

check small_coupling_moved_to_ground {
    set text [merge fingers.sp]
    foreach pattern {{^C1 d vss 0.5f$} {^C1_g g vss 0.5f$}} {
        if {![regexp -line $pattern $text]} {
            error "no line like '$pattern' in:\n$text"
        }
    }
    if {[regexp -line {^C1 d g } $text]} {
        error "the 0.5 fF coupling is left between its nets"
    }
}

check kept_net_coupling_stays {
    set text [merge fingers.sp {-keep p1,G}]
    if {![regexp -line {^C1 d g 0.5f$} $text]} {
        error "the 0.5 fF coupling to a kept net is not left between its nets:\n$text"
    }
    if {[regexp -line {^C1_g } $text]} {
        error "a kept coupling was also moved to ground"
    }
}

check garbled_parameter_refused {
    fails {merge fingers_garbled.sp} {cannot read 'bogus'}
}

check missing_file_refused {
    fails {merge absent.sp} {cannot read}
}

summary test_merge_fingers
