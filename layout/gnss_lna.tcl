# gnss_lna hard macro: the five drawn blocks, hand routes and pins
# Run from the repository root; writes build/layout/gnss_lna.gds and .lef.

# a path from the root: Magic reads this script on stdin, so info script is empty
source layout/draw.tcl

drc off
# The blocks' GDS keep their own layers (EXTBlock) and cut arrays.
gds readonly true
foreach block {lna_core trim_bank bias_dac out_buffer env_detector} {
    gds read build/layout/$block.gds
}
gds readonly false
cellname create gnss_lna
load gnss_lna
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# The core sits at its own origin, with M1's rows at the north-west corner.
# The bank turns so that its OUT strip rises from the core's OUT sheet; the
# buffer flips so that its input faces the core; the detector lies with its
# coupling capacitors over the buffer's RFOUT plate; the bias DAC turns
# round so that GATE, REF and NB face the buffer.

# instance orientation and origin, as Magic's getcell takes them
array set placed {
    lna_core     {0 0.0 0.0}
    trim_bank    {270 78.0 30.0}
    out_buffer   {v 96.88 42.0}
    env_detector {90v 90.0 134.4}
    bias_dac     {180 352.45 66.2}
}
array set instance {
    lna_core xcore trim_bank xbank out_buffer xbuffer env_detector xdetector bias_dac xbias
}

# macro coordinates of a point in a block's own coordinates
proc at {block x y} {
    global placed
    lassign $placed($block) orient px py
    switch $orient {
        0   { return [list [expr {$px + $x}] [expr {$py + $y}]] }
        270 { return [list [expr {$px - $y}] [expr {$py + $x}]] }
        v   { return [list [expr {$px + $x}] [expr {$py - $y}]] }
        90v { return [list [expr {$px + $y}] [expr {$py + $x}]] }
        180 { return [list [expr {$px - $x}] [expr {$py - $y}]] }
    }
    error "no transform for $orient"
}

foreach block {lna_core trim_bank out_buffer env_detector bias_dac} {
    lassign $placed($block) orient px py
    box position [num $px]um [num $py]um
    if {$orient eq "0"} {
        set use [getcell $block child 0 0]
    } else {
        set use [getcell $block $orient child 0 0]
    }
    select cell $use
    identify $instance($block)
    select clear
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
# Metal stack over one rectangle, levels from..to (7 is TopMetal2); cut
# areas inset so that every cut keeps its enclosure: TopVia1 0.4 inside
# Metal5 and TopMetal1, TopVia2 0.5 inside TopMetal2.
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level == 5 ? 0.4 : ($level == 6 ? 0.6 : 0.1)}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# stack at a point from a narrow line on level from up to level to:
# one small cut on the line, then pads that grow with the level
proc tower {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level < 5} {
            patch m$level $x $y 0.5 0.5
            cut via$level $x $y
            patch m[expr {$level + 1}] $x $y 0.5 0.5
        } elseif {$level == 5} {
            patch m5 $x $y 1.0 1.0
            patch via5 $x $y 0.62 0.62
            patch m6 $x $y 2.0 2.0
        } else {
            patch m6 $x $y 2.6 2.6
            patch via6 $x $y 2.0 2.0
            patch m7 $x $y 3.0 3.0
        }
    }
}

# macro outline
set west -34.0
set east 376.0
set south -282.0
set north 318.0

# ---------------------------------------------------------------------------
# OUT: core's OUT sheet up to TopMetal2, the bank's strip, the pin and the
# buffer's input
# ---------------------------------------------------------------------------
stack 4 7 2.0 10.4 58.0 15.6
rect m7 $west 10.4 2.0 17.0
rect m7 2.0 15.6 58.0 17.0
# riser to the bank's OUT strip, which starts at y 30
rect m7 24.0 17.0 32.0 31.5
# east to the buffer
rect m7 24.0 24.0 89.0 31.0
rect m7 84.0 31.0 89.0 44.0
stack 2 7 84.5 39.0 88.5 43.5
lassign [at out_buffer -6.88 0.29] - inytop
lassign [at out_buffer -6.88 -0.8] - inybottom
rect m2 88.0 $inytop 91.5 $inybottom

