# Waveforms, [Ramp] and C_comp of a pad's model family
package require kopje::vt
package require kopje::kitref

namespace eval kopje::flow {
    # IBIS test fixture of every waveform, and R_load of [Ramp]
    variable vt_resistance 50

    # OUT switches in a straight ramp that starts at vt_input_start in
    # every run, so t = 0 of each waveform is the same input instant.
    variable vt_input_start 1e-9
    variable vt_input_ramp 100e-12

    # First window of each edge, from the input instant, doubled until the
    # pad has settled. The falling edge into the fixture to VDDIO takes
    # about 70 ns at ff and over 90 ns at tt and ss to come within 0.1% of
    # its swing, because the pulldown segments turn on one by one, so it
    # starts at 200 ns.
    variable vt_windows {ground {rising 50e-9 falling 50e-9} rail {rising 50e-9 falling 200e-9}}
    variable vt_doublings 4
    variable vt_max_step 50e-12
    variable vt_settle_share 0.001
    variable vt_settle_tail 0.1

    # each simulation keeps vt_points of a waveform, and a table holds at
    # most vt_rows, the IBIS 3.2 limit, within vt_share of its swing
    variable vt_points 1000
    variable vt_share 0.002
    variable vt_rows 100

    # [Ramp] from the 20% and 80% points of the swing
    variable ramp_low 0.2
    variable ramp_high 0.8

    # fixtures and edges in file order
    variable vt_fixtures {ground rail}
    variable vt_edges {rising falling}

    # C_comp: the pad held, ramped to VDDIO, held, ramped back and held
    variable ccomp_hold 10e-9
    variable ccomp_ramp 50e-9
    variable ccomp_max_step 100e-12
    variable ccomp_biases 11
    variable ccomp_frequency 1e6
    variable ccomp_limit 0.05

    # At tt_tt_025C_1v80_1v80 the disabled pad's operating points defeat
    # gmin and source stepping at ngspice's gmin of 1e-12 S, and the
    # transient operating point then takes minutes a bias point. At 1e-10 S
    # stepping converges at every corner. The added conductance has no
    # imaginary part, and at ss_ss_100C_1v60_1v65 it moved the AC figures
    # by 0.5% at 0 V and by 0.3% or less elsewhere.
    variable ccomp_gmin 1e-10

    # kit figure that C_comp is listed beside
    variable ccomp_kit_corner ss_ss_100C_1v60_1v65

    # decks already submitted in this process, deck text -> pool id
    variable vt_submitted [dict create]
}

# A deck submitted once in a process, so kopje views can queue the V-t
# decks with the I-V decks and collect them later
proc kopje::flow::submit_once {deck temp label} {
    variable vt_submitted
    if {![dict exists $vt_submitted $deck]} {
        dict set vt_submitted $deck [kopje::pool::submit $deck -temp $temp -label $label]
    }
    return [dict get $vt_submitted $deck]
}

# supply and control voltages of a V-t or C_comp deck
proc kopje::flow::vt_levels {pad corner} {
    lassign [kopje::arcs::supply_sources $pad $corner] supplies voltages
    set core [dict get $voltages [rail_node $pad OUT]]
    foreach pin {OE_N INP_DIS} {
        if {abs([dict get $voltages [rail_node $pad $pin]] - $core) > 1e-9} {
            error "$pin and OUT are on different supplies, which the V-t and C_comp decks do not handle"
        }
    }
    set vddio [dict get $voltages [rail_node $pad [dict get $pad pad]]]
    return [dict create supplies $supplies core $core vddio $vddio]
}

# The fields of a deck that drives OUT, OE_N and INP_DIS from the core
# supply, with the input buffer disabled
proc kopje::flow::driver_fields {pad corner netlist ports model levels title} {
    set values [kopje::arcs::common_fields $pad $corner $netlist $title]
    dict set values SUPPLIES [dict get $levels supplies]
    dict set values INSTANCE [kopje::deck::instance $pad $ports [iv_nodes $pad] $model]
    dict set values DATA out
    dict set values ENABLE oe_n
    dict set values DISABLE inp_dis
    dict set values CORE [format %.6g [dict get $levels core]]
    return $values
}

