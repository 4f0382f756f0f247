package require wobbit::spice

namespace eval ::wobbit::fit {
    # Threshold offsets {dVtn dVtp} in mV that every quadratic is fitted to
    variable offsets {{0 0} {30 0} {-30 0} {60 0} {-60 0} {0 30} {0 -30} {0 60} {0 -60} {60 60}}
    variable checks {{-45 20} {25 -50}}     ;# offsets a fit never sees
    variable terms {n p nn pp np}
    variable flavours {NAND NOR}          ;# period models of the offset fit
    variable iterations 20                ;# Gauss-Newton steps at most
    variable tolerance 1e-3               ;# mV, a step this small ends the fit
    variable range 60                     ;# mV, offsets the period models were fitted over
    variable header die,nand_ps,nor_ps
    variable model_fields {flavour cell corner step_s stop_s settle periods period_ps A B C D E}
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

# PERIOD MODELS

# Period in ps of a model {cell period coefficients ...} at (N, P) mV, where
# period is the nominal one in ps and the coefficients those of quadratic
proc ::wobbit::fit::model_period {model n p} {
    return [expr {[dict get $model period] + [evaluate [dict get $model coefficients] $n $p]}]
}

# Slopes of a model in ps/mV on dVtn and dVtp at (N, P) mV
proc ::wobbit::fit::model_slopes {model n p} {
    lassign [dict get $model coefficients] a b c d e
    return [list [expr {$a + 2.0 * $c * $n + $e * $p}] [expr {$b + 2.0 * $d * $p + $e * $n}]]
}

# OFFSET FIT

# Least-squares solution of ROWS x = VALUES for two unknowns
proc ::wobbit::fit::least_squares {rows values} {
    set matrix {{0.0 0.0} {0.0 0.0}}
    set vector {0.0 0.0}
    foreach row $rows value $values {
        for {set i 0} {$i < 2} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $value}]
            for {set j 0} {$j < 2} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [solve $matrix $vector]
}

# Ratio of the largest to the smallest singular value of a matrix of two
# columns, from the eigenvalues of its normal matrix
proc ::wobbit::fit::condition {rows} {
    set a 0.0
    set b 0.0
    set c 0.0
    foreach row $rows {
        lassign $row x y
        set a [expr {$a + $x * $x}]
        set b [expr {$b + $x * $y}]
        set c [expr {$c + $y * $y}]
    }
    set high [expr {($a + $c) / 2.0 + hypot(($a - $c) / 2.0, $b)}]
    set determinant [expr {$a * $c - $b * $b}]
    if {$high <= 0.0 || $determinant <= 1e-12 * $high * $high} {
        error "the period models do not separate dVtn from dVtp"
    }
    return [expr {sqrt($high / ($determinant / $high))}]
}

# Every flavour of MODELS must have a measured period in PERIODS (ps)
proc ::wobbit::fit::check_periods {models periods} {
    dict for {flavour model} $models {
        if {![dict exists $periods $flavour]} {
            error "no $flavour period"
        }
        set value [dict get $periods $flavour]
        if {![string is double -strict $value] || !($value > 0.0 && $value < Inf)} {
            error "the $flavour period '$value' ps is not a positive finite number"
        }
    }
    if {[dict size $models] < 2} {
        error "[dict size $models] period model, where dVtn and dVtp need two"
    }
}

# Residuals of every model relative to its measured period, with the
# Jacobian of those residuals in 1/mV
proc ::wobbit::fit::relative_system {models periods n p} {
    set rows {}
    set residuals {}
    dict for {flavour model} $models {
        set measured [dict get $periods $flavour]
        lappend residuals [expr {([model_period $model $n $p] - $measured) / $measured}]
        lappend rows [lmap slope [model_slopes $model $n $p] {expr {$slope / $measured}}]
    }
    return [list $rows $residuals]
}

# Linear solve of the period changes from each model's nominal period with
# the models' slopes at (0, 0), each weighted by its measured period
proc ::wobbit::fit::linear_start {models periods} {
    check_periods $models $periods
    set rows {}
    set values {}
    dict for {flavour model} $models {
        set measured [dict get $periods $flavour]
        lappend rows [lmap slope [lrange [dict get $model coefficients] 0 1] {expr {$slope / $measured}}]
        lappend values [expr {($measured - [dict get $model period]) / $measured}]
    }
    condition $rows
    return [least_squares $rows $values]
}

