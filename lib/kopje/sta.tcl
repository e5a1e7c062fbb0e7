# OpenSTA runs on written Liberty views
package require Tcl 8.6
package provide kopje::sta 0.1

namespace eval kopje::sta {}

# Delay and slew that OpenSTA calculates for one arc of a cell, with the
# related pin driven by a port of the given transition and the output pin
# on a port of the given load (both in library units). OpenSTA reads the
# written file, so a fault in it shows here.
proc kopje::sta::dcalc {liberty cell from to transition load folder} {
    ready $liberty $folder
    set verilog [file join $folder top.v]
    set channel [open $verilog w]
    puts $channel "module top (input related, inout pin);"
    puts $channel "  $cell dut (.$from\(related), .$to\(pin));"
    puts $channel "endmodule"
    close $channel

    set script [file join $folder dcalc.tcl]
    set channel [open $script w]
    puts $channel "read_liberty {[file normalize $liberty]}"
    puts $channel "read_verilog {[file normalize $verilog]}"
    puts $channel "link_design top"
    puts $channel "set_input_transition $transition \[get_ports related\]"
    puts $channel "set_load $load \[get_ports pin\]"
    puts $channel "report_dcalc -from \[get_pins dut/$from\] -to \[get_pins dut/$to\] -digits 6"
    close $channel

    return [parse_dcalc [run $script] $from $to]
}

# a pin name as a literal in a regular expression, brackets of bus bits too
proc kopje::sta::quote {name} {
    return [regsub -all {[][\\^$.|?*+(){}]} $name {\\&}]
}

# Run an OpenSTA script, keep its output beside it as SCRIPT.log, and fail
# on a non-zero exit or on any error or warning it prints.
proc kopje::sta::run {script} {
    set failed [catch {exec sta -no_splash -exit $script 2>@1} output]
    set channel [open [file rootname $script].log w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "OpenSTA failed on $script: $output"
    }
    complaints $output
    return $output
}

proc kopje::sta::complaints {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|warning)\M} $line]} {
            error "OpenSTA complained: [string trim $line]"
        }
    }
}

# rise and fall sections of report_dcalc: delay, slew and total load
proc kopje::sta::parse_dcalc {output from to} {
    complaints $output
    set result [dict create]
    set edge ""
    set seen {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*[quote $from] (\\^|v) -> [quote $to] (\\^|v)\\s*\$" $line -> input output]} {
            set edge [expr {$output eq "^" ? "rise" : "fall"}]
            if {$edge in $seen} {
                error "OpenSTA's report_dcalc holds more than one $edge arc from $from to $to"
            }
            lappend seen $edge
            continue
        }
        if {$edge eq ""} continue
        if {[regexp {total_output_net_capacitance = (\S+)} $line -> value]} {
            dict set result $edge load $value
        } elseif {[regexp {^\s*Delay = (\S+)} $line -> value]} {
            dict set result $edge delay $value
        } elseif {[regexp {^\s*Slew = (\S+)} $line -> value]} {
            dict set result $edge slew $value
        }
    }
    foreach edge {rise fall} {
        foreach name {load delay slew} {
            if {![dict exists $result $edge $name] || ![string is double -strict [dict get $result $edge $name]]} {
                error "OpenSTA's report_dcalc gave no $edge $name for $from to $to"
            }
        }
    }
    return $result
}

# OpenSTA on PATH, the Liberty file readable and the run folder made
proc kopje::sta::ready {liberty folder} {
    if {[auto_execok sta] eq ""} {
        error "OpenSTA (sta) not found on PATH"
    }
    if {![file readable $liberty]} {
        error "Liberty file not found: $liberty"
    }
    file mkdir $folder
}

# A pin's capacitance as OpenSTA reads it from a written Liberty file
proc kopje::sta::pin_capacitance {liberty cell pin folder} {
    ready $liberty $folder
    set script [file join $folder capacitance.tcl]
    set channel [open $script w]
    puts $channel "read_liberty {[file normalize $liberty]}"
    puts $channel "puts \"capacitance \[get_property \[get_lib_pins */$cell/$pin\] capacitance\]\""
    close $channel
    set output [run $script]
    if {![regexp -line {^capacitance (\S+)$} $output -> value] || ![string is double -strict $value]} {
        error "OpenSTA gave no capacitance for $cell/$pin"
    }
    return $value
}
