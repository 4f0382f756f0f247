package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::liberty

namespace eval ::liberty_test {
    variable cases [file join $::wobbit_root tests cases liberty]
    variable kit_file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__tt_025C_1v80.lib]
    namespace import ::wobbit::liberty::*
}

# Error code and the "source:line" prefix of a failed read
proc ::liberty_test::read_error {file} {
    variable cases
    set path [file join $cases $file]
    if {![catch {::wobbit::liberty::read $path} message options]} {
        return "read succeeded"
    }
    set prefix [string length $path]
    if {[string range $message 0 $prefix-1] ne $path} {
        return "message does not start with the path: $message"
    }
    regexp {^:(\d+): } [string range $message $prefix end] -> line
    return [list [dict get $options -errorcode] [expr {[info exists line] ? $line : "no line"}]]
}

proc ::liberty_test::parse_error {text} {
    if {![catch {::wobbit::liberty::parse $text inline} message options]} {
        return "parse succeeded"
    }
    return [list [dict get $options -errorcode] $message]
}

# Written text with each backslash-newline shown as "\$", which a braced
# expected result cannot hold.
proc ::liberty_test::visible {text} {
    return [string map [list \\\n \\\$\n] $text]
}

proc ::liberty_test::small {} {
    variable cases
    return [::wobbit::liberty::read [file join $cases small.lib]]
}

proc ::liberty_test::table_of {library cell pin related type} {
    set pin [child [child $library cell $cell] pin $pin]
    foreach timing [children $pin timing] {
        if {[attribute $timing related_pin] eq $related} {
            return [table [lindex [children $timing $type] 0] $library]
        }
    }
    error "no timing arc from $related"
}

