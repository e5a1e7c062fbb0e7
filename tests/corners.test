# kopje::corners
package require tcltest 2.5
namespace import tcltest::*
package require kopje::corners
package require kopje::kit

set cases [file join [file dirname [file normalize [info script]]] cases corners]
set stem sky130_fd_io__top_gpiov2
set scratch [file join [tcltest::configure -tmpdir] corners]

proc values {corner} {
    list [dict get $corner process] [format %g [dict get $corner temp]] \
        [format %.2f [dict get $corner vccd]] [format %.2f [dict get $corner vddio]]
}

proc same_supplies {a b} {
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} {
        return 0
    }
    dict for {supply volts} $a {
        if {abs($volts - [dict get $b $supply]) > 1e-9} {
            return 0
        }
    }
    return 1
}

# a copy of one of our Liberty files with some text replaced
proc variant {source folder name map} {
    set channel [open [file join $::cases $source] r]
    set text [read $channel]
    close $channel
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the variant $name changes nothing"
    }
    set folder [file join $::scratch $folder]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

# a folder that links to some of the kit's gpiov2 files under the stem padx
proc kit_links {folder names} {
    set folder [file join $::scratch $folder]
    file delete -force $folder
    file mkdir $folder
    foreach name $names {
        file link -symbolic [file join $folder padx_$name.lib] \
            [kopje::kit::path io_lib ${::stem}_$name.lib]
    }
    return $folder
}

# library header

test corners-header-1 {the kit's ss_ss_100C_1v60_1v65 header} -body {
    set header [kopje::corners::header [kopje::kit::path io_lib ${stem}_ss_ss_100C_1v60_1v65.lib]]
    set result {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
                  output_threshold_pct_rise output_threshold_pct_fall
                  slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                  slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
                  slew_derate_from_library} {
        lappend result [format %g [dict get $header $name]]
    }
    lappend result [dict get $header time_unit] [dict get $header capacitive_load_unit]
} -result {50 50 50 50 20 20 80 80 1 1ns {1 pf}}

test corners-header-2 {three-state conventions and operating point of the kit file} -body {
    set header [kopje::corners::header [kopje::kit::path io_lib ${stem}_ss_ss_100C_1v60_1v65.lib]]
    list [format %g [dict get $header three_state_pullup_res]] \
        [format %g [dict get $header three_state_pulldn_res]] \
        [format %g [dict get $header zstate_leak_threshold_pct]] \
        [dict get $header pulling_resistance_unit] \
        [dict get $header operating_conditions name] \
        [format %g [dict get $header operating_conditions temperature]] \
        [format %g [dict get $header voltage_map VDDIO]]
} -result {1 1 0.1 1kohm ss_ss_1p60v_x_1p65v_100C 100 1.65}

test corners-header-3 {units become SI factors} -body {
    set header [kopje::corners::header [file join $cases header good.lib]]
    set result {}
    foreach name {time voltage current capacitance leakage_power pulling_resistance} {
        lappend result [format %g [dict get $header scale $name]]
    }
    set result
} -result {1e-09 1 0.001 1e-12 1e-09 1000}

