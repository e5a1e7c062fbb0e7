# kopje::playback, clamp DC
package require tcltest 2.5
namespace import tcltest::*
package require kopje::playback
package require kopje::pool
package require kopje::arcs
package require kopje::kit

set cases [file join [testsDirectory] cases playback]
source [file join $cases model.tcl]

# midpoints

test playback-1.1 {midpoints of a ground and a rail table, snapped to 2.5 mV} -body {
    # Pulldown middles -0.5065, -0.0065, 0.25 and 1.75 V snap to -0.5075,
    # -0.0075, 0.25 and 1.75 V. Pullup middles -0.901, -0.051 and 0.45 V
    # lie at 2.701, 1.851 and 1.35 V on the pad and snap to 2.7, 1.85 and
    # 1.35 V.
    kopje::playback::midpoints {
        Pulldown {{-1.0 0 0 0} {-0.013 0 0 0} {0.0 0 0 0} {0.5 0 0 0} {3.0 0 0 0}}
        Pullup   {{-1.7 0 0 0} {-0.102 0 0 0} {0.0 0 0 0} {0.9 0 0 0}}
    } 1.8 0.0025 -1.95 3.9
} -result {-0.5075 -0.0075 0.25 1.35 1.75 1.85 2.7}

test playback-1.2 {shared points merge, and the sweep ends are kept just inside and dropped just past} -body {
    # GND_clamp middles are -1.9525 V (one step below the lower end), -1.5
    # and -0.5 V. Pulldown middles are -1.95 V (on the lower end) and -1.5 V,
    # which merges with GND_clamp's. POWER_clamp middles -3.0, -1.5 and
    # -0.5 V lie at 4.8 V (past the upper end), 3.3 and 2.3 V on the pad.
    kopje::playback::midpoints {
        GND_clamp   {{-2.005 0 0 0} {-1.9 0 0 0} {-1.1 0 0 0} {0.1 0 0 0}}
        Pulldown    {{-2.0 0 0 0} {-1.9 0 0 0} {-1.1 0 0 0}}
        POWER_clamp {{-4.0 0 0 0} {-2.0 0 0 0} {-1.0 0 0 0} {0.0 0 0 0}}
    } 1.8 0.0025 -1.95 3.9
} -result {-1.95 -1.5 -0.5 2.3 3.3}

test playback-1.3 {no midpoint below 0 V fails} -body {
    # the pair at -0.001 and 0.001 V gives 0 V, which is not below 0 V
    kopje::playback::midpoints {
        Pulldown    {{-0.001 0 0 0} {0.001 0 0 0} {1.0 0 0 0}}
        POWER_clamp {{-1.0 0 0 0} {0.0 0 0 0}}
    } 1.8 0.0025 -1.95 3.9
} -returnCodes error -result {playback: no midpoint lies between -1.8 V and 0 V, so the ground clamp region goes untested}

test playback-1.4 {no midpoint above VDDIO fails} -body {
    # the power clamp pair at -0.001 and 0.001 V gives VDDIO itself
    kopje::playback::midpoints {
        GND_clamp   {{-1.0 0 0 0} {0.0 0 0 0}}
        POWER_clamp {{-0.001 0 0 0} {0.001 0 0 0}}
    } 1.8 0.0025 -1.95 3.9
} -returnCodes error -result {playback: no midpoint lies between 1.8 V and 3.6 V, so the power clamp region goes untested}

test playback-1.5 {a garbled row voltage fails} -body {
    kopje::playback::midpoints {Pulldown {{-1.0 0 0 0} {O.5 0 0 0}}} 1.8 0.0025 -1.95 3.9
} -returnCodes error -result {playback: voltage of table Pulldown "O.5" is not a number}

test playback-1.6 {an unknown table fails} -body {
    kopje::playback::midpoints {Pulldwn {{-1.0 0 0 0} {0.5 0 0 0}}} 1.8 0.0025 -1.95 3.9
} -returnCodes error -match glob -result {playback: unknown table Pulldwn (known: *)}

test playback-1.7 {the model's own midpoints} -body {
    kopje::playback::midpoints $tables $vddio 0.0025 -1.95 3.9
} -result {-1.4 -0.9 -0.8 -0.3 0.25 0.6 0.9 1.15 1.5 2.05 2.6 2.7 3.25}

# judge

# currents of the three states, given as state and list; a state left out
# takes FILL at every point
proc currents {count fill args} {
    set result [dict create]
    foreach state {low high off} {
        dict set result $state [lrepeat $count $fill]
    }
    foreach {state values} $args {
        dict set result $state $values
    }
    return $result
}

