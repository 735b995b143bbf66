# lna_core layout
# Run from the repository root; writes build/layout/lna_core.gds.

# a path from the root: Magic reads this script on stdin, so info script is empty
source layout/draw.tcl

random seed 4021
drc off
load lna_core -silent
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------
# Finger pitch 0.51 um; strip k of a device at x0 is centred on x0 + 0.15 + 0.51 k.
# Even strips are sources, odd strips drains, in all four devices, so both
# ends of M1 and M2 are source strips, as in the schematic's junctions.

set mos {w 4 l 0.13 guard 0 conn_gates 1}
set dummy {w 4 l 0.13 nf 2 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}

set fingers 112   ;# M1 and M2
set gap 0.21   ;# between neighbours in a row
set row1 0.0
set row2 7.5
set west_dummy 0.0
set main 1.53
set main_end [expr {$main + [width $fingers]}]
set middle_dummy [expr {$main_end + $gap}]
set mirror [expr {$middle_dummy + [width 2] + $gap}]
set mirror_end [expr {$mirror + [width 3]}]
set east_dummy [expr {$mirror_end + $gap}]
set ring_east [expr {$east_dummy + [width 2] + 2.27}]

foreach {row suffix} [list $row1 1 $row2 2] {
    generate sg13_lv_nmos dummy_west$suffix $west_dummy $row $dummy
    generate sg13_lv_nmos dummy_middle$suffix $middle_dummy $row $dummy
    generate sg13_lv_nmos dummy_east$suffix $east_dummy $row $dummy
}
generate sg13_lv_nmos m1 $main $row1 [concat $mos nf $fingers]
generate sg13_lv_nmos m2 $main $row2 [concat $mos nf $fingers]
generate sg13_lv_nmos mref $mirror $row1 [concat $mos nf 3]
generate sg13_lv_nmos mrep $mirror $row2 [concat $mos nf 3]

# Dummies: one sheet of metal1 over each shorts gate, source and drain,
# and reaches the tie strip between the rows.
foreach x [list $west_dummy $middle_dummy $east_dummy] {
    set x2 [expr {$x + [width 2] - 0.02}]
    rect m1 [expr {$x + 0.02}] [expr {$row1 + 0.045}] $x2 [expr {$row1 + 5.6}]
    rect m1 [expr {$x + 0.02}] [expr {$row2 - 0.9}] $x2 [expr {$row2 + 4.695}]
}

# vias from a device's strips to the metal3 sheet over half of its height
proc strips {x0 fingers row parity half} {
    if {$half eq "lower"} {
        set y1 [expr {$row + 0.56}]
        set y2 [expr {$row + 2.16}]
    } else {
        set y1 [expr {$row + 2.58}]
        set y2 [expr {$row + 4.18}]
    }
    for {set k $parity} {$k <= $fingers} {incr k 2} {
        set centre [expr {$x0 + 0.15 + 0.51 * $k}]
        rect via2 [expr {$centre - 0.1}] $y1 [expr {$centre + 0.1}] $y2
    }
}

strips $main $fingers $row1 0 lower   ;# SRC
strips $main $fingers $row1 1 upper   ;# CASCODE
strips $main $fingers $row2 0 lower   ;# CASCODE
strips $main $fingers $row2 1 upper   ;# OUT
strips $mirror 3 $row1 0 lower   ;# DEGENERATION
strips $mirror 3 $row1 1 upper   ;# X
strips $mirror 3 $row2 0 lower   ;# X
strips $mirror 3 $row2 1 upper   ;# REF

# metal3 sheets across the rows
set sheet_west [expr {$main + 0.15 - 0.3}]
set sheet_east [expr {$main_end - 0.15 + 0.3}]
set small_west [expr {$mirror + 0.15 - 0.3}]
set small_east [expr {$mirror_end - 0.15 + 0.3}]
set top 16.0
set west -6.0

# SRC, with its exit to the west edge below the gate strap
sheet_stack 3 4 $sheet_west -4.6 $sheet_east [expr {$row1 + 2.25}]
sheet_stack 3 4 $west -4.6 $sheet_west -1.8
# CASCODE, from M1's drains to M2's sources
rect m3 $sheet_west [expr {$row1 + 2.49}] $sheet_east [expr {$row2 + 2.25}]
# OUT, to the north edge
sheet_stack 3 4 $sheet_west [expr {$row2 + 2.49}] $sheet_east $top
# X, from Mref's drain to the replica's source
rect m3 $small_west [expr {$row1 + 2.49}] $small_east [expr {$row2 + 2.25}]

