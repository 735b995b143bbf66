# The whole bench's time step at the binding corner, recorded in doc/whole_step.md
source [file join [file dirname [info script]] sweep.tcl]

set name whole_step
set corner slow_hot
set steps {7.5 3.75}
set folder build/review/$name
file mkdir $folder

# the whole bench as CI runs it, 15 ps, with the trim's codes
set runs [sweep_bench signoff/gnss_lna.toml whole $corner {} $folder/whole]
set values [lindex $runs 0 1]
set cap [expr {int([figure $values cap_code])}]
set bias [expr {int([figure $values bias_code])}]
set gains [list 15 [figure $values gain_db]]

# the same deck at those codes and shorter steps, run side by side
set text [read [set channel [open benches/whole.sp]]]
close $channel
set configuration "include = \"signoff/gnss_lna.toml\"\n"
foreach step $steps {
    set label [string map {. _} $step]
    set deck $text
    if {![regsub -line {^\.param cap_code=\S+ bias_code=\S+$} $deck ".param cap_code=$cap bias_code=$bias" deck] ||
            ![regsub -line {^tran 15p 60n 0 15p$} $deck "tran ${step}p 60n 0 ${step}p" deck]} {
        error "$name: benches/whole.sp has no codes or no 15 ps transient line"
    }
    set channel [open $folder/whole_$label.sp w]
    puts -nonewline $channel $deck
    close $channel
    append configuration "\n\[\[bench\]\]\nname = \"step_$label\"\ndeck = \"$folder/whole_$label.sp\"\n"
    append configuration "post = \"python3 benches/measure.py whole 11.247e-3 5e-9 60e-9\"\n"
    # 3.75 ps runs past the default 30 minutes of a bench
    append configuration "minutes = 120\n"
}
set channel [open $folder/steps.toml w]
puts -nonewline $channel $configuration
close $channel
set pipes {}
foreach step $steps {
    set label [string map {. _} $step]
    lappend pipes $step [open |[list signoff sim $folder/steps.toml step_$label --corner $corner --samples 0 --out $folder/$label 2>@1] r]
}
foreach {step pipe} $pipes {
    set label [string map {. _} $step]
    set output [read $pipe]
    catch {close $pipe}
    if {![regexp -line "^step_$label $corner: .*gain_db=(\\S+?)," $output -> gain] || ![string is double -strict $gain]} {
        error "$name: no gain at $step ps:\n$output"
    }
    lappend gains $step $gain
}

set rows {}
set previous {}
foreach {step gain} $gains {
    set change {}
    if {$previous ne {}} {
        set change [format %+.3f [expr {$gain - $previous}]]
    }
    lappend rows [format "| %s | %.3f | %s |" $step $gain $change]
    set previous $gain
}
set handle [open doc/$name.md w]
puts $handle "# Time step of the whole bench\n"
puts $handle "The whole bench runs the extracted macro, every block as transistors, in a 60 ns trapezoidal transient, the tone on for the last 55 ns, and takes the gain from the port-2 fundamental over the last 32 cycles. Gear steps damp the tank and read the tone low, so the bench uses trapezoidal steps of 15 ps, whose error we state here.\n"
puts $handle "Written by `make whole-step` (scripts/whole_step.tcl) at $corner, where the function row binds: the whole bench of signoff/gnss_lna.toml as CI runs it, then the same deck at its picked codes (CAP $cap, BIAS $bias) with shorter steps, through `signoff sim` on a copy of the configuration.\n"
puts $handle "| Step (ps) | Gain (dB) | Change from the step before (dB) |\n|---|---|---|"
puts $handle [join $rows \n]
close $handle
