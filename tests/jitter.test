package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::jitter

namespace eval ::jitter_test {
    variable cases [file join $::wobbit_root tests cases jitter]
}

proc ::jitter_test::folder {name} {
    set path [file join $::wobbit_root build tests jitter $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc ::jitter_test::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc ::jitter_test::failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc ::jitter_test::near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * abs($want) + 1e-24} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch near ::jitter_test::near

# Crossing times from a start and a list of periods
proc ::jitter_test::crossings {periods {start 1e-9}} {
    set times [list $start]
    foreach period $periods {
        lappend times [expr {[lindex $times end] + $period}]
    }
    return $times
}

# An ngspice-style binary rawfile of COLUMNS (name type values) written from
# Tcl. POINTS overrides the count in the header and TAIL is added after the data.
proc ::jitter_test::rawfile {path columns {points ""} {tail ""} {flags real}} {
    set count [llength [lindex $columns 0 2]]
    if {$points eq ""} {
        set points $count
    }
    set header [list "Title: * wobbit test" "Date: none" "Plotname: Transient Analysis" "Flags: $flags" \
        "No. Variables: [llength $columns]" "No. Points: $points" "Variables:"]
    set index 0
    foreach column $columns {
        lappend header "\t$index\t[lindex $column 0]\t[lindex $column 1]"
        incr index
    }
    set data ""
    for {set point 0} {$point < $count} {incr point} {
        foreach column $columns {
            append data [binary format q [lindex $column 2 $point]]
        }
    }
    set channel [open $path wb]
    puts -nonewline $channel "[join $header \n]\nBinary:\n$data$tail"
    close $channel
    return $path
}

# CROSSINGS

test jitter-1.1 {a rising crossing between two samples is interpolated linearly} -body {
    # 0.9 V lies 0.4 of the way from 0.5 V at 2 ps to 1.5 V at 3 ps
    ::wobbit::jitter::rising_crossings {1e-12 2e-12 3e-12 4e-12} {0.0 0.5 1.5 1.8} 0.9
} -match near -result {2.4e-12}

test jitter-1.2 {a rising crossing exactly on a sample is that sample's time, once} -body {
    ::wobbit::jitter::rising_crossings {1e-12 2e-12 3e-12 4e-12} {0.0 0.9 1.5 1.8} 0.9
} -result {2e-12}

test jitter-1.3 {falling crossings are passed over, the last interval is read} -body {
    # Falls through 0.9 V between 2 and 3 ps, rises through it in the last interval
    ::wobbit::jitter::rising_crossings {1e-12 2e-12 3e-12 4e-12 5e-12} {1.8 1.2 0.2 0.3 1.3} 0.9
} -match near -result {4.6e-12}

test jitter-1.4 {a wave that stays below the level has no crossing} -body {
    ::wobbit::jitter::rising_crossings {1e-12 2e-12 3e-12} {0.0 0.89 0.1} 0.9
} -result {}

test jitter-1.5 {times that do not increase fail} -body {
    ::jitter_test::failure {::wobbit::jitter::rising_crossings {1e-12 2e-12 2e-12} {0.0 0.5 1.0} 0.9}
} -match glob -result {time does not increase at 2e-12 s}

# TEXT FILES

test jitter-2.1 {a crossing file with comments and blank lines reads in full} -body {
    set path [::jitter_test::write [file join [::jitter_test::folder text] good.txt] \
        "# three crossings\n1e-9\n\n  2.5e-9  \n# between\n4e-9\n"]
    ::wobbit::jitter::read_times $path
} -match near -result {1e-09 2.5e-09 4e-09}

test jitter-2.2 {a non-number fails with its line} -body {
    set path [::jitter_test::write [file join [::jitter_test::folder text] garbled.txt] "1e-9\n2e-9\n3e-9 ns\n4e-9\n"]
    ::jitter_test::failure {::wobbit::jitter::read_times $path}
} -match glob -result {*line 3: '3e-9 ns' is not a time in seconds}

test jitter-2.3 {a time that does not increase fails} -body {
    set path [::jitter_test::write [file join [::jitter_test::folder text] back.txt] "1e-9\n2e-9\n2e-9\n4e-9\n"]
    ::jitter_test::failure {::wobbit::jitter::read_times $path}
} -match glob -result {*line 3: 2e-9 s does not come after 2e-*9 s}

test jitter-2.4 {two crossings are too few, three are enough} -body {
    set folder [::jitter_test::folder text]
    set two [::jitter_test::write [file join $folder two.txt] "1e-9\n2e-9\n"]
    set three [::jitter_test::write [file join $folder three.txt] "1e-9\n2e-9\n3e-9\n"]
    list [::jitter_test::failure {::wobbit::jitter::read_times $two}] [llength [::wobbit::jitter::read_times $three]]
} -match glob -result {{*2 crossings, at least 3 are needed for two periods} 3}

test jitter-2.5 {a missing crossing file fails} -body {
    ::jitter_test::failure {::wobbit::jitter::read_times [file join [::jitter_test::folder text] none.txt]}
} -match glob -result {no crossing file *none.txt}

test jitter-2.6 {Inf and hexadecimal are not times} -body {
    set folder [::jitter_test::folder text]
    set inf [::jitter_test::write [file join $folder inf.txt] "1e-9\nInf\n"]
    set hex [::jitter_test::write [file join $folder hex.txt] "1e-9\n0x10\n"]
    list [::jitter_test::failure {::wobbit::jitter::read_times $inf}] [::jitter_test::failure {::wobbit::jitter::read_times $hex}]
} -match glob -result {{*line 2: 'Inf' is not a time in seconds} {*line 2: '0x10' is not a time in seconds}}

# RAWFILES

test jitter-3.1 {a binary rawfile gives back every double exactly} -body {
    # Near 1 us these times differ in their 16th digit, which print and wrdata would lose
    set times {1.0000000000000000e-06 1.0000000000000002e-06 1.0000000000000004e-06}
    set path [::jitter_test::rawfile [file join [::jitter_test::folder raw] exact.raw] \
        [list [list time time $times] [list v(s2) voltage {0.1 0.2 0.3}] [list v(s1) voltage {0.25 0.5 1.75}]]]
    lassign [::wobbit::jitter::read_rawfile $path s1] got levels name
    set same [llength [lmap want $times value $got {expr {$value == $want ? 1 : [continue]}}]]
    list $same [expr {[lindex $got 1] - [lindex $got 0] > 0}] $levels $name
} -result {3 1 {0.25 0.5 1.75} v(s1)}

test jitter-3.2 {a node is found with or without v() and in any case} -body {
    set path [::jitter_test::rawfile [file join [::jitter_test::folder raw] names.raw] \
        [list [list time time {1e-12 2e-12}] [list v(s1) voltage {0.0 1.8}]]]
    list [lindex [::wobbit::jitter::read_rawfile $path v(S1)] 2] [lindex [::wobbit::jitter::read_rawfile $path S1] 2]
} -result {v(s1) v(s1)}

test jitter-3.3 {a rawfile without the node fails and lists what it holds} -body {
    set path [::jitter_test::rawfile [file join [::jitter_test::folder raw] other.raw] \
        [list [list time time {1e-12 2e-12}] [list v(s2) voltage {0.0 1.8}]]]
    ::jitter_test::failure {::wobbit::jitter::read_rawfile $path s1}
} -match glob -result {*holds no node 's1' (it holds v(s2))}

test jitter-3.4 {the scale is not a node} -body {
    set path [::jitter_test::rawfile [file join [::jitter_test::folder raw] scale.raw] \
        [list [list time time {1e-12 2e-12}] [list v(s1) voltage {0.0 1.8}]]]
    ::jitter_test::failure {::wobbit::jitter::read_rawfile $path time}
} -match glob -result {*holds no node 'time'*}

test jitter-3.5 {a rawfile cut short fails} -body {
    set path [::jitter_test::rawfile [file join [::jitter_test::folder raw] short.raw] \
        [list [list time time {1e-12 2e-12 3e-12}] [list v(s1) voltage {0.0 0.9 1.8}]] 4]
    ::jitter_test::failure {::wobbit::jitter::read_rawfile $path s1}
} -match glob -result {*is cut short: 3 of its 4 points}

test jitter-3.6 {a partly written point counts as cut short} -body {
    set folder [::jitter_test::folder raw]
    set whole [::jitter_test::rawfile [file join $folder whole.raw] \
        [list [list time time {1e-12 2e-12 3e-12}] [list v(s1) voltage {0.0 0.9 1.8}]]]
    set channel [open $whole rb]
    set data [read $channel]
    close $channel
    set path [file join $folder part.raw]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-4]
    close $channel
    ::jitter_test::failure {::wobbit::jitter::read_rawfile $path s1}
} -match glob -result {*is cut short: 2 of its 3 points}

