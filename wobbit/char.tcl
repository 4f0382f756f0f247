package require wobbit::liberty
package require wobbit::header
package require wobbit::spice

namespace eval ::wobbit::char {
    variable cpu [dict create]    ;# cell and purpose to sessions, transients and CPU seconds
    variable capacitance_definition fitted   ;# of ::wobbit::pincap::definitions
    variable edge_steps 40        ;# maximum steps across the estimated output edge
    variable finest 1.5e-12       ;# no step is set finer than this or a twentieth of the ramp
    variable reltol 1e-6          ;# ngspice's relative tolerance in every characterisation deck
    variable point_transients 2   ;# one transient for each input edge
}

# CPU of the runs behind a result, for the build's report. A result from the
# cache carries the CPU of the run that made it.
proc ::wobbit::char::account {cell purpose count values} {
    variable cpu
    set key [list $cell [regsub {\d+$} $purpose ""]]
    if {![dict exists $cpu $key]} {
        dict set cpu $key [dict create sessions 0 transients 0 seconds 0.0 unknown 0]
    }
    dict with cpu $key {
        incr sessions
        incr transients $count
        if {[dict exists $values _cpu_seconds]} {
            set seconds [expr {$seconds + [dict get $values _cpu_seconds]}]
        } else {
            incr unknown
        }
    }
}

# KIT FILES

proc ::wobbit::char::kit_netlist {} {
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

proc ::wobbit::char::kit_models {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# The section PROCESS of the kit's combined model library (or of PATH) as
# deck lines, with every include made absolute. A .lib card makes ngspice
# read the whole combined library, which costs seconds in every session,
# while the section's own parameters and files are all that a deck needs.
proc ::wobbit::char::models_text {process {path ""}} {
    variable model_texts
    if {$path eq ""} {
        set path [kit_models]
    }
    set key [list $path $process]
    if {[info exists model_texts] && [dict exists $model_texts $key]} {
        return [dict get $model_texts $key]
    }
    if {![file readable $path]} {
        error "the kit's model library $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set directory [file dirname $path]
    set lines {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set code [string trim $line]
        if {!$inside} {
            if {[regexp -nocase "^\\.lib\\s+[list $process]\$" $code]} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl} $code]} {
            set inside 2
            break
        }
        if {$code eq "" || [string index $code 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?$} $code -> name]} {
            lappend lines [format {.include "%s"} [file normalize [file join $directory $name]]]
        } elseif {[regexp -nocase {^\.param\s} $code]} {
            lappend lines $code
        } else {
            error "$path line $number: '$code' in section $process is neither .param nor .include"
        }
    }
    if {$inside != 2} {
        error "$path has no section $process ended by .endl"
    }
    dict set model_texts $key [join $lines \n]
    return [dict get $model_texts $key]
}

proc ::wobbit::char::subckt_ports {netlist cell} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "cell $cell has no subcircuit in $netlist"
    }
    return [regexp -all -inline {\S+} $ports]
}

# The MOSFETs of a cell's subcircuit as {instance model side}, side n or p.
# Each instance is a subcircuit of the kit's models around one BSIM4 device.
proc ::wobbit::char::devices {netlist cell} {
    variable device_lists
    set key [list $netlist $cell]
    if {[info exists device_lists] && [dict exists $device_lists $key]} {
        return [dict get $device_lists $key]
    }
    set channel [open $netlist r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^(x\S+)\s+(.*)$} $line -> instance rest]} {
            set words [regexp -all -inline {\S+} $rest]
            set first [lsearch -glob $words *=*]
            set model [lindex $words [expr {$first < 0 ? "end" : $first - 1}]]
            switch -glob -- $model {
                sky130_fd_pr__nfet_* { set side n }
                sky130_fd_pr__pfet_* { set side p }
                default {
                    error "cell $cell instance $instance is a $model, which is no MOSFET of the kit"
                }
            }
            lappend found [list [string tolower $instance] $model $side]
        }
    }
    if {!$inside} {
        error "cell $cell has no subcircuit in $netlist"
    }
    if {![llength $found]} {
        error "cell $cell has no MOSFET in $netlist"
    }
    dict set device_lists $key $found
    return $found
}

# The delvto instance parameter of a device of the cell under test
proc ::wobbit::char::delvto_name {instance model} {
    return "@m.xdut.$instance.m$model\[delvto\]"
}

# FUNCTIONS AND ARC-STATES

# A Liberty function string as a Tcl expression over the variables of its pins
proc ::wobbit::char::function_expr {function pins} {
    set text [string trim $function]
    if {$text eq ""} {
        error "empty function"
    }
    if {[regexp {[A-Za-z0-9_)]\s+[A-Za-z_(!]} $text]} {
        error "function '$function' uses an implicit AND, which is not understood"
    }
    set expression ""
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set character [string index $text $position]
        if {[regexp -start $position {\A[A-Za-z_][A-Za-z0-9_]*} $text name]} {
            if {$name ni $pins} {
                error "function '$function' names $name, which is not an input"
            }
            append expression "\$$name"
            incr position [string length $name]
            continue
        }
        switch -- $character {
            "!" { append expression "!" }
            "&" - "*" { append expression " && " }
            "|" - "+" { append expression " || " }
            "^" { append expression " ^ " }
            "(" - ")" { append expression $character }
            " " - "\t" {}
            default {
                error "function '$function' has '$character', which is not understood"
            }
        }
        incr position
    }

    # Operators without operands or unbalanced parentheses only show when expr parses it
    if {[catch {evaluate $expression [dict create {*}[concat {*}[lmap pin $pins {list $pin 0}]]]}]} {
        error "function '$function' is not a well-formed expression"
    }
    return $expression
}

