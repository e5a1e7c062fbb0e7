# kopje::kit
package require tcltest 2.5
namespace import tcltest::*
package require kopje::kit

set cases [file join [file dirname [file normalize [info script]]] cases kit]

# run a script with PDK and PDK_ROOT changed, then put them back
proc with_env {changes script} {
    global env
    set saved {}
    foreach name {PDK PDK_ROOT} {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
    }
    try {
        dict for {name value} $changes {
            if {$value eq ""} {
                unset -nocomplain env($name)
            } else {
                set env($name) $value
            }
        }
        uplevel 1 $script
    } finally {
        foreach name {PDK PDK_ROOT} {
            unset -nocomplain env($name)
            if {[dict exists $saved $name]} {
                set env($name) [dict get $saved $name]
            }
        }
    }
}

test kit-root-1 {the default kit is sky130A under PDK_ROOT} -body {
    with_env {PDK {}} {kopje::kit::root}
} -result [file join $env(PDK_ROOT) sky130A]

test kit-root-2 {a missing kit fails and names it} -body {
    with_env {PDK nokit} {kopje::kit::root}
} -returnCodes error -result "process kit nokit not found under $env(PDK_ROOT)"

test kit-root-3 {an unset PDK_ROOT fails} -body {
    with_env {PDK_ROOT {}} {kopje::kit::root}
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test kit-path-1 {every kind gives an existing path} -body {
    set missing {}
    foreach kind {combined io_spice io_lib io_lef} {
        if {![file exists [kopje::kit::path $kind]]} {
            lappend missing $kind
        }
    }
    set missing
} -result {}

test kit-path-2 {the LEF is sky130_fd_io.lef} -body {
    file tail [kopje::kit::path io_lef]
} -result sky130_fd_io.lef

test kit-path-3 {a file in the Liberty folder} -body {
    file tail [kopje::kit::path io_lib sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib]
} -result sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib

test kit-path-4 {a missing kit file fails and names it} -body {
    kopje::kit::path io_lib sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_1v80.lib
} -returnCodes error -match glob -result {kit file not found: */sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_1v80.lib}

test kit-path-5 {an unknown kind fails} -body {
    kopje::kit::path io_gds
} -returnCodes error -match glob -result {unknown kit file kind io_gds*}

test kit-path-6 {kit files under a missing kit fail} -body {
    with_env {PDK nokit} {kopje::kit::path combined}
} -returnCodes error -match glob -result {process kit nokit not found*}

test kit-lef-1 {gpiov2 area is its SIZE of 80 by 200 um} -body {
    kopje::kit::lef_area [kopje::kit::path io_lef] sky130_fd_io__top_gpiov2
} -result 16000.0

test kit-lef-2 {our own LEF, with a SIZE in a comment} -body {
    kopje::kit::lef_area [file join $cases cell.lef] padx_small
} -result 50.0

test kit-lef-3 {a garbled SIZE fails} -body {
    kopje::kit::lef_area [file join $cases cell.lef] padx_garbled
} -returnCodes error -match glob -result {*padx_garbled has a garbled SIZE statement*}

test kit-lef-4 {a SIZE with a word for a number fails} -body {
    kopje::kit::lef_area [file join $cases cell.lef] padx_word
} -returnCodes error -match glob -result {*padx_word has a garbled SIZE statement*}

test kit-lef-5 {a macro without SIZE fails} -body {
    kopje::kit::lef_area [file join $cases cell.lef] padx_nosize
} -returnCodes error -match glob -result {*padx_nosize has no SIZE statement}

test kit-lef-6 {a missing macro fails} -body {
    kopje::kit::lef_area [file join $cases cell.lef] padx_large
} -returnCodes error -match glob -result {*macro padx_large not found}

test kit-lef-7 {a missing LEF file fails} -body {
    kopje::kit::lef_area [file join $cases none.lef] padx_small
} -returnCodes error -match glob -result {LEF file not found: *none.lef}

cleanupTests
