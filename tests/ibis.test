# kopje::ibis
package require tcltest 2.5
namespace import tcltest::*
package require kopje::ibis

set cases [file join [file dirname [file normalize [info script]]] cases ibis]
set scratch [file join [tcltest::configure -tmpdir] ibis]
file mkdir $scratch
source [file join $cases small.tcl]

proc case {name} {
    return [file join $::cases $name.ibs]
}

proc contents {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# The reader's message with the folder left out
proc refusal {path} {
    if {![catch {kopje::ibis::read $path} message]} {
        return "read without error"
    }
    return [string map [list "[file dirname $path]/" ""] $message]
}

# The writer's message with the folder left out
proc write_refusal {data {name refused.ibs}} {
    if {![catch {kopje::ibis::write [file join $::scratch $name] $data} message]} {
        return "written"
    }
    return [string map [list "$::scratch/" ""] $message]
}

# A copy of a case file under a new name, with text replaced
proc variant {base name args} {
    set text [contents [case $base]]
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "variant $name: no \"$old\" in $base.ibs"
        }
        set text [string map [list $old $new] $text]
    }
    set text [string map [list "$base.ibs" "$name.ibs"] $text]
    set path [file join $::scratch $name.ibs]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The small data with keys of one model set, each key a path
proc model_with {index args} {
    set models [dict get $::small models]
    set model [lindex $models $index]
    foreach {path value} $args {
        dict set model {*}$path $value
    }
    lset models $index $model
    return [dict replace $::small models $models]
}

# COUNT table rows 50 mV apart, every column different
proc rows {count} {
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [list [expr {(5 * $index - 195) / 100.0}] [expr {1e-3 * $index}] \
            [expr {0.8e-3 * $index}] [expr {1.3e-3 * $index}]]
    }
    return $rows
}

# the rows above as file text, and the rows of minimal.ibs that they replace
regexp {\[Pulldown\]\n(.*?)\[End\]} [contents [case minimal]] -> minimal_rows
proc row_text {count} {
    set text ""
    foreach row [rows $count] {
        append text [format "%12.4f%15.6e%15.6e%15.6e\n" {*}$row]
    }
    return $text
}

# within 1e-6, relative; NA only matches NA
proc near {expected value} {
    if {$expected eq "NA" || $value eq "NA"} {
        return [expr {$expected eq $value}]
    }
    if {$expected == 0} {
        return [expr {$value == 0}]
    }
    return [expr {abs($value - $expected) <= 1e-6 * abs($expected)}]
}

proc all_near {expected values} {
    if {[llength $expected] != [llength $values]} {
        return 0
    }
    foreach one $expected value $values {
        if {![near $one $value]} {
            return 0
        }
    }
    return 1
}

proc same_list {first second} {
    return [expr {[lrange $first 0 end] eq [lrange $second 0 end]}]
}

proc optional {dict key} {
    if {[dict exists $dict $key]} {
        return [dict get $dict $key]
    }
    return {}
}

