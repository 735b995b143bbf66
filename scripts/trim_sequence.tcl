# The production trim from power-up on the transistors at the tester condition, recorded in doc/trim_sequence.md

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_fit.tcl]
source [file join $root trim trim.tcl]

namespace eval sequence {
    variable root $::root
    variable cells {"lna_core", "trim_bank", "bias_dac", "out_buffer", "env_detector"}
    variable config build/sequence/sequence.toml
    variable out build/sequence/run
    # bench time-out (minutes)
    variable minutes 120

    # tester condition
    variable temperature 70
    variable vdd 1.08
    variable tone 11.247e-3
    variable centre 1.6e9

    # picks of the part whose schedule is simulated
    variable cap_pick 4
    variable bias_pick 4

    # supply ramp, code pin edges, tone switch
    variable ramp 300e-9
    variable edge 3e-9
    variable tone_edge 2e-9
    # the tester's reading: mean over the last 16 tone periods of a wait
    variable window 10e-9

    # time steps
    # The detector's reading moves with the step while the tone is on, so every
    # tone-on run, sequence and settled alike, steps at 15 ps as the whole bench does.
    variable tone_step 15e-12
    variable fine_step 7.5e-12
    variable quiet_step 5e-9

    # settled runs, with the tester's load in place
    # Without the 10 pF the reading settles about 30 uV lower at the peak code,
    # so the settled runs keep it and last 1 us.
    variable settle 1e-6
    variable drift_window 200e-9
    variable fine 200e-9

    # code pins, in the board's order
    variable pins {cap0 cap1 cap2 cap3 bias0 bias1 bias2}
}

# driver: scratch configuration, one signoff sim run, the record
proc sequence::drive {} {
    variable root
    variable cells
    variable config
    variable out
    variable minutes
    cd $root
    file mkdir [file dirname $config]
    set text [read [set channel [open signoff/gnss_lna.toml]]]
    close $channel
    append text "\n\[\[bench\]\]\nname = \"sequence\"\ncommand = \"tclsh scripts/trim_sequence.tcl\"\n"
    append text "cell = \[$cells\]\nminutes = $minutes\n"
    fit::write $config $text
    set tree [tree]
    file delete -force $out
    set command [list signoff sim $config sequence --corner typ --samples 0 --schematic --out $out]
    # signoff sim exits 1 while any row is unmeasured, so the result file decides
    catch {exec {*}$command 2>@1} output
    puts $output
    set path [file join $out spec sequence typ sequence.txt]
    if {![file exists $path]} {
        error "sequence: no $path from: $command"
    }
    set result [read [set channel [open $path]]]
    close $channel
    fit::write doc/trim_sequence.md [record $result $command $tree]
}

# a part that picks cap_pick and bias_pick: 0.5 dB less a CAP code away, 0.25 dB a BIAS code
proc sequence::part_reading {cap bias tone} {
    variable vdd
    variable cap_pick
    variable bias_pick
    variable events
    lappend events [list reading $cap $bias $tone]
    set off 0.94
    if {$tone eq "off"} {
        return $off
    }
    set gain [expr {14.1 + 0.25 * ($bias - $bias_pick) - 0.5 * abs($cap - $cap_pick)}]
    set amplitude [expr {pow(10, $gain / 20.0) * $::sequence::tone / 2}]
    set ratio [expr {[trim::bessel_i0 [expr {$amplitude / $trim::law_volts}]] - 1}]
    return [expr {$off - $ratio * ($vdd - $off)}]
}

proc sequence::part_wait {seconds reason} {
    variable events
    lappend events [list wait $reason $seconds]
}

