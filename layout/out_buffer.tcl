# out_buffer layout
# Run from the repository root; writes build/layout/out_buffer.gds.

# a path from the root: Magic reads this script on stdin, so info script is empty
source layout/draw.tcl

random seed 6083
drc off
load out_buffer -silent
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Transistor row
# ---------------------------------------------------------------------------
# Finger pitch 0.51 um; strip k of a device at x0 is centred on x0 + 0.15 + 0.51 k.
# Even strips are sources, so both ends of each device are sources, as in
# the schematic's junctions: SRC for the follower, VSS for the tails.
# The second tail sits between the follower and the tail, in the tail's
# orientation, so that both tails see a neighbour at 0.21 on each side.

set mos {w 4 l 0.13 guard 0 conn_gates 1}
set dummy {w 4 l 0.13 nf 2 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
proc strip {x0 k} { return [expr {$x0 + 0.15 + 0.51 * $k}] }

set follower_fingers 60
set tail_fingers 36
set second_tail_fingers 30
set gap 0.21
set row 0.0
set west_dummy 0.0
set follower [expr {$west_dummy + [width 2] + $gap}]
set follower_end [expr {$follower + [width $follower_fingers]}]
set second_tail [expr {$follower_end + $gap}]
set second_tail_end [expr {$second_tail + [width $second_tail_fingers]}]
set tail [expr {$second_tail_end + $gap}]
set tail_end [expr {$tail + [width $tail_fingers]}]
set east_dummy [expr {$tail_end + $gap}]
set row_end [expr {$east_dummy + [width 2]}]

generate sg13_lv_nmos dummy_west $west_dummy $row $dummy
generate sg13_lv_nmos follower $follower $row [concat $mos nf $follower_fingers]
generate sg13_lv_nmos second_tail $second_tail $row [concat $mos nf $second_tail_fingers]
generate sg13_lv_nmos tail $tail $row [concat $mos nf $tail_fingers]
generate sg13_lv_nmos dummy_east $east_dummy $row $dummy

# ties: a ring round the row
set ring_west -1.0
set ring_east [expr {$row_end + 1.0}]
set ring_south -1.6
set ring_north 6.34
substrate_tap $ring_west $ring_south [expr {$ring_west + 0.6}] $ring_north
substrate_tap [expr {$ring_east - 0.6}] $ring_south $ring_east $ring_north
substrate_tap $ring_west $ring_south $ring_east [expr {$ring_south + 0.6}]
substrate_tap $ring_west [expr {$ring_north - 0.6}] $ring_east $ring_north

# dummies: one sheet of metal1 over gate, source and drain, down to the ring
foreach x [list $west_dummy $east_dummy] {
    rect m1 [expr {$x + 0.02}] [expr {$ring_south + 0.3}] [expr {$x + [width 2] - 0.02}] [expr {$row + 4.695}]
}

# via2 from every strip of one parity to the metal3 sheet over half the row
proc strips {x0 first last parity half} {
    global row
    if {$half eq "lower"} {
        set y1 [expr {$row + 0.56}]
        set y2 [expr {$row + 2.16}]
    } else {
        set y1 [expr {$row + 2.58}]
        set y2 [expr {$row + 4.18}]
    }
    for {set k $first} {$k <= $last} {incr k} {
        if {$k % 2 != $parity} continue
        set centre [strip $x0 $k]
        rect via2 [expr {$centre - 0.1}] $y1 [expr {$centre + 0.1}] $y2
    }
}
strips $follower 0 $follower_fingers 0 lower   ;# SRC
strips $follower 0 $follower_fingers 1 upper   ;# VDD
strips $second_tail 0 $second_tail_fingers 1 lower   ;# SRC
strips $second_tail 0 $second_tail_fingers 0 upper   ;# VSS
strips $tail 0 $tail_fingers 1 lower   ;# SRC
strips $tail 0 $tail_fingers 0 upper   ;# VSS

# ---------------------------------------------------------------------------
# MIMs, 2 x 2 under the row; Metal5 bottom plates on SRC, TopMetal1 on RFOUT
# ---------------------------------------------------------------------------
set unit 41.2   ;# 40 um plate and the generator's 0.6 um of Metal5 round it
set array_top -4.0
set array_bottom [expr {$array_top - 2 * $unit}]
set array_west [expr {($ring_west + $ring_east) / 2.0 - $unit}]
set array_east [expr {$array_west + 2 * $unit}]
# gate straps beside the ring; a row wider than the array sets the edges
set in_strap [expr {$ring_west - 2.0}]
set nb_strap [expr {$ring_east + 1.2}]
set west_edge [expr {min($array_west, $in_strap)}]
set east_edge [expr {max($array_east, $nb_strap + 0.8)}]
for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 2} {incr j} {
        generate cap_cmim c$i$j [expr {$array_west + $i * $unit}] [expr {$array_bottom + $j * $unit}] \
            {w 40 l 40 wmax 75 lmax 75 guard 0}
    }
}
# plates joined: one Metal5 sheet, one TopMetal1 sheet down to the south edge
rect m5 $array_west $array_bottom $array_east $array_top
rect m6 [expr {$array_west + 0.8}] $array_bottom [expr {$array_east - 0.8}] [expr {$array_top - 0.8}]