test jitter-3.7 {an ASCII rawfile fails} -body {
    set path [::jitter_test::write [file join [::jitter_test::folder raw] ascii.raw] \
        "Title: * t\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(s1)\tvoltage\nValues:\n 0\t1e-12\n\t0.0\n"]
    ::jitter_test::failure {::wobbit::jitter::read_rawfile $path s1}
} -match glob -result {*is an ASCII rawfile*}

test jitter-3.8 {a file that is not a rawfile fails} -body {
    set folder [::jitter_test::folder raw]
    set text [::jitter_test::write [file join $folder text.raw] "1e-9\n2e-9\n3e-9\n"]
    set title [::jitter_test::write [file join $folder title.raw] "Plotname: x\nBinary:\n"]
    list [::jitter_test::failure {::wobbit::jitter::read_rawfile $text s1}] \
        [::jitter_test::failure {::wobbit::jitter::read_rawfile $title s1}] \
        [::jitter_test::failure {::wobbit::jitter::read_rawfile [file join $folder none.raw] s1}]
} -match glob -result {{*no Binary: line} {*does not begin with Title:} {no rawfile *none.raw}}

test jitter-3.9 {a complex rawfile, a second plot and a scale that is not time fail} -body {
    set folder [::jitter_test::folder raw]
    set columns [list [list time time {1e-12 2e-12}] [list v(s1) voltage {0.0 1.8}]]
    set complex [::jitter_test::rawfile [file join $folder complex.raw] $columns "" "" complex]
    set second [::jitter_test::rawfile [file join $folder second.raw] $columns "" "Title: * next plot\n"]
    set ac [::jitter_test::rawfile [file join $folder ac.raw] \
        [list [list frequency frequency {1e6 2e6}] [list v(s1) voltage {0.0 1.8}]]]
    list [::jitter_test::failure {::wobbit::jitter::read_rawfile $complex s1}] \
        [::jitter_test::failure {::wobbit::jitter::read_rawfile $second s1}] \
        [::jitter_test::failure {::wobbit::jitter::read_rawfile $ac s1}]
} -match glob -result {{*holds 'complex' data, not real} {*bytes after its 2 points*} {*is not a transient*}}