proc verdicts {judged} {
    lmap row [dict get $judged rows] {
        list [dict get $row state] [dict get $row verdict] [format %.6g [dict get $row bound]]
    }
}

test playback-2.1 {at a small current twice the limit governs, just under passes and just past misses} -body {
    # 1% of 1 mA is 10 uA, below 2 x 20 uA
    set judged [kopje::playback::clamp_dc_judge {0.5 1.0} \
        [currents 2 1e-3 low [list [expr {1e-3 + 39.9e-6}] [expr {1e-3 - 40.1e-6}]]] \
        [currents 2 1e-3] 20e-6]
    list [verdicts $judged] [dict get $judged misses]
} -result {{{low pass 4e-05} {low miss 4e-05} {high pass 4e-05} {high pass 4e-05} {off pass 4e-05} {off pass 4e-05}} 1}

test playback-2.2 {at a large current 1% governs, just under passes and just past misses} -body {
    # 1% of 100 mA is 1 mA, above 2 x 20 uA
    set judged [kopje::playback::clamp_dc_judge {-1.0 3.0} \
        [currents 2 -0.1 high [list [expr {-0.1 - 0.999e-3}] [expr {-0.1 + 1.001e-3}]]] \
        [currents 2 -0.1] 20e-6]
    list [verdicts $judged] [dict get $judged misses]
} -result {{{low pass 0.001} {low pass 0.001} {high pass 0.001} {high miss 0.001} {off pass 0.001} {off pass 0.001}} 1}

proc worst {model} {
    set judged [kopje::playback::clamp_dc_judge {0.5 2.5} $model [currents 2 0.0] 20e-6]
    set row [dict get $judged worst]
    list [dict get $row state] [dict get $row volts] [format %.4f [dict get $judged ratio]]
}

test playback-2.3 {the worst of two points of a state, in both orders} -body {
    list [worst [currents 2 0.0 low {36e-6 -12e-6}]] [worst [currents 2 0.0 low {12e-6 -36e-6}]]
} -result {{low 0.5 0.9000} {low 2.5 0.9000}}

test playback-2.4 {the worst of two states, in both orders} -body {
    list [worst [currents 2 0.0 low {12e-6 0.0} off {0.0 -36e-6}]] \
        [worst [currents 2 0.0 low {36e-6 0.0} off {0.0 -12e-6}]]
} -result {{off 2.5 0.9000} {low 0.5 0.9000}}

test playback-2.5 {a ratio is judged against its own bound, not the larger error} -body {
    # 200 uA at 100 mA uses a fifth of its bound, 30 uA at 0 A three quarters
    kopje::playback::clamp_dc_judge {0.5 2.5} [currents 2 0.0 high {0.1002 30e-6}] \
        [currents 2 0.0 high {0.1 0.0}] 20e-6
} -match glob -result {*worst {state high volts 2.5 *} ratio 0.75 misses 0}

test playback-2.6 {a missing state fails} -body {
    kopje::playback::clamp_dc_judge {0.5} {low 0 high 0} [currents 1 0.0] 20e-6
} -returnCodes error -result {playback: the model currents lack the off state}

test playback-2.7 {a length mismatch fails} -body {
    kopje::playback::clamp_dc_judge {0.5 1.0} [currents 2 0.0] [currents 2 0.0 high {0.0}] 20e-6
} -returnCodes error -result {playback: the transistor currents of the high state hold 1 values for 2 pad voltages}

test playback-2.8 {a garbled current fails} -body {
    kopje::playback::clamp_dc_judge {0.5 1.0} [currents 2 0.0 off {0.0 1.2e-3x}] [currents 2 0.0] 20e-6
} -returnCodes error -result {playback: model current (off state) "1.2e-3x" is not a number}

test playback-2.9 {a garbled pad voltage fails} -body {
    kopje::playback::clamp_dc_judge {0.5 nan} [currents 2 0.0] [currents 2 0.0] 20e-6
} -returnCodes error -result {playback: pad voltage "nan" is not a number}

test playback-2.10 {an unknown state fails} -body {
    kopje::playback::clamp_dc_judge {0.5} [dict replace [currents 1 0.0] tristate {0.0}] [currents 1 0.0] 20e-6
} -returnCodes error -result {playback: unknown driver state tristate in the model currents (known: low, high, off)}

test playback-2.11 {a limit of zero fails} -body {
    kopje::playback::clamp_dc_judge {0.5} [currents 1 0.0] [currents 1 0.0] 0
} -returnCodes error -result {playback: the departure limit must be positive, not 0.0}

