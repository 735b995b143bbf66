# Model parameters from block runs on the macro's netlist, and ngspice helpers for the command benches

namespace eval fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable centre 1.6e9
    variable pi 3.14159265358979

    # lumped parts of the board, as typed there
    variable pad_capacitance 150e-15
    variable bias_resistance 12.5e3
    variable source_coil 2.2e-9
    variable tank_coil 2.8e-9
    variable coil_q 10.0
    # each coil's leads, and the estimates of the macro's routes that ride in
    # the OUT and RAIL leads; their 10 fF is left to the fitted tank
    variable lead_inductance 50e-12
    variable route_out 50e-12
    variable route_rail 80e-12
    variable source_inductance [expr {$source_coil + $lead_inductance}]
    variable tank_inductance [expr {$tank_coil + 2 * $lead_inductance + $route_out + $route_rail}]
    variable ground_inductance 0.3e-9
    variable ground_resistance 0.1
    variable detector_load 7.5e3
    variable tester_load 1e6
    variable reference_current 20e-6

    # detector block runs: trapezoidal steps, the first level's settling, each
    # later level's, and the mean over the last 32 cycles of each
    variable detector_step 20e-12
    variable detector_first 300e-9
    variable detector_next 200e-9
    variable detector_window 20e-9

    # -35 dBm from 50 ohm
    variable tone 11.247e-3

    # the macro's board, and probes on its inner nodes
    variable probes {
VSUPPLY SUPPLY 0 {vdd}
VPORT1 PORT1 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 PORT2 0 dc 0 ac 0 portnum 2 z0 50
XBOARD PORT1 PORT2 VDET SUPPLY board cap={cap_code} bias={bias_code}
* AC short on OUT, switched by its value
VSHORT xboard.out shortmid 0
CSHORT shortmid xboard.rail 1e-18
* test currents into OUT and RFOUT
ITANK xboard.rail xboard.out dc 0 ac 0
IRFOUT 0 PORT2 dc 0 ac 0
}
}

# complex numbers as {re im}
proc fit::c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc fit::add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc fit::sub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc fit::mul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc fit::div {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "fit: division by a zero complex number" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc fit::magnitude {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# copy of a corner's header at another temperature and supply
proc fit::header {from to temp vdd} {
    set text [read [set channel [open $from]]]
    close $channel
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.temp\s} $line]} { set line ".temp $temp"; incr count }
        if {[regexp {^\.param vdd=} $line]} { set line ".param vdd=$vdd"; incr count }
        lappend lines $line
    }
    if {$count != 2} { error "fit: header $from has no single .temp and .param vdd line" }
    set channel [open $to w]
    puts $channel [join $lines \n]
    close $channel
    return $to
}

# one ngspice run; a failed run or an error in its log is fatal
proc fit::ngspice {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "fit: ngspice failed on $deck ($message); see $log"
    }
    set text [read [set channel [open $log]]]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|undefined parameter} $line]} {
            error "fit: ngspice reported '$line' on $deck; see $log"
        }
    }
    return $text
}

# rows of numbers from a wrdata file
proc fit::rows {path {columns 0}} {
    if {![file exists $path]} { error "fit: $path was not written" }
    set rows {}
    foreach line [split [read [set channel [open $path]]] \n] {
        if {[string trim $line] eq ""} continue
        set row {}
        foreach word $line {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "fit: $path holds '$word', not a number"
            }
            lappend row [expr {double($word)}]
        }
        if {$columns && [llength $row] != $columns} { error "fit: $path has a row of [llength $row] numbers, not $columns" }
        lappend rows $row
    }
    close $channel
    if {![llength $rows]} { error "fit: $path is empty" }
    return $rows
}

# complex value of a vector at the band centre, from a wrdata file of AC vectors
proc fit::centre_value {path index count} {
    lindex [centre_values $path $count] $index
}

# every vector of such a file at the band centre, one read
proc fit::centre_values {path count} {
    variable centre
    foreach row [rows $path [expr {3 * $count}]] {
        if {abs([lindex $row 0] - $centre) < 1.0} {
            set values {}
            for {set index 0} {$index < $count} {incr index} {
                lappend values [c [lindex $row [expr {3 * $index + 1}]] [lindex $row [expr {3 * $index + 2}]]]
            }
            return $values
        }
    }
    error "fit: $path has no point at [expr {$centre / 1e9}] GHz"
}

