# Hold-phase network for the .noise and .ac benches
#
# xp, xn and the boosted S2 gates float in hold, so an operating point cannot
# place them. We run a transient into the hold phase, read those nodes in slots
# 16 to 18 and tie each at its level through a noiseless 1 Gohm resistor. The
# benches print how far each node moved during the read and how far the tied
# operating point lands from the transient; rows hold them to 1 mV and 2 mV.

source [file join [file dirname [file normalize [info script]]] settle.tcl]
source [file join [file dirname [file normalize [info script]]] loopgain.tcl]
source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval hold {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable boltzmann 1.380649e-23

    # tie resistance; make ties repeats hold_noise with 10 Gohm to show it does not matter
    variable tie_ohms [expr {[info exists ::env(HOLD_TIE_OHMS)] ? $::env(HOLD_TIE_OHMS) : 1e9}]

    # differential input held by the source, in V; the model's loop gain is
    # taken at full scale
    variable input 0

    # slot timing of the transient, in ns
    variable slot 2.5
    variable p2_rise 25.0
    variable read_from [expr {25.0 + 6 * 2.5}]
    variable read_to [expr {25.0 + 9 * 2.5}]

    # floating in hold, and at the sampling instant (slot 8, S3 open and S1 still on)
    variable tied {xp xn xth.xs2p.gate xth.xs2n.gate}
    variable sampling_tied {xp xn xth.xs1p.gate xth.xs1n.gate xth.xs4.gate}
    variable sampling_from 21.0
    variable sampling_to 22.4
    variable checked {outp outn xth.tpp xth.tpn}
}

# Subcircuits of the netlist that signoff gives
proc hold::netlist_subckts {} {
    variable subckts
    if {![info exists subckts]} {
        set subckts [devices::subckts [devices::lines [list [hold::setting SIGNOFF_NETLIST]]]]
    }
    return $subckts
}

# A node inside track_hold's blocks as the simulated netlist names it, from
# the schematic track_hold where the netlist has none
proc hold::simulated {node} {
    variable root
    if {![regexp {^xth\.(.+)$} $node -> inner]} {
        return $node
    }
    set subckts [hold::netlist_subckts]
    if {![dict exists $subckts track_hold]} {
        set subckts [dict merge $subckts [devices::subckts [devices::lines [list [file join $root circuits track_hold.sp]]]]]
    }
    return "xth.[devices::net $subckts track_hold $inner]"
}

proc hold::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; the bench runs under signoff"
    }
    return $env($name)
}

# kT/C noise frozen on xp and xn, referred to the differential output: 2kT(Cs + Cp)/Cs^2
proc hold::sampled_noise {cs cp temp_c} {
    variable boltzmann
    if {$cs <= 0 || $cp < 0} {
        error "capacitances must be positive: Cs $cs, Cp $cp"
    }
    expr {sqrt(2 * $boltzmann * ($temp_c + 273.15) * ($cs + $cp) / ($cs * $cs))}
}

# Run ngspice on a deck; any error line, a measure that failed, or an operating
# point that fell back to a transient fails the bench.
proc hold::ngspice {deck {fallback_allowed 0}} {
    # stderr apart, so an error line never lands inside a printed value
    set log [file rootname $deck].log
    set errors [file rootname $deck].err
    if {[catch {exec ngspice -b $deck > $log 2> $errors}]} {
        # ngspice exits non-zero on some warnings too, so the logs decide below
    }
    if {![file exists $log] || ![file exists $errors]} {
        error "ngspice left no log for $deck"
    }
    set text {}
    foreach path [list $errors $log] {
        set channel [open $path]
        append text [read $channel] "\n"
        close $channel
    }
    hold::judge_log $text $deck $fallback_allowed
    return $text
}

# A refused operating point raises its own error code, HOLD OP_REFUSED, so
# that a bench can leave out the figures that rest on it and print the rest.
# Every other fault of the run is a plain error.
proc hold::judge_log {text deck fallback_allowed} {
    set log [file rootname $deck].log
    set patterns {
        {(?n)^\s*(Error|ERROR|Fatal)\y}
        {Timestep too small}
        {simulation\(s\) aborted}
        {(?i)measure\s+\S+\s+.*failed}
        {(?i)no such (vector|command)}
        {Unable to open}
    }
    foreach pattern $patterns {
        if {[regexp $pattern $text match]} {
            error "ngspice run of [file tail $deck] failed: '$match' (see $log)"
        }
    }
    if {!$fallback_allowed && [hold::fell_back $text]} {
        throw {HOLD OP_REFUSED} \
            "the operating point of [file tail $deck] came from ngspice's transient fallback (see $log)"
    }
}

