# a path from the root: Magic reads this script on stdin, so info script is empty
source layout/draw.tcl

random seed 20241
cellname create trim_bank
load trim_bank

proc tag {name layer x1 y1 x2 y2} {
    box values [num $x1]um [num $y1]um [num $x2]um [num $y2]um
    label $name c $layer
}

# outline and centre; the gate filters sit east of the switch column
set width 197.5
set columneast 173.5
set height 100.0
set ycentre 50.0

# substrate tie ring, VSS
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}
tie 0.2 0.2 [expr {$width - 0.2}] 1.8
tie 0.2 [expr {$height - 1.8}] [expr {$width - 0.2}] [expr {$height - 0.2}]
tie 0.2 0.2 1.8 [expr {$height - 0.2}]
tie [expr {$width - 1.8}] 0.2 [expr {$width - 0.2}] [expr {$height - 0.2}]
tie [expr {$columneast - 1.8}] 0.2 [expr {$columneast - 0.2}] [expr {$height - 0.2}]

# VSS rail over a tie, Metal2 and Metal3
proc rail {east} {
    global height
    rect m2 [expr {$east - 1.9}] 0.3 [expr {$east - 0.1}] [expr {$height - 0.3}]
    rect m3 [expr {$east - 2.0}] 0.2 $east [expr {$height - 0.2}]
    rect via1 [expr {$east - 1.7}] 2.2 [expr {$east - 0.3}] [expr {$height - 2.2}]
    rect via2 [expr {$east - 1.7}] 2.2 [expr {$east - 0.3}] [expr {$height - 2.2}]
}

# ---------------------------------------------------------------- capacitors
set unit 14.6
set columnpitch 16.6
set arrayx 38.5
set channel 9.0
set middle 6.0
set arraycentre [expr {$arrayx + (3 * $columnpitch + $unit) / 2.0}]

# row bottoms, row 0 at the bottom
set rowbottom(0) [expr {$ycentre - $middle / 2.0 - $channel - 2 * $unit}]
set rowbottom(1) [expr {$ycentre - $middle / 2.0 - $unit}]
set rowbottom(2) [expr {$ycentre + $middle / 2.0}]
set rowbottom(3) [expr {$ycentre + $middle / 2.0 + $unit + $channel}]

# bit of each unit, row 3 first; D is the dummy.  Every bit is point
# symmetric about the centre, bit 0 with the dummy.
set plan {
    {D 3 3 1}
    {3 2 2 3}
    {3 2 2 3}
    {1 3 3 0}
}

# tracks in the channels, counted from the outer row: bit of each
set trackbits(upper) {1 3 2 none}
set trackbits(lower) {1 3 2 0}
set trackwidth 1.5
set trackspace 0.5
proc track {side index} {
    global ycentre middle unit channel trackwidth trackspace
    set outer [expr {$middle / 2.0 + $unit + $channel - 0.75 - $index * ($trackwidth + $trackspace)}]
    set inner [expr {$outer - $trackwidth}]
    if {$side eq "upper"} {
        return [list [expr {$ycentre + $inner}] [expr {$ycentre + $outer}]]
    }
    return [list [expr {$ycentre - $outer}] [expr {$ycentre - $inner}]]
}

# west end of each track
foreach side {upper lower} {
    for {set index 0} {$index < 4} {incr index} {set trackwest($side,$index) 1000}
}

for {set row 0} {$row < 4} {incr row} {
    set bits [lindex $plan [expr {3 - $row}]]
    for {set column 0} {$column < 4} {incr column} {
        set bit [lindex $bits $column]
        set x [expr {$arrayx + $column * $columnpitch}]
        set y $rowbottom($row)
        if {$bit eq "D"} {
            generate_with_ports dummy $x $y cap_cmim w 13.4 l 13.4
            continue
        }
        generate_with_ports unit${bit}_${row}_${column} $x $y cap_cmim w 13.4 l 13.4
        # bottom plate tab into the channel, onto the track of its bit
        set centre [expr {$x + $unit / 2.0}]
        if {$row == 0 || $row == 1} {set side lower} else {set side upper}
        if {$row == 0 || $row == 2} {
            set tabx1 [expr {$centre + 1.5}]
        } else {
            set tabx1 [expr {$centre - 4.5}]
        }
        set index [lsearch $trackbits($side) $bit]
        lassign [track $side $index] ty1 ty2
        if {$row == 0 || $row == 2} {
            rect m5 $tabx1 [expr {$y + $unit - 0.5}] [expr {$tabx1 + 3.0}] $ty2
        } else {
            rect m5 $tabx1 $ty1 [expr {$tabx1 + 3.0}] [expr {$y + 0.5}]
        }
        rect m4 $tabx1 $ty1 [expr {$tabx1 + 3.0}] $ty2
        rect via4 [expr {$tabx1 + 0.1}] [expr {$ty1 + 0.1}] [expr {$tabx1 + 2.9}] [expr {$ty2 - 0.1}]
        if {$tabx1 < $trackwest($side,$index)} {set trackwest($side,$index) $tabx1}
    }
}

