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

# S21 (dB) at a code pair on the transistors, and the drawn detector's
# readings at the tone that S21 puts on RFOUT
proc tester::transistor_reading {header netlist folder cap bias resistance} {
    file mkdir $folder
    sweeps extracted $header $netlist $folder point [list [list point.dat $cap $bias]]
    set s21_db [centre_db [file join $folder point.dat]]
    set readings [fit::detector_readings $header $netlist $folder detector \
        [list [expr {pow(10, $s21_db / 20.0) * $fit::tone / 2}]] $resistance]
    return [dict create s21_db $s21_db off [dict get $readings off] on [lindex [dict get $readings on] 0] \
        reading [lindex [dict get $readings reading] 0]]
}

# the lot's calibration part at the tester condition, at the CAP step's code
# and BIAS 0. A nominal part is its own lot's calibration part. A mismatch
# sample's lot is calibrated on the nominal part of its process, whose own fit
# gives its readings at its nominal CAP; at another CAP it is run there.
proc tester::calibration {header netlist folder cap parameters figures} {
    set text [read [set channel [open $header]]]
    close $channel
    set place [file join $folder calibration]
    set part self
    if {[regsub -all -line {^(\.lib\s.*)_mismatch$} $text {\1} nominal]} {
        set part nominal
        file mkdir $place
        set header [file join $place header.spice]
        fit::write $header $nominal
        lassign [fit::shared_model $header $netlist [file join $place fit]] parameters figures
    }
    if {$cap == [dict get $figures nominal_cap]} {
        return [dict create part $part cap $cap s21_db [dict get $figures transmission_db] \
            off [dict get $figures detector_off] on [lindex [dict get $figures detector_on] 0]]
    }
    return [dict merge [dict create part $part cap $cap] \
        [transistor_reading $header $netlist $place $cap 0 [dict get $parameters buffer_resistance]]]
}

# the production trim on the model fitted at the tester condition for this
# corner's process and sample: 70 C, 1.08 V, RFOUT at 50 ohm, with the law
# constant of the part's lot
proc tester::trim {header netlist folder} {
    variable waits
    set condition [file join $folder tester]
    file mkdir $condition
    set tester_header [fit::header $header [file join $condition header.spice] 70 1.08]
    lassign [fit::shared_model $tester_header $netlist [file join $condition fit]] parameters figures fitted
    clear
    set reader [list tester::reading [dict get $figures model_header] [file join $fitted model.lib] $condition 50]

    # The CAP step reads no law, so a first pass with the characterised
    # constant gives the calibration's code; its readings stay cached.
    if {[catch {trim::run $reader tester::wait} first options]} {
        if {[dict get $options -errorcode] ne {TRIM TARGET}} {
            return -options $options $first
        }
        set cap [lindex [dict get $options -readings] end 0]
    } else {
        set cap [dict get $first cap]
    }
    set waits {}

    set completed 1
    set message ""
    set calibration [calibration $tester_header $netlist $condition $cap $parameters $figures]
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

# a bench deck at the picked codes on this corner's netlist, run in the current folder;
# settings give values to the deck's .csparam lines
proc tester::judged {deck header netlist cap bias {settings {}}} {
    set text [read [set channel [open $deck]]]
    close $channel
    if {![regsub -line {^\.param cap_code=\S+ bias_code=\S+} $text ".param cap_code=$cap bias_code=$bias" text]} {
        error "tester: $deck sets no codes"
    }
    dict for {name value} $settings {
        if {![regsub -line "^\\.csparam $name=\\S+\$" $text ".csparam $name=$value" text]} {
            error "tester: $deck has no .csparam $name"
        }
    }
    fit::write judged.sp [join [linsert [split $text \n] 1 ".include $header" ".include $netlist"] \n]
    return [fit::ngspice judged.sp judged.log]
}
