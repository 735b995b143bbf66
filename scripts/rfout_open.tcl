# RFOUT open against 50 ohm at the tester condition, recorded in doc/rfout_open.md
# With the argument "bench" it is the command bench that signoff runs.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_fit.tcl]
source [file join $root benches model_tester.tcl]
source [file join $root trim trim.tcl]
source [file join $root scripts sweep.tcl]

set name rfout_open
# open: this in place of the port
set open_ohms 1e9
# tone from 15 ns, then the procedure's detector wait, in whole steps
set step 15e-12
set tone_on 15e-9
set settle [dict get [trim::waits] -detector_wait]
set stop [expr {$step * ceil(($tone_on + $settle) / $step)}]

# one load, run by signoff at --at rfout_load
proc bench {} {
    global env root step tone_on stop
    set folder $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    if {![info exists env(SIGNOFF_RFOUT_LOAD)]} { error "rfout_open: run with --at rfout_load=OHMS" }
    cd $folder

    # the procedure's codes, RFOUT in 50 ohm
    set picked [tester::trim $header $netlist $folder]
    if {![dict get $picked completed]} {
        error "rfout_open: the trim on the model reaches no BIAS code at the target in 50 ohm"
    }
    set cap [dict get $picked cap]
    set bias [dict get $picked bias]
    set tester_header [dict get $picked header]
    set model_header [dict get $picked figures model_header]
    set card [file join $folder tester fit model.lib]
    set vdd [fit::supply $tester_header]

    # whole circuit on transistors at those codes
    # trapezoidal: gear at 15 ps took 0.3 dB off the tone here
    set deck "GNSS LNA whole circuit, RFOUT load\n.include $tester_header\n.include $netlist\n"
    append deck ".include [file join $root benches board.inc]\n.option reltol=1e-4\n"
    append deck "VSUPPLY SUPPLY 0 {vdd}\n"
    append deck "VSOURCE SOURCE 0 dc 0 sin(0 $fit::tone 1.6g $tone_on)\nRSOURCE SOURCE PORT1 50\n"
    append deck "RLOAD PORT2 0 {rfout_load}\n"
    append deck "XBOARD PORT1 PORT2 VDET SUPPLY board cap=$cap bias=$bias\n"
    append deck ".control\nset num_threads=1\nsave v(PORT2) v(VDET)\ntran $step [format %.6g $stop] 0 $step\n"
    append deck "linearize v(PORT2) v(VDET)\nwrdata transient.dat v(PORT2) v(VDET)\n.endc\n.end\n"
    fit::write transient.sp $deck
    fit::ngspice transient.sp transient.log
    lassign [exec python3 -c {
import sys
sys.path.insert(0, sys.argv[1])
import measure
time, (port, detector) = measure.read_wrdata("transient.dat", 2)
step, tone_on, stop = (float(word) for word in sys.argv[2:5])
# linearize may end a step short of the requested end
if abs(time[-1] - stop) > step:
    raise measure.MeasureError(f"run ends at {time[-1]:g} s, not {stop:g} s")
stop = time[-1]
print(measure.window_mean(time, detector, 0.0, tone_on),
      measure.window_mean(time, detector, stop - 20e-9, stop),
      measure.tone_amplitude(time, port, measure.CENTRE_HZ, stop, 32))
} [file join $root benches] $step $tone_on $stop] off on amplitude
    set ratio [expr {($off - $on) / ($vdd - $off)}]

    # the procedure on the model with the same load
    tester::clear
    file mkdir [file join $folder loaded]
    set law [dict get $picked law_volts]
    set loaded [trim::run [list tester::reading $model_header $card [file join $folder loaded] "{rfout_load}"] tester::wait -law_volts $law]
    set trim_cap [dict get $loaded cap]
    set trim_bias [dict get $loaded bias]
    if {$env(SIGNOFF_RFOUT_LOAD) == 50 && ($trim_cap != $cap || $trim_bias != $bias)} {
        error "rfout_open: the reader at {rfout_load} trims to CAP $trim_cap BIAS $trim_bias in 50 ohm, the one at 50 to CAP $cap BIAS $bias"
    }

    # S21 into 50 ohm at the codes it picked
    tester::sweeps model $model_header $card $folder model [list [list model.dat $trim_cap $trim_bias]]
    tester::sweeps extracted $tester_header $netlist $folder extracted [list [list extracted.dat $trim_cap $trim_bias]]

    puts "cap_code = $cap"
    puts "bias_code = $bias"
    puts [format "vdet_off_v = %.6f" $off]
    puts [format "vdet_on_v = %.6f" $on]
    puts [format "det_ratio = %.6f" $ratio]
    puts [format "inferred_gain_db = %.4f" [trim::gain_db $ratio $law $fit::tone]]
    puts [format "law_volts = %.6f" $law]
    puts [format "gain_db = %.4f" [expr {20 * log10(2 * $amplitude / $fit::tone)}]]
    puts [format "rfout_mv = %.4f" [expr {1e3 * $amplitude}]]
    puts "trim_cap_code = $trim_cap"
    puts "trim_bias_code = $trim_bias"
    puts [format "trim_ratio = %.6f" [dict get $loaded r]]
    puts [format "trim_gain_db = %.4f" [dict get $loaded gain_db]]
    puts [format "trim_model_s21_db = %.4f" [tester::centre_db model.dat]]
    puts [format "trim_extracted_s21_db = %.4f" [tester::centre_db extracted.dat]]
}

