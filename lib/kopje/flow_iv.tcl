# I-V tables, thresholds and the IBIS file of a pad's model family
package require kopje::iv
package require kopje::ibis
package require kopje::playback

namespace eval kopje::flow {
    # The pad ramps over its whole sweep range in iv_ramp, up and then down,
    # at most iv_max_step apart in time, which is about 6 mV of pad voltage
    # on the 1v8 family's 6.15 V range. A monotone cubic through the samples
    # puts them on the lattice within nanoamperes, even in the diode knees. Averaging the two directions
    # cancels the pad capacitance's displacement current and the driver
    # gates' lag behind the pad (tens of uA, with the sign of the ramp).
    variable iv_ramp 100e-6
    variable iv_max_step 100e-9
    variable iv_hold 1e-6
    variable iv_edge 10e-9

    # Fine data lattice. Every VDDIO of a family is a whole number of steps,
    # so the rail-referenced tables fall on the same lattice.
    variable iv_lattice 2.5e-3

    # Check points: after its ramps each stage steps the pad through these
    # voltages and holds each for iv_check_hold, long enough for the pad
    # current to settle to its DC value.
    variable iv_check {-1.2 -0.6 0 0.6 1.2 1.8 2.4 3.0 3.6}
    variable iv_check_edge 100e-9
    variable iv_check_hold 3e-6
    variable iv_return 1e-6

    # The trip points move with the ramp rate, about 20 mV for each decade
    # (rising at ff: 1.219 V on the I-V ramp, 1.203 V ten times slower and
    # 1.183 V a hundred times slower), and the hysteresis narrows as the
    # ramp slows. Vinl and Vinh are therefore those of the I-V ramp (61.5 V
    # per ms), the widest apart of the three. A run ten times slower at the
    # corners that set them checks them within threshold_limit, which a
    # factor of two or a swapped edge cannot pass.
    variable threshold_slowdown 10
    variable threshold_max_step 50e-9
    variable threshold_margin 0.1
    variable threshold_limit 30e-3
}

# Stage times of an I-V deck: the pad ramps lo -> hi -> lo once in each
# driver state and steps through the check voltages, and then, with the
# driver off and the input buffer enabled, ramps 0 -> VDDIO -> 0 for the
# trip points.
proc kopje::flow::iv_plan {lo hi vddio} {
    variable iv_ramp
    variable iv_hold
    variable iv_edge
    variable iv_check
    variable iv_check_edge
    variable iv_check_hold
    variable iv_return
    set rate [expr {($hi - $lo) / $iv_ramp}]
    set states {
        off  {data 0 enable 0 disable 1}
        low  {data 0 enable 1 disable 1}
        high {data 1 enable 1 disable 1}
    }
    set stages [dict create]
    set holds {}
    set pad [list 0 $lo]
    set controls [list 0 [dict get $states off]]
    set time 0.0
    dict for {state levels} $states {
        if {$time > 0} {
            lappend controls $time $levels
        }
        set up_start [expr {$time + $iv_hold}]
        set top [expr {$up_start + $iv_ramp}]
        set down_end [expr {$top + $iv_ramp}]
        lappend pad $up_start $lo $top $hi $down_end $lo
        dict set stages $state [dict create up_start $up_start top $top down_end $down_end]
        set time $down_end
        foreach volts $iv_check {
            if {$volts < $lo || $volts > $hi} {
                error "check voltage $volts V lies outside the sweep $lo V to $hi V"
            }
            set start [expr {$time + $iv_check_edge}]
            set time [expr {$start + $iv_check_hold}]
            lappend pad $start $volts $time $volts
            lappend holds [dict create state $state volts $volts start $start end $time]
        }
        set time [expr {$time + $iv_return}]
        lappend pad $time $lo
    }

    # trip points: the driver is turned off at lo, the pad brought to 0 V,
    # and then the input buffer is enabled
    lappend controls $time [dict get $states off]
    set time [expr {$time + $iv_hold}]
    set time [expr {$time - $lo / $rate}]
    lappend pad $time 0.0
    lappend controls $time {data 0 enable 0 disable 0}
    set up_start [expr {$time + $iv_hold}]
    set top [expr {$up_start + $vddio / $rate}]
    set down_end [expr {$top + $vddio / $rate}]
    lappend pad $up_start 0.0 $top $vddio $down_end 0.0
    dict set stages trip [dict create up_start $up_start top $top down_end $down_end]

    # The deck writes times to six figures, so the plan's times are read
    # back the same way to split the samples where the ramps really turn.
    dict for {state times} $stages {
        dict for {key time} $times {
            dict set stages $state $key [deck_time $time]
        }
    }
    set holds [lmap hold $holds {
        dict merge $hold [dict create start [deck_time [dict get $hold start]] \
            end [deck_time [dict get $hold end]]]
    }]
    return [dict create stages $stages holds $holds pad $pad controls $controls stop $down_end \
        edge $iv_edge rate $rate lo $lo hi $hi vddio $vddio]
}

# a time as kopje::arcs::pwl writes it into a deck
proc kopje::flow::deck_time {time} {
    return [expr {double([format %.6g $time])}]
}

# the nodes of the pins an I-V, trip or loaded deck drives or reads
proc kopje::flow::iv_nodes {pad} {
    set pad_pin [dict get $pad pad]
    return [dict create OUT out OE_N oe_n INP_DIS inp_dis IN in $pad_pin [kopje::deck::node $pad_pin]]
}