# One edge into the fixture to ground or to VDDIO, in a window from the
# input instant
proc kopje::flow::vt_deck {pad corner netlist ports model fixture edge window} {
    variable vt_resistance
    variable vt_input_start
    variable vt_input_ramp
    variable vt_max_step
    if {$fixture ni {ground rail}} {
        error "unknown fixture $fixture (ground or rail)"
    }
    if {$edge ni {rising falling}} {
        error "unknown edge $edge (rising or falling)"
    }
    set levels [vt_levels $pad $corner]
    set core [dict get $levels core]
    set vddio [dict get $levels vddio]
    set nodes [iv_nodes $pad]
    set v_fixture [expr {$fixture eq "ground" ? 0.0 : $vddio}]
    lassign [expr {$edge eq "rising" ? [list 0.0 $core] : [list $core 0.0]}] from to
    set wave [list 0 $from $vt_input_start $from [expr {$vt_input_start + $vt_input_ramp}] $to]
    set stop [expr {$vt_input_start + $window}]

    set values [driver_fields $pad $corner $netlist $ports $model $levels \
        [format "%s %s %s waveform into %g ohm to %s, %s" [dict get $pad name] $model $edge \
            $vt_resistance [expr {$fixture eq "ground" ? "ground" : "VDDIO"}] [dict get $corner name]]]
    dict set values PIN [dict get $nodes [dict get $pad pad]]
    dict set values DATA_WAVE [kopje::arcs::pwl $wave]
    dict set values R_FIXTURE [format %g $vt_resistance]
    dict set values V_FIXTURE [format %.6g $v_fixture]
    dict set values TABLE vt
    dict set values STEP [format %.6g [expr {$vt_max_step / 10}]]
    dict set values STOP [format %.6g $stop]
    dict set values MAX_STEP [format %.6g $vt_max_step]
    return [list [kopje::deck::render [kopje::deck::template vt] $values vt] \
        [dict create start $vt_input_start window $window stop [deck_time $stop] \
            v_fixture $v_fixture vddio $vddio]]
}

# The pad's waveform in a V-t run, and whether it settled in its window
proc kopje::flow::vt_waveform {pad result plan} {
    variable vt_settle_share
    variable vt_settle_tail
    set node [kopje::deck::node [dict get $pad pad]]
    set data [kopje::spiceout::read_table [dict get $result tables vt]]
    set times [kopje::spiceout::column $data time]
    set values [kopje::spiceout::column $data "v($node)"]
    set start [dict get $plan start]
    set end [expr {min([dict get $plan stop], [lindex $times end])}]
    set settle [kopje::vt::settled $times $values $start $end $vt_settle_share $vt_settle_tail]
    return [dict create times $times values $values end $end settle $settle]
}

# the netlist and ports of a family's V-t and C_comp decks, with the pool
proc kopje::flow::vt_setup {pad netlist} {
    if {$netlist eq ""} {
        set netlist [netlist_path $pad]
    }
    pool_start
    return [list $netlist [ports $pad $netlist]]
}

# The decks of a family's first round: every edge into both fixtures at
# the first window, and the C_comp deck of every corner. Returns
# {corner fixture edge} and {corner ccomp} -> {id plan}.
proc kopje::flow::vt_submit {pad model family {netlist ""}} {
    variable vt_windows
    variable vt_fixtures
    variable vt_edges
    set name [dict get $pad name]
    lassign [vt_setup $pad $netlist] netlist ports
    set jobs [dict create]
    foreach corner [family_corners $pad $family] {
        set corner_name [dict get $corner name]
        foreach fixture $vt_fixtures {
            foreach edge $vt_edges {
                lassign [vt_deck $pad $corner $netlist $ports $model $fixture $edge \
                    [dict get $vt_windows $fixture $edge]] deck plan
                dict set jobs [list $corner_name $fixture $edge] [dict create plan $plan \
                    id [submit_once $deck [dict get $corner temp] \
                        "$name $model $edge into $fixture fixture $corner_name"]]
            }
        }
        lassign [ccomp_deck $pad $corner $netlist $ports $model] deck plan
        dict set jobs [list $corner_name ccomp] [dict create plan $plan \
            id [submit_once $deck [dict get $corner temp] "$name $model C_comp $corner_name"]]
    }
    return $jobs
}

