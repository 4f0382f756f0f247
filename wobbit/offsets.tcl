package require wobbit::char
package require wobbit::spice
package require wobbit::fit
package require wobbit::report
package require wobbit::build
package require wobbit::rings

namespace eval ::wobbit::offsets {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt_025C_1v80
    variable bound 2.0                 ;# mV, recovery of every planted die
    variable parts 2                   ;# sessions per flavour, one a worker
    variable edges {-2 -1 -0.5 -0.2 -0.1 0 0.1 0.2 0.5 1 2}   ;# mV, histogram bins
    variable share 1e-3                ;# period error of the precision table
}

# PLANTED DIES

# Dies of SUBSET (ci or all) from a list of die, dVtn, dVtp and subset, as
# {die n p}. Every die is in subset all.
proc ::wobbit::offsets::read_dies {path subset} {
    if {$subset ni {ci all}} {
        error "no subset '$subset' of planted dies (ci or all)"
    }
    if {![file readable $path]} {
        error "$path is missing"
    }
    set dies {}
    set seen [dict create]
    foreach row [::wobbit::spice::table_rows $path 4] {
        lassign $row number fields
        lassign $fields die n p group
        if {[dict exists $seen $die]} {
            error "$path line $number: die $die is given twice"
        }
        dict set seen $die $number
        foreach value [list $n $p] {
            if {![::wobbit::spice::is_decimal $value]} {
                error "$path line $number: '$value' is not an offset in mV"
            }
        }
        if {$group ni {ci all}} {
            error "$path line $number: subset '$group' is neither ci nor all"
        }
        if {$subset eq "all" || $group eq "ci"} {
            lappend dies [list $die [expr {double($n)}] [expr {double($p)}]]
        }
    }
    if {![llength $dies]} {
        error "$path holds no die of subset $subset"
    }
    return $dies
}

# RING RUNS

# Ring sessions of every flavour at the offsets of DIES {die n p}, each
# flavour's dies cut into at most PARTS sessions, with the plan that its
# period model was fitted with. Returns the jobs and, per job, the flavour,
# its description and its dies.
proc ::wobbit::offsets::sessions {facts interfaces models dies prefix parts} {
    variable corner
    set size [expr {int(ceil([llength $dies] / double($parts)))}]
    set jobs {}
    set runs {}
    dict for {flavour model} $models {
        set cell [dict get $model cell]
        set plan [dict merge [dict get $model plan] [dict create spread $::wobbit::rings::spread]]
        set count [expr {int(ceil([llength $dies] / double($size)))}]
        for {set part 0} {$part < $count} {incr part} {
            set chosen [lrange $dies [expr {$part * $size}] [expr {($part + 1) * $size - 1}]]
            set name ${prefix}_${cell}_${corner}_[expr {$part + 1}]of$count
            lassign [::wobbit::rings::session $facts [dict get $interfaces $cell] $name $plan \
                [lmap die $chosen {lrange $die 1 2}] $::wobbit::rings::stages] job description
            lappend jobs $job
            lappend runs [dict create flavour $flavour description $description dies $chosen]
        }
    }
    return [list $jobs $runs]
}

# Periods in ps of every die from the sessions' values: a dict of die to
# {flavour ps ...}, and the CPU per transient of each session
proc ::wobbit::offsets::periods {runs outputs} {
    set periods [dict create]
    set cpu {}
    foreach run $runs {
        set description [dict get $run description]
        set values [dict get $outputs [dict get $description name]]
        set found [::wobbit::rings::results $description $values]
        foreach die [dict get $run dies] entry [dict get $description runs] {
            set measured [dict get $found [dict get $entry tag]]
            if {[dict get $measured offset] ne [lrange $die 1 2]} {
                error "[dict get $description name]: run [dict get $entry tag] is at ([dict get $measured offset]), not at die [lindex $die 0]"
            }
            dict set periods [lindex $die 0] [dict get $run flavour] [expr {[dict get $measured period] / 1e-12}]
        }
        lappend cpu [list [dict get $description name] [llength [dict get $description runs]] \
            [::wobbit::rings::cpu_per_transient $values [llength [dict get $description runs]]]]
    }
    return [list $periods $cpu]
}

