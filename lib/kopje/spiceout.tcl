# Tables that ngspice writes with wrdata
package provide kopje::spiceout 0.1
package require Tcl 8.6

namespace eval kopje::spiceout {
    namespace export read_table column
}

# A wrdata number as ngspice prints it. Tcl's own double test would let
# nan, inf and hex through, and those must fail here.
proc kopje::spiceout::is_number {field} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]
}

# A line of names only, such as the header that a second wrdata call with
# appendwrite adds. Vector names start with a letter (v-sweep, time, i(V1)).
proc kopje::spiceout::is_header {fields} {
    foreach field $fields {
        if {[is_number $field] || ![regexp {^[A-Za-z]} $field]} {
            return 0
        }
    }
    return [expr {[llength $fields] > 0}]
}

# A table is a dict of columns (the header names in order) and rows
# (lists of numbers), read from wrdata with wr_vecnames and wr_singlescale.
proc kopje::spiceout::read_table {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "table file not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string map {"\r" ""} $text] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        error "$path: empty table file"
    }

    # header
    set columns [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![is_header $columns]} {
        error "$path line 1: no header of vector names (the deck must set wr_vecnames)"
    }
    set width [llength $columns]

    # rows
    set rows {}
    set direction 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            error "$path line $number: blank line inside the table"
        }
        if {[is_header $fields]} {
            error "$path line $number: more than one table (a second header line)"
        }
        if {[llength $fields] != $width} {
            error "$path line $number: [llength $fields] fields where the header has $width"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $number: field \"$field\" is not a number"
            }
        }

        # sweep order
        set sweep [lindex $fields 0]
        if {[llength $rows]} {
            set previous [lindex $rows end 0]
            if {$direction == 0} {
                if {$sweep == $previous} {
                    error "$path line $number: more than one table (the sweep column repeats $sweep)"
                }
                set direction [expr {$sweep > $previous ? 1 : -1}]
            } elseif {($sweep - $previous) * $direction <= 0} {
                error "$path line $number: more than one table (the sweep column goes back from $previous to $sweep)"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path: header but no rows"
    }
    return [dict create columns $columns rows $rows]
}

# Values of one column. An exact name wins, and otherwise the case of the
# name may differ, as it may in SPICE.
proc kopje::spiceout::column {table name} {
    set columns [dict get $table columns]
    set matches [lsearch -all -exact $columns $name]
    if {[llength $matches] == 0} {
        set matches [lsearch -all -exact [string tolower $columns] [string tolower $name]]
    }
    if {[llength $matches] == 0} {
        error "no column $name in table (columns: [join $columns {, }])"
    }
    if {[llength $matches] > 1} {
        error "column $name appears [llength $matches] times in table"
    }
    set index [lindex $matches 0]
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    return $values
}