# Every edge of a family into both fixtures, each run until the pad
# settles. An unsettled run is repeated with its window doubled, at most
# vt_doublings times. Returns {corner fixture edge} -> run, where a run
# holds the corner, plan, result, doublings and waveform.
proc kopje::flow::vt_runs {pad model family {netlist ""}} {
    variable vt_windows
    variable vt_fixtures
    variable vt_edges
    set name [dict get $pad name]
    lassign [vt_setup $pad $netlist] netlist ports
    set pending {}
    foreach corner [family_corners $pad $family] {
        foreach fixture $vt_fixtures {
            foreach edge $vt_edges {
                lappend pending [dict create corner $corner fixture $fixture edge $edge doublings 0]
            }
        }
    }

    set runs [dict create]
    while {[llength $pending]} {
        set jobs {}
        foreach request $pending {
            dict with request {}
            set window [expr {[dict get $vt_windows $fixture $edge] * 2 ** $doublings}]
            lassign [vt_deck $pad $corner $netlist $ports $model $fixture $edge $window] deck plan
            set id [submit_once $deck [dict get $corner temp] \
                "$name $model $edge into $fixture fixture [dict get $corner name][expr {$doublings
                    ? " window [format %g [expr {$window / 1e-9}]] ns" : ""}]"]
            lappend jobs [dict merge $request [dict create id $id plan $plan]]
        }
        kopje::pool::wait {*}[lmap job $jobs {dict get $job id}]
        set pending {}
        foreach job $jobs {
            dict with job {}
            set result [ok_result $id]
            set waveform [vt_waveform $pad $result $plan]
            set key [list [dict get $corner name] $fixture $edge]
            set what "$name $model $edge into the $fixture fixture at [dict get $corner name]"
            set verdict [vt_verdict $what [dict get $waveform settle] [dict get $plan window] $doublings]
            if {$verdict ne "settled"} {
                log $verdict
                lappend pending [dict create corner $corner fixture $fixture edge $edge \
                    doublings [expr {$doublings + 1}]]
                continue
            }
            dict set runs $key [dict create corner $corner plan $plan result $result \
                doublings $doublings waveform $waveform]
        }
    }
    return $runs
}

# "settled" for a run that settled, the reason to double the window for
# one that did not, and an error for one that has used every doubling
proc kopje::flow::vt_verdict {what settle window doublings} {
    variable vt_doublings
    if {[dict get $settle settled]} {
        return settled
    }
    set moved [format "moves %.3g mV over the last tenth of its %g ns window, more than %.3g mV" \
        [expr {[dict get $settle movement] / 1e-3}] [expr {$window / 1e-9}] \
        [expr {[dict get $settle limit] / 1e-3}]]
    if {$doublings >= $vt_doublings} {
        error "$what never settles: after $doublings doublings the pad still $moved"
    }
    return "$what: the pad $moved; doubling the window"
}

