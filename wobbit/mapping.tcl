package require wobbit::liberty
package require wobbit::report
package require wobbit::spice

namespace eval ::wobbit::mapping {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable identifier {(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)}
    variable period 10      ;# virtual clock, library time units

    # Yosys's default ABC script for -liberty with the classic mapper map in
    # place of &nf. The &nf of the yosys-abc in Yosys 0.69 crashes on a library
    # without a buffer cell (ours has none, and the kit's own six cells crash it
    # too), and Yosys then stops with "ABC failed with status B".
    variable abc_script {
        strash
        &get -n
        &fraig -x
        &put
        scorr
        dc2
        dretime
        strash
        dch -f
        map
        topo
    }
}

# INPUTS

# Every written library, one per corner folder
proc ::wobbit::mapping::libraries {folder} {
    set found [lsort [glob -nocomplain -types f -directory $folder */wobbit__*.lib]]
    if {![llength $found]} {
        error "no library $folder/*/wobbit__*.lib, so there is nothing to map (bin/wobbit build writes one)"
    }
    return $found
}

proc ::wobbit::mapping::corner {library} {
    if {![regexp {^wobbit__(.+)\.lib$} [file tail $library] -> corner]} {
        error "$library: library: the name is not wobbit__CORNER.lib"
    }
    return $corner
}

# Cell names and time unit of LIBRARY, read with our own reader
proc ::wobbit::mapping::library_facts {library} {
    if {![file isfile $library]} {
        error "$library: library: no such file"
    }
    if {[catch {::wobbit::liberty::read $library} parsed]} {
        error "$library: library: $parsed"
    }
    set cells [lsort [lmap cell [::wobbit::liberty::children $parsed cell] {::wobbit::liberty::name $cell}]]
    if {![llength $cells]} {
        error "$library: library: no cells"
    }
    return [dict create cells $cells time_unit [::wobbit::liberty::attribute $parsed time_unit 1ns]]
}

# The design file must hold exactly one module, which is the top.
proc ::wobbit::mapping::top_module {design} {
    if {![file isfile $design]} {
        error "$design: design: no such file"
    }
    set modules [regexp -all -inline -line {^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)} [::wobbit::spice::read_text $design]]
    if {[llength $modules] != 2} {
        error "$design: design: [expr {[llength $modules] / 2}] modules where exactly one is expected"
    }
    return [lindex $modules 1]
}

# TOOL RUNS

# Runs a Yosys script in batch. A non-zero exit fails with the first ERROR
# line of the log, and a Yosys warning fails too. ABC's own messages are
# logged with the prefix "ABC: " and are left alone, because ABC always warns
# that our library has no buffer.
proc ::wobbit::mapping::yosys {library step script} {
    set log [file rootname $script].log
    file delete $log
    try {
        exec yosys -q -l $log -s $script 2>@1
    } trap CHILDSTATUS {output options} {
        set text [expr {[file isfile $log] ? [::wobbit::spice::read_text $log] : $output}]
        set first [lsearch -inline -regexp [split $text \n] {^ERROR:}]
        error "$library: $step: yosys exited with status [lindex [dict get $options -errorcode] 2]:\
            [expr {$first eq "" ? [string trim $output] : $first}] (log in $log)"
    } trap CHILDKILLED {output options} {
        error "$library: $step: yosys was killed by [lindex [dict get $options -errorcode] 2] (log in $log)"
    } trap {POSIX ENOENT} {} {
        error "$library: $step: yosys is not on PATH"
    }
    set text [::wobbit::spice::read_text $log]
    set warnings [lsearch -all -inline -regexp [split $text \n] {^Warning:}]
    if {[llength $warnings]} {
        error "$library: $step: yosys warned: [lindex $warnings 0] (log in $log)"
    }
    return $text
}

# STEP 1, SYNTHESIS

# Maps DESIGN into FOLDER and returns the mapped netlist's path and the area
# from stat. The library is read first as blackboxes, because without the
# cells' pin directions check -assert takes every output for undriven. The
# netlist is written with -noexpr so that a cell left unmapped appears as an
# instance, where the cell check finds it, and not as an assign.
proc ::wobbit::mapping::synthesise {library design top folder} {
    variable abc_script
    file mkdir $folder
    set abc [file join $folder abc.script]
    ::wobbit::spice::write_text $abc "[join [lmap line [split [string trim $abc_script] \n] {string trim $line}] \n]\n"
    set netlist [file join $folder mapped.v]
    file delete $netlist

    set script [file join $folder map.ys]
    ::wobbit::spice::write_text $script [join [list \
        "read_liberty -lib $library" \
        "read_verilog -noautowire $design" \
        "synth -flatten -top $top" \
        "abc -liberty $library -script $abc" \
        "opt_clean -purge" \
        "check -assert" \
        "stat -liberty $library" \
        "write_verilog -noattr -noexpr $netlist" ""] \n]
    set output [yosys $library synthesis $script]

    if {![file isfile $netlist]} {
        error "$library: synthesis: yosys wrote no netlist $netlist"
    }
    if {![regexp {Chip area for module '\\[^']+': ([0-9.]+)} $output -> area]} {
        error "$library: synthesis: no chip area in the stat report of [file rootname $script].log"
    }
    return [dict create netlist $netlist area $area]
}

# STEP 2, CELL CHECK

proc ::wobbit::mapping::net_reference {text} {
    variable identifier
    set text [string trim $text]
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        foreach term [split $inner ,] {
            if {![net_reference $term]} {
                return 0
            }
        }
        return 1
    }
    return [regexp "^$identifier\\s*(?:\\\[\\d+(?::\\d+)?\\\])?\$" $text]
}

