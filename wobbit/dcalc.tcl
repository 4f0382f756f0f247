package require wobbit::liberty
package require wobbit::header
package require wobbit::report

namespace eval ::wobbit::dcalc {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt_025C_1v80

    # Ring stages of sta/chain.v: instance, cell, driven pin, tied pins, output
    variable stages {
        u1 sky130_fd_sc_hd__inv_1   A  {}      Y
        u2 sky130_fd_sc_hd__nand2_2 A  {B}     Y
        u3 sky130_fd_sc_hd__nor3_1  A  {B C}   Y
        u4 sky130_fd_sc_hd__a21oi_2 A1 {A2 B1} Y
        u5 sky130_fd_sc_hd__xnor2_1 A  {B}     Y
        u6 sky130_fd_sc_hd__clkinv_8 A {}      Y
    }
    variable shown 10       ;# differing lines listed in the report
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
}

proc ::wobbit::dcalc::read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# ROUND TRIP

# First top-level statement where two parsed libraries part, as a label
proc ::wobbit::dcalc::structure_difference {first second} {
    if {[string equal $first $second]} {
        return ""
    }
    foreach key {type args} {
        if {![string equal [dict get $first $key] [dict get $second $key]]} {
            return "library $key"
        }
    }
    set one [dict get $first body]
    set two [dict get $second body]
    set count [expr {max([llength $one], [llength $two])}]
    for {set index 0} {$index < $count} {incr index} {
        set statement [lindex $one $index]
        if {![string equal $statement [lindex $two $index]]} {
            if {$statement eq ""} {
                return "statement [expr {$index + 1}] of the library body"
            }
            if {[dict get $statement kind] eq "group"} {
                return "[dict get $statement type] \"[::wobbit::liberty::name $statement]\""
            }
            return "attribute [dict get $statement name]"
        }
    }
    return "library structure"
}

# Writes the parsed kit library to COPY and requires the copy to parse back to
# the same structure.
proc ::wobbit::dcalc::round_trip {kit copy} {
    if {![file isfile $kit]} {
        error "Liberty file $kit does not exist"
    }
    puts "dcalc: reading $kit"
    set library [::wobbit::liberty::read $kit]
    file mkdir [file dirname $copy]
    ::wobbit::liberty::write_file $library $copy
    puts "dcalc: reading back $copy"
    set again [::wobbit::liberty::read $copy]
    set difference [structure_difference $library $again]
    if {$difference ne ""} {
        error "$copy does not parse back to the structure read from the kit file (first difference in $difference)"
    }
}

# STA RUNS

# Runs sta/dcalc.tcl on one Liberty file. Standard output and standard error
# are kept as LABEL.out and LABEL.err in FOLDER.
proc ::wobbit::dcalc::run_sta {liberty folder label} {
    variable root
    file mkdir $folder
    set out [file join $folder $label.out]
    set err [file join $folder $label.err]
    file delete $out $err

    set saved [array get ::env WOBBIT_LIBERTY]
    set ::env(WOBBIT_LIBERTY) $liberty
    set status 0
    try {
        exec sta -no_init -no_splash -exit [file join $root sta dcalc.tcl] \
            > $out 2> $err
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        unset -nocomplain ::env(WOBBIT_LIBERTY)
        array set ::env $saved
    }
    return [dict create status $status stdout [read_text $out] stderr [read_text $err]]
}

# CHECKS

# Problems of one run: its exit status, and every line of either stream that
# mentions a warning or an error. Standard error must stay empty.
proc ::wobbit::dcalc::check_run {label run} {
    set problems {}
    foreach key {status stdout stderr} {
        if {![dict exists $run $key]} {
            lappend problems "$label: the run has no $key"
        }
    }
    if {[llength $problems]} {
        return $problems
    }

    set status [dict get $run status]
    if {$status ne "0"} {
        lappend problems "$label: sta exited with status $status"
    }
    foreach stream {stdout stderr} {
        set count 0
        foreach line [split [dict get $run $stream] \n] {
            incr count
            if {[regexp -nocase {\m(warning|error)} $line]} {
                lappend problems "$label: $stream line $count: [string trim $line]"
            } elseif {$stream eq "stderr" && [string trim $line] ne ""} {
                lappend problems "$label: stderr line $count is not empty: [string trim $line]"
            }
        }
    }
    return $problems
}

