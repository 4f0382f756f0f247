namespace eval ::wobbit::liberty {
    namespace export {[a-z]*}

    # One token: string, comment, word (which may hold a bus range such as
    # din0[31:0]), or a single other character. Whitespace and backslash-newline
    # match nothing, so regexp -all skips them.
    variable token_pattern {"[^"\n]*(?:\\\r?\n[^"\n]*)*"|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|(?:[^\s"(){}:;,\\/]|\[[0-9]+:[0-9]+\])+|\\[^\n\r]|[^\s\\]}
    variable operators {+ - * /}

    # A table entry as OpenSTA 3.1.0 reads a float, which refuses a leading
    # plus sign. Infinities, NaN and hexadecimal are refused as well.
    variable number_pattern {-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable row_pattern "^\\s*${number_pattern}(?:\\s*,\\s*${number_pattern})*\\s*\$"

    # Liberty's template groups of variables and index points. Others, such as
    # poly_template and compact_lut_template, describe no values table.
    variable template_types {
        lu_table_template power_lut_template output_current_template
        pg_current_template ocv_table_template iv_lut_template
        noise_lut_template propagation_lut_template em_lut_template
    }

    # Table groups of timing, constraint and power, which must hold values
    variable table_types {
        cell_rise cell_fall rise_transition fall_transition
        rise_constraint fall_constraint rise_power fall_power power
    }

    # Axis variables of Liberty's table templates
    variable axis_variables {
        input_net_transition input_transition_time related_pin_transition
        constrained_pin_transition output_pin_transition connect_delay
        total_output_net_capacitance equal_or_opposite_output_net_capacitance
        related_out_total_output_net_capacitance output_net_length
        output_net_wire_cap output_net_pin_cap related_out_output_net_length
        related_out_output_net_wire_cap related_out_output_net_pin_cap
        time normalized_voltage input_voltage output_voltage iv_output_voltage
        input_noise_height input_noise_width path_depth path_distance
    }
}

# ERRORS

# WITHIN is a character offset inside the token, for an entry of a quoted
# table row that runs over several lines.
proc ::wobbit::liberty::Fail {source text index message {within 0}} {
    set line [TokenLine $text $index $within]
    return -code error -level 2 -errorcode {WOBBIT LIBERTY LINE} "$source:$line: $message"
}

# Line of token INDEX in the comment-free token list, or of the last token for
# an index past the end. Only the error path comes here, so it tokenises again.
proc ::wobbit::liberty::TokenLine {text index {within 0}} {
    variable token_pattern
    set spans {}
    foreach span [regexp -all -inline -indices $token_pattern $text] {
        if {![string match {/[*/]*} [string range $text {*}$span]]} {
            lappend spans $span
        }
    }
    if {![llength $spans]} {
        return 1
    }
    if {$index >= [llength $spans]} {
        set offset [lindex $spans end 1]
    } else {
        set offset [expr {[lindex $spans $index 0] + $within}]
    }
    return [expr {[regexp -all \n [string range $text 0 $offset-1]] + 1}]
}

# READING

proc ::wobbit::liberty::read {file} {
    set channel [open $file r]
    try {
        set text [::read $channel]
    } finally {
        close $channel
    }
    return [parse $text $file]
}

proc ::wobbit::liberty::parse {text {source <string>}} {
    variable token_pattern
    variable operators
    variable template_types
    variable table_types

    set tokens [regexp -all -inline $token_pattern $text]
    if {[string first / $text] >= 0} {
        set tokens [lsearch -all -inline -not -glob $tokens {/[*/]*}]
    }
    set count [llength $tokens]
    if {!$count} {
        Fail $source $text 0 "empty file, no library group"
    }

    # Group stack, indexed by depth
    set depth 0
    set finished 0
    set templates {}
    set checked_indexes {}
    set known {}
    array set types {}
    array set arguments {}
    array set bodies {}
    array set opened {}
    array set tables {}

    for {set i 0} {$i < $count} {incr i} {
        set token [lindex $tokens $i]

        # Closing brace
        if {$token eq "\}"} {
            if {$depth == 0} {
                Fail $source $text $i "unmatched '\}'"
            }
            set group [list kind group type $types($depth) args $arguments($depth) body $bodies($depth)]
            unset bodies($depth)
            if {[dict exists $tables($depth) values]} {
                CheckTable $source $text $tables($depth) $types($depth) $arguments($depth) \
                    $templates $opened($depth)
            } elseif {$types($depth) in $table_types} {
                Fail $source $text $opened($depth) \
                    "[TableLabel $types($depth) $arguments($depth)] holds no values"
            }
            if {$depth == 2 && $types($depth) in $template_types} {
                dict set templates [lindex $arguments($depth) 0 0] $tables($depth)
            }
            incr depth -1
            if {$depth == 0} {
                set library [lrange $group 2 end]
                set finished 1
                set closed $i
            } else {
                lappend bodies($depth) $group
            }
            if {[lindex $tokens $i+1] eq ";"} {
                incr i
            }
            continue
        }

        # Statement name
        if {$finished} {
            Fail $source $text $i "text after the end of the library group, which closed on line [TokenLine $text $closed]"
        }
        if {![dict exists $known $token]} {
            if {![regexp {^[A-Za-z0-9_.]+$} $token]} {
                if {$token eq "\""} {
                    Fail $source $text $i "unterminated string"
                } elseif {$token eq "/" && [string index [lindex $tokens $i+1] 0] eq "*"} {
                    Fail $source $text $i "unterminated comment"
                }
                Fail $source $text $i "unexpected '[string range $token 0 40]' where a statement should begin"
            }
            dict set known $token 1
        }
        set name $token
        set start $i
        incr i
        set token [lindex $tokens $i]

        # Simple attribute
        if {$token eq ":"} {
            if {$depth == 0} {
                Fail $source $text $start "not a Liberty library, '$name' comes before any library group"
            }
            incr i
            set value [lindex $tokens $i]
            set first [string index $value 0]
            if {$first eq "\""} {
                if {$value eq "\""} {
                    Fail $source $text $i "unterminated string"
                }
                set statement [list kind simple name $name value [string range $value 1 end-1] quoted 1]
            } elseif {$i >= $count || [string first $first "(){}:;,\\"] >= 0} {
                Fail $source $text $start "missing value for '$name'"
            } else {
                while {[lindex $tokens $i+1] in $operators && $i + 2 < $count} {
                    set operand [lindex $tokens $i+2]
                    if {[string first [string index $operand 0] "\"(){}:;,\\"] >= 0} {
                        break
                    }
                    append value " " [lindex $tokens $i+1] " " $operand
                    incr i 2
                }
                # A value followed by a colon was really the next statement's name.
                if {[lindex $tokens $i+1] eq ":"} {
                    Fail $source $text $start "missing value for '$name'"
                }
                set statement [list kind simple name $name value $value quoted 0]
            }
            if {$depth == 2 && [string match {variable_[1-9]} $name]
                    && $types(2) in $template_types} {
                CheckVariable $source $text $i $name [dict get $statement value] $types(2) $arguments(2)
                dict lappend tables(2) variables [string index $name end]
            }
            lappend bodies($depth) $statement
            if {[lindex $tokens $i+1] eq ";"} {
                incr i
            }
            continue
        }

        if {$token ne "("} {
            if {$i >= $count} {
                Fail $source $text $count "file ends after '$name'"
            }
            Fail $source $text $start "missing ':' after '$name'"
        }

        # Argument list
        set texts {}
        set argument_start [expr {$i + 1}]
        while 1 {
            incr i
            set token [lindex $tokens $i]
            if {$token eq ")" && ![llength $texts]} {
                break
            }
            set first [string index $token 0]
            if {$first eq "\""} {
                if {$token eq "\""} {
                    Fail $source $text $i "unterminated string"
                }
                lappend texts [list [string range $token 1 end-1] 1]
            } elseif {$i >= $count} {
                Fail $source $text $count "file ends inside the arguments of '$name'"
            } elseif {[string first $first "(){}:;,\\"] >= 0} {
                Fail $source $text $i "unexpected '$token' in the arguments of '$name'"
            } else {
                lappend texts [list $token 0]
            }
            incr i
            set token [lindex $tokens $i]
            if {$token eq ")"} {
                break
            } elseif {$token ne ","} {
                if {$i >= $count} {
                    Fail $source $text $count "file ends inside the arguments of '$name'"
                }
                Fail $source $text $i "expected ',' or ')' in the arguments of '$name'"
            }
        }

        # Group head
        if {[lindex $tokens $i+1] eq "\{"} {
            incr i
            if {$depth == 0} {
                if {$name ne "library"} {
                    Fail $source $text $start "not a Liberty library, the top group is '$name'"
                }
            }
            incr depth
            set types($depth) $name
            set arguments($depth) $texts
            set bodies($depth) {}
            set opened($depth) $start
            set tables($depth) {}
            continue
        }

        # Complex attribute
        if {$depth == 0} {
            Fail $source $text $start "not a Liberty library, '$name' comes before any library group"
        }
        lappend bodies($depth) [list kind complex name $name args $texts]
        switch -glob -- $name {
            index_[1-9] {
                # A kit library repeats a few index texts thousands of times
                if {![dict exists $checked_indexes $texts]} {
                    dict set checked_indexes $texts \
                        [CheckIndex $source $text $texts $argument_start $name $types($depth) $arguments($depth)]
                }
                dict set tables($depth) $name [list [dict get $checked_indexes $texts] $start]
            }
            values {
                CheckValues $source $text $texts $argument_start $types($depth) $arguments($depth)
                dict set tables($depth) values [list $texts $argument_start]
            }
        }
        if {[lindex $tokens $i+1] eq ";"} {
            incr i
        }
    }

    if {$depth > 0} {
        Fail $source $text $count "file ends inside the '$types($depth)' group opened on line [TokenLine $text $opened($depth)]"
    }
    if {!$finished} {
        Fail $source $text $count "no library group"
    }
    return $library
}

# TABLE CHECKS

proc ::wobbit::liberty::TableLabel {type arguments} {
    if {![llength $arguments]} {
        return $type
    }
    return "$type \"[lindex $arguments 0 0]\""
}

# Entries of the arguments of an index or values statement as {entry token
# within}, where WITHIN is the entry's first character inside its token. A
# continuation inside a quoted row becomes a space and keeps its newline.
proc ::wobbit::liberty::Entries {texts start} {
    set entries {}
    set token $start
    foreach argument $texts {
        set row [string map [list \\\r\n "  \n" \\\n " \n"] [lindex $argument 0]]
        set within [lindex $argument 1]    ;# past the opening quote
        foreach piece [split $row ,] {
            set entry [string trim $piece]
            set lead [expr {[string length $piece] - [string length [string trimleft $piece]]}]
            lappend entries [list $entry $token [expr {$within + $lead}]]
            incr within [expr {[string length $piece] + 1}]
        }
        incr token 2
    }
    return $entries
}

# An entry in the form of a number whose value a double holds
proc ::wobbit::liberty::IsNumber {entry} {
    variable number_pattern
    return [expr {[regexp "^$number_pattern\$" $entry] && abs(double($entry)) < Inf}]
}

proc ::wobbit::liberty::CheckIndex {source text texts start name type arguments} {
    set previous ""
    set entries [Entries $texts $start]
    foreach item $entries {
        lassign $item entry token within
        if {![IsNumber $entry]} {
            Fail $source $text $token "$name of [TableLabel $type $arguments] holds '$entry', not a number" $within
        }

        # OpenSTA holds index points as single floats, where two points can be equal
        binary scan [binary format f $entry] f point
        if {$previous ne "" && $point <= $previous} {
            Fail $source $text $token \
                "$name of [TableLabel $type $arguments] does not increase, '$entry' follows '$previous_entry'" $within
        }
        set previous $point
        set previous_entry $entry
    }
    return [llength $entries]
}

# One regexp clears a good row, unless an exponent of three digits could
# overflow. Only such a row is taken apart to find the entry and its line.
proc ::wobbit::liberty::CheckValues {source text texts start type arguments} {
    variable row_pattern
    set number 0
    foreach argument $texts {
        incr number
        set row [string map [list \\\r\n "  \n" \\\n " \n"] [lindex $argument 0]]
        if {[regexp $row_pattern $row] && ![regexp {[eE][-+]?0*[1-9][0-9][0-9]} $row]} {
            continue
        }
        set row_token [expr {$start + 2 * ($number - 1)}]
        foreach item [Entries [list $argument] $row_token] {
            lassign $item entry token within
            if {![IsNumber $entry]} {
                Fail $source $text $token \
                    "values row $number of [TableLabel $type $arguments] holds '$entry', not a number" $within
            }
        }
        if {![regexp $row_pattern $row]} {
            Fail $source $text $row_token "values row $number of [TableLabel $type $arguments] cannot be read"
        }
    }
}

proc ::wobbit::liberty::CheckVariable {source text token name value type arguments} {
    variable axis_variables
    if {$value ni $axis_variables} {
        Fail $source $text $token \
            "$name of [TableLabel $type $arguments] is '$value', which is no Liberty table variable"
    }
}

# Template, axes, row count and row length of a table group. Each axis of the
# template's variables takes the group's own index or else the template's.
# A template without variables has as many axes as there are indexes, and
# scalar has none and one value.
proc ::wobbit::liberty::CheckTable {source text table type arguments templates start} {
    lassign [dict get $table values] rows values_start
    set label [TableLabel $type $arguments]
    if {![llength $arguments]} {
        Fail $source $text $start "$type holds values but names no template"
    }
    set template [lindex $arguments 0 0]
    if {[dict exists $templates $template]} {
        set definition [dict get $templates $template]
    } elseif {$template eq "scalar"} {
        set definition {}
    } else {
        Fail $source $text $start "$label names template '$template', which no template group before it defines"
    }

    if {[dict exists $definition variables]} {
        set axes [tcl::mathfunc::max {*}[dict get $definition variables]]
        dict for {key value} $table {
            if {[regexp {^index_([1-9])$} $key -> number] && $number > $axes} {
                Fail $source $text [lindex $value 1] \
                    "$label has $key, but template '$template' has $axes variables"
            }
        }
    } else {
        set axes 0
        while {[dict exists $table index_[expr {$axes + 1}]]
                || [dict exists $definition index_[expr {$axes + 1}]]} {
            incr axes
        }
    }
    set sizes {}
    for {set number 1} {$number <= $axes} {incr number} {
        if {[dict exists $table index_$number]} {
            lappend sizes [lindex [dict get $table index_$number] 0]
        } elseif {[dict exists $definition index_$number]} {
            lappend sizes [lindex [dict get $definition index_$number] 0]
        } else {
            Fail $source $text $start "$label has no index_$number, and template '$template' gives none"
        }
    }

    # The last index runs along a row, and every other index multiplies the rows
    if {![llength $sizes]} {
        set sizes 1
    }
    set expected_length [lindex $sizes end]
    set expected_rows 1
    foreach size [lrange $sizes 0 end-1] {
        set expected_rows [expr {$expected_rows * $size}]
    }
    if {[llength $rows] != $expected_rows} {
        Fail $source $text $values_start "values has [llength $rows] rows where the indexes call for $expected_rows"
    }
    set number 0
    foreach row $rows {
        set length [llength [split [lindex $row 0] ,]]
        if {$length != $expected_length} {
            Fail $source $text [expr {$values_start + 2 * $number}] \
                "values row [expr {$number + 1}] has $length entries where the indexes call for $expected_length"
        }
        incr number
    }
}

# WRITING

proc ::wobbit::liberty::write {group} {
    set lines {}
    WriteGroup $group "" lines
    return "[join $lines \n]\n"
}

proc ::wobbit::liberty::write_file {group file} {
    set text [write $group]
    set channel [open $file w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

proc ::wobbit::liberty::WriteGroup {group indent variable} {
    upvar 1 $variable lines
    lappend lines "$indent[dict get $group type] ([ArgumentText [dict get $group args]]) \{"
    set inner "$indent    "
    foreach statement [dict get $group body] {
        switch -- [dict get $statement kind] {
            simple {
                if {[dict get $statement quoted]} {
                    lappend lines "$inner[dict get $statement name] : \"[dict get $statement value]\" ;"
                } else {
                    lappend lines "$inner[dict get $statement name] : [dict get $statement value] ;"
                }
            }
            complex {
                set name [dict get $statement name]
                if {$name eq "values"} {
                    set rows [ArgumentText [dict get $statement args] ", \\\n$inner    "]
                    lappend lines "${inner}values ($rows) ;"
                } else {
                    lappend lines "$inner$name ([ArgumentText [dict get $statement args]]) ;"
                }
            }
            group {
                WriteGroup $statement $inner lines
            }
        }
    }
    lappend lines "$indent\}"
}

proc ::wobbit::liberty::ArgumentText {arguments {separator ", "}} {
    set texts {}
    foreach argument $arguments {
        lassign $argument text quoted
        if {$quoted} {
            lappend texts "\"$text\""
        } else {
            lappend texts $text
        }
    }
    return [join $texts $separator]
}

# CONSTRUCTORS

proc ::wobbit::liberty::group {type arguments body} {
    set quoted {}
    foreach text $arguments {
        lappend quoted [list $text 1]
    }
    return [list kind group type $type args $quoted body $body]
}

proc ::wobbit::liberty::simple {name value {quoted 0}} {
    return [list kind simple name $name value $value quoted [expr {$quoted ? 1 : 0}]]
}

proc ::wobbit::liberty::complex {name texts {quoted 1}} {
    set arguments {}
    foreach text $texts {
        lappend arguments [list $text [expr {$quoted ? 1 : 0}]]
    }
    return [list kind complex name $name args $arguments]
}

# ACCESSORS

proc ::wobbit::liberty::Missing {message} {
    return -code error -level 2 -errorcode {WOBBIT LIBERTY MISSING} $message
}

proc ::wobbit::liberty::Label {group} {
    set type [dict get $group type]
    set arguments [dict get $group args]
    if {[llength $arguments]} {
        return "$type \"[lindex $arguments 0 0]\""
    }
    return $type
}

proc ::wobbit::liberty::name {group} {
    return [lindex [dict get $group args] 0 0]
}

proc ::wobbit::liberty::children {group {type ""}} {
    set result {}
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "group"
                && ($type eq "" || [dict get $statement type] eq $type)} {
            lappend result $statement
        }
    }
    return $result
}

proc ::wobbit::liberty::child {group type name} {
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "group" && [dict get $statement type] eq $type
                && [lindex [dict get $statement args] 0 0] eq $name} {
            return $statement
        }
    }
    Missing "[Label $group] has no $type \"$name\""
}

proc ::wobbit::liberty::attribute {group name args} {
    if {[llength $args] > 1} {
        return -code error "wrong # args: should be \"attribute group name ?default?\""
    }
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "simple" && [dict get $statement name] eq $name} {
            return [dict get $statement value]
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    Missing "[Label $group] has no attribute $name"
}

proc ::wobbit::liberty::complex_args {group name} {
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "complex" && [dict get $statement name] eq $name} {
            set texts {}
            foreach argument [dict get $statement args] {
                lappend texts [lindex $argument 0]
            }
            return $texts
        }
    }
    Missing "[Label $group] has no complex attribute $name"
}

# EDITING
# Editors return the changed group.

proc ::wobbit::liberty::append_statement {group statement} {
    dict lappend group body $statement
    return $group
}

# Replace the first simple attribute NAME, keeping its quoting unless QUOTED is
# given, or append a new one.
proc ::wobbit::liberty::set_attribute {group name value args} {
    set body [dict get $group body]
    set index 0
    foreach statement $body {
        if {[dict get $statement kind] eq "simple" && [dict get $statement name] eq $name} {
            set quoted [expr {[llength $args] ? [lindex $args 0] : [dict get $statement quoted]}]
            dict set group body [lreplace $body $index $index [simple $name $value $quoted]]
            return $group
        }
        incr index
    }
    dict lappend group body [simple $name $value [expr {[llength $args] ? [lindex $args 0] : 0}]]
    return $group
}

proc ::wobbit::liberty::set_complex {group name texts {quoted 1}} {
    set body [dict get $group body]
    set index 0
    foreach statement $body {
        if {[dict get $statement kind] eq "complex" && [dict get $statement name] eq $name} {
            dict set group body [lreplace $body $index $index [complex $name $texts $quoted]]
            return $group
        }
        incr index
    }
    dict lappend group body [complex $name $texts $quoted]
    return $group
}

# Drop every simple or complex attribute NAME
proc ::wobbit::liberty::remove_attribute {group name} {
    set kept {}
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "group" || [dict get $statement name] ne $name} {
            lappend kept $statement
        }
    }
    dict set group body $kept
    return $group
}