# an operating point reached only through ngspice's transient fallback
proc hold::fell_back {text} {
    regexp -nocase {transient op} $text
}

# figures printed as 'name = value' in a log
proc hold::values {text names} {
    set found {}
    foreach name $names {
        if {![regexp -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $text -> value]
                || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "no value of $name in the ngspice log"
        }
        dict set found $name $value
    }
    return $found
}

# Circuit text shared by every hold deck: supplies, the bench reference
# current, the source about the IP's vcm, the next-stage loads and the core.
proc hold::circuit {phases} {
    variable root
    variable input
    set text {}
    append text ".include [hold::setting SIGNOFF_HEADER]\n"
    append text ".include [hold::setting SIGNOFF_NETLIST]\n"
    append text ".include $root/circuits/frontend.sp\n"
    if {![dict exists [hold::netlist_subckts] track_hold]} {
        append text ".include $root/circuits/track_hold.sp\n"
    }
    append text [subst -nobackslashes -novariables {
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
rref vref iref 10meg

ecm vcm_buf 0 vcm 0 1
vsp src_p vcm_buf dc [expr {$input / 2}]
vsn src_n vcm_buf dc [expr {-$input / 2}]
rsp src_p vinp 50
rsn src_n vinn 50

xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u
}]
    append text $phases
    return $text
}

# phase sources: track until 20 ns, sampling at p1e falling, hold from 25 ns
proc hold::transient_phases {} {
    set text "\n"
    foreach {name falls} {p1e 20n p1 22.5n p1r 25n} {
        append text "v${name}s ${name}s 0 pwl(0 {vdd} $falls {vdd} [expr {[string trimright $falls n] + 0.05}]n 0)\n"
        append text "r${name} ${name}s $name 50\n"
        append text "v${name}bs ${name}bs 0 pwl(0 0 $falls 0 [expr {[string trimright $falls n] + 0.05}]n {vdd})\n"
        append text "r${name}b ${name}bs ${name}_b 50\n"
    }
    append text "vp2s p2s 0 pwl(0 0 25n 0 25.05n {vdd})\nrp2 p2s p2 50\n"
    append text "vp2bs p2bs 0 pwl(0 {vdd} 25n {vdd} 25.05n 0)\nrp2b p2bs p2_b 50\n"
    return $text
}

# The hold network in transient phases with a differential input of level
# volts, held from 25 ns
proc hold::step_circuit {level} {
    set circuit [hold::circuit [hold::transient_phases]]
    foreach {source value} [list vsp [expr {$level / 2.0}] vsn [expr {-$level / 2.0}]] {
        if {![regsub "(?n)^$source (\\S+ \\S+) dc 0\$" $circuit "$source \\1 dc $value" circuit]} {
            error "hold: the hold network has no source $source"
        }
    }
    return $circuit
}

proc hold::static_phases {} {
    set text "\n"
    foreach name {p1 p1e p1r} {
        append text "v$name $name 0 dc 0\nv${name}b ${name}_b 0 dc {vdd}\n"
    }
    append text "vp2 p2 0 dc {vdd}\nvp2b p2_b 0 dc 0\n"
    return $text
}

# slot 8: S1 and S4 on, S3 open, S2 open
proc hold::sampling_phases {} {
    set text "\n"
    foreach {name level} {p1 1 p1e 0 p1r 1 p2 0} {
        set high [expr {$level ? "{vdd}" : "0"}]
        set low [expr {$level ? "0" : "{vdd}"}]
        append text "v$name $name 0 dc $high\nv${name}b ${name}_b 0 dc $low\n"
    }
    return $text
}

proc hold::core_instance {inn inp} {
    return "xth vinp vinn outp outn vcm iref p1 p1_b p1e p1e_b p1r p1r_b p2 p2_b xp xn $inn $inp vdd 0 track_hold\n"
}

