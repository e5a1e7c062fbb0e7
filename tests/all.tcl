# Run every suite in tests/ and close with the plain summary line
package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
lappend auto_path [file join $project lib]

set scratch [file join $project build tests]
file mkdir $scratch
set transcript [file join $scratch tcltest.out]
file delete $transcript
configure -testdir $here -tmpdir $scratch -singleproc 1 -outfile $transcript
if {[info exists env(KOPJE_TESTS)]} {
    configure -file $env(KOPJE_TESTS)
}

# Listed misses: cases that fail today and stay in, each with its reason.
# They are printed and not counted as failures; one that passes again
# must come off the list.
set misses [dict create]
set channel [open [file join $here misses] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
        error "tests/misses: unreadable line \"$line\""
    }
    dict set misses $name $reason
}
close $channel

set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    # the last call carries the totals of every file
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests

set channel [open $transcript r]
set text [read $channel]
close $channel
puts -nonewline $text
set names {}
foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED} $text] {
    lappend names $name
}
set names [lsort -unique $names]

# a file that stops while loading runs none of its cases
set broken [regexp -all -line {^Test file error:} $text]

set listed 0
dict for {name reason} $misses {
    if {$name in $names} {
        puts "listed miss: $name ($reason)"
        incr listed
    } elseif {![info exists env(KOPJE_TESTS)]} {
        puts "listed miss $name passed or did not run: take it off tests/misses"
        incr failed
    }
}
set failed [expr {$failed - $listed + $broken}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
