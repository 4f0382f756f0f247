package require wobbit::spice
package require wobbit::report
package require wobbit::char

namespace eval ::wobbit::jitter {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt_025C_1v80
    variable shortest 8         ;# periods in a part of the window study
    variable deepest 15         ;# last split, 2^15 parts
    variable agreement 1e-5     ;# recorded ring's mean period against the rings' run, share of T
    variable recorded 32        ;# periods of a recorded ring unless --periods says otherwise
    variable relative 1e-9      ;# hand-built answers, share of the answer
    variable absolute 1e-20     ;# hand-built answers, seconds
    variable measures {AJ PJ C2C}
    variable statistics {sigma abs_mean mean_abs}
}

# CROSSING FILES

# Crossing times in seconds, one a line, with # comment lines
proc ::wobbit::jitter::read_times {path} {
    if {![file readable $path]} {
        error "no crossing file $path"
    }
    set times {}
    set number 0
    foreach line [split [::wobbit::spice::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![::wobbit::spice::is_decimal $line]} {
            error "$path line $number: '$line' is not a time in seconds"
        }
        set time [expr {double($line)}]
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path line $number: $line s does not come after [lindex $times end] s"
        }
        lappend times $time
    }
    return [enough $times $path]
}

proc ::wobbit::jitter::enough {crossings source} {
    if {[llength $crossings] < 3} {
        error "$source: [llength $crossings] crossings, at least 3 are needed for two periods"
    }
    return $crossings
}

# Header lines of a rawfile up to its Binary: line, as a dict with the
# variables as a list of {name type}
proc ::wobbit::jitter::raw_header {path lines} {
    if {![string match "Title:*" [lindex $lines 0]]} {
        error "$path is not an ngspice rawfile: it does not begin with Title:"
    }
    set header [dict create]
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {$line eq "Variables:"} {
            break
        }
        if {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            dict set header $key [string trim $value]
        }
    }
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "$path: the header has no '$key' line"
        }
    }
    foreach key {{No. Variables} {No. Points}} {
        if {![string is integer -strict [dict get $header $key]] || [dict get $header $key] < 0} {
            error "$path: '$key: [dict get $header $key]' is not a count"
        }
    }
    if {[lsearch -exact [dict get $header Flags] real] < 0} {
        error "$path holds '[dict get $header Flags]' data, not real"
    }
    set count [dict get $header {No. Variables}]
    set variables {}
    foreach line [lrange $lines $index end] {
        if {[regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> position name type] && $position == [llength $variables]} {
            lappend variables [list [string tolower $name] $type]
        }
    }
    if {[llength $variables] != $count} {
        error "$path lists [llength $variables] variables, not the $count of its header"
    }
    if {$count < 2 || [lindex $variables 0 1] ne "time"} {
        error "$path is not a transient: its scale is not time"
    }
    dict set header variables $variables
    return $header
}

