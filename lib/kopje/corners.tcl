# Corner table from the shipped pad Liberty files
package require Tcl 8.6
package require kopje::kit
package provide kopje::corners 0.1

namespace eval kopje::corners {
    namespace export shipped product find write read header pin_facts

    # IBIS families, one corner per column
    variable families {
        {family 1v8 column typ process tt temp 25  vccd 1.80 vddio 1.80 source {}
         supplies_from {}}
        {family 1v8 column min process ss temp 100 vccd 1.60 vddio 1.65 source ss_ss_100C_1v60_1v65
         supplies_from {}}
        {family 1v8 column max process ff temp -40 vccd 1.95 vddio 1.95 source {}
         supplies_from ff_ss_n40C_1v95_1v95}
        {family 3v3 column typ process tt temp 25  vccd 1.80 vddio 3.30 source tt_tt_025C_1v80_3v30
         supplies_from {}}
        {family 3v3 column min process ss temp 100 vccd 1.60 vddio 3.00 source ss_ss_100C_1v60_3v00
         supplies_from {}}
        {family 3v3 column max process ff temp -40 vccd 1.95 vddio 3.60 source {}
         supplies_from {}}
    }

    # supply rule: VDDIO-domain supplies at VDDIO, core-domain ones at VCCD, grounds at 0
    variable domains {
        VDDIO vddio VDDIO_Q vddio VDDA vddio VSWITCH vddio
        VCCD vccd VCCHIB vccd
        VSS 0 VSSA 0 VSSD 0 VSSIO 0 VSSIO_Q 0
    }

    # suffixes the kit puts after a corner name
    variable suffixes {
        nointpwr "copy of the base corner with its internal_power groups commented out"
    }

    # header attributes and what they must hold
    variable percentages {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        zstate_leak_threshold_pct
    }
    variable numbers {
        slew_derate_from_library three_state_pullup_res three_state_pulldn_res
        nom_process nom_temperature nom_voltage
    }
    variable units {
        time_unit s voltage_unit V current_unit A
        leakage_power_unit W pulling_resistance_unit ohm
    }
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1.0 k 1e3 M 1e6}

    # two figures agree within this (volts, degrees)
    variable tolerance 1e-6
}

# Liberty tokens

