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
    return [build characterised [dict get $pad name] $library_name.lib]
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
    set when [out_pad_when $pad $characterised]
    set ours [kopje::kitref::our_timing $characterised $cell $pad_pin OUT]
    set kit [kopje::kitref::kit_timing [kopje::kit::path io_lib [dict get $corner file]] $cell \
        $pad_pin OUT combinational $when]
    set index [kit_index $pad $corner $model $netlist $ours $kit [list OUT $pad_pin]]
    return [dict merge $index [dict create corner $kitref_reading_corner \
        offset [kopje::kitref::first_offset $kit]]]
}

# the when condition of the OUT-to-PAD arc in a characterised view
proc kopje::flow::out_pad_when {pad characterised} {
    set pad_pin [dict get $pad pad]
    foreach group [kopje::kitref::timing_groups $characterised [dict get $pad subckt]] {
        if {[dict get $group related] eq "OUT" && [dict get $group pin] eq $pad_pin} {
            return [dict get $group when]
        }
    }
    error "kitref: $characterised has no OUT-to-$pad_pin arc"
}

# One transient of our netlist with the kit's first index as the load
# outside the pad, at the kit's input transition nearest the middle of
# ours, both edges.
proc kopje::flow::kit_index {pad corner model netlist ours kit arc} {
    set header [kopje::corners::header [kopje::kit::path io_lib [dict get $corner file]]]
    set unit [dict get $header scale capacitance]

    set slew [kit_slew $ours $kit]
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
        lassign [kopje::kitref::worst_class [dict get $arc summary]] class magnitude
        lappend lines [format "worst class %s, median error %.1f%%, %s" $class [expr {100 * $magnitude}] \
            [expr {[kopje::kitref::passes [dict get $arc summary]] ? "passes" : "misses"}]]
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
    if {$kit_file eq ""} {
        error "kitref: the kit ships no Liberty file at $corner_name, so there is no table to compare"
    }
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
        lappend lines "not compared: $schematic is not built (the release run builds the\
            schematic's view at ss_ss_100C_1v60_1v65 alone)"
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

# the kit's input transition nearest the middle of ours, inside ours
proc kopje::flow::kit_slew {ours kit} {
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
    return $slew
}

# Slopes of the transitions between two loads, ours and the kit's. Past
# the pre-driver's range an edge's transition grows as load over driver
# current, so the kit's slope over ours is our current over the kit's
# (the pullup's on the rise, the pulldown's on the fall). LOADS are the
# two loads outside the pad in pF; OURS and KIT give each class its two
# transitions in ns. Returns class -> ours, kit (ns/pF) and current ratio
# (the kit's current over ours).
proc kopje::flow::heavy_slopes {loads ours kit} {
    if {[llength $loads] != 2} {
        error "slopes: two loads are needed, not \"$loads\""
    }
    lassign $loads light heavy
    foreach load $loads {
        if {![string is double -strict $load]} {
            error "slopes: load \"$load\" is not a number"
        }
    }
    if {$heavy <= $light} {
        error "slopes: the second load ($heavy pF) is not above the first ($light pF)"
    }
    set result [dict create]
    dict for {class pair} $ours {
        if {![dict exists $kit $class]} {
            error "slopes: the kit gives no $class"
        }
        set slopes {}
        foreach {who figures} [list ours $pair kit [dict get $kit $class]] {
            if {[llength $figures] != 2} {
                error "slopes: $who $class needs two transitions, not \"$figures\""
            }
            foreach figure $figures {
                if {![string is double -strict $figure] || [catch {expr {$figure > 0}} positive]
                        || !$positive} {
                    error "slopes: $who $class transition \"$figure\" is not a positive number"
                }
            }
            set slope [expr {double([lindex $figures 1] - [lindex $figures 0]) / ($heavy - $light)}]
            if {$slope <= 0} {
                error [format "slopes: %s %s does not grow with load (%.4g ns/pF)" $who $class $slope]
            }
            lappend slopes $slope
        }
        lassign $slopes our_slope kit_slope
        dict set result $class [dict create ours $our_slope kit $kit_slope \
            current_ratio [expr {$our_slope / $kit_slope}]]
    }
    if {![dict size $result]} {
        error "slopes: no class to compare"
    }
    return $result
}

# The heavy-load slopes at a shipped corner: two runs of our netlist at
# the kit's two heaviest loads less its pin capacitance outside the pad,
# against the kit's own table at the same input transition.
proc kopje::flow::kit_slopes {pad corner_name model} {
    set setup [check_setup $pad $corner_name]
    dict with setup {}
    if {$kit_file eq ""} {
        error "kitref: the kit ships no Liberty file at $corner_name, so there is no slope to compare"
    }
    set cell [dict get $pad subckt]
    set characterised [characterised_path $pad "[dict get $pad liberty]_$corner_name"]
    if {![file readable $characterised]} {
        error "$characterised not found; run kopje liberty $name $corner_name first"
    }
    set when [out_pad_when $pad $characterised]
    set ours [kopje::kitref::our_timing $characterised $cell $pad_pin OUT]
    set kit [kopje::kitref::kit_timing $kit_file $cell $pad_pin OUT combinational $when]
    set slew [kit_slew $ours $kit]
    set kit_loads [lrange [dict get $kit rise_transition index_2] end-1 end]
    set kit_pin [dict get $kit capacitance]
    set our_pin [dict get $ours capacitance]
    set unit [dict get $header scale capacitance]
    set time [dict get $header scale time]

    set context [dict create pad $pad corner $corner netlist $netlist ports $ports model $model \
        arc [list OUT $pad_pin] header $header grid [out_pad_grid $pad [list $slew]] \
        pin_capacitance [expr {$our_pin * $unit}] label "$name heavy-load slope $corner_name"]
    set requests {}
    set outside {}
    foreach load $kit_loads {
        set load_outside [expr {$load - $kit_pin}]
        lappend outside $load_outside
        lappend requests [dict create tag $load context $context total [expr {$load_outside + $our_pin}]]
    }
    set measured [measure_many $requests]
    set our_figures [dict create]
    set kit_figures [dict create]
    set runs {}
    foreach load $kit_loads {
        set point [lindex [dict get $measured $load points] 0]
        dict lappend our_figures rise_transition [expr {[dict get $point rise transition] / $time}]
        dict lappend our_figures fall_transition [expr {[dict get $point fall transition] / $time}]
        foreach class {rise_transition fall_transition} {
            dict lappend kit_figures $class [kopje::kitref::lookup [dict get $kit $class] $slew $load]
        }
        lappend runs [lindex [dict get $measured $load runs] end 1]
    }
    set slopes [heavy_slopes $outside $our_figures $kit_figures]

    set lines [list "# $name heavy-load slopes against the kit, $corner_name, model $model" \
        "# generated by kopje-io (bin/kopje check kitslope $name $corner_name)" \
        "kit file: [file tail $kit_file]" \
        [format "input transition %s ns; loads outside the pad %.5g pF and %.5g pF (the kit's\
            %.5g pF and %.5g pF less its pin capacitance %.5g pF)" $slew {*}$outside {*}$kit_loads $kit_pin] \
        "" [format "%-16s %9s %9s %9s %9s %10s %10s %8s" class ours_light ours_heavy kit_light \
            kit_heavy ours_ns/pF kit_ns/pF current]]
    dict for {class figures} $slopes {
        lappend lines [format "%-16s %9.3f %9.3f %9.3f %9.3f %10.4f %10.4f %8.3f" $class \
            {*}[dict get $our_figures $class] {*}[dict get $kit_figures $class] \
            [dict get $figures ours] [dict get $figures kit] [dict get $figures current_ratio]]
    }
    lappend lines "" "current: the kit's driver current over ours, our slope over the kit's\
        (the pullup's on the rise, the pulldown's on the fall)"
    lappend lines "" "## runs"
    foreach load $kit_loads {
        set result [lindex [dict get $measured $load runs] end 1]
        lappend lines [format "load %.5g pF: key %s, methods %s, %s" $load \
            [string range [dict get $result key] 0 15] [join [dict get $result methods] ,] \
            [expr {[dict get $result cached] ? "cached" : "ran"}]]
    }
    write_report $name kitslope_$corner_name.txt $lines
    puts [join $lines \n]
    return $slopes
}

# The kit's suffixed files against their twins. Where a suffixed file
# gives every arc we compare exactly the twin's tables, its corner is
# compared once, at the twin. Every other difference is listed.
proc kopje::flow::twins_check {pad} {
    set name [dict get $pad name]
    set stem [dict get $pad liberty]
    set cell [dict get $pad subckt]
    set shipped [kopje::corners::shipped $stem]
    set lines [list "# $name: the kit's suffixed Liberty files against their twins" \
        "# generated by kopje-io (bin/kopje check twins $name)"]
    set problems {}
    set pairs 0
    foreach corner $shipped {
        set suffix [dict get $corner suffix]
        if {$suffix eq ""} continue
        incr pairs
        set corner_name [dict get $corner name]
        set base_name [string range $corner_name 0 end-[expr {[string length $suffix] + 1}]]
        set base [kopje::corners::find $shipped $base_name]
        set path [kopje::kit::path io_lib [dict get $corner file]]
        set twin [kopje::kit::path io_lib [dict get $base file]]
        set result [kopje::kitref::twin_differences $path $twin $cell]
        set differences [dict get $result differences]
        lappend lines "" "## $corner_name against $base_name"
        lappend lines "[dict get $result tables] tables found in both files compared,\
            [llength $differences] differences"
        foreach difference $differences {
            lappend lines "  $difference"
        }

        # the arcs we compare
        set characterised [characterised_path $pad ${stem}_$base_name]
        if {![file readable $characterised]} {
            error "twins: $characterised not found, so the arcs compared at $base_name are not known;\
                run kopje liberty $name $base_name first"
        }
        set groups [kopje::kitref::timing_groups $characterised $cell]
        if {![llength $groups]} {
            error "twins: $characterised holds no timing group"
        }
        set unequal {}
        foreach group $groups {
            dict with group {}
            set ours [dict remove [kopje::kitref::kit_timing $path $cell $pin $related $type $when] line]
            set theirs [dict remove [kopje::kitref::kit_timing $twin $cell $pin $related $type $when] line]
            if {$ours ne $theirs} {
                lappend unequal "$related-$pin"
            }
        }
        if {[llength $unequal]} {
            lappend problems "$corner_name gives [join $unequal {, }] other tables than $base_name,\
                so it needs a comparison of its own"
            lappend lines "compared arcs: [join $unequal {, }] differ from the twin's"
        } else {
            lappend lines "compared arcs: [join [lmap group $groups {format %s-%s [dict get $group related]\
                [dict get $group pin]}] {, }] equal to the twin's, so $corner_name is compared once, at\
                $base_name"
        }
    }
    if {!$pairs} {
        error "twins: no kit file of $stem carries a suffix"
    }
    write_report $name twins.txt $lines
    puts [join $lines \n]
    if {[llength $problems]} {
        error "twins: [join $problems {; }]"
    }
    return $lines
}
