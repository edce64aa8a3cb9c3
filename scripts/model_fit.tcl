# Parameters of the front-end model from block runs, and the model's own runs

source [file join [file dirname [file normalize [info script]]] settle.tcl]
source [file join [file dirname [file normalize [info script]]] loopgain.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1)}]

    # 0.05 % settling band, as in the frontend bench
    variable band_share 5e-4

    # a doublet is taken from the loop gain once |T| f departs from the
    # single-pole line by more than this share below the crossover
    variable doublet_threshold 0.02
}

# Loop gain T(f) of the hold network to the model's loop: the closed-loop pole
# at the crossover, a non-dominant pole that gives the same phase margin, and a
# doublet from the departure of |T| f from its value at the crossover. A pole
# at wp and a zero at wz below the crossover wu leave a slow component of
# (wz - wp) / wu of the step with the time constant 1 / wz.
proc model::loop_parameters {frequencies gains} {
    variable pi
    variable doublet_threshold
    lassign [loopgain::phase_margin $frequencies $gains] margin crossover
    set omega [expr {2 * $pi * $crossover}]
    if {$margin >= 90} {
        set tau_nd 1e-13
    } elseif {$margin <= 0} {
        error [format "hold loop has a phase margin of %.1f degrees, no model applies" $margin]
    } else {
        set tau_nd [expr {tan((90 - $margin) * $pi / 180) / $omega}]
    }

    # dominant pole: where the phase has fallen through -45 degrees
    set dominant {}
    foreach f $frequencies phase [loopgain::phases $gains] {
        if {$phase < -45} {
            set dominant $f
            break
        }
    }
    if {$dominant eq {}} {
        error "loop gain phase never falls by 45 degrees, so the record has no dominant pole"
    }

    # |T| f against the crossover, with the non-dominant pole taken out
    set shape {}
    foreach f $frequencies t $gains {
        set m [expr {[loopgain::magnitude $t] * $f / $crossover
            * sqrt(1 + pow(2 * $pi * $f * $tau_nd, 2)) / sqrt(1 + pow($omega * $tau_nd, 2))}]
        lappend shape $f $m
    }
    set low_frequency [expr {30 * $dominant}]
    set share 0.0
    set tau_doublet 1e-9
    if {$low_frequency < $crossover / 10} {
        set low {}
        foreach {f m} $shape {
            if {$f >= $low_frequency} {
                set low $m
                break
            }
        }
        if {abs($low - 1) > $doublet_threshold} {
            set half [expr {(1 + $low) / 2}]
            set middle {}
            set last_f {}
            set last_m {}
            foreach {f m} $shape {
                if {$f > $low_frequency && $f < $crossover && $last_m ne {}
                        && ($last_m - $half) * ($m - $half) <= 0} {
                    set middle [expr {$last_f * pow($f / $last_f, ($half - $last_m) / ($m - $last_m))}]
                }
                if {$f >= $low_frequency} {
                    set last_f $f
                    set last_m $m
                }
            }
            if {$middle eq {}} {
                error [format "|T| f departs by %.1f %% at %.3g Hz but never turns back below the crossover" \
                    [expr {100 * ($low - 1)}] $low_frequency]
            }
            set omega_d [expr {2 * $pi * $middle}]
            set share [expr {-$omega_d * ($low - 1) / (sqrt($low) * $omega)}]
            set tau_doublet [expr {1 / ($omega_d * sqrt($low))}]
        }
    }
    return [dict create crossover_mhz [expr {$crossover / 1e6}] pm_deg $margin \
        tau_ns [expr {1e9 / $omega}] tau_nd_ns [expr {1e9 * $tau_nd}] \
        doublet_share $share tau_doublet_ns [expr {1e9 * $tau_doublet}]]
}

