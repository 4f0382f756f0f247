package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::offsets

namespace eval ::offsets_test {
    variable cases [file join $::wobbit_root tests cases fit]
    variable planted [file join $::wobbit_root tests cases dies planted.txt]
    variable kit ""
    variable facts ""
}

proc ::offsets_test::models {} {
    variable cases
    ::wobbit::fit::read_models [file join $cases models.txt] tt_025C_1v80
}

proc ::offsets_test::interfaces {} {
    variable kit
    variable facts
    if {$kit eq ""} {
        lassign [::wobbit::build::kit tt_025C_1v80] kit facts
    }
    dict create nand2_2 [::wobbit::char::interface $kit sky130_fd_sc_hd__nand2_2] \
        nor3_1 [::wobbit::char::interface $kit sky130_fd_sc_hd__nor3_1]
}

# A fresh folder under build/tests
proc ::offsets_test::folder {name} {
    set path [file join $::wobbit_root build tests offsets $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# A periods csv of DIES {die n p} made from MODELS at each die's offsets
proc ::offsets_test::periods_file {path models dies} {
    set lines [list die,nand_ps,nor_ps]
    foreach die $dies {
        lassign $die name n p
        lappend lines [format "%s,%.9f,%.9f" $name [::wobbit::fit::model_period [dict get $models NAND] $n $p] \
            [::wobbit::fit::model_period [dict get $models NOR] $n $p]]
    }
    ::wobbit::spice::write_text $path [join $lines \n]\n
    return $path
}

# Values a clean run of a ring session would print, every period of the
# transient at index I being 353.2 + I ps
proc ::offsets_test::clean_values {description} {
    set values [dict create]
    set index 0
    foreach run [dict get $description runs] {
        set tag [dict get $run tag]
        dict for {vector intended} [dict get $run intended] {
            lassign $intended base shift
            dict set values $base -0.014
            dict set values $vector [expr {-0.014 + $shift}]
        }
        dict set values ${tag}_rises 15
        dict set values ${tag}_cross4 1.0785e-09
        for {set crossing 5} {$crossing <= 14} {incr crossing} {
            dict set values ${tag}_after$crossing [expr {($crossing - 4) * (353.2 + $index) * 1e-12}]
        }
        incr index
    }
    dict set values _cpu_seconds 30.0
    return $values
}

proc ::offsets_test::message {script} {
    variable cases
    catch {uplevel 1 $script} text
    return [string map [list $cases/ "" [file join $::wobbit_root build tests offsets]/ ""] $text]
}

namespace eval ::offsets_test {

# PLANTED DIES

test offsets-1.1 {the planted list holds 100 dies, 36 of them run in CI, reaching past 20 mV both ways} -body {
    set all [::wobbit::offsets::read_dies $planted all]
    set ci [::wobbit::offsets::read_dies $planted ci]
    set levels [lsort -real -unique [concat {*}[lmap die $ci {lrange $die 1 2}]]]
    list [llength $all] [llength $ci] $levels \
        [llength [lsort -unique [lmap die $all {lrange $die 1 2}]]]
} -result {100 36 {-21.3 -11.3 -1.3 1.3 11.3 21.3} 100}

test offsets-1.2 {no planted die lies at an offset of the period models' runs} -body {
    set fitted [concat $::wobbit::fit::offsets $::wobbit::fit::checks]
    set hits {}
    foreach die [::wobbit::offsets::read_dies $planted all] {
        foreach offset $fitted {
            if {[lindex $die 1] == [lindex $offset 0] || [lindex $die 2] == [lindex $offset 1]} {
                lappend hits $die
            }
        }
    }
    set hits
} -result {}

test offsets-1.3 {the committed list is the one its script writes} -body {
    set copy [folder generate]
    file copy [file join $::wobbit_root tests cases dies generate.tcl] $copy
    exec tclsh [file join $copy generate.tcl]
    expr {[::wobbit::spice::read_text [file join $copy planted.txt]] eq [::wobbit::spice::read_text $planted]}
} -result 1

test offsets-1.4 {a garbled list of dies fails with its line} -body {
    set path [file join [folder dies] dies.txt]
    lmap text {
        "die001 -21.3 -21.3 ci\ndie001 -21.3 -16.3 all\n"
        "die001 -21.3 -2l.3 ci\n"
        "die001 -21.3 -21.3 CI\n"
        "die001 -21.3 -21.3\n"
        "die001 -21.3 -21.3 all\n"
        "# nothing\n"
    } {
        ::wobbit::spice::write_text $path $text
        message {::wobbit::offsets::read_dies $path ci}
    }
} -result {{dies/dies.txt line 2: die die001 is given twice} {dies/dies.txt line 1: '-2l.3' is not an offset in mV} {dies/dies.txt line 1: subset 'CI' is neither ci nor all} {dies/dies.txt line 1: 3 fields, not 4} {dies/dies.txt holds no die of subset ci} {dies/dies.txt holds no die of subset ci}}

# RING SESSIONS

test offsets-2.1 {the dies of each flavour are cut into two sessions with the model's plan} -body {
    set dies [::wobbit::offsets::read_dies $planted ci]
    set interfaces [interfaces]
    lassign [::wobbit::offsets::sessions $facts $interfaces [models] $dies planted 2] jobs runs
    list [lmap job $jobs {dict get $job name}] \
        [lmap run $runs {llength [dict get $run description runs]}] \
        [lmap run $runs {dict get $run flavour}] \
        [dict get [lindex $runs 3] description plan] \
        [regexp -inline -line {^tran .*$} [dict get [lindex $jobs 0] deck]]
} -result {{planted_nand2_2_tt_025C_1v80_1of2 planted_nand2_2_tt_025C_1v80_2of2 planted_nor3_1_tt_025C_1v80_1of2 planted_nor3_1_tt_025C_1v80_2of2} {18 18 18 18} {NAND NAND NOR NOR} {step 5.8066666666666666e-13 stop 1.3936e-08 settle 3 periods 10 spread 1e-3} {{tran 2.35333e-13 5.648e-09 0 2.35333e-13}}}

test offsets-2.2 {a die's offsets are added to every transistor of every stage and read back} -body {
    set dies {{die017 -11.3 21.3} {die018 1.3 -1.3} {die019 21.3 -11.3}}
    lassign [::wobbit::offsets::sessions $facts [interfaces] [models] $dies planted 2] jobs runs
    set deck [dict get [lindex $jobs 0] deck]
    list [llength $jobs] [lmap run $runs {lmap die [dict get $run dies] {lindex $die 0}}] \
        [llength [regexp -all -inline -line {^alter @m\.xs\d\.x\d\.msky130_fd_pr__nfet_01v8\[delvto\] = base_s\d_x\d - 0\.0113$} $deck]] \
        [llength [regexp -all -inline -line {^alter @m\.xs\d\.x\d\.msky130_fd_pr__pfet_01v8_hvt\[delvto\] = base_s\d_x\d \+ 0\.0213$} $deck]] \
        [llength [regexp -all -inline -line {^echo readback r1_s\d_x\d } $deck]]
} -result {4 {{die017 die018} die019 {die017 die018} die019} 20 20 40}

test offsets-2.3 {periods go to their dies in ps, and a run at another offset than its die fails} -body {
    set dies {{die017 -11.3 21.3} {die018 1.3 -1.3} {die019 21.3 -11.3}}
    lassign [::wobbit::offsets::sessions $facts [interfaces] [models] $dies planted 1] jobs runs
    set outputs [dict create]
    foreach run $runs {
        set description [dict get $run description]
        dict set outputs [dict get $description name] [clean_values $description]
    }
    lassign [::wobbit::offsets::periods $runs $outputs] periods cpu
    set first [lindex $runs 0]
    dict set first dies [lreverse [dict get $first dies]]
    list [dict map {die value} $periods {dict map {flavour period} $value {format %.4f $period}}] $cpu \
        [message {::wobbit::offsets::periods [lreplace $runs 0 0 $first] $outputs}]
} -result {{die017 {NAND 353.2000 NOR 353.2000} die018 {NAND 354.2000 NOR 354.2000} die019 {NAND 355.2000 NOR 355.2000}} {{planted_nand2_2_tt_025C_1v80_1of1 3 10.00} {planted_nor3_1_tt_025C_1v80_1of1 3 10.00}} {planted_nand2_2_tt_025C_1v80_1of1: run r0 is at (-11.3 21.3), not at die die019}}

test offsets-2.4 {a read-back that differs from the sum fails the dies' periods} -body {
    lassign [::wobbit::offsets::sessions $facts [interfaces] [models] {{die017 -11.3 21.3}} planted 1] jobs runs
    set outputs [dict create]
    foreach run $runs {
        set description [dict get $run description]
        dict set outputs [dict get $description name] [clean_values $description]
    }
    dict set outputs planted_nor3_1_tt_025C_1v80_1of1 r0_s2_x1 -0.014
    message {::wobbit::offsets::periods $runs $outputs}
} -match glob -result {planted_nor3_1_tt_025C_1v80_1of1 at (-11.3, 21.3) mV: delvto r0_s2_x1 reads back as -0.014 V, not *}

# FIT OF A PERIODS FILE

test offsets-3.1 {the user's file gives a table of offsets and a csv of them} -body {
    set out [folder user]
    set lines [::wobbit::offsets::fit_file [file join $cases periods.csv] [file join $cases models.txt] $out]
    list [lsearch -inline -glob $lines "w1-d07 *"] [lsearch -inline -glob $lines "  NAND (nand2_2)*"] \
        [::wobbit::spice::read_text [file join $out periods-offsets.csv]]
} -match glob -result {{w1-d07 * * * *} {  NAND (nand2_2) * +* +*} {die,dvtn_mv,dvtp_mv,iterations,condition
w1-d07,*,*,*,*
w1-d08,*,*,*,*
}}

test offsets-3.2 {the offsets written reproduce the measured periods through the models} -body {
    set out [folder reproduce]
    ::wobbit::offsets::fit_file [file join $cases periods.csv] [file join $cases models.txt] $out
    set models [models]
    set errors {}
    foreach line [lrange [split [string trim [::wobbit::spice::read_text [file join $out periods-offsets.csv]]] \n] 1 end] {
        lassign [split $line ,] die n p
        set measured [dict get {w1-d07 {NAND 360.125 NOR 880.5} w1-d08 {NAND 351.9 NOR 866.25}} $die]
        foreach flavour {NAND NOR} {
            lappend errors [expr {abs([::wobbit::fit::model_period [dict get $models $flavour] $n $p]
                - [dict get $measured $flavour]) < 1e-4}]
        }
    }
    set errors
} -result {1 1 1 1}

test offsets-3.3 {every garbled file fails with its file and line and writes nothing} -body {
    set out [folder garbled]
    set messages {}
    foreach name {text_in_number.csv missing_column.csv extra_column.csv duplicate_die.csv no_header.csv empty.csv} {
        lappend messages [message {::wobbit::offsets::fit_file [file join $cases $name] [file join $cases models.txt] $out}]
    }
    list $messages [glob -nocomplain -directory $out *]
} -result {{{text_in_number.csv line 3: nand_ps '351.9x' is not a number} {missing_column.csv line 3: 2 fields, not 3 (die,nand_ps,nor_ps)} {extra_column.csv line 2: 4 fields, not 3 (die,nand_ps,nor_ps)} {duplicate_die.csv line 4: die w1-d07 is given twice, first on line 2} {no_header.csv line 2: the first line is 'w1-d07,360.125,880.5', not the header die,nand_ps,nor_ps} {empty.csv line 1: no header die,nand_ps,nor_ps, the file is empty}} {}}

test offsets-3.4 {dies the fit refuses fail the file, each named with its line, and nothing is written} -body {
    set out [folder refused]
    list [message {::wobbit::offsets::fit_file [file join $cases not_positive.csv] [file join $cases models.txt] $out}] \
        [glob -nocomplain -directory $out *]
} -result {{not_positive.csv line 3: die w1-d08: the NAND period '0.0' ps is not a positive finite number
not_positive.csv line 4: die w1-d09: the NAND period '-351.9' ps is not a positive finite number} {}}

test offsets-3.5 {a model file missing a coefficient fails the fit and writes nothing} -body {
    set out [folder models]
    list [message {::wobbit::offsets::fit_file [file join $cases periods.csv] [file join $cases models_missing_coefficient.txt] $out}] \
        [glob -nocomplain -directory $out *]
} -result {{models_missing_coefficient.txt line 4: 12 fields, not 13} {}}

test offsets-3.6 {the command takes one csv file, anything else is a usage error} -body {
    lmap arguments {{} {a.csv b.csv} a.txt} {
        ::wobbit::offsets::fit_main $arguments
    }
} -result {2 2 2} -errorOutput [string repeat "usage: bin/wobbit fit FILE.csv\n" 3]

test offsets-3.7 {the offsets command takes --all or nothing} -body {
    lmap arguments {{--al} {--all x} ci} {
        ::wobbit::offsets::main $arguments
    }
} -result {2 2 2} -errorOutput [string repeat "usage: bin/wobbit offsets ?--all?\n" 3]

# RECOVERY

# Dies whose periods are made from the models at the planted offsets plus an
# error, in both signs on each axis, just inside and just past 2 mV
test offsets-4.1 {dies recovered just inside 2 mV pass and just past fail, through the whole fit} -body {
    set models [models]
    set planted {{a 21.3 -11.3} {b -21.3 11.3} {c 1.3 21.3} {d -11.3 -21.3} {e 6.3 -6.3} {f -16.3 16.3} {g 11.3 1.3} {h -1.3 -16.3}}
    set errors {{1.99 0} {2.01 0} {-1.99 0} {-2.01 0} {0 1.99} {0 2.01} {0 -1.99} {0 -2.01}}
    set made [lmap die $planted error $errors {
        list [lindex $die 0] [expr {[lindex $die 1] + [lindex $error 0]}] [expr {[lindex $die 2] + [lindex $error 1]}]
    }]
    set path [periods_file [file join [folder recovery] planted.csv] $models $made]
    set entries [::wobbit::offsets::recoveries $planted [::wobbit::offsets::fit_dies $models $path] 2.0]
    lmap entry $entries {
        list [dict get $entry die] {*}[lmap key {n_error p_error} {
            format %+.4f [expr {round(1e4 * [dict get $entry $key]) / 1e4}]
        }] [dict get $entry pass]
    }
} -result {{a +1.9900 +0.0000 1} {b +2.0100 +0.0000 0} {c -1.9900 +0.0000 1} {d -2.0100 +0.0000 0} {e +0.0000 +1.9900 1} {f +0.0000 +2.0100 0} {g +0.0000 -1.9900 1} {h +0.0000 -2.0100 0}}

test offsets-4.2 {the worst die of each axis and overall is picked in both orders} -body {
    set fitted [list {x {dvtn 1.5 dvtp 0.2 iterations 3 condition 8}} {y {dvtn -0.7 dvtp -1.1 iterations 3 condition 8}} \
        {z {dvtn 0.1 dvtp 0.3 iterations 2 condition 8}}]
    set planted {{x 0 0} {y 0 0} {z 0 0}}
    lmap order [list $fitted [lreverse $fitted]] {
        set entries [::wobbit::offsets::recoveries $planted $order 2.0]
        lmap key {n_size p_size size} {dict get [::wobbit::report::worst $entries $key] die}
    }
} -result {{x y x} {x y x}}

test offsets-4.3 {a fitted die that was never planted, or a planted one without a fit, fails} -body {
    list [message {::wobbit::offsets::recoveries {{x 0 0}} {{y {dvtn 0 dvtp 0 iterations 1 condition 8}}} 2.0}] \
        [message {::wobbit::offsets::recoveries {{x 0 0} {y 0 0}} {{y {dvtn 0 dvtp 0 iterations 1 condition 8}}} 2.0}]
} -result {{die y was fitted but never planted} {planted dies without a fit: x}}

test offsets-4.4 {the report names the worst die of each axis and the range of condition numbers} -body {
    set fitted [list {x {dvtn 1.5 dvtp 0.2 iterations 3 condition 8.25}} {y {dvtn -0.7 dvtp -1.1 iterations 2 condition 7.5}}]
    set entries [::wobbit::offsets::recoveries {{x 0 0} {y 0 0}} $fitted 2.0]
    set lines [::wobbit::offsets::recovery_lines $entries {x {NAND 353 NOR 870} y {NAND 354 NOR 871}} 2.0]
    lsearch -all -inline -regexp $lines {^(worst|condition)}
} -result {{worst dVtn: x planted (+0.0, +0.0) mV, fitted (+1.5000, +0.2000) mV, error +1.5000 mV} {worst dVtp: y planted (+0.0, +0.0) mV, fitted (-0.7000, -1.1000) mV, error -1.1000 mV} {condition numbers 7.500 to 8.250, Gauss-Newton iterations 2 to 3}}

# SECOND SIMULATION

test offsets-5.1 {a re-run period just inside 4e-4 of T passes and just past fails, both signs} -body {
    lmap share {3.99e-4 4.01e-4 -3.99e-4 -4.01e-4} {
        lassign [::wobbit::rings::period_error [expr {870.0 * (1.0 + $share)}] 870.0 $::wobbit::rings::tolerance] error pass
        list [format %.3e $error] $pass
    }
} -result {{3.990e-04 1} {4.010e-04 0} {-3.990e-04 1} {-4.010e-04 0}}

test offsets-5.2 {a re-run period that is missing or not positive cannot be judged} -body {
    lmap {rerun measured} {{} 870 x 870 870 0 -870 870} {
        message {::wobbit::rings::period_error $rerun $measured $::wobbit::rings::tolerance}
    }
} -result {{periods '' and '870' cannot be compared} {periods 'x' and '870' cannot be compared} {periods '870' and '0' cannot be compared} {periods '-870' and '870' cannot be compared}}

}
