# Kit netlist reading and pad netlist preparation
package require Tcl 8.6
package provide kopje::netlist 0.1

namespace eval kopje::netlist {
    namespace export read_kit reachable prepare
}

# A substitution is applied to device lines whose model and sizes match.
# The list is the architecture's: the combined library has no bin for the
# narrow ESD nfet, so ngspice stops with "could not find a valid modelname".
set kopje::netlist::substitutions {
    {
        model   sky130_fd_pr__esd_nfet_g5v0d10v5
        sizes   {w 5.4 l 0.6}
        with    sky130_fd_pr__nfet_g5v0d10v5
        reason  "the combined library has no sky130_fd_pr__esd_nfet_g5v0d10v5 bin at w=5.4 l=0.6 (its smallest width is 17.495 um); the device is a gate-grounded ESD clamp of the input path, off in normal operation, so a core nfet_g5v0d10v5 of the same size stands in"
    }
    {
        model   sky130_fd_pr__esd_nfet_g5v0d10v5
        sizes   {w 5.57 l 0.6}
        with    sky130_fd_pr__nfet_g5v0d10v5
        reason  "the combined library has no sky130_fd_pr__esd_nfet_g5v0d10v5 bin at w=5.57 l=0.6, the size Magic extracts from the layout (its smallest width is 17.495 um), so ngspice stops with \"could not find a valid modelname\"; the device is a gate-grounded ESD clamp of the input path, off in normal operation, so a core nfet_g5v0d10v5 of the same size stands in"
    }
}

# The ESD cell's layout description. The core nfet model has no use for
# it (ngspice 45 takes the line either way), so the substituted device
# carries only its sizes and stress parameters.
set kopje::netlist::dropped_parameters {topography area perim}

# lines with their continuations joined, as pairs of first line number and text
# Continuation lines join the last line that is not a comment, as in
# ngspice, so a comment between the two parts of a card changes nothing.
proc kopje::netlist::logical_lines {text} {
    set lines {}
    set number 0
    set card -1
    foreach raw [split [string map {"\r" ""} $text] \n] {
        incr number
        if {[string match {+*} $raw] && $card >= 0} {
            lset lines $card "[lindex $lines $card] [string range $raw 1 end]"
            continue
        }
        lappend lines $number $raw
        if {![string match {\**} [string trimleft $raw]]} {
            set card [expr {[llength $lines] - 1}]
        }
    }
    return $lines
}

# read every subcircuit of a kit file: name -> {name ports body}
proc kopje::netlist::read_kit {path} {
    if {![file readable $path]} {
        error "kit netlist not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set subckts [dict create]
    set current ""
    foreach {number line} [logical_lines $text] {
        set trimmed [string trim $line]
        set word [string tolower [lindex [split $trimmed] 0]]
        if {$word eq ".subckt"} {
            set fields [regexp -all -inline {\S+} $trimmed]
            if {$current ne ""} {
                error "$path:$number: .subckt [lindex $fields 1] opens inside $name"
            }
            if {[llength $fields] < 2} {
                error "$path:$number: .subckt has no name"
            }
            set name [lindex $fields 1]
            set ports {}
            foreach field [lrange $fields 2 end] {
                if {[string first = $field] >= 0} {
                    error "$path:$number: .subckt $name has parameters, which preparation\
                        would not carry over"
                }
                lappend ports $field
            }
            if {[dict exists $subckts [string tolower $name]]} {
                error "$path:$number: subcircuit $name is defined twice"
            }
            set current [string tolower $name]
            set opened $number
            set body {}
        } elseif {$word eq ".ends"} {
            if {$current eq ""} {
                error "$path:$number: .ends with no open subcircuit"
            }
            set closing [lindex [regexp -all -inline {\S+} $trimmed] 1]
            if {$closing ne "" && ![string equal -nocase $closing $name]} {
                error "$path:$number: .ends $closing closes subcircuit $name"
            }
            dict set subckts $current [dict create name $name ports $ports body $body]
            set current ""
        } elseif {$current ne ""} {
            lappend body $line
        }
    }
    if {$current ne ""} {
        error "$path:$opened: subcircuit $name has no .ends"
    }
    return $subckts
}

# the model or subcircuit that an X line names: its last word without '='
proc kopje::netlist::instance_target {line} {
    set target ""
    foreach field [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[string first = $field] >= 0} break
        set target $field
    }
    return $target
}

