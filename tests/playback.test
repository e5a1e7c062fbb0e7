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

# transient playback

source [file join $cases transient.tcl]

# loads

test playback-7.1 {a capacitor with and without its unit, and a line} -body {
    lmap text {5p 33pF 50,1n,5p} {kopje::playback::load_parse $text}
} -result {{kind capacitor capacitance 5e-12 name {5 pF} key 5pF} {kind capacitor capacitance 3.3e-11 name {33 pF} key 33pF} {kind line impedance 50.0 delay 1e-9 capacitance 5e-12 name {50 ohm line, 1 ns, into 5 pF} key 50ohm_1ns_5pF}}

test playback-7.2 {a garbled capacitance fails} -body {
    kopje::playback::load_parse 5q
} -returnCodes error -result {playback: the load's capacitance "5q" is not a positive number (a load is a capacitor, 33p, or a line's impedance, delay and far-end capacitor, 50,1n,5p)}

test playback-7.3 {a garbled line delay fails} -body {
    kopje::playback::load_parse 50,1x,5p
} -returnCodes error -result {playback: the load's delay "1x" is not a positive number (a load is a capacitor, 33p, or a line's impedance, delay and far-end capacitor, 50,1n,5p)}

test playback-7.4 {a zero capacitor and a zero delay fail} -body {
    lmap text {0 50,0,5p} {
        list [catch {kopje::playback::load_parse $text} message] $message
    }
} -result {{1 {playback: the load's capacitance "0" is not a positive number (a load is a capacitor, 33p, or a line's impedance, delay and far-end capacitor, 50,1n,5p)}} {1 {playback: the load's delay "0" is not a positive number (a load is a capacitor, 33p, or a line's impedance, delay and far-end capacitor, 50,1n,5p)}}}

test playback-7.5 {two words and no word are not a load} -body {
    lmap text {50,5p ""} {
        list [catch {kopje::playback::load_parse $text} message] $message
    }
} -result {{1 {playback: "50,5p" is not a load (a capacitor, 33p, or a line's impedance, delay and far-end capacitor, 50,1n,5p)}} {1 {playback: "" is not a load (a capacitor, 33p, or a line's impedance, delay and far-end capacitor, 50,1n,5p)}}}

# first crossings

test playback-8.1 {a rising and a falling crossing between samples, at a sample, already past and never} -body {
    set times {0.0 1.0 2.0 3.0}
    list [kopje::playback::first_crossing $times {0.0 0.2 1.0 1.8} 0.6 1] \
        [kopje::playback::first_crossing $times {1.8 1.7 0.5 0.0} 0.8 -1] \
        [kopje::playback::first_crossing $times {0.0 0.2 1.0 1.8} 1.0 1] \
        [kopje::playback::first_crossing $times {0.9 0.2 1.0 1.8} 0.6 1] \
        [kopje::playback::first_crossing $times {0.0 0.2 1.0 1.7} 1.8 1]
} -result {1.5 1.75 2.0 0.0 {}}

# edge figures on synthetic edges

set transient_levels {Vinl 0.54 Vmeas 0.9 Vinh 1.26}

# a waveform from time (ns) and volts pairs
proc wave {pairs} {
    set times {}
    set values {}
    foreach {time volts} $pairs {
        lappend times [expr {$time * 1e-9}]
        lappend values $volts
    }
    return [list $times $values]
}

# A straight rising line from 0 V at DELAY ns to 1.8 V at SLOPE V/ns,
# then flat to 20 ns
proc ramp {delay slope} {
    return [wave [list 0 0.0 $delay 0.0 [expr {$delay + 1.8 / $slope}] 1.8 20 1.8]]
}

proc later {wave nanoseconds} {
    lassign $wave times values
    return [list [lmap time $times {expr {$time + $nanoseconds * 1e-9}}] $values]
}

proc raised {wave volts} {
    lassign $wave times values
    return [list $times [lmap value $values {expr {$value + $volts}}]]
}

# the falling edge of a rising waveform
proc mirror {wave} {
    lassign $wave times values
    return [list $times [lmap value $values {expr {1.8 - $value}}]]
}

proc figure {rows name} {
    foreach row $rows {
        if {[dict get $row figure] eq $name} {
            return $row
        }
    }
    error "no $name figure among the rows"
}