# Every place where the reread data differs from the data written
proc differences {data read} {
    set found {}
    foreach key {file_rev source component manufacturer} {
        if {[dict get $data $key] ne [dict get $read $key]} {
            lappend found $key
        }
    }
    foreach key {notes incomplete package_note pins} {
        if {![same_list [dict get $data $key] [dict get $read $key]]} {
            lappend found $key
        }
    }
    foreach variable {R_pkg L_pkg C_pkg} {
        if {![all_near [dict get $data package $variable] [dict get $read package $variable]]} {
            lappend found $variable
        }
    }
    if {[llength [dict get $data models]] != [llength [dict get $read models]]} {
        return [lappend found models]
    }
    foreach model [dict get $data models] reread [dict get $read models] {
        set name [dict get $model name]
        foreach key {name model_type polarity enable} {
            if {[optional $model $key] ne [optional $reread $key]} {
                lappend found "$name $key"
            }
        }
        foreach key {vinl vinh c_comp temperature_range voltage_range} {
            if {[dict exists $model $key] != [dict exists $reread $key]
                    || ![all_near [optional $model $key] [optional $reread $key]]} {
                lappend found "$name $key"
            }
        }
        if {![same_list [optional $model comments] [optional $reread comments]]} {
            lappend found "$name comments"
        }
        set tables [dict get $model tables]
        if {[lsort [dict keys $tables]] ne [lsort [dict keys [dict get $reread tables]]]} {
            lappend found "$name tables"
            continue
        }
        dict for {table given} $tables {
            set rows [dict get $reread tables $table rows]
            if {[llength $rows] != [llength [dict get $given rows]]} {
                lappend found "$name $table rows"
                continue
            }
            foreach row [dict get $given rows] row_read $rows {
                if {![all_near $row $row_read]} {
                    lappend found "$name $table [lindex $row 0] V"
                }
            }
            if {![same_list [optional $given comments] [dict get $reread tables $table comments]]} {
                lappend found "$name $table comments"
            }
        }
    }
    return $found
}

# write and read back
test ibis-1.1 {every figure reads back within 1e-6 and every line of text is kept} -body {
    differences $small [kopje::ibis::read [kopje::ibis::write [file join $scratch small.ibs] $small]]
} -result {}

test ibis-1.2 {C_comp is written only for the model that has one, and the others read as missing it} -body {
    set path [kopje::ibis::write [file join $scratch small.ibs] $small]
    set lines [lsearch -all -inline -regexp [split [contents $path] \n] {^C_comp}]
    list $lines [dict get [kopje::ibis::read $path] missing]
} -result {{{C_comp                1.234567e-12       1.1e-12       1.3e-12}} {{fast C_comp} {fast {[Ramp]}} {slow C_comp} {slow {[Ramp]}}}}

test ibis-1.3 {the incomplete lines come right after [IBIS Ver]} -body {
    set path [kopje::ibis::write [file join $scratch small.ibs] $small]
    lrange [split [contents $path] \n] 0 3
} -result {{[IBIS Ver]          3.2} {| INCOMPLETE: C_comp of fast and slow is not measured yet.} {| INCOMPLETE: [Ramp] and the V-t tables are not written yet.} {| generated by kopje-io (kopje::ibis, lib/kopje/ibis.tcl); do not edit}}

test ibis-1.4 {a second write gives the same bytes} -body {
    set path [kopje::ibis::write [file join $scratch small.ibs] $small]
    set first [contents $path]
    kopje::ibis::write $path $small
    set again [contents $path]
    file mkdir [file join $scratch again]
    set elsewhere [contents [kopje::ibis::write [file join $scratch again small.ibs] $small]]
    list [expr {$first eq $again}] [expr {$first eq $elsewhere}]
} -result {1 1}

test ibis-1.5 {keywords come in the IBIS order, and tables in the order Pulldown, Pullup, GND Clamp, POWER Clamp} -body {
    set path [kopje::ibis::write [file join $scratch small.ibs] $small]
    set keywords {}
    foreach line [split [contents $path] \n] {
        if {[regexp {^\[[^\]]*\]} $line keyword]} {
            lappend keywords $keyword
        }
    }
    set keywords
} -result {{[IBIS Ver]} {[File Name]} {[File Rev]} {[Source]} {[Notes]} {[Component]} {[Manufacturer]} {[Package]} {[Pin]} {[Model]} {[Temperature Range]} {[Voltage Range]} {[Pulldown]} {[Pullup]} {[GND Clamp]} {[POWER Clamp]} {[Model]} {[Temperature Range]} {[Voltage Range]} {[Pulldown]} {[Pullup]} {[Model]} {[Temperature Range]} {[Voltage Range]} {[GND Clamp]} {[End]}}