proc ::wobbit::offsets::write_periods {path dies periods comment} {
    set lines [list "# $comment" $::wobbit::fit::header]
    foreach die $dies {
        set name [lindex $die 0]
        lappend lines [format "%s,%.6f,%.6f" $name [dict get $periods $name NAND] [dict get $periods $name NOR]]
    }
    ::wobbit::report::write $path $lines
}

# FIT OF A PERIODS FILE

# Offsets of every die of a periods file. Returns {die fitted line} for
# each, fitted being what ::wobbit::fit::offsets returns. A die that the fit
# refuses fails the whole file, with every refusal named.
proc ::wobbit::offsets::fit_dies {models path} {
    set found {}
    set refusals {}
    foreach entry [::wobbit::fit::read_periods $path] {
        lassign $entry die periods number
        if {[catch {::wobbit::fit::offsets $models $periods} fitted]} {
            lappend refusals "$path line $number: die $die: $fitted"
            continue
        }
        lappend found [list $die $fitted $number]
    }
    if {[llength $refusals]} {
        error [join $refusals \n]
    }
    return $found
}

proc ::wobbit::offsets::write_offsets {path fitted} {
    set lines [list die,dvtn_mv,dvtp_mv,iterations,condition]
    foreach entry $fitted {
        lassign $entry die result
        lappend lines [format "%s,%.4f,%.4f,%d,%.4f" $die [dict get $result dvtn] [dict get $result dvtp] \
            [dict get $result iterations] [dict get $result condition]]
    }
    ::wobbit::report::write $path $lines
}

# How far each offset moves per SHARE of error in each period
proc ::wobbit::offsets::precision_lines {models share} {
    set lines [list [format "Offset moves per %g %% too long a period, at the nominal die" [expr {100 * $share}]] \
        [format "  %-24s %12s %12s" "period" "dVtn mV" "dVtp mV"]]
    dict for {flavour move} [::wobbit::fit::period_error_moves $models $share] {
        lappend lines [format "  %-24s %+12.3f %+12.3f" "$flavour ([dict get $models $flavour cell])" {*}$move]
    }
    return $lines
}

# The user's command: offsets of the dies of a periods csv, written to
# FOLDER/NAME-offsets.csv. Returns the lines to print.
proc ::wobbit::offsets::fit_file {path models_path folder} {
    variable corner
    variable share
    set models [::wobbit::fit::read_models $models_path $corner]
    set fitted [fit_dies $models $path]
    set output [file join $folder [file rootname [file tail $path]]-offsets.csv]

    set lines [list "Offsets of the dies of $path through the period models of $models_path" \
        [format "%-16s %12s %12s %10s %10s" die "dVtn mV" "dVtp mV" iterations condition]]
    foreach entry $fitted {
        lassign $entry die result
        lappend lines [format "%-16s %+12.3f %+12.3f %10d %10.2f" $die [dict get $result dvtn] \
            [dict get $result dvtp] [dict get $result iterations] [dict get $result condition]]
    }
    lappend lines "" {*}[precision_lines $models $share]
    write_offsets $output $fitted
    lappend lines "" "fit: wrote $output"
    return $lines
}

proc ::wobbit::offsets::fit_main {arguments} {
    variable root
    variable corner
    if {[catch {llength $arguments} count] || $count != 1 || [file extension [lindex $arguments 0]] ne ".csv"} {
        puts stderr "usage: bin/wobbit fit FILE.csv"
        return 2
    }
    set build [file join $root build]
    if {[catch {fit_file [file normalize [lindex $arguments 0]] [file join $build rings models_$corner.txt] \
            [file join $build fit]} lines]} {
        puts "fit: FAILED, nothing written"
        puts $lines
        return 1
    }
    puts [join $lines \n]
    return 0
}

