# Nominal cells: a netlist copy in which chosen cells draw no mismatch

namespace eval nominal {}

# Logical lines, continuations joined
proc nominal::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Subcircuit blocks of a model file: lower-case name, then its text
proc nominal::blocks {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set blocks {}
    set name ""
    foreach line [nominal::lines $text] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> found]} {
            set name [string tolower $found]
            set body {}
        }
        if {$name ne ""} {
            lappend body $line
        }
        if {$name ne "" && [regexp -nocase {^\s*\.ends\M} $line]} {
            lappend blocks $name [join $body \n]
            set name ""
        }
    }
    return $blocks
}

# Kit devices: name -> how a nominal copy is made
# "gated": its draws follow mm_ok, so mm_ok=0 on the instance makes it nominal.
# "copy FILE": its mismatch library keeps a shift with mm_ok=0, so the nominal library's copy stands in.
# "plain": no mismatch.
# The kit's resistors (r3_cmc, sw_mman=1) take nsmm = gauss(1, 1, 0) = 1 with mm_ok=0, one sigma of shift.
proc nominal::kit {folder} {
    set paths [lsort [glob -nocomplain -directory $folder *.lib]]
    if {[llength $paths] == 0} {
        error "nominal: no model files in $folder"
    }
    set devices [dict create]
    foreach path $paths {
        set mismatch [string match *_mismatch.lib [file tail $path]]
        foreach {name body} [nominal::blocks $path] {
            set how plain
            if {$mismatch && [regexp -nocase {\mmm_ok\M} $body]} {
                set how gated
                if {[regexp -nocase {sw_mman\s*=\s*1\M} $body]} {
                    set how [list copy [string map {_mismatch.lib .lib} $path]]
                }
            }
            if {![dict exists $devices $name] || [dict get $devices $name] eq "plain"} {
                dict set devices $name $how
            }
        }
    }
    return $devices
}

# Subcircuit an instance line calls: the word before the first parameter
proc nominal::called {line} {
    set words [regexp -all -inline {\S+} $line]
    set index [lsearch -glob $words *=*]
    if {$index < 0} {
        set index [llength $words]
    }
    if {$index < 2} {
        error "nominal: '$line' names no subcircuit"
    }
    return [list [expr {$index - 1}] [lindex $words [expr {$index - 1}]] $words]
}

# Copy of the netlist text in which every cell except those in keep is nominal
# Returns the new text and a dict of cell -> number of devices made nominal.
proc nominal::rewrite {text keep folder} {
    set devices [nominal::kit $folder]
    set lines [nominal::lines $text]

    # Cells of the netlist
    set cells {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend cells [string tolower $name]
        }
    }
    if {[llength $cells] == 0} {
        error "nominal: the netlist has no subcircuit"
    }
    set keep [string tolower $keep]
    foreach cell $keep {
        if {$cell ni $cells} {
            error "nominal: cell $cell is not in the netlist"
        }
    }

    # Instances of nominal cells
    set result {}
    set counts [dict create]
    set copies [dict create]
    set cell ""
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set cell [string tolower $name]
            if {$cell ni $keep} {
                dict set counts $cell 0
            }
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            set cell ""
        } elseif {$cell ne "" && $cell ni $keep && [regexp -nocase {^\s*x} $line]} {
            # Spaces around = would hide the parameters
            regsub -all {\s*=\s*} $line = line
            lassign [nominal::called $line] index called words
            set key [string tolower $called]
            if {$key in $cells} {
                # Another cell: nominal or not by its own entry
            } elseif {![dict exists $devices $key]} {
                error "nominal: cell $cell calls $called, which is neither a cell nor a kit device"
            } else {
                set how [dict get $devices $key]
                if {$how ne "plain"} {
                    set words [lsearch -all -inline -not -regexp $words {(?i)^mm_ok=}]
                    if {[lindex $how 0] eq "copy"} {
                        lset words $index ${called}_nominal
                        dict set copies $key [lindex $how 1]
                    } else {
                        lappend words mm_ok=0
                    }
                    set line [join $words]
                    dict incr counts $cell
                }
            }
        }
        lappend result $line
    }

    # Nominal copies of the kit's resistors
    foreach {name path} $copies {
        if {![file exists $path]} {
            error "nominal: no nominal library $path for $name"
        }
        set blocks [nominal::blocks $path]
        if {![dict exists $blocks $name]} {
            error "nominal: $path has no subcircuit $name"
        }
        set body [dict get $blocks $name]
        regsub -nocase {^(\s*\.subckt\s+)\S+} $body "\\1${name}_nominal" body
        regsub -nocase {(\.ends)(\s+\S+)?\s*$} $body "\\1 ${name}_nominal" body
        lappend result "" "* $name from [file tail $path], without mismatch" $body
    }
    return [list [join $result \n] $counts]
}

# Writes the rewritten netlist to out and returns the counts
proc nominal::write {netlist keep folder out} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    lassign [nominal::rewrite $text $keep $folder] text counts
    set channel [open $out w]
    puts $channel "* Cells without mismatch: [join [dict keys $counts] {, }]"
    puts $channel $text
    close $channel
    return $counts
}

# Models folder of a run, from the corner library that its header calls
proc nominal::models_folder {header} {
    set channel [open $header]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\s*\.lib\s+"?([^"\s]+)"?\s+\S+} $text -> path]} {
        error "nominal: $header calls no model library"
    }
    return [file dirname $path]
}
