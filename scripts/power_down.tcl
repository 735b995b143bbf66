# Off current at every corner and at ff, 1.32 V and 70 C, and the wake-up
# with a tone on the schematics, recorded in doc/power_down.md
source scripts/sweep.tcl
source benches/model_fit.tcl

set name power_down
set corners {typ slow_hot slow_cold fast_cold fast_hot}
set tone_volts 11.247e-3

# signoff/gnss_lna.toml with the hot fast corner that no locked corner pairs,
# and the tone deck
set channel [open signoff/gnss_lna.toml]
set text [read $channel]
close $channel
append text {
[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[bench]]
name = "power_tone"
deck = "build/review/power_down_tone.sp"
post = "python3 benches/measure.py power_tone 11.247e-3 0.1e-6 2e-9"
}
file mkdir build/review
# the tone deck runs on the schematics, so it takes the board with the blocks'
# hierarchical names
set channel [open scripts/power_down_tone.sp]
set deck [read $channel]
close $channel
set board [fit::schematic_board [file normalize build/review/power_down_board.inc]]
if {![regsub -line {^\.include benches/board\.inc$} $deck ".include $board" deck]} {
    error "$name: scripts/power_down_tone.sp does not include benches/board.inc"
}
fit::write build/review/power_down_tone.sp $deck
set config build/review/$name.toml
set channel [open $config w]
puts -nonewline $channel $text
close $channel

# the power bench at every corner, extracted macro
set rows {}
foreach corner $corners {
    set runs [sweep_bench $config power $corner {-j 1} build/review/$name/$corner]
    set figures [lindex $runs 0 1]
    set cells [list $corner]
    foreach figure {off_current_low_ua off_current_high_ua wake_up_low_us wake_up_high_us on_current_low_ma on_current_high_ma} {
        lappend cells [format [expr {[string match *_ua $figure] ? "%.3f" : "%.2f"}] [figure $figures $figure]]
    }
    lappend rows "| [join $cells { | }] |"
}

# the tone run, schematics, typ
set runs [sweep_bench $config power_tone typ {-j 1 --schematic} build/review/$name/tone]
set tone [lindex $runs 0 1]
set table build/review/$name/tone/spec/power_tone/typ/power_tone_table.txt
if {![file exists $table]} { error "$table missing" }
set lines {}
set channel [open $table]
foreach line [split [read $channel] \n] {
    if {[string match #* $line] || [string trim $line] eq ""} continue
    lassign $line after gain current vcas
    # every 0.25 us, and the first microsecond in full
    set microseconds [expr {1e6 * $after}]
    set rounded [expr {round($microseconds / 0.05) * 0.05}]
    if {$microseconds < -0.05 || ($rounded > 1.0 && abs($rounded / 0.25 - round($rounded / 0.25)) > 1e-6)} continue
    lappend lines [format "| %.2f | %.2f | %.3f | %.4f |" $microseconds $gain [expr {1e3 * $current}] $vcas]
}
close $channel

set handle [open doc/$name.md w]
puts $handle "# Power-down and wake-up\n"
puts $handle "EN low opens every path from VDD: the VCAS stack's feed, the NB feed and the REF turnaround (held at VDD), IREF (sunk to VSS), the buffer tails (NB at VSS), the detector and its load (a switch opened by EN nand DET_EN) and the bank's hold divider (its feed opened, so HOLD and every plate fall to VSS). M1's gate follows REF to VSS through the gate feed, and VCAS is held at VSS.\n"
puts $handle "Written by `make power-down` (scripts/power_down.tcl). The first table comes from `signoff sim` of the power bench (benches/power.sp) on a copy of signoff/gnss_lna.toml with one more corner, fast_hot (ff, 1.32 V, 70 C, passives bcs), which no locked corner gives and where leakage is largest; the macro is extracted (capacitance), with the coils, leads and route inductance on the board. Each run starts in the on state, takes EN low at 0.2 us and high again at 3.2 us through 1 kohm with 2 ns edges, with no tone. The off current is the VDD pin's mean over the last 0.5 us off; the code pins' pulls, IREF's source and the tester's 1 Mohm are not the pin's. Part of it is still a settling tail (the buffer's DC-block plates charging through the follower's subthreshold current), so it is an upper bound at the cold corners. The wake-up is the time from EN's midpoint until the pin's current and VCAS stay within 1% of the on state. Low is CAP 0, BIAS 0 and HL low; high is CAP 15, BIAS 7 and HL high; DET_EN is high in both.\n"
puts $handle "| Corner | Off, low (uA) | Off, high (uA) | Wake-up, low (us) | Wake-up, high (us) | On, low (mA) | On, high (mA) |"
puts $handle "|---|---|---|---|---|---|---|"
puts $handle [join $rows \n]
puts $handle "\nThe second table is one run on the schematics at typ (scripts/power_down_tone.sp, with the board's copy that names the blocks' nodes hierarchically), at CAP 5 and BIAS 3, with a -35 dBm tone at 1.6 GHz on port 1 throughout and EN rising at 0.1 us from an off start, trapezoidal at 15 ps. Each row is a window of 32 cycles (20 ns) that ends at the time given after EN's midpoint: the gain against the source's open-circuit amplitude, as S21 counts it, and the mean VDD pin current. The gain stays within 0.1 dB of its final [format %.2f [figure $tone gain_final_db]] dB from [format %.2f [figure $tone gain_settled_us]] us on.\n"
puts $handle "| After EN rising (us) | Gain (dB) | VDD pin current (mA) | VCAS (V) |"
puts $handle "|---|---|---|---|"
puts $handle [join $lines \n]
close $handle