# whether a figure is judged, and its move against its bound
proc judging {rows name} {
    set row [figure $rows $name]
    return [list [dict get $row judged] [format %.4f [expr {[dict get $row move] / [dict get $row bound]}]]]
}

# From 0 V at d ns and s V/ns, a level L is crossed at d + L/s. The 18 mV
# shift moves it by 0.018/s, and half its bound is 0.025 (d + L/s), so the
# move is R times half the bound where s = (0.72/R - L)/d. Vinl of a
# rising edge and Vinh of a falling one lie 0.54 V from the start, and d
# is 1 ns.
proc limit_slope {share} {
    expr {0.72 / $share - 0.54}
}

test playback-9.1 {rising Vinl moved by 0.99 of half its bound is judged and by 1.01 is not} -body {
    lmap share {0.99 1.01} {
        set transistor [ramp 1.0 [limit_slope $share]]
        judging [kopje::playback::edge_figures $transistor [later $transistor 0.02] rising 1.8 \
            $transient_levels] Vinl
    }
} -result {{1 0.4950} {0 0.5050}}

test playback-9.2 {falling Vinh moved by 0.99 of half its bound is judged and by 1.01 is not} -body {
    lmap share {0.99 1.01} {
        set transistor [mirror [ramp 1.0 [limit_slope $share]]]
        judging [kopje::playback::edge_figures $transistor [later $transistor 0.02] falling 1.8 \
            $transient_levels] Vinh
    }
} -result {{1 0.4950} {0 0.5050}}

test playback-9.3 {the 2 ps floor: a crossing near 30 ps moved by 0.99 ps is judged and by 1.01 ps is not} -body {
    # 0.54 V at 0.018/0.99 V/ps is crossed at 29.7 ps, whose 5% is 1.485 ps
    lmap move {0.99 1.01} {
        set slope [expr {0.018 / $move * 1e3}]
        set transistor [wave [list 0 0.0 [expr {1.8 / $slope}] 1.8 1 1.8]]
        set row [figure [kopje::playback::edge_figures $transistor [later $transistor 0.0005] rising 1.8 \
            $transient_levels] Vinl]
        list [dict get $row judged] [format %.3g [dict get $row bound]] [format %.4g [dict get $row move]]
    }
} -result {{1 2e-12 9.9e-13} {0 2e-12 1.01e-12}}

# A rise that slows to 0.075 V/ns around Vmeas. The shifted levels 0.882
# and 0.918 V are crossed at 2.32 and 2.7232 ns, 0.2133 ns from the 2.5333
# ns crossing, whose bound is 0.1267 ns. The least slope of the stretch is
# between 0.89 and 0.905 V.
set plateau_edge [wave {0 0.0 1 0.0 1.5 0.8 2.4 0.89 2.6 0.905 3.5 1.0 4 1.8 20 1.8}]

proc plateau_row {transistor model edge} {
    set row [figure [kopje::playback::edge_figures $transistor $model $edge 1.8 $::transient_levels] Vmeas]
    dict with row {
        list $judged [lmap time $stretch {format %.4f [expr {$time / 1e-9}]}] [format %.4f $plateau] \
            [format %.4f $volts_error] [format %.3f $volts_bound] [format %.4f $ratio]
    }
}

test playback-9.4 {a rising plateau: 35.9 mV from the transistor passes and 36.1 mV misses} -body {
    lmap offset {0.0359 0.0361} {
        plateau_row $plateau_edge [raised $plateau_edge $offset] rising
    }
} -result {{0 {2.3200 2.7232} 0.8975 0.0359 0.036 0.9972} {0 {2.3200 2.7232} 0.8975 0.0361 0.036 1.0028}}

test playback-9.5 {a falling plateau: 35.9 mV from the transistor passes and 36.1 mV misses} -body {
    lmap offset {0.0359 0.0361} {
        plateau_row [mirror $plateau_edge] [raised [mirror $plateau_edge] -$offset] falling
    }
} -result {{0 {2.3200 2.7232} 0.9025 0.0359 0.036 0.9972} {0 {2.3200 2.7232} 0.9025 0.0361 0.036 1.0028}}

