# kopje::netlist
package require tcltest 2.5
namespace import tcltest::*
package require kopje::netlist
package require kopje::kit

set cases [file join [file dirname [file normalize [info script]]] cases netlist]

proc case {name} {
    return [file join $::cases $name.spice]
}

# prepare a case into a scratch folder of its own and return the text
proc prepare_case {name top} {
    set folder [file join [tcltest::configure -tmpdir] netlist $name]
    file delete -force $folder
    set out [file join $folder $name.spice]
    kopje::netlist::prepare [case $name] $top $out
    set channel [open $out r]
    set text [read $channel]
    close $channel
    return $text
}

proc header {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match .subckt* $line]} break
        lappend lines $line
    }
    return $lines
}

# the one line of the prepared text that starts with the instance name
proc instance_line {text instance} {
    set found [lsearch -all -inline -regexp [split $text \n] "^$instance\\s"]
    if {[llength $found] != 1} {
        error "instance $instance appears [llength $found] times in the prepared netlist"
    }
    return [lindex $found 0]
}

# the lines of one subcircuit of the prepared text
proc subckt_text {text name} {
    set quoted [regsub -all {[][\\.*+?(){}^$|]} $name {\\&}]
    if {![regexp -lineanchor "^\\.subckt $quoted .*?^\\.ends $quoted\$" $text block]} {
        error "subcircuit $name is not in the prepared netlist"
    }
    return $block
}

proc subckt_names {text} {
    set names {}
    foreach {- name} [regexp -all -inline -line {^\.subckt (\S+)} $text] {
        lappend names $name
    }
    return $names
}

# reading the kit file

test netlist-read-1 {continuation lines are joined onto the line above} -body {
    set subckts [kopje::netlist::read_kit [case tree]]
    list [dict get $subckts padtop name] [dict get $subckts padtop ports] \
        [lsearch -inline -all [dict get $subckts level_two body] X*]
} -result {PadTop {pad in out vdd vss} {{Xinner a b  vdd vss level_three}}}

test netlist-read-2 {a missing kit file fails} -body {
    kopje::netlist::read_kit [case absent]
} -returnCodes error -match glob -result {kit netlist not found: *absent.spice}

test netlist-read-3 {a .subckt without .ends fails} -body {
    kopje::netlist::read_kit [case no_ends]
} -returnCodes error -match glob -result {*no_ends.spice:7: subcircuit second has no .ends}

test netlist-read-4 {a .subckt inside an open one fails} -body {
    kopje::netlist::read_kit [case opens_inside]
} -returnCodes error -match glob -result {*opens_inside.spice:5: .subckt inner opens inside outer}

test netlist-read-5 {an .ends without .subckt fails} -body {
    kopje::netlist::read_kit [case stray_ends]
} -returnCodes error -match glob -result {*stray_ends.spice:6: .ends with no open subcircuit}

test netlist-read-6 {a .subckt without a name fails} -body {
    kopje::netlist::read_kit [case no_name]
} -returnCodes error -match glob -result {*no_name.spice:3: .subckt has no name}

# reachable subcircuits

test netlist-reach-1 {names match whatever their case} -body {
    kopje::netlist::reachable [kopje::netlist::read_kit [case tree]] PADTOP
} -result {padtop level_one buffer level_two level_three}

test netlist-reach-2 {the prepared netlist keeps the nested cell and drops the orphan} -body {
    set text [prepare_case tree padtop]
    list [subckt_names $text] [string match -nocase *orphan* $text]
} -result {{PadTop level_one buffer level_two level_three} 0}

test netlist-reach-3 {a missing top cell fails} -body {
    kopje::netlist::reachable [kopje::netlist::read_kit [case tree]] nocell
} -returnCodes error -result {subcircuit nocell is not in the kit netlist}

test netlist-reach-4 {prepare on a missing kit file fails and writes nothing} -body {
    set folder [file join [tcltest::configure -tmpdir] netlist absent]
    file delete -force $folder
    set code [catch {kopje::netlist::prepare [case absent] padtop [file join $folder absent.spice]} message]
    list $code [file exists $folder] $message
} -match glob -result {1 0 {kit netlist not found: *absent.spice}}

# the ESD nfet substitution

test netlist-sub-1 {applied at w=5.4 l=0.6, dropping only the ESD parameters} -body {
    instance_line [prepare_case sizes esdtop] XA
} -result {XA pad gate_a vgnd body sky130_fd_pr__nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1 sa=0.0 sb=0.0 sd=0.0}

test netlist-sub-2 {applied at w=5.40 l=0.60} -body {
    instance_line [prepare_case sizes esdtop] XB
} -result {XB pad gate_b vgnd body sky130_fd_pr__nfet_g5v0d10v5 m=1 w=5.40 l=0.60 mult=1 sa=265e-3 sb=265e-3 sd=0.28}