test jitter-3.10 {a header whose counts do not match its variables fails} -body {
    set path [::jitter_test::write [file join [::jitter_test::folder raw] count.raw] \
        "Title: * t\nFlags: real\nNo. Variables: 3\nNo. Points: 0\nVariables:\n\t0\ttime\ttime\n\t1\tv(s1)\tvoltage\nBinary:\n"]
    ::jitter_test::failure {::wobbit::jitter::read_rawfile $path s1}
} -match glob -result {*lists 2 variables, not the 3 of its header}

test jitter-3.11 {a header without a count line or with a count that is not one fails} -body {
    set folder [::jitter_test::folder raw]
    set variables "Variables:\n\t0\ttime\ttime\n\t1\tv(s1)\tvoltage\nBinary:\n"
    set nopoints [::jitter_test::write [file join $folder nopoints.raw] "Title: * t\nFlags: real\nNo. Variables: 2\n$variables"]
    set noflags [::jitter_test::write [file join $folder noflags.raw] "Title: * t\nNo. Variables: 2\nNo. Points: 0\n$variables"]
    set words [::jitter_test::write [file join $folder words.raw] "Title: * t\nFlags: real\nNo. Variables: two\nNo. Points: 0\n$variables"]
    set negative [::jitter_test::write [file join $folder negative.raw] "Title: * t\nFlags: real\nNo. Variables: 2\nNo. Points: -1\n$variables"]
    lmap path [list $nopoints $noflags $words $negative] {::jitter_test::failure {::wobbit::jitter::read_rawfile $path s1}}
} -match glob -result {{*the header has no 'No. Points' line} {*the header has no 'Flags' line} {*'No. Variables: two' is not a count} {*'No. Points: -1' is not a count}}

