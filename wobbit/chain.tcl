package require wobbit::spice
package require wobbit::char

namespace eval ::wobbit::chain {
    variable supplies {VGND VNB VPB VPWR}
}

proc ::wobbit::chain::names {text where} {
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

# NETLIST

# The chain of a gate-level netlist, as a dict of module, input, output,
# stages (the main path from input to output) and sides (cells hung on a
# net of the main path whose output goes nowhere). Each stage and side is a
# dict of instance, cell, pin (the driven input), ties (pin to 0 or 1),
# input and output nets, output_pin, line and sense. Only one module of
# plain nets, tie constants and one instance per line is understood. KIT is
# the kit's Liberty dict, which gives every cell's pins and function.
proc ::wobbit::chain::read_netlist {path kit} {
    variable supplies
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
    set input [lindex $inputs 0]
    set output [lindex $outputs 0]

    # Cells, pins and drivers in file order
    set netlist [::wobbit::char::kit_netlist]
    set interfaces [dict create]
    set drivers [dict create]
    set takers [dict create]
    set order [lsort -integer -index 1 [lmap {instance entry} $instances {list $instance [dict get $entry line]}]]
    foreach item $order {
        lassign $item instance line
        set entry [dict get $instances $instance]
        set cell [dict get $entry cell]
        set where "$path line $line"
        if {![dict exists $interfaces $cell]} {
            if {[catch {::wobbit::char::subckt_ports $netlist $cell} cell_ports]} {
                error "$where: $instance is a $cell, which is no cell of the kit's netlist"
            }
            if {[catch {::wobbit::char::interface $kit $cell} cell_interface]} {
                error "$where: $instance is a $cell, which cannot be a stage: $cell_interface"
            }
            dict set interfaces $cell [dict create ports $cell_ports interface $cell_interface]
        }
        set cell_ports [dict get $interfaces $cell ports]
        set output_pin [dict get $interfaces $cell interface output]
        set signals [lmap port $cell_ports {expr {$port in $supplies ? [continue] : $port}}]

        set pins [dict get $entry pins]
        foreach pin [dict keys $pins] {
            if {$pin ni $signals} {
                error "$where: pin $pin of $instance is no signal pin of $cell"
            }
        }
        foreach port $signals {
            if {![dict exists $pins $port]} {
                error "$where: pin $port of $instance has no net"
            }
        }

        set nets {}
        dict for {pin net} $pins {
            if {[string match 1'b* $net]} {
                continue
            }
            if {$net in $nets} {
                error "$where: $instance has net $net on two pins"
            }
            lappend nets $net
        }
        if {[llength $nets] != 2} {
            error "$where: $instance connects [llength $nets] nets, where a stage connects its input and its output"
        }
        set driven [dict get $pins $output_pin]
        if {[string match 1'b* $driven]} {
            error "$where: $instance has its output $output_pin on the constant $driven"
        }
        if {$driven eq $input} {
            error "$where: $instance drives $driven, which is the input port"
        }
        if {[dict exists $drivers $driven]} {
            error "$where: $instance drives $driven, which [dict get $drivers $driven] drives already"
        }
        dict set drivers $driven $instance

        set ties [dict create]
        dict for {pin net} $pins {
            if {[string match 1'b* $net]} {
                dict set ties $pin [string index $net end]
            } elseif {$pin ne $output_pin} {
                set taken_pin $pin
                set taken $net
            }
        }
        dict lappend takers $taken $instance
        dict set instances $instance stage [dict create instance $instance cell $cell pin $taken_pin ties $ties \
            input $taken output $driven output_pin $output_pin line $line]
    }

    # Walk from the input to the output. At every net one taker carries the
    # chain on, and any other must be a side load whose output goes nowhere.
    set stages {}
    set sides {}
    set visited {}
    set net $input
    set previous ""
    while 1 {
        set next [expr {[dict exists $takers $net] ? [dict get $takers $net] : {}}]
        if {$net eq $output} {
            if {[llength $next]} {
                set other [lindex $next 0]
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
        set carriers {}
        set hung {}
        foreach instance $next {
            set driven [dict get $instances $instance stage output]
            if {$driven eq $output || [dict exists $takers $driven]} {
                lappend carriers $instance
            } else {
                lappend hung $instance
            }
        }

        # With no carrier the first taker goes on, so that the walk stops
        # at its output with the error of a chain that ends there
        if {![llength $carriers]} {
            set carriers [lrange $hung 0 0]
            set hung [lrange $hung 1 end]
        }
        if {[llength $carriers] > 1} {
            set other [lindex $carriers 1]
            error "$path line [dict get $instances $other line]: $other takes $net, which [lindex $carriers 0] takes already"
        }
        set instance [lindex $carriers 0]
        if {$instance in $visited} {
            error "$path line [dict get $instances $instance line]: $instance closes a loop"
        }
        lappend visited $instance
        lappend stages [dict get $instances $instance stage]
        foreach side $hung {
            lappend visited $side
            lappend sides [dict get $instances $side stage]
        }
        set previous $instance
        set net [dict get $instances $instance stage output]
    }
    foreach item $order {
        lassign $item instance line
        if {$instance ni $visited} {
            error "$path line $line: $instance does not continue the chain"
        }
    }

    # Senses at the ties
    foreach group {stages sides} {
        set $group [lmap stage [set $group] {
            set cell_interface [dict get $interfaces [dict get $stage cell] interface]
            if {[catch {sense $cell_interface $stage} found]} {
                error "$path line [dict get $stage line]: $found"
            }
            dict set stage sense $found
        }]
    }
    return [dict create module $module input $input output $output stages $stages sides $sides]
}

# SENSES

# The sense of a stage from its cell's function at its ties. The driven pin
# must be an input, every other input must be tied, and the ties must let
# the driven pin through.
proc ::wobbit::chain::sense {cell_interface stage} {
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

proc ::wobbit::chain::output_edge {sense edge} {
    switch -- $sense {
        positive_unate { return $edge }
        negative_unate { return [expr {$edge eq "rise" ? "fall" : "rise"}] }
        default {
            error "sense '$sense' is neither positive_unate nor negative_unate"
        }
    }
}

package provide wobbit::chain 0.1