proc record {} {
    global name open_ohms step tone_on settle stop
    set config [configuration $name]
    set runs [sweep_bench $config $name typ [list --at rfout_load=50,$open_ohms -j 2] build/review/$name]
    if {[llength $runs] != 2} {
        error "$name: [llength $runs] runs"
    }
    set figures [dict create]
    foreach run $runs {
        lassign $run where values
        set load [expr {[dict get $where rfout_load] == 50 ? "loaded" : "open"}]
        dict set figures $load $values
    }
    if {[dict size $figures] != 2} {
        error "$name: no run with 50 ohm or none open"
    }
    set loaded [dict get $figures loaded]
    set open [dict get $figures open]
    foreach code {cap_code bias_code} {
        if {[figure $loaded $code] != [figure $open $code]} {
            error "$name: the two runs trimmed to different codes"
        }
    }
    set cap [expr {int([figure $loaded cap_code])}]
    set bias [expr {int([figure $loaded bias_code])}]

    set transistor_rows {}
    set trim_rows {}
    foreach load {loaded open} label {"50 ohm" open} {
        set values [dict get $figures $load]
        lappend transistor_rows [format "| %s | %.4f | %.4f | %.4f | %.2f | %s | %.2f |" $label \
            [figure $values vdet_off_v] [figure $values vdet_on_v] [figure $values det_ratio] \
            [figure $values inferred_gain_db] \
            [if {$load eq "loaded"} { format %.2f [figure $values gain_db] } else { string cat none }] \
            [figure $values rfout_mv]]
        set trim_cap [expr {int([figure $values trim_cap_code])}]
        set trim_bias [expr {int([figure $values trim_bias_code])}]
        if {$trim_cap == $cap && $trim_bias == $bias} {
            set outcome "the procedure's codes"
        } else {
            set outcome "lands off the right code (CAP $cap, BIAS $bias)"
        }
        lappend trim_rows [format "| %s | %d | %d | %.4f | %.2f | %.2f | %.2f | %s |" $label \
            $trim_cap $trim_bias [figure $values trim_ratio] [figure $values trim_gain_db] \
            [figure $values trim_model_s21_db] [figure $values trim_extracted_s21_db] $outcome]
    }
    set high [expr {[figure $open inferred_gain_db] - [figure $loaded inferred_gain_db]}]
    set swing [expr {[figure $open rfout_mv] / [figure $loaded rfout_mv]}]
    set output [expr {($swing - 1) / (1 / 50.0 - $swing / $open_ohms)}]

    set handle [open doc/$name.md w]
    puts $handle "# RFOUT open against 50 ohm\n"
    puts $handle "The detector senses RFOUT, which the source-follower buffer drives through an output resistance of a few tens of ohms, so its reading depends on the load on RFOUT.\n"
    puts $handle "Written by `make rfout-open` (scripts/rfout_open.tcl) from `signoff sim` on a copy of signoff/gnss_lna.toml with one command bench of its own, at typ's process and passives (tt, typical) and at the tester condition, 1.08 V and 70 C. Open means [format %g [expr {$open_ohms / 1e9}]] Gohm on RFOUT in place of the 50 ohm load. The codes are those the trim procedure picks on the model with RFOUT in 50 ohm, CAP $cap and BIAS $bias.\n"
    puts $handle "## The whole circuit on transistors\n"
    puts $handle "Every block is extracted (capacitance). The transient runs to [format %.0f [expr {$stop * 1e9}]] ns in trapezoidal steps of [format %.0f [expr {$step * 1e12}]] ps, with the -35 dBm 1.6 GHz tone from [format %.0f [expr {$tone_on * 1e9}]] ns. VDET off is the mean before the tone, and VDET on the mean over the last 20 ns, after the procedure's own detector wait of [format %.0f [expr {$settle * 1e9}]] ns (six time constants at the worst corner's detector load). r divides by the 1.08 V supply, as the tester does, and trim::gain_db infers the gain from r with the lot's law constant of [format %.5f [figure $loaded law_volts]] V, calibrated on the part itself (typ is its own lot's nominal part). The gain and the RFOUT tone are the port-2 fundamental over the last 32 cycles.\n"
    puts $handle "| RFOUT | VDET off (V) | VDET on (V) | r | Inferred gain (dB) | Gain into 50 ohm (dB) | RFOUT tone (mV) |"
    puts $handle "|---|---|---|---|---|---|---|"
    puts $handle [join $transistor_rows \n]
    puts $handle "\nOpen, the RFOUT tone is [format %.2f [expr {20 * log10($swing)}]] dB larger, which puts the buffer's output resistance at [format %.0f $output] ohm, and the reading infers [format %.2f $high] dB more gain than in 50 ohm.\n"
    puts $handle "## The trim procedure on the model\n"
    puts $handle "The model is fitted from block runs on the same netlists at the tester condition. The procedure runs on the model's board with RFOUT in 50 ohm, and again with RFOUT open. S21 at 1.6 GHz is into 50 ohm at the tester condition and at the codes that each trim picks, on the model and on the extracted blocks. The open case is a listed trim case, not a test that fails: a 50 ohm termination on RFOUT is a precondition of the procedure.\n"
    puts $handle "| RFOUT | CAP | BIAS | r | Inferred gain (dB) | S21, model (dB) | S21, extracted (dB) | Outcome |"
    puts $handle "|---|---|---|---|---|---|---|---|"
    puts $handle [join $trim_rows \n]
    close $handle
}

if {$argv eq "bench"} {
    bench
} else {
    record
}
