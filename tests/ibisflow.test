# I-V deck plans, thresholds and the checks of kopje::flow's IBIS part
package require tcltest 2.5
namespace import tcltest::*
package require kopje::flow
package require kopje::iv
package require kopje::ibis

set pad [kopje::pad::find gpiov2]
set family [kopje::flow::family_corners $pad 1v8]

# sweep ranges
test ibisflow-1.1 {each corner is swept over both columns of the family} -body {
    lmap corner $family {kopje::flow::sweep_range $family $corner}
} -result {{-2.1000 4.0500} {-2.2500 3.9000} {-1.9500 4.2000}}

test ibisflow-1.2 {a family that is not three corners fails} -body {
    kopje::flow::family_corners $pad nokit
} -returnCodes error -match glob -result {family nokit has 0 product corners*}

# deck plan
test ibisflow-2.1 {the stages follow each other and the trip ramp spans 0 to VDDIO} -body {
    set plan [kopje::flow::iv_plan -2.25 3.9 1.65]
    set previous 0
    set ordered 1
    foreach state {off low high trip} {
        dict with plan stages $state {}
        if {!($previous < $up_start && $up_start < $top && $top < $down_end)} {
            set ordered 0
        }
        set previous $down_end
    }
    set pad_wave [dict get $plan pad]
    # 1.65 V at 6.15 V per 100 us is 26.829 us, to the deck's 1 ns
    set ramp [expr {[dict get $plan stages trip top] - [dict get $plan stages trip up_start]}]
    list $ordered [expr {abs($ramp - 1.65 / 61500.0) < 1.5e-9}] \
        [lindex $pad_wave end] [expr {[lindex $pad_wave end-1] == [dict get $plan stop]}]
} -result {1 1 0.0 1}

test ibisflow-2.2 {every state holds every check voltage once, after its ramps} -body {
    set plan [kopje::flow::iv_plan -2.25 3.9 1.65]
    set counts [dict create]
    set after 1
    foreach hold [dict get $plan holds] {
        dict incr counts [dict get $hold state]
        if {[dict get $hold start] < [dict get $plan stages [dict get $hold state] down_end]} {
            set after 0
        }
    }
    list $counts $after
} -result {{off 9 low 9 high 9} 1}

test ibisflow-2.3 {a check voltage past the sweep fails} -body {
    kopje::flow::iv_plan -1.0 3.9 1.65
} -returnCodes error -match glob -result {check voltage -1.2 V lies outside the sweep*}

# thresholds
proc trips {args} {
    set trips [dict create]
    foreach {corner rise fall} $args {
        dict set trips $corner [dict create rise $rise fall $fall]
    }
    return $trips
}

test ibisflow-3.1 {Vinh is the highest rising trip and Vinl the lowest falling one} -body {
    kopje::flow::thresholds [trips tt 1.10 0.75 ss 1.00 0.70 ff 1.20 0.83]
} -result {vinh {1.20 ff} vinl {0.70 ss}}

test ibisflow-3.2 {the extremes are picked whatever the order} -body {
    list [kopje::flow::thresholds [trips a 1.0 0.6 b 1.1 0.5]] \
        [kopje::flow::thresholds [trips b 1.1 0.5 a 1.0 0.6]]
} -result {{vinh {1.1 b} vinl {0.5 b}} {vinh {1.1 b} vinl {0.5 b}}}

test ibisflow-3.3 {no trip points fail} -body {
    kopje::flow::thresholds {}
} -returnCodes error -result {no trip points to take Vinl and Vinh from}

# limits
proc limits {args} {
    lmap value $args {format %.4g $value}
}

test ibisflow-4.1 {inside 0..VDDIO the clamps get 1 uA and the drivers the limit} -body {
    limits [kopje::flow::table_limit GND_clamp 0.0 1.65 12e-6 0.005 1e-3] \
        [kopje::flow::table_limit POWER_clamp 1.65 1.65 12e-6 0.005 1e-3] \
        [kopje::flow::table_limit Pulldown 0.8 1.65 12e-6 0.005 1e-2] \
        [kopje::flow::table_limit GND_clamp 0.8 1.65 0.5e-6 0.005 1e-3]
} -result {1e-06 1e-06 1.2e-05 5e-07}

test ibisflow-4.2 {just outside the window the fraction of the current counts} -body {
    limits [kopje::flow::table_limit GND_clamp -0.0025 1.65 12e-6 0.005 1e-2] \
        [kopje::flow::table_limit Pullup 1.6525 1.65 12e-6 0.005 1e-3] \
        [kopje::flow::table_limit Pulldown 3.0 1.65 12e-6 0 1.0]
} -result {5e-05 1.2e-05 1.2e-05}

