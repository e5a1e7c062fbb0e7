package require tcltest 2.5
namespace import tcltest::*
package require kopje::pool
package require kopje::spiceout

set cases [file join [testsDirectory] cases pool]

proc deck {name} {
    return [viewFile [file join $::cases $name]]
}

# a deck of the include tree, pointed at a copy of the tree
proc tree_deck {tree} {
    return [string map [list {{TREE}} $tree] [deck [file join tree deck.sp]]]
}

proc fresh_root {name} {
    set root [file join [configure -tmpdir] pool $name]
    file delete -force $root
    return $root
}

# everything in the cache folder, hidden partial entries included
proc cache_contents {root} {
    set folder [file join $root cache]
    set names {}
    foreach path [concat [glob -nocomplain -directory $folder *] \
            [glob -nocomplain -types hidden -directory $folder *]] {
        set name [file tail $path]
        if {$name ni {. ..}} {
            lappend names $name
        }
    }
    return [lsort $names]
}

proc submit_and_wait {text temp label} {
    set id [kopje::pool::submit $text -temp $temp -label $label]
    kopje::pool::wait
    return [kopje::pool::result $id]
}

# A failed run: its message, whether deck and log were kept, and what the
# cache holds.
proc failure {result root} {
    set log [dict get $result log]
    set folder [file dirname $log]
    list [dict get $result status] [dict get $result message] \
        [file isfile [file join $folder deck.sp]] [file isfile $log] \
        [string match "*(log $log)" [dict get $result message]] \
        [string equal [file dirname $folder] [file join $root runs failed]] \
        [cache_contents $root]
}

# setup
test pool-1.1 {a missing ngspice program fails at init} -body {
    kopje::pool::init -root [fresh_root init] -ngspice [file join [configure -tmpdir] absent ngspice]
} -returnCodes error -match glob -result {ngspice not found: */absent/ngspice}

test pool-1.2 {no worker at all is refused} -body {
    kopje::pool::init -root [fresh_root init] -workers 0
} -returnCodes error -result {pool: -workers must be a whole number of at least 1, not "0"}

test pool-1.3 {one worker is accepted} -body {
    kopje::pool::init -root [fresh_root init] -workers 1 -progress 0
} -result {}

test pool-1.4 {an unknown option is refused} -body {
    kopje::pool::init -root [fresh_root init] -threads 2
} -returnCodes error -match glob -result {pool: unknown option "-threads"*}

test pool-1.5 {an idle pool is not busy and names its root} -body {
    set root [fresh_root init]
    kopje::pool::init -root $root -workers 1 -progress 0
    list [kopje::pool::busy] [string equal [kopje::pool::root] [file normalize $root]]
} -result {0 1}

# numbers and declarations
test pool-2.1 {SPICE numbers with and without suffixes} -body {
    lmap text {2.5n 1meg 1MEG 10k 3m 1u 7p 2f 1.5 -2e-3 1t 1g 1mil .5} {
        format %.6g [kopje::pool::spice_number $text]
    }
} -result {2.5e-09 1e+06 1e+06 10000 0.003 1e-06 7e-12 2e-15 1.5 -0.002 1e+12 1e+09 2.54e-05 0.5}

test pool-2.2 {garbled SPICE numbers fail} -body {
    lmap text {1x abc 1e 1.8v {} nan} {
        catch {kopje::pool::spice_number $text}
    }
} -result {1 1 1 1 1 1}

test pool-2.3 {table declarations read with their suffixes} -body {
    kopje::pool::tables "* title\n* table clamp dc start=-1.8 stop=3.6 points=601\n* table edge tran stop=25n\n"
} -result {clamp {kind dc line 2 start -1.8 stop 3.6 points 601} edge {kind tran line 3 stop 2.5e-8}}

test pool-2.4 {a table without its point count fails} -body {
    kopje::pool::tables "* title\n* table clamp dc start=-1.8 stop=3.6\n"
} -returnCodes error -result {deck line 2: table clamp lacks points=}

test pool-2.5 {a point count of zero fails} -body {
    kopje::pool::tables "* title\n* table clamp dc start=0 stop=1 points=0\n"
} -returnCodes error -result {deck line 2: points must be a whole number of at least 1, not "0"}

test pool-2.6 {an unknown table kind fails} -body {
    kopje::pool::tables "* title\n* table gain noise start=1 stop=1meg points=10\n"
} -returnCodes error -result {deck line 2: table gain has kind "noise", not dc, ac or tran}