test ibis-1.6 {figures are written with seven significant digits} -body {
    set path [kopje::ibis::write [file join $scratch small.ibs] $small]
    lsearch -all -inline -regexp [split [contents $path] \n] {^\s+-(1.95|0.0025) }
} -result {{       -1.95     -0.1234568    -0.09876543     -0.1515152} {     -0.0025  -1.234568e-05  -9.876543e-06             NA} {       -1.95          0.111           0.09           0.14} {       -1.95      -1.512346           -1.2           -1.8} {       -1.95      0.8123457           0.61           1.02} {       -1.95          -0.06          -0.08          -0.04} {       -1.95           0.05           0.07           0.03}}

test ibis-1.7 {a refused write leaves the earlier file as it was and no temporary file} -body {
    set path [kopje::ibis::write [file join $scratch kept.ibs] $small]
    set before [contents $path]
    catch {kopje::ibis::write $path [model_with 0 {tables Pulldown rows} [rows 101]]}
    list [expr {[contents $path] eq $before}] [glob -nocomplain -directory $scratch kept.ibs.tmp*]
} -result {1 {}}

test ibis-1.8 {a file written from an input model with C_comp and no incomplete line is complete} -body {
    set data [dict replace $small incomplete {} pins {{1 XRES reset}} \
        models [lrange [dict get $small models] 2 2]]
    set read [kopje::ibis::read [kopje::ibis::write [file join $scratch reset.ibs] $data]]
    list [kopje::ibis::require_complete $read] [dict get $read missing] [differences $data $read]
} -result {{} {} {}}

# writer refusals
test ibis-2.1 {a file name in capitals is refused} -body {
    write_refusal $small Small.ibs
} -result {ibis: Small.ibs: file name "Small.ibs" is not lower case letters, digits, "_", "-" and "."}

test ibis-2.2 {a file name of 21 characters before .ibs is refused} -body {
    write_refusal $small abcdefghijklmnopqrstu.ibs
} -result {ibis: abcdefghijklmnopqrstu.ibs: file name "abcdefghijklmnopqrstu.ibs" has 21 characters before .ibs, over the IBIS 3.2 limit of 20}

test ibis-2.3 {a file name of 20 characters before .ibs is written} -body {
    write_refusal $small abcdefghijklmnopqrst.ibs
} -result {written}

test ibis-2.4 {a file name without .ibs is refused} -body {
    write_refusal $small small.txt
} -result {ibis: small.txt: file name "small.txt" does not end in .ibs}

test ibis-2.5 {a table of 101 rows is refused} -body {
    write_refusal [model_with 0 {tables Pulldown rows} [rows 101]]
} -result {ibis: refused.ibs: [Pulldown] of model "fast" has 101 rows, over the IBIS 3.2 limit of 100}

test ibis-2.6 {a table of 100 rows is written and reads back whole} -body {
    set data [model_with 0 {tables Pulldown rows} [rows 100]]
    set read [kopje::ibis::read [kopje::ibis::write [file join $scratch rows.ibs] $data]]
    differences $data $read
} -result {}

test ibis-2.7 {a table of one row is refused} -body {
    write_refusal [model_with 0 {tables GND_clamp rows} {{-1.95 -1.5 -1.2 -1.8}}]
} -result {ibis: refused.ibs: [GND Clamp] of model "fast" has one row, and a table needs at least two}

test ibis-2.8 {falling voltages are refused} -body {
    write_refusal [model_with 0 {tables Pullup rows} {{-1.95 0.1 0.09 0.14} {1.8 -0.03 -0.02 -0.04} {0 0 0 0}}]
} -result {ibis: refused.ibs: the voltages of [Pullup] of model "fast" do not increase at row 3 (1.8 V then 0 V, as written)}

test ibis-2.9 {voltages that are equal once written with seven digits are refused} -body {
    write_refusal [model_with 0 {tables Pullup rows} {{-1.95 0.1 0.09 0.14} {0.10000001 0 0 0} {0.10000002 0 0 0}}]
} -result {ibis: refused.ibs: the voltages of [Pullup] of model "fast" do not increase at row 3 (0.1 V then 0.1 V, as written)}