test jitter-3.12 {rawfile times that do not increase fail with the file and node} -body {
    set path [::jitter_test::rawfile [file join [::jitter_test::folder raw] back.raw] \
        [list [list time time {1e-12 2e-12 2e-12 3e-12}] [list v(s1) voltage {0.0 0.5 1.0 1.8}]]]
    ::jitter_test::failure {::wobbit::jitter::rawfile_crossings $path s1 0.9}
} -match glob -result {*back.raw v(s1): time does not increase at 2e-12 s}

test jitter-3.13 {a rawfile with fewer than three rising crossings fails} -body {
    set path [::jitter_test::rawfile [file join [::jitter_test::folder raw] two.raw] \
        [list [list time time {1e-12 2e-12 3e-12 4e-12 5e-12}] [list v(s1) voltage {0.0 1.8 0.0 1.8 0.0}]]]
    ::jitter_test::failure {::wobbit::jitter::rawfile_crossings $path s1 0.9}
} -match glob -result {*two.raw v(s1): 2 crossings, at least 3 are needed for two periods}

# MEASURES

test jitter-4.1 {statistics against a hand calculation} -body {
    # 1, 2, 3, -6: mean 0, squares 1 + 4 + 9 + 36 = 50, sigma sqrt(50 / 3)
    set found [::wobbit::jitter::statistics {1.0 2.0 3.0 -6.0}]
    list [dict get $found sigma] [dict get $found abs_mean] [dict get $found mean_abs]
} -match near -result [list [expr {sqrt(50.0 / 3.0)}] 0.0 3.0]

test jitter-4.2 {the size of a negative mean and one value without a sigma} -body {
    list [dict get [::wobbit::jitter::statistics {-1.0 -3.0}] abs_mean] [dict get [::wobbit::jitter::statistics {2.0}] sigma] \
        [::jitter_test::failure {::wobbit::jitter::statistics {}}]
} -result {2.0 {} {statistics of no values}}

test jitter-4.3 {MTIE takes the greatest less the least, in either order} -body {
    list [::wobbit::jitter::peak_to_peak {0.0 -2.0 1.0 5.0 -1.0}] [::wobbit::jitter::peak_to_peak {0.0 5.0 1.0 -2.0 -1.0}] \
        [::wobbit::jitter::peak_to_peak {-3.0 -1.0 -2.0}] [::wobbit::jitter::peak_to_peak {4.0}]
} -result {7.0 7.0 2.0 0.0}

test jitter-4.4 {AJ, PJ and C2C of a short window against a hand calculation} -body {
    # Periods 3, 1, 2 ps: T 2 ps, AJ 1, 0, 0 ps, PJ 1, -1, 0 ps, C2C -2, 1 ps
    set window [::wobbit::jitter::window [::jitter_test::crossings {3e-12 1e-12 2e-12}]]
    concat [dict get $window AJ] [dict get $window PJ] [dict get $window C2C] [dict get $window MTIE] [dict get $window mean]
} -match near -result {1e-12 0 0 1e-12 -1e-12 0 -2e-12 1e-12 1e-12 2e-12}

test jitter-4.5 {C2C is the change from the period before, not the deviation from T} -body {
    # Periods 1, 2, 4 ps: C2C 1 and 2 ps, where T_n - T would give -1/3 and 5/3 ps
    dict get [::wobbit::jitter::window [::jitter_test::crossings {1e-12 2e-12 4e-12}]] C2C
} -match near -result {1e-12 2e-12}

test jitter-4.6 {a window of fewer than two periods fails} -body {
    list [::jitter_test::failure {::wobbit::jitter::window {1e-9 2e-9}}] \
        [dict get [::wobbit::jitter::window {1e-9 2e-9 3e-9}] periods]
} -result {{a window of 2 crossings holds fewer than two periods} 2}

# WINDOW STUDY

test jitter-5.1 {a part of exactly 8 periods is used} -body {
    set levels [::wobbit::jitter::study [::jitter_test::crossings [lrepeat 16 1e-9]]]
    lmap level $levels {list [dict get $level k] [dict get $level parts] [dict get $level periods]}
} -result {{0 1 16} {1 2 8}}

