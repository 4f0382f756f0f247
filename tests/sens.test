package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::sens
package require sha256

namespace eval ::sens_test {
    variable kit [::wobbit::liberty::read [::wobbit::header::kit_library tt_025C_1v80]]
    variable facts [::wobbit::header::facts $kit]
    variable inv [::wobbit::char::interface $kit sky130_fd_sc_hd__inv_1]
    variable build [file join $::wobbit_root build tests sens]
    variable slew 0.0531329
    variable load 0.00328018
    variable max_load 0.141173

    # SHA-256 of characterisation decks without offsets, with $PDK_ROOT
    # written as PDK_ROOT, on the grid below. They were recorded again when
    # the pin capacitance left the grid sessions for sessions of its own and
    # the charge measurements left every point, and again when the decks
    # began to include the files of the model section in place of the .lib
    # card (with the card put back, those decks gave the earlier hashes).
    # They were recorded again when every input edge of a point moved into a
    # transient of its own from its DC state, with the step set by the edge,
    # reltol 1e-6 and every wave ending past the stop time.
    variable grid {slew {0.01 0.0531329 1.5} load {0.0005 0.00328018 0.141173}}
    variable deck_hashes {
        sky130_fd_sc_hd__inv_1 74b0fd36e77f709e42a6e81f2077d726510c5db3d67d7d9c37c76301ee161cd8
        sky130_fd_sc_hd__a21oi_2 4f35baecca3b569aaa438beace2a664a3f4e200439302a4d494dd65aaf2d68ed
    }
}

# One inv_1 point at the offset given, as the offset sessions render it
proc ::sens_test::point {tag offset} {
    variable facts
    variable inv
    variable slew
    variable load
    variable max_load
    set point [dict create tag $tag state [lindex [dict get $inv states] 0] slew $slew load $load offset $offset]
    return [::wobbit::char::point_text $facts $inv $point [expr {$max_load * 1e-12}]]
}

# What ngspice prints for POINT when every alter took: read-backs, settled
# levels and plausible measurements
proc ::sens_test::values {point} {
    variable facts
    set tag [dict get $point tag]
    set expected [dict get $point expected]
    set vdd [dict get $facts voltage]
    set values [dict create base_x0 0 base_x1 -0.014]
    foreach input {rise fall} start [list $vdd 0.0] delay {3e-11 5e-11} slew {2e-11 4e-11} {
        set edge [dict get $expected edges $input]
        set edge_tag [dict get $edge tag]
        dict set values ${edge_tag}_cload [dict get $expected load]
        dict for {source wave} [dict get $edge waves] {
            dict set values ${edge_tag}_$source $wave
        }
        dict set values ${edge_tag}_start $start
        dict set values ${edge_tag}_end [expr {$vdd - $start}]
        dict set values ${edge_tag}_delay $delay
        dict set values ${edge_tag}_slew $slew
    }
    dict for {instance shift} [dict get $expected delvto] {
        dict set values ${tag}_$instance [expr {[dict get $values base_$instance] + $shift}]
    }
    return $values
}

# Results of a made-up cell at one sub-grid point: each quantity follows a
# quadratic of its own from 20 ps, at every offset of the sessions
proc ::sens_test::runs {} {
    set runs [dict create]
    foreach offset [::wobbit::sens::offsets] {
        lassign $offset n p
        set result [dict create]
        foreach quantity {cell_rise cell_fall rise_transition fall_transition} scale {1.0 -1.5 0.5 2.0} {
            set change [expr {$scale * (0.3 * $n - 0.2 * $p + 0.001 * $n * $n + 0.002 * $p * $p - 0.0005 * $n * $p)}]
            dict set result $quantity [expr {(20.0 + $change) * 1e-12}]
        }
        dict set runs $offset $result
    }
    return $runs
}

