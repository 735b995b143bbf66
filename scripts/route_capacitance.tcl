# wiring capacitance that the macro's routes add to RFIN, OUT and RFOUT,
# recorded in doc/route_capacitance.md

# the macro's nets, each with the block ports that it joins, and its budget
set nets {
    RFIN  {{lna_core GATE} {bias_dac GATE}} 50
    OUT   {{lna_core OUT} {trim_bank OUT} {out_buffer IN}} 40
    RFOUT {{out_buffer RFOUT} {env_detector IN}} 30
}
set cells {gnss_lna lna_core trim_bank bias_dac out_buffer env_detector}
array set configs {gnss_lna gnss_lna_macro}

# extracted wiring on a net, in fF: each capacitor that touches it, coupling included
proc wiring {cell net} {
    set channel [open build/extracted/$cell.spice]
    set total 0.0
    set found 0
    foreach line [split [read $channel] \n] {
        if {![regexp {^Cw\S* (\S+) (\S+) (\S+)$} $line -> a b farads]} continue
        if {[string equal -nocase $a $net] || [string equal -nocase $b $net]} {
            set total [expr {$total + $farads * 1e15}]
            incr found
        }
    }
    close $channel
    if {!$found} { error "$cell: no wiring capacitance on $net" }
    return $total
}

foreach cell $cells {
    set config [expr {[info exists configs($cell)] ? $configs($cell) : $cell}]
    if {[catch {exec signoff extract signoff/$config.toml $cell} message]} {
        error "signoff extract $cell: $message"
    }
}

set rows {}
foreach {net ports budget} $nets {
    set macro [wiring gnss_lna $net]
    set blocks 0.0
    set names {}
    foreach port $ports {
        lassign $port cell name
        set blocks [expr {$blocks + [wiring $cell $name]}]
        lappend names "$cell $name"
    }
    set route [expr {$macro - $blocks}]
    lappend rows [format "| %s | %s | %.1f | %.1f | %.1f | %d |" $net [join $names ", "] $macro $blocks $route $budget]
    if {$route > $budget} { puts stderr "$net: route $route fF over its $budget fF" }
}

set handle [open doc/route_capacitance.md w]
puts $handle "# Route capacitance\n"
puts $handle "Written by `make route-capacitance` (scripts/route_capacitance.tcl) from `signoff extract` of the macro and of each block, capacitance only. A net's wiring is the sum of the extracted capacitors on it, to ground and coupling alike; the route is the macro's wiring on the net less the blocks' own wiring on the ports that it joins, so it holds the drawn routes and what the blocks' edges gain from their neighbours.\n"
puts $handle "| Net | Block ports | Macro (fF) | Blocks (fF) | Route (fF) | Budget (fF) |"
puts $handle "|---|---|---|---|---|---|"
puts $handle [join $rows \n]
close $handle
