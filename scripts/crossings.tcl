# The shortest benches once at the crossings that the locked corners leave out, recorded in doc/crossings.md
source [file join [file dirname [info script]] sweep.tcl]

set config scripts/crossings.toml
set corners {fast_hot_low typ_passives_wcs typ_passives_bcs fast_res_wcs}
set benches {
    tune {f_high_ghz f_low_ghz}
    rf {s21_db nf_db nf_lowest_bias_db s11_max_db mu_min peak_error_pct}
    mirror {mirror_ratio_min mirror_ratio_max mirror_spread_pct}
}

set handle [open doc/crossings.md w]
puts $handle "# Crossings\n"
puts $handle "Written by `make crossings` (scripts/crossings.tcl) from `signoff sim scripts/crossings.toml`, with lna_core, trim_bank and bias_dac extracted and out_buffer and env_detector as schematics, once at each crossing of the specification's ranges that the locked corners leave out. The rf bench runs at its fixed codes (CAP 4, BIAS 7) and again at the crossing's own code of peak gain.\n"
puts $handle "| Crossing | Process | VDD | Temp | res | cap |\n|---|---|---|---|---|---|"
puts $handle "| fast_hot_low | ff | 1.08 | 70 | bcs | bcs |\n| typ_passives_wcs | tt | 1.2 | 27 | wcs | wcs |\n| typ_passives_bcs | tt | 1.2 | 27 | bcs | bcs |\n| fast_res_wcs | ff | 1.32 | -20 | wcs | bcs |\n"
foreach {bench names} $benches {
    puts $handle "## $bench\n"
    puts $handle "| Crossing | [join $names { | }] |"
    puts $handle "|---|[string repeat ---| [llength $names]]"
    foreach corner $corners {
        set runs [sweep_bench $config $bench $corner {} build/crossings/$corner]
        if {[llength $runs] != 1} {
            error "$bench $corner: [llength $runs] runs"
        }
        set figures [lindex $runs 0 1]
        set values {}
        foreach name $names {
            lappend values [format %.3f [figure $figures $name]]
        }
        puts $handle "| $corner | [join $values { | }] |"
    }
    puts $handle ""
}

# the rf rows again at each crossing's own code of peak gain, as a trim would pick it
set names {s21_db nf_db s11_max_db mu_min peak_error_pct}
puts $handle "## rf at the code of peak gain\n"
puts $handle "The same bench at BIAS 7 and the CAP code, from 3 to 8, with the largest S21 at 1.6 GHz.\n"
puts $handle "| Crossing | CAP | [join $names { | }] |"
puts $handle "|---|---|[string repeat ---| [llength $names]]"
foreach corner $corners {
    set runs [sweep_bench $config rf $corner {--at cap_code=3,4,5,6,7,8} build/crossings/$corner/peak]
    if {[llength $runs] != 6} {
        error "rf $corner: [llength $runs] runs"
    }
    set best [peak_run $runs]
    set values {}
    foreach name $names {
        lappend values [format %.3f [figure [lindex $best 1] $name]]
    }
    puts $handle "| $corner | [expr {int([dict get [lindex $best 0] cap_code])}] | [join $values { | }] |"
}
close $handle
