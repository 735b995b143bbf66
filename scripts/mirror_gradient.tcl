# lna_core's mirror ratio under a threshold gradient along its rows, recorded in doc/mirror_gradient.md
# With the argument "bench" it is the command bench that signoff runs; any other
# argument is the scratch folder, build/review/mirror_gradient by default.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_fit.tcl]
source [file join $root scripts sweep.tcl]

set name mirror_gradient
set corners {typ slow_hot slow_cold fast_cold}
# 1 mV per 100 um, in V/um
set gradient 1e-5

# per instance of the layout script: gate net, and the two diffusion nets of
# its extracted fingers, which extraction lists in either order
set devices {
    m1 {GATE {CASCODE SRC}}
    m2 {VCAS {CASCODE OUT}}
    mref {REF {DEGENERATION X}}
    mrep {VCAS {REF X}}
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# fingers and gate centroid along the row (um) of each device, from the drawn GDS
proc centroids {} {
    global root devices
    set gds [file join $root build layout lna_core.gds]
    set output [exec [file join $root build venv bin python] -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
# Activ and GatPoly; a gate is poly over active
active = layout.layer(1, 0)
poly = layout.layer(5, 0)
# Magic writes each instance's name as property 61
for instance in top.each_inst():
    name = instance.property(61)
    if name not in sys.argv[2:]:
        continue
    cell = instance.cell
    gates = db.Region(cell.begin_shapes_rec(active)) & db.Region(cell.begin_shapes_rec(poly))
    gates = gates.merged().transformed(instance.cplx_trans)
    boxes = [gate.bbox() for gate in gates.each()]
    area = sum(box.area() for box in boxes)
    centre = sum(box.area() * (box.left + box.right) / 2 for box in boxes) / area
    print(name, len(boxes), f"{centre * layout.dbu:.4f}")
} $gds {*}[dict keys $devices]]
    set places [dict create]
    foreach line [split $output \n] {
        lassign $line device fingers centre
        dict set places $device [list $fingers $centre]
    }
    foreach device [dict keys $devices] {
        if {![dict exists $places $device]} {
            error "$gds: no instance $device"
        }
    }
    return $places
}

# threshold shift of a device against M1 (V)
proc shift {places device slope} {
    expr {$slope * ([lindex [dict get $places $device] 1] - [lindex [dict get $places m1] 1])}
}

# the extracted netlist with a source in series with each device's gate
proc shifted {netlist places slope} {
    global devices
    # continuation lines joined
    regsub -all {\n\+} [read_text $netlist] { } text
    set counts [dict create]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.ends\M} $line]} {
            # a threshold rise is a gate drop
            foreach device [dict keys $devices] {
                set gate [lindex [dict get $devices $device] 0]
                lappend lines [format "Vshift_%s %s %s_gate %.6g" $device $gate $device [shift $places $device $slope]]
            }
        }
        if {![regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos\s.*)$} $line -> instance drain gate source body rest]} {
            lappend lines $line
            continue
        }
        set nets [list [string toupper $gate] [lsort [list [string toupper $drain] [string toupper $source]]]]
        set found {}
        dict for {device terminals} $devices {
            if {$nets eq $terminals} {
                set found $device
            }
        }
        if {$found eq {}} {
            if {$nets ne {VSS {VSS VSS}}} {
                error "$netlist: finger $instance on [join $nets] belongs to no device"
            }
            lappend lines $line
            continue
        }
        dict incr counts $found
        lappend lines "$instance $drain ${found}_gate $source $body $rest"
    }
    # every drawn finger found once
    foreach device [dict keys $devices] {
        set drawn [lindex [dict get $places $device] 0]
        set count [expr {[dict exists $counts $device] ? [dict get $counts $device] : 0}]
        if {$count != $drawn} {
            error "$netlist: $count fingers of $device, $drawn drawn"
        }
    }
    return [join $lines \n]
}

# one corner: the lna_core deck without a gradient and with it either way
proc bench {} {
    global env root gradient
    set folder $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set places [centroids]
    cd $folder

    # the bench deck below its title line
    set lines [split [read_text [file join $root benches lna_core.sp]] \n]
    set body [join [lrange $lines 1 end] \n]
    set ratios [dict create]
    foreach {case sign} {none 0 plus 1 minus -1} {
        set included $netlist
        if {$sign != 0} {
            set included [file join $folder lna_core_$case.spice]
            fit::write $included [shifted $netlist $places [expr {$sign * $gradient}]]
        }
        fit::write $case.sp "LNA core mirror ratio, gradient $case\n.include $header\n.include $included\n$body"
        set log [fit::ngspice $case.sp $case.log]
        if {![regexp -line {^mirror_ratio = (\S+)$} $log -> ratio] || ![string is double -strict $ratio]} {
            error "mirror_gradient: $case.log prints no mirror_ratio"
        }
        dict set ratios $case $ratio
    }

    set none [dict get $ratios none]
    puts [format "mirror_ratio = %.6f" $none]
    foreach case {plus minus} {
        set ratio [dict get $ratios $case]
        puts [format "mirror_ratio_%s = %.6f" $case $ratio]
        puts [format "change_%s_pct = %.5f" $case [expr {100 * ($ratio - $none) / $none}]]
    }
}