# dVtn and dVtp in mV that explain the measured PERIODS {flavour ps ...}
# through MODELS, by Gauss-Newton from the linear solve. Returns a dict of
# dvtn, dvtp, iterations, steps (the size of each step in mV), condition
# (of the relative Jacobian at the solution) and start. A solution outside
# the models' range, no convergence and a period that is not a positive
# number raise an error.
proc ::wobbit::fit::offsets {models periods {limit ""} {small ""}} {
    variable iterations
    variable tolerance
    variable range
    if {$limit eq ""} {
        set limit $iterations
    }
    if {$small eq ""} {
        set small $tolerance
    }
    set start [linear_start $models $periods]
    lassign $start n p
    set converged 0
    set steps {}
    for {set count 1} {$count <= $limit} {incr count} {
        lassign [relative_system $models $periods $n $p] rows residuals
        lassign [least_squares $rows [lmap residual $residuals {expr {-$residual}}]] step_n step_p
        set n [expr {$n + $step_n}]
        set p [expr {$p + $step_p}]
        lappend steps [expr {max(abs($step_n), abs($step_p))}]
        if {!(abs($n) < Inf && abs($p) < Inf)} {
            error "the iterations run away from the linear solve ([format {%.4f, %.4f} {*}$start]) mV"
        }
        if {[lindex $steps end] < $small} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error [format "no convergence in %d iterations (last step %.3g mV, at %.4f, %.4f mV)" \
            $limit [expr {max(abs($step_n), abs($step_p))}] $n $p]
    }
    if {abs($n) > $range || abs($p) > $range} {
        error [format "the solution (%.4f, %.4f) mV lies outside the +-%g mV the period models were fitted over" \
            $n $p $range]
    }
    lassign [relative_system $models $periods $n $p] rows
    return [dict create dvtn $n dvtp $p iterations $count steps $steps condition [condition $rows] start $start]
}

# How far dVtn and dVtp move when one measured period is SHARE too long, at
# the nominal die: {flavour {dvtn dvtp} ...} in mV
proc ::wobbit::fit::period_error_moves {models {share 1e-3}} {
    set nominal [dict map {flavour model} $models {dict get $model period}]
    set moves [dict create]
    dict for {flavour model} $models {
        set periods [dict replace $nominal $flavour [expr {[dict get $model period] * (1.0 + $share)}]]
        set fitted [offsets $models $periods]
        dict set moves $flavour [list [dict get $fitted dvtn] [dict get $fitted dvtp]]
    }
    return $moves
}

# Errors in mV of a recovered die on each axis, and whether both lie within
# BOUND
proc ::wobbit::fit::recovery {planted fitted bound} {
    foreach pair [list $planted $fitted] {
        if {[llength $pair] != 2 || ![::wobbit::spice::is_decimal [lindex $pair 0]] || ![::wobbit::spice::is_decimal [lindex $pair 1]]} {
            error "offsets '$planted' and '$fitted' cannot be compared"
        }
    }
    lassign $planted planted_n planted_p
    lassign $fitted fitted_n fitted_p
    set error_n [expr {$fitted_n - $planted_n}]
    set error_p [expr {$fitted_p - $planted_p}]
    return [list $error_n $error_p [expr {abs($error_n) <= $bound && abs($error_p) <= $bound}]]
}

# MODEL FILE