# The I-V deck of one corner: every driver state, its check points and the
# trip points in one transient.
proc kopje::flow::iv_deck {pad corner netlist ports model lo hi} {
    variable iv_max_step
    lassign [kopje::arcs::supply_sources $pad $corner] supplies voltages
    set pad_pin [dict get $pad pad]
    set nodes [iv_nodes $pad]
    set instance [kopje::deck::instance $pad $ports $nodes $model]
    set core [dict get $voltages [rail_node $pad OUT]]
    foreach pin {OE_N INP_DIS} {
        if {abs([dict get $voltages [rail_node $pad $pin]] - $core) > 1e-9} {
            error "$pin and OUT are on different supplies, which the I-V deck does not handle"
        }
    }
    set vddio [dict get $voltages [rail_node $pad $pad_pin]]
    set plan [iv_plan $lo $hi $vddio]

    # control waves: each level holds until the next stage, then moves in
    # one edge; OE_N is active low, INP_DIS high disables the buffer
    set edge [dict get $plan edge]
    set waves [dict create data {} enable {} disable {}]
    foreach {time levels} [dict get $plan controls] {
        foreach name {data enable disable} {
            set level [dict get $levels $name]
            if {$name eq "enable"} {
                set level [expr {!$level}]
            }
            set volts [expr {$level * $core}]
            if {$time == 0} {
                dict lappend waves $name 0 $volts
            } else {
                dict lappend waves $name $time [lindex [dict get $waves $name] end] \
                    [expr {$time + $edge}] $volts
            }
        }
    }

    set values [kopje::arcs::common_fields $pad $corner $netlist \
        "[dict get $pad name] $model I-V sweeps and trip points, [dict get $corner name]"]
    dict set values SUPPLIES $supplies
    dict set values INSTANCE $instance
    dict set values DATA out
    dict set values ENABLE oe_n
    dict set values DISABLE inp_dis
    dict set values OUTPUT in
    dict set values PIN [dict get $nodes $pad_pin]
    dict set values DATA_WAVE [kopje::arcs::pwl [dict get $waves data]]
    dict set values ENABLE_WAVE [kopje::arcs::pwl [dict get $waves enable]]
    dict set values DISABLE_WAVE [kopje::arcs::pwl [dict get $waves disable]]
    dict set values PAD_WAVE [kopje::arcs::pwl [dict get $plan pad]]
    dict set values TABLE iv
    dict set values STEP [format %.6g [expr {$iv_max_step / 10}]]
    dict set values STOP [format %.6g [dict get $plan stop]]
    dict set values MAX_STEP [format %.6g $iv_max_step]
    return [list [kopje::deck::render [kopje::deck::template iv] $values iv] $plan]
}

# the prepared netlist, which kopje netlist writes
proc kopje::flow::netlist_path {pad} {
    set path [build netlist [dict get $pad name].spice]
    if {![file readable $path]} {
        error "$path not found; run kopje netlist [dict get $pad name] first"
    }
    return $path
}

# the product corners of a family, in the corner table's order
proc kopje::flow::family_corners {pad family} {
    set corners {}
    foreach corner [kopje::corners::product [dict get $pad liberty]] {
        if {[dict get $corner family] eq $family} {
            lappend corners $corner
        }
    }
    if {[llength $corners] != 3} {
        error "family $family has [llength $corners] product corners, not typ, min and max"
    }
    return $corners
}

# The pad voltages a corner is swept over: the family's ground column
# [-Vmax, 2 Vmax] and, through VDDIO - v, its rail column [Vmin - 2 Vmax,
# 2 Vmax], so that no table of any corner is read past its swept data.
proc kopje::flow::sweep_range {corners corner} {
    set vddios [lmap entry $corners {dict get $entry supplies VDDIO}]
    set most [tcl::mathfunc::max {*}$vddios]
    set least [tcl::mathfunc::min {*}$vddios]
    set vddio [dict get $corner supplies VDDIO]
    set lo [expr {min(-$most, $vddio - 2 * $most)}]
    set hi [expr {max(2 * $most, $vddio - $least + 2 * $most)}]
    return [list [format %.4f $lo] [format %.4f $hi]]
}

# Submit the I-V deck of every corner of a family. A deck already
# submitted in this process is not submitted again, so kopje views can
# start these decks before the Liberty runs and collect them after.
# Returns corner name -> {corner plan id}.
proc kopje::flow::iv_submit {pad model family {netlist ""}} {
    variable iv_submitted
    set name [dict get $pad name]
    if {$netlist eq ""} {
        set netlist [netlist_path $pad]
    }
    set ports [ports $pad $netlist]
    set corners [family_corners $pad $family]
    pool_start
    set jobs [dict create]
    foreach corner $corners {
        lassign [sweep_range $corners $corner] lo hi
        lassign [iv_deck $pad $corner $netlist $ports $model $lo $hi] deck plan
        if {![info exists iv_submitted] || ![dict exists $iv_submitted $deck]} {
            dict set iv_submitted $deck [kopje::pool::submit $deck -temp [dict get $corner temp] \
                -label "$name $model I-V [dict get $corner name]"]
        }
        dict set jobs [dict get $corner name] [list $corner $plan [dict get $iv_submitted $deck]]
    }
    return $jobs
}

# The I-V runs of a family, waited for: corner name -> {corner plan result}
proc kopje::flow::iv_runs {pad model family {netlist ""}} {
    set jobs [iv_submit $pad $model $family $netlist]
    kopje::pool::wait {*}[lmap {key job} $jobs {lindex $job 2}]
    set runs [dict create]
    dict for {corner_name job} $jobs {
        lassign $job corner plan id
        dict set runs $corner_name [list $corner $plan [ok_result $id]]
    }
    return $runs
}