test jitter-5.2 {a part of 7 periods is not} -body {
    set levels [::wobbit::jitter::study [::jitter_test::crossings [lrepeat 15 1e-9]]]
    lmap level $levels {list [dict get $level k] [dict get $level parts] [dict get $level periods] [dict get $level left]}
} -result {{0 1 15 0}}

test jitter-5.3 {a series of 7 periods has no level} -body {
    ::wobbit::jitter::study [::jitter_test::crossings [lrepeat 7 1e-9]]
} -result {}

test jitter-5.4 {periods past the last whole part are left out of the level} -body {
    # 17 periods: k = 1 takes periods 1 to 8 and 9 to 16, and the 17th (5 ps longer) is left out
    set periods [concat [lrepeat 16 1e-9] 1.005e-9]
    set levels [::wobbit::jitter::study [::jitter_test::crossings $periods]]
    set second [lindex $levels 1]
    list [llength $levels] [dict get $second left] [dict get $second PJ mean_abs] [dict get $second MTIE] \
        [expr {[dict get [lindex $levels 0] MTIE] > 0}]
} -match glob -result {2 1 * * 1}

test jitter-5.5 {statistics are averaged over the parts, each against its own mean} -body {
    # Two parts of 8: the first alternates 1 ns +- 2 ps, the second holds 2 ns.
    # Each part's own mean takes out the 1 ns difference between them.
    set periods [concat {*}[lrepeat 4 {1.002e-9 0.998e-9}] [lrepeat 8 2e-9]]
    set level [lindex [::wobbit::jitter::study [::jitter_test::crossings $periods]] 1]
    list [dict get $level PJ mean_abs] [dict get $level C2C mean_abs] [dict get $level MTIE] [dict get $level seconds]
} -match near -result {1e-12 2e-12 1e-12 12e-9}

test jitter-5.6 {the study stops at its deepest level however long the parts} -setup {
    set saved $::wobbit::jitter::deepest
    set ::wobbit::jitter::deepest 2
} -body {
    set levels [::wobbit::jitter::study [::jitter_test::crossings [lrepeat 64 1e-9]]]
    list [llength $levels] [dict get [lindex $levels end] parts] [dict get [lindex $levels end] periods]
} -cleanup {
    set ::wobbit::jitter::deepest $saved
} -result {3 4 16}

test jitter-5.7 {the deepest level is 2^15 parts and the shortest part 8 periods} -body {
    list $::wobbit::jitter::deepest $::wobbit::jitter::shortest
} -result {15 8}

# HAND-BUILT SERIES

test jitter-6.1 {every committed hand-built series meets its answers} -body {
    lassign [::wobbit::jitter::cases $::jitter_test::cases] lines ok
    list $ok [llength [lsearch -all $lines {*answers met*}]]
} -result {1 5}

test jitter-6.2 {the alternating series against its worked answers at k = 0} -body {
    # T 1 ns, d 10 ps, 64 periods: PJ +-d, C2C -+2d, AJ d and 0, MTIE d
    set crossings [::wobbit::jitter::read_times [file join $::jitter_test::cases alternating.txt]]
    set level [lindex [::wobbit::jitter::study $crossings] 0]
    list [dict get $level PJ mean_abs] [dict get $level C2C mean_abs] [dict get $level AJ mean_abs] [dict get $level MTIE]
} -match near -result {1e-11 2e-11 5e-12 1e-11}

test jitter-6.3 {an answer just past its tolerance is a miss, just inside it is met} -body {
    set crossings [::jitter_test::crossings {1.002e-9 0.998e-9 1.002e-9 0.998e-9 1.002e-9 0.998e-9 1.002e-9 0.998e-9}]
    set levels [::wobbit::jitter::study $crossings]
    set answer 2e-12
    set limit [expr {$::wobbit::jitter::relative * $answer + $::wobbit::jitter::absolute}]
    set got [dict get [lindex $levels 0] PJ mean_abs]
    set results {}
    foreach factor {0.9 1.1} {
        foreach sign {1 -1} {
            set wanted [expr {$got + $sign * $factor * $limit}]
            lassign [::wobbit::jitter::judge_case $levels [dict create last 0 rows [list [list 0 1 8 PJ mean_abs $wanted]]]] \
                found problems
            lappend results [lindex $found 0 5]
        }
    }
    set results
} -result {1 1 0 0}

