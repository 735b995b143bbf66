# The detector law's constant at the tester condition for each process, recorded in doc/detector_law.md
source [file join [file dirname [info script]] sweep.tcl]

set config signoff/gnss_lna.toml
set corners {slow_hot ss wcs typ tt typ fast_cold ff bcs}
set constant [exec tclsh << {source trim/trim.tcl; puts $trim::law_volts}]

set rows {}
foreach {corner process passives} $corners {
    set runs [sweep_bench $config rf $corner {} build/detector_law/$corner]
    if {[llength $runs] != 1} {
        error "rf $corner: [llength $runs] runs"
    }
    set law [figure [lindex $runs 0 1] law_volts]
    set error [expr {20 * log10($constant / $law)}]
    lappend rows "| $process | $passives | [format %.5f $law] | [format %+.2f $error] |"
}

set handle [open doc/detector_law.md w]
puts $handle "# Detector law\n"
puts $handle "Written by `make detector-law` (scripts/detector_law.tcl) from `signoff sim signoff/gnss_lna.toml rf` at the slow_hot, typ and fast_cold corners. Each run fits the model at the tester condition (70 C, 1.08 V) for its process and passives, with lna_core, trim_bank and bias_dac extracted and out_buffer and env_detector as schematics, and prints law_volts. That is the RFOUT amplitude per unit of the Bessel argument that makes I0(a/law_volts) - 1 equal the reading at the 14 dB target, where the reading divides by the tester's supply. The reading comes from the detector's DC transfer curve, averaged over one period of the tone (the detector's drain is filtered, so its mean current is the mean of its quasi-static current).\n"
puts $handle "The trim procedure uses one constant, the tt value, [format %.4f $constant] V. A process whose own constant differs reads its gain wrong by the amount in the last column, which the trim error row carries.\n"
puts $handle "| Process | Passives | law_volts (V) | Inferred gain error (dB) |\n|---|---|---|---|"
puts $handle [join $rows \n]
close $handle