proc fit::deck_head {title header netlist} {
    variable root
    return "$title\n.include $header\n.include $netlist\n.include $root/benches/board.inc\n.param cap_code=0 bias_code=0\n.option method=gear reltol=1e-4\n"
}

# code pins by their pull resistors: alter keeps the expanded circuit, where
# alterparam and reset would expand the extracted netlist again for every code
proc fit::codes {cap bias {board xboard}} {
    set text ""
    foreach {name code bits} [list cap $cap 4 bias $bias 3] {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set high [expr {($code >> $bit) & 1}]
            append text "alter r.$board.xpins.r$name${bit}up = [expr {$high ? "1k" : "1t"}]\n"
            append text "alter r.$board.xpins.r$name${bit}down = [expr {$high ? "1t" : "1k"}]\n"
        }
    }
    return $text
}

# tank at every CAP code (BIAS 0), then the follower's output
proc fit::tank_deck {header netlist} {
    variable probes
    set text [deck_head "GNSS LNA model fit, tank and follower" $header $netlist]
    append text $probes ".control\nset num_threads=1\nalter vport1 acmag=0\nalter itank acmag=1\n"
    for {set code 0} {$code < 16} {incr code} {
        append text [codes $code 0] "ac lin 3 1.5e9 1.7e9\n"
        append text "wrdata tank_$code.dat v(xboard.out) v(xboard.rail) v(PORT2)\n"
    }
    append text "alter itank acmag=0\nalter irfout acmag=1\nac lin 3 1.5e9 1.7e9\nwrdata follower.dat v(PORT2)\n.endc\n.end\n"
}

# input and transconductance at every BIAS code with OUT shorted, noise with it open
proc fit::bias_deck {header netlist cap} {
    variable probes
    set text [deck_head "GNSS LNA model fit, input, noise and detector" $header $netlist]
    append text $probes ".control\nset num_threads=1\n"
    for {set code 0} {$code < 8} {incr code} {
        append text [codes $cap $code] "op\n"
        append text "wrdata operating_$code.dat i(vsupply) v(xboard.vdd) v(vdet) v(xboard.iref)\n"
        append text "alter cshort capacitance=1u\nac lin 3 1.5e9 1.7e9\n"
        append text "wrdata input_$code.dat v(xboard.rfin) i(v.xboard.vrfin) i(vshort)\n"
        append text "alter cshort capacitance=1e-18\nnoise v(PORT2) VPORT1 lin 1 1.6e9 1.6e9\nwrdata noise_$code.dat inoise_spectrum\n"
        if {$code == 0} {
            append text "sp lin 3 1.5e9 1.7e9\nwrdata transmission.dat s_2_1\n"
        }
    }
    # HL high at the tank's nearest code and BIAS 0: the supply, the tank's
    # swing into the follower, and the follower's output
    append text [codes $cap 0] "alter r.xboard.xpins.rlinearityup = 1k\nalter r.xboard.xpins.rlinearitydown = 1t\n"
    append text "op\nwrdata operating_high.dat i(vsupply) v(xboard.vdd) v(vdet) v(xboard.iref)\n"
    append text "alter vport1 acmag=0\nalter itank acmag=1\nac lin 3 1.5e9 1.7e9\nwrdata tank_high.dat v(xboard.out) v(xboard.rail) v(PORT2)\n"
    append text "alter itank acmag=0\nalter irfout acmag=1\nac lin 3 1.5e9 1.7e9\nwrdata follower_high.dat v(PORT2)\n"
    append text ".endc\n.end\n"
}

# modified Bessel function I0 and its inverse
proc fit::bessel {x} {
    set term 1.0
    set sum 1.0
    for {set k 1} {$k < 200} {incr k} {
        set term [expr {$term * ($x / 2.0) * ($x / 2.0) / ($k * $k)}]
        set sum [expr {$sum + $term}]
        if {$term < 1e-16 * $sum} break
    }
    return $sum
}
proc fit::bessel_inverse {y} {
    if {$y < 1.0} { error "fit: I0 inverse of $y" }
    set low 0.0
    set high 1.0
    while {[bessel $high] < $y} { set high [expr {2 * $high}] }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[bessel $middle] < $y} { set low $middle } else { set high $middle }
    }
    return [expr {0.5 * ($low + $high)}]
}