# S1 and S4 are on at the first operating point, and their boosted gates float
# there too, so they start from their levels in track
proc hold::track_ic {} {
    set text ".ic"
    foreach node {xth.xs1p.gate xth.xs1n.gate xth.xs4.gate} {
        append text " v([hold::simulated $node])={vdd+vdd/2}"
    }
    append text "\n"
    return $text
}

# Transient into the hold phase. Each window is {nodes from to} in ns; returns
# for each window the levels of its nodes averaged over it and the state of
# every node at its end, and prints the largest swing of any node within its
# window.
proc hold::levels {folder windows} {
    set deck [file join $folder hold_tran.sp]
    set stop 0
    foreach window $windows {
        set stop [expr {max($stop, [lindex $window 2])}]
    }
    set channel [open $deck w]
    puts $channel "* hold-phase transient"
    puts $channel [hold::circuit [hold::transient_phases]]
    puts $channel [hold::core_instance xp xn]
    puts $channel [hold::track_ic]
    puts $channel ".options interp klu"
    puts $channel ".tran 50p ${stop}n"
    puts $channel ".control"
    puts $channel "run"
    puts $channel "set wr_singlescale\nset wr_vecnames"
    puts $channel "wrdata [file join $folder state.dat] all"
    set index 0
    foreach window $windows {
        lassign $window nodes from to
        foreach node $nodes {
            puts $channel "meas tran level$index avg v($node) from=${from}n to=${to}n"
            puts $channel "meas tran swing$index pp v($node) from=${from}n to=${to}n"
            incr index
        }
    }
    puts $channel ".endc\n.end"
    close $channel

    set text [hold::ngspice $deck]
    set states [hold::state [file join $folder state.dat] [lmap window $windows {expr {[lindex $window 2] * 1e-9}}]]
    set result {}
    set drift 0.0
    set index 0
    foreach window $windows state $states {
        lassign $window nodes from to
        set levels {}
        foreach node $nodes {
            set found [hold::values $text [list level$index swing$index]]
            set drift [expr {max($drift, [dict get $found swing$index])}]
            dict set levels $node [dict get $found level$index]
            incr index
        }
        lappend result [list $levels $state]
    }
    puts [format "tie_drift_mv = %.4f" [expr {1e3 * $drift}]]
    return $result
}

# Node voltages of the transient at the rows nearest the given times, in one
# pass over ngspice's wrdata of every vector; device-internal nodes and currents
# carry a '#'. Returns a dict of node voltages for each time.
proc hold::state {path times} {
    set channel [open $path]
    gets $channel header
    set names [regexp -all -inline {\S+} $header]
    set best [lrepeat [llength $times] {}]
    set distance [lrepeat [llength $times] Inf]
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            close $channel
            error "state record $path: a row has [llength $fields] fields, the header [llength $names]"
        }
        set index 0
        foreach time $times {
            set d [expr {abs([lindex $fields 0] - $time)}]
            if {$d < [lindex $distance $index]} {
                lset distance $index $d
                lset best $index $fields
            }
            incr index
        }
    }
    close $channel

    set states {}
    foreach time $times d $distance row $best {
        if {$d > 1e-10} {
            error "state record $path has no row near $time"
        }
        set state {}
        foreach name [lrange $names 1 end] value [lrange $row 1 end] {
            if {[string first # $name] < 0 && $name ne "time"} {
                dict set state $name $value
            }
        }
        lappend states $state
    }
    return $states
}

# Deck text of the tied hold network, started from the transient's state,
# ready for an analysis in its control block
proc hold::tied_circuit {window nodes phases inn inp {sources {}}} {
    lassign $window levels state
    if {$sources eq {}} {
        set sources $levels
    }
    set text [hold::circuit $phases]
    # the tied network needs far more Newton steps than the default 100 to
    # reach its operating point directly, without gmin or source stepping
    # (500 served at tt, ff_cold needed 5000, and 10 Gohm ties 20000)
    append text ".options itl1=20000\n"
    append text [hold::core_instance $inn $inp]
    set index 0
    foreach node $nodes {
        append text "rtie$index $node tie$index $hold::tie_ohms noisy=0\n"
        append text "vtie$index tie$index 0 dc [dict get $sources $node]\n"
        incr index
    }
    dict for {node value} $state {
        append text ".nodeset v($node)=$value\n"
    }
    # a probe between xp, xn and the OTA inputs makes two nodes the transient never had
    foreach {pin sampler} [list $inn xp $inp xn] {
        if {$pin ne $sampler} {
            append text ".nodeset v($pin)=[dict get $state $sampler]\n"
        }
    }
    return $text
}

