# Kit comparison of the Liberty views, and the arcs it leaves out
package require kopje::kitref

namespace eval kopje::flow {
    # An arc written into a view has every class within the median bound
    # against the kit's table of the same corner. One that misses is left
    # out of the written view, whole, and stands in signoff/pending under
    # this key until it passes.
    variable kitref_pending_key {kopje:kitref:%s/%s/%s/%s}

    # The kit's index is read by one simulation at this corner, and every
    # kit file must start its index as that one does, within this many pF.
    variable kitref_reading_corner ss_ss_100C_1v60_1v65
    variable kitref_offset_tolerance 1e-4
}

# the characterised view: every arc measured, before the kit comparison
proc kopje::flow::characterised_path {pad library_name} {
    return [build views [dict get $pad name] characterised $library_name.lib]
}

# The kit comparison of every timing group in the characterised view of a
# corner. The kit's index reading comes first (kit_reading), unless INDEX
# gives one already made. Returns the kit file, the index reading and, per
# arc, its comparison and summary.
proc kopje::flow::kit_comparison {pad corner model characterised netlist {index ""}} {
    variable kitref_offset_tolerance
    set cell [dict get $pad subckt]
    set kit_file [kopje::kit::path io_lib [dict get $corner file]]
    set groups [kopje::kitref::timing_groups $characterised $cell]
    if {![llength $groups]} {
        error "kitref: $characterised holds no timing group to compare"
    }
    if {$index eq ""} {
        set index [kit_reading $pad $model $netlist]
    }
    if {[dict get $index reading] ne "counts"} {
        error "kitref: the simulation reads the kit's index as a load outside the pad, and the\
            comparison is written for an index that counts the pin capacitance"
    }

    set arcs {}
    foreach group $groups {
        dict with group {}
        set ours [kopje::kitref::our_timing $characterised $cell $pin $related]
        set kit [kopje::kitref::kit_timing $kit_file $cell $pin $related $type $when]
        set offset [kopje::kitref::same_offset $kit [dict get $index offset] $kitref_offset_tolerance \
            [file tail $kit_file]]
        set comparison [kopje::kitref::compare $ours $kit]
        lappend arcs [dict create arc "$related-$pin" when $when type $type offset $offset \
            comparison $comparison summary [kopje::kitref::summarise $comparison]]
    }
    return [dict create kit_file $kit_file index $index arcs $arcs \
        our_capacitance [dict get $ours capacitance] kit_capacitance [dict get $kit capacitance]]
}

# The kit's index reading, simulated once at the reading corner on the
# OUT-to-PAD arc of the model, where the pad's slews move most with load.
# Every kit file is then held to the same first point above its pin
# capacitance (kit_comparison), which is how the kit wrote its index.
proc kopje::flow::kit_reading {pad model netlist} {
    variable kitref_reading_corner
    set cell [dict get $pad subckt]
    set pad_pin [dict get $pad pad]
    set corner [kopje::corners::find [kopje::corners::shipped [dict get $pad liberty]] $kitref_reading_corner]
    set characterised [characterised_path $pad "[dict get $pad liberty]_$kitref_reading_corner"]
    if {![file readable $characterised]} {
        error "kitref: the kit's index is read at $kitref_reading_corner, whose characterised view\
            $characterised is not built; run kopje liberty [dict get $pad name] $kitref_reading_corner first"
    }
    set when ""
    foreach group [kopje::kitref::timing_groups $characterised $cell] {
        if {[dict get $group related] eq "OUT" && [dict get $group pin] eq $pad_pin} {
            set when [dict get $group when]
        }
    }
    if {$when eq ""} {
        error "kitref: $characterised has no OUT-to-$pad_pin arc to read the kit's index with"
    }
    set ours [kopje::kitref::our_timing $characterised $cell $pad_pin OUT]
    set kit [kopje::kitref::kit_timing [kopje::kit::path io_lib [dict get $corner file]] $cell \
        $pad_pin OUT combinational $when]
    set index [kit_index $pad $corner $model $netlist $ours $kit [list OUT $pad_pin]]
    return [dict merge $index [dict create corner $kitref_reading_corner \
        offset [kopje::kitref::first_offset $kit]]]
}

