# Playback of the IBIS model against the transistor sweeps
package require Tcl 8.6
package require kopje::deck
package require kopje::spiceout
package require kopje::ibis
package require kopje::vt
package require kopje::switching
package provide kopje::playback 0.1

namespace eval kopje::playback {
    namespace export midpoints clamp_dc_deck clamp_dc_read clamp_dc_judge clamp_dc_report bound

    # ground-referenced and rail-referenced tables
    variable reference {Pulldown ground Pullup rail GND_clamp ground POWER_clamp rail}
    variable columns {typ 1 min 2 max 3}
    variable states {low high off}
    variable sums {
        low  {Pulldown GND_clamp POWER_clamp}
        high {Pullup GND_clamp POWER_clamp}
        off  {GND_clamp POWER_clamp}
    }
}

proc kopje::playback::number {what value} {
    if {![kopje::spiceout::is_number $value]} {
        error "playback: $what \"$value\" is not a number"
    }
    return [expr {double($value)}]
}

proc kopje::playback::check_tables {tables} {
    variable reference
    if {![string is list $tables] || [llength $tables] % 2} {
        error "playback: the tables are not a dict of name and rows"
    }
    if {[dict size $tables] == 0} {
        error "playback: no tables given"
    }
    dict for {name rows} $tables {
        if {![dict exists $reference $name]} {
            error "playback: unknown table $name (known: [join [dict keys $reference] {, }])"
        }
        if {![string is list $rows] || [llength $rows] < 2} {
            error "playback: table $name needs at least two rows"
        }
        foreach row $rows {
            if {![string is list $row] || [llength $row] < 2} {
                error "playback: row \"$row\" of table $name has no current"
            }
            number "voltage of table $name" [lindex $row 0]
        }
    }
}

# probe points

proc kopje::playback::midpoints {tables vddio step low high} {
    variable reference
    check_tables $tables
    set vddio [number VDDIO $vddio]
    set step [number "sweep step" $step]
    set low [number "lower sweep end" $low]
    set high [number "upper sweep end" $high]
    if {$vddio <= 0} {
        error "playback: VDDIO must be positive, not $vddio"
    }
    if {$step <= 0} {
        error "playback: the sweep step must be positive, not $step"
    }
    if {$low >= $high} {
        error "playback: the sweep range $low V to $high V is empty"
    }

    # Snap to the sweep's own lattice and keep lattice indices, so that two
    # midpoints on the same sweep point merge exactly.
    set slack [expr {1e-9 * max(1.0, abs($low), abs($high))}]
    set indices [dict create]
    dict for {name rows} $tables {
        foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
            set middle [expr {([lindex $previous 0] + [lindex $row 0]) / 2.0}]
            if {[dict get $reference $name] eq "rail"} {
                set middle [expr {$vddio - $middle}]
            }
            set index [expr {round($middle / $step)}]
            set volts [expr {$index * $step}]
            if {$volts >= $low - $slack && $volts <= $high + $slack} {
                dict set indices $index 1
            }
        }
    }
    set points [lmap index [lsort -integer [dict keys $indices]] {
        expr {double([format %.12g [expr {$index * $step}]])}
    }]

    # both clamp regions
    set below 0
    set above 0
    foreach volts $points {
        if {$volts >= -$vddio - $slack && $volts < 0} {
            incr below
        }
        if {$volts > $vddio && $volts <= 2 * $vddio + $slack} {
            incr above
        }
    }
    if {$below == 0} {
        error "playback: no midpoint lies between [format %g [expr {-$vddio}]] V and 0 V,\
            so the ground clamp region goes untested"
    }
    if {$above == 0} {
        error "playback: no midpoint lies between [format %g $vddio] V and\
            [format %g [expr {2 * $vddio}]] V, so the power clamp region goes untested"
    }
    return $points
}

# clamp DC deck