# report

test playback-3.1 {a miss line, the summary and the signoff figures} -body {
    set judged [kopje::playback::clamp_dc_judge {-0.8 2.7} \
        [currents 2 0.0 low {-0.0125 0.0}] [currents 2 0.0 low {-0.0120 0.0}] 20e-6]
    join [kopje::playback::clamp_dc_report $judged gpiov2 ss_ss_100C_1v60_1v65] \n
} -result {clamp DC miss: pad gpiov2, corner ss_ss_100C_1v60_1v65, driver low, -0.8000 V: model -12.500000 mA, transistor -12.000000 mA, error -500.000 uA, bound 120.000 uA
clamp DC: pad gpiov2, corner ss_ss_100C_1v60_1v65, 6 points over three driver states, 1 misses, worst 500.000 uA against a bound of 120.000 uA (driver low, -0.8000 V)
clamp_dc_worst_ratio = 4.1667
clamp_dc_worst_error_ua = 500.0000
clamp_dc_points = 6
clamp_dc_misses = 1}

test playback-3.2 {a result with no points fails} -body {
    kopje::playback::clamp_dc_report {rows {} worst {} ratio 0 misses 0} gpiov2 tt
} -returnCodes error -result {playback: the judged clamp DC result holds no points}

# deck

set fields [kopje::arcs::common_fields {} {process tt temp 25} "" "gpiov2 clamp DC playback, tt 25C, VDDIO 1.80"]

proc long_lines {deck} {
    set long {}
    foreach line [split $deck \n] {
        if {[string length $line] > 80} {
            lappend long $line
        }
    }
    return $long
}

test playback-4.1 {a deck of 100-row tables and 300 points keeps every line within 80 characters} -body {
    set rows {}
    for {set row 0} {$row < 100} {incr row} {
        set volts [expr {-1.95 + 5.85 * $row / 99.0}]
        lappend rows [list $volts [expr {-1.234567891e-3 * $volts}] -1.1e-3 -1.3e-3]
    }
    set volts {}
    for {set point 0} {$point < 300} {incr point} {
        lappend volts [expr {-1.9525 + 0.0125 * $point}]
    }
    set model [dict create Pulldown $rows Pullup $rows GND_clamp $rows POWER_clamp $rows]
    set deck [kopje::playback::clamp_dc_deck $fields $model typ 1.8 $volts]
    list [long_lines $deck] [lindex [split $deck \n] 0] [regexp -line {^\* table clampdc dc start=0 stop=299 points=300$} $deck]
} -result {{} {* gpiov2 clamp DC playback, tt 25C, VDDIO 1.80} 1}

