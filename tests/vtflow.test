# kopje::flow's waveform, [Ramp] and C_comp part: decks, the settle rule, tables and C_comp
package require tcltest 2.5
namespace import tcltest::*
package require kopje::flow
package require kopje::vt
package require kopje::ibis

set pad [kopje::pad::find gpiov2]
set family [kopje::flow::family_corners $pad 1v8]
lassign $family typ_corner min_corner max_corner
set ports [dict get [kopje::netlist::read_kit [kopje::kit::path io_spice]] \
    [string tolower [dict get $pad subckt]] ports]
set scratch [file join [tcltest::configure -tmpdir] vtflow]
file mkdir $scratch
set project [file dirname [file dirname [file normalize [info script]]]]

# the first value of a pwl source in a deck, and its words
proc pwl_words {deck source} {
    if {![regexp -line "^$source \\S+ 0 pwl\\((\[^)\]*)\\)" $deck -> words]} {
        error "no pwl source $source"
    }
    return $words
}

proc line_value {deck pattern} {
    if {![regexp -line $pattern $deck -> value]} {
        error "no line matches $pattern"
    }
    return $value
}

# decks

test vtflow-1.1 {every edge starts its OUT ramp at the same instant, into its own fixture} -body {
    set result {}
    foreach fixture {ground rail} {
        foreach edge {rising falling} {
            lassign [kopje::flow::vt_deck $pad $min_corner netlist.spice $ports strong_fast \
                $fixture $edge 50e-9] deck plan
            set wave [pwl_words $deck vdata]
            lappend result [list $fixture $edge [lrange $wave 2 end] \
                [line_value $deck {^vfixture fixture 0 (\S+)$}] \
                [line_value $deck {^\* table vt tran stop=(\S+)$}] [dict get $plan start]]
        }
    }
    join $result \n
} -result {ground rising {1e-09 0 1.1e-09 1.6} 0 5.1e-08 1e-9
ground falling {1e-09 1.6 1.1e-09 0} 0 5.1e-08 1e-9
rail rising {1e-09 0 1.1e-09 1.6} 1.65 5.1e-08 1e-9
rail falling {1e-09 1.6 1.1e-09 0} 1.65 5.1e-08 1e-9}

test vtflow-1.2 {a doubled window moves the stop time and nothing else} -body {
    lassign [kopje::flow::vt_deck $pad $typ_corner netlist.spice $ports strong_fast rail falling 50e-9] short
    lassign [kopje::flow::vt_deck $pad $typ_corner netlist.spice $ports strong_fast rail falling 100e-9] long
    set different {}
    foreach a [split $short \n] b [split $long \n] {
        if {$a ne $b} {
            lappend different $b
        }
    }
    join $different \n
} -result {* table vt tran stop=1.01e-07
tran 5e-12 1.01e-07 0 5e-11}

test vtflow-1.3 {the driver is enabled and the input buffer disabled, as in the I-V sweeps} -body {
    lassign [kopje::flow::vt_deck $pad $max_corner netlist.spice $ports strong_fast ground rising 50e-9] deck
    list [line_value $deck {^venable oe_n 0 (\S+)$}] [line_value $deck {^vdisable inp_dis 0 (\S+)$}] \
        [line_value $deck {^rfixture pad fixture (\S+)$}]
} -result {0 1.95 50}

test vtflow-1.4 {an unknown fixture fails} -body {
    kopje::flow::vt_deck $pad $typ_corner netlist.spice $ports strong_fast vddio rising 50e-9
} -returnCodes error -result {unknown fixture vddio (ground or rail)}

test vtflow-1.5 {an unknown edge fails} -body {
    kopje::flow::vt_deck $pad $typ_corner netlist.spice $ports strong_fast ground rise 50e-9
} -returnCodes error -result {unknown edge rise (rising or falling)}

