# The rf rows at one fixed pair of codes over the corners and mismatch, recorded in doc/untrimmed.md
source [file join [file dirname [info script]] sweep.tcl]

set config scripts/records.toml
set codes {--at cap_code=4 --at bias_code=4}
set names {s21_db nf_db s11_max_db mu_min peak_error_pct}

set rows {}
foreach corner {typ slow_hot slow_cold fast_cold} {
    set runs [sweep_bench $config fixed $corner $codes build/untrimmed/$corner]
    if {[llength $runs] != 1} {
        error "fixed $corner: [llength $runs] runs"
    }
    set values {}
    foreach name $names {
        lappend values [format %.3f [figure [lindex $runs 0 1] $name]]
    }
    lappend rows "| $corner | [join $values { | }] |"
}

# ten fixed-seed mismatch samples at typ; signoff prints each figure's range
set command [list signoff sim $config fixed --corner typ --samples 10 --out build/untrimmed/mismatch {*}$codes]
catch {exec {*}$command 2>@1} output
if {![regexp -line {^fixed typ .*mismatch: (.*)$} $output -> line]} {
    error "no mismatch figures from: $command\n$output"
}
set values {}
foreach name $names {
    if {![regexp "(?:^|, )$name=(\[-0-9.e+]+)\\.\\.(\[-0-9.e+]+)" $line -> low high]} {
        error "no range of $name in: $line"
    }
    lappend values "[format %.3f $low] to [format %.3f $high]"
}
lappend rows "| typ, 10 mismatch samples | [join $values { | }] |"

set handle [open doc/untrimmed.md w]
puts $handle "# Untrimmed spread\n"
puts $handle "Written by `make untrimmed` (scripts/untrimmed.tcl) from `signoff sim scripts/records.toml fixed` (the rf deck at fixed codes), with every block extracted. Every run holds CAP 4 and BIAS 4, near the typical part's trimmed codes, at each corner's own supply and temperature, so the table shows the spread that the trim takes out. The mismatch row draws ten fixed seeds at typ.\n"
puts $handle "| Corner | S21 (dB) | NF (dB) | Worst S11 (dB) | Least mu | Peak offset (%) |\n|---|---|---|---|---|---|"
puts $handle [join $rows \n]
close $handle