proc ::wobbit::char::evaluate {expression assignment} {
    return [apply [list [dict keys $assignment] "expr {($expression) ? 1 : 0}"] {*}[dict values $assignment]]
}

# Every input with each state of the other inputs that makes the output
# follow it, in pin order and counting the side states up in binary.
proc ::wobbit::char::arc_states {function inputs} {
    set expression [function_expr $function $inputs]
    set states {}
    foreach pin $inputs {
        set others [lmap other $inputs {expr {$other eq $pin ? [continue] : $other}}]
        set count [llength $others]
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set side [dict create]
            for {set bit 0} {$bit < $count} {incr bit} {
                dict set side [lindex $others $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
            }
            set low [evaluate $expression [dict merge $side [dict create $pin 0]]]
            set high [evaluate $expression [dict merge $side [dict create $pin 1]]]
            if {$low == $high} {
                continue
            }
            set sense [expr {$high ? "positive_unate" : "negative_unate"}]
            lappend states [dict create pin $pin side $side sense $sense]
        }
    }
    if {![llength $states]} {
        error "function '$function' has no arc"
    }
    foreach pin $inputs {
        if {[lsearch -exact -index 1 $states $pin] < 0} {
            error "function '$function' never depends on input $pin, so $pin has no arc"
        }
    }
    return $states
}

proc ::wobbit::char::state_text {state} {
    set text "[dict get $state pin] ([dict get $state sense])"
    if {[dict size [dict get $state side]]} {
        set parts {}
        dict for {pin value} [dict get $state side] {
            lappend parts $pin=$value
        }
        append text " with [join $parts { }]"
    }
    return $text
}

# CELL INTERFACE

# Pins, function, supplies and area from the kit's cell group. Nothing in it
# that is a table or a capacitance is used.
proc ::wobbit::char::interface {kit_library cell} {
    set group [::wobbit::liberty::child $kit_library cell $cell]
    set inputs {}
    set outputs {}
    set functions [dict create]
    foreach pin [::wobbit::liberty::children $group pin] {
        set name [::wobbit::liberty::name $pin]
        switch -- [::wobbit::liberty::attribute $pin direction] {
            input { lappend inputs $name }
            output {
                lappend outputs $name
                dict set functions $name [string trim [::wobbit::liberty::attribute $pin function] "\""]
            }
            default {
                error "cell $cell pin $name is neither input nor output"
            }
        }
    }
    if {[llength $outputs] != 1} {
        error "cell $cell has [llength $outputs] outputs, and only single-output cells are characterised"
    }
    set supplies [dict create]
    foreach pg [::wobbit::liberty::children $group pg_pin] {
        dict set supplies [::wobbit::liberty::name $pg] [::wobbit::liberty::attribute $pg pg_type]
    }
    set output [lindex $outputs 0]
    return [dict create name $cell group $group inputs $inputs output $output \
        function [dict get $functions $output] supplies $supplies \
        states [arc_states [dict get $functions $output] $inputs]]
}

# Side levels as the reports write them (B=0,C=0 or -)
proc ::wobbit::char::side_text {side} {
    if {![dict size $side]} {
        return -
    }
    set parts {}
    dict for {pin value} $side {
        lappend parts $pin=$value
    }
    return [join $parts ,]
}

# Subcircuit ports as deck nodes: supplies by their pg_type, signals by name
proc ::wobbit::char::port_nodes {cell_interface ports} {
    set nodes {}
    foreach port $ports {
        if {[dict exists $cell_interface supplies $port]} {
            switch -- [dict get $cell_interface supplies $port] {
                primary_power - nwell { lappend nodes vpwr }
                primary_ground - pwell { lappend nodes 0 }
                default {
                    error "supply pin $port has pg_type [dict get $cell_interface supplies $port]"
                }
            }
        } elseif {$port in [dict get $cell_interface inputs] || $port eq [dict get $cell_interface output]} {
            lappend nodes [string tolower $port]
        } else {
            error "subcircuit port $port is not a pin of [dict get $cell_interface name]"
        }
    }
    return $nodes
}

# DECKS

proc ::wobbit::char::number {value} {
    return [format %.6g $value]
}

# Transient window after an input edge. The output transition is taken to
# grow with load from near zero to default_max_transition at max_load, and
# each point checks afterwards that the output has settled.
proc ::wobbit::char::window {facts ramp load max_load} {
    set expected [expr {[dict get $facts default_max_transition] * [dict get $facts time_unit] * $load / $max_load}]
    return [expr {$ramp + 4.0 * $expected + 0.2e-9}]
}

