# Playback of the IBIS model against the transistor sweeps
package require Tcl 8.6
package require kopje::deck
package require kopje::spiceout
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
