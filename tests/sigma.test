package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::sigma

namespace eval ::sigma_test {}

proc ::sigma_test::near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * max(abs($want), 1e-3)} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch near ::sigma_test::near

# A periods file of SAMPLES samples of a COUNT-stage ring with periods
# 300 + sample ps and draws of sample / 10 mV, then EDIT applied to its lines
proc ::sigma_test::periods_file {samples count {edit {}}} {
    close [file tempfile path .periods]
    set lines {"# made-up periods"}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend lines [join [list $sample [expr {300.0 + $sample}] {*}[lrepeat [expr {2 * $count}] [expr {$sample / 10.0}]]] { }]
    }
    if {$edit ne ""} {
        set lines [apply [list lines $edit] $lines]
    }
    ::wobbit::spice::write_text $path [join $lines \n]\n
    return $path
}

proc ::sigma_test::read_fails {path samples count} {
    set failed [catch {::wobbit::sigma::read_periods $path $samples $count} message]
    file delete $path
    return [list $failed [string map [list $path FILE] $message]]
}

proc ::sigma_test::kit {} {
    variable kit
    variable facts
    if {![info exists kit]} {
        lassign [::wobbit::build::kit tt_025C_1v80] kit facts
    }
    return [list $kit $facts]
}

namespace eval ::sigma_test {

# GENERATOR

test sigma-1.1 {the generator's 10000th state from 1 is Park and Miller's check value} -body {
    set state 1
    for {set count 0} {$count < 10000} {incr count} {
        set state [::wobbit::sigma::next_state $state]
    }
    set state
} -result 1043618065

test sigma-1.2 {the committed seed gives the same first normals and draws on every machine} -body {
    lassign [::wobbit::sigma::normals 20261221 4] values
    list [lmap value $values {format %.12f $value}] [lindex [::wobbit::sigma::draws 20261221 100 5 20.0] 0]
} -result {{0.355531275992 0.995760678437 -0.525030954411 -1.204547154022} {{7.111 19.915} {-10.501 -24.091} {-15.171 3.474} {26.522 10.036} {-9.886 17.514}}}

test sigma-1.3 {20000 normals of the seed have mean 0 and sigma 1 within three standard errors} -body {
    lassign [::wobbit::sigma::normals 20261221 20000] values
    lassign [::wobbit::sigma::moments $values] mean sigma
    list [expr {abs($mean) < 3.0 / sqrt(20000)}] [expr {abs($sigma - 1.0) < 3.0 / sqrt(40000)}]
} -result {1 1}

test sigma-1.4 {a sample holds one {dVtn dVtp} pair a stage, rounded to 1 uV} -body {
    set drawn [::wobbit::sigma::draws 7 3 13 20.0]
    set rounded 1
    foreach sample $drawn {
        foreach pair $sample {
            foreach value $pair {
                if {abs($value * 1000.0 - round($value * 1000.0)) > 1e-6} {
                    set rounded 0
                }
            }
        }
    }
    list [llength $drawn] [lsort -unique [lmap sample $drawn {llength $sample}]] \
        [lsort -unique [lmap pair [concat {*}$drawn] {llength $pair}]] $rounded
} -result {3 13 2 1}

test sigma-1.5 {a seed of 0, of 2^31 - 1 or not a number is refused} -body {
    lmap seed {0 2147483647 seven} {catch {::wobbit::sigma::normals $seed 2}}
} -result {1 1 1}

test sigma-1.6 {the spread scales the draws of the same seed} -body {
    set ten [lindex [::wobbit::sigma::draws 11 1 1 10.0] 0 0]
    set twenty [lindex [::wobbit::sigma::draws 11 1 1 20.0] 0 0]
    expr {abs([lindex $twenty 0] - 2.0 * [lindex $ten 0]) <= 0.0015 && abs([lindex $twenty 1] - 2.0 * [lindex $ten 1]) <= 0.0015}
} -result 1

# FORMULAS

test sigma-2.1 {equation 2 of a hand case: n 5, slopes +0.1 and -0.2 ps/mV, 20 mV give 10 ps} -body {
    # 5 x 0.01 x 400 + 5 x 0.04 x 400 = 20 + 80 = 100
    ::wobbit::sigma::equation2 5 0.1 -0.2 20 20
} -match near -result 10.0

test sigma-2.2 {the slopes of 2.1 swapped give the same sigma} -body {
    ::wobbit::sigma::equation2 5 -0.2 0.1 20 20
} -match near -result 10.0

test sigma-2.3 {only the N slope of 2.1 gives sqrt(5) x 2 ps} -body {
    ::wobbit::sigma::equation2 5 0.1 0 20 20
} -match near -result [expr {sqrt(5.0) * 2.0}]

test sigma-2.4 {equation 1 with spreads of 1 and 2 ps over 5 stages gives 5 ps, not the 6.71 of a sum before squaring} -body {
    ::wobbit::sigma::equation1 5 1 2
} -match near -result 5.0

test sigma-2.5 {equation 1 and equation 2 refuse a value that is not a number} -body {
    list [catch {::wobbit::sigma::equation2 5 0.1 x 20 20}] [catch {::wobbit::sigma::equation1 5 {} 2}]
} -result {1 1}

test sigma-2.6 {edge spreads of a hand case: t_LH from the rising terms, t_HL from the falling ones} -body {
    # rising {0.03 -0.04} -> 20 x 0.05 = 1.0 ps, falling {0.12 -0.05} -> 20 x 0.13 = 2.6 ps
    ::wobbit::sigma::edge_spreads {0.03 0.12} {-0.04 -0.05} 20
} -match near -result {1.0 2.6}

test sigma-2.7 {equation 1 exceeds equation 2 when each axis's edge terms have opposite signs} -body {
    # n {+0.1 -0.05}, p {-0.02 +0.01}: equation 2 takes the sums 0.05 and -0.01
    lassign [::wobbit::sigma::edge_spreads {0.1 -0.05} {-0.02 0.01} 20] lh hl
    list [::wobbit::sigma::equation1 5 $lh $hl] [::wobbit::sigma::equation2 5 0.05 -0.01 20 20]
} -match near -result [list [expr {20.0 * sqrt(5.0 * (0.0104 + 0.0026))}] [expr {20.0 * sqrt(5.0 * 0.0026)}]]

# CHI-SQUARE INTERVAL

test sigma-3.1 {the 95 % interval of a sigma of 100 samples is 0.878 to 1.162 of it, as tabulated} -body {
    lmap ratio [::wobbit::sigma::interval 100 0.95] {format %.3f $ratio}
} -result {0.878 1.162}

test sigma-3.2 {an interval of 10 samples against its tabulated chi-square quantiles 2.700 and 19.023} -body {
    set ratios [::wobbit::sigma::interval 10 0.95]
    list [format %.3f [expr {9.0 / [lindex $ratios 0] ** 2}]] [format %.3f [expr {9.0 / [lindex $ratios 1] ** 2}]]
} -result {19.023 2.700}

test sigma-3.3 {one sample, a count that is not a count or a confidence outside 0 to 1 fails} -body {
    list [catch {::wobbit::sigma::interval 1 0.95}] [catch {::wobbit::sigma::interval ten 0.95}] \
        [catch {::wobbit::sigma::interval 100 1.0}] [catch {::wobbit::sigma::interval 100 0}]
} -result {1 1 1 1}

test sigma-3.4 {moments of a hand case use n - 1} -body {
    ::wobbit::sigma::moments {1 2 3 4}
} -match near -result [list 2.5 [expr {sqrt(5.0 / 3.0)}]]

test sigma-3.5 {moments of one value fail} -body {
    catch {::wobbit::sigma::moments {1}}
} -result 1

# BOUND

test sigma-4.1 {a formula sigma just inside 15 % of the Monte Carlo's passes on both sides} -body {
    list [lindex [::wobbit::sigma::judge 1.1499 1.0 0.15] 1] [lindex [::wobbit::sigma::judge 0.8501 1.0 0.15] 1]
} -result {1 1}

test sigma-4.2 {a formula sigma just past 15 % misses on both sides} -body {
    list [lindex [::wobbit::sigma::judge 1.1501 1.0 0.15] 1] [lindex [::wobbit::sigma::judge 0.8499 1.0 0.15] 1]
} -result {0 0}

test sigma-4.3 {the error is a share of the Monte Carlo sigma, with its sign} -body {
    lindex [::wobbit::sigma::judge 3.0 2.0 0.15] 0
} -match near -result 0.5

test sigma-4.4 {a sigma that is zero, negative or not a number cannot be judged} -body {
    list [catch {::wobbit::sigma::judge 0 1 0.15}] [catch {::wobbit::sigma::judge 1 -1 0.15}] \
        [catch {::wobbit::sigma::judge x 1 0.15} message] $message
} -result {1 1 1 {sigma 'x' and '1' cannot be compared}}

test sigma-4.5 {the worst ring is the one with the greatest error in either order} -body {
    list [::wobbit::sigma::worst {nand2_2 0.04 nor3_1 -0.12}] [::wobbit::sigma::worst {nor3_1 -0.12 nand2_2 0.04}] \
        [::wobbit::sigma::worst {nand2_2 0.12 nor3_1 -0.04}] [::wobbit::sigma::worst {nor3_1 -0.04 nand2_2 0.12}]
} -result {nor3_1 nor3_1 nand2_2 nand2_2}

test sigma-4.6 {a garbled error or no ring at all cannot give a worst ring} -body {
    list [catch {::wobbit::sigma::worst {nand2_2 x}}] [catch {::wobbit::sigma::worst {}}]
} -result {1 1}

test sigma-4.7 {a ring that misses without its row, and a row over a ring that passes, are both named} -body {
    set rows [list [list miss:jitter:sigma_t:nand2_2 "made up" 3] [list plan:rtn:lorentzian "made up" 4]]
    ::wobbit::sigma::pending_problems $rows {nand2_2 1 nor3_1 0}
} -result {{signoff/pending holds miss:jitter:sigma_t:nand2_2, but the nand2_2 ring lies within the bound} {the nor3_1 ring misses the bound and signoff/pending has no row miss:jitter:sigma_t:nor3_1}}

test sigma-4.8 {rows that match the judged rings give no problem} -body {
    set rows [list [list miss:jitter:sigma_t:nor3_1 "made up" 3]]
    ::wobbit::sigma::pending_problems $rows {nand2_2 1 nor3_1 0}
} -result {}

# ONE-STAGE CHECK

test sigma-5.1 {a composed change just inside 30 % of the run's change passes on both sides and both signs} -body {
    lmap {change composed} {1.0 1.2999 1.0 0.7001 -1.0 -1.2999 -1.0 -0.7001} {
        lindex [::wobbit::sigma::stage_check $change $composed 0.30] 1
    }
} -result {1 1 1 1}

test sigma-5.2 {a composed change just past 30 %, twice the run's or of the other sign misses} -body {
    lmap {change composed} {1.0 1.3001 1.0 0.6999 -1.0 -1.3001 -1.0 -0.6999 1.0 2.0 1.0 -1.0} {
        lindex [::wobbit::sigma::stage_check $change $composed 0.30] 1
    }
} -result {0 0 0 0 0 0}

test sigma-5.4 {the error is the composed change over the run's less 1, so a larger size reads as more} -body {
    lmap {change composed} {-1.0 -1.2 2.0 1.0} {format %.3f [lindex [::wobbit::sigma::stage_check $change $composed 0.30] 0]}
} -result {0.200 -0.500}

test sigma-5.3 {a run that did not move the period or a garbled change fails} -body {
    list [catch {::wobbit::sigma::stage_check 0 1 0.3}] [catch {::wobbit::sigma::stage_check x 1 0.3}]
} -result {1 1}

# PERIODS FILE

test sigma-6.1 {a periods file written and read back gives the periods and draws} -body {
    close [file tempfile path .periods]
    ::wobbit::sigma::write_periods $path inv_1 3 20.0 5 300.0 {{301.5 {{1.0 -2.0} {0.5 0.25} {0 3.125}}} {299.25 {{0 0} {0 0} {0 0}}}}
    set samples [::wobbit::sigma::read_periods $path 2 3]
    file delete $path
    set samples
} -result {{301.5 {{1.0 -2.0} {0.5 0.25} {0.0 3.125}}} {299.25 {{0.0 0.0} {0.0 0.0} {0.0 0.0}}}}

test sigma-6.2 {a file of 99 rows for 100 samples fails} -body {
    read_fails [periods_file 99 5] 100 5
} -result {1 {FILE holds 99 samples, not 100}}

test sigma-6.3 {a missing sample fails even when another row makes up the count} -body {
    read_fails [periods_file 100 5 {lreplace $lines 37 37 [string map {{37 } {101 }} [lindex $lines 37]]}] 100 5
} -result {1 {FILE line 38: '101' is not a sample from 1 to 100}}

test sigma-6.4 {a period that is not a number fails with its line} -body {
    read_fails [periods_file 100 5 {lreplace $lines 5 5 [string map {305.0 n/a} [lindex $lines 5]]}] 100 5
} -result {1 {FILE line 6: 'n/a' is not a number}}

test sigma-6.5 {a sample given twice fails} -body {
    read_fails [periods_file 100 5 {lreplace $lines 2 2 [string map {{2 } {1 }} [lindex $lines 2]]}] 100 5
} -result {1 {FILE line 3: sample 1 is given twice}}

test sigma-6.6 {a row with a stage's draws missing fails} -body {
    read_fails [periods_file 100 5 {lreplace $lines 9 9 [lrange [lindex $lines 9] 0 end-2]]}] 100 5
} -result {1 {FILE line 10: 10 fields, not 12}}

