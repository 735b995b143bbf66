# rf bench: trim on the model at the tester condition, then the rows at the corner's own condition

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_fit.tcl]
source [file join $root benches model_tester.tcl]
source [file join $root trim trim.tcl]

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
cd $folder

# trim
set picked [tester::trim $header $netlist $folder]
set cap [dict get $picked cap]
set bias [dict get $picked bias]

# The corner's own model serves the model rows, which are judged at the
# corners alone, so a mismatch sample leaves it out.
set text [read [set channel [open $header]]]
close $channel
set sample [regexp -line {^\.lib\s.*_mismatch$} $text]
if {!$sample} {
    lassign [fit::model $header $netlist [file join $folder corner] 0] parameters figures
}

# rows on the transistors at the picked codes; a mismatch sample runs only
# what its rows read
set log [tester::judged [file join $root benches rf.sp] $header $netlist $cap $bias \
    [dict create every_figure [expr {!$sample}]]]
if {![regexp -line {^idd_ma = (\S+)$} $log -> idd]} { error "rf: judged.log prints no idd_ma" }

# resonances at CAP 0, the picked code and CAP 15, and S21 at the tester condition
if {!$sample} {
    set pairs [list [list extracted_low.dat 0 $bias] [list extracted_picked.dat $cap $bias] [list extracted_high.dat 15 $bias]]
    tester::sweeps extracted $header $netlist $folder extracted $pairs
    set pairs [list [list model_low.dat 0 $bias] [list model_picked.dat $cap $bias] [list model_high.dat 15 $bias]]
    tester::sweeps model [dict get $figures model_header] [file join $folder corner model.lib] $folder model $pairs
}
tester::sweeps extracted [dict get $picked header] $netlist $folder tester [list [list tester_picked.dat $cap $bias]]

# figures
puts "trim_completed = [dict get $picked completed]"
puts "cap_code = $cap"
puts "bias_code = $bias"
puts "idd_ma = $idd"
if {!$sample} {
    if {![regexp -line {^idd_high_ma = (\S+)$} $log -> idd_high]} { error "rf: judged.log prints no idd_high_ma" }
    puts "idd_high_ma = $idd_high"
}
set tester [tester::centre_db tester_picked.dat]
set inferred [dict get $picked gain_db]
if {!$sample} {
    set extracted [tester::centre_db extracted_picked.dat]
    set model [tester::centre_db model_picked.dat]
    puts [format "model_s21_db = %.4f" $model]
    puts [format "model_error_db = %.4f" [expr {abs($model - $extracted)}]]
}
puts [format "inferred_gain_db = %.4f" $inferred]
puts [format "tester_s21_db = %.4f" $tester]
puts [format "trim_offset_db = %.4f" [expr {$inferred - $tester}]]
puts [format "trim_error_db = %.4f" [expr {abs($inferred - $tester)}]]
puts [format "law_volts = %.6f" [dict get $picked law_volts]]
puts "calibration_cap = [dict get $picked calibration cap]"
puts [format "calibration_s21_db = %.4f" [dict get $picked calibration s21_db]]

# the drawn detector's reading at the picked codes, with RFOUT at the tone
# that the extracted macro gives there at the tester condition
set amplitude [expr {pow(10, $tester / 20.0) * $fit::tone / 2}]
set reading [fit::detector_readings [dict get $picked header] $netlist [file join $folder tester] reading \
    [list $amplitude] [dict get $picked parameters buffer_resistance]]
set r [lindex [dict get $reading reading] 0]
set transistor [trim::gain_db $r [dict get $picked law_volts] $fit::tone]
puts [format "tester_reading = %.5f" $r]
puts [format "tester_inferred_gain_db = %.4f" $transistor]
puts [format "tester_trim_error_db = %.4f" [expr {abs($transistor - $tester)}]]

# the drawn detector's reading at the corner's own condition, with RFOUT at
# the tone that the extracted macro gives there at the picked codes
if {!$sample} {
    set amplitude [expr {pow(10, $extracted / 20.0) * $fit::tone / 2}]
    set reading [fit::detector_readings $header $netlist [file join $folder corner] reading \
        [list $amplitude] [dict get $parameters buffer_resistance]]
    puts [format "detector_reading = %.5f" [lindex [dict get $reading reading] 0]]
}

if {$sample} {
    puts [exec python3 [file join $root benches measure.py] rf_sample]
} else {
    puts [exec python3 [file join $root benches measure.py] rf]
    puts [exec python3 [file join $root benches measure.py] peaks resonance_low_extracted_ghz=extracted_low.dat \
        resonance_picked_extracted_ghz=extracted_picked.dat resonance_high_extracted_ghz=extracted_high.dat \
        resonance_low_model_ghz=model_low.dat resonance_picked_model_ghz=model_picked.dat \
        resonance_high_model_ghz=model_high.dat]
}