# Instances per cell type in the text of a netlist from write_verilog -noattr.
# Every line must be one that write_verilog writes, any cell type outside
# CELLS fails with its name, and so does an assign of anything but a net,
# which is unmapped logic or a constant that the library has no tie cell for.
proc ::wobbit::mapping::count_cells {text cells source} {
    variable identifier
    set counts [dict create]
    set foreign [dict create]
    set state outside
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [regexp {^/\*.*\*/$} $trimmed]} {
            continue
        }
        switch -- $state {
            outside {
                if {![regexp "^module\\s+$identifier\\s*\\(.*\\);\$" $trimmed]} {
                    error "$source line $number: expected a module, found '$trimmed'"
                }
                set state module
            }
            module {
                if {$trimmed eq "endmodule"} {
                    set state outside
                } elseif {[regexp {^(?:input|output|inout|wire)\s[^;]*;$} $trimmed]} {
                    continue
                } elseif {[regexp {^assign\s+([^=]+?)\s*=\s*(.+?)\s*;$} $trimmed -> left right]} {
                    if {![net_reference $left] || ![net_reference $right]} {
                        error "$source line $number: '$trimmed' is not a connection of two nets"
                    }
                } elseif {[regexp "^($identifier)\\s+($identifier)\\s*\\(\$" $trimmed -> type instance]} {
                    set type [string trimleft $type \\]
                    if {$type in {module input output inout wire assign reg}} {
                        error "$source line $number: '$trimmed' is not an instance"
                    }
                    if {$type in $cells} {
                        dict incr counts $type
                    } else {
                        dict lappend foreign $type [string trimleft $instance \\]
                    }
                    set state instance
                } else {
                    error "$source line $number: cannot read '$trimmed'"
                }
            }
            instance {
                if {$trimmed eq ");"} {
                    set state module
                } elseif {![regexp "^\\.$identifier\\s*\\((.*)\\),?\$" $trimmed]} {
                    error "$source line $number: cannot read the pin connection '$trimmed'"
                }
            }
        }
    }
    if {$state ne "outside"} {
        error "$source: the netlist ends inside a $state"
    }
    if {[dict size $foreign]} {
        set names [lmap type [lsort [dict keys $foreign]] {
            format "%s (%s)" $type [join [dict get $foreign $type] ", "]
        }]
        error "$source: cells not in the library: [join $names {; }]"
    }
    if {![dict size $counts]} {
        error "$source: no cell instances"
    }
    return [lsort -stride 2 -index 0 $counts]
}

# STEP 3, EQUIVALENCE

# Proves NETLIST equivalent to the RTL of DESIGN and returns the number of
# $equiv cells proven. The library is read without -lib so that each cell
# comes with the logic of its function, and the gate side is flattened into
# that logic. Read with -lib, the cells would be blackboxes and nothing could
# be proven.
proc ::wobbit::mapping::prove {library design top netlist folder} {
    file mkdir $folder
    set script [file join $folder proof.ys]
    ::wobbit::spice::write_text $script [join [list \
        "read_liberty $library" \
        "read_verilog $netlist" \
        "hierarchy -check -top $top" \
        "flatten" \
        "rename $top gate" \
        "read_verilog -noautowire $design" \
        "proc" \
        "rename $top gold" \
        "equiv_make gold gate equiv" \
        "hierarchy -top equiv" \
        "equiv_simple" \
        "equiv_induct" \
        "equiv_status -assert" ""] \n]

    set log [file rootname $script].log
    if {[catch {yosys $library equivalence $script} output]} {
        set text [expr {[file isfile $log] ? [::wobbit::spice::read_text $log] : ""}]
        set outputs [regexp -all -inline {Unproven \$equiv [^\n]*?\\(\S+)_gold } $text]
        if {[llength $outputs]} {
            set names [lmap {match name} $outputs {set name}]
            error "$library: equivalence: the mapped netlist differs from the RTL at [join $names {, }] (log in $log)"
        }
        error $output
    }

    if {![regexp {Of those cells (\d+) are proven and (\d+) are unproven\.} $output -> proven unproven]
            || ![regexp {Equivalence successfully proven!} $output]} {
        error "$library: equivalence: no verdict in $log"
    }
    if {$unproven != 0 || $proven == 0} {
        error "$library: equivalence: $proven \$equiv cells proven and $unproven unproven"
    }
    return $proven
}