test ibis-2.10 {a row with NA for typ is refused} -body {
    write_refusal [model_with 1 {tables Pulldown rows} {{-1.95 NA -0.08 -0.04} {3.9 0.03 0.04 0.02}}]
} -result {ibis: refused.ibs: row 1 of [Pulldown] of model "slow" has no typ value}

test ibis-2.11 {a row of three values is refused} -body {
    write_refusal [model_with 1 {tables Pulldown rows} {{-1.95 -0.06 -0.08} {3.9 0.03 0.04 0.02}}]
} -result {ibis: refused.ibs: row 1 of [Pulldown] of model "slow" is not four values (volts typ min max)}

test ibis-2.12 {an unknown table name is refused} -body {
    write_refusal [model_with 1 {tables Ramp} {rows {{0 1 1 1} {1 2 2 2}}}]
} -result {ibis: refused.ibs: unknown table "Ramp" in model "slow" (the tables are Pulldown, Pullup, GND_clamp, POWER_clamp)}

test ibis-2.13 {a figure that is not a number is refused} -body {
    write_refusal [model_with 1 {tables Pullup rows} {{-1.95 0.05 0.07 0.03} {3.9 -0.02 -O.03 -0.01}}]
} -result {ibis: refused.ibs: the min value of row 2 of [Pullup] of model "slow" "-O.03" is not a number}

test ibis-2.14 {a NaN is refused} -body {
    write_refusal [model_with 2 vinh NaN]
} -result {ibis: refused.ibs: the vinh of model "reset" "NaN" is not a number}

test ibis-2.15 {a notes line of 81 characters is refused} -body {
    write_refusal [dict replace $small notes [list [string repeat n 81]]]
} -result {ibis: refused.ibs: line 10 would be 81 characters, over the IBIS 3.2 limit of 80: "nnnnnnnnnnnnnnnnnnnnnnnnnnnnnn..."}

test ibis-2.16 {a notes line of 80 characters is written} -body {
    set data [dict replace $small notes [list [string repeat n 80]]]
    dict get [kopje::ibis::read [kopje::ibis::write [file join $scratch notes.ibs] $data]] notes
} -result [string repeat n 80]

test ibis-2.17 {a tab in a notes line is refused} -body {
    write_refusal [dict replace $small notes [list "Currents\tin A"]]
} -result {ibis: refused.ibs: a notes line holds a tab}

test ibis-2.18 {a bar in a notes line is refused, because it would start a comment} -body {
    write_refusal [dict replace $small notes [list "typ | min | max"]]
} -result {ibis: refused.ibs: a notes line holds "|", which starts an IBIS comment}

test ibis-2.19 {a misspelt key is refused rather than dropped} -body {
    write_refusal [model_with 2 c-comp {1e-12 NA NA}]
} -result {ibis: refused.ibs: model "reset" has an unknown key "c-comp" (the keys are name, model_type, temperature_range, voltage_range, tables, polarity, enable, vinl, vinh, c_comp, comments)}

test ibis-2.20 {a model that lacks C_comp is refused when no incomplete line says so} -body {
    write_refusal [dict replace $small incomplete {}]
} -result {ibis: refused.ibs: model "fast" lacks C_comp, [Ramp], and no incomplete line says the file is incomplete}

test ibis-2.21 {a pin that names a model not in the data is refused} -body {
    write_refusal [dict replace $small pins {{1 PAD fast} {2 PAD_S medium}}]
} -result {ibis: refused.ibs: pin 2 names model "medium", which the data does not hold}

test ibis-2.22 {a pin name of six characters is refused} -body {
    write_refusal [dict replace $small pins {{PAD_IN PAD fast}}]
} -result {ibis: refused.ibs: pin name "PAD_IN" has 6 characters, over the IBIS 3.2 limit of 5}