# Fine data of one corner from its I-V deck: the averaged ramps of each
# driver state on the lattice, the trip points of IN and the check points.
proc kopje::flow::iv_fine {pad corner plan result} {
    variable iv_lattice
    set pad_node [kopje::deck::node [dict get $pad pad]]
    set data [kopje::spiceout::read_table [dict get $result tables iv]]
    set times [kopje::spiceout::column $data time]
    set volts [kopje::spiceout::column $data "v($pad_node)"]

    # ngspice's i(vpad) flows into the source's positive pin, out of the pad
    set amps [lmap value [kopje::spiceout::column $data "i(vpad)"] {expr {-$value}}]
    set fine [dict create vddio [dict get $plan vddio] corner [dict get $corner name]]
    foreach state {off low high} {
        dict with plan stages $state {}
        set averaged [kopje::iv::quasi_static $times $volts $amps $up_start $top $down_end $iv_lattice]
        if {[dict exists $fine volts]} {
            if {[dict get $averaged volts] ne [dict get $fine volts]} {
                error "[dict get $corner name]: the $state ramp covers another voltage range than the off ramp"
            }
        } else {
            dict set fine volts [dict get $averaged volts]
        }
        dict set fine $state [dict get $averaged amps]
        dict set fine half_difference $state [dict get $averaged half_difference]
    }

    # trip points of IN at half its supply, on the ramp up and down
    set core [dict get $corner supplies [lindex [pin_rails $pad IN] 0]]
    set outputs [kopje::spiceout::column $data "v(in)"]
    dict with plan stages trip {}
    set level [expr {$core / 2.0}]
    set rise [kopje::arcs::crossing $times $outputs $level rise $up_start]
    set fall [kopje::arcs::crossing $times $outputs $level fall $top]
    if {$rise > $top || $fall > $down_end} {
        error "[dict get $corner name]: IN does not follow the pad's slow ramp"
    }
    dict set fine trip [dict create rise [kopje::arcs::value_at $times $volts $rise] \
        fall [kopje::arcs::value_at $times $volts $fall]]

    # check points: the settled current at the end of each hold, and its
    # movement over the hold's last third
    set checks {}
    foreach hold [dict get $plan holds] {
        set start [dict get $hold start]
        set end [dict get $hold end]
        set settled [kopje::arcs::value_at $times $amps $end]
        set before [kopje::arcs::value_at $times $amps [expr {$end - ($end - $start) / 3.0}]]
        lappend checks [dict create state [dict get $hold state] volts [dict get $hold volts] \
            amps $settled movement [expr {abs($settled - $before)}]]
    }
    dict set fine checks $checks
    return $fine
}

# The trip-point deck: driver off, input buffer on, the pad ramped from
# below both trip points up past VHIGH and back down past VLOW, at the I-V
# ramp's RATE over SLOWDOWN, sampled as finely in voltage.
proc kopje::flow::threshold_deck {pad corner netlist ports model vlow vhigh rate slowdown} {
    variable iv_hold
    variable threshold_max_step
    variable threshold_margin
    lassign [kopje::arcs::supply_sources $pad $corner] supplies voltages
    set pad_pin [dict get $pad pad]
    set nodes [iv_nodes $pad]
    set instance [kopje::deck::instance $pad $ports $nodes $model]
    set core [dict get $voltages [rail_node $pad OUT]]

    set start [expr {$vlow - $threshold_margin}]
    set peak [expr {$vhigh + $threshold_margin}]
    set rate [expr {$rate / $slowdown}]
    set max_step [expr {$threshold_max_step * $slowdown / 10.0}]
    set up_start $iv_hold
    set top [expr {$up_start + ($peak - $start) / $rate}]
    set down_end [expr {$top + ($peak - $start) / $rate}]
    set wave [list 0 $start $up_start $start $top $peak $down_end $start]

    set values [kopje::arcs::common_fields $pad $corner $netlist \
        "[dict get $pad name] input trip points, [dict get $corner name]"]
    dict set values SUPPLIES $supplies
    dict set values INSTANCE $instance
    dict set values DATA out
    dict set values ENABLE oe_n
    dict set values DISABLE inp_dis
    dict set values OUTPUT in
    dict set values CORE [format %.6g $core]
    dict set values PIN [dict get $nodes $pad_pin]
    dict set values PAD_WAVE [kopje::arcs::pwl $wave]
    dict set values TABLE trip
    dict set values STEP [format %.6g [expr {$max_step / 10}]]
    dict set values STOP [format %.6g $down_end]
    dict set values MAX_STEP [format %.6g $max_step]
    return [list [kopje::deck::render [kopje::deck::template trip] $values trip] \
        [dict create up_start $up_start top $top down_end $down_end core $core]]
}

# trip points of IN from a trip deck's result
proc kopje::flow::threshold_points {pad result plan} {
    set pad_node [kopje::deck::node [dict get $pad pad]]
    set data [kopje::spiceout::read_table [dict get $result tables trip]]
    set times [kopje::spiceout::column $data time]
    set volts [kopje::spiceout::column $data "v($pad_node)"]
    set outputs [kopje::spiceout::column $data "v(in)"]
    dict with plan {}
    set level [expr {$core / 2.0}]
    set rise [kopje::arcs::crossing $times $outputs $level rise $up_start]
    set fall [kopje::arcs::crossing $times $outputs $level fall $top]
    if {$rise > $top || $fall > $down_end} {
        error "IN does not switch within the trip deck's ramps"
    }
    return [dict create rise [kopje::arcs::value_at $times $volts $rise] \
        fall [kopje::arcs::value_at $times $volts $fall]]
}

# Vinh is the highest pad voltage at which IN rises on the slow ramp up,
# over the family's corners, and Vinl the lowest at which it falls on the
# way down, so a level past either is read right at every corner.
proc kopje::flow::thresholds {trips} {
    set vinh ""
    set vinl ""
    dict for {corner_name trip} $trips {
        set rise [dict get $trip rise]
        set fall [dict get $trip fall]
        if {$vinh eq "" || $rise > [lindex $vinh 0]} {
            set vinh [list $rise $corner_name]
        }
        if {$vinl eq "" || $fall < [lindex $vinl 0]} {
            set vinl [list $fall $corner_name]
        }
    }
    if {$vinh eq ""} {
        error "no trip points to take Vinl and Vinh from"
    }
    return [dict create vinh $vinh vinl $vinl]
}

