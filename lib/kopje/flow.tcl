# Stages of a run, from pad description to written views
package require Tcl 8.6
package require kopje::pad
package require kopje::kit
package require kopje::netlist
package require kopje::extract
package require kopje::reduce
package require kopje::corners
package require kopje::deck
package require kopje::pool
package require kopje::spiceout
package require kopje::arcs
package require kopje::liberty
package provide kopje::flow 0.1

namespace eval kopje::flow {
    variable project [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Liberty grids. The refinement grid starts just above the pad's own
    # capacitance and ends at 20 pF, because signoff's arcs rerun settles
    # each vector for several delays at the heaviest load. Its refined
    # load axis is committed under views/, and CI characterises on that
    # file without refining again. index_2 is the total net load, the
    # pad's own capacitance included.
    variable grids {
        ci      {committed 1}
        refine  {index_1 {0.1 0.5 1.5} index_2 {5 20} refine 1}
        release {index_1 {0.1 0.5 1.5} index_2 {5 20 100} refine 1 kit_slews 1}
    }

    # The characterised netlist is the reduced extraction. The schematic
    # gives a second opinion in the release run, and its views and grids
    # go to a folder of their own.
    variable netlist_variants {extraction schematic}

    # The first refinement load is the pad's capacitance plus this much
    # outside, as in the kit's own index.
    variable first_board_load 0.01

    # Window of one edge: long enough for the pad to settle at the load.
    variable window_base 20e-9
    variable window_per_farad 4e3
    variable window_doublings 2
    variable settle 0.01

    # Ports the OUT-to-PAD runs hold still: the input buffer stays enabled
    # and IN is left unloaded, as in normal bidirectional use.
    variable fixed_ports {INP_DIS 0 IN in}

    # A load midpoint whose figures depart from the linear lookup by more
    # than this joins the grid, which keeps signoff's between-points rerun
    # inside its 5%.
    variable refine_limit 0.02
    variable refine_count 16
}

proc kopje::flow::build {args} {
    variable project
    return [file join $project build {*}$args]
}

# The pool under build/. One that is still busy there keeps its queue, so
# decks submitted early (the I-V decks of kopje views) run beside later ones.
proc kopje::flow::pool_start {} {
    if {[kopje::pool::busy] && [kopje::pool::root] eq [file normalize [build]]} {
        return
    }
    kopje::pool::init -root [build]
}

proc kopje::flow::log {text} {
    puts "kopje: $text"
    flush stdout
}

# Netlist preparation. The characterised netlist is the kit layout's
# capacitance-only extraction, reduced; the full extraction and the
# schematic are kept beside it for the reduction comparison and as a
# second opinion.
proc kopje::flow::netlist {pad} {
    variable prepared
    set name [dict get $pad name]

    # once a process
    if {[info exists prepared] && [dict exists $prepared $name]} {
        return [dict get $prepared $name]
    }
    set subckt [dict get $pad subckt]
    set schematic [build netlist ${name}_schematic.spice]
    set summary [kopje::netlist::prepare [kopje::kit::path io_spice] $subckt $schematic]
    log "prepared $schematic: [dict get $summary subckts] subcircuits, substitution rules applied:\
        [dict size [dict get $summary substitutions]]"
    set expected [ports $pad $schematic]

    # Each process extracts in a folder of its own, because signoff runs
    # bench commands side by side and each prepares the netlist.
    set folder [build extract $name.[pid]]
    set extraction [kopje::extract::layout $subckt $folder]
    log [format "extracted %s with Magic: %d devices, %d capacitors, %d warnings, %.0f s" \
        $subckt [dict get $extraction devices] [dict get $extraction capacitors] \
        [dict get $extraction warnings] [dict get $extraction seconds]]

    set held [held_ports $pad]
    set paths [dict create full [build netlist ${name}_full.spice] reduced [build netlist $name.spice]]
    set summaries [dict create]
    dict for {kind path} $paths {
        dict set summaries $kind [kopje::reduce::prepare [dict get $extraction spice] $subckt \
            $expected $held $path -reduce [expr {$kind eq "reduced"}] -negative keep]
        log "prepared $path: [summary_line [dict get $summaries $kind]]"
    }
    netlist_report $pad [dict get $paths reduced] $expected
    file delete -force $folder
    dict set prepared $name [dict get $paths reduced]
    return [dict get $paths reduced]
}

proc kopje::flow::summary_line {summary} {
    set before [dict get $summary before]
    set after [dict get $summary after]
    return "[dict get $after transistors] transistors (of [dict get $before transistors]),\
        [dict get $after capacitors] capacitors (of [dict get $before capacitors])"
}

# Device terminals and capacitance of every net of the characterised
# netlist, in a report; the ports are also printed, and their figures kept
# beside the netlist for the Liberty report.
proc kopje::flow::netlist_report {pad path ports} {
    set name [dict get $pad name]
    set circuit [kopje::reduce::read $path -negative keep]
    set report [kopje::reduce::net_report $circuit]
    set nets [dict get $report nets]
    set lines [list "# $name characterised netlist: device terminals and capacitance per net" \
        "# generated by kopje-io (lib/kopje/flow.tcl) from $path" ""]
    lappend lines [format "%-64s %9s %12s %12s %12s" net terminals "ground fF" "coupling fF" "total fF"]
    set figures [dict create]
    foreach net [lsort -dictionary [dict keys $nets]] {
        dict with nets $net {}
        set line [format "%-64s %9d %12.3f %12.3f %12.3f" $net $terminals [expr {$grounded / 1e-15}] \
            [expr {$coupling / 1e-15}] [expr {$total / 1e-15}]]
        lappend lines $line
        if {$net in $ports} {
            log "net $line"
            dict set figures $net $total
        }
    }
    set summary [dict get $report summary]
    lappend lines "" "summary: $summary"
    write_report $name netlist.txt $lines
    kopje::netlist::write_atomic [file rootname $path].nets.tcl \
        "# generated by kopje-io (lib/kopje/flow.tcl): capacitance on each port's net in F\n$figures\n"
    log "[dict get $summary nets] nets, [dict get $summary capacitors] capacitors,\
        [format %.4g [expr {[dict get $summary capacitance] / 1e-12}]] pF in all"
}

# capacitance of the extracted capacitors on the pad pin's net
proc kopje::flow::extracted_capacitance {pad netlist} {
    set path [file rootname $netlist].nets.tcl
    set text [read_text $path "net capacitance file"]
    regsub -all -line {^#.*$} $text {} text
    set pad_pin [dict get $pad pad]
    if {[catch {dict get $text $pad_pin} farads] || ![string is double -strict $farads]} {
        error "$path gives no capacitance for $pad_pin"
    }
    return $farads
}

# Ports held at DC in every run: the supplies and the static ties. Their
# capacitors go to ground in the reduction.
proc kopje::flow::held_ports {pad} {
    return [lsort -unique [concat [dict keys [dict get $pad supplies]] [dict keys [dict get $pad ties]]]]
}

proc kopje::flow::ports {pad netlist} {
    set subckts [kopje::netlist::read_kit $netlist]
    set top [string tolower [dict get $pad subckt]]
    if {![dict exists $subckts $top]} {
        error "prepared netlist $netlist lacks [dict get $pad subckt]"
    }
    return [dict get $subckts $top ports]
}

# corner table
proc kopje::flow::corners {pad} {
    set stem [dict get $pad liberty]
    set shipped [kopje::corners::shipped $stem]
    set product [kopje::corners::product $stem]
    set path [build corners.tcl]
    kopje::corners::write $path [concat $product $shipped]
    set unsimulated {}
    foreach corner $shipped {
        if {![dict get $corner simulated]} {
            lappend unsimulated [dict get $corner name]
        }
    }
    log "wrote $path: [llength $product] product corners, [llength $shipped] shipped,\
        not simulated: [join $unsimulated {, }]"
    return [dict create shipped $shipped product $product]
}

# One Liberty view of a pad at a shipped corner for one drive model.
proc kopje::flow::liberty {pad corner_name model grid_name {variant extraction}} {
    variable grids
    variable refine_limit
    variable refine_count
    variable netlist_variants

    if {![dict exists $grids $grid_name]} {
        error "unknown grid $grid_name (known: [dict keys $grids])"
    }
    if {$variant ni $netlist_variants} {
        error "unknown netlist $variant (known: [join $netlist_variants {, }])"
    }
    if {$variant ne "extraction" && ![dict exists [dict get $grids $grid_name] refine]} {
        error "the $variant netlist has no committed grid; give a refining grid"
    }
    if {![dict exists [dict get $pad models] $model]} {
        error "pad [dict get $pad name] has no model $model"
    }
    set name [dict get $pad name]
    set stem [dict get $pad liberty]
    set setting [liberty_corner $pad $corner_name]
    set corner [dict get $setting corner]
    set header [dict get $setting header]
    set kit_file [dict get $setting kit_file]
    kit_agreement $pad [dict get $setting header_file]
    set netlist [netlist $pad]
    if {$variant eq "schematic"} {
        set netlist [build netlist ${name}_schematic.spice]
    }
    set ports [ports $pad $netlist]
    pool_start
    set levels [kopje::pad::mode_levels $pad $model]
    set pad_pin [dict get $pad pad]

    # pin capacitance, every listed input and the pad with its driver off
    lassign [capacitance_rest $pad $model] inputs rest

    # The pad is measured with its input buffer enabled, as the OUT-to-PAD
    # runs hold it, and that figure is written, so that the index less the
    # written capacitance is the load each run had outside. The disabled
    # buffer's figure is reported beside it.
    set disabled [dict merge $rest [dict create INP_DIS [rail_node $pad INP_DIS]]]
    set capacitance_jobs {}
    foreach {what pins resting} [list pad [list $pad_pin] $rest \
            pad_disabled [list $pad_pin] $disabled inputs $inputs $rest] {
        lassign [kopje::arcs::pin_capacitance_deck $pad $corner $netlist $ports "" \
            $pins $resting 10e-9] deck plan
        set suffix [expr {$what eq "pad_disabled" ? " INP_DIS high" : ""}]
        set id [kopje::pool::submit $deck -temp [dict get $corner temp] \
            -label "$name pin capacitance [join $pins ,]$suffix $corner_name"]
        dict set capacitance_jobs $what [list $id $plan]
    }

    # The delay decks need only the pad's capacitance, so they start while
    # the other pins are still being measured.
    lassign [dict get $capacitance_jobs pad] pad_job pad_plan
    kopje::pool::wait $pad_job
    set farads [kopje::arcs::pin_capacitances [ok_result $pad_job] $pad_plan]
    set runs [list [list "pin capacitance $pad_pin" [kopje::pool::result $pad_job]]]
    set unit [dict get $header scale capacitance]
    set pad_capacitance [expr {[dict get $farads $pad_pin] / $unit}]
    log "pin capacitance $pad_pin [format %.4f [expr {[dict get $farads $pad_pin] / 1e-15}]] fF\
        (driver off, input buffer enabled)"
    set grid [resolve_grid $pad $corner_name $model $grid_name $pad_capacitance]

    # At the kit's low-VCCD corners its input transitions reach 5 ns, and
    # a slew axis that ends at 1.5 ns would leave all but one of its rows
    # uncompared, so the release grid reaches the kit's last transition.
    lassign [kopje::liberty::when [concat {OE_N 0} $levels]] when sdf_cond
    if {$kit_file ne "" && [dict exists $grids $grid_name kit_slews]} {
        set kit [kopje::kitref::kit_timing $kit_file [dict get $pad subckt] $pad_pin OUT combinational $when]
        set slews [reach_kit [dict get $grid index_1] [dict get $kit cell_rise index_1]]
        if {$slews ne [dict get $grid index_1]} {
            dict set grid index_1 $slews
            log "input transitions $slews ns, to the kit's last at $corner_name"
        }
    }

    # OUT to PAD tables, one deck a load point
    set arc [list OUT $pad_pin]
    set arc_grid [out_pad_grid $pad [dict get $grid index_1]]
    set context [dict create pad $pad corner $corner netlist $netlist ports $ports model $model \
        arc $arc header $header grid $arc_grid pin_capacitance [dict get $farads $pad_pin] \
        label "$name OUT->$pad_pin $corner_name[expr {$variant eq "extraction" ? "" : " $variant"}]"]
    lassign [measure_loads $context [dict get $grid index_2]] points new_runs
    lappend runs {*}$new_runs

    # Refine the load axis: a load midpoint whose simulated figures depart
    # from the straight-line lookup at any slew by more than the refinement
    # limit joins the grid. The count of added points is limited.
    set loads [lsort -real [dict get $grid index_2]]
    set checked {}
    set added 0
    while {[dict get $grid refine]} {
        set candidates {}
        foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] {
            if {[list $low $high] in $checked} continue
            lappend candidates [format %.4g [expr {($low + $high) / 2.0}]] $low $high
        }
        if {![llength $candidates]} break
        set middles {}
        foreach {middle low high} $candidates {
            lappend middles $middle
        }
        lassign [measure_loads $context $middles] middle_points new_runs
        lappend runs {*}$new_runs
        foreach {middle low high} $candidates {
            set departure [load_departure $points $middle_points $low $high $middle $unit]
            log [format "load %s between %s and %s: lookup departs by %.2f%%" \
                $middle $low $high [expr {100 * $departure}]]
            if {$departure > $refine_limit} {
                if {[incr added] > $refine_count} {
                    error "the load axis needs more than $refine_count added points\
                        to stay within [expr {100 * $refine_limit}]% between points"
                }
                lappend loads $middle
                foreach point $middle_points {
                    if {[same_load $point $middle $unit]} {
                        lappend points $point
                    }
                }
            } else {
                lappend checked [list $low $high]
            }
        }
        set loads [lsort -real $loads]
    }
    dict set grid index_2 $loads

    if {[dict get $grid refine]} {
        write_grid [view_folder $pad $variant] $pad $corner_name $model $grid $pad_capacitance \
            [command_line $name $corner_name $model $grid_name $variant]
    }

    lassign [dict get $capacitance_jobs pad_disabled] disabled_job disabled_plan
    lassign [dict get $capacitance_jobs inputs] input_job input_plan
    kopje::pool::wait $disabled_job $input_job
    set pad_disabled [dict get [kopje::arcs::pin_capacitances [ok_result $disabled_job] $disabled_plan] $pad_pin]
    lappend runs [list "pin capacitance $pad_pin INP_DIS high" [kopje::pool::result $disabled_job]]
    set farads [dict merge $farads [kopje::arcs::pin_capacitances [ok_result $input_job] $input_plan]]
    lappend runs [list "pin capacitance inputs" [kopje::pool::result $input_job]]

    # tables in library units, rows by slew and columns by load
    set time [dict get $header scale time]
    set tables [dict create]
    foreach slew [dict get $grid index_1] {
        foreach table {cell_rise rise_transition cell_fall fall_transition} {
            set row($table) {}
        }
        foreach total [dict get $grid index_2] {
            set point [find_point $points $slew $total $unit]
            lappend row(cell_rise) [expr {[dict get $point rise delay] / $time}]
            lappend row(rise_transition) [expr {[dict get $point rise transition] / $time}]
            lappend row(cell_fall) [expr {[dict get $point fall delay] / $time}]
            lappend row(fall_transition) [expr {[dict get $point fall transition] / $time}]
        }
        foreach table {cell_rise rise_transition cell_fall fall_transition} {
            dict lappend tables $table $row($table)
        }
    }

    # the cell
    set template [format "kopje_delay_%dx%d" [llength [dict get $grid index_1]] [llength [dict get $grid index_2]]]
    set timing [dict merge [dict create related_pin OUT timing_type combinational \
        timing_sense positive_unate when $when sdf_cond $sdf_cond template $template \
        index_1 [dict get $grid index_1] index_2 [dict get $grid index_2]] $tables]
    set pins {}
    set buses {}
    set bus_bits [dict create]
    foreach pin [lsort [dict keys $farads]] {
        if {$pin eq $pad_pin} continue
        set capacitance [expr {[dict get $farads $pin] / $unit}]
        if {[regexp {^(\w+)\[(\d+)\]$} $pin -> bus bit]} {
            dict lappend bus_bits $bus $bit $capacitance
            continue
        }
        lappend pins [dict create name $pin direction input capacitance $capacitance \
            rails [pin_rails $pad $pin]]
    }
    dict for {bus bits} $bus_bits {
        set type "[dict get $pad subckt]_[string tolower $bus]_bus"
        dict set buses $type [expr {[llength $bits] / 2}]
        set sorted {}
        foreach {bit capacitance} $bits {
            lappend sorted [list $bit $capacitance]
        }
        set ordered {}
        foreach pair [lsort -integer -decreasing -index 0 $sorted] {
            lappend ordered {*}$pair
        }
        lappend pins [dict create name $bus bus $type direction input \
            bits $ordered rails [pin_rails $pad $bus]]
    }
    lappend pins [dict create name $pad_pin direction inout capacitance $pad_capacitance \
        function OUT three_state OE_N is_pad 1 rails [pin_rails $pad $pad_pin] \
        timing [list $timing]]

    set pg_pins {}
    dict for {supply node} [dict get $pad supplies] {
        lappend pg_pins $supply [expr {$node eq "0" ? "primary_ground" : "primary_power"}]
    }
    set library_name "${stem}_$corner_name"
    set view [dict create library $library_name header $header corner $corner \
        generator "generated by kopje-io ([command_line $name $corner_name $model "" $variant]), from ngspice runs; do not edit" \
        templates [dict create $template [dict create variable_1 input_net_transition \
            variable_2 total_output_net_capacitance index_1 [dict get $grid index_1] \
            index_2 [dict get $grid index_2]]] \
        buses $buses \
        cell [dict create name [dict get $pad subckt] \
            area [kopje::kit::lef_area [kopje::kit::path io_lef] [dict get $pad subckt]] \
            pg_pins $pg_pins pins $pins]]
    set path [file join [view_folder $pad $variant] [expr {$variant eq "extraction" ? "liberty" : ""}] \
        $library_name.lib]

    # On the extraction, the view is written less the arcs that miss the
    # kit comparison; the characterised view keeps them all. Where the kit
    # ships no file there is nothing to compare, and the lookup and
    # three-state checks judge the written arcs.
    if {$variant eq "extraction"} {
        set characterised [characterised_path $pad $library_name]
        kopje::liberty::write $characterised $view
        log "wrote $characterised"
        if {$kit_file ne ""} {
            set view [kit_gate $pad $corner $model $view $characterised $netlist]
        } else {
            log "the kit ships no Liberty file at $corner_name, so no arc is compared with the kit;\
                the header follows [file tail [dict get $setting header_file]], and\
                kopje check lookup and kopje check threestate judge the arcs"
        }
    }
    kopje::liberty::write $path $view
    log "wrote $path"
    set extracted [expr {$variant eq "extraction" ? [extracted_capacitance $pad $netlist] : ""}]
    report $pad $corner $model $farads $points $runs $grid \
        [dict create disabled $pad_disabled extracted $extracted] $variant
    return $path
}

# The corner of a Liberty view with its header conventions. A shipped
# corner takes both from its kit file (KIT_FILE). A product corner where
# the kit ships no file takes its supplies and temperature from the
# corner table and its header conventions from the shipped file that
# kopje::corners::header_source names, with operating conditions named
# the kit's way for this corner; its KIT_FILE is empty.
proc kopje::flow::liberty_corner {pad corner_name} {
    set stem [dict get $pad liberty]
    set shipped [kopje::corners::shipped $stem]
    foreach corner $shipped {
        if {[dict get $corner name] ne $corner_name} continue
        if {![dict get $corner simulated]} {
            error "corner $corner_name is not simulated: [dict get $corner reason]"
        }
        set kit_file [kopje::kit::path io_lib [dict get $corner file]]
        return [dict create corner $corner kit_file $kit_file header_file $kit_file \
            header [kopje::corners::header $kit_file]]
    }
    set product [kopje::corners::product $stem]
    set names [lmap corner [concat $shipped $product] {dict get $corner name}]
    if {$corner_name ni $names} {
        error "no corner $corner_name; the shipped and product corners are:\
            [join [lsort -unique $names] {, }]"
    }
    set corner [kopje::corners::find $product $corner_name]
    dict set corner suffix ""
    set header_file [kopje::kit::path io_lib [kopje::corners::header_source $corner $shipped]]
    set header [kopje::corners::header $header_file]
    dict set header operating_conditions name [kopje::corners::conditions_name $corner]
    dict set header operating_conditions temperature [dict get $corner temp]
    dict set header operating_conditions voltage [dict get $corner vccd]
    return [dict create corner $corner kit_file "" header_file $header_file header $header]
}

# an input transition axis taken on to the kit's last transition
proc kopje::flow::reach_kit {slews kit_slews} {
    set kit_last [lindex $kit_slews end]
    if {![string is double -strict $kit_last] || ![string is double -strict [lindex $slews end]]} {
        error "input transitions \"$slews\" and the kit's \"$kit_slews\" must end in numbers"
    }
    if {$kit_last > [lindex $slews end]} {
        lappend slews $kit_last
    }
    return $slews
}

# where the views of a netlist variant go
proc kopje::flow::view_folder {pad variant} {
    if {$variant eq "extraction"} {
        return [build views [dict get $pad name]]
    }
    return [build views [dict get $pad name] $variant]
}

proc kopje::flow::command_line {name corner_name model grid_name variant} {
    set words [list bin/kopje liberty $name $corner_name $model]
    if {$grid_name ne ""} {
        lappend words $grid_name
    }
    if {$variant ne "extraction"} {
        lappend words $variant
    }
    return [join $words]
}

# Every deck inherits the pad's ties, so a tie or rail that departs from
# the kit's Liberty without a reason that says so stops the run.
proc kopje::flow::kit_agreement {pad kit_file} {
    set facts [kopje::corners::pin_facts $kit_file [dict get $pad liberty]]
    set unexplained {}
    foreach disagreement [kopje::pad::kit_disagreements $pad $facts] {
        if {[dict get $disagreement stated]} {
            log "[dict get $disagreement pin] differs from the kit on purpose: [dict get $disagreement note]"
        } else {
            lappend unexplained [dict get $disagreement note]
        }
    }
    if {[llength $unexplained]} {
        error "pad [dict get $pad name] departs from [file tail $kit_file] with no reason given:\
            [join $unexplained {; }]"
    }
}

# The pins a capacitance run drives, and where each rests: the inputs at
# the model's levels with OE_N high, the pad at 0 V, the fixed ports held.
proc kopje::flow::capacitance_rest {pad model} {
    variable fixed_ports
    set levels [kopje::pad::mode_levels $pad $model]
    set inputs [concat {OUT OE_N} [dict keys $levels]]
    set rest [dict create]
    foreach pin $inputs {
        set level 0
        if {[dict exists $levels $pin]} {
            set level [dict get $levels $pin]
        }
        if {$pin eq "OE_N"} {
            set level 1
        }
        dict set rest $pin [dict create level $level swing [rail_node $pad $pin]]
    }
    set pad_pin [dict get $pad pad]
    dict set rest $pad_pin [dict create level 0 swing [rail_node $pad $pad_pin]]
    return [list $inputs [dict merge $rest $fixed_ports]]
}

# The grid of a Liberty run. A refinement grid starts at the pad's own
# capacitance plus a board load of first_board_load; the committed grid is
# read from views/ and must start above the capacitance just measured.
proc kopje::flow::resolve_grid {pad corner_name model grid_name pad_capacitance} {
    variable grids
    variable first_board_load
    set grid [dict get $grids $grid_name]
    if {[dict exists $grid committed]} {
        set path [grid_path [file join [project_root] views] $pad $corner_name $model]
        set grid [read_grid $path]
        set first [lindex [dict get $grid index_2] 0]
        if {$first <= $pad_capacitance} {
            error "the committed grid $path starts at $first pF, not above the pad's own\
                [format %.4f $pad_capacitance] pF; rerun `kopje liberty [dict get $pad name]\
                $corner_name $model refine` and commit its grid"
        }
        set refined [dict get $grid pad_capacitance]
        if {abs($pad_capacitance - $refined) > 0.02 * $refined} {
            error "the committed grid $path was refined for a pad capacitance of $refined pF,\
                and the pad now measures [format %.4f $pad_capacitance] pF; rerun\
                `kopje liberty [dict get $pad name] $corner_name $model refine` and commit its grid"
        }
        dict set grid refine 0
        return $grid
    }
    set first [expr {ceil(($pad_capacitance + $first_board_load) * 100.0 - 1e-9) / 100.0}]
    set loads [list $first]
    foreach load [dict get $grid index_2] {
        if {$load > $first} {
            lappend loads $load
        }
    }
    dict set grid index_2 $loads
    return $grid
}

proc kopje::flow::project_root {} {
    variable project
    return $project
}

proc kopje::flow::grid_path {folder pad corner_name model} {
    return [file join $folder [dict get $pad name] grid_${model}_$corner_name.tcl]
}

# the text of a file the flow needs, or an error that names what it is
proc kopje::flow::read_text {path what} {
    if {![file readable $path]} {
        error "$what not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A grid file holds index_1, index_2 and the pad capacitance it was
# refined for, as Tcl words after comment lines.
proc kopje::flow::read_grid {path} {
    set text [read_text $path "grid file"]
    set words {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^\s*(index_1|index_2|pad_capacitance)\s+(.*)$} $line -> key value]} {
            error "$path:$number: unreadable grid line \"$line\""
        }
        if {[dict exists $words $key]} {
            error "$path:$number: $key is given twice"
        }
        dict set words $key [string trim $value]
    }
    foreach key {index_1 index_2 pad_capacitance} {
        if {![dict exists $words $key]} {
            error "$path: the grid gives no $key"
        }
    }
    set grid [dict create]
    foreach key {index_1 index_2} {
        set values [dict get $words $key]
        if {[catch {llength $values}] || [string index $values 0] ne "\{"} {
            error "$path: $key must be a braced list of numbers: $values"
        }
        set values [lindex $values 0]
        if {[llength $values] < 2} {
            error "$path: $key needs two or more points"
        }
        set previous ""
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: $key holds \"$value\", not a positive number"
            }
            if {$previous ne "" && $value <= $previous} {
                error "$path: $key does not increase: $values"
            }
            set previous $value
        }
        dict set grid $key $values
    }
    set capacitance [dict get $words pad_capacitance]
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        error "$path: pad_capacitance is \"$capacitance\", not a positive number"
    }
    dict set grid pad_capacitance $capacitance
    return $grid
}

