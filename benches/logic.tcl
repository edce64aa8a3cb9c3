#!/usr/bin/env tclsh
# Phase generator testbench and reset test in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
set rtl [file join $root rtl phase_gen.sv]
set tests [file join $root tests logic]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}

# Compile and run one testbench, returning the number on its result line
proc run_bench {name figure} {
    global rtl tests work
    set source [file join $tests $name.sv]
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    file delete -force $image $log

    if {[catch {exec iverilog -g2012 -o $image -s $name $rtl $source 2>@1} message]} {
        fail "compile of $name failed:\n$message"
    }

    # vvp returns 0 after $finish, so the result line is the only proof of a full run
    catch {exec vvp -n $image > $log 2>@1}
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {![regexp -line "^$name: $figure = (\\d+)\\s*$" $output -> value]} {
        fail "$name printed no '$figure' line, see $log"
    }
    foreach line [split $output \n] {
        if {[string match FAIL* $line] || [string match UNKNOWN* $line]} {
            puts stderr "$name: $line"
        }
    }
    return $value
}

set failures [run_bench phase_gen_tb failures]
set unknown [run_bench phase_gen_reset_tb unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