test pool-2.7 {an AC table takes a start, stop and point count} -body {
    kopje::pool::tables "* title\n* table cap_1 ac start=1meg stop=1meg points=1\n"
} -result {cap_1 {kind ac line 2 start 1000000.0 stop 1000000.0 points 1}}

test pool-2.8 {an AC table without its point count fails} -body {
    kopje::pool::tables "* title\n* table cap_1 ac start=1meg stop=1meg\n"
} -returnCodes error -result {deck line 2: table cap_1 lacks points=}

# decks stopped before they run
proc rejected {text} {
    set root [fresh_root checks]
    kopje::pool::init -root $root -progress 0
    set id [kopje::pool::submit $text -temp 25 -label checked]
    set result [kopje::pool::result $id]
    set deck [file join [lindex [glob -directory [file join $root runs failed] *] 0] deck.sp]
    list [dict get $result status] [dict get $result message] [file isfile $deck] [cache_contents $root]
}

test pool-3.1 {two .temp cards are refused} -body {
    rejected [string map [list ".temp 25\n" ".temp 25\n.temp 100\n"] [deck good.sp]]
} -match glob -result {error {checked: the deck and its include files hold 2 temperature cards, not exactly one*} 1 {}}

test pool-3.2 {a .temp card and an .option temp are two cards} -body {
    rejected [string map [list ".temp 25\n" ".temp 25\n.options reltol=1e-4\n+ temp=100\n"] [deck good.sp]]
} -match glob -result {error {*hold 2 temperature cards*} 1 {}}

test pool-3.3 {a .temp card and a set temp in .control are two cards} -body {
    rejected [string map [list "set num_threads=1\n" "set num_threads=1\nset temp = 100\n"] [deck good.sp]]
} -match glob -result {error {*hold 2 temperature cards*} 1 {}}

test pool-3.4 {a deck without a temperature card is refused} -body {
    rejected [string map [list ".temp 25\n" ""] [deck good.sp]]
} -match glob -result {error {*hold 0 temperature cards*} 1 {}}

test pool-3.5 {a deck asking for four threads is refused} -body {
    rejected [string map [list "set num_threads=1" "set num_threads=4"] [deck good.sp]]
} -match glob -result {error {checked: deck line 14: num_threads=4, but every run is single-threaded*} 1 {}}

test pool-3.6 {a deck that declares no table is refused} -body {
    rejected [regsub -all -line {^\* table .*\n} [deck good.sp] ""]
} -match glob -result {error {checked: the deck declares no table*} 1 {}}

test pool-3.7 {a declared table that no wrdata line writes is refused} -body {
    rejected [string map [list "wrdata step.txt v(out)\n" ""] [deck good.sp]]
} -match glob -result {error {checked: table step is declared on deck line 3 but no wrdata line writes step.txt*} 1 {}}

test pool-3.8 {a wrdata file that no table line declares is refused} -body {
    rejected [string map [list "* table step tran stop=2u\n" ""] [deck good.sp]]
} -match glob -result {error {checked: deck line 19: wrdata writes step.txt, which no "\* table" line declares*} 1 {}}

test pool-3.9 {a table written twice is refused} -body {
    rejected [string map [list "wrdata step.txt v(out)\n" "wrdata step.txt v(out)\nwrdata step.txt v(in)\n"] [deck good.sp]]
} -match glob -result {error {checked: deck line 21: table step is written twice (deck line 20)*} 1 {}}

test pool-3.10 {a missing kit file is named} -body {
    set library [file join $::env(PDK_ROOT) nokit libs.tech combined sky130.lib.spice]
    rejected [string map [list ".temp 25\n" ".temp 25\n.lib $library tt\n"] [deck good.sp]]
} -match glob -result {error {checked: missing include file: */nokit/libs.tech/combined/sky130.lib.spice (deck line 6)*} 1 {}}

test pool-3.11 {a relative include path in the deck is refused} -body {
    rejected [string map [list ".temp 25\n" ".temp 25\n.include models.spice\n"] [deck good.sp]]
} -match glob -result {error {checked: deck line 6: include path models.spice is relative*} 1 {}}

test pool-3.12 {a .lib section that its file lacks is refused} -body {
    set text [tree_deck [file join $::cases tree]]
    rejected [string map [list ".include" ".lib" "/a.spice" "/b.lib middle"] $text]
} -match glob -result {error {checked: deck line 5: section middle not found in */tree/b.lib*} 1 {}}