# the detector alone, extracted, driven at RFOUT through the buffer's output
# resistance into 50 ohm with the tone's amplitude on RFOUT stepped through
# levels; NB comes from a diode as bias_dac makes it
proc fit::detector_deck {title header netlist levels resistance} {
    variable detector_step
    variable detector_first
    variable detector_next
    variable detector_window
    variable tester_load
    set text "$title\n.include $header\n.include $netlist\n.option method=trap reltol=1e-4\n"
    append text "VSUPPLY VDD 0 {vdd}\n"
    append text "INB VDD nbdiode 21u\n"
    append text "XMNB nbdiode nbdiode 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u\n"
    append text "XRNB nbdiode NB 0 rppd w=0.5u l=39u\nXCNB NB 0 cap_cmim w=37u l=37u\n"
    append text "RENABLE VDD ENABLE 1k\n"
    # one source per level, in series and in phase, each from its own start
    set node 0
    set start 0.0
    set starts {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        set ac [expr {$index == 0 ? "ac 1" : ""}]
        append text "VLEVEL$index DRIVE$index $node dc 0 $ac sin(0 0 1.6g $start)\n"
        set node DRIVE$index
        lappend starts $start
        set start [expr {$start + ($index == 0 ? $detector_first : $detector_next)}]
    }
    set stop $start
    append text "RSOURCE $node RFOUT $resistance\nRLOAD RFOUT 0 50\n"
    append text "XDETECTOR RFOUT VDET NB ENABLE ENABLE VDD 0 env_detector\nRTESTER VDET 0 $tester_load\n"
    append text ".control\nset num_threads=1\nop\nlet off = v(vdet)\necho \"off = \$&off\" > quiescent.dat\n"
    # amplitudes on RFOUT, set through the small-signal gain of the drive
    append text "ac lin 1 1.6e9 1.6e9\nlet scale = 1/abs(v(rfout))\n"
    set previous 0.0
    for {set index 0} {$index < [llength $levels]} {incr index} {
        set step [expr {[lindex $levels $index] - $previous}]
        set previous [lindex $levels $index]
        append text "let amplitude = $step * scale\n"
        append text "alter @vlevel$index\[sin\] = \[ 0 \$&amplitude 1.6e9 [lindex $starts $index] \]\n"
    }
    append text "tran $detector_step $stop 0 $detector_step\n"
    set line ""
    for {set index 0} {$index < [llength $levels]} {incr index} {
        set end [expr {$index + 1 < [llength $starts] ? [lindex $starts [expr {$index + 1}]] : $stop}]
        append text "meas tran on$index avg v(vdet) from=[expr {$end - $detector_window}] to=$end\n"
        append text "meas tran swing$index pp v(rfout) from=[expr {$end - $detector_window}] to=$end\n"
        append line " \$&on$index \$&swing$index"
    }
    append text "echo \"on =$line\" > readings.dat\n.endc\n.end\n"
    return $text
}

# VDET off and on at each RFOUT amplitude, with the detector current's rise
# over its quiescent value; the tester's load on VDET is taken out
proc fit::detector_readings {header netlist folder name levels resistance} {
    variable detector_load
    variable tester_load
    set here [pwd]
    file mkdir $folder
    cd $folder
    try {
        file delete quiescent.dat readings.dat
        write $name.sp [detector_deck "GNSS LNA detector block run" $header $netlist $levels $resistance]
        ngspice $name.sp $name.log
        set text ""
        foreach file {quiescent.dat readings.dat} {
            if {![file exists $file]} { error "fit: $name wrote no $file" }
            append text [read [set channel [open $file]]]
            close $channel
        }
        write $name.dat $text
    } finally {
        cd $here
    }
    set supply [supply $header]
    if {![regexp -line {^off = (\S+)$} $text -> off] || ![string is double -strict $off]} {
        error "fit: $name gives no quiescent VDET"
    }
    set result [dict create off $off supply $supply on {} reading {} rise {} swing {}]
    if {![regexp -line {^on = (.*)$} $text -> values] || [llength $values] != 2 * [llength $levels]} {
        error "fit: $name gives no reading at every level"
    }
    foreach {on swing} $values {
        if {![string is double -strict $on] || ![string is double -strict $swing]} {
            error "fit: $name gives '$on $swing' for a level"
        }
        set share [expr {$detector_load / $tester_load}]
        set rise [expr {(($supply - $on) - $on * $share) / (($supply - $off) - $off * $share) - 1}]
        dict lappend result on $on
        dict lappend result reading [expr {($off - $on) / ($supply - $off)}]
        dict lappend result rise $rise
        dict lappend result swing [expr {$swing / 2}]
    }
    return $result
}