namespace eval kopje::flow {
    # the IBIS files: one a family, each holding the pad's models
    variable ibis_families {1v8}
    variable ibis_models {strong_fast}
    variable ibis_manufacturer "SkyWater (sky130A PDK)"
    variable ibis_file_rev 0.1

    # Table names in IBIS order and their reference
    variable ibis_tables {Pulldown ground Pullup rail GND_clamp ground POWER_clamp rail}
}

proc kopje::flow::ibis_model_name {pad model} {
    return [dict get $pad name]_$model
}

proc kopje::flow::ibis_path {pad family} {
    return [build views [dict get $pad name] ibis [dict get $pad name]_$family.ibs]
}

# Fine data, partition and reports of one model over one family. Returns
# a dict with everything the writer and the checks need.
proc kopje::flow::iv_model {pad model family} {
    variable iv_lattice
    set runs [iv_runs $pad $model $family]
    set fines [dict create]
    set corners [dict create]
    dict for {corner_name run} $runs {
        lassign $run corner plan result
        dict set fines $corner_name [iv_fine $pad $corner $plan $result]
        dict set corners $corner_name $corner
    }

    # the family for kopje::iv: corner -> vddio volts off low high
    set family_data [dict create]
    dict for {corner_name fine} $fines {
        dict set family_data $corner_name [dict filter $fine key vddio volts off low high]
    }
    set limit [kopje::iv::departure_limit $family_data]
    set partition [kopje::iv::partition $family_data $iv_lattice [dict get $limit limit]]

    # typ is the family's typ corner, and measured strength orders the others
    set typ ""
    dict for {corner_name corner} $corners {
        if {[dict get $corner column] eq "typ"} {
            set typ $corner_name
        }
    }
    set columns [kopje::iv::assign $family_data $typ]
    return [dict create runs $runs fines $fines corners $corners family $family_data \
        limit $limit partition $partition columns $columns]
}

# The written IBIS file of a family, read back, and its model of MODEL
proc kopje::flow::written_model {pad model family} {
    set path [ibis_path $pad $family]
    set left [playback_left_out $pad $family]
    if {![file isfile $path] && [dict exists $left typ]} {
        error "$path is not written: the model is left out, because [dict get $left typ]"
    }
    if {![file isfile $path]} {
        error "$path not found; run kopje ibis [dict get $pad name] first"
    }
    set data [kopje::ibis::read $path]
    set model_name [ibis_model_name $pad $model]
    foreach entry [dict get $data models] {
        if {[dict get $entry name] eq $model_name} {
            return [list $data $entry]
        }
    }
    error "$path has no model $model_name"
}

# The fine sweeps of a family as kopje::iv takes them, and each corner
proc kopje::flow::fine_family {pad model family {netlist ""}} {
    set family_data [dict create]
    set corners [dict create]
    dict for {key run} [iv_runs $pad $model $family $netlist] {
        lassign $run corner plan result
        set fine [iv_fine $pad $corner $plan $result]
        dict set family_data $key [dict filter $fine key vddio volts off low high]
        dict set corners $key $corner
    }
    return [list $family_data $corners]
}

# The clamp-DC playback at one corner: the written IBIS model's tables as
# ngspice table sources, swept half-way between table rows with the driver
# low, high and off, against the transistor netlist's fine sweeps at the
# same voltages. Prints signoff's figures; a simulation that fails is an
# error, a miss is a figure.
proc kopje::flow::clamp_dc_check {pad corner_name model family} {
    variable iv_lattice
    set name [dict get $pad name]
    set path [ibis_path $pad $family]
    lassign [written_model $pad $model $family] data found
    set model_name [dict get $found name]
    set corners [family_corners $pad $family]
    set corner [kopje::corners::find $corners $corner_name]
    set vddio [dict get $corner supplies VDDIO]
    set column [kopje::ibis::column_for $data $model_name [dict get $corner temp] $vddio]
    set tables [dict create]
    dict for {table entry} [dict get $found tables] {
        dict set tables $table [dict get $entry rows]
    }

    # Transistor side: the fine sweeps, from the cache when they are there.
    # Under signoff they run on the netlist that signoff names, which the
    # cache keys by content, so the same netlist finds the same entries.
    global env
    set netlist [netlist_path $pad]
    if {[info exists env(SIGNOFF_NETLIST)]} {
        set netlist [signoff_netlist]
    }
    lassign [fine_family $pad $model $family $netlist] family_data
    set limit [dict get [kopje::iv::departure_limit $family_data] limit]
    set fine [dict get $family_data $corner_name]
    set fine_volts [dict get $fine volts]
    set volts [kopje::playback::midpoints $tables $vddio $iv_lattice \
        [lindex $fine_volts 0] [lindex $fine_volts end]]
    set first [expr {round([lindex $fine_volts 0] / $iv_lattice)}]
    set transistor [dict create]
    foreach state {low high off} {
        set currents [dict get $fine $state]
        dict set transistor $state [lmap volt $volts {
            lindex $currents [expr {round($volt / $iv_lattice) - $first}]
        }]
    }

    # model side
    set fields [kopje::arcs::common_fields $pad $corner $netlist \
        "$model_name clamp-DC playback, $corner_name, $column column"]
    set deck [kopje::playback::clamp_dc_deck $fields $tables $column $vddio $volts]
    set result [kopje::pool::run $deck -temp [dict get $corner temp] \
        -label "$name $model clamp-DC playback $corner_name"]
    set played [kopje::playback::clamp_dc_read [dict get $result tables clampdc] $volts]
    set judged [kopje::playback::clamp_dc_judge $volts $played $transistor $limit]
    set lines [kopje::playback::clamp_dc_report $judged $name $corner_name]
    set lines [linsert $lines 0 "# $model_name clamp-DC playback at $corner_name ($column column of\
        [file tail $path]), departure limit [format %.4g [expr {$limit / 1e-6}]] uA"]
    write_report $name clamp_dc_$corner_name.txt $lines
    puts [join $lines \n]
}