# One waveform table of the family: each column resampled on the common
# time base, which covers the longest window of the three, and the rows
# placed jointly. A corner whose run ended earlier had settled, so its
# column holds its last value to the end. Returns the lattice, the
# columns, the reduction and the span.
proc kopje::flow::vt_table {runs order fixture edge} {
    variable vt_points
    variable vt_share
    variable vt_rows
    set span 0.0
    foreach corner_name $order {
        set plan [dict get $runs [list $corner_name $fixture $edge] plan]
        set span [expr {max($span, [dict get $plan window])}]
    }
    set lattice [kopje::vt::lattice $span $vt_points]
    set columns {}
    foreach corner_name $order {
        set run [dict get $runs [list $corner_name $fixture $edge]]
        set waveform [dict get $run waveform]
        lappend columns [kopje::vt::resample [dict get $waveform times] [dict get $waveform values] \
            [dict get $run plan start] $lattice [dict get $waveform end]]
    }
    if {[catch {kopje::vt::reduce $lattice $columns $vt_share $vt_rows} reduced]} {
        error "the $edge waveform into the $fixture fixture: $reduced"
    }
    return [dict create lattice $lattice columns $columns reduced $reduced span $span]
}

# C_comp deck: the charge run and an AC run at every bias point
proc kopje::flow::ccomp_deck {pad corner netlist ports model} {
    variable ccomp_hold
    variable ccomp_ramp
    variable ccomp_max_step
    variable ccomp_biases
    variable ccomp_frequency
    variable ccomp_gmin
    set levels [vt_levels $pad $corner]
    set vddio [dict get $levels vddio]
    set nodes [iv_nodes $pad]
    set pin [dict get $nodes [dict get $pad pad]]

    set up_start $ccomp_hold
    set top [expr {$up_start + $ccomp_ramp}]
    set down_start [expr {$top + $ccomp_hold}]
    set bottom [expr {$down_start + $ccomp_ramp}]
    set stop [expr {$bottom + $ccomp_hold}]
    set wave [list 0 0 $up_start 0 $top $vddio $down_start $vddio $bottom 0 $stop 0]

    set frequency [format %g $ccomp_frequency]
    set tables [list "* table charge tran stop=[format %.6g $stop]"]
    set runs {}
    set biases {}
    for {set index 0} {$index < $ccomp_biases} {incr index} {
        set bias [format %.6g [expr {$vddio * $index / ($ccomp_biases - 1.0)}]]
        lappend biases $bias
        set table cap_$index
        lappend tables "* table $table ac start=$frequency stop=$frequency points=1"
        lappend runs "alter @vpad\[pwl\] = \[ 0 $bias 1 $bias \]" "alter vpad dc = $bias" \
            "ac lin 1 $frequency $frequency" \
            "let capacitance = real(-imag(i(vpad)) / (2 * pi * real(frequency)))" \
            "wrdata $table.txt capacitance"
    }

    set values [driver_fields $pad $corner $netlist $ports $model $levels \
        "[dict get $pad name] $model C_comp, driver off, [dict get $corner name]"]
    dict set values GMIN [format %g $ccomp_gmin]
    dict set values PIN $pin
    dict set values PAD_WAVE [kopje::arcs::pwl $wave]
    dict set values TABLES [join $tables \n]
    dict set values STEP [format %.6g [expr {$ccomp_max_step / 10}]]
    dict set values STOP [format %.6g $stop]
    dict set values MAX_STEP [format %.6g $ccomp_max_step]
    dict set values CHARGE charge
    dict set values RUNS [join $runs \n]
    return [list [kopje::deck::render [kopje::deck::template ccomp] $values ccomp] \
        [dict create up [list [deck_time $up_start] [deck_time $top]] \
            down [list [deck_time $down_start] [deck_time $bottom]] vddio $vddio biases $biases]]
}