# Leakage through the 1 Gohm ties (some 100 pA from an open S3, and gate
# leakage of the input pair that grows with its bias) would move a tied node by
# 0.1 V or more. So the network is first solved with every tied node held at
# its transient level through a 1 ohm tie, and the current each node then
# leaks into its tie sets that tie's source, target - I x R. In hold the OTA
# runs open loop at DC with up to 86 dB of gain, so while these currents are
# read, the outputs are also held apart by their transient difference through
# a floating 1 ohm tie (their common mode stays with the CMFB), and the pair's
# difference is moved until that tie carries no current. A 1 mV step of the
# pair then gives how closely its common mode follows its sources.
#
# Released to 1 Gohm, the network is far harder for the solver. xp and xn
# settle only to its tolerance of some 30 uV, which the open-loop OTA turns
# into tens of mV at the outputs, and near the wanted point Newton often gives
# up and falls back to gmin stepping or a transient op that lands elsewhere.
# Where it lands can also move by tens of mV for a source change of well under
# a microvolt at ff_cold. So the sources are finished in passes, each a fresh
# deck with the analysis deck's own netlist, and the analysis deck then repeats
# exactly the op of the best pass. A pass whose op came from a transient op is
# never taken. Returns the sources.
proc hold::correct_ties {folder name window tied circuit} {
    lassign $window levels
    set pair [expr {"xp" in $tied && "xn" in $tied && [dict exists $levels outp] && [dict exists $levels outn]}]
    lassign [hold::held_ties $folder $name $levels $tied $circuit $pair] sources follow
    if {!$pair} {
        return $sources
    }
    return [hold::released_ties $folder $name $levels $tied $circuit $sources $follow]
}

# Sources from the network with its tied nodes held through 1 ohm, and how far
# the pair's common mode must move its sources to move by 1 V
proc hold::held_ties {folder name levels tied circuit pair} {
    set deck [file join $folder ${name}_ties.sp]
    set channel [open $deck w]
    puts $channel "* $name: tie sources against leakage"
    puts $channel $circuit
    if {$pair} {
        puts $channel "rtie_out outp tie_out 1"
        puts $channel "vtie_out tie_out outn dc [expr {[dict get $levels outp] - [dict get $levels outn]}]"
    }
    puts $channel ".control"
    set ip [lsearch -exact $tied xp]
    set in [lsearch -exact $tied xn]

    # Vectors are made before the first op, so that each op's new plot keeps
    # them. alter takes a vector by name because $&vector would round it to
    # six digits, a microvolt on these sources.
    set index 0
    foreach node $tied {
        puts $channel "let target$index = [dict get $levels $node]"
        puts $channel "let held$index = target$index\nlet current$index = 0\nlet source$index = 0"
        puts $channel "alter rtie$index = 1"
        puts $channel "alter vtie$index dc = held$index"
        incr index
    }
    puts $channel "let out_current = 0\nlet slope = 0\nlet shift = 0\nlet probe = 1e-6\nlet follow = 1"
    puts $channel "op"

    # pair difference that leaves no current in the output tie
    if {$pair} {
        puts $channel "let out_current = i(vtie_out)"
        puts $channel "let held$ip = target$ip + probe / 2\nlet held$in = target$in - probe / 2"
        puts $channel "alter vtie$ip dc = held$ip\nalter vtie$in dc = held$in"
        puts $channel "op"
        puts $channel "let slope = (i(vtie_out) - out_current) / probe"
        puts $channel "if abs(slope) > 1e-6\n  let shift = -out_current / slope\nend"
        # With S4 on at sampling the outputs do not follow the pair, so the
        # shift is bounded to keep xp and xn near their levels there
        puts $channel "if shift > 2e-5\n  let shift = 2e-5\nend"
        puts $channel "if shift < -2e-5\n  let shift = -2e-5\nend"
        puts $channel "let held$ip = target$ip + shift / 2\nlet held$in = target$in - shift / 2"
        puts $channel "alter vtie$ip dc = held$ip\nalter vtie$in dc = held$in"
        puts $channel "op"
        puts $channel "let out_current = i(vtie_out)"
    }

    # leakage at the held levels, then the pair 1 mV up for how closely it follows its sources
    set index 0
    foreach node $tied {
        puts $channel "let current$index = i(vtie$index)"
        puts $channel "let source$index = held$index - current$index * $hold::tie_ohms"
        puts $channel "print source$index"
        incr index
    }
    if {$pair} {
        puts $channel "let held$ip = held$ip + 1e-3\nlet held$in = held$in + 1e-3"
        puts $channel "alter vtie$ip dc = held$ip\nalter vtie$in dc = held$in"
        puts $channel "op"
        puts $channel "let follow = 1 - $hold::tie_ohms * (i(vtie$ip) + i(vtie$in) - current$ip - current$in) / 2e-3"
        puts $channel "print follow shift out_current"
    }
    puts $channel ".endc\n.end"
    close $channel

    set text [hold::ngspice $deck 1]
    set sources {}
    set index 0
    foreach node $tied {
        dict set sources $node [format %.10e [dict get [hold::values $text [list source$index]] source$index]]
        incr index
    }
    set follow 1.0
    if {$pair} {
        set follow [expr {min(1000.0, max(0.5, [dict get [hold::values $text follow] follow]))}]
    }
    return [list $sources $follow]
}