# segments and readings of the schedule that trim::run issues for that part
proc sequence::schedule {} {
    variable events {}
    variable vdd
    variable ramp
    variable cap_pick
    variable bias_pick
    set result [trim::run sequence::part_reading sequence::part_wait -vdd $vdd]
    if {[dict get $result cap] != $cap_pick || [dict get $result bias] != $bias_pick} {
        error "sequence: the recorded part picks CAP [dict get $result cap] BIAS [dict get $result bias]"
    }
    # the procedure issues no wait for the tone's step; the tester gives it the detector's
    set tone_wait [dict get [trim::waits] -detector_wait]
    set segments {}
    set readings {}
    set codes {0 0}
    set pending {}
    foreach event $events {
        if {[lindex $event 0] eq "wait"} {
            lassign $event - reason seconds
            if {$reason eq "power-up"} {
                if {[llength $segments]} {
                    error "sequence: power-up wait after the start"
                }
                lappend segments [dict create kind power wait $seconds duration [expr {$ramp + $seconds}] \
                    from $codes to $codes]
            } else {
                lappend pending $reason $seconds
            }
            continue
        }
        lassign $event - cap bias tone
        # code changes, each at the start of its own wait
        set current $codes
        foreach {reason seconds} $pending {
            set from $current
            switch -- $reason {
                cap { lset current 0 $cap }
                bias { lset current 1 $bias }
                default { error "sequence: unknown wait $reason" }
            }
            lappend segments [dict create kind $reason wait $seconds duration $seconds from $from to $current]
        }
        set pending {}
        if {$current ne [list $cap $bias]} {
            error "sequence: codes $codes became $cap $bias without a wait"
        }
        set codes $current
        if {$tone eq "on"} {
            lappend segments [dict create kind tone wait $tone_wait duration $tone_wait from $codes to $codes]
        } elseif {[dict get [lindex $segments end] kind] eq "tone"} {
            error "sequence: tone-off reading at CAP $cap BIAS $bias with no wait after the tone"
        }
        lappend readings [list $cap $bias $tone [expr {[llength $segments] - 1}]]
    }
    return [list $segments $readings]
}

# level of each code pin for a pair of codes
proc sequence::levels {codes} {
    variable vdd
    lassign $codes cap bias
    set levels {}
    foreach code [list $cap $bias] bits {4 3} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend levels [expr {(($code >> $bit) & 1) ? $vdd : 0.0}]
        }
    }
    return $levels
}

proc sequence::drives {} {
    variable pins
    return [join [lmap pin $pins {string toupper drive$pin}]]
}

