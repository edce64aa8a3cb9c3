# Model bench: the front-end model's parameters from block runs at this corner,
# its settling time against the transistors' and its spectrum near Nyquist

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hold.tcl]
source [file join $root scripts frontend_deck.tcl]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts model_fit.tcl]

set folder [hold::workdir]
set temp [hold::setting SIGNOFF_TEMP]
set header [hold::setting SIGNOFF_HEADER]
set netlist [hold::setting SIGNOFF_NETLIST]

# coherent record just below Nyquist; make sndr asks for a longer one
set samples [expr {[info exists env(MODEL_SAMPLES)] ? $env(MODEL_SAMPLES) : 4096}]
set cycles [expr {$samples / 2 - 1}]
set full_scale 0.5

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice in the run folder, for decks that write their tables there
proc run_deck {path {fallback_allowed 0}} {
    global folder
    set here [pwd]
    cd $folder
    set failed [catch {hold::ngspice $path $fallback_allowed} text options]
    cd $here
    return -options $options $text
}

# Hold network: one transient into hold, then noise, Cs and Cp, and loop gain

set hold_nodes [concat $hold::tied $hold::checked]
set sampling_nodes [concat $hold::sampling_tied $hold::checked]
lassign [hold::levels $folder [list \
    [list $hold_nodes $hold::read_from $hold::read_to] \
    [list $sampling_nodes $hold::sampling_from $hold::sampling_to]]] hold_window sampling_window

lassign [hold::network_noise $folder $hold_window $hold_nodes {} noise_tie] ota_noise
lassign [hold::sampling_caps $folder $sampling_window $sampling_nodes] cs cp
set sampled_noise [hold::sampled_noise $cs $cp $temp]
lassign [hold::loop_gain $folder $hold_window $hold_nodes loop_tie] frequencies gains
set loop [model::loop_parameters $frequencies $gains]

# DC transfer of the OTA: benches/ota_dc.sp, writing its fine sweep

set channel [open [file join $root benches ota_dc.sp]]
set lines [split [read $channel] \n]
close $channel
set mark [lsearch -exact $lines "meas dc vin_neg when vout=-0.5 cross=1"]
if {$mark < 0} {
    error "model: benches/ota_dc.sp no longer measures vin_neg after its fine sweep"
}
set lines [linsert $lines $mark "set wr_singlescale" "set wr_vecnames" "wrdata dc_table.dat vout"]
set lines [lsearch -all -inline -not -regexp $lines {^\.include\s+circuits/}]
set lines [linsert $lines 1 ".include $header" ".include $netlist"]
set deck [file join $folder model_dc.sp]
write_file $deck [join $lines \n]
run_deck $deck
set transfer [model::gain_table [file join $folder dc_table.dat] [file join $folder gain_table.txt]]

# Full-scale step of the hold network, for the slew rate and the delay

set circuit [hold::step_circuit [expr {2 * $full_scale}]]
set deck [file join $folder model_step.sp]
write_file $deck "* full-scale step of the hold network\n$circuit[hold::core_instance xp xn][hold::track_ic]
.save v(outp) v(outn) v(p2)
.option klu
.tran 20p 45n
.control
run
let vod = v(outp) - v(outn)
let p2 = v(p2)
set wr_singlescale
set wr_vecnames
wrdata step.dat vod p2
.endc
.end
"
run_deck $deck
set step [model::step_parameters [file join $folder step.dat] [expr {2 * $full_scale}]]

# The model at this corner

set parameters [dict create \
    BETA [expr {$cs / ($cs + $cp)}] \
    TAU_NS [dict get $loop tau_ns] \
    TAU_ND_NS [dict get $loop tau_nd_ns] \
    DOUBLET_SHARE [dict get $loop doublet_share] \
    TAU_DOUBLET_NS [dict get $loop tau_doublet_ns] \
    SLEW_V_PER_NS [dict get $step slew_v_per_ns] \
    DELAY_NS [dict get $step delay_ns] \
    SAMPLED_NOISE_V $sampled_noise \
    OTA_NOISE_V $ota_noise]
model::build $folder $parameters [file join $folder gain_table.txt]

set record [file join $folder model_record.txt]
model::simulate $folder +mode=sine +out=$record +samples=$samples +cycles=$cycles +amplitude=$full_scale
set result [spectrum::analyse [spectrum::read_record $record] $cycles $full_scale]
spectrum::write_spectrum [file join $folder model_spectrum.txt] $result 20e6

dict for {name value} $parameters {
    puts [format "%s = %.6g" [string tolower $name] $value]
}
puts [format "dc_gain_zero_db = %.2f" [dict get $transfer gain_zero_db]]
puts [format "dc_gain_edge_db = %.2f" [dict get $transfer gain_edge_db]]
puts [format "crossover_mhz = %.2f" [dict get $loop crossover_mhz]]
puts [format "sndr_db = %.2f" [dict get $result sndr_db]]
puts [format "sfdr_db = %.2f" [dict get $result sfdr_db]]
puts [format "thd_db = %.2f" [dict get $result thd_db]]

# Transistor reference: the frontend deck cut to three samples, the last one stopped

set deck [file join $folder model_reference.sp]
write_file $deck [frontend::deck [model::short_frontend [frontend::template]] $header $netlist]
set text [run_deck $deck 1]
if {[hold::fell_back $text]} {
    puts "model: note: the reference reached its operating point through ngspice's transient fallback"
}

# A reference hold that is off its input or still drifting gives no settling
# time, as in the frontend bench, so model_settle then fails as not measured
if {[catch {model::reference_settle [file join $folder reference.dat]} found]} {
    if {![regexp {not within|not settled} $found]} {
        error $found
    }
    puts "model: no transistor settling time, $found"
    exit 0
}
lassign $found reference_s reference_final reference_sampled

# the model's own stopped hold, to the same input
set wave [file join $folder model_step.dat]
model::simulate $folder +mode=step +out=$wave +level=$reference_sampled +hold=60
set model_s [model::settle_flat $wave]
puts [format "reference_settle_ns = %.3f" [expr {1e9 * $reference_s}]]
puts [format "model_settle_ns = %.3f" [expr {1e9 * $model_s}]]
puts [format "settle_error_pct = %.2f" [expr {100.0 * abs($model_s - $reference_s) / $reference_s}]]
