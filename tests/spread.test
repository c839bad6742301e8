# Tests of the spread statistics

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts spread.tcl]

# Statistics
test statistics-known "1 to 5: mean 3, sample sigma 1.581" -body {
    format "%.4f %.4f %g %g" {*}[spread::statistics {1 2 3 4 5}]
} -result "3.0000 1.5811 1 5"

test statistics-order "least and greatest of unequal values in both orders" -body {
    list [lrange [spread::statistics {2.5 9 -1}] 2 3] [lrange [spread::statistics {-1 9 2.5}] 2 3]
} -result {{-1 9} {-1 9}}

test statistics-one "one value has no sigma" -body {
    spread::statistics {4}
} -returnCodes error -match glob -result "*one value*"

test statistics-garbled "a garbled value fails" -body {
    spread::statistics {1 nan 3}
} -returnCodes error -match glob -result "*is not a number"

# Root sum of squares
test rss-known "3 and 4 give 5" -body {
    spread::rss {3 4}
} -result 5.0

test rss-order "unequal sigmas give the same sum in both orders" -body {
    list [format %.6f [spread::rss {1 2 2}]] [format %.6f [spread::rss {2 2 1}]]
} -result {3.000000 3.000000}

test rss-one "one sigma is its own sum" -body {
    spread::rss {2.5}
} -result 2.5

test rss-empty "no sigmas fail" -body {
    spread::rss {}
} -returnCodes error -match glob -result "*no values"

test rss-garbled "a garbled sigma fails" -body {
    spread::rss {1 x}
} -returnCodes error -match glob -result "*'x' is not a number"

test rss-negative "a negative sigma fails" -body {
    spread::rss {1 -2}
} -returnCodes error -match glob -result "*negative"

# Figures of a sample
test sample-known "figures in the order asked, from any log of the folder" -body {
    set folder [makeDirectory sample_known]
    makeFile "code = 62\ntc_ppm = 5.25\n" a.log $folder
    makeFile "icomp_105_na = 96.9\n" b.log $folder
    spread::sample $folder {icomp_105_na tc_ppm code}
} -cleanup {removeDirectory sample_known} -result {96.9 5.25 62}

test sample-missing "a figure that no log printed fails" -body {
    set folder [makeDirectory sample_missing]
    makeFile "code = 62\n" a.log $folder
    spread::sample $folder {code tc_ppm}
} -cleanup {removeDirectory sample_missing} -returnCodes error -match glob -result "*printed no tc_ppm"

test sample-garbled "a garbled figure fails" -body {
    set folder [makeDirectory sample_garbled]
    makeFile "tc_ppm = 5.2x\n" a.log $folder
    spread::sample $folder {tc_ppm}
} -cleanup {removeDirectory sample_garbled} -returnCodes error -match glob -result "*printed no tc_ppm"

# Sections of a document
test section-add "a missing section is added at the end" -body {
    spread::section "# Title\n\nText.\n" "Split" {"Row."}
} -result "# Title\n\nText.\n\n## Split\n\nRow.\n"

test section-replace "a section is replaced and the one after it kept" -body {
    spread::section "# Title\n\n## Split\n\nOld.\n\n## Notes\n\nKept.\n" "Split" {"New."}
} -result "# Title\n\n## Split\n\nNew.\n\n## Notes\n\nKept.\n"

cleanupTests
