package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::liberty

namespace eval ::operations_test {
    variable cases [file join $::wobbit_root tests cases liberty]
    namespace import ::wobbit::liberty::*
}

proc ::operations_test::small {} {
    variable cases
    return [::wobbit::liberty::read [file join $cases small.lib]]
}

proc ::operations_test::failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc ::operations_test::cell_names {library} {
    return [lmap cell [children $library cell] {name $cell}]
}

# Library with one header attribute, template index or variable set anew
proc ::operations_test::edited {library what name value} {
    switch -- $what {
        header {
            return [set_attribute $library $name $value]
        }
        index {
            set template [set_complex [child $library lu_table_template del_1_3_2] $name [list $value]]
            return [set_child $library $template]
        }
        variable {
            set template [set_attribute [child $library lu_table_template del_1_3_2] $name $value]
            return [set_child $library $template]
        }
    }
}

proc ::operations_test::cell_rise {library} {
    set timing [lindex [children [child [child $library cell wobbit_inv] pin Y] timing] 0]
    return [lindex [children $timing cell_rise] 0]
}

proc ::operations_test::values_text {group} {
    return [lmap argument [lindex [lsearch -inline -index 3 [dict get $group body] values] 5] {lindex $argument 0}]
}

namespace eval ::operations_test {

# SUBSET

test operations-1.1 {subset keeps the header, the templates and the named cell} -body {
    set library [subset [::operations_test::small] wobbit_buf]
    list [::operations_test::cell_names $library] \
        [llength [children $library lu_table_template]] [attribute $library nom_voltage] \
        [string equal $library [::wobbit::liberty::parse [::wobbit::liberty::write $library]]]
} -result {wobbit_buf 1 1.8000000000 1}

test operations-1.2 {subset keeps the library order, not the order asked} -body {
    ::operations_test::cell_names [subset [::operations_test::small] {wobbit_buf wobbit_inv}]
} -result {wobbit_inv wobbit_buf}

test operations-1.3 {subset of every cell is the library itself} -body {
    set library [::operations_test::small]
    string equal $library [subset $library {wobbit_inv wobbit_buf}]
} -result 1

test operations-1.4 {subset of no cell leaves the header} -body {
    set library [subset [::operations_test::small] {}]
    list [::operations_test::cell_names $library] [llength [dict get $library body]]
} -result {{} 13}

test operations-1.5 {subset with a cell the library lacks fails} -body {
    ::operations_test::failure {subset [::operations_test::small] {wobbit_buf wobbit_nand}}
} -result {{WOBBIT LIBERTY MISSING} {library "wobbit_small_tt" has no cell "wobbit_nand"}}

test operations-1.6 {subset of something that is not a library fails} -body {
    list [::operations_test::failure {subset {type cell args {} body {}} wobbit_buf}] \
        [::operations_test::failure {subset "library \{" wobbit_buf}]
} -result {{{WOBBIT LIBERTY MERGE} {library is not a library group}} {{WOBBIT LIBERTY MERGE} {library is not a library group}}}

# MERGE

test operations-2.1 {per-cell subsets merge back into the library} -body {
    set library [::operations_test::small]
    set merged [merge [list [subset $library wobbit_inv] [subset $library wobbit_buf]]]
    string equal $library $merged
} -result 1

test operations-2.2 {cells keep the order of the files} -body {
    set library [::operations_test::small]
    ::operations_test::cell_names [merge [list [subset $library wobbit_buf] [subset $library wobbit_inv]]]
} -result {wobbit_buf wobbit_inv}

test operations-2.3 {a template of a new name is added after those of the first file} -body {
    set library [::operations_test::small]
    set second [subset $library wobbit_buf]
    set template [set_complex [child $second lu_table_template del_1_3_2] index_2 {{1, 2, 4}}]
    dict set template args {{del_1_3_3 1}}
    set second [set_child $second $template]
    set merged [merge [list [subset $library wobbit_inv] $second]]
    set summary {}
    foreach statement [lrange [dict get $merged body] end-3 end] {
        lappend summary [dict get $statement type] [name $statement]
    }
    set summary
} -result {lu_table_template del_1_3_2 lu_table_template del_1_3_3 cell wobbit_inv cell wobbit_buf}

test operations-2.4 {template indexes written differently but equal as numbers merge} -body {
    set library [::operations_test::small]
    set second [::operations_test::edited [subset $library wobbit_buf] index index_2 "1.0, 2.000"]
    set merged [merge [list [subset $library wobbit_inv] $second]]
    list [complex_args [child $merged lu_table_template del_1_3_2] index_2] \
        [::operations_test::cell_names $merged]
} -result {{{1, 2}} {wobbit_inv wobbit_buf}}

test operations-2.5 {a template index one value off fails in either order} -body {
    set library [::operations_test::small]
    set first [subset $library wobbit_inv]
    set second [::operations_test::edited [subset $library wobbit_buf] index index_2 "1, 2.001"]
    list [::operations_test::failure {merge [list $first $second] {inv.lib buf.lib}}] \
        [::operations_test::failure {merge [list $second $first] {buf.lib inv.lib}}]
} -result {{{WOBBIT LIBERTY MERGE} {lu_table_template "del_1_3_2" differs between inv.lib and buf.lib in index_2: ("1, 2") against ("1, 2.001")}} {{WOBBIT LIBERTY MERGE} {lu_table_template "del_1_3_2" differs between buf.lib and inv.lib in index_2: ("1, 2.001") against ("1, 2")}}}

test operations-2.6 {a template with one index point more fails} -body {
    set library [::operations_test::small]
    set second [::operations_test::edited [subset $library wobbit_buf] index index_1 "1, 2, 3, 4"]
    ::operations_test::failure {merge [list [subset $library wobbit_inv] $second]}
} -result {{WOBBIT LIBERTY MERGE} {lu_table_template "del_1_3_2" differs between library 1 and library 2 in index_1: 3 points against 4}}

test operations-2.7 {a template variable that differs fails} -body {
    set library [::operations_test::small]
    set second [::operations_test::edited [subset $library wobbit_buf] variable variable_2 input_net_transition]
    ::operations_test::failure {merge [list [subset $library wobbit_inv] $second]}
} -result {{WOBBIT LIBERTY MERGE} {lu_table_template "del_1_3_2" differs between library 1 and library 2 in variable_2: total_output_net_capacitance against input_net_transition}}

test operations-2.8 {a garbled template index fails} -body {
    set library [::operations_test::small]
    set second [::operations_test::edited [subset $library wobbit_buf] index index_2 "1, x"]
    ::operations_test::failure {merge [list [subset $library wobbit_inv] $second]}
} -result {{WOBBIT LIBERTY TABLE} {index_2 of lu_table_template "del_1_3_2" holds 'x', not a number}}

test operations-2.9 {a header differing in one attribute fails in either order} -body {
    set library [::operations_test::small]
    set first [subset $library wobbit_inv]
    set second [::operations_test::edited [subset $library wobbit_buf] header nom_voltage 1.6000000000]
    list [::operations_test::failure {merge [list $first $second] {inv.lib buf.lib}}] \
        [::operations_test::failure {merge [list $second $first] {buf.lib inv.lib}}]
} -result {{{WOBBIT LIBERTY MERGE} {the header of buf.lib differs from that of inv.lib in nom_voltage: 1.8000000000 against 1.6000000000}} {{WOBBIT LIBERTY MERGE} {the header of inv.lib differs from that of buf.lib in nom_voltage: 1.6000000000 against 1.8000000000}}}

test operations-2.10 {a header value written differently fails} -body {
    set library [::operations_test::small]
    set second [::operations_test::edited [subset $library wobbit_buf] header nom_voltage 1.8]
    ::operations_test::failure {merge [list [subset $library wobbit_inv] $second]}
} -result {{WOBBIT LIBERTY MERGE} {the header of library 2 differs from that of library 1 in nom_voltage: 1.8000000000 against 1.8}}

test operations-2.11 {a header attribute only one file has fails in either order} -body {
    set library [::operations_test::small]
    set first [subset $library wobbit_inv]
    set second [::operations_test::edited [subset $library wobbit_buf] header nom_temperature 25]
    list [::operations_test::failure {merge [list $first $second]}] \
        [::operations_test::failure {merge [list $second $first]}]
} -result {{{WOBBIT LIBERTY MERGE} {the header of library 2 differs from that of library 1 in nom_temperature, which only the second has}} {{WOBBIT LIBERTY MERGE} {the header of library 2 differs from that of library 1 in nom_temperature, which only the first has}}}

test operations-2.12 {a cell in two files fails} -body {
    set library [::operations_test::small]
    ::operations_test::failure {merge [list $library [subset $library wobbit_buf]] {all.lib buf.lib}}
} -result {{WOBBIT LIBERTY MERGE} {cell "wobbit_buf" is in both all.lib and buf.lib}}

test operations-2.13 {libraries of different names fail} -body {
    set library [::operations_test::small]
    set second [subset $library wobbit_buf]
    dict set second args {{wobbit_small_ss 1}}
    ::operations_test::failure {merge [list [subset $library wobbit_inv] $second]}
} -result {{WOBBIT LIBERTY MERGE} {library 2 is library "wobbit_small_ss", library 1 is library "wobbit_small_tt"}}

test operations-2.14 {no library, or one that is not a library, fails} -body {
    list [::operations_test::failure {merge {}}] \
        [::operations_test::failure {merge [list [::operations_test::small] {type cell args {} body {}}]}]
} -result {{{WOBBIT LIBERTY MERGE} {merge needs at least one library}} {{WOBBIT LIBERTY MERGE} {library 2 is not a library group}}}

test operations-2.15 {merge_files fails on a missing or garbled file} -body {
    set small [file join $::operations_test::cases small.lib]
    set missing [file join $::operations_test::cases no_such.lib]
    set garbled [file join $::operations_test::cases missing_colon.lib]
    list [lindex [::operations_test::failure {merge_files [list $small $missing]}] 0 0] \
        [::operations_test::failure {merge_files [list $small $garbled]}]
} -result [list POSIX [list {WOBBIT LIBERTY LINE} "[file join $::operations_test::cases missing_colon.lib]:6: missing ':' after 'direction'"]]

test operations-2.16 {merge_files names the files in its messages} -body {
    set path [file join [::tcltest::temporaryDirectory] operations_buf.lib]
    set second [::operations_test::edited [subset [::operations_test::small] wobbit_buf] header nom_voltage 1.6000000000]
    write_file $second $path
    set small [file join $::operations_test::cases small.lib]
    string equal [lindex [::operations_test::failure {merge_files [list $small $path]}] 1] \
        "the header of $path differs from that of $small in nom_voltage: 1.8000000000 against 1.6000000000"
} -cleanup {
    file delete -force $path
} -result 1

# SCALE

test operations-3.1 {times a factor changes values only} -body {
    set group [::operations_test::cell_rise [::operations_test::small]]
    set scaled [scale $group times 1.05]
    list [::operations_test::values_text $scaled] \
        [string equal [lrange [dict get $group body] 0 1] [lrange [dict get $scaled body] 0 1]] \
        [dict get $scaled type] [dict get $scaled args]
} -result {{{0.02205, 0.9975} {0.04725, 1.0395} {0.1785, 1.68}} 1 cell_rise {{del_1_3_2 1}}}

test operations-3.2 {times a table of factors, every entry its own} -body {
    set group [::operations_test::cell_rise [::operations_test::small]]
    ::operations_test::values_text [scale $group times {{1 2} {0.5 -1} {10 0}}]
} -result {{0.021, 1.9} {0.0225, -0.99} {1.7, 0}}

test operations-3.3 {plus a table of shifts and plus a single shift} -body {
    set group [::operations_test::cell_rise [::operations_test::small]]
    list [::operations_test::values_text [scale $group plus {{0.001 -0.002} {0 0.01} {-0.17 1e-4}}]] \
        [::operations_test::values_text [scale $group plus -0.021]]
} -result {{{0.022, 0.948} {0.045, 1} {0, 1.6001}} {{0, 0.929} {0.024, 0.969} {0.149, 1.579}}}

test operations-3.4 {results keep seven significant digits} -body {
    set group [::operations_test::cell_rise [::operations_test::small]]
    lindex [::operations_test::values_text [scale $group times 1.123456789]] 0
} -result {0.02359259, 1.067284}

test operations-3.5 {a scaled table reads back as the scaled doubles} -body {
    set library [::operations_test::small]
    set timing [lindex [children [child [child $library cell wobbit_inv] pin Y] timing] 0]
    set timing [set_child $timing [scale [lindex [children $timing cell_rise] 0] times 2]]
    set text [::wobbit::liberty::write [child $library lu_table_template del_1_3_2]][::wobbit::liberty::write $timing]
    set read [::wobbit::liberty::parse "library (x) \{\n$text\}\n"]
    dict get [table [lindex [children [lindex [children $read timing] 0] cell_rise] 0]] values
} -result {{0.042 1.9} {0.09 1.98} {0.34 3.2}}

test operations-3.6 {1-D and scalar tables} -body {
    set line [table_group rise_power power_inputs_1 {0.01 0.5} {} {{0.004 0.005}}]
    set single [group fall_power {scalar} [list [complex values {0.25}]]]
    list [::operations_test::values_text [scale $line times {{2 3}}]] \
        [::operations_test::values_text [scale $single plus 0.5]]
} -result {{{0.008, 0.015}} 0.75}

test operations-3.7 {a table of factors one row or one column off fails} -body {
    set group [::operations_test::cell_rise [::operations_test::small]]
    list [::operations_test::failure {scale $group times {{1 1} {1 1}}}] \
        [::operations_test::failure {scale $group times {{1 1} {1 1} {1 1} {1 1}}}] \
        [::operations_test::failure {scale $group plus {{1 1} {1 1 1} {1 1}}}] \
        [::operations_test::failure {scale $group plus {{1 1} {1} {1 1}}}]
} -result {{{WOBBIT LIBERTY TABLE} {cell_rise "del_1_3_2" has 3 rows of values, the times table 2}} {{WOBBIT LIBERTY TABLE} {cell_rise "del_1_3_2" has 3 rows of values, the times table 4}} {{WOBBIT LIBERTY TABLE} {cell_rise "del_1_3_2" has rows of 2 values, the plus table a row of 3}} {{WOBBIT LIBERTY TABLE} {cell_rise "del_1_3_2" has rows of 2 values, the plus table a row of 1}}}

test operations-3.8 {a factor that is not a number, or a result that is not finite, fails} -body {
    set group [::operations_test::cell_rise [::operations_test::small]]
    list [::operations_test::failure {scale $group times 1.05x}] \
        [::operations_test::failure {scale $group plus {{0 0} {0 abc} {0 0}}}] \
        [::operations_test::failure {scale $group times {}}] \
        [lindex [::operations_test::failure {scale $group times 1.5e308}] 0]
} -result {{{WOBBIT LIBERTY TABLE} {scale times '1.05x' is not a number}} {{WOBBIT LIBERTY TABLE} {scale plus 'abc' is not a number}} {{WOBBIT LIBERTY TABLE} {cell_rise "del_1_3_2" has 3 rows of values, the times table 0}} {WOBBIT LIBERTY NUMBER}}

test operations-3.9 {an unknown operation, a group without values or a garbled values row fails} -body {
    set group [::operations_test::cell_rise [::operations_test::small]]
    list [::operations_test::failure {scale $group minus 1}] \
        [::operations_test::failure {scale [remove_attribute $group values] times 2}] \
        [::operations_test::failure {scale [set_complex $group values {{1, 2} {3, y}}] times 2}]
} -result {{{WOBBIT LIBERTY TABLE} {scale operation 'minus' is neither times nor plus}} {{WOBBIT LIBERTY MISSING} {cell_rise "del_1_3_2" has no values}} {{WOBBIT LIBERTY TABLE} {values of cell_rise "del_1_3_2" holds 'y', not a number}}}

}