# EKV interpolation of the detector's current against its normalised gate
# voltage x, and the mean rise of a tone of amplitude a over the quiescent
# current, for a law constant and a bias point x0
proc fit::ekv {x} {
    set half [expr {$x / 2.0}]
    set soft [expr {$half > 30 ? $half : log(1 + exp($half))}]
    return [expr {$soft * $soft}]
}
proc fit::ekv_rise {amplitude law inversion} {
    variable pi
    set points 64
    set sum 0.0
    for {set i 0} {$i < $points} {incr i} {
        set phase [expr {2 * $pi * ($i + 0.5) / $points}]
        set sum [expr {$sum + [ekv [expr {$inversion + $amplitude * cos($phase) / $law}]]}]
    }
    return [expr {$sum / $points / [ekv $inversion] - 1}]
}

# law constant that gives a rise at one amplitude, for a bias point
proc fit::ekv_law {amplitude rise inversion} {
    if {!($rise > 0)} { error "fit: detector rise $rise at [format %.4g $amplitude] V is not above zero" }
    set low 1e-4
    set high 10.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[ekv_rise $amplitude $middle $inversion] > $rise} { set low $middle } else { set high $middle }
    }
    return [expr {sqrt($low * $high)}]
}

# law and bias point through two readings; a second reading above the
# exponential's own is held at the weak-inversion end
proc fit::ekv_fit {first second} {
    lassign $first low_amplitude low_rise
    lassign $second high_amplitude high_rise
    set deepest -20.0
    set miss [expr {[ekv_rise $high_amplitude [ekv_law $low_amplitude $low_rise $deepest] $deepest] - $high_rise}]
    if {$miss <= 0} {
        return [list [ekv_law $low_amplitude $low_rise $deepest] $deepest]
    }
    set low $deepest
    set high 20.0
    if {[ekv_rise $high_amplitude [ekv_law $low_amplitude $low_rise $high] $high] - $high_rise > 0} {
        error "fit: detector readings [list $first $second] need a law beyond strong inversion"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set miss [expr {[ekv_rise $high_amplitude [ekv_law $low_amplitude $low_rise $middle] $middle] - $high_rise}]
        if {$miss > 0} { set low $middle } else { set high $middle }
    }
    set inversion [expr {0.5 * ($low + $high)}]
    return [list [ekv_law $low_amplitude $low_rise $inversion] $inversion]
}