# Circuit text with each tie's source line set from a dict of sources
proc hold::with_sources {circuit tied sources} {
    set index 0
    foreach node $tied {
        set line "vtie$index tie$index 0 dc [dict get $sources $node]"
        if {![regsub -line "^vtie$index tie$index 0 dc \\S+\$" $circuit $line circuit]} {
            error "no source line for tie $index ($node)"
        }
        incr index
    }
    return $circuit
}

# Next difference of the pair's sources from the passes so far. Each record is
# {difference error} of a pass that converged, the error being the outputs'
# difference against the transient's; failed lists the differences whose op
# fell back to a transient op. The outputs fall as the difference rises.
proc hold::next_difference {records failed} {
    if {![llength $records]} {
        return [expr {[lindex $failed end] + 5e-7}]
    }
    set by_error [lsort -real -index 1 $records]
    set below {}
    set above {}
    foreach record $by_error {
        if {[lindex $record 1] < 0} {
            set below $record
        } elseif {$above eq {}} {
            set above $record
        }
    }

    # bracketed: interpolate between the nearest pass on either side
    if {$below ne {} && $above ne {}} {
        lassign $below low low_error
        lassign $above high high_error
        set best [expr {abs($low_error) < abs($high_error) ? $low : $high}]
        set next [expr {$low - $low_error * ($high - $low) / ($high_error - $low_error)}]
        return [hold::short_of_failures $best $next $failed]
    }

    # one side only: secant through the two closest, or a gain of 2e4 from one
    set by_size [lsort -command {apply {{a b} {
        expr {abs([lindex $a 1]) < abs([lindex $b 1]) ? -1 : abs([lindex $a 1]) > abs([lindex $b 1])}
    }}} $records]
    lassign [lindex $by_size 0] best best_error
    set slope -2e4
    if {[llength $by_size] > 1} {
        lassign [lindex $by_size 1] other other_error
        if {abs($best - $other) > 1e-12} {
            set slope [expr {($best_error - $other_error) / ($best - $other)}]
        }
    }
    set slope [expr {min(-100.0, max(-1e6, $slope))}]
    set step [expr {min(1e-4, max(-1e-4, -$best_error / $slope))}]
    return [hold::short_of_failures $best [expr {$best + $step}] $failed]
}

# A step from the best pass that would reach a failed difference, or come
# within a tenth of the way to it, stops halfway to it instead
proc hold::short_of_failures {best next failed} {
    set nearest [list apply {{best a b} {
        expr {abs($a - $best) < abs($b - $best) ? -1 : abs($a - $best) > abs($b - $best)}
    }} $best]
    foreach difference [lsort -command $nearest $failed] {
        if {$difference != $best && ($next - $best) / ($difference - $best) >= 0.9} {
            set next [expr {($best + $difference) / 2}]
        }
    }
    return $next
}