# bit buses between the array and the switches, Metal4
set busx(0) 106.5
set busx(1) 108.6
set busx(2) 110.7
set busx(3) 112.8
set buswidth 1.5

# tracks: Metal4 in the channel, Metal5 from the array edge to the bus
set arrayeast [expr {$arrayx + 3 * $columnpitch + $unit}]
foreach side {upper lower} {
    for {set index 0} {$index < 4} {incr index} {
        set bit [lindex $trackbits($side) $index]
        if {$bit eq "none"} continue
        lassign [track $side $index] ty1 ty2
        rect m4 $trackwest($side,$index) $ty1 [expr {$arrayeast + 2.6}] $ty2
        rect m5 [expr {$arrayeast + 1.0}] $ty1 [expr {$busx($bit) + $buswidth}] $ty2
        rect via4 [expr {$arrayeast + 1.2}] [expr {$ty1 + 0.1}] [expr {$arrayeast + 2.5}] [expr {$ty2 - 0.1}]
        rect via4 [expr {$busx($bit) + 0.1}] [expr {$ty1 + 0.1}] [expr {$busx($bit) + $buswidth - 0.1}] [expr {$ty2 - 0.1}]
        set reach($bit,$side) [list $ty1 $ty2]
    }
}

# top plates: TopMetal1 mesh, the dummy left out
proc centrex {column} {
    global arrayx columnpitch unit
    return [expr {$arrayx + $column * $columnpitch + $unit / 2.0}]
}
proc centrey {row} {
    global rowbottom unit
    return [expr {$rowbottom($row) + $unit / 2.0}]
}
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        if {$row == 3 && $column == 0} continue
        set y [centrey $row]
        rect m6 [expr {[centrex $column] + 6.0}] [expr {$y - 2.0}] [expr {[centrex [expr {$column + 1}]] - 6.0}] [expr {$y + 2.0}]
    }
}
for {set column 0} {$column < 4} {incr column} {
    set x [centrex $column]
    rect m6 [expr {$x - 2.0}] [expr {[centrey 0] + 6.0}] [expr {$x + 2.0}] [expr {[centrey 1] - 6.0}]
    if {$column == 0} continue
    rect m6 [expr {$x - 2.0}] [expr {[centrey 2] + 6.0}] [expr {$x + 2.0}] [expr {[centrey 3] - 6.0}]
}
rect m6 [expr {[centrex 0] - 6.5}] [expr {[centrey 1] + 6.0}] [expr {[centrex 3] + 6.5}] [expr {[centrey 2] - 6.0}]

# dummy: both plates to the VSS ring
set dummyx [expr {[centrex 0] - 4.5}]
rect m5 $dummyx [expr {$rowbottom(3) + $unit - 0.5}] [expr {$dummyx + 9.0}] [expr {$height - 0.3}]
rect m6 $dummyx [expr {[centrey 3] + 6.0}] [expr {$dummyx + 9.0}] [expr {$height - 3.0}]
rect via5 [expr {$dummyx + 1.0}] [expr {$rowbottom(3) + $unit + 1.0}] [expr {$dummyx + 8.0}] [expr {$height - 4.0}]
cut_stack [expr {$dummyx + 0.5}] [expr {$height - 1.7}] [expr {$dummyx + 8.5}] [expr {$height - 0.3}] 1 5

# fixed tank capacitor, bottom plate to the VSS ring
set fixedx 3.5
set fixedsize 23.3
set fixedhalf [expr {($fixedsize + 1.2) / 2.0}]
generate_with_ports fixed $fixedx [expr {$ycentre - $fixedhalf}] cap_cmim w $fixedsize l $fixedsize
set fixedcentre [expr {$fixedx + $fixedhalf}]
foreach offset {-10.0 4.0} {
    set y [expr {$ycentre + $offset}]
    rect m5 0.3 $y [expr {$fixedx + 1.0}] [expr {$y + 6.0}]
    cut_stack 0.4 [expr {$y + 0.1}] 1.6 [expr {$y + 5.9}] 1 5
}