# all block runs and the fit, in folder; returns a dict of model parameters and
# figures. Only the trim reads the detector, so a fit for a corner's rows may
# leave its block runs out, and its model keeps the default law.
proc fit::run {header netlist folder {with_detector 1}} {
    variable centre
    variable pi
    variable pad_capacitance
    variable bias_resistance
    variable source_coil
    variable tank_coil
    variable source_inductance
    variable tank_inductance
    variable coil_q
    variable ground_inductance
    variable ground_resistance
    variable detector_load
    variable tester_load
    variable reference_current
    variable tone

    set header [file normalize $header]
    set netlist [file normalize $netlist]
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        set omega [expr {2 * $pi * $centre}]
        set parameters [dict create]
        set figures [dict create]

        # tank: what the coil leaves of the measured admittance
        write tank.sp [tank_deck $header $netlist]
        ngspice tank.sp tank.log
        # The leads add inductance and no loss, so the model's Q is the coil's
        # loss over the whole inductance.
        set coil [c [expr {$omega * $tank_coil / $coil_q}] [expr {$omega * $tank_inductance}]]
        dict set parameters tank_inductance $tank_inductance
        dict set parameters tank_q [expr {$coil_q * $tank_inductance / $tank_coil}]
        dict set parameters source_inductance $source_inductance
        dict set parameters source_q [expr {$coil_q * $source_inductance / $source_coil}]
        dict set parameters pad_capacitance $pad_capacitance
        set best 0
        set nearest 1e99
        for {set code 0} {$code < 16} {incr code} {
            lassign [centre_values tank_$code.dat 3] out rail port
            set swing [sub $out $rail]
            set admittance [sub [div [c 1] $swing] [div [c 1] $coil]]
            set capacitance [expr {[lindex $admittance 1] / $omega}]
            dict set parameters tank_capacitance_$code $capacitance
            dict set parameters tank_conductance_$code [lindex $admittance 0]
            dict set figures follower_$code [magnitude [div $port $swing]]
            # resonance with the coil's loss folded in
            set resonance [expr {1.0 / (2 * $pi * sqrt($tank_inductance * $capacitance))}]
            dict set figures resonance_$code $resonance
            if {abs($resonance - $centre) < $nearest} {
                set nearest [expr {abs($resonance - $centre)}]
                set best $code
            }
        }
        dict set figures nominal_cap $best
        set follower [dict get $figures follower_$best]
        set output [sub [div [c 1] [centre_value follower.dat 0 1]] [c 0.02]]
        set resistance [lindex [div [c 1] $output] 0]
        if {$resistance <= 0} { error "fit: follower output resistance $resistance ohm" }
        dict set parameters buffer_resistance $resistance
        dict set parameters buffer_gain [expr {$follower * ($resistance + 50.0) / 50.0}]

        # input: Zb - Zs = (1 + gm Zs) / (j w Cgs), solved for gm and Cgs
        write bias.sp [bias_deck $header $netlist $best]
        ngspice bias.sp bias.log
        set source_resistance [expr {$omega * $source_coil / $coil_q}]
        set zs [c [expr {$source_resistance + $ground_resistance}] [expr {$omega * ($source_inductance + $ground_inductance)}]]
        for {set code 0} {$code < 8} {incr code} {
            lassign [centre_values input_$code.dat 3] vin iin ishort
            set admittance [sub [div $iin $vin] [c [expr {1.0 / $bias_resistance}] [expr {$omega * $pad_capacitance}]]]
            set branch [div [c 1] $admittance]
            set w [mul [sub $branch $zs] [c 0 $omega]]
            lassign $zs zr zi
            lassign $w wr wi
            # gm zr - cgs wr = -1 ; gm zi - cgs wi = 0
            set determinant [expr {-$zr * $wi + $wr * $zi}]
            set gm [expr {$wi / $determinant}]
            set cgs [expr {$zi / $determinant}]
            if {$gm <= 0 || $cgs <= 0} { error "fit: BIAS $code gives gm $gm S and Cgs $cgs F" }
            set predicted [expr {$gm * [magnitude [div [c 1] [mul [c 0 [expr {$omega * $cgs}]] $branch]]]}]
            dict set parameters transconductance_$code $gm
            dict set parameters gate_capacitance_$code $cgs
            dict set parameters cascode_share_$code [expr {[magnitude [div $ishort $vin]] / $predicted}]

            lassign [lindex [rows operating_$code.dat 8] 0] - supply - pin - vdet - iref
            set detector [expr {($pin - $vdet) / $detector_load - $vdet / $tester_load}]
            dict set parameters supply_current_$code [expr {-$supply - $detector}]
            dict set figures input_noise_$code [lindex [lindex [rows noise_$code.dat 2] 0] 1]
            if {$code == 0} {
                dict set parameters detector_current $detector
                dict set parameters reference_resistance [expr {$iref / $reference_current}]
                dict set figures pin $pin
                dict set figures quiescent $vdet
            }
        }

        # HL high, from the bias run's end
        lassign [lindex [rows operating_high.dat 8] 0] - supply
        dict set parameters linearity_current [expr {-$supply - [dict get $parameters detector_current] - [dict get $parameters supply_current_0]}]
        lassign [centre_values tank_high.dat 3] out rail port
        set follower [magnitude [div $port [sub $out $rail]]]
        set output [sub [div [c 1] [centre_value follower_high.dat 0 1]] [c 0.02]]
        set resistance_high [lindex [div [c 1] $output] 0]
        if {$resistance_high <= 0} { error "fit: follower output resistance $resistance_high ohm with HL high" }
        dict set parameters buffer_resistance_high $resistance_high
        dict set parameters buffer_gain_high [expr {$follower * ($resistance_high + 50.0) / 50.0}]

        # S21 at the tank's nearest code and BIAS 0
        set transmission [magnitude [centre_value transmission.dat 0 1]]
        dict set figures transmission_db [expr {20 * log10($transmission)}]

        if {!$with_detector} {
            return [list $parameters $figures]
        }

        # detector: transient block runs at that tone on RFOUT and 3 dB above
        set low [expr {$transmission * $tone / 2}]
        set levels [list $low [expr {$low * pow(10, 3 / 20.0)}]]
        set readings [detector_readings $header $netlist [pwd] detector $levels $resistance]
        lassign [ekv_fit [list [lindex $levels 0] [lindex [dict get $readings rise] 0]] \
            [list [lindex $levels 1] [lindex [dict get $readings rise] 1]]] law inversion
        dict set parameters detector_load $detector_load
        dict set parameters detector_law $law
        dict set parameters detector_inversion $inversion
        dict set figures detector_levels $levels
        dict set figures detector_off [dict get $readings off]
        dict set figures detector_on [dict get $readings on]
        dict set figures detector_reading [dict get $readings reading]
        dict set figures detector_swing [dict get $readings swing]

        # reading against gain from the fitted law, for the datasheet
        set supply [dict get $readings supply]
        set off [dict get $readings off]
        set share [expr {$detector_load / $tester_load}]
        set curve "# gain_db reading\n"
        for {set gain 6.0} {$gain <= 22.0} {set gain [expr {$gain + 0.5}]} {
            set rise [ekv_rise [expr {pow(10, $gain / 20.0) * $tone / 2}] $law $inversion]
            set on [expr {($supply - (1 + $rise) * (($supply - $off) - $off * $share)) / (1 + $share)}]
            append curve "$gain [expr {($off - $on) / ($supply - $off)}]\n"
        }
        write detector_curve.txt $curve
    } finally {
        cd $here
    }
    return [list $parameters $figures]
}

