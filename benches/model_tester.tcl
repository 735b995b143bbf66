# The production tester on the model: VDET with the -35 dBm tone off and on

namespace eval tester {
    variable tone_on 5e-9
    variable stop 600e-9
    variable readings
    array set readings {}
    variable waits {}
}

# one transient per code pair gives both readings; the model starts from its
# operating point, so the tester's waits are logged, not simulated; load is
# RFOUT's termination as a deck value
proc tester::reading {header card folder load cap bias tone} {
    variable readings
    variable tone_on
    variable stop
    set name [file join $folder reading_${cap}_$bias]
    if {![info exists readings($name)]} {
        set body "VSUPPLY SUPPLY 0 {vdd}\n"
        append body "VSOURCE SOURCE 0 dc 0 sin(0 11.247m 1.6g $tone_on)\nRSOURCE SOURCE PORT1 50\nRLOAD PORT2 0 $load\n"
        append body "XBOARD PORT1 PORT2 VDET SUPPLY model_board cap=$cap bias=$bias\n"
        append body ".control\nset num_threads=1\ntran 20p $stop 0 20p\n"
        append body "meas tran off avg v(vdet) from=0 to=$tone_on\n"
        append body "meas tran on avg v(vdet) from=[expr {$stop - 50e-9}] to=$stop\n"
        append body "echo \"readings = \$&off \$&on\" > $name.dat\n.endc\n.end\n"
        fit::write $name.sp [fit::model_deck "GNSS LNA model on the tester" $header $card $body]
        fit::ngspice $name.sp $name.log
        set line [string trim [read [set channel [open $name.dat]]]]
        close $channel
        if {![regexp {^readings = (\S+) (\S+)$} $line -> off on]} {
            error "tester: $name.dat holds '$line'"
        }
        set readings($name) [list $off $on]
    }
    lassign $readings($name) off on
    return [expr {$tone eq "on" ? $on : $off}]
}

proc tester::wait {seconds reason} {
    variable waits
    lappend waits [list $reason $seconds]
}

proc tester::clear {} {
    variable readings
    variable waits
    array unset readings
    array set readings {}
    set waits {}
}

# the lot's calibration part at the tester condition: the CAP step's code at
# BIAS 0, S21 there, and the drawn detector's readings at the tone that S21
# puts on RFOUT. A mismatch sample's lot is calibrated on the nominal part of
# its process; a nominal part is its own lot's calibration part.
proc tester::calibration {header netlist folder parameters figures} {
    set text [read [set channel [open $header]]]
    close $channel
    if {![regsub -all -line {^(\.lib\s.*)_mismatch$} $text {\1} nominal]} {
        set cap [dict get $figures scan_cap]
        return [dict create part self cap $cap s21_db [dict get $figures scan_s21_db_$cap] \
            off [dict get $figures detector_off] on [lindex [dict get $figures detector_on] 0]]
    }
    set place [file join $folder calibration]
    file mkdir $place
    set nominal_header [file join $place header.spice]
    fit::write $nominal_header $nominal
    set control ".control\nset num_threads=1\n"
    for {set code 0} {$code < 16} {incr code} {
        append control [fit::codes $code 0] "sp lin 3 1.5e9 1.7e9\nwrdata scan_$code.dat s_2_1\n"
    }
    append control ".endc\n.end\n"
    set deck "[fit::deck_head "GNSS LNA calibration part, CAP step" $nominal_header $netlist]$fit::probes$control"
    set here [pwd]
    cd $place
    try {
        fit::write scan.sp $deck
        fit::ngspice scan.sp scan.log
        set cap 0
        set best 0.0
        for {set code 0} {$code < 16} {incr code} {
            set s21 [fit::magnitude [fit::centre_value scan_$code.dat 0 1]]
            if {$s21 > $best} {
                set best $s21
                set cap $code
            }
        }
    } finally {
        cd $here
    }
    set readings [fit::detector_readings $nominal_header $netlist $place detector \
        [list [expr {$best * $fit::tone / 2}]] [dict get $parameters buffer_resistance]]
    return [dict create part nominal cap $cap s21_db [expr {20 * log10($best)}] \
        off [dict get $readings off] on [lindex [dict get $readings on] 0]]
}

