# Hold-phase network for the .noise and .ac benches
#
# xp, xn and the boosted S2 gates float in hold, so an operating point cannot
# place them. We run a transient into the hold phase, read those nodes in slots
# 16 to 18 and tie each at its level through a noiseless 1 Gohm resistor. The
# benches print how far each node moved during the read and how far the tied
# operating point lands from the transient; rows hold them to 1 mV and 2 mV.

source [file join [file dirname [file normalize [info script]]] settle.tcl]
source [file join [file dirname [file normalize [info script]]] loopgain.tcl]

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
    set patterns {
        {(?n)^\s*(Error|ERROR|Fatal)\y}
        {Timestep too small}
        {simulation\(s\) aborted}
        {(?i)measure\s+\S+\s+.*failed}
        {(?i)no such (vector|command)}
        {Unable to open}
    }
    if {!$fallback_allowed} {
        lappend patterns {(?i)transient op}
    }
    foreach pattern $patterns {
        if {[regexp $pattern $text match]} {
            error "ngspice run of [file tail $deck] failed: '$match' (see $log)"
        }
    }
    return $text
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
    set text ".ic v(xth.xs1p.gate)={vdd+vdd/2} v(xth.xs1n.gate)={vdd+vdd/2} v(xth.xs4.gate)={vdd+vdd/2}\n"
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
    puts $channel ".options interp"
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
# leaks into its tie sets that tie's source, target - I x R. The operating
# point with the real ties is then the same one, whatever the nodes' coupling
# (a plain correction by each node's error stalled at 96 mV at ff_cold, where
# the S2 gates follow their sources by far less than one). A few passes that
# move each source by its node's error follow, for the solver's tolerance.
# These steps may fall back to a transient op; the analysis deck that uses
# the sources may not. Returns the sources.
proc hold::correct_ties {folder name window tied circuit} {
    lassign $window levels
    set deck [file join $folder ${name}_ties.sp]
    set channel [open $deck w]
    puts $channel "* $name: tie sources against leakage"
    puts $channel $circuit
    puts $channel ".control"
    # vectors are made before the first op, so that each op's new plot keeps them
    set index 0
    foreach node $tied {
        puts $channel "let target$index = [dict get $levels $node]\nlet source$index = target$index"
        puts $channel "alter rtie$index = 1"
        incr index
    }
    # In hold the OTA runs open loop at DC, so its outputs follow xp - xn with
    # the full gain and a microvolt there moves them by tens of mV. The pair is
    # therefore set by the outputs' differential error, with a secant slope that
    # starts at -2e4, and by its own common-mode error.
    set pair [expr {"xp" in $tied && "xn" in $tied && [dict exists $levels outp] && [dict exists $levels outn]}]
    if {$pair} {
        set ip [lsearch -exact $tied xp]
        set in [lsearch -exact $tied xn]
        puts $channel "let target_vod = [dict get $levels outp] - [dict get $levels outn]"
        puts $channel "let slope = -2e4\nlet last_error = 0\nlet last_difference = 0\nlet first = 1"
        puts $channel "let error = 0\nlet difference = 0\nlet common = 0\nlet step = 0"
    }
    # with the pair, the other tied nodes stay held through 1 ohm while the
    # pair is set, and take their sources from their currents at the end
    puts $channel "op"
    set index 0
    foreach node $tied {
        if {!$pair || $index == $ip || $index == $in} {
            puts $channel "let source$index = target$index - i(vtie$index) * $hold::tie_ohms"
            puts $channel "alter rtie$index = $hold::tie_ohms"
            puts $channel "alter vtie$index dc = \$&source$index"
        }
        incr index
    }
    puts $channel "repeat 8\nop"
    if {!$pair} {
        set index 0
        foreach node $tied {
            puts $channel "let source$index = source$index - (v($node) - target$index)"
            puts $channel "alter vtie$index dc = \$&source$index"
            incr index
        }
    }
    if {$pair} {
        puts $channel "let error = v(outp) - v(outn) - target_vod"
        puts $channel "let difference = source$ip - source$in"
        puts $channel "if first = 0"
        puts $channel "  if abs(difference - last_difference) > 1e-12"
        puts $channel "    let slope = (error - last_error) / (difference - last_difference)"
        puts $channel "  end"
        puts $channel "  if slope > -100\n    let slope = -100\n  end"
        puts $channel "  if slope < -1e6\n    let slope = -1e6\n  end"
        puts $channel "end"
        puts $channel "let last_error = error\nlet last_difference = difference"
        puts $channel "let step = -error / slope"
        puts $channel "if step > 1e-3\n  let step = 1e-3\nend"
        puts $channel "if step < -1e-3\n  let step = -1e-3\nend"
        puts $channel "let common = (v(xp) + v(xn) - target$ip - target$in) / 2"
        puts $channel "let source$ip = source$ip - common + step / 2"
        puts $channel "let source$in = source$in - common - step / 2"
        puts $channel "alter vtie$ip dc = \$&source$ip"
        puts $channel "alter vtie$in dc = \$&source$in"
        puts $channel "let first = 0"
    }
    puts $channel "end"
    if {$pair} {
        puts $channel "op"
        set index 0
        foreach node $tied {
            if {$index != $ip && $index != $in} {
                puts $channel "let source$index = target$index - i(vtie$index) * $hold::tie_ohms"
            }
            incr index
        }
    }
    set index 0
    foreach node $tied {
        puts $channel "print source$index"
        incr index
    }
    puts $channel ".endc\n.end"
    close $channel

    set text [hold::ngspice $deck 1]
    set sources {}
    set index 0
    foreach node $tied {
        dict set sources $node [dict get [hold::values $text [list source$index]] source$index]
        incr index
    }
    return $sources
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

# Each tie's error against the transient, printed under a prefix; returns the worst
proc hold::check_ties {text levels nodes prefix} {
    set worst 0.0
    set index 0
    foreach node $nodes {
        set value [dict get [hold::values $text [list opnode$index]] opnode$index]
        set error [expr {abs($value - [dict get $levels $node])}]
        puts [format "%s_%s_mv = %.4f" $prefix [string map {. _} $node] [expr {1e3 * $error}]]
        set worst [expr {max($worst, $error)}]
        incr index
    }
    puts [format "%s_error_mv = %.4f" $prefix [expr {1e3 * $worst}]]
    return $worst
}

# Integrated differential output noise of the tied hold network, from 10 kHz,
# well above the ties' pole. Returns the total and its split by block.
proc hold::network_noise {folder window nodes owners} {
    set deck [file join $folder hold_noise.sp]
    set channel [open $deck w]
    puts $channel "* hold-phase network noise"
    set sources [hold::correct_ties $folder hold_noise $window $hold::tied \
        [hold::tied_circuit $window $hold::tied [hold::static_phases] xp xn]]
    puts $channel [hold::tied_circuit $window $hold::tied [hold::static_phases] xp xn $sources]
    puts $channel ".control"
    puts -nonewline $channel [hold::op_lines $nodes]
    puts $channel "alter @vsp\[acmag\] = 1"
    puts $channel "noise v(outp,outn) vsp dec 20 10k 100g 1"
    puts $channel "let network_noise = onoise_total"
    puts $channel "print network_noise"
    # every source's own total, for the split by block
    puts $channel "setplot noise2\nprint all"
    puts $channel ".endc\n.end"
    close $channel
    set text [hold::ngspice $deck]
    hold::check_ties $text [lindex $window 0] $nodes tie
    set network [dict get [hold::values $text network_noise] network_noise]
    return [list $network [hold::noise_split $text $network $owners]]
}

# Cs and the whole capacitance on xp at the sampling instant, from a current
# into xp and xn. Returns Cs and Cp.
proc hold::sampling_caps {folder window nodes} {
    set deck [file join $folder hold_sampling.sp]
    set channel [open $deck w]
    puts $channel "* capacitance on xp and xn at the sampling instant"
    set sources [hold::correct_ties $folder hold_sampling $window $hold::sampling_tied \
        [hold::tied_circuit $window $hold::sampling_tied [hold::sampling_phases] xp xn]]
    puts $channel [hold::tied_circuit $window $hold::sampling_tied [hold::sampling_phases] xp xn $sources]
    puts $channel "ixp 0 xp dc 0 ac 0.5"
    puts $channel "ixn 0 xn dc 0 ac 0.5 180"
    puts $channel ".control"
    puts -nonewline $channel [hold::op_lines $nodes]
    puts $channel "ac lin 1 1meg 1meg"
    puts $channel "let omega = 2 * pi * 1e6"
    puts $channel "let side = mag(v(xp) - v(xn)) / 2"
    puts $channel "let cap_total = 0.5 / (omega * side)"
    puts $channel "let cap_sample = mag(i(vsp)) / (omega * side)"
    puts $channel "print cap_total cap_sample"
    puts $channel ".endc\n.end"
    close $channel
    set text [hold::ngspice $deck]
    hold::check_ties $text [lindex $window 0] $nodes sampling_tie
    set found [hold::values $text {cap_total cap_sample}]
    set cs [dict get $found cap_sample]
    return [list $cs [expr {[dict get $found cap_total] - $cs}]]
}

# Hold-loop gain at the OTA input, by a differential Tian probe between xp, xn
# and the OTA inputs (xp drives the OTA's inn, xn its inp). Returns the
# frequencies and the complex gains.
proc hold::loop_gain {folder window nodes} {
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
        # an extracted core's numbered device takes its schematic name
        if {[regexp {^(xth\.xota)\.([^.]+)\.(.+)$} $path -> core name rest] && [dict exists $owners $name]} {
            set path "$core.[dict get $owners $name].$rest"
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
