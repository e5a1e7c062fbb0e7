# kopje::deck
package require tcltest 2.5
namespace import tcltest::*
package require kopje::deck
package require kopje::pad
package require kopje::kit
package require kopje::netlist

set cases [file join [file dirname [file normalize [info script]]] cases]
set padx_ports {VDD VSS EN HOLD_N DM[1] DM[0] A Y PAD NC}
set gpiov2_signals {OUT out OE_N oe_n INP_DIS inp_dis PAD pad IN in}

proc read_case {name} {
    set channel [open [file join $::cases deck $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc gpiov2_ports {} {
    set subckts [kopje::netlist::read_kit [kopje::kit::path io_spice]]
    return [dict get $subckts sky130_fd_io__top_gpiov2 ports]
}

# port -> node, read back from an X line
proc port_nodes {line ports} {
    set words [regexp -all -inline {\S+} [string map {"\n+" " "} $line]]
    set nodes [lrange $words 1 end-1]
    set result {}
    foreach port $ports node $nodes {
        dict set result $port $node
    }
    return $result
}

# Run a deck in a fresh folder of its own. HOME points at the folder so
# that no user .spiceinit is read.
proc run_ngspice {name text} {
    set folder [file join [tcltest::configure -tmpdir] deck $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $folder
    try {
        set output [exec env HOME=$folder ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    return $output
}

proc printed {output vector} {
    set quoted [regsub -all {[][\\.*+?(){}^$|]} $vector {\\&}]
    if {![regexp -line "^$quoted = (\\S+)" $output -> value]} {
        error "no $vector in the ngspice output"
    }
    return $value
}

# rendering

test deck-render-1 {fields are filled and expressions pass through} -body {
    set text [kopje::deck::render [read_case rc.sp] {RTOP 1k VIN 2 TEMP 25} rc]
    list [lindex [split $text \n] 0] [regexp -line {^R2 mid 0 \{rtop\*3\}$} $text] \
        [regexp -line {^R1 in mid \{rtop\}$} $text] [regexp -line {^\.temp 25$} $text]
} -result {{* rc divider for the renderer test at 25 C} 1 1 1}

test deck-render-2 {a field with no value fails} -body {
    kopje::deck::render [read_case rc.sp] {RTOP 1k VIN 2} rc
} -returnCodes error -result {template rc: field {TEMP} has no value}

test deck-render-3 {a value with no field fails} -body {
    kopje::deck::render [read_case rc.sp] {RTOP 1k VIN 2 TEMP 25 LOAD 5p} rc
} -returnCodes error -result {template rc: value LOAD has no field in the template}

test deck-render-4 {a lower-case value never matches a field} -body {
    kopje::deck::render [read_case rc.sp] {RTOP 1k VIN 2 TEMP 25 rtop 2k}
} -returnCodes error -result {value rtop has no field in the template}

test deck-render-5 {a value is not expanded again} -body {
    kopje::deck::render "* title {A}\nR1 a 0 {B}\n" [list A "{B}" B 1k]
} -result "* title {B}\nR1 a 0 1k\n"

test deck-render-6 {a blank first line fails} -body {
    kopje::deck::render "\n* title\nR1 a 0 {R}\n" {R 1k}
} -returnCodes error -match glob -result {*first line must be a title line, and it is blank}

test deck-render-7 {a card on the first line fails} -body {
    kopje::deck::render ".lib {LIB} tt\nR1 a 0 1k\n" {LIB models.lib}
} -returnCodes error -match glob -result {*first line must be a title line, not a card: .lib models.lib tt}

test deck-render-8 {values that are not a dict fail} -body {
    kopje::deck::render "* title {A}\n" {A}
} -returnCodes error -match glob -result {the values are not a dict*}

test deck-template-1 {a missing template fails} -body {
    kopje::deck::template nodeck
} -returnCodes error -match glob -result {template nodeck not found: */templates/nodeck.sp}

test deck-template-2 {a template name is a plain word} -body {
    kopje::deck::template ../tests/deck
} -returnCodes error -match glob -result {template name "../tests/deck" is not a plain word}

test deck-node-1 {port names become node names} -body {
    list [kopje::deck::node DM\[2\]] [kopje::deck::node AMUXBUS_A] [kopje::deck::node PAD]
} -result {dm_2 amuxbus_a pad}

# the pad instance

test deck-instance-1 {gpiov2 strong_fast nodes} -body {
    set ports [gpiov2_ports]
    set line [kopje::deck::instance [kopje::pad::find gpiov2] $ports $gpiov2_signals strong_fast]
    set nodes [port_nodes $line $ports]
    set result {}
    foreach port {VDDIO VCCHIB VSSA ENABLE_H ENABLE_VDDIO ENABLE_VSWITCH_H DM[2] DM[1] DM[0]
                  SLOW OUT PAD IN AMUXBUS_A TIE_LO_ESD} {
        lappend result [dict get $nodes $port]
    }
    list [lindex $line 0] [lindex [regexp -all -inline {\S+} $line] end] $result
} -result {Xgpiov2 sky130_fd_io__top_gpiov2 {vddio vccd 0 vddio vccd vddio vccd vccd 0 0 out pad in open_amuxbus_a open_tie_lo_esd}}

test deck-instance-2 {gpiov2 strong_slow sets SLOW high} -body {
    set ports [gpiov2_ports]
    set line [kopje::deck::instance [kopje::pad::find gpiov2] $ports $gpiov2_signals strong_slow]
    dict get [port_nodes $line $ports] SLOW
} -result vccd

test deck-instance-3 {continuation lines stay within 90 columns} -body {
    set line [kopje::deck::instance [kopje::pad::find gpiov2] [gpiov2_ports] $gpiov2_signals strong_fast]
    set long {}
    set first {}
    foreach part [lrange [split $line \n] 1 end] {
        if {[string length $part] > 90} {lappend long $part}
        lappend first [string index $part 0]
    }
    list [expr {[llength [split $line \n]] > 1}] $long [lsort -unique $first]
} -result {1 {} +}

test deck-instance-4 {a signal port with no node fails} -body {
    kopje::deck::instance [kopje::pad::find gpiov2] [gpiov2_ports] \
        [dict remove $gpiov2_signals IN] strong_fast
} -returnCodes error -match glob -result {port IN of pad gpiov2 gets no node*}

test deck-instance-5 {mode ports need a model or signal nodes} -body {
    kopje::deck::instance [kopje::pad::find gpiov2] [gpiov2_ports] $gpiov2_signals
} -returnCodes error -match glob -result {port DM\[2\] of pad gpiov2 gets no node*or name a model}

test deck-instance-6 {mode ports may take signal nodes when no model is named} -body {
    set ports [gpiov2_ports]
    set signals [dict merge $gpiov2_signals {DM[2] dm_2 DM[1] dm_1 DM[0] dm_0 SLOW slow}]
    set nodes [port_nodes [kopje::deck::instance [kopje::pad::find gpiov2] $ports $signals] $ports]
    list [dict get $nodes DM\[1\]] [dict get $nodes SLOW]
} -result {dm_1 slow}

test deck-instance-7 {a signal node for a tied port fails} -body {
    kopje::deck::instance [kopje::pad::find gpiov2] [gpiov2_ports] \
        [dict merge $gpiov2_signals {ENABLE_H enable}] strong_fast
} -returnCodes error -match glob -result {signal node given for ENABLE_H, which the pad holds at vddio as a tie}

test deck-instance-8 {a signal node for a port the model sets fails} -body {
    kopje::deck::instance [kopje::pad::find gpiov2] [gpiov2_ports] \
        [dict merge $gpiov2_signals {SLOW slow}] strong_fast
} -returnCodes error -result {signal node given for SLOW, which model strong_fast sets}

test deck-instance-9 {a signal node for a name that is not a port fails} -body {
    kopje::deck::instance [kopje::pad::find gpiov2] [gpiov2_ports] \
        [dict merge $gpiov2_signals {OUTPUT out}] strong_fast
} -returnCodes error -result {signal node given for OUTPUT, which is not a port of sky130_fd_io__top_gpiov2}

test deck-instance-10 {a port list the pad does not match fails} -body {
    kopje::deck::instance [kopje::pad::find gpiov2] [lrange [gpiov2_ports] 1 end] \
        $gpiov2_signals strong_fast
} -returnCodes error -match glob -result {pad gpiov2 names these, which are not ports of sky130_fd_io__top_gpiov2: AMUXBUS_A}

# ngspice runs of rendered decks

test deck-ngspice-1 {a rendered deck runs in ngspice} -body {
    set text [kopje::deck::render [read_case rc.sp] {RTOP 1k VIN 2 TEMP 25} rc]
    format %.4f [printed [run_ngspice rc $text] v(mid)]
} -result 1.5000

test deck-ngspice-2 {the instance line sets the mode pins in ngspice} -body {
    set pad [kopje::pad::load [file join $cases pad padx.tcl]]
    set result {}
    foreach model {fast slow} {
        set line [kopje::deck::instance $pad $padx_ports {A a PAD pad Y y} $model]
        set text [kopje::deck::render [read_case padx.sp] [list MODEL $model \
            NETLIST [file join $cases deck padx_cell.sp] INSTANCE $line] padx]
        set output [run_ngspice padx_$model $text]
        lappend result [format %.4f [printed $output v(pad)]] [format %.4f [printed $output v(y)]]
    }
    set result
} -result {1.0800 1.0800 0.3600 0.3600}

file delete -force [file join [tcltest::configure -tmpdir] deck]
cleanupTests
