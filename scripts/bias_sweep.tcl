# Gain and supply current against BIAS code at the tester condition, recorded in doc/bias_sweep.md
source [file join [file dirname [info script]] sweep.tcl]

set config scripts/records.toml
set tester {--at vdd=1.08 --at temp=70}
set sections {}
foreach {process corner} {ss slow_hot tt typ ff fast_cold} {
    set out build/bias_sweep/$process

    # CAP of peak gain at BIAS 0, as the trim picks it; codes whose own peak
    # falls outside the rf bench's band sweep are left out
    set runs [sweep_bench $config fixed $corner \
        [list {*}$tester --at cap_code=3,4,5,6,7,8,9,10,11 --at bias_code=0] $out/cap]
    if {[llength $runs] != 9} {
        error "$process: [llength $runs] cap runs"
    }
    set best [expr {int([dict get [lindex [peak_run $runs] 0] cap_code])}]

    set runs [sweep_bench $config fixed $corner \
        [list {*}$tester --at cap_code=$best --at bias_code=0,1,2,3,4,5,6,7] $out/bias]
    if {[llength $runs] != 8} {
        error "$process: [llength $runs] bias runs"
    }
    set rows {}
    set previous {}
    set crossing none
    foreach run [lsort -command {apply {{a b} {
        expr {int([dict get [lindex $a 0] bias_code]) - int([dict get [lindex $b 0] bias_code])}}}} $runs] {
        lassign $run where figures
        set code [expr {int([dict get $where bias_code])}]
        set gain [figure $figures s21_db]
        set step [expr {$previous eq {} ? "" : [format %.2f [expr {$gain - $previous}]]}]
        if {$crossing eq "none" && $gain >= 14} {
            set crossing $code
        }
        lappend rows [format "| %d | %.2f | %s | %.2f | %.2f |" $code $gain $step \
            [figure $figures idd_ma] [figure $figures nf_db]]
        set previous $gain
    }
    lappend sections "## $process\n\nCAP $best, the code of peak gain at BIAS 0. The first code at 14 dB or more is $crossing.\n\n| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |\n|---|---|---|---|---|\n[join $rows \n]"
}

set handle [open doc/bias_sweep.md w]
puts $handle "# Gain against bias code at the tester condition\n"
puts $handle "Written by `make bias-sweep` (scripts/bias_sweep.tcl) from `signoff sim scripts/records.toml fixed` (the rf deck at fixed codes), with every block extracted, at 1.08 V and 70 C, with each process's own passives (wcs for ss, typical for tt, bcs for ff). Supply current is taken at the operating point with the detector on.\n"
puts $handle [join $sections \n\n]
close $handle
