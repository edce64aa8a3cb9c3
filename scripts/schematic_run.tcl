#!/usr/bin/env tclsh
# make schematic: every row of signoff/clearsettle.toml on the schematic core,
# for the README's comparison with the extracted core. Writes the
# configuration into build/schematic and runs its spec rows; signoff puts the
# figures in build/signoff/clearsettle_schematic/spec/values.csv.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts sweep.tcl]

set config [file join build schematic clearsettle_schematic.toml]
file mkdir [file dirname $config]
sweep::write $config [sweep::schematic_config $root clearsettle_schematic]
if {[catch {exec signoff validate $config 2>@1} message]} {
    puts stderr "schematic: $config does not validate: $message"
    exit 1
}
# the run ends in SIGNOFF PARTIAL, or FAIL where a row is missed; the figures
# are what is wanted, and a run that wrote none fails below
catch {exec signoff run $config --only spec >@ stdout 2>@ stderr}
set values [file join build signoff clearsettle_schematic spec values.csv]
if {![file exists $values]} {
    puts stderr "schematic: signoff wrote no $values"
    exit 1
}
puts "schematic: figures in $values"
