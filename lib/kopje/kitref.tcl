# Comparison of our Liberty tables with the kit's shipped pad tables
package require Tcl 8.6
package require kopje::liberty
package require kopje::arcs
package provide kopje::kitref 0.1

namespace eval kopje::kitref {
    variable classes {cell_rise rise_transition cell_fall fall_transition}

    # histogram bin width and the bound on each class's median error, as
    # fractions
    variable bin 0.025
    variable median_limit 0.10

    # The kit's index is taken to count its pin capacitance only when that
    # reading's worst figure is within this share of the other reading's.
    variable index_margin 0.5
}

# The literals of a when condition as a sorted list, so that "(  !OE_N &
# DM[2] )" and "DM[2] & !OE_N" compare equal. Only a conjunction of pins
# is read.
proc kopje::kitref::literals {when} {
    set text [string trim $when]
    if {[regexp {^\((.*)\)$} $text -> inner]} {
        set text $inner
    }
    set found {}
    foreach term [split $text &] {
        set term [string trim $term]
        if {![regexp {^!?[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $term]} {
            error "kitref: cannot read \"$term\" in the when condition \"$when\""
        }
        lappend found $term
    }
    return [lsort $found]
}

# first argument of the single attribute NAME in a group, or "" if absent
proc kopje::kitref::value {path group name} {
    set found [kopje::liberty::find [dict get $group body] attribute $name]
    if {![llength $found]} {
        return ""
    }
    if {[llength $found] > 1} {
        error "kitref: $path line [dict get [lindex $found 1] line]: a second $name"
    }
    return [lindex [dict get [lindex $found 0] args] 0]
}

# The kit's timing group of PIN in CELL related to RELATED, of timing type
# TYPE and with the when condition WHEN, as index_1, index_2, the four
# tables and the pin's capacitance, all in ns and pF.
proc kopje::kitref::kit_timing {path cell pin related type when} {
    if {![file isfile $path] || ![file readable $path]} {
        error "kitref: no kit file $path"
    }
    set library [kopje::liberty::parse $path]
    units $path $library

    set cell_group [named $path [dict get $library body] cell $cell "in the library"]
    set pin_group [named $path [dict get $cell_group body] pin $pin "in cell $cell"]
    set capacitance [value $path $pin_group capacitance]
    if {![kopje::liberty::is_number $capacitance] || $capacitance <= 0} {
        error "kitref: $path: pin $pin has no capacitance that can be read (\"$capacitance\")"
    }

    set wanted [literals $when]
    set matches {}
    set seen {}
    foreach group [kopje::liberty::find [dict get $pin_group body] group timing] {
        if {[value $path $group related_pin] ne $related || [value $path $group timing_type] ne $type} {
            continue
        }
        set condition [value $path $group when]
        lappend seen $condition
        if {[literals $condition] eq $wanted} {
            lappend matches $group
        }
    }
    if {![llength $seen]} {
        error "kitref: $path has no $type timing group of pin $pin related to $related at all"
    }
    if {![llength $matches]} {
        error "kitref: $path has no $type timing group of pin $pin related to $related with when\
            \"$when\"; its conditions are: [join $seen {; }]"
    }
    if {[llength $matches] > 1} {
        error "kitref: $path has [llength $matches] $type timing groups of pin $pin related to\
            $related with when \"$when\""
    }
    set timing [lindex $matches 0]

    variable classes
    set result [dict create capacitance $capacitance line [dict get $timing line]]
    foreach class $classes {
        set found [kopje::liberty::find [dict get $timing body] group $class]
        if {[llength $found] != 1} {
            error "kitref: $path line [dict get $timing line]: the timing group has\
                [llength $found] $class tables, not one"
        }
        set table [kopje::liberty::read_table $path [lindex $found 0] $class [dict get $library body]]
        dict set result $class $table
    }
    return $result
}

# the one group of KIND whose first argument is NAME
proc kopje::kitref::named {path body kind name where} {
    set found {}
    foreach candidate [kopje::liberty::find $body group $kind] {
        if {[lindex [dict get $candidate args] 0] eq $name} {
            lappend found $candidate
        }
    }
    if {![llength $found]} {
        error "kitref: $path has no $kind $name $where"
    }
    if {[llength $found] > 1} {
        error "kitref: $path line [dict get [lindex $found 1] line]: a second $kind $name $where"
    }
    return [lindex $found 0]
}

proc kopje::kitref::units {path library} {
    set time [value $path $library time_unit]
    if {$time ne "1ns"} {
        error "kitref: $path: time_unit is \"$time\", the comparison takes 1ns only"
    }
    set found [kopje::liberty::find [dict get $library body] complex capacitive_load_unit]
    if {[llength $found] != 1} {
        error "kitref: $path: expected one capacitive_load_unit, found [llength $found]"
    }
    set unit [dict get [lindex $found 0] args]
    if {[llength $unit] != 2 || ![kopje::liberty::is_number [lindex $unit 0]] || [lindex $unit 0] != 1
            || [string tolower [lindex $unit 1]] ne "pf"} {
        error "kitref: $path: capacitive_load_unit is ([join $unit {, }]), the comparison takes (1, pf) only"
    }
}

# The timing groups of a file of ours: pin, related pin, timing type and
# when condition of each.
proc kopje::kitref::timing_groups {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        error "kitref: no file $path"
    }
    set library [kopje::liberty::parse $path]
    set found {}
    foreach cell_group [kopje::liberty::find [dict get $library body] group cell [list $cell]] {
        foreach pin_group [kopje::liberty::find [dict get $cell_group body] group pin] {
            foreach group [kopje::liberty::find [dict get $pin_group body] group timing] {
                lappend found [dict create pin [lindex [dict get $pin_group args] 0] \
                    related [value $path $group related_pin] type [value $path $group timing_type] \
                    when [value $path $group when]]
            }
        }
    }
    return $found
}

# Our timing group as the kit reader gives it: one table a class, each
# with the group's own axes.
proc kopje::kitref::our_timing {path cell pin related} {
    variable classes
    set tables [kopje::liberty::read_tables $path $cell $pin $related]
    set result [dict create capacitance [dict get $tables capacitance]]
    foreach class $classes {
        dict set result $class [dict create index_1 [dict get $tables index_1] \
            index_2 [dict get $tables index_2] values [dict get $tables $class]]
    }
    return $result
}

# Bilinear lookup inside a table. A point outside either axis is an
# error, because neither table is extrapolated.
proc kopje::kitref::lookup {table slew load} {
    foreach {axis x} [list index_1 $slew index_2 $load] {
        set index [dict get $table $axis]
        if {$x < [lindex $index 0] || $x > [lindex $index end]} {
            error "kitref: $x lies outside $axis [lindex $index 0] to [lindex $index end]"
        }
    }
    return [kopje::arcs::interpolate [dict get $table index_1] [dict get $table index_2] \
        [dict get $table values] $slew $load]
}

# How far the kit's load index starts above its pin capacitance, the same
# in each of the four tables.
proc kopje::kitref::first_offset {kit} {
    variable classes
    set offsets {}
    foreach class $classes {
        lappend offsets [expr {[lindex [dict get $kit $class index_2] 0] - [dict get $kit capacitance]}]
    }
    if {[expr max([join $offsets ,])] - [expr min([join $offsets ,])] > 1e-9} {
        error "kitref: the kit's tables start their load index at different points"
    }
    return [lindex $offsets 0]
}

# A kit file's index start, which must lie within TOLERANCE pF of that of
# the file whose index reading was simulated, or the reading does not
# carry over to it.
proc kopje::kitref::same_offset {kit reference tolerance name} {
    set offset [first_offset $kit]
    if {abs($offset - $reference) > $tolerance} {
        error [format "kitref: %s starts its load index %.6g pF above its pin capacitance, where the\
            file whose index reading was simulated starts %.6g pF above, so the reading does not\
            carry over" $name $offset $reference]
    }
    return $offset
}

# A load that the two pin capacitances bring onto an end of our index,
# but for rounding, is taken as that end.
proc kopje::kitref::snap {value index} {
    foreach end [list [lindex $index 0] [lindex $index end]] {
        if {abs($value - $end) <= 1e-9 * abs($end)} {
            return $end
        }
    }
    return $value
}

# Every kit grid point of every class, compared at the same input
# transition and the same load outside the pad, each index read with its
# own pin capacitance. Returns the compared points (class, slew, kit
# index, outside load, ours, kit's, relative error) and those not
# compared, each with its reason.
proc kopje::kitref::compare {ours kit} {
    variable classes
    set our_pin [dict get $ours capacitance]
    set kit_pin [dict get $kit capacitance]
    set points {}
    set skipped {}
    foreach class $classes {
        set theirs [dict get $kit $class]
        set mine [dict get $ours $class]
        set slews [dict get $mine index_1]
        set loads [dict get $mine index_2]
        foreach slew [dict get $theirs index_1] row [dict get $theirs values] {
            foreach index [dict get $theirs index_2] figure $row {
                set outside [expr {$index - $kit_pin}]
                set total [snap [expr {$outside + $our_pin}] $loads]
                set where [list class $class slew $slew index $index outside $outside kit $figure]
                if {$figure == 0} {
                    lappend skipped [dict merge $where [dict create reason "the kit's figure is zero"]]
                } elseif {$slew < [lindex $slews 0] || $slew > [lindex $slews end]} {
                    lappend skipped [dict merge $where [dict create reason [format \
                        "transition %s ns lies outside ours, %s to %s ns" $slew [lindex $slews 0] \
                        [lindex $slews end]]]]
                } elseif {$outside < 0 || $total < [lindex $loads 0] || $total > [lindex $loads end]} {
                    lappend skipped [dict merge $where [dict create reason [format \
                        "%.4g pF outside the pad lies outside ours, %.4g to %.4g pF" $outside \
                        [expr {[lindex $loads 0] - $our_pin}] [expr {[lindex $loads end] - $our_pin}]]]]
                } else {
                    set value [lookup $mine $slew $total]
                    lappend points [dict merge $where [dict create ours $value \
                        error [expr {($value - $figure) / double($figure)}]]]
                }
            }
        }
    }
    return [dict create points $points skipped $skipped]
}

# median of a list of numbers
proc kopje::kitref::median {values} {
    set count [llength $values]
    if {!$count} {
        error "kitref: the median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# the value of largest magnitude, with its sign; the first of equals
proc kopje::kitref::worst {values} {
    if {![llength $values]} {
        error "kitref: the worst of no values"
    }
    set found [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($found)} {
            set found $value
        }
    }
    return $found
}

# counts by bin: the key is the bin's lower edge as a whole number of bins
proc kopje::kitref::histogram {values width} {
    set counts [dict create]
    foreach value $values {
        set bin [expr {int(floor($value / $width + 1e-9))}]
        dict incr counts $bin
    }
    return $counts
}

# Per class: the count, the signed median, the median of the magnitudes,
# the worst signed error, the histogram and the verdict. The bound holds
# the median of the magnitudes, which is never smaller than the magnitude
# of the signed median, so errors of both signs cannot cancel.
proc kopje::kitref::summarise {comparison {limit ""}} {
    variable classes
    variable bin
    variable median_limit
    if {$limit eq ""} {
        set limit $median_limit
    }
    set summary [dict create]
    foreach class $classes {
        set errors {}
        foreach point [dict get $comparison points] {
            if {[dict get $point class] eq $class} {
                lappend errors [dict get $point error]
            }
        }
        if {![llength $errors]} {
            error "kitref: no $class point of the kit's table lies inside ours"
        }
        set magnitudes [lmap error $errors {expr {abs($error)}}]
        set middle [median $magnitudes]
        dict set summary $class [dict create count [llength $errors] median [median $errors] \
            median_magnitude $middle worst [worst $errors] histogram [histogram $errors $bin] \
            verdict [expr {$middle <= $limit ? "pass" : "miss"}]]
    }
    return $summary
}

# whether every class passes
proc kopje::kitref::passes {summary} {
    dict for {class entry} $summary {
        if {[dict get $entry verdict] ne "pass"} {
            return 0
        }
    }
    return 1
}

# The kit's index reading, from one simulation of ours at the kit's first
# index as a load outside the pad. OURS holds the four simulated figures
# by class. Read as counting the pin capacitance, the kit's figure at
# that outside load lies at its first index plus its pin capacitance; read
# as a load outside the pad, it is the first point itself. The reading
# whose worst error is within index_margin of the other's is taken, and
# anything closer is undecided, which is an error.
proc kopje::kitref::index_reading {ours kit slew} {
    variable classes
    variable index_margin
    set kit_pin [dict get $kit capacitance]
    set rows {}
    set worst [dict create counts 0.0 excludes 0.0]
    foreach class $classes {
        set table [dict get $kit $class]
        set first [lindex [dict get $table index_2] 0]
        set figure [dict get $ours $class]
        set counts [lookup $table $slew [expr {$first + $kit_pin}]]
        set excludes [lookup $table $slew $first]
        set row [dict create class $class ours $figure counts $counts excludes $excludes]
        foreach reading {counts excludes} {
            set error [expr {($figure - [dict get $row $reading]) / double([dict get $row $reading])}]
            dict set row ${reading}_error $error
            dict set worst $reading [expr {max([dict get $worst $reading], abs($error))}]
        }
        lappend rows $row
    }
    set counts [dict get $worst counts]
    set excludes [dict get $worst excludes]
    if {$counts <= $index_margin * $excludes} {
        set reading counts
    } elseif {$excludes <= $index_margin * $counts} {
        set reading excludes
    } else {
        error [format "kitref: one simulation cannot tell whether the kit's index counts its pin\
            capacitance: worst error %.1f%% read so, %.1f%% read as a load outside the pad" \
            [expr {100 * $counts}] [expr {100 * $excludes}]]
    }
    return [dict create reading $reading rows $rows worst $worst]
}

# report lines of one comparison
proc kopje::kitref::report_lines {summary comparison} {
    variable classes
    variable bin
    set lines {}
    lappend lines [format "%-16s %6s %9s %9s %9s %s" class points median "median|e|" worst verdict]
    foreach class $classes {
        set entry [dict get $summary $class]
        lappend lines [format "%-16s %6d %+8.2f%% %8.2f%% %+8.2f%% %s" $class [dict get $entry count] \
            [expr {100 * [dict get $entry median]}] [expr {100 * [dict get $entry median_magnitude]}] \
            [expr {100 * [dict get $entry worst]}] [dict get $entry verdict]]
    }

    # histogram, one column a class
    set low ""
    set high ""
    foreach class $classes {
        foreach key [dict keys [dict get $summary $class histogram]] {
            if {$low eq "" || $key < $low} { set low $key }
            if {$high eq "" || $key > $high} { set high $key }
        }
    }
    lappend lines ""
    lappend lines [format "%-18s %s" "error bin" [join [lmap class $classes {format %16s $class}]]]
    for {set key $low} {$key <= $high} {incr key} {
        set counts {}
        foreach class $classes {
            set histogram [dict get $summary $class histogram]
            lappend counts [format %16d [expr {[dict exists $histogram $key] ? [dict get $histogram $key] : 0}]]
        }
        lappend lines [format "%-18s %s" [format "%+.1f%% to %+.1f%%" [expr {100 * $key * $bin}] \
            [expr {100 * ($key + 1) * $bin}]] [join $counts]]
    }

    lappend lines ""
    lappend lines [format "%-16s %6s %9s %9s %10s %10s %9s" class slew "kit pF" "outside" kit ours error]
    foreach point [dict get $comparison points] {
        lappend lines [format "%-16s %6s %9.5g %9.5g %10.5g %10.5g %+8.2f%%" [dict get $point class] \
            [dict get $point slew] [dict get $point index] [dict get $point outside] [dict get $point kit] \
            [dict get $point ours] [expr {100 * [dict get $point error]}]]
    }
    set skipped [dict get $comparison skipped]
    lappend lines ""
    lappend lines "not compared: [llength $skipped] kit points"
    set reasons [dict create]
    foreach point $skipped {
        dict lappend reasons [dict get $point reason] \
            "[dict get $point class] [dict get $point slew]/[dict get $point index]"
    }
    dict for {reason where} $reasons {
        lappend lines "  [llength $where] points: $reason ([join [lrange $where 0 2] {, }][expr {[llength $where] > 3 ? ", ..." : ""}])"
    }
    return $lines
}

# A written number in a form that compares exactly, as sign, significant
# digits and exponent. So 1.2345 and 1.23450 agree, and no rounding to
# doubles hides a change in a last digit.
proc kopje::kitref::decimal {word} {
    regexp {^([-+]?)([0-9]*)\.?([0-9]*)(?:[eE]([-+]?[0-9]+))?$} $word -> sign whole fraction exponent
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        return 0
    }
    set power [expr {($exponent eq "" ? 0 : [scan $exponent %d]) - [string length $fraction]}]
    set trimmed [string trimright $digits 0]
    incr power [expr {[string length $digits] - [string length $trimmed]}]
    return [expr {$sign eq "-" ? "-" : ""}]${trimmed}e$power
}

# One table group inside a timing group: its template and each index and
# its values as rows of written numbers
proc kopje::kitref::twin_table {path group} {
    set name [dict get $group name]
    set table [dict create template [join [dict get $group args] ", "] line [dict get $group line]]
    foreach statement [dict get $group body] {
        set part [dict get $statement name]
        set line [dict get $statement line]
        if {[dict get $statement kind] ne "complex" || $part ni {index_1 index_2 index_3 values}} {
            error "kitref: $path line $line: $name holds [dict get $statement kind] $part,\
                which the twin comparison cannot read"
        }
        if {[dict exists $table $part]} {
            error "kitref: $path line $line: a second $part in $name"
        }
        set rows {}
        foreach text [dict get $statement args] row_line [dict get $statement lines] {
            if {$row_line eq ""} {
                set row_line $line
            }
            lappend rows [kopje::liberty::numbers $path $row_line "$part of $name" $text]
        }
        dict set table $part $rows
    }
    if {![dict exists $table values]} {
        error "kitref: $path line [dict get $group line]: $name has no values"
    }
    return $table
}

# The units and the timing groups of CELL in one file. The groups are
# keyed by pin, related pin, timing type and when, spaces collapsed, and
# each holds its timing sense, line and tables.
proc kopje::kitref::twin_groups {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        error "kitref: no file $path"
    }
    set library [kopje::liberty::parse $path]
    set cell_group [named $path [dict get $library body] cell $cell "in the library"]

    # units, the load unit's number compared as a number
    set time [value $path $library time_unit]
    set units [dict create time_unit [list $time $time] capacitive_load_unit {}]
    set found [kopje::liberty::find [dict get $library body] complex capacitive_load_unit]
    if {[llength $found] > 1} {
        error "kitref: $path line [dict get [lindex $found 1] line]: a second capacitive_load_unit"
    }
    if {[llength $found]} {
        set written [dict get [lindex $found 0] args]
        set canonical $written
        if {[llength $written] == 2 && [kopje::liberty::is_number [lindex $written 0]]} {
            set canonical [list [decimal [lindex $written 0]] [string tolower [lindex $written 1]]]
        }
        dict set units capacitive_load_unit [list [join $written ", "] $canonical]
    }

    # pins, those of buses and the buses themselves
    set holders [kopje::liberty::find [dict get $cell_group body] group pin]
    foreach bus [kopje::liberty::find [dict get $cell_group body] group bus] {
        lappend holders {*}[kopje::liberty::find [dict get $bus body] group pin] $bus
    }

    set groups [dict create]
    foreach holder $holders {
        set pin [join [dict get $holder args] ", "]
        foreach group [kopje::liberty::find [dict get $holder body] group timing] {
            set key [list $pin]
            foreach name {related_pin timing_type when} {
                lappend key [regsub -all {\s+} [string trim [value $path $group $name]] " "]
            }
            set tables [dict create]
            foreach statement [dict get $group body] {
                if {[dict get $statement kind] ne "group"} {
                    continue
                }
                set name [dict get $statement name]
                if {[dict exists $tables $name]} {
                    error "kitref: $path line [dict get $statement line]: a second $name in the\
                        timing group at line [dict get $group line]"
                }
                dict set tables $name [twin_table $path $statement]
            }
            dict lappend groups $key [dict create sense [value $path $group timing_sense] \
                line [dict get $group line] tables $tables]
        }
    }
    if {![dict size $groups]} {
        error "kitref: $path has no timing group in cell $cell"
    }
    return [dict create units $units groups $groups]
}