test ibis-2.23 {a model name of 21 characters is refused, and one of 20 is written} -body {
    set names {}
    foreach name {strong_fast_slew_1v8x strong_fast_slew_1v8} {
        set pins [list [list 1 PAD $name]]
        set models [list [dict replace [lindex [dict get $small models] 0] name $name]]
        lappend names [write_refusal [dict replace $small pins $pins models $models]]
    }
    set names
} -result {{ibis: refused.ibs: model name "strong_fast_slew_1v8x" has 21 characters, over the IBIS 3.2 limit of 20} written}

# reading
test ibis-3.1 {scale letters, units, trailing comments and loose keyword spelling are read} -body {
    set read [kopje::ibis::read [case good]]
    set model [lindex [dict get $read models] 0]
    set pulldown [dict get $model tables Pulldown]
    list [all_near {0.25 NA NA 2e-9 1.5e-9 2.5e-9 1.5e-12 1e-12 2e-12} [concat {*}[dict values [dict get $read package]]]] \
        [all_near {0.54 1.26 2.07e-12 1.9e-12 2.2e-12 1.8 1.65 1.95} \
            [concat [dict get $model vinl] [dict get $model vinh] [dict get $model c_comp] [dict get $model voltage_range]]] \
        [all_near {-1.95 -0.1234 -0.1 -0.15 0 0 0 0 0.9 0.0425 0.03 0.055 3.9 0.061 0.04 0.08} \
            [concat {*}[dict get $pulldown rows]]] \
        [dict get $model tables GND_clamp rows] \
        [dict get $read source] [dict get $read notes] [dict get $read incomplete] \
        [dict get $read package_note] [dict get $model comments] [dict get $pulldown comments] \
        [dict get $model model_type] [dict get $model enable] [dict get $read pins] [dict get $read missing]
} -result {1 1 1 {{-1.95 -1.5 -1.2 NA} {0.0 0.0 0.0 0.0}} {a test input of tests/ibis.test} {{First notes line.} {  Second notes line, indented.}} {{no [Pullup] or [Ramp]}} {{die only}} {{first model comment} {} {  indented model comment}} {{pulldown comment}} I/O Active-Low {{1 PAD fast} {2 VDDIO power} {3 VSSIO GND}} {{fast {[Pullup]}} {fast {[Ramp]}}}}

test ibis-3.2 {a line of 80 characters is read} -body {
    dict get [kopje::ibis::read [case line_80]] component
} -result padx

test ibis-3.3 {a table of 100 rows is read} -body {
    set path [variant minimal rows_100 $minimal_rows [row_text 100]]
    set rows [dict get [lindex [dict get [kopje::ibis::read $path] models] 0] tables Pulldown rows]
    list [llength $rows] [all_near [concat {*}[rows 100]] [concat {*}$rows]]
} -result {100 1}

test ibis-3.4 {the base of the refusal cases is read} -body {
    dict get [kopje::ibis::read [case minimal]] missing
} -result {{fast {[Pullup]}} {fast {[Ramp]}}}

# reader refusals
test ibis-4.1 {a missing file fails} -body {
    refusal [file join $cases nothere.ibs]
} -result {ibis: nothere.ibs: no such file}

test ibis-4.2 {a garbled number fails} -body {
    refusal [case garbled_number]
} -result {ibis: garbled_number.ibs line 24: the typ value of the row at 0 V: "0.5x1" is not a number}

test ibis-4.3 {a table of 101 rows fails} -body {
    refusal [variant minimal rows_101 $minimal_rows [row_text 101]]
} -result {ibis: rows_101.ibs line 123: [Pulldown] of model fast has more than 100 rows, the IBIS 3.2 limit}

test ibis-4.4 {a line of 81 characters fails} -body {
    refusal [case long_line]
} -result {ibis: long_line.ibs line 2: line of 81 characters, over the IBIS 3.2 limit of 80}

test ibis-4.5 {a [File Name] that is not the file's own name fails} -body {
    refusal [case wrong_name]
} -result {ibis: wrong_name.ibs line 3: [File Name] is "other.ibs" but the file is wrong_name.ibs}