# DC sweep (ngspice wrdata of vout against the swept input) to the model's
# table of the OTA input for each output, ascending in output. Returns the
# gain at zero and the least gain within +-0.5 V.
proc model::gain_table {path out} {
    set table [settle::read_table $path]
    set names [dict keys $table]
    if {[llength $names] != 2 || [lindex $names 1] ne "vout"} {
        error "DC sweep $path: expected the swept input and vout, found [join $names {, }]"
    }
    set pairs [lsort -real -index 0 [lmap vid [dict get $table [lindex $names 0]] vod [dict get $table vout] {
        list $vod $vid
    }]]
    set previous {}
    foreach pair $pairs {
        if {$previous ne {} && [lindex $pair 0] == [lindex $previous 0]} {
            error "DC sweep $path: output [lindex $pair 0] appears twice, so the transfer is not monotonic"
        }
        if {$previous ne {} && [lindex $pair 1] <= [lindex $previous 1]} {
            error "DC sweep $path: the input falls where the output rises near [lindex $pair 0] V"
        }
        set previous $pair
    }
    if {[lindex $pairs 0 0] > -0.5 || [lindex $pairs end 0] < 0.5} {
        error "DC sweep $path covers [lindex $pairs 0 0] to [lindex $pairs end 0] V, not +-0.5 V"
    }

    set channel [open $out w]
    foreach pair $pairs {
        puts $channel [format "%.9e %.9e" {*}$pair]
    }
    close $channel

    # slope over each pair of neighbours
    set zero {}
    set edge Inf
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        lassign [lindex $pairs [expr {$i - 1}]] v0 x0
        lassign [lindex $pairs $i] v1 x1
        set gain [expr {($v1 - $v0) / ($x1 - $x0)}]
        if {$v0 <= 0 && $v1 >= 0} {
            set zero $gain
        }
        if {$v0 >= -0.5 && $v1 <= 0.5} {
            set edge [expr {min($edge, $gain)}]
        }
    }
    return [dict create gain_zero_db [expr {20 * log10($zero)}] gain_edge_db [expr {20 * log10($edge)}]]
}

# Slew rate and delay of a full-scale step of the hold network (wrdata of vod
# and p2), against its target of half the swing. The rate is taken between
# 20 % and 50 % of the way, where the output still slews, and the delay is what
# the time to 20 % leaves over. A slow circuit need not reach the target
# within the record, but it must pass half of it.
proc model::step_parameters {path swing} {
    set table [settle::read_table $path {vod p2}]
    set time [settle::column $table time]
    set vod [settle::column $table vod]
    set p2 [settle::column $table p2]
    set high [tcl::mathfunc::max {*}$p2]
    set start [settle::crossing $time $p2 [expr {$high / 2}] rise]
    set final [lindex $vod end]
    set target [expr {$swing / 2}]
    # A hold whose gain is off (unequal sampling capacitors) ends beyond the
    # input. Its slew and delay are then read against its own final value.
    if {abs($final) > 1.02 * $target} {
        set target [expr {abs($final)}]
    }
    set sign [expr {$final > 0 ? 1 : -1}]
    set level [lmap v $vod {expr {$sign * $v}}]
    set start_level [settle::value_at $time $level $start]
    set way [expr {$target - $start_level}]
    if {[catch {settle::crossing $time $level [expr {$start_level + 0.5 * $way}] rise $start} mid]} {
        error [format "step never reaches half of its target of %.4g V (it ends at %.4g V)" $target $final]
    }
    set low [settle::crossing $time $level [expr {$start_level + 0.2 * $way}] rise $start]
    set rate [expr {0.3 * $way / ($mid - $low)}]
    set delay [expr {max(0.0, $low - $start - 0.2 * $way / $rate)}]
    return [dict create slew_v_per_ns [expr {1e-9 * $rate}] delay_ns [expr {1e9 * $delay}]]
}

# benches/frontend.sp cut to three samples, the third stopped in its hold, with
# a control block that only writes what the reference needs. The first two
# samples are start-up, as in the frontend bench. The stopped hold runs 41 ns,
# the slowest settling (about 16 ns at ss_cold) and the 20 ns flat window
# with some margin.
proc model::short_frontend {template} {
    set out {}
    set found {}
    foreach line $template {
        if {[regexp {^\.control} $line]} {
            break
        }
        if {[regexp {^\.save .*@} $line]} {
            continue
        }
        if {[regsub {^(vclks .* 2\.5n) 118\)$} $line {\1 58)} line]} {
            lappend found clock
        }
        if {[regsub {^\.tran 50p 340n$} $line {.tran 50p 180n} line]} {
            lappend found tran
        }
        lappend out $line
    }
    if {[lsort $found] ne {clock tran}} {
        error "benches/frontend.sp: its clock or .tran line changed, found only '$found'"
    }
    lappend out .control run \
        {let vod = v(outp) - v(outn)} {let vid = v(src_p) - v(src_n)} \
        {let p1e = v(xfe.p1e)} {let p2 = v(xfe.p2)} \
        set\ wr_singlescale set\ wr_vecnames {wrdata reference.dat vod vid p1e p2} \
        .endc .end
    return $out
}

