# Transient playback of a family's IBIS model against the transistors
package require kopje::playback
package require kopje::switching

namespace eval kopje::flow {
    # the loads of the playback, none of them seen by the extraction
    variable playback_loads {5p 33p 50,1n,5p}

    # the columns kopje views plays back: the family's min corner, which is
    # the CI sample's; make release plays back typ and max
    variable playback_columns {min}

    # OUT rises at playback_start and falls one window later. Each window
    # covers the span of its edge's waveforms with a tenth to spare, so the
    # model's coefficients finish inside it, and is doubled until the pad
    # has settled.
    variable playback_start 1e-9
    variable playback_windows {rising 100e-9 falling 200e-9}
    variable playback_max_step 50e-12
}

# the windows of both edges, each at least its waveforms' span
proc kopje::flow::playback_plan {rising falling windows} {
    variable playback_start
    variable playback_max_step
    set rise_window [expr {max([dict get $windows rising], 1.1 * [lindex [dict get $rising times] end])}]
    set fall_window [expr {max([dict get $windows falling], 1.1 * [lindex [dict get $falling times] end])}]
    set rise $playback_start
    set fall [deck_time [expr {$rise + $rise_window}]]
    set stop [deck_time [expr {$fall + $fall_window}]]
    return [dict create rise $rise fall $fall stop $stop windows [dict create rising $rise_window \
        falling $fall_window] step [expr {$playback_max_step / 10}] max_step $playback_max_step]
}

# The transistor deck: OUT rises at the plan's rise instant and falls at
# its fall instant, through the same 100 ps ramp as the waveform decks
proc kopje::flow::playback_pad_deck {pad corner netlist ports model load plan} {
    variable vt_input_ramp
    set levels [vt_levels $pad $corner]
    set core [dict get $levels core]
    set nodes [iv_nodes $pad]
    set pin [dict get $nodes [dict get $pad pad]]
    set rise [dict get $plan rise]
    set fall [dict get $plan fall]
    set wave [list 0 0 $rise 0 [expr {$rise + $vt_input_ramp}] $core \
        $fall $core [expr {$fall + $vt_input_ramp}] 0]
    lassign [kopje::playback::load_lines $load $pin] load_text probes

    set values [driver_fields $pad $corner $netlist $ports $model $levels \
        [format "%s %s playback on %s, %s" [dict get $pad name] $model [dict get $load name] \
            [dict get $corner name]]]
    dict set values DATA_WAVE [kopje::arcs::pwl $wave]
    dict set values LOAD $load_text
    dict set values STEP [format %.6g [dict get $plan step]]
    dict set values STOP [format %.6g [dict get $plan stop]]
    dict set values MAX_STEP [format %.6g [dict get $plan max_step]]
    dict set values PROBES [join [lmap node $probes {format "v(%s)" $node}]]
    return [kopje::deck::render [kopje::deck::template playback_pad] $values playback_pad]
}

# One waveform of a result, from the input instant FROM to TO, with t = 0
# at FROM
proc kopje::flow::playback_edge {times values from to} {
    lassign [kopje::playback::stretch $times $values $from $to] span_times span_values
    return [list [lmap time $span_times {expr {$time - $from}}] $span_values]
}

# Transistor runs of every load, each until both edges have settled. An
# edge that has not is run again with its window doubled, at most
# vt_doublings times. Returns load key -> {load plan result}.
proc kopje::flow::playback_runs {pad corner model netlist loads rising falling} {
    variable playback_windows
    variable vt_settle_share
    variable vt_settle_tail
    set name [dict get $pad name]
    set ports [ports $pad $netlist]
    set node [kopje::deck::node [dict get $pad pad]]
    set pending [lmap load $loads {dict create load $load windows $playback_windows doublings 0}]
    set runs [dict create]
    while {[llength $pending]} {
        set jobs {}
        foreach request $pending {
            dict with request {}
            set plan [playback_plan $rising $falling $windows]
            set deck [playback_pad_deck $pad $corner $netlist $ports $model $load $plan]
            lappend jobs [dict merge $request [dict create plan $plan id [submit_once $deck \
                [dict get $corner temp] "$name $model playback on [dict get $load name]\
                    [dict get $corner name]"]]]
        }
        kopje::pool::wait {*}[lmap job $jobs {dict get $job id}]
        set pending {}
        foreach job $jobs {
            dict with job {}
            set result [ok_result $id]
            set data [kopje::spiceout::read_table [dict get $result tables playback]]
            set times [kopje::spiceout::column $data time]
            set values [kopje::spiceout::column $data "v($node)"]
            set again 0
            foreach edge {rising falling} from [list [dict get $plan rise] [dict get $plan fall]] \
                    to [list [dict get $plan fall] [dict get $plan stop]] {
                set settle [kopje::vt::settled $times $values $from $to $vt_settle_share $vt_settle_tail]
                set what "$name $model $edge edge on [dict get $load name] at [dict get $corner name]"
                set verdict [vt_verdict $what $settle [dict get $plan windows $edge] $doublings]
                if {$verdict ne "settled"} {
                    log $verdict
                    dict set windows $edge [expr {2 * [dict get $plan windows $edge]}]
                    set again 1
                }
            }
            if {$again} {
                lappend pending [dict create load $load windows $windows doublings [expr {$doublings + 1}]]
                continue
            }
            dict set runs [dict get $load key] [dict create load $load plan $plan result $result \
                doublings $doublings]
        }
    }
    return $runs
}