# C_comp of one corner by both methods. The charge is taken on the ramp
# up and on the ramp down, each less the static current of the I-V sweep
# with the driver off at the same pad voltage, and the two are averaged.
proc kopje::flow::ccomp_figures {pad result plan fine} {
    set node [kopje::deck::node [dict get $pad pad]]
    set data [kopje::spiceout::read_table [dict get $result tables charge]]
    set times [kopje::spiceout::column $data time]
    set volts [kopje::spiceout::column $data "v($node)"]

    # ngspice's i(vpad) flows into the source's positive pin, out of the pad
    set amps [lmap value [kopje::spiceout::column $data "i(vpad)"] {expr {-$value}}]
    set static_volts [dict get $fine volts]
    set static_amps [dict get $fine off]
    set up [kopje::vt::charge_capacitance $times $volts $amps {*}[dict get $plan up] \
        $static_volts $static_amps]
    set down [kopje::vt::charge_capacitance $times $volts $amps {*}[dict get $plan down] \
        $static_volts $static_amps]
    set charge [expr {($up + $down) / 2.0}]

    set capacitances {}
    set index 0
    foreach bias [dict get $plan biases] {
        set table [kopje::spiceout::read_table [dict get $result tables cap_$index]]
        set value [lindex [kopje::spiceout::column $table capacitance] 0]
        if {![string is double -strict $value] || $value <= 0} {
            error "the AC run at $bias V gives no positive capacitance (\"$value\")"
        }
        lappend capacitances $value
        incr index
    }
    set ac [kopje::vt::average_capacitance [dict get $plan biases] $capacitances]
    return [dict create up $up down $down charge $charge ac $ac biases [dict get $plan biases] \
        capacitances $capacitances]
}

# The kit's shipped capacitance of a pin at one of its corners, in farads
proc kopje::flow::kit_pin_capacitance {pad corner_name pin} {
    set stem [dict get $pad liberty]
    set corner [kopje::corners::find [kopje::corners::shipped $stem] $corner_name]
    set path [kopje::kit::path io_lib [dict get $corner file]]
    set library [kopje::liberty::parse $path]
    kopje::kitref::units $path $library
    set cell [kopje::kitref::named $path [dict get $library body] cell [dict get $pad subckt] "in the library"]
    set group [kopje::kitref::named $path [dict get $cell body] pin $pin "in cell [dict get $pad subckt]"]
    set value [kopje::kitref::value $path $group capacitance]
    if {![kopje::liberty::is_number $value] || $value <= 0} {
        error "$path: pin $pin has no capacitance that can be read (\"$value\")"
    }
    return [expr {$value * 1e-12}]
}