# Put NEWLIST where the first child of TYPE stood, dropping every child of
# TYPE, or at the end when there was none.
proc ::wobbit::liberty::replace_children {group type newlist} {
    set kept {}
    set place -1
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "group" && [dict get $statement type] eq $type} {
            if {$place < 0} {
                set place [llength $kept]
            }
        } else {
            lappend kept $statement
        }
    }
    if {$place < 0} {
        set place [llength $kept]
    }
    dict set group body [linsert $kept $place {*}$newlist]
    return $group
}

# Replace the child with the same type and name as STATEMENT, or append it
proc ::wobbit::liberty::set_child {group statement} {
    set type [dict get $statement type]
    set name [lindex [dict get $statement args] 0 0]
    set body [dict get $group body]
    set index 0
    foreach old $body {
        if {[dict get $old kind] eq "group" && [dict get $old type] eq $type
                && [lindex [dict get $old args] 0 0] eq $name} {
            dict set group body [lreplace $body $index $index $statement]
            return $group
        }
        incr index
    }
    dict lappend group body $statement
    return $group
}

# TABLES

proc ::wobbit::liberty::number {value} {
    if {![string is double -strict $value] || [catch {format %.7g $value} text]
            || [regexp -nocase {inf|nan} $text]} {
        return -code error -errorcode {WOBBIT LIBERTY NUMBER} "'$value' is not a finite number"
    }
    if {$text eq "-0"} {
        return 0
    }
    return $text
}