# Gate buses: metal2 beside each row, over the generator's gate bars.
set bar_west [expr {$main + 0.15}]
set bar_east [expr {$main_end - 0.15}]
set small_bar_west [expr {$mirror + 0.15}]
set small_bar_east [expr {$mirror_end - 0.15}]
set strap_west [expr {$ring_east + 0.6}]
set strap_east [expr {$strap_west + 1.5}]

# GATE: both buses of M1 and the strap that joins them at the west edge;
# the lower one fills the room under the SRC sheet, for less gate resistance
rect m2 $west [expr {$row1 - 4.3}] $bar_east [expr {$row1 + 0.25}]
rect m2 $west [expr {$row1 + 4.49}] $bar_east [expr {$row1 + 5.94}]
sheet_stack 2 3 $west [expr {$row1 - 1.5}] -1.6 [expr {$row1 + 5.94}]

# VCAS: both buses of M2 and the replica, joined at the west edge, up to topmetal1
rect m2 $west [expr {$row2 - 1.2}] $small_bar_east [expr {$row2 + 0.25}]
rect m2 $west [expr {$row2 + 4.49}] $small_bar_east [expr {$row2 + 5.94}]
sheet_stack 2 5 $west [expr {$row2 - 1.2}] -1.6 [expr {$row2 + 5.94}]
rect m6 $west [expr {$row2 - 1.2}] -1.6 [expr {$row2 + 5.94}]
rect via5 [expr {$west + 0.4}] [expr {$row2 - 0.8}] -2.0 [expr {$row2 + 5.54}]

# REF: Mref's gate buses, the replica's drain and the strap at the east edge
rect m2 $small_bar_west [expr {$row1 - 1.5}] $strap_east [expr {$row1 + 0.25}]
rect m2 $small_bar_west [expr {$row1 + 4.49}] $strap_east [expr {$row1 + 5.94}]
rect m3 $small_west [expr {$row2 + 2.49}] $strap_east [expr {$row2 + 4.5}]
rect m3 $strap_west [expr {$row1 - 1.5}] $strap_east [expr {$row2 + 4.5}]
rect via2 [expr {$strap_west + 0.06}] [expr {$row1 - 1.44}] [expr {$strap_east - 0.06}] [expr {$row1 + 0.19}]
rect via2 [expr {$strap_west + 0.06}] [expr {$row1 + 4.55}] [expr {$strap_east - 0.06}] [expr {$row1 + 5.88}]

# ---------------------------------------------------------------------------
# Mref's source resistor
# ---------------------------------------------------------------------------
set degeneration_x [expr {$mirror - 0.57}]
set degeneration_y -5.255
generate rppd rdegeneration $degeneration_x $degeneration_y {w 5 l 1.4 guard 0 bar 0}
# upper head to the DEGENERATION sheet
set head_low [expr {$degeneration_y + 1.885}]
set head_high [expr {$degeneration_y + 2.255}]
rect m3 [expr {$degeneration_x + 0.07}] $head_low [expr {$degeneration_x + 4.93}] $head_high
rect via2 [expr {$degeneration_x + 0.2}] [expr {$head_low + 0.06}] [expr {$degeneration_x + 4.8}] [expr {$head_high - 0.06}]
rect m3 $small_west $head_low $small_east [expr {$row1 + 2.25}]
# lower head to the tie ring
rect m1 [expr {$degeneration_x + 0.02}] -5.8 [expr {$degeneration_x + 4.98}] [expr {$degeneration_y + 0.335}]

# ---------------------------------------------------------------------------
# Substrate ties: a ring round both rows and a strip between them
# ---------------------------------------------------------------------------
set ring_west -1.0
set ring_south -6.4
set ring_north 14.6
substrate_tap $ring_west $ring_south [expr {$ring_west + 0.6}] $ring_north
substrate_tap [expr {$ring_east - 0.6}] $ring_south $ring_east $ring_north
substrate_tap $ring_west $ring_south $ring_east [expr {$ring_south + 0.6}]
substrate_tap $ring_west [expr {$ring_north - 0.6}] $ring_east $ring_north
substrate_tap $ring_west 5.6 $ring_east 6.6
# ring to the VSS plane of the MIM field
sheet_stack 1 5 $ring_west $ring_south $ring_east [expr {$ring_south + 0.6}]

# ---------------------------------------------------------------------------
# MIM field: metal5 bottom plates on VSS, topmetal1 top plates on VCAS and RAIL
# ---------------------------------------------------------------------------
set field_top -7.0
set vcas_pitch 53.2
set rail_pitch 65.2
set rail_west 47.4
set rail_east [expr {$rail_west + 4 * $rail_pitch}]
set field_bottom [expr {$field_top - 4 * $rail_pitch}]
set cap {guard 0 wmax 0 lmax 0}