# kopje playback: the written file's model at one corner's column against
# the transistors on each load. Prints the report and signoff's figures
# and returns the judged figures; a miss is a figure, which the caller
# judges.
proc kopje::flow::playback_check {pad corner_name model family load_texts {record 0}} {
    global env
    set name [dict get $pad name]
    set loads [lmap text $load_texts {kopje::playback::load_parse $text}]
    set corner [kopje::corners::find [family_corners $pad $family] $corner_name]
    set vddio [dict get $corner supplies VDDIO]

    # The written file where it holds the corner's column, and the file as
    # characterised where the column is left out
    lassign [playback_model $pad $model $family $corner] path found column held
    set model_name [dict get $found name]
    set levels [dict create]
    foreach key {vinl vmeas vinh} level {Vinl Vmeas Vinh} {
        if {![dict exists $found $key]} {
            error "$path: model $model_name gives no $level"
        }
        dict set levels $level [dict get $found $key]
    }

    # switching coefficients of both edges
    set lines [list "# $model_name transient playback at $corner_name ($column column of $path)" ""]
    if {!$held} {
        lappend lines "The written file does not hold this column's waveforms and \[Ramp\], so the file\
            as characterised is played back." ""
    }
    set coefficients [dict create]
    lappend lines "## switching coefficients" ""
    lappend lines [format "%-8s %6s %9s %9s %9s %9s %10s %15s %6s" edge points ku_least ku_most kd_least \
        kd_most condition at_ns held]
    foreach edge {rising falling} {
        set solved [kopje::switching::coefficients $found $column $edge]
        dict set coefficients $edge $solved
        set ku [dict get $solved ku]
        set kd [dict get $solved kd]
        lappend lines [format "%-8s %6d %9.4f %9.4f %9.4f %9.4f %10.3f %15.4f %6d" $edge \
            [llength [dict get $solved times]] [tcl::mathfunc::min {*}$ku] [tcl::mathfunc::max {*}$ku] \
            [tcl::mathfunc::min {*}$kd] [tcl::mathfunc::max {*}$kd] [dict get $solved worst_condition] \
            [expr {[dict get $solved worst_time] / 1e-9}] [dict get $solved held]]
    }
    lappend lines "" "Condition numbers are of the two fixture equations with each column scaled to unit\
        length. Past [format %g $kopje::switching::condition_limit] a point keeps the previous point's\
        coefficients along the direction the two equations cannot separate; held counts those points."

    # transistor runs, then the model on the same plan
    set netlist [netlist_path $pad]
    if {[info exists env(SIGNOFF_NETLIST)]} {
        set netlist [signoff_netlist]
    }
    pool_start
    set runs [playback_runs $pad $corner $model $netlist $loads [dict get $coefficients rising] \
        [dict get $coefficients falling]]
    set fields [kopje::arcs::common_fields $pad $corner $netlist ""]
    set played [dict create]
    dict for {key run} $runs {
        dict set fields TITLE "$model_name playback on [dict get $run load name], $corner_name, $column column"
        set deck [kopje::playback::transient_deck $fields $found $column [dict get $coefficients rising] \
            [dict get $coefficients falling] [dict get $run load] [dict get $run plan]]
        dict set played $key [kopje::pool::submit $deck -temp [dict get $corner temp] \
            -label "$name $model_name model playback on [dict get $run load name] $corner_name"]
    }
    kopje::pool::wait {*}[dict values $played]

    lappend lines "" "## runs" ""
    lappend lines [format "%-28s %10s %10s %9s %-16s %-16s" load rise_ns fall_ns doublings transistor model]
    set node [kopje::deck::node [dict get $pad pad]]
    set rows {}
    dict for {key run} $runs {
        set load [dict get $run load]
        set plan [dict get $run plan]
        set result [dict get $run result]
        set model_result [ok_result [dict get $played $key]]
        lappend lines [format "%-28s %10g %10g %9d %-16s %-16s" [dict get $load name] \
            [expr {[dict get $plan windows rising] / 1e-9}] [expr {[dict get $plan windows falling] / 1e-9}] \
            [dict get $run doublings] [string range [dict get $result key] 0 15] \
            [string range [dict get $model_result key] 0 15]]
        set transistor [kopje::spiceout::read_table [dict get $result tables playback]]
        set modelled [kopje::spiceout::read_table [dict get $model_result tables playback]]
        set probes [list [list pad "v($node)" "v(die)"]]
        if {[dict get $load kind] eq "line"} {
            lappend probes [list far "v(far)" "v(far)"]
        }
        foreach probe $probes {
            lassign $probe where transistor_column model_column
            set times [kopje::spiceout::column $transistor time]
            set values [kopje::spiceout::column $transistor $transistor_column]
            set model_times [kopje::spiceout::column $modelled time]
            set model_values [kopje::spiceout::column $modelled $model_column]
            foreach edge {rising falling} from [list [dict get $plan rise] [dict get $plan fall]] \
                    to [list [dict get $plan fall] [dict get $plan stop]] {
                foreach row [kopje::playback::edge_figures [playback_edge $times $values $from $to] \
                        [playback_edge $model_times $model_values $from $to] $edge $vddio $levels] {
                    lappend rows [dict merge $row [dict create load [dict get $load name] edge $edge node $where]]
                }
            }
        }
    }

    set judged [kopje::playback::judge $rows]
    if {$record && $load_texts eq $kopje::flow::playback_loads} {
        set recorded [playback_record $pad $family $column $corner_name $judged]
        lappend lines "" "recorded in $recorded, which kopje ibis reads to decide the written columns"
    }
    lappend lines "" "## figures (t = 0 at the input instant; Vinl [dict get $levels Vinl] V,\
        Vmeas [dict get $levels Vmeas] V, Vinh [dict get $levels Vinh] V)" ""
    lappend lines {*}[kopje::playback::transient_report $judged $name $corner_name]

    # the gate: misses in a column that the written file holds
    set crossings 0
    set transitions 0
    if {$held} {
        foreach row [dict get $judged misses] {
            if {[dict get $row figure] eq "20-80"} {
                incr transitions
            } else {
                incr crossings
            }
        }
    } else {
        lappend lines "the written file leaves the $column column out, so none of its misses is in a written column"
    }
    lappend lines "playback_crossing_written_misses = $crossings"
    lappend lines "playback_transition_written_misses = $transitions"
    if {[llength $load_texts] && $load_texts ne $kopje::flow::playback_loads} {
        set file playback_${corner_name}_[join [lmap load $loads {dict get $load key}] _].txt
    } else {
        set file playback_$corner_name.txt
    }
    write_report $name $file $lines
    puts [join $lines \n]
    return $judged
}

