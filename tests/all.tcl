package require tcltest 2.5

# Runs every tests/*.test file in this interpreter, so that the STA commands stay
# available, and ends with the line "N passed, N failed".
proc run_tests {arguments} {
    set here [file join $::wobbit_root tests]
    set files [lsort [glob -nocomplain -directory $here *.test]]
    if {$arguments ne ""} {
        set chosen {}
        foreach file $files {
            foreach pattern $arguments {
                if {[string match $pattern [file rootname [file tail $file]]]} {
                    lappend chosen $file
                    break
                }
            }
        }
        set files $chosen
    }
    if {![llength $files]} {
        puts "no test file matches '$arguments'"
        puts "0 passed, 1 failed"
        return 1
    }

    # Scratch files go under build, never into the working tree
    set scratch [file join $::wobbit_root build tests scratch]
    file mkdir $scratch
    ::tcltest::configure -verbose {error} -testdir $here -tmpdir $scratch
    set ::tcltest::testsDirectory $here
    set passed 0
    set failed 0
    set failures {}
    foreach file $files {
        puts "== [file tail $file]"
        array set ::tcltest::numTests {Total 0 Passed 0 Skipped 0 Failed 0}
        set ::tcltest::failFiles {}
        if {[catch {uplevel #0 [list source $file]} message]} {
            puts "ERROR sourcing [file tail $file]: $message"
            incr failed
            lappend failures "[file tail $file] (did not load)"
            continue
        }
        incr passed $::tcltest::numTests(Passed)
        incr failed $::tcltest::numTests(Failed)
        # A skipped test is a test that did not run, so it counts as a failure.
        incr failed $::tcltest::numTests(Skipped)
        if {$::tcltest::numTests(Failed) || $::tcltest::numTests(Skipped)} {
            lappend failures [file tail $file]
        }
    }
    if {[llength $failures]} {
        puts "failing files: [join $failures {, }]"
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed > 0}]
}