test sigma-6.7 {a missing file fails} -body {
    catch {::wobbit::sigma::read_periods /nonexistent/nokit.periods 100 5}
} -result 1

# PAIRED COMPARISON

test sigma-7.1 {the first-order period of a hand case} -body {
    # 300 + 0.1 x (2 - 1) - 0.2 x (4 + 0.5)
    ::wobbit::sigma::first_order 300.0 {0.1 -0.2} {{2 4} {-1 0.5}}
} -match near -result 299.2

test sigma-7.2 {the paired comparison of a hand case: mean, shift, the model's sigma and its residuals} -body {
    # model 300 + 0.1 n: 301, 299, 300; periods 301.5, 299, 300.25
    set samples {{301.5 {{10 0}}} {299.0 {{-10 0}}} {300.25 {{0 5}}}}
    set result [::wobbit::sigma::paired 300.0 $samples {1 {0.1 0.0}}]
    list [dict get $result mean] [dict get $result shift] [dict get $result routes 1 sigma] \
        {*}[dict get $result routes 1 residuals]
} -match near -result {300.25 0.25 1.0 0.5 0.0 0.25}

# STEP STUDY

test sigma-8.1 {the step study compares each run's change from nominal, not the periods} -body {
    set first {r0 {period 100.0e-12} n1 {period 101.0e-12} m1 {period 99.0e-12} m2 {period 102.0e-12}}
    set second {r0 {period 100.5e-12} n1 {period 101.5e-12} m1 {period 99.51e-12} m2 {period 102.5e-12}}
    lassign [::wobbit::sigma::step_study $first $second 2 1e-4] worst changes sigmas pass
    list [format %.4e $worst] [lmap change $changes {format %.3e $change}] $pass
} -result {9.9502e-05 {0.000e+00 -9.950e-05 0.000e+00} 1}