test vtflow-1.6 {the C_comp deck sets both the DC value and the waveform at each of 11 biases} -body {
    lassign [kopje::flow::ccomp_deck $pad $min_corner netlist.spice $ports strong_fast] deck plan
    set tables [regexp -all -inline -line {^\* table cap_\d+ ac start=1e\+06 stop=1e\+06 points=1$} $deck]
    set sixth [lsearch -inline -all -regexp [split $deck \n] {(0\.825 |= 0\.825$)}]
    list [llength $tables] [dict get $plan biases] [join $sixth |] [dict get $plan up] [dict get $plan down]
} -result {11 {0 0.165 0.33 0.495 0.66 0.825 0.99 1.155 1.32 1.485 1.65} {alter @vpad[pwl] = [ 0 0.825 1 0.825 ]|alter vpad dc = 0.825} {1e-8 6e-8} {7e-8 1.2e-7}}

test vtflow-1.7 {the C_comp deck holds the driver off} -body {
    lassign [kopje::flow::ccomp_deck $pad $typ_corner netlist.spice $ports strong_fast] deck
    list [line_value $deck {^venable oe_n 0 (\S+)$}] [line_value $deck {^vdisable inp_dis 0 (\S+)$}] \
        [line_value $deck {gmin=(\S+)$}]
} -result {1.8 1.8 1e-10}

# settle rule, on an edge that decays with a 10 ns time constant: over the
# last tenth of a 50 ns window it moves 0.44% of its swing, over that of a
# 100 ns window 0.0016%

proc decay {window} {
    set times {}
    set values {}
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * $window / 2000.0}]
        lappend times $time
        lappend values [expr {1.0 - exp(-$time / 10e-9)}]
    }
    return [kopje::vt::settled $times $values 0 $window]
}

test vtflow-2.1 {an unsettled run is extended} -body {
    kopje::flow::vt_verdict "edge" [decay 50e-9] 50e-9 0
} -match glob -result {edge: the pad moves 4.37 mV over the last tenth of its 50 ns window, more than 0.993 mV; doubling the window}

test vtflow-2.2 {a settled run stands} -body {
    kopje::flow::vt_verdict "edge" [decay 100e-9] 100e-9 1
} -result settled

test vtflow-2.3 {a run just short of settling is extended} -body {
    # 69 ns: the tail moves 0.00101 of the swing, just over the 0.001 limit
    set settle [decay 69e-9]
    list [expr {[dict get $settle movement] > [dict get $settle limit]}] \
        [string match "*doubling the window" [kopje::flow::vt_verdict "edge" $settle 69e-9 3]]
} -result {1 1}

test vtflow-2.4 {a run that has used every doubling and still moves fails} -body {
    kopje::flow::vt_verdict "edge" [decay 50e-9] 800e-9 4
} -returnCodes error -result {edge never settles: after 4 doublings the pad still moves 4.37 mV over the last tenth of its 800 ns window, more than 0.993 mV}

# waveform tables

# A run of one corner: an exponential edge from START to END volts that
# begins DELAY after the input, sampled to the end of its window
proc fake_run {start end delay tau window} {
    set times {}
    set values {}
    set input 1e-9
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * ($input + $window) / 4000.0}]
        lappend times $time
        set after [expr {$time - $input - $delay}]
        lappend values [expr {$after <= 0 ? $start : $end + ($start - $end) * exp(-$after / $tau)}]
    }
    return [dict create plan [dict create start $input window $window] \
        waveform [dict create times $times values $values end [expr {$input + $window}]]]
}

set runs [dict create \
    [list tt ground rising] [fake_run 0 0.35 3e-9 2e-9 50e-9] \
    [list ss ground rising] [fake_run 0 0.24 5e-9 3e-9 100e-9] \
    [list ff ground rising] [fake_run 0 0.51 2e-9 1e-9 50e-9]]

test vtflow-3.1 {the time base covers the longest window and a shorter run holds its last value} -body {
    set table [kopje::flow::vt_table $runs {tt ss ff} ground rising]
    set lattice [dict get $table lattice]
    set tt [dict get $table columns]
    list [llength $lattice] [format %g [lindex $lattice end]] [format %g [dict get $table span]] \
        [format %.6f [lindex $tt 0 end]] [format %.6f [lindex $tt 0 600]] \
        [expr {[llength [dict get $table reduced rows]] <= 100}]
} -result {1000 1e-07 1e-07 0.350000 0.350000 1}