test jitter-6.4 {a wrong last level, parts or periods is a problem} -body {
    set levels [::wobbit::jitter::study [::jitter_test::crossings [lrepeat 16 1e-9]]]
    set answers [dict create last 2 rows {{0 1 16 PJ sigma 0} {1 2 9 PJ sigma 0} {3 8 2 PJ sigma 0}}]
    lassign [::wobbit::jitter::judge_case $levels $answers] results problems
    list [llength $results] $problems
} -result {1 {{the study ends at k = 1, not at k = 2} {k = 1 has 2 parts of 8 periods, not 2 of 9} {no level k = 3}}}

test jitter-6.5 {garbled and incomplete answers files fail} -body {
    set folder [::jitter_test::folder answers]
    set garbled [::jitter_test::write [file join $folder garbled.answers] "last 0\n0 1 8 PJ sigma one\n"]
    set unknown [::jitter_test::write [file join $folder unknown.answers] "last 0\n0 1 8 XJ sigma 0\n"]
    set nolast [::jitter_test::write [file join $folder nolast.answers] "0 1 8 PJ sigma 0\n"]
    set empty [::jitter_test::write [file join $folder empty.answers] "last 0\n"]
    set twice [::jitter_test::write [file join $folder twice.answers] "last 0\n0 1 8 PJ sigma 0\nlast 1\n"]
    set negative [::jitter_test::write [file join $folder negative.answers] "last -1\n0 1 8 PJ sigma 0\n"]
    lmap path [list $garbled $unknown $nolast $empty [file join $folder none.answers] $twice $negative] {
        ::jitter_test::failure {::wobbit::jitter::read_answers $path}
    }
} -match glob -result {{*line 2: *is not 'K PARTS PERIODS MEASURE STATISTIC VALUE'} {*line 2: *} {*has no 'last K' line} {*holds no answers} {no answers file *} {*line 3: a second 'last' line} {*line 1: 'last -1' is not *}}

test jitter-6.6 {a series with a wrong answer fails the check and names the series} -body {
    set folder [::jitter_test::folder cases]
    file copy [file join $::jitter_test::cases short.txt] $folder
    set channel [open [file join $::jitter_test::cases short.answers] r]
    set text [read $channel]
    close $channel
    # C2C mean_abs at k = 0 is 2d = 20 ps; the answer is made d instead
    regsub -line {^0 1 16 C2C mean_abs .*$} $text {0 1 16 C2C mean_abs 1e-11} text
    ::jitter_test::write [file join $folder short.answers] $text
    lassign [::wobbit::jitter::cases $folder] lines ok
    list $ok [lsearch -inline -all $lines {*MISS*}]
} -match glob -result {0 {{  MISS short k = 0 C2C mean_abs: 2e-11 s, answer 1e-11 s}}}

test jitter-6.7 {a folder without series and a series without answers fail} -body {
    set folder [::jitter_test::folder lone]
    set empty [::jitter_test::failure {::wobbit::jitter::cases $folder}]
    ::jitter_test::write [file join $folder lone.txt] "1e-9\n2e-9\n3e-9\n"
    list $empty [::jitter_test::failure {::wobbit::jitter::cases $folder}]
} -match glob -result {{no hand-built series in *} {no answers file *lone.answers}}

test jitter-6.8 {the committed series and answers are the ones the generator writes} -body {
    set folder [::jitter_test::folder generated]
    file copy [file join $::jitter_test::cases generate.tcl] $folder
    set child [interp create]
    interp eval $child [list source [file join $folder generate.tcl]]
    interp delete $child
    set differ {}
    foreach path [lsort [glob -directory $::jitter_test::cases *.txt *.answers]] {
        set copy [file join $folder [file tail $path]]
        if {![file exists $copy] || [::wobbit::spice::read_text $copy] ne [::wobbit::spice::read_text $path]} {
            lappend differ [file tail $path]
        }
    }
    list [llength [glob -directory $folder *.txt *.answers]] $differ
} -result {10 {}}

