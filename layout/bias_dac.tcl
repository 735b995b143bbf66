# bias_dac layout
# Run from the repository root (see the Makefile). Units are microns;
# device origins are their centres.

# a path from the root: Magic reads this script on stdin, so info script is empty
source layout/draw.tcl

random seed 1
drc off
snap internal
cellname rename (UNNAMED) bias_dac
load bias_dac

# devices
set lower [device sg13g2::sg13_lv_nmos w 2 l 2 nf 1 topc 0 botc 1]
set upper [device sg13g2::sg13_lv_nmos w 10 l 1 nf 2 topc 1 botc 0]
set switch [device sg13g2::sg13_lv_nmos w 2 l 0.13 nf 1 topc 1 botc 0]
set pmos [device sg13g2::sg13_lv_pmos w 8 l 3 nf 1 topc 1 botc 0]
set small [device sg13g2::sg13_lv_nmos w 1 l 0.13 nf 1 topc 1 botc 0]
# gate at the bottom, for the hold row above the PMOS row
set hold [device sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 botc 1]
set invert [device sg13g2::sg13_lv_pmos w 2 l 0.13 nf 1 topc 1 botc 0]
set feed [device sg13g2::sg13_lv_pmos w 4 l 0.13 nf 2 topc 1 botc 0 conn_gates 1]
set topfingers 24
set bottomfingers 48
set stacktop [device sg13g2::sg13_lv_nmos w 3 l 0.13 nf $topfingers topc 1 botc 0 conn_gates 1]
set stackbottom [device sg13g2::sg13_lv_nmos w 3 l 0.13 nf $bottomfingers topc 1 botc 0 conn_gates 1]
set rnb [device sg13g2::rppd w 0.5 l 39 bar 0 guard 0]
set rgate [device sg13g2::rppd w 0.5 l 24 bar 0 guard 0]
set rstack [device sg13g2::rppd w 0.5 l 8 bar 0 guard 0]
# the generator stops at 30 um; the kit allows cmim up to 8 pF
set cap37 [device sg13g2::cap_cmim w 37 l 37 wmax 75 lmax 75]
set cap62 [device sg13g2::cap_cmim w 62 l 62 wmax 75 lmax 75]

# ---------------------------------------------------------------
# NMOS unit array
# ---------------------------------------------------------------
# Input diode at the centre, legs mirrored about it, dummies at the ends.
# Column 1 holds bit 0; its mirror, column 25, is a dummy.
set roles {D b0 B b2 B c B b1 B b2 B I I I I I B b2 B b1 B c B b2 B D D}
set pitch 4.0
set ylower 0.0
set yupper 7.0
set yswitch 14.5

# tracks over the upper devices: mid (lower drain) and leg drain per leg
array set midtrack {I 0 B 1 b0 2 b1 3 b2 4 c 5}
array set draintrack {I 6 B 7 b0 8 b1 9 b2 10 c 11}
proc track_y {index} { return [expr {2.4 + 0.7 * $index}] }
set y_lowergate -1.125
set y_vss 0.5
set y_uppergate 12.125
set y_turn 14.95
array set gatetrack {B 16.4 b0 17.1 b1 17.8 b2 18.5}

# column spans per leg
foreach role [lsort -unique $roles] {
    set first($role) 1e9
    set last($role) -1e9
}
for {set k 0} {$k < [llength $roles]} {incr k} {
    set role [lindex $roles $k]
    set x [expr {$k * $pitch}]
    if {$x < $first($role)} { set first($role) $x }
    if {$x > $last($role)} { set last($role) $x }
}
set xfirst [expr {1 * $pitch}]
set xlast [expr {24 * $pitch}]