# Passes on the released network: each runs the analysis deck's netlist with
# the sources so far, and the pair's difference is moved by what its op shows
# until every node lies within 1 mV of the transient. Where no op converges
# near the transient, xp and xn are offset together by 0.8 mV, which was
# enough to let it converge at tt and keeps them inside the row's 2 mV.
# Returns the sources of the best pass.
proc hold::released_ties {folder name levels tied circuit sources follow} {
    set nodes [dict keys $levels]
    set target_vod [expr {[dict get $levels outp] - [dict get $levels outn]}]
    set center [expr {([dict get $sources xp] + [dict get $sources xn]) / 2}]
    set start [expr {[dict get $sources xp] - [dict get $sources xn]}]
    set best $sources
    set best_worst Inf
    set pass 0
    foreach offset {0 0.8e-3} {
        set records {}
        set failed {}
        set difference $start
        for {set step 0} {$step < 6} {incr step} {
            set shifted [expr {$center + $offset * $follow}]
            dict set sources xp [format %.10e [expr {$shifted + $difference / 2}]]
            dict set sources xn [format %.10e [expr {$shifted - $difference / 2}]]
            set deck [file join $folder ${name}_pass[incr pass].sp]
            set channel [open $deck w]
            puts $channel "* $name: tie pass $pass"
            puts $channel [hold::with_sources $circuit $tied $sources]
            puts $channel ".control"
            puts -nonewline $channel [hold::op_lines $nodes]
            puts $channel ".endc\n.end"
            close $channel
            set text [hold::ngspice $deck 1]

            if {[hold::fell_back $text]} {
                lappend failed $difference
                if {![llength $records]} {
                    break
                }
            } else {
                set values [hold::op_values $text $nodes]
                set worst [tcl::mathfunc::max {*}[dict values [hold::tie_errors $values $levels]]]
                if {$worst < $best_worst} {
                    set best_worst $worst
                    set best $sources
                }
                if {$worst <= 1e-3} {
                    return $best
                }
                lappend records [list $difference \
                    [expr {[dict get $values outp] - [dict get $values outn] - $target_vod}]]
            }
            set difference [hold::next_difference $records $failed]
        }
    }
    return $best
}

# Control lines of the analysis deck: one operating point, printed for hold::check_ties
proc hold::op_lines {nodes} {
    set text "op\n"
    set index 0
    foreach node $nodes {
        append text "let opnode$index = v($node)\nprint opnode$index\n"
        incr index
    }
    return $text
}

# Operating-point voltages printed by hold::op_lines, by node
proc hold::op_values {text nodes} {
    set values {}
    set index 0
    foreach node $nodes {
        dict set values $node [dict get [hold::values $text [list opnode$index]] opnode$index]
        incr index
    }
    return $values
}

# Distance of each node from its transient level
proc hold::tie_errors {values levels} {
    set errors {}
    dict for {node value} $values {
        dict set errors $node [expr {abs($value - [dict get $levels $node])}]
    }
    return $errors
}

# Each tie's error against the transient, printed under a prefix; returns the worst
proc hold::check_ties {text levels nodes prefix} {
    set errors [hold::tie_errors [hold::op_values $text $nodes] $levels]
    dict for {node error} $errors {
        puts [format "%s_%s_mv = %.4f" $prefix [string map {. _} $node] [expr {1e3 * $error}]]
    }
    set worst [tcl::mathfunc::max 0.0 {*}[dict values $errors]]
    puts [format "%s_error_mv = %.4f" $prefix [expr {1e3 * $worst}]]
    return $worst
}

# Analysis deck of the tied hold network, with its tie sources set first, up to
# its operating point in the control block; extra holds the analysis's own
# sources. Returns the open channel.
proc hold::tied_deck {folder name title window tied phases inn inp nodes {extra {}}} {
    set sources [hold::correct_ties $folder $name $window $tied \
        "[hold::tied_circuit $window $tied $phases $inn $inp]$extra"]
    set channel [open [file join $folder $name.sp] w]
    puts $channel "* $title"
    puts $channel [hold::tied_circuit $window $tied $phases $inn $inp $sources]
    puts -nonewline $channel $extra
    puts $channel ".control"
    puts -nonewline $channel [hold::op_lines $nodes]
    return $channel
}

