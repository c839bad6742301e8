# Spread of mismatch samples

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval spread {}

# Mean, sample sigma, least and greatest
proc spread::statistics {values} {
    measure::numbers statistics $values
    set count [llength $values]
    if {$count < 2} {
        error "statistics: one value has no sigma"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Root sum of squares of sigmas
proc spread::rss {sigmas} {
    measure::numbers rss $sigmas
    set sum 0.0
    foreach sigma $sigmas {
        if {$sigma < 0} {
            error "rss: sigma $sigma is negative"
        }
        set sum [expr {$sum + $sigma ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# Figures of one sample, from the logs of its folder
proc spread::sample {folder names} {
    set text ""
    foreach path [lsort [glob -nocomplain -directory $folder *.log]] {
        set channel [open $path]
        append text [read $channel] \n
        close $channel
    }
    set row {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "sample: $folder printed no $name"
        }
        lappend row $value
    }
    return $row
}

# A document's text with one section (from "## heading" to the next "## ") put in place or added at the end
proc spread::section {text heading lines} {
    set before {}
    set after {}
    set state before
    foreach line [split [string trimright $text \n] \n] {
        if {$state eq "before" && $line eq "## $heading"} {
            set state inside
        } elseif {$state eq "inside" && [string match "## *" $line]} {
            set state after
        }
        if {$state eq "before"} {
            lappend before $line
        } elseif {$state eq "after"} {
            lappend after $line
        }
    }
    set block [concat [list "## $heading" ""] $lines]
    if {[llength $after] > 0} {
        lappend block ""
    }
    while {[llength $before] > 0 && [lindex $before end] eq ""} {
        set before [lrange $before 0 end-1]
    }
    return "[join [concat $before [list ""] $block $after] \n]\n"
}