# Entries of an index or values row as doubles
proc ::wobbit::liberty::Doubles {text what} {
    set result {}
    foreach entry [split [string map [list \\\n " " \\\r\n " "] $text] ,] {
        set entry [string trim $entry]
        if {![IsNumber $entry]} {
            return -code error -level 2 -errorcode {WOBBIT LIBERTY TABLE} \
                "$what holds '$entry', not a number"
        }
        lappend result [expr {double($entry)}]
    }
    return $result
}

# Table of a timing or power group as doubles. Indexes missing from the group
# come from its template, which LIBRARY supplies.
proc ::wobbit::liberty::table {group {library ""}} {
    set label [Label $group]
    set texts {}
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "complex"} {
            set name [dict get $statement name]
            if {$name in {index_1 index_2 index_3 values} && ![dict exists $texts $name]} {
                set arguments {}
                foreach argument [dict get $statement args] {
                    lappend arguments [lindex $argument 0]
                }
                dict set texts $name $arguments
            }
        }
    }
    if {![dict exists $texts values]} {
        Missing "$label has no values"
    }
    if {$library ne "" && [llength [dict get $group args]]} {
        set template [name $group]
        foreach candidate [children $library] {
            if {[IsTemplate $candidate] && [name $candidate] eq $template} {
                foreach axis {index_1 index_2 index_3} {
                    if {![dict exists $texts $axis]} {
                        catch {dict set texts $axis [complex_args $candidate $axis]}
                    }
                }
                break
            }
        }
    }
    if {[dict exists $texts index_3]} {
        return -code error -errorcode {WOBBIT LIBERTY TABLE} "$label is a 3-D table"
    }

    set result {}
    foreach axis {index_1 index_2} {
        set points {}
        if {[dict exists $texts $axis]} {
            set points [Doubles [join [dict get $texts $axis] ,] "$axis of $label"]
        }
        dict set result $axis $points
    }
    set rows {}
    foreach row [dict get $texts values] {
        lappend rows [Doubles $row "values of $label"]
    }
    dict set result values $rows
    CheckShape $result $label
    return $result
}

