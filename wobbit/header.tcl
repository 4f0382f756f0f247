package require wobbit::liberty

namespace eval ::wobbit::header {
    # Header statements carried unchanged from the kit library into ours
    variable carried {
        technology delay_model bus_naming_style
        time_unit voltage_unit current_unit pulling_resistance_unit
        leakage_power_unit capacitive_load_unit
        default_max_transition default_operating_conditions operating_conditions
        voltage_map
        input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise
        slew_derate_from_library
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
        nom_process nom_temperature nom_voltage
    }
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1 k 1e3}
}

proc ::wobbit::header::kit_library {corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
}

# "1ns" or {1 pf} to seconds or farads
proc ::wobbit::header::unit_scale {text base} {
    variable prefixes
    set text [string tolower [string map {\" "" , " "} $text]]
    if {![regexp "^\\s*(\[0-9.eE+-\]+)\\s*(\[fpnumk\]?)$base\\s*$" $text -> number prefix]
            || ![string is double -strict $number]} {
        error "unit '$text' is not a multiple of $base"
    }
    return [expr {$number * [dict get $prefixes $prefix]}]
}

proc ::wobbit::header::number {library name} {
    set text [::wobbit::liberty::attribute $library $name]
    if {![string is double -strict $text]} {
        error "header attribute $name is '$text', not a number"
    }
    return [expr {double($text)}]
}

# Facts of a library header. Every figure the characteriser uses comes from here.
proc ::wobbit::header::facts {library} {
    variable carried
    if {[dict get $library type] ne "library"} {
        error "not a library group"
    }
    set facts [dict create name [::wobbit::liberty::name $library]]
    dict set facts time_unit [unit_scale [::wobbit::liberty::attribute $library time_unit] s]
    dict set facts voltage_unit [unit_scale [::wobbit::liberty::attribute $library voltage_unit] v]
    dict set facts capacitance_unit [unit_scale [join [::wobbit::liberty::complex_args $library capacitive_load_unit]] f]
    foreach name {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage nom_temperature default_max_transition
    } {
        dict set facts $name [number $library $name]
    }
    foreach edge {rise fall} {
        set lower [dict get $facts slew_lower_threshold_pct_$edge]
        set upper [dict get $facts slew_upper_threshold_pct_$edge]
        if {!($lower >= 0 && $lower < $upper && $upper <= 100)} {
            error "slew thresholds $lower and $upper of the $edge edge are out of order"
        }
    }
    if {[dict get $facts slew_derate_from_library] <= 0} {
        error "slew_derate_from_library must be positive"
    }

    set corner [::wobbit::liberty::attribute $library default_operating_conditions]
    set conditions [::wobbit::liberty::child $library operating_conditions $corner]
    dict set facts corner $corner
    dict set facts voltage [number $conditions voltage]
    dict set facts temperature [number $conditions temperature]
    if {![regexp {^(tt|ss|ff|sf|fs)_} $corner -> process]} {
        error "operating condition $corner names no process corner"
    }
    dict set facts process $process
    if {abs([dict get $facts voltage] - [dict get $facts nom_voltage]) > 1e-9} {
        error "operating condition $corner is not at nom_voltage"
    }

    set supplies [dict create]
    foreach statement [dict get $library body] {
        if {[dict get $statement kind] eq "complex" && [dict get $statement name] eq "voltage_map"} {
            set texts [lmap argument [dict get $statement args] {lindex $argument 0}]
            dict set supplies [lindex $texts 0] [lindex $texts 1]
        }
    }
    dict set facts voltage_map $supplies

    set statements {}
    foreach statement [dict get $library body] {
        set name [expr {[dict get $statement kind] eq "group" ? [dict get $statement type] : [dict get $statement name]}]
        if {$name in $carried} {
            lappend statements $statement
        }
    }
    dict set facts statements $statements
    return $facts
}

# Input ramp from 0 to 100 % for a table slew, so that its lower to upper
# threshold time divided by the derate equals the slew.
proc ::wobbit::header::full_ramp {facts slew edge} {
    set lower [dict get $facts slew_lower_threshold_pct_$edge]
    set upper [dict get $facts slew_upper_threshold_pct_$edge]
    return [expr {$slew * [dict get $facts slew_derate_from_library] * 100.0 / ($upper - $lower)}]
}

package provide wobbit::header 0.1
