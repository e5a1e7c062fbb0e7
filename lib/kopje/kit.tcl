# Process kit paths and LEF cell areas
package require Tcl 8.6
package provide kopje::kit 0.1

namespace eval kopje::kit {
    namespace export root path lef_area

    # kit files by kind, relative to the kit folder
    variable kinds {
        combined libs.tech/combined/sky130.lib.spice
        io_spice libs.ref/sky130_fd_io/spice/sky130_fd_io.spice
        io_lib   libs.ref/sky130_fd_io/lib
        io_lef   libs.ref/sky130_fd_io/lef/sky130_fd_io.lef
    }
}

proc kopje::kit::root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it must name the folder that holds the process kits"
    }
    set kit sky130A
    if {[info exists env(PDK)] && $env(PDK) ne ""} {
        set kit $env(PDK)
    }
    set folder [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        error "process kit $kit not found under $env(PDK_ROOT)"
    }
    return $folder
}

# With NAME, the file NAME in the folder of KIND (KIND itself when it is a
# folder), for example `path io_lib sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib`.
proc kopje::kit::path {kind {name ""}} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "unknown kit file kind $kind; known kinds: [join [dict keys $kinds] {, }]"
    }
    set target [file join [root] [dict get $kinds $kind]]
    if {$name ne ""} {
        if {[file tail $name] ne $name} {
            error "kit file name $name must be a plain file name"
        }
        if {![file isdirectory $target]} {
            set target [file dirname $target]
        }
        set target [file join $target $name]
    }
    if {![file exists $target]} {
        error "kit file not found: $target"
    }
    return $target
}

proc kopje::kit::lef_area {lef macro} {
    if {![file readable $lef]} {
        error "LEF file not found: $lef"
    }
    set channel [open $lef r]
    set text [read $channel]
    close $channel

    # macro body, from its MACRO line to its own END line
    set quoted [regsub -all {[][\\.*+?(){}^$|]} $macro {\\&}]
    set blank {[ \t]}
    if {![regexp -indices -lineanchor "^$blank*MACRO$blank+$quoted$blank*\$" $text start]} {
        error "$lef: macro $macro not found"
    }
    set from [lindex $start 1]
    if {![regexp -indices -lineanchor -start $from "^$blank*END$blank+$quoted$blank*\$" $text end]} {
        error "$lef: macro $macro has no END $macro line"
    }
    set body [string range $text $from [lindex $end 0]]
    regsub -all {#[^\n]*} $body {} body

    set sizes {}
    set tokens [regexp -all -inline {\S+} $body]
    set index [lsearch -exact -all $tokens SIZE]
    foreach at $index {
        lassign [lrange $tokens $at+1 $at+4] width by height semicolon
        if {![string is double -strict $width] || $by ne "BY"
                || ![string is double -strict $height] || $semicolon ne ";"} {
            error "$lef: macro $macro has a garbled SIZE statement:\
                    SIZE [lrange $tokens $at+1 $at+4]"
        }
        if {$width <= 0 || $height <= 0} {
            error "$lef: macro $macro has a size of $width by $height"
        }
        lappend sizes [expr {double($width) * $height}]
    }
    if {[llength $sizes] == 0} {
        error "$lef: macro $macro has no SIZE statement"
    }
    if {[llength $sizes] > 1} {
        error "$lef: macro $macro has [llength $sizes] SIZE statements"
    }
    return [lindex $sizes 0]
}