proc ::wobbit::liberty::CheckShape {table label} {
    set size1 [llength [dict get $table index_1]]
    set size2 [llength [dict get $table index_2]]
    set rows [dict get $table values]
    if {$size2 && !$size1} {
        set problem "has index_2 but no index_1"
    } elseif {!$size1} {
        set expected_rows 1
        set expected_length 1
    } elseif {!$size2} {
        set expected_rows 1
        set expected_length $size1
    } else {
        set expected_rows $size1
        set expected_length $size2
    }
    if {![info exists problem]} {
        if {[llength $rows] != $expected_rows} {
            set problem "has [llength $rows] rows of values, not $expected_rows"
        } else {
            foreach row $rows {
                if {[llength $row] != $expected_length} {
                    set problem "has a row of [llength $row] values, not $expected_length"
                    break
                }
            }
        }
    }
    if {[info exists problem]} {
        return -code error -level 2 -errorcode {WOBBIT LIBERTY TABLE} "$label $problem"
    }
}

# Table group with index_1, index_2 (left out when empty) and values rows. A
# 1-D table takes VALUES as a list holding one row.
proc ::wobbit::liberty::table_group {type template index1 index2 values} {
    CheckShape [dict create index_1 $index1 index_2 $index2 values $values] "$type \"$template\""

    set body {}
    foreach {axis points} [list index_1 $index1 index_2 $index2] {
        if {[llength $points]} {
            set texts {}
            foreach point $points {
                lappend texts [number $point]
            }
            lappend body [complex $axis [list [join $texts ", "]]]
        }
    }
    set rows {}
    foreach row $values {
        set texts {}
        foreach value $row {
            lappend texts [number $value]
        }
        lappend rows [join $texts ", "]
    }
    lappend body [complex values $rows]
    return [group $type [list $template] $body]
}

