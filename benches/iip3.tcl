# iip3 bench: third-order term from compression runs on the schematics, IIP3
# from two tones on the corner's model that carries it

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_fit.tcl]
source [file join $root benches model_tester.tcl]
source [file join $root trim trim.tcl]

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
cd $folder

# compression levels, dBm available
# The gain is 4.5% down at -25 dBm and about 40% at -15 dBm, far from cubic,
# so the top level is -30 dBm, 1.2 to 1.8% down, where the fit's A^4 term is
# a tenth of the A^2 term or less.
set levels {-40 -36 -33 -30}
# run length and step
# The bias shift that the tone rectifies settles within about 100 ns: at
# -30 dBm the gain over 120 to 160 ns is within 5 ppm of its value at 200 ns,
# against 13000 ppm of compression. The gate's own pole (22 pF and 12.5 kohm,
# 275 ns) drifts the gain by about 1 ppm from 300 to 600 ns even at -21 dBm.
set stop 160e-9
# 80 steps a cycle on a fixed grid, so every level sees the same integration
# error. With the coils' leads on the board (50 pH and 10 fF, near 7 GHz),
# 40 steps read the gain 1.2% high at typ with HL high and scattered the
# levels by 267 ppm about the fit, beyond what it allows; at 80 steps the
# compression at -30 dBm agrees with 160 steps within 3e-5.
set step 7.8125e-12
# With reltol 1e-4 the gain jumps by 0.1% between levels, as much as the
# lower levels' compression; 1e-6 holds it to a few ppm, and trtol 1000 stops
# the tighter tolerance from shortening the steps.
set options "method=trap reltol=1e-6 trtol=1000"

# two tones on the model, each -30 dBm available
set tone_volts 20e-3
set two_tone_start 100e-9
set two_tone_stop 300e-9
set two_tone_step 2.5e-12

# trim
set picked [tester::trim $header $netlist $folder]
set cap [dict get $picked cap]
set bias [dict get $picked bias]

# the corner's own model
lassign [fit::model $header $netlist [file join $folder corner] 0] parameters figures

# figures printed by a measurement script, as a dict
proc figures_of {text} {
    set result [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "iip3: '$line' is no figure"
        }
        dict set result $name $value
    }
    return $result
}

# compression on the schematics at the picked codes, then two tones on the
# corner's card with the follower's term, for each HL state
proc linearity {state hl} {
    global levels root options cap bias step stop parameters figures tone_volts two_tone_step two_tone_stop two_tone_start
    set runs {}
    foreach level $levels {
        set volts [expr {sqrt(8 * 50.0 * 1e-3 * pow(10, $level / 10.0))}]
        set name compression_${state}_[expr {-$level}]
        set deck "GNSS LNA compression on the schematics, $level dBm, HL $hl\n.include $::header\n"
        foreach cell {lna_core trim_bank bias_dac out_buffer env_detector} {
            append deck ".include [file join $root cells $cell.sp]\n"
        }
        append deck ".include [fit::schematic_board [file join [pwd] board_schematic.inc]]\n.option $options\n"
        append deck "VSUPPLY SUPPLY 0 {vdd}\n"
        append deck "VSOURCE SOURCE 0 dc 0 sin(0 [format %.8g $volts] 1.6g 0)\nRSOURCE SOURCE PORT1 50\nRLOAD PORT2 0 50\n"
        append deck "XBOARD PORT1 PORT2 VDET SUPPLY board cap=$cap bias=$bias linearity=$hl\n"
        append deck ".control\nset num_threads=1\nsave v(PORT2)\ntran $step $stop 0 $step\n"
        append deck "linearize v(PORT2)\nwrdata $name.dat v(PORT2)\n.endc\n.end\n"
        fit::write $name.sp $deck
        fit::ngspice $name.sp $name.log
        lappend runs [format %.8g $volts]=$name.dat
    }
    set suffix [expr {$hl ? "_high" : ""}]
    set resistance [dict get $parameters buffer_resistance$suffix]
    set measured [figures_of [exec python3 [file join $root benches linearity.py] compression $stop $resistance {*}$runs]]

    dict set parameters buffer_cubic$suffix [dict get $measured buffer_cubic]
    fit::model_card $parameters two_tone_$state.lib

    # two tones on the model; an AC drive on the lower tone's source gives the
    # model's small-signal gain
    set body "VSUPPLY SUPPLY 0 {vdd}\n"
    append body "VLOWER SOURCE MIDDLE dc 0 ac 1 sin(0 $tone_volts 1.595g 0)\n"
    append body "VUPPER MIDDLE 0 dc 0 sin(0 $tone_volts 1.605g 0)\n"
    append body "RSOURCE SOURCE PORT1 50\nRLOAD PORT2 0 50\n"
    append body "XBOARD PORT1 PORT2 VDET SUPPLY model_board cap=$cap bias=$bias linearity=$hl\n"
    append body ".control\nset num_threads=1\n"
    append body "ac lin 1 1.6e9 1.6e9\nwrdata two_tone_${state}_ac.dat v(PORT2)\n"
    append body "save v(PORT2)\ntran $two_tone_step $two_tone_stop 0 $two_tone_step\n"
    append body "linearize v(PORT2)\nwrdata two_tone_$state.dat v(PORT2)\n.endc\n.end\n"
    fit::write two_tone_$state.sp [fit::model_deck "GNSS LNA model, two tones, HL $hl" [dict get $figures model_header] two_tone_$state.lib $body]
    fit::ngspice two_tone_$state.sp two_tone_$state.log
    set modelled [figures_of [exec python3 [file join $root benches linearity.py] two_tone $two_tone_start $two_tone_stop \
        $tone_volts [dict get $measured compression_cubic] [dict get $measured small_signal_gain] two_tone_$state.dat two_tone_${state}_ac.dat]]
    return [dict merge $measured $modelled]
}

# HL high for the stretch row, HL low as its own figures
set high [linearity high 1]
set low [linearity low 0]

# figures
puts "trim_completed = [dict get $picked completed]"
puts "cap_code = $cap"
puts "bias_code = $bias"
foreach name {compression_gain_db compression_cubic compression_bend buffer_cubic iip3_closed_dbm iip3_dbm model_gain_db iip3_model_closed_dbm} {
    puts "$name = [dict get $high $name]"
    puts "[regsub {(_dbm|_db)?$} $name {_low\1}] = [dict get $low $name]"
}
