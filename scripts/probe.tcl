# Probed copy of the top level: ammeters on I_PL and I_COMP

namespace eval probe {}

# Writes FOLDER/arkgap_probed.spice and returns its path
proc probe::write {root folder} {
    set channel [open [file join $root spice arkgap.spice]]
    set text [read $channel]
    close $channel
    set probes {
        {^xsub (vdda vss ip4 iref_sub) ipl (comp_sub)$} {xsub \1 ipl_source \2
Vpl ipl_source ipl 0}
        {^xsquare (vdda vss ipl iref_sq) vtop (test su comp_square)$} {xsquare \1 vtop_sink \2
Vcomp vtop vtop_sink 0}
    }
    foreach {pattern replacement} $probes {
        if {[regsub -line $pattern $text $replacement text] != 1} {
            error "arkgap.spice has no line matching '$pattern'"
        }
    }
    set path [file join $folder arkgap_probed.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}
