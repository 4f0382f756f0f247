package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::chain
package require wobbit::build

namespace eval ::chain_test {
    variable cases [file join $::wobbit_root tests cases chain]
    variable kit ""
}

proc ::chain_test::kit {} {
    variable kit
    if {$kit eq ""} {
        set kit [lindex [::wobbit::build::kit tt_025C_1v80] 0]
    }
    return $kit
}

proc ::chain_test::netlist {path} {
    return [::wobbit::chain::read_netlist $path [kit]]
}

# What the reader says of each case NAME.v, with the cases folder as CASES
proc ::chain_test::refused {names} {
    variable cases
    lmap name $names {
        if {![catch {netlist [file join $cases $name.v]} message]} {
            set message "read"
        }
        string map [list $cases CASES] $message
    }
}

proc ::chain_test::brief {stages} {
    lmap stage $stages {
        list [dict get $stage instance] [dict get $stage cell] [dict get $stage pin] [dict get $stage ties] \
            [dict get $stage input] [dict get $stage output] [dict get $stage sense]
    }
}

namespace eval ::chain_test {

# NETLIST

test chain-1.1 {a chain written out of order is returned from input to output} -body {
    set chain [netlist [file join $cases good.v]]
    list [dict get $chain module] [dict get $chain input] [dict get $chain output] \
        [brief [dict get $chain stages]] [dict get $chain sides]
} -result {small a z {{s1 sky130_fd_sc_hd__inv_1 A {} a x negative_unate} {s2 sky130_fd_sc_hd__nand2_2 A {B 1} x y negative_unate} {s3 sky130_fd_sc_hd__nor3_1 A {B 0 C 0} y z negative_unate}} {}}

test chain-1.2 {the six stages of sta/chain.v with their driven pins and ties, and no side load} -body {
    set chain [netlist [file join $::wobbit_root sta chain.v]]
    list [dict get $chain module] [lmap stage [dict get $chain stages] {
        list [dict get $stage instance] [dict get $stage pin] [dict get $stage ties] [dict get $stage output] \
            [dict get $stage output_pin] [dict get $stage line]
    }] [dict get $chain sides]
} -result {chain {{u1 A {} n1 Y 8} {u2 A {B 1} n2 Y 9} {u3 A {B 0 C 0} n3 Y 10} {u4 A1 {A2 1 B1 0} n4 Y 11} {u5 A {B 0} n5 Y 12} {u6 A {} out Y 13}} {}}

test chain-1.3 {a garbled line, a pin connected twice, a stray instance or a fork of two going on fails with its line} -body {
    refused {garbled twice astray forked}
} -result {{CASES/garbled.v line 8: '.Y(z' is not a connection .PIN(NET)} {CASES/twice.v line 8: pin A of s2 is connected twice} {CASES/astray.v line 9: s3 does not continue the chain} {CASES/forked.v line 9: s3 takes x, which s2 takes already}}

test chain-1.4 {a missing netlist fails} -body {
    refused missing
} -result {{chain netlist CASES/missing.v is missing}}

test chain-1.5 {a cell outside the kit, a kit cell of two outputs, a pin without a net or a pin the cell lacks fails with its line} -body {
    refused {unknown tiecell open stranger}
} -result {{CASES/unknown.v line 8: s2 is a sky130_fd_sc_hd__inv_3, which is no cell of the kit's netlist} {CASES/tiecell.v line 9: s3 is a sky130_fd_sc_hd__conb_1, which cannot be a stage: cell sky130_fd_sc_hd__conb_1 has 2 outputs, and only single-output cells are characterised} {CASES/open.v line 8: pin B of s2 has no net} {CASES/stranger.v line 8: pin C of s2 is no signal pin of sky130_fd_sc_hd__nand2_2}}

test chain-1.6 {a net driven twice, a driven input port, a loop or an output on a constant fails with its line} -body {
    refused {doubled backdrive loop constant}
} -result {{CASES/doubled.v line 9: s3 drives x, which s1 drives already} {CASES/backdrive.v line 9: s3 drives a, which is the input port} {CASES/loop.v line 9: s3 drives x, which s1 drives already} {CASES/constant.v line 8: s2 has its output Y on the constant 1'b0}}

test chain-1.7 {a side load whose output goes nowhere is read apart from the main path} -body {
    set chain [netlist [file join $cases side.v]]
    list [brief [dict get $chain stages]] [brief [dict get $chain sides]] [dict get [lindex [dict get $chain sides] 0] line]
} -result {{{s1 sky130_fd_sc_hd__inv_1 A {} a x negative_unate} {s2 sky130_fd_sc_hd__xnor2_1 A {B 1} x y positive_unate} {s3 sky130_fd_sc_hd__inv_1 A {} y z negative_unate}} {{s4 sky130_fd_sc_hd__nor3_1 B {A 0 C 0} x v negative_unate}} 9}

test chain-1.8 {a side load whose ties hold its output still, or a chain that ends before the output, fails} -body {
    refused {stuck ended}
} -result {{CASES/stuck.v line 9: s4 holds its output still at its ties, so A has no arc} {CASES/ended.v line 8: s2 drives y, which no instance takes}}

test chain-1.9 {sta/chain_b.v runs through other pins, follows at u2 and hangs u7 on n2} -body {
    set chain [netlist [file join $::wobbit_root sta chain_b.v]]
    list [dict get $chain module] [brief [dict get $chain stages]] [brief [dict get $chain sides]]
} -result {chain_b {{u1 sky130_fd_sc_hd__inv_1 A {} in n1 negative_unate} {u2 sky130_fd_sc_hd__xnor2_1 A {B 1} n1 n2 positive_unate} {u3 sky130_fd_sc_hd__nor3_1 C {A 0 B 0} n2 n3 negative_unate} {u4 sky130_fd_sc_hd__nand2_2 B {A 1} n3 n4 negative_unate} {u5 sky130_fd_sc_hd__clkinv_8 A {} n4 n5 negative_unate} {u6 sky130_fd_sc_hd__a21oi_2 A2 {A1 1 B1 0} n5 out negative_unate}} {{u7 sky130_fd_sc_hd__nand2_2 A {B 1} n2 n7 negative_unate}}}

test chain-1.10 {sta/chain_c.v takes a21oi_2 B1 through its three side states} -body {
    set chain [netlist [file join $::wobbit_root sta chain_c.v]]
    list [dict get $chain module] [brief [dict get $chain stages]] [brief [dict get $chain sides]]
} -result {chain_c {{u1 sky130_fd_sc_hd__nand2_2 A {B 1} in n1 negative_unate} {u2 sky130_fd_sc_hd__a21oi_2 B1 {A1 0 A2 0} n1 n2 negative_unate} {u3 sky130_fd_sc_hd__a21oi_2 B1 {A1 1 A2 0} n2 n3 negative_unate} {u4 sky130_fd_sc_hd__a21oi_2 B1 {A1 0 A2 1} n3 n4 negative_unate} {u5 sky130_fd_sc_hd__inv_1 A {} n4 out negative_unate}} {}}

# SENSES

test chain-2.1 {senses come from the functions at the ties, and xnor2_1 with B at 1 follows} -body {
    lmap path [list [file join $::wobbit_root sta chain.v] [file join $cases following.v]] {
        lmap stage [dict get [netlist $path] stages] {dict get $stage sense}
    }
} -result {{negative_unate negative_unate negative_unate negative_unate negative_unate negative_unate} {negative_unate positive_unate negative_unate}}

test chain-2.2 {ties that hold the output still, or an input left open, fail} -body {
    set nand [::wobbit::char::interface [kit] sky130_fd_sc_hd__nand2_2]
    lmap ties {{B 0} {}} {
        catch {::wobbit::chain::sense $nand [dict create instance u2 pin A ties $ties output_pin Y]} message
        set message
    }
} -result {{u2 holds its output still at its ties, so A has no arc} {u2 leaves input B of sky130_fd_sc_hd__nand2_2 open}}

test chain-2.3 {an output edge turns on a negative arc only, and an unknown sense fails} -body {
    list [::wobbit::chain::output_edge positive_unate rise] [::wobbit::chain::output_edge positive_unate fall] \
        [::wobbit::chain::output_edge negative_unate rise] [::wobbit::chain::output_edge negative_unate fall] \
        [catch {::wobbit::chain::output_edge non_unate rise} message] $message
} -result {rise fall fall rise 1 {sense 'non_unate' is neither positive_unate nor negative_unate}}

}
