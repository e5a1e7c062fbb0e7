# signoff/ci.toml against the pad description
package require tcltest 2.5
namespace import tcltest::*
package require kopje::pad
package require kopje::kit
package require kopje::netlist

set project [file dirname [file dirname [file normalize [info script]]]]

# Signoff's vdd is the corner's VCCD, so the vccd node maps to vdd.
set signoff_nodes {vddio vddio vccd vdd 0 0}

# inputs that the CI Liberty run drives
set liberty_inputs {OUT OE_N PAD}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# port -> value from the one `bias = { ... }` line of a signoff configuration
proc bias_table {text} {
    set found [regexp -all -inline -line {^\s*bias\s*=.*$} $text]
    if {[llength $found] != 1} {
        error "signoff configuration has [llength $found] bias lines, it must have one"
    }
    set line [lindex $found 0]
    if {![regexp {^\s*bias\s*=\s*\{(.*)\}\s*$} $line -> inside]} {
        error "bias line is not an inline table: $line"
    }
    set table [dict create]
    foreach entry [split $inside ,] {
        if {![regexp {^\s*(?:"([^"]+)"|([A-Za-z0-9_]+))\s*=\s*"([^"]*)"\s*$} $entry -> quoted bare value]} {
            error "bias entry is not KEY = \"VALUE\": [string trim $entry]"
        }
        set port [expr {$quoted ne "" ? $quoted : $bare}]
        if {[dict exists $table $port]} {
            error "bias lists $port twice"
        }
        dict set table $port $value
    }
    return $table
}

# port -> value that the description asks of signoff, where a tie that
# names a supply takes that supply's node
proc bias_expected {pad model} {
    set expected [dict create]
    foreach {key nodes} [list supplies [dict get $pad supplies] ties [kopje::pad::tie_nodes $pad]] {
        dict for {port node} $nodes {
            if {![dict exists $::signoff_nodes $node]} {
                error "$key gives $port the node $node, which signoff has no value for"
            }
            dict set expected $port [dict get $::signoff_nodes $node]
        }
    }
    set levels [dict get $pad levels]
    dict for {port level} [kopje::pad::mode_levels $pad $model] {
        set node [dict get $levels $level]
        if {![dict exists $::signoff_nodes $node]} {
            error "level $level of $port is the node $node, which signoff has no value for"
        }
        dict set expected $port [dict get $::signoff_nodes $node]
    }
    foreach port [dict get $pad open] {
        dict set expected $port open
    }
    return $expected
}

# every disagreement between the bias text and the description
proc bias_disagreements {text pad model ports} {
    set bias [bias_table $text]
    set expected [bias_expected $pad $model]
    set problems {}
    foreach port $ports {
        set inside [dict exists $bias $port]
        if {$port in $::liberty_inputs} {
            if {$inside} {
                lappend problems "$port is driven by the Liberty run but bias sets it to [dict get $bias $port]"
            }
        } elseif {!$inside} {
            lappend problems "bias has no entry for $port"
        } elseif {[dict exists $expected $port]
                && [dict get $bias $port] ne [dict get $expected $port]} {
            lappend problems "bias sets $port to [dict get $bias $port], the pad gives [dict get $expected $port]"
        }
    }
    dict for {port value} $bias {
        if {$port ni $ports} {
            lappend problems "bias sets $port, which is not a port of [dict get $pad subckt]"
        }
    }
    return $problems
}

# copy of the text with one entry changed
proc altered {text from to} {
    set at [string first $from $text]
    if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
        error "\"$from\" is not in the text exactly once"
    }
    return [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

set ci_text [read_text [file join $project signoff ci.toml]]
set gpiov2 [kopje::pad::find gpiov2]
set gpiov2_ports [dict get [kopje::netlist::read_kit [kopje::kit::path io_spice]] \
    [string tolower [dict get $gpiov2 subckt]] ports]

proc disagreements {text} {
    bias_disagreements $text $::gpiov2 strong_fast $::gpiov2_ports
}

# the configuration in the tree

test signoff-bias-1 {ci.toml's bias agrees with gpiov2 strong_fast} -body {
    disagreements $ci_text
} -result {}

test signoff-bias-1.1 {release.toml's bias agrees with gpiov2 strong_fast} -body {
    disagreements [read_text [file join $project signoff release.toml]]
} -result {}

test signoff-bias-2 {every gpiov2 port but the Liberty inputs has a bias entry} -body {
    set bias [bias_table $ci_text]
    set without {}
    foreach port $gpiov2_ports {
        if {![dict exists $bias $port]} {
            lappend without $port
        }
    }
    list [llength $gpiov2_ports] [dict size $bias] [lsort $without]
} -result {39 36 {OE_N OUT PAD}}

# one entry changed in a copy of the text

test signoff-bias-3 {a core supply on vddio fails} -body {
    disagreements [altered $ci_text {VCCD = "vdd"} {VCCD = "vddio"}]
} -result {{bias sets VCCD to vddio, the pad gives vdd}}

test signoff-bias-4 {an I/O supply on vdd fails} -body {
    disagreements [altered $ci_text {VDDIO = "vddio"} {VDDIO = "vdd"}]
} -result {{bias sets VDDIO to vdd, the pad gives vddio}}

test signoff-bias-5 {a ground on vdd fails} -body {
    disagreements [altered $ci_text {VSSD = "0"} {VSSD = "vdd"}]
} -result {{bias sets VSSD to vdd, the pad gives 0}}

test signoff-bias-6 {a tie at the wrong level fails} -body {
    disagreements [altered $ci_text {HLD_OVR = "0"} {HLD_OVR = "vddio"}]
} -result {{bias sets HLD_OVR to vddio, the pad gives 0}}

test signoff-bias-7 {a mode pin low where strong_fast has it high fails} -body {
    disagreements [altered $ci_text {"DM[1]" = "vdd"} {"DM[1]" = "0"}]
} -result {{bias sets DM[1] to 0, the pad gives vdd}}

test signoff-bias-8 {a mode pin high where strong_fast has it low fails} -body {
    disagreements [altered $ci_text {SLOW = "0"} {SLOW = "vdd"}]
} -result {{bias sets SLOW to vdd, the pad gives 0}}

test signoff-bias-9 {an open port that is tied fails} -body {
    disagreements [altered $ci_text {TIE_LO_ESD = "open"} {TIE_LO_ESD = "0"}]
} -result {{bias sets TIE_LO_ESD to 0, the pad gives open}}

test signoff-bias-10 {a missing tie fails} -body {
    disagreements [altered $ci_text {HLD_H_N = "vddio", } {}]
} -result {{bias has no entry for HLD_H_N}}

test signoff-bias-11 {a missing port outside the description's lists fails} -body {
    disagreements [altered $ci_text {INP_DIS = "0", } {}]
} -result {{bias has no entry for INP_DIS}}

test signoff-bias-12 {a bias on a Liberty input fails} -body {
    disagreements [altered $ci_text {SLOW = "0", } {SLOW = "0", OE_N = "0", }]
} -result {{OE_N is driven by the Liberty run but bias sets it to 0}}

test signoff-bias-13 {a bias on a port the subcircuit lacks fails} -body {
    disagreements [altered $ci_text {SLOW = "0", } {SLOW = "0", VDDX = "0", }]
} -result {{bias sets VDDX, which is not a port of sky130_fd_io__top_gpiov2}}

# configurations that cannot be read

test signoff-parse-1 {no bias line fails} -body {
    disagreements [altered $ci_text {bias = } {bias_table = }]
} -returnCodes error -result {signoff configuration has 0 bias lines, it must have one}

test signoff-parse-2 {a value without quotes fails} -body {
    disagreements [altered $ci_text {VSSA = "0"} {VSSA = 0}]
} -returnCodes error -result {bias entry is not KEY = "VALUE": VSSA = 0}

test signoff-parse-3 {a bias that is not an inline table fails} -body {
    disagreements [altered $ci_text "TIE_LO_ESD = \"open\" \}" {TIE_LO_ESD = "open"}]
} -returnCodes error -match glob -result {bias line is not an inline table: bias = *}

test signoff-parse-4 {a port given twice fails} -body {
    disagreements [altered $ci_text {SLOW = "0", } {SLOW = "0", SLOW = "vdd", }]
} -returnCodes error -result {bias lists SLOW twice}

test signoff-parse-5 {an empty bias table fails} -body {
    bias_table "bias = { }\n"
} -returnCodes error -result {bias entry is not KEY = "VALUE": }

test signoff-parse-6 {a missing configuration file fails} -body {
    read_text [file join $project signoff absent.toml]
} -returnCodes error -match glob -result {couldn't open "*absent.toml": no such file or directory}

test signoff-parse-7 {a pad node signoff has no value for fails} -body {
    set pad $gpiov2
    dict set pad supplies VDDIO_Q vbat
    bias_expected $pad strong_fast
} -returnCodes error -result {supplies gives VDDIO_Q the node vbat, which signoff has no value for}

# ties that name a supply

test signoff-tie-1 {a tie that names a supply takes that supply's value} -body {
    set expected [bias_expected $gpiov2 strong_fast]
    list [dict get $gpiov2 ties ENABLE_VSWITCH_H] [dict get $expected ENABLE_VSWITCH_H] \
        [dict get $gpiov2 ties ENABLE_VDDIO] [dict get $expected ENABLE_VDDIO]
} -result {VSWITCH vddio VCCHIB vdd}

test signoff-tie-2 {a tie follows its supply to another node} -body {
    set pad $gpiov2
    dict set pad supplies VSWITCH vccd
    bias_disagreements $ci_text $pad strong_fast $gpiov2_ports
} -result {{bias sets ENABLE_VSWITCH_H to vddio, the pad gives vdd} {bias sets VSWITCH to vddio, the pad gives vdd}}

test signoff-tie-3 {ENABLE_VSWITCH_H low fails} -body {
    disagreements [altered $ci_text {ENABLE_VSWITCH_H = "vddio"} {ENABLE_VSWITCH_H = "0"}]
} -result {{bias sets ENABLE_VSWITCH_H to 0, the pad gives vddio}}

cleanupTests