test playback-9.6 {the judged crossings beside a plateau keep the time rule} -body {
    lmap row [kopje::playback::edge_figures $plateau_edge [raised $plateau_edge 0.0361] rising 1.8 \
            $transient_levels] {
        list [dict get $row figure] [dict get $row judged]
    }
} -result {{Vinl 1} {Vmeas 0} {Vinh 1} {20-80 1}}

# A rise from 0 V at 1 ns to 1.3 V at 1.5 ns, and on at s V/ns, has a 20%
# to 80% time of 0.3615 + 0.14/s ns. Its 80% point moves by 0.018/s, so
# the move is R times half the bound where s = (0.72/R - 0.14)/0.3615.
# A straight edge from 0 V at 1 ns to 1.8 V at 2 ns has a 20% to 80% time
# of 0.6 ns and a bound of 30 ps. The model's edge takes 1 + F ns, so its
# time is 0.6 (1 + F) ns.
proc stretched {share} {
    wave [list 0 0.0 1 0.0 [expr {2 + $share}] 1.8 20 1.8]
}

test playback-9.7 {a 20% to 80% time is held to its time bound, just inside and just past} -body {
    lmap share {0.049 0.051 -0.049 -0.051} {
        set row [figure [kopje::playback::edge_figures [wave {0 0.0 1 0.0 2 1.8 20 1.8}] \
            [stretched $share] rising 1.8 $transient_levels] 20-80]
        list [dict get $row judged] [format %.3f [dict get $row ratio]]
    }
} -result {{1 0.980} {1 1.020} {1 0.980} {1 1.020}}

# Slow stretches at both 20% to 80% points: 0.12 V/ns around 0.36 V and
# 0.1 V/ns around 1.44 V. A 1% of VDDIO shift moves either point by far
# more than half the time bound, which leaves the time judged all the same.
set two_plateaus [wave {0 0.0 1 0.0 1.1 0.3 2.1 0.42 2.3 1.4 3.3 1.5 3.4 1.8 20 1.8}]

test playback-9.8 {a 20% to 80% time with both points on plateaus is still judged by its time} -body {
    set row [figure [kopje::playback::edge_figures $two_plateaus [later $two_plateaus 0.05] rising 1.8 \
        $transient_levels] 20-80]
    list [dict get $row judged] [format %.4f [dict get $row ratio]] [dict exists $row stretch]
} -result {1 0.0000 0}

test playback-9.9 {a model that never leaves 0 V misses every crossing, each marked as never crossed} -body {
    set transistor [ramp 1.0 0.6]
    lmap row [lrange [kopje::playback::edge_figures $transistor [wave {0 0.0 20 0.0}] rising 1.8 \
            $transient_levels] 0 2] {
        list [dict get $row figure] [dict get $row crossed] [format %.1f [expr {[dict get $row model] / 1e-9}]] \
            [expr {[dict get $row ratio] > 1}]
    }
} -result {{Vinl 0 20.0 1} {Vmeas 0 20.0 1} {Vinh 0 20.0 1}}

test playback-9.10 {a model that never leaves 0 V has no 20% to 80% time and misses it} -body {
    set row [figure [kopje::playback::edge_figures [ramp 1.0 0.6] [wave {0 0.0 20 0.0}] rising 1.8 \
        $transient_levels] 20-80]
    list [dict get $row crossed] [expr {[dict get $row ratio] > 1}]
} -result {0 1}

# garbled inputs of edge_figures

proc figures_of {transistor model} {
    kopje::playback::edge_figures $transistor $model rising 1.8 $::transient_levels
}

test playback-10.1 {transistor times that do not increase fail} -body {
    figures_of {{0 1e-9 1e-9 2e-9} {0.0 0.0 1.0 1.8}} [ramp 1.0 1.0]
} -returnCodes error -result {playback: the transistor waveform: the times do not increase (1e-09 s then 1e-09 s)}

test playback-10.2 {a model voltage that is not a number fails} -body {
    figures_of [ramp 1.0 1.0] {{0 1e-9 2e-9} {0.0 0.9x 1.8}}
} -returnCodes error -result {playback: the model waveform: "0.9x" in model voltages is not a number}