# The limit a table is held to at one point, by kopje::iv's own rule
proc kopje::flow::table_limit {table volts vddio limit fraction amps} {
    variable iv_lattice
    return [lindex [kopje::iv::limits $table $iv_lattice [list $volts] $vddio [list $amps] \
        $limit $fraction] 0]
}

# Every check point against the ramps' fine data. The ramps must agree
# with the settled DC current within a tenth of the limit the tables are
# held to there, and each hold must have settled to a fifth of that.
proc kopje::flow::ramp_checks {result} {
    variable iv_lattice
    set limit [dict get $result limit limit]
    set partition [dict get $result partition]
    set tables {off {GND_clamp POWER_clamp} low Pulldown high Pullup}
    set rows {}
    set misses 0
    dict for {corner_name fine} [dict get $result fines] {
        set vddio [dict get $fine vddio]
        set first [expr {round([lindex [dict get $fine volts] 0] / $iv_lattice)}]
        foreach check [dict get $fine checks] {
            dict with check {}
            set index [expr {round($volts / $iv_lattice) - $first}]
            set ramp [lindex [dict get $fine $state] $index]
            set bound ""
            foreach table [dict get $tables $state] {
                set fraction [dict get $partition $table fraction]
                set table_volts [expr {$table in {Pullup POWER_clamp} ? $vddio - $volts : $volts}]
                set held [table_limit $table $table_volts $vddio $limit $fraction $amps]
                set bound [expr {$bound eq "" ? $held : min($bound, $held)}]
            }
            set bound [expr {$bound / 10.0}]
            set error [expr {$ramp - $amps}]
            set verdict ok
            if {abs($error) > $bound || $movement > $bound / 5.0} {
                set verdict miss
                incr misses
            }
            lappend rows [list $corner_name $state $volts $amps $ramp $error $bound $movement $verdict]
        }
    }
    return [list $rows $misses]
}

