# Generated sections of the documents

namespace eval markers {}

# Replace what lies between a begin and an end marker of a file, the begin marker kept
proc markers::replace {path begin end section} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "[file tail $path] has no markers '$begin' and '$end'"
    }
    set text "[string range $text 0 [expr {$first - 1}]]$begin\n$section[string range $text $last end]"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