# OPERATIONS

proc ::wobbit::liberty::IsCell {statement} {
    return [expr {[dict get $statement kind] eq "group" && [dict get $statement type] eq "cell"}]
}

proc ::wobbit::liberty::IsTemplate {statement} {
    variable template_types
    return [expr {[dict get $statement kind] eq "group" && [dict get $statement type] in $template_types}]
}

proc ::wobbit::liberty::StatementLabel {statement} {
    if {[dict get $statement kind] eq "group"} {
        return [Label $statement]
    }
    return [dict get $statement name]
}

proc ::wobbit::liberty::CheckLibrary {library label} {
    if {[catch {dict get $library type} type] || $type ne "library"
            || [catch {dict get $library body} body] || [catch {llength $body}]} {
        return -code error -level 2 -errorcode {WOBBIT LIBERTY MERGE} "$label is not a library group"
    }
}

# Header and cells named in CELLS, in the library's order
proc ::wobbit::liberty::subset {library cells} {
    CheckLibrary $library library
    set wanted [dict create]
    foreach cell $cells {
        dict set wanted $cell 0
    }
    set body {}
    foreach statement [dict get $library body] {
        if {[IsCell $statement]} {
            set cell [name $statement]
            if {![dict exists $wanted $cell]} {
                continue
            }
            dict incr wanted $cell
        }
        lappend body $statement
    }
    dict for {cell count} $wanted {
        if {!$count} {
            Missing "[Label $library] has no cell \"$cell\""
        }
    }
    dict set library body $body
    return $library
}

