# Pad descriptions (pads/NAME.tcl)
package require Tcl 8.6
package provide kopje::pad 0.1

namespace eval kopje::pad {
    namespace export load find check roles mode_levels

    variable project [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # description keys and whether a pad must give them
    variable keys {
        subckt   required
        liberty  required
        supplies required
        ties     optional
        reasons  optional
        pad      required
        model    required
        arcs     required
        open     optional
        levels   required
        rails    optional
    }

    # description being read, per child interpreter
    variable state
    array set state {}
}

proc kopje::pad::port_name {name} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $name]
}

proc kopje::pad::node_name {name} {
    return [regexp {^[A-Za-z0-9_]+$} $name]
}

# a list of port-value pairs, with each port named once
proc kopje::pad::pairs {key value} {
    if {[catch {llength $value} count] || $count % 2} {
        error "$key must be a list of port and value pairs: $value"
    }
    set seen [dict create]
    foreach {port item} $value {
        if {![port_name $port]} {
            error "$key names $port, which is not a port name"
        }
        if {[dict exists $seen $port]} {
            error "$key lists port $port twice"
        }
        dict set seen $port $item
    }
    return $seen
}

proc kopje::pad::nodes {key value} {
    set result [pairs $key $value]
    dict for {port node} $result {
        if {![node_name $node]} {
            error "$key gives port $port the node \"$node\", which is not a node name"
        }
    }
    return $result
}

# the ports a model setting drives: DM 110 sets DM[2] DM[1] DM[0]
proc kopje::pad::setting_ports {key bits} {
    set width [string length $bits]
    if {$width == 1} {
        return [list $key]
    }
    set ports {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports "$key\[$bit\]"
    }
    return $ports
}

proc kopje::pad::settings {model value} {
    if {[catch {llength $value} count] || $count % 2 || $count == 0} {
        error "model $model must be a list of pin and level pairs: $value"
    }
    set levels [dict create]
    foreach {key bits} $value {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $key] || ![regexp {^[01]+$} $bits]} {
            error "model $model has a garbled setting: $key $bits"
        }
        foreach port [setting_ports $key $bits] level [split $bits ""] {
            if {[dict exists $levels $port]} {
                error "model $model sets port $port twice"
            }
            dict set levels $port $level
        }
    }
    return $levels
}

