# Extracted pad netlists: reading, preparation and capacitor reduction
package require Tcl 8.6
package require kopje::netlist
package provide kopje::reduce 0.1

namespace eval kopje::reduce {
    namespace export read check_ports reduce write net_report prepare

    # decimal exponent of each SPICE scale suffix
    variable scales {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15}

    variable width 100
}

# A SPICE number with an optional scale suffix, as a double. The suffix is
# folded into the decimal exponent before conversion, so 0.01228f reads as
# the double nearest 1.228e-17 and a written value reads back unchanged.
proc kopje::reduce::value {text} {
    variable scales
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([+-]?[0-9]+))?(meg|[tgkmunpf])?$}
    if {![regexp -nocase $pattern $text -> mantissa exponent suffix]} {
        error "\"$text\" is not a number"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    if {$suffix ne ""} {
        incr exponent [dict get $scales [string tolower $suffix]]
    }
    set number [expr {double("${mantissa}e$exponent")}]
    if {$number == 0} {
        return 0.0
    }
    return $number
}

# fields of a card, without an inline comment ("$ **FLOATING" from Magic)
proc kopje::reduce::fields {line} {
    set fields [regexp -all -inline {\S+} $line]
    set comment [lsearch -glob $fields {$*}]
    if {$comment >= 0} {
        set fields [lrange $fields 0 [expr {$comment - 1}]]
    }
    return $fields
}

# name=value fields as an ordered dict with lower-case names
proc kopje::reduce::parameters {instance fields} {
    set params [dict create]
    foreach field $fields {
        if {![regexp {^([^=]+)=([^=]+)$} $field -> name text]} {
            error "$instance: \"$field\" is not a name=value parameter"
        }
        set name [string tolower $name]
        if {[dict exists $params $name]} {
            error "$instance: parameter $name is given twice"
        }
        if {[catch {value $text} message]} {
            error "$instance: parameter $name: $message"
        }
        dict set params $name $text
    }
    return $params
}

proc kopje::reduce::device {fields} {
    set fields [lassign $fields instance]
    set first [lsearch -glob $fields *=*]
    if {$first < 0} {
        set first [llength $fields]
    }
    set terminals [lrange $fields 0 [expr {$first - 1}]]
    set params [parameters $instance [lrange $fields $first end]]
    set model [lindex $terminals end]
    set nodes [lrange $terminals 0 end-1]

    switch -glob -- [string tolower $instance] {
        x* {
            if {[llength $nodes] == 4 && [string match -nocase *fet* $model]} {
                set kind mos
            } elseif {[llength $nodes] == 2 && [string match -nocase *res* $model]} {
                set kind res
            } else {
                error "$instance: [llength $nodes] nodes and model \"$model\" make neither a\
                    transistor (four nodes, a fet model) nor a resistor (two nodes, a res model)"
            }
        }
        r* {
            if {[llength $nodes] != 2 || ![catch {value $model}]} {
                error "$instance: a resistor must read \"R a b MODEL w=.. l=..\""
            }
            set kind res
        }
    }
    if {$kind eq "mos"} {
        foreach name {w l} {
            if {![dict exists $params $name]} {
                error "$instance: transistor has no $name"
            }
        }
    }
    return [dict create name $instance kind $kind nodes $nodes model $model params $params]
}

proc kopje::reduce::capacitor {fields negative} {
    if {[llength $fields] != 4} {
        error "[lindex $fields 0]: a capacitor has [llength $fields] fields, not name, two nodes\
            and a value"
    }
    lassign $fields instance a b text
    if {[catch {value $text} farads]} {
        error "$instance: capacitance $farads"
    }
    if {$farads < 0 && $negative ne "keep"} {
        error "$instance: capacitance $text is negative"
    }
    if {$a eq $b} {
        error "$instance: both ends are on $a"
    }
    return [dict create name $instance a $a b $b farads $farads]
}

