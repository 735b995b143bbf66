package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set work [file join [temporaryDirectory] shared_fits]

# A child run: the bench's sources with fit::model standing in, slow enough
# that two children overlap; each call leaves a mark in calls.
set child {
    source [lindex $argv 0]
    proc fit::model {header netlist folder with_detector} {
        set channel [open [file join [lindex $::argv 1] calls] a]
        puts $channel [pid]
        close $channel
        after 1500
        file mkdir $folder
        return [list [dict create buffer_resistance 27.5] [dict create nominal_cap 5]]
    }
    puts [fit::shared_model [lindex $argv 2] [lindex $argv 3] [file join $env(SIGNOFF_DIR) fit]]
}

proc texts {header netlist} {
    global work
    set channel [open [file join $work header.spice] w]
    puts $channel $header
    close $channel
    set channel [open [file join $work cells.spice] w]
    puts $channel $netlist
    close $channel
}

# children started together, each with its own SIGNOFF_DIR; returns their outputs
proc children {runs} {
    global work here child env
    set script [file join $work child.tcl]
    set channel [open $script w]
    puts $channel $child
    close $channel
    set pipes {}
    foreach run $runs {
        set env(SIGNOFF_DIR) [file join $work {*}$run]
        file mkdir $env(SIGNOFF_DIR)
        lappend pipes [open |[list tclsh $script [file join $here .. benches model_fit.tcl] $work \
            [file join $work header.spice] [file join $work cells.spice]] r]
    }
    unset env(SIGNOFF_DIR)
    set outputs {}
    foreach pipe $pipes {
        lappend outputs [string trim [read $pipe]]
        close $pipe
    }
    return $outputs
}

proc calls {} {
    global work
    if {![file exists [file join $work calls]]} { return 0 }
    set channel [open [file join $work calls]]
    set count [llength [split [string trim [read $channel]] \n]]
    close $channel
    return $count
}

proc fresh {} {
    global work
    file delete -force $work
    file mkdir $work
    texts "* typ\n.lib models.lib mos_tt\n.option seed=1\n.temp 70" "* The cells of bench rf\nR1 a b 1k"
}

test shared-1 {runs of one bench with the same inputs fit once and read one result} -setup fresh -body {
    set outputs [children {{signoff spec rf slow_hot} {signoff spec rf slow_cold} {signoff spec rf typ_sample_1}}]
    list [calls] [llength [lsort -unique $outputs]] [string match */signoff/spec/rf/*/fit [lindex [lindex $outputs 0] 2]]
} -result {1 1 1}

test shared-2 {benches share no fit} -setup fresh -body {
    set outputs [children {{signoff spec rf typ} {signoff spec whole typ} {signoff spec iip3 typ}}]
    list [calls] [llength [lsort -unique $outputs]]
} -result {3 3}

test shared-3 {a changed netlist fits again, a changed comment or a nominal seed does not} -setup fresh -body {
    children {{signoff spec rf slow_hot}}
    texts "* slow_cold\n.lib models.lib mos_tt\n.option seed=7\n.temp 70" "* The cells of bench rf, again\nR1 a b 1k"
    children {{signoff spec rf slow_cold}}
    set first [calls]
    texts "* typ\n.lib models.lib mos_tt\n.option seed=1\n.temp 70" "* The cells of bench rf\nR1 a b 2k"
    children {{signoff spec rf typ}}
    list $first [calls]
} -result {1 2}

test shared-4 {a mismatch sample's seed is part of its inputs} -setup fresh -body {
    texts "* typ sample 1\n.lib models.lib mos_tt_mismatch\n.option seed=1\n.temp 70" "R1 a b 1k"
    children {{signoff spec rf typ_sample_1}}
    texts "* typ sample 2\n.lib models.lib mos_tt_mismatch\n.option seed=2\n.temp 70" "R1 a b 1k"
    children {{signoff spec rf typ_sample_2}}
    calls
} -result 2

test shared-5 {outside a sign-off's spec folder every run fits alone} -setup fresh -body {
    children {{records rf typ} {records rf slow_hot}}
    list [calls] [file exists [file join $work shared]]
} -result {2 0}

test shared-6 {a lock left by a run that has gone is cleared} -setup fresh -body {
    children {{signoff spec rf typ}}
    set entry [lindex [glob [file join $work signoff shared rf *]] 0]
    file delete $entry
    # a process number that no process holds
    set channel [open $entry.lock w]
    puts $channel 999999999
    close $channel
    children {{signoff spec rf slow_hot}}
    list [calls] [file exists $entry] [file exists $entry.lock]
} -result {2 1 0}

# Run alone with tclsh tests/shared.test; the exit status is 1 on a failed test.
set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]