for {set k 0} {$k < [llength $roles]} {incr k} {
    set role [lindex $roles $k]
    set x [expr {$k * $pitch}]
    place $lower $x $ylower
    place $upper $x $yupper
    # lower drain to upper source, left side
    rect m2 [expr {$x - 1.48}] 0.9 [expr {$x - 1.09}] 2.1
    if {$role eq "D"} {
        # dummy: every terminal on one VSS patch
        rect m3 [expr {$x - 1.6}] -1.3 [expr {$x + 1.6}] 12.3
        cut via2 [expr {$x + 1.19}] $y_vss
        cut via2 [expr {$x - 1.19}] $y_vss
        cut via2 $x $y_lowergate
        foreach dx {-1.38 0 1.38} { cut via2 [expr {$x + $dx}] 5.0 }
        foreach dx {-0.69 0.69} { cut via2 [expr {$x + $dx}] $y_uppergate }
        continue
    }
    # lower source to VSS, gates to IREF
    cut via2 [expr {$x + 1.19}] $y_vss
    cut via2 $x $y_lowergate
    foreach dx {-0.69 0.69} { cut via2 [expr {$x + $dx}] $y_uppergate }
    # upper sources to the leg's mid track, drain to its drain track
    set ymid [track_y $midtrack($role)]
    set ydrain [track_y $draintrack($role)]
    foreach dx {-1.38 1.38} { cut via2 [expr {$x + $dx}] $ymid }
    cut via2 $x $ydrain
    if {$role eq "I"} {
        # diode: gate tracks and drain track joined on metal4
        if {$k < 15} {
            set xs [expr {$x + 1.9}]
            vtrack m4 $xs -1.275 12.275
            foreach y [list $y_lowergate $ydrain $y_uppergate] { cut via3 $xs $y }
        }
        continue
    }
    if {$role eq "c"} { continue }
    # leg switch: source from the drain track on metal4
    place $switch $x $yswitch
    set xs [expr {$x - 0.255}]
    vtrack m4 $xs [expr {$ydrain - 0.15}] 13.95
    cut via3 $xs $ydrain
    rect m3 [expr {$x - 0.6}] 13.45 $x 13.95
    cut via2 $xs 13.7
    cut via3 $xs 13.7
    # switch drain to the turnaround
    cut via2 [expr {$x + 0.255}] $y_turn
    # switch gate up to its code track
    set yg $gatetrack($role)
    rect m2 [expr {$x - 0.1}] 15.48 [expr {$x + 0.1}] [expr {$yg + 0.15}]
    cut via2 $x $yg
}

# tracks
htrack m3 [expr {$xfirst - 1.6}] [expr {$xlast + 1.6}] $y_lowergate
htrack m3 [expr {$xfirst - 1.6}] [expr {$xlast + 1.6}] $y_uppergate
rect m3 -4.5 0.2 107.75 0.8
foreach role {I B b0 b1 b2 c} {
    set x1 [expr {$first($role) - 1.6}]
    set x2 [expr {$last($role) + 1.6}]
    htrack m3 $x1 $x2 [track_y $midtrack($role)]
    htrack m3 $x1 $x2 [track_y $draintrack($role)]
}
htrack m3 [expr {$xfirst - 1.6}] [expr {$xlast + 1.6}] $y_turn
htrack m3 -7.3 [expr {$last(B) + 0.3}] $gatetrack(B)
htrack m3 -6.0 [expr {$last(b0) + 0.3}] $gatetrack(b0)
htrack m3 -6.0 [expr {$last(b1) + 0.3}] $gatetrack(b1)
htrack m3 -6.0 [expr {$last(b2) + 0.3}] $gatetrack(b2)

# ---------------------------------------------------------------
# right of the array: VCAS stack, NB diode and the holds
# ---------------------------------------------------------------
# Stack diodes in one row, same orientation; even strips are sources,
# odd strips drains, joined to the gate bar on metal1.
set ystack 0.0
set xtop 115.0
set xbottom [expr {$xtop + [width $topfingers] / 2.0 + 1.0 + [width $bottomfingers] / 2.0}]
set ymid [expr {$ystack - 0.9}]
set yvcas [expr {$ystack + 0.6}]
place $stacktop $xtop $ystack
place $stackbottom $xbottom $ystack
foreach {xc fingers} [list $xtop $topfingers $xbottom $bottomfingers] {
    for {set s 1} {$s < $fingers} {incr s 2} {
        set xs [expr {$xc - $fingers * 0.255 + $s * 0.51}]
        rect m1 [expr {$xs - 0.13}] [expr {$ystack + 1.3}] [expr {$xs + 0.13}] [expr {$ystack + 1.55}]
    }
}
# bottom: sources down to the ring, drains to stack_mid
for {set s 0} {$s <= $bottomfingers} {incr s} {
    set xs [expr {$xbottom - $bottomfingers * 0.255 + $s * 0.51}]
    if {$s % 2 == 0} {
        rect m1 [expr {$xs - 0.13}] -2.9 [expr {$xs + 0.13}] [expr {$ystack - 1.5}]
    } else {
        cut via2 $xs $ymid
    }
}
# top: sources to stack_mid, drains to VCAS
for {set s 0} {$s <= $topfingers} {incr s} {
    set xs [expr {$xtop - $topfingers * 0.255 + $s * 0.51}]
    cut via2 $xs [expr {$s % 2 ? $yvcas : $ymid}]
}
htrack m3 [expr {$xtop - $topfingers * 0.255 - 0.15}] \
    [expr {$xbottom + $bottomfingers * 0.255 - 0.36}] $ymid
