# Shared checks for the Tcl tests: each case runs on, and misses are listed at the end

set passed 0
set failed 0
set misses {}

proc check {name script} {
    global passed failed misses
    if {[catch {uplevel 1 $script} message]} {
        incr failed
        lappend misses $name
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

# a new empty folder for a test's cases, under TMPDIR or /tmp
proc scratch {name} {
    global env
    set folder [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]/${name}_[pid]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc near {value expected tolerance what} {
    if {abs($value - $expected) > $tolerance} {
        error "$what = $value, expected $expected within $tolerance"
    }
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error raised"
    }
    if {![regexp -nocase $pattern $message]} {
        error "wrong error: $message"
    }
}

# closing line in the plain 'N passed, N failed' form, and a non-zero exit on a miss
proc summary {suite} {
    global passed failed misses
    puts "$suite: $passed passed, $failed failed"
    if {$failed > 0} {
        puts "misses: [join $misses {, }]"
        exit 1
    }
}