test vtflow-3.2 {every column starts at the input instant, before its edge} -body {
    set table [kopje::flow::vt_table $runs {tt ss ff} ground rising]
    lmap column [dict get $table columns] {format %.6f [lindex $column 0]}
} -result {0.000000 0.000000 0.000000}

test vtflow-3.3 {the rows meet 0.2% of each column's swing} -body {
    set table [kopje::flow::vt_table $runs {tt ss ff} ground rising]
    lmap departure [dict get $table reduced departure] {expr {[lindex $departure 1] <= 0.002}}
} -result {1 1 1}

test vtflow-3.4 {a table that needs more than 100 rows fails, naming its edge and fixture} -body {
    # 120 steps of equal height cannot be followed within 0.2% in 100 rows
    set times {}
    set values {}
    for {set step 0} {$step <= 4800} {incr step} {
        lappend times [expr {$step * 61e-9 / 4800}]
        lappend values [expr {min(120, max(0, int(($step * 61e-9 / 4800 - 1e-9) / 0.5e-9))) / 120.0}]
    }
    set run [dict create plan [dict create start 1e-9 window 60e-9] \
        waveform [dict create times $times values $values end 61e-9]]
    kopje::flow::vt_table [dict create [list tt rail falling] $run] {tt} rail falling
} -returnCodes error -match glob -result {the falling waveform into the rail fixture: vt: needs more than 100 rows*}

test vtflow-3.5 {a corner without its run fails} -body {
    kopje::flow::vt_table $runs {tt ss ff} rail rising
} -returnCodes error -match glob -result {key "tt rail rising" not known in dictionary}

# C_comp figures from a result written here: a 2 pF linear capacitor with
# a leakage of 1 uA per volt, ramped at 33 V/us, and AC runs that read
# C0 / sqrt(1 + V / 0.7) at each bias

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel " [join $header {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.12e $value}] {  }]"
    }
    close $channel
    return $path
}

proc ccomp_result {folder capacitance leakage junction vddio} {
    file mkdir $folder
    set plan [dict create up {1e-8 6e-8} down {7e-8 1.2e-7} vddio $vddio biases {}]
    set rows {}

    # 0.1 ns steps: up from step 100 to 600, down from 700 to 1200
    for {set step 0} {$step <= 1300} {incr step} {
        set time [expr {$step * 1e-10}]
        if {$step < 100 || $step > 1200} {
            set volts 0.0
            set slope 0.0
        } elseif {$step <= 600} {
            set volts [expr {$vddio * ($step - 100) / 500.0}]
            set slope [expr {$vddio / 5e-8}]
        } elseif {$step < 700} {
            set volts $vddio
            set slope 0.0
        } else {
            set volts [expr {$vddio * (1200 - $step) / 500.0}]
            set slope [expr {-$vddio / 5e-8}]
        }
        set into [expr {$capacitance * $slope + $leakage * $volts}]
        # ngspice's source current flows out of the pad
        lappend rows [list $time $volts [expr {-$into}]]
    }
    set tables [dict create charge [write_table [file join $folder charge.txt] \
        {time v(pad) i(vpad)} $rows]]
    set biases {}
    for {set index 0} {$index < 11} {incr index} {
        set bias [expr {$vddio * $index / 10.0}]
        lappend biases [format %.6g $bias]
        set value [expr {$junction / sqrt(1 + $bias / 0.7)}]
        dict set tables cap_$index [write_table [file join $folder cap_$index.txt] \
            {frequency capacitance} [list [list 1e6 $value]]]
    }
    dict set plan biases $biases
    set static_volts {}
    set static_amps {}
    for {set step -100} {$step <= 900} {incr step} {
        lappend static_volts [expr {$step * 2.5e-3}]
        lappend static_amps [expr {$leakage * $step * 2.5e-3}]
    }
    return [list [dict create tables $tables] $plan \
        [dict create volts $static_volts off $static_amps]]
}

