namespace eval ::wobbit::fit {
    # Threshold offsets {dVtn dVtp} in mV that every quadratic is fitted to
    variable offsets {{0 0} {30 0} {-30 0} {60 0} {-60 0} {0 30} {0 -30} {0 60} {0 -60} {60 60}}
    variable checks {{-45 20} {25 -50}}     ;# offsets a fit never sees
    variable terms {n p nn pp np}
}

# The five terms of the quadratic at one offset
proc ::wobbit::fit::row {n p} {
    return [list $n $p [expr {$n * $n}] [expr {$p * $p}] [expr {$n * $p}]]
}

# Least-squares quadratic without a constant, change = a n + b p + c n^2 +
# d p^2 + e n p, fitted to CHANGES, a dict of {n p} to the change from the
# nominal run. Every offset of the list must be there once, with a number,
# and the nominal one with a change of zero. Returns {a b c d e}.
proc ::wobbit::fit::quadratic {changes {wanted ""}} {
    variable offsets
    if {$wanted eq ""} {
        set wanted $offsets
    }
    if {[catch {dict size $changes} size]} {
        error "fit: the changes are not a dict of offsets"
    }
    foreach offset $wanted {
        if {![dict exists $changes $offset]} {
            error "fit: no run at offset ($offset) mV"
        }
        set value [dict get $changes $offset]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "fit: the change at ($offset) mV is '$value', not a number"
        }
    }
    if {$size != [llength $wanted]} {
        error "fit: $size offsets where [llength $wanted] are expected"
    }

    # Normal equations
    set count 5
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    set vector [lrepeat $count 0.0]
    foreach offset $wanted {
        lassign $offset n p
        set terms [row $n $p]
        set value [dict get $changes $offset]
        for {set i 0} {$i < $count} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $terms $i] * $value}]
            for {set j 0} {$j < $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $terms $i] * [lindex $terms $j]}]
            }
        }
    }
    return [solve $matrix $vector]
}

# Gaussian elimination with partial pivoting
proc ::wobbit::fit::solve {matrix vector} {
    set count [llength $vector]
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "fit: the offsets do not determine term [expr {$column + 1}]"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set i [expr {$column + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

proc ::wobbit::fit::evaluate {coefficients n p} {
    set sum 0.0
    foreach coefficient $coefficients term [row $n $p] {
        set sum [expr {$sum + $coefficient * $term}]
    }
    return $sum
}

# Residuals of a fit at its own offsets, in the order of the list
proc ::wobbit::fit::residuals {coefficients changes {wanted ""}} {
    variable offsets
    if {$wanted eq ""} {
        set wanted $offsets
    }
    return [lmap offset $wanted {
        expr {[dict get $changes $offset] - [evaluate $coefficients {*}$offset]}
    }]
}

package provide wobbit::fit 0.1