test pool-3.13 {a card on the title line is refused} -body {
    rejected ".temp 25\n[deck good.sp]"
} -match glob -result {error {checked: deck line 1 is a card, but ngspice reads the first line as the title*} 1 {}}

# runs that pass
test pool-4.1 {a diode sweep and an RC step run and are cached} -setup {
    set root [fresh_root good]
    kopje::pool::init -root $root -progress 0
} -body {
    set text [deck good.sp]
    set result [submit_and_wait $text 25 good]
    set entry [dict get $result entry]
    set stored [viewFile [file join $entry result.tcl]]
    list [dict get $result status] [dict get $result methods] [dict get $result cached] \
        [dict keys [dict get $result tables]] \
        [string equal $entry [file join $root cache [kopje::pool::key $text]]] \
        [lsort [glob -tails -directory $entry *]] \
        [dict get $stored temp] [dict get $stored methods] \
        [glob -nocomplain -tails -directory [file join $root runs] *] \
        [kopje::spiceout::column [kopje::spiceout::read_table [dict get $result tables iv]] v-sweep]
} -result {ok {direct direct} 0 {iv step} 1 {deck.sp iv.txt result.tcl run.log step.txt} 25 {direct direct} failed {0.00000000e+00 2.50000000e-01 5.00000000e-01 7.50000000e-01 1.00000000e+00}}

test pool-4.2 {the same deck again is served from the cache} -body {
    set first [submit_and_wait [deck good.sp] 25 good]
    set again [submit_and_wait [deck good.sp] 25 again]
    list [dict get $again status] [dict get $again cached] [dict get $again label] \
        [string equal [dict get $again entry] [dict get $first entry]] [dict get $again methods]
} -result {ok 1 again 1 {direct direct}}

test pool-4.3 {a cache entry made at 25 C does not serve 27 C} -body {
    set result [submit_and_wait [deck good.sp] 27 warm]
    list [dict get $result status] [dict get $result message]
} -match glob -result {error {warm: the cache entry * was made at 25 C, not at 27 C*}}

test pool-4.4 {run returns the result of a good deck} -body {
    dict get [kopje::pool::run [deck good.sp] -temp 25 -label again] cached
} -result 1

test pool-4.5 {one progress line a finished deck} -setup {
    kopje::pool::init -root [fresh_root progress] -progress 1
} -body {
    kopje::pool::run [deck good.sp] -temp 25 -label shown
    kopje::pool::run [deck good.sp] -temp 25 -label shown-again
    return
} -cleanup {
    kopje::pool::init -root [fresh_root progress] -progress 0
} -match regexp -output {^pool: shown ok, direct/direct, \d+\.\d s\npool: shown-again ok, direct/direct, 0\.0 s, cached\n$}

# operating point methods
set stepping_root [fresh_root stepping]
test pool-5.1 {five stepping decks run together through two workers} -setup {
    kopje::pool::init -root $stepping_root -progress 0
} -body {
    set stepping {}
    foreach name {gmin source source_gillespie tranop mixed} {
        dict set stepping $name [kopje::pool::submit [deck $name.sp] -temp 25 -label $name]
    }
    set busy [dict size [kopje::pool::running]]
    set queued [kopje::pool::busy]
    kopje::pool::wait
    list $busy $queued [kopje::pool::busy] \
        [lmap name [dict keys $stepping] {dict get [kopje::pool::result [dict get $stepping $name]] status}]
} -result {2 1 0 {ok ok ok ok ok}}

foreach {number name methods} {
    2 gmin             gmin
    3 source           source
    4 source_gillespie source
    5 tranop           tranop
    6 mixed            {direct source direct}
} {
    test pool-5.$number "$name.sp records [join $methods /]" -body {
        dict get [kopje::pool::result [dict get $stepping $name]] methods
    } -result $methods
}

test pool-5.7 {the cubic root behind the stepping runs is -1.769 V} -body {
    set table [kopje::spiceout::read_table [dict get [kopje::pool::result [dict get $stepping source]] tables cubic]]
    format %.3f [lindex [kopje::spiceout::column $table v(a)] 0]
} -result -1.769

test pool-5.8 {the method record is kept in the cache entry} -body {
    set entry [dict get [kopje::pool::result [dict get $stepping mixed]] entry]
    dict get [viewFile [file join $entry result.tcl]] methods
} -result {direct source direct}