# OUT: TopMetal2 from the west edge to the array centre, landing only on the
# fixed capacitor and at the centre of the array
rect m7 0.0 [expr {$ycentre - 2.0}] [expr {$arraycentre + 2.0}] [expr {$ycentre + 2.0}]
rect via6 [expr {$arraycentre - 2.0}] [expr {$ycentre - 2.0}] [expr {$arraycentre + 2.0}] [expr {$ycentre + 2.0}]
rect via6 [expr {$fixedcentre - 2.0}] [expr {$ycentre - 2.0}] [expr {$fixedcentre + 2.0}] [expr {$ycentre + 2.0}]

# ---------------------------------------------------------------- switches
set switchx 151.5
set switchpitch 6.2
# bits from the top of the column
set order {1 2 2 3 3 3 3 3 3 3 3 2 2 1 0}
set capx(3) 162.5
set capx(2) 164.6
set capx(1) 166.7
set capx(0) 168.8
set switchcentre [expr {$switchx + 4.74}]
proc strip {k} {
    global switchcentre
    return [expr {$switchcentre - 4.59 + 0.51 * $k}]
}

# column tie, west of the switches
tie 149.0 [expr {$ycentre - 46.0}] 150.0 [expr {$ycentre + 46.0}]

set slot 0
foreach bit $order {
    set y [expr {$ycentre + (7 - $slot) * $switchpitch}]
    # 18 fingers of 5 um; the inner strips are drains
    generate_with_ports switch$slot $switchx [expr {$y - 2.87}] sg13_lv_nmos w 5 l 0.13 nf 18 guard 0 conn_gates 1 viasrc 0 viadrn 0
    # plate bus: Metal2 over the drains, Metal3 west to the bit bus.  The
    # generator's Metal2 on every strip doubled the drain to source coupling.
    rect m2 149.3 [expr {$y + 0.9}] [expr {[strip 17] + 0.2}] [expr {$y + 2.1}]
    rect m3 $busx($bit) [expr {$y + 0.9}] 150.5 [expr {$y + 2.1}]
    rect via2 149.4 [expr {$y + 1.0}] 150.4 [expr {$y + 2.0}]
    rect via3 [expr {$busx($bit) + 0.1}] [expr {$y + 1.0}] [expr {$busx($bit) + $buswidth - 0.1}] [expr {$y + 2.0}]
    # VSS bus, Metal2 over the sources, east to the column rail
    rect m2 [expr {[strip 0] - 0.2}] [expr {$y - 2.1}] [expr {$columneast - 0.3}] [expr {$y - 0.9}]
    for {set k 0} {$k <= 18} {incr k} {
        set x [strip $k]
        if {$k % 2} {
            rect via1 [expr {$x - 0.1}] [expr {$y + 1.0}] [expr {$x + 0.1}] [expr {$y + 2.0}]
        } else {
            rect via1 [expr {$x - 0.1}] [expr {$y - 2.0}] [expr {$x + 0.1}] [expr {$y - 1.0}]
        }
    }
    # source strip to the column tie
    rect m1 149.8 [expr {$y - 1.2}] [expr {[strip 0] + 0.1}] [expr {$y - 0.4}]
    # gate: top bar east to its gate bus
    rect m2 [expr {$switchcentre + 4.4}] [expr {$y + 2.62}] [expr {$capx($bit) + $buswidth - 0.2}] [expr {$y + 2.82}]
    cut_stack [expr {$capx($bit) + 0.3}] [expr {$y + 2.57}] [expr {$capx($bit) + $buswidth - 0.3}] [expr {$y + 2.87}] 2 4
    lappend plates($bit) $y
    lappend gates($bit) $y
    incr slot
}

rail $columneast
rail $width