# Header statements (neither cell nor template) are compared in order, the
# attribute named in the message. Templates of one name must agree in every
# variable and index, compared as numbers. A cell may come from one file only.
proc ::wobbit::liberty::merge {libraries {labels {}}} {
    if {![llength $libraries]} {
        return -code error -errorcode {WOBBIT LIBERTY MERGE} "merge needs at least one library"
    }
    for {set number [llength $labels]} {$number < [llength $libraries]} {incr number} {
        lappend labels "library [expr {$number + 1}]"
    }
    foreach library $libraries label $labels {
        CheckLibrary $library $label
    }

    set first [lindex $libraries 0]
    set first_label [lindex $labels 0]
    set header {}
    set kept {}
    set templates [dict create]
    foreach statement [dict get $first body] {
        if {[IsCell $statement]} {
            continue
        }
        lappend kept $statement
        if {[IsTemplate $statement]} {
            dict set templates [list [dict get $statement type] [name $statement]] [list $statement $first_label]
        } else {
            lappend header $statement
        }
    }

    set added {}
    set cells {}
    set owners [dict create]
    foreach library $libraries label $labels {
        if {[dict get $library args] ne [dict get $first args]} {
            MergeFail "$label is [Label $library], $first_label is [Label $first]"
        }
        set other_header {}
        foreach statement [dict get $library body] {
            if {![IsCell $statement] && ![IsTemplate $statement]} {
                lappend other_header $statement
            }
        }
        set difference [HeaderDifference $header $other_header]
        if {$difference ne ""} {
            MergeFail "the header of $label differs from that of $first_label in $difference"
        }

        foreach statement [dict get $library body] {
            if {![IsTemplate $statement]} {
                continue
            }
            set key [list [dict get $statement type] [name $statement]]
            if {![dict exists $templates $key]} {
                dict set templates $key [list $statement $label]
                lappend added $statement
                continue
            }
            lassign [dict get $templates $key] known known_label
            set difference [TemplateDifference $known $statement]
            if {$difference ne ""} {
                MergeFail "[Label $statement] differs between $known_label and $label in $difference"
            }
        }

        foreach statement [dict get $library body] {
            if {![IsCell $statement]} {
                continue
            }
            set cell [name $statement]
            if {[dict exists $owners $cell]} {
                MergeFail "cell \"$cell\" is in both [dict get $owners $cell] and $label"
            }
            dict set owners $cell $label
            lappend cells $statement
        }
    }

    dict set first body [concat $kept $added $cells]
    return $first
}