# STEP 4, TIMING

# Times NETLIST in a separate OpenSTA against a virtual clock and returns the
# worst path's arrival, start and end. OpenSTA goes on after a failed command
# and exits with status 0, so every line that starts with Warning or Error
# fails the step.
proc ::wobbit::mapping::time_paths {library netlist top folder} {
    variable period
    file mkdir $folder
    set script [join [list \
        [list read_liberty $library] \
        [list read_verilog $netlist] \
        [list link_design $top] \
        [list create_clock -name virtual -period $period] \
        {set_input_delay 0 -clock virtual [all_inputs]} \
        {set_output_delay 0 -clock virtual [all_outputs]} \
        {report_checks -digits 3} ""] \n]
    ::wobbit::spice::write_text [file join $folder sta.tcl] $script
    set log [file join $folder sta.log]

    try {
        set output [exec sta -no_init -no_splash << $script 2>@1]
    } trap CHILDSTATUS {output options} {
        ::wobbit::spice::write_text $log $output
        error "$library: timing: sta exited with status [lindex [dict get $options -errorcode] 2] (log in $log)"
    } trap {POSIX ENOENT} {} {
        error "$library: timing: sta is not on PATH"
    }
    ::wobbit::spice::write_text $log $output

    foreach line [split $output \n] {
        if {[regexp {^(Warning|Error)} $line]} {
            error "$library: timing: OpenSTA: $line (log in $log)"
        }
    }
    if {![regexp -line {^Startpoint: (\S+)} $output -> start]
            || ![regexp -line {^Endpoint: (\S+)} $output -> end]
            || ![regexp -line {^\s*([0-9.]+)\s+data arrival time$} $output -> arrival]
            || ![regexp -line {^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)$} $output -> slack]} {
        error "$library: timing: no complete path in the report_checks output (log in $log)"
    }
    return [dict create arrival $arrival start $start end $end slack $slack]
}

# RUN

# Maps DESIGN with LIBRARY into FOLDER, and returns the lines of the report
proc ::wobbit::mapping::run {library design folder} {
    variable period
    set facts [library_facts $library]
    set top [top_module $design]
    file delete -force $folder
    file mkdir $folder

    set mapped [synthesise $library $design $top $folder]
    set netlist [dict get $mapped netlist]
    if {[catch {count_cells [::wobbit::spice::read_text $netlist] [dict get $facts cells] $netlist} counts]} {
        error "$library: cell check: $counts"
    }
    set proven [prove $library $design $top $netlist $folder]
    set path [time_paths $library $netlist $top $folder]

    set unit [regsub {^1(?=[a-z]+$)} [dict get $facts time_unit] {}]
    set lines [list "Mapping of $top ($design)" "with $library" "" \
        [format "%-28s %6s" cell instances]]
    set total 0
    foreach cell [dict get $facts cells] {
        set count [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
        lappend lines [format "%-28s %6d" $cell $count]
        incr total $count
    }
    lappend lines [format "%-28s %6d" total $total] "" \
        "area from stat -liberty: [dict get $mapped area]" \
        "equivalence: proven for all $proven output bits (equiv_simple, equiv_induct, equiv_status -assert)" \
        "worst path delay: [dict get $path arrival] $unit from [dict get $path start] to [dict get $path end]\
            (virtual clock of $period $unit, input and output delays 0, slack [dict get $path slack] $unit)" \
        "run folder: $folder"
    return $lines
}

# A stale report is deleted first so that a failed run leaves none behind.
proc ::wobbit::mapping::main {{design ""} {libraries ""} {output ""}} {
    variable root
    if {$design eq ""} {
        set design [file join $root tests cases mapping compare4.v]
    }
    if {$output eq ""} {
        set output [file join $root build]
    }
    if {![llength $libraries]} {
        set libraries [libraries [file join $root build lib]]
    }

    foreach library $libraries {
        set corner [corner $library]
        set report [file join $output reports mapping_$corner.txt]
        file delete $report
        set folder [file join $output mapping $corner [file rootname [file tail $design]]]
        set lines [run $library $design $folder]
        ::wobbit::report::write $report $lines
        puts [join $lines \n]
        puts "mapping: report in $report"
    }
    return 0
}

package provide wobbit::mapping 0.1