# The corner a signoff bench runs at, from SIGNOFF_CORNER, or "" where the
# bench has nothing to do there: a corner of another family (the release
# configuration holds the 3v3 family's), or one whose column is not among
# COLUMNS. Each says why.
proc kopje::flow::bench_corner {pad family columns} {
    global env
    if {![info exists env(SIGNOFF_CORNER)]} {
        error "playback: give a corner or set SIGNOFF_CORNER"
    }
    set corner_name $env(SIGNOFF_CORNER)
    foreach column $columns {
        if {$column ni {typ min max}} {
            error "playback: unknown column \"$column\" (the columns are typ, min and max)"
        }
    }
    set corners [family_corners $pad $family]
    if {$corner_name ni [lmap entry $corners {dict get $entry name}]} {
        signoff_netlist
        puts "playback: $corner_name is not a corner of the $family IBIS family, whose file is the one built"
        return ""
    }
    set corner [kopje::corners::find $corners $corner_name]
    set column [lindex [playback_model $pad strong_fast $family $corner] 2]
    if {$column ni $columns} {
        signoff_netlist
        puts "playback: $corner_name is the $column column, which this configuration does not play back"
        return ""
    }
    return $corner_name
}

# The model to play back at a corner: from the written file where it
# holds the corner's column, else from the file as characterised.
# Returns the path, the model, the column and whether it is written.
proc kopje::flow::playback_model {pad model family corner} {
    set model_name [ibis_model_name $pad $model]
    set written [ibis_path $pad $family]
    set characterised [characterised_ibis_path $pad $family]
    foreach path [list $written $characterised] {
        if {![file isfile $path]} continue
        set data [kopje::ibis::read $path]
        foreach entry [dict get $data models] {
            if {[dict get $entry name] ne $model_name} continue
            set column [kopje::ibis::column_for $data $model_name [dict get $corner temp] \
                [dict get $corner supplies VDDIO]]
            set index [dict get {typ 1 min 2 max 3} $column]
            set held 1
            foreach waveform [dict get $entry waveforms] {
                if {[lindex [dict get $waveform rows] 0 $index] eq "NA"} {
                    set held 0
                }
            }
            if {$held || $path eq $characterised} {
                return [list $path $entry $column [expr {$held && $path eq $written}]]
            }
        }
    }
    error "neither $written nor $characterised holds the [dict get $corner name] column of model\
        $model_name; run kopje ibis [dict get $pad name] first"
}

