# env_detector layout
# Run from the repository root (see the Makefile). Units are microns;
# device origins are their centres.

# a path from the root: Magic reads this script on stdin, so info script is empty
source layout/draw.tcl

random seed 1
drc off
snap internal
cellname rename (UNNAMED) env_detector
load env_detector

# from a single-finger gate pad up to metal4; a metal2 pad there would
# crowd the device's own strips, so the gate pad is lengthened instead (M2.d)
proc gatetap {x y} {
    cut via2 $x $y
    patch m3 $x $y 0.5 0.5
    cut via3 $x $y
    patch m4 $x $y 0.5 0.5
}

# devices
# no generator vias: each unit's drains go to one of two metal2 tracks
set unit [device sg13g2::sg13_lv_nmos w 10.8 l 0.13 nf 4 topc 1 botc 0 guard 0 \
    conn_gates 1 viasrc 0 viadrn 0 viagate 0]
set switch [device sg13g2::sg13_lv_nmos w 4 l 0.13 nf 1 topc 1 botc 0 guard 0]
set enable [device sg13g2::sg13_lv_nmos w 2 l 0.13 nf 1 topc 1 botc 0 guard 0]
set sink [device sg13g2::sg13_lv_nmos w 1 l 0.13 nf 1 topc 1 botc 0 guard 0]
set pmos [device sg13g2::sg13_lv_pmos w 4 l 0.5 nf 1 topc 1 botc 0 guard 0]
set rbias [device sg13g2::rppd w 0.5 l 9.6 bar 0 guard 0]
set rload [device sg13g2::rppd w 1 l 28 bar 0 guard 0]
set loadswitch [device sg13g2::sg13_lv_pmos w 4 l 0.13 nf 2 topc 1 botc 0 guard 0 conn_gates 1]
set logicn [device sg13g2::sg13_lv_nmos w 1 l 0.13 nf 1 topc 1 botc 0 guard 0]
set logicp [device sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 topc 1 botc 0 guard 0]
# the generator stops at 30 um unless told; MIM.g caps one MIM at 5625 um2,
# so the 93.3 um square coupling capacitor is two halves of 46.65 x 93.3
set chalf [device sg13g2::cap_cmim w 46.65 l 93.3 wmax 100 lmax 100]
set cdrain [device sg13g2::cap_cmim w 36.5 l 36.5 wmax 75 lmax 75]
set cfilter [device sg13g2::cap_cmim w 25.8 l 25.8 wmax 75 lmax 75]

# ---------------------------------------------------------------
# coupling capacitor, top plates IN, bottom plates GATE
# ---------------------------------------------------------------
set xc1 23.925
set xc2 72.775
set yc 47.25
place $chalf $xc1 $yc
place $chalf $xc2 $yc
# bottom plates joined across the gap
rect m5 47.85 0.0 48.85 94.5
# top plates joined by TopMetal1 bridges
foreach y {12.0 47.25 82.5} {
    rect m6 46.0 [expr {$y - 2.0}] 50.6 [expr {$y + 2.0}]
}

# ---------------------------------------------------------------
# detector and bias diode array
# ---------------------------------------------------------------
# Two rows of twelve 4-finger units, d the detector and b its diode,
# mirrored in each row and swapped between the rows: both devices share
# one centroid. A dummy (x) ends every row.
set rows {
    {x d b b d d b b d d b b d x}
    {x b d d b b d d b b d d b x}
}
set pitch 2.56
set xa 102.48
set y0 45.55
# row centres; the second row is flipped, so both share the gate track
set rowy [list $y0 [expr {$y0 + 13.0}]]
set rowflip {0 1}
set xlast [expr {$xa + 13 * $pitch}]

