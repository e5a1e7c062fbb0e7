# Deck templates and the pad instance line
package require Tcl 8.6
package require kopje::pad
package provide kopje::deck 0.1

namespace eval kopje::deck {
    namespace export render template instance node

    variable project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Fill the {NAME} fields of a template. A brace that holds an upper-case
# identifier is always a field, so ngspice parameters in templates are
# written in lower case ({vddio/2} passes through untouched).
proc kopje::deck::render {text values {name ""}} {
    set where [expr {$name eq "" ? "" : "template $name: "}]
    if {[catch {dict size $values}]} {
        error "${where}the values are not a dict: $values"
    }

    set result ""
    set position 0
    set fields {}
    set missing {}
    foreach {whole field} [regexp -all -inline -indices {\{([A-Z][A-Z0-9_]*)\}} $text] {
        set key [string range $text {*}$field]
        append result [string range $text $position [lindex $whole 0]-1]
        if {[dict exists $values $key]} {
            append result [dict get $values $key]
        } elseif {$key ni $missing} {
            lappend missing $key
        }
        lappend fields $key
        set position [expr {[lindex $whole 1] + 1}]
    }
    append result [string range $text $position end]

    set problems {}
    foreach key $missing {
        lappend problems "field {$key} has no value"
    }
    foreach key [dict keys $values] {
        if {$key ni $fields} {
            lappend problems "value $key has no field in the template"
        }
    }
    if {[llength $problems]} {
        error "$where[join $problems {; }]"
    }

    set title [lindex [split $result \n] 0]
    if {[string trim $title] eq ""} {
        error "${where}the first line must be a title line, and it is blank"
    }
    if {[string index [string trimleft $title] 0] in {. +}} {
        error "${where}the first line must be a title line, not a card: $title"
    }
    return $result
}

proc kopje::deck::template {name} {
    variable project
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "template name \"$name\" is not a plain word"
    }
    set path [file join $project templates $name.sp]
    if {![file readable $path]} {
        error "template $name not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# an ngspice node name for a port: DM[2] -> dm_2
proc kopje::deck::node {port} {
    set name [string tolower $port]
    regsub -all {[^a-z0-9_]+} $name _ name
    return [string trim $name _]
}

# The X line of the pad. Supplies and ties take their own nodes, mode pins
# take the node of their level in MODEL, signal pins take their node from
# SIGNALS (port -> node), and every open port gets a node of its own.
proc kopje::deck::instance {pad ports signals {model ""}} {
    kopje::pad::check $pad $ports
    set roles [kopje::pad::roles $pad]
    set name [dict get $pad name]
    if {[catch {dict size $signals}]} {
        error "the signal nodes of pad $name are not a dict: $signals"
    }

    set levels {}
    if {$model ne ""} {
        set levels [kopje::pad::mode_levels $pad $model]
    }
    dict for {port node} $signals {
        if {![dict exists $roles $port]} {
            error "signal node given for $port, which is not a port of [dict get $pad subckt]"
        }
        if {![regexp {^[A-Za-z0-9_]+$} $node]} {
            error "signal node \"$node\" of $port is not a node name"
        }
        lassign [dict get $roles $port] kind
        if {$kind in {supply tie}} {
            error "signal node given for $port, which the pad holds at [lindex [dict get $roles $port] 1] as a $kind"
        }
        if {$kind eq "mode" && $model ne ""} {
            error "signal node given for $port, which model $model sets"
        }
    }

    set nodes {}
    set own {}
    foreach port $ports {
        lassign [dict get $roles $port] kind node
        if {[dict exists $signals $port]} {
            set node [dict get $signals $port]
        } elseif {$kind eq "mode" && $model ne ""} {
            set node [dict get $pad levels [dict get $levels $port]]
        } elseif {$kind eq "open"} {
            set node open_[node $port]
            lappend own $node
        } elseif {$kind eq "mode"} {
            error "port $port of pad $name gets no node: give it in the signal nodes or name a model"
        } elseif {$kind eq "signal"} {
            error "port $port of pad $name gets no node: give it in the signal nodes"
        }
        lappend nodes $node
    }
    foreach node $own {
        if {[llength [lsearch -exact -all $nodes $node]] > 1} {
            error "open node $node of pad $name is also used by another port"
        }
    }

    # wrap the card at 90 columns
    set lines {}
    set line X$name
    foreach word [concat $nodes [list [dict get $pad subckt]]] {
        if {[string length "$line $word"] > 90} {
            lappend lines $line
            set line "+"
        }
        append line " " $word
    }
    lappend lines $line
    return [join $lines \n]
}