proc ::wobbit::liberty::merge_files {paths} {
    set libraries {}
    foreach path $paths {
        lappend libraries [read $path]
    }
    return [merge $libraries $paths]
}

proc ::wobbit::liberty::MergeFail {message} {
    return -code error -level 2 -errorcode {WOBBIT LIBERTY MERGE} $message
}

proc ::wobbit::liberty::HeaderDifference {ours theirs} {
    foreach mine $ours other $theirs {
        if {$mine eq ""} {
            return "[StatementLabel $other], which only the second has"
        } elseif {$other eq ""} {
            return "[StatementLabel $mine], which only the first has"
        } elseif {![string equal $mine $other]} {
            if {[StatementLabel $mine] ne [StatementLabel $other]} {
                return "order: [StatementLabel $mine] against [StatementLabel $other]"
            }
            return "[StatementLabel $mine]: [StatementText $mine] against [StatementText $other]"
        }
    }
    return ""
}

proc ::wobbit::liberty::StatementText {statement} {
    switch -- [dict get $statement kind] {
        simple {
            return [dict get $statement value]
        }
        complex {
            return "([ArgumentText [dict get $statement args]])"
        }
    }
    return "a different group body"
}

proc ::wobbit::liberty::TemplateDifference {ours theirs} {
    set mine [dict get $ours body]
    set other [dict get $theirs body]
    if {[llength $mine] != [llength $other]} {
        return "its number of statements ([llength $mine] against [llength $other])"
    }
    foreach a $mine b $other {
        set label [StatementLabel $a]
        if {$label ne [StatementLabel $b] || [dict get $a kind] ne [dict get $b kind]} {
            return "order: $label against [StatementLabel $b]"
        }
        if {[dict get $a kind] eq "complex" && [string match index_* $label]} {
            set x [Doubles [join [lmap argument [dict get $a args] {lindex $argument 0}] ,] "$label of [Label $ours]"]
            set y [Doubles [join [lmap argument [dict get $b args] {lindex $argument 0}] ,] "$label of [Label $theirs]"]
            if {[llength $x] != [llength $y]} {
                return "$label: [llength $x] points against [llength $y]"
            }
            foreach p $x q $y {
                if {$p != $q} {
                    return "$label: [StatementText $a] against [StatementText $b]"
                }
            }
        } elseif {![string equal $a $b]} {
            return "$label: [StatementText $a] against [StatementText $b]"
        }
    }
    return ""
}