# One transient of our netlist with the kit's first index as the load
# outside the pad, at the kit's input transition nearest the middle of
# ours, both edges.
proc kopje::flow::kit_index {pad corner model netlist ours kit arc} {
    set header [kopje::corners::header [kopje::kit::path io_lib [dict get $corner file]]]
    set unit [dict get $header scale capacitance]

    set our_slews [dict get $ours cell_rise index_1]
    set middle [lindex $our_slews [expr {[llength $our_slews] / 2}]]
    set slew ""
    foreach candidate [dict get $kit cell_rise index_1] {
        if {$candidate < [lindex $our_slews 0] || $candidate > [lindex $our_slews end]} continue
        if {$slew eq "" || abs($candidate - $middle) < abs($slew - $middle)} {
            set slew $candidate
        }
    }
    if {$slew eq ""} {
        error "kitref: no input transition of the kit's table lies inside ours"
    }
    set outside [lindex [dict get $kit cell_rise index_2] 0]
    set pin_capacitance [dict get $ours capacitance]
    set total [expr {$outside + $pin_capacitance}]

    set context [dict create pad $pad corner $corner netlist $netlist ports [ports $pad $netlist] \
        model $model arc $arc header $header grid [out_pad_grid $pad [list $slew]] \
        pin_capacitance [expr {$pin_capacitance * $unit}] \
        label "[dict get $pad name] kit index [join $arc ->] [dict get $corner name]"]
    set measured [measure_many [list [dict create tag index context $context total $total]]]
    set point [lindex [dict get $measured index points] 0]
    set time [dict get $header scale time]
    set figures [dict create cell_rise [expr {[dict get $point rise delay] / $time}] \
        rise_transition [expr {[dict get $point rise transition] / $time}] \
        cell_fall [expr {[dict get $point fall delay] / $time}] \
        fall_transition [expr {[dict get $point fall transition] / $time}]]
    set reading [kopje::kitref::index_reading $figures $kit $slew]
    return [dict merge $reading [dict create slew $slew outside $outside netlist [file tail $netlist] \
        run [lindex [dict get $measured index runs] end 1]]]
}

# The views of a corner less the arcs whose comparison misses: each is
# logged, and the kit comparison is written as a report.
proc kopje::flow::kit_gate {pad corner model view characterised netlist} {
    set result [kit_comparison $pad $corner $model $characterised $netlist]
    set missed {}
    foreach arc [dict get $result arcs] {
        if {![kopje::kitref::passes [dict get $arc summary]]} {
            lappend missed [dict get $arc arc]
        }
    }
    set pins {}
    foreach pin [dict get $view cell pins] {
        if {[dict exists $pin timing]} {
            set kept {}
            foreach timing [dict get $pin timing] {
                set arc "[dict get $timing related_pin]-[dict get $pin name]"
                if {$arc in $missed} {
                    log "left $arc out of the written view: its kit comparison misses at\
                        [dict get $corner name] ([medians $result $arc])"
                    continue
                }
                lappend kept $timing
            }
            dict set pin timing $kept
        }
        lappend pins $pin
    }
    dict set view cell pins $pins
    kit_report $pad $corner $model $result extraction
    return $view
}

# each class's median of one arc, for a log line or a pending row
proc kopje::flow::medians {result arc} {
    foreach entry [dict get $result arcs] {
        if {[dict get $entry arc] ne $arc} continue
        set words {}
        dict for {class figures} [dict get $entry summary] {
            lappend words [format "%s %.1f%%" $class [expr {100 * [dict get $figures median_magnitude]}]]
        }
        return [join $words {, }]
    }
    error "kitref: no arc $arc in the comparison"
}