# Maximum step and stop time of the transient of one input edge, set from
# what is known before it runs. The output edge is estimated low, as a fifth
# of the window's load estimate or a twenty-fifth of the input ramp, and
# edge_steps steps cross it; no step is set finer than finest or a twentieth
# of the ramp, whichever is less. bin/wobbit steps holds the rule to runs
# with a 0.1 ps step. A maximum step of exactly 1 ps left ngspice 45 stuck
# at a corner of the input wave ("Timestep too small") at some points, and
# 0.999 of it does not. The transient stops four load estimates and 0.4 ns
# after the ramp ends. With three and 0.2 ns, nor3_1's rising output was
# still 1.5 % short of the rail at the end of a point of the smallest slew
# and load.
proc ::wobbit::char::edge_plan {facts ramp load max_load} {
    variable edge_steps
    variable finest
    set expected [expr {[dict get $facts default_max_transition] * [dict get $facts time_unit] * $load / $max_load}]
    set edge [expr {max($expected / 5.0, $ramp / 25.0)}]
    set step [expr {0.999 * max($edge / $edge_steps, min($ramp / 20.0, $finest))}]
    set stop [expr {50e-12 + $ramp + 4.0 * $expected + 0.4e-9}]
    return [dict create step $step stop $stop]
}

# The two transients of a point, one for each input edge. Each starts from
# the DC operating point of the cell with the input at the level before its
# edge, so no measured edge depends on how long the input dwelt there. A
# point may carry its own maximum step (step) for a reference run.
# Threshold offsets of a point, offset {dVtn dVtp} in mV, on top of the
# kit's delvto that the deck reads into base_<instance>: the alter lines
# with their read-backs, and the shift in volts of each instance. Both are
# empty for a point without offset.
proc ::wobbit::char::offset_alters {cell_interface point tag} {
    set shifts [dict create]
    set alters {}
    if {[dict exists $point offset]} {
        lassign [dict get $point offset] offset_n offset_p
        foreach device [devices [kit_netlist] [dict get $cell_interface name]] {
            lassign $device instance model side
            set shift [expr {($side eq "n" ? $offset_n : $offset_p) / 1000.0}]
            dict set shifts $instance $shift
            set sign [expr {$shift < 0 ? "-" : "+"}]
            lappend alters "alter [delvto_name $instance $model] = base_$instance $sign [number [expr {abs($shift)}]]" \
                "let ${tag}_$instance = [delvto_name $instance $model]" \
                "echo readback ${tag}_$instance \$&${tag}_$instance" \
                "unlet ${tag}_$instance"
        }
    }
    return [list $alters $shifts]
}

# The read-back of each instance's delvto against the kit's base plus the
# shift that EXPECTED holds under delvto, when it holds one
proc ::wobbit::char::check_delvto {values tag expected} {
    if {![dict exists $expected delvto]} {
        return
    }
    dict for {instance shift} [dict get $expected delvto] {
        set base [readback_values $values base_$instance]
        set got [readback_values $values ${tag}_$instance]
        if {![is_number $base] || ![is_number $got] || abs($got - ($base + $shift)) > 1e-9} {
            error "$tag: delvto of $instance reads back as '$got', not $shift V on the kit's '$base'"
        }
    }
}

proc ::wobbit::char::point_text {facts cell_interface point max_load} {
    set state [dict get $point state]
    set tag [dict get $point tag]
    set vdd [dict get $facts voltage]
    set slew [expr {[dict get $point slew] * [dict get $facts time_unit]}]
    set load [expr {[dict get $point load] * [dict get $facts capacitance_unit]}]
    set input [string tolower [dict get $state pin]]
    set output [string tolower [dict get $cell_interface output]]

    lassign [offset_alters $cell_interface $point $tag] offset_alters shifts

    # The output edge that follows each input edge
    if {[dict get $state sense] eq "negative_unate"} {
        set outputs {rise fall fall rise}
    } else {
        set outputs {rise rise fall fall}
    }
    set blocks {}
    set edges [dict create]
    set first 1
    foreach {in out} $outputs {
        set edge_tag $tag[string index $in 0]
        set ramp [::wobbit::header::full_ramp $facts $slew $in]
        set plan [edge_plan $facts $ramp $load $max_load]
        set step [dict get $plan step]
        if {[dict exists $point step]} {
            set step [dict get $point step]
        }
        set stop [dict get $plan stop]
        set t1 50e-12
        set t2 [expr {$t1 + $ramp}]
        set from [expr {$in eq "rise" ? 0.0 : $vdd}]
        set to [expr {$vdd - $from}]

        # Every wave ends past the stop time, so that no source corner falls
        # on it. That did not cure the "Timestep too small" that ngspice 45
        # gave at the stop time of one point of the nor3_1 grid study: its
        # time points came 4e-21 s short of the stop time, whatever the waves.
        set wave_end [expr {2.0 * $stop}]

        set alters {}
        foreach pin [dict get $cell_interface inputs] {
            set source v[string tolower $pin]
            if {$pin eq [dict get $state pin]} {
                set wave [list 0 $from $t1 $from $t2 $to $wave_end $to]
            } elseif {$first} {
                set level [expr {[dict get $state side $pin] ? $vdd : 0}]
                set wave [list 0 $level $wave_end $level]
            } else {
                continue
            }
            set wave [lmap value $wave {number $value}]

            # Every read-back vector is dropped after its echo, because ngspice
            # keeps them in its constant plot and every later let slows down
            # with their number
            lappend alters "alter @$source\[pwl\] = \[ $wave \]" \
                "let ${edge_tag}_$source = @$source\[pwl\]" \
                "echo readback ${edge_tag}_$source \$&${edge_tag}_$source" \
                "unlet ${edge_tag}_$source"
        }
        if {$first} {
            lappend alters {*}$offset_alters
        }

        set lower [expr {[dict get $facts slew_lower_threshold_pct_$out] * $vdd / 100.0}]
        set upper [expr {[dict get $facts slew_upper_threshold_pct_$out] * $vdd / 100.0}]
        if {$out eq "rise"} {
            lassign [list $lower $upper] slew_from slew_to
        } else {
            lassign [list $upper $lower] slew_from slew_to
        }
        set values [dict create TAG $edge_tag ARC [state_text $state] SLEW [number $slew] \
            LOAD [number $load] INEDGE $in OUTEDGE $out ALTERS [join $alters \n] \
            STEP [number $step] STOP [number $stop] T1 [number $t1] \
            TEND [number [expr {$stop - 2.0 * $step}]] INPUT $input OUTPUT $output \
            IN [number [expr {[dict get $facts input_threshold_pct_$in] * $vdd / 100.0}]] \
            OUT [number [expr {[dict get $facts output_threshold_pct_$out] * $vdd / 100.0}]] \
            FROM [number $slew_from] TO [number $slew_to]]
        lappend blocks [::wobbit::spice::render [::wobbit::spice::template arc_point.sp] $values]
        dict set edges $in [dict create tag $edge_tag output $out waves [readbacks $alters]]
        set first 0
    }

    dict set point expected [dict create edges $edges load [number $load]]
    if {[dict exists $point offset]} {
        dict set point expected delvto $shifts
    }
    return [list [join $blocks \n] $point]
}