# how a part's rows are laid out, for a sentence
proc kopje::kitref::shape {part rows} {
    if {$part ne "values"} {
        return "[llength [concat {*}$rows]] points"
    }
    set lengths [lsort -unique [lmap row $rows {llength $row}]]
    if {[llength $lengths] == 1} {
        return "[llength $rows]x$lengths"
    }
    return "rows of [join [lmap row $rows {llength $row}] {, }]"
}

# Differences of one index or the values of a table, number by number
proc kopje::kitref::part_differences {where part first second names} {
    lassign $names one two
    set shapes [list [shape $part $first] [shape $part $second]]
    if {[lindex $shapes 0] ne [lindex $shapes 1]} {
        return [list "$where $part is [lindex $shapes 0] in $one and [lindex $shapes 1] in $two"]
    }
    if {$part ne "values"} {
        set first [list [concat {*}$first]]
        set second [list [concat {*}$second]]
    }
    set found {}
    set row 0
    foreach row_1 $first row_2 $second {
        incr row
        set column 0
        foreach a $row_1 b $row_2 {
            incr column
            if {[decimal $a] ne [decimal $b]} {
                set at [expr {$part eq "values" ? "value $row,$column" : "$part point $column"}]
                lappend found "$where $at is $a in $one and $b in $two"
            }
        }
    }
    return $found
}