# ---------------------------------------------------------------------------
# SRC: M1's source sheet up to TopMetal2 and west to its pin
# ---------------------------------------------------------------------------
stack 4 7 3.0 -4.2 44.0 1.8
rect m7 $west -4.2 3.0 1.8

# ---------------------------------------------------------------------------
# RAIL pin: TopMetal2 over the VCAS column to the rail's plates
# ---------------------------------------------------------------------------
rect m7 $west -34.0 58.0 -20.0
stack 6 7 49.0 -33.0 57.5 -21.0

# ---------------------------------------------------------------------------
# RFIN: pin, stack down to Metal3, the gate route to the core's GATE, and
# the bias DAC's feed; Metal5 VSS above them where top-metal routes cross
# ---------------------------------------------------------------------------
rect m7 $west -14.0 -16.0 -8.0
stack 3 7 -24.0 -13.5 -18.0 -8.5
rect m3 -22.5 -8.5 -20.5 3.5
rect m3 -22.5 0.5 -6.0 3.5
# the feed, thin: it carries no RF current and its capacitance loads the gate
rect m3 -21.65 3.5 -21.35 19.6
rect m3 -21.65 19.3 95.3 19.6
rect m3 95.0 17.6 95.3 19.6
rect m3 95.0 17.6 179.9 17.9
rect m3 179.6 17.6 179.9 24.5
patch m3 179.75 24.5 0.5 0.6
cut via3 179.75 24.5
patch m4 179.75 24.5 0.5 0.6
lassign [at bias_dac 152.0 0.52] gatex gatey
rect m4 179.5 24.2 180.0 [expr {$gatey + 0.25}]
rect m4 179.5 [expr {$gatey - 0.25}] [expr {$gatex + 0.25}] [expr {$gatey + 0.25}]
cut via3 $gatex $gatey

# VSS: the west trunk, the shield over the gate route and the feed under
# OUT, the channel's strip east of it, and Metal1 straps from the core's
# tie ring to the bank's, each stacked to the shield
rect m5 -32.0 -7.0 -6.3 24.2
rect m5 -6.6 -47.0 -5.0 -6.5
rect m5 -32.0 -47.0 -27.0 227.4
rect m5 -32.0 17.0 95.0 24.2
rect m5 90.0 20.5 190.0 24.2
foreach x {2.0 20.0 38.0 56.0} {
    rect m1 $x 14.0 [expr {$x + 4.0}] 30.6
    stack 1 5 [expr {$x + 0.5}] 20.3 [expr {$x + 3.5}] 23.8
}

# ---------------------------------------------------------------------------
# REF: bias DAC's REF end down to the core's REF strap
# ---------------------------------------------------------------------------
lassign [at bias_dac 152.0 25.0] refx refy
cut via3 $refx $refy
rect m4 182.0 [expr {$refy - 0.25}] [expr {$refx + 0.25}] [expr {$refy + 0.25}]
rect m4 182.0 21.5 182.5 [expr {$refy + 0.25}]
rect m4 63.5 21.5 182.5 22.0
rect m4 63.5 10.6 64.0 22.0
cut via3 63.75 11.0
patch m4 63.75 11.0 0.5 0.6

