# Layout extraction with Magic
package require Tcl 8.6
package provide kopje::extract 0.1
package require kopje::kit

namespace eval kopje::extract {
    namespace export layout
    variable script [file join [file dirname [file normalize [info script]]] magic extract.tcl]
}

# Flat, capacitance-only extraction of the layout cell CELL into FOLDER,
# which is deleted and made afresh. Returns a dict of spice, log, seconds,
# devices, capacitors and warnings.
proc kopje::extract::layout {cell folder args} {
    variable script
    if {[llength $args] % 2} {
        error "extract: options come in name value pairs, not \"$args\""
    }
    set extra ""
    set magicrc ""
    foreach {name value} $args {
        switch -- $name {
            -path {
                set extra $value
            }
            -magicrc {
                set magicrc $value
            }
            default {
                error "extract: unknown option \"$name\" (known: -path -magicrc)"
            }
        }
    }

    # inputs
    if {![regexp {^[^\s/]+$} $cell]} {
        error "extract: \"$cell\" is not a cell name"
    }
    set program [find_program magic]
    if {$magicrc eq ""} {
        set magicrc [file join [kopje::kit::root] libs.tech magic sky130A.magicrc]
    }
    if {![file isfile $magicrc]} {
        error "extract: magicrc not found: $magicrc"
    }
    if {$extra ne ""} {
        if {![file isdirectory $extra]} {
            error "extract: cell folder not found: $extra"
        }
        set extra [file normalize $extra]
    }
    if {![file isfile $script]} {
        error "extract: Magic script not found: $script"
    }

    # run folder
    set folder [file normalize $folder]
    set here [file normalize [pwd]]
    if {$folder eq "/" || [string first $folder/ $here/] == 0} {
        error "extract: refusing to delete $folder, which holds the current folder"
    }
    file delete -force $folder
    file mkdir $folder
    set raw [file join $folder ${cell}_flat.spice]
    set spice [file join $folder $cell.spice]
    set log [file join $folder magic.log]

    # HOME points at the run folder because CI runs with HOME empty, and
    # stdin is /dev/null so that Magic can never wait for input.
    set settings [dict create HOME $folder KOPJE_EXTRACT_CELL $cell \
            KOPJE_EXTRACT_SPICE $raw KOPJE_EXTRACT_PATH $extra]
    set start [clock milliseconds]
    set status [with_env $settings [list run $program $folder [file normalize $magicrc] $log]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set transcript [read_file $log]
    check_log $transcript $cell $status $log

    # netlist, with its capacitors in a fixed order
    set counts [count_lines $raw]
    set channel [open $spice w]
    puts -nonewline $channel [sort_capacitors [read_file $raw]]
    close $channel
    return [dict create spice $spice log $log seconds $seconds \
            devices [dict get $counts devices] capacitors [dict get $counts capacitors] \
            warnings [count_warnings $transcript]]
}

proc kopje::extract::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A program on PATH. We search PATH here because auto_execok caches its
# answer and would miss a change of PATH.
proc kopje::extract::find_program {name} {
    global env
    if {[info exists env(PATH)]} {
        foreach folder [split $env(PATH) :] {
            if {$folder eq ""} continue
            set path [file join $folder $name]
            if {[file isfile $path] && [file executable $path]} {
                return [file normalize $path]
            }
        }
    }
    error "extract: $name not found on PATH"
}

# Run Magic in FOLDER and return its exit status. The current folder is
# changed for the run only, so that Magic's own files land in FOLDER.
proc kopje::extract::run {program folder magicrc log} {
    variable script
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec $program -dnull -noconsole -rcfile $magicrc $script </dev/null >& $log} message options]
    } finally {
        cd $here
    }
    if {!$failed} {
        return 0
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            return [lindex $code 2]
        }
        CHILDKILLED {
            error "extract: magic was killed by [lindex $code 2]; see $log"
        }
        default {
            error "extract: magic could not run: $message"
        }
    }
}