test netlist-sub-3 {not applied just past the size} -body {
    set text [prepare_case sizes esdtop]
    set models {}
    foreach instance {XC XD XE XF} {
        lappend models $instance [lindex [instance_line $text $instance] 5]
    }
    set models
} -result {XC sky130_fd_pr__esd_nfet_g5v0d10v5 XD sky130_fd_pr__esd_nfet_g5v0d10v5 XE sky130_fd_pr__esd_nfet_g5v0d10v5 XF sky130_fd_pr__esd_nfet_g5v0d10v5}

test netlist-sub-4 {a device left alone keeps its ESD parameters} -body {
    instance_line [prepare_case sizes esdtop] XE
} -result {XE pad gate_e vgnd body sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.55 mult=1 topography=normal area=0.048 perim=0.94}

test netlist-sub-5 {the header names the rule, its reason and each subcircuit and instance} -body {
    set lines [header [prepare_case sizes esdtop]]
    list [lsearch -all -inline $lines {\* substitution*}] \
        [string match {\*   reason: the combined library has no *} [lsearch -inline $lines {\*   reason:*}]] \
        [lsearch -all -inline $lines {\*   instances:*}] \
        [lsearch -inline $lines {\* subcircuits kept:*}]
} -result {{{* substitution 1: sky130_fd_pr__esd_nfet_g5v0d10v5 -> sky130_fd_pr__nfet_g5v0d10v5 at w 5.4 l 0.6}} 1 {{*   instances: clamps/XA, clamps/XB, guard/XG}} {* subcircuits kept: 3}}

test netlist-sub-6 {a netlist with no match says so} -body {
    set lines [header [prepare_case no_match drivers]]
    list [lsearch -all -inline $lines {\* substitution*}] \
        [lindex [instance_line [prepare_case no_match drivers] Xndrv] 5]
} -result {{{* substitutions: none}} sky130_fd_pr__esd_nfet_g5v0d10v5}

# writing the prepared file

test netlist-write-1 {the file is renamed into place and no temporary file stays} -body {
    prepare_case sizes esdtop
    glob -nocomplain -tails -directory [file join [tcltest::configure -tmpdir] netlist sizes] *
} -result {sizes.spice}

test netlist-write-2 {a folder in the way fails and leaves no temporary file} -body {
    set folder [file join [tcltest::configure -tmpdir] netlist in_the_way]
    file delete -force $folder
    file mkdir [file join $folder out.spice]
    set code [catch {kopje::netlist::prepare [case sizes] esdtop [file join $folder out.spice]} message]
    list $code $message [glob -nocomplain -tails -directory $folder *] \
        [glob -nocomplain -tails -directory [file join $folder out.spice] *]
} -match glob -result {1 {prepared netlist *out.spice is a folder} out.spice {}}

# gpiov2 from the kit file, a few seconds

test netlist-gpiov2-1 {gpiov2 keeps 95 subcircuits and substitutes one instance} -body {
    set out [file join [tcltest::configure -tmpdir] netlist gpiov2 gpiov2.spice]
    file delete -force [file dirname $out]
    set summary [kopje::netlist::prepare [kopje::kit::path io_spice] sky130_fd_io__top_gpiov2 $out]
    set channel [open $out r]
    set text [read $channel]
    close $channel
    set lines [header $text]
    list [dict get $summary subckts] [llength [subckt_names $text]] \
        [lsearch -inline $lines {\* subcircuits kept:*}] \
        [llength [lsearch -all $lines {\* substitution *}]] \
        [lsearch -all -inline $lines {\*   instances:*}] \
        [lindex [instance_line [subckt_text $text sky130_fd_io__signal_5_sym_hv_local_5term] XI1] 5] \
        [glob -nocomplain -tails -directory [file dirname $out] *]
} -result {95 95 {* subcircuits kept: 95} 1 {{*   instances: sky130_fd_io__signal_5_sym_hv_local_5term/XI1}} sky130_fd_pr__nfet_g5v0d10v5 gpiov2.spice}

file delete -force [file join [tcltest::configure -tmpdir] netlist]
# card structure
test netlist-card-1 {a continuation after a comment joins the card before the comment} -body {
    set subckts [kopje::netlist::read_kit [file join $cases comment_inside.spice]]
    list [lindex [dict get $subckts top body] 0] [kopje::netlist::reachable $subckts top]
} -result {{X1 a  b leaf} {top leaf}}

test netlist-card-2 {a subcircuit defined twice fails} -body {
    kopje::netlist::read_kit [file join $cases twice.spice]
} -returnCodes error -match glob -result {*twice.spice:5: subcircuit LEAF is defined twice}

test netlist-card-3 {an .ends that names another subcircuit fails} -body {
    kopje::netlist::read_kit [file join $cases ends_other.spice]
} -returnCodes error -match glob -result {*ends_other.spice:4: .ends branch closes subcircuit leaf}

test netlist-card-4 {parameters on a .subckt line fail rather than vanish} -body {
    kopje::netlist::read_kit [file join $cases parameters.spice]
} -returnCodes error -match glob -result {*parameters.spice:2: .subckt leaf has parameters*}

cleanupTests