# ---------------------------------------------------------------------------
# NB: bias DAC to the buffer, and up to the detector on TopMetal1
# ---------------------------------------------------------------------------
lassign [at bias_dac 156.0 -13.48] nbx nby
rect m4 177.5 [expr {$nby - 0.25}] [expr {$nbx + 0.25}] [expr {$nby + 0.25}]
rect m4 177.5 41.9 178.0 [expr {$nby + 0.25}]
patch m4 177.75 42.25 0.5 0.6
cut via3 177.75 42.25
patch m3 177.75 42.25 0.5 0.6
cut via2 177.75 42.25
patch m2 177.75 42.25 0.5 0.6
lassign [at out_buffer 75.52 0.29] - nbtop
lassign [at out_buffer 75.52 -0.8] - nbbottom
rect m2 168.9 $nbtop 178.0 $nbbottom
tower 193.0 $nby 4 6
lassign [at env_detector 114.5 70.3] dnbx dnby
tower $dnbx $dnby 3 6
rect m6 [expr {$dnbx - 1.0}] [expr {$dnby - 1.4}] 194.5 [expr {$dnby + 1.4}]
rect m6 192.0 [expr {$nby - 1.0}] 194.5 [expr {$dnby + 1.4}]

# ---------------------------------------------------------------------------
# RAIL inside: riser from the rail's plates, channel north of the core, and
# taps to the buffer, the bias DAC and the bank
# ---------------------------------------------------------------------------
rect m6 230.0 -8.5 260.0 23.0
rect m6 79.0 18.0 330.0 23.0
rect m6 100.0 23.0 127.0 31.0
lassign [at bias_dac 112.2 29.9] biasvddx1 biasvddy2
lassign [at bias_dac 108.6 32.2] biasvddx2 biasvddy1
stack 3 6 $biasvddx1 $biasvddy1 $biasvddx2 $biasvddy2
rect m6 $biasvddx1 22.0 $biasvddx2 $biasvddy2
rect m6 79.0 18.0 81.5 161.4
stack 4 6 79.0 158.4 81.5 161.4
lassign [at trim_bank 129.9 0.5] - bankvddy
rect m4 74.6 [expr {$bankvddy - 0.5}] 81.5 [expr {$bankvddy + 0.5}]

# ---------------------------------------------------------------------------
# VDD: TopMetal2 spine from the core's VDD strip to the detector and the pin
# ---------------------------------------------------------------------------
stack 6 7 185.0 0.5 191.0 15.0
rect m7 185.0 0.5 191.0 $north
lassign [at env_detector 130.0 91.5] dvddx dvddy
tower $dvddx $dvddy 4 7
rect m7 [expr {$dvddx - 1.5}] [expr {$dvddy - 1.5}] 185.0 [expr {$dvddy + 1.5}]

# ---------------------------------------------------------------------------
# EN: bank, detector and bias DAC
# ---------------------------------------------------------------------------
lassign [at trim_bank 125.85 0.5] - bankeny
rect m4 71.5 [expr {$bankeny - 0.5}] 85.5 [expr {$bankeny + 0.5}]
rect m4 85.0 [expr {$bankeny - 0.5}] 85.5 $north
lassign [at env_detector 123.8 94.05] - deny
rect m4 183.6 [expr {$deny - 0.25}] 188.5 [expr {$deny + 0.25}]
rect m4 188.0 150.0 188.5 311.0
rect m4 85.0 310.5 188.5 311.0
lassign [at bias_dac -5.7 32.93] benx beny
cut via3 $benx $beny
rect m4 [expr {$benx - 0.25}] [expr {$beny - 0.25}] 364.0 [expr {$beny + 0.25}]
tower 363.0 $beny 4 7
rect m7 361.5 $beny 364.5 151.0
tower 363.0 150.25 4 7
rect m4 188.0 150.0 363.25 150.5