proc ::wobbit::char::readbacks {alters} {
    set waves [dict create]
    foreach line $alters {
        if {[regexp {^alter @(\S+)\[pwl\] = \[ (.*) \]$} $line -> source wave]} {
            dict set waves $source $wave
        }
    }
    return $waves
}

# The values a point's two transients print, r for the rising input edge
# and f for the falling one
proc ::wobbit::char::point_names {tag} {
    set names {}
    foreach edge {r f} {
        foreach name {delay slew start end} {
            lappend names $tag${edge}_$name
        }
    }
    return $names
}

# One deck for a list of points of one cell, at ngspice's relative tolerance
# TOLERANCE or else the project's, with the points of KIND (a namespace with
# point_text and point_names). Returns the job for the runner and the points
# with what each must read back.
proc ::wobbit::char::deck {facts cell_interface points max_load name {tolerance ""} {kind ::wobbit::char}} {
    variable reltol
    if {$tolerance eq ""} {
        set tolerance $reltol
    }
    set cell [dict get $cell_interface name]
    set ports [subckt_ports [kit_netlist] $cell]
    set sources {}
    foreach pin [dict get $cell_interface inputs] {
        lappend sources "v[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
    }
    set blocks {}
    set expect {}
    set checked {}

    # Offset points add to the kit's delvto, so the session reads it before its first alter
    set offsets 0
    foreach point $points {
        incr offsets [dict exists $point offset]
    }
    if {$offsets} {
        set lines [list "* delvto of the kit"]
        foreach device [devices [kit_netlist] $cell] {
            lassign $device instance model
            lappend lines "let base_$instance = [delvto_name $instance $model]" \
                "echo readback base_$instance \$&base_$instance"
        }
        lappend blocks [join $lines \n]
    }

    foreach point $points {
        lassign [${kind}::point_text $facts $cell_interface $point $max_load] text point
        lappend blocks $text
        lappend checked $point
        lappend expect {*}[${kind}::point_names [dict get $point tag]]
    }
    set text [::wobbit::spice::render [::wobbit::spice::template arc.sp] [dict create \
        TITLE "wobbit $name" RELTOL [number $tolerance] MODELS [models_text [dict get $facts process]] \
        NETLIST [kit_netlist] TEMPERATURE [number [dict get $facts temperature]] \
        VDD [number [dict get $facts voltage]] SOURCES [join $sources \n] \
        OUTPUT [string tolower [dict get $cell_interface output]] \
        PORTS [join [port_nodes $cell_interface $ports] { }] CELL $cell POINTS [join $blocks \n]]]
    return [list [dict create name $name deck $text expect $expect] $checked]
}

# RESULTS

proc ::wobbit::char::readback_values {values name} {
    if {![dict exists $values $name]} {
        error "no read-back of $name"
    }
    return [dict get $values $name]
}

# What one point measured, in seconds and farads, after the read-back and
# settling checks. Any doubt about the run is an error, never a guess.
proc ::wobbit::char::point_result {facts values point} {
    set tag [dict get $point tag]
    set expected [dict get $point expected]
    set vdd [dict get $facts voltage]

    check_delvto $values $tag $expected

    set result [dict create]
    set derate [dict get $facts slew_derate_from_library]
    set levels [dict create rise $vdd fall 0.0]
    dict for {input edge} [dict get $expected edges] {
        set edge_tag [dict get $edge tag]
        set got [readback_values $values ${edge_tag}_cload]
        if {![same_numbers $got [dict get $expected load]]} {
            error "$edge_tag: load reads back as $got, not [dict get $expected load]"
        }
        dict for {source wave} [dict get $edge waves] {
            set got [readback_values $values ${edge_tag}_$source]
            if {![same_numbers $got $wave]} {
                error "$edge_tag: source $source reads back as '$got', not '$wave'"
            }
        }
        set output [dict get $edge output]
        set end [dict get $levels $output]
        foreach {name level} [list start [expr {$vdd - $end}] end $end] {
            set value [readback_values $values ${edge_tag}_$name]
            if {![is_number $value] || abs($value - $level) > 0.01 * $vdd} {
                error "$edge_tag: output is at $value V at the $name of its window, not within 1 % of $level V"
            }
        }
        dict set result cell_$output [readback_values $values ${edge_tag}_delay]
        set slew [readback_values $values ${edge_tag}_slew]
        if {[is_number $slew]} {
            set slew [expr {$slew / $derate}]
        }
        dict set result ${output}_transition $slew
    }
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $result $name] || ![is_number [dict get $result $name]]} {
            error "$tag: $name is not a number"
        }
    }
    if {[dict get $result rise_transition] <= 0 || [dict get $result fall_transition] <= 0} {
        error "$tag: a transition is not positive"
    }
    return $result
}