test playback-10.3 {a NaN in the transistor voltages fails} -body {
    figures_of {{0 1e-9 2e-9} {0.0 NaN 1.8}} [ramp 1.0 1.0]
} -returnCodes error -result {playback: the transistor waveform: "NaN" in transistor voltages is not a number}

test playback-10.4 {fewer voltages than times fail} -body {
    figures_of {{0 1e-9 2e-9 3e-9} {0.0 0.9 1.8}} [ramp 1.0 1.0]
} -returnCodes error -result {playback: the transistor waveform: 3 transistor voltages for 4 times}

test playback-10.5 {a missing model waveform fails} -body {
    figures_of [ramp 1.0 1.0] {}
} -returnCodes error -result {playback: the model waveform is not times and values}

test playback-10.6 {a single-sample waveform fails} -body {
    figures_of [ramp 1.0 1.0] {{0} {0.0}}
} -returnCodes error -result {playback: the model waveform: a waveform needs at least two samples, not 1}

test playback-10.7 {a transistor waveform that never reaches Vinh fails} -body {
    figures_of [wave {0 0.0 1 0.0 2 1.2 20 1.2}] [ramp 1.0 1.0]
} -returnCodes error -result {playback: the transistor waveform of the rising edge never crosses Vinh (1.2600 V)}

test playback-10.8 {a missing level fails} -body {
    kopje::playback::edge_figures [ramp 1.0 1.0] [ramp 1.0 1.0] rising 1.8 {Vinl 0.54 Vmeas 0.9}
} -returnCodes error -result {playback: no Vinh given}

test playback-10.9 {an unknown edge fails} -body {
    kopje::playback::edge_figures [ramp 1.0 1.0] [ramp 1.0 1.0] up 1.8 $transient_levels
} -returnCodes error -result {playback: unknown edge "up" (rising or falling)}

test playback-10.10 {a VDDIO of zero fails} -body {
    kopje::playback::edge_figures [ramp 1.0 1.0] [ramp 1.0 1.0] rising 0 $transient_levels
} -returnCodes error -match glob -result {playback: VDDIO must be positive*}

# judging the figures

proc figure_row {figure ratio load args} {
    dict merge [dict create load $load edge rising node pad figure $figure judged 1 ratio $ratio \
        transistor 1e-9 model 1e-9 bound 5e-11] [dict create {*}$args]
}

proc worst_of {rows} {
    set judged [kopje::playback::judge $rows]
    lmap kind {crossing transition} {
        set row [dict get $judged worst $kind]
        list [dict get $row figure] [dict get $row load] [dict get $judged ratios $kind]
    }
}

set unequal [list [figure_row Vmeas 0.4 {5 pF}] [figure_row Vinh 0.7 {33 pF}] \
    [figure_row 20-80 0.9 {5 pF}] [figure_row 20-80 0.3 {33 pF}]]

test playback-11.1 {the worst crossing and the worst 20% to 80% time, in both orders} -body {
    list [worst_of $unequal] [worst_of [lreverse $unequal]]
} -result {{{Vinh {33 pF} 0.7} {20-80 {5 pF} 0.9}} {{Vinh {33 pF} 0.7} {20-80 {5 pF} 0.9}}}

test playback-11.2 {a ratio of exactly 1 passes and one just past misses} -body {
    set judged [kopje::playback::judge [list [figure_row Vinl 1.0 {5 pF}] [figure_row Vmeas 1.001 {5 pF}] \
        [figure_row 20-80 0.2 {5 pF}]]]
    lmap row [dict get $judged misses] {dict get $row figure}
} -result {Vmeas}

test playback-11.3 {not-judged figures are listed whether they pass or miss} -body {
    set judged [kopje::playback::judge [list [figure_row Vinl 0.5 {5 pF} judged 0] \
        [figure_row Vmeas 1.5 {5 pF} judged 0] [figure_row 20-80 0.2 {5 pF}]]]
    list [lmap row [dict get $judged not_judged] {dict get $row figure}] \
        [lmap row [dict get $judged misses] {dict get $row figure}]
} -result {{Vinl Vmeas} Vmeas}

test playback-11.4 {a garbled ratio fails} -body {
    kopje::playback::judge [lreplace $unequal 1 1 [figure_row Vinh 0.7x {33 pF}]]
} -returnCodes error -result {playback: the ratio "0.7x" of a figure is not a number of at least zero}