proc kopje::netlist::reachable {subckts top} {
    set key [string tolower $top]
    if {![dict exists $subckts $key]} {
        error "subcircuit $top is not in the kit netlist"
    }
    set order {}
    set queue [list $key]
    set seen [dict create $key 1]
    while {[llength $queue]} {
        set queue [lassign $queue name]
        lappend order $name
        foreach line [dict get $subckts $name body] {
            set trimmed [string trim $line]
            if {![string match -nocase x* $trimmed]} continue
            set target [string tolower [instance_target $trimmed]]
            if {[dict exists $subckts $target] && ![dict exists $seen $target]} {
                dict set seen $target 1
                lappend queue $target
            }
        }
    }
    return $order
}

proc kopje::netlist::parameter {line name} {
    if {[regexp -nocase "\\m$name=(\\S+)" $line -> value]} {
        return [string trimright [string tolower $value] u]
    }
    return ""
}

# apply the substitution list to one device line; returns {line rule-index}
proc kopje::netlist::substitute {line} {
    variable substitutions
    variable dropped_parameters
    set trimmed [string trim $line]
    if {![string match -nocase x* $trimmed]} {
        return [list $line -1]
    }
    set target [instance_target $trimmed]
    set index 0
    foreach rule $substitutions {
        if {[string equal -nocase $target [dict get $rule model]]} {
            set match 1
            dict for {name size} [dict get $rule sizes] {
                set value [parameter $trimmed $name]
                if {$value eq "" || ![string is double -strict $value]
                        || abs($value - $size) > 1e-9} {
                    set match 0
                }
            }
            if {$match} {
                set fields [regexp -all -inline {\S+} $trimmed]
                set kept {}
                foreach field $fields {
                    if {$field eq $target} {
                        lappend kept [dict get $rule with]
                        continue
                    }
                    set pname [string tolower [lindex [split $field =] 0]]
                    if {[string first = $field] >= 0 && $pname in $dropped_parameters} continue
                    lappend kept $field
                }
                return [list [join $kept] $index]
            }
        }
        incr index
    }
    return [list $line -1]
}

proc kopje::netlist::file_sha256 {path} {
    return [lindex [exec sha256sum $path] 0]
}

# Write the prepared netlist of a pad. The header names the source, its
# hash, and every substitution with the instances it touched and why.
proc kopje::netlist::prepare {kit_path top out_path {notes {}}} {
    variable substitutions
    set subckts [read_kit $kit_path]
    set order [reachable $subckts $top]

    set used [dict create]
    set text {}
    foreach name $order {
        set entry [dict get $subckts $name]
        append text ".subckt [dict get $entry name] [join [dict get $entry ports]]\n"
        foreach line [dict get $entry body] {
            lassign [substitute $line] new index
            if {$index >= 0} {
                set instance [lindex [regexp -all -inline {\S+} $new] 0]
                dict lappend used $index "[dict get $entry name]/$instance"
            }
            append text $new \n
        }
        append text ".ends [dict get $entry name]\n\n"
    }

    set header "* $top, prepared for ngspice by kopje-io (lib/kopje/netlist.tcl)\n"
    append header "* generated file: do not edit; rerun `kopje netlist` instead\n"
    append header "* source: [file tail $kit_path] sha256 [file_sha256 $kit_path]\n"
    append header "* subcircuits kept: [llength $order]\n*\n"
    set count 0
    dict for {index instances} $used {
        set rule [lindex $substitutions $index]
        incr count
        append header "* substitution $count: [dict get $rule model] -> [dict get $rule with]"
        append header " at [dict get $rule sizes]\n"
        append header "*   reason: [dict get $rule reason]\n"
        append header "*   instances: [join $instances {, }]\n"
    }
    foreach note $notes {
        incr count
        append header "* substitution $count: $note\n"
    }
    if {$count == 0} {
        append header "* substitutions: none\n"
    }
    append header "*\n"

    write_atomic $out_path $header$text
    return [dict create subckts [llength $order] substitutions $used]
}

# A netlist is written beside its place and renamed in, so a reader never
# sees half a file.
proc kopje::netlist::write_atomic {path text} {
    # file rename would move the file into a folder of that name
    if {[file isdirectory $path]} {
        error "prepared netlist $path is a folder"
    }
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    try {
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } on error {message options} {
        catch {close $channel}
        file delete $temporary
        return -options $options $message
    }
    return $path
}