# Integrated differential output noise of the tied hold network, from 10 kHz,
# well above the ties' pole. Returns the total and its split by block.
# The OTA inputs join xp and xn through zero-volt sources, as in the loop
# deck. Joined directly, at ff_cold on the extracted track_hold the tied
# operating point settled 13 mV off the transient in common mode, where the
# loop deck's landed within 0.2 mV of the same levels.
proc hold::network_noise {folder window nodes owners {prefix tie}} {
    set channel [hold::tied_deck $folder hold_noise "hold-phase network noise" $window $hold::tied \
        [hold::static_phases] amp_inn amp_inp $nodes "vjoinp amp_inn xp dc 0\nvjoinn amp_inp xn dc 0\n"]
    puts $channel "alter @vsp\[acmag\] = 1"
    puts $channel "noise v(outp,outn) vsp dec 20 10k 100g 1"
    puts $channel "let network_noise = onoise_total"
    puts $channel "print network_noise"
    # every source's own total, for the split by block
    puts $channel "setplot noise2\nprint all"
    puts $channel ".endc\n.end"
    close $channel
    set text [hold::ngspice [file join $folder hold_noise.sp]]
    hold::check_ties $text [lindex $window 0] $nodes $prefix
    set network [dict get [hold::values $text network_noise] network_noise]
    return [list $network [hold::noise_split $text $network $owners]]
}

# Cs and the whole capacitance on xp at the sampling instant, from a current
# into xp and xn. Returns Cs and Cp.
proc hold::sampling_caps {folder window nodes} {
    set channel [hold::tied_deck $folder hold_sampling "capacitance on xp and xn at the sampling instant" \
        $window $hold::sampling_tied [hold::sampling_phases] xp xn $nodes \
        "ixp 0 xp dc 0 ac 0.5\nixn 0 xn dc 0 ac 0.5 180\n"]
    puts $channel "ac lin 1 1meg 1meg"
    puts $channel "let omega = 2 * pi * 1e6"
    puts $channel "let side = mag(v(xp) - v(xn)) / 2"
    puts $channel "let cap_total = 0.5 / (omega * side)"
    puts $channel "let cap_sample = mag(i(vsp)) / (omega * side)"
    puts $channel "print cap_total cap_sample"
    puts $channel ".endc\n.end"
    close $channel
    set text [hold::ngspice [file join $folder hold_sampling.sp]]
    hold::check_ties $text [lindex $window 0] $nodes sampling_tie
    set found [hold::values $text {cap_total cap_sample}]
    set cs [dict get $found cap_sample]
    return [list $cs [expr {[dict get $found cap_total] - $cs}]]
}

# Hold-loop gain at the OTA input, by a differential Tian probe between xp, xn
# and the OTA inputs (xp drives the OTA's inn, xn its inp). Returns the
# frequencies and the complex gains.
proc hold::loop_gain {folder window nodes {prefix tie}} {
    set probe "vtp amp_inn xp dc 0 ac 0.5\nvtn amp_inp xn dc 0 ac 0.5 180\nitp 0 amp_inn dc 0 ac 0\nitn 0 amp_inp dc 0 ac 0\n"
    set channel [hold::tied_deck $folder hold_loop "hold loop through a Tian probe" $window $hold::tied \
        [hold::static_phases] amp_inn amp_inp $nodes $probe]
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
    set text [hold::ngspice [file join $folder hold_loop.sp]]
    hold::check_ties $text [lindex $window 0] $nodes $prefix

    set first [settle::read_table [file join $folder probe1.dat] {frequency vdr vdi wr wi}]
    set second [settle::read_table [file join $folder probe2.dat] {frequency vdr vdi wr wi}]
    set gains [lmap vdr1 [dict get $first vdr] vdi1 [dict get $first vdi] wr1 [dict get $first wr] wi1 [dict get $first wi] \
        vdr2 [dict get $second vdr] vdi2 [dict get $second vdi] wr2 [dict get $second wr] wi2 [dict get $second wi] {
        loopgain::tian [list $vdr1 $vdi1] [list $wr1 $wi1] [list $vdr2 $vdi2] [list $wr2 $wi2]
    }]
    return [list [dict get $first frequency] $gains]
}