test playback-11.5 {a NaN ratio fails} -body {
    kopje::playback::judge [lreplace $unequal 1 1 [figure_row Vinh NaN {33 pF}]]
} -returnCodes error -result {playback: the ratio "NaN" of a figure is not a number of at least zero}

test playback-11.6 {a negative ratio fails} -body {
    kopje::playback::judge [lreplace $unequal 1 1 [figure_row Vinh -0.7 {33 pF}]]
} -returnCodes error -result {playback: the ratio "-0.7" of a figure is not a number of at least zero}

test playback-11.7 {an empty list fails} -body {
    kopje::playback::judge {}
} -returnCodes error -result {playback: no figures to judge}

test playback-11.8 {rows without a 20% to 80% time fail} -body {
    kopje::playback::judge [lrange $unequal 0 1]
} -returnCodes error -result {playback: the figures hold no 20% to 80% time}

test playback-11.9 {rows without a crossing fail} -body {
    kopje::playback::judge [lrange $unequal 2 3]
} -returnCodes error -result {playback: the figures hold no threshold crossing}

test playback-11.10 {a row without its node fails} -body {
    kopje::playback::judge [lreplace $unequal 0 0 [dict remove [lindex $unequal 0] node]]
} -returnCodes error -result {playback: a figure lacks its node}

# report

# Rising on 33 pF at the pad: the plateau edge with the model 36.1 mV
# high. Falling on the line at the far end: from 1.8 V at 1 ns, the
# transistor at 0.6 V/ns and the model at 0.5 V/ns, so Vmeas is crossed at
# 2.5 and 2.8 ns (bound 0.125 ns) and the 20% to 80% times are 1.8 and
# 2.16 ns (bound 0.09 ns).
proc report_rows {} {
    set rows {}
    foreach transistor [list $::plateau_edge [mirror [ramp 1.0 0.6]]] \
            model [list [raised $::plateau_edge 0.0361] [mirror [ramp 1.0 0.5]]] \
            edge {rising falling} load {{33 pF} {50 ohm line, 1 ns, into 5 pF}} node {pad far} {
        foreach row [kopje::playback::edge_figures $transistor $model $edge 1.8 $::transient_levels] {
            lappend rows [dict merge $row [dict create load $load edge $edge node $node]]
        }
    }
    return $rows
}

proc report_lines {} {
    kopje::playback::transient_report [kopje::playback::judge [report_rows]] gpiov2 ss_ss_100C_1v60_1v65
}

test playback-12.1 {a miss line names the pad, corner, edge, load and node} -body {
    lsearch -all -inline -glob [report_lines] {playback miss:*Vmeas*}
} -result {{playback miss: pad gpiov2, corner ss_ss_100C_1v60_1v65, rising edge, 33 pF, pad, Vmeas crossing not judged: a 1% of VDDIO shift moves it by 0.2133 ns, plateau at 0.8975 V from 2.320 ns to 2.723 ns, where the model differs by up to 36.10 mV (bound 36.00 mV)} {playback miss: pad gpiov2, corner ss_ss_100C_1v60_1v65, falling edge, 50 ohm line, 1 ns, into 5 pF, far end, Vmeas crossing: transistor 2.5000 ns, model 2.8000 ns, error +0.3000 ns (+12.00%), bound 0.1250 ns}}

test playback-12.2 {a not-judged line names the pad, corner, edge, load and node} -body {
    lsearch -all -inline -glob [report_lines] {playback not judged:*}
} -result {{playback not judged: pad gpiov2, corner ss_ss_100C_1v60_1v65, rising edge, 33 pF, pad, Vmeas crossing not judged: a 1% of VDDIO shift moves it by 0.2133 ns, plateau at 0.8975 V from 2.320 ns to 2.723 ns, where the model differs by up to 36.10 mV (bound 36.00 mV)}}