# one command of a description, run for the child interpreter
proc kopje::pad::command {child word args} {
    variable state
    variable keys
    upvar 0 state($child) current

    if {$word eq "pad" && ![dict get $current inside]} {
        if {[llength $args] != 2} {
            error "a description has the form: pad NAME {...}"
        }
        lassign $args name body
        if {[dict exists $current name]} {
            error "more than one pad in one file ([dict get $current name] and $name)"
        }
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "pad name \"$name\" is not a plain word"
        }
        dict set current name $name
        dict set current inside 1
        interp eval $child $body
        dict set current inside 0
        return
    }
    if {![dict get $current inside]} {
        error "$word is used outside a pad {...} body"
    }
    if {![dict exists $keys $word]} {
        error "unknown key $word"
    }
    if {$word ne "model" && [dict exists $current fields $word]} {
        error "key $word is given twice"
    }

    switch -- $word {
        subckt - liberty - pad {
            if {[llength $args] != 1 || ![regexp {^[A-Za-z0-9_\[\]]+$} [lindex $args 0]]} {
                error "$word takes one name: $word $args"
            }
            set value [lindex $args 0]
            if {$word eq "pad" && ![port_name $value]} {
                error "pad names $value, which is not a port name"
            }
        }
        supplies - ties {
            if {[llength $args] != 1} {
                error "$word takes one list of port and node pairs"
            }
            set value [nodes $word [lindex $args 0]]
        }
        reasons {
            if {[llength $args] != 1} {
                error "reasons takes one list of port and reason pairs"
            }
            set value [pairs reasons [lindex $args 0]]
            dict for {port reason} $value {
                if {[string trim $reason] eq ""} {
                    error "reasons gives port $port an empty reason"
                }
            }
        }
        levels {
            if {[llength $args] != 1} {
                error "levels takes one list of level and node pairs"
            }
            set value [lindex $args 0]
            if {[catch {dict size $value}] || [lsort [dict keys $value]] ne {0 1}
                    || [llength $value] != 4} {
                error "levels must give exactly one node for 0 and one for 1: $value"
            }
            dict for {level node} $value {
                if {![node_name $node]} {
                    error "levels gives level $level the node \"$node\", which is not a node name"
                }
            }
        }
        model {
            if {[llength $args] != 2} {
                error "model takes a name and its settings: model $args"
            }
            lassign $args model setting
            if {![regexp {^[A-Za-z0-9_]+$} $model]} {
                error "model name \"$model\" is not a plain word"
            }
            if {[dict exists $current fields model $model]} {
                error "model $model is given twice"
            }
            settings $model $setting
            dict set current fields model $model $setting
            return
        }
        rails {
            if {[llength $args] != 1} {
                error "rails takes one list of pin and {POWER GROUND} pairs"
            }
            set value [pairs rails [lindex $args 0]]
            dict for {pin pair} $value {
                if {[catch {llength $pair} count] || $count != 2
                        || ![port_name [lindex $pair 0]] || ![port_name [lindex $pair 1]]} {
                    error "rails gives $pin \"$pair\", which is not a pair of supply ports"
                }
            }
        }
        arcs {
            if {[llength $args] == 0} {
                error "arcs takes one or more {FROM TO} pairs"
            }
            foreach arc $args {
                if {[catch {llength $arc} count] || $count != 2
                        || ![port_name [lindex $arc 0]] || ![port_name [lindex $arc 1]]} {
                    error "arc \"$arc\" is not a pair of port names"
                }
                if {[lindex $arc 0] eq [lindex $arc 1]} {
                    error "arc \"$arc\" starts and ends on the same port"
                }
            }
            if {[llength [lsort -unique $args]] != [llength $args]} {
                error "arcs lists an arc twice: $args"
            }
            set value $args
        }
        open {
            if {[llength $args] != 1} {
                error "open takes one list of ports"
            }
            set value [lrange [lindex $args 0] 0 end]
            foreach port $value {
                if {![port_name $port]} {
                    error "open names $port, which is not a port name"
                }
            }
            if {[llength [lsort -unique $value]] != [llength $value]} {
                error "open lists a port twice: $value"
            }
        }
    }
    dict set current fields $word $value
    return
}

proc kopje::pad::unknown_command {child word args} {
    variable state
    if {[dict get $state($child) inside]} {
        error "unknown key $word"
    }
    error "unknown command $word (a description holds one pad NAME {...})"
}

