package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::bench

namespace eval ::bench_test {
    variable status "Name:\tsta\nVmPeak:\t  900 kB\nVmHWM:\t  812 kB\nVmRSS:\t  640 kB\nThreads:\t1\n"
}

namespace eval ::bench_test {

test bench-1.1 {peak and current memory from a status text} -body {
    ::wobbit::bench::memory $status
} -result {812 640}

test bench-1.2 {memory of this process is two counts with the peak not below the current} -body {
    lassign [::wobbit::bench::memory] peak current
    list [string is integer -strict $peak] [string is integer -strict $current] [expr {$peak >= $current}]
} -result {1 1 1}

test bench-1.3 {a status text without VmRSS, or in other units, fails} -body {
    set results {}
    foreach text [list [string map {VmRSS VmSwap} $status] [string map {"812 kB" "812 MB"} $status] "garbled"] {
        catch {::wobbit::bench::memory $text} message
        lappend results $message
    }
    set results
} -result {{/proc/self/status has no VmRSS field in kB} {/proc/self/status has no VmHWM field in kB} {/proc/self/status has no VmHWM field in kB}}

test bench-1.4 {a step gives its name, a time and the memory around it} -body {
    set row [::wobbit::bench::step "wait" {after 20}]
    list [lindex $row 0] [expr {[lindex $row 1] >= 0.02 && [lindex $row 1] < 5}] [llength $row]
} -result {wait 1 6}

test bench-1.5 {a missing kit library fails} -body {
    catch {::wobbit::bench::run [file join [::tcltest::temporaryDirectory] nokit.lib] \
        [file join [::tcltest::temporaryDirectory] bench_written.lib]} message
    string match "no kit library at *nokit.lib" $message
} -result 1

}