test playback-4.2 {the deck takes the temperature and the chosen column, and loads no models} -body {
    set deck [kopje::playback::clamp_dc_deck $fields $tables max $vddio {-0.8 2.7}]
    list [regexp -line {^\.lib } $deck] \
        [regexp -all -line {^\.temp 25$} $deck] \
        [regexp -line {^bpulldownpadlow padlow 0 i = pwl\(v\(padlow\),\n\+ -1\.8, -0\.036, 0, 0, 0\.5, 0\.024,} $deck]
} -result {0 1 1}

test playback-4.3 {rail tables are indexed by VDDIO minus the pad voltage} -body {
    set deck [kopje::playback::clamp_dc_deck $fields $tables typ $vddio {-0.8 2.7}]
    regexp -all -inline -line {^b\S+ \S+ 0 i = pwl\(.*$} $deck
} -result {{bpulldownpadlow padlow 0 i = pwl(v(padlow),} {bgndclamppadlow padlow 0 i = pwl(v(padlow),} {bpowerclamppadlow padlow 0 i = pwl(1.8 - v(padlow),} {bpulluppadhigh padhigh 0 i = pwl(1.8 - v(padhigh),} {bgndclamppadhigh padhigh 0 i = pwl(v(padhigh),} {bpowerclamppadhigh padhigh 0 i = pwl(1.8 - v(padhigh),} {bgndclamppadoff padoff 0 i = pwl(v(padoff),} {bpowerclamppadoff padoff 0 i = pwl(1.8 - v(padoff),}}

test playback-4.4 {voltages that do not increase fail} -body {
    kopje::playback::clamp_dc_deck $fields [dict replace $tables GND_clamp \
        {{-1.0 -0.06 -0.05 -0.07} {-1.0 -0.004 -0.003 -0.005} {0.0 0.0 0.0 0.0}}] typ $vddio {-0.8 2.7}
} -returnCodes error -result {playback: the voltages of table GND_clamp do not increase (-1.0 V then -1.0 V)}

test playback-4.5 {NA in the chosen column fails} -body {
    kopje::playback::clamp_dc_deck $fields [dict replace $tables POWER_clamp \
        {{-1.0 0.05 NA 0.06} {0.0 0.0 0.0 0.0}}] min $vddio {-0.8 2.7}
} -returnCodes error -result {playback: the min column of table POWER_clamp is NA at -1.0 V}

test playback-4.6 {a model without its pullup fails} -body {
    kopje::playback::clamp_dc_deck $fields [dict remove $tables Pullup] typ $vddio {-0.8 2.7}
} -returnCodes error -result {playback: the model lacks its Pullup table}

test playback-4.7 {an unknown column fails} -body {
    kopje::playback::clamp_dc_deck $fields $tables nom $vddio {-0.8 2.7}
} -returnCodes error -result {playback: unknown column "nom" (the columns are typ, min and max)}

test playback-4.8 {deck fields without a temperature fail} -body {
    kopje::playback::clamp_dc_deck [dict remove $fields TEMP] $tables typ $vddio {-0.8 2.7}
} -returnCodes error -result {playback: the deck fields lack TEMP}

test playback-4.9 {a garbled pad voltage fails} -body {
    kopje::playback::clamp_dc_deck $fields $tables typ $vddio {-0.8 2,7}
} -returnCodes error -result {playback: pad voltage "2,7" is not a number}

# reading the table back

proc read_case {name} {
    kopje::playback::clamp_dc_read [file join $::cases $name] {-2.1 0.25 2.7}
}

test playback-5.1 {a table is read into the three states} -body {
    read_case clampdc.txt
} -result {low {-0.35625 0.01 0.038} high {-0.35745 -0.0246041667 0.013} off {-0.32125 0.0 0.0268333333}}

test playback-5.2 {a pad voltage 0.9 uV off passes and 1.1 uV off fails} -body {
    list [dict get [read_case shifted_within.txt] off] [catch {read_case shifted_past.txt} message] $message
} -match glob -result {{-0.32125 0.0 0.0268333333} 1 {playback: */shifted_past.txt sweeps the pad to -2.1000011 V where -2.1 V was asked for}}

test playback-5.3 {a garbled field fails} -body {
    read_case garbled.txt
} -returnCodes error -match glob -result {*/garbled.txt line 4: field "1.3000000Oe-02" is not a number}

test playback-5.4 {a table with a row too few fails} -body {
    read_case short.txt
} -returnCodes error -match glob -result {playback: */short.txt has 2 rows for 3 pad voltages}

test playback-5.5 {a table without the driver-off current fails} -body {
    read_case no_off.txt
} -returnCodes error -match glob -result {no column i(vmeteroff) in table *}

test playback-5.6 {a missing table fails} -body {
    read_case absent.txt
} -returnCodes error -match glob -result {table file not found: */absent.txt}

# played back in ngspice

# the value at X of the line through two table rows
proc line {x0 y0 x1 y1 x} {
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# Worked out from model.tcl, one segment a table. The rail tables are
# read at VDDIO - v, given after each point.
set probes {-2.1 -0.8 0.25 2.7 3.95}
set hand [dict create]
foreach {pulldown pullup gnd power} [list \
    [line -1.8 -0.030 0.0 0.0 -2.1] [line 1.8 -0.028 3.6 -0.0352 3.9] \
    [line -1.8 -0.250 -1.0 -0.060 -2.1] [line 0.0 0.0 1.8 0.0 3.9] \
    \
    [line -1.8 -0.030 0.0 0.0 -0.8] [line 1.8 -0.028 3.6 -0.0352 2.6] \
    [line -1.0 -0.060 -0.6 -0.004 -0.8] [line 0.0 0.0 1.8 0.0 2.6] \
    \
    [line 0.0 0.0 0.5 0.020 0.25] [line 0.6 -0.015 1.8 -0.028 1.55] \
    [line 0.0 0.0 1.8 0.0 0.25] [line 0.0 0.0 1.8 0.0 1.55] \
    \
    [line 1.8 0.035 3.6 0.041 2.7] [line -1.8 0.026 0.0 0.0 -0.9] \
    [line 0.0 0.0 1.8 0.0 2.7] [line -1.1 0.050 -0.5 0.003 -0.9] \
    \
    [line 1.8 0.035 3.6 0.041 3.95] [line -1.8 0.026 0.0 0.0 -2.15] \
    [line 0.0 0.0 1.8 0.0 3.95] [line -1.8 0.220 -1.1 0.050 -2.15]] {
    dict lappend hand low [expr {$pulldown + $gnd + $power}]
    dict lappend hand high [expr {$pullup + $gnd + $power}]
    dict lappend hand off [expr {$gnd + $power}]
}

# Every pad voltage of the runs: the model's midpoints and the probes
set sweep [lsort -real -unique [concat [kopje::playback::midpoints $tables $vddio 0.0025 -1.95 3.9] $probes]]

# The three models played back once, in one pool on a fresh root so that
# ngspice runs every time. Both faults are queued first, and the correct
# model goes through kopje::pool::run, which waits for all three.
proc playback {name} {
    global runs tables double_count pad_referenced fields vddio sweep
    if {![info exists runs]} {
        set root [file join [configure -tmpdir] playback]
        file delete -force $root
        kopje::pool::init -root $root -progress 0
        set runs [dict create]
        set decks [dict create]
        set jobs [dict create]
        foreach {label model} [list double_count $double_count pad_referenced $pad_referenced] {
            dict set decks $label [kopje::playback::clamp_dc_deck $fields $model typ $vddio $sweep]
            dict set jobs $label [kopje::pool::submit [dict get $decks $label] \
                -temp [dict get $fields TEMP] -label playback_$label]
        }
        set started [clock milliseconds]
        dict set decks correct [kopje::playback::clamp_dc_deck $fields $tables typ $vddio $sweep]
        set results [dict create correct [kopje::pool::run [dict get $decks correct] \
            -temp [dict get $fields TEMP] -label playback_correct]]
        dict set runs seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        dict for {label id} $jobs {
            dict set results $label [kopje::pool::result $id]
        }
        dict for {label result} $results {
            if {[dict get $result status] ne "ok"} {
                error [dict get $result message]
            }
            dict set runs $label [kopje::playback::clamp_dc_read \
                [dict get $result tables clampdc] $sweep]
            dict set runs deck_$label [dict get $decks $label]
        }
    }
    return [dict get $runs $name]
}

# the currents of a run at the probe points only
proc at_probes {currents} {
    set picked [dict create]
    foreach state {low high off} {
        foreach volts $::probes {
            set index [lsearch -real -exact $::sweep $volts]
            dict lappend picked $state [lindex [dict get $currents $state] $index]
        }
    }
    return $picked
}

test playback-6.1 {played back in ngspice, the model matches the hand calculation within 1 nA} -body {
    set played [at_probes [playback correct]]
    set off {}
    foreach state {low high off} {
        foreach volts $probes current [dict get $played $state] wanted [dict get $hand $state] {
            if {abs($current - $wanted) > 1e-9} {
                lappend off [list $state $volts $current $wanted]
            }
        }
    }
    set off
} -result {}

test playback-6.2 {the played-back model passes against its own sums} -body {
    set judged [kopje::playback::clamp_dc_judge $probes [at_probes [playback correct]] $hand 20e-6]
    list [dict get $judged misses] [expr {[dict get $judged ratio] < 1e-3}]
} -result {0 1}

proc misses {judged} {
    set found {}
    foreach row [dict get $judged rows] {
        if {[dict get $row verdict] eq "miss"} {
            lappend found [list [dict get $row state] [dict get $row volts]]
        }
    }
    return $found
}

test playback-6.3 {clamp current left in the pulldown misses with the driver low, below 0 V only} -body {
    set judged [kopje::playback::clamp_dc_judge $sweep [playback double_count] [playback correct] 20e-6]
    set found [misses $judged]
    list [lmap miss $found {lindex $miss 0}] [lmap miss $found {lindex $miss 1}]
} -result {{low low low low low} {-2.1 -1.4 -0.9 -0.8 -0.3}}

test playback-6.4 {a pullup indexed by the pad voltage misses with the driver high} -body {
    set judged [kopje::playback::clamp_dc_judge $sweep [playback pad_referenced] [playback correct] 20e-6]
    set found [misses $judged]
    list [expr {[llength $found] > 0}] [lsort -unique [lmap miss $found {lindex $miss 0}]]
} -result {1 high}

test playback-6.5 {every deck of the runs keeps its lines within 80 characters} -body {
    playback correct
    lmap label {correct double_count pad_referenced} {
        llength [long_lines [playback deck_$label]]
    }
} -result {0 0 0}

file delete -force [file join [configure -tmpdir] playback]
cleanupTests