# One model of a family, measured, partitioned and checked, as the IBIS
# writer takes it, with the lines of its report.
proc kopje::flow::ibis_model {pad model family} {
    variable ibis_tables
    variable threshold_limit
    set name [dict get $pad name]
    set result [iv_model $pad $model $family]
    set limit [dict get $result limit limit]
    set partition [dict get $result partition]
    set columns [dict get $result columns]
    set corners [dict get $result corners]
    set order [lmap column {typ min max} {dict get $columns $column}]
    set lines {}

    # runs
    lappend lines "## $model: runs" ""
    dict for {corner_name run} [dict get $result runs] {
        lassign $run corner plan run_result
        lappend lines [format "%-22s key %s  methods %s  %s  pad %.3f V to %.3f V" $corner_name \
            [string range [dict get $run_result key] 0 15] [join [dict get $run_result methods] ,] \
            [expr {[dict get $run_result cached] ? "cached" : "ran"}] [dict get $plan lo] [dict get $plan hi]]
    }

    # ramps against the settled check points
    lassign [ramp_checks $result] rows misses
    lappend lines "" "## $model: ramps against held check points (currents in uA)" ""
    lappend lines [format "%-22s %-5s %6s %14s %14s %10s %10s %10s %s" corner state volts held ramp \
        error bound moved verdict]
    foreach row $rows {
        lassign $row corner_name state volts held ramp error bound movement verdict
        lappend lines [format "%-22s %-5s %6.3f %14.6g %14.6g %10.4g %10.4g %10.4g %s" $corner_name \
            $state $volts [expr {$held / 1e-6}] [expr {$ramp / 1e-6}] [expr {$error / 1e-6}] \
            [expr {$bound / 1e-6}] [expr {$movement / 1e-6}] $verdict]
    }
    set displacement {}
    dict for {corner_name fine} [dict get $result fines] {
        foreach state {off low high} {
            set largest 0.0
            foreach value [dict get $fine half_difference $state] {
                set largest [expr {max($largest, abs($value))}]
            }
            lappend displacement "$corner_name $state [format %.3g [expr {$largest / 1e-6}]] uA"
        }
    }
    lappend lines "largest half difference of the up and down ramps: [join $displacement {, }]"
    if {$misses} {
        write_report $name iv_$family.txt $lines
        error "$name $model $family: $misses check points disagree with the ramps\
            (build/reports/$name/iv_$family.txt)"
    }

    # thresholds from the I-V ramps, and a slower run at the corners that
    # set them; the loaded pulldown point of kopje check loaded runs beside
    set fines [dict get $result fines]
    dict for {corner_name fine} $fines {
        if {[dict get $fine trip rise] <= [dict get $fine trip fall]} {
            error "$name $model $corner_name: IN rises at [dict get $fine trip rise] V, not above\
                where it falls ([dict get $fine trip fall] V)"
        }
    }
    set thresholds [thresholds [dict map {corner_name fine} $fines {dict get $fine trip}]]
    lassign [dict get $thresholds vinh] vinh vinh_corner
    lassign [dict get $thresholds vinl] vinl vinl_corner
    set netlist [netlist_path $pad]
    set ports [ports $pad $netlist]
    set check_jobs [dict create]
    foreach corner_name [lsort -unique [list $vinh_corner $vinl_corner]] {
        set corner [dict get $corners $corner_name]
        set trip [dict get $fines $corner_name trip]
        set rate [dict get [lindex [dict get $result runs $corner_name] 1] rate]
        lassign [threshold_deck $pad $corner $netlist $ports $model [dict get $trip fall] \
            [dict get $trip rise] $rate $kopje::flow::threshold_slowdown] deck plan
        dict set check_jobs $corner_name [list [kopje::pool::submit $deck -temp [dict get $corner temp] \
            -label "$name input trip points $corner_name"] $plan]
    }
    set loaded_corner [dict get $corners [dict get $columns min]]
    set loaded_id [kopje::pool::submit [loaded_deck $pad $loaded_corner $netlist $ports $model] \
        -temp [dict get $loaded_corner temp] -label "$name $model loaded pulldown point [dict get $columns min]"]
    kopje::pool::wait {*}[lmap {key job} $check_jobs {lindex $job 0}] $loaded_id
    ok_result $loaded_id

    lappend lines "" "## $model: input trip points (IN at half its supply, pad volts)" ""
    lappend lines [format "%-22s %10s %10s" corner rise fall]
    dict for {corner_name fine} $fines {
        lappend lines [format "%-22s %10.4f %10.4f" $corner_name [dict get $fine trip rise] \
            [dict get $fine trip fall]]
    }
    foreach {what value corner_name edge} [list Vinh $vinh $vinh_corner rise Vinl $vinl $vinl_corner fall] {
        lassign [dict get $check_jobs $corner_name] id plan
        set check [threshold_points $pad [ok_result $id] $plan]
        if {[dict get $check rise] <= [dict get $check fall]} {
            error "$name $model $corner_name: the slower run has IN rise at [dict get $check rise] V,\
                not above where it falls ([dict get $check fall] V)"
        }
        set second [dict get $check $edge]
        set difference [expr {$second - $value}]
        lappend lines [format "%s = %.4f V from %s; a run %g times slower gives %.4f V (%+.2f mV)" \
            $what $value $corner_name $kopje::flow::threshold_slowdown $second [expr {$difference / 1e-3}]]
        if {abs($difference) > $threshold_limit} {
            write_report $name iv_$family.txt $lines
            error "$name $model: $what from the I-V ramp ($value V) and from the slower run ($second V)\
                differ by more than [expr {$threshold_limit / 1e-3}] mV"
        }
    }

    # strength and columns
    lappend lines "" "## $model: columns by measured strength (pulldown plus pullup at VDDIO/2)" ""
    dict for {corner_name corner} $corners {
        lappend lines [format "%-22s %8.3f mA" $corner_name \
            [expr {[kopje::iv::strength [dict get $result family] $corner_name] / 1e-3}]]
    }
    lappend lines "typ [dict get $columns typ], min [dict get $columns min], max [dict get $columns max]"

    # departure limit
    lappend lines "" "## $model: departure limit" ""
    foreach swing [dict get $result limit swings] {
        lassign $swing corner_name fixture v_low v_high height
        lappend lines [format "%-22s fixture to %-5s low %.4f V high %.4f V swing %.4f V" \
            $corner_name $fixture $v_low $v_high $height]
    }
    lappend lines [format "limit %.4g uA: 0.25%% of the smallest swing over 50 ohm" [expr {$limit / 1e-6}]]

    # tables
    lappend lines "" "## $model: tables" ""
    lappend lines [format "%-12s %4s %9s %12s %12s %12s %8s" table rows fraction inside_uA outside_uA \
        worst_ratio over]
    set tables [dict create]
    set shortfalls {}
    foreach {table reference} $ibis_tables {
        set entry [dict get $partition $table]
        set family_corners [dict get $entry corners]
        set positions [lmap corner_name $order {expr {[lsearch -exact $family_corners $corner_name] + 1}}]
        set rows [lmap row [dict get $entry rows] {
            list [lindex $row 0] {*}[lmap position $positions {lindex $row $position}]
        }]
        set departure [dict get $entry departure]
        set fraction [dict get $entry fraction]
        lappend lines [format "%-12s %4d %9g %12.4g %12.4g %12.4g %8d" $table [dict get $entry row_count] \
            $fraction [expr {[dict get $departure inside amps] / 1e-6}] \
            [expr {[dict get $departure outside amps] / 1e-6}] [dict get $departure ratio ratio] \
            [dict get $departure over_limit]]
        if {$fraction > 0} {
            lappend shortfalls [format "%s: up to %.3g mA off, held to %g of the current" $table \
                [expr {[dict get $departure outside amps] / 1e-3}] $fraction]
        }

        # non-monotonic rows, in the file and the report
        set vddios [lmap corner_name $family_corners {dict get $corners $corner_name supplies VDDIO}]
        set comments {}
        foreach point [kopje::iv::nonmonotonic $table [dict get $entry rows] $family_corners $vddios] {
            set where [expr {[dict get $point active] ? "active region" : "outside the active region"}]
            set column [dict get [lreverse $columns] [dict get $point corner]]
            lappend comments [format "non-monotonic at %.4f V, %s (%s), %s" [dict get $point volts] \
                $column [lindex [split [dict get $point corner] _] 0] $where]
        }
        foreach comment $comments {
            lappend lines "  $table $comment"
        }
        dict set tables $table [dict create rows $rows comments $comments]
    }
    set sum [dict get $partition sum]
    lappend lines [format "sum of the written tables against every swept point: worst %.3g times its limit\
        (%s, %s, %.4f V), %d points" [dict get $sum ratio ratio] [dict get $sum ratio corner] \
        [dict get $sum ratio state] [dict get $sum ratio volts] [dict get $sum points]]

    # model as the writer takes it
    set column_corners [lmap column {typ min max} {dict get $corners [dict get $columns $column]}]
    set comments [list "typ [dict get $columns typ], min [dict get $columns min],\
        max [dict get $columns max]"]
    lappend comments "min is the weaker corner by measured pulldown plus pullup current"
    lappend comments [format "departure limit %.3g uA, 1 uA in the clamps from 0 V to VDDIO" \
        [expr {$limit / 1e-6}]]

    # waveforms, [Ramp] and C_comp on the same columns
    set timing [vt_model $pad $model $family $columns $corners $fines]
    lappend comments {*}[dict get $timing comments]

    set model_data [dict create name [ibis_model_name $pad $model] model_type I/O \
        polarity Non-Inverting enable Active-Low \
        vinl [format %.4f $vinl] vinh [format %.4f $vinh] \
        vmeas [format %.4f [expr {[dict get $corners [dict get $columns typ] supplies VDDIO] / 2.0}]] \
        c_comp [dict get $timing c_comp] \
        comments $comments \
        temperature_range [lmap corner $column_corners {dict get $corner temp}] \
        voltage_range [lmap corner $column_corners {dict get $corner supplies VDDIO}] \
        tables $tables ramp [dict get $timing ramp] waveforms [dict get $timing waveforms]]
    return [dict create model $model_data lines $lines timing_lines [dict get $timing lines] \
        shortfalls $shortfalls \
        figures [dict create limit $limit sum [dict get $sum ratio ratio] vinl $vinl vinh $vinh \
            rate [dict get [lindex [dict get $result runs $vinh_corner] 1] rate]]]
}

