# Entry point under sta or tclsh: bin/wobbit puts the subcommand in the environment.
set ::wobbit_root [file normalize [file join [file dirname [info script]] ..]]
lappend ::auto_path [file join $::wobbit_root wobbit]

proc wobbit_main {command arguments} {
    switch -- $command {
        test {
            source [file join $::wobbit_root tests all.tcl]
            return [run_tests $arguments]
        }
        pending {
            package require wobbit::pending
            set corner tt_025C_1v80
            lassign [::wobbit::pending::check [file join $::wobbit_root signoff pending] \
                [file join $::wobbit_root signoff wobbit.toml] \
                [file join $::wobbit_root build lib $corner wobbit__$corner.lib] $corner] lines ok
            puts [join $lines \n]
            return [expr {$ok ? 0 : 1}]
        }
        dcalc {
            package require wobbit::dcalc
            return [::wobbit::dcalc::main $arguments]
        }
        bench {
            package require wobbit::bench
            return [::wobbit::bench::main $arguments]
        }
        roundtrip {
            package require wobbit::bench
            return [::wobbit::bench::round_trip_main $arguments]
        }
        reference {
            if {[llength $arguments]} {
                puts stderr "usage: bin/wobbit reference"
                return 2
            }
            package require wobbit::reference
            return [::wobbit::reference::main]
        }
        paths {
            package require wobbit::paths
            return [::wobbit::paths::main $arguments]
        }
        map {
            if {[llength $arguments]} {
                puts stderr "usage: bin/wobbit map"
                return 2
            }
            package require wobbit::mapping
            return [::wobbit::mapping::main]
        }
        rings {
            package require wobbit::rings
            return [::wobbit::rings::main $arguments]
        }
        offsets {
            package require wobbit::offsets
            return [::wobbit::offsets::main $arguments]
        }
        fit {
            package require wobbit::offsets
            return [::wobbit::offsets::fit_main $arguments]
        }
        sens {
            package require wobbit::sens
            return [::wobbit::sens::main $arguments]
        }
        compare {
            package require wobbit::compare
            return [::wobbit::compare::main $arguments]
        }
        steps {
            package require wobbit::steps
            return [::wobbit::steps::main $arguments]
        }
        dwell {
            package require wobbit::dwell
            return [::wobbit::dwell::main $arguments]
        }
        die {
            package require wobbit::scale
            return [::wobbit::scale::main $arguments]
        }
        jitter {
            package require wobbit::jitter
            return [::wobbit::jitter::main $arguments]
        }
        sigma {
            package require wobbit::sigma
            return [::wobbit::sigma::main $arguments]
        }
        capacitance {
            package require wobbit::stages
            return [::wobbit::stages::main $arguments]
        }
        build - grid - unseen - char {
            package require wobbit::build
            return [::wobbit::build::main $command $arguments]
        }
        default {
            puts stderr "wobbit: unknown command '$command' (build, char, grid, unseen, dcalc, paths, map, bench, roundtrip, reference, pending, rings, offsets, fit, sens, capacitance, steps, compare, dwell, die, jitter, sigma, test)"
            return 2
        }
    }
}

set command [expr {[info exists ::env(WOBBIT_COMMAND)] ? $::env(WOBBIT_COMMAND) : ""}]
set arguments [expr {[info exists ::env(WOBBIT_ARGS)] ? $::env(WOBBIT_ARGS) : ""}]
if {[catch {wobbit_main $command $arguments} status options]} {
    puts stderr "wobbit: [dict get $options -errorinfo]"
    exit 1
}
exit $status