# pwl pairs on continuation lines of 80 characters
proc kopje::playback::pwl_lines {opening pairs} {
    set lines [list $opening]
    set line "+"
    set count [llength $pairs]
    set index 0
    foreach pair $pairs {
        incr index
        set word [expr {$index < $count ? "$pair," : "$pair)"}]
        if {$line ne "+" && [string length "$line $word"] > 80} {
            lappend lines $line
            set line "+"
        }
        append line " " $word
    }
    lappend lines $line
    return [join $lines \n]
}

# One B source of a table on one pad, drawing its current from the pad to
# ground, so a positive value is current into the model.
proc kopje::playback::table_source {name rows column vddio pad} {
    variable reference
    variable columns
    set index [dict get $columns $column]
    set pairs {}
    set previous ""
    foreach row $rows {
        if {[llength $row] != 4} {
            error "playback: row \"$row\" of table $name is not four values (volts typ min max)"
        }
        set volts [number "voltage of table $name" [lindex $row 0]]
        set current [lindex $row $index]
        if {$current eq "NA"} {
            error "playback: the $column column of table $name is NA at $volts V"
        }
        set current [number "$column current of table $name at $volts V" $current]
        if {$previous ne "" && $volts <= $previous} {
            error "playback: the voltages of table $name do not increase ($previous V then $volts V)"
        }
        set previous $volts
        lappend pairs "[format %.10g $volts], [format %.10g $current]"
    }
    if {[dict get $reference $name] eq "rail"} {
        set argument "[format %.10g $vddio] - v($pad)"
    } else {
        set argument "v($pad)"
    }
    set source b[string map {_ ""} [string tolower $name]]$pad
    return [pwl_lines "$source $pad 0 i = pwl($argument," $pairs]
}

proc kopje::playback::clamp_dc_deck {fields tables column vddio volts} {
    variable reference
    variable columns
    variable sums
    if {[catch {dict size $fields}]} {
        error "playback: the deck fields are not a dict: $fields"
    }
    set values [dict create]
    foreach key {TITLE TEMP SOLVER} {
        if {![dict exists $fields $key]} {
            error "playback: the deck fields lack $key"
        }
        dict set values $key [dict get $fields $key]
    }

    # common_fields also names the models and a netlist, which this deck,
    # having no transistors, does not load
    foreach key [dict keys $fields] {
        if {$key ni {TITLE MODELS PROCESS TEMP SOLVER NETLIST}} {
            error "playback: the deck has no field $key"
        }
    }
    check_tables $tables
    foreach name [dict keys $reference] {
        if {![dict exists $tables $name]} {
            error "playback: the model lacks its $name table"
        }
    }
    if {![dict exists $columns $column]} {
        error "playback: unknown column \"$column\" (the columns are typ, min and max)"
    }
    set vddio [number VDDIO $vddio]
    if {$vddio <= 0} {
        error "playback: VDDIO must be positive, not $vddio"
    }
    if {![string is list $volts] || [llength $volts] < 2} {
        error "playback: the clamp DC sweep needs at least two pad voltages"
    }

    # pad voltage, one point a step of the index
    set pairs {}
    set index 0
    foreach value $volts {
        set value [number "pad voltage" $value]
        lappend pairs "$index, [format %.10g $value]"
        incr index
    }
    dict set values PAD_WAVE [pwl_lines "bpad pad 0 v = pwl(v(index)," $pairs]

    # three copies of the model
    foreach state {low high off} field {LOW HIGH OFF} {
        set lines {}
        foreach name [dict get $sums $state] {
            lappend lines [table_source $name [dict get $tables $name] $column $vddio pad$state]
        }
        dict set values $field [join $lines \n]
    }
    dict set values LAST [expr {[llength $volts] - 1}]
    dict set values POINTS [llength $volts]
    return [kopje::deck::render [kopje::deck::template playback_dc] $values playback_dc]
}

# results

