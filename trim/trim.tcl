package require Tcl 8.6

namespace eval trim {
    # detector law constant (V), characterised at tt and 70 C
    # Production calibrates it once per lot (trim::calibrate); this value only
    # bounds a lot's constant, which may lie within calibration_window of it.
    variable law_volts 0.04474
    variable calibration_window 0.15

    # gate isolation, worst corner
    variable gate_resistance 13.7e3
    # DC block
    variable block_capacitance 22e-12
    # M1 input
    variable input_capacitance 1.2e-12
    # detector load, worst corner
    variable detector_load 8.2e3
    # detector filter, VDET's and the drain's
    variable filter_capacitance 3e-12
    # tester load on VDET
    variable tester_capacitance 10e-12
    # wake-up from EN rising, the wake_up row's limit
    variable wake_up 5e-6

    # option defaults
    # The core's current drops the rail through the supply feed, which moves the
    # quiescent VDET by about 1% of its headroom from BIAS 0 to BIAS 7, so the
    # oscillation check allows 5%.
    variable defaults {
        -vdd 1.08
        -target_db 14
        -source_volts 11.247e-3
        -oscillation 0.05
    }

    # tolerance on a negative r, read as zero
    variable negative_tolerance 1e-4
}

# modified Bessel function of order zero
proc trim::bessel_i0 {x} {
    set x [expr {abs(double($x))}]
    if {$x > 700} {
        error "trim: bessel_i0 argument $x out of range"
    }
    set quarter [expr {$x * $x / 4.0}]
    set term 1.0
    set sum 1.0
    for {set k 1} {$k < 1000} {incr k} {
        set term [expr {$term * $quarter / ($k * $k)}]
        set sum [expr {$sum + $term}]
        if {$term < 1e-17 * $sum} {
            break
        }
    }
    return $sum
}

# order one, the slope of I0
proc trim::bessel_i1 {x} {
    set x [expr {double($x)}]
    set quarter [expr {$x * $x / 4.0}]
    set term [expr {$x / 2.0}]
    set sum $term
    for {set k 1} {$k < 1000} {incr k} {
        set term [expr {$term * $quarter / ($k * ($k + 1))}]
        set sum [expr {$sum + $term}]
        if {abs($term) <= 1e-17 * abs($sum)} {
            break
        }
    }
    return $sum
}

# x >= 0 with I0(x) = y
proc trim::bessel_i0_inverse {y} {
    if {![string is double -strict $y] || $y != $y || $y < 1} {
        error "trim: bessel_i0_inverse of $y, below 1"
    }
    set y [expr {double($y)}]
    if {$y == 1.0} {
        return 0.0
    }
    # bracket
    set low 0.0
    set high 1.0
    while {[bessel_i0 $high] < $y} {
        set low $high
        set high [expr {2 * $high}]
        if {$high > 700} {
            error "trim: bessel_i0_inverse of $y out of range"
        }
    }
    # Newton inside the bracket, halving where a step leaves it
    # I0(x) >= 1 + x^2/4, so 2 sqrt(y - 1) is never below the root.
    set x [expr {min(2 * sqrt($y - 1), $high)}]
    for {set i 0} {$i < 200} {incr i} {
        set miss [expr {[bessel_i0 $x] - $y}]
        if {$miss == 0} {
            return $x
        }
        if {$miss > 0} {
            set high $x
        } else {
            set low $x
        }
        set next [expr {$x - $miss / [bessel_i1 $x]}]
        if {!($next > $low && $next < $high)} {
            set next [expr {($low + $high) / 2}]
        }
        if {abs($next - $x) <= 1e-15 * $next || $high - $low <= 1e-15 * $high} {
            return $next
        }
        set x $next
    }
    return $x
}

# inferred S21 into 50 ohm (dB)
proc trim::gain_db {r law_volts source_volts} {
    variable negative_tolerance
    if {$r < -$negative_tolerance} {
        error "trim: r $r below zero"
    }
    set amplitude [expr {$law_volts * [bessel_i0_inverse [expr {1.0 + max($r, 0.0)}]]}]
    if {$amplitude <= 0} {
        return -Inf
    }
    return [expr {20 * log10(2 * $amplitude / $source_volts)}]
}

# default waits (s); the power-up wait is the longer of the wake-up and the bias wait in force
proc trim::waits {{bias {}}} {
    variable gate_resistance
    variable block_capacitance
    variable input_capacitance
    variable detector_load
    variable filter_capacitance
    variable tester_capacitance
    variable wake_up
    if {$bias eq {}} {
        set bias [expr {6 * $gate_resistance * ($block_capacitance + $input_capacitance)}]
    }
    set detector [expr {6 * $detector_load * ($filter_capacitance + $tester_capacitance)}]
    set power_up [expr {max($bias, $wake_up)}]
    return [dict create -power_up_wait $power_up -bias_wait $bias -detector_wait $detector]
}