# Times and values of NODE (with or without v()) from an ngspice binary
# rawfile of one transient, read as the doubles that ngspice wrote.
proc ::wobbit::jitter::read_rawfile {path node} {
    if {![file readable $path]} {
        error "no rawfile $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    # ASCII rawfiles keep too few digits
    set mark [string first "\nBinary:\n" $data]
    if {$mark < 0} {
        if {[string first "\nValues:\n" $data] >= 0} {
            error "$path is an ASCII rawfile; write it with filetype=binary to keep every digit"
        }
        error "$path is not an ngspice binary rawfile: no Binary: line"
    }
    set header [raw_header $path [split [string range $data 0 $mark-1] \n]]

    set variables [dict get $header variables]
    set wanted [string tolower $node]
    set column -1
    set index 0
    foreach variable $variables {
        if {[lindex $variable 0] eq $wanted || [lindex $variable 0] eq "v($wanted)"} {
            set column $index
        }
        incr index
    }
    if {$column < 1} {
        error "$path holds no node '$node' (it holds [join [lmap variable [lrange $variables 1 end] {lindex $variable 0}] {, }])"
    }

    # ngspice writes the points in the machine's byte order, which is little-endian here
    set width [llength $variables]
    set points [dict get $header {No. Points}]
    set start [expr {$mark + 9}]
    set bytes [expr {[string length $data] - $start}]
    set needed [expr {8 * $width * $points}]
    if {$bytes < $needed} {
        error "$path is cut short: [expr {$bytes / (8 * $width)}] of its $points points"
    }
    if {$bytes > $needed} {
        error "$path holds [expr {$bytes - $needed}] bytes after its $points points (a second plot is not read)"
    }
    binary scan $data @${start}q[expr {$width * $points}] values

    set times {}
    set levels {}
    for {set at 0} {$at < $width * $points} {incr at $width} {
        lappend times [lindex $values $at]
        lappend levels [lindex $values [expr {$at + $column}]]
    }
    return [list $times $levels [lindex $variables $column 0]]
}

# Times at which LEVELS rises through LEVEL, by linear interpolation between
# the simulator's points. A point exactly on the level is the crossing itself.
proc ::wobbit::jitter::rising_crossings {times levels level} {
    if {[llength $times] != [llength $levels]} {
        error "[llength $times] times for [llength $levels] values"
    }
    set found {}
    set earlier 0.0
    set below 0.0
    set first 1
    foreach time $times value $levels {
        if {!$first} {
            if {$time <= $earlier} {
                error "time does not increase at $time s"
            }
            if {$below < $level && $value >= $level} {
                if {$value == $level} {
                    lappend found $time
                } else {
                    lappend found [expr {$earlier + ($level - $below) * ($time - $earlier) / ($value - $below)}]
                }
            }
        }
        set earlier $time
        set below $value
        set first 0
    }
    return $found
}

# Rising crossings of NODE at LEVEL in a rawfile, as {crossings name points}
proc ::wobbit::jitter::rawfile_crossings {path node level} {
    lassign [read_rawfile $path $node] times levels name
    if {[catch {rising_crossings $times $levels $level} crossings]} {
        error "$path $name: $crossings"
    }
    return [list [enough $crossings "$path $name"] $name [llength $times]]
}

# MEASURES

# Mean, sample standard deviation, size of the mean and mean of the sizes.
# One value has no standard deviation, which is left empty.
proc ::wobbit::jitter::statistics {values} {
    set count [llength $values]
    if {!$count} {
        error "statistics of no values"
    }
    set sum 0.0
    set sizes 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        set sizes [expr {$sizes + abs($value)}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set difference [expr {$value - $mean}]
        set squares [expr {$squares + $difference * $difference}]
    }
    set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : ""}]
    return [dict create count $count mean $mean sigma $sigma abs_mean [expr {abs($mean)}] \
        mean_abs [expr {$sizes / $count}]]
}

# Greatest less least value, wherever each stands
proc ::wobbit::jitter::peak_to_peak {values} {
    if {![llength $values]} {
        error "peak to peak of no values"
    }
    set high [lindex $values 0]
    set low $high
    foreach value $values {
        if {$value > $high} {
            set high $value
        }
        if {$value < $low} {
            set low $value
        }
    }
    return [expr {$high - $low}]
}

# AJ, PJ and C2C of a window of successive crossings, each period against
# the window's own mean period T. AJ is taken from the crossing times
# themselves, so that no rounding builds up along the window.
proc ::wobbit::jitter::window {crossings} {
    set count [expr {[llength $crossings] - 1}]
    if {$count < 2} {
        error "a window of [llength $crossings] crossings holds fewer than two periods"
    }
    set first [lindex $crossings 0]
    set mean [expr {([lindex $crossings end] - $first) / $count}]
    set absolute {}
    set deviation {}
    set cycle {}
    set earlier $first
    set previous 0.0
    set index 0
    foreach crossing [lrange $crossings 1 end] {
        incr index
        set period [expr {$crossing - $earlier}]
        lappend absolute [expr {($crossing - $first) - $index * $mean}]
        lappend deviation [expr {$period - $mean}]
        if {$index > 1} {
            lappend cycle [expr {$period - $previous}]
        }
        set previous $period
        set earlier $crossing
    }
    return [dict create periods $count mean $mean seconds [expr {[lindex $crossings end] - $first}] \
        AJ $absolute PJ $deviation C2C $cycle MTIE [peak_to_peak $absolute]]
}

# Statistics of each measure of a window, and its MTIE
proc ::wobbit::jitter::summary {window} {
    variable measures
    set found [dict create]
    foreach measure $measures {
        dict set found $measure [statistics [dict get $window $measure]]
    }
    dict set found MTIE [dict get $window MTIE]
    return $found
}