# ---------------------------------------------------------------- resistors
# Each 200 kohm hold is five 77.6 um segments in series, each 60 kohm
# divider half two 58 um segments: the generator's snake does not extract.
set bankx 116.5
set banky [expr {$ycentre - 39.23}]
set pitch 0.98
set hints {}
proc segment {x k} {
    global pitch
    return [expr {$x + 0.25 + $k * $pitch}]
}
# head pads, Metal1 and Metal2, measured from the poly ends
proc jumper {x k y} {
    rect m1 [expr {[segment $x $k] - 0.23}] $y [expr {[segment $x [expr {$k + 1}]] + 0.23}] [expr {$y + 0.29}]
    rect m2 [expr {[segment $x $k] - 0.18}] [expr {$y - 0.04}] [expr {[segment $x [expr {$k + 1}]] + 0.18}] [expr {$y + 0.33}]
}
# Metal2 of a head used on Metal1 alone, grown to the least area
proc headpad {x} {
    global banky
    rect m2 [expr {$x - 0.18}] [expr {$banky + 0.005}] [expr {$x + 0.18}] [expr {$banky + 0.7}]
}
# jumpers alternate between the ends, the first at the given end
proc resistor {name x y length count first} {
    global hints pitch
    generate_with_ports $name $x $y rppd w 0.5 l $length nx $count bar 0 guard 0
    set top [expr {$y + $length + 0.86}]
    # EXTBlock, which Magic does not write for rppd
    lappend hints [format %.3f [expr {$x - 0.18}]] [format %.3f [expr {$y - 0.18}]] \
        [format %.3f [expr {$x + $count * $pitch - 0.48 + 0.18}]] [format %.3f [expr {$top + 0.18}]]
    for {set k 0} {$k < $count - 1} {incr k} {
        if {($k % 2) == ($first eq "bottom")} {
            jumper $x $k [expr {$top - 0.335}]
        } else {
            jumper $x $k [expr {$y + 0.045}]
        }
    }
    return $top
}

set holdline [expr {$banky - 0.8}]
set groupx $bankx
foreach bit {0 1 2 3} {
    set top [resistor hold$bit $groupx $banky 77.6 5 bottom]
    # plate end: Metal2 up, then west to the bit bus
    set level [expr {$ycentre + 40.0 + $bit}]
    set x [segment $groupx 0]
    rect m2 [expr {$x - 0.18}] [expr {$top - 0.375}] [expr {$x + 0.18}] [expr {$level + 0.25}]
    rect m2 $busx($bit) [expr {$level - 0.25}] [expr {$x + 0.18}] [expr {$level + 0.25}]
    cut_stack [expr {$busx($bit) + 0.2}] [expr {$level - 0.15}] [expr {$busx($bit) + $buswidth - 0.2}] [expr {$level + 0.15}] 2 4
    lappend plates($bit) $level
    # hold end
    set x [segment $groupx 4]
    rect m2 [expr {$x - 0.18}] [expr {$holdline - 0.2}] [expr {$x + 0.18}] [expr {$banky + 0.375}]
    set groupx [expr {$groupx + 5 * $pitch - 0.48 + 2.0}]
}
set holdwest [expr {[segment $bankx 4] - 0.18}]

# divider, VDD to HOLD to VSS
set topx $groupx
set top [resistor dividertop $topx $banky 58 2 top]
set bottomx [expr {$topx + 2 * $pitch - 0.48 + 2.0}]
set top [resistor dividerbottom $bottomx $banky 58 2 top]
foreach x [list [segment $topx 0] [segment $bottomx 0]] {
    rect m2 [expr {$x - 0.18}] [expr {$holdline - 0.2}] [expr {$x + 0.18}] [expr {$banky + 0.375}]
}
rect m2 $holdwest [expr {$holdline - 0.2}] [expr {[segment $bottomx 0] + 0.18}] [expr {$holdline + 0.2}]
tag HOLD m2 $holdwest [expr {$holdline - 0.2}] [expr {$holdwest + 0.36}] [expr {$holdline + 0.2}]
# HOLDFEED end down to the switch's drain track
set x [segment $topx 1]
set yswitch 5.2
set feedtrack [expr {$yswitch - 1.37}]
rect m1 [expr {$x - 0.23}] [expr {$feedtrack - 0.2}] [expr {$x + 0.23}] [expr {$banky + 0.335}]
headpad $x
cut via1 $x $feedtrack
# VSS end down to the ring
set x [segment $bottomx 1]
rect m1 [expr {$x - 0.23}] 1.0 [expr {$x + 0.23}] [expr {$banky + 0.335}]
headpad $x

# ---------------------------------------------------------------- enable
# Enable inverter and hold switch under the resistor bank, south of the
# lowest plate bus. Gates at the top: EN on Metal2, ENB on Metal3.
set nmos [device sg13g2::sg13_lv_nmos w 1 l 0.13 nf 1 topc 1 botc 0 guard 0]
set pmos [device sg13g2::sg13_lv_pmos w 2 l 0.13 nf 1 topc 1 botc 0 guard 0]
set xinvertn 124.0
set xinvertp 127.2
set xhold 128.6
set yinvertn [expr {$yswitch + 0.5}]
set ygate [expr {$yswitch + 1.125}]
place $nmos $xinvertn $yinvertn
place $pmos $xinvertp $yswitch
place $pmos $xhold $yswitch

