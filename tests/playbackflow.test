# kopje::flow's transient playback records and the columns they leave out
package require tcltest 2.5
namespace import tcltest::*
package require kopje::flow
package require kopje::playback
package require kopje::ibis
package require kopje::endpoint

source [file join [testsDirectory] cases endpoint model.tcl]

# The flow procs read build/ through kopje::flow::build and report through
# kopje::flow::log. Each case points the first at a scratch folder and
# collects the second, and puts both back afterwards.
namespace eval playbackflow {
    variable root [file join [tcltest::configure -tmpdir] playbackflow]
    variable logged {}
    variable pad [dict create name testpad]
    variable min_corner [dict create name ss_ss_100C_1v60_1v65 temp 100.0 supplies {VDDIO 1.65}]
    variable typ_corner [dict create name tt_tt_025C_1v80_1v80 temp 25.0 supplies {VDDIO 1.8}]

    proc enter {} {
        variable root
        variable saved
        variable logged {}
        set saved [list [info body kopje::flow::build] [info body kopje::flow::log]]
        file delete -force $root
        file mkdir $root
        proc ::kopje::flow::build {args} "return \[file join [list $root] {*}\$args\]"
        proc ::kopje::flow::log {text} {lappend ::playbackflow::logged $text}
    }

    proc leave {} {
        variable root
        variable saved
        proc ::kopje::flow::build {args} [lindex $saved 0]
        proc ::kopje::flow::log {text} [lindex $saved 1]
        file delete -force $root
    }

    # a path with the scratch folder taken off
    proc short {text} {
        variable root
        return [string map [list $root/ ""] $text]
    }

    # The figure rows of one playback as kopje::playback::judge takes them,
    # one a figure and ratio pair. The bound is 5% of the transistor time
    # and the model sits RATIO bounds late.
    proc rows {args} {
        set rows {}
        set transistor 1.0e-9
        foreach {figure ratio} $args {
            set bound [expr {0.05 * $transistor}]
            lappend rows [dict create load {5 pF} edge rising node pad figure $figure judged 1 \
                ratio $ratio transistor $transistor model [expr {$transistor + $ratio * $bound}] \
                bound $bound crossed 1]
            set transistor [expr {$transistor + 0.25e-9}]
        }
        return $rows
    }

    proc record {column corner rows} {
        variable pad
        kopje::flow::playback_record $pad 1v8 $column $corner [kopje::playback::judge $rows]
    }