test corners-header-4 {a reformatted header reads the same} -body {
    set good [kopje::corners::header [file join $cases header good.lib]]
    set other [kopje::corners::header [file join $cases header reformatted.lib]]
    set differ {}
    dict for {name value} $good {
        if {$name eq "text"} continue
        set again [dict get $other $name]
        if {$name in {operating_conditions voltage_map scale}} {
            dict for {key item} $value {
                set match [expr {[string is double -strict $item]
                    ? $item == [dict get $again $key] : $item eq [dict get $again $key]}]
                if {!$match} {lappend differ $name/$key}
            }
        } elseif {[string is double -strict $value]} {
            if {$value != $again} {lappend differ $name}
        } elseif {$value ne $again} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test corners-header-5 {the header text stops at the first cell} -body {
    set header [kopje::corners::header [file join $cases header good.lib]]
    list [string match {*lu_table_template*} [dict get $header text]] \
        [string match {*padx_cell*} [dict get $header text]]
} -result {1 0}

test corners-header-6 {a missing threshold fails} -body {
    kopje::corners::header [file join $cases header missing_threshold.lib]
} -returnCodes error -match glob -result {*missing_threshold.lib: the library header has no slew_upper_threshold_pct_fall}

test corners-header-7 {a garbled attribute fails} -body {
    kopje::corners::header [file join $cases header garbled_attribute.lib]
} -returnCodes error -match glob -result {*garbled_attribute.lib: output_threshold_pct_rise has a garbled value "fifty"*}

test corners-header-8 {an attribute without its semicolon fails} -body {
    kopje::corners::header [file join $cases header no_semicolon.lib]
} -returnCodes error -match glob -result {*no_semicolon.lib line 30: attribute nom_voltage has a garbled value*}

test corners-header-9 {a unit of the wrong kind fails} -body {
    kopje::corners::header [file join $cases header garbled_unit.lib]
} -returnCodes error -match glob -result {*garbled_unit.lib: time_unit has a garbled value "1pF"*}

test corners-header-10 {a threshold of exactly 100 percent is read} -body {
    set path [variant header/good.lib limits top.lib \
        {"input_threshold_pct_rise : 50.000000" "input_threshold_pct_rise : 100.000000"}]
    format %g [dict get [kopje::corners::header $path] input_threshold_pct_rise]
} -result 100

test corners-header-11 {a threshold just past 100 percent fails} -body {
    kopje::corners::header [variant header/good.lib limits over.lib \
        {"input_threshold_pct_rise : 50.000000" "input_threshold_pct_rise : 100.001"}]
} -returnCodes error -match glob -result {*input_threshold_pct_rise is 100.001, outside 0 to 100}

test corners-header-12 {a threshold just below 0 percent fails} -body {
    kopje::corners::header [variant header/good.lib limits under.lib \
        {"output_threshold_pct_fall : 50.000000" "output_threshold_pct_fall : -0.001"}]
} -returnCodes error -match glob -result {*output_threshold_pct_fall is -0.001, outside 0 to 100}

test corners-header-13 {a derate just past 1 fails} -body {
    kopje::corners::header [variant header/good.lib limits derate.lib \
        {"slew_derate_from_library : 1.000000" "slew_derate_from_library : 1.001"}]
} -returnCodes error -match glob -result {*slew_derate_from_library is 1.001, outside (0, 1\]}

test corners-header-14 {a derate of 0 fails} -body {
    kopje::corners::header [variant header/good.lib limits derate_zero.lib \
        {"slew_derate_from_library : 1.000000" "slew_derate_from_library : 0"}]
} -returnCodes error -match glob -result {*slew_derate_from_library is 0, outside (0, 1\]}

test corners-header-15 {equal slew thresholds fail} -body {
    kopje::corners::header [variant header/good.lib limits slew.lib \
        {"slew_upper_threshold_pct_rise : 80.000000" "slew_upper_threshold_pct_rise : 20.000000"}]
} -returnCodes error -match glob -result {*slew_lower_threshold_pct_rise (20.000000) is not below slew_upper_threshold_pct_rise (20.000000)}

test corners-header-16 {a file that ends inside the library fails} -body {
    set cell "\tcell (\"padx_cell\") \{\n\t\t/* the header reader stops at the cell,"
    append cell " so this comment is never closed\n\t\tarea : 1.0;\n"
    kopje::corners::header [variant header/good.lib limits cut.lib [list $cell ""]]
} -returnCodes error -match glob -result {*the file ends inside a group}

test corners-header-17 {every shipped gpiov2 header reads} -body {
    set failed {}
    foreach path [glob -directory [kopje::kit::path io_lib] ${stem}_*.lib] {
        if {[catch {kopje::corners::header $path} message]} {
            lappend failed $message
        }
    }
    set failed
} -result {}

# pin facts

set pins_lib pins/padx_tt_tt_025C_1v80_1v80.lib

proc pin_facts {path} {
    kopje::corners::pin_facts $path padx_cell
}

test corners-pins-1 {the kit's gpiov2 pins and conditions at ss_ss_100C_1v60_1v65} -body {
    set facts [kopje::corners::pin_facts \
        [kopje::kit::path io_lib ${stem}_ss_ss_100C_1v60_1v65.lib] $stem]
    set pins [dict get $facts pins]
    set conditions [dict get $facts conditions]
    list [dict get $facts cell] [dict size $pins] [llength $conditions] \
        [dict get $pins INP_DIS] [dict get $pins DM] [dict get $pins ENABLE_VSWITCH_H] \
        [dict get [lindex $conditions 1] group] [dict get [lindex $conditions 1] line] \
        [dict get [lindex $conditions 1] levels ENABLE_H] \
        [dict get [lindex $conditions 1] levels ENABLE_VSWITCH_H] \
        [dict size [dict get [lindex $conditions 1] levels]]
} -result [list $stem 30 18 {power VCCD ground VSSD} {power VCCD ground VSSD} \
    {power VSWITCH ground VSSA} lkgGroup2 157 0 1 20]

test corners-pins-2 {pins of our own file, with a bus bit taking the bus's supplies} -body {
    set pins [dict get [pin_facts [file join $cases $pins_lib]] pins]
    list [dict keys $pins] [dict get $pins DM\[1\]] [dict get $pins PAD] [dict get $pins NC]
} -result {{DM {DM[1]} {DM[0]} EN HOLD_N SLEEP MODE TEST LOCK A Y PAD NC} {power VDD ground VSS} {power VIO ground VSSIO} {power {} ground {}}}

test corners-pins-3 {the conditions of our own file skip the default leakage and pin timing} -body {
    set result {}
    foreach condition [dict get [pin_facts [file join $cases $pins_lib]] conditions] {
        lappend result [dict get $condition group] [dict get $condition levels]
    }
    set result
} -result {lkgGroup1 {EN 1 HOLD_N 1 SLEEP 1 MODE 1 TEST 1 LOCK 0 A 1} lkgGroup2 {EN 1 HOLD_N 0 SLEEP 1 MODE 1 TEST 1 LOCK 0 A 0} lkgGroup3 {EN 1 HOLD_N 0 SLEEP 1 MODE 0 TEST 1 LOCK 0} lkgGroup4 {EN 0 HOLD_N 0 SLEEP 1 MODE 0 TEST 1 LOCK 0}}

test corners-pins-4 {parentheses, *, spaces and a trailing ' read the same} -body {
    set path [variant $pins_lib pins spelled.lib \
        {{"EN & !HOLD_N & SLEEP & !MODE & TEST & !LOCK"} {"( EN & HOLD_N' ) * SLEEP !MODE TEST & LOCK'"}}]
    dict get [lindex [dict get [pin_facts $path] conditions] 2] levels
} -result {EN 1 HOLD_N 0 SLEEP 1 MODE 0 TEST 1 LOCK 0}

test corners-pins-5 {a condition with an or fails} -body {
    pin_facts [variant $pins_lib pins or.lib {{EN & HOLD_N & SLEEP} {EN | HOLD_N & SLEEP}}]
} -returnCodes error -match glob -result {*or.lib line 25: when "EN | HOLD_N & SLEEP & MODE & TEST & !LOCK & A" is not a conjunction of pin levels}

test corners-pins-6 {a negated group fails} -body {
    pin_facts [variant $pins_lib pins group.lib {{!EN & !HOLD_N} {!(EN & HOLD_N)}}]
} -returnCodes error -match glob -result {*group.lib line 37: when "!(EN & HOLD_N) & SLEEP & !MODE & TEST & !LOCK" is not a conjunction of pin levels}

test corners-pins-7 {a pin at both levels in one condition fails} -body {
    pin_facts [variant $pins_lib pins both.lib {{!LOCK & A"} {!LOCK & LOCK"}}]
} -returnCodes error -match glob -result {*both.lib line 25: when "* & !LOCK & LOCK" gives LOCK both levels}

test corners-pins-8 {a garbled term fails} -body {
    pin_facts [variant $pins_lib pins term.lib {{EN & !HOLD_N & SLEEP & MODE} {EN & !!HOLD_N & SLEEP & MODE}}]
} -returnCodes error -match glob -result {*term.lib line 29: when "*" has a garbled term "!!HOLD_N"}

test corners-pins-9 {a condition given twice in one group fails} -body {
    pin_facts [variant $pins_lib pins twice.lib {{value : "3.0";} {when : "EN";}}]
} -returnCodes error -match glob -result {*twice.lib line 34: leakage_power gives when twice}

test corners-pins-10 {a pin given twice fails} -body {
    pin_facts [variant $pins_lib pins pin_twice.lib {{pin (LOCK)} {pin (MODE)}}]
} -returnCodes error -match glob -result {*pin_twice.lib line 93: cell padx_cell gives pin MODE twice}

test corners-pins-11 {a related pin given twice fails} -body {
    pin_facts [variant $pins_lib pins related.lib {{"output";} {"output"; related_power_pin : "VDD";}}]
} -returnCodes error -match glob -result {*related.lib line 106: pin Y gives related_power_pin twice}

test corners-pins-12 {a file without conditions fails} -body {
    pin_facts [variant $pins_lib pins no_conditions.lib {{when :} {comment :}}]
} -returnCodes error -match glob -result {*no_conditions.lib: cell padx_cell has no leakage_power group with a when condition}

test corners-pins-13 {an unknown cell fails with the cells the file holds} -body {
    kopje::corners::pin_facts [file join $cases $pins_lib] nocell
} -returnCodes error -match glob -result {*padx_tt_tt_025C_1v80_1v80.lib: no cell nocell; the file holds: padx_cell}

test corners-pins-14 {a file cut short fails} -body {
    pin_facts [variant $pins_lib pins cut.lib {"\t\}\n\}\n" "\t\}\n"}]
} -returnCodes error -match glob -result {*cut.lib: the file ends inside a group}

test corners-pins-15 {text after the library group fails} -body {
    pin_facts [variant $pins_lib pins after.lib {"\t\}\n\}\n" "\t\}\n\}\n\}\n"}]
} -returnCodes error -match glob -result {*after.lib line 124: text after the library group}

test corners-pins-16 {a file that is not Liberty fails} -body {
    pin_facts [file join $cases table garbled.tcl]
} -returnCodes error -match glob -result {*garbled.tcl line *: expected the library group, found *}

test corners-pins-17 {a missing file fails} -body {
    pin_facts [file join $cases pins none.lib]
} -returnCodes error -match glob -result {Liberty file not found: *none.lib}

test corners-pins-18 {a pin attribute without its semicolon fails} -body {
    pin_facts [file join $cases pins garbled.lib]
} -returnCodes error -match glob -result {*garbled.lib line 9: attribute direction has a garbled value*}

test corners-pins-19 {an empty condition fails} -body {
    pin_facts [variant $pins_lib pins empty.lib {{"!EN & !HOLD_N & SLEEP & !MODE & TEST & !LOCK"} {""}}]
} -returnCodes error -match glob -result {*empty.lib line 37: when "" names no pin}

test corners-pins-20 {a cell given twice fails} -body {
    pin_facts [variant $pins_lib pins cells.lib \
        [list "cell (\"padx_cell\") \{" "cell (padx_cell) \{ \} cell (\"padx_cell\") \{"]]
} -returnCodes error -match glob -result {*cells.lib line 18: cell padx_cell is given twice}

# shipped corners

test corners-shipped-1 {ss_ss_100C_1v60_1v65 is simulated at ss, 100 C, 1.60 V and 1.65 V} -body {
    set corner [kopje::corners::find [kopje::corners::shipped $stem] ss_ss_100C_1v60_1v65]
    concat [values $corner] [dict get $corner simulated] [dict get $corner file]
} -result [list ss 100 1.60 1.65 1 ${stem}_ss_ss_100C_1v60_1v65.lib]

test corners-shipped-2 {every mixed corner is listed as not simulated, with its reason} -body {
    set mixed {}
    set wrong {}
    foreach corner [kopje::corners::shipped $stem] {
        set halves [lrange [split [dict get $corner name] _] 0 1]
        set is_mixed [expr {[lindex $halves 0] ne [lindex $halves 1]}]
        if {$is_mixed} {
            lappend mixed [join $halves _]
        }
        if {[dict get $corner simulated] == $is_mixed
                || ($is_mixed && ![string match {*one process corner*} [dict get $corner reason]])} {
            lappend wrong [dict get $corner name]
        }
    }
    list [llength $mixed] [lsort -unique $mixed] $wrong
} -result {10 {ff_ss ss_ff} {}}

test corners-shipped-3 {a suffix stays in the name and is noted} -body {
    set corner [kopje::corners::find [kopje::corners::shipped $stem] ss_ss_n40C_1v60_1v65_nointpwr]
    list [values $corner] [dict get $corner suffix] \
        [string match {*_nointpwr*ss_ss_n40C_1v60_1v65*} [dict get $corner note]]
} -result {{ss -40 1.60 1.65} nointpwr 1}

test corners-shipped-4 {the kit ships 21 gpiov2 corners} -body {
    llength [kopje::corners::shipped $stem]
} -result 21

test corners-shipped-5 {a consistent file of our own} -body {
    set corners [kopje::corners::shipped padx [file join $cases own]]
    list [llength $corners] [dict get [lindex $corners 0] name] [values [lindex $corners 0]]
} -result {1 tt_tt_025C_1v80_1v80 {tt 25 1.80 1.80}}

test corners-shipped-6 {a name that disagrees with operating_conditions fails} -body {
    kopje::corners::shipped padx [file join $cases mismatch]
} -returnCodes error -match glob -result {*mismatch/padx_tt_tt_025C_1v80_1v80.lib: the name gives temperature 25 but the file gives 100.000000}

test corners-shipped-7 {a temperature just past the tolerance fails} -body {
    variant own/padx_tt_tt_025C_1v80_1v80.lib tolerance padx_tt_tt_025C_1v80_1v80.lib \
        {"temperature : 25.000000;\n\t\tvoltage" "temperature : 25.00001;\n\t\tvoltage"}
    kopje::corners::shipped padx [file join $scratch tolerance]
} -returnCodes error -match glob -result {*the name gives temperature 25 but the file gives 25.00001}

test corners-shipped-8 {a temperature within the tolerance is read} -body {
    variant own/padx_tt_tt_025C_1v80_1v80.lib within padx_tt_tt_025C_1v80_1v80.lib \
        {"temperature : 25.000000;\n\t\tvoltage" "temperature : 25.0000005;\n\t\tvoltage"}
    llength [kopje::corners::shipped padx [file join $scratch within]]
} -result 1

test corners-shipped-9 {a VDDIO that disagrees with the name fails} -body {
    variant own/padx_tt_tt_025C_1v80_1v80.lib vddio padx_tt_tt_025C_1v80_1v80.lib \
        {{voltage_map("VDDIO",1.800000)} {voltage_map("VDDIO",1.650000)}}
    kopje::corners::shipped padx [file join $scratch vddio]
} -returnCodes error -match glob -result {*the name gives voltage_map VDDIO 1.8 but the file gives 1.650000}

test corners-shipped-10 {a file name not in the kit's form fails} -body {
    variant own/padx_tt_tt_025C_1v80_1v80.lib badname padx_typical.lib \
        {padx_tt_tt_025C_1v80_1v80 padx_typical}
    kopje::corners::shipped padx [file join $scratch badname]
} -returnCodes error -match glob -result {*padx_typical.lib: the file name does not give a corner*}

test corners-shipped-11 {a stem with no files fails} -body {
    kopje::corners::shipped padz [file join $cases own]
} -returnCodes error -match glob -result {no Liberty files padz_*.lib in *}

# product corners

test corners-product-1 {the families and their corners} -body {
    set result {}
    foreach corner [kopje::corners::product $stem] {
        lappend result [dict get $corner family] [dict get $corner column] [dict get $corner name]
    }
    set result
} -result {1v8 typ tt_tt_025C_1v80_1v80 1v8 min ss_ss_100C_1v60_1v65 1v8 max ff_ff_n40C_1v95_1v95 3v3 typ tt_tt_025C_1v80_3v30 3v3 min ss_ss_100C_1v60_3v00 3v3 max ff_ff_n40C_1v95_3v60}

test corners-product-2 {the 1v8 min equals the shipped ss_ss_100C_1v60_1v65} -body {
    set product [kopje::corners::find [kopje::corners::product $stem] ss_ss_100C_1v60_1v65]
    set shipped [kopje::corners::find [kopje::corners::shipped $stem] ss_ss_100C_1v60_1v65]
    list [values $product] [expr {[values $product] eq [values $shipped]}] \
        [same_supplies [dict get $product supplies] [dict get $shipped supplies]] \
        [dict get $product source] [dict get $product file]
} -result [list {ss 100 1.60 1.65} 1 1 ss_ss_100C_1v60_1v65 ${stem}_ss_ss_100C_1v60_1v65.lib]

test corners-product-3 {the 1v8 max takes its supplies from ff_ss_n40C_1v95_1v95} -body {
    set product [kopje::corners::find [kopje::corners::product $stem] ff_ff_n40C_1v95_1v95]
    set shipped [kopje::corners::find [kopje::corners::shipped $stem] ff_ss_n40C_1v95_1v95]
    list [values $product] [dict get $product supplies_from] [dict get $product file] \
        [same_supplies [dict get $product supplies] [dict get $shipped supplies]]
} -result {{ff -40 1.95 1.95} ff_ss_n40C_1v95_1v95 {} 1}

test corners-product-4 {corners without a file follow the supply rule} -body {
    set corners [kopje::corners::product $stem]
    set result {}
    foreach name {tt_tt_025C_1v80_1v80 ff_ff_n40C_1v95_3v60} {
        set corner [kopje::corners::find $corners $name]
        foreach supply {VDDA VSWITCH VDDIO_Q VCCHIB VSSIO} {
            lappend result [format %.2f [dict get $corner supplies $supply]]
        }
        lappend result [dict get $corner supplies_from]
    }
    set result
} -result {1.80 1.80 1.80 1.80 0.00 rule 3.60 3.60 3.60 1.95 0.00 rule}

test corners-product-5 {a missing supplies file fails} -body {
    kopje::corners::product padx [kit_links nosupplies \
        {ss_ss_100C_1v60_1v65 tt_tt_025C_1v80_3v30 ss_ss_100C_1v60_3v00}]
} -returnCodes error -result {no corner ff_ss_n40C_1v95_1v95; the table holds: ss_ss_100C_1v60_1v65, ss_ss_100C_1v60_3v00, tt_tt_025C_1v80_3v30}

test corners-product-6 {a missing source file fails} -body {
    kopje::corners::product padx [kit_links nosource \
        {ss_ss_100C_1v60_1v65 tt_tt_025C_1v80_3v30 ff_ss_n40C_1v95_1v95}]
} -returnCodes error -match glob -result {no corner ss_ss_100C_1v60_3v00; *}

test corners-product-7 {a shipped file that breaks the supply rule fails} -body {
    set folder [kit_links rule \
        {ss_ss_100C_1v60_1v65 tt_tt_025C_1v80_3v30 ss_ss_100C_1v60_3v00 ff_ss_n40C_1v95_1v95}]
    file copy [file join $cases rule padx_ss_ss_n40C_1v60_1v65.lib] $folder
    kopje::corners::product padx $folder
} -returnCodes error -match glob -result {padx_ss_ss_n40C_1v60_1v65.lib: VDDA is 3.300000 V where the supply rule gives 1.65 V}

test corners-product-8 {the kit's own files make the full table} -body {
    llength [kopje::corners::product padx [kit_links full \
        {ss_ss_100C_1v60_1v65 tt_tt_025C_1v80_3v30 ss_ss_100C_1v60_3v00 ff_ss_n40C_1v95_1v95}]]
} -result 6

# corner table file

test corners-find-1 {an unknown corner fails} -body {
    kopje::corners::find [kopje::corners::shipped padx [file join $cases own]] tt_tt_025C_1v80_3v30
} -returnCodes error -result {no corner tt_tt_025C_1v80_3v30; the table holds: tt_tt_025C_1v80_1v80}

test corners-table-1 {product and shipped corners write and read back} -body {
    set path [file join $scratch corners.tcl]
    kopje::corners::write $path [concat [kopje::corners::product $stem] [kopje::corners::shipped $stem]]
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    set corners [kopje::corners::read $path]
    set min [kopje::corners::find $corners ss_ss_100C_1v60_1v65]
    list [string match {# generated by kopje::corners*} $first] [llength $corners] \
        [dict get $min family] [dict get $min column] [dict get $min file]
} -result [list 1 24 1v8 min ${stem}_ss_ss_100C_1v60_1v65.lib]

test corners-table-2 {one name with two operating points fails} -body {
    set corner [lindex [kopje::corners::shipped padx [file join $cases own]] 0]
    kopje::corners::write [file join $scratch twice.tcl] [list $corner [dict set corner temp 26]]
} -returnCodes error -result {corner tt_tt_025C_1v80_1v80 is given twice with different temp}

test corners-table-3 {a garbled table fails} -body {
    kopje::corners::read [file join $cases table garbled.tcl]
} -returnCodes error -match glob -result {*garbled.tcl: garbled corner table:*}

test corners-table-4 {a table that does not set corners fails} -body {
    kopje::corners::read [file join $cases table no_corners.tcl]
} -returnCodes error -match glob -result {*no_corners.tcl: the file does not set corners}

test corners-table-5 {a corner without supplies fails} -body {
    kopje::corners::read [file join $cases table missing_key.tcl]
} -returnCodes error -match glob -result {*missing_key.tcl: corner tt_tt_025C_1v80_1v80 has no supplies}

test corners-table-6 {a table cannot run programs} -body {
    list [catch {kopje::corners::read [file join $cases table exec.tcl]}] [file exists escaped]
} -result {1 0}

test corners-table-7 {a missing table fails} -body {
    kopje::corners::read [file join $scratch none.tcl]
} -returnCodes error -match glob -result {corner table not found: *none.tcl}

# the header's file of a corner where the kit ships none
proc shipped_entry {file process temp vccd vddio {simulated 1} {suffix ""}} {
    dict create name [file rootname $file] file $file process $process temp $temp vccd $vccd \
        vddio $vddio simulated $simulated suffix $suffix
}

set near_list [list \
    [shipped_entry a_ss_100C_1v60_1v65.lib ss 100 1.60 1.65] \
    [shipped_entry b_ss_n40C_1v60_1v65.lib ss -40 1.60 1.65] \
    [shipped_entry c_ss_n40C_1v35_1v65.lib ss -40 1.35 1.65] \
    [shipped_entry d_tt_025C_1v80_3v30.lib tt 25 1.80 3.30] \
    [shipped_entry e_ff_ss_n40C_1v95_1v95.lib ff_ss -40 1.95 1.95 0] \
    [shipped_entry f_ss_n40C_1v60_1v65_nointpwr.lib ss -40 1.60 1.65 1 nointpwr]]

test corners-header-1 {a corner with its own file takes that file} -body {
    kopje::corners::header_source {name x file own.lib supplies_from {}} $near_list
} -result own.lib

test corners-header-2 {a corner whose supplies come from a file takes that file, simulated or not} -body {
    kopje::corners::header_source {name x file {} supplies_from e_ff_ss_n40C_1v95_1v95} $near_list
} -result e_ff_ss_n40C_1v95_1v95.lib

test corners-header-3 {the nearest VDDIO, then VCCD, then temperature, in both orders of the list} -body {
    set corner {name tt_tt_025C_1v80_1v80 file {} supplies_from rule temp 25 vccd 1.80 vddio 1.80}
    list [kopje::corners::header_source $corner $near_list] \
        [kopje::corners::header_source $corner [lreverse $near_list]]
} -result {b_ss_n40C_1v60_1v65.lib b_ss_n40C_1v60_1v65.lib}

test corners-header-4 {VDDIO decides before VCCD, in both orders} -body {
    set corner {name x file {} supplies_from rule temp 25 vccd 1.80 vddio 3.00}
    list [kopje::corners::header_source $corner $near_list] \
        [kopje::corners::header_source $corner [lreverse $near_list]]
} -result {d_tt_025C_1v80_3v30.lib d_tt_025C_1v80_3v30.lib}

test corners-header-5 {one degree nearer decides, in both orders} -body {
    set list [list [shipped_entry hot.lib ss 31 1.60 1.65] [shipped_entry cold.lib ss 18 1.60 1.65]]
    set corner {name x file {} supplies_from rule temp 25 vccd 1.60 vddio 1.65}
    list [kopje::corners::header_source $corner $list] \
        [kopje::corners::header_source $corner [lreverse $list]]
} -result {hot.lib hot.lib}

test corners-header-6 {an unsimulated or suffixed file is never the nearest} -body {
    set corner {name x file {} supplies_from rule temp -40 vccd 1.95 vddio 1.95}
    kopje::corners::header_source $corner $near_list
} -result b_ss_n40C_1v60_1v65.lib

test corners-header-7 {a tie that remains fails} -body {
    set list [list [shipped_entry hot.lib ss 35 1.60 1.65] [shipped_entry cold.lib ss 15 1.60 1.65]]
    kopje::corners::header_source {name x file {} supplies_from rule temp 25 vccd 1.60 vddio 1.65} $list
} -returnCodes error -result {corner x: hot.lib and cold.lib are equally near, so the header's file is not decided}

test corners-header-8 {no simulated file fails} -body {
    kopje::corners::header_source {name x file {} supplies_from rule temp 25 vccd 1.60 vddio 1.65} \
        [list [shipped_entry e.lib ff_ss -40 1.95 1.95 0]]
} -returnCodes error -result {corner x: no simulated shipped file to take the header from}

test corners-header-9 {a supplies file that is not shipped fails} -body {
    kopje::corners::header_source {name x file {} supplies_from nokit_corner} $near_list
} -returnCodes error -match glob -result {no corner nokit_corner;*}

test corners-conditions-1 {operating conditions named the kit's way} -body {
    lmap corner [list {process tt temp 25 vccd 1.80 vddio 1.80} {process ff temp -40 vccd 1.95 vddio 1.95} \
        {process ss temp 100 vccd 1.6 vddio 1.65} {process ff_ss temp -40 vccd 1.95 vddio 1.65}] {
        kopje::corners::conditions_name $corner
    }
} -result {tt_tt_1p80v_x_1p80v_025C ff_ff_1p95v_x_1p95v_n40C ss_ss_1p60v_x_1p65v_100C ff_ss_1p95v_x_1p65v_n40C}

test corners-conditions-2 {every shipped file's own name is rebuilt from its corner} -body {
    set wrong {}
    foreach corner [kopje::corners::shipped $stem] {
        set header [kopje::corners::header [kopje::kit::path io_lib [dict get $corner file]]]
        if {[dict get $header operating_conditions name] ne [kopje::corners::conditions_name $corner]} {
            lappend wrong [dict get $corner name]
        }
    }
    set wrong
} -result {}

test corners-pending-1 {every shipped corner we do not simulate stands in signoff/pending by name} -body {
    set channel [open [file join [file dirname [file dirname [file normalize [info script]]]] signoff pending] r]
    set keys [lmap line [split [read $channel] \n] {lindex [split [string trim $line]] 0}]
    close $channel
    set missing {}
    set unsimulated 0
    foreach corner [kopje::corners::shipped $stem] {
        if {[dict get $corner simulated]} continue
        incr unsimulated
        if {"kopje:corners:gpiov2/[dict get $corner name]" ni $keys} {
            lappend missing [dict get $corner name]
        }
    }
    list $unsimulated $missing
} -result {10 {}}

file delete -force $scratch
cleanupTests