# ---------------------------------------------------------------------------
# SRC: metal3 and metal4 over the lower half of the row, Metal5 down onto
# the bottom plates; 3 um from the row to the array
# ---------------------------------------------------------------------------
set src_west [expr {[strip $follower 0] - 0.3}]
set src_east [expr {[strip $tail $tail_fingers] + 0.3}]
sheet_stack 3 4 $src_west -3.5 $src_east [expr {$row + 2.25}]
sheet_stack 4 5 $src_west $array_top $src_east [expr {$ring_south + 0.6}]

# ---------------------------------------------------------------------------
# VDD: metal3 over the follower's drains, up to a TopMetal1 strap north of
# the ring, as wide as the follower
# ---------------------------------------------------------------------------
set north 12.0
set vdd_west $src_west
set vdd_east [expr {[strip $follower [expr {$follower_fingers - 1}]] + 0.3}]
rect m3 $vdd_west [expr {$row + 2.49}] $vdd_east 10.0
sheet_stack 3 6 $vdd_west 6.6 $vdd_east 10.0
rect m6 $vdd_west 6.6 $vdd_east $north

# ---------------------------------------------------------------------------
# VSS: metal3 over both tails' sources, onto the ring's north side over
# the tail; the second tail's gate leaves north over the ring on metal2
# ---------------------------------------------------------------------------
set vss_west [expr {[strip $second_tail 0] - 0.3}]
set vss_east $src_east
rect m3 $vss_west [expr {$row + 2.49}] $vss_east $ring_north
sheet_stack 1 3 [expr {[strip $tail 0] - 0.3}] [expr {$ring_north - 0.6}] $vss_east $ring_north
# and east to the block's edge
rect m3 $vss_east [expr {$row + 2.49}] $east_edge $ring_north

# ---------------------------------------------------------------------------
# Gates: metal2 buses over the generator's bars, joined beside the row
# ---------------------------------------------------------------------------
set bus_low -0.8
set bus_high 4.9
# IN: the follower's buses, a strap west of the ring, out at the west edge
rect m2 $west_edge $bus_low [strip $follower $follower_fingers] [expr {$row + 0.295}]
rect m2 $in_strap [expr {$row + 4.445}] [strip $follower $follower_fingers] $bus_high
rect m2 $in_strap $bus_low [expr {$in_strap + 0.8}] $bus_high
# NB: the tail's buses, a strap east of the ring, out at the east edge
rect m2 [strip $tail 0] $bus_low $east_edge [expr {$row + 0.295}]
rect m2 [strip $tail 0] [expr {$row + 4.445}] [expr {$nb_strap + 0.8}] $bus_high
rect m2 $nb_strap $bus_low [expr {$nb_strap + 0.8}] $bus_high
# TAILGATE: the second tail's buses over its own width; only the north one
# leaves, to the switches above the ring
rect m2 [strip $second_tail 0] $bus_low [strip $second_tail $second_tail_fingers] [expr {$row + 0.295}]
rect m2 [strip $second_tail 0] [expr {$row + 4.445}] [strip $second_tail $second_tail_fingers] $bus_high

# ---------------------------------------------------------------------------
# HL switches north of the ring, over the second tail: the inverter, the
# pass switch from NB and the hold to VSS. Gates at the top: HL on metal2,
# HLB on metal3.
# ---------------------------------------------------------------------------
set small_nmos [device sg13g2::sg13_lv_nmos w 1 l 0.13 nf 1 topc 1 botc 0 guard 0]
set pass_nmos [device sg13g2::sg13_lv_nmos w 2 l 0.13 nf 1 topc 1 botc 0 guard 0]
set small_pmos [device sg13g2::sg13_lv_pmos w 2 l 0.13 nf 1 topc 1 botc 0 guard 0]
set logic [expr {$second_tail + 0.36}]
set ylogic 8.6
set ysmall [expr {$ylogic + 0.5}]
set ygate [expr {$ylogic + 1.125}]
set invert_p [expr {$logic + 1.3}]
set invert_n [expr {$logic + 3.0}]
set pass [expr {$logic + 4.4}]
set off [expr {$logic + 5.8}]
place $small_pmos $invert_p $ylogic
place $small_nmos $invert_n $ysmall
place $pass_nmos $pass $ylogic
place $small_nmos $off $ysmall