# Waveforms, [Ramp] and C_comp of one model over a family, in the
# writer's form, with the lines of the report. COLUMNS maps typ, min and
# max to corner names; FINES holds each corner's I-V fine data.
proc kopje::flow::vt_model {pad model family columns corners fines} {
    variable vt_resistance
    variable vt_input_ramp
    variable vt_fixtures
    variable vt_edges
    variable vt_points
    variable vt_share
    variable ramp_low
    variable ramp_high
    variable ccomp_limit
    variable ccomp_kit_corner
    set name [dict get $pad name]
    set order [lmap column {typ min max} {dict get $columns $column}]
    set submitted [vt_submit $pad $model $family]
    set runs [vt_runs $pad $model $family]
    set lines {}

    lappend lines "## $model: waveform runs" ""
    lappend lines [format "%-22s %-7s %-7s %8s %9s %10s %10s %-8s %s" corner fixture edge window_ns \
        doublings swing_V moved_mV method key]
    dict for {key run} $runs {
        lassign $key corner_name fixture edge
        set settle [dict get $run waveform settle]
        set result [dict get $run result]
        lappend lines [format "%-22s %-7s %-7s %8g %9d %10.4f %10.4f %-8s %s %s" $corner_name $fixture \
            $edge [expr {[dict get $run plan window] / 1e-9}] [dict get $run doublings] \
            [dict get $settle swing] [expr {[dict get $settle movement] / 1e-3}] \
            [join [dict get $result methods] ,] [string range [dict get $result key] 0 15] \
            [expr {[dict get $result cached] ? "cached" : "ran"}]]
    }

    # tables on the family's time base
    lappend lines "" "## $model: waveform tables ($vt_points points a run, rows within\
        [format %g [expr {100 * $vt_share}]]% of each column's swing)" ""
    lappend lines [format "%-7s %-7s %8s %5s  %s" fixture edge span_ns rows \
        "worst departure typ, min, max (mV, % of swing)"]
    set waveforms {}
    set tables [dict create]
    foreach edge $vt_edges {
        foreach fixture $vt_fixtures {
            set table [vt_table $runs $order $fixture $edge]
            dict set tables [list $fixture $edge] $table
            set reduced [dict get $table reduced]
            set departures {}
            foreach departure [dict get $reduced departure] {
                lassign $departure volts share
                lappend departures [format "%.3f mV %.3f%%" [expr {$volts / 1e-3}] [expr {100 * $share}]]
            }
            lappend lines [format "%-7s %-7s %8g %5d  %s" $fixture $edge [expr {[dict get $table span] / 1e-9}] \
                [llength [dict get $reduced rows]] [join $departures {, }]]

            set fixture_volts [lmap corner_name $order {
                expr {$fixture eq "ground" ? 0.0 : [dict get $corners $corner_name supplies VDDIO]}
            }]
            lassign $fixture_volts v_typ v_min v_max
            set swings [lmap swing [dict get $reduced swings] {format %.4f $swing}]
            lappend waveforms [dict create edge $edge r_fixture $vt_resistance \
                v_fixture $v_typ v_fixture_min $v_min v_fixture_max $v_max \
                rows [dict get $reduced rows] \
                comments [list [format "achieved departure %s of the swing (typ, min, max)" \
                    [join [lmap departure [dict get $reduced departure] {
                        format %.3f%% [expr {100 * [lindex $departure 1]}]
                    }] {, }]]]]
        }
    }

    # [Ramp]: the rising edge into the fixture to ground and the falling
    # edge into the fixture to VDDIO
    lappend lines "" "## $model: \[Ramp\] into $vt_resistance ohm, from the\
        [format %g [expr {100 * $ramp_low}]]% and [format %g [expr {100 * $ramp_high}]]% points" ""
    lappend lines [format "%-22s %-7s %10s %10s %10s %10s" corner edge start_V end_V dV_V dt_ns]
    set ramp [dict create r_load $vt_resistance]
    foreach key {dv_dt_r dv_dt_f} edge $vt_edges fixture $vt_fixtures {
        set table [dict get $tables [list $fixture $edge]]
        set entries {}
        foreach corner_name $order column [dict get $table columns] {
            set measured [kopje::vt::ramp [dict get $table lattice] $column $ramp_low $ramp_high]
            lappend entries [list [dict get $measured dv] [dict get $measured dt]]
            lappend lines [format "%-22s %-7s %10.4f %10.4f %10.4f %10.4f" $corner_name $edge \
                [dict get $measured start] [dict get $measured end] [dict get $measured dv] \
                [expr {[dict get $measured dt] / 1e-9}]]
        }
        dict set ramp $key $entries
    }

    # C_comp by charge and by AC, each corner
    lappend lines "" "## $model: C_comp with the driver off and INP_DIS high (pF)" ""
    lappend lines [format "%-22s %9s %9s %9s %9s %8s" corner up down charge ac_mean difference]
    set values [dict create]
    foreach corner_name $order {
        dict with submitted [list $corner_name ccomp] {}
        kopje::pool::wait $id
        set figures [ccomp_figures $pad [ok_result $id] $plan [dict get $fines $corner_name]]
        set agreement [kopje::vt::agree [dict get $figures charge] [dict get $figures ac] $ccomp_limit]
        lappend lines [format "%-22s %9.4f %9.4f %9.4f %9.4f %7.2f%%" $corner_name \
            [expr {[dict get $figures up] / 1e-12}] [expr {[dict get $figures down] / 1e-12}] \
            [expr {[dict get $figures charge] / 1e-12}] [expr {[dict get $figures ac] / 1e-12}] \
            [expr {100 * [dict get $agreement difference]}]]
        lappend lines "    AC at [join [lmap bias [dict get $figures biases] value [dict get $figures capacitances] {
            format "%.3f V %.4f" $bias [expr {$value / 1e-12}]
        }] {, }] pF"
        if {![dict get $agreement agree]} {
            write_report $name vt_$family.txt $lines
            error [format "%s %s %s: C_comp by charge (%.4f pF) and by AC over the swing (%.4f pF) differ by\
                %.2f%%, more than %g%%" $name $model $corner_name [expr {[dict get $figures charge] / 1e-12}] \
                [expr {[dict get $figures ac] / 1e-12}] [expr {100 * [dict get $agreement difference]}] \
                [expr {100 * $ccomp_limit}]]
        }
        dict set values $corner_name [dict get $figures charge]
    }
    set ccomp [kopje::vt::ccomp_columns $values [dict get $columns typ]]
    set kit [kit_pin_capacitance $pad $ccomp_kit_corner [dict get $pad pad]]
    set ours [dict get $values $ccomp_kit_corner]
    lappend lines "C_comp typ [dict get $ccomp corners typ], min [dict get $ccomp corners min] (smallest),\
        max [dict get $ccomp corners max] (largest)"
    lappend lines [format "kit's PAD capacitance at %s: %.4f pF; our C_comp there %.4f pF (%+.4f pF, %+.1f%%)" \
        $ccomp_kit_corner [expr {$kit / 1e-12}] [expr {$ours / 1e-12}] [expr {($ours - $kit) / 1e-12}] \
        [expr {100 * ($ours - $kit) / $kit}]]

    set comments [list "C_comp typ is the value at [dict get $ccomp corners typ]," \
        "min the smallest, at [dict get $ccomp corners min]," \
        "max the largest, at [dict get $ccomp corners max]."]
    lappend comments [format "At %s C_comp is %.4f pF, and the kit's" $ccomp_kit_corner \
        [expr {$ours / 1e-12}]] [format "Liberty gives PAD %.4f pF." [expr {$kit / 1e-12}]]
    return [dict create c_comp [lmap column {typ min max} {format %.6g [dict get $ccomp $column]}] \
        ramp $ramp waveforms $waveforms comments $comments lines $lines]
}

