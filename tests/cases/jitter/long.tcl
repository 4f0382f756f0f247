# Writes build/jitter/long65536.txt, the series that times the analyser: tclsh tests/cases/jitter/long.tcl
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set path [file join $root build jitter long65536.txt]
file mkdir [file dirname $path]

# Periods of 264.3 ps, each off by a uniform draw within 0.5 fs, so that
# sigma of PJ is 1/sqrt(12) fs and sigma of C2C sqrt(2) times that.
expr {srand(2401)}
set time 2.5e-9
set channel [open $path w]
puts $channel "# written by tests/cases/jitter/long.tcl: 65536 periods of 264.3 ps, uniform within 0.5 fs, seed 2401"
puts $channel [format %.17g $time]
for {set period 0} {$period < 65536} {incr period} {
    set time [expr {$time + 264.3e-12 + (rand() - 0.5) * 1e-15}]
    puts $channel [format %.17g $time]
}
close $channel