proc kopje::flow::kit_report_lines {pad corner model result variant} {
    set lines {}
    lappend lines "# [dict get $pad name] kit comparison, [dict get $corner name], model $model, $variant netlist"
    lappend lines "# generated by kopje-io (lib/kopje/flow_kitref.tcl)"
    lappend lines "kit file: [file tail [dict get $result kit_file]]"
    lappend lines [format "pin capacitance: ours %.5g pF, the kit's %.5g pF" \
        [dict get $result our_capacitance] [dict get $result kit_capacitance]]
    set index [dict get $result index]
    lappend lines ""
    lappend lines "## the kit's load index"
    lappend lines [format "read at %s by one transient of %s with %.5g pF outside the pad (the kit's\
        first index there), input transition %s ns, both edges:" [dict get $index corner] \
        [dict get $index netlist] [dict get $index outside] [dict get $index slew]]
    lappend lines [format "%-16s %9s %22s %8s %22s %8s" class ours "kit, index counts pin" error \
        "kit, index is outside" error]
    foreach row [dict get $index rows] {
        lappend lines [format "%-16s %9.4f %22.4f %+7.1f%% %22.4f %+7.1f%%" [dict get $row class] \
            [dict get $row ours] [dict get $row counts] [expr {100 * [dict get $row counts_error]}] \
            [dict get $row excludes] [expr {100 * [dict get $row excludes_error]}]]
    }
    set worst [dict get $index worst]
    lappend lines [format "worst %.1f%% read as counting the pin capacitance, %.1f%% read as a load\
        outside the pad: the kit's index %s" [expr {100 * [dict get $worst counts]}] \
        [expr {100 * [dict get $worst excludes]}] [expr {[dict get $index reading] eq "counts" ?
            "counts its pin capacitance" : "is the load outside the pad"}]]
    lappend lines [format "there the kit's first index lies %.5g pF above its pin capacitance;\
        in %s every compared table's first index lies %s pF above" [dict get $index offset] \
        [file tail [dict get $result kit_file]] [join [lsort -unique [lmap arc [dict get $result arcs] \
            {format %.5g [dict get $arc offset]}]] {, }]]
    foreach arc [dict get $result arcs] {
        lappend lines ""
        lappend lines "## [dict get $arc arc] ([dict get $arc type], when [dict get $arc when])"
        lappend lines {*}[kopje::kitref::report_lines [dict get $arc summary] [dict get $arc comparison]]
    }
    return $lines
}

proc kopje::flow::kit_report {pad corner model result variant} {
    set stem [expr {$variant eq "extraction" ? "kitref" : "kitref_$variant"}]
    set path [write_report [dict get $pad name] ${stem}_[dict get $corner name].txt \
        [kit_report_lines $pad $corner $model $result $variant]]
    log "wrote $path"
    return $path
}

# The CI check of a corner's views against the kit. Every arc of the
# characterised view is compared; an arc written into the view must pass
# and carry the characterised tables, and an arc left out must miss and
# stand in signoff/pending under its key. The schematic view, where the
# release run has built it, is compared beside as a second opinion.
proc kopje::flow::kitref_check {pad corner_name model {bench 0}} {
    variable kitref_pending_key

    # Under signoff the bench runs at every corner of the configuration,
    # and its spec row names the shipped ones; the kit has no table to
    # compare at the others.
    set shipped [lmap corner [kopje::corners::shipped [dict get $pad liberty]] {dict get $corner name}]
    if {$bench && $corner_name ni $shipped} {
        signoff_netlist
        puts "kitref: the kit ships no Liberty file at $corner_name, so there is no table to compare"
        return
    }
    set setup [check_setup $pad $corner_name]
    dict with setup {}
    if {$bench} {
        set netlist [signoff_netlist]
        signoff_corner $corner
    }
    set library_name "[dict get $pad liberty]_$corner_name"
    set characterised [characterised_path $pad $library_name]
    if {![file readable $characterised]} {
        error "$characterised not found; run kopje liberty $name $corner_name first"
    }
    set result [kit_comparison $pad $corner $model $characterised $netlist]
    set lines [kit_report_lines $pad $corner $model $result extraction]

    # the written view against the verdicts
    set written {}
    foreach group [kopje::kitref::timing_groups $liberty [dict get $pad subckt]] {
        lappend written "[dict get $group related]-[dict get $group pin]"
    }
    set agree [dict create]
    set keys [dict create]
    foreach arc [dict get $result arcs] {
        set label [dict get $arc arc]
        dict set keys $label [format $kitref_pending_key $name $model $label $corner_name]
        if {$label in $written} {
            lassign [split $label -] related pin
            dict set agree $label [expr {[kopje::kitref::our_timing $liberty [dict get $pad subckt] $pin $related]
                eq [kopje::kitref::our_timing $characterised [dict get $pad subckt] $pin $related]}]
        }
    }
    set verdicts [written_verdicts $result $written $agree [pending_keys] $keys]
    lappend lines "" "## the written view" {*}[dict get $verdicts lines]
    set problems [dict get $verdicts problems]
    set written_misses [dict get $verdicts misses]

    # second opinion
    set schematic [file join [view_folder $pad schematic] $library_name.lib]
    lappend lines "" "## schematic netlist"
    if {[file readable $schematic]} {
        set opinion [kit_comparison $pad $corner $model $schematic [build netlist ${name}_schematic.spice] \
            [dict get $result index]]
        foreach arc [dict get $opinion arcs] {
            lappend lines "[dict get $arc arc], schematic netlist, not gated:"
            lappend lines {*}[lrange [kopje::kitref::report_lines [dict get $arc summary] \
                [dict get $arc comparison]] 0 4]
        }
        kit_report $pad $corner $model $opinion schematic
    } else {
        lappend lines "not compared: $schematic is not built (the release run builds it)"
    }

    write_report $name kitref_$corner_name.txt $lines
    puts [join $lines \n]

    # As a bench it leaves a written arc that misses to the spec row, which
    # holds the count to zero; anything else that disagrees fails the run.
    if {$bench} {
        puts "kit_median_written_misses = [llength $written_misses]"
    } else {
        set problems [concat $written_misses $problems]
    }
    if {[llength $problems]} {
        error "kit comparison at $corner_name: [join $problems {; }]"
    }
    return [join $lines \n]
}