# Fits a one-point sub-grid of a one-state cell from RUNS
proc ::sens_test::analyse {runs} {
    variable facts
    set cell [dict create name wobbit_made_up states {{pin A side {B 1} sense negative_unate}}]
    set subgrid {slew 0.1 load 0.01}
    set points {}
    set results {}
    dict for {offset result} $runs {
        lappend points [dict create state 0 slew 0.1 load 0.01 offset $offset]
        lappend results $result
    }
    return [::wobbit::sens::analyse $facts $cell $subgrid $points $results]
}

# The deck text with the lines that only offset points have taken out
proc ::sens_test::without_offsets {text} {
    set kept {}
    set skipping 0
    foreach line [split $text \n] {
        if {$line eq "* delvto of the kit"} {
            set skipping 1
            continue
        }
        if {$skipping && [regexp {^(let|echo readback) base_} $line]} {
            continue
        }
        set skipping 0
        if {[regexp {^unlet p\d+_x\d+$|^alter @m\.xdut\.|^(let|echo readback) p\d+_x\d+ } $line]} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

namespace eval ::sens_test {

# DELVTO ALTERS AND READ-BACKS

test sens-1.1 {an offset point adds to the kit's delvto of the NMOS and the PMOS, reads both back and drops the vectors} -body {
    lassign [point p7 {30 -60}] text point
    list [lsearch -all -inline -regexp [split $text \n] {x[01]}] [dict get $point expected delvto]
} -result {{{alter @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto] = base_x0 + 0.03} {let p7_x0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]} {echo readback p7_x0 $&p7_x0} {unlet p7_x0} {alter @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto] = base_x1 - 0.06} {let p7_x1 = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]} {echo readback p7_x1 $&p7_x1} {unlet p7_x1}} {x0 0.03 x1 -0.06}}

test sens-1.2 {a session reads the kit's delvto of every device once, before the first point} -body {
    set points [list [dict create state 0 slew $slew load $load offset {0 0}] [dict create state 0 slew $slew load $load offset {30 0}]]
    lassign [::wobbit::char::prepare $facts $inv $points $max_load senscheck] jobs
    set lines [split [dict get [lindex $jobs 0] deck] \n]
    set first [lsearch -exact $lines "* delvto of the kit"]
    list [lrange $lines $first $first+4] [expr {$first < [lsearch -glob $lines {alter @m.*}]}] \
        [llength [lsearch -all -glob $lines {let base_*}]] [dict get [lindex $jobs 0] name]
} -result {{{* delvto of the kit} {let base_x0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]} {echo readback base_x0 $&base_x0} {let base_x1 = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]} {echo readback base_x1 $&base_x1}} 1 2 inv_1_tt_025C_1v80_senscheck_00}