# The IBIS file of every family, read back through our own reader, with
# its reports: the I-V part in iv_FAMILY.txt and the waveforms, [Ramp] and
# C_comp in vt_FAMILY.txt.
proc kopje::flow::ibis {pad} {
    variable vt_input_ramp
    variable vt_resistance
    variable ibis_families
    variable ibis_models
    variable ibis_manufacturer
    variable ibis_file_rev
    set name [dict get $pad name]
    set paths {}
    foreach family $ibis_families {
        set models {}
        set lines [list "# $name IBIS I-V tables, family $family" \
            "# generated by kopje-io (lib/kopje/flow_iv.tcl)" ""]
        set timing_lines [list "# $name IBIS waveforms, \[Ramp\] and C_comp, family $family" \
            "# generated by kopje-io (lib/kopje/flow_vt.tcl)" ""]
        set incomplete {}
        foreach model $ibis_models {
            set measured [ibis_model $pad $model $family]
            lappend models [dict get $measured model]
            lappend lines {*}[dict get $measured lines] ""
            lappend timing_lines {*}[dict get $measured timing_lines] ""
            set model_name [ibis_model_name $pad $model]
            if {[llength [dict get $measured shortfalls]]} {
                lappend incomplete [format "%s misses its %.3g uA departure limit" $model_name \
                    [expr {[dict get $measured figures limit] / 1e-6}]]
                lappend incomplete "outside 0 V to VDDIO, where 100 rows cannot follow the diodes:"
                foreach shortfall [dict get $measured shortfalls] {
                    lappend incomplete "  $shortfall"
                }
            }
        }
        set pad_pin [dict get $pad pad]
        set data [dict create file_rev $ibis_file_rev \
            source "ngspice 45 on the C-only extraction of the sky130A layout, by kopje-io" \
            notes [list "Generated by kopje-io (lib/kopje/flow_iv.tcl) from ngspice runs." \
                "Currents are positive into the pad." \
                "Pullup and POWER_clamp voltages are VDDIO minus the pad voltage." \
                "Vinh is the highest pad voltage at which IN rises on a ramp up of" \
                [format "%.3g V/ms, and Vinl the lowest at which it falls on the way down," \
                    [expr {[dict get $measured figures rate] / 1e3}]] \
                "over the family's corners. Slower ramps move both inwards, by" \
                "about 20 mV for each decade of rate. Vmeas is half the typ VDDIO." \
                [format "The waveforms are the pad voltage into %g ohm to ground and to" $vt_resistance] \
                [format "VDDIO. In every table t = 0 is the start of a %g ps ramp on OUT." \
                    [expr {$vt_input_ramp / 1e-12}]] \
                "C_comp is the pad's capacitance with the driver off and the input" \
                "buffer disabled, by charge over the swing from 0 V to VDDIO." \
                "Its min and max are the smallest and largest value of the corners."] \
            incomplete $incomplete component [dict get $pad subckt] manufacturer $ibis_manufacturer \
            package {R_pkg {0 0 0} L_pkg {0 0 0} C_pkg {0 0 0}} \
            package_note [list "The pad is a die-level cell with no package, so R_pkg, L_pkg and" \
                "C_pkg are zero."] \
            pins [concat [lmap model $ibis_models {list $pad_pin $pad_pin [ibis_model_name $pad $model]}] \
                [list [list VDDIO VDDIO POWER] [list VSSIO VSSIO GND]]] \
            models $models]
        # every column as characterised, then the view without the columns
        # whose transient playback missed
        set characterised [characterised_ibis_path $pad $family]
        file mkdir [file dirname $characterised]
        kopje::ibis::write $characterised $data
        set path [ibis_path $pad $family]
        set models [leave_out $models [playback_left_out $pad $family]]
        if {[llength $models] == 0} {
            file delete $path
            set summary "wrote $characterised; no model passes its playback at typ, so $path is not written"
            lappend lines $summary
            lappend timing_lines $summary
            write_report $name iv_$family.txt $lines
            write_report $name vt_$family.txt $timing_lines
            log $summary
            continue
        }
        set kept [lmap model $models {dict get $model name}]
        dict set data models $models
        dict set data pins [lmap pin [dict get $data pins] {
            if {[lindex $pin 2] ni [concat $kept POWER GND NC]} continue
            set pin
        }]
        file mkdir [file dirname $path]
        kopje::ibis::write $path $data

        # read back: every table as the file holds it
        set read [kopje::ibis::read $path]
        foreach model [dict get $read models] written $models {
            dict for {table entry} [dict get $written tables] {
                set back [dict get $model tables $table rows]
                if {[llength $back] != [llength [dict get $entry rows]]} {
                    error "$path: \[$table\] reads back with [llength $back] rows"
                }
            }
            foreach back [dict get $model waveforms] entry [dict get $written waveforms] {
                if {$back eq "" || $entry eq ""
                        || [llength [dict get $back rows]] != [llength [dict get $entry rows]]} {
                    error "$path: the waveforms of [dict get $model name] do not read back as written"
                }
            }
        }
        set summary "wrote $characterised and $path ([llength $models] models), read back by\
            kopje::ibis::read; incomplete: [llength [dict get $read incomplete]] lines"
        lappend lines $summary
        lappend timing_lines $summary
        write_report $name iv_$family.txt $lines
        write_report $name vt_$family.txt $timing_lines
        log "wrote $path, build/reports/$name/iv_$family.txt and vt_$family.txt"
        lappend paths $path
    }
    return $paths
}