# Window study: 2^k equal parts of the series for k from 0 while a part
# holds at least SHORTEST periods, each against its own mean period, every
# statistic averaged over the parts. Periods past the last whole part are
# left out of that level.
proc ::wobbit::jitter::study {crossings} {
    variable shortest
    variable deepest
    variable measures
    variable statistics
    set total [expr {[llength $crossings] - 1}]
    set levels {}
    for {set k 0} {$k <= $deepest} {incr k} {
        set parts [expr {1 << $k}]
        set length [expr {$total / $parts}]
        if {$length < $shortest} {
            break
        }
        set sums [dict create seconds 0.0 MTIE 0.0]
        foreach measure $measures {
            foreach statistic $statistics {
                dict set sums $measure $statistic 0.0
            }
        }
        for {set part 0} {$part < $parts} {incr part} {
            set window [window [lrange $crossings [expr {$part * $length}] [expr {($part + 1) * $length}]]]
            set found [summary $window]
            dict set sums seconds [expr {[dict get $sums seconds] + [dict get $window seconds]}]
            dict set sums MTIE [expr {[dict get $sums MTIE] + [dict get $found MTIE]}]
            foreach measure $measures {
                foreach statistic $statistics {
                    dict set sums $measure $statistic \
                        [expr {[dict get $sums $measure $statistic] + [dict get $found $measure $statistic]}]
                }
            }
        }
        set level [dict create k $k parts $parts periods $length left [expr {$total - $parts * $length}] \
            seconds [expr {[dict get $sums seconds] / $parts}] MTIE [expr {[dict get $sums MTIE] / $parts}]]
        foreach measure $measures {
            foreach statistic $statistics {
                dict set level $measure $statistic [expr {[dict get $sums $measure $statistic] / $parts}]
            }
        }
        lappend levels $level
    }
    return $levels
}

# REPORT

# Signed histogram edges: bins of a round width centred on zero and on its
# multiples, REACH of them on each side reaching the largest size
proc ::wobbit::jitter::edges {values {reach 3}} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    if {$largest == 0.0} {
        return {}
    }
    set step [expr {10.0 ** floor(log10($largest / double($reach)))}]
    foreach factor {1 2 5 10} {
        if {$reach * $factor * $step >= $largest} {
            set step [expr {$factor * $step}]
            break
        }
    }
    set bins {}
    for {set bin [expr {-$reach - 0.5}]} {$bin <= $reach + 0.5} {set bin [expr {$bin + 1.0}]} {
        lappend bins [::wobbit::char::number [expr {$bin * $step}]]
    }
    return $bins
}

proc ::wobbit::jitter::fs {value} {
    if {$value eq ""} {
        return -
    }
    return [format %.5g [expr {$value / 1e-15}]]
}

# Report lines for a series of crossings from SOURCE
proc ::wobbit::jitter::report_lines {source crossings} {
    variable measures
    variable shortest
    set whole [window $crossings]
    set found [summary $whole]
    set periods {}
    foreach earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] {
        lappend periods [expr {$later - $earlier}]
    }
    set lines [list "Jitter of $source" \
        [format "%d rising crossings from %.6f ns to %.6f ns, %d periods, mean period T %.6f ps" \
            [llength $crossings] [expr {[lindex $crossings 0] / 1e-9}] [expr {[lindex $crossings end] / 1e-9}] \
            [dict get $whole periods] [expr {[dict get $whole mean] / 1e-12}]] \
        [format "shortest period %.6f ps, longest %.6f ps" [expr {[tcl::mathfunc::min {*}$periods] / 1e-12}] \
            [expr {[tcl::mathfunc::max {*}$periods] / 1e-12}]] ""]

    # WHOLE SERIES
    lappend lines "Whole series against its mean period, in fs (sigma with n - 1)" \
        [format "%-6s %7s %12s %12s %12s" measure values sigma |mean| "mean |x|"]
    foreach measure $measures {
        set statistics [dict get $found $measure]
        lappend lines [format "%-6s %7d %12s %12s %12s" $measure [dict get $statistics count] \
            [fs [dict get $statistics sigma]] [fs [dict get $statistics abs_mean]] [fs [dict get $statistics mean_abs]]]
    }
    lappend lines [format "%-6s %7s %12s" MTIE "" [fs [dict get $found MTIE]]] ""

    # HISTOGRAMS
    foreach measure $measures {
        set values [lmap value [dict get $whole $measure] {expr {$value / 1e-15}}]
        set edges [edges $values]
        if {![llength $edges]} {
            lappend lines "$measure: every one of the [llength $values] values is 0" ""
            continue
        }
        lappend lines {*}[::wobbit::report::signed $values $edges "$measure values in fs"] ""
    }

    # WINDOW STUDY
    set levels [study $crossings]
    lappend lines "Window study: 2^k equal parts while a part holds at least $shortest periods, each against its own\
 mean period, statistics averaged over the parts, in fs"
    if {![llength $levels]} {
        lappend lines "no level: the series holds [dict get $whole periods] periods, fewer than $shortest" ""
        return $lines
    }
    lappend lines [format "%2s %5s %7s %11s | %10s %10s %10s | %10s %10s %10s | %10s %10s %10s | %10s" \
        k parts periods "window ns" "AJ sigma" |mean| "mean |x|" "PJ sigma" |mean| "mean |x|" \
        "C2C sigma" |mean| "mean |x|" MTIE]
    set dropped {}
    foreach level $levels {
        set row [format "%2d %5d %7d %11.4f |" [dict get $level k] [dict get $level parts] [dict get $level periods] \
            [expr {[dict get $level seconds] / 1e-9}]]
        foreach measure $measures {
            foreach statistic {sigma abs_mean mean_abs} {
                append row [format " %10s" [fs [dict get $level $measure $statistic]]]
            }
            append row " |"
        }
        lappend lines "$row [format %10s [fs [dict get $level MTIE]]]"
        if {[dict get $level left]} {
            lappend dropped "[dict get $level left] at k = [dict get $level k]"
        }
    }
    if {[llength $dropped]} {
        lappend lines "periods past the last whole part, left out: [join $dropped {, }]"
    }
    lappend lines ""
    return $lines
}

