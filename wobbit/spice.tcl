package require sha256

namespace eval ::wobbit::spice {
    variable file_hashes [dict create]
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# DECK TEMPLATES

proc ::wobbit::spice::template {name} {
    variable root
    set path [file join $root decks $name]
    if {![file readable $path]} {
        error "deck template $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every @KEY@ of the template must be given, and every key given must be used.
proc ::wobbit::spice::render {text values} {
    set mapping {}
    dict for {key value} $values {
        if {[string first "@$key@" $text] < 0} {
            error "deck template has no @$key@"
        }
        lappend mapping "@$key@" $value
    }
    set deck [string map $mapping $text]
    if {[regexp {@[A-Z0-9_]+@} $deck unfilled]} {
        error "deck template key $unfilled was not given"
    }
    return $deck
}

# INCLUDED FILES AND THE CACHE KEY

proc ::wobbit::spice::file_hash {path} {
    variable file_hashes
    file stat $path stat
    set key [list $path $stat(size) $stat(mtime)]
    if {![dict exists $file_hashes $key]} {
        dict set file_hashes $key [::sha2::sha256 -hex -filename $path]
    }
    return [dict get $file_hashes $key]
}

# The files a deck pulls in through .include and .lib, followed down to the
# last level. A .lib card names a section, and only that section is followed.
proc ::wobbit::spice::included_files {text {directory .} {section ""}} {
    set found {}
    set lines [split $text \n]
    if {$section ne ""} {
        set inside 0
        set kept {}
        foreach line $lines {
            if {[regexp -nocase "^\\.lib\\s+$section\\s*$" $line]} {
                set inside 1
            } elseif {$inside && [regexp -nocase {^\.endl} $line]} {
                break
            } elseif {$inside} {
                lappend kept $line
            }
        }
        if {!$inside} {
            error "no section $section in a model library"
        }
        set lines $kept
    }
    foreach line $lines {
        if {![regexp -nocase {^\s*\.(include|inc|lib)\s+(\S+)\s*(\S*)} $line -> card name part]} {
            continue
        }
        # A .lib card with one word opens a section and includes nothing
        if {[string tolower $card] eq "lib" && $part eq ""} {
            continue
        }
        set name [string trim $name {"'}]
        if {[file pathtype $name] ne "absolute"} {
            set name [file join $directory $name]
        }
        set name [file normalize $name]
        if {![file readable $name]} {
            error "deck includes $name, which cannot be read"
        }
        set channel [open $name r]
        set inner [read $channel]
        close $channel
        set key [list $name [string tolower $part]]
        if {$key in $found} {
            continue
        }
        lappend found $key
        foreach nested [included_files $inner [file dirname $name] [expr {[string tolower $card] eq "lib" ? $part : ""}]] {
            if {$nested ni $found} {
                lappend found $nested
            }
        }
    }
    return $found
}

proc ::wobbit::spice::deck_key {deck} {
    set parts [list [::sha2::sha256 -hex $deck]]
    set paths {}
    foreach entry [included_files $deck] {
        lappend paths [lindex $entry 0]
    }
    foreach path [lsort -unique $paths] {
        lappend parts $path [file_hash $path]
    }
    return [::sha2::sha256 -hex [join $parts \n]]
}

# LOG PARSING

# Lines that make a run worthless. A failed measure shows up as a missing value.
proc ::wobbit::spice::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)} $line]
                || [regexp {simulation\(s\) aborted|interrupted due to error|[Tt]imestep too small|no such command|is not a valid|Unable to open|[Uu]ndefined parameter|Too (few|many) parameters|unknown subckt|could not find a valid|singular matrix|failed!|out of interval} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Values printed as "name = number" by meas and print, and read-back lines
# "readback name value ..." that echo writes.
proc ::wobbit::spice::log_values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^readback\s+(\S+)\s*(.*)$} $line -> name rest]} {
            dict set values [string tolower $name] [regexp -all -inline {\S+} $rest]
            continue
        }
        if {[regexp {^\s*([A-Za-z_@][^\s=]*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]
                && [string is double -strict $value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# RUNS

# nproc counts the cores of this process's affinity mask, but it also obeys
# OMP_NUM_THREADS, which must not limit the pool, so that is left out.
proc ::wobbit::spice::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc ::wobbit::spice::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::wobbit::spice::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A plain decimal number in a text file. Tcl also takes Inf, NaN and
# hexadecimal as doubles, so the form is matched first.
proc ::wobbit::spice::is_decimal {value} {
    return [expr {[regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]
                  && abs(double($value)) < Inf}]
}

# Rows of a text table as {line fields}, each row COUNT fields separated by
# white space. Blank lines and lines starting with # are passed over.
proc ::wobbit::spice::table_rows {path count} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path line $number: [llength $fields] fields, not $count"
        }
        lappend rows [list $number $fields]
    }
    return $rows
}

# Runs a list of jobs, each a dict with name, deck, expect (the value names
# every run must print) and optionally check (a command given the values,
# which raises an error when they are unusable) and files (what the run
# leaves in its folder for later reading), at most WORKERS at once. Returns a dict of
# name to the values printed. Results come from build/cache when the deck
# and every file it includes are unchanged and the run folder still holds
# this deck and its files. Any failure stops the build with the deck and log
# kept in the job's run folder.
proc ::wobbit::spice::run_jobs {jobs build {workers 0}} {
    variable pending
    variable running
    variable results
    variable failures

    if {$workers < 1} {
        set workers [cores]
    }
    file mkdir [file join $build cache] [file join $build runs]
    set pending {}
    set results [dict create]
    set failures {}
    foreach job $jobs {
        set key [deck_key [dict get $job deck]]
        dict set job key $key
        set cached [file join $build cache $key.values]
        if {[file exists $cached] && [kept $job $build]} {
            set values [read_text $cached]
            if {[catch {check_values $job $values} problem]} {
                error "cache entry $cached is damaged: $problem"
            }
            dict set results [dict get $job name] $values
            continue
        }
        lappend pending $job
    }

    # Longest sessions first, so that the last one does not start late
    set pending [lsort -command ::wobbit::spice::longer $pending]
    set running 0
    while {[llength $pending] || $running} {
        while {[llength $pending] && $running < $workers} {
            set job [lindex $pending 0]
            set pending [lrange $pending 1 end]
            start $job $build
        }
        vwait ::wobbit::spice::running
    }
    if {[llength $failures]} {
        error "ngspice failed:\n[join $failures \n]"
    }
    return $results
}

# Whether the run folder holds the files of the job's own deck
proc ::wobbit::spice::kept {job build} {
    if {![dict exists $job files] || ![llength [dict get $job files]]} {
        return 1
    }
    set folder [run_folder $job $build]
    set deck [file join $folder deck.sp]
    if {![file exists $deck] || [read_text $deck] ne [dict get $job deck]} {
        return 0
    }
    foreach name [dict get $job files] {
        if {![file exists [file join $folder $name]]} {
            return 0
        }
    }
    return 1
}

proc ::wobbit::spice::longer {a b} {
    return [expr {[llength [dict get $b expect]] - [llength [dict get $a expect]]}]
}

proc ::wobbit::spice::run_folder {job build} {
    return [file join $build runs [dict get $job name]]
}

proc ::wobbit::spice::start {job build} {
    variable running
    set folder [run_folder $job $build]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder deck.sp] [dict get $job deck]
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"
    set command [list | sh -c {cd "$1" || exit 1; OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1; status=$?; times > cpu.txt; exit $status} sh $folder]
    set channel [open $command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::wobbit::spice::finish $channel $job $build]
    incr running
    puts "ngspice: started [dict get $job name]"
}

