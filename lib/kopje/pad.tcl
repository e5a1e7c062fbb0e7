# Pad descriptions (pads/NAME.tcl)
package require Tcl 8.6
package provide kopje::pad 0.1

namespace eval kopje::pad {
    namespace export load find check roles mode_levels tie_nodes kit_levels kit_disagreements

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
        supplies {
            if {[llength $args] != 1} {
                error "supplies takes one list of port and node pairs"
            }
            set value [nodes supplies [lindex $args 0]]
        }
        ties {
            if {[llength $args] != 1} {
                error "ties takes one list of port and supply pairs"
            }
            set value [pairs ties [lindex $args 0]]
            dict for {port supply} $value {
                if {![node_name $supply] && ![port_name $supply]} {
                    error "ties gives port $port \"$supply\", which is neither a node nor a port name"
                }
            }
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

    tie_nodes $description
    set rails [lsort -unique [dict values [dict get $description supplies]]]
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
    dict for {port node} [tie_nodes $description] {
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

# port -> node of each tie: a supply port goes to that supply's node, and
# a node name must be one that some supply drives
proc kopje::pad::tie_nodes {description} {
    set supplies [dict get $description supplies]
    set nodes [lsort -unique [dict values $supplies]]
    set ties [dict get $description ties]
    set model [lindex [dict keys [dict get $description models]] 0]
    set ports [concat [dict keys $supplies] [dict keys $ties] \
        [dict keys [mode_levels $description $model]] [dict get $description pad] \
        {*}[dict get $description arcs] [dict get $description open]]

    set result [dict create]
    dict for {port name} $ties {
        if {[dict exists $supplies $name]} {
            dict set result $port [dict get $supplies $name]
        } elseif {$name in $ports} {
            error "tie $port names port $name, which is not a supply\
                    (supplies: [join [dict keys $supplies] {, }])"
        } elseif {$name in $nodes} {
            dict set result $port $name
        } else {
            error "tie $port goes to node $name, which no supply drives (supply nodes: $nodes)"
        }
    }
    return $result
}

# pin -> dict level high low minority, from the kit's leakage_power
# conditions. The level is the one most conditions give, or split on equal
# counts, and minority names the groups that give the other level.
proc kopje::pad::kit_levels {facts} {
    set counts [dict create]
    foreach condition [dict get $facts conditions] {
        dict for {pin level} [dict get $condition levels] {
            dict lappend counts $pin [expr {$level ? "high" : "low"}] [dict get $condition group]
        }
    }
    set result [dict create]
    dict for {pin groups} $counts {
        set high {}
        set low {}
        foreach {level group} $groups {
            lappend $level $group
        }
        if {[llength $high] > [llength $low]} {
            lassign [list high $low] level minority
        } elseif {[llength $low] > [llength $high]} {
            lassign [list low $high] level minority
        } else {
            lassign [list split {}] level minority
        }
        dict set result $pin [dict create level $level high [llength $high] \
            low [llength $low] minority $minority]
    }
    return $result
}

# Ties and rails against the kit's Liberty, where FACTS is what
# kopje::corners::pin_facts reads from the pad's kit file. A tie is high
# on any node but 0, and the kit's level is the one most of its
# leakage_power conditions give (split on equal counts, none where no
# condition names the pin). A high tie must also sit on the kit's related
# power pin and a low one on its ground pin, by name where the tie names a
# supply and by node where it names a node.
# A tie differs from the kit on purpose only where its reason says so with
# the words "differs from the kit" (in any case), which sets stated. Rails
# entries carry no reason, so each must follow the kit.
# Each disagreement is a dict: pin, fact (level, power or ground), ours,
# kit, stated and note.
proc kopje::pad::kit_disagreements {description facts} {
    set name [dict get $description name]
    foreach key {cell pins conditions} {
        if {[catch {dict exists $facts $key} present] || !$present} {
            error "the kit facts for pad $name have no $key"
        }
    }
    set cell [dict get $facts cell]
    if {$cell ne [dict get $description liberty]} {
        error "the kit facts are for cell $cell, but pad $name is [dict get $description liberty]"
    }
    set conditions [llength [dict get $facts conditions]]
    if {$conditions == 0} {
        error "the kit facts for cell $cell hold no conditions"
    }
    set pins [dict get $facts pins]
    set levels [kit_levels $facts]
    set supplies [dict get $description supplies]
    set reasons [dict get $description reasons]
    set found {}

    # ties
    dict for {port node} [tie_nodes $description] {
        set stated [expr {[dict exists $reasons $port]
            && [string match -nocase {*differs from the kit*} [dict get $reasons $port]]}]
        set ours [expr {$node eq "0" ? "low" : "high"}]
        if {![dict exists $levels $port]} {
            lappend found [dict create pin $port fact level ours $ours kit none stated $stated \
                note "tie $port is $ours, and the pin is in none of the kit's $conditions conditions"]
        } else {
            set counts [dict get $levels $port]
            set high [dict get $counts high]
            set low [dict get $counts low]
            set level [dict get $counts level]
            if {$level eq "split"} {
                set counted "high in $high and low in $low of [expr {$high + $low}] conditions"
            } else {
                set counted "$level in [dict get $counts $level] of [expr {$high + $low}] conditions"
                if {[llength [dict get $counts minority]]} {
                    set other [expr {$level eq "high" ? "low" : "high"}]
                    append counted " ($other in [join [dict get $counts minority] {, }])"
                }
            }
            if {$level ne $ours} {
                lappend found [dict create pin $port fact level ours $ours kit $level \
                    stated $stated note "tie $port is $ours, the kit has it $counted"]
            }
        }

        # the supply, or with a plain node the supply's node
        set written [dict get $description ties $port]
        set fact [expr {$ours eq "high" ? "power" : "ground"}]
        set kit ""
        if {[dict exists $pins $port]} {
            set kit [dict get $pins $port $fact]
        }
        if {![dict exists $pins $port]} {
            set differs 1
            set said "cell $cell has no pin $port"
        } elseif {$kit eq ""} {
            set differs 1
            set said "the kit gives no related $fact pin"
        } elseif {[dict exists $supplies $written]} {
            set differs [expr {$kit ne $written}]
            set said "the kit relates it to $kit"
        } elseif {[dict exists $supplies $kit]} {
            set differs [expr {[dict get $supplies $kit] ne $node}]
            set said "the kit relates it to $kit, on node [dict get $supplies $kit]"
        } else {
            set differs 1
            set said "the kit relates it to $kit, which is not a supply of the pad"
        }
        if {$differs} {
            set named [expr {[dict exists $supplies $written] ? "names" : "goes to node"}]
            lappend found [dict create pin $port fact $fact ours $written kit $kit \
                stated $stated note "tie $port $named $written, $said"]
        }
    }

    # rails
    dict for {pin pair} [dict get $description rails] {
        foreach fact {power ground} ours $pair {
            set kit ""
            if {[dict exists $pins $pin]} {
                set kit [dict get $pins $pin $fact]
            }
            if {$kit ne $ours} {
                if {![dict exists $pins $pin]} {
                    set said "cell $cell has no pin $pin"
                } elseif {$kit eq ""} {
                    set said "kit gives no related $fact pin"
                } else {
                    set said "kit gives $kit"
                }
                lappend found [dict create pin $pin fact $fact ours $ours kit $kit \
                    stated 0 note "rails give $pin the $fact pin $ours, the $said"]
            }
        }
    }
    return $found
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