proc kopje::corners::token {scanner} {
    upvar 1 $scanner scan
    set text $scan(text)
    while 1 {
        if {[regexp -start $scan(position) -indices {\A(?:\s|\\\n)+} $text span]} {
            set blank [string range $text {*}$span]
            incr scan(line) [regexp -all \n $blank]
            set scan(position) [expr {[lindex $span 1] + 1}]
            continue
        }
        if {[regexp -start $scan(position) -indices {\A/\*.*?\*/} $text span]} {
            incr scan(line) [regexp -all \n [string range $text {*}$span]]
            set scan(position) [expr {[lindex $span 1] + 1}]
            continue
        }
        if {[regexp -start $scan(position) -indices {\A//[^\n]*} $text span]} {
            set scan(position) [expr {[lindex $span 1] + 1}]
            continue
        }
        break
    }
    set start $scan(position)
    if {$start >= [string length $text]} {
        return [list end "" $scan(line) $start]
    }
    set character [string index $text $start]
    if {$character eq "/" && [string index $text $start+1] eq "*"} {
        error "$scan(path): comment opened at line $scan(line) is never closed"
    }
    if {$character in {( ) \{ \} : ; ,}} {
        set scan(position) [expr {$start + 1}]
        return [list punct $character $scan(line) $start]
    }
    if {$character eq "\""} {
        if {![regexp -start $start -indices {\A"((?:[^"\\]|\\.)*)"} $text span inner]} {
            error "$scan(path): string opened at line $scan(line) is never closed"
        }
        set value [string range $text {*}$inner]
        set line $scan(line)
        incr scan(line) [regexp -all \n $value]
        set scan(position) [expr {[lindex $span 1] + 1}]
        return [list string [string map {\\\" \"} $value] $line $start]
    }
    regexp -start $start -indices {\A[^\s(){}:;,"]+} $text span
    set scan(position) [expr {[lindex $span 1] + 1}]
    return [list word [string range $text {*}$span] $scan(line) $start]
}

proc kopje::corners::expect {scanner what} {
    upvar 1 $scanner scan
    lassign [token scan] kind value line
    if {$kind ne "punct" || $value ne $what} {
        set seen [expr {$kind eq "end" ? "the end of the file" : "\"$value\""}]
        error "$scan(path) line $line: expected \"$what\", found $seen"
    }
}

# Statements of one group up to its closing brace: each is
# {simple NAME VALUE LINE}, {complex NAME ARGS LINE ARGUMENT_LINES} or
# {group NAME ARGS LINE BODY}.
# At the library level the walk stops at the first cell group.
proc kopje::corners::statements {scanner top} {
    upvar 1 $scanner scan
    set result {}
    while 1 {
        lassign [token scan] kind name line start
        if {$kind eq "punct" && $name eq "\}"} {
            return $result
        }
        if {$kind eq "end"} {
            error "$scan(path): the file ends inside a group"
        }
        if {$kind ne "word"} {
            error "$scan(path) line $line: expected an attribute name, found \"$name\""
        }
        lassign [token scan] kind mark
        if {$kind eq "punct" && $mark eq ":"} {
            lassign [token scan] kind value
            if {$kind ni {word string}} {
                error "$scan(path) line $line: attribute $name has no value"
            }
            lassign [token scan] kind end
            if {$kind ne "punct" || $end ne ";"} {
                error "$scan(path) line $line: attribute $name has a garbled value\
                        (expected \";\" after \"$value\", found \"$end\")"
            }
            lappend result [list simple $name $value $line]
        } elseif {$kind eq "punct" && $mark eq "("} {
            set arguments {}
            set argument_lines {}
            set expecting 1
            while 1 {
                lassign [token scan] kind value where
                if {$kind eq "punct" && $value eq ")"} break
                if {$kind eq "punct" && $value eq "," && !$expecting} {
                    set expecting 1
                    continue
                }
                if {$kind ni {word string} || !$expecting} {
                    error "$scan(path) line $line: $name has garbled arguments near \"$value\""
                }
                lappend arguments $value
                lappend argument_lines $where
                set expecting 0
            }
            lassign [token scan] kind end
            if {$kind eq "punct" && $end eq ";"} {
                lappend result [list complex $name $arguments $line $argument_lines]
            } elseif {$kind eq "punct" && $end eq "\{"} {
                if {$top && $name eq "cell"} {
                    set scan(cell) $start
                    return $result
                }
                lappend result [list group $name $arguments $line [statements scan 0]]
            } else {
                error "$scan(path) line $line: expected \";\" or \"\{\" after $name (...)"
            }
        } else {
            error "$scan(path) line $line: expected \":\" or \"(\" after $name, found \"$mark\""
        }
    }
}

proc kopje::corners::number {path name value} {
    if {![string is double -strict $value]} {
        error "$path: $name has a garbled value \"$value\" (not a number)"
    }
    return $value
}

# "1ns" -> SI factor 1e-9
proc kopje::corners::unit_scale {path name value base} {
    variable prefixes
    if {![regexp {^([0-9.]+)\s*([fpnumkM]?)(.*)$} $value -> count prefix rest]
            || ![string is double -strict $count] || $rest ne $base} {
        error "$path: $name has a garbled value \"$value\" (a unit in $base expected)"
    }
    return [expr {$count * [dict get $prefixes $prefix]}]
}

# library name, with the scanner left inside the library group
proc kopje::corners::open_library {path scanner} {
    upvar 1 $scanner scan
    if {![file readable $path]} {
        error "Liberty file not found: $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    array set scan [list path $path text $text position 0 line 1 cell -1]
    lassign [token scan] kind word line
    if {$kind ne "word" || $word ne "library"} {
        error "$path line $line: expected the library group, found \"$word\""
    }
    expect scan (
    lassign [token scan] kind library
    expect scan )
    expect scan \{
    return $library
}

proc kopje::corners::header {path} {
    variable percentages
    variable numbers
    variable units
    variable prefixes
    set library [open_library $path scan]
    set text $scan(text)
    set body [statements scan 1]
    set end [expr {$scan(cell) >= 0 ? $scan(cell) : $scan(position)}]

    # library-level attributes, each given once
    set simple [dict create]
    set voltages [dict create]
    set conditions {}
    set capacitance {}
    foreach statement $body {
        lassign $statement kind name value line
        switch -- $kind {
            simple {
                if {[dict exists $simple $name]} {
                    error "$path line $line: $name is given twice"
                }
                dict set simple $name $value
            }
            complex {
                if {$name eq "voltage_map"} {
                    if {[llength $value] != 2} {
                        error "$path line $line: voltage_map takes a supply and a voltage: $value"
                    }
                    lassign $value supply volts
                    if {[dict exists $voltages $supply]} {
                        error "$path line $line: voltage_map gives $supply twice"
                    }
                    dict set voltages $supply [number $path "voltage_map $supply" $volts]
                } elseif {$name eq "capacitive_load_unit"} {
                    if {$capacitance ne ""} {
                        error "$path line $line: capacitive_load_unit is given twice"
                    }
                    lassign $value count unit
                    if {[llength $value] != 2 || ![string is double -strict $count]
                            || [string tolower $unit] ni {ff pf}} {
                        error "$path line $line: capacitive_load_unit has a garbled value \"$value\""
                    }
                    set capacitance [list [format %g $count] [string tolower $unit]]
                }
            }
            group {
                if {$name eq "operating_conditions"} {
                    if {$conditions ne ""} {
                        error "$path line $line: more than one operating_conditions group"
                    }
                    set conditions [dict create name [lindex $value 0]]
                    foreach inner [lindex $statement 4] {
                        lassign $inner innerkind innername innervalue
                        if {$innerkind eq "simple" && $innername in {process temperature voltage}} {
                            dict set conditions $innername \
                                [number $path "operating_conditions $innername" $innervalue]
                        }
                    }
                    foreach needed {process temperature voltage} {
                        if {![dict exists $conditions $needed]} {
                            error "$path: operating_conditions has no $needed"
                        }
                    }
                }
            }
        }
    }

    set result [dict create library $library]
    foreach name [concat $percentages $numbers [dict keys $units]] {
        if {![dict exists $simple $name]} {
            error "$path: the library header has no $name"
        }
    }
    foreach name $percentages {
        set value [number $path $name [dict get $simple $name]]
        if {$value < 0 || $value > 100} {
            error "$path: $name is $value, outside 0 to 100"
        }
        dict set result $name $value
    }
    foreach name $numbers {
        dict set result $name [number $path $name [dict get $simple $name]]
    }
    foreach edge {rise fall} {
        set lower [dict get $result slew_lower_threshold_pct_$edge]
        set upper [dict get $result slew_upper_threshold_pct_$edge]
        if {$lower >= $upper} {
            error "$path: slew_lower_threshold_pct_$edge ($lower) is not below\
                    slew_upper_threshold_pct_$edge ($upper)"
        }
    }
    set derate [dict get $result slew_derate_from_library]
    if {$derate <= 0 || $derate > 1} {
        error "$path: slew_derate_from_library is $derate, outside (0, 1\]"
    }
    foreach name {three_state_pullup_res three_state_pulldn_res} {
        if {[dict get $result $name] <= 0} {
            error "$path: $name is [dict get $result $name], not a positive resistance"
        }
    }

    set scales [dict create]
    dict for {name base} $units {
        set value [dict get $simple $name]
        dict set result $name $value
        dict set scales [string range $name 0 end-5] [unit_scale $path $name $value $base]
    }
    if {$capacitance eq ""} {
        error "$path: the library header has no capacitive_load_unit"
    }
    dict set result capacitive_load_unit $capacitance
    lassign $capacitance count unit
    dict set scales capacitance [expr {$count * [dict get $prefixes [string index $unit 0]]}]
    dict set result scale $scales

    if {$conditions eq ""} {
        error "$path: the library header has no operating_conditions group"
    }
    if {[dict size $voltages] == 0} {
        error "$path: the library header has no voltage_map"
    }
    dict set result operating_conditions $conditions
    dict set result voltage_map $voltages
    dict set result text [string range $text 0 $end-1]
    return $result
}

# Pin facts of one cell

# "A & !B" -> A 1 B 0
proc kopje::corners::condition {path line when} {
    if {[regexp {[|+^]|!\s*\(|\)\s*'} $when]} {
        error "$path line $line: when \"$when\" is not a conjunction of pin levels"
    }
    set levels [dict create]
    foreach term [regexp -all -inline {[^&*()\s]+} $when] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)('?)$} $term -> negated pin primed]
                || ($negated ne "" && $primed ne "")} {
            error "$path line $line: when \"$when\" has a garbled term \"$term\""
        }
        set level [expr {$negated eq "" && $primed eq ""}]
        if {[dict exists $levels $pin] && [dict get $levels $pin] != $level} {
            error "$path line $line: when \"$when\" gives $pin both levels"
        }
        dict set levels $pin $level
    }
    if {[dict size $levels] == 0} {
        error "$path line $line: when \"$when\" names no pin"
    }
    return $levels
}

# related_power_pin and related_ground_pin of a pin or bus group, or the
# defaults where the group gives none
proc kopje::corners::related {path what body defaults} {
    lassign $defaults power ground
    set given {}
    foreach statement $body {
        lassign $statement kind name value line
        if {$kind ne "simple" || $name ni {related_power_pin related_ground_pin}} {
            continue
        }
        if {$name in $given} {
            error "$path line $line: $what gives $name twice"
        }
        lappend given $name
        if {$name eq "related_power_pin"} {
            set power $value
        } else {
            set ground $value
        }
    }
    return [list $power $ground]
}

# The pins of CELL with their related supplies, and the pin levels of
# every leakage_power condition. A pin inside a bus takes the bus's
# supplies unless it gives its own, and a leakage_power group without a
# when is the cell's default and is skipped.
proc kopje::corners::pin_facts {path cell} {
    set library [open_library $path scan]
    set body [statements scan 0]
    lassign [token scan] kind value line
    if {$kind ne "end"} {
        error "$path line $line: text after the library group"
    }

    # the cell
    set cells {}
    set found {}
    foreach statement $body {
        lassign $statement kind name arguments line inner
        if {$kind ne "group" || $name ne "cell"} {
            continue
        }
        lappend cells [lindex $arguments 0]
        if {[lindex $arguments 0] eq $cell} {
            if {$found ne ""} {
                error "$path line $line: cell $cell is given twice"
            }
            set found [list $inner]
        }
    }
    if {$found eq ""} {
        set holds [expr {[llength $cells] ? [join $cells {, }] : "no cells"}]
        error "$path: no cell $cell; the file holds: $holds"
    }

    # pins and conditions
    set pins [dict create]
    set conditions {}
    set groups {}
    foreach statement [lindex $found 0] {
        lassign $statement kind name arguments line inner
        if {$kind ne "group"} {
            continue
        }
        switch -- $name {
            pin {
                foreach pin $arguments {
                    lappend groups $pin [related $path "pin $pin" $inner {{} {}}] $line
                }
            }
            bus {
                set bus [lindex $arguments 0]
                set rails [related $path "bus $bus" $inner {{} {}}]
                lappend groups $bus $rails $line
                foreach member $inner {
                    lassign $member kind name arguments line bits
                    if {$kind eq "group" && $name eq "pin"} {
                        foreach pin $arguments {
                            lappend groups $pin [related $path "pin $pin" $bits $rails] $line
                        }
                    }
                }
            }
            leakage_power {
                set levels {}
                foreach attribute $inner {
                    lassign $attribute kind name value where
                    if {$kind ne "simple" || $name ne "when"} {
                        continue
                    }
                    if {$levels ne ""} {
                        error "$path line $where: leakage_power gives when twice"
                    }
                    set levels [condition $path $where $value]
                }
                if {$levels ne ""} {
                    lappend conditions [dict create group [lindex $arguments 0] line $line \
                        levels $levels]
                }
            }
        }
    }
    foreach {pin rails line} $groups {
        if {[dict exists $pins $pin]} {
            error "$path line $line: cell $cell gives pin $pin twice"
        }
        lassign $rails power ground
        dict set pins $pin [dict create power $power ground $ground]
    }
    if {[dict size $pins] == 0} {
        error "$path: cell $cell has no pin groups"
    }
    if {[llength $conditions] == 0} {
        error "$path: cell $cell has no leakage_power group with a when condition"
    }
    return [dict create file [file normalize $path] library $library cell $cell \
        pins $pins conditions $conditions]
}

# Corner names

# ss_ss_100C_1v60_1v65 -> dict process temp vccd vddio suffix
proc kopje::corners::parse_name {name} {
    set pattern {^(tt|ss|ff|sf|fs)_(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)_([0-9]+)v([0-9]+)(?:_([A-Za-z0-9]+))?$}
    if {![regexp $pattern $name -> first second sign degrees vccd_units vccd_cents \
            vddio_units vddio_cents suffix]} {
        return {}
    }
    scan $degrees %d temp
    if {$sign eq "n"} {
        set temp [expr {-$temp}]
    }
    return [dict create halves [list $first $second] temp $temp \
        vccd [expr {double("$vccd_units.$vccd_cents")}] \
        vddio [expr {double("$vddio_units.$vddio_cents")}] suffix $suffix]
}

proc kopje::corners::corner_name {process temp vccd vddio} {
    if {$temp < 0} {
        set degrees n[expr {-$temp}]
    } else {
        set degrees [format %03d $temp]
    }
    return [format %s_%s_%sC_%s_%s $process $process $degrees \
        [string map {. v} [format %.2f $vccd]] [string map {. v} [format %.2f $vddio]]]
}

proc kopje::corners::same {a b} {
    variable tolerance
    return [expr {abs($a - $b) <= $tolerance}]
}

proc kopje::corners::lib_folder {folder} {
    if {$folder eq ""} {
        return [kopje::kit::path io_lib]
    }
    if {![file isdirectory $folder]} {
        error "Liberty folder not found: $folder"
    }
    return $folder
}

proc kopje::corners::shipped {stem {folder ""}} {
    variable suffixes
    set folder [lib_folder $folder]
    set files [lsort [glob -nocomplain -directory $folder -types f ${stem}_*.lib]]
    if {[llength $files] == 0} {
        error "no Liberty files ${stem}_*.lib in $folder"
    }

    set corners {}
    foreach path $files {
        set name [string range [file rootname [file tail $path]] [string length $stem]+1 end]
        set parsed [parse_name $name]
        if {$parsed eq ""} {
            error "$path: the file name does not give a corner in the kit's form\
                    (such as ss_ss_100C_1v60_1v65)"
        }
        set header [header $path]
        set conditions [dict get $header operating_conditions]
        set supplies [dict get $header voltage_map]
        foreach supply {VCCD VDDIO} {
            if {![dict exists $supplies $supply]} {
                error "$path: voltage_map has no $supply"
            }
        }
        set temp [dict get $parsed temp]
        set vccd [dict get $parsed vccd]
        set vddio [dict get $parsed vddio]
        foreach {what from_name from_file} [list \
                "temperature" $temp [dict get $conditions temperature] \
                "operating_conditions voltage" $vccd [dict get $conditions voltage] \
                "voltage_map VCCD" $vccd [dict get $supplies VCCD] \
                "voltage_map VDDIO" $vddio [dict get $supplies VDDIO]] {
            if {![same $from_name $from_file]} {
                error "$path: the name gives $what $from_name but the file gives $from_file"
            }
        }

        lassign [dict get $parsed halves] first second
        if {$first eq $second} {
            set process $first
            set simulated 1
            set reason "the combined library's $process section sets every device to $process"
        } else {
            set process ${first}_$second
            set simulated 0
            set reason "the combined library selects one process corner for all devices,\
                    so it cannot give $first and $second at once"
        }
        set suffix [dict get $parsed suffix]
        set note ""
        if {$suffix ne ""} {
            set base [string range $name 0 end-[expr {[string length $suffix] + 1}]]
            set note "the kit's name carries the suffix _$suffix, kept in the corner name"
            if {[dict exists $suffixes $suffix]} {
                append note " (a [dict get $suffixes $suffix], $base)"
            }
        }
        lappend corners [dict create name $name file [file tail $path] process $process \
            temp $temp vccd $vccd vddio $vddio supplies $supplies \
            simulated $simulated reason $reason suffix $suffix note $note]
    }
    return $corners
}

proc kopje::corners::rule_supplies {vccd vddio} {
    variable domains
    set levels [dict create vddio $vddio vccd $vccd 0 0.0]
    set supplies [dict create]
    dict for {supply domain} $domains {
        dict set supplies $supply [dict get $levels $domain]
    }
    return $supplies
}

proc kopje::corners::product {stem {folder ""}} {
    variable families
    set shipped [shipped $stem $folder]

    # the supply rule must hold in every shipped file
    foreach corner $shipped {
        set rule [rule_supplies [dict get $corner vccd] [dict get $corner vddio]]
        dict for {supply volts} [dict get $corner supplies] {
            if {![dict exists $rule $supply]} {
                error "[dict get $corner file]: supply $supply is outside the supply rule"
            }
            if {![same $volts [dict get $rule $supply]]} {
                error "[dict get $corner file]: $supply is $volts V where the supply rule gives\
                        [dict get $rule $supply] V"
            }
        }
    }

    set corners {}
    foreach entry $families {
        set corner [dict create]
        foreach key {family column process temp vccd vddio} {
            dict set corner $key [dict get $entry $key]
        }
        set name [corner_name [dict get $entry process] [dict get $entry temp] \
            [dict get $entry vccd] [dict get $entry vddio]]
        dict set corner name $name
        set label "product corner [dict get $entry family] [dict get $entry column] ($name)"

        set source [dict get $entry source]
        set supplies_from [dict get $entry supplies_from]
        set file ""
        if {$source ne ""} {
            set file_corner [find $shipped $source]
            set file [dict get $file_corner file]
            foreach key {process temp vccd vddio} {
                if {![same_value [dict get $entry $key] [dict get $file_corner $key]]} {
                    error "$label: $key is [dict get $entry $key] but\
                            [dict get $file_corner file] gives [dict get $file_corner $key]"
                }
            }
            if {![dict get $file_corner simulated]} {
                error "$label: its file $file is a corner we do not simulate"
            }
            set supplies_from $source
        }
        if {$supplies_from ne ""} {
            set file_corner [find $shipped $supplies_from]
            foreach key {vccd vddio} {
                if {![same [dict get $entry $key] [dict get $file_corner $key]]} {
                    error "$label: takes its supplies from $supplies_from, whose $key is\
                            [dict get $file_corner $key] V, not [dict get $entry $key] V"
                }
            }
            set supplies [dict get $file_corner supplies]
        } else {
            set supplies [rule_supplies [dict get $entry vccd] [dict get $entry vddio]]
        }
        dict set corner file $file
        dict set corner source $source
        if {$supplies_from eq ""} {
            set supplies_from rule
        }
        dict set corner supplies_from $supplies_from
        dict set corner supplies $supplies
        dict set corner simulated 1
        dict set corner reason "the combined library's [dict get $entry process] section\
                sets every device to [dict get $entry process]"
        lappend corners $corner
    }
    return $corners
}

# The shipped file whose header conventions (thresholds, units, derating,
# three-state resistances) a corner's Liberty takes: its own file, else
# the file its supplies come from, else the nearest simulated shipped
# corner without a suffix, by VDDIO, then VCCD, then temperature. A tie
# that remains is an error.
proc kopje::corners::header_source {corner shipped} {
    if {[dict exists $corner file] && [dict get $corner file] ne ""} {
        return [dict get $corner file]
    }
    if {[dict exists $corner supplies_from]
            && [dict get $corner supplies_from] ni {"" rule}} {
        return [dict get [find $shipped [dict get $corner supplies_from]] file]
    }
    set best ""
    set tied {}
    foreach candidate $shipped {
        if {![dict get $candidate simulated] || [dict get $candidate suffix] ne ""} continue
        set key [list [expr {round(1000 * abs([dict get $candidate vddio] - [dict get $corner vddio]))}] \
            [expr {round(1000 * abs([dict get $candidate vccd] - [dict get $corner vccd]))}] \
            [expr {round(10 * abs([dict get $candidate temp] - [dict get $corner temp]))}]]
        if {$best eq "" || [nearer $key $best_key]} {
            set best [dict get $candidate file]
            set best_key $key
            set tied {}
        } elseif {$key eq $best_key} {
            lappend tied [dict get $candidate file]
        }
    }
    if {$best eq ""} {
        error "corner [dict get $corner name]: no simulated shipped file to take the header from"
    }
    if {[llength $tied]} {
        error "corner [dict get $corner name]: [join [concat $best $tied] { and }] are equally near,\
            so the header's file is not decided"
    }
    return $best
}

# whether the distances A are nearer than B, compared in order
proc kopje::corners::nearer {a b} {
    foreach x $a y $b {
        if {$x < $y} {
            return 1
        }
        if {$x > $y} {
            return 0
        }
    }
    return 0
}

# The operating conditions' name of a corner, in the kit's form:
# ss_ss_1p60v_x_1p65v_100C for ss_ss_100C_1v60_1v65.
proc kopje::corners::conditions_name {corner} {
    set temp [dict get $corner temp]
    if {$temp < 0} {
        set degrees n[format %02d [expr {-$temp}]]
    } else {
        set degrees [format %03d $temp]
    }
    set process [dict get $corner process]
    if {[string first _ $process] < 0} {
        set process ${process}_$process
    }
    return [format %s_%sv_x_%sv_%sC $process [string map {. p} [format %.2f [dict get $corner vccd]]] \
        [string map {. p} [format %.2f [dict get $corner vddio]]] $degrees]
}

proc kopje::corners::same_value {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [same $a $b]
    }
    return [expr {$a eq $b}]
}

proc kopje::corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    set known {}
    foreach corner $corners {
        lappend known [dict get $corner name]
    }
    error "no corner $name; the table holds: [join $known {, }]"
}

# Corner table file. A name given twice is kept once when both entries
# share the operating point, which lets a product corner and the shipped
# corner it comes from share one entry.
proc kopje::corners::write {path corners} {
    set table [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        if {[dict exists $table $name]} {
            set earlier [dict get $table $name]
            foreach key {process temp vccd vddio} {
                if {![same_value [dict get $earlier $key] [dict get $corner $key]]} {
                    error "corner $name is given twice with different $key"
                }
            }
            dict for {supply volts} [dict get $corner supplies] {
                if {![dict exists $earlier supplies $supply]
                        || ![same $volts [dict get $earlier supplies $supply]]} {
                    error "corner $name is given twice with different $supply"
                }
            }
            set corner [dict merge $earlier $corner]
        }
        dict set table $name $corner
    }

    set text "# generated by kopje::corners (lib/kopje/corners.tcl); do not edit\n"
    append text "set corners \{\n"
    dict for {name corner} $table {
        append text "    [list $name] [list $corner]\n"
    }
    append text "\}\n"
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    return $path
}

proc kopje::corners::read {path} {
    if {![file readable $path]} {
        error "corner table not found: $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set child [interp create -safe]
    try {
        if {[catch {interp eval $child $text} message]} {
            error "$path: garbled corner table: $message"
        }
        if {[catch {interp eval $child {set corners}} table]} {
            error "$path: the file does not set corners"
        }
    } finally {
        interp delete $child
    }
    if {[catch {dict size $table}]} {
        error "$path: corners is not a dict"
    }
    set corners {}
    dict for {name corner} $table {
        if {[catch {dict size $corner}]} {
            error "$path: corner $name is not a dict"
        }
        foreach key {name process temp vccd vddio supplies simulated} {
            if {![dict exists $corner $key]} {
                error "$path: corner $name has no $key"
            }
        }
        if {[dict get $corner name] ne $name} {
            error "$path: corner $name is filed under the name [dict get $corner name]"
        }
        lappend corners $corner
    }
    return $corners
}