# runs that fail
test pool-6.1 {a log at another temperature than the submitted one fails} -setup {
    set root [fresh_root hot]
    kopje::pool::init -root $root -progress 0
} -body {
    failure [submit_and_wait [deck hot.sp] 25 hot] $root
} -match glob -result {error {hot: wrong temperature: the log reports an analysis at TEMP = 100.000000, the deck was submitted for 25*} 1 1 1 1 {}}

test pool-6.2 {a DC sweep one point short fails} -setup {
    set root [fresh_root short_dc]
    kopje::pool::init -root $root -progress 0
} -body {
    failure [submit_and_wait [deck short_dc.sp] 25 short] $root
} -match glob -result {error {short: truncated sweep: iv.txt has 4 rows, the deck declares 5 points*} 1 1 1 1 {}}

test pool-6.3 {a DC sweep past its declared stop fails} -setup {
    set root [fresh_root wrong_stop]
    kopje::pool::init -root $root -progress 0
} -body {
    failure [submit_and_wait [deck wrong_stop.sp] 25 stop] $root
} -match glob -result {error {stop: truncated sweep: iv.txt ends at 2.00000000e+00, the deck declares stop=1.0*} 1 1 1 1 {}}

test pool-6.4 {a transient that stops early fails} -setup {
    set root [fresh_root short_tran]
    kopje::pool::init -root $root -progress 0
} -body {
    failure [submit_and_wait [deck short_tran.sp] 25 early] $root
} -match glob -result {error {early: truncated sweep: step.txt ends at 1.00000000e-06 s, before its stop time 2e-6 s*} 1 1 1 1 {}}