# well and its tap, west of the PMOS; VDD from the follower's metal3
rect nwell [expr {$logic - 0.3}] 7.0 [expr {$invert_p + 0.8}] 10.1
tap nsd nsc $logic 7.6 [expr {$logic + 0.4}] 9.6
rect m1 [expr {$logic + 0.4}] [expr {$ylogic - 0.3}] [expr {$invert_p - 0.125}] [expr {$ylogic + 0.3}]
cut_stack [expr {$logic + 0.05}] 8.0 [expr {$logic + 0.35}] 9.2 1 3
rect m3 [expr {$vdd_east - 0.1}] 7.9 [expr {$logic + 0.45}] 9.3

# VSS sources down to the ring
foreach x [list $invert_n $off] {
    rect m1 [expr {$x + 0.125}] [expr {$ring_north - 0.3}] [expr {$x + 0.385}] [expr {$ysmall - 0.45}]
}

# TAILGATE: pass and hold strips joined under the devices, down onto the
# second tail's north bus on metal2
set ylink 7.45
rect m1 [expr {$pass + 0.125}] [expr {$ylink - 0.25}] [expr {$off - 0.125}] [expr {$ylink + 0.25}]
rect m1 [expr {$off - 0.385}] [expr {$ylink - 0.25}] [expr {$off - 0.125}] [expr {$ysmall - 0.45}]
set xtailgate [expr {$pass + 0.75}]
if {$xtailgate + 0.15 > [strip $second_tail $second_tail_fingers]} {
    error "second tail too short for its gate's exit"
}
cut via1 $xtailgate $ylink
rect m2 [expr {$xtailgate - 0.15}] [expr {$bus_high - 0.1}] [expr {$xtailgate + 0.15}] [expr {$ylink + 0.1}]

# NB: the pass switch's west strip, metal3 east to the NB strap
set ynb 7.0
rect m2 [expr {$pass - 0.355}] [expr {$ynb - 0.15}] [expr {$pass - 0.155}] [expr {$ylogic - 0.9}]
cut via2 [expr {$pass - 0.255}] $ynb
htrack m3 [expr {$pass - 0.405}] [expr {$nb_strap + 0.55}] $ynb
rect m2 $nb_strap $bus_high [expr {$nb_strap + 0.8}] [expr {$ynb + 0.2}]
cut via2 [expr {$nb_strap + 0.4}] $ynb

# HLB: inverter drains to the hold's gate, its pad lengthened for Via2
set yhlb 9.0
foreach x [list [expr {$invert_p + 0.255}] [expr {$invert_n - 0.255}]] {
    cut via2 $x $yhlb
}
htrack m3 [expr {$invert_p + 0.105}] [expr {$off + 0.15}] $yhlb
rect m2 [expr {$off - 0.1}] [expr {$ysmall + 0.48}] [expr {$off + 0.1}] [expr {$ygate + 0.7}]
cut via2 $off [expr {$ygate + 0.5}]
vtrack m3 $off [expr {$yhlb - 0.15}] [expr {$ygate + 0.65}]

# HL: inverter and pass gates, up to the north edge on metal4
rect m2 [expr {$invert_p - 0.1}] [expr {$ygate - 0.145}] [expr {$pass + 0.1}] [expr {$ygate + 0.145}]
set xhl [expr {($invert_n + $pass) / 2.0}]
set yhl [expr {$ygate + 0.65}]
rect m2 [expr {$xhl - 0.1}] $ygate [expr {$xhl + 0.1}] $yhl
pad_stack $xhl $yhl 2 4
rect m4 [expr {$xhl - 0.25}] $yhl [expr {$xhl + 0.25}] $north

# ---------------------------------------------------------------------------
# Ports, and labels on the inner nets
# ---------------------------------------------------------------------------
proc tag {name layer x1 y1 x2 y2} {
    box values [num $x1]um [num $y1]um [num $x2]um [num $y2]um
    label $name c $layer
}
next_pin IN m2 $west_edge $bus_low [expr {$west_edge + 1.0}] [expr {$row + 0.295}]
next_pin RFOUT m6 [expr {$array_west + 31.2}] $array_bottom [expr {$array_east - 31.2}] [expr {$array_bottom + 2.0}]
next_pin NB m2 [expr {$east_edge - 1.0}] $bus_low $east_edge [expr {$row + 0.295}]
next_pin HL m4 [expr {$xhl - 0.25}] [expr {$north - 1.0}] [expr {$xhl + 0.25}] $north
next_pin VDD m6 $vdd_west [expr {$north - 2.0}] $vdd_east $north
tag SRC m4 $src_west -3.5 [expr {$src_west + 1.0}] -2.5
tag TAILGATE m2 [expr {$xtailgate - 0.15}] 5.0 [expr {$xtailgate + 0.15}] 5.5
tag HLB m3 [expr {$off - 0.15}] [expr {$yhlb + 0.2}] [expr {$off + 0.15}] [expr {$yhlb + 0.5}]
next_pin VSS m3 [expr {$east_edge - 1.0}] [expr {$row + 2.49}] $east_edge $ring_north

select top cell
puts "out_buffer extent [box values]"
file mkdir build/layout
gds write build/layout/out_buffer.gds
quit -noprompt