# A second simulation of one [Pulldown] point: the transistor netlist with
# its driver low and the pad pulled to VDDIO through loaded_resistance,
# settled in a short transient. The written tables must give the same
# current at the pad voltage it settles to.
namespace eval kopje::flow {
    variable loaded_resistance 100
    variable loaded_stop 2e-6
}

proc kopje::flow::loaded_deck {pad corner netlist ports model} {
    variable loaded_resistance
    variable loaded_stop
    lassign [kopje::arcs::supply_sources $pad $corner] supplies voltages
    set pad_pin [dict get $pad pad]
    set nodes [iv_nodes $pad]
    set core [dict get $voltages [rail_node $pad OUT]]
    set values [kopje::arcs::common_fields $pad $corner $netlist \
        "[dict get $pad name] driver low into [format %g $loaded_resistance] ohm to VDDIO,\
        [dict get $corner name]"]
    dict set values SUPPLIES $supplies
    dict set values INSTANCE [kopje::deck::instance $pad $ports $nodes $model]
    dict set values DATA out
    dict set values DATA_LEVEL 0
    dict set values ENABLE oe_n
    dict set values DISABLE inp_dis
    dict set values CORE [format %.6g $core]
    dict set values PIN [dict get $nodes $pad_pin]
    dict set values LOAD_RES [format %g $loaded_resistance]
    dict set values LOAD_VOLTS [format %.6g [dict get $voltages [rail_node $pad $pad_pin]]]
    dict set values TABLE loaded
    dict set values STEP [format %.6g [expr {$loaded_stop / 200}]]
    dict set values STOP [format %.6g $loaded_stop]
    return [kopje::deck::render [kopje::deck::template loaded] $values loaded]
}

# The loaded point against the file as read back: the pad current is the
# resistor's, positive into the pad.
proc kopje::flow::loaded_check {pad result ibis_model column vddio limit} {
    variable loaded_resistance
    set pad_node [kopje::deck::node [dict get $pad pad]]
    set data [kopje::spiceout::read_table [dict get $result tables loaded]]
    set volts [lindex [kopje::spiceout::column $data "v($pad_node)"] end]
    set amps [expr {($vddio - $volts) / double($loaded_resistance)}]
    set tables [dict get $ibis_model tables]
    set model_amps [expr {[kopje::ibis::evaluate [dict get $tables Pulldown rows] $column $volts]
        + [kopje::ibis::evaluate [dict get $tables GND_clamp rows] $column $volts]
        + [kopje::ibis::evaluate [dict get $tables POWER_clamp rows] $column [expr {$vddio - $volts}]]}]
    set bound [kopje::playback::bound $limit $amps]
    set error [expr {$model_amps - $amps}]
    return [dict create volts $volts amps $amps model $model_amps error $error bound $bound \
        verdict [expr {abs($error) <= $bound ? "ok" : "miss"}]]
}

# kopje check loaded: the loaded pulldown point at the family's min column
# against the written file
proc kopje::flow::loaded_point_check {pad model family} {
    set name [dict get $pad name]
    lassign [written_model $pad $model $family] data found
    set model_name [dict get $found name]

    # the departure limit from the fine sweeps, and the min column's corner
    lassign [fine_family $pad $model $family] family_data corners
    set limit [dict get [kopje::iv::departure_limit $family_data] limit]
    set corner ""
    dict for {key candidate} $corners {
        set vddio [dict get $candidate supplies VDDIO]
        if {[kopje::ibis::column_for $data $model_name [dict get $candidate temp] $vddio] eq "min"} {
            set corner $candidate
        }
    }

    set netlist [netlist_path $pad]
    set deck [loaded_deck $pad $corner $netlist [ports $pad $netlist] $model]
    set result [kopje::pool::run $deck -temp [dict get $corner temp] \
        -label "$name $model loaded pulldown point [dict get $corner name]"]
    set vddio [dict get $corner supplies VDDIO]
    set point [loaded_check $pad $result $found min $vddio $limit]
    set line [format "%s at %s: driver low into %g ohm to VDDIO settles at %.4f V and %.4f mA;\
        the file's min column gives %.4f mA (%+.3g uA, bound %.3g uA) %s" $model_name \
        [dict get $corner name] $kopje::flow::loaded_resistance [dict get $point volts] \
        [expr {[dict get $point amps] / 1e-3}] [expr {[dict get $point model] / 1e-3}] \
        [expr {[dict get $point error] / 1e-6}] [expr {[dict get $point bound] / 1e-6}] \
        [dict get $point verdict]]
    write_report $name loaded_$family.txt [list $line]
    puts $line
    if {[dict get $point verdict] ne "ok"} {
        error "the loaded pulldown point misses"
    }
}