test vtflow-4.1 {charge over swing less the static current gives the capacitor on both ramps} -body {
    lassign [ccomp_result [file join $scratch linear] 2e-12 1e-6 2e-12 1.65] result plan fine
    set figures [kopje::flow::ccomp_figures $pad $result $plan $fine]
    lmap key {up down charge} {format %.4f [expr {[dict get $figures $key] / 1e-12}]}
} -result {2.0000 2.0000 2.0000}

test vtflow-4.2 {the AC figure is the mean over the swing, not the point at VDDIO/2} -body {
    lassign [ccomp_result [file join $scratch junction] 2e-12 0 2.4e-12 1.65] result plan fine
    set figures [kopje::flow::ccomp_figures $pad $result $plan $fine]
    # 2.4 pF * 2 * 0.7 * (sqrt(1 + 1.65 / 0.7) - 1) / 1.65 = 1.6947 pF in closed form,
    # which 11 trapezoids overestimate by 0.12%; at VDDIO/2 alone it reads
    # 2.4 pF / sqrt(1 + 0.825 / 0.7) = 1.6265 pF
    set ac [expr {[dict get $figures ac] / 1e-12}]
    list [format %.4f $ac] [expr {abs($ac - 1.6947) < 0.003 * 1.6947}] [expr {$ac > 1.04 * 1.6265}]
} -result {1.6967 1 1}

test vtflow-4.3 {charge and AC 4.7% apart agree, 5.3% apart they do not} -body {
    set verdicts {}
    foreach {name charge} {inside 1.7765e-12 outside 1.7865e-12} {
        lassign [ccomp_result [file join $scratch $name] $charge 1e-6 2.4e-12 1.65] result plan fine
        set figures [kopje::flow::ccomp_figures $pad $result $plan $fine]
        set agreement [kopje::vt::agree [dict get $figures charge] [dict get $figures ac] 0.05]
        lappend verdicts [format %.4f [dict get $agreement difference]] [dict get $agreement agree]
    }
    set verdicts
} -result {0.0470 1 0.0529 0}

test vtflow-4.4 {an AC table without a positive capacitance fails} -body {
    lassign [ccomp_result [file join $scratch negative] 2e-12 0 -2e-12 1.65] result plan fine
    kopje::flow::ccomp_figures $pad $result $plan $fine
} -returnCodes error -match glob -result {the AC run at 0 V gives no positive capacitance*}

test vtflow-4.5 {a missing AC table fails} -body {
    lassign [ccomp_result [file join $scratch short] 2e-12 0 2e-12 1.65] result plan fine
    dict unset result tables cap_10
    kopje::flow::ccomp_figures $pad $result $plan $fine
} -returnCodes error -match glob -result {key "cap_10" not known in dictionary}

# the committed sample: C_comp orders by magnitude, the tables by strength

test vtflow-5.1 {the committed file holds C_comp with min <= typ <= max, apart from the weak-corner rule} -body {
    set data [kopje::ibis::read [file join $project views gpiov2 gpiov2_1v8.ibs]]
    set model [lindex [dict get $data models] 0]
    lassign [dict get $model c_comp] typ min max
    list [expr {$min <= $typ && $typ <= $max}] [dict get $model temperature_range] \
        [llength [dict get $model waveforms]] [dict exists $model ramp]
} -result {1 {25.0 100.0 -40.0} 4 1}

test vtflow-5.2 {the kit's shipped PAD capacitance at the min corner is read from its Liberty} -body {
    format %.4f [expr {[kopje::flow::kit_pin_capacitance $pad ss_ss_100C_1v60_1v65 PAD] / 1e-12}]
} -result 1.2017

test vtflow-5.3 {a corner the kit does not ship fails} -body {
    kopje::flow::kit_pin_capacitance $pad tt_tt_025C_1v80_1v80 PAD
} -returnCodes error -match glob -result {*tt_tt_025C_1v80_1v80*}

cleanupTests