# HAND-BUILT SERIES

# Answers beside a hand-built series: "last K" and rows of
# K PARTS PERIODS MEASURE STATISTIC VALUE
proc ::wobbit::jitter::read_answers {path} {
    variable measures
    variable statistics
    if {![file readable $path]} {
        error "no answers file $path"
    }
    set last ""
    set rows {}
    set number 0
    foreach line [split [::wobbit::spice::read_text $path] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 2 && [lindex $fields 0] eq "last" && [string is integer -strict [lindex $fields 1]]
                && [lindex $fields 1] >= 0} {
            if {$last ne ""} {
                error "$path line $number: a second 'last' line"
            }
            set last [lindex $fields 1]
            continue
        }
        lassign $fields k parts periods measure statistic value
        if {[llength $fields] != 6 || ![string is integer -strict $k] || ![string is integer -strict $parts]
                || ![string is integer -strict $periods] || ![::wobbit::spice::is_decimal $value]
                || !(($measure in $measures && $statistic in $statistics)
                     || ($measure eq "MTIE" && $statistic eq "peak_to_peak"))} {
            error "$path line $number: '$line' is not 'K PARTS PERIODS MEASURE STATISTIC VALUE'"
        }
        lappend rows [list $k $parts $periods $measure $statistic $value]
    }
    if {$last eq ""} {
        error "$path has no 'last K' line"
    }
    if {![llength $rows]} {
        error "$path holds no answers"
    }
    return [dict create last $last rows $rows]
}

# Each answer against the window study, as {k measure statistic wanted got
# pass}, and the problems that are not a value (levels, parts, periods)
proc ::wobbit::jitter::judge_case {levels answers} {
    variable relative
    variable absolute
    set problems {}
    set last [expr {[llength $levels] - 1}]
    if {$last != [dict get $answers last]} {
        lappend problems "the study ends at k = $last, not at k = [dict get $answers last]"
    }
    set results {}
    foreach row [dict get $answers rows] {
        lassign $row k parts periods measure statistic wanted
        if {$k < 0 || $k > $last} {
            lappend problems "no level k = $k"
            continue
        }
        set level [lindex $levels $k]
        if {[dict get $level parts] != $parts || [dict get $level periods] != $periods} {
            lappend problems "k = $k has [dict get $level parts] parts of [dict get $level periods] periods,\
 not $parts of $periods"
            continue
        }
        set got [expr {$measure eq "MTIE" ? [dict get $level MTIE] : [dict get $level $measure $statistic]}]
        set pass [expr {abs($got - $wanted) <= $relative * abs($wanted) + $absolute}]
        lappend results [list $k $measure $statistic $wanted $got $pass]
    }
    return [list $results $problems]
}