test ibis-4.6 {an [IBIS Ver] other than 3.2 fails} -body {
    refusal [case wrong_version]
} -result {ibis: wrong_version.ibs line 1: [IBIS Ver] is "4.0", and this reader takes 3.2 only}

test ibis-4.7 {a keyword before [IBIS Ver] fails} -body {
    refusal [case late_version]
} -result {ibis: late_version.ibs line 2: [IBIS Ver] must be the first keyword, not [File Name]}

test ibis-4.8 {a file without [End] fails} -body {
    refusal [case no_end]
} -result {ibis: no_end.ibs line 25: the file ends without [End]}

test ibis-4.9 {text after [End] fails} -body {
    refusal [case after_end]
} -result {ibis: after_end.ibs line 27: text after [End]}

test ibis-4.10 {falling voltages fail} -body {
    refusal [case decreasing]
} -result {ibis: decreasing.ibs line 25: the voltages of [Pulldown] of model fast do not increase (0.5 V then 0.0 V)}

test ibis-4.11 {a repeated voltage fails} -body {
    refusal [case repeated]
} -result {ibis: repeated.ibs line 25: the voltages of [Pulldown] of model fast do not increase (0.0 V then 0.0 V)}

test ibis-4.12 {a short row fails} -body {
    refusal [case short_row]
} -result {ibis: short_row.ibs line 24: a row of [Pulldown] of model fast has 3 columns, not 4 (volts typ min max)}

test ibis-4.13 {an unknown keyword fails} -body {
    refusal [case unknown_keyword]
} -result {ibis: unknown_keyword.ibs line 22: unknown keyword [Slew Rate]}

test ibis-4.14 {an IBIS keyword that the reader does not take fails} -body {
    refusal [case unsupported]
} -result {ibis: unsupported.ibs line 26: [Ramp] is an IBIS keyword that this reader does not take}

test ibis-4.15 {a table before any [Model] fails} -body {
    refusal [case outside]
} -result {ibis: outside.ibs line 15: [GND Clamp] outside a [Model]}

test ibis-4.16 {a header keyword after [Component] fails} -body {
    refusal [case late_header]
} -result {ibis: late_header.ibs line 8: [Notes] belongs in the file header, before [Component]}

test ibis-4.17 {a table given twice in one model fails} -body {
    refusal [case duplicate_table]
} -result {ibis: duplicate_table.ibs line 26: second [Pulldown] in model fast}

test ibis-4.18 {NA for typ fails} -body {
    refusal [case no_typ]
} -result {ibis: no_typ.ibs line 24: the typ value of the row at 0 V is NA}

test ibis-4.19 {a tab fails} -body {
    refusal [case tab]
} -result {ibis: tab.ibs line 24: tab character (IBIS 3.2 allows none)}

test ibis-4.20 {a pin that names a model not in the file fails} -body {
    refusal [case undefined_model]
} -result {ibis: undefined_model.ibs line 14: the pin names model slow, which the file does not hold}

test ibis-4.21 {Vinl without its equals sign fails} -body {
    refusal [case vinl_form]
} -result {ibis: vinl_form.ibs line 17: Vinl must be written "Vinl = value"}

test ibis-4.22 {a table of one row fails at its keyword} -body {
    refusal [case one_row]
} -result {ibis: one_row.ibs line 26: [GND Clamp] of model fast has one row, and a table needs at least two}

test ibis-4.23 {an empty file fails} -body {
    set path [file join $scratch empty.ibs]
    close [open $path w]
    refusal $path
} -result {ibis: empty.ibs: the file is empty}

test ibis-4.24 {a file of comments only fails} -body {
    refusal [variant minimal comments_only [contents [case minimal]] "| nothing here\n"]
} -result {ibis: comments_only.ibs line 1: no [IBIS Ver] keyword}

test ibis-4.25 {a file name of 21 characters before .ibs fails} -body {
    refusal [variant minimal abcdefghijklmnopqrstu]
} -result {ibis: abcdefghijklmnopqrstu.ibs line 3: file name "abcdefghijklmnopqrstu.ibs" has 21 characters before .ibs, over the IBIS 3.2 limit of 20}