# kopje check endpoint: the written file's waveforms and [Ramp] against
# the load lines on its own I-V tables, at every column of the family.
# Returns the check's result; a miss is a figure, which the caller judges.
proc kopje::flow::endpoint_check {pad model family} {
    package require kopje::endpoint
    global env
    set name [dict get $pad name]
    set path [ibis_path $pad $family]

    # Under signoff the file must come from the netlist that signoff names,
    # because no simulation here would notice another one.
    if {[info exists env(SIGNOFF_NETLIST)]} {
        set ours [netlist_path $pad]
        set theirs [signoff_netlist]
        if {[read_text $ours netlist] ne [read_text $theirs netlist]} {
            error "$path was characterised on $ours, and signoff names $theirs, which differs from it"
        }
    }
    lassign [written_model $pad $model $family] data found
    set model_name [dict get $found name]
    set corners [dict create]
    foreach corner [family_corners $pad $family] {
        set column [kopje::ibis::column_for $data $model_name [dict get $corner temp] \
            [dict get $corner supplies VDDIO]]
        dict set corners $column [dict get $corner name]
    }
    set left_out [dict keys [playback_left_out $pad $family]]
    set result [kopje::endpoint::check $data $model_name $corners $left_out]
    set lines [kopje::endpoint::report $result $name]
    set lines [linsert $lines 0 "# $model_name endpoint check of [file tail $path]: first and last\
        points and \[Ramp\] against the load lines on its I-V tables, bound 1% of the swing"]
    foreach column [lreverse $left_out] {
        set lines [linsert $lines 1 "the $column column's waveforms and \[Ramp\] are left out of the file after its\
            playback missed, and are NA there"]
    }
    write_report $name endpoint_$family.txt $lines
    puts [join $lines \n]
    return $result
}
