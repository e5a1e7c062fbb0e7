# kopje::sta
package require tcltest 2.5
namespace import tcltest::*
package require kopje::sta

set cases [file join [file dirname [file normalize [info script]]] cases sta]
set scratch [file join [tcltest::configure -tmpdir] sta]

proc case {name} {
    return [file join $::cases $name]
}

proc report {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# The reports in cases/sta are the output of kopje::sta::dcalc runs with
# A driven at 0.2 ns and 1.5 pF on Y: dcalc.txt on small.lib, warning.txt
# on ragged.lib and two_arcs.txt on two_arcs.lib. no_fall.txt and
# garbled.txt are cut and altered copies of dcalc.txt.
# At 0.2 ns and a 2.0 pF total load the fractions along the axes are 1/3
# and 1/2, so the rise delay is 0.4 ns and the fall delay 0.4333 ns.

# parsing
test sta-parse-1 {rise and fall figures of a captured report} -body {
    kopje::sta::parse_dcalc [report dcalc.txt] A Y
} -result {rise {load 2.000000 delay 0.400000 slew 0.233333} fall {load 2.000000 delay 0.433333 slew 0.246667}}

test sta-parse-2 {a report with a warning in it fails} -body {
    kopje::sta::parse_dcalc [report warning.txt] A Y
} -returnCodes error -match glob -result {OpenSTA complained: Warning 1259: *cell_rise row has 1 columns but axis has 2.}

test sta-parse-3 {a report without its fall sections fails} -body {
    kopje::sta::parse_dcalc [report no_fall.txt] A Y
} -returnCodes error -result {OpenSTA's report_dcalc gave no fall load for A to Y}

test sta-parse-4 {a garbled delay fails} -body {
    kopje::sta::parse_dcalc [report garbled.txt] A Y
} -returnCodes error -result {OpenSTA's report_dcalc gave no rise delay for A to Y}

test sta-parse-5 {the same arc reported twice under two when conditions fails} -body {
    kopje::sta::parse_dcalc [report two_arcs.txt] A Y
} -returnCodes error -result {OpenSTA's report_dcalc holds more than one rise arc from A to Y}

test sta-parse-6 {a report of another arc fails} -body {
    kopje::sta::parse_dcalc [report dcalc.txt] OUT PAD
} -returnCodes error -result {OpenSTA's report_dcalc gave no rise load for OUT to PAD}

test sta-parse-7 {empty output fails} -body {
    kopje::sta::parse_dcalc "" A Y
} -returnCodes error -result {OpenSTA's report_dcalc gave no rise load for A to Y}

# OpenSTA runs
test sta-dcalc-1 {a fresh run on small.lib gives the captured figures} -body {
    kopje::sta::dcalc [case small.lib] padx A Y 0.2 1.5 [file join $scratch small]
} -result {rise {load 2.000000 delay 0.400000 slew 0.233333} fall {load 2.000000 delay 0.433333 slew 0.246667}}

test sta-dcalc-2 {a Liberty file that OpenSTA warns about fails} -body {
    kopje::sta::dcalc [case ragged.lib] padx A Y 0.2 1.5 [file join $scratch ragged]
} -returnCodes error -match glob -result {OpenSTA complained: Warning 1259: *ragged.lib line 44, cell_rise row has 1 columns*}

test sta-dcalc-3 {a truncated Liberty file fails} -setup {
    file mkdir $scratch
    set channel [open [case small.lib] r]
    set text [read $channel]
    close $channel
    set path [file join $scratch truncated.lib]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [string first "cell_fall" $text]]
    close $channel
} -body {
    kopje::sta::dcalc $path padx A Y 0.2 1.5 [file join $scratch truncated]
} -returnCodes error -match glob -result {*truncated.lib line *syntax error*}

test sta-dcalc-4 {a missing Liberty file fails} -body {
    kopje::sta::dcalc [case absent.lib] padx A Y 0.2 1.5 [file join $scratch absent]
} -returnCodes error -match glob -result {Liberty file not found: *absent.lib}

test sta-dcalc-5 {a cell the Liberty file lacks fails} -body {
    kopje::sta::dcalc [case small.lib] pady A Y 0.2 1.5 [file join $scratch pady]
} -returnCodes error -match glob -result {*pady*}

test sta-dcalc-6 {without sta on PATH the run fails} -setup {
    set path $env(PATH)
    set env(PATH) [file join $scratch empty]
    # auto_execok caches a lookup across PATH changes
    unset -nocomplain ::auto_execs(sta)
} -body {
    kopje::sta::dcalc [case small.lib] padx A Y 0.2 1.5 [file join $scratch no_sta]
} -cleanup {
    set env(PATH) $path
    unset -nocomplain ::auto_execs(sta)
} -returnCodes error -result {OpenSTA (sta) not found on PATH}

# pin capacitance as OpenSTA reads it
test sta-cap-1 {a pin's written capacitance reads back, input and inout} -body {
    # OpenSTA prints six decimals
    set input [kopje::sta::pin_capacitance [file join $cases small.lib] padx A [file join $scratch cap1]]
    set inout [kopje::sta::pin_capacitance [file join $cases small.lib] padx Y [file join $scratch cap2]]
    list [expr {abs($input - 0.002) < 1e-6}] [expr {abs($inout - 0.5) < 1e-6}]
} -result {1 1}

test sta-cap-2 {an unknown pin fails} -body {
    kopje::sta::pin_capacitance [file join $cases small.lib] padx NOPIN [file join $scratch cap3]
} -returnCodes error -match glob -result {OpenSTA failed on *port 'NOPIN' not found*}

test sta-cap-3 {a missing Liberty file fails} -body {
    kopje::sta::pin_capacitance [file join $cases missing.lib] padx A [file join $scratch cap4]
} -returnCodes error -match glob -result {Liberty file not found:*}

# a bus bit as the related pin
test sta-parse-bus-1 {a bus-bit pin name parses} -body {
    set out "DM\[2\] ^ -> PAD ^\n total_output_net_capacitance = 1.5\nDelay = 2.0\nSlew = 1.0\nDM\[2\] v -> PAD v\n total_output_net_capacitance = 1.5\nDelay = 3.0\nSlew = 1.5\n"
    kopje::sta::parse_dcalc $out {DM[2]} PAD
} -result {rise {load 1.5 delay 2.0 slew 1.0} fall {load 1.5 delay 3.0 slew 1.5}}

test sta-parse-bus-2 {another bit of the bus is not taken for it} -body {
    set out "DM\[1\] ^ -> PAD ^\n total_output_net_capacitance = 1.5\nDelay = 2.0\nSlew = 1.0\nDM\[1\] v -> PAD v\n total_output_net_capacitance = 1.5\nDelay = 3.0\nSlew = 1.5\n"
    kopje::sta::parse_dcalc $out {DM[2]} PAD
} -returnCodes error -match glob -result {*gave no rise*}

file delete -force $scratch
cleanupTests