# numbers
test ibis-5.1 {1.5m, 2uA, 3M and 4e-3 read as milli, micro, mega and E notation} -body {
    lmap word {1.5m 2uA 3M 4e-3} value {1.5e-3 2e-6 3e6 4e-3} {
        expr {[kopje::ibis::number $word] == $value}
    }
} -result {1 1 1 1}

test ibis-5.2 {5q fails} -body {
    kopje::ibis::number 5q
} -returnCodes error -result {"5q" is not a number}

test ibis-5.3 {every scale letter and unit reads right} -body {
    set wrong {}
    foreach {word value} {2T 2e12 3G 3e9 2.5kohm 2500 540mV 0.54 1.5pF 1.5e-12 -7.5nA -7.5e-9
            1fF 1e-15 1F 1 2nH 2e-9 10ns 1e-8 1.26V 1.26 +.5A 0.5 08 8 1.e-3 0.001 -2E+2 -200} {
        if {![near $value [kopje::ibis::number $word]]} {
            lappend wrong $word
        }
    }
    set wrong
} -result {}

test ibis-5.4 {a wrong case, an unknown unit and other garbled numbers fail} -body {
    set read {}
    foreach word {1.5K 2mS {1.5 m} nan inf 0x10 1e 1.2.3 e3 {} - 1mm 3Meg} {
        if {![catch {kopje::ibis::number $word}]} {
            lappend read $word
        }
    }
    set read
} -result {}

test ibis-5.5 {a number with an unknown scale letter in a file fails naming its line} -body {
    refusal [variant minimal scale {       -1.95     -0.1234568} {       -1.95             5q}]
} -result {ibis: scale.ibs line 23: the typ value of the row at -1.95 V: "5q" is not a number}

# evaluation
# Every row and column differs. The end segments have slopes 0.3, 0.21
# and 0.43 A/V at the bottom and 0.08, 0.07 and 0.14 A/V at the top.
set table {
    {-1.0 -0.30 -0.20 -0.45}
    {0.0 0.0 0.01 -0.02}
    {0.5 0.12 0.08 0.17}
    {1.5 0.20 0.15 0.31}
}

test ibis-6.1 {off the grid} -body {
    all_near {0.06 0.045 0.075} [lmap column {typ min max} {kopje::ibis::evaluate $table $column 0.25}]
} -result 1

test ibis-6.2 {in the last interval} -body {
    all_near {0.16 0.115 0.24} [lmap column {typ min max} {kopje::ibis::evaluate $table $column 1.0}]
} -result 1

test ibis-6.3 {past the top, along the last segment} -body {
    all_near {0.24 0.185 0.38} [lmap column {typ min max} {kopje::ibis::evaluate $table $column 2.0}]
} -result 1

test ibis-6.4 {past the bottom, along the first segment} -body {
    all_near {-0.6 -0.41 -0.88} [lmap column {typ min max} {kopje::ibis::evaluate $table $column -2.0}]
} -result 1

test ibis-6.5 {on the rows themselves} -body {
    all_near {-0.3 0.0 0.12 0.2} [lmap volts {-1.0 0.0 0.5 1.5} {kopje::ibis::evaluate $table typ $volts}]
} -result 1

test ibis-6.6 {a column with NA fails} -body {
    kopje::ibis::evaluate [lreplace $table 2 2 {0.5 0.12 0.08 NA}] max 0.25
} -returnCodes error -result {ibis: the max column is NA at 0.5 V}

test ibis-6.7 {an unknown column fails} -body {
    kopje::ibis::evaluate $table nom 0.25
} -returnCodes error -result {ibis: unknown column "nom" (the columns are typ, min and max)}

test ibis-6.8 {a table of one row fails} -body {
    kopje::ibis::evaluate [lrange $table 0 0] typ 0.25
} -returnCodes error -result {ibis: a table needs at least two rows}