# VCAS units on the RAIL units' pitch, so that no bare metal5 is wider than
# the 30 um that would need slits
for {set i 0} {$i < 4} {incr i} {
    generate cap_cmim cvcas$i $west [expr {$field_top - ($i + 1) * $rail_pitch + 6.0}] [concat $cap w 52 l 52]
}
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        generate cap_cmim crail$i$j [expr {$rail_west + $i * $rail_pitch}] \
            [expr {$field_top - ($j + 1) * $rail_pitch}] [concat $cap w 64 l 64]
    }
}

# one VSS plane under the whole field and the ring's south side
rect m5 $west $field_bottom $rail_east $field_top
rect m5 $west $field_top $ring_east [expr {$ring_south + 0.6}]
# VCAS plates, joined, and the strip from the rows' west end
rect m6 [expr {$west + 0.8}] [expr {$field_bottom + 6.8}] [expr {$west + $vcas_pitch - 0.8}] [expr {$field_top - 6.8}]
rect m6 $west [expr {$field_top - 6.8}] -1.6 [expr {$row2 - 1.2}]
# RAIL plates, joined
rect m6 [expr {$rail_west + 0.8}] [expr {$field_bottom + 0.8}] [expr {$rail_east - 0.8}] [expr {$field_top - 0.8}]

# ---------------------------------------------------------------------------
# Supply feed, VDD to RAIL, in the strip beside the rows
# ---------------------------------------------------------------------------
set feed_x 120.0
set feed_y -3.0
generate rppd rfeed $feed_x $feed_y {w 100 l 0.5 guard 0 bar 0}
set feed_east [expr {$feed_x + 100.0}]
# lower head down to the RAIL plates
sheet_stack 3 5 [expr {$feed_x + 0.07}] [expr {$feed_y - 2.5}] [expr {$feed_east - 0.07}] [expr {$feed_y + 0.375}]
rect via2 [expr {$feed_x + 0.2}] [expr {$feed_y + 0.065}] [expr {$feed_east - 0.2}] [expr {$feed_y + 0.315}]
rect via5 [expr {$feed_x + 0.2}] [expr {$feed_y - 2.4}] [expr {$feed_east - 0.2}] [expr {$feed_y - 0.5}]
rect m6 $feed_x [expr {$field_top - 0.8}] $feed_east [expr {$feed_y + 0.2}]
# upper head up to the VDD strap
sheet_stack 3 5 [expr {$feed_x + 0.07}] [expr {$feed_y + 0.985}] [expr {$feed_east - 0.07}] [expr {$feed_y + 4.5}]
rect via2 [expr {$feed_x + 0.2}] [expr {$feed_y + 1.045}] [expr {$feed_east - 0.2}] [expr {$feed_y + 1.295}]
rect via5 [expr {$feed_x + 0.2}] [expr {$feed_y + 2.3}] [expr {$feed_east - 0.2}] [expr {$feed_y + 4.4}]
rect m6 $feed_x [expr {$feed_y + 1.9}] $feed_east $top

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
next_pin GATE m3 $west 0.0 [expr {$west + 1.0}] 4.0
next_pin SRC m4 $west -4.4 [expr {$west + 1.0}] -2.0
next_pin OUT m4 30.0 [expr {$top - 1.0}] 34.0 $top
next_pin REF m3 $strap_west 2.0 $strap_east 6.0
next_pin VCAS m6 $west 8.0 -1.6 12.0
next_pin RAIL m6 [expr {$feed_x + 40.0}] -7.0 [expr {$feed_x + 60.0}] -4.0
next_pin VDD m6 [expr {$feed_x + 40.0}] [expr {$top - 4.0}] [expr {$feed_x + 60.0}] $top
next_pin VSS m5 [expr {$west + 2.0}] $field_bottom [expr {$west + 40.0}] [expr {$field_bottom + 5.0}]

# EXTBlock as the pSD that the generator draws round each resistor
set degeneration_block [list [expr {$degeneration_x - 0.18}] [expr {$degeneration_y - 0.18}] \
    [expr {$degeneration_x + 5.18}] [expr {$degeneration_y + 2.44}]]
set feed_block [list [expr {$feed_x - 0.18}] [expr {$feed_y - 0.18}] \
    [expr {$feed_x + 100.18}] [expr {$feed_y + 1.54}]]
extblock lna_core build/layout/lna_core_extblock.gds lna_core_extblock [concat $degeneration_block $feed_block]

select top cell
gds write build/layout/lna_core.gds
quit -noprompt
