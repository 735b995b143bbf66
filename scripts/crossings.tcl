# The shortest benches once at the crossings that the locked corners leave out, recorded in doc/crossings.md
source [file join [file dirname [info script]] sweep.tcl]

set config scripts/crossings.toml
set corners {fast_hot_low typ_passives_wcs typ_passives_bcs fast_res_wcs}
set benches {
    tune {f_high_ghz f_low_ghz}
    rf {cap_code bias_code s21_db nf_db nf_lowest_bias_db s11_max_db mu_min peak_error_pct model_error_db trim_error_db tester_trim_error_db detector_reading}
    mirror {mirror_ratio_min mirror_ratio_max mirror_spread_pct}
}

set handle [open doc/crossings.md w]
puts $handle "# Crossings\n"
puts $handle "Written by `make crossings` (scripts/crossings.tcl) from `signoff sim scripts/crossings.toml`, with every block extracted, once at each crossing of the specification's ranges that the locked corners leave out. The rf bench trims the model at the tester condition for the crossing's process and passives (70 C, 1.08 V) and judges the extracted blocks at the crossing with the picked codes.\n"
puts $handle "| Crossing | Process | VDD | Temp | res | cap |\n|---|---|---|---|---|---|"
puts $handle "| fast_hot_low | ff | 1.08 | 70 | bcs | bcs |\n| typ_passives_wcs | tt | 1.2 | 27 | wcs | wcs |\n| typ_passives_bcs | tt | 1.2 | 27 | bcs | bcs |\n| fast_res_wcs | ff | 1.32 | -20 | wcs | bcs |\n"
set missed {}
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
        # signoff sim judges the configuration's rows at the crossing
        foreach line [split $::sweep_output \n] {
            if {[regexp {^row (\S+), missed: (.*)$} $line -> row what]} {
                lappend missed "| $corner | $bench | $row | $what |"
            }
        }
        set values {}
        foreach name $names {
            set value [figure $figures $name]
            lappend values [expr {[string match *_code $name] ? int($value) : [format %.3f $value]}]
        }
        puts $handle "| $corner | [join $values { | }] |"
    }
    puts $handle ""
}

if {[llength $missed] == 0} {
    puts $handle "Every row of signoff/gnss_lna.toml that these benches print is met at every crossing."
} else {
    puts $handle "## Rows missed\n\nAs signoff sim judged them at the crossing.\n\n| Crossing | Bench | Row | Figure |\n|---|---|---|---|\n[join $missed \n]"
}
close $handle