# run a script with environment variables set, then put them back
proc kopje::extract::with_env {settings script} {
    global env
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
    }
    try {
        dict for {name value} $settings {
            if {$value eq ""} {
                unset -nocomplain env($name)
            } else {
                set env($name) $value
            }
        }
        return [uplevel 1 $script]
    } finally {
        dict for {name value} $settings {
            unset -nocomplain env($name)
            if {[dict exists $saved $name]} {
                set env($name) [dict get $saved $name]
            }
        }
    }
}

# Fail on a missing cell, an error line or a non-zero exit, in that order,
# so the message names the first cause.
proc kopje::extract::check_log {text cell status log} {
    set missing {}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp {^Cell (\S+) couldn't be read} $line -> name]} {
            lappend missing $name
        } elseif {[regexp {^kopje-extract: error: (.*)$} $line -> message]} {
            lappend errors $message
        } elseif {[regexp -nocase {\merror\M} $line]} {
            lappend errors [string trim $line]
        }
    }
    if {$cell in $missing} {
        error "extract: cell $cell not found (Magic: \"Cell $cell couldn't be read\"); see $log"
    }
    if {[llength $missing]} {
        error "extract: Magic could not read [llength $missing] cells under $cell, first [lindex $missing 0]; see $log"
    }
    if {[llength $errors]} {
        error "extract: Magic failed on $cell: [lindex $errors 0]; see $log"
    }
    if {$status != 0} {
        error "extract: magic exited with status $status; see $log"
    }
}

# Element lines of the written netlist, capacitors apart from the rest.
# A continuation line belongs to the element above it.
proc kopje::extract::count_lines {spice} {
    if {![file isfile $spice] || [file size $spice] == 0} {
        error "extract: Magic wrote no netlist: $spice"
    }
    set text [read_file $spice]

    set subckts 0
    set ends 0
    set devices 0
    set capacitors 0
    foreach line [split $text \n] {
        switch -regexp -- [string tolower $line] {
            {^\.subckt\s} { incr subckts }
            {^\.ends\M} { incr ends }
            {^c} { incr capacitors }
            {^[a-z]} { incr devices }
        }
    }
    if {$subckts != 1 || $ends != 1} {
        error "extract: $spice holds $subckts .subckt and $ends .ends lines, not one of each"
    }
    return [dict create devices $devices capacitors $capacitors]
}

# Magic lists the coupling capacitors, and the two nodes of each, in an
# order that changes from run to run. We sort them and number them afresh,
# so the same layout always gives the same netlist. A trailing comment
# (Magic marks floating nodes with "$ **FLOATING") stays on its line.
proc kopje::extract::sort_capacitors {text} {
    set lines [split $text \n]
    set kept [list [lindex $lines 0] "* capacitors sorted and numbered by kopje::extract"]
    set capacitors {}
    set at -1
    set block before
    foreach line [lrange $lines 1 end] {
        if {[string match {[Cc]*} $line]} {
            if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*(\$.*)?$} $line -> first second value comment]} {
                error "extract: unparsed capacitor line \"$line\""
            }
            if {$block eq "after"} {
                error "extract: capacitor lines are not in one block at \"$line\""
            }
            if {$block eq "before"} {
                set at [llength $kept]
                set block inside
            }
            lassign [lsort [list $first $second]] low high
            lappend capacitors [string trimright "$low $high $value $comment"]
            continue
        }
        if {$block eq "inside"} {
            if {[string match +* $line]} {
                error "extract: capacitor line continued by \"$line\""
            }
            set block after
        }
        lappend kept $line
    }
    if {$at < 0} {
        return [join $kept \n]
    }

    set sorted {}
    set index 0
    foreach capacitor [lsort $capacitors] {
        lappend sorted "C$index $capacitor"
        incr index
    }
    return [join [linsert $kept $at {*}$sorted] \n]
}

# The extractor's own total, and any other warning line. The note on
# RLIMIT_NOFILE concerns the host, not the layout, so it is left out.
proc kopje::extract::count_warnings {text} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^Total of (\d+) warnings?\.} $line -> number]} {
            incr count $number
        } elseif {[regexp -nocase {^warning\M} $line] && ![string match *RLIMIT_NOFILE* $line]} {
            incr count
        }
    }
    return $count
}
