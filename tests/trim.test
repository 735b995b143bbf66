package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. trim trim.tcl]

# synthetic part
namespace eval part {
    variable vdd 1.08
    variable quiescent 0.85
    # law constant the part is built with
    variable law $::trim::law_volts
    variable source 11.247e-3
    variable parts [dict create]
}

# I0 by the integral over half a period
# Independent of the series in trim.tcl; the trapezoid rule is exact to
# rounding here because the integrand is smooth and periodic.
proc part::i0 {x} {
    set steps 200
    set sum 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set weight [expr {$k == 0 || $k == $steps ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * exp($x * cos(acos(-1) * $k / $steps))}]
    }
    return [expr {$sum / $steps}]
}

# r of a part with gain G (dB)
proc part::ratio {gain} {
    variable source
    variable law
    set amplitude [expr {pow(10, $gain / 20.0) * $source / 2}]
    return [expr {[i0 [expr {$amplitude / $law}]] - 1}]
}

# drop: dB below the peak at each CAP; gains: dB at the peak CAP for each BIAS
# off: tone-off readings by {cap bias}; readings: replaced readings by {cap bias tone}
proc part::make {name drop gains args} {
    variable parts
    dict set parts $name [dict merge [dict create drop $drop gains $gains off {} readings {}] $args]
}

proc part::gain {name cap bias} {
    variable parts
    set part [dict get $parts $name]
    return [expr {[lindex [dict get $part gains] $bias] - [lindex [dict get $part drop] $cap]}]
}

proc part::reader {name cap bias tone} {
    variable parts
    variable vdd
    variable quiescent
    set part [dict get $parts $name]
    if {[dict exists $part readings [list $cap $bias $tone]]} {
        return [dict get $part readings [list $cap $bias $tone]]
    }
    set off $quiescent
    if {[dict exists $part off [list $cap $bias]]} {
        set off [dict get $part off [list $cap $bias]]
    }
    if {$tone eq "off"} {
        return $off
    }
    set r [ratio [gain $name $cap $bias]]
    return [expr {$off - $r * ($vdd - $off)}]
}

proc part::waiter {seconds reason} {}

# events of one run, readings and waits in order
proc part::logged {name args} {
    variable events {}
    set result [trim::run [list part::log_reading $name] part::log_wait {*}$args]
    return $result
}

proc part::log_reading {name cap bias tone} {
    variable events
    set volts [reader $name $cap $bias $tone]
    lappend events [list reading $cap $bias $tone]
    return $volts
}

proc part::log_wait {seconds reason} {
    variable events
    lappend events [list wait $reason $seconds]
}