proc fit::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The board names the blocks' inner nodes as the extracted macro does
# (xdut.xbias_turn); a deck on the schematics takes this copy at path, with
# their hierarchical names (xdut.xbias.turn) and its includes from the root.
proc fit::schematic_board {path} {
    variable root
    set channel [open [file join $root benches board.inc]]
    set text [schematic_names [read $channel]]
    close $channel
    regsub -all -line {^\.include (\S+)$} $text ".include [file join $root {\1}]" text
    write $path $text
    return $path
}

# the board's flat names of the blocks' inner nodes, made hierarchical
proc fit::schematic_names {text} {
    regsub -all {xdut\.(xcore|xbank|xbias|xbuffer|xdetector)_} $text {xdut.\1.} text
    return $text
}

# .model card of the fitted parameters
proc fit::model_card {parameters path} {
    set text ".model gnss_lna_fit gnss_lna\n"
    dict for {name value} $parameters {
        append text "+ $name=[format %.8g $value]\n"
    }
    write $path $text
}

# a corner's header without the kit's model libraries, for the model's decks
proc fit::model_header {from to} {
    set lines {}
    foreach line [split [read [set channel [open $from]]] \n] {
        if {[regexp {^\.lib\s} $line] || [regexp {^\.include\s.*/libs\.tech/} $line]} continue
        lappend lines $line
    }
    close $channel
    write $to [join $lines \n]
    return $to
}

# supply of a header
proc fit::supply {header} {
    set text [read [set channel [open $header]]]
    close $channel
    if {![regexp -line {^\.param vdd=(\S+)$} $text -> vdd]} { error "fit: $header sets no vdd" }
    return $vdd
}

# the model on the same board
proc fit::model_deck {title header card body} {
    variable root
    set text "$title\n.include $header\n.include $card\n.include $root/benches/model_board.inc\n"
    # The model's transients use trapezoidal steps: gear damps the tone in its
    # tanks, and at 40 ps it read the detector 20% low.
    append text ".param cap_code=0 bias_code=0\n$body"
}

namespace eval fit {
    variable model_ports {
VSUPPLY SUPPLY 0 {vdd}
VPORT1 PORT1 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 PORT2 0 dc 0 ac 0 portnum 2 z0 50
XBOARD PORT1 PORT2 VDET SUPPLY model_board cap={cap_code} bias={bias_code}
}
}