# A timing group's key as a reader would name it
proc kopje::kitref::describe {key} {
    lassign $key pin related type when
    set text [expr {$related eq "" ? "$pin with no related pin" : "$pin from $related"}]
    if {$type ne ""} {
        append text " $type"
    }
    if {$when ne ""} {
        append text " (when $when)"
    }
    return $text
}

# the keys of the first dict in its order, then those only the second has
proc kopje::kitref::union_keys {first second} {
    set keys [dict keys $first]
    foreach key [dict keys $second] {
        if {![dict exists $first $key]} {
            lappend keys $key
        }
    }
    return $keys
}

# Compare the timing groups of CELL in a kit file and its twin, table by
# table and number by number as written. Returns a dict of tables, the
# count of tables found in both, and differences, one sentence each.
proc kopje::kitref::twin_differences {path twin cell} {
    set names [list [file tail $path] [file tail $twin]]
    if {[lindex $names 0] eq [lindex $names 1]} {
        set names [list $path $twin]
    }
    lassign $names one two
    set first [twin_groups $path $cell]
    set second [twin_groups $twin $cell]
    set differences {}

    # units
    foreach unit {time_unit capacitive_load_unit} {
        lassign [dict get $first units $unit] written_1 canonical_1
        lassign [dict get $second units $unit] written_2 canonical_2
        if {$canonical_1 ne $canonical_2} {
            lappend differences "$unit is ($written_1) in $one and ($written_2) in $two"
        }
    }

    # timing groups in the first file's order, then those of the twin only
    set groups_1 [dict get $first groups]
    set groups_2 [dict get $second groups]
    set keys [union_keys $groups_1 $groups_2]
    set tables 0
    foreach key $keys {
        set list_1 [expr {[dict exists $groups_1 $key] ? [dict get $groups_1 $key] : {}}]
        set list_2 [expr {[dict exists $groups_2 $key] ? [dict get $groups_2 $key] : {}}]
        set count [expr {max([llength $list_1], [llength $list_2])}]
        for {set number 1} {$number <= $count} {incr number} {
            set where [describe $key]
            if {$count > 1} {
                append where ", group $number of its kind"
            }
            set group_1 [lindex $list_1 $number-1]
            set group_2 [lindex $list_2 $number-1]
            if {$group_2 eq ""} {
                lappend differences "$where: the timing group at line [dict get $group_1 line] of\
                    $one has none in $two"
                continue
            }
            if {$group_1 eq ""} {
                lappend differences "$where: the timing group at line [dict get $group_2 line] of\
                    $two has none in $one"
                continue
            }
            if {[dict get $group_1 sense] ne [dict get $group_2 sense]} {
                lappend differences "$where: timing_sense is \"[dict get $group_1 sense]\" in $one\
                    and \"[dict get $group_2 sense]\" in $two"
            }

            # tables of the pair
            set tables_1 [dict get $group_1 tables]
            set tables_2 [dict get $group_2 tables]
            set kinds [union_keys $tables_1 $tables_2]
            foreach kind $kinds {
                if {![dict exists $tables_2 $kind]} {
                    lappend differences "$where: $kind at line [dict get $tables_1 $kind line] of $one\
                        has none in $two"
                    continue
                }
                if {![dict exists $tables_1 $kind]} {
                    lappend differences "$where: $kind at line [dict get $tables_2 $kind line] of $two\
                        has none in $one"
                    continue
                }
                incr tables
                set table_1 [dict get $tables_1 $kind]
                set table_2 [dict get $tables_2 $kind]
                if {[dict get $table_1 template] ne [dict get $table_2 template]} {
                    lappend differences "$where: $kind template is [dict get $table_1 template] in\
                        $one and [dict get $table_2 template] in $two"
                }
                foreach part {index_1 index_2 index_3 values} {
                    set has_1 [dict exists $table_1 $part]
                    set has_2 [dict exists $table_2 $part]
                    if {$has_1 && $has_2} {
                        lappend differences {*}[part_differences "$where: $kind" $part \
                            [dict get $table_1 $part] [dict get $table_2 $part] $names]
                    } elseif {$has_1 || $has_2} {
                        lappend differences "$where: $kind has $part in [expr {$has_1 ? $one : $two}]\
                            only"
                    }
                }
            }
        }
    }
    return [dict create tables $tables differences $differences]
}

# The class whose median magnitude is greatest, with that figure, from a
# summary of summarise. Of equal figures the first class in the summary
# wins.
proc kopje::kitref::worst_class {summary} {
    if {![dict size $summary]} {
        error "kitref: the worst class of an empty summary"
    }
    set found ""
    dict for {class entry} $summary {
        if {![dict exists $entry median_magnitude]} {
            error "kitref: class $class of the summary has no median_magnitude"
        }
        set figure [dict get $entry median_magnitude]
        if {![string is double -strict $figure] || $figure != $figure || $figure < 0
                || $figure == Inf} {
            error "kitref: class $class has the median magnitude \"$figure\", which is not a\
                finite magnitude"
        }
        if {$found eq "" || $figure > [lindex $found 1]} {
            set found [list $class $figure]
        }
    }
    return $found
}