test sens-1.3 {a delvto read-back that differs from the value written fails the point} -body {
    lassign [point p7 {30 -60}] text point
    set good [values $point]
    set outcomes {}
    foreach {name value} {p7_x1 -0.014 p7_x0 0.0301 p7_x1 -0.0740001} {
        catch {::wobbit::char::point_result $facts [dict replace $good $name $value] $point} message
        lappend outcomes $message
    }
    catch {::wobbit::char::point_result $facts [dict remove $good base_x1] $point} message
    list [dict get [::wobbit::char::point_result $facts $good $point] cell_fall] {*}$outcomes $message
} -result {3e-11 {p7: delvto of x1 reads back as '-0.014', not -0.06 V on the kit's '-0.014'} {p7: delvto of x0 reads back as '0.0301', not 0.03 V on the kit's '0'} {p7: delvto of x1 reads back as '-0.0740001', not -0.06 V on the kit's '-0.014'} {no read-back of base_x1}}

test sens-1.4 {a cell whose netlist has an instance that is no MOSFET of the kit fails} -setup {
    set netlist [file join $build odd.spice]
    file mkdir $build
    set channel [open $netlist w]
    puts $channel ".subckt wobbit_odd A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX1 VPWR A Y VPB sky130_fd_pr__res_generic_po w=1 l=2\n.ends"
    close $channel
} -body {
    list [catch {::wobbit::char::devices $netlist wobbit_odd} message] $message \
        [::wobbit::char::devices [::wobbit::char::kit_netlist] sky130_fd_sc_hd__inv_1]
} -cleanup {
    file delete $netlist
} -result {1 {cell wobbit_odd instance X1 is a sky130_fd_pr__res_generic_po, which is no MOSFET of the kit} {{x0 sky130_fd_pr__nfet_01v8 n} {x1 sky130_fd_pr__pfet_01v8_hvt p}}}

# DIRECTION IN NGSPICE

test sens-2.1 {+30 mV on dVtp shortens cell_rise and +30 mV on dVtn lengthens cell_fall of inv_1, and a changed read-back of the run fails} -body {
    set points {}
    foreach offset {{0 0} {0 30} {30 0}} {
        lappend points [dict create state 0 slew $slew load $load offset $offset]
    }
    lassign [::wobbit::char::prepare $facts $inv $points $max_load senstest] jobs reading
    set outputs [::wobbit::spice::run_jobs $jobs $build 1]
    lassign [dict get $reading tagged] name checked
    set values [dict get $outputs $name]
    lassign [lmap point $checked {::wobbit::char::point_result $facts $values $point}] nominal pmos nmos
    set ps {x {format %.2f [expr {$x * 1e12}]}}
    puts "inv_1 at $slew ns and $load pF: cell_rise [apply $ps [dict get $nominal cell_rise]] ps at (0, 0) and\
        [apply $ps [dict get $pmos cell_rise]] ps at (0, +30) mV; cell_fall [apply $ps [dict get $nominal cell_fall]] ps\
        at (0, 0) and [apply $ps [dict get $nmos cell_fall]] ps at (+30, 0) mV"
    set stale [dict replace $values p1_x1 [dict get $values base_x1]]
    list [expr {[dict get $pmos cell_rise] < [dict get $nominal cell_rise]}] \
        [expr {[dict get $nmos cell_fall] > [dict get $nominal cell_fall]}] \
        [dict get $values p1_x1] [dict get $values p2_x0] \
        [catch {::wobbit::char::point_result $facts $stale [lindex $checked 1]}]
} -result {1 1 0.016 0.03 1}

# FITS

test sens-3.1 {the fit recovers the quadratic of every quantity at a sub-grid point, and the check offsets agree} -body {
    set entries [analyse [runs]]
    list [llength $entries] [lmap entry $entries {
        lmap coefficient [dict get $entry coefficients] {format %.5f $coefficient}
    }] [lmap entry $entries {
        expr {[tcl::mathfunc::max {*}[lmap check [dict get $entry checks] {dict get $check ratio}]] < 1e-9}
    }]
} -result {4 {{0.30000 -0.20000 0.00100 0.00200 -0.00050} {-0.45000 0.30000 -0.00150 -0.00300 0.00075} {0.15000 -0.10000 0.00050 0.00100 -0.00025} {0.60000 -0.40000 0.00200 0.00400 -0.00100}} {1 1 1 1}}

test sens-3.2 {a sub-grid point whose offset run is missing fails, for a fit offset, a check offset and the nominal} -body {
    lmap offset {{0 -60} {25 -50} {0 0}} {
        catch {analyse [dict remove [runs] $offset]} message
        set message
    }
} -result {{wobbit_made_up A (negative_unate) with B=1 at 0.1 ns and 0.01 pF, cell_rise: fit: no run at offset (0 -60) mV} {wobbit_made_up A (negative_unate) with B=1 at 0.1 ns and 0.01 pF, cell_rise: no run at check offset (25 -50) mV} {wobbit_made_up A (negative_unate) with B=1 at 0.1 ns and 0.01 pF, cell_rise: no run at offset (0 0) mV}}

test sens-3.3 {a measurement that is not a number fails the point, the fit and the check} -body {
    lassign [point p7 {30 0}] text point
    catch {::wobbit::char::point_result $facts [dict replace [values $point] p7f_delay 5e-1l] $point} garbled
    set outcomes [list $garbled]
    foreach offset {{30 0} {-45 20}} {
        set runs [runs]
        catch {analyse [dict replace $runs $offset [dict replace [dict get $runs $offset] cell_fall 2.1e-1l]]} message
        lappend outcomes $message
    }
    set log "p7_delay1 = 3.1e-11 targ= 1e-10 trig= 7e-11\np7_delay2 = 5.O2e-11 targ= 1e-10 trig= 5e-11\n"
    lappend outcomes [dict keys [::wobbit::spice::log_values $log]]
} -result {{p7: cell_rise is not a number} {wobbit_made_up A (negative_unate) with B=1 at 0.1 ns and 0.01 pF, cell_fall: fit: the change at (30 0) mV is '2.1e-1l', not a number} {wobbit_made_up A (negative_unate) with B=1 at 0.1 ns and 0.01 pF, cell_fall: cell_fall at check offset (-45 20) mV is '2.1e-1l', not a number} p7_delay1}

# CHARACTERISATION DECKS

test sens-4.1 {characterisation decks without offsets are byte-identical to the recorded ones} -body {
    set differing {}
    dict for {cell hash} $deck_hashes {
        set cell_interface [::wobbit::char::interface $kit $cell]
        lassign [::wobbit::char::prepare $facts $cell_interface [::wobbit::char::grid_points $cell_interface $grid] \
            [lindex [dict get $grid load] end] grid] jobs
        set text [string map [list $::env(PDK_ROOT) PDK_ROOT] [dict get [lindex $jobs 0] deck]]
        if {[::sha2::sha256 -hex $text] ne $hash} {
            lappend differing $cell
        }
    }
    set differing
} -result {}

test sens-4.2 {an offset point renders the deck of the same point without one, plus its delvto and unlet lines only} -body {
    set cell_interface [::wobbit::char::interface $kit sky130_fd_sc_hd__a21oi_2]
    set plain [::wobbit::char::grid_points $cell_interface $grid]
    set shifted [lmap point $plain {dict replace $point offset {-45 20}}]
    lassign [::wobbit::char::prepare $facts $cell_interface $plain [lindex [dict get $grid load] end] grid] plain_jobs
    lassign [::wobbit::char::prepare $facts $cell_interface $shifted [lindex [dict get $grid load] end] grid] shifted_jobs
    set plain_text [dict get [lindex $plain_jobs 0] deck]
    set shifted_text [dict get [lindex $shifted_jobs 0] deck]
    list [expr {$plain_text eq $shifted_text}] [expr {[without_offsets $shifted_text] eq $plain_text}] \
        [llength [regexp -all -inline -line {^alter @m\.} $shifted_text]]
} -result {0 1 540}

# SUB-GRID

test sens-5.1 {the sub-grid of inv_1 is base points 1, 3, 5 and 7 of each axis of its committed grid} -body {
    set committed [::wobbit::grid::read [::wobbit::grid::path $::wobbit_root tt_025C_1v80 sky130_fd_sc_hd__inv_1]]
    set subgrid [::wobbit::sens::subgrid $facts $committed]
    set points [::wobbit::sens::points $facts $inv $subgrid [lindex [dict get $committed load] end]]
    list $subgrid [llength $points] [lsort -unique [lmap point $points {dict get $point offset}]]
} -result {{slew {0.01 0.0531329 0.282311 1.5} load {0.0005 0.00328015 0.0215187 0.141169}} 192 {{-30 0} {-45 20} {-60 0} {0 -30} {0 -60} {0 0} {0 30} {0 60} {25 -50} {30 0} {60 0} {60 60}}}

test sens-5.2 {a committed grid that lacks a base point fails} -body {
    set committed [::wobbit::grid::read [::wobbit::grid::path $::wobbit_root tt_025C_1v80 sky130_fd_sc_hd__inv_1]]
    set slews [dict get $committed slew]
    set loads [dict get $committed load]
    lmap grid [list [dict replace $committed slew [lsearch -all -inline -not -exact $slews 0.282311]] \
        [dict replace $committed load [lsearch -all -inline -not -exact $loads 0.00328015]]] {
        catch {::wobbit::sens::subgrid $facts $grid} message
        set message
    }
} -result {{base slew point 5 (0.282311) is not a point of the committed grid} {base load point 3 (0.00328015) is not a point of the committed grid}}

test sens-5.3 {every cell's committed sensitivity grid holds points of its grid, the corners among them} -body {
    set result {}
    foreach cell [::wobbit::build::gridded_cells tt_025C_1v80] {
        set grid [::wobbit::grid::read [::wobbit::grid::path $::wobbit_root tt_025C_1v80 $cell]]
        set chosen [::wobbit::sens::sensitivity_grid $grid \
            [::wobbit::sens::sensitivity_grid_path $::wobbit_root tt_025C_1v80 $cell]]
        foreach axis {slew load} {
            lappend result [expr {[lindex [dict get $chosen $axis] 0] eq [lindex [dict get $grid $axis] 0]
                && [lindex [dict get $chosen $axis] end] eq [lindex [dict get $grid $axis] end]
                && [llength [dict get $chosen $axis]] >= 4}]
        }
    }
    lsort -unique $result
} -result 1

test sens-5.4 {a sensitivity grid with a point off the grid, without a corner, or missing, fails} -body {
    set grid {slew {0.01 0.1 1.5} load {0.0005 0.005 0.14}}
    set path [file join $build subgrid.txt]
    file mkdir $build
    set result {}
    foreach text {
        "slew {0.01 0.2 1.5}\nload {0.0005 0.14}\n"
        "slew {0.01 0.1}\nload {0.0005 0.14}\n"
        "slew {0.01 1.5}\nload {0.005 0.14}\n"
        "slew {0.01 1.5}\n"
    } {
        ::wobbit::spice::write_text $path $text
        catch {::wobbit::sens::sensitivity_grid $grid $path} message
        lappend result [string map [list $path FILE] $message]
    }
    file delete $path
    catch {::wobbit::sens::sensitivity_grid $grid $path} message
    lappend result [string map [list $path FILE] $message]
} -result {{FILE: slew point 0.2 is not a point of the committed grid} {FILE: the slew points do not hold the first and last of the committed grid} {FILE: the load points do not hold the first and last of the committed grid} {FILE: no load index} {grid file FILE is missing}}

# SENSITIVITY FILE

test sens-6.1 {the file holds one line per arc-state, point and quantity in the columns the ring models read} -body {
    set entries [analyse [runs]]
    set states {{pin A side {} sense negative_unate} {pin B side {A 1} sense positive_unate} {pin B1 side {A1 0 A2 1} sense negative_unate}}
    set lines [::wobbit::sens::file_lines [lmap entry [lrange $entries 0 2] state $states {
        dict merge $entry [dict create pin [dict get $state pin] sense [dict get $state sense] \
            side [::wobbit::sens::side_text [dict get $state side]]]
    }]]
    list [string match "# Written by 'bin/wobbit sens'*" [lindex $lines 0]] {*}[lrange $lines 1 end]
} -result {1 {wobbit_made_up A negative_unate - cell_rise 0.1 0.01 0.3 -0.2 0.001 0.002 -0.0005} {wobbit_made_up B positive_unate A=1 cell_fall 0.1 0.01 -0.45 0.3 -0.0015 -0.003 0.00075} {wobbit_made_up B1 negative_unate A1=0,A2=1 rise_transition 0.1 0.01 0.15 -0.1 0.0005 0.001 -0.00025}}

}