htrack m3 [expr {$xtop - $topfingers * 0.255 + 0.36}] \
    [expr {$xtop + $topfingers * 0.255 - 0.36}] $yvcas
pad_stack $xtop $yvcas 3 6

# hold row: sources down to a tie, gates on the ENB track
set ytie 3.0
set yhold 5.4
# 2 um devices, gates level with the 1 um ones
set ywide [expr {$yhold - 0.5}]
set ydrain [expr {$yhold - 0.1}]
set yenb [expr {$yhold + 0.68}]
set xnb 110.0
set xsink 112.0
set xholdnb 114.0
set xholdvcas 116.0
set xholdref 118.0
set xinvert 120.0
place $switch $xnb $ywide
place $switch $xsink $ywide
foreach x [list $xholdnb $xholdvcas $xholdref $xinvert] { place $small $x $yhold }
rect m1 [expr {$xsink + 0.125}] $ytie [expr {$xsink + 0.385}] [expr {$ywide - 0.9}]
foreach x [list $xholdnb $xholdvcas $xholdref $xinvert] {
    rect m1 [expr {$x + 0.125}] $ytie [expr {$x + 0.385}] [expr {$yhold - 0.4}]
}
foreach x [list $xsink $xholdnb $xholdvcas $xholdref $xinvert] {
    cut via2 [expr {$x - 0.255}] $ydrain
    patch m3 [expr {$x - 0.255}] $ydrain 0.3 0.5
}
htrack m2 [expr {$xsink - 0.1}] [expr {$xholdref + 0.85}] $yenb
# inverter drain onto the ENB track; its gate (EN) rises clear of it
cut via2 [expr {$xholdref + 0.7}] $yenb
rect m3 [expr {$xholdref + 0.55}] [expr {$ydrain - 0.15}] [expr {$xinvert - 0.105}] [expr {$yenb + 0.15}]
set xenb [expr {$xinvert - 0.8}]
cut via3 $xenb [expr {$yhold + 0.3}]
set yengate [expr {$yhold + 1.5}]
rect m2 [expr {$xinvert - 0.1}] [expr {$yhold + 0.48}] [expr {$xinvert + 0.1}] [expr {$yengate + 0.15}]
cut via2 $xinvert $yengate
patch m3 $xinvert $yengate 0.3 0.5
cut via3 $xinvert $yengate

# NB diode: source down to the tie, drain joined to the gate
rect m1 [expr {$xnb - 0.385}] $ytie [expr {$xnb - 0.125}] [expr {$ywide - 0.9}]
rect m2 [expr {$xnb - 0.1}] [expr {$ywide + 0.98}] [expr {$xnb + 0.355}] [expr {$ywide + 1.27}]
rect m2 [expr {$xnb + 0.155}] [expr {$ywide + 0.7}] [expr {$xnb + 0.355}] [expr {$ywide + 1.27}]
set xnbstrap [expr {$xnb + 0.255}]
cut via2 $xnbstrap $ywide
patch m3 $xnbstrap $ywide 0.3 0.5
cut via3 $xnbstrap $ywide

# VCAS string: four rows joined end to end on metal2, stack_top at the
# top row's left end, VCAS at the bottom row's, above the VCAS hold
set xleft [expr {$xholdvcas - 0.255}]
set xrstack [expr {$xleft + 4.24}]
set xright [expr {$xrstack + 4.24}]
set yrstack 15.0
set rowpitch 2.0
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$yrstack - $row * $rowpitch}]
    place $rstack $xrstack $y 90
    foreach x [list $xleft $xright] { patch m2 $x $y 0.5 0.5 }
}
foreach {x row} [list $xright 0 $xleft 1 $xright 2] {
    set y [expr {$yrstack - $row * $rowpitch}]
    vtrack m2 $x [expr {$y - $rowpitch}] $y
}
set yvcasend [expr {$yrstack - 3 * $rowpitch}]
cut via2 $xleft $yvcasend
vtrack m3 $xleft [expr {$yvcas - 0.15}] [expr {$yvcasend + 0.25}]
cut via2 $xleft $yrstack
patch m3 $xleft $yrstack 0.3 0.5
cut via3 $xleft $yrstack

