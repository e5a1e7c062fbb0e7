# kopje::reduce
package require tcltest 2.5
namespace import tcltest::*
package require kopje::reduce

set cases [file join [file dirname [file normalize [info script]]] cases reduce]

proc case {name} {
    return [file join $::cases $name.spice]
}

proc scratch {name} {
    set folder [file join [tcltest::configure -tmpdir] reduce]
    file mkdir $folder
    return [file join $folder $name]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# capacitance on each net, a coupling counted on both of its nets
proc totals {capacitors} {
    set sums [dict create]
    foreach capacitor $capacitors {
        foreach end {a b} {
            set net [dict get $capacitor $end]
            dict set sums $net [expr {[kopje::reduce::lookup $sums $net 0.0]
                + [dict get $capacitor farads]}]
        }
    }
    return $sums
}

# nets of BEFORE whose total in AFTER is off by more than 0.1%
proc changed {before after {skip {}}} {
    set off {}
    dict for {net farads} [totals $before] {
        if {$net in $skip} continue
        set now [kopje::reduce::lookup [totals $after] $net 0.0]
        if {abs($now - $farads) > 1e-3 * abs($farads)} {
            lappend off $net $farads $now
        }
    }
    return $off
}

# capacitors as "a b value" with the value in fF to six digits
proc listing {capacitors} {
    lmap capacitor $capacitors {
        format "%s %s %.6g" [dict get $capacitor a] [dict get $capacitor b] \
            [expr {[dict get $capacitor farads] * 1e15}]
    }
}

proc device {circuit name} {
    foreach device [dict get $circuit devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

set held {VDD VSS EN}

# values

test reduce-value-1 {scale suffixes, in either case, with m as milli} -body {
    lmap text {1t 1G 1meg 1MEG 1k 1m 1M 1u 1n 1p 1f 1F 0.01228f 2.5e-3p -0 .5 5.} {
        kopje::reduce::value $text
    }
} -result {1000000000000.0 1000000000.0 1000000.0 1000000.0 1000.0 0.001 0.001 1e-6 1e-9 1e-12\
    1e-15 1e-15 1.228e-17 2.5e-15 0.0 0.5 5.0}

test reduce-value-2 {a value that is not a number fails} -body {
    lmap text {1.2x abc 1e f 1..2 {}} {
        list [catch {kopje::reduce::value $text} message] $message
    }
} -result {{1 {"1.2x" is not a number}} {1 {"abc" is not a number}} {1 {"1e" is not a number}}\
    {1 {"f" is not a number}} {1 {"1..2" is not a number}} {1 {"" is not a number}}}

# reading

test reduce-read-1 {a good file: ports over continuations, kinds, parameters and values} -body {
    set circuit [kopje::reduce::read [case good]]
    list [dict get $circuit name] [dict get $circuit ports] [dict get $circuit options] \
        [lmap device [dict get $circuit devices] {
            list [dict get $device name] [dict get $device kind] [dict get $device nodes] \
                [dict get $device model]
        }] \
        [dict get [device $circuit X1] params] \
        [lmap capacitor [dict get $circuit capacitors] {
            list [dict get $capacitor name] [dict get $capacitor a] [dict get $capacitor b] \
                [dict get $capacitor farads]
        }]
} -result {cell_flat {PAD VDD VSS IN OUT} {}\
    {{X0 mos {OUT IN VSS VSS} sky130_fd_pr__nfet_01v8} {X1 mos {OUT IN VDD VDD} sky130_fd_pr__pfet_01v8}\
    {X2 res {PAD a_10_20#} sky130_fd_pr__res_generic_po} {R0 res {a_10_20# OUT} sky130_fd_pr__res_generic_m1}}\
    {ad 0.3 pd 2.5 as 0.15 ps 1.2 w 1 l 0.15}\
    {{C0 PAD VSS 5.8e-16} {C1 OUT IN 1.2e-15} {C2 m3_5_5# VSS 2.35e-18} {C3 m2_1_1# VSS 0.0}\
    {C4 IN VSS 2e-12} {C5 OUT VDD 1.5e-15} {C6 PAD OUT 0.0}}}

test reduce-read-2 {a missing file fails} -body {
    kopje::reduce::read [case absent]
} -returnCodes error -match glob -result {extracted netlist not found: *absent.spice}

test reduce-read-3 {every garbled file fails at its line} -body {
    set messages {}
    foreach name {fields value second no_ends before negative unknown nodes twice empty
            parameter parameter_value ends_other} {
        if {![catch {kopje::reduce::read [case $name]} message]} {
            set message "$name was read"
        }
        lappend messages [string map [list $::cases/ {}] $message]
    }
    join $messages \n
} -result {fields.spice:4: C0: a capacitor has 3 fields, not name, two nodes and a value
value.spice:4: C0: capacitance "1.2x" is not a number
second.spice:6: a second .subckt (two); the reader takes one flat subcircuit
no_ends.spice:3: subcircuit cell has no .ends
before.spice:2: element line C9 outside the subcircuit
negative.spice:5: C1: capacitance -0.5f is negative
unknown.spice:4: "D0" is a card this reader does not know
nodes.spice:4: X0: 3 nodes and model "sky130_fd_pr__nfet_01v8" make neither a transistor (four nodes, a fet model) nor a resistor (two nodes, a res model)
twice.spice:5: instance C0 appears twice (first on line 4)
empty.spice:3: no .subckt in the file
parameter.spice:4: X0: "l" is not a name=value parameter
parameter_value.spice:4: X0: parameter l: "0.15u2" is not a number
ends_other.spice:5: .ends other closes subcircuit cell}

test reduce-read-4 {a negative capacitor is read when asked to keep it} -body {
    set circuit [kopje::reduce::read [case negative] -negative keep]
    dict get [lindex [dict get $circuit capacitors] 1] farads
} -result -5e-16

test reduce-read-5 {an unknown reader option fails} -body {
    kopje::reduce::read [case good] -negative drop
} -returnCodes error -result {-negative takes fail or keep, not drop}

# port check

test reduce-ports-1 {the same ports in another order and case pass} -body {
    kopje::reduce::check_ports {out PAD In} {IN OUT PAD}
} -result {}

test reduce-ports-2 {a missing port fails} -body {
    kopje::reduce::check_ports {PAD IN} {IN OUT PAD}
} -returnCodes error -result {ports do not match the schematic: missing OUT}

test reduce-ports-3 {a duplicated port fails} -body {
    kopje::reduce::check_ports {PAD IN OUT IN} {IN OUT PAD}
} -returnCodes error -result {ports do not match the schematic: duplicated IN (2 times)}

test reduce-ports-4 {an extra port fails} -body {
    kopje::reduce::check_ports {PAD IN OUT VDD} {IN OUT PAD}
} -returnCodes error -result {ports do not match the schematic: extra VDD}

test reduce-ports-5 {every problem is named in one message} -body {
    kopje::reduce::check_ports {PAD PAD VDD VSS} {IN OUT PAD}
} -returnCodes error -result {ports do not match the schematic: missing IN, OUT; duplicated PAD (2 times); extra VDD, VSS}

# capacitor rules, one at a time

test reduce-caps-1 {zero-value capacitors are dropped and every net keeps its total} -body {
    set capacitors [dict get [kopje::reduce::read [case capacitors]] capacitors]
    lassign [kopje::reduce::drop_zero $capacitors] kept record
    list [dict get $record before] [dict get $record after] [changed $capacitors $kept]
} -result {13 12 {}}

test reduce-caps-2 {held ends move to ground and held-to-held capacitors are dropped} -body {
    set capacitors [lindex [kopje::reduce::drop_zero \
        [dict get [kopje::reduce::read [case capacitors]] capacitors]] 0]
    lassign [kopje::reduce::ground_held {0 1 VDD 1 VSS 1 EN 1} $capacitors] kept record
    list [dict remove $record text reason] [listing $kept] [changed $capacitors $kept {0 VDD VSS EN}]
} -result {{rule held before 12 after 10 moved 3 dropped 2 dropped_farads 6e-15}\
    {{A 0 2} {A B 1.01} {B C 0.99} {A F 3} {B A 0.5} {C 0 4} {B 0 1} {A 0 0.2} {C B 2} {A B 1.5}} {}}

test reduce-caps-3 {couplings just over 1 fF stay, just under are split, as are those off device nets} -body {
    set capacitors {
        {name C1 a A b B farads 1.001e-15}
        {name C2 a B b C farads 0.999e-15}
        {name C3 a A b F farads 3e-15}
        {name C4 a C b 0 farads 4e-15}
    }
    lassign [kopje::reduce::split_couplings {A 1 B 1 C 1} 1e-15 $capacitors] kept record
    list [dict get $record split] [listing $kept] [changed $capacitors $kept 0]
} -result {2 {{A B 1.001} {B 0 0.999} {C 0 0.999} {A 0 3} {F 0 3} {C 0 4}} {}}

test reduce-caps-4 {one capacitor per net to ground and one per pair, in either orientation} -body {
    set capacitors {
        {name C1 a A b 0 farads 2e-15}
        {name C2 a A b B farads 1.25e-15}
        {name C3 a B b A farads 0.5e-15}
        {name C4 a A b 0 farads 0.25e-15}
        {name C5 a B b 0 farads 1e-15}
    }
    lassign [kopje::reduce::merge_capacitors $capacitors] kept record
    list [dict get $record after] [listing $kept] [lmap capacitor $kept {dict get $capacitor name}] \
        [changed $capacitors $kept]
} -result {3 {{A 0 2.25} {A B 1.75} {B 0 1}} {C0 C1 C2} {}}

test reduce-caps-5 {the whole reduction: counts per rule and the capacitors left} -body {
    set reduced [kopje::reduce::reduce [kopje::reduce::read [case capacitors]] $held]
    list [lmap record [dict get $reduced reduction] {
            list [dict get $record rule] [dict get $record before] [dict get $record after]
        }] [listing [dict get $reduced capacitors]]
} -result {{{zero 13 12} {held 12 10} {coupling 10 13} {merge 13 6} {fingers 3 3}}\
    {{A 0 5.7} {A B 2.51} {B 0 2.49} {C 0 4.99} {F 0 3} {C B 2}}}

test reduce-caps-6 {every net that is not held keeps its total through the whole reduction} -body {
    set circuit [kopje::reduce::read [case capacitors]]
    set reduced [kopje::reduce::reduce $circuit $held]
    list [changed [dict get $circuit capacitors] [dict get $reduced capacitors] {0 VDD VSS EN}] \
        [dict get [totals [dict get $reduced capacitors]] A]
} -result {{} 8.21e-15}

test reduce-caps-7 {a higher threshold splits the A-B couplings too} -body {
    set reduced [kopje::reduce::reduce [kopje::reduce::read [case capacitors]] $held \
        -coupling 1.6f]
    listing [dict get $reduced capacitors]
} -result {{A 0 8.21} {B 0 5} {C 0 4.99} {F 0 3} {C B 2}}

test reduce-caps-8 {a held net that the circuit lacks fails} -body {
    kopje::reduce::reduce [kopje::reduce::read [case capacitors]] {VDD VSS VDDIO}
} -returnCodes error -result {held net VDDIO is not a net of capacitors}

test reduce-caps-9 {a capacitor left negative after merging fails} -body {
    set circuit [kopje::reduce::read [case negative] -negative keep]
    dict set circuit capacitors {{name C1 a a b b farads -5e-16}}
    kopje::reduce::reduce $circuit {}
} -returnCodes error -result {capacitor a to 0 is negative after merging (-5e-16 F)}

# fingers

test reduce-fingers-1 {equal fingers merge with m=2 and mean junction sizes; one node or l apart stays} -body {
    set reduced [kopje::reduce::reduce [kopje::reduce::read [case fingers]] {}]
    lmap device [dict get $reduced devices] {kopje::reduce::device_words $device}
} -result {{XA d g s b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.2 ps=1 w=1 l=0.15 m=2}\
    {XC d vdd s b sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=0.9 w=1 l=0.15}\
    {XD d g s b sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=0.9 w=1 l=0.18}\
    {XE d g n1 b sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.5 as=0.45 ps=2.5 w=2 l=0.15 m=2}\
    {XG d g vdd b sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.4 ps=2.666666667 w=3 l=0.15 m=3}\
    {R0 d s sky130_fd_pr__res_generic_m1 w=0.23 l=0.025}\
    {R1 d s sky130_fd_pr__res_generic_m1 w=0.23 l=0.025}}

test reduce-fingers-2 {the finger count stays while the transistor count falls} -body {
    set reduced [kopje::reduce::reduce [kopje::reduce::read [case fingers]] {}]
    dict remove [lindex [dict get $reduced reduction] end] text reason
} -result {rule fingers before 8 after 5 fingers 9.0}

test reduce-fingers-3 {a finger with m=0 is refused} -body {
    kopje::reduce::reduce [kopje::reduce::read [case zero_m]] {}
} -returnCodes error -result {XB: m=0 cannot be merged, because a finger's multiplier must be positive}

# writing

test reduce-write-1 {the written file reads back as the reduced circuit} -body {
    set circuit [kopje::reduce::read [case capacitors]]
    set fingers [kopje::reduce::read [case fingers]]
    dict set circuit devices [concat [dict get $circuit devices] [dict get $fingers devices]]
    dict set circuit options {rshunt 1e12}
    set reduced [dict remove [kopje::reduce::reduce $circuit $held] reduction]
    set path [scratch roundtrip.spice]
    kopje::reduce::write $reduced $path {{a header line}}
    expr {[kopje::reduce::read $path] eq $reduced}
} -result 1

test reduce-write-2 {the first line names the generator; cards wrap near 100 columns} -body {
    set circuit [kopje::reduce::read [case good]]
    set long [string repeat n 60]
    dict set circuit capacitors [list [dict create name C9 a ${long}_a b ${long}_b farads 1e-15]]
    set path [scratch wrap.spice]
    kopje::reduce::write $circuit $path {{header one} {}}
    set lines [split [slurp $path] \n]
    list [lindex $lines 0] [lrange $lines 1 2] \
        [lsearch -all -inline $lines C9*] [lsearch -all -inline $lines {+ n*}] \
        [llength [lsearch -all -inline -regexp $lines {^.{101}}]] [glob -nocomplain $path.tmp*]
} -result [list {* cell_flat, generated by kopje-io (lib/kopje/reduce.tcl); do not edit}\
    {{* header one} *} [list "C9 [string repeat n 60]_a"] [list "+ [string repeat n 60]_b 1e-15"] 0 {}]

test reduce-write-3 {a folder in the way fails} -body {
    set path [scratch folder.spice]
    file mkdir $path
    kopje::reduce::write [kopje::reduce::read [case good]] $path {}
} -returnCodes error -match glob -result {prepared netlist *folder.spice is a folder}

# net report

test reduce-report-1 {terminals, grounded and coupling capacitance per net, and the summary} -body {
    set reduced [kopje::reduce::reduce [kopje::reduce::read [case capacitors]] $held]
    set report [kopje::reduce::net_report $reduced {A B F}]
    set rows [lmap net {A B F} {
        set row [dict get $report nets $net]
        format "%s %d %.6g %.6g %.6g" $net [dict get $row terminals] \
            [expr {[dict get $row grounded] * 1e15}] [expr {[dict get $row coupling] * 1e15}] \
            [expr {[dict get $row total] * 1e15}]
    }]
    set summary [dict get $report summary]
    list $rows [dict get $summary devices] [dict get $summary capacitors] \
        [format %.6g [expr {[dict get $summary capacitance] * 1e15}]]
} -result {{{A 2 5.7 2.51 8.21} {B 2 2.49 4.51 7} {F 0 3 0 3}}\
    {sky130_fd_pr__nfet_01v8 2 sky130_fd_pr__pfet_01v8 1} 6 20.69}

test reduce-report-2 {an unknown net fails} -body {
    kopje::reduce::net_report [kopje::reduce::read [case good]] {PAD nonet}
} -returnCodes error -result {net nonet is not in cell_flat}

# preparation

test reduce-prepare-1 {renamed cell, schematic port order, ESD substitution and rshunt} -body {
    set path [scratch esd.spice]
    set summary [kopje::reduce::prepare [case esd] esdtop {PAD IN OUT VDD VSS} {VDD VSS} $path]
    set text [slurp $path]
    set circuit [kopje::reduce::read $path]
    list [dict get $summary substituted] [dict get $circuit name] [dict get $circuit ports] \
        [dict get $circuit options] \
        [lmap name {X0 X3 X4} {dict get [device $circuit $name] model}] \
        [regexp {\n\.option rshunt=1e15\n\n\.subckt esdtop } $text] \
        [regexp {w=5.57 l=0.6 becomes sky130_fd_pr__nfet_g5v0d10v5[^\n]*\n(\*[^\n]*\n)*?\*\s+Instances: X0, X3\.} $text] \
        [regexp {\* \d+\. \.option rshunt=1e15 is set\. Reason: floating metal} $text]
} -result {{X0 X3} esdtop {PAD IN OUT VDD VSS} {rshunt 1e15}\
    {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__esd_nfet_g5v0d10v5} 1 1 1}

test reduce-prepare-2 {the summary counts each rule} -body {
    set summary [kopje::reduce::prepare [case esd] esdtop {PAD IN OUT VDD VSS} {VDD VSS} \
        [scratch esd_reduced.spice]]
    list [dict get $summary before] [dict get $summary after] [dict keys [dict get $summary rules]] \
        [dict get $summary rules fingers]
} -result {{devices 6 transistors 6 capacitors 5} {devices 5 transistors 5 capacitors 4}\
    {zero held coupling merge fingers} {before 6 after 5 fingers 6.0}}

test reduce-prepare-3 {unreduced preparation keeps every capacitor and finger} -body {
    set path [scratch esd_full.spice]
    set summary [kopje::reduce::prepare [case esd] esdtop {PAD IN OUT VDD VSS} {VDD VSS} $path \
        -reduce 0]
    set circuit [kopje::reduce::read $path]
    list [dict get $summary after] [dict get $summary rules] \
        [llength [dict get $circuit capacitors]] [regexp {Reduction: none} [slurp $path]]
} -result {{devices 6 transistors 6 capacitors 5} {} 5 1}

test reduce-prepare-4 {ports that differ from the schematic's fail with the file named} -body {
    kopje::reduce::prepare [case esd] esdtop {PAD IN OUT VDD VSS VDDIO} {VDD VSS} \
        [scratch esd_ports.spice]
} -returnCodes error -match glob -result {*esd.spice: ports do not match the schematic: missing VDDIO}

test reduce-prepare-5 {a bad -reduce value fails} -body {
    kopje::reduce::prepare [case esd] esdtop {PAD IN OUT VDD VSS} {VDD VSS} \
        [scratch esd_bad.spice] -reduce yes
} -returnCodes error -result {-reduce takes 0 or 1, not yes}

file delete -force [file join [tcltest::configure -tmpdir] reduce]
cleanupTests