# Read a flat extracted netlist: one subcircuit of transistors, resistors
# and capacitors, with .option cards allowed ahead of it. A negative
# capacitor fails unless -negative keep is given, because Magic's gpiov2
# extraction holds one of -1.29 aF.
proc kopje::reduce::read {path args} {
    set negative fail
    foreach {option setting} $args {
        if {$option ne "-negative"} {
            error "unknown option $option; known option: -negative"
        }
        if {$setting ni {fail keep}} {
            error "-negative takes fail or keep, not $setting"
        }
        set negative $setting
    }
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    if {![file readable $path]} {
        error "extracted netlist not found: $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set state before
    set name ""
    set ports {}
    set options [dict create]
    set devices {}
    set capacitors {}
    set instances [dict create]
    set last 0
    foreach {number line} [kopje::netlist::logical_lines $text] {
        set words [fields $line]
        if {![llength $words]} continue
        set last $number
        if {[string match {\**} [lindex $words 0]]} continue
        set word [string tolower [lindex $words 0]]

        if {[catch {
            switch -glob -- $word {
                .subckt {
                    if {$state ne "before"} {
                        error "a second .subckt ([lindex $words 1]); the reader takes one flat\
                            subcircuit"
                    }
                    if {[llength $words] < 2} {
                        error ".subckt has no name"
                    }
                    set ports [lassign [lrange $words 1 end] name]
                    if {[lsearch -glob $ports *=*] >= 0} {
                        error ".subckt $name has parameters"
                    }
                    set state inside
                    set opened $number
                }
                .ends {
                    if {$state ne "inside"} {
                        error ".ends with no open subcircuit"
                    }
                    set closing [lindex $words 1]
                    if {$closing ne "" && ![string equal -nocase $closing $name]} {
                        error ".ends $closing closes subcircuit $name"
                    }
                    set state after
                }
                .end {
                    if {$state ne "after"} {
                        error ".end before the subcircuit is closed"
                    }
                    set state end
                }
                .option - .options {
                    if {$state ne "before"} {
                        error "$word after .subckt; options must come ahead of the subcircuit"
                    }
                    foreach field [lrange $words 1 end] {
                        if {![regexp {^([^=]+)=([^=]+)$} $field -> option setting]} {
                            error "option \"$field\" is not name=value"
                        }
                        dict set options [string tolower $option] $setting
                    }
                }
                x* - r* - c* {
                    if {$state ne "inside"} {
                        error "element line [lindex $words 0] outside the subcircuit"
                    }
                    set instance [string tolower [lindex $words 0]]
                    if {[dict exists $instances $instance]} {
                        error "instance [lindex $words 0] appears twice (first on line\
                            [dict get $instances $instance])"
                    }
                    dict set instances $instance $number
                    if {[string match c* $word]} {
                        lappend capacitors [capacitor $words $negative]
                    } else {
                        lappend devices [device $words]
                    }
                }
                default {
                    error "\"[lindex $words 0]\" is a card this reader does not know"
                }
            }
        } message]} {
            error "$path:$number: $message"
        }
    }

    switch -- $state {
        before {
            error "$path:$last: no .subckt in the file"
        }
        inside {
            error "$path:$opened: subcircuit $name has no .ends"
        }
    }
    return [dict create name $name ports $ports options $options devices $devices \
        capacitors $capacitors]
}

# Every expected port exactly once and no other. Names compare without
# case, as ngspice's do.
proc kopje::reduce::check_ports {ports expected} {
    set wanted [dict create]
    foreach port $expected {
        dict set wanted [string tolower $port] $port
    }
    if {[dict size $wanted] != [llength $expected]} {
        error "the expected port list names a port twice: $expected"
    }
    set counts [dict create]
    foreach port $ports {
        dict incr counts [string tolower $port]
    }

    set problems {}
    set missing {}
    dict for {key port} $wanted {
        if {![dict exists $counts $key]} {
            lappend missing $port
        }
    }
    set duplicated {}
    set extra {}
    dict for {key count} $counts {
        set port [lindex $ports [lsearch -exact [lmap name $ports {string tolower $name}] $key]]
        if {$count > 1} {
            lappend duplicated "$port ($count times)"
        }
        if {![dict exists $wanted $key]} {
            lappend extra $port
        }
    }
    if {[llength $missing]} {
        lappend problems "missing [join $missing {, }]"
    }
    if {[llength $duplicated]} {
        lappend problems "duplicated [join $duplicated {, }]"
    }
    if {[llength $extra]} {
        lappend problems "extra [join $extra {, }]"
    }
    if {[llength $problems]} {
        error "ports do not match the schematic: [join $problems {; }]"
    }
    return ""
}

proc kopje::reduce::nets {circuit} {
    set nets [dict create]
    foreach port [dict get $circuit ports] {
        dict set nets $port 1
    }
    foreach device [dict get $circuit devices] {
        foreach node [dict get $device nodes] {
            dict set nets $node 1
        }
    }
    foreach capacitor [dict get $circuit capacitors] {
        dict set nets [dict get $capacitor a] 1
        dict set nets [dict get $capacitor b] 1
    }
    return [dict keys $nets]
}

proc kopje::reduce::lookup {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# a capacitor's two ends and value
proc kopje::reduce::ends {capacitor} {
    return [list [dict get $capacitor a] [dict get $capacitor b] [dict get $capacitor farads]]
}

proc kopje::reduce::mean {total count} {
    return [format %.10g [expr {$total / $count}]]
}

# Merge parallel fingers: same model, gate, bulk, w, l and any other
# parameter, with drain and source in either order.
proc kopje::reduce::merge_fingers {devices} {
    set groups [dict create]
    set order {}
    set index 0
    foreach device $devices {
        if {[dict get $device kind] ne "mos"} {
            dict set groups single$index [list [list $device]]
            lappend order single$index
            incr index
            continue
        }
        set params [dict get $device params]
        set multiplier 1.0
        if {[dict exists $params m]} {
            set multiplier [value [dict get $params m]]
            if {$multiplier <= 0} {
                error "[dict get $device name]: m=[dict get $params m] cannot be merged, because\
                    a finger's multiplier must be positive"
            }
        }
        lassign [dict get $device nodes] drain gate source bulk
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            set swapped [dict create]
            dict for {name text} $params {
                set partner [lookup {ad as as ad pd ps ps pd} $name $name]
                if {[dict exists $params $partner]} {
                    dict set swapped $name [dict get $params $partner]
                } else {
                    dict set swapped $partner $text
                }
            }
            set params $swapped
        }
        # Junction sizes are averaged, so only their presence enters the key.
        set sizes {}
        foreach name [lsort [dict keys $params]] {
            if {$name in {ad as pd ps}} {
                lappend sizes $name
            } elseif {$name ne "m"} {
                lappend sizes $name [value [dict get $params $name]]
            }
        }
        set key [list [string tolower [dict get $device model]] $drain $gate $source $bulk $sizes]
        if {![dict exists $groups $key]} {
            lappend order $key
        }
        set nodes [list $drain $gate $source $bulk]
        dict lappend groups $key [list $device $multiplier $params $nodes]
    }

    set merged {}
    foreach key $order {
        set members [dict get $groups $key]
        if {[llength $members] == 1} {
            lappend merged [lindex $members 0 0]
            continue
        }
        set count 0.0
        set sums [dict create]
        foreach member $members {
            lassign $member - multiplier params
            set count [expr {$count + $multiplier}]
            foreach name {ad as pd ps} {
                if {[dict exists $params $name]} {
                    dict set sums $name [expr {[lookup $sums $name 0.0]
                        + $multiplier * [value [dict get $params $name]]}]
                }
            }
        }
        lassign [lindex $members 0] device - params nodes
        foreach name [dict keys $sums] {
            dict set params $name [mean [dict get $sums $name] $count]
        }
        dict set params m [format %.10g $count]
        dict set device nodes $nodes
        dict set device params $params
        lappend merged $device
    }
    return $merged
}

proc kopje::reduce::mos_count {devices} {
    set count 0
    set fingers 0.0
    foreach device $devices {
        if {[dict get $device kind] eq "mos"} {
            incr count
            set fingers [expr {$fingers + [value [lookup [dict get $device params] m 1]]}]
        }
    }
    return [list $count $fingers]
}

# zero-value capacitors
proc kopje::reduce::drop_zero {capacitors} {
    set kept {}
    foreach capacitor $capacitors {
        if {[dict get $capacitor farads] != 0} {
            lappend kept $capacitor
        }
    }
    return [list $kept [dict create rule zero before [llength $capacitors] after [llength $kept] \
        text "Zero-value capacitors are dropped" \
        reason "they carry no current"]]
}

# capacitors on held nets; FIXED holds the held nets and ground
proc kopje::reduce::ground_held {fixed capacitors} {
    set kept {}
    set moved 0
    set dropped 0.0
    foreach capacitor $capacitors {
        lassign [ends $capacitor] a b
        switch -- [list [dict exists $fixed $a] [dict exists $fixed $b]] {
            {1 1} {
                set dropped [expr {$dropped + [dict get $capacitor farads]}]
                continue
            }
            {1 0} {
                if {$a ne "0"} {
                    incr moved
                }
                dict set capacitor a $b
                dict set capacitor b 0
            }
            {0 1} {
                if {$b ne "0"} {
                    incr moved
                }
                dict set capacitor b 0
            }
        }
        lappend kept $capacitor
    }
    return [list $kept [dict create rule held before [llength $capacitors] after [llength $kept] \
        moved $moved dropped [expr {[llength $capacitors] - [llength $kept]}] \
        dropped_farads $dropped \
        text "A capacitor with one end on a held net moves that end to ground (0); one with\
            both ends held is dropped" \
        reason "a net held at DC is an AC ground, and a capacitor between two such nets never\
            carries current"]]
}

# small couplings; SWITCHING holds the device nets that are not held
proc kopje::reduce::split_couplings {switching threshold capacitors} {
    set kept {}
    set split 0
    foreach capacitor $capacitors {
        lassign [ends $capacitor] a b farads
        if {$b eq "0" || ($farads > $threshold
                && [dict exists $switching $a] && [dict exists $switching $b])} {
            lappend kept $capacitor
            continue
        }
        set name [dict get $capacitor name]
        lappend kept [dict create name ${name}a a $a b 0 farads $farads] \
            [dict create name ${name}b a $b b 0 farads $farads]
        incr split
    }
    return [list $kept [dict create rule coupling before [llength $capacitors] \
        after [llength $kept] split $split threshold $threshold \
        text "A coupling between two switching nets (device nets that are not held) is kept\
            above [format %g $threshold] F; a smaller one, or one on a net with no device,\
            becomes a capacitor of the same value to ground on each of its nets" \
        reason "each net keeps its total capacitance, and the matrix loses the entries of\
            couplings too small to move a delay"]]
}

# capacitor merge; a pair keeps the orientation of its first capacitor
proc kopje::reduce::merge_capacitors {capacitors} {
    set sums [dict create]
    set pairs [dict create]
    foreach capacitor $capacitors {
        lassign [ends $capacitor] a b farads
        set key [lsort [list $a $b]]
        if {![dict exists $pairs $key]} {
            dict set pairs $key [list $a $b]
        }
        dict set sums $key [expr {[lookup $sums $key 0.0] + $farads}]
    }
    set kept {}
    set index 0
    dict for {key farads} $sums {
        lassign [dict get $pairs $key] a b
        lappend kept [dict create name C$index a $a b $b farads $farads]
        incr index
    }
    return [list $kept [dict create rule merge before [llength $capacitors] after [llength $kept] \
        text "The capacitors on a net are merged into one to ground per net and one per pair\
            of nets" \
        reason "parallel capacitors add"]]
}

# Reduce the capacitor network and merge parallel fingers. HELD names the
# nets held at DC; ground (0) is always held. The result is the reduced
# circuit with a "reduction" entry: one record per rule, in order.
proc kopje::reduce::reduce {circuit held args} {
    set threshold 1e-15
    foreach {option setting} $args {
        switch -- $option {
            -coupling {
                set threshold [value $setting]
            }
            default {
                error "unknown option $option; known option: -coupling"
            }
        }
    }
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }

    set known [dict create]
    foreach net [nets $circuit] {
        dict set known $net 1
    }
    set fixed [dict create 0 1]
    foreach net $held {
        if {$net ne "0" && ![dict exists $known $net]} {
            error "held net $net is not a net of [dict get $circuit name]"
        }
        dict set fixed $net 1
    }
    set switching [dict create]
    foreach device [dict get $circuit devices] {
        foreach node [dict get $device nodes] {
            if {![dict exists $fixed $node]} {
                dict set switching $node 1
            }
        }
    }

    set records {}
    set capacitors [dict get $circuit capacitors]
    foreach step [list drop_zero [list ground_held $fixed] \
            [list split_couplings $switching $threshold] merge_capacitors] {
        lassign [{*}$step $capacitors] capacitors record
        lappend records $record
    }
    foreach capacitor $capacitors {
        if {[dict get $capacitor farads] < 0} {
            error "capacitor [join [lrange [ends $capacitor] 0 1] { to }] is negative after\
                merging ([dict get $capacitor farads] F)"
        }
    }

    set devices [merge_fingers [dict get $circuit devices]]
    lassign [mos_count [dict get $circuit devices]] before fingers
    lassign [mos_count $devices] after
    lappend records [dict create rule fingers before $before after $after fingers $fingers \
        text "Parallel transistor fingers with the same model, nodes (drain and source in\
            either order), w and l become one instance with m=N and the fingers' mean ad, as,\
            pd and ps" \
        reason "ngspice multiplies the instance by m, so currents and junction totals stay,\
            and the matrix loses the repeated devices"]

    dict set circuit devices $devices
    dict set circuit capacitors $capacitors
    dict set circuit reduction $records
    return $circuit
}

