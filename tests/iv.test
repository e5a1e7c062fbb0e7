# kopje::iv
package require tcltest 2.5
namespace import tcltest::*
package require kopje::iv

set cases [file join [file dirname [file normalize [info script]]] cases iv]
foreach name {pad resistor ramp} {
    source [file join $cases $name.tcl]
}

set step 0.0025
set family [ivcase::family $step]

# helpers

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

# worst absolute difference of two lists
proc worst_difference {first second} {
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

proc lattice_range {low high} {
    set volts {}
    for {set index $low} {$index <= $high} {incr index} {
        lappend volts [ivcase::lattice_volts $index $::step]
    }
    return $volts
}

# A table read at ascending voltages in one pass: rows {volts c1 c2 ...},
# linear between rows and along the end segments
proc read_table {rows column voltages} {
    set result {}
    set left 0
    set last [expr {[llength $rows] - 2}]
    foreach volts $voltages {
        while {$left < $last && $volts > [lindex $rows $left+1 0]} {
            incr left
        }
        lassign [lindex $rows $left] v0
        lassign [lindex $rows $left+1] v1
        set i0 [lindex $rows $left $column]
        set i1 [lindex $rows $left+1 $column]
        lappend result [expr {$i0 + ($i1 - $i0) * ($volts - $v0) / ($v1 - $v0)}]
    }
    return $result
}

# The greedy placement again, rescanning every point for every row
proc plain_greedy {columns limits} {
    set last [expr {[llength [lindex $columns 0]] - 1}]
    set rows [list 0 $last]
    while 1 {
        set worst 0.0
        set at -1
        foreach left [lrange $rows 0 end-1] right [lrange $rows 1 end] {
            foreach target $columns limit $limits {
                set y0 [lindex $target $left]
                set y1 [lindex $target $right]
                for {set position [expr {$left + 1}]} {$position < $right} {incr position} {
                    set line [expr {$y0 + ($y1 - $y0) / double($right - $left) * ($position - $left)}]
                    set ratio [expr {abs($line - [lindex $target $position]) / [lindex $limit $position]}]
                    if {$ratio > $worst} {
                        set worst $ratio
                        set at $position
                    }
                }
            }
        }
        if {$worst <= 1} {
            return $rows
        }
        set rows [lsort -integer [linsert $rows end $at]]
    }
}

# [GND_clamp] target of one synthetic corner on the family's ground column,
# at every STRIDE-th lattice point
proc ground_target {name {stride 1}} {
    set corner [ivcase::corner $name]
    set target {}
    for {set index -780} {$index <= 1560} {incr index $stride} {
        set volts [ivcase::lattice_volts $index $::step]
        lappend target [ivcase::current off [expr {min($volts, [lindex $corner 0])}] $corner]
    }
    return $target
}

# The family's measured current of one state and corner at lattice indices
# LOW to HIGH
proc measured {name state low high} {
    set first [expr {round([lindex [dict get $::family $name volts] 0] / $::step)}]
    lrange [dict get $::family $name $state] [expr {$low - $first}] [expr {$high - $first}]
}

# quasi-static ramps

test iv-1.1 {a ramp into G and C gives back G v as the mean and C dv/dt as the half difference} -body {
    lassign [ramp_stage 1e-3 2.1e-12] times volts amps start top end
    set fine [kopje::iv::quasi_static $times $volts $amps $start $top $end $step]
    set expected {}
    foreach volts [dict get $fine volts] {
        lappend expected [expr {1e-3 * $volts}]
    }
    set capacitive [lrepeat [llength $expected] [expr {2.1e-12 * 3e4}]]
    list [lindex [dict get $fine volts] 0] [lindex [dict get $fine volts] end] \
        [llength [dict get $fine volts]] \
        [expr {[worst_difference [dict get $fine amps] $expected] <= 1e-12}] \
        [expr {[worst_difference [dict get $fine half_difference] $capacitive] <= 1e-12}]
} -result {-1.0 1.995 1199 1 1}

# hand ramp: up 0..0.1 V in 10 mV steps (four lattice steps), then down
proc hand_ramp {{up {}} {down {}}} {
    if {$up eq ""} {
        set up {0 0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09 0.1}
    }
    if {$down eq ""} {
        set down [lrange [lreverse $up] 1 end]
    }
    set times {}
    set time 0
    foreach volts [concat $up $down] {
        lappend times $time
        incr time
    }
    set volts [concat $up $down]
    return [list $times $volts $volts 0 [expr {[llength $up] - 1}] [expr {$time - 1}]]
}

proc hand_quasi_static {{up {}} {down {}}} {
    lassign [hand_ramp $up $down] times volts amps start top end
    kopje::iv::quasi_static $times $volts $amps $start $top $end $::step
}

test iv-1.2 {samples four steps apart pass} -body {
    set fine [hand_quasi_static]
    list [llength [dict get $fine volts]] [lindex [dict get $fine volts] 1] \
        [near [lindex [dict get $fine amps] 1] 0.0025]
} -result {41 0.0025 1}

test iv-1.3 {samples just over four steps apart fail} -body {
    hand_quasi_static {0 0.01 0.020001 0.03 0.04}
} -returnCodes error -result {iv: the up ramp moves 0.010001 V between samples at 1.0 s and 2.0 s, more than four steps of 0.0025 V}

test iv-1.4 {halves that differ by exactly one step pass} -body {
    set fine [hand_quasi_static {0 0.01 0.02 0.03 0.04} {0.03 0.02 0.01 0.0025}]
    list [lindex [dict get $fine volts] 0] [lindex [dict get $fine volts] end]
} -result {0.0025 0.04}

test iv-1.5 {a half that falls short of the other by just over one step fails} -body {
    hand_quasi_static {0 0.01 0.02 0.03 0.04} {0.03 0.02 0.01 0.0026}
} -returnCodes error -result {iv: the up ramp covers 0.0..0.04 V and the down ramp 0.0026..0.04 V, which differ by more than one step of 0.0025 V}

test iv-1.6 {a down ramp stopped half-way fails with both ranges} -body {
    lassign [ramp_stage 1e-3 2.1e-12] times volts amps start top end
    kopje::iv::quasi_static $times $volts $amps $start $top [expr {$top + 5e-5}] $step
} -returnCodes error -match glob -result {iv: the up ramp covers -1.0..1.99* V and the down ramp 0.5*..1.99* V, which differ by more than one step of 0.0025 V}

test iv-1.7 {a garbled current fails} -body {
    lassign [ramp_stage 1e-3 2.1e-12] times volts amps start top end
    kopje::iv::quasi_static $times $volts [lreplace $amps 40 40 1.2e-3,5] $start $top $end $step
} -returnCodes error -result {iv: "1.2e-3,5" in the currents is not a number}

test iv-1.8 {a voltage that turns back on the up ramp fails} -body {
    hand_quasi_static {0 0.01 0.02 0.015 0.03 0.04}
} -returnCodes error -result {iv: the pad voltage does not move monotonically on the up ramp (0.02 V at 2.0 s, then 0.015 V at 3.0 s)}

test iv-1.9 {a voltage that stands still on the down ramp fails} -body {
    hand_quasi_static {0 0.01 0.02 0.03 0.04} {0.03 0.03 0.02 0.01 0}
} -returnCodes error -result {iv: the pad voltage does not move monotonically on the down ramp (0.03 V at 5.0 s, then 0.03 V at 6.0 s)}

test iv-1.10 {a half of one sample fails} -body {
    kopje::iv::quasi_static {0 1 2 3} {0 0.01 0.02 0.01} {0 0 0 0} 0 2.5 3 $step
} -returnCodes error -result {iv: the down ramp needs at least two samples, not 1}

test iv-1.11 {lists of different lengths fail} -body {
    kopje::iv::quasi_static {0 1 2 3} {0 0.01 0.02 0.01} {0 0 0} 0 2 3 $step
} -returnCodes error -result {iv: the ramp has 4 times, 4 voltages and 3 currents}

test iv-1.12 {ramp times out of order fail} -body {
    kopje::iv::quasi_static {0 1 2 3} {0 0.01 0.02 0.01} {0 0 0 0} 0 3 2 $step
} -returnCodes error -result {iv: the ramp times must increase (up from 0.0 s, top at 3.0 s, down until 2.0 s)}

# columns and sweep ranges

test iv-2.1 {the 1v8 family's columns} -body {
    kopje::iv::columns $family $step
} -result {ground {-1.95 3.9} rail {-2.25 3.9}}

test iv-2.2 {the columns do not depend on the corner order} -body {
    set reordered [dict create]
    foreach name {ff ss tt} {
        dict set reordered $name [dict get $family $name]
    }
    list [kopje::iv::columns [dict create ss {vddio 1.65} ff {vddio 1.95}] $step] \
        [kopje::iv::columns [dict create ff {vddio 1.95} ss {vddio 1.65}] $step] \
        [kopje::iv::columns $reordered $step]
} -result {{ground {-1.95 3.9} rail {-2.25 3.9}} {ground {-1.95 3.9} rail {-2.25 3.9}} {ground {-1.95 3.9} rail {-2.25 3.9}}}

test iv-2.3 {every corner's sweep range} -body {
    lmap name {tt ss ff} {kopje::iv::sweep_range $family $name}
} -result {{-2.1 4.05} {-2.25 3.9} {-1.95 4.2}}

test iv-2.4 {the synthetic family is swept exactly over its ranges} -body {
    lmap name {tt ss ff} {
        set volts [dict get $family $name volts]
        expr {[list [lindex $volts 0] [lindex $volts end]] eq [kopje::iv::sweep_range $family $name]}
    }
} -result {1 1 1}

test iv-2.5 {a VDDIO just off the lattice fails} -body {
    kopje::iv::columns {tt {vddio 1.8} ss {vddio 1.65000001}} $step
} -returnCodes error -result {iv: VDDIO of corner ss (1.65000001 V) is not a whole number of 0.0025 V steps}

test iv-2.6 {an unknown corner fails} -body {
    kopje::iv::sweep_range $family typ
} -returnCodes error -result {iv: the family has no corner typ (it has tt, ss, ff)}

test iv-2.7 {a corner without VDDIO fails} -body {
    kopje::iv::columns {tt {vddio 1.8} ss {vdd 1.65}} $step
} -returnCodes error -result {iv: corner ss has no vddio}

test iv-2.8 {a corner swept one step short fails in the partition, named} -body {
    set short $family
    foreach state {volts off low high} {
        dict set short ss $state [lrange [dict get $family ss $state] 0 end-1]
    }
    kopje::iv::partition $short $step 50e-6
} -returnCodes error -result {iv: corner ss is swept over -2.25..3.8975 V but the family needs -2.25..3.9 V}

# departure limit

# 50 ohm to each rail into 50 ohm: low at 0 and high at VDDIO/2 into the
# fixture to ground, low at VDDIO/2 and high at VDDIO into the one to VDDIO
test iv-3.1 {the load-line swings of a resistor driver} -body {
    set result [kopje::iv::departure_limit [dict create tt [resistor_corner 1.8 50 $step -720 1440]]]
    set rows {}
    foreach row [dict get $result swings] {
        lappend rows [list [lindex $row 0] {*}[lmap value [lrange $row 1 end] {format %.9g $value}]]
    }
    list $rows [format %.9g [dict get $result limit]]
} -result {{{tt 0 0 0.9 0.9} {tt 1.8 0.9 1.8 0.9}} 4.5e-05}

test iv-3.2 {the smallest swing sets the limit, ss first} -body {
    set result [kopje::iv::departure_limit [dict create \
        ss [resistor_corner 1.65 50 $step -660 1320] tt [resistor_corner 1.8 40 $step -720 1440]]]
    list [lindex [dict get $result smallest] 0] [lindex [dict get $result smallest] 1] \
        [format %.9g [dict get $result limit]]
} -result {ss 0.0 4.125e-05}

test iv-3.3 {the smallest swing sets the limit, tt first} -body {
    set result [kopje::iv::departure_limit [dict create \
        tt [resistor_corner 1.8 40 $step -720 1440] ss [resistor_corner 1.65 50 $step -660 1320]]]
    list [lindex [dict get $result smallest] 0] [lindex [dict get $result smallest] 1] \
        [format %.9g [dict get $result limit]]
} -result {ss 0.0 4.125e-05}

test iv-3.4 {the share and the resistance scale the limit} -body {
    set result [kopje::iv::departure_limit [dict create tt [resistor_corner 1.8 50 $step -720 1440]] 25 0.01]
    format %.9g [dict get $result limit]
} -result 0.00024

test iv-3.5 {a high curve that never meets the load line fails} -body {
    set corner [resistor_corner 1.8 50 $step -720 1440]
    dict set corner high [lrepeat [llength [dict get $corner volts]] 1.0]
    kopje::iv::departure_limit [dict create tt $corner]
} -returnCodes error -result {iv: the 50 ohm load line to 0 V does not meet the high curve of corner tt in -1.8..3.6 V}

test iv-3.6 {a low curve that meets the load line twice fails} -body {
    set corner [resistor_corner 1.8 50 $step -720 1440]
    dict set corner low [lmap volts [dict get $corner volts] {
        expr {-$volts / 50.0 + 0.01 * ($volts - 0.2) * ($volts - 0.6)}
    }]
    kopje::iv::departure_limit [dict create tt $corner]
} -returnCodes error -result {iv: the 50 ohm load line to 0 V meets the low curve of corner tt 2 times (at 0.2, 0.6 V)}

test iv-3.7 {a sweep short of -VDDIO fails} -body {
    kopje::iv::departure_limit [dict create tt [resistor_corner 1.8 50 $step -700 1440]]
} -returnCodes error -result {iv: corner tt is swept over -1.75..3.6 V, short of -1.8..3.6 V for the load lines}

test iv-3.8 {the synthetic pad's limit comes from ss into the fixture to ground} -body {
    set result [kopje::iv::departure_limit $family]
    list [lrange [dict get $result smallest] 0 1] [format %.4g [lindex [dict get $result smallest] 4]] \
        [format %.4g [dict get $result limit]]
} -result {{ss 0.0} 0.1874 9.369e-06}

# evaluation

# every voltage step and every value differ
set table {
    {-1.0 -0.30 -0.20 -0.25}
    {0.0 0.0 0.01 0.02}
    {0.4 0.12 0.09 0.10}
    {1.5 0.35 0.30 0.28}
}

test iv-4.1 {off the grid} -body {
    format %.10g [kopje::iv::evaluate $table 2 0.2]
} -result 0.05

test iv-4.2 {in the last interval} -body {
    format %.10g [kopje::iv::evaluate $table 3 1.0]
} -result 0.1981818182

test iv-4.3 {past the top end along the last segment} -body {
    format %.10g [kopje::iv::evaluate $table 1 2.0]
} -result 0.4545454545

test iv-4.4 {past the bottom end along the first segment} -body {
    format %.10g [kopje::iv::evaluate $table 2 -1.5]
} -result -0.305

test iv-4.5 {on a row} -body {
    list [kopje::iv::evaluate $table 1 0.4] [kopje::iv::evaluate $table 3 1.5]
} -result {0.12 0.28}

test iv-4.6 {a column past the row fails} -body {
    kopje::iv::evaluate $table 4 0.2
} -returnCodes error -result {iv: table row "-1.0 -0.30 -0.20 -0.25" has no column 4}

test iv-4.7 {voltages that do not increase fail} -body {
    kopje::iv::evaluate [lreplace $table 2 2 {0.0 0.12 0.09 0.10}] 1 0.2
} -returnCodes error -result {iv: the table voltages do not increase (0.0 V then 0.0 V)}

test iv-4.8 {a garbled current fails} -body {
    kopje::iv::evaluate [lreplace $table 1 1 {0.0 0.0 1O 0.02}] 2 0.2
} -returnCodes error -result {iv: "1O" in table row "0.0 0.0 1O 0.02" is not a number}

# row placement

# Kinks at 0.3 V (column a) and 0.7 V (column b) on an 11-point lattice
set kink_volts {0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
proc kink {at slope} {
    lmap position {0 1 2 3 4 5 6 7 8 9 10} {expr {$slope * max(0, $position - $at)}}
}
set microamp [lrepeat 11 1e-6]

test iv-5.1 {a straight line keeps its two ends} -body {
    set result [kopje::iv::reduce $kink_volts [list [lmap volts $kink_volts {expr {0.01 * $volts - 0.002}}]] \
        [list $microamp]]
    list [dict get $result rows] [expr {[dict get $result departure amps] < 1e-15}]
} -result {{0 10} 1}

# The chord over the whole lattice misses the kinks by 2.1 times their
# slope, so column b (2.1 ratio 4.2) is placed before column a (ratio 2.1).
test iv-5.2 {the worse column is placed first, b second in the list} -body {
    kopje::iv::reduce $kink_volts [list [kink 3 1e-6] [kink 7 2e-6]] [list $microamp $microamp] 3
} -returnCodes error -result {iv: needs more than 3 rows: at 3 rows the worst departure is 1.71e-06 A, 1.71 times its limit, in column 1 at 0.3 V}

test iv-5.3 {the worse column is placed first, b first in the list} -body {
    kopje::iv::reduce $kink_volts [list [kink 7 2e-6] [kink 3 1e-6]] [list $microamp $microamp] 3
} -returnCodes error -result {iv: needs more than 3 rows: at 3 rows the worst departure is 1.71e-06 A, 1.71 times its limit, in column 2 at 0.3 V}

test iv-5.4 {both kinks placed, in either order} -body {
    list [dict get [kopje::iv::reduce $kink_volts [list [kink 3 1e-6] [kink 7 2e-6]] [list $microamp $microamp]] rows] \
        [dict get [kopje::iv::reduce $kink_volts [list [kink 7 2e-6] [kink 3 1e-6]] [list $microamp $microamp]] rows]
} -result {{0 3 7 10} {0 3 7 10}}

# Column a departs 8.4 uA against 10 uA, column b 4.2 uA against 1 uA.
test iv-5.5 {the worst ratio places a row, not the largest current} -body {
    set result [kopje::iv::reduce $kink_volts [list [kink 3 4e-6] [kink 7 2e-6]] \
        [list [lrepeat 11 10e-6] $microamp]]
    list [dict get $result rows] [format %.4g [dict get $result departure amps]] \
        [dict get $result departure column] [dict get $result departure volts] \
        [format %.4g [dict get $result ratio ratio]] [dict get $result ratio column]
} -result {{0 7 10} 6.857e-06 1 0.3 0.6857 1}

# every third lattice point, to keep the rescan short
test iv-5.6 {the incremental placement matches a full rescan on the three clamp targets} -body {
    set volts {}
    for {set index -780} {$index <= 1560} {incr index 3} {
        lappend volts [ivcase::lattice_volts $index $step]
    }
    set columns [lmap name {tt ss ff} {ground_target $name 3}]
    set limits [lmap name {tt ss ff} column $columns {
        kopje::iv::limits GND_clamp $step $volts [lindex [ivcase::corner $name] 0] $column 50e-6 0
    }]
    set placed [dict get [kopje::iv::reduce $volts $columns $limits] rows]
    list [llength $placed] [expr {$placed eq [plain_greedy $columns $limits]}]
} -result {87 1}

# the tt ground clamp at 30 uA needs 90 rows
set ground_volts [lattice_range -780 1560]
set ground_tt [ground_target tt]
set ground_limits [kopje::iv::limits GND_clamp $step $ground_volts 1.8 $ground_tt 30e-6 0]

test iv-5.7 {a budget one row short fails with the rows reached and the worst departure} -body {
    kopje::iv::reduce $ground_volts [list $ground_tt] [list $ground_limits] 89
} -returnCodes error -match glob -result {iv: needs more than 89 rows: at 89 rows the worst departure is 3.0*e-05 A, 1.0* times its limit, in column 1 at * V}

test iv-5.8 {the same case fits at the needed count} -body {
    set result [kopje::iv::reduce $ground_volts [list $ground_tt] [list $ground_limits] 90]
    list [llength [dict get $result rows]] [expr {[dict get $result ratio ratio] <= 1}] \
        [expr {[dict get $result departure amps] <= 30e-6}]
} -result {90 1 1}

test iv-5.9 {a budget error carries its own code} -body {
    catch {kopje::iv::reduce $ground_volts [list $ground_tt] [list $ground_limits] 89} - options
    dict get $options -errorcode
} -result {KOPJE IV ROWS}

test iv-5.10 {a zero limit fails} -body {
    kopje::iv::reduce $kink_volts [list [kink 3 1e-6]] [list [lreplace $microamp 4 4 0]]
} -returnCodes error -result {iv: the limits of column 1 must be positive, not 0.0}

test iv-5.11 {a current past the double range fails} -body {
    kopje::iv::reduce $kink_volts [list [lreplace [kink 3 1e-6] 2 2 1e400]] [list $microamp]
} -returnCodes error -result {iv: "1e400" in column 1 is not a number}

test iv-5.12 {a column of the wrong length fails} -body {
    kopje::iv::reduce $kink_volts [list [lrange [kink 3 1e-6] 0 end-1]] [list $microamp]
} -returnCodes error -result {iv: column 1 has 10 values for 11 voltages}

test iv-5.13 {an uneven lattice fails} -body {
    kopje::iv::reduce {0.0 0.1 0.25 0.3} [list {0 0 0 0}] [list {1 1 1 1}]
} -returnCodes error -result {iv: the voltages are not a uniform ascending lattice (at 0.25 V)}

test iv-5.14 {a budget of one row fails} -body {
    kopje::iv::reduce $kink_volts [list [kink 3 1e-6]] [list $microamp] 1
} -returnCodes error -result {iv: the row budget must be an integer of at least 2 or "all", not "1"}

# per-point limits: VDDIO 1.8 V, points at -0.0025, 0, 1.8 and 1.8025 V
test iv-5.15 {clamp limits: 1 uA inside 0..VDDIO, the limit or the fraction outside} -body {
    list [kopje::iv::limits GND_clamp $step {-0.0025 0 1.8 1.8025} 1.8 {-0.5 0 0 0.002} 20e-6 0] \
        [kopje::iv::limits POWER_clamp $step {-0.0025 0 1.8 1.8025} 1.8 {-0.5 0 0 0.002} 20e-6 0.01]
} -result {{2e-5 1e-6 1e-6 2e-5} {0.005 1e-6 1e-6 2e-5}}

test iv-5.16 {driver limits: the limit inside, the fraction outside} -body {
    list [kopje::iv::limits Pulldown $step {-0.0025 0 1.8 1.8025} 1.8 {-0.5 0 0 0.002} 20e-6 0] \
        [kopje::iv::limits Pullup $step {-0.0025 0 1.8 1.8025} 1.8 {-0.5 0 0 0.002} 20e-6 0.01]
} -result {{2e-5 2e-5 2e-5 2e-5} {0.005 2e-5 2e-5 2e-5}}

test iv-5.17 {a limit under 1 uA holds for the clamps inside too} -body {
    kopje::iv::limits GND_clamp $step {-0.0025 0 1.8 1.8025} 1.8 {-0.5 0 0 0.002} 0.5e-6 0
} -result {5e-7 5e-7 5e-7 5e-7}

test iv-5.18 {an unknown table fails} -body {
    kopje::iv::limits Clamp $step {0 1} 1.8 {0 0} 20e-6 0
} -returnCodes error -result {iv: unknown table "Clamp" (the tables are Pulldown, GND_clamp, Pullup, POWER_clamp)}

# partition

set reduced [kopje::iv::partition $family $step 50e-6]

test iv-6.1 {unreduced tables add up to every sweep exactly} -body {
    set whole [kopje::iv::partition $family $step 50e-6 all]
    list [lmap name {POWER_clamp GND_clamp Pulldown Pullup} {dict get $whole $name row_count}] \
        [expr {[dict get $whole sum error amps] <= 1e-12}] [dict get $whole sum points]
} -result {{2461 2341 2341 2461} 1 21429}

test iv-6.2 {reduced tables fit 100 rows and add up within their limits} -body {
    list [lmap name {POWER_clamp GND_clamp Pulldown Pullup} {
            expr {[dict get $reduced $name row_count] <= 100 && [dict get $reduced $name fraction] == 0}
        }] \
        [expr {[dict get $reduced sum ratio ratio] <= 1}] \
        [expr {[dict get $reduced sum error amps] <= 50e-6}]
} -result {{1 1 1 1} 1 1}

test iv-6.3 {the tables carry the corners, the column voltages and one target per corner} -body {
    set table [dict get $reduced Pullup]
    list [dict get $table corners] [lindex [dict get $table volts] 0] [lindex [dict get $table volts] end] \
        [lmap name {tt ss ff} {llength [dict get $table targets $name]}] \
        [llength [lindex [dict get $table rows] 0]] [lindex [dict get $table rows] 0 0] \
        [lindex [dict get $table rows] end 0]
} -result {{tt ss ff} -2.25 3.9 {2461 2461 2461} 4 -2.25 3.9}

# Every pad voltage of the ground column in each state, summed from the
# written rows as the simulator does and held against the synthetic pad
test iv-6.4 {the reduced tables read back as every state of the synthetic pad} -body {
    set worst {off 0.0 low 0.0 high 0.0}
    set pads [lattice_range -780 1560]
    set column 0
    foreach name {tt ss ff} {
        incr column
        set vddio [lindex [ivcase::corner $name] 0]
        set rails [lreverse [lmap volts $pads {expr {$vddio - $volts}}]]
        set ground [read_table [dict get $reduced GND_clamp rows] $column $pads]
        set power [lreverse [read_table [dict get $reduced POWER_clamp rows] $column $rails]]
        set pulldown [read_table [dict get $reduced Pulldown rows] $column $pads]
        set pullup [lreverse [read_table [dict get $reduced Pullup rows] $column $rails]]
        foreach g $ground p $power d $pulldown u $pullup off [measured $name off -780 1560] \
                low [measured $name low -780 1560] high [measured $name high -780 1560] {
            foreach state {off low high} sum [list [expr {$g + $p}] [expr {$g + $p + $d}] [expr {$g + $p + $u}]] {
                dict set worst $state [expr {max([dict get $worst $state], abs($sum - [set $state]))}]
            }
        }
    }
    dict map {state error} $worst {expr {$error <= 100e-6}}
} -result {off 1 low 1 high 1}

test iv-6.5 {the diode clamp stays within 1 uA of the pad across 0..VDDIO} -body {
    set column 0
    set worst 0.0
    foreach name {tt ss ff} {
        incr column
        set top [expr {round([lindex [ivcase::corner $name] 0] / $step)}]
        set clamp [read_table [dict get $reduced GND_clamp rows] $column [lattice_range 0 $top]]
        set worst [expr {max($worst, [worst_difference $clamp [measured $name off 0 $top]])}]
    }
    list [expr {$worst <= 1e-6}] [expr {[dict get $reduced GND_clamp departure inside amps] <= 1e-6}]
} -result {1 1}

# Forming the pullup target with the pad voltage where VDDIO minus it
# belongs leaves the typ pad at 0 V with its clamp current alone.
test iv-6.6 {a pullup referenced to the pad voltage is seen} -body {
    set rows [dict get $reduced Pullup rows]
    set wrong {}
    foreach row $rows {
        lassign $row volts
        set values [list $volts]
        set column 0
        foreach name {tt ss ff} {
            incr column
            set corner [ivcase::corner $name]
            set vddio [lindex $corner 0]
            lappend values [expr {[ivcase::current high $volts $corner]
                - [kopje::iv::evaluate [dict get $reduced GND_clamp rows] $column $volts]
                - [kopje::iv::evaluate [dict get $reduced POWER_clamp rows] $column [expr {$vddio - $volts}]]}]
        }
        lappend wrong $values
    }
    set clamps [expr {[kopje::iv::evaluate [dict get $reduced GND_clamp rows] 1 0.0]
        + [kopje::iv::evaluate [dict get $reduced POWER_clamp rows] 1 1.8]}]
    set measured [ivcase::current high 0.0 [ivcase::corner tt]]
    set right [expr {abs($clamps + [kopje::iv::evaluate $rows 1 1.8] - $measured)}]
    set mistaken [expr {abs($clamps + [kopje::iv::evaluate $wrong 1 1.8] - $measured)}]
    list [expr {$right <= 50e-6}] [expr {$mistaken > 1e-3}]
} -result {1 1}

# At 40 uA the power clamp needs more than 100 rows as it stands, and the
# pulldown, which absorbs its reduced error above VDDIO, needs 0.005.
set ladder [kopje::iv::partition $family $step 40e-6]

test iv-6.7 {a table past the budget at fraction 0 fits at a later rung, which is recorded} -body {
    lmap name {POWER_clamp GND_clamp Pulldown Pullup} {dict get $ladder $name fraction}
} -result {0.001 0 0.001 0}

test iv-6.8 {the power clamp needs more than 100 rows at fraction 0 and fits at 0.001} -body {
    set table [dict get $ladder POWER_clamp]
    set volts [dict get $table volts]
    set columns [dict values [dict get $table targets]]
    set results {}
    foreach fraction {0 0.001} {
        set limits [lmap name {tt ss ff} column $columns {
            kopje::iv::limits POWER_clamp $step $volts [lindex [ivcase::corner $name] 0] $column 40e-6 $fraction
        }]
        if {[catch {kopje::iv::reduce $volts $columns $limits} result]} {
            lappend results [string range $result 0 28]
        } else {
            lappend results [expr {[llength [dict get $result rows]] == [dict get $table row_count]}]
        }
    }
    set results
} -result {{iv: needs more than 100 rows:} 1}

test iv-6.9 {the window limits hold on a relaxed rung, and the shortfall is counted} -body {
    list [expr {[dict get $ladder POWER_clamp departure inside amps] <= 1e-6}] \
        [expr {[dict get $ladder Pulldown departure inside amps] <= 40e-6}] \
        [expr {[dict get $ladder POWER_clamp departure outside amps] > 40e-6}] \
        [expr {[dict get $ladder POWER_clamp departure over_limit] > 0}] \
        [expr {[dict get $ladder Pulldown departure over_limit] > 0}] \
        [dict get $ladder GND_clamp departure over_limit] \
        [expr {[dict get $ladder sum ratio ratio] <= 1}]
} -result {1 1 1 1 1 0 1}

test iv-6.10 {no rung fits in 20 rows} -body {
    kopje::iv::partition $family $step 50e-6 20
} -returnCodes error -match glob -result {iv: \[POWER_clamp\] needs more than 20 rows: at 20 rows the worst departure is *, even at a fraction of 0.01 of the current outside 0..VDDIO}

# The synthetic pad at its own limit: the clamps need a relaxed rung, and
# the driver tables that absorb their reduced error cannot follow it at a
# fraction of their own smaller current.
test iv-6.11 {the synthetic pad fits at its own departure limit, with the sum held} -body {
    set own [kopje::iv::partition $family $step [dict get [kopje::iv::departure_limit $family] limit]]
    list [expr {[dict get $own sum ratio ratio] <= 1}] \
        [lmap name {POWER_clamp GND_clamp Pulldown Pullup} {
            expr {[dict get $own $name row_count] <= 100}
        }]
} -result {1 {1 1 1 1}}

test iv-6.11a {a driver table's rung is taken of its state's measured current} -body {
    set table [dict get $ladder Pulldown]
    set entry [dict get $family tt]
    set first [lsearch -exact -real [dict get $entry volts] [lindex [dict get $table volts] 0]]
    set measured [lrange [dict get $entry low] $first [expr {$first + [llength [dict get $table volts]] - 1}]]
    list [expr {[dict get $table references tt] eq $measured}] \
        [expr {[dict get $table references tt] ne [dict get $table targets tt]}] \
        [expr {[dict get $ladder GND_clamp references tt] eq [dict get $ladder GND_clamp targets tt]}]
} -result {1 1 1}

test iv-6.12 {the corner order changes the columns only} -body {
    set reordered [dict create]
    foreach name {ff tt ss} {
        dict set reordered $name [dict get $family $name]
    }
    set other [kopje::iv::partition $reordered $step 50e-6]
    lmap name {POWER_clamp GND_clamp Pulldown Pullup} {
        set same [expr {[dict get $reduced $name row_count] == [dict get $other $name row_count]}]
        foreach first [dict get $reduced $name rows] second [dict get $other $name rows] {
            lassign $first volts tt ss ff
            if {$second ne [list $volts $ff $tt $ss]} {
                set same 0
            }
        }
        set same
    }
} -result {1 1 1 1}

test iv-6.13 {a garbled current fails} -body {
    set garbled $family
    dict set garbled ff low [lreplace [dict get $family ff low] 100 100 -]
    kopje::iv::partition $garbled $step 50e-6
} -returnCodes error -result {iv: "-" in low of corner ff is not a number}

test iv-6.14 {a missing state fails} -body {
    set garbled $family
    dict unset garbled tt high
    kopje::iv::partition $garbled $step 50e-6
} -returnCodes error -result {iv: corner tt has no high}

test iv-6.15 {a state of the wrong length fails} -body {
    set garbled $family
    dict set garbled ss off [lrange [dict get $family ss off] 1 end]
    kopje::iv::partition $garbled $step 50e-6
} -returnCodes error -result {iv: off of corner ss has 2460 values for 2461 voltages}

test iv-6.16 {voltages off the lattice fail} -body {
    set garbled $family
    dict set garbled tt volts [lreplace [dict get $family tt volts] 5 5 -2.0876]
    kopje::iv::partition $garbled $step 50e-6
} -returnCodes error -result {iv: the voltages of corner tt are not on one 0.0025 V lattice from -2.1 V (at -2.0876 V)}

test iv-6.17 {an unknown key fails} -body {
    set garbled $family
    dict set garbled tt vdd 1.8
    kopje::iv::partition $garbled $step 50e-6
} -returnCodes error -result {iv: corner tt has an unknown key "vdd" (the keys are vddio, volts, off, low and high)}

test iv-6.18 {a negative limit fails} -body {
    kopje::iv::partition $family $step -50e-6
} -returnCodes error -result {iv: the departure limit must be positive, not -50e-6}

test iv-6.19 {an empty family fails} -body {
    kopje::iv::partition {} $step 50e-6
} -returnCodes error -result {iv: the family has no corners}

# sum check on written tables

proc tables_of {result} {
    dict remove $result sum
}

# Add AMPS to the value of one corner (column from 1) at one row
proc bump {tables name row column amps} {
    set rows [dict get $tables $name rows]
    lset rows $row $column [expr {[lindex $rows $row $column] + $amps}]
    dict set tables $name rows $rows
    return $tables
}

test iv-6.20 {the sum check on the written tables repeats the partition's own} -body {
    expr {[kopje::iv::sum_check $family $step [tables_of $reduced] 50e-6] eq [dict get $reduced sum]}
} -result 1

# The planted fault of a ground clamp counted twice: [Pulldown] keeps the
# clamp current at its own rows.
test iv-6.21 {clamp current left in the pulldown fails the low state} -body {
    set tables [tables_of $reduced]
    set rows {}
    foreach row [dict get $tables Pulldown rows] {
        set volts [lindex $row 0]
        set values [list $volts]
        set column 0
        foreach value [lrange $row 1 end] {
            incr column
            lappend values [expr {$value + [kopje::iv::evaluate [dict get $tables GND_clamp rows] $column $volts]}]
        }
        lappend rows $values
    }
    dict set tables Pulldown rows $rows
    set sum [kopje::iv::sum_check $family $step $tables 50e-6]
    list [dict get $sum ratio state] [expr {[dict get $sum ratio ratio] > 1}]
} -result {low 1}

# 150 uA and 250 uA on two corners at the 21st row of the pullup. Its
# rail voltage r is read at the pad voltage VDDIO - r of each corner.
test iv-6.22 {the worse of two errors is reported, the larger on ss} -body {
    set tables [bump [bump [tables_of $reduced] Pullup 20 1 150e-6] Pullup 20 2 250e-6]
    set sum [kopje::iv::sum_check $family $step $tables 50e-6]
    list [dict get $sum ratio corner] [dict get $sum ratio state] \
        [near [dict get $sum ratio volts] [expr {1.65 - [lindex [dict get $tables Pullup rows] 20 0]}]] \
        [expr {[dict get $sum ratio ratio] > 4}]
} -result {ss high 1 1}

test iv-6.23 {the worse of two errors is reported, the larger on tt} -body {
    set tables [bump [bump [tables_of $reduced] Pullup 20 1 250e-6] Pullup 20 2 150e-6]
    set sum [kopje::iv::sum_check $family $step $tables 50e-6]
    list [dict get $sum ratio corner] [dict get $sum ratio state] \
        [near [dict get $sum ratio volts] [expr {1.8 - [lindex [dict get $tables Pullup rows] 20 0]}]] \
        [expr {[dict get $sum ratio ratio] > 4}]
} -result {tt high 1 1}

test iv-6.24 {a missing table fails} -body {
    kopje::iv::sum_check $family $step [dict remove [tables_of $reduced] GND_clamp] 50e-6
} -returnCodes error -result {iv: no [GND_clamp] table}

test iv-6.25 {a table of other corners fails} -body {
    set tables [tables_of $reduced]
    dict set tables Pullup corners {tt ff ss}
    kopje::iv::sum_check $family $step $tables 50e-6
} -returnCodes error -result {iv: [Pullup] has the corners tt ff ss, not tt ss ff}

test iv-6.26 {a row off the lattice fails} -body {
    set tables [tables_of $reduced]
    dict set tables GND_clamp rows [lreplace [dict get $tables GND_clamp rows] 1 1 {-1.9 0 0 0}]
    kopje::iv::sum_check $family $step [bump $tables GND_clamp 1 0 0.0001] 50e-6
} -returnCodes error -result {iv: row voltage of [GND_clamp] (-1.8999 V) is not a whole number of 0.0025 V steps}

# non-monotonic rows

# tt turns at 0.6 V (active) and 2.5 V (not), ss at 1.75 V, which is
# past its VDDIO of 1.65 V but inside tt's
set pulldown_rows {
    {-1.0 -0.05 -0.04}
    {0.0 0.0 0.0}
    {0.5 0.010 0.008}
    {0.6 0.009 0.008}
    {1.7 0.020 0.018}
    {1.75 0.021 0.0175}
    {2.5 0.019 0.020}
    {3.0 0.022 0.021}
}

test iv-7.1 {reversals inside and outside the active region are listed} -body {
    kopje::iv::nonmonotonic Pulldown $pulldown_rows {tt ss} {1.8 1.65}
} -result {{volts 0.6 table Pulldown corner tt active 1} {volts 2.5 table Pulldown corner tt active 0} {volts 1.75 table Pulldown corner ss active 0}}

test iv-7.2 {a monotonic table with a flat step lists nothing} -body {
    kopje::iv::nonmonotonic GND_clamp {{-1 -0.5 -0.4} {0 0 0} {1 0 0} {2 1e-9 2e-9}} {tt ss} {1.8 1.65}
} -result {}

test iv-7.3 {a rail table must fall} -body {
    kopje::iv::nonmonotonic Pullup {{-1 0.05} {0 0} {1 -0.01} {1.5 -0.009} {2 -0.02}} {tt} {1.8}
} -result {{volts 1.5 table Pullup corner tt active 1}}

test iv-7.4 {a rising rail table is listed at every row} -body {
    llength [kopje::iv::nonmonotonic POWER_clamp {{-1 -0.05} {0 0} {1 0.01}} {tt} {1.8}]
} -result 2

test iv-7.5 {the reduced synthetic tables are monotonic} -body {
    set vddios {1.8 1.65 1.95}
    lmap name {POWER_clamp GND_clamp Pulldown Pullup} {
        llength [kopje::iv::nonmonotonic $name [dict get $reduced $name rows] {tt ss ff} $vddios]
    }
} -result {0 0 0 0}

test iv-7.6 {a row with a missing corner fails} -body {
    kopje::iv::nonmonotonic Pulldown {{0 0 0} {1 0.1}} {tt ss} {1.8 1.65}
} -returnCodes error -result {iv: table row "1 0.1" has 2 values for a voltage and 2 corners}

test iv-7.7 {an unknown table fails} -body {
    kopje::iv::nonmonotonic Pulldn $pulldown_rows {tt ss} {1.8 1.65}
} -returnCodes error -result {iv: unknown table "Pulldn" (the tables are Pulldown, GND_clamp, Pullup, POWER_clamp)}

# drive strength and min/max

test iv-8.1 {strength of 50 ohm to each rail at VDDIO/2} -body {
    format %.9g [kopje::iv::strength [dict create tt [resistor_corner 1.8 50 $step -720 1440]] tt]
} -result 0.036

# VDDIO/2 of 1.8025 V lies between lattice points
test iv-8.2 {strength between lattice points} -body {
    format %.9g [kopje::iv::strength [dict create tt [resistor_corner 1.8025 50 $step -721 1442]] tt]
} -result 0.03605

proc three {first second} {
    set corners [dict create tt [resistor_corner 1.8 50 $::step -720 1440]]
    foreach {name resistance} [concat $first $second] {
        dict set corners $name [resistor_corner 1.8 $resistance $::step -720 1440]
    }
    return $corners
}

test iv-8.3 {the weaker corner goes to min, listed second} -body {
    kopje::iv::assign [three {ff 40} {ss 60}] tt
} -result {typ tt min ss max ff}

test iv-8.4 {the weaker corner goes to min, listed first} -body {
    kopje::iv::assign [three {ss 60} {ff 40}] tt
} -result {typ tt min ss max ff}

test iv-8.5 {typ need not come first} -body {
    kopje::iv::assign [dict create ss [resistor_corner 1.8 60 $step -720 1440] \
        tt [resistor_corner 1.8 50 $step -720 1440] ff [resistor_corner 1.8 40 $step -720 1440]] tt
} -result {typ tt min ss max ff}

test iv-8.6 {the synthetic pad puts ss at min} -body {
    kopje::iv::assign $family tt
} -result {typ tt min ss max ff}

test iv-8.7 {equal strengths fail} -body {
    kopje::iv::assign [three {ff 40} {ss 40}] tt
} -returnCodes error -result {iv: corners ff and ss are equally strong (0.045 A at VDDIO/2), so neither can be min}

test iv-8.8 {two corners fail} -body {
    kopje::iv::assign [dict create tt [resistor_corner 1.8 50 $step -720 1440] \
        ss [resistor_corner 1.8 60 $step -720 1440]] tt
} -returnCodes error -result {iv: a family needs three corners for typ, min and max, not 2 (tt, ss)}

test iv-8.9 {a typ corner outside the family fails} -body {
    kopje::iv::assign [three {ff 40} {ss 60}] typ
} -returnCodes error -result {iv: the typ corner typ is not in the family (tt, ff, ss)}

test iv-8.10 {a sweep that misses VDDIO/2 fails} -body {
    kopje::iv::strength [dict create tt [resistor_corner 1.8 50 $step 400 1440]] tt
} -returnCodes error -result {iv: corner tt is swept over 1.0..3.6 V, which misses VDDIO/2 (0.9 V)}

cleanupTests
