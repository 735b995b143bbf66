# drawing procedures shared by the block scripts

proc num {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [num $x1]um [num $y1]um [num $x2]um [num $y2]um
    paint $layer
}

# square cut of 0.2 at a centre (via1 to via4)
proc cut {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# rectangle about a centre
proc patch {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# horizontal track, width 0.3
proc htrack {layer x1 x2 y} { rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
# vertical strap, width 0.3
proc vtrack {layer x y1 y2} { rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

# Metal stack from metal m$from to m$to over one rectangle, vias inset
# by 0.06 so that every cut keeps its end-cap enclosure; TopVia1 needs
# 0.4 of Metal5 and TopMetal1 round it.
proc sheet_stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level == 5 ? 0.4 : 0.06}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# via stack at a point between two metal levels (1 to 6), pads on the
# levels between
proc pad_stack {x y from to} {
    set names {- m1 m2 m3 m4 m5 m6}
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            patch m5 $x $y 0.82 0.82
            patch via5 $x $y 0.62 0.62
            patch m6 $x $y 1.8 1.8
        } else {
            patch [lindex $names $level] $x $y 0.5 0.5
            cut via$level $x $y
            patch [lindex $names [expr {$level + 1}]] $x $y 0.5 0.5
        }
    }
}

# vias over one rectangle, metal 0.1 beyond it from the lower to the upper level
proc cut_stack {x1 y1 x2 y2 lower upper} {
    for {set level $lower} {$level <= $upper} {incr level} {
        rect m$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# substrate tie strip
proc substrate_tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    rect m1 $x1 $y1 $x2 $y2
}

# substrate or well tap strip: diffusion, contacts and metal1
proc tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# one device definition from a kit generator
proc device {generator args} {
    box values 0 0 0 0
    magic::gencell $generator scratch {*}$args
    set name [instance list celldef scratch]
    select cell scratch
    delete
    return $name
}

# instance of a definition from device, origin at its centre
proc place {name x y {orient ""}} {
    box position [num $x]um [num $y]um
    if {$orient eq ""} {
        return [getcell $name child 0 0]
    }
    return [getcell $name $orient child 0 0]
}

# kit generator cell at a point, without the generator's port labels
proc generate {device name x y parameters} {
    box values [num $x]um [num $y]um [num $x]um [num $y]um
    magic::gencell sg13g2::$device $name {*}$parameters doports 0
}

# kit generator cell at a point, with its port labels
proc generate_with_ports {name x y device args} {
    box position [num $x]um [num $y]um
    magic::gencell sg13g2::$device $name {*}$args
}

# label and port on metal already drawn
proc pin {name layer x1 y1 x2 y2 index} {
    box values [num $x1]um [num $y1]um [num $x2]um [num $y2]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# the same, port numbered by Magic
proc next_pin {name layer x1 y1 x2 y2} {
    box values [num $x1]um [num $y1]um [num $x2]um [num $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

# label and port on a 0.3 square pad at a centre
proc port_label {name layer x y} {
    patch $layer $x $y 0.3 0.3
    box values [num [expr {$x - 0.1}]]um [num [expr {$y - 0.1}]]um [num [expr {$x + 0.1}]]um [num [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# extent of an l 0.13 device of so many fingers, 0.51 um pitch
proc width {fingers} { return [expr {0.51 * $fingers + 0.3}] }

# Magic writes rppd without its EXTBlock (111/0), which the kit's rules and
# extraction need; the blocks go into a small GDS cell that Magic reads
# read-only and copies into its output unchanged.
proc record {type datatype {data ""}} {
    return [binary format Scc [expr {[string length $data] + 4}] $type $datatype]$data
}
proc text {string} {
    if {[string length $string] % 2} { append string "\0" }
    return $string
}
proc extblock {cell file name rectangles} {
    set date [binary format S12 {1970 1 1 0 0 0 1970 1 1 0 0 0}]
    set gds [record 0x00 0x02 [binary format S 600]]
    append gds [record 0x01 0x02 $date] [record 0x02 0x06 [text $name]]
    # user unit 1e-3, database unit 1e-9 m
    append gds [record 0x03 0x05 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A54]]
    append gds [record 0x05 0x02 $date] [record 0x06 0x06 [text $name]]
    foreach {x1 y1 x2 y2} $rectangles {
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append gds [record 0x08 0x00] [record 0x0D 0x02 [binary format S 111]]
        append gds [record 0x0E 0x02 [binary format S 0]] [record 0x10 0x03 [binary format I10 $points]]
        append gds [record 0x11 0x00]
    }
    append gds [record 0x07 0x00] [record 0x04 0x00]
    set channel [open $file wb]
    puts -nonewline $channel $gds
    close $channel
    gds readonly true
    gds read $file
    gds readonly false
    load $cell
    box values 0 0 0 0
    getcell $name child 0 0 parent 0 0
}

# Magic leaves EXTBlock (111/0) out of rppd cells; the kit draws it over
# the resistor's pSD, so KLayout copies that layer into the GDS after
# Magic writes it.
proc extblock_over_psd {cell} {
    set script [open build/layout/${cell}_extblock.py w]
    puts $script {import pya
layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(cell.shapes(psd))
layout.write(gds)}
    close $script
    exec klayout -b -r build/layout/${cell}_extblock.py -rd gds=build/layout/$cell.gds >@ stdout 2>@ stderr
}