proc kopje::playback::clamp_dc_read {path volts} {
    set table [kopje::spiceout::read_table $path]
    set swept [kopje::spiceout::column $table v(pad)]
    if {[llength $swept] != [llength $volts]} {
        error "playback: $path has [llength $swept] rows for [llength $volts] pad voltages"
    }
    foreach value $swept wanted $volts {
        set wanted [number "pad voltage" $wanted]
        if {abs($value - $wanted) > 1e-6} {
            error "playback: $path sweeps the pad to [format %.10g $value] V where $wanted V was asked for"
        }
    }
    set currents [dict create]
    foreach state {low high off} {
        dict set currents $state [lmap value [kopje::spiceout::column $table i(vmeter$state)] {
            expr {double($value)}
        }]
    }
    return $currents
}

proc kopje::playback::state_currents {what currents count} {
    variable states
    if {![string is list $currents] || [llength $currents] % 2} {
        error "playback: the $what currents are not a dict of state and currents"
    }
    foreach state [dict keys $currents] {
        if {$state ni $states} {
            error "playback: unknown driver state $state in the $what currents (known: [join $states {, }])"
        }
    }
    foreach state $states {
        if {![dict exists $currents $state]} {
            error "playback: the $what currents lack the $state state"
        }
        set values [dict get $currents $state]
        if {[llength $values] != $count} {
            error "playback: the $what currents of the $state state hold [llength $values] values\
                for $count pad voltages"
        }
        foreach value $values {
            number "$what current ($state state)" $value
        }
    }
}

# the clamp-DC bound at one transistor current
proc kopje::playback::bound {limit amps} {
    return [expr {max(2 * $limit, 0.01 * abs($amps))}]
}

proc kopje::playback::clamp_dc_judge {volts model transistor limit} {
    variable states
    if {![string is list $volts] || [llength $volts] == 0} {
        error "playback: no pad voltages to judge"
    }
    foreach value $volts {
        number "pad voltage" $value
    }
    set limit [number "departure limit" $limit]
    if {$limit <= 0} {
        error "playback: the departure limit must be positive, not $limit"
    }
    state_currents model $model [llength $volts]
    state_currents transistor $transistor [llength $volts]

    set rows {}
    set worst {}
    set ratio -1.0
    set misses 0
    foreach state $states {
        foreach value $volts played [dict get $model $state] measured [dict get $transistor $state] {
            set error [expr {double($played) - double($measured)}]
            set bound [bound $limit $measured]
            set verdict [expr {abs($error) <= $bound ? "pass" : "miss"}]
            if {$verdict eq "miss"} {
                incr misses
            }
            set row [dict create state $state volts [expr {double($value)}] model [expr {double($played)}] \
                transistor [expr {double($measured)}] error $error bound $bound verdict $verdict]
            lappend rows $row
            if {abs($error) / $bound > $ratio} {
                set ratio [expr {abs($error) / $bound}]
                set worst $row
            }
        }
    }
    return [dict create rows $rows worst $worst ratio $ratio misses $misses]
}

proc kopje::playback::clamp_dc_report {judged pad corner} {
    foreach key {rows worst ratio misses} {
        if {![dict exists $judged $key]} {
            error "playback: the judged clamp DC result lacks $key"
        }
    }
    set rows [dict get $judged rows]
    if {[llength $rows] == 0} {
        error "playback: the judged clamp DC result holds no points"
    }

    set lines {}
    foreach row $rows {
        if {[dict get $row verdict] ne "miss"} continue
        dict with row {
            lappend lines [format "clamp DC miss: pad %s, corner %s, driver %s, %.4f V:\
                model %.6f mA, transistor %.6f mA, error %.3f uA, bound %.3f uA" \
                $pad $corner $state $volts [expr {1e3 * $model}] [expr {1e3 * $transistor}] \
                [expr {1e6 * $error}] [expr {1e6 * $bound}]]
        }
    }

    # summary and signoff figures
    set worst [dict get $judged worst]
    set error [expr {1e6 * abs([dict get $worst error])}]
    lappend lines [format "clamp DC: pad %s, corner %s, %d points over three driver states, %d misses,\
        worst %.3f uA against a bound of %.3f uA (driver %s, %.4f V)" \
        $pad $corner [llength $rows] [dict get $judged misses] $error \
        [expr {1e6 * [dict get $worst bound]}] [dict get $worst state] [dict get $worst volts]]
    lappend lines [format "clamp_dc_worst_ratio = %.4f" [dict get $judged ratio]]
    lappend lines [format "clamp_dc_worst_error_ua = %.4f" $error]
    lappend lines [format "clamp_dc_points = %d" [llength $rows]]
    lappend lines [format "clamp_dc_misses = %d" [dict get $judged misses]]
    return $lines
}