# Every *.txt series of FOLDER against its .answers file. Returns the
# report lines and whether every answer was met.
proc ::wobbit::jitter::cases {folder} {
    set series [lsort [glob -nocomplain -directory $folder *.txt]]
    if {![llength $series]} {
        error "no hand-built series in $folder"
    }
    set lines [list "Hand-built series of $folder against their answers\
 (within [::wobbit::char::number $::wobbit::jitter::relative] of the answer plus\
 [::wobbit::char::number $::wobbit::jitter::absolute] s)" ""]
    set ok 1
    foreach path $series {
        set name [file rootname [file tail $path]]
        set answers [read_answers [file rootname $path].answers]
        lassign [judge_case [study [read_times $path]] $answers] results problems
        set met [llength [lsearch -all -index 5 $results 1]]
        lappend lines [format "%-12s %3d of %3d answers met, study to k = %s" $name $met [llength $results] \
            [dict get $answers last]]
        foreach problem $problems {
            lappend lines "  $problem"
            set ok 0
        }
        foreach result $results {
            lassign $result k measure statistic wanted got pass
            if {!$pass} {
                lappend lines [format "  MISS %s k = %d %s %s: %.10g s, answer %.10g s" $name $k $measure $statistic \
                    $got $wanted]
                set ok 0
            }
        }
    }
    return [list $lines $ok]
}

# RECORDED RING

# A nominal ring run that leaves its rawfile, PERIODS periods after the
# rings' settling at the rings' own step
proc ::wobbit::jitter::record_job {facts cell_interface name estimate periods} {
    set number ::wobbit::char::number
    set plan [::wobbit::rings::plan_for $estimate]
    set rounded [expr {[dict get $plan stop] / $::wobbit::rings::window}]
    set from [expr {[dict get $plan settle] * $rounded}]
    set stop [expr {$from + ($periods + 1.5) * $rounded}]
    set text [::wobbit::spice::render [::wobbit::spice::template ring_record.sp] [dict create \
        TAG r0 LABEL "kit thresholds, $periods periods recorded" STEP [$number [dict get $plan step]] \
        FROM [$number $from] STOP [$number $stop] RAWFILE ring.raw]]
    set deck [::wobbit::rings::deck $facts $cell_interface $name $::wobbit::rings::stages {} [list $text]]
    return [dict create name $name deck $deck expect r0_points files ring.raw]
}

# Difference of the analyser's mean period from the rings' period, as a
# share of the latter, and whether it lies within the agreement
proc ::wobbit::jitter::agreement {mean period} {
    variable agreement
    foreach value [list $mean $period] {
        if {![::wobbit::char::is_number $value] || $value <= 0} {
            error "'$value' is not a period"
        }
    }
    set difference [expr {($mean - $period) / $period}]
    return [list $difference [expr {abs($difference) <= $agreement}]]
}

proc ::wobbit::jitter::ring {cell periods build} {
    variable corner
    variable agreement
    lassign [::wobbit::build::kit $corner] kit facts
    set cell_interface [::wobbit::char::interface $kit sky130_fd_sc_hd__$cell]
    set prefix ring_${cell}_$corner

    # SCOUT AND THE RINGS' OWN RUN
    lassign [::wobbit::rings::session $facts $cell_interface ${prefix}_scout $::wobbit::rings::scout {}] job scout
    set outputs [::wobbit::spice::run_jobs [list $job] $build]
    set estimate [dict get [::wobbit::rings::results $scout [dict get $outputs ${prefix}_scout]] r0 period]
    lassign [::wobbit::rings::session $facts $cell_interface ${prefix}_nominal [::wobbit::rings::plan_for $estimate] {}] \
        job nominal
    set record [record_job $facts $cell_interface ${prefix}_record_$periods $estimate $periods]
    set outputs [::wobbit::spice::run_jobs [list $job $record] $build]
    set period [dict get [::wobbit::rings::results $nominal [dict get $outputs ${prefix}_nominal]] r0 period]

    # CROSSINGS OF THE RECORD
    set rawfile [file join [::wobbit::spice::run_folder $record $build] ring.raw]
    set level [dict get $nominal half]
    lassign [rawfile_crossings $rawfile s1 $level] crossings node points
    if {[llength $crossings] < $periods + 1} {
        error "$rawfile: [llength $crossings] rising crossings of $node, [expr {$periods + 1}] needed"
    }
    set crossings [lrange $crossings 0 $periods]

    set lines [report_lines "$rawfile, $node rising through [::wobbit::char::number $level] V" $crossings]
    set mean [dict get [window $crossings] mean]
    lassign [agreement $mean $period] difference pass
    set values [dict get $outputs ${prefix}_record_$periods]
    lappend lines "Mean period against bin/wobbit rings (its nominal $cell ring, [dict get $nominal plan periods] periods\
 after [dict get $nominal plan settle])" \
        [format "analyser %.6f ps, rings %.6f ps, difference %+.2e of T, bound %s: %s" [expr {$mean / 1e-12}] \
            [expr {$period / 1e-12}] $difference [::wobbit::char::number $agreement] [expr {$pass ? "pass" : "MISS"}]] \
        [format "recorded run: $points points, maximum step %.4f ps, %s s of CPU" \
            [expr {[dict get [::wobbit::rings::plan_for $estimate] step] / 1e-12}] \
            [expr {[dict exists $values _cpu_seconds] ? [format %.2f [dict get $values _cpu_seconds]] : "-"}]]
    return [list $lines $pass]
}