# the production trim on the model fitted at the tester condition for this
# corner's process and sample: 70 C, 1.08 V, RFOUT at 50 ohm, with the law
# constant of the part's lot
proc tester::trim {header netlist folder} {
    set condition [file join $folder tester]
    file mkdir $condition
    set tester_header [fit::header $header [file join $condition header.spice] 70 1.08]
    lassign [fit::model $tester_header $netlist [file join $condition fit]] parameters figures
    set completed 1
    set message ""
    set calibration [calibration $tester_header $netlist $condition $parameters $figures]
    # A lot whose calibration fails is a reject. The benches then trim with the
    # characterised constant, so that every row is still judged, and
    # trim_completed says it failed.
    if {[catch {trim::calibrate [dict get $calibration off] [dict get $calibration on] \
            [dict get $calibration s21_db]} law options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "TRIM"} {
            return -options $options $law
        }
        set completed 0
        set message $law
        set law $trim::law_volts
    }
    clear
    set reader [list tester::reading [dict get $figures model_header] [file join $condition fit model.lib] $condition 50]
    # A part that reaches no BIAS code is a reject. The benches then judge it at
    # the last codes stepped, and trim_completed says it failed.
    if {[catch {trim::run $reader tester::wait -law_volts $law} result options]} {
        if {[dict get $options -errorcode] ne {TRIM TARGET}} {
            return -options $options $result
        }
        set completed 0
        set message $result
        set readings [dict get $options -readings]
        lassign [lindex $readings end] cap bias
        foreach reading $readings {
            lassign $reading reading_cap reading_bias tone volts
            if {$reading_cap == $cap && $reading_bias == $bias} { set level($tone) $volts }
        }
        set r [expr {($level(off) - $level(on)) / (1.08 - $level(off))}]
        set result [dict create cap $cap bias $bias r $r readings $readings \
            gain_db [trim::gain_db $r $law 11.247e-3]]
    }
    dict set result completed $completed
    dict set result law_volts $law
    dict set result calibration $calibration
    set channel [open [file join $folder trim.txt] w]
    puts $channel "# calibration part: [dict get $calibration part], CAP [dict get $calibration cap] BIAS 0,\
        S21 [format %.3f [dict get $calibration s21_db]] dB, VDET off [dict get $calibration off] V,\
        on [dict get $calibration on] V; lot constant [format %.5f $law] V"
    puts $channel "# cap bias tone volts"
    foreach reading [dict get $result readings] { puts $channel $reading }
    puts $channel "# waits"
    foreach wait $tester::waits { puts $channel $wait }
    if {!$completed} { puts $channel "# $message" }
    puts $channel "# picked CAP [dict get $result cap] BIAS [dict get $result bias], [format %.3f [dict get $result gain_db]] dB inferred"
    close $channel
    dict set result header $tester_header
    dict set result parameters $parameters
    dict set result figures $figures
    return $result
}

# S21 sweeps at code pairs, on the transistors or on the model
proc tester::sweeps {kind header netlist folder name pairs} {
    set body "VSUPPLY SUPPLY 0 {vdd}\nVPORT1 PORT1 0 dc 0 ac 1 portnum 1 z0 50\nVPORT2 PORT2 0 dc 0 ac 0 portnum 2 z0 50\n"
    set control ".control\nset num_threads=1\n"
    foreach pair $pairs {
        lassign $pair file cap bias
        append control [fit::codes $cap $bias] "sp lin 241 1.0e9 2.2e9\nwrdata $file s_2_1\n"
    }
    append control ".endc\n.end\n"
    if {$kind eq "model"} {
        set deck [fit::model_deck "GNSS LNA model S21" $header $netlist "${body}XBOARD PORT1 PORT2 VDET SUPPLY model_board cap=0 bias=0\n$control"]
    } else {
        set deck "[fit::deck_head "GNSS LNA S21" $header $netlist]${body}XBOARD PORT1 PORT2 VDET SUPPLY board cap=0 bias=0\n$control"
    }
    set here [pwd]
    cd $folder
    try {
        fit::write $name.sp $deck
        fit::ngspice $name.sp $name.log
    } finally {
        cd $here
    }
}

# S21 in dB at the centre from a sweep file
proc tester::centre_db {path} {
    expr {20 * log10([fit::magnitude [fit::centre_value $path 0 1]])}
}

# a bench deck at the picked codes on this corner's netlist, run in the current folder
proc tester::judged {deck header netlist cap bias} {
    set text [read [set channel [open $deck]]]
    close $channel
    if {![regsub -line {^\.param cap_code=\S+ bias_code=\S+} $text ".param cap_code=$cap bias_code=$bias" text]} {
        error "tester: $deck sets no codes"
    }
    fit::write judged.sp [join [linsert [split $text \n] 1 ".include $header" ".include $netlist"] \n]
    return [fit::ngspice judged.sp judged.log]
}