# IREF from the upper gate track, past the dummies, down to the sink
set yiref 13.3
set xsinkdrain [expr {$xsink - 0.255}]
rect m3 [expr {$xlast + 1.3}] [expr {$y_uppergate - 0.15}] [expr {$xlast + 1.6}] [expr {$yiref + 0.15}]
htrack m3 [expr {$xlast + 1.3}] [expr {$xsinkdrain + 0.15}] $yiref
cut via3 $xsinkdrain $yiref
vtrack m4 $xsinkdrain [expr {$ydrain - 0.15}] [expr {$yiref + 0.15}]
cut via3 $xsinkdrain $ydrain

# ---------------------------------------------------------------
# substrate ring around the NMOS
# ---------------------------------------------------------------
# the right edge clears the stack row
set xring 148.25
tap psd psc -4.25 -3.25 $xring -2.75
tap psd psc -4.25 19.35 $xring 19.85
tap psd psc -4.25 -3.25 -3.75 19.85
tap psd psc [expr {$xring - 0.5}] -3.25 $xring 19.85
tap psd psc 107.25 -3.25 107.75 19.85
tap psd psc 107.75 [expr {$ytie - 0.25}] [expr {$xring - 0.5}] [expr {$ytie + 0.25}]
# VSS track onto the ring
foreach x {-4.0 107.5} {
    cut via1 $x $y_vss
    patch m2 $x $y_vss 0.3 0.5
    cut via2 $x $y_vss
}

# ---------------------------------------------------------------
# PMOS row: turnaround (16) and copy (7), dummies at the ends
# ---------------------------------------------------------------
# t turnaround diode, o turnaround output, d copy diode, n copy output
# Outputs mirrored about the turnaround's centre, never side by side;
# their spread from the centre matches the diodes'.
set prow {P t o t o t t o t t o t t o t o t n d n n n d n P}
set ppitch 4.6
set yp 28.0
set y_pgate 32.125
set y_pdiode 29.0
set y_ref 25.0
set y_nbdiode 26.0
# group ends
foreach role {t o d n} {
    set where [lsearch -all $prow $role]
    set pfirst($role) [lindex $where 0]
    set plast($role) [lindex $where end]
}
set xprow [expr {([llength $prow] - 1) * $ppitch}]
# the well runs on past the row for the stack feed and the inverter
set xwell 124.5
rect nwell -4.6 21.0 $xwell 33.0
tap nsd nsc -4.0 21.8 [expr {$xwell - 0.5}] 22.6
rect m1 -7.3 21.8 -4.0 22.6

for {set j 0} {$j < [llength $prow]} {incr j} {
    set role [lindex $prow $j]
    set x [expr {$j * $ppitch}]
    place $pmos $x $yp
    # source (right strip) down to the VDD rail
    rect m1 [expr {$x + 1.54}] 22.4 [expr {$x + 1.84}] 24.0
    set xd [expr {$x - 1.69}]
    switch $role {
        P {
            rect m3 [expr {$x - 1.9}] 29.8 [expr {$x + 1.9}] 32.3
            cut via2 $xd 30.5
            cut via2 [expr {$x + 1.69}] 30.5
            cut via2 $x $y_pgate
        }
        t - d {
            cut via2 $xd $y_pdiode
            rect m3 [expr {$xd - 0.15}] [expr {$y_pdiode - 0.15}] [expr {$xd + 0.15}] [expr {$y_pgate + 0.15}]
            cut via2 $x $y_pgate
        }
        o {
            cut via2 $xd $y_ref
            cut via2 $x $y_pgate
        }
        n {
            cut via2 $xd $y_nbdiode
            cut via2 $x $y_pgate
        }
    }
}
# gate tracks, turnaround then copy
htrack m3 [expr {$pfirst(t) * $ppitch - 1.9}] [expr {$plast(t) * $ppitch + 1.9}] $y_pgate
htrack m3 [expr {$pfirst(n) * $ppitch - 1.9}] [expr {$plast(n) * $ppitch + 1.9}] $y_pgate
# diode drains
htrack m3 [expr {$pfirst(t) * $ppitch - 2.0}] [expr {$plast(t) * $ppitch - 1.4}] $y_pdiode
htrack m3 [expr {$pfirst(d) * $ppitch - 2.0}] [expr {$plast(d) * $ppitch - 1.4}] $y_pdiode
# outputs: REF to the gate resistor, copy to the NB diode and filter
set xrgate [expr {$xring + 3.75}]
set xrnb [expr {$xring + 7.75}]
htrack m3 [expr {$pfirst(o) * $ppitch - 1.9}] [expr {$xrgate + 0.25}] $y_ref
htrack m3 [expr {$pfirst(n) * $ppitch - 1.9}] [expr {$xrnb + 0.25}] $y_nbdiode