# Numbers are written in the shortest form that reads back to the same double
proc ::wobbit::fit::write_models {path corner models plans} {
    variable model_fields
    set lines [list "# Ring period models, written by bin/wobbit rings" \
        "# T = period_ps + A dVtn + B dVtp + C dVtn^2 + D dVtp^2 + E dVtn dVtp, T in ps, offsets in mV" \
        "# [join $model_fields { }]"]
    dict for {flavour model} $models {
        set plan [dict get $plans $flavour]
        lappend lines [join [list $flavour [dict get $model cell] $corner \
            [expr {double([dict get $plan step])}] [expr {double([dict get $plan stop])}] \
            [dict get $plan settle] [dict get $plan periods] [expr {double([dict get $model period])}] \
            {*}[lmap coefficient [dict get $model coefficients] {expr {double($coefficient)}}]] { }]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Period models of every flavour of the fit, read from PATH, as a dict of
# flavour to {cell period coefficients plan}, each plan holding the step,
# stop, settle and periods of the ring runs that the model was fitted to
proc ::wobbit::fit::read_models {path corner} {
    variable model_fields
    variable flavours
    if {![file readable $path]} {
        error "$path is missing (bin/wobbit rings writes it)"
    }
    set models [dict create]
    foreach row [::wobbit::spice::table_rows $path [llength $model_fields]] {
        lassign $row number fields
        lassign $fields flavour cell given step stop settle periods period
        if {$flavour ni $flavours} {
            error "$path line $number: '$flavour' is not a flavour of the fit ([join $flavours {, }])"
        }
        if {[dict exists $models $flavour]} {
            error "$path line $number: $flavour is given twice"
        }
        if {$given ne $corner} {
            error "$path line $number: corner $given, not $corner"
        }
        foreach name [lrange $model_fields 3 end] value [lrange $fields 3 end] {
            if {![::wobbit::spice::is_decimal $value]} {
                error "$path line $number: $name '$value' is not a number"
            }
        }
        foreach name {settle periods} value [list $settle $periods] {
            if {![string is integer -strict $value] || $value < 1} {
                error "$path line $number: $name '$value' is not a count of periods"
            }
        }
        if {$step <= 0 || $stop <= 0 || $period <= 0} {
            error "$path line $number: step, stop and period must be positive"
        }
        dict set models $flavour [dict create cell $cell period [expr {double($period)}] \
            coefficients [lmap value [lrange $fields 8 end] {expr {double($value)}}] \
            plan [dict create step $step stop $stop settle $settle periods $periods]]
    }
    foreach flavour $flavours {
        if {![dict exists $models $flavour]} {
            error "$path: no $flavour period model"
        }
    }
    return [dict create {*}[concat {*}[lmap flavour $flavours {list $flavour [dict get $models $flavour]}]]]
}

# PERIODS FILE

# Rows of a csv file as {line fields} after its header, which must be
# HEADER exactly. Lines starting with # and blank lines are passed over.
proc ::wobbit::fit::csv_rows {path header} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set count [llength [split $header ,]]
    set rows {}
    set number 0
    set headed 0
    foreach line [split [string map {\r\n \n} $text] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]
        if {!$headed} {
            if {[join $fields ,] ne $header} {
                error "$path line $number: the first line is '$line', not the header $header"
            }
            set headed 1
            continue
        }
        if {[llength $fields] != $count} {
            error "$path line $number: [llength $fields] fields, not $count ($header)"
        }
        lappend rows [list $number $fields]
    }
    if {!$headed} {
        error "$path line 1: no header $header, the file is empty"
    }
    if {![llength $rows]} {
        error "$path line $number: no die after the header"
    }
    return $rows
}

# Measured periods from a csv of die,nand_ps,nor_ps under that header, lines
# starting with # passed over. Returns {die {NAND ps NOR ps} line} for every
# die, in the order of the file.
proc ::wobbit::fit::read_periods {path} {
    variable header
    variable flavours
    set dies {}
    set lines [dict create]
    foreach row [csv_rows $path $header] {
        lassign $row number fields
        lassign $fields die nand nor
        if {![regexp {^[A-Za-z0-9_.+-]+$} $die]} {
            error "$path line $number: '$die' is not a die name"
        }
        if {[dict exists $lines $die]} {
            error "$path line $number: die $die is given twice, first on line [dict get $lines $die]"
        }
        foreach name {nand_ps nor_ps} value [list $nand $nor] {
            if {![::wobbit::spice::is_decimal $value]} {
                error "$path line $number: $name '$value' is not a number"
            }
        }
        dict set lines $die $number
        lappend dies [list $die [dict create {*}[concat {*}[lmap flavour $flavours value [list $nand $nor] {
            list $flavour [expr {double($value)}]
        }]]] $number]
    }
    return $dies
}

package provide wobbit::fit 0.1
