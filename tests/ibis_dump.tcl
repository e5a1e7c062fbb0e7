# Dump what kopje::ibis::read makes of an IBIS file as JSON, for tests/ibis_independent.py
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project lib]
package require kopje::ibis
package require json::write

proc fail {message} {
    puts stderr "ibis_dump: $message"
    exit 1
}

# A figure in SI units, or null for NA
proc figure {value} {
    if {$value eq "NA"} {
        return null
    }
    if {![string is double -strict $value]} {
        fail "\"$value\" from the reader is not a number"
    }
    set value [expr {double($value)}]
    if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        fail "\"$value\" from the reader has no JSON form"
    }
    return $value
}

proc figures {values} {
    return [json::write array {*}[lmap value $values {figure $value}]]
}

# A figure or figures of a model or waveform, or null where the file has none
proc optional {model key} {
    if {![dict exists $model $key]} {
        return null
    }
    set value [dict get $model $key]
    if {$key in {c_comp temperature_range voltage_range}} {
        return [figures $value]
    }
    return [figure $value]
}

# [Ramp] with each dV/dt entry as [dV, dt], or null where the model has none
proc ramp {model} {
    if {![dict exists $model ramp]} {
        return null
    }
    set ramp [dict get $model ramp]
    set fields {}
    foreach key {dv_dt_r dv_dt_f} {
        set entries {}
        foreach entry [dict get $ramp $key] {
            if {$entry eq "NA"} {
                lappend entries null
            } else {
                lappend entries [figures $entry]
            }
        }
        lappend fields $key [json::write array {*}$entries]
    }
    return [json::write object {*}$fields r_load [figure [dict get $ramp r_load]]]
}

# every waveform in file order, with null for a fixture subparameter it has not
proc waveforms {model} {
    set waveforms {}
    foreach waveform [dict get $model waveforms] {
        set fields [list edge [json::write string [dict get $waveform edge]]]
        foreach key {r_fixture v_fixture v_fixture_min v_fixture_max c_fixture l_fixture r_dut l_dut c_dut} {
            lappend fields $key [optional $waveform $key]
        }
        lappend fields rows [json::write array {*}[lmap row [dict get $waveform rows] {figures $row}]]
        lappend waveforms [json::write object {*}$fields]
    }
    return [json::write array {*}$waveforms]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tests/ibis_dump.tcl FILE.ibs DUMP.json"
    exit 2
}
lassign $argv source target

if {[catch {kopje::ibis::read $source} data]} {
    fail $data
}

# models in file order
json::write indented 0
set models {}
foreach model [dict get $data models] {
    set tables {}
    dict for {table entry} [dict get $model tables] {
        lappend tables $table [json::write array {*}[lmap row [dict get $entry rows] {figures $row}]]
    }
    lappend models [json::write object \
        name [json::write string [dict get $model name]] \
        vinl [optional $model vinl] \
        vinh [optional $model vinh] \
        vmeas [optional $model vmeas] \
        c_comp [optional $model c_comp] \
        temperature_range [optional $model temperature_range] \
        voltage_range [optional $model voltage_range] \
        tables [json::write object {*}$tables] \
        ramp [ramp $model] \
        waveforms [waveforms $model]]
}

set text [json::write object \
    generated_by [json::write string "tests/ibis_dump.tcl (kopje::ibis::read)"] \
    file_name [json::write string [dict get $data file_name]] \
    models [json::write array {*}$models]]

if {[catch {
    set channel [open $target w]
    fconfigure $channel -translation lf -encoding ascii
    puts $channel $text
    close $channel
} message]} {
    fail "$target cannot be written ($message)"
}