proc hold::workdir {} {
    set folder [hold::setting SIGNOFF_DIR]
    file mkdir $folder
    return $folder
}

# Groups of the hold network for the noise split, matched in order against the
# device path; everything outside track_hold (the source resistors, the load
# capacitors' own resistance) is the bench
namespace eval hold {
    variable noise_groups {
        main_input     {xth.xota.xmain.xin_*}
        main_tail      {xth.xota.xmain.xtail*}
        main_sinks     {xth.xota.xmain.xsink_*}
        main_cascodes  {xth.xota.xmain.xcas*}
        main_sources   {xth.xota.xmain.xsrc_*}
        output_caps    {xth.xota.xcout_*}
        booster_n      {xth.xota.xboost_n.*}
        booster_p      {xth.xota.xboost_p.*}
        cmfb           {xth.xota.xcmfb.*}
        core_wiring    {xth.xota.*}
        bias_gen       {xth.xbias.*}
        s2_switches    {xth.xs2p.* xth.xs2n.*}
        other_switches {xth.xs1p.* xth.xs1n.* xth.xs4.*}
        sampler        {xth.xsam.*}
        top_wiring     {xth.*}
        bench          {*}
    }
}

# Split of the integrated output noise by block, from the noise2 plot printed
# with 'print all' after a .noise run with one point per summary. Each noise
# source's total is an rms voltage, so a block is the root sum of squares of its
# sources. ngspice also prints a total for each device, which for OSDI devices
# is not a noise figure, so only the named sources are taken: PSP's idid, igig,
# flicker and the rest, the plain resistors' thermal and 1overf, and the OSDI
# resistors' terms, which carry a space. The split must add up to the total
# within 1 %.
proc hold::noise_group {path} {
    variable noise_groups
    foreach {group patterns} $noise_groups {
        foreach pattern $patterns {
            if {[string match $pattern $path]} {
                return $group
            }
        }
    }
}

# owners names an extracted core's numbered devices by their schematic paths
# (devices::owners); pieces with none, the dummies, fall to core_wiring.
proc hold::noise_split {text total {owners {}}} {
    variable noise_groups
    set sources {flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell thermal 1overf}
    set squares {}
    foreach {group patterns} $noise_groups {
        dict set squares $group 0.0
    }
    set count 0
    set sum 0.0
    foreach line [split $text \n] {
        if {![regexp {^onoise_total_(\S+?)(?:_([a-z0-9]+)| (.+?))\s*=\s*(\S+)\s*$} $line -> path source phrase value]} {
            continue
        }
        if {$source ne "" && $source ni $sources} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value < 0} {
            error "noise source $path has no valid value: '$value'"
        }
        # drop the device-kind prefix that ngspice puts on elements inside subcircuits
        regsub {^[a-z]\.} $path {} path
        # an extracted block's numbered device takes its schematic name, its
        # path below track_hold one level deep (xota.x12) or none (x12, once
        # track_hold itself is extracted)
        if {[regexp {^xth\.(.+)$} $path -> inner]} {
            set parts [split $inner .]
            foreach depth {1 2} {
                set name [join [lrange $parts 0 [expr {$depth - 1}]] .]
                if {$depth < [llength $parts] && [dict exists $owners $name]} {
                    set path "xth.[dict get $owners $name].[join [lrange $parts $depth end] .]"
                    break
                }
            }
        }
        set group [hold::noise_group $path]
        dict set squares $group [expr {[dict get $squares $group] + $value * $value}]
        set sum [expr {$sum + $value * $value}]
        incr count
    }
    if {$count == 0} {
        error "no noise sources in the ngspice log"
    }
    if {abs(sqrt($sum) - $total) > 0.01 * $total} {
        error [format "noise split adds up to %.4g V against a total of %.4g V" [expr {sqrt($sum)}] $total]
    }
    set split {}
    dict for {group square} $squares {
        dict set split $group [expr {sqrt($square)}]
    }
    return $split
}

# Under signoff the floating nodes take the simulated netlist's names
if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
    foreach list {tied sampling_tied checked} {
        set hold::$list [lmap node [set hold::$list] {hold::simulated $node}]
    }
}