# error with its case and the readings so far
proc trim::fail {kind message readings} {
    return -code error -errorcode [list TRIM $kind] -level 2 -readings $readings "trim: $message"
}

# the lot's law constant from one part: the tester's readings at the CAP step's
# code and BIAS 0, and S21 (dB) there from a network analyser
proc trim::calibrate {off on s21_db args} {
    variable law_volts
    variable calibration_window
    set options [dict create -vdd 1.08 -source_volts 11.247e-3]
    if {[llength $args] % 2} {
        fail OPTION "options come in pairs: $args" {}
    }
    foreach {name value} $args {
        if {$name ni {-vdd -source_volts}} {
            fail OPTION "unknown option $name" {}
        }
        if {![string is double -strict $value] || $value != $value || !($value > 0) || $value > 1e300} {
            fail OPTION "option $name must be a finite number above zero: '$value'" {}
        }
        dict set options $name $value
    }
    set vdd [dict get $options -vdd]
    set readings [list [list off $off] [list on $on] [list s21 $s21_db]]
    foreach {name value} [list off $off on $on] {
        if {[string trim $value] eq ""} {
            fail MISSING "missing calibration reading, tone $name" $readings
        }
        if {![string is double -strict $value] || $value != $value} {
            fail GARBLED "garbled calibration reading '$value', tone $name: not a number" $readings
        }
        if {$value < 0 || $value >= $vdd} {
            fail GARBLED "garbled calibration reading '$value', tone $name: outside 0 to VDD $vdd V" $readings
        }
    }
    if {[string trim $s21_db] eq ""} {
        fail MISSING "missing calibration S21" $readings
    }
    if {![string is double -strict $s21_db] || $s21_db != $s21_db || abs($s21_db) > 100} {
        fail GARBLED "garbled calibration S21 '$s21_db' dB" $readings
    }
    set r [expr {($off - $on) / ($vdd - $off)}]
    if {!($r > 0)} {
        fail CALIBRATION "calibration reading shows no tone: r [format %.4g $r]\
            (VDET off $off V, on $on V)" $readings
    }
    set amplitude [expr {pow(10, $s21_db / 20.0) * [dict get $options -source_volts] / 2}]
    set law [expr {$amplitude / [bessel_i0_inverse [expr {1.0 + $r}]]}]
    if {abs($law / $law_volts - 1) > $calibration_window} {
        fail CALIBRATION "lot constant [format %.5g $law] V lies more than\
            [format %.0f [expr {100 * $calibration_window}]]% from the characterised\
            $law_volts V (r [format %.4g $r] at S21 $s21_db dB)" $readings
    }
    return $law
}

proc trim::run {reader waiter args} {
    variable defaults
    variable law_volts
    variable negative_tolerance

    # options
    if {[llength $args] % 2} {
        fail OPTION "options come in pairs: $args" {}
    }
    set options [dict merge $defaults [dict create -law_volts $law_volts]]
    set given [dict create]
    foreach {name value} $args {
        if {$name ni {-vdd -target_db -law_volts -source_volts -oscillation
                -power_up_wait -bias_wait -detector_wait}} {
            fail OPTION "unknown option $name" {}
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            fail OPTION "option $name is not a finite number: '$value'" {}
        }
        dict set given $name $value
    }
    set options [dict merge $options $given]
    foreach name {-vdd -law_volts -source_volts} {
        if {!([dict get $options $name] > 0)} {
            fail OPTION "option $name must be above zero: [dict get $options $name]" {}
        }
    }
    foreach name {-oscillation -power_up_wait -bias_wait -detector_wait} {
        if {[dict exists $options $name] && [dict get $options $name] < 0} {
            fail OPTION "option $name must not be negative: [dict get $options $name]" {}
        }
    }
    set bias_wait {}
    if {[dict exists $given -bias_wait]} {
        set bias_wait [dict get $given -bias_wait]
    }
    set waits [dict merge [waits $bias_wait] [dict filter $given key *_wait]]
    set options [dict merge $options $waits]
    set vdd [expr {double([dict get $options -vdd])}]

    set state [dict create reader $reader waiter $waiter vdd $vdd readings {} \
        cap 0 bias 0 waits $waits options $options]

    # power-up, quiescent reading
    wait state [dict get $waits -power_up_wait] power-up
    set quiescent [reading state 0 0 off]
    if {$quiescent >= $vdd} {
        fail GARBLED "garbled reading '$quiescent' at CAP 0 BIAS 0 tone off:\
            quiescent reading at or above VDD $vdd V" [dict get $state readings]
    }
    dict set state quiescent $quiescent

    # CAP of largest r at BIAS 0
    set best {}
    for {set cap 0} {$cap <= 15} {incr cap} {
        set point [measure state $cap 0]
        if {$best eq {} || [dict get $point r] > [dict get $best r]} {
            set best $point
        }
    }
    set cap [dict get $best cap]
    if {$cap == 0 || $cap == 15} {
        fail TANK "tank out of range: largest r [format %.5g [dict get $best r]] at CAP $cap\
            BIAS 0 (VDET off [dict get $best off] V, on [dict get $best on] V)" \
            [dict get $state readings]
    }

    # first BIAS at the target
    set target [dict get $options -target_db]
    set highest {}
    for {set bias 0} {$bias <= 7} {incr bias} {
        set point [measure state $cap $bias]
        set gain [gain_db [dict get $point r] [dict get $options -law_volts] \
            [dict get $options -source_volts]]
        dict set point gain_db $gain
        if {$gain >= $target} {
            return [dict create cap $cap bias $bias gain_db $gain r [dict get $point r] \
                readings [dict get $state readings]]
        }
        if {$highest eq {} || $gain > [dict get $highest gain_db]} {
            set highest $point
        }
    }
    fail TARGET "no BIAS code reaches the target $target dB at CAP $cap: largest\
        [format %.3f [dict get $highest gain_db]] dB at BIAS [dict get $highest bias]\
        (r [format %.5g [dict get $highest r]], VDET off [dict get $highest off] V,\
        on [dict get $highest on] V)" [dict get $state readings]
}

