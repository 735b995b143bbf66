# mu and the tank peak against the package's bond wires, recorded in doc/package.md
source [file join [file dirname [info script]] sweep.tcl]

set config scripts/records.toml
set bonds {0.5n 1n 2n}
set grounds {0 0.3n 0.6n}
set rows {}
foreach corner {typ fast_cold} {
    set runs [sweep_bench $config fixed $corner \
        [list --at bond=[join $bonds ,] --at ground=[join $grounds ,]] build/package/$corner]
    if {[llength $runs] != [llength $bonds] * [llength $grounds]} {
        error "$corner: [llength $runs] runs"
    }
    foreach run $runs {
        lassign $run where figures
        set peak [expr {1.6 * (1 + [figure $figures peak_error_pct] / 100.0)}]
        lappend rows [format "| %s | %s | %s | %.3f | %.3f | %.1f |" $corner \
            [dict get $where bond] [dict get $where ground] [figure $figures mu_min] $peak \
            [figure $figures s11_max_db]]
    }
}

set handle [open doc/package.md w]
puts $handle "# Package range\n"
puts $handle "Written by `make package` (scripts/package.tcl) from `signoff sim scripts/records.toml fixed` (the rf deck at fixed codes), on the extracted macro with the coils, leads and route inductance on the board, at the rf bench's fixed codes (CAP 4, BIAS 7). Each ground is the inductance from one ground pin (VSS or VSSIN) to the board's ground, with 0.1 ohm; the supply bond has 0.2 ohm.\n"
puts $handle "| Corner | Supply bond | Each ground | Least mu, 0.1 to 10 GHz | Gain peak (GHz) | Worst S11 in band (dB) |"
puts $handle "|---|---|---|---|---|---|"
puts $handle [join $rows \n]
close $handle