test sigma-8.6 {the step study passes just inside its resolution and fails just past it, on either sign of the change} -body {
    set first {r0 {period 100.0e-12} m1 {period 99.0e-12} m2 {period 102.0e-12}}
    lmap later {98.99e-12 99.01e-12 98.9898e-12 99.0102e-12} {
        lindex [::wobbit::sigma::step_study $first \
            [list r0 {period 100.0e-12} m1 [list period $later] m2 {period 102.0e-12}] 2 1.005e-4] 3
    }
} -result {1 1 0 0}

test sigma-8.2 {a session without its nominal run or with a run missing fails the step study} -body {
    list [catch {::wobbit::sigma::step_study {m1 {period 1e-10}} {r0 {period 1e-10} m1 {period 1e-10}} 1 1e-4}] \
        [catch {::wobbit::sigma::step_study {r0 {period 1e-10}} {r0 {period 1e-10} m1 {period 1e-10}} 1 1e-4}]
} -result {1 1}

# HISTORY

# Delay tables straight along the slew: cell_rise 0.4 and cell_fall 0.25 ns/ns
proc ::sigma_test::straight_delays {} {
    set slews {0.01 0.1}
    set loads {0.001 0.011}
    return [dict create \
        cell_rise [dict create index_1 $slews index_2 $loads \
            values [lmap slew $slews {lmap load $loads {expr {0.01 + 0.4 * $slew + 3.0 * $load}}}]] \
        cell_fall [dict create index_1 $slews index_2 $loads \
            values [lmap slew $slews {lmap load $loads {expr {0.02 + 0.25 * $slew + 2.0 * $load}}}]]]
}

