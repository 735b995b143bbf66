# S11 at every BIAS code at slow_hot and fast_cold, recorded in doc/s11_bias.md
# With the argument "bench" it is the command bench that signoff runs.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_fit.tcl]
source [file join $root benches model_tester.tcl]
source [file join $root trim trim.tcl]
source [file join $root scripts sweep.tcl]

set name s11_bias
set corners {slow_hot fast_cold}
# the specification's S11 row
set limit_db -9

# one corner: the trim's CAP code, then all 128 codes across the band
proc bench {} {
    global env root
    set folder $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    cd $folder

    set picked [tester::trim $header $netlist $folder]
    set cap [dict get $picked cap]

    # 5 MHz steps, the rf bench's band grid
    set deck [fit::deck_head "GNSS LNA S11 at every code" $header $netlist]
    append deck "VSUPPLY SUPPLY 0 {vdd}\nVPORT1 PORT1 0 dc 0 ac 1 portnum 1 z0 50\nVPORT2 PORT2 0 dc 0 ac 0 portnum 2 z0 50\n"
    append deck "XBOARD PORT1 PORT2 VDET SUPPLY board cap=0 bias=0\n.control\nset num_threads=1\n"
    set files {}
    for {set code 0} {$code < 16} {incr code} {
        for {set bias 0} {$bias < 8} {incr bias} {
            append deck [fit::codes $code $bias] "sp lin 41 1.5e9 1.7e9\nlet Rbase = 50\nwrs2p codes_${code}_$bias.s2p\n"
            lappend files codes_${code}_$bias.s2p
        }
    }
    append deck ".endc\n.end\n"
    fit::write codes.sp $deck
    fit::ngspice codes.sp codes.log

    set worst [exec python3 -c {
import sys
sys.path.insert(0, sys.argv[1])
import numpy as np
import measure
for path in sys.argv[2:]:
    network = measure.read_touchstone(path)
    inband = (network.f >= 1.5e9 - 1) & (network.f <= 1.7e9 + 1)
    if np.count_nonzero(inband) < 3:
        raise measure.MeasureError(f"{path}: sweep misses 1.5 to 1.7 GHz")
    print(float(np.max(measure.decibels(network.s[inband, 0, 0]))))
} [file join $root benches] {*}$files]
    if {[llength $worst] != [llength $files]} {
        error "s11_bias: [llength $worst] figures from [llength $files] files"
    }

    puts "cap_code = $cap"
    puts "trim_completed = [dict get $picked completed]"
    for {set bias 0} {$bias < 8} {incr bias} {
        set highest {}
        for {set code 0} {$code < 16} {incr code} {
            set value [lindex $worst [expr {8 * $code + $bias}]]
            if {$code == $cap} {
                puts [format "s11_picked_%d_db = %.4f" $bias $value]
            }
            if {$highest eq {} || $value > $highest} {
                set highest $value
                set where $code
            }
        }
        puts [format "s11_all_%d_db = %.4f" $bias $highest]
        puts "s11_all_${bias}_cap = $where"
    }
}

proc record {} {
    global name corners limit_db
    set config [configuration $name]
    set heads {}
    set columns {}
    set picked_missed {}
    set all_missed {}
    set rejects {}
    foreach corner $corners {
        set runs [sweep_bench $config $name $corner {-j 1} build/review/$name/$corner]
        if {[llength $runs] != 1} {
            error "$name $corner: [llength $runs] runs"
        }
        set figures [lindex $runs 0 1]
        set cap [expr {int([figure $figures cap_code])}]
        if {![figure $figures trim_completed]} {
            lappend rejects $corner
        }
        lappend heads "$corner, CAP $cap (dB)" "$corner, all CAP codes (dB)"
        set column {}
        for {set bias 0} {$bias < 8} {incr bias} {
            set picked [figure $figures s11_picked_${bias}_db]
            set all [figure $figures s11_all_${bias}_db]
            set where [expr {int([figure $figures s11_all_${bias}_cap])}]
            lappend column [list [format %.2f $picked] [format "%.2f at CAP %d" $all $where]]
            if {$picked > $limit_db} {
                lappend picked_missed "$corner BIAS $bias"
            }
            if {$all > $limit_db} {
                lappend all_missed "$corner BIAS $bias CAP $where"
            }
        }
        lappend columns $column
    }

    set rows {}
    for {set bias 0} {$bias < 8} {incr bias} {
        set cells {}
        foreach column $columns { lappend cells {*}[lindex $column $bias] }
        lappend rows "| $bias | [join $cells { | }] |"
    }
    if {[llength $picked_missed]} {
        set verdict "At the trimmed CAP code the limit is missed at [join $picked_missed {, }]."
    } else {
        set verdict "At the trimmed CAP code every BIAS code meets the limit."
    }
    if {[llength $all_missed]} {
        append verdict " Over all CAP codes it is missed at [join $all_missed {, }]"
        append verdict [expr {[llength $picked_missed] ? "." : ", codes that the trim does not pick there."}]
    } else {
        append verdict " So does every CAP code."
    }

    if {[llength $rejects]} {
        append verdict " At [join $rejects { and }] the trim reaches no BIAS code at the target, and its CAP code is that of the part it rejects."
    }

    set handle [open doc/$name.md w]
    puts $handle "# S11 at every bias code\n"
    puts $handle "M1's current moves the input match of the cascode core, and the tank moves it through M2, so we take S11 at each of the eight BIAS codes and every CAP code.\n"
    puts $handle "Written by `make s11-bias` (scripts/s11_bias.tcl) from `signoff sim` on a copy of signoff/gnss_lna.toml with one command bench of its own, with every block extracted (capacitance), at each corner's own supply and temperature. The first column of each corner is at the CAP code that the trim procedure picks on the model at the tester condition (1.08 V, 70 C) for the corner's process and passives; the second is the worst over all 16 CAP codes. Each figure is the worst S11 from 1.5 to 1.7 GHz in 5 MHz steps, against the specification's limit of at most $limit_db dB. $verdict\n"
    puts $handle "| BIAS | [join $heads { | }] |"
    puts $handle "|---|[string repeat ---| [llength $heads]]"
    puts $handle [join $rows \n]
    close $handle
}

if {$argv eq "bench"} {
    bench
} else {
    record
}