# channel noise factor per BIAS code, so that the model's input noise is the transistors'
proc fit::noise_gamma {header parameters figures folder} {
    variable model_ports
    set here [pwd]
    cd $folder
    try {
        set cap [dict get $figures nominal_cap]
        foreach gamma {0 1} {
            set trial $parameters
            for {set code 0} {$code < 8} {incr code} { dict set trial noise_gamma_$code $gamma }
            model_card $trial gamma_$gamma.lib
            set body "$model_ports.control\nset num_threads=1\n"
            for {set code 0} {$code < 8} {incr code} {
                append body [codes $cap $code] "noise v(PORT2) VPORT1 lin 1 1.6e9 1.6e9\nwrdata gamma_${gamma}_$code.dat inoise_spectrum\n"
            }
            append body ".endc\n.end\n"
            write gamma_$gamma.sp [model_deck "GNSS LNA model noise" $header gamma_$gamma.lib $body]
            ngspice gamma_$gamma.sp gamma_$gamma.log
        }
        for {set code 0} {$code < 8} {incr code} {
            set measured [expr {[dict get $figures input_noise_$code] ** 2}]
            set without [expr {[lindex [lindex [rows gamma_0_$code.dat 2] 0] 1] ** 2}]
            set with [expr {[lindex [lindex [rows gamma_1_$code.dat 2] 0] 1] ** 2}]
            set gamma [expr {($measured - $without) / ($with - $without)}]
            if {$gamma <= 0} { error "fit: the model's own noise exceeds the transistors' at BIAS $code" }
            dict set parameters noise_gamma_$code $gamma
        }
    } finally {
        cd $here
    }
    return $parameters
}

# Runs of one bench that fit the same netlist at the same condition share the
# fit: the tester condition is the same at slow_hot and slow_cold, and every
# mismatch sample's lot is calibrated on the nominal part, which the typical
# run fits. The first run to need a fit does it in its own folder and enters
# it in the bench's register beside the runs, keyed by its inputs' text; the
# others wait for it and read it from there. Benches share nothing, and
# outside a sign-off's spec folder each run fits alone.
proc fit::register {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} { return "" }
    set bench [file dirname [file normalize $env(SIGNOFF_DIR)]]
    set runs [file dirname $bench]
    if {[file tail $runs] ne "spec"} { return "" }
    return [file join [file dirname $runs] shared [file tail $bench]]
}

# digest of the inputs without comments, and of the bench's own sources; a
# header without mismatch libraries draws nothing from its seed
proc fit::key {kind paths} {
    variable root
    set text "$kind\n"
    foreach path $paths {
        set part [read [set channel [open $path]]]
        close $channel
        regsub -all -line {^\*.*$} $part {} part
        if {![string match *_mismatch* $part]} { regsub -all {\mseed=\S+} $part {} part }
        append text $part
    }
    foreach path [lsort [glob [file join $root benches *.tcl] [file join $root benches *.inc] \
            [file join $root trim *.tcl] [file join $root models *]]] {
        append text [read [set channel [open $path]]]
        close $channel
    }
    return [lindex [exec sha256sum << $text] 0]
}

# fit::model through the register; returns parameters, figures and the folder
# that holds the fit
proc fit::shared_model {header netlist folder {with_detector 1}} {
    set folder [file normalize $folder]
    set register [register]
    if {$register eq ""} {
        return [list {*}[model $header $netlist $folder $with_detector] $folder]
    }
    file mkdir $register
    set entry [file join $register [key "model $with_detector" [list $header $netlist]]]
    set lock $entry.lock
    while {![file exists $entry]} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            try {
                set value [list {*}[model $header $netlist $folder $with_detector] $folder]
                write $entry.part $value
                file rename -force $entry.part $entry
                return $value
            } finally {
                file delete $lock
            }
        }
        # another run is fitting; the lock of a run that has gone is cleared
        if {![catch {read [set channel [open $lock]]} owner]} {
            close $channel
            set owner [string trim $owner]
            if {[string is integer -strict $owner] && ![file exists /proc/$owner]} { file delete $lock }
        }
        after 2000
    }
    set value [read [set channel [open $entry]]]
    close $channel
    file mkdir $folder
    write [file join $folder shared.txt] "fitted in [lindex $value 2], from the same netlist, header and benches\n"
    return $value
}

# block runs, fit and model card in folder; returns parameters and figures
proc fit::model {header netlist folder {with_detector 1}} {
    set folder [file normalize $folder]
    lassign [run $header $netlist $folder $with_detector] parameters figures
    set light [model_header $header [file join $folder model_header.spice]]
    dict set figures model_header $light
    set parameters [noise_gamma $light $parameters $figures $folder]
    model_card $parameters [file join $folder model.lib]
    set lines {}
    dict for {name value} $figures { lappend lines "$name = $value" }
    write [file join $folder figures.txt] "[join $lines \n]\n"
    return [list $parameters $figures]
}