test sigma-8.3 {slopes of history runs against a hand calculation, the transition changes through the slew slopes} -body {
    # dVtn: cell_rise +2 ps, cell_fall +1 ps, fall transition +2 ps x 0.4 -> 3.8 ps / 20 mV
    # dVtp: cell_rise -3 ps, rise transition -4 ps x 0.25, cell_fall +0.5 ps -> -3.5 ps / 20 mV
    set runs [dict create {0 0} {100e-12 50e-12 80e-12 40e-12} {20 0} {102e-12 50e-12 81e-12 42e-12} \
        {0 20} {97e-12 46e-12 80.5e-12 40e-12}]
    set ring {period 1e-9 rise_slew 0.05 fall_slew 0.03 rise_load 0.004 fall_load 0.003 stages 5}
    ::wobbit::sigma::run_slopes $runs [straight_delays] $ring 20
} -match near -result {0.19 -0.175}

test sigma-8.4 {history results are sorted by offset and edge, and a run of the wrong edge fails} -body {
    set short {}
    set settled {}
    foreach offset {0 1 2} {
        lappend short [dict create output rise delay 1$offset transition 2$offset] \
            [dict create output fall delay 3$offset transition 4$offset]
        lappend settled [dict create cell_rise 5$offset rise_transition 6$offset cell_fall 0 fall_transition 0] \
            [dict create cell_rise 0 rise_transition 0 cell_fall 7$offset fall_transition 8$offset]
    }
    lassign [::wobbit::sigma::history_runs 20 $short $settled] after before
    set swapped [lreplace $short 2 3 [lindex $short 3] [lindex $short 2]]
    list [dict get $after {20 0}] [dict get $before {0 20}] \
        [catch {::wobbit::sigma::history_runs 20 $swapped $settled} message] $message \
        [catch {::wobbit::sigma::history_runs 20 [lrange $short 0 end-1] $settled}]
} -result {{11 21 31 41} {52 62 72 82} 1 {history: the run after the dwell at (20 0) mV gives a fall output, not rise} 1}