# Reads the text of sta/dcalc.tcl into {problems ended instances}, where
# instances maps each instance to {cell line arcs} and each arc holds
# {from to state line sets}.
proc ::wobbit::dcalc::parse_report {text} {
    set problems {}
    set instances [dict create]
    set ended 0
    set name ""
    set arc {}
    set count 0
    foreach line [split $text \n] {
        incr count
        set trimmed [string trim $line]
        if {$ended} {
            if {$trimmed ne ""} {
                lappend problems "line $count: text after the end line: $trimmed"
            }
            continue
        }
        if {![string match dcalc:* $line]} {
            if {[llength $arc]} {
                dict lappend arc lines [list $count $line]
            } elseif {$trimmed ne ""} {
                lappend problems "line $count: text outside an arc section: $trimmed"
            }
            continue
        }

        # Section headers
        if {[llength $arc]} {
            CloseArc instances problems $name $arc
            set arc {}
        }
        if {[regexp {^dcalc: instance (\S+) (\S+)$} $line -> name cell]} {
            if {[dict exists $instances $name]} {
                lappend problems "line $count: instance $name appears twice"
            }
            dict set instances $name [dict create cell $cell line $count arcs {}]
        } elseif {[regexp {^dcalc: arc (\S+) (\S+) (driven|constant)$} $line -> from to state]} {
            if {$name eq ""} {
                lappend problems "line $count: arc $from before any instance"
                continue
            }
            set arc [dict create from $from to $to state $state line $count lines {}]
        } elseif {$line eq "dcalc: end"} {
            set ended 1
        } else {
            lappend problems "line $count: unparsed line: $trimmed"
        }
    }
    if {[llength $arc]} {
        CloseArc instances problems $name $arc
    }
    return [list $problems $ended $instances]
}

proc ::wobbit::dcalc::CloseArc {instances_name problems_name name arc} {
    upvar 1 $instances_name instances $problems_name problems
    lassign [ParseArc $arc] found sets
    lappend problems {*}$found
    dict unset arc lines
    dict set arc sets $sets
    set arcs [dict get $instances $name arcs]
    lappend arcs $arc
    dict set instances $name arcs $arcs
}

# Arc sets and their transitions in the report_dcalc text of one arc. Every
# line must be of a kind report_dcalc prints for a table delay model.
proc ::wobbit::dcalc::ParseArc {arc} {
    variable number
    set label "arc [dict get $arc from] -> [dict get $arc to]"
    set problems {}
    set sets {}
    set current {}
    set transition {}
    set known [list \
        "^P = $number V = $number T = $number\$" \
        "^-+ input_net_transition = $number\$" \
        "^\\|\\s+total_output_net_capacitance = $number\$" \
        "^\\|(\\s+$number)+\$" \
        {^v\s+-+$} \
        "^$number \\|(\\s+$number)+\$" \
        "^(Table value|PVT scale factor|Driver waveform slew) = $number\$" \
        {^\.+$}]

    foreach entry [concat [dict get $arc lines] {{end ""}}] {
        lassign $entry count line
        if {$count eq "end" || [string match "Library: *" $line]} {
            if {[llength $transition]} {
                dict lappend current transitions $transition
                set transition {}
            }
            if {[llength $current]} {
                lappend sets $current
            }
            set current [dict create library [string range $line 9 end] cell "" sense "" type "" \
                line $count transitions {}]
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {![llength $current]} {
            lappend problems "line $count: $label: text before the first Library line: [string trim $line]"
            continue
        }
        if {[regexp {^(Cell|Arc sense|Arc type): (\S+)$} $line -> key value]} {
            dict set current [dict get {Cell cell {Arc sense} sense {Arc type} type} $key] $value
        } elseif {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> from from_edge to to_edge]} {
            if {[llength $transition]} {
                dict lappend current transitions $transition
            }
            set transition [dict create from $from from_edge $from_edge to $to to_edge $to_edge \
                line $count delay "" slew ""]
        } elseif {[regexp "^(Delay|Slew) = ($number)\$" $line -> key value]} {
            set key [string tolower $key]
            if {![llength $transition]} {
                lappend problems "line $count: $label: $key before any transition"
            } elseif {[dict get $transition $key] ne ""} {
                lappend problems "line $count: $label: second $key of one transition"
            } else {
                dict set transition $key $value
            }
        } else {
            set matched 0
            foreach pattern $known {
                if {[regexp $pattern $line]} {
                    set matched 1
                    break
                }
            }
            if {!$matched} {
                lappend problems "line $count: $label: unparsed line: [string trim $line]"
            }
        }
    }
    return [list $problems $sets]
}

