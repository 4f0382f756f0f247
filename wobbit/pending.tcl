package require wobbit::liberty

namespace eval ::wobbit::pending {
    # Accuracy gates: a row under one of these keys fails CI
    variable gates {
        wobbit:arcs wobbit:arcs:* wobbit-*:arcs wobbit-*:arcs:*
        wobbit:reference wobbit:reference:* wobbit-*:reference wobbit-*:reference:*
        *:arcs:* *:reference:*
        wobbit:unseen* wobbit:paths* wobbit:ring_period* wobbit:offsets* wobbit:die_unseen*
        *:offsets *:offsets:* *:fit:offset_recovery *:fit:offset_recovery:*
        *:die *:die:* *:scale:die* *:scale:check*
    }
}

# Rows of a pending file as {key reason line}. A row is a key, white space
# and a reason; blank lines and lines starting with # are passed over.
proc ::wobbit::pending::rows {text {source pending}} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$source:$number: a row needs a key and a reason: '$line'"
        }
        if {![regexp {^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./-]+)+$} $key]} {
            error "$source:$number: '$key' is not a key of the form NAME:CHECK or NAME:CHECK:ITEM"
        }
        lappend rows [list $key [string trim $reason] $number]
    }
    return $rows
}

proc ::wobbit::pending::gate_rows {rows} {
    variable gates
    set found {}
    foreach row $rows {
        set key [lindex $row 0]
        if {[string match plan:* $key]} {
            continue
        }
        foreach pattern $gates {
            if {[string match $pattern $key]} {
                lappend found $row
                break
            }
        }
    }
    return $found
}

# The cells of the [library] table of a signoff configuration
proc ::wobbit::pending::configured_cells {text} {
    set table ""
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            set inside [regexp {^\s*\[library\]\s*(#.*)?$} $line]
            incr found $inside
            continue
        }
        if {$inside} {
            append table $line \n
        }
    }
    if {!$found} {
        error "the configuration has no \[library\] table"
    }
    if {![regexp {(?:^|\n)\s*cells\s*=\s*\[([^\]]*)\]} $table -> list]} {
        error "the \[library\] table has no cells list"
    }
    set cells [regexp -all -inline {"[^"]+"} $list]
    if {![llength $cells]} {
        error "the \[library\] cells list is empty"
    }
    return [lmap cell $cells {string trim $cell \"}]
}

# Configured cells that the library lacks and no row accounts for
proc ::wobbit::pending::unaccounted {cells library corner rows} {
    set present {}
    foreach group [::wobbit::liberty::children $library cell] {
        lappend present [::wobbit::liberty::name $group]
    }
    set keys [lmap row $rows {lindex $row 0}]
    set missing {}
    foreach cell $cells {
        if {$cell in $present} {
            continue
        }
        set accounted 0
        foreach key $keys {
            if {[string match $key wobbit:liberty:$cell/$corner/present]} {
                set accounted 1
            }
        }
        if {!$accounted} {
            lappend missing $cell
        }
    }
    return $missing
}

# Returns the lines to print and whether the list may stand
proc ::wobbit::pending::check {pending_path config_path library_path corner} {
    foreach path [list $pending_path $config_path $library_path] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }
    set channel [open $pending_path r]
    set rows [rows [read $channel] $pending_path]
    close $channel
    set channel [open $config_path r]
    set cells [configured_cells [read $channel]]
    close $channel
    set library [::wobbit::liberty::read $library_path]

    set lines {}
    set ok 1
    foreach row [gate_rows $rows] {
        lappend lines "pending: an accuracy gate stands on the list: [lindex $row 0] (line [lindex $row 2])"
        set ok 0
    }
    foreach cell [unaccounted $cells $library $corner $rows] {
        lappend lines "pending: $library_path lacks $cell and no row accounts for it"
        set ok 0
    }
    lappend lines "pending: [llength $rows] rows, [expr {$ok ? {no accuracy gate among them, every configured cell accounted for} : {FAILED}}]"
    return [list $lines $ok]
}

package provide wobbit::pending 0.1