test pool-6.5 {a transient whose time step collapses fails} -setup {
    set root [fresh_root timestep]
    kopje::pool::init -root $root -progress 0
} -body {
    failure [submit_and_wait [deck timestep.sp] 25 edge] $root
} -match glob -result {error {edge: no convergence: ngspice exited with status 1 (doAnalyses: TRAN:  Timestep too small*} 1 1 1 1 {}}

test pool-6.6 {an operating point that no method finds fails} -setup {
    set root [fresh_root no_solution]
    kopje::pool::init -root $root -progress 0
} -body {
    failure [submit_and_wait [deck no_solution.sp] 25 cubic] $root
} -match glob -result {error {cubic: no convergence: ngspice exited with status 1 (Error: Transient op failed, timestep too small)*} 1 1 1 1 {}}

test pool-6.7 {more analyses than declared tables fails} -setup {
    set root [fresh_root extra]
    kopje::pool::init -root $root -progress 0
} -body {
    failure [submit_and_wait [deck extra_analysis.sp] 25 extra] $root
} -match glob -result {error {extra: more than one table: the log reports 2 analyses for 1 declared tables*} 1 1 1 1 {}}

test pool-6.8 {a nested sweep in one table fails} -setup {
    set root [fresh_root nested]
    kopje::pool::init -root $root -progress 0
} -body {
    failure [submit_and_wait [deck nested.sp] 25 nested] $root
} -match glob -result {error {nested: */iv.txt line 5: more than one table (the sweep column goes back from 1.00000000e+00 to 0.00000000e+00)*} 1 1 1 1 {}}

test pool-6.9 {a log without the compatibility-mode note fails} -setup {
    set root [fresh_root compatibility]
    kopje::pool::init -root $root -progress 0 -ngspice [file join $cases bin ngspice-no-compat-note]
} -body {
    failure [submit_and_wait [deck good.sp] 25 plain] $root
} -cleanup {
    kopje::pool::init -root [fresh_root compatibility] -progress 0
} -match glob -result {error {plain: the log lacks "Note: Compatibility modes selected: hs a"*} 1 1 1 1 {}}

test pool-6.10 {a run killed halfway leaves no cache entry} -setup {
    set root [fresh_root killed]
    kopje::pool::init -root $root -progress 0
} -body {
    set id [kopje::pool::submit [deck slow.sp] -temp 25 -label slow]
    set job [dict get [kopje::pool::running] $id]
    set log [file join [dict get $job folder] run.log]
    for {set poll 0} {$poll < 250} {incr poll} {
        if {[file isfile $log] && [string match "*Doing analysis*" [viewFile $log]]} break
        after 20
    }
    exec kill -TERM [dict get $job pid]
    kopje::pool::wait
    failure [kopje::pool::result $id] $root
} -match glob -result {error {slow: no convergence: ngspice was killed by SIGTERM*} 1 1 1 1 {}}

test pool-6.11 {run raises the message of a failed deck} -setup {
    kopje::pool::init -root [fresh_root raised] -progress 0
} -body {
    kopje::pool::run [deck hot.sp] -temp 25 -label raised
} -returnCodes error -match glob -result {raised: wrong temperature*}

# table limits
set sweep_declaration {kind dc start 0.0 stop 1.0 points 5}
proc sweep {values} {
    return [dict create columns {v-sweep v(b)} rows [lmap value $values {list $value 0}]]
}

test pool-7.1 {a last sweep value inside the tolerance passes on both sides} -body {
    kopje::pool::check_table iv [sweep {0 0.25 0.5 0.75 1.000000001}] $sweep_declaration
    kopje::pool::check_table iv [sweep {0 0.25 0.5 0.75 0.999999999}] $sweep_declaration
} -result {}

test pool-7.2 {a last sweep value just above the tolerance fails} -body {
    kopje::pool::check_table iv [sweep {0 0.25 0.5 0.75 1.000000002}] $sweep_declaration
} -returnCodes error -result {truncated sweep: iv.txt ends at 1.000000002, the deck declares stop=1.0}

test pool-7.3 {a last sweep value just below the tolerance fails} -body {
    kopje::pool::check_table iv [sweep {0 0.25 0.5 0.75 0.999999998}] $sweep_declaration
} -returnCodes error -result {truncated sweep: iv.txt ends at 0.999999998, the deck declares stop=1.0}

test pool-7.4 {one row short fails} -body {
    kopje::pool::check_table iv [sweep {0 0.25 0.5 1}] $sweep_declaration
} -returnCodes error -result {truncated sweep: iv.txt has 4 rows, the deck declares 5 points}

test pool-7.5 {one row over fails} -body {
    kopje::pool::check_table iv [sweep {0 0.2 0.4 0.6 0.8 1}] $sweep_declaration
} -returnCodes error -result {truncated sweep: iv.txt has 6 rows, the deck declares 5 points}

test pool-7.6 {a sweep down to 0 V that ends at 1e-16 V passes} -body {
    kopje::pool::check_table down [sweep {1 0.75 0.5 0.25 1.38777878e-16}] {kind dc start 1.0 stop 0.0 points 5}
} -result {}

test pool-7.7 {a sweep that starts late fails} -body {
    kopje::pool::check_table iv [sweep {0.25 0.4375 0.625 0.8125 1}] $sweep_declaration
} -returnCodes error -result {truncated sweep: iv.txt starts at 0.25, the deck declares start=0.0}

test pool-7.8 {a transient ending inside the tolerance passes} -body {
    kopje::pool::check_table step {columns {time v(out)} rows {{0 0} {1.9999999990e-6 1}}} {kind tran stop 2e-6}
} -result {}

test pool-7.9 {a transient ending just before the tolerance fails} -body {
    kopje::pool::check_table step {columns {time v(out)} rows {{0 0} {1.9999999959e-6 1}}} {kind tran stop 2e-6}
} -returnCodes error -result {truncated sweep: step.txt ends at 1.9999999959e-6 s, before its stop time 2e-6 s}

test pool-7.10 {a DC declaration on a transient table fails} -body {
    kopje::pool::check_table iv {columns {time v(out)} rows {{0 0}}} {kind dc start 0.0 stop 0.0 points 1}
} -returnCodes error -result {iv.txt has the scale column time, which does not belong to a dc analysis}

test pool-7.11 {an AC table at its one frequency passes} -body {
    kopje::pool::check_table cap_1 {columns {frequency capr} rows {{1e6 2.06e-12}}} \
        {kind ac start 1e6 stop 1e6 points 1}
} -result {}

test pool-7.12 {an AC table at another frequency fails} -body {
    kopje::pool::check_table cap_1 {columns {frequency capr} rows {{1e7 2.06e-12}}} \
        {kind ac start 1e6 stop 1e6 points 1}
} -returnCodes error -result {truncated sweep: cap_1.txt starts at 1e7, the deck declares start=1e6}

test pool-7.13 {an AC declaration on a transient table fails} -body {
    kopje::pool::check_table cap_1 {columns {time capr} rows {{0 2.06e-12}}} \
        {kind ac start 1e6 stop 1e6 points 1}
} -returnCodes error -result {cap_1.txt has the scale column time, which does not belong to a ac analysis}

test pool-7.14 {an AC table with a second row fails} -body {
    kopje::pool::check_table cap_1 {columns {frequency capr} rows {{1e6 2.06e-12} {1e6 2.06e-12}}} \
        {kind ac start 1e6 stop 1e6 points 1}
} -returnCodes error -result {truncated sweep: cap_1.txt has 2 rows, the deck declares 1 points}

# method record from log lines
set analysis "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"
set source_notes "Note: Starting spice3 gmin stepping\nWarning: spice3 gmin stepping failed\nNote: Starting source stepping"
set gmin_notes "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"
set tranop_notes "Note: Transient op started\nNote: Transient op finished successfully"

test pool-8.1 {a hard first point of a sweep sets the method} -body {
    kopje::pool::methods "$analysis\n$source_notes\n\nNo. of Data Rows : 11\n"
} -result source

test pool-8.2 {a hard point after direct points of a sweep sets the method} -body {
    kopje::pool::methods "$analysis\n$gmin_notes\n$source_notes\n\nNo. of Data Rows : 11\n"
} -result source

test pool-8.3 {the hardest method of a sweep wins in either order} -body {
    list [kopje::pool::methods "$analysis\n$gmin_notes\n$tranop_notes\n"] \
        [kopje::pool::methods "$analysis\n$tranop_notes\n$gmin_notes\n"]
} -result {tranop tranop}

test pool-8.4 {each analysis keeps its own method, in log order} -body {
    list [kopje::pool::methods "$analysis\n$gmin_notes\n$analysis\n"] \
        [kopje::pool::methods "$analysis\n$analysis\n$gmin_notes\n"]
} -result {{gmin direct} {direct gmin}}

test pool-8.5 {gmin stepping without an outcome fails} -body {
    kopje::pool::methods "$analysis\nNote: Starting dynamic gmin stepping\n$analysis\n"
} -returnCodes error -result {log line 3: gmin stepping has no outcome before "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"}

test pool-8.6 {a stepping note before any analysis fails} -body {
    kopje::pool::methods "$gmin_notes\n$analysis\n"
} -returnCodes error -result {log line 1: "Note: Starting dynamic gmin stepping" comes before any analysis}

test pool-8.7 {a completion without its start fails} -body {
    kopje::pool::methods "$analysis\nNote: Transient op finished successfully\n"
} -returnCodes error -result {log line 2: "Note: Transient op finished successfully" without its start}

# cache key
test pool-9.1 {a copied project gives the same key, a changed nested file another} -setup {
    set first [file join [configure -tmpdir] pool copies first tree]
    set second [file join [configure -tmpdir] pool copies elsewhere second tree]
    file delete -force [file join [configure -tmpdir] pool copies]
    file mkdir [file dirname $first] [file dirname $second]
    file copy [file join $cases tree] $first
    file copy [file join $cases tree] $second
    kopje::pool::init -root [fresh_root keys] -progress 0
} -body {
    set original [kopje::pool::key [tree_deck $first]]
    set copied [kopje::pool::key [tree_deck $second]]
    set channel [open [file join $second c.spice] a]
    puts $channel "* one more comment line"
    close $channel
    set changed [kopje::pool::key [tree_deck $second]]
    list [string equal $original $copied] [string equal $original $changed] \
        [regexp {^[0-9a-f]{64}$} $original] \
        [lmap path [kopje::pool::includes [tree_deck $first]] {file tail $path}]
} -result {1 0 1 {a.spice b.lib c.spice}}

test pool-9.2 {the include tree runs in ngspice with the value of its low section} -setup {
    kopje::pool::init -root [fresh_root tree] -progress 0
} -body {
    set result [kopje::pool::run [tree_deck [file join $cases tree]] -temp 25 -label tree]
    kopje::spiceout::column [kopje::spiceout::read_table [dict get $result tables divider]] v(out)
} -result {0.00000000e+00 2.50000000e-01 5.00000000e-01}

test pool-9.3 {the kit's combined library reaches into libs.ref by relative paths} -body {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set files [kopje::pool::includes "* kit\n.lib $library tt\n.temp 25\n"]
    set reference [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_pr spice]
    list [lindex $files 0] [expr {[llength [lsearch -all -glob $files $reference/*]] > 0}]
} -match glob -result {*/sky130A/libs.tech/combined/sky130.lib.spice 1}

file delete -force [file join [configure -tmpdir] pool]
cleanupTests