proc record {scratch} {
    global root name corners gradient devices
    set start [clock milliseconds]
    set scratch [file normalize $scratch]
    cd $root
    file mkdir $scratch
    set config [file join $scratch $name.toml]
    set channel [open $config w]
    puts $channel "include = \"signoff/lna_core.toml\"\n"
    puts $channel "\[\[bench\]\]\nname = \"$name\"\ncommand = \"tclsh scripts/$name.tcl bench\"\ncell = \"lna_core\""
    close $channel

    set places [centroids]
    set centroid_rows {}
    foreach device [dict keys $devices] label {M1 M2 Mref replica} {
        lassign [dict get $places $device] fingers centre
        set offset [expr {$centre - [lindex [dict get $places m1] 1]}]
        lappend centroid_rows [format "| %s | %d | %.3f | %.3f | %.3f |" $label $fingers $centre $offset \
            [expr {1e3 * [shift $places $device $gradient]}]]
    }

    set ratio_rows {}
    set largest {}
    set spread {}
    foreach corner $corners {
        set runs [sweep_bench $config $name $corner {} [file join $scratch $corner]]
        if {[llength $runs] != 1} {
            error "$name $corner: [llength $runs] runs"
        }
        set figures [lindex $runs 0 1]
        lappend ratio_rows [format "| %s | %.3f | %.3f | %+.3f | %.3f | %+.3f |" $corner \
            [figure $figures mirror_ratio] [figure $figures mirror_ratio_plus] [figure $figures change_plus_pct] \
            [figure $figures mirror_ratio_minus] [figure $figures change_minus_pct]]
        foreach case {plus minus} sign {+ -} {
            lappend spread [figure $figures mirror_ratio_$case]
            set change [figure $figures change_${case}_pct]
            if {$largest eq {} || abs($change) > abs([lindex $largest 0])} {
                set largest [list $change $corner $sign]
            }
        }
    }
    lassign $largest change corner sign
    set verdict [expr {abs($change) < 1 ? "under" : "over"}]
    set distance [expr {[lindex [dict get $places mref] 1] - [lindex [dict get $places m1] 1]}]

    set handle [open doc/$name.md w]
    puts $handle "# Mirror ratio under a threshold gradient\n"
    puts $handle "In lna_core the input device M1 and the cascode M2 are rows of 112 fingers of 4 um, and the mirror reference Mref and its replica cascode, 3 fingers each, sit between dummies at the east end of the same rows, [format %.1f $distance] um from M1's centroid. M1 runs at 40 times REF's current, and Mref cannot be split between both ends of the rows without changing the ratio, so a threshold gradient along the rows moves the mirror ratio; we take it at [format %g [expr {$gradient * 1e5}]] mV per 100 um. Written by `make mirror-gradient` (scripts/mirror_gradient.tcl) from `signoff sim` on a copy of signoff/lna_core.toml with one command bench of its own, on the extracted lna_core (capacitance) at that configuration's four corners. The ratio is the lna_core deck's (benches/lna_core.sp): M1's drain current over the 20 uA fed into REF, with VCAS at 0.85 V. The centroids are those of each device's gates (poly over active) in build/layout/lna_core.gds. Because the gradient is linear and the offsets are small, each device's current moves as if its whole threshold shifted by the gradient at its own centroid, so a copy of the extracted netlist gets a DC source in series with each device's gates that lowers them by that shift relative to M1's; the fingers are found by their nets. In the + direction the threshold rises from M1 towards Mref.\n"
    puts $handle "| Device | Fingers | Gate centroid along the row (um) | From M1's centroid (um) | Threshold shift, + direction (mV) |"
    puts $handle "|---|---|---|---|---|"
    puts $handle [join $centroid_rows \n]
    puts $handle "\n| Corner | Ratio, no gradient | Ratio, + | Change, + (%) | Ratio, - | Change, - (%) |"
    puts $handle "|---|---|---|---|---|---|"
    puts $handle [join $ratio_rows \n]
    puts $handle "\nThe largest change is [format %+.3f $change]% at $corner in the $sign direction, $verdict 1%. With the gradient the ratio spans [format %.3f [tcl::mathfunc::min {*}$spread]] to [format %.3f [tcl::mathfunc::max {*}$spread]] over the corners."
    close $handle
    puts [format "%s: doc/%s.md written in %.0f s" $name $name [expr {([clock milliseconds] - $start) / 1e3}]]
}

if {$argv eq "bench"} {
    bench
} else {
    record [expr {[llength $argv] ? [lindex $argv 0] : "build/review/$name"}]
}
