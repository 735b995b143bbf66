# whole bench: trim on the model at the tester condition, then the transient at the corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_fit.tcl]
source [file join $root benches model_tester.tcl]
source [file join $root trim trim.tcl]

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
cd $folder

set picked [tester::trim $header $netlist $folder]
set cap [dict get $picked cap]
set bias [dict get $picked bias]

tester::judged [file join $root benches whole.sp] $header $netlist $cap $bias

puts "trim_completed = [dict get $picked completed]"
puts "cap_code = $cap"
puts "bias_code = $bias"
puts [exec python3 [file join $root benches measure.py] whole 11.247e-3 5e-9 60e-9]
