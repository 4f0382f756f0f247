proc dcalc_report {here} {
    # sta passes no arguments to its command file, so the Liberty path comes
    # in the environment.
    if {![info exists ::env(WOBBIT_LIBERTY)] || $::env(WOBBIT_LIBERTY) eq ""} {
        error "WOBBIT_LIBERTY is not set"
    }
    read_liberty $::env(WOBBIT_LIBERTY)
    read_verilog [file join $here chain.v]
    link_design chain
    read_sdc [file join $here chain.sdc]

    # ARCS OF EVERY INSTANCE
    # report_dcalc covers every arc set between two pins, so each pin pair is
    # reported once. A pair is "constant" when OpenSTA has disabled every arc
    # set of it for a tied input. get_timing_edges gives one list of edges per
    # instance, hence the concat.
    set names [lsort -dictionary [lmap instance [get_cells *] {get_full_name $instance}]]
    foreach name $names {
        set instance [get_cells $name]
        puts "dcalc: instance $name [get_property $instance ref_name]"
        set pairs {}
        foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
            set pair [list [get_full_name [$edge from_pin]] [get_full_name [$edge to_pin]]]
            if {![dict exists $pairs $pair]} {
                dict set pairs $pair constant
            }
            if {![$edge is_disabled_constant]} {
                dict set pairs $pair driven
            }
        }
        dict for {pair state} $pairs {
            lassign $pair from to
            puts "dcalc: arc $from $to $state"
            report_dcalc -from [get_pins $from] -to [get_pins $to] -digits 7
        }
    }
    puts "dcalc: end"
}

if {[catch {dcalc_report [file dirname [file normalize [info script]]]} message]} {
    if {![string match Error:* $message]} {
        set message "Error: $message"
    }
    puts $message
    exit 1
}