# ---------------------------------------------------------------------------
# DET_EN, VDET, RFOUT and IREF to the north edge
# ---------------------------------------------------------------------------
lassign [at env_detector 128.0 73.07] detx dety
tower $detx $dety 4 7
rect m7 [expr {$detx - 1.5}] $dety [expr {$detx + 1.5}] $north
lassign [at env_detector 172.6 49.0] vdetx1 vdety1
lassign [at env_detector 173.4 56.0] vdetx2 vdety2
lassign [at env_detector 172.25 49.0] vdetm4x1 vdetm4y1
lassign [at env_detector 173.75 56.0] vdetm4x2 vdetm4y2
rect m4 $vdetm4x1 $vdetm4y1 $vdetm4x2 $vdetm4y2
rect via4 $vdetx1 [expr {$vdety1 + 0.1}] $vdetx2 [expr {$vdety2 - 0.1}]
rect m5 [expr {$vdetx1 - 0.2}] [expr {$vdety1 - 0.05}] [expr {$vdetx2 + 0.2}] $north
# RFOUT: plate to plate, then up to the pin
rect m6 92.0 127.5 170.0 136.0
stack 6 7 90.8 214.0 95.8 229.0
rect m7 90.8 214.0 95.8 $north
lassign [at bias_dac 49.9 6.2] irefx irefy
tower $irefx $irefy 4 7
rect m7 [expr {$irefx - 1.5}] $irefy [expr {$irefx + 1.5}] $north

# ---------------------------------------------------------------------------
# HL, CAP and BIAS code pins
# ---------------------------------------------------------------------------
lassign [at out_buffer 36.7 12.0] hlx hly
rect m4 [expr {$hlx - 0.25}] 28.0 [expr {$hlx + 0.25}] [expr {$hly + 0.5}]
rect m4 $west 28.0 [expr {$hlx + 0.25}] 28.5
foreach bit {0 1 2 3} {
    lassign [at trim_bank [expr {175.25 + 2 * $bit}] 100.0] capx capy
    rect m4 $west [expr {$capy - 0.5}] [expr {$capx + 0.5}] [expr {$capy + 0.5}]
}
foreach bit {0 1 2} y {17.1 17.8 18.5} {
    lassign [at bias_dac -5.7 $y] bx by
    cut via3 $bx $by
    rect m4 [expr {$bx - 0.15}] [expr {$by - 0.15}] $east [expr {$by + 0.15}]
}

# ---------------------------------------------------------------------------
# VSS: blocks to the core's plane and the pin
# ---------------------------------------------------------------------------
# bank: its VSS strip's plates, along its outer edge, west to the trunk
lassign [at trim_bank 196.5 0.2] - bankvssy
rect m5 -32.0 [expr {$bankvssy - 0.9}] 84.0 [expr {$bankvssy + 0.9}]
# detector: Metal1 from its tie ring's south side, stacked up and west to
# the bank's strap; under 10 um wide, so that its transistors' strips by the
# ring keep the ordinary spacing
lassign [at env_detector 104.0 20.0] tiex1 tiey1
lassign [at env_detector 130.0 39.6] tiex2 tiey2
rect m1 [expr {$tiex1 + 2.0}] [expr {$tiey1 + 2.0}] $tiex2 [expr {$tiey1 + 10.0}]
stack 1 5 [expr {$tiex1 + 2.0}] [expr {$tiey1 + 2.0}] [expr {$tiex2 - 4.0}] [expr {$tiey1 + 10.0}]
rect m5 80.0 [expr {$tiey1 + 2.0}] [expr {$tiex2 - 4.0}] [expr {$tiey1 + 10.0}]
rect m5 80.0 [expr {$bankvssy - 0.9}] 84.0 [expr {$tiey1 + 10.0}]
# buffer: east strap down to the channel's shield
lassign [at out_buffer 75.52 2.49] - bvss1
lassign [at out_buffer 75.52 6.34] - bvss2
rect m3 172.0 [expr {$bvss2 + 0.1}] 176.5 [expr {$bvss1 - 0.1}]
stack 3 5 173.2 [expr {$bvss2 + 0.3}] 176.3 [expr {$bvss1 - 0.3}]
rect m5 172.9 20.5 176.5 [expr {$bvss1 - 0.1}]
# channel to the core's plane between M1's rows and the supply feed
rect m5 72.0 -7.5 92.0 24.2
rect m5 96.0 -7.5 116.0 24.2
# bias DAC: its west tie strip, east to a trunk down to the core's plane
lassign [at bias_dac -3.15 3.0] bvx1 bvy1
lassign [at bias_dac -4.1 13.0] bvx2 bvy2
stack 1 5 $bvx1 $bvy2 $bvx2 $bvy1
rect m5 $bvx1 $bvy2 372.0 $bvy1
rect m5 368.0 -10.0 372.0 $bvy1
rect m5 306.0 -10.0 372.0 -6.0
# core: its plane south to the pin
stack 5 7 -6.0 $south 308.2 -275.0
rect m5 -6.0 -275.0 308.2 -267.8

