# Tests of the model's least-squares fits

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts fit.tcl]

# Known polynomials
test fit-cubic "a cubic through 30 points is recovered coefficient by coefficient" -body {
    set temps {}
    set values {}
    for {set temp -40} {$temp <= 105} {incr temp 5} {
        lappend temps $temp
        set u [expr {$temp - 27}]
        lappend values [expr {0.671 - 1.3e-3 * $u - 4.2e-7 * $u ** 2 + 2.2e-10 * $u ** 3}]
    }
    lassign [fit::polynomial $temps $values 3 27] law residual
    lassign $law c0 c1 c2 c3
    expr {abs($c0 - 0.671) < 1e-12 && abs($c1 + 1.3e-3) < 1e-13 && abs($c2 + 4.2e-7) < 1e-15
          && abs($c3 - 2.2e-10) < 1e-17 && $residual < 1e-12}
} -result 1

test fit-origin "the origin shifts the coefficients: a slope of 2 about 27 C is 54 at 0 C" -body {
    lassign [fit::polynomial {0 10 20 30} {54 74 94 114} 1 0] law
    lassign [fit::polynomial {0 10 20 30} {54 74 94 114} 1 27] shifted
    format "%.6f %.6f %.6f %.6f" {*}$law {*}$shifted
} -result "54.000000 2.000000 108.000000 2.000000"

test fit-residual "a point off the line shows as the largest residual" -body {
    lassign [fit::polynomial {0 1 2 3 4} {0 1 2.5 3 4} 1 0] law residual
    expr {$residual > 0.3 && $residual < 0.5}
} -result 1

test fit-order "the order of the points does not change the fit" -body {
    lassign [fit::polynomial {-40 0 27 105} {1 3 2 5} 2 27] first
    lassign [fit::polynomial {105 27 0 -40} {5 2 3 1} 2 27] second
    set same 1
    foreach a $first b $second {
        if {abs($a - $b) > 1e-9 * max(1.0, abs($a))} {
            set same 0
        }
    }
    set same
} -result 1

# Garbled or short input
test fit-short "fewer points than coefficients is an error" -body {
    fit::polynomial {0 1} {1 2} 2 0
} -returnCodes error -match glob -result "*2 points for 3 coefficients"

test fit-nan "a nan value is an error" -body {
    fit::polynomial {0 1 2} {1 nan 3} 1 0
} -returnCodes error -match glob -result "*'nan' is not a number"

test fit-lengths "unequal lists are an error" -body {
    fit::polynomial {0 1 2} {1 2} 1 0
} -returnCodes error -match glob -result "*3 abscissae against 2 values"

test fit-degenerate "one temperature repeated can't fix a slope" -body {
    fit::polynomial {5 5 5} {1 2 3} 1 0
} -returnCodes error -match glob -result "*degenerate*"

cleanupTests