test sigma-8.5 {the history points are the stage's two arcs at the ring's slews and loads, each at the three offsets} -body {
    lassign [kit] kit facts
    set ring {period 870e-12 rise_slew 0.1 fall_slew 0.04 rise_load 0.002 fall_load 0.0017 stages 5}
    lassign [::wobbit::sigma::history_points $facts $ring 20] short settled dwell
    list [lmap point $short {list [dict get $point edge] [dict get $point slew] [dict get $point load] [dict get $point offset]}] \
        [lmap point $settled {list [dict get $point slew] [dict get $point load] [dict get $point offset]}] \
        [expr {$dwell > 0 && $dwell < 435e-12}]
} -result {{{fall 0.04 0.002 {0 0}} {rise 0.1 0.0017 {0 0}} {fall 0.04 0.002 {20 0}} {rise 0.1 0.0017 {20 0}} {fall 0.04 0.002 {0 20}} {rise 0.1 0.0017 {0 20}}} {{0.04 0.002 {0 0}} {0.1 0.0017 {0 0}} {0.04 0.002 {20 0}} {0.1 0.0017 {20 0}} {0.04 0.002 {0 20}} {0.1 0.0017 {0 20}}} 1}

# COMMAND

test sigma-9.1 {--stages takes an odd count of at least 3} -body {
    lmap count {3 5 13} {dict get [::wobbit::sigma::options [list --stages $count]] count}
} -result {3 5 13}

test sigma-9.2 {--stages 1, 2, 4 or a count that is not a number is refused} -body {
    lmap count {1 2 4 three} {catch {::wobbit::sigma::options [list --stages $count]}}
} -result {1 1 1 1}