    proc record_text {text} {
        variable pad
        set path [kopje::flow::playback_record_path $pad 1v8]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # one column of every waveform row of a model
    proc column {model index} {
        lmap waveform [dict get $model waveforms] {
            lmap row [dict get $waveform rows] {lindex $row $index}
        }
    }

    # the endpoint driver as writer data, renamed to the pad's model
    proc driver {} {
        set model [lindex [dict get $::written models] 0]
        dict set model name testpad_strong_fast
        return $model
    }

    proc write_file {path models} {
        file mkdir [file dirname $path]
        kopje::ibis::write $path [dict replace $::written component testpad models $models \
            pins {{1 PAD testpad_strong_fast} {2 VDDIO POWER} {3 VSSIO GND}}]
    }
}

# a small model whose typ, min and max differ in every row and entry
set small [dict create name small_fast model_type I/O waveforms [list \
    [dict create edge rising r_fixture 50.0 v_fixture 0.0 rows {
        {0.0 0.01 0.02 0.03} {1e-9 1.1 0.9 1.3}
    }] \
    [dict create edge falling r_fixture 50.0 v_fixture 1.8 rows {
        {0.0 1.8 1.65 1.95} {5e-10 1.2 1.3 1.1} {2e-9 0.6 0.7 0.5}
    }]] \
    ramp {dv_dt_r {{0.66 5e-10} {0.54 9e-10} {0.78 4e-10}} dv_dt_f {{0.7 6e-10} {0.6 1e-9} {0.8 4.5e-10}} r_load 50.0}]
set reason_min {its transient playback at ss_ss_100C_1v60_1v65 misses 2 of 8 figures}
set reason_max {its transient playback at ff_ff_n40C_1v95_1v95 misses 1 of 8 figures}

# leaving columns out

test playbackflow-1.1 {a left-out min column is NA in every waveform row and [Ramp] entry} -setup {
    playbackflow::enter
} -body {
    set kept [kopje::flow::leave_out [list $small] [list min $reason_min]]
    set left [lindex $kept 0]
    list [llength $kept] [playbackflow::column $left 2] [dict get $left ramp] \
        [expr {[playbackflow::column $left 0] eq [playbackflow::column $small 0]}] \
        [expr {[playbackflow::column $left 1] eq [playbackflow::column $small 1]}] \
        [expr {[playbackflow::column $left 3] eq [playbackflow::column $small 3]}] \
        [dict get $left comments] $playbackflow::logged
} -cleanup {
    playbackflow::leave
} -result {1 {{NA NA} {NA NA NA}} {dv_dt_r {{0.66 5e-10} NA {0.78 4e-10}} dv_dt_f {{0.7 6e-10} NA {0.8 4.5e-10}} r_load 50.0} 1 1 1 {{The min column's waveforms and [Ramp] are left out (NA), because} {its transient playback at ss_ss_100C_1v60_1v65 misses 2 of 8 figures.}} {{the min column's waveforms and [Ramp] of small_fast are left out: its transient playback at ss_ss_100C_1v60_1v65 misses 2 of 8 figures}}}

test playbackflow-1.2 {a left-out max column is NA, typ and min untouched} -setup {
    playbackflow::enter
} -body {
    set left [lindex [kopje::flow::leave_out [list $small] [list max $reason_max]] 0]
    list [playbackflow::column $left 1] [playbackflow::column $left 2] [playbackflow::column $left 3] \
        [dict get $left ramp] [dict get $left comments]
} -cleanup {
    playbackflow::leave
} -result {{{0.01 1.1} {1.8 1.2 0.6}} {{0.02 0.9} {1.65 1.3 0.7}} {{NA NA} {NA NA NA}} {dv_dt_r {{0.66 5e-10} {0.54 9e-10} NA} dv_dt_f {{0.7 6e-10} {0.6 1e-9} NA} r_load 50.0} {{The max column's waveforms and [Ramp] are left out (NA), because} {its transient playback at ff_ff_n40C_1v95_1v95 misses 1 of 8 figures.}}}

test playbackflow-1.3 {min and max left out together, after a comment the model already has} -setup {
    playbackflow::enter
} -body {
    set left [lindex [kopje::flow::leave_out [list [dict replace $small comments {{Strong fast mode.}}]] \
        [list min $reason_min max $reason_max]] 0]
    list [playbackflow::column $left 1] [playbackflow::column $left 2] [playbackflow::column $left 3] \
        [dict get $left ramp dv_dt_r] [llength [dict get $left comments]] \
        [lindex [dict get $left comments] 0] [lindex [dict get $left comments] 3]
} -cleanup {
    playbackflow::leave
} -result {{{0.01 1.1} {1.8 1.2 0.6}} {{NA NA} {NA NA NA}} {{NA NA} {NA NA NA}} {{0.66 5e-10} NA NA} 5 {Strong fast mode.} {The max column's waveforms and [Ramp] are left out (NA), because}}

test playbackflow-1.4 {a left-out typ column removes the model} -setup {
    playbackflow::enter
} -body {
    set other [dict replace $small name small_slow]
    list [kopje::flow::leave_out [list $small $other] {typ {its transient playback at tt misses 4 of 8 figures}}] \
        [kopje::flow::leave_out [list $small] [list min $reason_min typ {its playback misses}]] \
        [llength $playbackflow::logged] [lindex $playbackflow::logged 1]
} -cleanup {
    playbackflow::leave
} -result {{} {} 3 {small_slow is left out of the written file: its transient playback at tt misses 4 of 8 figures}}

test playbackflow-1.5 {nothing left out returns the models unchanged} -setup {
    playbackflow::enter
} -body {
    set models [list $small [dict replace $small name small_slow]]
    list [expr {[kopje::flow::leave_out $models {}] eq $models}] $playbackflow::logged
} -cleanup {
    playbackflow::leave
} -result {1 {}}

# the recorded playbacks

test playbackflow-2.1 {a crossing just past its bound leaves the column out} -setup {
    playbackflow::enter
} -body {
    playbackflow::record min ss_ss_100C_1v60_1v65 [playbackflow::rows Vinl 0.3 Vmeas 1.001 Vinh 0.2 20-80 0.5]
    kopje::flow::playback_left_out $playbackflow::pad 1v8
} -cleanup {
    playbackflow::leave
} -result {min {its transient playback at ss_ss_100C_1v60_1v65 misses 1 of 4 figures}}

test playbackflow-2.2 {a 20% to 80% time just past its bound leaves the column out} -setup {
    playbackflow::enter
} -body {
    playbackflow::record max ff_ff_n40C_1v95_1v95 [playbackflow::rows Vinl 0.3 Vmeas 0.9 Vinh 0.95 20-80 1.001]
    kopje::flow::playback_left_out $playbackflow::pad 1v8
} -cleanup {
    playbackflow::leave
} -result {max {its transient playback at ff_ff_n40C_1v95_1v95 misses 1 of 4 figures}}

test playbackflow-2.3 {figures exactly on their bound leave nothing out} -setup {
    playbackflow::enter
} -body {
    playbackflow::record min ss_ss_100C_1v60_1v65 [playbackflow::rows Vinl 1.0 Vmeas 1.0 Vinh 0.4 20-80 1.0]
    list [kopje::flow::playback_left_out $playbackflow::pad 1v8] \
        [dict keys [kopje::flow::playback_records $playbackflow::pad 1v8]]
} -cleanup {
    playbackflow::leave
} -result {{} min}

test playbackflow-2.4 {of a missing and a passing column only the missing one is left out, in both orders} -setup {
    playbackflow::enter
} -body {
    set missing [playbackflow::rows Vmeas 1.4 20-80 0.7]
    set passing [playbackflow::rows Vmeas 0.6 20-80 0.9]
    set result {}
    foreach order {{min max} {max min}} {
        file delete -force [kopje::flow::build characterised]
        foreach column $order {
            if {$column eq "min"} {
                set path [playbackflow::record min ss_ss_100C_1v60_1v65 $missing]
            } else {
                set path [playbackflow::record max ff_ff_n40C_1v95_1v95 $passing]
            }
        }
        lappend result [dict keys [kopje::flow::playback_records $playbackflow::pad 1v8]] \
            [kopje::flow::playback_left_out $playbackflow::pad 1v8]
    }
    lappend result [playbackflow::short $path]
} -cleanup {
    playbackflow::leave
} -result {{min max} {min {its transient playback at ss_ss_100C_1v60_1v65 misses 1 of 2 figures}} {max min} {min {its transient playback at ss_ss_100C_1v60_1v65 misses 1 of 2 figures}} characterised/testpad/playback_1v8.tcl}

test playbackflow-2.5 {a column played back again is judged on its new figures} -setup {
    playbackflow::enter
} -body {
    playbackflow::record min ss_ss_100C_1v60_1v65 [playbackflow::rows Vmeas 1.4 20-80 0.7]
    set before [kopje::flow::playback_left_out $playbackflow::pad 1v8]
    playbackflow::record min ss_ss_100C_1v60_1v65 [playbackflow::rows Vmeas 0.6 20-80 0.9]
    list [dict keys $before] [kopje::flow::playback_left_out $playbackflow::pad 1v8]
} -cleanup {
    playbackflow::leave
} -result {min {}}

test playbackflow-2.6 {two missing columns are both left out, each with its own count} -setup {
    playbackflow::enter
} -body {
    playbackflow::record max ff_ff_n40C_1v95_1v95 [playbackflow::rows Vinl 1.2 Vmeas 0.6 20-80 0.9]
    playbackflow::record min ss_ss_100C_1v60_1v65 [playbackflow::rows Vinl 1.1 Vmeas 1.3 20-80 2.0]
    kopje::flow::playback_left_out $playbackflow::pad 1v8
} -cleanup {
    playbackflow::leave
} -result {max {its transient playback at ff_ff_n40C_1v95_1v95 misses 1 of 3 figures} min {its transient playback at ss_ss_100C_1v60_1v65 misses 3 of 3 figures}}

test playbackflow-2.7 {without a record nothing is left out} -setup {
    playbackflow::enter
} -body {
    # kopje views writes the file once before its first playback
    kopje::flow::playback_left_out $playbackflow::pad 1v8
} -cleanup {
    playbackflow::leave
} -result {}

foreach {number name text message} {
    8 {not a dict} "min \{corner ss rows \{\}\} max"
        {characterised/testpad/playback_1v8.tcl is not a dict of column and playback figures}
    9 {not a list} "min \{corner ss rows"
        {characterised/testpad/playback_1v8.tcl is not a dict of column and playback figures}
    10 {an unknown column} "fast \{corner ss rows \{\}\}"
        {characterised/testpad/playback_1v8.tcl: the fast entry is not a corner and its figures}
    11 {an entry without rows} "min \{corner ss_ss_100C_1v60_1v65\}"
        {characterised/testpad/playback_1v8.tcl: the min entry is not a corner and its figures}
    12 {an entry without a corner} "max \{rows \{\}\}"
        {characterised/testpad/playback_1v8.tcl: the max entry is not a corner and its figures}
    13 {an entry with no figures} "min \{corner ss_ss_100C_1v60_1v65 rows \{\}\}"
        {characterised/testpad/playback_1v8.tcl, min column: playback: no figures to judge}
    14 {a figure without its ratio} "min \{corner ss_ss_100C_1v60_1v65 rows \{\{load \{5 pF\} edge rising\
        node pad figure Vmeas judged 1 transistor 1e-9 model 1e-9 bound 5e-11\}\}\}"
        {characterised/testpad/playback_1v8.tcl, min column: playback: a figure lacks its ratio}
} {
    test playbackflow-2.$number "a garbled record fails: $name" -setup {
        playbackflow::enter
    } -body {
        playbackflow::record_text $text
        catch {kopje::flow::playback_left_out $playbackflow::pad 1v8} message
        playbackflow::short $message
    } -cleanup {
        playbackflow::leave
    } -result $message
}

test playbackflow-2.15 {a garbled record stops the next playback from being recorded} -setup {
    playbackflow::enter
} -body {
    playbackflow::record_text "min \{corner ss rows"
    catch {playbackflow::record max ff_ff_n40C_1v95_1v95 [playbackflow::rows Vmeas 0.6 20-80 0.9]} message
    playbackflow::short $message
} -cleanup {
    playbackflow::leave
} -result {characterised/testpad/playback_1v8.tcl is not a dict of column and playback figures}

# the written file

test playbackflow-3.1 {a left-out min column reads back as NA, typ and max as written} -setup {
    playbackflow::enter
} -body {
    set given [playbackflow::driver]
    set kept [kopje::flow::leave_out [list $given] [list min $reason_min]]
    set path [file join $playbackflow::root left_min.ibs]
    playbackflow::write_file $path $kept
    set back [lindex [dict get [kopje::ibis::read $path] models] 0]

    # seven figures in the file keep every value within 5e-7 of its own
    set near 1
    foreach index {0 1 3} {
        foreach expected [playbackflow::column $given $index] got [playbackflow::column $back $index] {
            foreach a $expected b $got {
                if {abs($a - $b) > 5e-7 * abs($a)} {
                    set near 0
                }
            }
        }
    }
    list [lsort -unique [concat {*}[playbackflow::column $back 2]]] $near \
        [lmap key {dv_dt_r dv_dt_f} {lindex [dict get $back ramp $key] 1}] \
        [lmap key {dv_dt_r dv_dt_f} {llength [lindex [dict get $back ramp $key] 2]}] \
        [dict get $back comments]
} -cleanup {
    playbackflow::leave
} -result {NA 1 {NA NA} {2 2} {{The min column's waveforms and [Ramp] are left out (NA), because} {its transient playback at ss_ss_100C_1v60_1v65 misses 2 of 8 figures.}}}

test playbackflow-3.2 {the file read back passes the endpoint check with min left out, and fails without} -setup {
    playbackflow::enter
} -body {
    set kept [kopje::flow::leave_out [list [playbackflow::driver]] [list min $reason_min]]
    set path [file join $playbackflow::root left_min.ibs]
    playbackflow::write_file $path $kept
    set read_back [kopje::ibis::read $path]
    set result [kopje::endpoint::check $read_back testpad_strong_fast $corners min]
    catch {kopje::endpoint::check $read_back testpad_strong_fast $corners} message
    list [llength [dict get $result rows]] [dict get $result misses] \
        [lsort -unique [lmap row [dict get $result rows] {dict get $row column}]] $message
} -cleanup {
    playbackflow::leave
} -result {24 0 {max typ} {endpoint: the min column of [Rising Waveform] 1 of model testpad_strong_fast is NA at 0 s}}

# the model a playback takes

# where the model comes from, and whether it gives numbers in the column
proc chosen {corner} {
    lassign [kopje::flow::playback_model $playbackflow::pad strong_fast 1v8 $corner] path found column held
    set index [dict get {typ 1 min 2 max 3} $column]
    set numbers [lsort -unique [concat {*}[lmap waveform [dict get $found waveforms] {
        lmap row [dict get $waveform rows] {string is double -strict [lindex $row $index]}
    }]]]
    list [playbackflow::short $path] [dict get $found name] $column $held $numbers
}

test playbackflow-4.1 {a view that holds the column is played back, and the column is held} -setup {
    playbackflow::enter
    set given [playbackflow::driver]
    playbackflow::write_file [kopje::flow::characterised_ibis_path $playbackflow::pad 1v8] [list $given]
    playbackflow::write_file [kopje::flow::ibis_path $playbackflow::pad 1v8] [list $given]
} -body {
    chosen $playbackflow::min_corner
} -cleanup {
    playbackflow::leave
} -result {views/testpad/ibis/testpad_1v8.ibs testpad_strong_fast min 1 1}

test playbackflow-4.2 {a column left out of the view is played back from the characterised file, unheld} -setup {
    playbackflow::enter
    set given [playbackflow::driver]
    playbackflow::write_file [kopje::flow::characterised_ibis_path $playbackflow::pad 1v8] [list $given]
    playbackflow::write_file [kopje::flow::ibis_path $playbackflow::pad 1v8] \
        [kopje::flow::leave_out [list $given] [list min $reason_min]]
} -body {
    # the typ column the view still holds comes from the view
    list [chosen $playbackflow::min_corner] [chosen $playbackflow::typ_corner]
} -cleanup {
    playbackflow::leave
} -result {{characterised/testpad/testpad_1v8.ibs testpad_strong_fast min 0 1} {views/testpad/ibis/testpad_1v8.ibs testpad_strong_fast typ 1 1}}

test playbackflow-4.3 {without a view the characterised file is played back, unheld} -setup {
    playbackflow::enter
    playbackflow::write_file [kopje::flow::characterised_ibis_path $playbackflow::pad 1v8] \
        [list [playbackflow::driver]]
} -body {
    # a left-out typ column removes the model, and with it the view
    chosen $playbackflow::typ_corner
} -cleanup {
    playbackflow::leave
} -result {characterised/testpad/testpad_1v8.ibs testpad_strong_fast typ 0 1}

test playbackflow-4.4 {with neither file the playback fails} -setup {
    playbackflow::enter
} -body {
    catch {chosen $playbackflow::min_corner} message
    playbackflow::short $message
} -cleanup {
    playbackflow::leave
} -result {neither views/testpad/ibis/testpad_1v8.ibs nor characterised/testpad/testpad_1v8.ibs holds the ss_ss_100C_1v60_1v65 column of model testpad_strong_fast; run kopje ibis testpad first}

test playbackflow-4.5 {a view without the column and no characterised file fails} -setup {
    playbackflow::enter
    playbackflow::write_file [kopje::flow::ibis_path $playbackflow::pad 1v8] \
        [kopje::flow::leave_out [list [playbackflow::driver]] [list min $reason_min]]
} -body {
    catch {chosen $playbackflow::min_corner} message
    playbackflow::short $message
} -cleanup {
    playbackflow::leave
} -result {neither views/testpad/ibis/testpad_1v8.ibs nor characterised/testpad/testpad_1v8.ibs holds the ss_ss_100C_1v60_1v65 column of model testpad_strong_fast; run kopje ibis testpad first}

# the written model, where the typ column's playback missed

test playbackflow-5.1 {a written file left unwritten by a typ miss says so} -setup {
    playbackflow::enter
    playbackflow::record typ tt_tt_025C_1v80_1v80 [playbackflow::rows Vmeas 0.5 20-80 1.001]
} -body {
    catch {kopje::flow::written_model $playbackflow::pad strong_fast 1v8} message
    playbackflow::short $message
} -cleanup {
    playbackflow::leave
} -result {views/testpad/ibis/testpad_1v8.ibs is not written: the model is left out, because its transient playback at tt_tt_025C_1v80_1v80 misses 1 of 2 figures}

test playbackflow-5.2 {a file that is simply missing still says to build it} -setup {
    playbackflow::enter
    playbackflow::record typ tt_tt_025C_1v80_1v80 [playbackflow::rows Vmeas 0.5 20-80 1.0]
} -body {
    catch {kopje::flow::written_model $playbackflow::pad strong_fast 1v8} message
    playbackflow::short $message
} -cleanup {
    playbackflow::leave
} -result {views/testpad/ibis/testpad_1v8.ibs not found; run kopje ibis testpad first}

cleanupTests
