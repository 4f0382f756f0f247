package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::spice

namespace eval ::spice_test {
    variable cases [file join $::wobbit_root tests cases spice]
}

proc ::spice_test::text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::spice_test::put {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::spice_test::temporary_folder {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    return $path
}

# Included files as {name section} with the folders left off
proc ::spice_test::included {deck} {
    variable cases
    lmap entry [::wobbit::spice::included_files $deck $cases] {
        list [file tail [lindex $entry 0]] [lindex $entry 1]
    }
}

# A copy of the model library and its parameter files in a new folder
proc ::spice_test::model_copy {} {
    variable cases
    set folder [temporary_folder]
    foreach name {models.lib tt_params.sp ss_params.sp shared_params.sp cells.sp} {
        file copy [file join $cases $name] $folder
    }
    return $folder
}

proc ::spice_test::append_line {path line} {
    set channel [open $path a]
    puts $channel $line
    close $channel
}

namespace eval ::spice_test {

# TEMPLATES

test spice-1.1 {render fills every key} -body {
    ::wobbit::spice::render "x @A@ y @B_C@ @A@" {A 1 B_C 2}
} -result {x 1 y 2 1}

test spice-1.2 {key that the template lacks fails} -body {
    ::wobbit::spice::render "x @A@" {A 1 B 2}
} -returnCodes error -result {deck template has no @B@}

test spice-1.3 {template key left unfilled fails} -body {
    ::wobbit::spice::render "x @A@ @B@" {A 1}
} -returnCodes error -result {deck template key @B@ was not given}

test spice-1.4 {template key with a digit left unfilled fails} -body {
    ::wobbit::spice::render "meas tran x trig v(a) val=@IN1@ rise=1" {}
} -returnCodes error -match glob -result {*@IN1@*}

test spice-1.5 {point template with OUTEDGE left unfilled fails} -body {
    set template [::wobbit::spice::template arc_point.sp]
    set values [dict create]
    foreach {- key} [regexp -all -inline {@([A-Z0-9_]+)@} $template] {
        if {$key ne "OUTEDGE"} {
            dict set values $key 1
        }
    }
    ::wobbit::spice::render $template $values
} -returnCodes error -match glob -result {*@OUTEDGE@*}

test spice-1.6 {device parameters of the template are not taken for keys} -body {
    ::wobbit::spice::render "alter @cload\[capacitance\] = @LOAD@" {LOAD 1e-15}
} -result {alter @cload[capacitance] = 1e-15}

test spice-1.7 {missing template fails} -body {
    ::wobbit::spice::template no_such_deck.sp
} -returnCodes error -match glob -result {deck template *no_such_deck.sp is missing}

# LOG VALUES

test spice-2.1 {log values keep measurements and read-backs only} -body {
    lsort [dict keys [::wobbit::spice::log_values [text [file join $cases sample_run.txt]]]]
} -result {p0_charge1 p0_charge2 p0_cload p0_delay1 p0_delay2 p0_end p0_middle p0_slew1 p0_slew2 p0_start p0_va p1_cload p1_delay1 p1_va}

test spice-2.2 {measurement value comes before targ and trig} -body {
    set values [::wobbit::spice::log_values [text [file join $cases sample_run.txt]]]
    list [dict get $values p0_delay1] [dict get $values p0_charge1] [dict get $values p1_delay1]
} -result {-3.805066e-11 -3.70148e-15 3.304587e-11}

test spice-2.3 {read-back keeps every number of the line} -body {
    set values [::wobbit::spice::log_values [text [file join $cases sample_run.txt]]]
    list [dict get $values p1_va] [dict get $values p0_cload]
} -result {{0 0 5E-11 0 2.55E-09 1.8 7.05E-09 1.8 9.55E-09 0 1.405E-08 0} 1E-15}

test spice-2.4 {garbled values are left out} -body {
    set values [::wobbit::spice::log_values [text [file join $cases sample_run.txt]]]
    lmap name {p1_slew1 p1_delay2 p1_slew2 p1_start} {dict exists $values $name}
} -result {0 0 0 0}

test spice-2.5 {empty log has no values} -body {
    ::wobbit::spice::log_values ""
} -result {}

# LOG ERRORS

test spice-3.1 {clean log has no errors} -body {
    ::wobbit::spice::log_errors [text [file join $cases sample_run.txt]]
} -result {}

test spice-3.2 {error line is found} -body {
    set log [text [file join $cases sample_run.txt]]
    ::wobbit::spice::log_errors "$log\nError: unknown subckt: xbroken n1 n2 nosuchsubckt\n"
} -result {{Error: unknown subckt: xbroken n1 n2 nosuchsubckt}}

test spice-3.3 {timestep too small is found} -body {
    set log [text [file join $cases sample_run.txt]]
    ::wobbit::spice::log_errors "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22\n$log"
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22}}

test spice-3.4 {failed measurement is found} -body {
    set log [text [file join $cases sample_run.txt]]
    ::wobbit::spice::log_errors "$log\n meas tran p1_slew2 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1 failed!\n"
} -result {{meas tran p1_slew2 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1 failed!}}

test spice-3.5 {a measurement named like an error is not one} -body {
    ::wobbit::spice::log_errors "errors = 0\np0_error = 1e-12\n"
} -result {}

# VALUE CHECKS

test spice-4.1 {every expected value present passes} -body {
    ::wobbit::spice::check_values {expect {p0_delay1 p0_slew1}} {p0_delay1 1e-11 p0_slew1 2e-11 p0_extra 3}
} -result {}

test spice-4.2 {missing expected value fails} -body {
    ::wobbit::spice::check_values {expect {p0_delay1 p0_slew1 p0_delay2}} {p0_delay1 1e-11}
} -returnCodes error -result {2 measurement(s) unset, first p0_slew1}

test spice-4.3 {failing check command fails} -body {
    set job [dict create expect p0_delay1 check [list apply {{limit values} {
        if {[dict get $values p0_delay1] > $limit} {
            error "p0_delay1 over $limit"
        }
    }} 1e-11]]
    list [catch {::wobbit::spice::check_values $job {p0_delay1 5e-12}}] \
        [catch {::wobbit::spice::check_values $job {p0_delay1 2e-11}} message] $message
} -result {0 1 {p0_delay1 over 1e-11}}

test spice-4.4 {values that are not a dict fail} -body {
    ::wobbit::spice::check_values {expect p0_delay1} {p0_delay1 1e-11 p0_slew1}
} -returnCodes error -result {values are not a dict}

# INCLUDED FILES

test spice-5.1 {lib section and include are followed} -body {
    included ".lib \"models.lib\" tt\n.include \"cells.sp\"\n"
} -result {{models.lib tt} {tt_params.sp {}} {models.lib shared} {shared_params.sp {}} {cells.sp {}}}

test spice-5.2 {only the named section is followed} -body {
    included ".LIB models.lib ss\n"
} -result {{models.lib ss} {ss_params.sp {}} {models.lib shared} {shared_params.sp {}}}

test spice-5.3 {missing file in the named section fails} -body {
    included ".lib \"models.lib\" ff\n"
} -returnCodes error -match glob -result {deck includes *missing_params.sp, which cannot be read}

test spice-5.4 {section the library lacks fails} -body {
    included ".lib \"models.lib\" nokit\n"
} -returnCodes error -result {no section nokit in a model library}

test spice-5.5 {missing included file fails} -body {
    included "* deck\n.include \"nofile.sp\"\n"
} -returnCodes error -match glob -result {deck includes *nofile.sp, which cannot be read}

test spice-5.6 {comment and text lines are not followed} -body {
    included "* .include \"nofile.sp\"\nR1 a b 1k\n.inc cells.sp\n"
} -result {{cells.sp {}}}

test spice-5.7 {a file included twice is listed once} -body {
    included ".include cells.sp\n.include \"cells.sp\"\n"
} -result {{cells.sp {}}}

# CACHE KEY

test spice-6.1 {key is stable and follows the deck text} -setup {
    set folder [model_copy]
} -body {
    set deck ".include \"[file join $folder cells.sp]\"\n"
    set first [::wobbit::spice::deck_key $deck]
    list [string equal $first [::wobbit::spice::deck_key $deck]] \
        [string equal $first [::wobbit::spice::deck_key "$deck.temp 26\n"]]
} -cleanup {
    file delete -force $folder
} -result {1 0}

test spice-6.2 {key follows an included file} -setup {
    set folder [model_copy]
} -body {
    set path [file join $folder cells.sp]
    set deck ".include \"$path\"\n"
    set first [::wobbit::spice::deck_key $deck]
    set original [text $path]
    append_line $path "* changed"
    set second [::wobbit::spice::deck_key $deck]
    put $path $original
    list [string equal $first $second] [string equal $first [::wobbit::spice::deck_key $deck]]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test spice-6.3 {key follows a file of the named section and not of another} -setup {
    set folder [model_copy]
} -body {
    set deck ".lib \"[file join $folder models.lib]\" tt\n"
    set first [::wobbit::spice::deck_key $deck]
    append_line [file join $folder ss_params.sp] ".param wobbit_extra = 1"
    set other [::wobbit::spice::deck_key $deck]
    append_line [file join $folder shared_params.sp] ".param wobbit_extra = 1"
    list [string equal $first $other] [string equal $first [::wobbit::spice::deck_key $deck]]
} -cleanup {
    file delete -force $folder
} -result {1 0}

test spice-6.4 {key of a deck with a missing file fails} -setup {
    set folder [model_copy]
} -body {
    set deck ".include \"[file join $folder cells.sp]\"\n"
    file delete [file join $folder cells.sp]
    ::wobbit::spice::deck_key $deck
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*cells.sp, which cannot be read}

# RUN JUDGEMENT

# A run folder as ngspice and the shell's times leave it
proc ::spice_test::run_folder {log times} {
    set folder [temporary_folder]
    put [file join $folder ngspice.log] $log
    if {$times ne ""} {
        put [file join $folder cpu.txt] $times
    }
    return $folder
}

test spice-7.1 {cpu seconds add user and system time of the children} -setup {
    set folder [run_folder "" "0m0.010s 0m0.002s\n1m2.500s 0m0.250s\n"]
} -body {
    ::wobbit::spice::cpu_seconds [file join $folder cpu.txt]
} -cleanup {
    file delete -force $folder
} -result 62.75

test spice-7.2 {times with one line fail} -setup {
    set folder [run_folder "" "0m0.010s 0m0.002s\n"]
} -body {
    ::wobbit::spice::cpu_seconds [file join $folder cpu.txt]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*two lines of times}

test spice-7.3 {garbled time fails} -setup {
    set folder [run_folder "" "0m0.010s 0m0.002s\n1m2.5 0m0.250s\n"]
} -body {
    ::wobbit::spice::cpu_seconds [file join $folder cpu.txt]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*'1m2.5' is not a time}

test spice-7.4 {clean run gives its values and its CPU} -setup {
    set folder [run_folder "delay = 1.5e-11 targ= 2e-10 trig= 1.85e-10\n" "0m0.0s 0m0.0s\n0m3.000s 0m1.000s\n"]
} -body {
    dict get [::wobbit::spice::judge {name x expect delay} $folder 0] _cpu_seconds
} -cleanup {
    file delete -force $folder
} -result 4.0

test spice-7.5 {run that exits non-zero fails} -setup {
    set folder [run_folder "delay = 1.5e-11\n" "0m0.0s 0m0.0s\n0m3.000s 0m1.000s\n"]
} -body {
    ::wobbit::spice::judge {name x expect delay} $folder 1
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {ngspice exited with 1}

test spice-7.8 {a run that leaves one of its files unwritten fails, one that writes it passes} -setup {
    set folder [run_folder "delay = 1.5e-11\n" "0m0.0s 0m0.0s\n0m3.000s 0m1.000s\n"]
} -body {
    set job {name x expect delay files {ring.raw}}
    set missing [catch {::wobbit::spice::judge $job $folder 0} message]
    put [file join $folder ring.raw] ""
    list $missing $message [dict get [::wobbit::spice::judge $job $folder 0] delay]
} -cleanup {
    file delete -force $folder
} -result {1 {the run wrote no ring.raw} 1.5e-11}

test spice-7.6 {run without a log fails} -setup {
    set folder [temporary_folder]
} -body {
    ::wobbit::spice::judge {name x expect delay} $folder 0
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {no ngspice.log}

test spice-7.7 {run with garbled times fails the run and the pool still finishes} -setup {
    set build [temporary_folder]
    file mkdir [file join $build runs x] [file join $build cache]
    put [file join $build runs x ngspice.log] "delay = 1.5e-11\n"
    put [file join $build runs x cpu.txt] "garbled\n"
    set ::wobbit::spice::running 1
    set ::wobbit::spice::results [dict create]
    set ::wobbit::spice::failures {}
    set channel [open |true r]
} -body {
    while {$::wobbit::spice::running} {
        ::wobbit::spice::finish $channel {name x expect delay key k} $build
    }
    list [llength $::wobbit::spice::failures] [dict size $::wobbit::spice::results] \
        [glob -nocomplain -directory [file join $build cache] *]
} -cleanup {
    file delete -force $build
} -result {1 0 {}}

# SCHEDULING

test spice-8.1 {longer sessions start first, in both orders} -body {
    set short {name a expect {x y}}
    set long {name b expect {x y z w}}
    list [lmap job [lsort -command ::wobbit::spice::longer [list $short $long]] {dict get $job name}] \
        [lmap job [lsort -command ::wobbit::spice::longer [list $long $short]] {dict get $job name}]
} -result {{b a} {b a}}

}

namespace eval ::spice_test {

# WORKERS

test spice-9.1 {the pool counts the cores of the affinity mask whatever OMP_NUM_THREADS says} -body {
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set with [::wobbit::spice::cores]
    unset ::env(OMP_NUM_THREADS)
    set without [::wobbit::spice::cores]
    array set ::env $saved
    list [expr {$with == $without}] [expr {$without == [exec env -u OMP_NUM_THREADS nproc]}]
} -result {1 1}

test spice-9.2 {a run leaves OMP_NUM_THREADS of this process as it was} -body {
    set saved [array get ::env OMP_NUM_THREADS]
    unset -nocomplain ::env(OMP_NUM_THREADS)
    set build [file join $::wobbit_root build tests spice_workers]
    file delete -force $build
    catch {::wobbit::spice::run_jobs [list [dict create name workers deck "* empty\n.end\n" expect {}]] $build}
    set after [info exists ::env(OMP_NUM_THREADS)]
    array set ::env $saved
    file delete -force $build
    set after
} -result 0

# TEXT TABLES

variable tables [file join $::wobbit_root build tests spice_tables]
file mkdir $tables

test spice-9.1 {table rows keep their line numbers and pass over comments and blank lines} -body {
    ::wobbit::spice::table_rows [file join $cases table.txt] 2
} -returnCodes error -result "[file join $cases table.txt] line 3: 3 fields, not 2"

test spice-9.2 {a row one field short or one field long fails with its line} -body {
    set path [file join $cases table.txt]
    catch {::wobbit::spice::table_rows $path 3} short
    set channel [open [file join $tables table_long.txt] w]
    puts $channel "a 1 2\nb 1 2 3"
    close $channel
    catch {::wobbit::spice::table_rows [file join $tables table_long.txt] 3} long
    list [string map [list $path TABLE] $short] [string map [list $tables BUILD] $long]
} -result {{TABLE line 4: 2 fields, not 3} {BUILD/table_long.txt line 2: 4 fields, not 3}}

test spice-9.3 {rows of the right count, and a missing file fails} -body {
    set channel [open [file join $tables table_good.txt] w]
    puts $channel "# note\n\na 1 2\n  b 3 4"
    close $channel
    list [::wobbit::spice::table_rows [file join $tables table_good.txt] 3] \
        [catch {::wobbit::spice::table_rows [file join $tables no_such_table.txt] 3}]
} -result {{{3 {a 1 2}} {4 {b 3 4}}} 1}

test spice-9.4 {plain decimals are numbers, and Inf, NaN, hexadecimal, overflow and fragments are not} -body {
    lmap value {1 -1.5 +2 .5 3. 1e-3 1.5E+02 1e308 1e309 Inf NaN 0x10 1e 1.2.3 {} { 1} 1,5} {
        ::wobbit::spice::is_decimal $value
    }
} -result {1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0}

}