# ---------------------------------------------------------------
# power-down PMOS
# ---------------------------------------------------------------
# turnaround and copy holds above the row, gates at the bottom on the EN
# track, sources up to a second rail, drains down to their gate tracks
set yhigh 33.6
set yen [expr {$yhigh - 0.67}]
set yrail 35.2
rect nwell -4.6 33.0 $xwell [expr {$yrail + 1.0}]
tap nsd nsc -4.0 [expr {$yrail - 0.4}] [expr {$xwell - 0.5}] [expr {$yrail + 0.4}]
rect m1 -7.3 [expr {$yrail - 0.4}] -4.0 [expr {$yrail + 0.4}]
foreach x [list [expr {8.5 * $ppitch}] [expr {20 * $ppitch}]] {
    place $hold $x $yhigh
    rect m1 [expr {$x + 0.125}] [expr {$yhigh + 0.4}] [expr {$x + 0.385}] [expr {$yrail - 0.3}]
    cut via2 [expr {$x - 0.255}] [expr {$yhigh + 0.1}]
    rect m3 [expr {$x - 0.405}] [expr {$y_pgate - 0.15}] [expr {$x - 0.105}] [expr {$yhigh + 0.25}]
}
# stack feed: drain (centre strip) over the string's top end
set yfeed 29.0
place $feed $xleft $yfeed
foreach dx {-0.51 0.51} {
    rect m1 [expr {$xleft + $dx - 0.13}] 22.4 [expr {$xleft + $dx + 0.13}] [expr {$yfeed - 2.0}]
}
cut via2 $xleft $yfeed
patch m3 $xleft $yfeed 0.3 0.5
cut via3 $xleft $yfeed
cut via2 [expr {$xleft + 0.3}] [expr {$yfeed + 2.125}]
htrack m3 [expr {$xleft + 0.15}] [expr {$xenb + 0.15}] [expr {$yfeed + 2.125}]
cut via3 $xenb [expr {$yfeed + 2.125}]
# inverter
set xinvertp 122.0
set yinvert 28.5
place $invert $xinvertp $yinvert
rect m1 [expr {$xinvertp + 0.125}] 22.4 [expr {$xinvertp + 0.385}] [expr {$yinvert - 1.0}]
cut via2 [expr {$xinvertp - 0.255}] $yinvert
htrack m3 [expr {$xenb - 0.15}] [expr {$xinvertp - 0.105}] $yinvert
cut via3 $xenb $yinvert
rect m2 [expr {$xinvertp - 0.1}] [expr {$yinvert + 0.98}] [expr {$xinvertp + 0.1}] [expr {$yen + 0.15}]
# EN from the left edge
htrack m3 -6.0 -4.45 $yen
cut via2 -4.7 $yen
htrack m2 -4.85 [expr {$xinvertp + 0.1}] $yen