# the top netlist and the board, with the code pins on drive nodes through the same resistors
proc sequence::board {} {
    variable root
    set drives [drives]
    foreach name {top pins board} path {cells/gnss_lna.sp benches/pins.inc benches/board.inc} {
        set $name [read [set channel [open [file join $root $path]]]]
        close $channel
    }
    # on the schematics, the board's starting guesses take hierarchical names
    set board [fit::schematic_names $board]
    if {![regexp {(?w)^\.subckt pins .*?^\.ends pins$} $pins pins]
            || ![regexp {(?w)^\.subckt lead .*?^\.ends lead$} $board lead]
            || ![regexp {(?w)^\.subckt board .*?^\.ends board$} $board board]} {
        error "sequence: benches/board.inc or benches/pins.inc has no board, lead or pins subcircuit"
    }
    set lines {}
    set removed 0
    set replaced 0
    foreach line [split $pins \n] {
        if {[regexp {^R(CAP|BIAS)\dUP } $line]} {
            incr removed
            continue
        }
        if {[regexp {^R(CAP|BIAS)(\d)DOWN (\S+) VSS \{(\S+) \+ 1t\*} $line -> name bit pin resistance]} {
            set line "R$name$bit DRIVE$name$bit $pin $resistance"
            incr replaced
        }
        lappend lines $line
    }
    set pins [join $lines \n]
    regsub {(?n)^\* code pins from the supply through} $pins {* code pins from the tester's drivers through} pins
    set count [regsub {(?n)^\.subckt pins (.*? VSSIN) } $pins ".subckt sequence_pins \\1 $drives " pins]
    incr count [regsub {(?n)^\.ends pins$} $pins {.ends sequence_pins} pins]
    incr count [regsub {(?n)^\.subckt board (PORT1 PORT2 VDET SUPPLY) } $board ".subckt sequence_board \\1 $drives " board]
    incr count [regsub {(?n)^(XPINS .*? VSSIN) pins } $board "\\1 $drives sequence_pins " board]
    incr count [regsub {(?n)^\.ends board$} $board {.ends sequence_board} board]
    if {$removed != 7 || $replaced != 7 || $count != 5} {
        error "sequence: the board's code pins are not as expected ($removed pull-ups, $replaced pull-downs, $count edits)"
    }
    return "$top\n$pins\n\n$lead\n\n$board\n"
}

proc sequence::deck_head {title header netlist} {
    return "$title\n.include $header\n.include $netlist\n.include [file join [pwd] board.sp]\n.option method=gear reltol=1e-4\n"
}

# tone from 50 ohm, switched on over tone_edge
proc sequence::tone_source {} {
    variable tone
    variable centre
    variable tone_edge
    return "BTONE SOURCE 0 v=[format %.6g $tone]*min(time/$tone_edge,1)*sin([format %.16g [expr {2 * $fit::pi * $centre}]]*time)\n"
}

proc sequence::ports {} {
    return "RSOURCE SOURCE PORT1 50\nRLOAD PORT2 0 50\nXBOARD PORT1 PORT2 VDET SUPPLY [drives] sequence_board\n"
}

# one segment of the sequence, from the node voltages that the last one ended with
proc sequence::segment_deck {index segment header netlist} {
    variable vdd
    variable ramp
    variable edge
    variable pins
    variable window
    variable tone_step
    variable quiet_step
    set kind [dict get $segment kind]
    set duration [dict get $segment duration]
    set text [deck_head "GNSS LNA trim sequence, segment $index ($kind)" $header $netlist]
    if {$index > 0} {
        append text ".include segment_[expr {$index - 1}].ic\n"
    }
    if {$kind eq "power"} {
        append text "VSUPPLY SUPPLY 0 pwl(0 0 $ramp $vdd)\n"
    } else {
        append text "VSUPPLY SUPPLY 0 $vdd\n"
    }
    foreach pin $pins from [levels [dict get $segment from]] to [levels [dict get $segment to]] {
        set name [string toupper $pin]
        if {$from == $to} {
            append text "VDRIVE$name DRIVE$name 0 $to\n"
        } else {
            append text "VDRIVE$name DRIVE$name 0 pwl(0 $from $edge $to)\n"
        }
    }
    if {$kind eq "tone"} {
        append text [tone_source]
        set step $tone_step
        set largest $tone_step
    } else {
        append text "VSOURCE SOURCE 0 0\n"
        set step 1e-9
        set largest $quiet_step
    }
    append text [ports]
    append text ".control\nset num_threads=1\nsave v(vdet)\n"
    append text "tran $step $duration 0 $largest\n"
    append text "meas tran reading avg v(vdet) from=[expr {$duration - $window}] to=$duration\n"
    append text "echo \"reading = \$&reading\" > segment_$index.dat\n"
    append text "wrnodev segment_$index.state\n.endc\n.end\n"
    return $text
}

# the state that one segment leaves, less the nodes that a source sets
# An inductor is a short in the operating point that starts each segment, so one
# end of each inductor is left free; its current then starts at the DC value.
proc sequence::carry {index} {
    set lines {}
    foreach line [split [read [set channel [open segment_$index.state]]] \n] {
        if {[regexp -nocase {^\.ic v\((supply|source|drive\w+|\S+\.mid|xboard\.xpins\.\w*bond)\) } $line]} continue
        lappend lines $line
    }
    close $channel
    fit::write segment_$index.ic [join $lines \n]
}

proc sequence::value {path name} {
    set text [read [set channel [open $path]]]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "sequence: $path holds no $name"
    }
    return $value
}

proc sequence::alter_codes {codes} {
    variable pins
    set text ""
    foreach pin $pins level [levels $codes] {
        append text "alter vdrive$pin dc = $level\n"
    }
    return $text
}

proc sequence::mean {name from to} {
    return "meas tran $name avg v(vdet) from=$from to=$to\n"
}

# settled readings at every pair of codes that the schedule visits, and the halved step
proc sequence::settled_deck {header netlist pairs} {
    variable vdd
    variable pins
    variable settle
    variable drift_window
    variable window
    variable fine
    variable tone_step
    variable fine_step
    variable cap_pick
    set text [deck_head "GNSS LNA settled readings" $header $netlist]
    append text "VSUPPLY SUPPLY 0 $vdd\n"
    foreach pin $pins {
        append text "VDRIVE[string toupper $pin] DRIVE[string toupper $pin] 0 0\n"
    }
    append text [tone_source] [ports]
    append text ".control\nset num_threads=1\nsave v(vdet)\n"
    foreach codes $pairs {
        append text [alter_codes $codes] "tran $tone_step $settle 0 $tone_step\n"
        append text "meas tran off find v(vdet) at=0\n"
        append text [mean on [expr {$settle - $window}] $settle]
        append text [mean early [expr {$settle - $drift_window - $window}] [expr {$settle - $drift_window}]]
        append text [mean short [expr {$fine - $window}] $fine]
        append text "echo \"settled $codes \$&off \$&on \$&early \$&short\" >> settled.dat\ndestroy all\n"
    }
    # halved step
    append text [alter_codes [list $cap_pick 0]] "tran $fine_step $fine 0 $fine_step\n"
    append text [mean on [expr {$fine - $window}] $fine]
    append text "echo \"fine $cap_pick 0 \$&on\" >> settled.dat\n"
    append text ".endc\n.end\n"
    return $text
}

# CPU seconds of this process and its children so far
proc sequence::cpu_seconds {} {
    set stat [read [set channel [open /proc/self/stat]]]
    close $channel
    # fields after the command name, which is in parentheses
    set rest [string range $stat [expr {[string last ")" $stat] + 2}] end]
    lassign [lrange $rest 11 14] user system children_user children_system
    return [expr {double($user + $system + $children_user + $children_system) / [exec getconf CLK_TCK]}]
}

# inferred gain of a pair of readings; none where r falls below zero
proc sequence::gain {off on} {
    variable vdd
    variable tone
    if {[catch {trim::gain_db [expr {($off - $on) / ($vdd - $off)}] $trim::law_volts $tone} gain]} {
        return {}
    }
    return $gain
}

proc sequence::difference {a b} {
    if {$a eq {} || $b eq {}} {
        return {}
    }
    return [expr {$a - $b}]
}

proc sequence::decibels {value {format %.3f}} {
    if {$value eq {}} {
        return "r below 0"
    }
    return [format $format $value]
}

# what trim::run picks from a reader, or the codes it asks for beyond the readings
proc sequence::picks {reader} {
    variable vdd
    if {[catch {trim::run $reader sequence::no_wait -vdd $vdd} result]} {
        if {[regexp {reader failed at CAP (\d+) BIAS (\d+) tone (\w+): .*(not settled|not read in the sequence)} $result -> cap bias tone]} {
            return [list beyond [list $cap $bias $tone]]
        }
        return [list error $result]
    }
    return [list cap [dict get $result cap] bias [dict get $result bias] gain_db [dict get $result gain_db]]
}

proc sequence::no_wait {seconds reason} {}

# the transient's readings in the order they were taken while the procedure asks
# for them; after it leaves the schedule, the latest reading at the same codes
proc sequence::replay {cap bias tone} {
    variable replayed
    variable taken
    variable departed
    set request [list $cap $bias $tone]
    if {$departed eq {} && $replayed < [llength $taken] && [lrange [lindex $taken $replayed] 0 2] eq $request} {
        incr replayed
        return [lindex $taken $replayed-1 3]
    }
    if {$departed eq {}} {
        set departed $request
    }
    for {set index [expr {[llength $taken] - 1}]} {$index >= 0} {incr index -1} {
        if {[lrange [lindex $taken $index] 0 2] eq $request} {
            return [lindex $taken $index 3]
        }
    }
    error "CAP $cap BIAS $bias tone $tone was not read in the sequence"
}

proc sequence::lookup {cap bias tone} {
    variable settled
    if {![dict exists $settled [list $cap $bias]]} {
        error "CAP $cap BIAS $bias was not settled"
    }
    return [dict get $settled [list $cap $bias] $tone]
}

# off and on rows of each measure, after the quiescent reading
proc sequence::measures {rows} {
    set pairs {}
    set previous {}
    foreach row $rows {
        if {[lindex $row 2] eq "on"} {
            if {$previous eq {} || [lindex $previous 2] ne "off" || [lrange $previous 0 1] ne [lrange $row 0 1]} {
                error "sequence: tone-on reading at CAP [lindex $row 0] BIAS [lindex $row 1] without its tone-off reading"
            }
            lappend pairs [list $previous $row]
        }
        set previous $row
    }
    return $pairs
}

# same picks, or the same codes asked for beyond the run
proc sequence::same_picks {transient settled} {
    if {[dict exists $transient beyond] && [dict exists $settled beyond]} {
        return [expr {[dict get $transient beyond] eq [dict get $settled beyond]}]
    }
    foreach name {cap bias} {
        if {![dict exists $transient $name] || ![dict exists $settled $name]
                || [dict get $transient $name] != [dict get $settled $name]} {
            return 0
        }
    }
    return 1
}

# the CAP of largest r over the sixteen CAP steps, and the first BIAS at the target
# over the BIAS steps, from the readings as taken (column 4) or settled (column 5)
proc sequence::decisions {rows column} {
    variable vdd
    set cap {}
    set best {}
    set bias {}
    set index 0
    foreach measure [measures $rows] {
        lassign $measure off on
        set off_volts [lindex $off $column]
        set on_volts [lindex $on $column]
        if {$index < 16} {
            set ratio [expr {($off_volts - $on_volts) / ($vdd - $off_volts)}]
            if {$best eq {} || $ratio > $best} {
                set best $ratio
                set cap [lindex $off 0]
            }
        } elseif {$bias eq {}} {
            set gain [gain $off_volts $on_volts]
            if {$gain ne {} && $gain >= [dict get $trim::defaults -target_db]} {
                set bias [lindex $off 1]
            }
        }
        incr index
    }
    return [list $cap $bias]
}

# bench: the sequence in segments, then the settled readings
proc sequence::bench {} {
    global env
    variable temperature
    variable vdd
    variable taken
    variable replayed
    variable departed
    variable settled
    set folder $env(SIGNOFF_DIR)
    set netlist $env(SIGNOFF_NETLIST)
    cd $folder
    set header [fit::header $env(SIGNOFF_HEADER) [file join $folder tester_header.spice] $temperature $vdd]
    fit::write board.sp [board]
    lassign [schedule] segments readings

    # sequence
    set start 0.0
    set starts {}
    set values {}
    set index 0
    foreach segment $segments {
        lappend starts $start
        fit::write segment_$index.sp [segment_deck $index $segment $header $netlist]
        fit::ngspice segment_$index.sp segment_$index.log
        carry $index
        lappend values [value segment_$index.dat reading]
        set start [expr {$start + [dict get $segment duration]}]
        incr index
    }
    set sequence_seconds [cpu_seconds]

    # settled
    set pairs {}
    foreach reading $readings {
        set pair [lrange $reading 0 1]
        if {$pair ni $pairs} {
            lappend pairs $pair
        }
    }
    file delete settled.dat
    fit::write settled.sp [settled_deck $header $netlist $pairs]
    fit::ngspice settled.sp settled.log
    set settled [dict create]
    set shorts [dict create]
    set drift 0.0
    foreach line [split [string trim [read [set channel [open settled.dat]]]] \n] {
        switch -- [lindex $line 0] {
            fine { set fine [lindex $line 3] }
            settled {
                lassign $line - cap bias off on early short
                dict set settled [list $cap $bias] [dict create off $off on $on]
                dict set shorts [list $cap $bias] $short
                set drift [expr {max($drift, abs($on - $early))}]
            }
        }
    }
    close $channel
    if {[dict size $settled] != [llength $pairs] || ![info exists fine]} {
        error "sequence: settled.dat is incomplete"
    }

    # readings as taken
    set taken {}
    set rows {}
    foreach reading $readings {
        lassign $reading cap bias tone segment
        set volts [lindex $values $segment]
        set time [expr {[lindex $starts $segment] + [dict get [lindex $segments $segment] duration]}]
        lappend taken [list $cap $bias $tone $volts]
        lappend rows [list $cap $bias $tone $time $volts [dict get $settled [list $cap $bias] $tone]]
    }
    set replayed 0
    set departed {}
    set transient_picks [picks sequence::replay]
    lappend transient_picks departed $departed
    set settled_picks [picks sequence::lookup]

    set codes [list $::sequence::cap_pick 0]
    set result [dict create rows $rows segments $segments \
        transient_picks $transient_picks settled_picks $settled_picks \
        fine $fine short [dict get $shorts $codes] pick_settled [dict get $settled $codes] \
        drift $drift sequence_seconds $sequence_seconds cpu_seconds [cpu_seconds]]
    fit::write sequence.txt $result

    # figures
    set largest 0.0
    foreach measure [measures $rows] {
        lassign $measure off on
        set error [difference [gain [lindex $off 4] [lindex $on 4]] [gain [lindex $off 5] [lindex $on 5]]]
        if {$error eq {}} {
            error "sequence: r below zero at CAP [lindex $off 0] BIAS [lindex $off 1]"
        }
        set largest [expr {max($largest, abs($error))}]
    }
    puts [format "largest_error_db = %.4f" $largest]
    puts "picks_agree = [same_picks $transient_picks $settled_picks]"
    puts [format "cpu_minutes = %.1f" [expr {[cpu_seconds] / 60}]]
}

proc sequence::microseconds {seconds} {
    format %.3f [expr {$seconds * 1e6}]
}

proc sequence::describe {picks} {
    if {[dict exists $picks beyond]} {
        lassign [dict get $picks beyond] cap bias
        return "goes on to CAP $cap BIAS $bias, which this run does not hold"
    }
    if {[dict exists $picks error]} {
        return "stops ([string map {{trim: } {}} [dict get $picks error]])"
    }
    format "picks CAP %d and BIAS %d (%.3f dB inferred)" [dict get $picks cap] [dict get $picks bias] [dict get $picks gain_db]
}

# the checkout that a run starts from
proc sequence::tree {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    set changed [exec git -C $root status --porcelain -- cells benches models trim]
    if {$changed eq ""} {
        return "at commit $commit"
    }
    set paths [lmap line [split $changed \n] {string range $line 3 end}]
    return "at commit $commit with uncommitted changes to [join $paths {, }]"
}

# doc/trim_sequence.md
proc sequence::record {result command tree} {
    variable ramp
    variable edge
    variable tone_edge
    variable window
    variable settle
    variable drift_window
    variable fine
    variable tone_step
    variable fine_step
    variable quiet_step
    variable cap_pick
    variable bias_pick
    set rows [dict get $result rows]
    set segments [dict get $result segments]
    set waits [dict create]
    set tone_seconds 0.0
    set total 0.0
    foreach segment $segments {
        dict set waits [dict get $segment kind] [dict get $segment wait]
        set total [expr {$total + [dict get $segment duration]}]
        if {[dict get $segment kind] eq "tone"} {
            set tone_seconds [expr {$tone_seconds + [dict get $segment duration]}]
        }
    }

    set table {}
    set largest {}
    foreach measure [measures $rows] {
        lassign $measure off on
        set read [gain [lindex $off 4] [lindex $on 4]]
        set settled [gain [lindex $off 5] [lindex $on 5]]
        set error [difference $read $settled]
        if {$error ne {} && ($largest eq {} || abs($error) > abs([lindex $largest 0]))} {
            set largest [list $error [lindex $off 0] [lindex $off 1]]
        }
        lappend table [format "| %d | %d | %s | %.6f | %.6f | %.6f | %.6f | %s | %s | %s |" \
            [lindex $off 0] [lindex $off 1] [microseconds [lindex $off 3]] \
            [lindex $off 4] [lindex $off 5] [lindex $on 4] [lindex $on 5] \
            [decibels $read] [decibels $settled] [decibels $error %+.4f]]
    }
    set quiescent [lindex $rows 0]
    set transient [dict get $result transient_picks]
    set steady [dict get $result settled_picks]
    lassign [decisions $rows 4] cap_read bias_read
    lassign [decisions $rows 5] cap_settled bias_settled
    set target [format %g [dict get $trim::defaults -target_db]]
    set pick [dict get $result pick_settled]
    set step_error [difference [gain [dict get $pick off] [dict get $result fine]] [gain [dict get $pick off] [dict get $result short]]]
    set nanoseconds {apply {{seconds} {format %.0f [expr {$seconds * 1e9}]}}}

    set text "# Trim sequence from power-up\n\n"
    append text "The trim reads gain through the envelope detector on VDET, so each change must settle before its reading: "
    append text "the detector's load with the tester's 10 pF and the detector's gate feed after a CAP change or a tone step, "
    append text "the gate bias through the 22 pF DC block and the gate isolation resistor after a BIAS change, and the cascode bias after power-up. "
    append text "Here the whole trim runs on the transistors as the tester runs it, and each reading is compared with the settled reading at the same codes.\n\n"

    append text "Written by `make trim-sequence` (scripts/trim_sequence.tcl) from `[join $command]`, $tree. "
    append text "All five blocks are schematics (cells/*.sp) with the top netlist and the board of benches/board.inc, not the extracted layout: "
    append text "the extracted macro takes about 1 CPU second per ns of tone at 15 ps (the former 600 ns whole bench's transient took 563 to 600 s "
    append text "at the four corners in a clean-clone CI run at commit 021da46), which would put the sequence's [format %.1f [expr {$tone_seconds * 1e6}]] us of tone at about "
    append text "[format %.1f [expr {$tone_seconds * 1e9 / 3600}]] CPU hours on one thread, and the settled tone-on runs at about "
    append text "[format %.1f [expr {[llength $table] * $settle * 1e9 / 3600}]] CPU hours more.\n\n"

    append text "The part is the typical process at 70 C and 1.08 V, with the 22 pF DC block and the off-chip Lg on RFIN, 50 ohm on RFOUT, "
    append text "1 Mohm and 10 pF on VDET, and the package model. The supply ramps from 0 in [{*}$nanoseconds $ramp] ns. "
    append text "Sources with [{*}$nanoseconds $edge] ns edges drive the code pins through the board's 1 kohm. "
    append text "The -35 dBm tone (11.247 mV open-circuit amplitude from 50 ohm) starts over [{*}$nanoseconds $tone_edge] ns and stops with the tone-on reading. "
    append text "The codes step in the order and with the waits that trim::run issues for a part that picks CAP $cap_pick and BIAS $bias_pick "
    append text "(a recording reader answers as such a part): [microseconds [dict get $waits power]] us after the supply ramp, "
    append text "[microseconds [dict get $waits cap]] us after each CAP change and [microseconds [dict get $waits bias]] us after each BIAS change. "
    append text "The procedure issues no wait for the tone's step and leaves it to the tester; we give it the detector wait, [microseconds [dict get $waits tone]] us. "
    append text "A reading is the mean VDET over the last [{*}$nanoseconds $window] ns of its wait. The sequence lasts [microseconds $total] us.\n\n"

    append text "The transient runs in [llength $segments] segments, one for each wait, each starting from the node voltages that the last one ended with "
    append text "(one end of each inductor is left to the operating point, so its current starts at the DC value). "
    append text "Tone-on segments step at [format %g [expr {$tone_step * 1e12}]] ps, the others at up to [{*}$nanoseconds $quiet_step] ns. "
    append text "A settled tone-off reading is the operating point at its codes. A settled tone-on reading is the mean over the last "
    append text "[{*}$nanoseconds $window] ns of [microseconds $settle] us with the tone on from that operating point, with the tester's load in place; "
    append text "over their last [{*}$nanoseconds $drift_window] ns these runs moved at most [format %.1f [expr {[dict get $result drift] * 1e6}]] uV. "
    append text "Halving the step to [format %g [expr {$fine_step * 1e12}]] ps moves the tone-on reading at CAP $cap_pick BIAS 0 after [{*}$nanoseconds $fine] ns by "
    append text "[format %+.1f [expr {([dict get $result fine] - [dict get $result short]) * 1e6}]] uV ([decibels $step_error %+.3f] dB of inferred gain); "
    append text "every tone-on run here steps at [format %g [expr {$tone_step * 1e12}]] ps, so both columns carry the same step error.\n\n"

    append text "| CAP | BIAS | Off read at (us) | VDET off, read (V) | VDET off, settled (V) | VDET on, read (V) | VDET on, settled (V) | Gain, read (dB) | Gain, settled (dB) | Error (dB) |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    append text [join $table \n] "\n\n"

    append text [format "The quiescent reading at %s us is %.6f V against %.6f V settled. " \
        [microseconds [lindex $quiescent 3]] [lindex $quiescent 4] [lindex $quiescent 5]]
    append text [format "The largest error is %+.4f dB, at CAP %d BIAS %d. " {*}$largest]
    if {$cap_read == $cap_settled} {
        append text "Over the CAP steps the largest r falls at CAP $cap_read with the readings as taken and settled alike"
    } else {
        append text "Over the CAP steps the largest r falls at CAP $cap_read with the readings as taken and at CAP $cap_settled settled"
    }
    if {$cap_settled != $cap_pick} {
        append text " (the part the schedule was recorded for picks CAP $cap_pick; the schematics leave out the extracted bank's switch and wiring capacitance, 0.27 pF at code 0)"
    }
    append text ". Over the BIAS steps at CAP $cap_pick "
    if {$bias_read eq $bias_settled} {
        append text [expr {$bias_read eq {} ? "the inferred gain stays below $target dB up to BIAS $bias_pick, as taken and settled alike. "
            : "the inferred gain first reaches $target dB at BIAS $bias_read, as taken and settled alike. "}]
    } else {
        append text "the inferred gain first reaches $target dB at [first_bias $bias_read] as taken and at [first_bias $bias_settled] settled. "
    }
    append text "Run on its own with the readings as taken, the procedure [describe $transient]"
    if {[dict get $transient departed] ne {}} {
        lassign [dict get $transient departed] cap bias tone
        append text " (it leaves the simulated schedule when it asks for CAP $cap BIAS $bias with the tone $tone, and from there takes the sequence's latest reading at the same codes)"
    }
    append text "; with the settled readings it [describe $steady]. "
    if {![same_picks $transient $steady]} {
        append text "The picks differ. "
    } elseif {[dict exists $transient beyond]} {
        append text "The picks are the same as far as this run reaches. "
    } else {
        append text "The picks are the same. "
    }
    append text [format "The run took %.1f CPU minutes on one thread, %.1f of them in the sequence.\n" \
        [expr {[dict get $result cpu_seconds] / 60}] [expr {[dict get $result sequence_seconds] / 60}]]
    return $text
}

proc sequence::first_bias {bias} {
    variable bias_pick
    return [expr {$bias eq {} ? "no code up to BIAS $bias_pick" : "BIAS $bias"}]
}

if {[info exists env(SIGNOFF_DIR)]} {
    sequence::bench
} else {
    sequence::drive
}