test playback-12.3 {the summary, the worst figures and signoff's figures} -body {
    join [lrange [report_lines] end-7 end] \n
} -result {playback: pad gpiov2, corner ss_ss_100C_1v60_1v65, 8 figures, 7 judged, 1 not judged, 5 misses
worst crossing: pad gpiov2, corner ss_ss_100C_1v60_1v65, falling edge, 50 ohm line, 1 ns, into 5 pF, far end, Vinl crossing: transistor 3.1000 ns, model 3.5200 ns, error +0.4200 ns (+13.55%), bound 0.1550 ns
worst transition: pad gpiov2, corner ss_ss_100C_1v60_1v65, falling edge, 50 ohm line, 1 ns, into 5 pF, far end, 20% to 80% time: transistor 1.8000 ns, model 2.1600 ns, error +0.3600 ns (+20.00%), bound 0.0900 ns
playback_crossing_worst_ratio = 2.7097
playback_transition_worst_ratio = 4.0000
playback_crossings = 6
playback_crossings_not_judged = 1
playback_misses = 5}

test playback-12.4 {the table holds one row a figure after its header} -body {
    set lines [report_lines]
    list [lsearch -exact $lines ""] [lindex $lines 0] [lindex $lines 2]
} -result {9 {edge     load                         node figure  judged transistor_ns    model_ns  error_ns  bound_ns   ratio} {rising   33 pF                        pad  Vmeas       no      2.5333      2.1390   -0.3943    0.1267   1.003}}

test playback-12.5 {a judged playback without its not-judged list fails} -body {
    kopje::playback::transient_report [dict remove [kopje::playback::judge [report_rows]] not_judged] gpiov2 tt
} -returnCodes error -result {playback: the judged playback lacks not_judged}

# transient decks

set transient_model [dict create tables [dict map {name rows} $tables {dict create rows $rows}]]
set transient_plan {rise 1e-9 fall 5e-9 stop 7e-9 step 5e-12 max_step 5e-11}
set transient_fields [dict replace $fields TITLE "synthetic model playback, tt 25C, typ column"]

proc transient_deck {load} {
    global transient_fields transient_model rising_coefficients falling_coefficients transient_plan
    kopje::playback::transient_deck $transient_fields $transient_model typ $rising_coefficients \
        $falling_coefficients [kopje::playback::load_parse $load] $transient_plan
}

proc coefficient {name} {
    global rising_coefficients falling_coefficients
    kopje::playback::coefficient_source $name $rising_coefficients $falling_coefficients $name 1e-9 5e-9
}