# Evaluate a description in a safe interpreter that has the description
# commands and nothing else, so a pad file can neither read files nor
# run programs.
proc kopje::pad::load {path} {
    variable state
    variable keys
    if {![file readable $path]} {
        error "pad description not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set child [interp create -safe]
    set state($child) [dict create inside 0 fields {}]
    try {
        foreach name [interp eval $child {info commands}] {
            interp hide $child $name
        }
        foreach word [concat [dict keys $keys] pad] {
            interp alias $child $word {} kopje::pad::command $child $word
        }
        interp alias $child unknown {} kopje::pad::unknown_command $child
        if {[catch {interp eval $child $text} message options]} {
            set line [dict get $options -errorline]
            error "$path: $message (in the command at line $line)"
        }
        set current $state($child)
    } finally {
        interp delete $child
        unset state($child)
    }

    if {![dict exists $current name]} {
        error "$path: no pad NAME {...} in the file"
    }
    set name [dict get $current name]
    set fields [dict get $current fields]
    dict for {key need} $keys {
        if {$need eq "required" && ![dict exists $fields $key]} {
            error "$path: pad $name has no $key"
        }
    }
    set description [dict create \
        name     $name \
        file     [file normalize $path] \
        subckt   [dict get $fields subckt] \
        liberty  [dict get $fields liberty] \
        supplies [dict get $fields supplies] \
        ties     {} \
        reasons  {} \
        pad      [dict get $fields pad] \
        models   [dict get $fields model] \
        arcs     [dict get $fields arcs] \
        open     {} \
        levels   [dict get $fields levels] \
        rails    {}]
    foreach key {ties reasons open rails} {
        if {[dict exists $fields $key]} {
            dict set description $key [dict get $fields $key]
        }
    }
    if {[catch {consistent $description} message]} {
        error "$path: pad $name: $message"
    }
    return $description
}

# checks across keys: reasons, rail nodes, models, and each port once
proc kopje::pad::consistent {description} {
    set ties [dict get $description ties]
    set reasons [dict get $description reasons]
    foreach port [dict keys $ties] {
        if {![dict exists $reasons $port]} {
            error "tie $port has no reason"
        }
    }
    foreach port [dict keys $reasons] {
        if {![dict exists $ties $port]} {
            error "reasons gives a reason for $port, which is not tied"
        }
    }

    set rails [lsort -unique [dict values [dict get $description supplies]]]
    dict for {port node} $ties {
        if {$node ni $rails} {
            error "tie $port goes to node $node, which no supply drives (supply nodes: $rails)"
        }
    }
    dict for {level node} [dict get $description levels] {
        if {$node ni $rails} {
            error "level $level goes to node $node, which no supply drives (supply nodes: $rails)"
        }
    }

    set first ""
    dict for {model setting} [dict get $description models] {
        set ports [lsort [dict keys [settings $model $setting]]]
        if {$first eq ""} {
            lassign [list $model $ports] first first_ports
        } elseif {$ports ne $first_ports} {
            error "model $model sets [join $ports {, }] but model $first sets [join $first_ports {, }]"
        }
    }
    roles $description
    return
}

# port -> {kind node} for every port the description names; kind is
# supply, tie, mode, signal or open, and node is set for supplies and ties
proc kopje::pad::roles {description} {
    set roles [dict create]
    set groups [list]
    dict for {port node} [dict get $description supplies] {
        lappend groups $port supply $node supplies
    }
    dict for {port node} [dict get $description ties] {
        lappend groups $port tie $node ties
    }
    set model [lindex [dict keys [dict get $description models]] 0]
    foreach port [dict keys [mode_levels $description $model]] {
        lappend groups $port mode "" "model settings"
    }
    set signals [list [dict get $description pad]]
    foreach arc [dict get $description arcs] {
        lappend signals {*}$arc
    }
    foreach port [lsort -unique $signals] {
        lappend groups $port signal "" "pad and arcs"
    }
    foreach port [dict get $description open] {
        lappend groups $port open "" open
    }

    set where [dict create]
    foreach {port kind node group} $groups {
        if {[dict exists $where $port]} {
            error "port $port is listed twice (in [dict get $where $port] and in $group)"
        }
        dict set where $port $group
        dict set roles $port [list $kind $node]
    }
    return $roles
}

proc kopje::pad::mode_levels {description model} {
    set models [dict get $description models]
    if {![dict exists $models $model]} {
        error "pad [dict get $description name] has no model $model;\
                it has: [join [dict keys $models] {, }]"
    }
    return [settings $model [dict get $models $model]]
}

proc kopje::pad::check {description ports} {
    set name [dict get $description name]
    set subckt [dict get $description subckt]
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "the port list of $subckt names a port twice: $ports"
    }
    set roles [roles $description]
    set missing {}
    foreach port $ports {
        if {![dict exists $roles $port]} {
            lappend missing $port
        }
    }
    set extra {}
    foreach port [dict keys $roles] {
        if {$port ni $ports} {
            lappend extra $port
        }
    }
    set problems {}
    if {[llength $missing]} {
        lappend problems "pad $name does not account for these ports of $subckt: [join $missing {, }]"
    }
    if {[llength $extra]} {
        lappend problems "pad $name names these, which are not ports of $subckt: [join $extra {, }]"
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    return
}

proc kopje::pad::find {name {folder ""}} {
    variable project
    if {$folder eq ""} {
        set folder [file join $project pads]
    }
    set known {}
    foreach path [glob -nocomplain -directory $folder -types f *.tcl] {
        lappend known [file rootname [file tail $path]]
    }
    set known [lsort $known]
    if {$name ni $known} {
        set holds [expr {[llength $known] ? [join $known {, }] : "no pad descriptions"}]
        error "unknown pad $name; [file tail $folder]/ holds: $holds"
    }
    return [load [file join $folder $name.tcl]]
}