# The family's file as characterised, every column written. The view under
# build/views leaves out the columns whose playback missed.
proc kopje::flow::characterised_ibis_path {pad family} {
    return [build characterised [dict get $pad name] [dict get $pad name]_$family.ibs]
}

# the recorded playback figures of a family, column -> {corner rows}
proc kopje::flow::playback_record_path {pad family} {
    return [build characterised [dict get $pad name] playback_$family.tcl]
}

proc kopje::flow::playback_records {pad family} {
    set path [playback_record_path $pad $family]
    if {![file exists $path]} {
        return [dict create]
    }
    set records [read_text $path "playback record"]
    if {![string is list $records] || [llength $records] % 2} {
        error "$path is not a dict of column and playback figures"
    }
    dict for {column record} $records {
        if {$column ni {typ min max} || ![string is list $record] || [llength $record] % 2
                || ![dict exists $record corner] || ![dict exists $record rows]} {
            error "$path: the $column entry is not a corner and its figures"
        }
    }
    return $records
}

proc kopje::flow::playback_record {pad family column corner_name judged} {
    set records [playback_records $pad $family]
    dict set records $column [dict create corner $corner_name rows [dict get $judged rows]]
    set path [playback_record_path $pad $family]
    file mkdir [file dirname $path]
    kopje::netlist::write_atomic $path "$records\n"
    return $path
}

# The columns the written file leaves out, column -> the line that says
# why, by kopje::playback::written on each recorded playback
proc kopje::flow::playback_left_out {pad family} {
    set name [dict get $pad name]
    set left [dict create]
    dict for {column record} [playback_records $pad $family] {
        try {
            set judged [kopje::playback::judge [dict get $record rows]]
        } on error message {
            error "[playback_record_path $pad $family], $column column: $message"
        }
        if {![kopje::playback::written $judged]} {
            dict set left $column [format "its transient playback at %s misses %d of %d figures" \
                [dict get $record corner] [llength [dict get $judged misses]] [llength [dict get $judged rows]]]
        }
    }
    return $left
}

# The model data as written: in each left-out column the waveforms and
# [Ramp] are NA, and a left-out typ column leaves the model out. Returns
# the models that remain.
proc kopje::flow::leave_out {models left} {
    set kept {}
    foreach model $models {
        if {[dict exists $left typ]} {
            log "[dict get $model name] is left out of the written file: [dict get $left typ]"
            continue
        }
        dict for {column reason} $left {
            set index [dict get {typ 1 min 2 max 3} $column]
            set waveforms {}
            foreach waveform [dict get $model waveforms] {
                dict set waveform rows [lmap row [dict get $waveform rows] {lreplace $row $index $index NA}]
                lappend waveforms $waveform
            }
            dict set model waveforms $waveforms
            foreach key {dv_dt_r dv_dt_f} {
                dict set model ramp $key [lreplace [dict get $model ramp $key] $index-1 $index-1 NA]
            }
            dict lappend model comments "The $column column's waveforms and \[Ramp\] are left out (NA), because" \
                "$reason."
            log "the $column column's waveforms and \[Ramp\] of [dict get $model name] are left out: $reason"
        }
        lappend kept $model
    }
    return $kept
}

# kopje views: the transient playback of the given columns, recorded, and
# the IBIS file written again where the columns it leaves out change
proc kopje::flow::playback_gate {pad model family columns} {
    variable playback_loads
    set before [playback_left_out $pad $family]
    set data [kopje::ibis::read [characterised_ibis_path $pad $family]]
    set model_name [ibis_model_name $pad $model]
    foreach corner [family_corners $pad $family] {
        set column [kopje::ibis::column_for $data $model_name [dict get $corner temp] \
            [dict get $corner supplies VDDIO]]
        if {$column in $columns} {
            playback_check $pad [dict get $corner name] $model $family $playback_loads 1
        }
    }
    set after [playback_left_out $pad $family]
    if {[lsort -stride 2 $before] ne [lsort -stride 2 $after]} {
        log "the columns left out of the written file, or their reasons, have changed (now:\
            [expr {[dict size $after] ? [join [dict keys $after] {, }] : "none"}]); writing it again"
        ibis $pad
    }
}