# a table on a node, scaled as transient_deck scales it
proc scaled_table {name scale node} {
    set text [kopje::playback::table_source $name [dict get $::tables $name] typ 1.8 $node]
    regsub {i = pwl\(} $text "i = v($scale) * pwl("
}

test playback-13.1 {the deck holds both coefficient sources and the tables scaled by them on the die} -body {
    set deck [transient_deck 5p]
    list [lindex [split $deck \n] 0] \
        [expr {[string first [coefficient ku] $deck] >= 0}] [expr {[string first [coefficient kd] $deck] >= 0}] \
        [expr {[string first [scaled_table Pullup ku die] $deck] >= 0}] \
        [expr {[string first [scaled_table Pulldown kd die] $deck] >= 0}] \
        [regexp -all -inline -line {^b\S+ die 0 i = .*$} $deck] \
        [regexp -all -inline -line {^c\S+ .*$} $deck] [regexp -inline -line {^wrdata .*$} $deck] \
        [llength [long_lines $deck]]
} -result {{* synthetic model playback, tt 25C, typ column} 1 1 1 1 {{bpullupdie die 0 i = v(ku) * pwl(1.8 - v(die),} {bpulldowndie die 0 i = v(kd) * pwl(v(die),} {bgndclampdie die 0 i = pwl(v(die),} {bpowerclampdie die 0 i = pwl(1.8 - v(die),}} {{ccomp die 0 2e-12} {cload die 0 5e-12}} {{wrdata playback.txt v(die)}} 0}

test playback-13.2 {the coefficients run from the rising edge's first value through both edges} -body {
    coefficient kd
} -result {vkd kd 0 pwl(
+ 0 0.98 1e-09 0.98 1.3e-09 0.55 1.6e-09 0.1 2e-09 0.01 5e-09 0.03
+ 5.2e-09 0.15 5.5e-09 0.6 5.9e-09 0.97)}

test playback-13.3 {a line load is a ladder from the die to the far end, which is recorded as well} -body {
    set deck [transient_deck 50,1n,5p]
    set inductors [regexp -all -inline -line {^lline\d+ .*$} $deck]
    set shunts [regexp -all -inline -line {^cline\d+ .*$} $deck]
    list [llength $inductors] [lindex $inductors 0] [lindex $inductors end] [llength $shunts] [lindex $shunts end] \
        [regexp -all -inline -line {^(?:tline|cfar|cload) .*$} $deck] [regexp -inline -line {^wrdata .*$} $deck]
} -result {100 {lline1 die line1 5e-10} {lline100 line99 far 5e-10} 100 {cline100 far 0 2e-13} {{cfar far 0 5e-12}} {{wrdata playback.txt v(die) v(far)}}}

# sections of at most 10 ps: 1 ns takes 100, 1.005 ns one more, and the
# ladder's inductance and capacitance add up to Z0 TD and TD / Z0
proc ladder {load} {
    lassign [kopje::playback::load_lines [kopje::playback::load_parse $load] die] text
    set inductance 0.0
    set capacitance 0.0
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^lline\d+ \S+ \S+ (\S+)$} $line -> value]} {
            set inductance [expr {$inductance + $value}]
            incr count
        } elseif {[regexp {^cline\d+ \S+ 0 (\S+)$} $line -> value]} {
            set capacitance [expr {$capacitance + $value}]
        }
    }
    list $count [format %.5g $inductance] [format %.5g $capacitance]
}

test playback-13.3.1 {a line's sections just fit and just overflow 10 ps} -body {
    list [ladder 50,1n,5p] [ladder 50,1.005n,5p] [ladder 75,0.5n,2p]
} -result {{100 5e-08 2e-11} {101 5.025e-08 2.01e-11} {50 3.75e-08 6.6667e-12}}

test playback-13.4 {rising coefficients that run past the falling instant fail} -body {
    kopje::playback::coefficient_source ku $rising_coefficients $falling_coefficients ku 1e-9 1.8e-9
} -returnCodes error -result {playback: the ku breakpoints do not increase at 1.8e-09 s; the rising coefficients must end before the falling edge starts}

test playback-13.5 {a plan without its maximum step fails} -body {
    kopje::playback::transient_deck $transient_fields $transient_model typ $rising_coefficients \
        $falling_coefficients [kopje::playback::load_parse 5p] [dict remove $transient_plan max_step]
} -returnCodes error -result {playback: the plan lacks max_step}

test playback-13.6 {coefficients of two columns fail} -body {
    kopje::playback::transient_deck $transient_fields $transient_model typ $rising_coefficients \
        [dict replace $falling_coefficients vcc 1.65] [kopje::playback::load_parse 5p] $transient_plan
} -returnCodes error -result {playback: the rising and falling coefficients are of different columns}

# played back in ngspice

# Two read instants: 1.42 ns, in the middle interval of the rising
# coefficients, and 5.77 ns, in the last interval of the falling ones. The
# pullup is read at 2.5 V below Vcc (its node at -0.7 V) and the pulldown
# at 2.9 V, both between their last two rows.
set read_times {1.42e-9 5.77e-9}

proc interpolation_deck {} {
    global fields
    return [join [list \
        "* coefficient and table interpolation, tt 25C, VDDIO 1.80" \
        ".temp [dict get $fields TEMP]" \
        ".option [dict get $fields SOLVER]" \
        [coefficient ku] [coefficient kd] \
        [scaled_table Pullup ku up] [scaled_table Pulldown kd down] \
        "vup up 0 -0.7" \
        "vdown down 0 2.9" \
        "" \
        "* corners at both read instants, so that ngspice puts a time point on each" \
        "vmark mark 0 pwl(0 0 1.42e-9 0 5.77e-9 1 7e-9 1)" \
        "" \
        "* table interpolation tran stop=7e-9" \
        ".control" \
        "set num_threads=1" \
        "set wr_vecnames" \
        "set wr_singlescale" \
        "tran 1e-11 7e-9 0 5e-11" \
        "wrdata interpolation.txt i(vup) i(vdown)" \
        ".endc" \
        ".end"] \n]
}

proc discharge_deck {} {
    global fields discharge_tables discharge_rising discharge_falling discharge_load
    set model [dict create tables [dict map {name rows} $discharge_tables {dict create rows $rows}]]
    kopje::playback::transient_deck [dict replace $fields TITLE "discharge playback, tt 25C, typ column"] \
        $model typ $discharge_rising $discharge_falling [kopje::playback::load_parse $discharge_load] \
        {rise 1e-9 fall 5e-9 stop 15e-9 step 5e-13 max_step 5e-12}
}

# Both decks run once, in one pool on a fresh root so that ngspice runs
# every time
proc transient_run {name} {
    global transient_runs fields
    if {![info exists transient_runs]} {
        set root [file join [configure -tmpdir] playback_transient]
        file delete -force $root
        kopje::pool::init -root $root -progress 0
        set jobs [dict create]
        foreach label {interpolation discharge} {
            dict set jobs $label [kopje::pool::submit [${label}_deck] -temp [dict get $fields TEMP] \
                -label playback_$label]
        }
        kopje::pool::wait {*}[dict values $jobs]
        set transient_runs [dict create]
        dict for {label id} $jobs {
            set result [kopje::pool::result $id]
            if {[dict get $result status] ne "ok"} {
                error [dict get $result message]
            }
            dict set transient_runs $label [kopje::spiceout::read_table \
                [lindex [dict values [dict get $result tables]] 0]]
        }
    }
    return [dict get $transient_runs $name]
}

test playback-14.1 {ngspice multiplies the coefficient and the table interpolation as by hand, within 1e-6} -body {
    # Ku 0.35 to 0.85 and Kd 0.55 to 0.1 at 0.4 of 1.3 to 1.6 ns; Ku 0.3
    # to 0.04 and Kd 0.6 to 0.97 at 0.675 of 5.5 to 5.9 ns
    set hand [dict create]
    foreach time $read_times ku [list [line 1.3 0.35 1.6 0.85 1.42] [line 5.5 0.3 5.9 0.04 5.77]] \
            kd [list [line 1.3 0.55 1.6 0.1 1.42] [line 5.5 0.6 5.9 0.97 5.77]] {
        dict set hand $time [list [expr {$ku * [line 1.8 -0.028 3.6 -0.0352 2.5]}] \
            [expr {$kd * [line 1.8 0.035 3.6 0.041 2.9]}]]
    }
    set table [transient_run interpolation]
    set times [kopje::spiceout::column $table time]
    set off {}
    foreach time $read_times {
        set index [lsearch -exact -real $times $time]
        if {$index < 0} {
            lappend off [list $time "no time point"]
            continue
        }
        # each meter carries the table current out of its node
        foreach meter {i(vup) i(vdown)} wanted [dict get $hand $time] {
            set current [expr {-[lindex [kopje::spiceout::column $table $meter] $index]}]
            if {abs($current - $wanted) > 1e-6 * abs($wanted)} {
                lappend off [list $time $meter $current $wanted]
            }
        }
    }
    set off
} -result {}

test playback-14.2 {the rendered deck discharges through Rd (C_comp + C_load), within 1%} -body {
    # Vmeas is crossed 40 ohm x 36 pF x ln 2 = 0.99813 ns after the step.
    # The run gives 0.99862 ns, 0.05% late, about half the 1 ps that Kd
    # takes to rise.
    set table [transient_run discharge]
    lassign [kopje::playback::stretch [kopje::spiceout::column $table time] \
        [kopje::spiceout::column $table v(die)] 5e-9 15e-9] times values
    set times [lmap time $times {expr {$time - 5e-9}}]
    set crossing [kopje::playback::first_crossing $times $values 0.9 -1]
    set hand [expr {$discharge_resistance * (3e-12 + 33e-12) * log(1.8 / 0.9)}]
    list [format %.4f [lindex $values 0]] [format %.5f [expr {$hand / 1e-9}]] \
        [expr {$crossing eq "" ? "never crossed" :
            abs($crossing - $hand) <= 0.01 * $hand ? "within 1%" : "crossed at $crossing s"}]
} -result {1.8000 0.99813 {within 1%}}

file delete -force [file join [configure -tmpdir] playback] [file join [configure -tmpdir] playback_transient]
cleanupTests