# unit geometry, unflipped: strips at -1.02 + 0.51 k, metal1 from -5.425
# to 5.235, gate bar 5.445 to 5.605
proc strip {x k} { return [expr {$x - 1.02 + 0.51 * $k}] }
# local y of a row to the cell's y
proc ly {row y} {
    global rowy rowflip
    set centre [lindex $rowy $row]
    if {[lindex $rowflip $row]} { return [expr {$centre - $y}] }
    return [expr {$centre + $y}]
}
proc lrect {row layer x1 y1 x2 y2} {
    set a [ly $row $y1]
    set b [ly $row $y2]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

# local tracks: drain 0.15, diode 0.7, gate 6.5; ties -6.35 to -5.85
set drainy 0.15
set diodey 0.7
set gatey 6.5
set xstrapgate 98.0
set xstrapdiode 99.2
set xstrapdrain [expr {$xlast + 3.28}]
set xtieleft [expr {$xa - 2.17}]
set xtieright [expr {$xlast + 2.17}]

for {set row 0} {$row < 2} {incr row} {
    set roles [lindex $rows $row]
    set orient [expr {[lindex $rowflip $row] ? "v" : ""}]
    set firstdrain 1e9
    set lastgate -1e9
    set lastdiode -1e9
    for {set j 0} {$j < 14} {incr j} {
        set role [lindex $roles $j]
        set x [expr {$xa + $j * $pitch}]
        place $unit $x [lindex $rowy $row] $orient
        if {$role eq "x"} {
            # dummy: gate, drains and sources on one metal1 sheet to the tie
            lrect $row m1 [expr {$x - 1.15}] -5.85 [expr {$x + 1.15}] 5.605
            continue
        }
        # sources down to the tie
        for {set k 0} {$k <= 4} {incr k 2} {
            set xs [strip $x $k]
            lrect $row m1 [expr {$xs - 0.13}] -5.85 [expr {$xs + 0.13}] -5.425
        }
        if {$role eq "d"} {
            # drains to the drain track, gate bar up to the gate track
            for {set k 1} {$k <= 3} {incr k 2} {
                set xs [strip $x $k]
                cut via1 $xs [ly $row $drainy]
                if {$xs < $firstdrain} { set firstdrain $xs }
            }
            lrect $row m1 [expr {$x - 0.15}] 5.445 [expr {$x + 0.15}] 5.95
            cut via1 $x [ly $row 5.75]
            lrect $row m2 [expr {$x - 0.15}] 5.6 [expr {$x + 0.15}] [expr {$gatey + 0.15}]
            set lastgate $x
        } else {
            # diode: drains joined to the gate bar on metal1, and to the diode track
            for {set k 1} {$k <= 3} {incr k 2} {
                set xs [strip $x $k]
                lrect $row m1 [expr {$xs - 0.13}] 5.2 [expr {$xs + 0.13}] 5.48
                cut via1 $xs [ly $row $diodey]
                if {$xs > $lastdiode} { set lastdiode $xs }
            }
        }
    }
    # drain track east to its strap, diode track west to its strap
    htrack m2 [expr {$firstdrain - 0.15}] [expr {$xstrapdrain + 0.25}] [ly $row $drainy]
    cut via2 $xstrapdrain [ly $row $drainy]
    htrack m2 [expr {$xstrapdiode - 0.25}] [expr {$lastdiode + 0.15}] [ly $row $diodey]
    cut via2 $xstrapdiode [ly $row $diodey]
    # gate track, shared by the two rows, west to the gate strap
    if {[lindex $rowflip $row]} {
        htrack m2 [expr {$xstrapgate - 0.4}] [expr {max($lastgate, $previousgate) + 0.15}] [ly $row $gatey]
        cut via2 $xstrapgate [ly $row $gatey]
    }
    set previousgate $lastgate
}

# substrate ring; the bottom tie runs on east to the drain capacitor's straps
set ybottomtie [ly 0 -6.1]
set ytoptie [ly 1 -6.1]
tap psd psc $xtieleft [expr {$ybottomtie - 0.25}] 161.0 [expr {$ybottomtie + 0.25}]
tap psd psc $xtieleft [expr {$ytoptie - 0.25}] $xtieright [expr {$ytoptie + 0.25}]
tap psd psc $xtieleft [expr {$ybottomtie - 0.25}] [expr {$xtieleft + 0.5}] [expr {$ytoptie + 0.25}]
tap psd psc [expr {$xtieright - 0.5}] [expr {$ybottomtie - 0.25}] $xtieright [expr {$ytoptie + 0.25}]

# straps: gate (wide, metal3) and diode on the west, drain on the east
set ygatecap 48.5
set gatebottom [expr {min([ly 0 $gatey], $ygatecap) - 0.4}]
set yrbias 67.7
rect m3 [expr {$xstrapgate - 0.4}] $gatebottom [expr {$xstrapgate + 0.4}] [expr {$yrbias + 0.25}]
set ydiodeline 66.7
vtrack m3 $xstrapdiode [expr {[ly 0 $diodey] - 0.25}] [expr {$ydiodeline + 0.15}]
set ydrainstack 39.0
rect m3 [expr {$xstrapdrain - 0.25}] [expr {$ydrainstack - 0.25}] \
    [expr {$xstrapdrain + 0.25}] [expr {[ly 1 $drainy] + 0.25}]

# gate strap to the coupling capacitor's bottom plates on metal5
pad_stack $xstrapgate $ygatecap 3 5
rect m5 96.0 [expr {$ygatecap - 1.0}] [expr {$xstrapgate + 0.41}] [expr {$ygatecap + 1.0}]

# ---------------------------------------------------------------
# drain capacitor, under the drain strap
# ---------------------------------------------------------------
set xcdrain 151.0
set ycdrain 18.85
place $cdrain $xcdrain $ycdrain
pad_stack $xstrapdrain $ydrainstack 3 6
rect m6 [expr {$xstrapdrain - 0.9}] 35.0 [expr {$xstrapdrain + 0.9}] [expr {$ydrainstack + 0.9}]
# bottom plate up to the bottom tie
foreach x {144.0 152.0 160.0} {
    rect m5 [expr {$x - 1.0}] 37.0 [expr {$x + 1.0}] [expr {$ybottomtie + 0.41}]
    pad_stack $x $ybottomtie 1 5
}

# ---------------------------------------------------------------
# enable switch, east of the drain strap
# ---------------------------------------------------------------
set xswitch 169.8
set yswitch 47.5
place $switch $xswitch $yswitch
# source from the drain strap
set ysource 46.0
htrack m3 [expr {$xstrapdrain - 0.25}] [expr {$xswitch - 0.105}] $ysource
cut via2 [expr {$xswitch - 0.255}] $ysource
# drain east to the VDET line on metal4
set xvdet [expr {$xswitch + 2.7}]
set yswitchdrain 48.5
htrack m3 [expr {$xswitch + 0.105}] [expr {$xvdet + 0.25}] $yswitchdrain
cut via2 [expr {$xswitch + 0.255}] $yswitchdrain
patch m4 $xvdet $yswitchdrain 0.5 0.5
cut via3 $xvdet $yswitchdrain
# gate up to the DET_EN line on metal4
set xenableline [expr {$xswitch + 1.5}]
set yswitchgate [expr {$yswitch + 2.125}]
gatetap $xswitch $yswitchgate
rect m2 [expr {$xswitch - 0.1}] [expr {$yswitch + 1.98}] [expr {$xswitch + 0.1}] [expr {$yswitch + 2.8}]
htrack m4 [expr {$xswitch - 0.25}] [expr {$xenableline + 0.15}] $yswitchgate

# ---------------------------------------------------------------
# gate feed resistor, along the top of the array
# ---------------------------------------------------------------
set xrbias [expr {$xstrapgate + 5.04}]
place $rbias $xrbias $yrbias 90
set xrbiasdiode [expr {$xrbias + 5.04}]
# head pads grown to the least metal2 area
foreach x [list $xstrapgate $xrbiasdiode] { patch m2 $x $yrbias 0.5 0.5 }
cut via2 $xstrapgate $yrbias
# diode end to the diode strap and the turnaround output
cut via2 $xrbiasdiode $yrbias
vtrack m3 $xrbiasdiode [expr {$ydiodeline - 0.15}] [expr {$yrbias + 0.15}]
htrack m3 [expr {$xstrapdiode - 0.15}] [expr {$xrbiasdiode + 0.15}] $ydiodeline

# ---------------------------------------------------------------
# bias branch: PMOS turnaround, enable cascode and NB sink
# ---------------------------------------------------------------
set yp 74.2
set xpdiode 104.0
set xpout 107.0
place $pmos $xpdiode $yp
place $pmos $xpout $yp
rect nwell 101.8 69.8 109.2 77.0
# well tap to VDD, under the pair; sources down to it
set yntap 70.8
tap nsd nsc 102.4 [expr {$yntap - 0.4}] 108.6 [expr {$yntap + 0.4}]
foreach x [list $xpdiode $xpout] {
    rect m1 [expr {$x + 0.29}] [expr {$yntap + 0.4}] [expr {$x + 0.59}] [expr {$yp - 2.025}]
}
# PBIAS: both gates, the diode's drain, on to the enable's drain
set ypgate [expr {$yp + 2.125}]
set xenable 111.5
set xsink 114.5
htrack m3 [expr {$xpdiode - 0.59}] [expr {$xenable - 0.205}] $ypgate
foreach x [list $xpdiode $xpout] {
    cut via2 $x $ypgate
    rect m2 [expr {$x - 0.14}] [expr {$yp + 1.98}] [expr {$x + 0.14}] [expr {$yp + 2.8}]
}
cut via2 [expr {$xpdiode - 0.44}] [expr {$yp + 1.2}]
vtrack m3 [expr {$xpdiode - 0.44}] [expr {$yp + 1.05}] [expr {$ypgate + 0.15}]
# DBIAS: the output's drain down to the diode line
cut via2 [expr {$xpout - 0.44}] [expr {$yp - 1.4}]
vtrack m3 [expr {$xpout - 0.44}] [expr {$ydiodeline - 0.15}] [expr {$yp - 1.25}]

# enable and sink flipped, gates at the bottom
place $enable $xenable $yp v
set ysinkcentre [expr {$yp + 0.3}]
place $sink $xsink $ysinkcentre v
# enable drain to PBIAS
cut via2 [expr {$xenable - 0.255}] [expr {$yp + 0.7}]
vtrack m3 [expr {$xenable - 0.255}] [expr {$yp + 0.55}] [expr {$ypgate + 0.15}]
# SINK: enable source to sink drain
set ysinknet [expr {$yp + 0.35}]
htrack m3 [expr {$xenable + 0.105}] [expr {$xsink - 0.105}] $ysinknet
cut via2 [expr {$xenable + 0.255}] $ysinknet
cut via2 [expr {$xsink - 0.255}] $ysinknet
# sink source up to its tie, the tie down to the ring
set ybiastie [expr {$yp + 2.55}]
tap psd psc 110.5 [expr {$ybiastie - 0.25}] 116.6 [expr {$ybiastie + 0.25}]
rect m1 [expr {$xsink + 0.125}] [expr {$ysinkcentre + 0.5}] [expr {$xsink + 0.385}] [expr {$ybiastie - 0.25}]
rect m1 116.0 [expr {$ytoptie - 0.25}] 116.6 [expr {$ybiastie + 0.25}]
# enable gate to the DET_EN line on metal4
set yenablegate [expr {$yp - 1.125}]
gatetap $xenable $yenablegate
rect m2 [expr {$xenable - 0.1}] [expr {$yp - 1.8}] [expr {$xenable + 0.1}] [expr {$yp - 0.98}]
htrack m4 [expr {$xenable - 0.25}] [expr {$xenableline + 0.15}] $yenablegate
vtrack m4 $xenableline [expr {$yswitchgate - 0.15}] [expr {$yenablegate + 0.15}]
# sink gate: NB on metal3, down to its label
set ysinkgate [expr {$ysinkcentre - 0.625}]
cut via2 $xsink $ysinkgate
rect m2 [expr {$xsink - 0.1}] [expr {$ysinkcentre - 1.3}] [expr {$xsink + 0.1}] [expr {$ysinkcentre - 0.48}]
patch m3 $xsink $ysinkgate 0.3 0.5
set ynb 69.2
vtrack m3 $xsink $ynb [expr {$ysinkgate + 0.25}]

# ---------------------------------------------------------------
# filter capacitor and load resistor on VDET
# ---------------------------------------------------------------
set xcfilter 157.0
set ycfilter 75.5
place $cfilter $xcfilter $ycfilter
# bottom plate west to the ring's corner
set xfilterground [expr {$xtieright - 0.25}]
pad_stack $xfilterground $ytoptie 1 5
rect m5 [expr {$xfilterground - 1.0}] [expr {$ytoptie - 1.0}] [expr {$xcfilter - 11.5}] [expr {$ytoptie + 1.0}]
# load resistor on the east edge, VDET end at the bottom
set xrload [expr {$xvdet + 1.0}]
set yrloadvdet 58.8
set yrloadvdd [expr {$yrloadvdet + 28.48}]
place $rload $xrload [expr {$yrloadvdet + 14.24}]
# VDET: switch drain, load, filter top plate
set yfilterstack 60.5
vtrack m4 $xvdet [expr {$yswitchdrain - 0.15}] [expr {$yfilterstack + 0.25}]
pad_stack $xrload $yrloadvdet 2 4
htrack m4 $xvdet [expr {$xrload + 0.25}] $yrloadvdet
pad_stack $xvdet $yfilterstack 4 6
# a wide overlap with the plate, or the joint is a neck under TM1.a
rect m6 [expr {$xcfilter + 10.0}] [expr {$yfilterstack - 0.9}] [expr {$xvdet + 0.9}] [expr {$ycfilter - 10.5}]

# ---------------------------------------------------------------
# load switch, on the load's VDD end
# ---------------------------------------------------------------
# outer strips VDD, the inner one LOADTOP
set xloadswitch 173.2
set yloadswitch 91.0
place $loadswitch $xloadswitch $yloadswitch
set yloadtap 88.3
rect nwell 172.2 87.8 174.2 [expr {$yloadswitch + 2.5}]
tap nsd nsc 172.45 [expr {$yloadtap - 0.2}] 173.95 [expr {$yloadtap + 0.2}]
foreach x [list [expr {$xloadswitch - 0.51}] [expr {$xloadswitch + 0.51}]] {
    rect m1 [expr {$x - 0.13}] $yloadtap [expr {$x + 0.13}] [expr {$yloadswitch - 1.9}]
}
# LOADTOP: the inner strip's Metal2 down onto the resistor's head
rect m2 [expr {$xloadswitch - 0.1}] [expr {$yrloadvdd - 0.1}] [expr {$xloadswitch + 0.1}] [expr {$yloadswitch - 1.9}]
# tap west to the VDD line
set xloadvdd 171.95
rect m1 $xloadvdd [expr {$yloadtap - 0.2}] 172.5 [expr {$yloadtap + 0.2}]
pad_stack $xloadvdd $yloadtap 1 4
# LOADGATE arrives on Metal3 over the gate bar
set yloadgate [expr {$yloadswitch + 2.3}]
rect m2 [expr {$xloadswitch - 0.355}] [expr {$yloadswitch + 2.025}] [expr {$xloadswitch + 0.355}] [expr {$yloadgate + 0.2}]
cut via2 $xloadswitch $yloadgate

# ---------------------------------------------------------------
# load switch gate: EN nand DET_EN, above the bias branch
# ---------------------------------------------------------------
# NMOS stack west (EN, then DET_EN to VSS), PMOS pair east in its well
set ynand 86.0
set xnandn1 120.0
set xnandn2 121.2
set xnandp2 123.2
set xnandp1 124.4
place $logicn $xnandn1 $ynand
place $logicn $xnandn2 $ynand
place $logicp $xnandp2 $ynand
place $logicp $xnandp1 $ynand
set ylogictap [expr {$ynand - 1.7}]
# substrate tie under the NMOS, west to the bias tie's strap
tap psd psc 116.0 [expr {$ylogictap - 0.2}] 121.8 [expr {$ylogictap + 0.2}]
rect m1 116.0 [expr {$ybiastie + 0.25}] 116.6 $ylogictap
# NANDMID and the VSS source
rect m1 [expr {$xnandn1 + 0.125}] [expr {$ynand - 1.1}] [expr {$xnandn2 - 0.125}] [expr {$ynand - 0.45}]
rect m1 [expr {$xnandn2 + 0.125}] $ylogictap [expr {$xnandn2 + 0.385}] [expr {$ynand - 0.45}]
# well, its tap and the sources down to it
rect nwell 122.3 [expr {$ylogictap - 0.6}] 125.3 [expr {$ynand + 1.0}]
tap nsd nsc 122.7 [expr {$ylogictap - 0.2}] 125.0 [expr {$ylogictap + 0.2}]
rect m1 [expr {$xnandp2 + 0.125}] $ylogictap [expr {$xnandp2 + 0.385}] [expr {$ynand - 0.45}]
rect m1 [expr {$xnandp1 - 0.385}] $ylogictap [expr {$xnandp1 - 0.125}] [expr {$ynand - 0.45}]
set xlogicvdd 125.9
rect m1 124.9 [expr {$ylogictap - 0.2}] $xlogicvdd [expr {$ylogictap + 0.2}]
pad_stack $xlogicvdd $ylogictap 1 4
# LOADGATE: N1 and P2 west strips, P1 east strip; Metal3 east to the switch
set ynandout [expr {$ynand - 0.2}]
foreach x [list [expr {$xnandn1 - 0.255}] [expr {$xnandp2 - 0.255}] [expr {$xnandp1 + 0.255}]] {
    cut via2 $x $ynandout
}
set xloadgate 170.9
htrack m3 [expr {$xnandn1 - 0.405}] [expr {$xloadgate + 0.15}] $ynandout
vtrack m3 $xloadgate [expr {$ynandout - 0.15}] [expr {$yloadgate + 0.15}]
htrack m3 [expr {$xloadgate - 0.15}] [expr {$xloadswitch + 0.15}] $yloadgate
# DET_EN: inner gates on Metal2, up from the DET_EN line on Metal4
set ygate [expr {$ynand + 0.625}]
set xnanddet 122.2
rect m2 [expr {$xnandn2 - 0.1}] [expr {$ygate - 0.145}] [expr {$xnandp2 + 0.1}] [expr {$ygate + 0.145}]
pad_stack $xnanddet $ygate 2 4
vtrack m4 $xnanddet [expr {$yenablegate - 0.15}] [expr {$ygate + 0.25}]
# EN: outer gates on Metal3, pads lengthened for Via2, up to the north edge
set yenableline [expr {$ynand + 1.3}]
foreach x [list $xnandn1 $xnandp1] {
    rect m2 [expr {$x - 0.1}] [expr {$ynand + 0.48}] [expr {$x + 0.1}] [expr {$yenableline + 0.2}]
    cut via2 $x $yenableline
}
htrack m3 [expr {$xnandn1 - 0.15}] [expr {$xnandp1 + 0.15}] $yenableline
set xen 123.8
set ytop 94.5
pad_stack $xen [expr {$ytop - 0.65}] 3 4
vtrack m3 $xen [expr {$yenableline - 0.15}] [expr {$ytop - 0.65}]
rect m4 [expr {$xen - 0.25}] [expr {$ytop - 0.9}] [expr {$xen + 0.25}] $ytop

# VDD: well taps, pair sources, load switch, one metal4 line over the top
set xvdd 102.8
set yvdd 91.5
pad_stack $xvdd $yntap 1 4
vtrack m4 $xvdd [expr {$yntap - 0.25}] [expr {$yvdd + 0.15}]
htrack m4 [expr {$xvdd - 0.15}] [expr {$xloadvdd + 0.15}] $yvdd
vtrack m4 $xloadvdd [expr {$yloadtap - 0.25}] [expr {$yvdd + 0.15}]
vtrack m4 $xlogicvdd [expr {$ylogictap - 0.25}] [expr {$yvdd + 0.15}]

# ---------------------------------------------------------------
# ports
# ---------------------------------------------------------------
pin IN m6 0.8 46.25 2.8 48.25 1
pin VDET m4 [expr {$xvdet - 0.15}] 52.0 [expr {$xvdet + 0.15}] 53.0 2
pin NB m3 [expr {$xsink - 0.15}] $ynb [expr {$xsink + 0.15}] [expr {$ynb + 1.0}] 3
pin DET_EN m4 130.0 [expr {$yenablegate - 0.15}] 131.0 [expr {$yenablegate + 0.15}] 4
pin EN m4 [expr {$xen - 0.25}] [expr {$ytop - 0.9}] [expr {$xen + 0.25}] $ytop 5
pin VDD m4 [expr {$xvdd - 0.15}] [expr {$yvdd - 1.15}] [expr {$xvdd + 0.15}] [expr {$yvdd - 0.15}] 6
pin VSS m1 $xtieleft 50.0 [expr {$xtieleft + 0.5}] 51.0 7

select top cell
puts "env_detector extent [box values]"
file mkdir build/layout
gds write build/layout/env_detector.gds

extblock_over_psd env_detector
quit -noprompt