# COMMAND

proc ::wobbit::jitter::main {arguments} {
    variable root
    variable corner
    variable recorded
    set usage "usage: bin/wobbit jitter FILE ?--node NAME? | --cases ?FOLDER? | --ring CELL ?--periods N?"
    if {[catch {llength $arguments} count] || $count < 1} {
        puts stderr $usage
        return 2
    }
    set build [file join $root build]
    set began [clock milliseconds]
    set first [lindex $arguments 0]
    set ok 1

    if {$first eq "--cases"} {
        if {$count > 2} {
            puts stderr $usage
            return 2
        }
        set folder [expr {$count == 2 ? [lindex $arguments 1] : [file join $root tests cases jitter]}]
        if {[catch {cases $folder} found]} {
            puts "jitter: FAILED, $found"
            return 1
        }
        lassign $found lines ok
        set path [file join $build reports jitter_cases.txt]
    } elseif {$first eq "--ring"} {
        set cell [lindex $arguments 1]
        set periods $recorded
        if {$count == 4 && [lindex $arguments 2] eq "--periods"} {
            set periods [lindex $arguments 3]
        } elseif {$count != 2} {
            puts stderr $usage
            return 2
        }
        package require wobbit::rings
        if {$cell ni $::wobbit::rings::cells || ![string is integer -strict $periods] || $periods < 2} {
            puts stderr "jitter: --ring takes one of [join $::wobbit::rings::cells {, }] and --periods takes 2 or more"
            return 2
        }
        if {[catch {ring $cell $periods $build} found]} {
            puts "jitter: FAILED, $found"
            return 1
        }
        lassign $found lines ok
        set path [file join $build reports jitter_ring_${cell}_$periods.txt]
    } else {
        set node ""
        if {$count == 3 && [lindex $arguments 1] eq "--node"} {
            set node [lindex $arguments 2]
        } elseif {$count != 1} {
            puts stderr $usage
            return 2
        }
        if {[catch {series $first $node} found]} {
            puts "jitter: FAILED, $found"
            return 1
        }
        set lines $found
        set path [file join $build reports jitter_[file rootname [file tail $first]].txt]
    }

    ::wobbit::report::write $path $lines
    puts [join $lines \n]
    puts "jitter: wrote $path in [format %.1f [expr {([clock milliseconds] - $began) / 1000.0}]] s"
    if {!$ok} {
        puts "jitter: FAILED, an answer or the mean period is outside its bound"
        return 1
    }
    return 0
}

# Report lines of a crossing file or, with a node, a rawfile whose node is
# taken at the corner's delay threshold
proc ::wobbit::jitter::series {path node} {
    variable corner
    if {$node eq ""} {
        if {[file readable $path]} {
            set channel [open $path rb]
            set start [read $channel 6]
            close $channel
            if {$start eq "Title:"} {
                error "$path is a rawfile, so its node must be given with --node NAME"
            }
        }
        return [report_lines "$path (crossing times)" [read_times $path]]
    }
    package require wobbit::build
    lassign [::wobbit::build::kit $corner] kit facts
    set level [expr {[dict get $facts output_threshold_pct_rise] * [dict get $facts voltage] / 100.0}]
    lassign [rawfile_crossings $path $node $level] crossings name
    return [report_lines "$path, $name rising through [::wobbit::char::number $level] V" $crossings]
}

package provide wobbit::jitter 0.1