# transient playback

namespace eval kopje::playback {
    namespace export load_parse load_lines transient_deck edge_figures judge transient_report

    # a crossing or 20% to 80% time is bounded by the larger of these
    variable time_share 0.05
    variable time_floor 2e-12

    # A crossing is judged where a 1% of VDDIO shift of its level moves it
    # by less than half its bound; elsewhere the stretch between the two
    # shifted crossings is held to 2% of VDDIO in voltage.
    variable shift_share 0.01
    variable plateau_share 0.02

    variable levels {Vinl vinl Vmeas vmeas Vinh vinh}

    # the longest delay of one LC section of a line
    variable section_delay 10e-12
}

# A board load: a capacitor (5p, 33pF) or a lossless line of given
# impedance and delay into a capacitor (50,1n,5p)
proc kopje::playback::load_parse {text} {
    set words [split [string trim $text] ,]
    set values {}
    foreach word $words what [lrange {impedance delay capacitance} end-[expr {[llength $words] - 1}] end] {
        set word [string trim $word]
        if {[catch {kopje::ibis::number $word} value] || $value <= 0} {
            error "playback: the load's $what \"$word\" is not a positive number\
                (a load is a capacitor, 33p, or a line's impedance, delay and far-end capacitor, 50,1n,5p)"
        }
        lappend values $value
    }
    switch -- [llength $values] {
        1 {
            lassign $values capacitance
            return [dict create kind capacitor capacitance $capacitance \
                name [format "%g pF" [expr {$capacitance / 1e-12}]] \
                key [format "%gpF" [expr {$capacitance / 1e-12}]]]
        }
        3 {
            lassign $values impedance delay capacitance
            return [dict create kind line impedance $impedance delay $delay capacitance $capacitance \
                name [format "%g ohm line, %g ns, into %g pF" $impedance [expr {$delay / 1e-9}] \
                    [expr {$capacitance / 1e-12}]] \
                key [format "%gohm_%gns_%gpF" $impedance [expr {$delay / 1e-9}] [expr {$capacitance / 1e-12}]]]
        }
        default {
            error "playback: \"$text\" is not a load (a capacitor, 33p, or a line's impedance,\
                delay and far-end capacitor, 50,1n,5p)"
        }
    }
}

# The load's cards on PAD, and the nodes to record. A line is a ladder of
# LC sections of at most section_delay each: ngspice's ideal line (T)
# keeps setting breakpoints one delay after every change of slope, and at
# tt_tt_025C_1v80_1v80 the transistor deck then steps by 20 mV at those
# breakpoints and never settles (doc/playback.rst).
proc kopje::playback::load_lines {load pad} {
    variable section_delay
    set capacitance [format %.6g [dict get $load capacitance]]
    if {[dict get $load kind] eq "capacitor"} {
        return [list "cload $pad 0 $capacitance" [list $pad]]
    }
    set impedance [dict get $load impedance]
    set delay [dict get $load delay]
    set sections [expr {int(ceil($delay / $section_delay - 1e-9))}]
    set inductance [format %.6g [expr {$impedance * $delay / $sections}]]
    set shunt [format %.6g [expr {$delay / $impedance / $sections}]]
    set lines [list "* [format %g $impedance] ohm, [format %g [expr {$delay / 1e-9}]] ns, as $sections LC sections"]
    set from $pad
    for {set index 1} {$index <= $sections} {incr index} {
        set to [expr {$index == $sections ? "far" : "line$index"}]
        lappend lines "lline$index $from $to $inductance" "cline$index $to 0 $shunt"
        set from $to
    }
    lappend lines "cfar far 0 $capacitance"
    return [list [join $lines \n] [list $pad far]]
}