# Each characterised arc against the written view. An arc that passes
# must be written with the characterised tables (AGREE) and have no
# pending row; one that misses must be left out and have its row (KEYS
# gives each arc's key). Returns the report lines, the written arcs that
# miss and the other problems.
proc kopje::flow::written_verdicts {result written agree pending keys} {
    set lines {}
    set problems {}
    set misses {}
    set labels {}
    foreach arc [dict get $result arcs] {
        set label [dict get $arc arc]
        lappend labels $label
        set key [dict get $keys $label]
        set passes [kopje::kitref::passes [dict get $arc summary]]
        set is_written [expr {$label in $written}]
        if {$passes && $is_written} {
            if {![dict get $agree $label]} {
                lappend problems "$label is written with tables other than the characterised ones"
            }
            if {$key in $pending} {
                lappend problems "$label passes, and signoff/pending still holds $key"
            }
            lappend lines "$label: passes and is written"
        } elseif {$passes} {
            lappend problems "$label passes and is not written"
        } elseif {$is_written} {
            lappend misses "$label misses ([medians $result $label]) and is written"
        } else {
            if {$key ni $pending} {
                lappend problems "$label misses ([medians $result $label]), is left out, and\
                    signoff/pending has no row $key"
            }
            lappend lines "$label: misses ([medians $result $label]), left out of the written view, $key"
        }
    }
    foreach label $written {
        if {$label ni $labels} {
            lappend problems "$label is written and was not characterised"
        }
    }
    return [dict create lines $lines problems $problems misses $misses]
}

# The corner that signoff's header sets up must be ours: the same device
# corner, temperature, VCCD and VDDIO.
proc kopje::flow::signoff_corner {corner} {
    lassign [signoff_file SIGNOFF_HEADER] path text
    set found [dict create]
    foreach {key pattern} {
        process {corners/(\w+)\.spice}
        temp    {(?n)^\s*\.temp\s+(\S+)}
        vccd    {(?n)^\s*\.param\s+vdd\s*=\s*(\S+)}
        vddio   {(?n)^\s*\.param\s+vddio\s*=\s*(\S+)}
    } {
        if {![regexp $pattern $text -> value]} {
            error "$path gives no $key"
        }
        dict set found $key $value
    }
    foreach key {temp vccd vddio} {
        if {![string is double -strict [dict get $found $key]]
                || abs([dict get $found $key] - [dict get $corner $key]) > 1e-6} {
            error "signoff's header sets $key [dict get $found $key], and [dict get $corner name] has\
                [dict get $corner $key]"
        }
    }
    if {[dict get $found process] ne [dict get $corner process]} {
        error "signoff's header sets the [dict get $found process] device corner, and\
            [dict get $corner name] is [dict get $corner process]"
    }
}

# the keys of signoff/pending
proc kopje::flow::pending_keys {} {
    set text [read_text [file join [project_root] signoff pending] signoff/pending]
    set keys {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend keys [lindex [split [string trim $line]] 0]
    }
    return $keys
}