# ---------------------------------------------------------------
# metal4 between the rows
# ---------------------------------------------------------------
# turnaround: switch drains to the diode drains
set xturn [expr {13 * $pitch + 0.5}]
vtrack m4 $xturn [expr {$y_turn - 0.15}] [expr {$y_pdiode + 0.15}]
cut via3 $xturn $y_turn
cut via3 $xturn $y_pdiode
# copy leg drain to the copy diodes
set xcopy [expr {21 * $pitch + 0.5}]
vtrack m4 $xcopy [expr {[track_y $draintrack(c)] - 0.15}] [expr {$y_pdiode + 0.15}]
cut via3 $xcopy [track_y $draintrack(c)]
cut via3 $xcopy $y_pdiode
# NB diode to the copy outputs
vtrack m4 $xnbstrap [expr {$ywide - 0.15}] [expr {$y_nbdiode + 0.15}]
cut via3 $xnbstrap $y_nbdiode
# REF hold up to the REF track; stack_top up to the feed
set xrefdrain [expr {$xholdref - 0.255}]
cut via3 $xrefdrain $ydrain
vtrack m4 $xrefdrain [expr {$ydrain - 0.15}] [expr {$y_ref + 0.15}]
cut via3 $xrefdrain $y_ref
vtrack m4 $xleft [expr {$yrstack - 0.15}] [expr {$yfeed + 0.15}]
# ENB and EN between the hold row and the feed
vtrack m4 $xenb [expr {$yhold + 0.15}] [expr {$yfeed + 2.275}]
vtrack m4 $xinvert [expr {$yengate - 0.15}] [expr {$yen + 0.15}]
cut via3 $xinvert $yen
patch m3 $xinvert $yen 0.3 0.5
cut via2 $xinvert $yen
# VDD: code track and both PMOS rails on the left edge
rect m3 -7.3 16.25 -6.7 [expr {$yrail + 0.4}]
foreach y [list 22.2 $yrail] {
    patch m2 -7.0 $y 0.5 0.5
    cut via2 -7.0 $y
    cut via1 -7.0 $y
}

# ---------------------------------------------------------------
# resistors
# ---------------------------------------------------------------
# vertical, upper ends on the REF and copy tracks
set yrgate [expr {$y_ref - 12.24}]
place $rgate $xrgate $yrgate
set yrnb [expr {$y_nbdiode - 19.74}]
place $rnb $xrnb $yrnb
foreach {x y} [list $xrgate $y_ref $xrgate [expr {$y_ref - 24.48}] \
        $xrnb $y_nbdiode $xrnb [expr {$y_nbdiode - 39.48}]] {
    patch m2 $x $y 0.5 0.5
    cut via2 $x $y
}
set ygate [expr {$y_ref - 24.48}]
set ynbend [expr {$y_nbdiode - 39.48}]
patch m3 $xrgate $ygate 0.5 0.5
patch m3 $xrnb $ynbend 0.5 0.5
# NB hold down to the filter's end
set xnbdrain [expr {$xholdnb - 0.255}]
cut via3 $xnbdrain $ydrain
vtrack m4 $xnbdrain [expr {$ynbend - 0.15}] [expr {$ydrain + 0.15}]

# ---------------------------------------------------------------
# capacitors, bottom plates on VSS
# ---------------------------------------------------------------
set yc37 -35.1
set yc62 -47.6
place $cap37 14.5 $yc37
place $cap37 55.0 $yc37
place $cap62 112.0 $yc62
# bottom plates up to the ring
foreach x {0.0 29.0 40.0 70.0 85.0 120.0} {
    rect m5 [expr {$x - 1.0}] -16.5 [expr {$x + 1.0}] -2.5
    pad_stack $x -3.0 1 5
}
# REF top plate from the REF track
pad_stack 20.0 $y_ref 3 6
rect m6 19.0 -17.0 21.0 [expr {$y_ref + 0.9}]
# VCAS top plate from the stack
rect m6 [expr {$xtop - 1.0}] -17.0 [expr {$xtop + 1.0}] [expr {$yvcas + 0.9}]
# NB: filter resistor end to its capacitor on metal4
cut via3 $xrnb $ynbend
htrack m4 60.0 [expr {$xrnb + 0.25}] $ynbend
pad_stack 60.0 $ynbend 4 6
rect m6 59.0 -17.0 61.0 [expr {$ynbend + 0.9}]

# ---------------------------------------------------------------
# ports
# ---------------------------------------------------------------
port_label IREF m4 [expr {12 * $pitch + 1.9}] 5.0
port_label BIAS0 m3 -5.8 $gatetrack(b0)
port_label BIAS1 m3 -5.8 $gatetrack(b1)
port_label BIAS2 m3 -5.8 $gatetrack(b2)
port_label EN m3 -5.8 $yen
port_label REF m3 104.0 $y_ref
port_label GATE m3 $xrgate $ygate
port_label VCAS m3 $xtop $yvcas
port_label NB m3 $xrnb $ynbend
port_label VDD m3 -7.0 20.0
port_label VSS m1 -4.0 10.0

select top cell
gds write build/layout/bias_dac.gds

extblock_over_psd bias_dac
quit -noprompt