test ibis-6.9 {a table read from a file is evaluated} -body {
    set rows [dict get [lindex [dict get [kopje::ibis::read [case good]] models] 0] tables Pulldown rows]
    near 0.05175 [kopje::ibis::evaluate $rows typ 2.4]
} -result 1

# columns for a corner
# fast holds min at 100 C 1.65 V and max at -40 C 1.95 V, slow the other
# way round.
set read_small [kopje::ibis::read [kopje::ibis::write [file join $scratch small.ibs] $small]]

test ibis-7.1 {each corner finds its column, with min and max in both orders} -body {
    lmap {model temperature vddio} {fast 25 1.8 fast 100 1.65 fast -40 1.95
            slow 25 1.8 slow 100 1.65 slow -40 1.95} {
        kopje::ibis::column_for $read_small $model $temperature $vddio
    }
} -result {typ min max typ max min}

test ibis-7.2 {a corner 5e-7 away still matches} -body {
    kopje::ibis::column_for $read_small fast 100.0000005 1.6500005
} -result min

test ibis-7.3 {a corner 2e-6 away does not match} -body {
    kopje::ibis::column_for $read_small fast 100.000002 1.65
} -returnCodes error -result {ibis: model fast has no column at 100.000002 C and 1.65 V (typ 25.0 C 1.8 V, min 100.0 C 1.65 V, max -40.0 C 1.95 V)}

test ibis-7.4 {a temperature of one column with the supply of another does not match} -body {
    kopje::ibis::column_for $read_small fast 100 1.95
} -returnCodes error -result {ibis: model fast has no column at 100 C and 1.95 V (typ 25.0 C 1.8 V, min 100.0 C 1.65 V, max -40.0 C 1.95 V)}

test ibis-7.5 {two columns at the same corner fail} -body {
    set data [model_with 0 temperature_range {25 100 25} voltage_range {1.8 1.65 1.8}]
    set read [kopje::ibis::read [kopje::ibis::write [file join $scratch twice.ibs] $data]]
    kopje::ibis::column_for $read fast 25 1.8
} -returnCodes error -result {ibis: model fast has typ and max both at 25 C and 1.8 V}

test ibis-7.6 {an NA column never matches} -body {
    set data [model_with 0 temperature_range {25 100 NA} voltage_range {1.8 1.65 NA}]
    set read [kopje::ibis::read [kopje::ibis::write [file join $scratch na.ibs] $data]]
    kopje::ibis::column_for $read fast -40 1.95
} -returnCodes error -result {ibis: model fast has no column at -40 C and 1.95 V (typ 25.0 C 1.8 V, min 100.0 C 1.65 V, max NA C NA V)}

test ibis-7.7 {an unknown model fails} -body {
    kopje::ibis::column_for $read_small medium 25 1.8
} -returnCodes error -result {ibis: no model medium (the models are fast, slow, reset)}

# completeness
test ibis-8.1 {an incomplete file fails naming every missing item and every INCOMPLETE line} -body {
    kopje::ibis::require_complete $read_small
} -returnCodes error -result {ibis: small.ibs is incomplete:
    model fast has no C_comp, [Ramp]
    model slow has no C_comp, [Ramp]
    INCOMPLETE: C_comp of fast and slow is not measured yet.
    INCOMPLETE: [Ramp] and the V-t tables are not written yet.}

test ibis-8.2 {an INCOMPLETE line alone makes a file incomplete} -body {
    set data [dict replace $small pins {{1 XRES reset}} models [lrange [dict get $small models] 2 2] \
        incomplete {{the clamp tables are from the schematic}}]
    kopje::ibis::require_complete [kopje::ibis::read [kopje::ibis::write [file join $scratch flagged.ibs] $data]]
} -returnCodes error -result {ibis: flagged.ibs is incomplete:
    INCOMPLETE: the clamp tables are from the schematic}

file delete -force $scratch
cleanupTests
