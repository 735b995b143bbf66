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
puts $handle "Written by `make crossings` (scripts/crossings.tcl) from `signoff sim scripts/crossings.toml` on the schematic, once at each crossing of the specification's ranges that the locked corners leave out. The rf and tune benches run at their fixed codes (CAP 5, BIAS 7).\n"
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
close $handle