proc kopje::flow::write_grid {folder pad corner_name model grid pad_capacitance command} {
    set path [file join $folder grid_${model}_$corner_name.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# generated by kopje-io ($command),"
    switch -glob -- $command {
        "* refine" {
            puts $channel "# the load axis refined from ngspice runs; do not edit. CI characterises on the"
            puts $channel "# committed copy under views/ without refining again."
        }
        "* schematic" {
            puts $channel "# the load axis refined from ngspice runs on the schematic netlist; do not edit."
        }
        default {
            puts $channel "# the load axis refined from ngspice runs; do not edit. The release run refines"
            puts $channel "# it again, and signoff/release.toml holds the committed copy under views/ to it."
        }
    }
    puts $channel "index_1 {[dict get $grid index_1]}"
    puts $channel "index_2 {[dict get $grid index_2]}"
    puts $channel "pad_capacitance [format %.6g $pad_capacitance]"
    close $channel
    log "wrote $path"
    return $path
}

# Delay points of one arc at each listed total load, one deck a load, with
# the window doubled a counted number of times where the pad had not
# settled.
proc kopje::flow::measure_loads {context loads} {
    set requests {}
    foreach total $loads {
        lappend requests [dict create tag $total context $context total $total]
    }
    set points {}
    set runs {}
    dict for {tag measured} [measure_many $requests] {
        lappend points {*}[dict get $measured points]
        lappend runs {*}[dict get $measured runs]
    }
    return [list $points $runs]
}

# Run every request's deck together on the pool: each holds a tag, the
# context of its arc and the total load in library units. Returns tag ->
# {points runs}.
proc kopje::flow::measure_many {requests} {
    variable shunted_labels
    variable window_base
    variable window_per_farad
    variable window_doublings
    variable settle
    set pending {}
    foreach request $requests {
        lappend pending [dict merge $request {doublings 0}]
    }
    set measured [dict create]
    set shunted_tags {}
    while {[llength $pending]} {
        while {[llength $pending]} {
            set jobs {}
            foreach request $pending {
                set context [dict get $request context]
                set total [dict get $request total]
                set doublings [dict get $request doublings]
                set unit [dict get $context header scale capacitance]
                set solver [expr {[dict exists $context solver] ? [dict get $context solver] : ""}]
                set window [expr {($window_base + $window_per_farad * $total * $unit) * 2 ** $doublings}]
                lassign [kopje::arcs::arc_deck [dict get $context pad] [dict get $context corner] \
                    [dict get $context netlist] [dict get $context ports] [dict get $context model] \
                    [dict get $context arc] [dict get $context header] [dict get $context grid] \
                    [expr {$total * $unit}] [dict get $context pin_capacitance] $window $solver] \
                    deck plan swings
                if {[dict exists $request shunted] || [dict get $context label] in $shunted_labels} {
                    set deck [shunted $deck]
                    dict set request shunted 1
                }
                set id [kopje::pool::submit $deck -temp [dict get $context corner temp] \
                    -label "[dict get $context label] load $total"]
                lappend jobs [dict merge $request [dict create id $id plan $plan swings $swings]]
            }
            kopje::pool::wait {*}[lmap job $jobs {dict get $job id}]
            set pending {}
            foreach job $jobs {
                set context [dict get $job context]
                set arc [dict get $context arc]
                set total [dict get $job total]
                set result [kopje::pool::result [dict get $job id]]
                if {[dict get $result status] ne "ok" && ![dict exists $job shunted]
                        && [string match "*initial timepoint*" [read_log $result]]} {
                    log "[dict get $context label] load $total: the transient's first step failed;\
                        running it again with rshunt = $kopje::flow::rescue_rshunt ohm, and the\
                        later decks of this arc and corner with it from the start"
                    dict set job shunted 1
                    if {[dict get $context label] ni $shunted_labels} {
                        lappend shunted_labels [dict get $context label]
                    }
                    lappend pending [dict remove $job id plan swings]
                    continue
                }
                set result [ok_result [dict get $job id]]
                set tag [dict get $job tag]
                if {![dict exists $measured $tag]} {
                    dict set measured $tag [dict create points {} runs {}]
                }
                dict with measured $tag {
                    lappend runs [list "[join $arc ->] load $total" $result]
                }
                if {[catch {kopje::arcs::arc_points $result [dict get $job plan] [dict get $job swings] \
                        [dict get $context header] $arc $settle} found]} {
                    if {[string match "*not settled*" $found] && [dict get $job doublings] < $window_doublings} {
                        log "[dict get $context label] load $total: $found; doubling the window"
                        dict incr job doublings
                        lappend pending [dict remove $job id plan swings]
                        continue
                    }
                    error "[dict get $context label] at load $total: $found"
                }
                dict with measured $tag {
                    lappend points {*}$found
                }
                if {[dict exists $job shunted]} {
                    lappend shunted_tags $tag
                }
            }
        }

        # A deck that ran before its arc and corner needed the shunt runs
        # again with it, so that every point of a table comes from the
        # same netlist.
        foreach request $requests {
            set tag [dict get $request tag]
            if {[dict get $request context label] in $shunted_labels && $tag ni $shunted_tags} {
                log "[dict get $request context label] load [dict get $request total]: running it\
                    again with the shunt, as the other decks of this arc and corner"
                dict unset measured $tag
                lappend pending [dict merge $request {doublings 0 shunted 1}]
            }
        }
    }
    return $measured
}

# Largest relative departure, over slews and the four tables, of the
# linear lookup between two loads from the figures simulated between them.
proc kopje::flow::load_departure {points middle_points low high middle unit} {
    set worst 0.0
    foreach point $middle_points {
        if {![same_load $point $middle $unit]} continue
        set slew [dict get $point slew]
        set ends {}
        foreach load [list $low $high] {
            lappend ends [find_point $points $slew $load $unit]
        }
        set fraction [expr {($middle - $low) / double($high - $low)}]
        foreach {edge figure} {rise delay rise transition fall delay fall transition} {
            set a [dict get [lindex $ends 0] $edge $figure]
            set b [dict get [lindex $ends 1] $edge $figure]
            set simulated [dict get $point $edge $figure]
            set lookup [expr {$a + $fraction * ($b - $a)}]
            set worst [expr {max($worst, abs($lookup - $simulated) / $simulated)}]
        }
    }
    return $worst
}

# how an OUT-to-PAD deck drives the pad: OE_N low, the fixed ports held
proc kopje::flow::out_pad_grid {pad slews} {
    variable fixed_ports
    set pad_pin [dict get $pad pad]
    return [dict create index_1 $slews side {OE_N 0} fixed $fixed_ports \
        input_supply [rail_node $pad OUT] output_supply [rail_node $pad $pad_pin]]
}

# the measured point at a slew and a total load given in library units
proc kopje::flow::find_point {points slew load unit} {
    foreach candidate $points {
        if {[dict get $candidate slew] == $slew && [same_load $candidate $load $unit]} {
            return $candidate
        }
    }
    error "no measured point at slew $slew, load $load"
}

proc kopje::flow::same_load {point load unit} {
    return [expr {abs([dict get $point total] - $load * $unit) <= 1e-9 * $load * $unit}]
}

# At some cold and 1v8 corners a deck finds its operating point and then
# fails the transient's first step on an internal node of the extraction.
# A shunt of 1e12 ohm from every node to ground lets it start. It draws
# 2 pA at 2 V, yet at -40 C it still moves the transitions by about 0.5%,
# so a table takes it at every point or at none.
variable kopje::flow::rescue_rshunt 1e12

# Without the shunt one such deck (8.75 pF at ff_ff_n40C_1v95_1v95) ran
# ngspice's transient operating point for over half an hour, so once a
# deck of an arc and corner has needed the shunt, its later decks start
# with it.
variable kopje::flow::shunted_labels {}

proc kopje::flow::shunted {deck} {
    variable rescue_rshunt
    set lines [split $deck \n]
    set index [lsearch -regexp $lines {^\.option klu\s*$}]
    if {$index < 0} {
        error "the deck has no .option klu line to put the shunt after"
    }
    return [join [linsert $lines [expr {$index + 1}] ".option rshunt=$rescue_rshunt"] \n]
}

# One deck on the pool, run again with the shunt if its transient's first
# step fails.
proc kopje::flow::run_rescued {deck temp label} {
    variable rescue_rshunt
    set id [kopje::pool::submit $deck -temp $temp -label $label]
    kopje::pool::wait $id
    set result [kopje::pool::result $id]
    if {[dict get $result status] ne "ok" && [string match "*initial timepoint*" [read_log $result]]} {
        log "$label: the transient's first step failed; running it again with rshunt = $rescue_rshunt ohm"
        set id [kopje::pool::submit [shunted $deck] -temp $temp -label "$label, shunted"]
        kopje::pool::wait $id
    }
    return [ok_result $id]
}

# the ngspice log of a finished run, or nothing
proc kopje::flow::read_log {result} {
    if {![dict exists $result log] || ![file readable [dict get $result log]]} {
        return ""
    }
    set channel [open [dict get $result log] r]
    set text [read $channel]
    close $channel
    return $text
}

proc kopje::flow::ok_result {id} {
    set result [kopje::pool::result $id]
    if {[dict get $result status] ne "ok"} {
        error [dict get $result message]
    }
    return $result
}

proc kopje::flow::rail_node {pad pin} {
    set power [lindex [pin_rails $pad $pin] 0]
    return [dict get $pad supplies $power]
}

proc kopje::flow::pin_rails {pad pin} {
    set rails [dict get $pad rails]
    if {[dict exists $rails $pin]} {
        return [dict get $rails $pin]
    }
    if {[regexp {^(\w+)\[\d+\]$} $pin -> bus] && [dict exists $rails $bus]} {
        return [dict get $rails $bus]
    }
    error "pad [dict get $pad name] gives no rails for $pin"
}

# A short report of what was run: each deck with its key and method, and
# every measured figure.
proc kopje::flow::report {pad corner model farads points runs grid pad_figures {variant extraction}} {
    set name [dict get $pad name]
    set lines {}
    lappend lines "# $name Liberty characterisation, [dict get $corner name], model $model, $variant netlist"
    lappend lines "# generated by kopje-io (lib/kopje/flow.tcl)"
    lappend lines ""
    lappend lines "## runs"
    foreach run $runs {
        lassign $run what result
        lappend lines [format "%-28s key %s  methods %s  %s" $what \
            [string range [dict get $result key] 0 15] [join [dict get $result methods] ,] \
            [expr {[dict get $result cached] ? "cached" : "ran"}]]
    }
    lappend lines ""
    lappend lines "## pin capacitance (fF, charge over swing)"
    dict for {pin value} $farads {
        lappend lines [format "%-8s %.3f" $pin [expr {$value / 1e-15}]]
    }
    set pad_pin [dict get $pad pad]
    set written [dict get $farads $pad_pin]
    lappend lines ""
    lappend lines "## $pad_pin capacitance with the driver off (fF)"
    lappend lines [format "%-44s %9.3f  written" "input buffer enabled (INP_DIS low)" [expr {$written / 1e-15}]]
    lappend lines [format "%-44s %9.3f  %+.2f%%" "input buffer disabled (INP_DIS high)" \
        [expr {[dict get $pad_figures disabled] / 1e-15}] \
        [expr {100.0 * ([dict get $pad_figures disabled] - $written) / $written}]]
    if {[dict get $pad_figures extracted] ne ""} {
        lappend lines [format "%-44s %9.3f  %+.2f%%" "extracted capacitors on $pad_pin (no junctions)" \
            [expr {[dict get $pad_figures extracted] / 1e-15}] \
            [expr {100.0 * ([dict get $pad_figures extracted] - $written) / $written}]]
    }
    lappend lines ""
    lappend lines "## OUT to PAD (ns; load is the total net load in pF)"
    lappend lines [format "%-6s %-6s %9s %9s %9s %9s" slew load cell_rise rise_tr cell_fall fall_tr]
    foreach point [lsort -real -index 3 [lsort -real -index 1 $points]] {
        lappend lines [format "%-6s %-6.4g %9.4f %9.4f %9.4f %9.4f" [dict get $point slew] \
            [expr {[dict get $point total] / 1e-12}] [expr {[dict get $point rise delay] / 1e-9}] \
            [expr {[dict get $point rise transition] / 1e-9}] \
            [expr {[dict get $point fall delay] / 1e-9}] \
            [expr {[dict get $point fall transition] / 1e-9}]]
    }
    set stem [expr {$variant eq "extraction" ? "liberty" : "liberty_$variant"}]
    set path [write_report $name ${stem}_[dict get $corner name].txt $lines]
    log "wrote $path"
}

# The main job on a pad: its prepared netlist, corner table, the CI
# sample's Liberty view and the IBIS file, written after the transient
# playback of its min column. The I-V, waveform and C_comp
# decks are queued before the Liberty runs, so the two workers share them.
proc kopje::flow::views {pad} {
    corners $pad
    netlist $pad
    iv_submit $pad strong_fast 1v8
    vt_submit $pad strong_fast 1v8
    liberty $pad ss_ss_100C_1v60_1v65 strong_fast ci
    ibis $pad
    playback_gate $pad strong_fast 1v8 $kopje::flow::playback_columns
}

# what a check of a built view needs: its corner, header, files and ports
proc kopje::flow::check_setup {pad corner_name} {
    set name [dict get $pad name]
    set stem [dict get $pad liberty]
    set setting [liberty_corner $pad $corner_name]
    set corner [dict get $setting corner]
    set netlist [build netlist $name.spice]
    set liberty [build views $name liberty ${stem}_$corner_name.lib]
    foreach file [list $netlist $liberty] {
        if {![file readable $file]} {
            error "$file not found; run kopje views $name first"
        }
    }
    pool_start
    return [dict create name $name pad_pin [dict get $pad pad] corner $corner \
        header [dict get $setting header] kit_file [dict get $setting kit_file] \
        netlist $netlist liberty $liberty ports [ports $pad $netlist]]
}

# a short report under build/reports, also printed
proc kopje::flow::write_report {name file lines} {
    return [kopje::netlist::write_atomic [build reports $name $file] "[join $lines \n]\n"]
}

# OpenSTA lookups against ngspice at board loads. OpenSTA adds PAD's
# written capacitance to the board load, so ngspice gets the board load
# alone outside the pad; a table built on any other load convention misses
# here. The points come from the written tables (kopje::lookup::points):
# the lightest grid point, a load between points in every interval where a
# slope bends by more than a factor of two, and one point between input
# transitions.
variable kopje::flow::lookup_percent 5.0
variable kopje::flow::lookup_picoseconds 2.0

proc kopje::flow::lookup_check {pad corner_name model} {
    variable lookup_percent
    variable lookup_picoseconds
    variable settle
    variable window_base
    variable window_per_farad
    package require kopje::sta
    package require kopje::lookup

    set setup [check_setup $pad $corner_name]
    dict with setup {}
    set unit [dict get $header scale capacitance]
    set time [dict get $header scale time]

    # The characterised view holds every arc measured, the written one only
    # those that pass the kit comparison, with the same tables.
    set liberty [characterised_path $pad "[dict get $pad liberty]_$corner_name"]
    set tables [kopje::liberty::read_tables $liberty [dict get $pad subckt] $pad_pin OUT]
    set written [dict get $tables capacitance]
    set lookup_points [kopje::lookup::points [dict get $tables index_1] [dict get $tables index_2] \
        [dict remove $tables index_1 index_2 capacitance]]

    # OpenSTA first, then one deck a point
    set jobs {}
    set index 0
    foreach point $lookup_points {
        lassign $point slew total reason
        set board [format %.6g [expr {$total - $written}]]
        set sta [kopje::sta::dcalc $liberty [dict get $pad subckt] OUT $pad_pin \
            $slew $board [build sta $name lookup_${corner_name}_[incr index]]]
        set looked_up [dict get $sta rise load]
        if {abs($looked_up - $total) > 1e-4 * $total} {
            error "OpenSTA looked the table up at $looked_up pF for a board load of $board pF,\
                not at $total pF with the pad's written $written pF"
        }
        set grid [out_pad_grid $pad [list $slew]]
        set window [expr {$window_base + $window_per_farad * $total * $unit}]
        lassign [kopje::arcs::arc_deck $pad $corner $netlist $ports $model [list OUT $pad_pin] \
            $header $grid [expr {$total * $unit}] [expr {$written * $unit}] $window] deck plan swings
        set id [kopje::pool::submit $deck -temp [dict get $corner temp] \
            -label "$name lookup check $corner_name board $board slew $slew"]
        lappend jobs [dict create id $id plan $plan swings $swings sta $sta slew $slew \
            board $board total $total reason $reason deck $deck]
    }
    kopje::pool::wait

    # as for the tables: once a deck needs the shunt, every deck has it
    set failed_first_step 0
    foreach job $jobs {
        set result [kopje::pool::result [dict get $job id]]
        if {[dict get $result status] ne "ok" && [string match "*initial timepoint*" [read_log $result]]} {
            set failed_first_step 1
        }
    }
    if {$failed_first_step} {
        log "$name lookup check $corner_name: a deck's transient failed its first step; running\
            every deck again with rshunt = $kopje::flow::rescue_rshunt ohm"
        set shunted_jobs {}
        foreach job $jobs {
            set id [kopje::pool::submit [shunted [dict get $job deck]] -temp [dict get $corner temp] \
                -label "$name lookup check $corner_name board [dict get $job board] slew\
                [dict get $job slew], shunted"]
            lappend shunted_jobs [dict replace $job id $id]
        }
        set jobs $shunted_jobs
        kopje::pool::wait
    }

    set figures {}
    foreach job $jobs {
        set result [ok_result [dict get $job id]]
        set point [lindex [kopje::arcs::arc_points $result [dict get $job plan] \
            [dict get $job swings] $header [list OUT $pad_pin] $settle] 0]
        set where "board [dict get $job board] slew [dict get $job slew]"
        foreach edge {rise fall} {
            foreach {figure spice_name} {delay delay slew transition} {
                lappend figures [list "$figure $edge, $where" \
                    [expr {[dict get $job sta $edge $figure] * $time}] \
                    [dict get $point $edge $spice_name]]
            }
        }
    }
    set comparison [kopje::arcs::compare $figures $lookup_percent $lookup_picoseconds]

    set misses 0
    set lines {}
    lappend lines [format "%-36s %11s %11s %8s" "$corner_name" OpenSTA ngspice error]
    foreach row [dict get $comparison rows] {
        if {[dict get $row verdict] eq "miss"} {
            incr misses
        }
        lappend lines [format "%-36s %8.4f ns %8.4f ns %+7.2f%% %s" [dict get $row name] \
            [expr {[dict get $row table] / 1e-9}] [expr {[dict get $row simulated] / 1e-9}] \
            [expr {100.0 * [dict get $row error] / [dict get $row simulated]}] [dict get $row verdict]]
    }
    set worst [dict get $comparison worst]
    lappend lines [format "worst: %s, %.2f%% against a bound of %.2f%%" [dict get $worst name] \
        [expr {100.0 * abs([dict get $worst error]) / [dict get $worst simulated]}] \
        [expr {100.0 * [dict get $worst allowed] / [dict get $worst simulated]}]]
    foreach job $jobs {
        lappend lines "board [dict get $job board] pF, slew [dict get $job slew] ns: OpenSTA looked up\
            [dict get $job total] pF ([dict get $job reason])"
    }
    write_report $name lookup_$corner_name.txt $lines
    puts [join $lines \n]
    if {$misses} {
        error "lookup check: $misses of [llength $figures] figures miss the bound of\
            $lookup_percent% or $lookup_picoseconds ps"
    }
    return [join $lines \n]
}

# Three-state check of the pad pin: enabled it follows OUT against a pull
# to the other rail, disabled it follows the pull to either rail. The pull
# is 10 kohm, whose time constant on the pad (about 6 ns) fits many times
# into a step, and which the enabled driver overrides.
variable kopje::flow::threestate_states {
    {0 1 1} {1 1 0} {1 0 0} {1 0 1} {0 0 0} {0 0 1}
}
variable kopje::flow::threestate_step 80e-9
variable kopje::flow::threestate_pull 10e3
variable kopje::flow::threestate_limit 0.10

# The steps that charge the disabled pad from 0 V through the pull give
# its capacitance by a second method, held to the written PAD capacitance
# within 10%, which a factor of 2 or a missing pad cannot pass.
variable kopje::flow::threestate_rc_steps {4 6}
variable kopje::flow::threestate_rc_limit 0.10

proc kopje::flow::threestate_check {pad corner_name model} {
    variable threestate_states
    variable threestate_step
    variable threestate_pull
    variable threestate_limit
    variable threestate_rc_steps
    variable threestate_rc_limit
    variable fixed_ports
    package require kopje::sta

    set setup [check_setup $pad $corner_name]
    dict with setup {}
    lassign [kopje::arcs::threestate_deck $pad $corner $netlist $ports $model OUT OE_N $pad_pin \
        $fixed_ports $threestate_states $threestate_step $threestate_pull] deck plan
    set result [run_rescued $deck [dict get $corner temp] "$name three-state check $corner_name"]
    set data [kopje::spiceout::read_table [dict get $result tables threestate]]
    set rows [kopje::arcs::threestate_judge [kopje::spiceout::column $data time] \
        [kopje::spiceout::column $data "v([kopje::deck::node $pad_pin])"] $plan $threestate_limit]

    set misses 0
    set lines [list [format "%-4s %-5s %-8s %-5s %8s %-8s %s" step OUT enabled pull volts expected verdict]]
    foreach row $rows {
        if {[dict get $row verdict] eq "miss"} {
            incr misses
        }
        lappend lines [format "%-4d %-5d %-8d %-5d %8.4f %-8s %s" [dict get $row step] \
            [dict get $row data] [dict get $row enabled] [dict get $row pull] \
            [dict get $row volts] [dict get $row expected] [dict get $row verdict]]
    }
    lappend lines "pull [format %.4g $threestate_pull] ohm, step [format %.4g [expr {$threestate_step / 1e-9}]] ns,\
        limit [expr {100 * $threestate_limit}]% of VDDIO"

    # the disabled pad's capacitance from its charging time
    set written [expr {[kopje::sta::pin_capacitance $liberty [dict get $pad subckt] $pad_pin \
        [build sta $name threestate_$corner_name]] * [dict get $header scale capacitance]}]
    set times [kopje::spiceout::column $data time]
    set volts [kopje::spiceout::column $data "v([kopje::deck::node $pad_pin])"]
    foreach step $threestate_rc_steps {
        lassign [lindex $threestate_states [expr {$step - 1}]] level on pull
        lassign [lindex $threestate_states [expr {$step - 2}]] - before_on before_pull
        if {$on || $before_on || !$pull || $before_pull} {
            error "three-state check: step $step does not charge a disabled pad from 0 V"
        }
        set start [expr {($step - 1) * $threestate_step}]
        set measured [kopje::arcs::rc_capacitance $times $volts $start 100e-12 \
            $threestate_pull 0 [dict get $plan io]]
        lassign [kopje::arcs::relative_verdict $measured $written $threestate_rc_limit] error verdict
        if {$verdict eq "miss"} {
            incr misses
        }
        lappend lines [format "step %d: the disabled pad charges as %.1f fF, Liberty writes %.1f fF, %+.2f%% %s" \
            $step [expr {$measured / 1e-15}] [expr {$written / 1e-15}] [expr {100 * $error}] $verdict]
    }
    write_report $name threestate_$corner_name.txt $lines
    puts [join $lines \n]
    if {$misses} {
        error "three-state check: $misses figures miss"
    }
    return [join $lines \n]
}

# Reduction comparison. The reduced extraction is kept only where its
# delays and slews stay within reduction_limit of the full extraction's at
# a light and a heavy board load, on both edges, and its runs cost no more
# than the schematic's. KLU is kept where it agrees with Sparse 1.3 within
# solver_limit. Every netlist runs the same deck, one transient with a
# rising and a falling edge, with the load outside the pad.
namespace eval kopje::flow {
    variable reduction_corner ss_ss_100C_1v60_1v65
    variable reduction_model strong_fast
    variable reduction_slew 0.5
    variable reduction_loads {0.01 15}
    variable reduction_limit 0.02
    variable solver_limit 0.001
    variable cost_ratio_each 1.2
    variable cost_ratio_total 1.0
    variable capacitance_limit 0.02
}

proc kopje::flow::reduction {pad {bench 0}} {
    variable reduction_corner
    variable reduction_model
    variable reduction_slew
    variable reduction_loads
    variable reduction_limit
    variable solver_limit
    variable cost_ratio_each
    variable cost_ratio_total
    variable capacitance_limit

    set name [dict get $pad name]
    set corner_name $reduction_corner
    set corner [kopje::corners::find [kopje::corners::shipped [dict get $pad liberty]] $corner_name]
    set header [kopje::corners::header [kopje::kit::path io_lib [dict get $corner file]]]
    netlist $pad
    pool_start
    set unit [dict get $header scale capacitance]
    set pad_pin [dict get $pad pad]
    set arc [list OUT $pad_pin]
    set grid [out_pad_grid $pad [list $reduction_slew]]

    # variant -> netlist file and solver. As a signoff bench the reduced
    # netlist is the one signoff hands over.
    set reduced [build netlist $name.spice]
    if {$bench} {
        set reduced [signoff_netlist]
    }
    set variants [dict create \
        full      [list [build netlist ${name}_full.spice] klu] \
        reduced   [list $reduced klu] \
        schematic [list [build netlist ${name}_schematic.spice] klu] \
        sparse    [list $reduced sparse]]
    set requests {}
    dict for {variant setting} $variants {
        lassign $setting netlist solver
        set context [dict create pad $pad corner $corner netlist $netlist \
            ports [ports $pad $netlist] model $reduction_model arc $arc header $header grid $grid \
            pin_capacitance 0 solver $solver label "$name reduction $variant $corner_name"]
        foreach board $reduction_loads {
            lappend requests [dict create tag [list $variant $board] context $context total $board]
        }
    }

    set capacitance_jobs [submit_pad_capacitances $pad $corner $reduction_model $reduced]
    set measured [measure_many $requests]
    set capacitance [pad_capacitances $pad $capacitance_jobs]

    # figures and costs
    set figures [dict create]
    set cost [dict create]
    dict for {tag entry} $measured {
        lassign $tag variant board
        set point [lindex [dict get $entry points] 0]
        foreach edge {rise fall} {
            foreach figure {delay transition} {
                dict set figures $variant $board $edge $figure [dict get $point $edge $figure]
            }
        }
        set result [lindex [dict get $entry runs] end 1]
        dict set cost $variant $board [run_seconds $result]
        solver_used $result [lindex [dict get $variants $variant] 1]
    }

    set misses {}
    set lines {}
    lappend lines "# $name reduction comparison, $corner_name, model $reduction_model, OUT slew $reduction_slew ns"
    lappend lines "# generated by kopje-io (bin/kopje reduction $name); loads are outside the pad"
    lappend lines ""
    lappend lines [format "%-10s %-8s %-6s %-10s %10s %10s %10s %9s" variant "load pF" edge figure \
        "ns" "against" "error" verdict]
    foreach variant {full reduced schematic sparse} {
        foreach board $reduction_loads {
            foreach edge {rise fall} {
                foreach figure {delay transition} {
                    set value [dict get $figures $variant $board $edge $figure]
                    set against [expr {$variant eq "sparse" ? "reduced" : "full"}]
                    set reference [dict get $figures $against $board $edge $figure]
                    set error [expr {($value - $reference) / $reference}]
                    set verdict ""
                    if {$variant eq "reduced"} {
                        set verdict [expr {abs($error) <= $reduction_limit ? "pass" : "miss"}]
                    } elseif {$variant eq "sparse"} {
                        set verdict [expr {abs($error) <= $solver_limit ? "pass" : "miss"}]
                    }
                    if {$verdict eq "miss"} {
                        lappend misses "$variant $board pF $edge $figure [format %+.3f%% [expr {100 * $error}]]"
                    }
                    lappend lines [format "%-10s %-8s %-6s %-10s %10.4f %10.4f %+9.3f%% %s" $variant $board \
                        $edge $figure [expr {$value / 1e-9}] [expr {$reference / 1e-9}] \
                        [expr {100 * $error}] $verdict]
                }
            }
        }
    }
    lappend lines "(the sparse rows compare Sparse 1.3 with KLU on the reduced netlist, bound\
        [expr {100 * $solver_limit}]%; the other rows compare with the full extraction, and the\
        reduced ones are held to [expr {100 * $reduction_limit}]%)"

    lappend lines ""
    lappend lines [format "%-10s %s" variant [join [lmap board $reduction_loads {format "%10s" "${board} pF s"}]]]
    set totals [dict create]
    foreach variant {full reduced schematic sparse} {
        set row {}
        set total 0.0
        foreach board $reduction_loads {
            set seconds [dict get $cost $variant $board]
            lappend row [format %10.1f $seconds]
            set total [expr {$total + $seconds}]
        }
        dict set totals $variant $total
        lappend lines [format "%-10s %s %10.1f total" $variant [join $row] $total]
    }
    foreach board $reduction_loads {
        set ratio [expr {[dict get $cost reduced $board] / [dict get $cost schematic $board]}]
        set verdict [expr {$ratio <= $cost_ratio_each ? "pass" : "miss"}]
        if {$verdict eq "miss"} {
            lappend misses "cost at $board pF [format %.2f $ratio] of the schematic's"
        }
        lappend lines [format "cost of the reduced netlist at %s pF: %.2f of the schematic's (bound %.2f) %s" \
            $board $ratio $cost_ratio_each $verdict]
    }
    set ratio [expr {[dict get $totals reduced] / [dict get $totals schematic]}]
    set verdict [expr {$ratio <= $cost_ratio_total ? "pass" : "miss"}]
    if {$verdict eq "miss"} {
        lappend misses "total cost [format %.2f $ratio] of the schematic's"
    }
    lappend lines [format "cost of the reduced netlist over both loads: %.2f of the schematic's (bound %.2f) %s" \
        $ratio $cost_ratio_total $verdict]
    lappend lines [format "full extraction over both loads: %.2f of the schematic's" \
        [expr {[dict get $totals full] / [dict get $totals schematic]}]]

    set full_capacitance [dict get $capacitance full]
    set error [expr {([dict get $capacitance reduced] - $full_capacitance) / $full_capacitance}]
    set verdict [expr {abs($error) <= $capacitance_limit ? "pass" : "miss"}]
    if {$verdict eq "miss"} {
        lappend misses "PAD capacitance [format %+.2f%% [expr {100 * $error}]]"
    }
    lappend lines ""
    lappend lines [format "%s capacitance, driver off: full %.2f fF, reduced %.2f fF, %+.2f%% (bound %.0f%%) %s" \
        $pad_pin [expr {$full_capacitance / 1e-15}] [expr {[dict get $capacitance reduced] / 1e-15}] \
        [expr {100 * $error}] [expr {100 * $capacitance_limit}] $verdict]
    lappend lines "(run times are ngspice's wall time of each deck, netlist loading included, as the pool\
        recorded them when the deck ran; a cached deck keeps the time of the run that made it)"

    write_report $name reduction_$corner_name.txt $lines
    puts [join $lines \n]

    # As a signoff bench it prints its figures and leaves the bounds to
    # the spec rows of signoff/release.toml.
    if {$bench} {
        set worst_reduced 0.0
        set worst_solver 0.0
        foreach board $reduction_loads {
            foreach edge {rise fall} {
                foreach figure {delay transition} {
                    set full [dict get $figures full $board $edge $figure]
                    set reduced [dict get $figures reduced $board $edge $figure]
                    set sparse [dict get $figures sparse $board $edge $figure]
                    set worst_reduced [expr {max($worst_reduced, abs($reduced - $full) / $full)}]
                    set worst_solver [expr {max($worst_solver, abs($sparse - $reduced) / $reduced)}]
                }
            }
        }
        puts [format "reduction_error_pct = %.4f" [expr {100 * $worst_reduced}]]
        puts [format "solver_error_pct = %.4f" [expr {100 * $worst_solver}]]
        foreach board $reduction_loads tag {light heavy} {
            puts [format "cost_ratio_%s = %.4f" $tag \
                [expr {[dict get $cost reduced $board] / [dict get $cost schematic $board]}]]
        }
        puts [format "cost_ratio_total = %.4f" [expr {[dict get $totals reduced] / [dict get $totals schematic]}]]
        puts [format "pad_capacitance_error_pct = %.4f" [expr {100 * abs($error)}]]
        return [join $lines \n]
    }
    if {[llength $misses]} {
        error "reduction comparison: [llength $misses] misses: [join $misses {; }]"
    }
    return [join $lines \n]
}

# ngspice's wall time of a run, from the cache entry that holds it
proc kopje::flow::run_seconds {result} {
    set path [file join [dict get $result entry] result.tcl]
    set channel [open $path r]
    set stored [read $channel]
    close $channel
    if {[catch {dict get $stored seconds} seconds] || ![string is double -strict $seconds] || $seconds <= 0} {
        error "$path records no run time"
    }
    return $seconds
}

# A comparison of solvers means nothing unless each run used the one asked
# for, so the log must name it.
proc kopje::flow::solver_used {result solver} {
    set names {klu KLU sparse "SPARSE 1.3"}
    set channel [open [dict get $result log] r]
    set text [read $channel]
    close $channel
    if {[string first "Using [dict get $names $solver] as Direct Linear Solver" $text] < 0} {
        error "the log [dict get $result log] does not show the $solver solver in use"
    }
}

# PAD capacitance with the driver off on the full and the reduced
# extraction: a second simulation of a reduced figure. Capacitors to held
# nets are a fifth of PAD's extracted capacitance and the kept couplings a
# twentieth, so dropping either class moves the figure far past the
# bound; the split small couplings (about 1%) are held by the reduction's
# own test of each net's total instead.
# The deck is the Liberty run's own, so on the reduced netlist it is the
# written figure, taken from the cache.
proc kopje::flow::submit_pad_capacitances {pad corner model reduced} {
    set name [dict get $pad name]
    set pad_pin [dict get $pad pad]
    lassign [capacitance_rest $pad $model] - rest
    set jobs [dict create]
    foreach {variant netlist} [list full [build netlist ${name}_full.spice] reduced $reduced] {
        lassign [kopje::arcs::pin_capacitance_deck $pad $corner $netlist [ports $pad $netlist] \
            "" [list $pad_pin] $rest 10e-9] deck plan
        dict set jobs $variant [list [kopje::pool::submit $deck -temp [dict get $corner temp] \
            -label "$name $variant extraction pin capacitance $pad_pin [dict get $corner name]"] $plan]
    }
    return $jobs
}

proc kopje::flow::pad_capacitances {pad jobs} {
    set capacitance [dict create]
    dict for {variant job} $jobs {
        lassign $job id plan
        kopje::pool::wait $id
        dict set capacitance $variant \
            [dict get [kopje::arcs::pin_capacitances [ok_result $id] $plan] [dict get $pad pad]]
    }
    return $capacitance
}

# The CI side of the reduction: PAD's capacitance on the reduced netlist
# against a second simulation on the full extraction.
proc kopje::flow::extraction_check {pad corner_name model} {
    variable capacitance_limit
    set setup [check_setup $pad $corner_name]
    dict with setup {}
    foreach path [list [build netlist ${name}_full.spice]] {
        if {![file readable $path]} {
            error "$path not found; run kopje views $name first"
        }
    }
    set capacitance [pad_capacitances $pad [submit_pad_capacitances $pad $corner $model $netlist]]
    set full [dict get $capacitance full]
    set reduced [dict get $capacitance reduced]
    lassign [kopje::arcs::relative_verdict $reduced $full $capacitance_limit] error verdict
    set lines [list [format "%s capacitance, driver off, %s: full extraction %.2f fF, reduced %.2f fF,\
        %+.2f%% (bound %.0f%%) %s" $pad_pin $corner_name [expr {$full / 1e-15}] [expr {$reduced / 1e-15}] \
        [expr {100 * $error}] [expr {100 * $capacitance_limit}] $verdict]]
    write_report $name extraction_$corner_name.txt $lines
    puts [join $lines \n]
    if {$verdict ne "pass"} {
        error "extraction check: the reduced netlist's $pad_pin capacitance misses the full extraction's"
    }
    return [join $lines \n]
}

# the file that signoff names in an environment variable, and its text
proc kopje::flow::signoff_file {variable} {
    global env
    if {![info exists env($variable)] || $env($variable) eq ""} {
        error "$variable is not set; --bench runs only under signoff"
    }
    set path $env($variable)
    if {![file readable $path]} {
        error "$variable names $path, which cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [list $path $text]
}

# The netlist that signoff hands a bench command: a file that includes
# the configured netlist once.
proc kopje::flow::signoff_netlist {} {
    lassign [signoff_file SIGNOFF_NETLIST] path text
    set included {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> file]} {
            lappend included $file
        } elseif {[regexp {^\s*[^*\s]} $line]} {
            error "$path holds a line other than comments and one .include: $line"
        }
    }
    if {[llength $included] != 1} {
        error "$path includes [llength $included] netlists, not one"
    }
    set netlist [file normalize [file join [file dirname $path] [lindex $included 0]]]
    if {![file readable $netlist]} {
        error "$path includes $netlist, which cannot be read"
    }
    return $netlist
}

source [file join [file dirname [info script]] flow_iv.tcl]
source [file join [file dirname [info script]] flow_kitref.tcl]
source [file join [file dirname [info script]] flow_vt.tcl]
source [file join [file dirname [info script]] flow_playback.tcl]