# inverter source east to a tie finger off the south ring
tap psd psc 125.0 1.8 125.5 [expr {$yinvertn + 0.5}]
rect m1 [expr {$xinvertn + 0.125}] [expr {$yinvertn - 0.3}] 125.1 [expr {$yinvertn + 0.1}]

# well and its tap to VDD, under the pair; sources down to it
set ytap [expr {$yswitch - 2.1}]
rect nwell 126.2 [expr {$ytap - 0.6}] 129.7 [expr {$yswitch + 1.5}]
tap nsd nsc 126.7 [expr {$ytap - 0.2}] 129.2 [expr {$ytap + 0.2}]
foreach x [list $xinvertp $xhold] {
    rect m1 [expr {$x + 0.125}] [expr {$ytap + 0.1}] [expr {$x + 0.385}] [expr {$yswitch - 0.9}]
}
set xvdd 129.9
cut_stack [expr {$xvdd - 0.3}] [expr {$ytap - 0.2}] [expr {$xvdd + 0.3}] [expr {$ytap + 0.2}] 1 4
rect m1 129.1 [expr {$ytap - 0.2}] $xvdd [expr {$ytap + 0.2}]
rect m4 [expr {$xvdd - 0.5}] 0.0 [expr {$xvdd + 0.5}] [expr {$ytap + 0.3}]

# EN: both inverter gates, down to the south edge on Metal4
set xenable 125.85
rect m2 [expr {$xinvertn - 0.1}] [expr {$ygate - 0.145}] [expr {$xinvertp + 0.1}] [expr {$ygate + 0.145}]
pad_stack $xenable $ygate 2 4
rect m4 [expr {$xenable - 0.5}] 0.0 [expr {$xenable + 0.5}] [expr {$ygate + 0.25}]

# ENB: inverter drains to the switch's gate, its pad lengthened for Via2
set yenableb [expr {$yswitch + 0.4}]
foreach x [list [expr {$xinvertn - 0.255}] [expr {$xinvertp - 0.255}]] {
    cut via2 $x $yenableb
}
htrack m3 [expr {$xinvertn - 0.405}] [expr {$xhold + 0.15}] $yenableb
rect m2 [expr {$xhold - 0.1}] [expr {$yswitch + 0.98}] [expr {$xhold + 0.1}] [expr {$yswitch + 1.8}]
cut via2 $xhold [expr {$yswitch + 1.6}]
vtrack m3 $xhold [expr {$yenableb - 0.15}] [expr {$yswitch + 1.75}]

# HOLDFEED: switch drain down to its track, east to the divider
set xfeed [expr {$xhold - 0.255}]
rect m2 [expr {$xfeed - 0.1}] [expr {$feedtrack - 0.15}] [expr {$xfeed + 0.1}] [expr {$yswitch - 0.9}]
htrack m2 [expr {$xfeed - 0.1}] [expr {[segment $topx 1] + 0.25}] $feedtrack
tag HOLDFEED m2 [expr {$xfeed + 1.0}] [expr {$feedtrack - 0.15}] [expr {$xfeed + 1.3}] [expr {$feedtrack + 0.15}]
tag ENB m3 [expr {$xinvertp - 2.0}] [expr {$yenableb - 0.15}] [expr {$xinvertp - 1.7}] [expr {$yenableb + 0.15}]

# bit buses, from the lowest to the highest connection
foreach bit {0 1 2 3} {
    set levels $plates($bit)
    foreach side {upper lower} {
        if {[info exists reach($bit,$side)]} {lappend levels {*}$reach($bit,$side)}
    }
    set levels [lsort -real $levels]
    rect m4 $busx($bit) [expr {[lindex $levels 0] - 0.3}] [expr {$busx($bit) + $buswidth}] [expr {[lindex $levels end] + 2.3}]
}