# ---------------------------------------------------------------------------
# VCAS: bias DAC's plate to the core's column on TopMetal2
# ---------------------------------------------------------------------------
stack 6 7 212.0 101.0 222.0 111.0
rect m7 212.0 -52.0 222.0 111.0
rect m7 10.0 -52.0 222.0 -42.0
stack 6 7 12.0 -51.0 40.0 -43.0

# ---------------------------------------------------------------------------
# Pins on the macro's edges
# ---------------------------------------------------------------------------
# direction and use as the LEF gives them to the integrator
array set kind {
    RFIN {input analog} SRC {inout analog} OUT {inout analog} RAIL {inout analog}
    RFOUT {output analog} IREF {input analog} VDET {output analog}
    VDD {inout power} VSS {inout ground}
}
set index 0
proc edge_pin {name layer x1 y1 x2 y2} {
    global index kind
    incr index
    pin $name $layer $x1 $y1 $x2 $y2 $index
    lassign [expr {[info exists kind($name)] ? $kind($name) : {input signal}}] class use
    box values [num $x1]um [num $y1]um [num $x2]um [num $y2]um
    select area label
    port class $class
    port use $use
    select clear
}
edge_pin RFIN m7 $west -14.0 [expr {$west + 4.0}] -8.0
edge_pin SRC m7 $west -4.2 [expr {$west + 4.0}] 1.8
edge_pin OUT m7 $west 10.4 [expr {$west + 4.0}] 17.0
edge_pin RAIL m7 $west -34.0 [expr {$west + 4.0}] -20.0
edge_pin RFOUT m7 90.8 [expr {$north - 4.0}] 95.8 $north
edge_pin IREF m7 [expr {$irefx - 1.5}] [expr {$north - 4.0}] [expr {$irefx + 1.5}] $north
foreach bit {0 1 2 3} {
    lassign [at trim_bank [expr {175.25 + 2 * $bit}] 100.0] capx capy
    edge_pin CAP$bit m4 $west [expr {$capy - 0.5}] [expr {$west + 2.0}] [expr {$capy + 0.5}]
}
foreach bit {0 1 2} y {17.1 17.8 18.5} {
    lassign [at bias_dac -5.7 $y] bx by
    edge_pin BIAS$bit m4 [expr {$east - 2.0}] [expr {$by - 0.15}] $east [expr {$by + 0.15}]
}
edge_pin DET_EN m7 [expr {$detx - 1.5}] [expr {$north - 4.0}] [expr {$detx + 1.5}] $north
edge_pin EN m4 85.0 [expr {$north - 2.0}] 85.5 $north
edge_pin HL m4 $west 28.0 [expr {$west + 2.0}] 28.5
edge_pin VDET m5 [expr {$vdetx1 - 0.2}] [expr {$north - 2.0}] [expr {$vdetx2 + 0.2}] $north
edge_pin VDD m7 185.0 [expr {$north - 4.0}] 191.0 $north
edge_pin VSS m7 -6.0 $south 308.2 [expr {$south + 4.0}]

select top cell
puts "gnss_lna extent [box values]"
file mkdir build/layout
gds write build/layout/gnss_lna.gds
lef write build/layout/gnss_lna.lef -hide
quit -noprompt