# Edge problems of one arc set: both input and both output edges, each
# transition with a delay and a slew, edges that follow the arc sense.
proc ::wobbit::dcalc::CheckSet {label cell from to arc_set} {
    set problems {}
    set where "line [dict get $arc_set line]: $label"
    if {[dict get $arc_set cell] ne $cell} {
        lappend problems "$where: arc set of cell '[dict get $arc_set cell]', not $cell"
    }
    set sense [dict get $arc_set sense]
    if {$sense eq ""} {
        lappend problems "$where: arc set without a sense"
    }
    set transitions [dict get $arc_set transitions]
    set inputs {}
    set outputs {}
    foreach transition $transitions {
        set at "line [dict get $transition line]: $label"
        if {[dict get $transition from] ne $from || [dict get $transition to] ne $to} {
            lappend problems "$at: transition from [dict get $transition from] to [dict get $transition to]"
        }
        foreach key {delay slew} {
            if {[dict get $transition $key] eq ""} {
                lappend problems "$at: transition without a $key"
            }
        }
        set from_edge [dict get $transition from_edge]
        set to_edge [dict get $transition to_edge]
        if {($sense eq "negative_unate" && $from_edge eq $to_edge)
                || ($sense eq "positive_unate" && $from_edge ne $to_edge)} {
            lappend problems "$at: $from_edge -> $to_edge in a $sense arc set"
        }
        lappend inputs $from_edge
        lappend outputs $to_edge
    }
    foreach {what edges} [list input $inputs output $outputs] {
        foreach edge {^ v} word {rising falling} {
            set seen [llength [lsearch -all -exact $edges $edge]]
            if {$seen == 0} {
                lappend problems "$where: arc set lacks a $word $what edge"
            } elseif {$seen > 1} {
                lappend problems "$where: arc set has $seen $word $what edges"
            }
        }
    }
    return $problems
}

# Problems of one report against STAGES, and a summary of instance to
# {cell driven tied sets edges}, the first two counting pin pairs. Every stage
# must show its driven pin's arc as driven, one arc from each tied pin as
# constant, and nothing else.
proc ::wobbit::dcalc::check_report {label text stages} {
    if {[string trim $text] eq ""} {
        return [list [list "$label: the report is empty"] {}]
    }
    lassign [parse_report $text] found ended instances
    set problems {}
    foreach problem $found {
        lappend problems "$label: $problem"
    }
    if {!$ended} {
        lappend problems "$label: the report has no end line, so it was cut short"
    }

    set summary [dict create]
    set expected {}
    foreach {name cell driven ties output} $stages {
        lappend expected $name
        if {![dict exists $instances $name]} {
            lappend problems "$label: instance $name ($cell) is missing"
            continue
        }
        set instance [dict get $instances $name]
        set where "$label: line [dict get $instance line]: instance $name"
        if {[dict get $instance cell] ne $cell} {
            lappend problems "$where is a [dict get $instance cell], not $cell"
        }
        set arcs [dict get $instance arcs]
        if {![llength $arcs]} {
            lappend problems "$where has no arc"
        }

        set wanted [dict create $name/$driven driven]
        foreach pin $ties {
            dict set wanted $name/$pin constant
        }
        set counts [dict create driven 0 constant 0]
        set set_count 0
        set edges 0
        set seen {}
        foreach arc $arcs {
            set from [dict get $arc from]
            set to [dict get $arc to]
            set at "$label: line [dict get $arc line]: arc $from -> $to"
            if {$from in $seen} {
                lappend problems "$at appears twice"
            }
            lappend seen $from
            if {![dict exists $wanted $from] || $to ne "$name/$output"} {
                lappend problems "$at is not an arc of stage $name"
                continue
            }
            if {[dict get $arc state] ne [dict get $wanted $from]} {
                lappend problems "$at is [dict get $arc state], not [dict get $wanted $from]"
            }
            set sets [dict get $arc sets]
            if {![llength $sets]} {
                lappend problems "$at reports nothing"
            }
            set pin_from [lindex [split $from /] end]
            set pin_to [lindex [split $to /] end]
            foreach arc_set $sets {
                foreach problem [CheckSet "arc $from -> $to" $cell $pin_from $pin_to $arc_set] {
                    lappend problems "$label: $problem"
                }
                incr set_count
                incr edges [llength [dict get $arc_set transitions]]
            }
            dict incr counts [dict get $wanted $from]
        }
        foreach pin [dict keys $wanted] {
            if {$pin ni $seen} {
                lappend problems "$label: instance $name lacks the arc from $pin"
            }
        }
        dict set summary $name [list $cell {*}[dict values $counts] $set_count $edges]
    }
    foreach name [dict keys $instances] {
        if {$name ni $expected} {
            lappend problems "$label: line [dict get $instances $name line]: instance $name is not a stage of the chain"
        }
    }
    return [list $problems $summary]
}

# Differing lines of two reports, each as "line N: ..."
proc ::wobbit::dcalc::compare {reference copy {labels {kit copy}}} {
    lassign $labels first second
    set one [split $reference \n]
    set two [split $copy \n]
    set differences {}
    set count [expr {max([llength $one], [llength $two])}]
    for {set index 0} {$index < $count} {incr index} {
        set a [lindex $one $index]
        set b [lindex $two $index]
        if {$a ne $b || ($index >= [llength $one]) != ($index >= [llength $two])} {
            set a [expr {$index < [llength $one] ? "'$a'" : "(end of report)"}]
            set b [expr {$index < [llength $two] ? "'$b'" : "(end of report)"}]
            lappend differences "line [expr {$index + 1}]: $first $a, $second $b"
        }
    }
    return $differences
}