proc pick {name args} {
    set result [trim::run [list part::reader $name] part::waiter {*}$args]
    return [list [dict get $result cap] [dict get $result bias]]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# BIAS rows at the tester condition, from the bias sweep record
set gains(ss) {13.21 13.62 13.97 14.28 14.54 14.78 15.00 15.19}
set gains(tt) {13.04 13.46 13.82 14.13 14.40 14.64 14.86 15.05}
set gains(ff) {13.16 13.57 13.92 14.23 14.49 14.73 14.93 15.12}

# tank curves, dB below the peak
set drop(centre_5) {4.09 3.01 1.94 0.97 0.26 0.00 0.26 0.97 1.94 3.01 4.09 5.12 6.09 6.99 7.83 8.60}
set drop(centre_10) [lreverse $drop(centre_5)]
# from the tank's 1/sqrt(C) tuning, Q 4
set drop(tank_7) {5.49 4.39 3.30 2.27 1.35 0.62 0.16 0.00 0.14 0.52 1.06 1.67 2.32 2.97 3.60 4.19}
set drop(lopsided_4) {0.80 0.60 0.40 0.20 0.00 1.50 3.00 4.50 6.00 7.50 9.00 10.50 12.00 13.50 15.00 16.50}
set drop(centre_6.7) {5.80 4.82 3.77 2.68 1.63 0.72 0.13 0.02 0.44 1.24 2.25 3.34 4.40 5.42 6.37 7.25}
set drop(centre_7.3) {6.37 5.42 4.40 3.34 2.25 1.24 0.44 0.02 0.13 0.72 1.63 2.68 3.77 4.82 5.80 6.73}
set drop(centre_6.5) {5.61 4.61 3.55 2.47 1.43 0.57 0.07 0.07 0.57 1.43 2.47 3.55 4.61 5.61 6.55 7.42}
set drop(centre_8.5) [lreverse $drop(centre_6.5)]
set drop(centre_-1) {0.26 0.97 1.94 3.01 4.09 5.12 6.09 6.99 7.83 8.60 9.33 10.00 10.63 11.22 11.78 12.30}
set drop(centre_16) [lreverse $drop(centre_-1)]

# own checks of the synthetic part
test part-1 {the test's own I0 against the table} -body {
    list [format %.6f [part::i0 0.5]] [format %.6f [part::i0 1]] [format %.6f [part::i0 2]]
} -result {1.063483 1.266066 2.279585}

# a = 10^0.7 * 5.6235 mV = 28.184 mV, a / law = 0.57285,
# I0 = 1 + 0.082040 + 0.001683 + 0.000015 = 1.083738
test part-2 {a part at 14 dB reads r 0.0837} -setup {
    set kept $part::law
    set part::law 0.0492
} -body {
    format %.4f [part::ratio 14.0]
} -cleanup {
    set part::law $kept
} -result 0.0837

# I0 and the law
test bessel-1 {I0 against the table} -body {
    list [format %.6f [trim::bessel_i0 0.5]] [format %.6f [trim::bessel_i0 1]] \
        [format %.6f [trim::bessel_i0 2]] [trim::bessel_i0 0]
} -result {1.063483 1.266066 2.279585 1.0}

test bessel-2 {inverse of I0(1)} -body {
    near [trim::bessel_i0_inverse 1.266066] 1.0 1e-5
} -result 1

test bessel-3 {inverse at r 0} -body {
    trim::bessel_i0_inverse 1.0
} -result 0.0

test bessel-4 {inverse round trip, r up to 50} -body {
    set worst 0
    foreach r {1e-6 1e-3 0.01 0.1 0.3 1 3 10 20 50} {
        set x [trim::bessel_i0_inverse [expr {1 + $r}]]
        set worst [expr {max($worst, abs([trim::bessel_i0 $x] - 1 - $r) / (1 + $r))}]
    }
    expr {$worst < 1e-12}
} -result 1

test bessel-5 {inverse against the independent I0} -body {
    set worst 0
    foreach x {0.05 0.3 0.679 1.5 3 5.7} {
        set back [trim::bessel_i0_inverse [part::i0 $x]]
        set worst [expr {max($worst, abs($back - $x))}]
    }
    expr {$worst < 1e-9}
} -result 1

test bessel-6 {inverse below 1 is refused} -body {
    trim::bessel_i0_inverse 0.99
} -returnCodes error -match glob -result {*below 1*}

# 20 log10(2 * 0.0415 / 11.247e-3) = 20 log10(7.37975) = 17.3608 dB
test gain-1 {gain at r = I0(1) - 1, amplitude = law_volts} -body {
    near [trim::gain_db 0.26607 0.0415 11.247e-3] 17.3608 1e-3
} -result 1

# 20 log10(2 * 0.051875 / 11.247e-3) = 20 log10(9.22468) = 19.2990 dB
test gain-2 {gain at the same r with the law constant 1.25 times} -body {
    near [trim::gain_db 0.26607 0.051875 11.247e-3] 19.2990 1e-3
} -result 1

test gain-3 {gain at r 0} -body {
    trim::gain_db 0 0.0415 11.247e-3
} -result -Inf

test gain-4 {gain at r below the tolerance} -body {
    trim::gain_db -0.01 0.0415 11.247e-3
} -returnCodes error -match glob -result {*below zero*}

test gain-5 {run returns the gain at a known r} -body {
    set r 0.2660658777520082
    proc known_r {cap bias tone} [string map [list @r $r] {
        if {$tone eq "off"} {
            return 0.85
        }
        set r [expr {$cap == 7 ? @r : 0.05}]
        return [expr {0.85 - $r * (1.08 - 0.85)}]
    }]
    set result [trim::run known_r part::waiter -law_volts 0.0415]
    list [dict get $result cap] [dict get $result bias] \
        [near [dict get $result gain_db] 17.3608 1e-3] [near [dict get $result r] $r 1e-12]
} -result {7 0 1 1}

# peak found
foreach {number curve expected} {
    1 centre_5 5
    2 centre_10 10
    3 tank_7 7
    4 lopsided_4 4
    5 centre_6.7 7
    6 centre_7.3 7
    7 centre_6.5 6
    8 centre_8.5 8
} {
    part::make $curve $drop($curve) $gains(tt)
    test peak-$number "peak of $curve at CAP $expected" -body {
        pick $curve
    } -result [list $expected 3]
}

test peak-9 {unequal neighbours, both ways} -body {
    list [expr {[part::gain centre_6.7 6 0] > [part::gain centre_6.7 8 0]}] \
        [expr {[part::gain centre_7.3 6 0] < [part::gain centre_7.3 8 0]}]
} -result {1 1}

# BIAS pick with the build constant
set drop(centre_4) {3.01 1.94 0.97 0.26 0.00 0.26 0.97 1.94 3.01 4.09 5.12 6.09 6.99 7.83 8.60 9.33}
set drop(centre_6) {5.12 4.09 3.01 1.94 0.97 0.26 0.00 0.26 0.97 1.94 3.01 4.09 5.12 6.09 6.99 7.83}
foreach {process peak} {ss 4 tt 5 ff 6} {
    part::make $process $drop(centre_$peak) $gains($process)
    # first code at 14 dB in the row
    set crossing 0
    while {[lindex $gains($process) $crossing] < 14} {
        incr crossing
    }
    set right($process) [list $peak $crossing]
    test bias-$process "BIAS pick on the $process row, build constant" -body {
        pick $process
    } -result $right($process)
}

test bias-rows {right code from each table} -body {
    list $right(ss) $right(tt) $right(ff)
} -result {{4 3} {5 3} {6 3}}

test bias-reading {readings in order} -body {
    set result [trim::run [list part::reader tt] part::waiter]
    set expected [list [list 0 0 off]]
    for {set cap 0} {$cap <= 15} {incr cap} {
        lappend expected [list $cap 0 off] [list $cap 0 on]
    }
    for {set bias 0} {$bias <= 3} {incr bias} {
        lappend expected [list 5 $bias off] [list 5 $bias on]
    }
    set taken {}
    foreach reading [dict get $result readings] {
        lappend taken [lrange $reading 0 2]
    }
    list [expr {$taken eq $expected}] [lindex [dict get $result readings] 0] \
        [llength [dict get $result readings]]
} -result {1 {0 0 off 0.85} 41}

test bias-target {the target option moves the pick} -body {
    pick tt -target_db 14.5
} -result {5 5}

# missing and garbled readings
foreach {number where value message} {
    1 {7 0 on} {} {*missing reading at CAP 7 BIAS 0 tone on*}
    2 {0 0 off} {} {*missing reading at CAP 0 BIAS 0 tone off*}
    3 {5 2 off} {} {*missing reading at CAP 5 BIAS 2 tone off*}
    4 {7 0 on} abc {*garbled reading 'abc' at CAP 7 BIAS 0 tone on: not a number*}
    5 {7 0 on} NaN {*garbled reading 'NaN' at CAP 7 BIAS 0 tone on: NaN*}
    6 {7 0 on} -0.2 {*garbled reading '-0.2' at CAP 7 BIAS 0 tone on: negative*}
    7 {7 0 on} 1.3 {*garbled reading '1.3' at CAP 7 BIAS 0 tone on: above VDD*}
    8 {12 0 on} 0.851 {*garbled reading at CAP 12 BIAS 0: r -0.004348 below zero*}
    9 {0 0 off} 1.08 {*garbled reading '1.08' at CAP 0 BIAS 0 tone off*VDD*}
    10 {5 1 on} {0.8 0.7} {*garbled reading '0.8 0.7' at CAP 5 BIAS 1 tone on: not a number*}
} {
    part::make garbled-$number $drop(centre_5) $gains(tt) readings [dict create $where $value]
    test reading-$number "reading '$value' at $where" -body {
        pick garbled-$number
    } -returnCodes error -match glob -result $message
}

test reading-11 {r just below zero, within the tolerance} -body {
    part::make slightly_negative $drop(centre_5) $gains(tt) readings [dict create {12 0 on} 0.85001]
    pick slightly_negative
} -result {5 3}

test reading-12 {error code and the readings taken} -body {
    catch {pick garbled-1} message options
    list [dict get $options -errorcode] [lindex [dict get $options -readings] end]
} -result {{TRIM MISSING} {7 0 on {}}}

proc no_contact {cap bias tone} {
    error "no contact"
}

test reading-13 {reader that fails} -body {
    trim::run no_contact part::waiter
} -returnCodes error -match glob -result {*reader failed at CAP 0 BIAS 0 tone off: no contact*}

# failures
test fail-1 {CAP maximum at code 0} -body {
    part::make peak_0 $drop(centre_-1) $gains(tt)
    pick peak_0
} -returnCodes error -match glob -result {*tank out of range: largest r * at CAP 0 BIAS 0 (VDET off 0.85 V, on *}

test fail-2 {CAP maximum at code 15} -body {
    part::make peak_15 $drop(centre_16) $gains(tt)
    pick peak_15
} -returnCodes error -match glob -result {*tank out of range: largest r * at CAP 15 BIAS 0*}

test fail-3 {no BIAS code reaches the target} -body {
    set low {}
    foreach gain $gains(ss) {
        lappend low [expr {$gain - 1.5}]
    }
    part::make low $drop(centre_5) $low
    pick low
} -returnCodes error -match glob -result {*no BIAS code reaches the target 14 dB at CAP 5: largest 13.690 dB at BIAS 7*}

test fail-4 {oscillating part: tone-off falls at CAP 9 to 11} -body {
    part::make oscillating $drop(centre_5) $gains(tt) \
        off [dict create {9 0} 0.80 {10 0} 0.78 {11 0} 0.80]
    pick oscillating
} -returnCodes error -match glob -result {*oscillating part: tone-off reading 0.8 V at CAP 9 BIAS 0 departs -0.05 V*}

test fail-5 {oscillating part: tone-off falls at BIAS 4 only} -body {
    set late {}
    foreach gain $gains(tt) {
        lappend late [expr {$gain - 0.8}]
    }
    part::make oscillating_bias $drop(centre_5) $late off [dict create {5 4} 0.83]
    pick oscillating_bias
} -returnCodes error -match glob -result {*oscillating part: tone-off reading 0.83 V at CAP 5 BIAS 4*}

test fail-6 {tone-off drift within the share} -body {
    part::make drifting $drop(centre_5) $gains(tt) off [dict create {9 0} 0.848 {5 2} 0.8521]
    pick drifting
} -result {5 3}

test fail-7 {the same falls within a wider -oscillation share} -body {
    pick oscillating -oscillation 0.5
} -result {5 3}

test fail-8 {error codes} -body {
    set codes {}
    foreach name {peak_0 peak_15 low oscillating} {
        catch {pick $name} message options
        lappend codes [lindex [dict get $options -errorcode] 1]
    }
    set codes
} -result {TANK TANK TARGET OSCILLATION}

test option-1 {unknown option} -body {
    pick tt -law 0.04
} -returnCodes error -match glob -result {*unknown option -law*}

test option-2 {option not a number} -body {
    pick tt -vdd high
} -returnCodes error -match glob -result {*option -vdd is not a finite number*}

test option-3 {options in pairs} -body {
    pick tt -vdd
} -returnCodes error -match glob -result {*options come in pairs*}

# waits: 6 * 13.7e3 * (22 + 1.2) pF, 6 * 8.2e3 * (3 + 10) pF, the 5 us wake-up
set bias_wait [expr {6 * 13.7e3 * 23.2e-12}]
set cap_wait [expr {6 * 8.2e3 * 13e-12}]
set power_up_wait 5e-6

test wait-1 {default durations} -body {
    set waits [trim::waits]
    list [near [dict get $waits -bias_wait] 1.90704e-6 1e-18] \
        [near [dict get $waits -detector_wait] 6.396e-7 1e-18] \
        [near [dict get $waits -power_up_wait] 5e-6 1e-18]
} -result {1 1 1}

test wait-2 {waits issued in order, tt part} -body {
    part::logged tt
    set expected [list [list wait power-up $power_up_wait] [list reading 0 0 off]]
    lappend expected [list reading 0 0 off] [list reading 0 0 on]
    for {set cap 1} {$cap <= 15} {incr cap} {
        lappend expected [list wait cap $cap_wait] [list reading $cap 0 off] [list reading $cap 0 on]
    }
    lappend expected [list wait cap $cap_wait] [list reading 5 0 off] [list reading 5 0 on]
    for {set bias 1} {$bias <= 3} {incr bias} {
        lappend expected [list wait bias $bias_wait] [list reading 5 $bias off] [list reading 5 $bias on]
    }
    set mismatch {}
    foreach event $part::events want $expected {
        if {[lindex $event 0] eq "wait" && [lindex $want 0] eq "wait"} {
            if {[lindex $event 1] ne [lindex $want 1] || ![near [lindex $event 2] [lindex $want 2] 1e-18]} {
                lappend mismatch [list $event $want]
            }
        } elseif {$event ne $want} {
            lappend mismatch [list $event $want]
        }
    }
    set mismatch
} -result {}

# one wait before each reading whose codes changed, none otherwise
proc wait_walk {events} {
    set faults {}
    set cap 0
    set bias 0
    set pending {}
    set first [lindex $events 0]
    if {[lrange $first 0 1] ne {wait power-up}} {
        lappend faults "first event $first"
    }
    foreach event [lrange $events 1 end] {
        if {[lindex $event 0] eq "wait"} {
            lappend pending [lindex $event 1]
            continue
        }
        lassign $event - new_cap new_bias
        set needed {}
        if {$new_cap != $cap} {
            lappend needed cap
        }
        if {$new_bias != $bias} {
            lappend needed bias
        }
        if {$pending ne $needed} {
            lappend faults "waits {$pending} before $event, needed {$needed}"
        }
        set cap $new_cap
        set bias $new_bias
        set pending {}
    }
    return $faults
}

test wait-3 {a wait for every code change, several parts} -body {
    set faults {}
    foreach name {centre_10 tank_7 ss ff} {
        part::logged $name
        lappend faults {*}[wait_walk $part::events]
    }
    set faults
} -result {}

test wait-4 {counts on the tt part} -body {
    part::logged tt
    set counts [dict create power-up 0 cap 0 bias 0]
    foreach event $part::events {
        if {[lindex $event 0] eq "wait"} {
            dict incr counts [lindex $event 1]
        }
    }
    set counts
} -result {power-up 1 cap 16 bias 3}

test wait-5 {waits overridden} -body {
    part::logged tt -power_up_wait 1e-3 -bias_wait 2e-5 -detector_wait 3e-6
    set seen [dict create]
    foreach event $part::events {
        if {[lindex $event 0] eq "wait"} {
            dict set seen [lindex $event 1] [lindex $event 2]
        }
    }
    set seen
} -result {power-up 1e-3 cap 3e-6 bias 2e-5}

test wait-6 {power-up wait follows a longer bias wait} -body {
    part::logged tt -bias_wait 2e-5
    lindex $part::events 0
} -result {wait power-up 2e-5}

test wait-7 {power-up wait follows a larger gate resistance} -setup {
    set saved $trim::gate_resistance
    set trim::gate_resistance 100e3
} -body {
    near [dict get [trim::waits] -power_up_wait] [expr {6 * 100e3 * 23.2e-12}] 1e-18
} -cleanup {
    set trim::gate_resistance $saved
} -result 1

# lot calibration: readings of a calibration part whose constant is known
proc part::calibration {gain law} {
    variable vdd
    variable quiescent
    variable source
    set amplitude [expr {pow(10, $gain / 20.0) * $source / 2}]
    set r [expr {[i0 [expr {$amplitude / $law}]] - 1}]
    return [list $quiescent [expr {$quiescent - $r * ($vdd - $quiescent)}]]
}

test calibrate-1 {constant recovered at several gains} -body {
    set result {}
    foreach gain {12.5 13.4 15.0} {
        lassign [part::calibration $gain $part::law] off on
        lappend result [near [trim::calibrate $off $on $gain] $part::law 1e-9]
    }
    set result
} -result {1 1 1}

test calibrate-2 {lots 8% low and 3% high} -body {
    set result {}
    foreach factor {0.92 1.03} {
        lassign [part::calibration 13.4 [expr {$part::law * $factor}]] off on
        lappend result [near [trim::calibrate $off $on 13.4] [expr {$part::law * $factor}] 1e-9]
    }
    set result
} -result {1 1}

test calibrate-3 {a lot's constant moves the pick to the right code} -setup {
    set saved $part::law
    set part::law [expr {$saved * 0.92}]
} -body {
    lassign [part::calibration 13.4 $part::law] off on
    set lot [trim::calibrate $off $on 13.4]
    list [pick tt] [pick tt -law_volts $lot]
} -cleanup {
    set part::law $saved
} -result {{5 1} {5 3}}

test calibrate-4 {missing readings} -body {
    set codes {}
    foreach {off on s21} {{} 0.84 13.4 0.85 {} 13.4 0.85 0.84 {} 0.85 { } 13.4} {
        catch {trim::calibrate $off $on $s21} message options
        lappend codes [lindex [dict get $options -errorcode] 1]
    }
    set codes
} -result {MISSING MISSING MISSING MISSING}

test calibrate-5 {garbled readings} -body {
    set codes {}
    foreach {off on s21} {0.85x 0.84 13.4 nan 0.84 13.4 0.85 -0.1 13.4 1.2 0.84 13.4
            0.85 0.84 13.4dB 0.85 0.84 nan 0.85 0.84 1e6} {
        catch {trim::calibrate $off $on $s21} message options
        lappend codes [lindex [dict get $options -errorcode] 1]
    }
    set codes
} -result {GARBLED GARBLED GARBLED GARBLED GARBLED GARBLED GARBLED}

test calibrate-6 {no tone in the reading} -body {
    trim::calibrate 0.85 0.85 13.4
} -returnCodes error -match glob -result {*calibration reading shows no tone: r 0 *}

test calibrate-7 {a lot constant half as large again is refused} -body {
    lassign [part::calibration 13.4 [expr {$part::law * 1.5}]] off on
    catch {trim::calibrate $off $on 13.4} message options
    list [dict get $options -errorcode] [string match {*lies more than 15% from the characterised*} $message]
} -result {{TRIM CALIBRATION} 1}

test calibrate-8 {options} -body {
    set result {}
    foreach arguments {{-vdd} {-law 0.04} {-vdd 0} {-source_volts x}} {
        catch {trim::calibrate 0.85 0.84 13.4 {*}$arguments} message options
        lappend result [lindex [dict get $options -errorcode] 1]
    }
    set result
} -result {OPTION OPTION OPTION OPTION}

# law constant off: listed, a miss does not fail the file
set misses {}
set hits {}
set broken {}
foreach process {ss tt ff} {
    foreach {label factor} {
        "25% low" 0.75
        "10% low" 0.9
        "10% high" 1.1
        "25% high" 1.25
    } {
        set case "BIAS pick, $process row, law constant $label"
        set law [expr {$part::law * $factor}]
        set expected "CAP [lindex $right($process) 0] BIAS [lindex $right($process) 1]"
        if {[catch {pick $process -law_volts $law} picked options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "TRIM"} {
                lappend broken "$case: $picked"
                continue
            }
            lappend misses "$case: expected $expected, picked none ($picked)"
        } elseif {$picked ne $right($process)} {
            lappend misses "$case: expected $expected, picked CAP [lindex $picked 0] BIAS [lindex $picked 1]"
        } else {
            lappend hits "$case: CAP [lindex $picked 0] BIAS [lindex $picked 1]"
        }
    }
}

# Run alone with tclsh tests/trim.test; the exit status is 1 on a failed test.
set failed [expr {$::tcltest::numTests(Failed) + [llength $broken]}]
cleanupTests
foreach line $hits {
    puts "listed hit: $line"
}
foreach line $misses {
    puts "listed miss: $line"
}
foreach line $broken {
    puts "listed case broke: $line"
}
exit [expr {$failed > 0}]
