# The lots' law constants and the detector reading's time step, recorded in doc/detector_law.md
# With the argument "bench" it is the command bench that signoff runs.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_fit.tcl]
source [file join $root trim trim.tcl]
source [file join $root scripts sweep.tcl]

set name detector_law
set corners {slow_hot ss wcs typ tt typ fast_cold ff bcs}
# the 14 dB target's tone on RFOUT, through a 31 ohm buffer
set gain_db 14.0
set output_ohms 31
set steps {40e-12 20e-12 10e-12 5e-12}

# the drawn detector at the tester condition, one run per step
proc bench {} {
    global env gain_db output_ohms steps
    set folder $env(SIGNOFF_DIR)
    cd $folder
    set header [fit::header $env(SIGNOFF_HEADER) [file join $folder tester.spice] 70 1.08]
    set amplitude [expr {pow(10, $gain_db / 20.0) * $fit::tone / 2}]
    foreach step $steps {
        set fit::detector_step $step
        set name step_[format %.0f [expr {$step * 1e12}]]
        set readings [fit::detector_readings $header $env(SIGNOFF_NETLIST) $folder $name [list $amplitude] $output_ohms]
        puts [format "reading_%s = %.6f" $name [lindex [dict get $readings reading] 0]]
    }
}

proc record {} {
    global name corners gain_db output_ohms steps
    set constant $trim::law_volts

    # lot constants, from the rf bench
    set rows {}
    foreach {corner process passives} $corners {
        set runs [sweep_bench signoff/gnss_lna.toml rf $corner {} build/review/$name/$corner]
        if {[llength $runs] != 1} {
            error "rf $corner: [llength $runs] runs"
        }
        set values [lindex $runs 0 1]
        set law [figure $values law_volts]
        lappend rows [format "| %s | %s | %d | %.2f | %.5f | %+.2f | %d | %d | %.3f |" $process $passives \
            [expr {int([figure $values calibration_cap])}] [figure $values calibration_s21_db] $law \
            [expr {20 * log10($constant / $law)}] [expr {int([figure $values cap_code])}] \
            [expr {int([figure $values bias_code])}] [figure $values tester_trim_error_db]]
    }

    # time step of the reading
    set runs [sweep_bench [configuration $name] $name typ {} build/review/$name/steps]
    set values [lindex $runs 0 1]
    set amplitude [expr {pow(10, $gain_db / 20.0) * $fit::tone / 2}]
    set step_rows {}
    set previous {}
    foreach step $steps {
        set r [figure $values reading_step_[format %.0f [expr {$step * 1e12}]]]
        set inferred [trim::gain_db $r $constant $fit::tone]
        set change ""
        if {$previous ne {}} { set change [format %+.3f [expr {$inferred - $previous}]] }
        lappend step_rows [format "| %.0f | %.5f | %.3f | %s |" [expr {$step * 1e12}] $r $inferred $change]
        set previous $inferred
    }

    set handle [open doc/detector_law.md w]
    puts $handle "# Detector law\n"
    puts $handle "The trim turns the detector's reading r into gain through one constant, the amplitude on RFOUT per unit of the Bessel argument that makes I0(a/law) - 1 equal r. The constant follows the detector's slope factor, which moves with process, so production calibrates it once per lot: on one part of the lot the tester runs the CAP step, a network analyser measures S21 at the picked CAP and BIAS 0 at the tester condition (70 C, 1.08 V), and the reading taken there gives the lot's constant. A constant more than [format %.0f [expr {100 * $trim::calibration_window}]]% from the characterised tt value, [format %.4f $constant] V, fails the lot.\n"
    puts $handle "Written by `make detector-law` (scripts/detector_law.tcl). The first table comes from `signoff sim signoff/gnss_lna.toml rf` at slow_hot, typ and fast_cold, with every block extracted. Each run calibrates its lot on its own nominal part: the CAP step runs on the model fitted at the tester condition, extracted S21 is taken at that CAP and BIAS 0, and the reading is the drawn detector's transient reading with RFOUT driven at the tone that S21 puts there, through the buffer's fitted output resistance. The model, fitted at the tester condition, is then trimmed with the lot's constant, and the last column is the own row tester_trim_error: the gain inferred from the drawn detector's transient reading at the picked codes against extracted S21 there. The error column is what the characterised constant alone would have given a part of that lot.\n"
    puts $handle "| Process | Passives | Calibration CAP | Calibration S21 (dB) | Lot constant (V) | Error with the characterised constant (dB) | Picked CAP | Picked BIAS | tester_trim_error (dB) |\n|---|---|---|---|---|---|---|---|---|"
    puts $handle [join $rows \n]
    puts $handle "\nThe reading's time step comes from a command bench of its own on a copy of signoff/gnss_lna.toml at typ's process and passives and the tester condition: the drawn detector alone, driven at RFOUT through $output_ohms ohm into 50 ohm with the tone of a [format %.0f $gain_db] dB part ([format %.1f [expr {$amplitude * 1e3}]] mV), in trapezoidal steps. The benches use 20 ps, where halving the step moves the inferred gain by under 0.05 dB.\n"
    puts $handle "| Step (ps) | r | Inferred gain, characterised constant (dB) | Change from the step before (dB) |\n|---|---|---|---|"
    puts $handle [join $step_rows \n]
    close $handle
}

if {[lindex $argv 0] eq "bench"} {
    bench
} else {
    record
}