# ---------------------------------------------------------------- gate filters
# One straight rppd and one MIM a bit, east of the column rail.  Each
# resistor's GATE end sits on its feed level, a Metal5 line from the MIM's
# top plate west to the gate bus; its CAP end goes north on Metal4.
set filterx 175.0
set filterpitch 2.0
set mimx 185.5
set padx 183.0
foreach bit {0 1 2 3} {
    set level [expr {10.0 + 11.0 * $bit}]
    set feed($bit) $level
    set x [expr {$filterx + $bit * $filterpitch}]
    set centre [expr {$x + 0.25}]
    set top [resistor gate$bit $x [expr {$level + 1.0}] 38 1 bottom]
    # GATE end
    rect m2 [expr {$centre - 0.18}] [expr {$level - 0.3}] [expr {$centre + 0.18}] [expr {$level + 1.375}]
    cut_stack [expr {$centre - 0.2}] [expr {$level - 0.2}] [expr {$centre + 0.2}] [expr {$level + 0.2}] 2 5
    # CAP end
    rect m2 [expr {$centre - 0.18}] [expr {$top - 0.375}] [expr {$centre + 0.18}] [expr {$top + 0.7}]
    cut_stack [expr {$centre - 0.2}] [expr {$top + 0.25}] [expr {$centre + 0.2}] [expr {$top + 0.6}] 2 4
    rect m4 [expr {$centre - 0.5}] [expr {$top + 0.15}] [expr {$centre + 0.5}] $height
    set capend($bit) $centre
    # MIM, bottom plate east to the ring
    generate_with_ports gatecap$bit $mimx [expr {$level - 4.6}] cap_cmim w 8 l 8
    rect m5 [expr {$mimx + 8.7}] [expr {$level - 3.0}] [expr {$width - 0.3}] [expr {$level + 3.0}]
    cut_stack [expr {$width - 1.6}] [expr {$level - 2.9}] [expr {$width - 0.4}] [expr {$level + 2.9}] 1 5
    # top plate west to a TopVia1 pad
    rect m6 [expr {$padx - 0.3}] [expr {$level - 1.05}] [expr {$mimx + 1.5}] [expr {$level + 1.05}]
    rect m5 $padx [expr {$level - 0.75}] [expr {$padx + 1.5}] [expr {$level + 0.75}]
    rect via5 [expr {$padx + 0.3}] [expr {$level - 0.45}] [expr {$padx + 1.2}] [expr {$level + 0.45}]
    # feed west to the gate bus
    rect m5 $capx($bit) [expr {$level - 0.5}] [expr {$padx + 1.5}] [expr {$level + 0.5}]
    rect via4 [expr {$capx($bit) + 0.2}] [expr {$level - 0.4}] [expr {$capx($bit) + $buswidth - 0.2}] [expr {$level + 0.4}]
}

# gate buses, Metal4, from the feed over every gate of the bit
foreach bit {0 1 2 3} {
    set levels [lsort -real $gates($bit)]
    set low [expr {min([lindex $levels 0] + 2.3, $feed($bit) - 0.6)}]
    set high [expr {max([lindex $levels end] + 3.1, $feed($bit) + 0.6)}]
    rect m4 $capx($bit) $low [expr {$capx($bit) + $buswidth}] $high
}

property MASKHINTS_EXTBLOCK $hints

# ---------------------------------------------------------------- labels
pin OUT m7 0.2 [expr {$ycentre - 1.8}] 2.0 [expr {$ycentre + 1.8}] 1
foreach bit {0 1 2 3} {
    pin CAP$bit m4 [expr {$capend($bit) - 0.5}] [expr {$height - 1.0}] [expr {$capend($bit) + 0.5}] $height [expr {$bit + 2}]
}
pin EN m4 [expr {$xenable - 0.5}] 0.0 [expr {$xenable + 0.5}] 1.0 6
pin VDD m4 [expr {$xvdd - 0.5}] 0.0 [expr {$xvdd + 0.5}] 1.0 7
pin VSS m3 [expr {$width - 2.0}] [expr {$ycentre - 1.0}] $width [expr {$ycentre + 1.0}] 8
foreach bit {0 1 2 3} {
    tag PLATE$bit m4 $busx($bit) [expr {[lindex [lsort -real $plates($bit)] 0] + 0.5}] [expr {$busx($bit) + $buswidth}] [expr {[lindex [lsort -real $plates($bit)] 0] + 1.5}]
    tag GATE$bit m4 $capx($bit) [expr {$feed($bit) - 0.5}] [expr {$capx($bit) + $buswidth}] [expr {$feed($bit) + 0.5}]
}

select top cell
puts "trim_bank extent [box values]"
file mkdir build/layout
gds write build/layout/trim_bank.gds
quit -noprompt