# JUDGEMENTS

# Recovery of every planted die: a dict per die with its planted and fitted
# offsets, the error on each axis and its size, and whether it passes
proc ::wobbit::offsets::recoveries {dies fitted bound} {
    set planted [dict create]
    foreach die $dies {
        dict set planted [lindex $die 0] [lrange $die 1 2]
    }
    set entries {}
    foreach entry $fitted {
        lassign $entry die result
        if {![dict exists $planted $die]} {
            error "die $die was fitted but never planted"
        }
        set offsets [list [dict get $result dvtn] [dict get $result dvtp]]
        lassign [::wobbit::fit::recovery [dict get $planted $die] $offsets $bound] error_n error_p pass
        lappend entries [dict create die $die planted [dict get $planted $die] fitted $offsets \
            n_error $error_n p_error $error_p n_size [expr {abs($error_n)}] p_size [expr {abs($error_p)}] \
            size [expr {max(abs($error_n), abs($error_p))}] pass $pass \
            iterations [dict get $result iterations] condition [dict get $result condition]]
        dict unset planted $die
    }
    if {[dict size $planted]} {
        error "planted dies without a fit: [join [dict keys $planted] {, }]"
    }
    return $entries
}

# REPORT

proc ::wobbit::offsets::die_line {entry periods} {
    set die [dict get $entry die]
    return [format "%-7s %+6.1f %+6.1f %11.4f %11.4f %+9.3f %+9.3f %+7.3f %+7.3f %4d %6.2f  %s" $die \
        {*}[dict get $entry planted] [dict get $periods $die NAND] [dict get $periods $die NOR] \
        {*}[dict get $entry fitted] [dict get $entry n_error] [dict get $entry p_error] \
        [dict get $entry iterations] [dict get $entry condition] [expr {[dict get $entry pass] ? "pass" : "MISS"}]]
}

proc ::wobbit::offsets::recovery_lines {entries periods bound} {
    variable edges
    set lines [list [format "%-7s %6s %6s %11s %11s %9s %9s %7s %7s %4s %6s  %s" die dVtn dVtp "NAND ps" "NOR ps" \
        "fit dVtn" "fit dVtp" error error iter cond result]]
    foreach entry $entries {
        lappend lines [die_line $entry $periods]
    }
    lappend lines "offsets in mV, planted then fitted, errors fitted minus planted, cond the condition number of the relative Jacobian" ""
    foreach axis {n p} label {dVtn dVtp} {
        lappend lines {*}[::wobbit::report::signed [lmap entry $entries {dict get $entry ${axis}_error}] $edges \
            "$label error in mV, fitted minus planted (bound $bound mV)"] ""
    }
    foreach axis {n p} label {dVtn dVtp} {
        set worst [::wobbit::report::worst $entries ${axis}_size]
        lappend lines [format "worst %s: %s planted (%+.1f, %+.1f) mV, fitted (%+.4f, %+.4f) mV, error %+.4f mV" \
            $label [dict get $worst die] {*}[dict get $worst planted] {*}[dict get $worst fitted] [dict get $worst ${axis}_error]]
    }
    set conditions [lmap entry $entries {dict get $entry condition}]
    set counts [lmap entry $entries {dict get $entry iterations}]
    lappend lines [format "condition numbers %.3f to %.3f, Gauss-Newton iterations %d to %d" \
        [tcl::mathfunc::min {*}$conditions] [tcl::mathfunc::max {*}$conditions] \
        [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts]]
    return $lines
}

# COMMAND