# Table group with its values times a factor or a same-shape table of
# factors (times), or plus a shift or a same-shape table of shifts (plus).
# The indexes are kept as they were written.
proc ::wobbit::liberty::scale {group operation operand} {
    if {$operation ni {times plus}} {
        return -code error -errorcode {WOBBIT LIBERTY TABLE} "scale operation '$operation' is neither times nor plus"
    }
    set label [Label $group]
    set body [dict get $group body]
    set place -1
    set index 0
    foreach statement $body {
        if {[dict get $statement kind] eq "complex" && [dict get $statement name] eq "values"} {
            set place $index
            break
        }
        incr index
    }
    if {$place < 0} {
        Missing "$label has no values"
    }
    set rows {}
    foreach argument [dict get [lindex $body $place] args] {
        lappend rows [Doubles [lindex $argument 0] "values of $label"]
    }

    # A single number applies to every entry
    if {[llength $operand] == 1 && [llength [lindex $operand 0]] == 1} {
        set single [lindex $operand 0 0]
        set operand [lmap row $rows {lrepeat [llength $row] $single}]
    }
    if {[llength $operand] != [llength $rows]} {
        return -code error -errorcode {WOBBIT LIBERTY TABLE} \
            "$label has [llength $rows] rows of values, the $operation table [llength $operand]"
    }
    set texts {}
    foreach row $rows other $operand {
        if {[llength $other] != [llength $row]} {
            return -code error -errorcode {WOBBIT LIBERTY TABLE} \
                "$label has rows of [llength $row] values, the $operation table a row of [llength $other]"
        }
        set entries {}
        foreach value $row change $other {
            if {![string is double -strict $change]} {
                return -code error -errorcode {WOBBIT LIBERTY TABLE} "scale $operation '$change' is not a number"
            }
            set result [expr {$operation eq "times" ? $value * $change : $value + $change}]
            lappend entries [number $result]
        }
        lappend texts [list [join $entries ", "] 1]
    }
    dict set group body [lreplace $body $place $place [list kind complex name values args $texts]]
    return $group
}

# INTERPOLATION

# Position of X on one axis as {lower fraction}, the way OpenSTA's table
# lookup finds it: the end intervals carry on as straight lines beyond the
# axis, and an axis of one point contributes nothing.
proc ::wobbit::liberty::AxisPosition {points x} {
    set last [expr {[llength $points] - 1}]
    if {$last <= 0} {
        return {0 0.0}
    }
    if {$x <= [lindex $points 0]} {
        set lower 0
    } elseif {$x >= [lindex $points $last]} {
        set lower [expr {$last - 1}]
    } else {
        set low 0
        set high $last
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {$x < [lindex $points $middle]} {
                set high $middle
            } else {
                set low $middle
            }
        }
        set lower $low
    }
    set xl [lindex $points $lower]
    set xu [lindex $points $lower+1]
    if {$xu == $xl} {
        return -code error -errorcode {WOBBIT LIBERTY TABLE} "index repeats the point $xl"
    }
    return [list $lower [expr {($x - $xl) / ($xu - $xl)}]]
}

proc ::wobbit::liberty::interpolate {table x1 {x2 ""}} {
    foreach key {index_1 values} {
        if {[catch {dict exists $table $key} present] || !$present} {
            return -code error -errorcode {WOBBIT LIBERTY TABLE} "not a table: no $key"
        }
    }
    set index1 [dict get $table index_1]
    set index2 [expr {[dict exists $table index_2] ? [dict get $table index_2] : {}}]
    set values [dict get $table values]
    if {![llength $values] || ![llength [lindex $values 0]]} {
        return -code error -errorcode {WOBBIT LIBERTY TABLE} "table is empty"
    }
    foreach point [concat $index1 $index2 {*}$values] {
        if {![string is double -strict $point]} {
            return -code error -errorcode {WOBBIT LIBERTY TABLE} "table holds '$point', not a number"
        }
    }
    CheckShape [dict create index_1 $index1 index_2 $index2 values $values] table
    if {![string is double -strict $x1]} {
        return -code error -errorcode {WOBBIT LIBERTY TABLE} "'$x1' is not a number"
    }
    if {[llength $index2] && ![string is double -strict $x2]} {
        return -code error -errorcode {WOBBIT LIBERTY TABLE} "a 2-D table needs a numeric second value, not '$x2'"
    }

    if {![llength $index1]} {
        return [expr {double([lindex $values 0 0])}]
    }
    if {![llength $index2]} {
        lassign [AxisPosition $index1 $x1] lower fraction
        set upper [expr {[llength $index1] > 1 ? $lower + 1 : $lower}]
        set y0 [lindex $values 0 $lower]
        set y1 [lindex $values 0 $upper]
        return [expr {(1.0 - $fraction) * $y0 + $fraction * $y1}]
    }

    lassign [AxisPosition $index1 $x1] i1 d1
    lassign [AxisPosition $index2 $x2] i2 d2
    set j1 [expr {[llength $index1] > 1 ? $i1 + 1 : $i1}]
    set j2 [expr {[llength $index2] > 1 ? $i2 + 1 : $i2}]
    set y00 [lindex $values $i1 $i2]
    set y01 [lindex $values $i1 $j2]
    set y10 [lindex $values $j1 $i2]
    set y11 [lindex $values $j1 $j2]
    return [expr {(1.0 - $d1) * (1.0 - $d2) * $y00 + $d1 * (1.0 - $d2) * $y10
                  + $d1 * $d2 * $y11 + (1.0 - $d1) * $d2 * $y01}]
}

package provide wobbit::liberty 0.1
