# Least-squares fits for the model's parameters

namespace eval fit {}

# Coefficients c0..cN of sum(c_k * basis_k(x)) through the points, by the normal equations
# basis is a command prefix that returns the list of basis values at x.
proc fit::linear {xs ys basis} {
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] abscissae against [llength $ys] values"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "fit: '$value' is not a number"
        }
    }
    set rows {}
    foreach x $xs {
        lappend rows [{*}$basis $x]
    }
    set count [llength [lindex $rows 0]]
    if {[llength $xs] < $count} {
        error "fit: [llength $xs] points for $count coefficients"
    }

    # Normal equations
    set matrix {}
    set vector {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach basis_row $rows {
                set sum [expr {$sum + [lindex $basis_row $i] * [lindex $basis_row $j]}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach basis_row $rows y $ys {
            set sum [expr {$sum + [lindex $basis_row $i] * $y}]
        }
        lappend vector $sum
    }
    return [fit::solve $matrix $vector]
}

# Gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set count [llength $vector]
    set size 0.0
    foreach row $matrix {
        foreach value $row {
            set size [expr {max($size, abs($value))}]
        }
    }
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $size} {
            error "fit: the basis is degenerate on these points"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $count} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $count 0.0]
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Powers of (x - origin) / scale up to degree; the scale keeps the normal equations well conditioned
proc fit::powers {degree origin scale x} {
    set u [expr {($x - $origin) / double($scale)}]
    set values {}
    for {set k 0} {$k <= $degree} {incr k} {
        lappend values [expr {$u ** $k}]
    }
    return $values
}

# Polynomial in (x - origin): coefficients per unit of x, and the largest residual
proc fit::polynomial {xs ys degree origin} {
    set scale 100.0
    set scaled [fit::linear $xs $ys [list fit::powers $degree $origin $scale]]
    set coefficients {}
    set k 0
    foreach value $scaled {
        lappend coefficients [expr {$value / $scale ** $k}]
        incr k
    }
    return [list $coefficients [fit::residual $xs $ys [list fit::evaluate $coefficients $origin]]]
}

# Value of such a polynomial
proc fit::evaluate {coefficients origin x} {
    set sum 0.0
    set k 0
    foreach value $coefficients {
        set sum [expr {$sum + $value * ($x - $origin) ** $k}]
        incr k
    }
    return $sum
}

# Largest absolute difference between the points and a function
proc fit::residual {xs ys function} {
    set largest 0.0
    foreach x $xs y $ys {
        set largest [expr {max($largest, abs($y - [{*}$function $x]))}]
    }
    return $largest
}