proc ::wobbit::offsets::main {arguments} {
    variable root
    variable corner
    variable bound
    variable parts
    variable share

    if {[catch {llength $arguments} count] || !($count == 0 || ($count == 1 && [lindex $arguments 0] eq "--all"))} {
        puts stderr "usage: bin/wobbit offsets ?--all?"
        return 2
    }
    set subset [expr {$count ? "all" : "ci"}]
    set suffix [expr {$count ? "_all" : ""}]
    set began [clock milliseconds]
    set build [file join $root build]
    set models_path [file join $build rings models_$corner.txt]
    set models [::wobbit::fit::read_models $models_path $corner]
    set dies [read_dies [file join $root tests cases dies planted.txt] $subset]
    lassign [::wobbit::build::kit $corner] kit facts
    set interfaces [dict create]
    dict for {flavour model} $models {
        set cell [dict get $model cell]
        dict set interfaces $cell [::wobbit::char::interface $kit [::wobbit::build::full_name $cell]]
    }

    # PLANTED RINGS
    lassign [sessions $facts $interfaces $models $dies planted$suffix $parts] jobs runs
    lassign [periods $runs [::wobbit::spice::run_jobs $jobs $build]] periods cpu
    set csv [file join $build fit planted_$corner$suffix.csv]
    write_periods $csv $dies $periods \
        "Periods of the planted dies of subset $subset from bin/wobbit offsets, written by that command"

    # FIT
    if {[catch {fit_dies $models $csv} fitted]} {
        puts "offsets: FAILED, the fit refuses planted dies"
        puts $fitted
        return 1
    }
    write_offsets [file join $build fit planted_$corner$suffix-offsets.csv] $fitted
    set entries [recoveries $dies $fitted $bound]
    set failed [expr {[llength [lsearch -all -exact [lmap entry $entries {dict get $entry pass}] 0]] > 0}]

    # SECOND SIMULATION
    set worst [::wobbit::report::worst $entries size]
    set die [dict get $worst die]
    lassign [sessions $facts $interfaces $models [list [list $die {*}[dict get $worst fitted]]] \
        rerun$suffix 1] jobs runs
    lassign [periods $runs [::wobbit::spice::run_jobs $jobs $build]] again rerun_cpu
    set rerun_lines [list "Rings of $die run again at its fitted offsets (bound $::wobbit::rings::tolerance of T)" \
        [format "  %-7s %14s %14s %12s  %s" ring "measured ps" "re-run ps" "error / T" result]]
    dict for {flavour model} $models {
        lassign [::wobbit::rings::period_error [dict get $again $die $flavour] [dict get $periods $die $flavour] \
            $::wobbit::rings::tolerance] error pass
        if {!$pass} {
            set failed 1
        }
        lappend rerun_lines [format "  %-7s %14.4f %14.4f %+12.2e  %s" $flavour [dict get $periods $die $flavour] \
            [dict get $again $die $flavour] $error [expr {$pass ? "pass" : "MISS"}]]
    }

    # REPORT
    set lines [list "Offset fit of [llength $dies] planted dies (subset $subset) at $corner" \
        "dVtn and dVtp added to the kit's delvto of every transistor of every stage of the NAND ring\
 ([dict get $models NAND cell], A driven, B to VPWR) and the NOR ring ([dict get $models NOR cell], A driven, B and C to VGND)" \
        "period models from $models_path, Gauss-Newton on periods relative to each measured one" ""]
    lappend lines {*}[recovery_lines $entries $periods $bound] ""
    lappend lines {*}$rerun_lines "" {*}[precision_lines $models $share] ""
    lappend lines [format "%-40s %11s %17s" session transients "CPU s/transient"]
    foreach session [concat $cpu $rerun_cpu] {
        lappend lines [format "%-40s %11d %17s" {*}$session]
    }
    lappend lines "CPU of a session divided by its transients, model loading included"
    set path [file join $build reports offsets_$corner$suffix.txt]
    ::wobbit::report::write $path $lines
    puts [join $lines \n]
    puts "offsets: wrote $path in [format %.0f [expr {([clock milliseconds] - $began) / 1000.0}]] s"
    if {$failed} {
        puts "offsets: FAILED, a die lies more than $bound mV from its planted offsets or its re-run misses"
        return 1
    }
    return 0
}

package provide wobbit::offsets 0.1
