# kopje::extract
package require tcltest 2.5
namespace import tcltest::*
package require kopje::extract

set cases [file join [file dirname [file normalize [info script]]] cases extract]

proc case {name} {
    return [file join $::cases $name]
}

proc scratch {name} {
    return [file join [tcltest::configure -tmpdir] extract $name]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# extract one of our own cells into a scratch folder of its own
proc extract_case {cell {folder ""}} {
    if {$folder eq ""} {
        set folder $cell
    }
    return [kopje::extract::layout $cell [scratch $folder] -path $::cases]
}

# the padx_nfet extraction, run once for the cases that read it
proc nfet {} {
    global nfet
    if {![info exists nfet]} {
        set nfet [extract_case padx_nfet]
    }
    return $nfet
}

proc nfet_lines {} {
    return [split [read_text [dict get [nfet] spice]] \n]
}

# run a script with PATH changed, then put it back
proc with_path {path script} {
    global env
    set saved $env(PATH)
    try {
        set env(PATH) $path
        uplevel 1 $script
    } finally {
        set env(PATH) $saved
    }
}

# our own cell

test extract-layout-1 {the ports are the four labels in port order} -body {
    set line [lsearch -inline -regexp [nfet_lines] {^\.subckt }]
    lrange $line 2 end
} -result {SOURCE DRAIN GATE SPARE}

test extract-layout-2 {the one device is an nfet_01v8 of w 0.42 and l 0.15} -body {
    set devices [lsearch -all -inline -regexp [nfet_lines] {^[A-BD-Za-bd-z]}]
    set device [lindex $devices 0]
    list [llength $devices] [lrange $device 1 3] [lsearch -inline $device sky130_fd_pr__*] \
        [lsearch -inline $device w=*] [lsearch -inline $device l=*]
} -result {1 {DRAIN GATE SOURCE} sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}

test extract-layout-3 {the counts match the netlist, with capacitors on the spare port} -body {
    set lines [nfet_lines]
    set spare [lsearch -all -regexp $lines {^C\S* (SPARE \S+|\S+ SPARE) }]
    list [dict get [nfet] devices] \
        [expr {[dict get [nfet] capacitors] == [llength [lsearch -all -regexp $lines {^C}]]}] \
        [expr {[dict get [nfet] capacitors] > 0}] [expr {[llength $spare] > 0}]
} -result {1 1 1 1}

test extract-layout-4 {the result names the netlist and log in the run folder} -body {
    set result [nfet]
    list [lsort [dict keys $result]] \
        [expr {[file dirname [dict get $result spice]] eq [scratch padx_nfet]}] \
        [file exists [dict get $result log]] [dict get $result warnings] \
        [string is double -strict [dict get $result seconds]]
} -result {{capacitors devices log seconds spice warnings} 1 1 0 1}

test extract-layout-5 {nothing is written beside our own cell} -body {
    nfet
    lsort [glob -directory $cases -tails *]
} -result {counts.spice empty.spice garbled_capacitor.spice log_clean.txt log_error.txt log_subcell.txt log_warnings.txt no_ends.spice padx_empty.mag padx_nfet.mag padx_nfet.tcl split_block.spice two_subckts.spice unsorted.spice}

test extract-layout-6 {a second run writes the same netlist} -body {
    set again [extract_case padx_nfet padx_nfet_again]
    expr {[read_text [dict get [nfet] spice]] eq [read_text [dict get $again spice]]}
} -result 1

test extract-layout-7 {the run folder is made afresh} -body {
    set folder [scratch padx_fresh]
    file mkdir $folder
    close [open [file join $folder stale.txt] w]
    extract_case padx_nfet padx_fresh
    file exists [file join $folder stale.txt]
} -result 0

test extract-layout-8 {HOME and the script's variables are put back after a run} -setup {
    set home [expr {[info exists env(HOME)] ? $env(HOME) : "unset"}]
} -body {
    extract_case padx_nfet padx_home
    list [expr {([info exists env(HOME)] ? $env(HOME) : "unset") eq $home}] \
        [llength [array names env KOPJE_EXTRACT_*]]
} -result {1 0}

# failures

test extract-fail-1 {a cell that is not found fails and names it} -body {
    extract_case padx_absent
} -returnCodes error -match glob -result {extract: cell padx_absent not found (Magic: "Cell padx_absent couldn't be read"); see *magic.log}

test extract-fail-2 {an empty cell fails in the Magic script} -body {
    extract_case padx_empty
} -returnCodes error -match glob -result {extract: Magic failed on padx_empty: cell padx_empty not found or empty; see *magic.log}

test extract-fail-3 {a missing magicrc fails and names it} -body {
    kopje::extract::layout padx_nfet [scratch padx_rc] -path $cases -magicrc [case none.magicrc]
} -returnCodes error -match glob -result {extract: magicrc not found: *none.magicrc}

test extract-fail-4 {magic missing from PATH fails} -body {
    set empty [scratch bin]
    file mkdir $empty
    with_path $empty {
        extract_case padx_nfet padx_nopath
    }
} -returnCodes error -result {extract: magic not found on PATH}

test extract-fail-5 {PATH is put back after the run without magic} -body {
    file tail [kopje::extract::find_program magic]
} -result magic

test extract-fail-6 {a missing cell folder fails} -body {
    kopje::extract::layout padx_nfet [scratch padx_folder] -path [case none]
} -returnCodes error -match glob -result {extract: cell folder not found: *none}

test extract-fail-7 {an unknown option fails} -body {
    kopje::extract::layout padx_nfet [scratch padx_option] -paths $cases
} -returnCodes error -result {extract: unknown option "-paths" (known: -path -magicrc)}

test extract-fail-8 {a folder that holds the current folder is never deleted} -setup {
    set inner [file join [scratch padx_current] inner]
    file mkdir $inner
    set here [pwd]
    cd $inner
} -body {
    kopje::extract::layout padx_nfet [scratch padx_current] -path $cases
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {extract: refusing to delete *padx_current, which holds the current folder}

test extract-fail-9 {a cell name with a slash fails} -body {
    kopje::extract::layout padx/nfet [scratch padx_slash] -path $cases
} -returnCodes error -result {extract: "padx/nfet" is not a cell name}

test extract-fail-10 {the default magicrc under a missing kit fails} -setup {
    set saved [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    set env(PDK) nokit
} -body {
    extract_case padx_nfet padx_nokit
} -cleanup {
    if {$saved eq ""} {
        unset env(PDK)
    } else {
        set env(PDK) $saved
    }
} -returnCodes error -match glob -result {process kit nokit not found under *}

# netlist checks

test extract-count-1 {continuation lines are not counted, resistors are devices} -body {
    kopje::extract::count_lines [case counts.spice]
} -result {devices 3 capacitors 3}

test extract-count-2 {a netlist without .ends fails} -body {
    kopje::extract::count_lines [case no_ends.spice]
} -returnCodes error -match glob -result {extract: *no_ends.spice holds 1 .subckt and 0 .ends lines, not one of each}

test extract-count-3 {a netlist with two subcircuits fails} -body {
    kopje::extract::count_lines [case two_subckts.spice]
} -returnCodes error -match glob -result {extract: *two_subckts.spice holds 2 .subckt and 2 .ends lines, not one of each}

test extract-count-4 {an empty netlist fails} -body {
    kopje::extract::count_lines [case empty.spice]
} -returnCodes error -match glob -result {extract: Magic wrote no netlist: *empty.spice}

test extract-count-5 {a missing netlist fails} -body {
    kopje::extract::count_lines [case none.spice]
} -returnCodes error -match glob -result {extract: Magic wrote no netlist: *none.spice}

# capacitor order

test extract-sort-1 {capacitors are sorted by their nodes and numbered afresh, comments kept} -body {
    kopje::extract::sort_capacitors [read_text [case unsorted.spice]]
} -result {* NGSPICE file created from padx_flat.ext - technology: sky130A
* capacitors sorted and numbered by kopje::extract

.subckt padx_flat A B C
X0 A B C C sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A B 0.001f
C1 A C -0
C2 A C 0.003f
C3 B C 0 $ **FLOATING
C4 B C 0.002f
.ends
}

test extract-sort-2 {the written netlist is the sorted one} -body {
    set lines [nfet_lines]
    set capacitors [lsearch -all -inline -regexp $lines {^C}]
    set pairs {}
    foreach line $capacitors {
        lappend pairs [lrange $line 1 2]
    }
    list [lindex $lines 1] [expr {$pairs eq [lsort $pairs]}] [lindex $capacitors 0 0]
} -result {{* capacitors sorted and numbered by kopje::extract} 1 C0}

test extract-sort-3 {capacitors in two blocks fail} -body {
    kopje::extract::sort_capacitors [read_text [case split_block.spice]]
} -returnCodes error -result {extract: capacitor lines are not in one block at "C1 C B 0.002f"}

test extract-sort-4 {a capacitor line without a value fails} -body {
    kopje::extract::sort_capacitors [read_text [case garbled_capacitor.spice]]
} -returnCodes error -result {extract: unparsed capacitor line "C0 B A"}

# log checks

test extract-log-1 {a clean log with status 0 passes} -body {
    kopje::extract::check_log [read_text [case log_clean.txt]] padx 0 magic.log
} -result {}

test extract-log-2 {a clean log with status 1 fails} -body {
    kopje::extract::check_log [read_text [case log_clean.txt]] padx 1 magic.log
} -returnCodes error -result {extract: magic exited with status 1; see magic.log}

test extract-log-3 {an unread subcell fails and names it} -body {
    kopje::extract::check_log [read_text [case log_subcell.txt]] padx 0 magic.log
} -returnCodes error -result {extract: Magic could not read 1 cells under padx, first padx_inner; see magic.log}

test extract-log-4 {an error line fails even with status 0} -body {
    kopje::extract::check_log [read_text [case log_error.txt]] padx 0 magic.log
} -returnCodes error -result {extract: Magic failed on padx: Error parsing "extract.tcl": invalid command name "nonexist"; see magic.log}

test extract-log-5 {warnings are the extractor's total and other warning lines, not RLIMIT} -body {
    list [kopje::extract::count_warnings [read_text [case log_warnings.txt]]] \
        [kopje::extract::count_warnings [read_text [case log_clean.txt]]]
} -result {94 0}

file delete -force [scratch {}]
unset -nocomplain nfet
cleanupTests