# Verdict on the two runs: {ok problems differences summary lines}
proc ::wobbit::dcalc::judge {kit_run copy_run {stages ""}} {
    if {$stages eq ""} {
        set stages $::wobbit::dcalc::stages
    }
    set problems {}
    set summaries {}
    set texts {}
    foreach label {kit copy} run [list $kit_run $copy_run] {
        lappend problems {*}[check_run $label $run]
        set text [expr {[dict exists $run stdout] ? [dict get $run stdout] : ""}]
        lassign [check_report $label $text $stages] found summary
        lappend problems {*}$found
        lappend summaries $summary
        lappend texts $text
    }
    set differences [compare {*}$texts]
    return [dict create ok [expr {![llength $problems] && ![llength $differences]}] \
        problems $problems differences $differences summary [lindex $summaries 0] \
        lines [llength [split [string trimright [lindex $texts 0] \n] \n]]]
}

# Runs the chain on the kit file and on the copy and judges the two runs.
# Logs go to FOLDER.
proc ::wobbit::dcalc::prove {kit copy folder} {
    set missing {}
    foreach label {kit copy} path [list $kit $copy] {
        if {![file isfile $path]} {
            lappend missing "$label: Liberty file $path does not exist"
        }
    }
    if {[llength $missing]} {
        return [dict create ok 0 problems $missing differences {} summary {} lines 0]
    }
    set runs {}
    foreach label {kit copy} path [list $kit $copy] {
        puts "dcalc: sta on $label, $path"
        lappend runs [run_sta $path $folder $label]
    }
    return [judge {*}$runs]
}

# REPORT

proc ::wobbit::dcalc::report_lines {kit copy result {notes {}}} {
    variable shown
    set lines [list "report_dcalc on the six-cell chain, kit library against its round-tripped copy" ""]
    lappend lines "kit   $kit" "copy  $copy"
    lappend lines "chain sta/chain.v with sta/chain.sdc, run by sta/dcalc.tcl with report_dcalc -digits 7"
    lappend lines {*}$notes ""

    set summary [dict get $result summary]
    set problems [dict get $result problems]
    if {[dict size $summary]} {
        set layout "%-9s %-28s %7s %5s %9s %6s"
        lappend lines "Arcs compared, as counted in the kit's report:"
        lappend lines [format $layout instance cell driven tied "arc sets" edges]
        set totals {0 0 0 0}
        dict for {name row} $summary {
            lappend lines [format $layout $name {*}$row]
            set totals [lmap total $totals value [lrange $row 1 end] {expr {$total + $value}}]
        }
        lappend lines [format $layout total "" {*}$totals] ""
        lappend lines "The driven and tied columns count pin pairs, each reported by one report_dcalc."
        if {![llength $problems]} {
            lappend lines "OpenSTA disables the arcs from tied inputs for their constants, yet report_dcalc" \
                "still reports them, so they are compared like the driven ones."
        }
        lappend lines ""
    }

    set differences [dict get $result differences]
    if {[dict get $result ok]} {
        lappend lines "PASS: the two reports are identical, [dict get $result lines] lines each"
        return $lines
    }
    lappend lines "FAIL"
    foreach problem $problems {
        lappend lines "  $problem"
    }
    if {[llength $differences]} {
        lappend lines "  [llength $differences] lines differ, the first ones:"
        foreach difference [lrange $differences 0 $shown-1] {
            lappend lines "    $difference"
        }
    }
    return $lines
}

# MAIN

proc ::wobbit::dcalc::main {arguments} {
    variable root
    variable corner
    if {[llength $arguments]} {
        puts stderr "usage: bin/wobbit dcalc"
        return 2
    }
    set build [file join $root build]
    set report [file join $build reports dcalc_$corner.txt]
    file delete $report

    set kit "(none)"
    set copy "(none)"
    if {[catch {
        set kit [::wobbit::header::kit_library $corner]
        set copy [file join $build roundtrip [file tail $kit]]
        round_trip $kit $copy
    } message]} {
        set result [dict create ok 0 problems [list $message] differences {} summary {} lines 0]
        set notes [list "round trip failed"]
    } else {
        set notes [list "round trip: the copy parses back to the structure read from the kit file"]
        if {[catch {prove $kit $copy [file join $build dcalc]} result]} {
            set result [dict create ok 0 problems [list "the sta runs failed: $result"] \
                differences {} summary {} lines 0]
        }
    }
    set lines [report_lines $kit $copy $result $notes]
    ::wobbit::report::write $report $lines
    puts [join $lines \n]
    puts "dcalc: report in $report"
    return [expr {[dict get $result ok] ? 0 : 1}]
}

package provide wobbit::dcalc 0.1