namespace eval ::liberty_test {

# ROUND TRIP

test liberty-1.1 {small library survives parse, write and parse unchanged} -body {
    set library [::liberty_test::small]
    string equal $library [::wobbit::liberty::parse [::wobbit::liberty::write $library]]
} -result 1

test liberty-1.2 {writing a written library gives the same text} -body {
    set text [::wobbit::liberty::write [::liberty_test::small]]
    string equal $text [::wobbit::liberty::write [::wobbit::liberty::parse $text]]
} -result 1

test liberty-1.3 {top group holds type, args and body only} -body {
    set library [::liberty_test::small]
    list [dict keys $library] [dict get $library type] [dict get $library args]
} -result {{type args body} library {{wobbit_small_tt 1}}}

test liberty-1.4 {statements keep their kind, order and quoting} -body {
    lrange [dict get [::liberty_test::small] body] 0 2
} -result {{kind complex name define args {{sim_opt 0} {timing 0} {string 0}}} {kind complex name technology args {{cmos 1}}} {kind simple name delay_model value table_lookup quoted 1}}

test liberty-1.5 {numbers stay as read} -body {
    set library [::liberty_test::small]
    list [attribute $library nom_voltage] [attribute $library slew_upper_threshold_pct_rise] \
        [complex_args $library capacitive_load_unit]
} -result {1.8000000000 80.00000000 {1 pf}}

test liberty-1.6 {attribute without semicolon and continued value} -body {
    set library [::liberty_test::small]
    set buffer [child $library cell wobbit_buf]
    list [attribute $library default_wire_load_mode] \
        [lsearch -inline [dict get $library body] {kind simple name default_wire_load_mode *}] \
        [attribute [child $buffer pin X] function]
} -result {top {kind simple name default_wire_load_mode value top quoted 0} A}

test liberty-1.7 {comments leave no trace} -body {
    set library [::liberty_test::small]
    set text [::wobbit::liberty::write $library]
    list [string first /* $text] [string first // $text] \
        [llength [dict get [child [child $library cell wobbit_inv] pin Y] body]]
} -result {-1 -1 3}

test liberty-1.8 {written layout} -body {
    set library [::liberty_test::small]
    set lines [split [::wobbit::liberty::write $library] \n]
    set picked {}
    foreach pattern {{    capacitive_load_unit*} {    default_wire_load_mode*} {    voltage_map*}} {
        lappend picked [lsearch -inline $lines $pattern]
    }
    set timing [child [child [child $library cell wobbit_inv] pin Y] timing ""]
    lappend picked [::liberty_test::visible [::wobbit::liberty::write [child $timing cell_fall del_1_3_2]]]
    lappend picked [string equal [lindex $lines 0] "library (\"wobbit_small_tt\") \{"] \
        [string equal [lrange $lines end-1 end] [list "\}" ""]]
    join $picked \n
} -result {    capacitive_load_unit (1, "pf") ;
    default_wire_load_mode : top ;
    voltage_map ("VPWR", 1.8) ;
cell_fall ("del_1_3_2") {
    index_1 ("0.01, 0.1, 1.5") ;
    index_2 ("0.0005, 0.18") ;
    values ("0.014, 0.58", \$
        "0.031, 0.62", \$
        "0.036, 1.15") ;
}

1
1}

# OTHER SYNTAX

test liberty-2.1 {one-line library with optional semicolons} -body {
    ::wobbit::liberty::parse {library(x){a:1 b : "two";c(3,"4") g(){};}}
} -result {type library args {{x 0}} body {{kind simple name a value 1 quoted 0} {kind simple name b value two quoted 1} {kind complex name c args {{3 0} {4 1}}} {kind group type g args {} body {}}}}

test liberty-2.2 {strings keep comment markers, braces and colons} -body {
    set library [::wobbit::liberty::parse {library (x) {
        note : "a // b /* c */ {d} e:f;" ; // trailing
        /* a "quoted" word inside a comment */
        more (/* inside */ "p", q) ;
    }}]
    list [attribute $library note] [complex_args $library more]
} -result {{a // b /* c */ {d} e:f;} {p q}}

test liberty-2.3 {unquoted expression value} -body {
    set library [::wobbit::liberty::parse "library (x) {\n vil : 0.3 * VDD ;\n vih : -0.5\n}"]
    list [attribute $library vil] [attribute $library vih]
} -result {{0.3 * VDD} -0.5}

test liberty-2.4 {continuation inside a quoted values row} -body {
    set library [::wobbit::liberty::parse "library (x) {\n lu_table_template (s) { variable_1 : time ; }\n t (s) {\n index_1 (\"1, 2, 3\") ;\n values (\"4, 5, \\\n 6\") ;\n }\n}"]
    set group [child $library t s]
    list [table $group] \
        [string equal $library [::wobbit::liberty::parse [::wobbit::liberty::write $library]]]
} -result {{index_1 {1.0 2.0 3.0} index_2 {} values {{4.0 5.0 6.0}}} 1}

test liberty-2.5 {CRLF line ends} -body {
    set library [::wobbit::liberty::parse "library (x) \{\r\n a : 1 ;\r\n b : \"c\" ;\r\n\}\r\n"]
    list [attribute $library a] [attribute $library b]
} -result {1 c}

test liberty-2.6 {scalar table checks against one value} -body {
    list [catch {::wobbit::liberty::parse {library (x) { t (scalar) { values ("0.5") ; } }}}] \
        [::liberty_test::parse_error {library (x) { t (scalar) { values ("0.5, 0.6") ; } }}]
} -result {0 {{WOBBIT LIBERTY LINE} {inline:1: values row 1 has 2 entries where the indexes call for 1}}}

# GARBLED INPUT

foreach {number file line} {
    1  unbalanced_brace.lib     10
    2  stray_brace.lib          10
    3  unterminated_string.lib  6
    4  missing_colon.lib        6
    5  missing_value.lib        7
    6  truncated.lib            12
    7  empty.lib                1
    8  not_liberty.lib          3
    9  bad_row.lib              17
    10 bad_row_count.lib        14
    11 unknown_token.lib        5
} {
    test liberty-3.$number "$file fails on line $line" -body {
        ::liberty_test::read_error $file
    } -result [list {WOBBIT LIBERTY LINE} $line]
}

test liberty-3.20 {source name and line of an inline text} -body {
    ::liberty_test::parse_error "library (x) \{\n  a : 1 ;\n  b : \"open\n\}\n"
} -result {{WOBBIT LIBERTY LINE} {inline:3: unterminated string}}

test liberty-3.21 {missing value at the end of a line} -body {
    ::liberty_test::parse_error "library (x) \{\n  a :\n  b : 2 ;\n\}\n"
} -result {{WOBBIT LIBERTY LINE} {inline:2: missing value for 'a'}}

test liberty-3.22 {comment-only text} -body {
    ::liberty_test::parse_error "/* nothing */\n// here\n"
} -result {{WOBBIT LIBERTY LINE} {inline:1: empty file, no library group}}

test liberty-3.23 {two libraries} -body {
    ::liberty_test::parse_error "library (x) \{\n\}\nlibrary (y) \{\n\}\n"
} -result {{WOBBIT LIBERTY LINE} {inline:3: text after the end of the library group, which closed on line 2}}

test liberty-3.24 {attribute before the library} -body {
    ::liberty_test::parse_error "a : 1 ;\nlibrary (x) \{\n\}\n"
} -result {{WOBBIT LIBERTY LINE} {inline:1: not a Liberty library, 'a' comes before any library group}}

test liberty-3.25 {missing comma between arguments} -body {
    ::liberty_test::parse_error "library (x) \{\n  v (\"1\" \"2\") ;\n\}\n"
} -result {{WOBBIT LIBERTY LINE} {inline:2: expected ',' or ')' in the arguments of 'v'}}

test liberty-3.26 {unterminated comment} -body {
    ::liberty_test::parse_error "library (x) \{\n  a : 1 ;\n  /* open\n\}\n"
} -result {{WOBBIT LIBERTY LINE} {inline:3: unterminated comment}}

test liberty-3.27 {a missing group end reports where the group began} -body {
    lindex [::liberty_test::parse_error "library (x) \{\n  cell (y) \{\n    a : 1 ;\n\}\n"] 1
} -result {inline:4: file ends inside the 'library' group opened on line 1}

# CONSTRUCTORS AND ACCESSORS

test liberty-4.1 {constructors} -body {
    list [group pin {A} {}] [simple direction input 1] [simple area 3.75] \
        [complex voltage_map {VPWR 1.8}] [complex define {a b c} 0]
} -result {{kind group type pin args {{A 1}} body {}} {kind simple name direction value input quoted 1} {kind simple name area value 3.75 quoted 0} {kind complex name voltage_map args {{VPWR 1} {1.8 1}}} {kind complex name define args {{a 0} {b 0} {c 0}}}}

test liberty-4.2 {constructed group writes as Liberty} -body {
    ::wobbit::liberty::write [group cell {wobbit_x} [list [simple area 1.5] \
        [complex define {a b c} 0] [group pin {A} [list [simple direction input 1]]]]]
} -result {cell ("wobbit_x") {
    area : 1.5 ;
    define (a, b, c) ;
    pin ("A") {
        direction : "input" ;
    }
}
}

test liberty-4.3 {children, child and name} -body {
    set library [::liberty_test::small]
    set names {}
    foreach cell [children $library cell] {
        lappend names [name $cell]
    }
    list [llength [children $library]] $names \
        [dict get [child $library lu_table_template del_1_3_2] type] \
        [llength [children [child $library cell wobbit_inv] leakage_power]]
} -result {3 {wobbit_inv wobbit_buf} lu_table_template 2}

test liberty-4.4 {missing child, attribute or complex attribute} -body {
    set library [::liberty_test::small]
    set results {}
    foreach script {
        {child $library cell nothing}
        {attribute $library nothing}
        {complex_args $library nothing}
    } {
        catch $script message options
        lappend results [dict get $options -errorcode] $message
    }
    lappend results [attribute $library nothing fallback]
} -result {{WOBBIT LIBERTY MISSING} {library "wobbit_small_tt" has no cell "nothing"} {WOBBIT LIBERTY MISSING} {library "wobbit_small_tt" has no attribute nothing} {WOBBIT LIBERTY MISSING} {library "wobbit_small_tt" has no complex attribute nothing} fallback}

# EDITING

test liberty-5.1 {set_attribute replaces in place and keeps quoting} -body {
    set cell [child [::liberty_test::small] cell wobbit_inv]
    set cell [set_attribute $cell area 4.5]
    set cell [set_attribute $cell cell_footprint inv 1]
    set body [dict get $cell body]
    list [lindex $body 0] [lindex $body end] [llength $body]
} -result {{kind simple name area value 4.5 quoted 0} {kind simple name cell_footprint value inv quoted 1} 8}

test liberty-5.2 {set_complex, remove_attribute and append_statement} -body {
    set library [::wobbit::liberty::parse {library (x) { a : 1 ; v ("1") ; a : 2 ; }}]
    set library [set_complex $library v {2 3}]
    set library [set_complex $library w {4} 0]
    set library [remove_attribute $library a]
    set library [append_statement $library [simple z 9]]
    ::wobbit::liberty::write $library
} -result {library (x) {
    v ("2", "3") ;
    w (4) ;
    z : 9 ;
}
}

test liberty-5.3 {replace_children puts the new list where the old one stood} -body {
    set library [::liberty_test::small]
    set library [replace_children $library cell [list [group cell {c1} {}] [group cell {c2} {}]]]
    set summary {}
    foreach statement [lrange [dict get $library body] end-3 end] {
        lappend summary [expr {[dict get $statement kind] eq "group"
            ? "[dict get $statement type] [name $statement]" : [dict get $statement name]}]
    }
    set summary
} -result {slew_upper_threshold_pct_rise {lu_table_template del_1_3_2} {cell c1} {cell c2}}

test liberty-5.4 {set_child replaces by type and name or appends} -body {
    set library [::liberty_test::small]
    set library [set_child $library [group cell {wobbit_inv} [list [simple area 9]]]]
    set library [set_child $library [group cell {wobbit_new} {}]]
    set names {}
    foreach cell [children $library cell] {
        lappend names [name $cell] [attribute $cell area none]
    }
    set names
} -result {wobbit_inv 9 wobbit_buf 3.75 wobbit_new none}

# TABLES

test liberty-6.1 {table of a timing group as doubles} -body {
    ::liberty_test::table_of [::liberty_test::small] wobbit_inv Y A cell_rise
} -result {index_1 {0.01 0.1 1.5} index_2 {0.0005 0.18} values {{0.021 0.95} {0.045 0.99} {0.17 1.6}}}

test liberty-6.2 {indexes missing from a table come from its template} -body {
    set library [::wobbit::liberty::parse {library (x) {
        lu_table_template (t2) { variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ; index_1 ("1, 2") ; index_2 ("5, 6, 7") ; }
        g () { cell_rise (t2) { index_1 ("0.5, 1.5") ; values ("1, 2, 3", "4, 5, 6") ; } }
    }}]
    table [lindex [children [child $library g ""] cell_rise] 0] $library
} -result {index_1 {0.5 1.5} index_2 {5.0 6.0 7.0} values {{1.0 2.0 3.0} {4.0 5.0 6.0}}}

test liberty-6.3 {table rejects a non-numeric entry} -body {
    set group [group t s [list [complex index_1 {{1, x}}] [complex values {{1, 2}}]]]
    catch {table $group} message options
    list [dict get $options -errorcode] $message
} -result {{WOBBIT LIBERTY TABLE} {index_1 of t "s" holds 'x', not a number}}

test liberty-6.4 {table_group writes seven significant digits and reads back} -body {
    set group [table_group cell_rise del_1_3_2 {0.01 0.123456789 1.5} {0.0005 0.18} \
        {{0.0210000001 -0.0} {1.23456789e-5 2} {100 123456789}}]
    set text [::wobbit::liberty::write $group]
    set template "lu_table_template (del_1_3_2) \{ variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ; \}"
    set library [::wobbit::liberty::parse "library (x) \{\n$template\n$text\}\n"]
    list [::liberty_test::visible $text] [table [lindex [children $library cell_rise] 0]]
} -result {{cell_rise ("del_1_3_2") {
    index_1 ("0.01, 0.1234568, 1.5") ;
    index_2 ("0.0005, 0.18") ;
    values ("0.021, 0", \$
        "1.234568e-05, 2", \$
        "100, 1.234568e+08") ;
}
} {index_1 {0.01 0.1234568 1.5} index_2 {0.0005 0.18} values {{0.021 0.0} {1.234568e-5 2.0} {100.0 123456800.0}}}}

test liberty-6.5 {1-D table_group leaves out index_2} -body {
    ::wobbit::liberty::write [table_group rise_power power_inputs_1 {0.01 0.5} {} {{0.004 0.005}}]
} -result {rise_power ("power_inputs_1") {
    index_1 ("0.01, 0.5") ;
    values ("0.004, 0.005") ;
}
}

test liberty-6.6 {table_group rejects a row of the wrong length} -body {
    catch {table_group cell_rise t {1 2} {1 2 3} {{1 2 3} {4 5}}} message options
    list [dict get $options -errorcode] $message
} -result {{WOBBIT LIBERTY TABLE} {cell_rise "t" has a row of 2 values, not 3}}

test liberty-7.1 {number rounds to seven significant digits} -body {
    lmap value {1 1.0 0.5 0.123456789 0.12345675 1234567.89 -2.5e-7 1e-5 0.0100000000 3} {
        number $value
    }
} -result {1 1 0.5 0.1234568 0.1234568 1234568 -2.5e-07 1e-05 0.01 3}

test liberty-7.2 {number never writes negative zero} -body {
    list [number -0.0] [number -0] [number -1e-300] [number [expr {-0.0 * 5}]]
} -result {0 0 -1e-300 0}

test liberty-7.3 {number rejects text and infinities} -body {
    set results {}
    foreach value {1.5V Inf nan 1e400} {
        catch {number $value} message options
        lappend results [dict get $options -errorcode] $message
    }
    set results
} -result {{WOBBIT LIBERTY NUMBER} {'1.5V' is not a finite number} {WOBBIT LIBERTY NUMBER} {'Inf' is not a finite number} {WOBBIT LIBERTY NUMBER} {'nan' is not a finite number} {WOBBIT LIBERTY NUMBER} {'1e400' is not a finite number}}

# KIT LIBRARY

test liberty-8.1 {kit tt library parses} -body {
    set channel [open $::liberty_test::kit_file]
    set text [::read $channel]
    close $channel
    set start [clock microseconds]
    set ::liberty_test::kit [::wobbit::liberty::parse $text $::liberty_test::kit_file]
    set ::liberty_test::parse_seconds [expr {([clock microseconds] - $start) / 1e6}]
    puts [format "kit tt library: parse %.2f s" $::liberty_test::parse_seconds]
    list [dict get $::liberty_test::kit type] [name $::liberty_test::kit] \
        [llength [children $::liberty_test::kit cell]]
} -result {library sky130_fd_sc_hd__tt_025C_1v80 428}

test liberty-8.2 {kit header} -body {
    set kit $::liberty_test::kit
    set maps {}
    foreach statement [dict get $kit body] {
        if {[dict get $statement kind] eq "complex" && [dict get $statement name] eq "voltage_map"} {
            lappend maps [lindex [dict get $statement args] 0 0]
        }
    }
    list [attribute $kit delay_model] [attribute $kit time_unit] [attribute $kit nom_voltage] \
        [complex_args $kit capacitive_load_unit] [attribute $kit default_wire_load_mode] \
        [attribute [child $kit operating_conditions tt_025C_1v80] temperature] $maps \
        [complex_args $kit library_features] [lrange [complex_args $kit define] 0 end]
} -result {table_lookup 1ns 1.8000000000 {1.0000000000 pf} top 25.000000000 {VSS KAPWR LOWLVPWR VGND VNB VPB VPWR VPWRIN} report_delay_calculation {def_sim_opt library string}}

test liberty-8.3 {kit inv_1} -body {
    set cell [child $::liberty_test::kit cell sky130_fd_sc_hd__inv_1]
    set y [child $cell pin Y]
    set timing [lindex [children $y timing] 0]
    set shapes {}
    foreach type {cell_rise cell_fall rise_transition fall_transition} {
        set table [table [lindex [children $timing $type] 0]]
        lappend shapes [llength [dict get $table index_1]] [llength [dict get $table index_2]] \
            [llength [dict get $table values]] [llength [lindex [dict get $table values] 0]]
    }
    list [attribute $cell area] [lmap pin [children $cell pg_pin] {name $pin}] \
        [attribute [child $cell pin A] direction] [attribute $y function] \
        [attribute $timing related_pin] [attribute $timing timing_sense] \
        [attribute $timing timing_type] $shapes \
        [lmap power [children $cell leakage_power] {attribute $power when}]
} -result {3.7536000000 {VGND VNB VPB VPWR} input (!A) A negative_unate combinational {7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7} {A !A}}

test liberty-8.4 {kit nand2_2} -body {
    set cell [child $::liberty_test::kit cell sky130_fd_sc_hd__nand2_2]
    set y [child $cell pin Y]
    set arcs {}
    foreach timing [children $y timing] {
        lappend arcs [attribute $timing related_pin] [attribute $timing timing_sense] \
            [llength [children $timing]]
    }
    list [attribute $cell area] [lmap pin [children $cell pin] {name $pin}] \
        [attribute $y function] $arcs [llength [children $y internal_power]]
} -result {6.2560000000 {A B Y} {(!A) | (!B)} {A negative_unate 4 B negative_unate 4} 2}

test liberty-8.5 {kit table lookups land on the grid values} -body {
    set timing [lindex [children [child [child $::liberty_test::kit cell sky130_fd_sc_hd__nand2_2] pin Y] timing] 1]
    set table [table [lindex [children $timing cell_fall] 0]]
    set misses 0
    foreach x1 [dict get $table index_1] row [dict get $table values] {
        foreach x2 [dict get $table index_2] value $row {
            if {abs([interpolate $table $x1 $x2] - $value) > 1e-12} {
                incr misses
            }
        }
    }
    set misses
} -result 0

}

unset -nocomplain ::liberty_test::kit

namespace eval ::liberty_test {
    variable build [file join $::wobbit_root build tests liberty]
    variable kit_folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
}

proc ::liberty_test::syntax {} {
    variable cases
    return [::wobbit::liberty::read [file join $cases syntax.lib]]
}

proc ::liberty_test::write_case {name text} {
    variable build
    file mkdir $build
    set path [file join $build $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Output of a second sta that reads FILE and names its cells. A clean read
# prints the cell lines and nothing else.
proc ::liberty_test::sta_read {file} {
    set script [join [list [list read_liberty $file] \
        {foreach cell [get_lib_cells */*] { puts "cell [get_name $cell]" }}] \n]
    catch {exec sta -no_init -no_splash << $script 2>@1} output
    return $output
}

# Library type, cell count and whether parse, write and parse give the same
# dict. The copies are dropped before the next kit library is read.
proc ::liberty_test::round_trip {file} {
    set library [::wobbit::liberty::read $file]
    set text [::wobbit::liberty::write $library]
    set again [::wobbit::liberty::parse $text written]
    set result [list [dict get $library type] [llength [children $library cell]] \
        [string equal $library $again]]
    unset library text again
    return $result
}

namespace eval ::liberty_test {

# BUS, BUNDLE AND POWER SYNTAX

test liberty-9.1 {syntax library survives parse, write and parse unchanged} -body {
    set library [::liberty_test::syntax]
    list [name $library] [lmap cell [children $library cell] {name $cell}] \
        [string equal $library [::wobbit::liberty::parse [::wobbit::liberty::write $library]]]
} -result {wobbit_syntax_tt {wobbit_aoi21 wobbit_buf2} 1}

test liberty-9.2 {writing the written syntax library gives the same text} -body {
    set text [::wobbit::liberty::write [::liberty_test::syntax]]
    string equal $text [::wobbit::liberty::write [::wobbit::liberty::parse $text]]
} -result 1

test liberty-9.3 {type group} -body {
    set type [child [::liberty_test::syntax] type wobbit_bus2]
    list [lmap statement [dict get $type body] {list [dict get $statement name] [dict get $statement value]}] \
        [lindex [dict get $type body] end]
} -result {{{base_type array} {data_type bit} {bit_width 2} {bit_from 1} {bit_to 0} {downto true}} {kind simple name downto value true quoted 0}}

test liberty-9.4 {bus group with its member pins} -body {
    set cell [child [::liberty_test::syntax] cell wobbit_buf2]
    set bus [child $cell bus D]
    list [lmap statement [dict get $cell body] {dict get $statement kind}] \
        [attribute $bus bus_type] [attribute $bus direction] \
        [lmap pin [children $bus pin] {dict get $pin args}] \
        [attribute [child $bus pin {D[1]}] capacitance]
} -result {{simple group group} wobbit_bus2 input {{{{D[0]} 0}} {{{D[1]} 0}}} 0.0019}

test liberty-9.5 {bundle group with its members list and pins} -body {
    set bundle [child [child [::liberty_test::syntax] cell wobbit_buf2] bundle Q]
    set q1 [child $bundle pin Q1]
    list [complex_args $bundle members] \
        [lsearch -inline [dict get $bundle body] {kind complex name members *}] \
        [attribute $bundle direction] [lmap pin [children $bundle pin] {name $pin}] \
        [attribute $q1 function] [attribute [child $q1 timing ""] related_pin]
} -result {{Q0 Q1} {kind complex name members args {{Q0 0} {Q1 0}}} output {Q0 Q1} {D[1]} {D[1]}}

test liberty-9.6 {output internal power uses its template's indexes} -body {
    set library [::liberty_test::syntax]
    set power [child [child [child $library cell wobbit_aoi21] pin Y] internal_power ""]
    list [dict get [child $library power_lut_template energy_2x2] type] \
        [attribute $power related_pin] [attribute $power when] \
        [table [lindex [children $power rise_power] 0] $library] \
        [table [lindex [children $power fall_power] 0] $library]
} -result {power_lut_template {A B} !C {index_1 {0.05 0.5} index_2 {0.001 0.1} values {{0.0102 0.0114} {0.0131 0.0145}}} {index_1 {0.05 0.5} index_2 {0.001 0.1} values {{0.0087 0.0093} {0.0108 0.0119}}}}

test liberty-9.7 {input internal power with a 1-D template} -body {
    set library [::liberty_test::syntax]
    set power [child [child [child $library cell wobbit_aoi21] pin A] internal_power ""]
    list [attribute $power when] [table [lindex [children $power rise_power] 0] $library] \
        [table [lindex [children $power fall_power] 0] $library]
} -result {!C {index_1 {0.05 0.2 0.5} index_2 {} values {{0.0031 0.0033 0.0036}}} {index_1 {0.05 0.2 0.5} index_2 {} values {{-0.0012 -0.0011 -0.0009}}}}

test liberty-9.8 {function with operators, arcs from two pins and leakage condition} -body {
    set cell [child [::liberty_test::syntax] cell wobbit_aoi21]
    set y [child $cell pin Y]
    set arcs {}
    foreach timing [children $y timing] {
        foreach name {related_pin timing_sense timing_type} {
            lappend arcs [lsearch -inline [dict get $timing body] "kind simple name $name *"]
        }
    }
    list [attribute $y function] [attribute [child $cell leakage_power ""] when] $arcs
} -result {{!((A & B) | C)} {!A & !B & !C} {{kind simple name related_pin value {A B} quoted 1} {kind simple name timing_sense value negative_unate quoted 0} {kind simple name timing_type value combinational quoted 0} {kind simple name related_pin value C quoted 1} {kind simple name timing_sense value negative_unate quoted 1} {kind simple name timing_type value combinational quoted 1}}}

test liberty-9.9 {line continuations outside values} -body {
    set library [::liberty_test::syntax]
    set cell [child $library cell wobbit_aoi21]
    set timing [lindex [children [child $cell pin Y] timing] 0]
    list [complex_args $library capacitive_load_unit] \
        [attribute [child $cell pin A] capacitance] \
        [::liberty_test::visible [lindex [complex_args [child $library lu_table_template delay_2x2] index_2] 0]] \
        [table [lindex [children $timing cell_rise] 0] $library]
} -result [list {1 pf} 0.0021 "0.001, \\\$\n                  0.1" \
    {index_1 {0.05 0.5} index_2 {0.001 0.1} values {{0.052 0.81} {0.094 0.87}}}]

test liberty-9.10 {statements without a semicolon, and a semicolon after a group} -body {
    set library [::liberty_test::syntax]
    set cell [child $library cell wobbit_aoi21]
    set lines [split [::wobbit::liberty::write $library] \n]
    list [attribute $library nom_voltage] \
        [lsearch -inline -index 3 -all [dict get $library body] voltage_map] \
        [lmap name {pg_type voltage_name} {attribute [child $cell pg_pin VGND] $name}] \
        [lsearch -inline $lines {*nom_voltage*}] [lsearch -inline $lines {*voltage_map ("VGND"*}] \
        [lsearch -inline $lines {*members*}] [lsearch -inline $lines {*downto*}]
} -result {1.8 {{kind complex name voltage_map args {{VPWR 1} {1.8 0}}} {kind complex name voltage_map args {{VGND 1} {0 0}}}} {primary_ground VGND} {    nom_voltage : 1.8 ;} {    voltage_map ("VGND", 0) ;} {            members (Q0, Q1) ;} {        downto : true ;}}

test liberty-9.11 {block comments leave no trace} -body {
    set library [::liberty_test::syntax]
    set text [::wobbit::liberty::write $library]
    list [string first /* $text] [string first // $text] \
        [llength [dict get $library body]] \
        [llength [dict get [child $library cell wobbit_buf2] body]] \
        [lindex [dict get [child [child $library cell wobbit_aoi21] pin Y] body] 2]
} -result {-1 -1 29 3 {kind group type timing args {} body {{kind simple name related_pin value {A B} quoted 1} {kind simple name timing_sense value negative_unate quoted 0} {kind simple name timing_type value combinational quoted 0} {kind group type cell_rise args {{delay_2x2 1}} body {{kind complex name values args {{{0.052, 0.81} 1} {{0.094, 0.87} 1}}}}} {kind group type cell_fall args {{delay_2x2 1}} body {{kind complex name values args {{{0.031, 0.42} 1} {{0.066, 0.48} 1}}}}} {kind group type rise_transition args {{delay_2x2 1}} body {{kind complex name values args {{{0.041, 1.21} 1} {{0.083, 1.24} 1}}}}} {kind group type fall_transition args {{delay_2x2 1}} body {{kind complex name values args {{{0.022, 0.61} 1} {{0.057, 0.64} 1}}}}}}}}

test liberty-9.12 {OpenSTA reads the syntax library with no error or warning} -body {
    ::liberty_test::sta_read [file join $::liberty_test::cases syntax.lib]
} -result "cell wobbit_aoi21\ncell wobbit_buf2"

test liberty-9.13 {a // comment reads here, as in Yosys, and is a syntax error to OpenSTA 3.1.0} -body {
    set text "library (x) \{\n  // note\n  time_unit : \"1ns\" ;\n\}\n"
    set path [::liberty_test::write_case line_comment.lib $text]
    list [attribute [::wobbit::liberty::read $path] time_unit] \
        [regexp {Error: .*line 2, syntax error} [::liberty_test::sta_read $path]]
} -result {1ns 1}

test liberty-9.14 {OpenSTA reads our written copy of the syntax library with no error or warning} -body {
    set path [::liberty_test::write_case syntax_written.lib [::wobbit::liberty::write [::liberty_test::syntax]]]
    ::liberty_test::sta_read $path
} -result "cell wobbit_aoi21\ncell wobbit_buf2"

# OUR OWN LIBRARY

# The kit's libraries at every corner round-trip in kit.test.

test liberty-10.1 {our own written library survives parse, write and parse unchanged} -body {
    ::liberty_test::round_trip [file join $::wobbit_root samples wobbit__tt_025C_1v80.lib]
} -result {library 6 1}

# TABLE CHECKS

proc ::liberty_test::with_table {table {templates ""}} {
    if {$templates eq ""} {
        set templates {lu_table_template (t) { variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ; index_1 ("1, 2") ; index_2 ("1, 2") ; }}
    }
    return "library (x) \{\n  $templates\n  $table\n\}\n"
}

# Garbled tables fail on the line of the offending entry. OpenSTA 3.1.0 flags
# each file with the warning given, on the line of the statement or group.
foreach {number file line message sta} {
    1 values_not_a_number.lib  46 "values row 2 of cell_fall \"del_1_3_2\" holds '0.62\}8000', not a number"
        {Warning 1259: * line 45, cell_fall row has 3 columns but axis has 2.}
    2 index_not_a_number.lib   39 "index_2 of cell_rise \"del_1_3_2\" holds '0.0005\{0', not a number"
        {Warning 1173: * line 39, non-increasing table index values.}
    3 index_not_increasing.lib 23 {index_1 of rise_power "power_inputs_1" does not increase, '1.5' follows '00100000'}
        {Warning 1173: * line 23, non-increasing table index values.}
    4 template_not_found.lib   26 {fall_power "power_input_1" names template 'power_input_1', which no template group before it defines}
        {Warning 1253: * line 26, table template power_input_1 not found.}
    5 unknown_variable.lib     13 {variable_1 of power_lut_template "power_inputs_1" is 'input_transitio_time', which is no Liberty table variable}
        {Warning 1297: * line 12, axis type input_transitio_time not supported.}
} {
    test liberty-11.$number "$file fails on line $line, and OpenSTA flags it" -body {
        set path [file join $::liberty_test::cases $file]
        catch {::wobbit::liberty::read $path} message options
        list [dict get $options -errorcode] [string equal $message "$path:$line: $message_expected"] \
            [llength [lsearch -all -glob [split [::liberty_test::sta_read $path] \n] $sta]]
    } -setup [list set message_expected $message] -result {{WOBBIT LIBERTY LINE} 1 1}
}

test liberty-11.6 {rows of exactly the indexes' length read, from the group's indexes or the template's} -body {
    set library [::wobbit::liberty::read [file join $::liberty_test::cases tables.lib]]
    set timing [child [child [child $library cell wobbit_inv] pin Y] timing ""]
    list [table [lindex [children $timing cell_fall] 0] $library] [::liberty_test::sta_read \
        [file join $::liberty_test::cases tables.lib]]
} -result {{index_1 {1.0 2.0 3.0} index_2 {1.0 2.0} values {{0.014 0.58} {0.031 0.62} {0.036 1.15}}} {cell wobbit_inv}}

test liberty-11.7 {an index whose last two points differ in the seventh digit reads} -body {
    set path [file join $::liberty_test::cases index_close.lib]
    set library [::wobbit::liberty::read $path]
    set power [child [child [child $library cell wobbit_inv] pin A] internal_power ""]
    list [dict get [table [lindex [children $power rise_power] 0]] index_1] [::liberty_test::sta_read $path]
} -result {{0.01 0.1 0.1000001} {cell wobbit_inv}}

test liberty-11.8 {entries in exponent form and with a bare decimal point read} -body {
    set path [file join $::liberty_test::cases exponent.lib]
    set library [::wobbit::liberty::read $path]
    set timing [child [child [child $library cell wobbit_inv] pin Y] timing ""]
    list [table [lindex [children $timing cell_rise] 0]] [::liberty_test::sta_read $path]
} -result {{index_1 {0.01 0.1 1.5} index_2 {0.0015 0.18} values {{0.021 0.95} {0.045 0.99} {0.17 1.6}}} {cell wobbit_inv}}

test liberty-11.9 {entries just past a number's form fail} -body {
    set results {}
    foreach entry {+1 inf nan 0x10 {1.4 1.43} \\1.5 0..0005 1e 1e999 1,, {}} {
        set text [::liberty_test::with_table "g (t) \{ values (\"0.5, 0.6\", \"0.7, $entry\") ; \}"]
        lappend results [lindex [::liberty_test::parse_error $text] 1]
    }
    join $results \n
} -result {inline:3: values row 2 of g "t" holds '+1', not a number
inline:3: values row 2 of g "t" holds 'inf', not a number
inline:3: values row 2 of g "t" holds 'nan', not a number
inline:3: values row 2 of g "t" holds '0x10', not a number
inline:3: values row 2 of g "t" holds '1.4 1.43', not a number
inline:3: values row 2 of g "t" holds '\1.5', not a number
inline:3: values row 2 of g "t" holds '0..0005', not a number
inline:3: values row 2 of g "t" holds '1e', not a number
inline:3: values row 2 of g "t" holds '1e999', not a number
inline:3: values row 2 of g "t" holds '', not a number
inline:3: values row 2 of g "t" holds '', not a number}

test liberty-11.10 {entries at the edge of a number's form read} -body {
    set library [::wobbit::liberty::parse [::liberty_test::with_table {g (t) { values ("1., .5", " -0.5 ,1.5E+100") ; }}]]
    table [child $library g t] $library
} -result {index_1 {1.0 2.0} index_2 {1.0 2.0} values {{1.0 0.5} {-0.5 1.5e+100}}}

test liberty-11.11 {an index that falls, repeats, repeats in single precision or overflows fails} -body {
    set results {}
    foreach index {{2, 1} {1, 1} {0.1000000000, 0.1000000001} {1, 2, 2.0} {1, 1e999}} {
        set text [::liberty_test::with_table "g (t) \{ index_1 (\"$index\") ; values (\"0.5, 0.6\", \"0.7, 0.8\") ; \}"]
        lappend results [lindex [::liberty_test::parse_error $text] 1]
    }
    join $results \n
} -result {inline:3: index_1 of g "t" does not increase, '1' follows '2'
inline:3: index_1 of g "t" does not increase, '1' follows '1'
inline:3: index_1 of g "t" does not increase, '0.1000000001' follows '0.1000000000'
inline:3: index_1 of g "t" does not increase, '2.0' follows '2'
inline:3: index_1 of g "t" holds '1e999', not a number}

test liberty-11.12 {every kind of template has its index and variables checked alike} -body {
    set results {}
    foreach template {
        {lu_table_template (t) { variable_1 : input_net_transition ; index_1 ("1, x") ; }}
        {power_lut_template (t) { variable_1 : input_transition_time ; index_1 ("2, 1") ; }}
        {output_current_template (t) { variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ; variable_3 : tim ; }}
        {noise_lut_template (t) { variable_1 : input_noise_width ; variable_2 : output_net_length ; }}
    } {
        if {[catch {::wobbit::liberty::parse [::liberty_test::with_table "" $template] inline} message]} {
            lappend results $message
        } else {
            lappend results "reads"
        }
    }
    join $results \n
} -result {inline:2: index_1 of lu_table_template "t" holds 'x', not a number
inline:2: index_1 of power_lut_template "t" does not increase, '1' follows '2'
inline:2: variable_3 of output_current_template "t" is 'tim', which is no Liberty table variable
reads}

test liberty-11.13 {a table naming a template of any kind reads, and one named after it or nowhere fails} -body {
    set vector {vector (t) { index_1 ("0.01") ; index_2 ("0.02") ; index_3 ("0, 0.1, 0.2") ; values ("0, 0.5, 1") ; }}
    set current {output_current_template (t) { variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ; variable_3 : time ; }}
    list [catch {::wobbit::liberty::parse [::liberty_test::with_table $vector $current]}] \
        [lindex [::liberty_test::parse_error "library (x) \{\n  $vector\n  $current\n\}\n"] 1] \
        [lindex [::liberty_test::parse_error [::liberty_test::with_table {g (u) { values ("1") ; }}]] 1]
} -result {0 {inline:2: vector "t" names template 't', which no template group before it defines} {inline:3: g "u" names template 'u', which no template group before it defines}}

test liberty-11.14 {axes follow the template's variables} -body {
    set results {}
    foreach table {
        {g (t) { index_1 ("1, 2") ; values ("0.5, 0.6") ; }}
        {g (t) { index_1 ("1, 2") ; index_2 ("1, 2") ; index_3 ("1, 2") ; values ("0.5, 0.6", "0.7, 0.8") ; }}
        {g (t) { index_1 ("1, 2, 3") ; values ("0.5, 0.6", "0.7, 0.8", "0.9, 1.0") ; }}
        {g () { values ("0.5") ; }}
    } {
        set templates {lu_table_template (t) { variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ; }}
        lappend results [lindex [::liberty_test::parse_error [::liberty_test::with_table $table $templates]] 1]
    }
    join $results \n
} -result {inline:3: g "t" has no index_2, and template 't' gives none
inline:3: g "t" has index_3, but template 't' has 2 variables
inline:3: g "t" has no index_2, and template 't' gives none
inline:3: g holds values but names no template}

test liberty-11.15 {a template without variables takes its axes from the indexes, and scalar has one value} -body {
    set loose {lu_table_template (t) { index_1 ("1, 2") ; }}
    list [table [child [::wobbit::liberty::parse [::liberty_test::with_table {g (t) { values ("0.5, 0.6") ; }} $loose]] g t] \
            [::wobbit::liberty::parse [::liberty_test::with_table {g (t) { values ("0.5, 0.6") ; }} $loose]]] \
        [table [child [::wobbit::liberty::parse [::liberty_test::with_table {g (scalar) { values ("0.5") ; }}]] g scalar]] \
        [lindex [::liberty_test::parse_error [::liberty_test::with_table {g (scalar) { values ("0.5", "0.6") ; }}]] 1]
} -result {{index_1 {1.0 2.0} index_2 {} values {{0.5 0.6}}} {index_1 {} index_2 {} values 0.5} {inline:3: values has 2 rows where the indexes call for 1}}

test liberty-11.16 {a bad entry on a continued line of a quoted row gives that line} -body {
    set text [::liberty_test::with_table "g (t) \{\n values (\"0.5, \\\n 0.6\", \"0.7, \\\n 0.8x\") ;\n\}"]
    lindex [::liberty_test::parse_error $text] 1
} -result {inline:6: values row 2 of g "t" holds '0.8x', not a number}

test liberty-11.17 {a misspelt template group defines no template} -body {
    lindex [::liberty_test::parse_error [::liberty_test::with_table {g (t) { values ("0.5") ; }} \
        {lu_atble_template (t) { variable_1 : input_net_transition ; index_1 ("1") ; }}]] 1
} -result {inline:3: g "t" names template 't', which no template group before it defines}

test liberty-11.18 {a timing or power table without values fails, and another group without values reads} -body {
    list [lindex [::liberty_test::parse_error [::liberty_test::with_table {cell_rise (t) { index_1 ("1, 2") ; lues ("0.5, 0.6", "0.7, 0.8") ; }}]] 1] \
        [lindex [::liberty_test::parse_error [::liberty_test::with_table {rise_power (t) { }}]] 1] \
        [catch {::wobbit::liberty::parse [::liberty_test::with_table {cell_risse (t) { index_1 ("1, 2") ; }}]}]
} -result {{inline:3: cell_rise "t" holds no values} {inline:3: rise_power "t" holds no values} 0}

}