# A finite number: string is double also takes nan and inf
proc ::wobbit::char::is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

proc ::wobbit::char::check_points {facts points values} {
    foreach point $points {
        point_result $facts $values $point
    }
}

proc ::wobbit::char::same_numbers {got wanted} {
    if {[llength $got] != [llength $wanted]} {
        return 0
    }
    foreach a $got b $wanted {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            return 0
        }
        if {abs($a - $b) > 2e-5 * max(abs($a), abs($b)) + 1e-30} {
            return 0
        }
    }
    return 1
}

# SIMULATION OF POINT SETS

# Points are dicts with state (an index into the cell's arc-states), slew and
# load in library units. Offset runs add offset {dVtn dVtp} in mV, and a
# reference run its own maximum step (step) in seconds and relative tolerance
# TOLERANCE. Points of another KIND (wobbit::dwell) carry its own keys.
# Points are split into sessions of at most CHUNK points, or run in one
# session when CHUNK is 0. Returns the job list and how to read each job back.
proc ::wobbit::char::prepare {facts cell_interface points max_load purpose {chunk 0} {tolerance ""} {kind ::wobbit::char}} {
    if {$chunk < 1} {
        set chunk [expr {max(1, [llength $points])}]
    }
    set cell [dict get $cell_interface name]
    set short [string map {sky130_fd_sc_hd__ ""} $cell]
    set states [dict get $cell_interface states]
    set jobs {}
    set tagged {}
    set part 0
    for {set first 0} {$first < [llength $points]} {incr first $chunk} {
        set group {}
        set index $first
        foreach point [lrange $points $first [expr {$first + $chunk - 1}]] {
            set number [dict get $point state]
            if {![string is integer -strict $number] || $number < 0 || $number >= [llength $states]} {
                error "$cell has no arc-state '$number'"
            }
            lappend group [dict merge $point [dict create tag p$index state [lindex $states $number]]]
            incr index
        }
        set name [format %s_%s_%s_%02d $short [dict get $facts corner] $purpose $part]
        lassign [deck $facts $cell_interface $group [expr {$max_load * [dict get $facts capacitance_unit]}] \
            $name $tolerance $kind] job checked
        dict set job check [list ${kind}::check_points $facts $checked]
        lappend jobs $job
        lappend tagged $name $checked
        incr part
    }
    return [list $jobs [dict create cell $cell purpose $purpose tagged $tagged kind $kind]]
}

proc ::wobbit::char::collect {facts reading outputs} {
    set kind [dict get $reading kind]
    set results {}
    foreach {name checked} [dict get $reading tagged] {
        if {![dict exists $outputs $name]} {
            error "no values of session $name"
        }
        set values [dict get $outputs $name]
        account [dict get $reading cell] [dict get $reading purpose] \
            [expr {[set ${kind}::point_transients] * [llength $checked]}] $values
        foreach point $checked {
            lappend results [${kind}::point_result $facts $values $point]
        }
    }
    return $results
}

# Several point sets, of one cell or several, in one pool of workers.
# Each request is {cell_interface points max_load purpose ?chunk? ?tolerance?}.
# Returns one result list per request.
proc ::wobbit::char::simulate_many {facts requests build} {
    set jobs {}
    set readings {}
    foreach request $requests {
        lassign $request cell_interface points max_load purpose chunk tolerance
        if {$chunk eq ""} {
            set chunk 0
        }
        lassign [prepare $facts $cell_interface $points $max_load $purpose $chunk $tolerance] more reading
        lappend jobs {*}$more
        lappend readings $reading
    }
    set outputs [::wobbit::spice::run_jobs $jobs $build]
    return [lmap reading $readings {collect $facts $reading $outputs}]
}

proc ::wobbit::char::simulate {facts cell_interface points max_load purpose build {chunk 0}} {
    return [lindex [simulate_many $facts [list [list $cell_interface $points $max_load $purpose $chunk]] $build] 0]
}

# TABLES

# The arcs of a cell as written: one timing group per input and sense, each
# from one or more arc-states (indexes into the cell's states).
proc ::wobbit::char::arcs {cell_interface} {
    set arcs [dict create]
    set index 0
    foreach state [dict get $cell_interface states] {
        dict lappend arcs [list [dict get $state pin] [dict get $state sense]] $index
        incr index
    }
    return $arcs
}

# Per point and output edge, the slowest arc-state supplies both the delay
# and the transition.
proc ::wobbit::char::slowest {results} {
    if {![llength $results]} {
        error "no arc-state results"
    }
    foreach result $results {
        foreach edge {rise fall} {
            if {![is_number [dict get $result cell_$edge]]} {
                error "cell_$edge '[dict get $result cell_$edge]' is not a number"
            }
        }
    }
    set chosen [lindex $results 0]
    foreach result [lrange $results 1 end] {
        foreach edge {rise fall} {
            if {[dict get $result cell_$edge] > [dict get $chosen cell_$edge]} {
                dict set chosen cell_$edge [dict get $result cell_$edge]
                dict set chosen ${edge}_transition [dict get $result ${edge}_transition]
            }
        }
    }
    return $chosen
}