proc ::wobbit::spice::finish {channel job build} {
    variable running
    variable results
    variable failures

    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set folder [run_folder $job $build]
    set name [dict get $job name]

    # Any error here must fail the run: raised inside this callback it would
    # leave the pool waiting for ever.
    if {[catch {
        set values [judge $job $folder $status]
        write_text [file join $build cache [dict get $job key].values] $values
    } problem]} {
        lappend failures "$name: $problem (deck and log kept in $folder)"
        puts "ngspice: FAILED $name"
    } else {
        dict set results $name $values
        puts "ngspice: finished $name"
    }
    incr running -1
}

# The values of a finished run. Raises an error naming its first problems.
proc ::wobbit::spice::judge {job folder status} {
    set log [file join $folder ngspice.log]
    if {![file exists $log]} {
        error "no ngspice.log"
    }
    set text [read_text $log]
    set problems [log_errors $text]
    if {$status != 0} {
        lappend problems "ngspice exited with $status"
    }
    if {[llength $problems]} {
        error [join [lrange $problems 0 4] {; }]
    }
    if {[dict exists $job files]} {
        foreach name [dict get $job files] {
            if {![file exists [file join $folder $name]]} {
                error "the run wrote no $name"
            }
        }
    }
    set values [log_values $text]
    dict set values _cpu_seconds [cpu_seconds [file join $folder cpu.txt]]
    check_values $job $values
    return $values
}

# User and system time of the shell's children, from the second line that
# the shell's own 'times' printed
proc ::wobbit::spice::cpu_seconds {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[llength $lines] != 2} {
        error "$path does not hold two lines of times"
    }
    set total 0.0
    foreach field [lindex $lines 1] {
        if {![regexp {^(\d+)m([\d.]+)s$} $field -> minutes seconds]} {
            error "$path: '$field' is not a time"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

proc ::wobbit::spice::check_values {job values} {
    if {[catch {dict size $values}]} {
        error "values are not a dict"
    }
    set missing {}
    foreach name [dict get $job expect] {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "[llength $missing] measurement(s) unset, first [lindex $missing 0]"
    }
    if {[dict exists $job check]} {
        {*}[dict get $job check] $values
    }
}

package provide wobbit::spice 0.1