# waits issued through the waiter
proc trim::wait {state_name seconds reason} {
    upvar 1 $state_name state
    {*}[dict get $state waiter] $seconds $reason
}

# sets the codes, waiting for each change
proc trim::codes {state_name cap bias} {
    upvar 1 $state_name state
    if {$cap != [dict get $state cap]} {
        dict set state cap $cap
        wait state [dict get $state waits -detector_wait] cap
    }
    if {$bias != [dict get $state bias]} {
        dict set state bias $bias
        wait state [dict get $state waits -bias_wait] bias
    }
}

# one checked reading
proc trim::reading {state_name cap bias tone} {
    upvar 1 $state_name state
    codes state $cap $bias
    set where "at CAP $cap BIAS $bias tone $tone"
    if {[catch {{*}[dict get $state reader] $cap $bias $tone} volts]} {
        fail READER "reader failed $where: $volts" [dict get $state readings]
    }
    dict lappend state readings [list $cap $bias $tone $volts]
    set readings [dict get $state readings]
    if {[string trim $volts] eq ""} {
        fail MISSING "missing reading $where" $readings
    }
    if {![string is double -strict $volts]} {
        fail GARBLED "garbled reading '$volts' $where: not a number" $readings
    }
    if {$volts != $volts} {
        fail GARBLED "garbled reading '$volts' $where: NaN" $readings
    }
    if {$volts < 0} {
        fail GARBLED "garbled reading '$volts' $where: negative" $readings
    }
    set vdd [dict get $state vdd]
    if {$volts > $vdd} {
        fail GARBLED "garbled reading '$volts' $where: above VDD $vdd V" $readings
    }
    return [expr {double($volts)}]
}

# tone off and on at one pair of codes
proc trim::measure {state_name cap bias} {
    upvar 1 $state_name state
    variable negative_tolerance
    set vdd [dict get $state vdd]
    set quiescent [dict get $state quiescent]
    set off [reading state $cap $bias off]
    # oscillation
    set share [dict get $state options -oscillation]
    set allowed [expr {$share * ($vdd - $quiescent)}]
    if {abs($off - $quiescent) > $allowed} {
        fail OSCILLATION "oscillating part: tone-off reading $off V at CAP $cap BIAS $bias\
            departs [format %.4g [expr {$off - $quiescent}]] V from the quiescent $quiescent V,\
            more than $share of VDD - VDET ([format %.4g $allowed] V)" \
            [dict get $state readings]
    }
    if {$off >= $vdd} {
        fail GARBLED "garbled reading '$off' at CAP $cap BIAS $bias tone off:\
            at or above VDD $vdd V" [dict get $state readings]
    }
    # The tone step settles with the detector's time constant, and no wait is
    # issued for it here: the tester waits the detector wait after each switch.
    set on [reading state $cap $bias on]
    set r [expr {($off - $on) / ($vdd - $off)}]
    if {$r < -$negative_tolerance} {
        fail GARBLED "garbled reading at CAP $cap BIAS $bias: r [format %.4g $r] below zero\
            (VDET off $off V, on $on V)" [dict get $state readings]
    }
    return [dict create cap $cap bias $bias off $off on $on r $r]
}