# A coefficient as a PWL voltage source over both edges: the rising
# solve from RISE, the falling one from FALL, the rising edge's first
# value before it
proc kopje::playback::coefficient_source {name rising falling key rise fall} {
    set pairs [list "0 [format %.8g [lindex [dict get $rising $key] 0]]"]
    foreach {start solved} [list $rise $rising $fall $falling] {
        foreach time [dict get $solved times] value [dict get $solved $key] {
            lappend pairs "[format %.10g [expr {$start + $time}]] [format %.8g $value]"
        }
    }
    set last -1.0
    foreach pair $pairs {
        set time [lindex $pair 0]
        if {$time <= $last} {
            error "playback: the $key breakpoints do not increase at $time s; the rising\
                coefficients must end before the falling edge starts"
        }
        set last $time
    }
    set text [pwl_lines "v$name $name 0 pwl(" $pairs]
    return [string map {"," ""} $text]
}

# The played-back model on a load: both edges in one transient, the
# rising input instant at RISE and the falling one at FALL
proc kopje::playback::transient_deck {fields model column rising falling load plan} {
    variable reference
    set values [dict create]
    foreach key {TITLE TEMP SOLVER} {
        if {![dict exists $fields $key]} {
            error "playback: the deck fields lack $key"
        }
        dict set values $key [dict get $fields $key]
    }
    foreach key {rise fall stop step max_step} {
        if {![dict exists $plan $key]} {
            error "playback: the plan lacks $key"
        }
    }
    set vcc [dict get $rising vcc]
    if {abs($vcc - [dict get $falling vcc]) > 1e-9} {
        error "playback: the rising and falling coefficients are of different columns"
    }
    set tables [dict create]
    foreach name [dict keys $reference] {
        if {![dict exists $model tables $name]} {
            error "playback: the model lacks its $name table"
        }
        dict set tables $name [dict get $model tables $name rows]
    }
    check_tables $tables

    set sources {}
    foreach name {Pullup Pulldown GND_clamp POWER_clamp} scale {ku kd "" ""} {
        set text [table_source $name [dict get $tables $name] $column $vcc die]
        if {$scale ne ""} {
            set text [regsub {i = pwl\(} $text "i = v($scale) * pwl("]
        }
        lappend sources $text
    }
    lassign [load_lines $load die] load_text probes
    dict set values KU [coefficient_source ku $rising $falling ku [dict get $plan rise] [dict get $plan fall]]
    dict set values KD [coefficient_source kd $rising $falling kd [dict get $plan rise] [dict get $plan fall]]
    dict set values SOURCES [join $sources \n]
    dict set values C_COMP [format %.6g [dict get $rising c_comp]]
    dict set values LOAD $load_text
    dict set values STOP [format %.6g [dict get $plan stop]]
    dict set values STEP [format %.6g [dict get $plan step]]
    dict set values MAX_STEP [format %.6g [dict get $plan max_step]]
    dict set values PROBES [join [lmap node $probes {format "v(%s)" $node}]]
    return [kopje::deck::render [kopje::deck::template playback] $values playback]
}

# Samples of a waveform from FROM to TO, both ends interpolated in
proc kopje::playback::stretch {times values from to} {
    set result_times [list $from]
    set result_values [list [kopje::switching::held $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend result_times $time
            lappend result_values $value
        }
    }
    lappend result_times $to
    lappend result_values [kopje::switching::held $times $values $to]
    return [list $result_times $result_values]
}

# First time VALUES crosses LEVEL in DIRECTION (1 up, -1 down), linear
# between samples, or "" where it never does
proc kopje::playback::first_crossing {times values level direction} {
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    if {$direction * ($previous_value - $level) >= 0} {
        return $previous_time
    }
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction * ($value - $level) >= 0} {
            return [expr {$previous_time + ($level - $previous_value)
                * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return ""
}

# How far a crossing moves when its level shifts by SHIFT either way, and
# the stretch between the two shifted crossings. A shifted level that is
# never crossed moves the crossing past the window's end.
proc kopje::playback::sensitivity {times values level direction shift} {
    set at [first_crossing $times $values $level $direction]
    set end [lindex $times end]
    set move 0.0
    set low $at
    set high $at
    foreach sign {-1 1} {
        set shifted [first_crossing $times $values [expr {$level + $sign * $shift}] $direction]
        if {$shifted eq ""} {
            set move Inf
            set shifted $end
        } else {
            set move [expr {max($move, abs($shifted - $at))}]
        }
        set low [expr {min($low, $shifted)}]
        set high [expr {max($high, $shifted)}]
    }
    return [dict create move $move from $low to $high]
}

# The worst voltage difference over a stretch, at the transistor samples,
# and the transistor voltage where its slope is least there
proc kopje::playback::plateau {transistor model from to} {
    lassign $transistor times values
    lassign $model model_times model_values
    if {$to <= $from} {
        set to [expr {$from + 1e-15}]
    }
    lassign [stretch $times $values $from $to] span_times span_values
    set worst 0.0
    foreach time $span_times value $span_values {
        set worst [expr {max($worst, abs([kopje::switching::held $model_times $model_values $time] - $value))}]
    }
    set least Inf
    set level [lindex $span_values 0]
    foreach t0 [lrange $span_times 0 end-1] t1 [lrange $span_times 1 end] \
            v0 [lrange $span_values 0 end-1] v1 [lrange $span_values 1 end] {
        if {$t1 <= $t0} continue
        set slope [expr {abs($v1 - $v0) / ($t1 - $t0)}]
        if {$slope < $least} {
            set least $slope
            set level [expr {($v0 + $v1) / 2.0}]
        }
    }
    return [dict create error $worst volts $level]
}

proc kopje::playback::time_bound {time} {
    variable time_share
    variable time_floor
    return [expr {max($time_share * abs($time), $time_floor)}]
}

# The figures of one edge at one node. TRANSISTOR and MODEL are {times
# values} from the input instant (t = 0) to the window's end; LEVELS maps
# Vinl, Vmeas and Vinh to volts. Returns one row a figure.
proc kopje::playback::edge_figures {transistor model edge vddio levels} {
    variable time_share
    variable shift_share
    variable plateau_share
    if {$edge ni {rising falling}} {
        error "playback: unknown edge \"$edge\" (rising or falling)"
    }
    foreach wave [list $transistor $model] what {transistor model} {
        if {![string is list $wave] || [llength $wave] != 2} {
            error "playback: the $what waveform is not times and values"
        }
        lassign $wave times values
        if {[catch {kopje::vt::waveform $times "$what voltages" $values} message]} {
            error "playback: the $what waveform: [regsub {^vt: } $message {}]"
        }
    }
    set vddio [number VDDIO $vddio]
    if {$vddio <= 0} {
        error "playback: VDDIO must be positive, not $vddio"
    }
    set direction [expr {$edge eq "rising" ? 1 : -1}]
    set shift [expr {$shift_share * $vddio}]
    set voltage_bound [expr {$plateau_share * $vddio}]
    lassign $transistor times values
    lassign $model model_times model_values
    set end [lindex $times end]
    set rows {}

    # thresholds
    foreach name {Vinl Vmeas Vinh} {
        if {![dict exists $levels $name]} {
            error "playback: no $name given"
        }
        set level [number $name [dict get $levels $name]]
        set at [first_crossing $times $values $level $direction]
        if {$at eq ""} {
            error [format "playback: the transistor waveform of the %s edge never crosses %s (%.4f V)" \
                $edge $name $level]
        }
        set played [first_crossing $model_times $model_values $level $direction]
        set crossed [expr {$played ne ""}]
        if {!$crossed} {
            set played $end
        }
        set bound [time_bound $at]
        set sense [sensitivity $times $values $level $direction $shift]
        set row [dict create figure $name level $level transistor $at model $played crossed $crossed \
            error [expr {$played - $at}] bound $bound move [dict get $sense move]]
        if {[dict get $sense move] < $bound / 2.0} {
            dict set row judged 1
            dict set row ratio [expr {abs($played - $at) / $bound}]
        } else {
            set flat [plateau $transistor $model [dict get $sense from] [dict get $sense to]]
            dict set row judged 0
            dict set row plateau [dict get $flat volts]
            dict set row stretch [list [dict get $sense from] [dict get $sense to]]
            dict set row volts_error [dict get $flat error]
            dict set row volts_bound $voltage_bound
            dict set row ratio [expr {[dict get $flat error] / $voltage_bound}]
        }
        lappend rows $row
    }

    # 20% to 80% of each waveform's own swing
    set times_of {}
    foreach wave [list $transistor $model] {
        lassign $wave wave_times wave_values
        set from [lindex $wave_values 0]
        set to [lindex $wave_values end]
        set points {}
        foreach share {0.2 0.8} {
            set level [expr {$from + $share * ($to - $from)}]
            set at ""
            if {$direction * ($to - $from) > 0} {
                set at [first_crossing $wave_times $wave_values $level $direction]
            }
            lappend points $level $at
        }
        lappend times_of $points
    }
    lassign [lindex $times_of 0] low_level low high_level high
    lassign [lindex $times_of 1] -> model_low -> model_high
    if {$low eq "" || $high eq "" || $direction * ($high_level - $low_level) <= 0} {
        error "playback: the transistor waveform of the $edge edge has no 20% to 80% time"
    }
    set duration [expr {$high - $low}]
    set crossed [expr {$model_low ne "" && $model_high ne ""}]
    set played [expr {$crossed ? $model_high - $model_low : $end}]
    set bound [time_bound $duration]
    # The 20% to 80% time is always held to its time bound, so a slow edge
    # cannot pass on a plateau's voltage.
    set row [dict create figure 20-80 level [list $low_level $high_level] transistor $duration \
        model $played crossed $crossed error [expr {$played - $duration}] bound $bound judged 1 \
        ratio [expr {abs($played - $duration) / $bound}]]
    lappend rows $row
    return $rows
}

# The worst of every figure, split into crossings and 20% to 80% times.
# ROWS come from edge_figures, each with its load, edge and node added.
proc kopje::playback::judge {rows} {
    if {![string is list $rows] || [llength $rows] == 0} {
        error "playback: no figures to judge"
    }
    set worst [dict create crossing {} transition {}]
    set ratios [dict create crossing -1.0 transition -1.0]
    set misses {}
    set not_judged {}
    foreach row $rows {
        foreach key {load edge node figure judged ratio transistor model bound} {
            if {![dict exists $row $key]} {
                error "playback: a figure lacks its $key"
            }
        }
        set ratio [dict get $row ratio]
        if {![string is double -strict $ratio] || [catch {expr {$ratio * 0.0}}] || $ratio < 0} {
            error "playback: the ratio \"$ratio\" of a figure is not a number of at least zero"
        }
        set kind [expr {[dict get $row figure] eq "20-80" ? "transition" : "crossing"}]
        if {$ratio > [dict get $ratios $kind]} {
            dict set ratios $kind $ratio
            dict set worst $kind $row
        }
        if {$ratio > 1} {
            lappend misses $row
        }
        if {![dict get $row judged]} {
            lappend not_judged $row
        }
    }
    foreach kind {crossing transition} {
        if {[dict get $ratios $kind] < 0} {
            error "playback: the figures hold no [expr {$kind eq "crossing" ? "threshold crossing" : "20% to 80% time"}]"
        }
    }
    return [dict create rows $rows worst $worst ratios $ratios misses $misses not_judged $not_judged]
}

# Whether a played-back column may be written: every figure within its
# bound
proc kopje::playback::written {judged} {
    return [expr {[llength [dict get $judged misses]] == 0}]
}

proc kopje::playback::where {row pad corner} {
    return [format "pad %s, corner %s, %s edge, %s, %s" $pad $corner [dict get $row edge] \
        [dict get $row load] [expr {[dict get $row node] eq "far" ? "far end" : "pad"}]]
}

proc kopje::playback::describe {row} {
    set figure [dict get $row figure]
    set name [expr {$figure eq "20-80" ? "20% to 80% time" : "$figure crossing"}]
    if {[dict get $row judged]} {
        set error [dict get $row error]
        set text [format "%s: transistor %.4f ns, model %.4f ns, error %+.4f ns (%+.2f%%), bound %.4f ns" \
            $name [expr {[dict get $row transistor] / 1e-9}] [expr {[dict get $row model] / 1e-9}] \
            [expr {$error / 1e-9}] [expr {100.0 * $error / [dict get $row transistor]}] \
            [expr {[dict get $row bound] / 1e-9}]]
    } else {
        lassign [dict get $row stretch] from to
        set text [format "%s not judged: a 1%% of VDDIO shift moves it by %s, plateau at %.4f V from\
            %.3f ns to %.3f ns, where the model differs by up to %.2f mV (bound %.2f mV)" \
            $name [expr {[dict get $row move] == Inf ? "past the window" : [format "%.4f ns" \
                [expr {[dict get $row move] / 1e-9}]]}] [dict get $row plateau] \
            [expr {$from / 1e-9}] [expr {$to / 1e-9}] [expr {[dict get $row volts_error] / 1e-3}] \
            [expr {[dict get $row volts_bound] / 1e-3}]]
    }
    if {![dict get $row crossed]} {
        append text ", the model never crosses within the window"
    }
    return $text
}

# Report lines and signoff's figures of a judged playback
proc kopje::playback::transient_report {judged pad corner} {
    foreach key {rows worst ratios misses not_judged} {
        if {![dict exists $judged $key]} {
            error "playback: the judged playback lacks $key"
        }
    }
    set lines {}
    lappend lines [format "%-8s %-28s %-4s %-6s %7s %11s %11s %9s %9s %7s" edge load node figure judged \
        transistor_ns model_ns error_ns bound_ns ratio]
    foreach row [dict get $judged rows] {
        lappend lines [format "%-8s %-28s %-4s %-6s %7s %11.4f %11.4f %+9.4f %9.4f %7.3f" \
            [dict get $row edge] [dict get $row load] [dict get $row node] [dict get $row figure] \
            [expr {[dict get $row judged] ? "yes" : "no"}] [expr {[dict get $row transistor] / 1e-9}] \
            [expr {[dict get $row model] / 1e-9}] [expr {([dict get $row model] - [dict get $row transistor]) / 1e-9}] \
            [expr {[dict get $row bound] / 1e-9}] [dict get $row ratio]]
    }
    lappend lines ""
    foreach row [dict get $judged misses] {
        lappend lines "playback miss: [where $row $pad $corner], [describe $row]"
    }
    foreach row [dict get $judged not_judged] {
        lappend lines "playback not judged: [where $row $pad $corner], [describe $row]"
    }
    set rows [dict get $judged rows]
    set count [llength $rows]
    set judged_count [expr {$count - [llength [dict get $judged not_judged]]}]
    lappend lines [format "playback: pad %s, corner %s, %d figures, %d judged, %d not judged, %d misses" \
        $pad $corner $count $judged_count [llength [dict get $judged not_judged]] \
        [llength [dict get $judged misses]]]
    foreach kind {crossing transition} {
        set row [dict get $judged worst $kind]
        lappend lines "worst $kind: [where $row $pad $corner], [describe $row]"
    }
    set crossings [llength [lsearch -all -not -index 0 [lmap row $rows {list [dict get $row figure]}] 20-80]]
    set skipped [llength [lsearch -all -not -index 0 [lmap row [dict get $judged not_judged] {
        list [dict get $row figure]
    }] 20-80]]
    lappend lines [format "playback_crossing_worst_ratio = %.4f" [dict get $judged ratios crossing]]
    lappend lines [format "playback_transition_worst_ratio = %.4f" [dict get $judged ratios transition]]
    lappend lines [format "playback_crossings = %d" $crossings]
    lappend lines [format "playback_crossings_not_judged = %d" $skipped]
    lappend lines [format "playback_misses = %d" [llength [dict get $judged misses]]]
    return $lines
}