# REPORT

test jitter-7.1 {histogram edges are centred on zero and reach the largest size} -body {
    list [::wobbit::jitter::edges {0.0 -10000.0 10000.0}] [::wobbit::jitter::edges {0.0 0.0}] \
        [::wobbit::jitter::edges {0.02 -0.004}]
} -result {{-17500 -12500 -7500 -2500 2500 7500 12500 17500} {} {-0.035 -0.025 -0.015 -0.005 0.005 0.015 0.025 0.035}}

test jitter-7.2 {the report of a series below 8 periods says that the study has no level} -body {
    set lines [::wobbit::jitter::report_lines test [::jitter_test::crossings {1e-9 1.1e-9 0.9e-9}]]
    list [llength [lsearch -all -regexp $lines {^AJ\s+\d}]] [lsearch -inline $lines {no level*}]
} -result {1 {no level: the series holds 3 periods, fewer than 8}}

test jitter-7.3 {the report of a constant series says that every value is 0} -body {
    # A period of 2^-30 s keeps every sum exact
    set lines [::wobbit::jitter::report_lines test [::jitter_test::crossings [lrepeat 8 [expr {2.0 ** -30}]] 0.0]]
    lsearch -all -inline $lines {*every one*}
} -result {{AJ: every one of the 8 values is 0} {PJ: every one of the 8 values is 0} {C2C: every one of the 7 values is 0}}

test jitter-7.4 {a rawfile given without its node fails and says so} -body {
    set path [::jitter_test::rawfile [file join [::jitter_test::folder raw] nonode.raw] \
        [list [list time time {1e-12 2e-12}] [list v(s1) voltage {0.0 1.8}]]]
    ::jitter_test::failure {::wobbit::jitter::series $path ""}
} -match glob -result {*is a rawfile, so its node must be given with --node NAME}

test jitter-7.5 {the command refuses wrong arguments and fails on a folder without series} -body {
    set codes {}
    foreach arguments {{} {a b} {--ring nand9} {--ring inv_1 --periods 1} {--ring inv_1 --count 8} {--cases a b}} {
        lappend codes [::wobbit::jitter::main $arguments]
    }
    lappend codes [::wobbit::jitter::main [list --cases [::jitter_test::folder nothing]]]
} -output {*jitter: FAILED, no hand-built series in *} -match glob -result {2 2 2 2 2 2 1} -errorOutput *

# RECORDED RING

test jitter-8.2 {the mean period agrees just inside the bound and not just past it, on both sides} -body {
    set period 264e-12
    set limit $::wobbit::jitter::agreement
    set results {}
    foreach factor {0.9 1.1} {
        foreach sign {1 -1} {
            lappend results [lindex [::wobbit::jitter::agreement [expr {$period * (1.0 + $sign * $factor * $limit)}] $period] 1]
        }
    }
    lappend results [::jitter_test::failure {::wobbit::jitter::agreement 264e-12 0}] \
        [::jitter_test::failure {::wobbit::jitter::agreement {} 264e-12}]
} -result {1 1 0 0 {'0' is not a period} {'' is not a period}}

test jitter-8.3 {the difference keeps its sign: a short mean period is negative} -body {
    lindex [::wobbit::jitter::agreement 263.9e-12 264e-12] 0
} -match near -result [expr {-0.1 / 264.0}]

test jitter-8.1 {the recorded ring's job keeps its rawfile and is run again when it is gone} -body {
    set build [::jitter_test::folder build]
    set job [dict create name record deck "* deck\n.end\n" expect r0_points files ring.raw]
    set folder [::wobbit::spice::run_folder $job $build]
    file mkdir $folder
    ::jitter_test::write [file join $folder deck.sp] [dict get $job deck]
    set without [::wobbit::spice::kept $job $build]
    ::jitter_test::write [file join $folder ring.raw] ""
    set with [::wobbit::spice::kept $job $build]
    ::jitter_test::write [file join $folder deck.sp] "* another deck\n.end\n"
    set other [::wobbit::spice::kept $job $build]
    list $without $with $other [::wobbit::spice::kept [dict remove $job files] $build]
} -result {0 1 0 1}

