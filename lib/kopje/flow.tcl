# Stages of a run, from pad description to written views
package require Tcl 8.6
package require kopje::pad
package require kopje::kit
package require kopje::netlist
package require kopje::corners
package require kopje::deck
package require kopje::pool
package require kopje::spiceout
package require kopje::arcs
package require kopje::liberty
package provide kopje::flow 0.1

namespace eval kopje::flow {
    variable project [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Liberty grids. The CI sample stops at 20 pF because signoff's arcs
    # rerun settles each vector for several delays at the heaviest load.
    # index_2 is the total net load, the pad's own capacitance included.
    variable grids {
        ci {index_1 {0.1 0.5 1.5} index_2 {1 5 20}}
    }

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
    variable refine_count 8
}

proc kopje::flow::build {args} {
    variable project
    return [file join $project build {*}$args]
}

proc kopje::flow::log {text} {
    puts "kopje: $text"
    flush stdout
}

# netlist preparation
proc kopje::flow::netlist {pad} {
    set path [build netlist [dict get $pad name].spice]
    set summary [kopje::netlist::prepare [kopje::kit::path io_spice] [dict get $pad subckt] $path]
    log "prepared $path: [dict get $summary subckts] subcircuits, substitution rules applied:\
        [dict size [dict get $summary substitutions]]"
    return $path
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
proc kopje::flow::liberty {pad corner_name model grid_name} {
    variable grids
    variable fixed_ports
    variable refine_limit
    variable refine_count

    if {![dict exists $grids $grid_name]} {
        error "unknown grid $grid_name (known: [dict keys $grids])"
    }
    set grid [dict get $grids $grid_name]
    if {![dict exists [dict get $pad models] $model]} {
        error "pad [dict get $pad name] has no model $model"
    }
    set name [dict get $pad name]
    set stem [dict get $pad liberty]
    set corner [kopje::corners::find [kopje::corners::shipped $stem] $corner_name]
    if {![dict get $corner simulated]} {
        error "corner $corner_name is not simulated: [dict get $corner reason]"
    }
    set header [kopje::corners::header [kopje::kit::path io_lib [dict get $corner file]]]
    set netlist [netlist $pad]
    set ports [ports $pad $netlist]
    kopje::pool::init -root [build]
    set levels [kopje::pad::mode_levels $pad $model]
    set pad_pin [dict get $pad pad]

    # pin capacitance, every listed input and the pad with its driver off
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
    dict set rest $pad_pin [dict create level 0 swing [rail_node $pad $pad_pin]]
    set rest [dict merge $rest $fixed_ports]
    set capacitance_jobs {}
    foreach pins [list [list $pad_pin] $inputs] {
        lassign [kopje::arcs::pin_capacitance_deck $pad $corner $netlist $ports "" \
            $pins $rest 10e-9] deck plan
        set id [kopje::pool::submit $deck -temp [dict get $corner temp] \
            -label "$name pin capacitance [join $pins ,] $corner_name"]
        lappend capacitance_jobs $id $plan
    }

    # The delay decks need only the pad's capacitance, so they start while
    # the input pins are still being measured.
    lassign $capacitance_jobs pad_job pad_plan
    kopje::pool::wait $pad_job
    set farads [kopje::arcs::pin_capacitances [ok_result $pad_job] $pad_plan]
    set runs [list [list "pin capacitance $pad_pin" [kopje::pool::result $pad_job]]]
    set unit [dict get $header scale capacitance]
    log "pin capacitance $pad_pin [format %.4f [expr {[dict get $farads $pad_pin] / 1e-15}]] fF"

    # OUT to PAD tables, one deck a load point
    set arc [list OUT $pad_pin]
    set arc_grid [out_pad_grid $pad [dict get $grid index_1]]
    set pad_capacitance [expr {[dict get $farads $pad_pin] / $unit}]
    set context [dict create pad $pad corner $corner netlist $netlist ports $ports model $model \
        arc $arc header $header grid $arc_grid pin_capacitance [dict get $farads $pad_pin] \
        label "$name OUT->$pad_pin $corner_name"]
    lassign [measure_loads $context [dict get $grid index_2]] points new_runs
    lappend runs {*}$new_runs

    # Refine the load axis: a load midpoint whose simulated figures depart
    # from the straight-line lookup at any slew by more than the refinement
    # limit joins the grid. The count of added points is limited.
    set loads [lsort -real [dict get $grid index_2]]
    set checked {}
    set added 0
    while 1 {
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

    lassign $capacitance_jobs - - input_job input_plan
    kopje::pool::wait $input_job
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
    lassign [kopje::liberty::when [concat {OE_N 0} $levels]] when sdf_cond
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
        generator "generated by kopje-io (bin/kopje liberty $name $corner_name $model), from ngspice runs; do not edit" \
        templates [dict create $template [dict create variable_1 input_net_transition \
            variable_2 total_output_net_capacitance index_1 [dict get $grid index_1] \
            index_2 [dict get $grid index_2]]] \
        buses $buses \
        cell [dict create name [dict get $pad subckt] \
            area [kopje::kit::lef_area [kopje::kit::path io_lef] [dict get $pad subckt]] \
            pg_pins $pg_pins pins $pins]]
    set path [build views $name liberty $library_name.lib]
    kopje::liberty::write $path $view
    log "wrote $path"
    report $pad $corner $model $farads $points $runs $grid
    return $path
}

# Delay points of one arc at each listed total load, one deck a load, with
# the window doubled a counted number of times where the pad had not
# settled.
proc kopje::flow::measure_loads {context loads} {
    variable window_base
    variable window_per_farad
    variable window_doublings
    variable settle
    dict with context {}
    set unit [dict get $header scale capacitance]
    set pending [dict create]
    foreach total $loads {
        dict set pending $total 0
    }
    set points {}
    set runs {}
    while {[dict size $pending]} {
        set jobs {}
        set ids {}
        dict for {total doublings} $pending {
            set window [expr {($window_base + $window_per_farad * $total * $unit) * 2 ** $doublings}]
            lassign [kopje::arcs::arc_deck $pad $corner $netlist $ports $model $arc $header \
                $grid [expr {$total * $unit}] $pin_capacitance $window] deck plan swings
            set id [kopje::pool::submit $deck -temp [dict get $corner temp] -label "$label load $total"]
            lappend jobs $id $total $plan $swings $doublings
            lappend ids $id
        }
        kopje::pool::wait {*}$ids
        set pending [dict create]
        foreach {id total plan swings doublings} $jobs {
            set result [ok_result $id]
            lappend runs [list "[join $arc ->] load $total" $result]
            if {[catch {kopje::arcs::arc_points $result $plan $swings $header $arc $settle} measured]} {
                if {[string match "*not settled*" $measured] && $doublings < $window_doublings} {
                    log "load $total: $measured; doubling the window"
                    dict set pending $total [expr {$doublings + 1}]
                    continue
                }
                error "[join $arc ->] at load $total: $measured"
            }
            lappend points {*}$measured
        }
    }
    return [list $points $runs]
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
proc kopje::flow::report {pad corner model farads points runs grid} {
    set name [dict get $pad name]
    set lines {}
    lappend lines "# $name Liberty characterisation, [dict get $corner name], model $model"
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
    set path [write_report $name liberty_[dict get $corner name].txt $lines]
    log "wrote $path"
}

# The main job on a pad: its prepared netlist, corner table and the CI
# sample's Liberty view.
proc kopje::flow::views {pad} {
    corners $pad
    liberty $pad ss_ss_100C_1v60_1v65 strong_fast ci
}

# what a check of a built view needs: its corner, header, files and ports
proc kopje::flow::check_setup {pad corner_name} {
    set name [dict get $pad name]
    set stem [dict get $pad liberty]
    set corner [kopje::corners::find [kopje::corners::shipped $stem] $corner_name]
    set netlist [build netlist $name.spice]
    set liberty [build views $name liberty ${stem}_$corner_name.lib]
    foreach file [list $netlist $liberty] {
        if {![file readable $file]} {
            error "$file not found; run kopje views $name first"
        }
    }
    kopje::pool::init -root [build]
    return [dict create name $name pad_pin [dict get $pad pad] corner $corner \
        header [kopje::corners::header [kopje::kit::path io_lib [dict get $corner file]]] \
        netlist $netlist liberty $liberty ports [ports $pad $netlist]]
}

# a short report under build/reports, also printed
proc kopje::flow::write_report {name file lines} {
    set path [build reports $name $file]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# OpenSTA lookups against ngspice at board loads and slews off the grid.
# OpenSTA adds PAD's written capacitance to the board load, so ngspice gets
# the board load alone outside the pad; a table built on any other load
# convention misses here. The first point is signoff's lightest arcs point
# read as a board load, the second lies between grid points.
variable kopje::flow::lookup_points {{0.5 1} {0.3 2}}
variable kopje::flow::lookup_percent 5.0
variable kopje::flow::lookup_picoseconds 2.0

proc kopje::flow::lookup_check {pad corner_name model} {
    variable lookup_points
    variable lookup_percent
    variable lookup_picoseconds
    variable settle
    variable window_base
    variable window_per_farad
    package require kopje::sta

    set setup [check_setup $pad $corner_name]
    dict with setup {}
    set unit [dict get $header scale capacitance]
    set time [dict get $header scale time]

    # OpenSTA first, then one deck a point
    set jobs {}
    set index 0
    foreach point $lookup_points {
        lassign $point slew board
        set sta [kopje::sta::dcalc $liberty [dict get $pad subckt] OUT $pad_pin \
            $slew $board [build sta $name lookup[incr index]]]
        set total [dict get $sta rise load]
        set written [expr {($total - $board) * $unit}]
        set grid [out_pad_grid $pad [list $slew]]
        set window [expr {$window_base + $window_per_farad * $total * $unit}]
        lassign [kopje::arcs::arc_deck $pad $corner $netlist $ports $model [list OUT $pad_pin] \
            $header $grid [expr {$total * $unit}] $written $window] deck plan swings
        set id [kopje::pool::submit $deck -temp [dict get $corner temp] \
            -label "$name lookup check $corner_name board $board slew $slew"]
        lappend jobs [dict create id $id plan $plan swings $swings sta $sta slew $slew \
            board $board total $total]
    }
    kopje::pool::wait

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
    lappend lines [format "%-30s %11s %11s %8s" "$corner_name" OpenSTA ngspice error]
    foreach row [dict get $comparison rows] {
        if {[dict get $row verdict] eq "miss"} {
            incr misses
        }
        lappend lines [format "%-30s %8.4f ns %8.4f ns %+7.2f%% %s" [dict get $row name] \
            [expr {[dict get $row table] / 1e-9}] [expr {[dict get $row simulated] / 1e-9}] \
            [expr {100.0 * [dict get $row error] / [dict get $row simulated]}] [dict get $row verdict]]
    }
    set worst [dict get $comparison worst]
    lappend lines [format "worst: %s, %.2f%% against a bound of %.2f%%" [dict get $worst name] \
        [expr {100.0 * abs([dict get $worst error]) / [dict get $worst simulated]}] \
        [expr {100.0 * [dict get $worst allowed] / [dict get $worst simulated]}]]
    foreach job $jobs {
        lappend lines "board [dict get $job board] pF: OpenSTA looked up [dict get $job total] pF"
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
    set result [kopje::pool::run $deck -temp [dict get $corner temp] \
        -label "$name three-state check $corner_name"]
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
        [build sta $name threestate]] * [dict get $header scale capacitance]}]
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