proc ::wobbit::char::geometric_middle {values} {
    return [expr {sqrt([lindex $values 0] * [lindex $values end])}]
}

# Grid points of every arc-state
proc ::wobbit::char::grid_points {cell_interface grid} {
    set points {}
    set count [llength [dict get $cell_interface states]]
    for {set state 0} {$state < $count} {incr state} {
        foreach slew [dict get $grid slew] {
            foreach load [dict get $grid load] {
                lappend points [dict create state $state slew $slew load $load]
            }
        }
    }
    return $points
}

# The load at which the slower output transition reaches default_max_transition
# at the largest slew, from the last slew row of the grid. Linear between the
# two loads that bracket it; beyond the last load by at most a tenth of it.
proc ::wobbit::char::max_capacitance {facts loads row_transitions} {
    set limit [dict get $facts default_max_transition]
    if {[llength $loads] < 2 || [llength $loads] != [llength $row_transitions]} {
        error "max_capacitance needs a row of at least two loads"
    }
    if {[lindex $row_transitions 0] >= $limit} {
        error "transition exceeds default_max_transition already at the smallest load"
    }
    foreach previous [lrange $row_transitions 0 end-1] next [lrange $row_transitions 1 end] {
        if {![is_number $previous] || ![is_number $next] || $next <= $previous} {
            error "transition does not grow with load at the largest slew: $row_transitions"
        }
    }
    set last [expr {[llength $loads] - 1}]
    for {set index 1} {$index <= $last} {incr index} {
        if {[lindex $row_transitions $index] >= $limit || $index == $last} {
            set c0 [lindex $loads [expr {$index - 1}]]
            set c1 [lindex $loads $index]
            set t0 [lindex $row_transitions [expr {$index - 1}]]
            set t1 [lindex $row_transitions $index]
            if {$t1 <= $t0} {
                error "transition does not grow with load between $c0 and $c1"
            }
            set load [expr {$c0 + ($limit - $t0) * ($c1 - $c0) / ($t1 - $t0)}]
            if {$load > 1.1 * [lindex $loads end]} {
                error "max_capacitance lies at $load, past the last grid load [lindex $loads end] by more than a tenth"
            }
            return $load
        }
    }
}

# Of several last-slew rows of transitions, the one that reaches
# default_max_transition at the lowest load: the first load where it does,
# interpolated, or else extrapolated from the last two loads. The other
# states may reach it far beyond the grid, as the positive-unate states of
# xnor2_1 do, and only the limiting row goes on to max_capacitance.
proc ::wobbit::char::limiting_row {facts loads rows} {
    set limit [dict get $facts default_max_transition]
    if {![llength $rows]} {
        error "no transition rows to compare"
    }
    set lowest ""
    foreach row $rows {
        if {[llength $row] != [llength $loads] || [llength $loads] < 2} {
            error "a transition row does not match its [llength $loads] loads"
        }
        set index [llength $loads]
        for {set column 0} {$column < [llength $loads]} {incr column} {
            if {![is_number [lindex $row $column]]} {
                error "transition '[lindex $row $column]' is not a number"
            }
            if {[lindex $row $column] >= $limit} {
                set index $column
                break
            }
        }
        set index [expr {min(max($index, 1), [llength $loads] - 1)}]
        lassign [lrange $loads $index-1 $index] c0 c1
        lassign [lrange $row $index-1 $index] t0 t1
        set estimate [expr {$t1 > $t0 ? $c0 + ($limit - $t0) * ($c1 - $c0) / ($t1 - $t0) : Inf}]
        if {$lowest eq "" || $estimate < [lindex $lowest 0]} {
            set lowest [list $estimate $row]
        }
    }
    return [lindex $lowest 1]
}

# Measures cells on their grids, the pin capacitance of every input by
# each candidate definition, and the ladders of the stage set, in one pool
# of workers, and then the stage set's real pins, which the ladders choose.
# Each request is {cell_interface grid}, REFERENCE the same of the
# reference driver of the capacitance, and STAGE_SET a dict of kit, drivers
# (every cell to its interface and grid) and chains (the two chain
# netlists). Returns each cell's tables in library units.
proc ::wobbit::char::characterise_many {facts requests reference build stage_set} {
    package require wobbit::pincap
    package require wobbit::stageset
    set jobs {}
    set readings {}
    foreach request $requests {
        lassign $request cell_interface grid
        if {abs([lindex [dict get $grid slew] end] - [dict get $facts default_max_transition]) > 1e-9} {
            error "the last slew index of [dict get $cell_interface name] is not default_max_transition"
        }
        lassign [prepare $facts $cell_interface [grid_points $cell_interface $grid] \
            [lindex [dict get $grid load] end] grid] more reading
        lappend jobs {*}$more
        lappend readings $reading
    }
    lassign [::wobbit::pincap::prepare $facts $requests $reference] more capacitance_reading
    lappend jobs {*}$more
    set drivers [dict get $stage_set drivers]
    lappend jobs {*}[dict values [::wobbit::stageset::ladder_jobs $facts $drivers]]

    set outputs [::wobbit::spice::run_jobs $jobs $build]
    set candidates [::wobbit::pincap::collect $facts $capacitance_reading $outputs]
    set receivers [dict create]
    foreach request $requests {
        set cell_interface [lindex $request 0]
        dict set receivers [dict get $cell_interface name] $cell_interface
    }
    set stages [::wobbit::stageset::measure $facts [dict get $stage_set kit] $drivers $receivers \
        [dict get $stage_set chains] $build $outputs]
    dict for {cell pins} [::wobbit::stageset::capacitances $facts $stages] {
        dict for {pin edges} $pins {
            dict set candidates $cell $pin fitted $edges
        }
    }
    account stage_set ladder [dict get $stages cpu ladder_transients] [dict create _cpu_seconds [dict get $stages cpu ladder]]
    account stage_set real [dict get $stages cpu real_transients] [dict create _cpu_seconds [dict get $stages cpu real]]

    set measured {}
    foreach request $requests reading $readings {
        set cell [dict get [lindex $request 0] name]
        lappend measured [tables $facts {*}$request [collect $facts $reading $outputs] [dict get $candidates $cell]]
    }
    return $measured
}