# a card wrapped near 100 columns, continued with +
proc kopje::reduce::card {words} {
    variable width
    set lines {}
    set line [lindex $words 0]
    foreach word [lrange $words 1 end] {
        if {[string length $line] + 1 + [string length $word] > $width} {
            lappend lines $line
            set line "+ $word"
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc kopje::reduce::comment {text} {
    variable width
    if {$text eq ""} {
        return "*"
    }
    set lines {}
    set line "*"
    foreach word [split $text " "] {
        if {$line ne "*" && [string length $line] + 1 + [string length $word] > $width} {
            lappend lines $line
            set line "*  "
        }
        append line " " $word
    }
    lappend lines $line
    return [join $lines \n]
}

proc kopje::reduce::device_words {device} {
    set words [list [dict get $device name] {*}[dict get $device nodes] [dict get $device model]]
    dict for {name text} [dict get $device params] {
        lappend words $name=$text
    }
    return $words
}

proc kopje::reduce::write {circuit path header} {
    set name [dict get $circuit name]
    set text "* $name, generated by kopje-io (lib/kopje/reduce.tcl); do not edit\n"
    foreach line $header {
        append text [comment $line] \n
    }
    dict for {option setting} [dict get $circuit options] {
        append text ".option $option=$setting\n"
    }
    append text \n [card [list .subckt $name {*}[dict get $circuit ports]]] \n
    foreach device [dict get $circuit devices] {
        append text [card [device_words $device]] \n
    }
    foreach capacitor [dict get $circuit capacitors] {
        append text [card [list [dict get $capacitor name] {*}[ends $capacitor]]] \n
    }
    append text ".ends $name\n"
    return [kopje::netlist::write_atomic $path $text]
}

# Per net: device terminals and capacitance in farads. "grounded" counts
# capacitors to node 0 only, so on an unreduced extraction a capacitor to
# VSSD is a coupling.
proc kopje::reduce::net_report {circuit {nets {}}} {
    set all [nets $circuit]
    if {![llength $nets]} {
        set nets [lsearch -all -inline -not -exact $all 0]
    }
    foreach net $nets {
        if {$net ni $all} {
            error "net $net is not in [dict get $circuit name]"
        }
    }

    set terminals [dict create]
    set models [dict create]
    set fingers [dict create]
    foreach device [dict get $circuit devices] {
        foreach node [dict get $device nodes] {
            dict incr terminals $node
        }
        set model [dict get $device model]
        dict incr models $model
        dict set fingers $model [expr {[lookup $fingers $model 0]
            + [value [lookup [dict get $device params] m 1]]}]
    }
    set grounded [dict create]
    set coupling [dict create]
    set total 0.0
    foreach capacitor [dict get $circuit capacitors] {
        lassign [ends $capacitor] a b farads
        set total [expr {$total + $farads}]
        if {$a eq "0" || $b eq "0"} {
            set net [expr {$a eq "0" ? $b : $a}]
            dict set grounded $net [expr {[lookup $grounded $net 0.0] + $farads}]
        } else {
            foreach net [list $a $b] {
                dict set coupling $net [expr {[lookup $coupling $net 0.0] + $farads}]
            }
        }
    }

    set rows [dict create]
    foreach net $nets {
        set toground [lookup $grounded $net 0.0]
        set between [lookup $coupling $net 0.0]
        dict set rows $net [dict create terminals [lookup $terminals $net 0] \
            grounded $toground coupling $between total [expr {$toground + $between}]]
    }
    set summary [dict create devices $models fingers $fingers \
        capacitors [llength [dict get $circuit capacitors]] capacitance $total nets [llength $all]]
    return [dict create nets $rows summary $summary]
}

# Shunt to ground on every node, in ohms
variable kopje::reduce::rshunt 1e15

# Read Magic's flat netlist, check and rename its ports, substitute the
# unbinned ESD device, add rshunt, optionally reduce, and write.
proc kopje::reduce::prepare {flat cell expected held out args} {
    set reducing 1
    set negative fail
    foreach {option setting} $args {
        switch -- $option {
            -reduce {
                if {$setting ni {0 1}} {
                    error "-reduce takes 0 or 1, not $setting"
                }
                set reducing $setting
            }
            -negative {
                set negative $setting
            }
            default {
                error "unknown option $option; known options: -reduce, -negative"
            }
        }
    }
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }

    set circuit [read $flat -negative $negative]
    set source [dict get $circuit name]
    set negatives {}
    foreach capacitor [dict get $circuit capacitors] {
        if {[dict get $capacitor farads] < 0} {
            lassign [ends $capacitor] a b farads
            lappend negatives "[dict get $capacitor name] ($a to $b, $farads F)"
        }
    }
    if {[catch {check_ports [dict get $circuit ports] $expected} message]} {
        error "$flat: $message"
    }

    # ports in the schematic's order, spelled as Magic wrote them
    set spelling [dict create]
    foreach port [dict get $circuit ports] {
        dict set spelling [string tolower $port] $port
    }
    set ports {}
    foreach port $expected {
        lappend ports [dict get $spelling [string tolower $port]]
    }
    dict set circuit ports $ports
    dict set circuit name $cell

    # model substitution
    set substituted [dict create]
    set devices {}
    foreach device [dict get $circuit devices] {
        if {[dict get $device kind] eq "mos"} {
            lassign [kopje::netlist::substitute [join [device_words $device]]] line index
            if {$index >= 0} {
                set device [kopje::reduce::device [fields $line]]
                dict lappend substituted $index [dict get $device name]
            }
        }
        lappend devices $device
    }
    dict set circuit devices $devices

    dict set circuit options rshunt $kopje::reduce::rshunt

    set before [dict create devices [llength $devices] \
        transistors [lindex [mos_count $devices] 0] \
        capacitors [llength [dict get $circuit capacitors]]]
    if {$reducing} {
        set circuit [reduce $circuit $held]
        set records [dict get $circuit reduction]
    } else {
        set records {}
    }
    set devices [dict get $circuit devices]
    set after [dict create devices [llength $devices] \
        transistors [lindex [mos_count $devices] 0] \
        capacitors [llength [dict get $circuit capacitors]]]

    # header
    set header [list \
        "source: [file tail $flat], subcircuit $source" \
        "source sha256: [kopje::netlist::file_sha256 $flat]" \
        "" \
        "Preparation rules" \
        "1. The subcircuit is named $cell, and its [llength $ports] ports are the schematic's,\
            each exactly once and in the schematic's order. Reason: the views and signoff name\
            the cell and its pins the kit's way, and an X line written for the schematic fits\
            this netlist."]
    set number 1
    set instances {}
    dict for {index names} $substituted {
        set rule [lindex $kopje::netlist::substitutions $index]
        set sizes [lmap {name size} [dict get $rule sizes] {string cat $name = $size}]
        lappend header "[incr number]. [dict get $rule model] at [join $sizes] becomes\
            [dict get $rule with] of the same size. Reason: [dict get $rule reason].\
            Instances: [join $names {, }]."
        lappend instances {*}$names
    }
    if {![dict size $substituted]} {
        lappend header "[incr number]. Substitutions: none."
    }
    lappend header "[incr number]. .option rshunt=$kopje::reduce::rshunt is set. Reason: floating metal\
        leaves nodes with no DC path, and the operating point fails without a shunt to ground on\
        every node. The shunt is kept high because ngspice puts one on every device-internal node\
        too, so merged fingers carry fewer of them; at 1e12 ohm that moved high-impedance\
        internal nodes of the full and the reduced extraction apart by up to 0.46 V at DC."
    if {[llength $negatives]} {
        lappend header "[incr number]. Negative capacitors are kept as Magic wrote them:\
            [join $negatives {, }]."
    }
    lappend header ""

    if {$reducing} {
        lappend header "Reduction, with held nets [join [lsort -unique [concat 0 $held]]]"
        foreach record $records {
            set what capacitors
            if {[dict get $record rule] eq "fingers"} {
                set what transistors
            }
            set line "[incr number]. [dict get $record text]: [dict get $record before] ->\
                [dict get $record after] $what."
            switch -- [dict get $record rule] {
                held {
                    set picofarads [expr {[dict get $record dropped_farads] * 1e12}]
                    append line " Moved [dict get $record moved], dropped\
                        [dict get $record dropped] ([format %.4g $picofarads] pF)."
                }
                coupling {
                    append line " Split [dict get $record split]."
                }
            }
            lappend header "$line Reason: [dict get $record reason]."
        }
    } else {
        lappend header "Reduction: none, every extracted capacitor and finger is kept."
    }
    lappend header ""

    write [dict remove $circuit reduction] $out $header

    set rules [dict create]
    foreach record $records {
        dict set rules [dict get $record rule] [dict remove $record text reason rule]
    }
    return [dict create path $out before $before after $after rules $rules \
        substituted $instances negative $negatives]
}