# Settling of the stopped last hold of the reference, as the frontend bench
# takes it: from p2's 50 % rise, within 0.05 % of the flat end, which must
# drift less than half the band over its last 20 ns and lie within 2 % of the
# input sampled at p1e falling. Returns the time, the final and the sampled value.
proc model::reference_settle {path} {
    variable band_share
    set table [settle::read_table $path {vod vid p1e p2}]
    set time [settle::column $table time]
    set vod [settle::column $table vod]
    set vid [settle::column $table vid]
    set p1e [settle::column $table p1e]
    set p2 [settle::column $table p2]
    set high [tcl::mathfunc::max {*}$p2]
    set rises {}
    set after -Inf
    while {![catch {settle::crossing $time $p2 [expr {$high / 2}] rise $after} t]} {
        lappend rises $t
        set after [expr {$t + 1e-9}]
    }
    if {[llength $rises] < 3} {
        error "reference $path has [llength $rises] holds, the third is the one measured"
    }
    set start [lindex $rises end]
    set sample {}
    set after -Inf
    while {![catch {settle::crossing $time $p1e [expr {$high / 2}] fall $after} t] && $t < $start} {
        set sample $t
        set after [expr {$t + 1e-9}]
    }
    if {$sample eq {}} {
        error "reference $path has no sampling instant before its last hold"
    }
    set sampled [settle::value_at $time $vid $sample]
    set end [lindex $time end]
    set final [lindex $vod end]
    set band [expr {$band_share * abs($final)}]
    model::check_flat $time $vod $band
    settle::check_final $final $sampled
    return [list [settle::settling_time $time $vod $start $end $final $band] $final $sampled]
}

proc model::check_flat {time values band} {
    set end [lindex $time end]
    if {$end - [lindex $time 0] < 20e-9} {
        error "record is shorter than the 20 ns of flat end that it needs"
    }
    set drift [expr {abs([lindex $values end] - [settle::value_at $time $values [expr {$end - 20e-9}]])}]
    if {$drift > $band / 2} {
        error [format "not settled: %.3g mV of drift over the last 20 ns" [expr {1e3 * $drift}]]
    }
}

# Settling time of the model's stopped hold (time from p2 rising, vod)
proc model::settle_flat {path} {
    variable band_share
    set table [settle::read_table $path {vod}]
    set time [settle::column $table time]
    set vod [settle::column $table vod]
    set final [lindex $vod end]
    set band [expr {$band_share * abs($final)}]
    model::check_flat $time $vod $band
    return [settle::settling_time $time $vod [lindex $time 0] [lindex $time end] $final $band]
}

# Compile the model and its testbench with this corner's parameters
proc model::build {folder parameters table} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found"
        }
    }
    set channel [open [file join $folder frontend_params.svh] w]
    puts $channel "// front-end model parameters, written by benches/model.tcl"
    dict for {name value} $parameters {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            close $channel
            error "model parameter $name is '$value'"
        }
        puts $channel [format "localparam real %s = %.9g;" $name $value]
    }
    puts $channel "localparam GAIN_TABLE = \"$table\";"
    puts $channel "localparam integer SEED = 1;"
    close $channel
    if {[catch {exec iverilog -g2012 -I $folder -o [file join $folder frontend_model.vvp] \
            [file join $root model frontend_model.sv] [file join $root model frontend_model_tb.sv] 2>@1} message]} {
        error "model compile failed: $message"
    }
}

proc model::simulate {folder args} {
    set log [file join $folder model_run.log]
    catch {exec vvp -n [file join $folder frontend_model.vvp] {*}$args > $log 2>@1}
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^frontend_model_tb: done$} $text] || [regexp {FATAL|frontend_model: } $text]} {
        error "model run $args failed:\n$text"
    }
}