proc ::wobbit::char::characterise {facts cell_interface grid reference build stage_set} {
    return [lindex [characterise_many $facts [list [list $cell_interface $grid]] $reference $build $stage_set] 0]
}

# The rise and fall capacitance of every input by the chosen definition
proc ::wobbit::char::chosen_capacitance {candidates} {
    variable capacitance_definition
    set chosen [dict create]
    dict for {pin entries} $candidates {
        if {![dict exists $entries $capacitance_definition]} {
            error "pin $pin has no $capacitance_definition capacitance"
        }
        dict set chosen $pin [dict get $entries $capacitance_definition]
    }
    return $chosen
}

proc ::wobbit::char::tables {facts cell_interface grid results candidates} {
    set slews [dict get $grid slew]
    set loads [dict get $grid load]
    set time [dict get $facts time_unit]
    set capacitance_unit [dict get $facts capacitance_unit]

    set per_state [llength $slews]
    set per_state [expr {$per_state * [llength $loads]}]
    set tables [dict create]
    set states [dict create]
    set limits {}
    dict for {arc members} [arcs $cell_interface] {
        set rows [dict create]
        foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
            dict set rows $quantity {}
        }
        set index 0
        foreach slew $slews {
            foreach quantity [dict keys $rows] {
                set row($quantity) {}
            }
            foreach load $loads {
                set chosen [slowest [lmap member $members {
                    lindex $results [expr {$member * $per_state + $index}]
                }]]
                foreach quantity [dict keys $rows] {
                    lappend row($quantity) [expr {[dict get $chosen $quantity] / $time}]
                }
                incr index
            }
            foreach quantity [dict keys $rows] {
                dict lappend rows $quantity $row($quantity)
            }
        }
        dict set tables $arc $rows

        # Every arc-state's own tables, before the slowest is chosen
        foreach member $members {
            set first [expr {$member * $per_state}]
            foreach quantity [dict keys $rows] {
                set state_rows {}
                for {set line 0} {$line < [llength $slews]} {incr line} {
                    set values {}
                    for {set column 0} {$column < [llength $loads]} {incr column} {
                        set result [lindex $results [expr {$first + $line * [llength $loads] + $column}]]
                        lappend values [expr {[dict get $result $quantity] / $time}]
                    }
                    lappend state_rows $values
                }
                dict set states $member $quantity $state_rows
            }
        }
        foreach member $members {
            set first [expr {$member * $per_state + ([llength $slews] - 1) * [llength $loads]}]
            set transitions {}
            for {set column 0} {$column < [llength $loads]} {incr column} {
                set result [lindex $results [expr {$first + $column}]]
                lappend transitions [expr {max([dict get $result rise_transition], [dict get $result fall_transition]) / $time}]
            }
            lappend limits $transitions
        }
    }
    set max_capacitance [max_capacitance $facts $loads [limiting_row $facts $loads $limits]]

    foreach pin [dict get $cell_interface inputs] {
        if {![dict exists $candidates $pin]} {
            error "input $pin of [dict get $cell_interface name] has no capacitance"
        }
    }
    return [dict create cell [dict get $cell_interface name] grid $grid tables $tables states $states \
        capacitance [chosen_capacitance $candidates] candidates $candidates max_capacitance $max_capacitance]
}

# LIBERTY

proc ::wobbit::char::template_name {cell} {
    return "wobbit_[string map {sky130_fd_sc_hd__ {}} $cell]"
}

proc ::wobbit::char::template_group {cell grid} {
    set number ::wobbit::liberty::number
    return [::wobbit::liberty::group lu_table_template [list [template_name $cell]] [list \
        [::wobbit::liberty::simple variable_1 input_net_transition] \
        [::wobbit::liberty::simple variable_2 total_output_net_capacitance] \
        [::wobbit::liberty::complex index_1 [list [join [lmap value [dict get $grid slew] {$number $value}] {, }]] 1] \
        [::wobbit::liberty::complex index_2 [list [join [lmap value [dict get $grid load] {$number $value}] {, }]] 1]]]
}