test sigma-9.3 {--sigma takes a spread above 0 and --rings a list of the rings} -body {
    set chosen [::wobbit::sigma::options {--sigma 10 --rings nor3_1,inv_1}]
    list [dict get $chosen sigma] [dict get $chosen rings] [dict get [::wobbit::sigma::options {--rings all}] rings] \
        [dict get [::wobbit::sigma::options {--rings none}] rings] [dict get [::wobbit::sigma::options {}] rings]
} -result {10.0 {inv_1 nor3_1} {inv_1 nand2_2 nor3_1 a21oi_2 xnor2_1 clkinv_8} {} {nand2_2 nor3_1}}

test sigma-9.4 {a spread of 0, an unknown ring, an unknown option or a missing value is refused} -body {
    lmap arguments {{--sigma 0} {--rings nand9_9} {--seed 3} {--stages}} {catch {::wobbit::sigma::options $arguments}}
} -result {1 1 1 1}

test sigma-9.5 {only five stages at 20 mV on the written library judge the rows} -body {
    lmap arguments {{} {--stages 13} {--sigma 10} {--library /tmp/other.lib}} {
        ::wobbit::sigma::judges_rows [::wobbit::sigma::options $arguments]
    }
} -result {1 0 0 0}

# DECK

test sigma-10.1 {a sample moves each stage by its own draws and the one-stage runs move stage 1 alone} -body {
    lassign [kit] kit facts
    set cell_interface [::wobbit::char::interface $kit sky130_fd_sc_hd__inv_1]
    set plan [::wobbit::sigma::plan_for 264e-12]
    lassign [::wobbit::sigma::session $facts $cell_interface sigma_test $plan 3 20.0 {{{1.5 -2.25} {0 0} {-3 4}}}] job description
    set deck [dict get $job deck]
    set found {}
    foreach line [split $deck \n] {
        if {[regexp {^alter @m\.xs(\d)\.(\S+)\.m\S+\[delvto\] = base_\S+ ([-+]) (\S+)$} $line -> stage device sign shift]} {
            lappend found $stage$sign$shift
        }
    }
    list [lmap run [dict get $description runs] {dict get $run tag}] $found
} -result {{r0 n1 p1 m1} {1+0.02 1+0 1+0 1+0.02 1+0.0015 1-0.00225 2+0 2+0 3-0.003 3+0.004}}

test sigma-10.2 {a sample with draws for another count of stages is refused} -body {
    lassign [kit] kit facts
    set cell_interface [::wobbit::char::interface $kit sky130_fd_sc_hd__inv_1]
    catch {::wobbit::sigma::session $facts $cell_interface sigma_test [::wobbit::sigma::plan_for 264e-12] 3 20.0 {{{1 1} {2 2}}}} message
    set message
} -result {sample 1 draws 2 stages for a ring of 3}

test sigma-10.3 {a clean run of the session reads back every sample's draws and gives its period} -body {
    lassign [kit] kit facts
    set cell_interface [::wobbit::char::interface $kit sky130_fd_sc_hd__inv_1]
    lassign [::wobbit::sigma::session $facts $cell_interface sigma_test [::wobbit::sigma::plan_for 264e-12] 3 20.0 \
        {{{1.5 -2.25} {0 0} {-3 4}}}] job description
    set values [dict create]
    foreach run [dict get $description runs] {
        set tag [dict get $run tag]
        dict for {vector intended} [dict get $run intended] {
            lassign $intended base shift
            dict set values $base -0.01
            dict set values $vector [expr {-0.01 + $shift}]
        }
        dict set values ${tag}_rises 8
        dict set values ${tag}_cross3 1e-9
        for {set crossing 4} {$crossing <= 7} {incr crossing} {
            dict set values ${tag}_after$crossing [expr {($crossing - 3) * 264e-12}]
        }
    }
    set good [dict get [::wobbit::rings::results $description $values] m1 period]
    dict set values m1_s3_x0 [expr {-0.01 - 0.003 + 2e-6}]
    list [format %.4g $good] [catch {::wobbit::rings::results $description $values} message] $message
} -match glob -result {2.64e-10 1 {sigma_test sample 1: delvto m1_s3_x0 reads back as -0.012998* V, not -0.013* V}}

}

namespace delete ::sigma_test
