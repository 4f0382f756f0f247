package require wobbit::liberty
package require wobbit::header
package require wobbit::spice
package require wobbit::char
package require wobbit::grid
package require wobbit::report
package require wobbit::pending
package require wobbit::pincap
package require wobbit::build

namespace eval ::wobbit::stages {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt_025C_1v80
    variable end_load 0.01      ;# pF, the middle end load of bin/wobbit paths
    variable bound_pct 5.0
    variable bound_ps 2.0
    variable start 50e-12       ;# s, input edge after the operating point

    # Window after the input ramp. With 2 ns, xnor2_1 into 40 fF ended 1.5 %
    # short of its rail, and a heavy candidate must still settle.
    variable settle 4e-9
    variable row_prefix miss:char:capacitance:
}

proc ::wobbit::stages::short {cell} {
    return [string map {sky130_fd_sc_hd__ ""} $cell]
}

# CHAIN NETLIST

proc ::wobbit::stages::names {text where} {
    set found {}
    foreach name [split $text ,] {
        set name [string trim $name]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "$where: '$name' is not a plain name"
        }
        lappend found $name
    }
    return $found
}

# The stages of a chain netlist from its input to its output, each a dict
# of instance, cell, pin (the driven input), ties (pin to 0 or 1), input
# and output nets, output_pin and line. Only one module of plain nets, tie
# constants and one instance per line is understood.
proc ::wobbit::stages::chain {path} {
    if {![file readable $path]} {
        error "chain netlist $path is missing"
    }
    set module ""
    set ports {}
    set declared [dict create]
    set instances [dict create]
    set ended 0
    set number 0
    foreach line [split [::wobbit::spice::read_text $path] \n] {
        incr number
        set code [string trim [regsub {//.*$} $line ""]]
        if {$code eq ""} {
            continue
        }
        set where "$path line $number"
        if {$ended} {
            error "$where: '$code' follows endmodule"
        }
        if {$module eq ""} {
            if {![regexp {^module\s+([A-Za-z_]\w*)\s*\(([^()]*)\)\s*;$} $code -> module port_text]} {
                error "$where: '$code' is not 'module NAME (PORTS);'"
            }
            set ports [names $port_text $where]
            set module_line $number
            continue
        }
        if {$code eq "endmodule"} {
            set ended 1
            continue
        }
        if {[regexp {^(input|output|wire)\s+([^;]*);$} $code -> kind net_text]} {
            foreach net [names $net_text $where] {
                if {[dict exists $declared $net]} {
                    error "$where: $net is declared a second time"
                }
                dict set declared $net [list $kind $number]
            }
            continue
        }
        if {[regexp {^([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*)\)\s*;$} $code -> cell instance body]} {
            if {[dict exists $instances $instance]} {
                error "$where: instance $instance is placed a second time"
            }
            set pins [dict create]
            foreach connection [split $body ,] {
                if {![regexp {^\s*\.([A-Za-z_]\w*)\s*\(\s*([A-Za-z_]\w*|1'b[01])\s*\)\s*$} $connection -> pin net]} {
                    error "$where: '[string trim $connection]' is not a connection .PIN(NET)"
                }
                if {[dict exists $pins $pin]} {
                    error "$where: pin $pin of $instance is connected twice"
                }
                if {![string match 1'b* $net] && ![dict exists $declared $net]} {
                    error "$where: net $net of $instance is not declared"
                }
                dict set pins $pin $net
            }
            dict set instances $instance [dict create cell $cell pins $pins line $number]
            continue
        }
        error "$where: '$code' is not understood"
    }
    if {$module eq ""} {
        error "$path holds no module"
    }
    if {!$ended} {
        error "$path line $number: module $module has no endmodule"
    }

    # Ports
    set inputs {}
    set outputs {}
    dict for {net entry} $declared {
        lassign $entry kind line
        if {$kind eq "wire"} {
            continue
        }
        if {$net ni $ports} {
            error "$path line $line: $kind $net is not a port of $module"
        }
        lappend ${kind}s $net
    }
    foreach port $ports {
        if {$port ni $inputs && $port ni $outputs} {
            error "$path line $module_line: port $port of $module is declared neither input nor output"
        }
    }
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "$path line $module_line: module $module has [llength $inputs] inputs and [llength $outputs] outputs, where a chain has one of each"
    }

    # Takers of each net
    set takers [dict create]
    dict for {instance entry} $instances {
        set nets {}
        dict for {pin net} [dict get $entry pins] {
            if {[string match 1'b* $net]} {
                continue
            }
            if {$net in $nets} {
                error "$path line [dict get $entry line]: $instance has net $net on two pins"
            }
            lappend nets $net
            dict lappend takers $net [list $instance $pin]
        }
        if {[llength $nets] != 2} {
            error "$path line [dict get $entry line]: $instance connects [llength $nets] nets, where a stage connects its input and its output"
        }
    }

    # Walk from the input to the output
    set stages {}
    set visited {}
    set net [lindex $inputs 0]
    set previous ""
    while 1 {
        set next {}
        if {[dict exists $takers $net]} {
            foreach taker [dict get $takers $net] {
                if {[lindex $taker 0] ne $previous} {
                    lappend next $taker
                }
            }
        }
        if {$net eq [lindex $outputs 0]} {
            if {[llength $next]} {
                set other [lindex $next 0 0]
                error "$path line [dict get $instances $other line]: $other takes the output $net"
            }
            break
        }
        if {![llength $next]} {
            if {$previous eq ""} {
                error "$path line [lindex [dict get $declared $net] 1]: no instance takes the input $net"
            }
            error "$path line [dict get $instances $previous line]: $previous drives $net, which no instance takes"
        }
        if {[llength $next] > 1} {
            set other [lindex $next 1 0]
            error "$path line [dict get $instances $other line]: $other takes $net, which [lindex $next 0 0] takes already"
        }
        lassign [lindex $next 0] instance pin
        set entry [dict get $instances $instance]
        if {$instance in $visited} {
            error "$path line [dict get $entry line]: $instance closes a loop"
        }
        lappend visited $instance
        set ties [dict create]
        set output ""
        dict for {other value} [dict get $entry pins] {
            if {[string match 1'b* $value]} {
                dict set ties $other [string index $value end]
            } elseif {$other ne $pin} {
                set output_pin $other
                set output $value
            }
        }
        lappend stages [dict create instance $instance cell [dict get $entry cell] pin $pin ties $ties \
            input $net output $output output_pin $output_pin line [dict get $entry line]]
        set previous $instance
        set net $output
    }
    dict for {instance entry} $instances {
        if {$instance ni $visited} {
            error "$path line [dict get $entry line]: $instance does not continue the chain"
        }
    }
    return $stages
}

# STAGE PLAN

# The sense of a stage from its cell's function at its ties. The driven pin
# must be an input, every other input must be tied, and the ties must let
# the driven pin through.
proc ::wobbit::stages::sense {cell_interface stage} {
    set instance [dict get $stage instance]
    set cell [dict get $cell_interface name]
    set pin [dict get $stage pin]
    set inputs [dict get $cell_interface inputs]
    set ties [dict get $stage ties]
    if {$pin ni $inputs} {
        error "$instance takes the chain on $pin, which is no input of $cell"
    }
    if {[dict get $stage output_pin] ne [dict get $cell_interface output]} {
        error "$instance drives the chain from [dict get $stage output_pin], which is not the output of $cell"
    }
    dict for {tied level} $ties {
        if {$tied ni $inputs} {
            error "$instance ties $tied, which is no input of $cell"
        }
    }
    foreach input $inputs {
        if {$input ne $pin && ![dict exists $ties $input]} {
            error "$instance leaves input $input of $cell open"
        }
    }
    foreach state [dict get $cell_interface states] {
        if {[dict get $state pin] ne $pin} {
            continue
        }
        set match 1
        dict for {other level} [dict get $state side] {
            if {[dict get $ties $other] != $level} {
                set match 0
                break
            }
        }
        if {$match} {
            return [dict get $state sense]
        }
    }
    error "$instance holds its output still at its ties, so $pin has no arc"
}

proc ::wobbit::stages::output_edge {sense edge} {
    if {$sense eq "positive_unate"} {
        return $edge
    }
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# The stages with their cell interfaces and senses. Every stage that drives
# another cell gets the ramp of the middle of its committed slew index and
# the cell and pin it drives.
proc ::wobbit::stages::plan {facts kit stages root} {
    set corner [dict get $facts corner]
    set plan {}
    set index 0
    foreach stage $stages {
        incr index
        set cell [dict get $stage cell]
        set cell_interface [::wobbit::char::interface $kit $cell]
        set entry [dict merge $stage [dict create index $index interface $cell_interface \
            sense [sense $cell_interface $stage]]]
        if {$index < [llength $stages]} {
            set receiver [lindex $stages $index]
            set slews [dict get [::wobbit::grid::read [::wobbit::grid::path $root $corner $cell]] slew]
            set slew [lindex $slews [expr {([llength $slews] - 1) / 2}]]
            set seconds [expr {$slew * [dict get $facts time_unit]}]
            dict set entry slew $slew
            dict set entry ramp [dict create \
                rise [::wobbit::header::full_ramp $facts $seconds rise] \
                fall [::wobbit::header::full_ramp $facts $seconds fall]]
            dict set entry receiver [list [dict get $receiver cell] [dict get $receiver pin]]
        }
        lappend plan $entry
    }
    if {[llength $plan] < 2} {
        error "a chain of [llength $plan] stages has no stage that drives another"
    }
    return $plan
}

proc ::wobbit::stages::drivers {plan} {
    return [lrange $plan 0 end-1]
}

# One step and window for every stage of both sessions, so that the real
# and the capacitor runs differ in the load alone
proc ::wobbit::stages::timing {plan} {
    variable start
    variable settle
    set ramps {}
    foreach driver [drivers $plan] {
        lappend ramps {*}[dict values [dict get $driver ramp]]
    }
    set step [expr {0.999 * min([tcl::mathfunc::min {*}$ramps] / 20.0, 1e-12)}]
    set stop [expr {$start + [tcl::mathfunc::max {*}$ramps] + $settle}]
    return [dict create start $start step $step stop $stop end [expr {$stop - 2.0 * $step}]]
}

# DECKS

# Copy K of the chain names its nets sK_NET, and its first input sK_in
proc ::wobbit::stages::node {index net first} {
    if {$net eq [dict get $first input]} {
        return s${index}_in
    }
    return s${index}_[string tolower $net]
}

proc ::wobbit::stages::instance_line {name stage input output} {
    set cell [dict get $stage cell]
    set cell_interface [dict get $stage interface]
    set nodes [dict create [string tolower [dict get $stage pin]] $input \
        [string tolower [dict get $stage output_pin]] $output]
    dict for {pin level} [dict get $stage ties] {
        dict set nodes [string tolower $pin] [expr {$level ? "vpwr" : "0"}]
    }
    set ports [::wobbit::char::subckt_ports [::wobbit::char::kit_netlist] $cell]
    set wired [lmap node [::wobbit::char::port_nodes $cell_interface $ports] {
        if {$node in {vpwr 0}} {
            set node
        } elseif {[dict exists $nodes $node]} {
            dict get $nodes $node
        } else {
            error "[dict get $stage instance]: port $node of $cell has no node"
        }
    }]
    return "$name [join $wired { }] $cell"
}

# Each driving stage K with the rest of the chain behind it, its own source
# and the end load
proc ::wobbit::stages::real_circuit {facts plan} {
    variable end_load
    set farads [expr {$end_load * [dict get $facts capacitance_unit]}]
    set lines {}
    foreach first [drivers $plan] {
        set index [dict get $first index]
        lappend lines "* from [dict get $first instance] to the end" "vs$index s${index}_in 0 pwl(0 0 1 0)"
        foreach stage [lrange $plan $index-1 end] {
            lappend lines [instance_line Xs${index}_[dict get $stage instance] $stage \
                [node $index [dict get $stage input] $first] [node $index [dict get $stage output] $first]]
        }
        lappend lines "Cs${index}_end [node $index [dict get [lindex $plan end] output] $first] 0 [::wobbit::char::number $farads]"
    }
    return [join $lines \n]
}

# Each driving stage alone into a capacitor, which every transient alters
proc ::wobbit::stages::capacitor_circuit {plan} {
    set lines {}
    foreach driver [drivers $plan] {
        set index [dict get $driver index]
        set output [node $index [dict get $driver output] $driver]
        lappend lines "* [dict get $driver instance]" "vs$index s${index}_in 0 pwl(0 0 1 0)" \
            [instance_line Xs${index}_[dict get $driver instance] $driver s${index}_in $output] \
            "Cs$index $output 0 1f"
    }
    return [join $lines \n]
}

# A capacitance in pF as the deck writes it in farads. It is cut to the 7
# digits of the library first, so that values equal to 7 digits give the
# same deck and the same cache entry.
proc ::wobbit::stages::farads {facts value} {
    if {![::wobbit::char::is_number $value] || $value <= 0} {
        error "capacitance '$value' is not a positive number"
    }
    return [format %.7g [expr {[format %.7g $value] * [dict get $facts capacitance_unit]}]]
}

# The load of each driving stage for one input edge: the value of its
# receiving pin for the edge that the pin makes, from CELL -> PIN -> {rise fall}
proc ::wobbit::stages::loads {facts plan capacitances edge} {
    set loads [dict create]
    foreach driver [drivers $plan] {
        lassign [dict get $driver receiver] cell pin
        set receiving [output_edge [dict get $driver sense] $edge]
        if {![dict exists $capacitances $cell $pin $receiving]} {
            error "no $receiving capacitance of $cell pin $pin"
        }
        dict set loads [dict get $driver index] [farads $facts [dict get $capacitances $cell $pin $receiving]]
    }
    return $loads
}

# One transient of every driving stage with its input making EDGE. LOADS
# gives the capacitor of each stage, or is empty in the real session.
proc ::wobbit::stages::run_text {facts plan timing edge loads} {
    set number ::wobbit::char::number
    set vdd [dict get $facts voltage]
    set low [expr {$edge eq "rise" ? 0 : $vdd}]
    set high [expr {$edge eq "rise" ? $vdd : 0}]
    set t1 [dict get $timing start]
    set stop [dict get $timing stop]
    set level [$number [expr {[dict get $facts input_threshold_pct_$edge] * $vdd / 100.0}]]

    set alters {}
    set measures {}
    set expected [dict create waves {} loads {} stages {}]
    foreach driver [drivers $plan] {
        set index [dict get $driver index]
        set output [node $index [dict get $driver output] $driver]
        set ramp [dict get $driver ramp $edge]
        set wave [lmap value [list 0 $low $t1 $low [expr {$t1 + $ramp}] $high $stop $high] {$number $value}]
        lappend alters "alter @vs$index\[pwl\] = \[ $wave \]" \
            "let ${edge}_vs$index = @vs$index\[pwl\]" "echo readback ${edge}_vs$index \$&${edge}_vs$index"
        dict set expected waves vs$index $wave
        if {[dict size $loads]} {
            set load [dict get $loads $index]
            lappend alters "alter @cs$index\[capacitance\] = $load" \
                "let ${edge}_cs$index = @cs$index\[capacitance\]" "echo readback ${edge}_cs$index \$&${edge}_cs$index"
            dict set expected loads cs$index $load
        }
        set receiving [output_edge [dict get $driver sense] $edge]
        set target [$number [expr {[dict get $facts output_threshold_pct_$receiving] * $vdd / 100.0}]]
        set lower [$number [expr {[dict get $facts slew_lower_threshold_pct_$receiving] * $vdd / 100.0}]]
        set upper [$number [expr {[dict get $facts slew_upper_threshold_pct_$receiving] * $vdd / 100.0}]]
        lassign [expr {$receiving eq "rise" ? [list $lower $upper] : [list $upper $lower]}] from to
        lappend measures \
            "meas tran ${edge}_s${index}_delay trig v(s${index}_in) val=$level $edge=1 targ v($output) val=$target $receiving=1" \
            "meas tran ${edge}_s${index}_slew trig v($output) val=$from $receiving=1 targ v($output) val=$to $receiving=1" \
            "meas tran ${edge}_s${index}_start find v($output) at=[$number $t1]" \
            "meas tran ${edge}_s${index}_end find v($output) at=[$number [dict get $timing end]]"
        dict set expected stages $index $receiving
    }
    set text [::wobbit::spice::render [::wobbit::spice::template stage_run.sp] [dict create \
        TAG $edge EDGE $edge ALTERS [join $alters \n] STEP [$number [dict get $timing step]] \
        STOP [$number $stop] MEASURES [join $measures \n]]]
    return [list $text $expected]
}

proc ::wobbit::stages::value_names {expected} {
    set names {}
    dict for {edge entry} $expected {
        foreach source [dict keys [dict get $entry waves]] {
            lappend names ${edge}_$source
        }
        foreach capacitor [dict keys [dict get $entry loads]] {
            lappend names ${edge}_$capacitor
        }
        foreach index [dict keys [dict get $entry stages]] {
            lappend names ${edge}_s${index}_delay ${edge}_s${index}_slew ${edge}_s${index}_start ${edge}_s${index}_end
        }
    }
    return $names
}

# The real chain from every driving stage, as a job for the runner
proc ::wobbit::stages::real_session {facts plan name} {
    return [session $facts $plan $name "wobbit stages: the chain from every driving stage to its end" \
        [real_circuit $facts $plan] {}]
}

# Every driving stage alone into the value of its receiving pin, from
# CAPACITANCES (CELL -> PIN -> {rise fall} in pF). The deck holds nothing
# but the circuit and these values, so equal values give one cache entry.
proc ::wobbit::stages::capacitor_session {facts plan name capacitances} {
    set loads [dict create]
    foreach edge {rise fall} {
        dict set loads $edge [loads $facts $plan $capacitances $edge]
    }
    return [session $facts $plan $name "wobbit stages: every driving stage of the chain into a capacitor" \
        [capacitor_circuit $plan] $loads]
}

# A session of two transients, the stage inputs rising and then falling.
# LOADS holds each edge's capacitor values, or nothing in the real session.
proc ::wobbit::stages::session {facts plan name title circuit loads} {
    set timing [timing $plan]
    set runs {}
    set expected [dict create]
    foreach edge {rise fall} {
        set loads_now [expr {[dict size $loads] ? [dict get $loads $edge] : {}}]
        lassign [run_text $facts $plan $timing $edge $loads_now] text entry
        lappend runs $text
        dict set expected $edge $entry
    }
    set deck [::wobbit::spice::render [::wobbit::spice::template stage.sp] [dict create \
        TITLE $title MODELS [::wobbit::char::kit_models] PROCESS [dict get $facts process] \
        NETLIST [::wobbit::char::kit_netlist] TEMPERATURE [::wobbit::char::number [dict get $facts temperature]] \
        VDD [::wobbit::char::number [dict get $facts voltage]] CIRCUIT $circuit RUNS [join $runs \n]]]
    return [dict create name $name deck $deck expect [value_names $expected] \
        check [list ::wobbit::stages::check_session $facts $expected]]
}

# RESULTS

proc ::wobbit::stages::delay {values name} {
    if {![dict exists $values $name]} {
        error "the run has no $name"
    }
    set value [dict get $values $name]
    if {![::wobbit::char::is_number $value] || $value <= 0} {
        error "$name is '$value', not a positive delay"
    }
    return $value
}

# Every value altered must read back as written, every driver output must
# start and end within 1 % of its rail, and every delay must be positive.
proc ::wobbit::stages::check_session {facts expected values} {
    set vdd [dict get $facts voltage]
    dict for {edge entry} $expected {
        foreach key {waves loads} {
            dict for {vector written} [dict get $entry $key] {
                if {![dict exists $values ${edge}_$vector]} {
                    error "no read-back of ${edge}_$vector"
                }
                set got [dict get $values ${edge}_$vector]
                if {![::wobbit::char::same_numbers $got $written]} {
                    error "${edge}_$vector reads back as '$got', not '$written'"
                }
            }
        }
        dict for {index receiving} [dict get $entry stages] {
            set first [expr {$receiving eq "rise" ? 0.0 : $vdd}]
            set last [expr {$receiving eq "rise" ? $vdd : 0.0}]
            foreach name {start end} level [list $first $last] {
                set key ${edge}_s${index}_$name
                if {![dict exists $values $key]} {
                    error "the run has no $key"
                }
                set value [dict get $values $key]
                if {![::wobbit::char::is_number $value] || abs($value - $level) > 0.01 * $vdd} {
                    error "$key: stage $index output is at '$value' V, not within 1 % of $level V"
                }
            }
            delay $values ${edge}_s${index}_delay
            delay $values ${edge}_s${index}_slew
        }
    }
}

# THE FIGURE

# Inside or past the bound of one stage and edge, delays or transitions
# (WHAT) in seconds
proc ::wobbit::stages::judge {real capacitor {what delay}} {
    variable bound_pct
    variable bound_ps
    foreach {label value} [list "the real pin" $real "the capacitor" $capacitor] {
        if {![::wobbit::char::is_number $value] || $value <= 0} {
            error "the $what into $label is '$value', not a positive number"
        }
    }
    set bound [expr {max($bound_pct / 100.0 * abs($real), $bound_ps * 1e-12)}]
    set ratio [expr {abs($capacitor - $real) / $bound}]
    return [dict create error [expr {($capacitor - $real) / $real}] bound $bound ratio $ratio \
        inside [expr {$ratio <= 1.0}]]
}

# One entry per driving stage and edge, from the values of the real session
# and of a capacitor session run with CAPACITANCES. The delay is judged
# against the bound. The transition that the driver hands on is judged
# alike (slew_ratio), and the worse of the two (stand_in) says how well the
# capacitor stands in for the pin, because NLDM takes both from one value.
proc ::wobbit::stages::figure {plan capacitances real capacitor} {
    set entries {}
    foreach driver [drivers $plan] {
        set index [dict get $driver index]
        lassign [dict get $driver receiver] cell pin
        foreach edge {rise fall} {
            set receiving [output_edge [dict get $driver sense] $edge]
            set name ${edge}_s${index}_delay
            set into_real [delay $real $name]
            set into_capacitor [delay $capacitor $name]
            set slew ${edge}_s${index}_slew
            set transition [judge [delay $real $slew] [delay $capacitor $slew] transition]
            set entry [dict merge [judge $into_real $into_capacitor] [dict create \
                stage $index instance [dict get $driver instance] driver [dict get $driver cell] \
                cell $cell pin $pin edge $receiving capacitance [dict get $capacitances $cell $pin $receiving] \
                real $into_real capacitor $into_capacitor \
                real_slew [delay $real $slew] capacitor_slew [delay $capacitor $slew] \
                slew_error [dict get $transition error] slew_ratio [dict get $transition ratio]]]
            dict set entry stand_in [expr {max([dict get $entry ratio], [dict get $entry slew_ratio])}]
            lappend entries $entry
        }
    }
    return $entries
}

# The stage and edge with the greatest error against its bound, by KEY
# (ratio for the delay, stand_in for the worse of delay and transition)
proc ::wobbit::stages::worst {entries {key ratio}} {
    return [::wobbit::report::worst $entries $key]
}

# The definition whose worst stage, delay or transition, lies least far
# out, from DEFINITION -> entries
proc ::wobbit::stages::winner {figures} {
    if {![dict size $figures]} {
        error "no candidate to choose from"
    }
    set best ""
    dict for {definition entries} $figures {
        set ratio [dict get [worst $entries stand_in] stand_in]
        if {$best eq "" || $ratio < [lindex $best 1]} {
            set best [list $definition $ratio]
        } elseif {$ratio == [lindex $best 1]} {
            error "$definition and [lindex $best 0] tie at [format %.4g $ratio] of the bound"
        }
    }
    return [lindex $best 0]
}

# LIBRARY AND PENDING ROWS

# CELL -> PIN -> {rise fall} in library units from the rise_capacitance and
# fall_capacitance of the pins in PINS (CELL -> list of pins)
proc ::wobbit::stages::library_values {library pins} {
    set found [dict create]
    dict for {cell names} $pins {
        set group [::wobbit::liberty::child $library cell $cell]
        foreach pin $names {
            set pin_group [::wobbit::liberty::child $group pin $pin]
            foreach edge {rise fall} {
                set value [::wobbit::liberty::attribute $pin_group ${edge}_capacitance]
                if {![::wobbit::char::is_number $value] || $value <= 0} {
                    error "$cell pin $pin has ${edge}_capacitance '$value', not a positive number"
                }
                dict set found $cell $pin $edge $value
            }
        }
    }
    return $found
}

# Pins where the library and a definition differ in their first 7 digits
proc ::wobbit::stages::differences {library_values definition_values} {
    set found {}
    dict for {cell pins} $definition_values {
        dict for {pin entry} $pins {
            foreach edge {rise fall} {
                if {![dict exists $library_values $cell $pin $edge]} {
                    error "the library values lack $cell pin $pin ${edge}_capacitance"
                }
                set ours [format %.6e [dict get $library_values $cell $pin $edge]]
                set theirs [format %.6e [dict get $entry $edge]]
                if {$ours ne $theirs} {
                    lappend found "[short $cell] $pin ${edge}_capacitance [dict get $library_values $cell $pin $edge], not [dict get $entry $edge]"
                }
            }
        }
    }
    return $found
}

# Every receiving cell with a stage past its bound must stand as a row
# miss:char:capacitance:CELL, and every such row must name one.
proc ::wobbit::stages::pending_problems {rows entries} {
    variable row_prefix
    set missing [dict create]
    foreach entry $entries {
        set cell [short [dict get $entry cell]]
        if {![dict get $entry inside]} {
            dict lappend missing $cell "stage [dict get $entry stage] [dict get $entry edge]"
        }
    }
    set standing [dict create]
    foreach row $rows {
        lassign $row key reason line
        if {[string match $row_prefix* $key]} {
            dict set standing [string range $key [string length $row_prefix] end] $line
        }
    }
    set problems {}
    dict for {cell misses} $missing {
        if {![dict exists $standing $cell]} {
            set verb [expr {[llength $misses] > 1 ? "miss" : "misses"}]
            lappend problems "[join $misses {, }] into $cell $verb the bound, and signoff/pending has no row $row_prefix$cell"
        }
    }
    dict for {cell line} $standing {
        if {![dict exists $missing $cell]} {
            lappend problems "signoff/pending line $line holds $row_prefix$cell, but no stage into $cell misses the bound"
        }
    }
    return $problems
}

# REPORT

proc ::wobbit::stages::table_lines {title entries} {
    set lines [list $title [format "  %-5s %-9s %-12s %-4s %8s | %9s %9s %8s %6s | %9s %9s %8s %6s" \
        stage driver receiver edge "C (fF)" "real ps" "cap ps" "delay %" bound \
        "real ps" "cap ps" "tran %" bound]]
    foreach entry $entries {
        lappend lines [format "  %-5d %-9s %-12s %-4s %8.4f | %9.3f %9.3f %+8.2f %6.2f | %9.3f %9.3f %+8.2f %6.2f" \
            [dict get $entry stage] [short [dict get $entry driver]] \
            "[short [dict get $entry cell]] [dict get $entry pin]" [dict get $entry edge] \
            [expr {1000.0 * [dict get $entry capacitance]}] [expr {[dict get $entry real] / 1e-12}] \
            [expr {[dict get $entry capacitor] / 1e-12}] [expr {100.0 * [dict get $entry error]}] \
            [dict get $entry ratio] [expr {[dict get $entry real_slew] / 1e-12}] \
            [expr {[dict get $entry capacitor_slew] / 1e-12}] [expr {100.0 * [dict get $entry slew_error]}] \
            [dict get $entry slew_ratio]]
    }
    set worst [worst $entries]
    lappend lines [format "  worst delay: stage %d (%s into %s %s) %s, %+.2f %%, %.2f of the bound" \
        [dict get $worst stage] [short [dict get $worst driver]] [short [dict get $worst cell]] \
        [dict get $worst pin] [dict get $worst edge] [expr {100.0 * [dict get $worst error]}] [dict get $worst ratio]]
    set worst [worst $entries slew_ratio]
    lappend lines [format "  worst transition: stage %d (%s into %s %s) %s, %+.2f %%, %.2f of the bound" \
        [dict get $worst stage] [short [dict get $worst driver]] [short [dict get $worst cell]] \
        [dict get $worst pin] [dict get $worst edge] [expr {100.0 * [dict get $worst slew_error]}] [dict get $worst slew_ratio]]
    lappend lines "" {*}[::wobbit::report::histogram [lmap entry $entries {dict get $entry ratio}] \
        "  delay, |error| / bound"] \
        "" {*}[::wobbit::report::histogram [lmap entry $entries {dict get $entry slew_ratio}] \
        "  transition, |error| / bound"]
    return $lines
}

proc ::wobbit::stages::cpu_text {values} {
    if {[dict exists $values _cpu_seconds]} {
        return [format "%.1f s" [dict get $values _cpu_seconds]]
    }
    return "unknown"
}

# RUN

# The figure of every candidate definition and of the written library's
# values. Returns the report lines and the problems that fail the command.
proc ::wobbit::stages::run {facts kit build candidate_build library_path pending_path {workers 0}} {
    variable root
    variable end_load
    variable bound_pct
    variable bound_ps
    set corner [dict get $facts corner]
    set plan [plan $facts $kit [chain [file join $root sta chain.v]] $root]

    # Inputs, all read before any run
    set cells {}
    foreach stage $plan {
        if {[dict get $stage cell] ni $cells} {
            lappend cells [dict get $stage cell]
        }
    }
    set candidates [::wobbit::pincap::candidates $candidate_build $corner $cells]
    set definitions $::wobbit::pincap::definitions
    foreach definition $definitions {
        if {![dict exists $candidates $definition]} {
            error "the candidate files give no $definition values"
        }
    }
    set pins [dict create]
    dict for {cell entries} [dict get $candidates [lindex $definitions 0]] {
        dict set pins $cell [dict keys $entries]
    }
    if {![file readable $library_path]} {
        error "no written library at $library_path"
    }
    set written [library_values [::wobbit::liberty::read $library_path] $pins]
    if {![file readable $pending_path]} {
        error "$pending_path is missing"
    }
    set rows [::wobbit::pending::rows [::wobbit::spice::read_text $pending_path] $pending_path]

    # Sessions. The library's runs second, so that values equal to a
    # candidate's come from the cache.
    set jobs [list [real_session $facts $plan stages_real_$corner]]
    foreach definition $definitions {
        lappend jobs [capacitor_session $facts $plan stages_${definition}_$corner [dict get $candidates $definition]]
    }
    set outputs [::wobbit::spice::run_jobs $jobs $build $workers]
    set library_name stages_library_$corner
    set outputs [dict merge $outputs [::wobbit::spice::run_jobs \
        [list [capacitor_session $facts $plan $library_name $written]] $build $workers]]
    set real [dict get $outputs stages_real_$corner]

    set figures [dict create]
    foreach definition $definitions {
        dict set figures $definition [figure $plan [dict get $candidates $definition] $real \
            [dict get $outputs stages_${definition}_$corner]]
    }
    set chosen [winner $figures]
    set ours [figure $plan $written $real [dict get $outputs $library_name]]

    set ramps [lsort -unique [lmap driver [drivers $plan] {dict get $driver slew}]]
    set lines [list "Chain stages at $corner: every driving stage of sta/chain.v into the real next stage and into a capacitor of the receiving pin's value, delay and output transition" \
        "input: a straight ramp at the middle of each driver's slew index ([join $ramps {, }] ns) from the operating point, and an end load of $end_load pF" \
        "bound: [format %g $bound_pct] % of the value into the real pin or [format %g $bound_ps] ps, whichever is larger, on the delay. The transition is judged alike and only ranks the candidates." \
        "choice: the candidate whose worst stage, delay or transition, lies least far out. Edges are those of the receiving pin." \
        "ngspice CPU: real session [cpu_text $real], [join [lmap definition $definitions {
            string cat "$definition " [cpu_text [dict get $outputs stages_${definition}_$corner]]
        }] {, }], library values [cpu_text [dict get $outputs $library_name]]" ""]
    foreach definition $definitions {
        lappend lines {*}[table_lines $definition [dict get $figures $definition]] ""
    }
    lappend lines "Each candidate's worst stage, delay or transition, as a share of the bound:"
    foreach definition $definitions {
        set worst [worst [dict get $figures $definition] stand_in]
        lappend lines [format "  %-17s %.2f (stage %d into %s %s %s)" $definition [dict get $worst stand_in] \
            [dict get $worst stage] [short [dict get $worst cell]] [dict get $worst pin] [dict get $worst edge]]
    }
    lappend lines [format "winner: %s" $chosen] ""

    set problems {}
    set known [info exists ::wobbit::char::capacitance_definition]
    if {$known} {
        set named $::wobbit::char::capacitance_definition
        set label "$named, as ::wobbit::char::capacitance_definition names it"
    } else {
        set label "definition unknown"
        lappend problems "::wobbit::char::capacitance_definition is not set, so the written library's definition is unknown"
    }
    lappend lines {*}[table_lines "written library ($label)" $ours] ""
    set misses [lmap entry $ours {expr {[dict get $entry inside] ? [continue] : $entry}}]
    lappend lines "library: the delay of [llength $misses] of [llength $ours] stage edges past the bound"

    if {$known} {
        if {$named ni $definitions} {
            lappend problems "::wobbit::char::capacitance_definition is '$named', which is none of $definitions"
        } else {
            if {$named ne $chosen} {
                lappend problems "the written library uses $named, but $chosen wins"
            }
            foreach difference [differences $written [dict get $candidates $named]] {
                lappend problems "the written library differs from $named: $difference"
            }
        }
    }
    lappend problems {*}[pending_problems $rows $ours]
    foreach problem $problems {
        lappend lines "FAILED: $problem"
    }
    lappend lines "capacitance: [expr {[llength $problems] ? "FAILED, [llength $problems] problems" : "passed"}]"
    return [list $lines $problems]
}

# LIBRARIES BY DEFINITION

# A copy of the written library for every candidate definition, each timed
# on the chain's 18 paths and through the ring predictions and composed
# slopes. Returns the report lines.
proc ::wobbit::stages::libraries {facts kit build} {
    package require wobbit::paths
    package require wobbit::rings
    set corner [dict get $facts corner]
    set library_path [::wobbit::build::library_path $corner]
    if {![file readable $library_path]} {
        error "no written library at $library_path"
    }
    set library [::wobbit::liberty::read $library_path]
    set cells [::wobbit::build::gridded_cells $corner]
    set candidates [::wobbit::pincap::candidates $build $corner $cells]

    set interfaces [dict create]
    foreach cell $::wobbit::rings::cells {
        dict set interfaces $cell [::wobbit::char::interface $kit sky130_fd_sc_hd__$cell]
    }
    lassign [::wobbit::rings::measure $facts $interfaces $build] sessions measured
    set models [::wobbit::rings::fitted_models $measured]
    set sens [file join $build sens $corner.sens]

    set summary [list [format "%-17s %-30s %-16s %-16s" definition "worst path" "rise paths %" "fall paths %"]]
    set details {}
    foreach definition $::wobbit::pincap::definitions {
        set path [file join $build capacitance $definition wobbit__$corner.lib]
        file mkdir [file dirname $path]
        ::wobbit::liberty::write_file [::wobbit::pincap::with_capacitance $library [dict get $candidates $definition]] $path
        lassign [::wobbit::paths::run $path [::wobbit::header::kit_library $corner] $facts $build paths_$definition] \
            path_lines misses entries
        lassign [::wobbit::rings::library_lines $facts $interfaces $models $measured $sens $path] ring_lines failed
        set worst [::wobbit::report::worst $entries ratio]
        set ranges {}
        foreach edge {rise fall} {
            set errors [lmap entry $entries {expr {[dict get $entry edge] eq $edge ? [dict get $entry error] : [continue]}}]
            lappend ranges [format "%+.2f to %+.2f" [tcl::mathfunc::min {*}$errors] [tcl::mathfunc::max {*}$errors]]
        }
        lappend summary [format "%-17s %-30s %-16s %-16s" $definition \
            [format "%+.2f %% (%s, %.4g ns, %.4g pF)" [dict get $worst error] [dict get $worst edge] \
                [dict get $worst slew] [dict get $worst load]] {*}$ranges]
        lappend details "== $definition: $path" "" {*}$path_lines "" {*}$ring_lines \
            [expr {$failed ? "rings: a library check of $definition failed" : "rings: every library check of $definition passed"}] ""
    }
    return [concat [list "Libraries at $corner that differ only in the capacitance definition" ""] $summary [list ""] $details]
}

proc ::wobbit::stages::main {arguments} {
    variable root
    variable corner
    if {$arguments eq "--libraries"} {
        lassign [::wobbit::build::kit $corner] kit facts
        set lines [libraries $facts $kit [file join $root build]]
        set path [file join $root build reports capacitance_libraries_$corner.txt]
        ::wobbit::report::write $path $lines
        puts [join $lines \n]
        puts "capacitance: wrote $path"
        return 0
    }
    if {[llength $arguments]} {
        puts stderr "usage: bin/wobbit capacitance ?--libraries?"
        return 2
    }
    lassign [::wobbit::build::kit $corner] kit facts
    set build [file join $root build]
    lassign [run $facts $kit $build $build [::wobbit::build::library_path $corner] \
        [file join $root signoff pending]] lines problems
    set path [file join $build reports capacitance_$corner.txt]
    ::wobbit::report::write $path $lines
    puts [join $lines \n]
    puts "capacitance: wrote $path"
    return [expr {[llength $problems] ? 1 : 0}]
}

package provide wobbit::stages 0.1