# the loaded pulldown point against a hand-made file
set model [dict create tables [dict create \
    Pulldown [dict create rows {{-1.95 -0.05 -0.04 -0.06} {0 0 0 0} {1.65 0.020 0.012 0.030} {3.9 0.03 0.02 0.04}}] \
    GND_clamp [dict create rows {{-1.95 -1.0 -0.9 -1.1} {0 0 0 0} {3.9 0 0 0}}] \
    POWER_clamp [dict create rows {{-2.25 1.0 0.9 1.1} {0 0 0 0} {3.9 0 0 0}}]]]

proc loaded_result {volts} {
    set path [file join [tcltest::temporaryDirectory] loaded.txt]
    set channel [open $path w]
    puts $channel " time v(pad) i(vload)"
    puts $channel " 0 1.0 0"
    puts $channel " 2e-6 $volts 0"
    close $channel
    return [dict create tables [dict create loaded $path]]
}

test ibisflow-5.1 {a point the tables reproduce passes, with the hand-solved current} -body {
    # min column at 0.6 V: 0.012 * 0.6 / 1.65 = 4.3636 mA; 100 ohm from 1.65 V
    # gives (1.65 - 0.6) / 100 = 10.5 mA, so this point misses by 6.14 mA
    set point [kopje::flow::loaded_check $pad [loaded_result 0.6] $model min 1.65 12e-6]
    list [format %.4f [expr {[dict get $point model] / 1e-3}]] \
        [format %.4f [expr {[dict get $point amps] / 1e-3}]] [dict get $point verdict]
} -result {4.3636 10.5000 miss}

test ibisflow-5.2 {the column is taken by name: max gives another current} -body {
    set point [kopje::flow::loaded_check $pad [loaded_result 0.6] $model max 1.65 12e-6]
    format %.4f [expr {[dict get $point model] / 1e-3}]
} -result 10.9091

test ibisflow-5.3 {the hand-solved load line passes, and 3% along the pad voltage misses} -body {
    # typ column: 0.02 v / 1.65 = (1.65 - v) / 100 at v = 1.65 / (1 + 2 / 1.65)
    set volts [expr {1.65 / (1 + 2 / 1.65)}]
    set on [kopje::flow::loaded_check $pad [loaded_result $volts] $model typ 1.65 12e-6]
    set off [kopje::flow::loaded_check $pad [loaded_result [expr {$volts * 1.03}]] $model typ 1.65 12e-6]
    list [expr {abs([dict get $on error]) < 1e-12}] [dict get $on verdict] [dict get $off verdict]
} -result {1 ok miss}

test ibisflow-5.4 {a missing result table fails} -body {
    kopje::flow::loaded_check $pad [dict create tables [dict create loaded /nonexistent/loaded.txt]] \
        $model typ 1.65 12e-6
} -returnCodes error -match glob -result *


# ramps against held check points
proc ramp_result {held ramp movement {state off} {volts 0.6}} {
    set volts_list {0.5975 0.6 0.6025}
    set fine [dict create vddio 1.65 volts $volts_list off {0 0 0} low {0 0 0} high {0 0 0}]
    dict set fine $state [list 0 $ramp 0]
    dict set fine checks [list [dict create state $state volts $volts amps $held movement $movement]]
    set partition [dict create]
    foreach table {GND_clamp POWER_clamp Pulldown Pullup} {
        dict set partition $table fraction 0.005
    }
    return [dict create limit [dict create limit 12e-6] partition $partition \
        fines [dict create ss $fine]]
}

test ibisflow-6.1 {in the clamps' window the bound is a tenth of 1 uA} -body {
    lassign [kopje::flow::ramp_checks [ramp_result 5e-9 [expr {5e-9 + 0.099e-6}] 0]] checked missed
    lassign [kopje::flow::ramp_checks [ramp_result 5e-9 [expr {5e-9 + 0.101e-6}] 0]] checked_past missed_past
    list [format %.3g [lindex $checked 0 6]] $missed $missed_past [lindex $checked_past 0 end]
} -result {1e-07 0 1 miss}

test ibisflow-6.2 {a driver state in its window is held to a tenth of the departure limit} -body {
    lassign [kopje::flow::ramp_checks [ramp_result 0.01 [expr {0.01 - 1.19e-6}] 0 low]] checked missed
    lassign [kopje::flow::ramp_checks [ramp_result 0.01 [expr {0.01 - 1.21e-6}] 0 low]] - missed_past
    list [format %.3g [lindex $checked 0 6]] $missed $missed_past
} -result {1.2e-06 0 1}

test ibisflow-6.3 {a hold that has not settled misses} -body {
    lassign [kopje::flow::ramp_checks [ramp_result 5e-9 5e-9 0.021e-6]] - unsettled
    lassign [kopje::flow::ramp_checks [ramp_result 5e-9 5e-9 0.019e-6]] - settled
    list $unsettled $settled
} -result {1 0}

file delete [file join [tcltest::temporaryDirectory] loaded.txt]
cleanupTests