# The kit's cell group with its tables, capacitances, power and leakage
# replaced by ours or dropped.
proc ::wobbit::char::cell_group {cell_interface measured} {
    set kit [dict get $cell_interface group]
    set cell [dict get $cell_interface name]
    set kept_cell {area cell_footprint pg_pin}
    set kept_pin {direction function related_power_pin related_ground_pin power_down_function}
    set body {}
    foreach statement [dict get $kit body] {
        set kind [dict get $statement kind]
        set name [expr {$kind eq "group" ? [dict get $statement type] : [dict get $statement name]}]
        if {$name eq "pin"} {
            lappend body [pin_group $cell_interface $measured $statement $kept_pin]
        } elseif {$name in $kept_cell} {
            lappend body $statement
        }
    }
    return [::wobbit::liberty::group cell [list $cell] $body]
}

# An input's capacitance attributes from {rise R fall F}. The capacitance
# that a tool without the edge values takes is their mean.
proc ::wobbit::char::capacitance_attributes {edges} {
    set number ::wobbit::liberty::number
    set rise [dict get $edges rise]
    set fall [dict get $edges fall]
    return [dict create capacitance [$number [expr {($rise + $fall) / 2.0}]] \
        rise_capacitance [$number $rise] fall_capacitance [$number $fall]]
}

proc ::wobbit::char::pin_group {cell_interface measured pin kept} {
    set name [::wobbit::liberty::name $pin]
    set number ::wobbit::liberty::number
    set body {}
    foreach statement [dict get $pin body] {
        if {[dict get $statement kind] eq "simple" && [dict get $statement name] in $kept} {
            lappend body $statement
        }
    }
    if {$name in [dict get $cell_interface inputs]} {
        dict for {attribute value} [capacitance_attributes [dict get $measured capacitance $name]] {
            lappend body [::wobbit::liberty::simple $attribute $value]
        }
        return [::wobbit::liberty::group pin [list $name] $body]
    }

    lappend body [::wobbit::liberty::simple max_capacitance [$number [dict get $measured max_capacitance]]]
    set cell [dict get $cell_interface name]
    set grid [dict get $measured grid]
    set arcs [arcs $cell_interface]
    dict for {arc tables} [dict get $measured tables] {
        lassign $arc related sense
        lappend body [timing_group $cell $grid $related $sense {} $tables]

        # A tied side state is timed by its own group, and the group without
        # when, the slowest state, stays for side inputs that logic drives
        set members [dict get $arcs $arc]
        if {[llength $members] > 1} {
            foreach member $members {
                lappend body [timing_group $cell $grid $related $sense \
                    [dict get [lindex [dict get $cell_interface states] $member] side] [dict get $measured states $member]]
            }
        }
    }
    return [::wobbit::liberty::group pin [list $name] $body]
}

# A combinational timing group of the four TABLES, with when and sdf_cond
# of SIDE unless it is empty
proc ::wobbit::char::timing_group {cell grid related sense side tables} {
    set timing [list [::wobbit::liberty::simple related_pin $related 1] \
        [::wobbit::liberty::simple timing_sense $sense] \
        [::wobbit::liberty::simple timing_type combinational]]
    if {[dict size $side]} {
        lappend timing [::wobbit::liberty::simple when [when_text $side] 1] \
            [::wobbit::liberty::simple sdf_cond [sdf_cond_text $side] 1]
    }
    foreach quantity {cell_rise rise_transition cell_fall fall_transition} {
        lappend timing [::wobbit::liberty::table_group $quantity [template_name $cell] \
            [dict get $grid slew] [dict get $grid load] [dict get $tables $quantity]]
    }
    return [::wobbit::liberty::group timing {} $timing]
}

# A side state as a when condition, {A1 0 A2 1} as !A1&A2
proc ::wobbit::char::when_text {side} {
    return [join [lmap {pin value} $side {expr {$value ? $pin : "!$pin"}}] &]
}

# The same as an SDF condition, {A1 0 A2 1} as A1 == 1'b0 && A2 == 1'b1
proc ::wobbit::char::sdf_cond_text {side} {
    return [join [lmap {pin value} $side {format "%s == 1'b%d" $pin $value}] " && "]
}

# The arc-states of a measured cell, each as a timing group of its own with
# its side state as when, before the slowest state of an arc is chosen. The
# die scaler takes each state's values from it.
proc ::wobbit::char::state_library {facts name measured cell_interface} {
    set cell [dict get $measured cell]
    set grid [dict get $measured grid]
    set output [dict get $cell_interface output]
    set body [list [::wobbit::liberty::simple direction output]]
    set index 0
    foreach state [dict get $cell_interface states] {
        lappend body [timing_group $cell $grid [dict get $state pin] [dict get $state sense] \
            [dict get $state side] [dict get $measured states $index]]
        incr index
    }
    set cell_group [::wobbit::liberty::group cell [list $cell] \
        [list [::wobbit::liberty::group pin [list $output] $body]]]
    set library [::wobbit::liberty::group library [list $name] \
        [concat [dict get $facts statements] [list [template_group $cell $grid] $cell_group]]]
    dict unset library kind
    return $library
}

# A library of the kit header facts, one template per cell and the cells
proc ::wobbit::char::library {facts name measured_cells cell_interfaces} {
    set body [dict get $facts statements]
    set cells {}
    foreach measured $measured_cells cell_interface $cell_interfaces {
        lappend body [template_group [dict get $measured cell] [dict get $measured grid]]
        lappend cells [cell_group $cell_interface $measured]
    }
    set library [::wobbit::liberty::group library [list $name] [concat $body $cells]]
    dict unset library kind
    return $library
}

package provide wobbit::char 0.1
