# Liberty writer for pad views
package require Tcl 8.6
package provide kopje::liberty 0.1

namespace eval kopje::liberty {}

proc kopje::liberty::number {value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "liberty: \"$value\" is not a number"
    }
    return [format %.6g $value]
}

proc kopje::liberty::row {values} {
    set words {}
    foreach value $values {
        lappend words [number $value]
    }
    return "\"[join $words {, }]\""
}

proc kopje::liberty::table {name template index_1 index_2 values indent} {
    if {[llength $values] != [llength $index_1]} {
        error "liberty: $name has [llength $values] rows for [llength $index_1] index_1 points"
    }
    set lines [list "$indent$name (\"$template\") \{"]
    lappend lines "$indent    index_1 ([row $index_1]);"
    lappend lines "$indent    index_2 ([row $index_2]);"
    set rows {}
    foreach values_row $values {
        if {[llength $values_row] != [llength $index_2]} {
            error "liberty: a row of $name has [llength $values_row] values for [llength $index_2] index_2 points"
        }
        lappend rows [row $values_row]
    }
    lappend lines "$indent    values ([join $rows ", \\\n$indent            "]);"
    lappend lines "$indent\}"
    return [join $lines \n]
}

# Write one corner's Liberty file. VIEW holds the library name, the
# shipped header conventions, the corner, the cell with its pins and
# timing groups, and the generator line.
proc kopje::liberty::write {path view} {
    dict with view {}
    set units [dict create time_unit [dict get $header time_unit] \
        voltage_unit [dict get $header voltage_unit] \
        current_unit [dict get $header current_unit] \
        leakage_power_unit [dict get $header leakage_power_unit] \
        pulling_resistance_unit [dict get $header pulling_resistance_unit]]
    lassign [dict get $header capacitive_load_unit] load_count load_unit
    set conditions [dict get $header operating_conditions]

    set out {}
    lappend out "/* $generator */"
    lappend out "library (\"$library\") \{"
    lappend out "    technology (\"cmos\");"
    lappend out "    delay_model : \"table_lookup\";"
    dict for {name value} $units {
        lappend out "    $name : \"$value\";"
    }
    lappend out "    capacitive_load_unit ([number $load_count], \"$load_unit\");"
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
            slew_derate_from_library} {
        lappend out "    $name : [number [dict get $header $name]];"
    }
    lappend out "    nom_process : [number [dict get $conditions process]];"
    lappend out "    nom_temperature : [number [dict get $corner temp]];"
    lappend out "    nom_voltage : [number [dict get $corner vccd]];"
    dict for {supply volts} [dict get $corner supplies] {
        lappend out "    voltage_map (\"$supply\", [number $volts]);"
    }
    lappend out "    operating_conditions (\"[dict get $conditions name]\") \{"
    lappend out "        process : [number [dict get $conditions process]];"
    lappend out "        temperature : [number [dict get $corner temp]];"
    lappend out "        voltage : [number [dict get $corner vccd]];"
    lappend out "        tree_type : \"balanced_tree\";"
    lappend out "    \}"
    lappend out "    default_operating_conditions : \"[dict get $conditions name]\";"

    # templates
    dict for {name template} $templates {
        lappend out "    lu_table_template (\"$name\") \{"
        lappend out "        variable_1 : [dict get $template variable_1];"
        lappend out "        variable_2 : [dict get $template variable_2];"
        lappend out "        index_1 ([row [dict get $template index_1]]);"
        lappend out "        index_2 ([row [dict get $template index_2]]);"
        lappend out "    \}"
    }
    dict for {name width} $buses {
        lappend out "    type (\"$name\") \{"
        lappend out "        base_type : array;"
        lappend out "        data_type : bit;"
        lappend out "        bit_width : $width;"
        lappend out "        bit_from : [expr {$width - 1}];"
        lappend out "        bit_to : 0;"
        lappend out "        downto : true;"
        lappend out "    \}"
    }

    # cell
    lappend out "    cell (\"[dict get $cell name]\") \{"
    lappend out "        area : [number [dict get $cell area]];"
    lappend out "        pad_cell : true;"
    foreach {pg type} [dict get $cell pg_pins] {
        lappend out "        pg_pin (\"$pg\") \{"
        lappend out "            voltage_name : \"$pg\";"
        lappend out "            pg_type : \"$type\";"
        lappend out "        \}"
    }
    foreach pin [dict get $cell pins] {
        lappend out {*}[pin_group $pin $templates "        "]
    }
    lappend out "    \}"
    lappend out "\}"

    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    puts $channel [join $out \n]
    close $channel
    file rename -force $temporary $path
}

proc kopje::liberty::pin_group {pin templates indent} {
    set out {}
    set name [dict get $pin name]
    if {[dict exists $pin bus]} {
        lappend out "${indent}bus (\"$name\") \{"
        lappend out "$indent    bus_type : \"[dict get $pin bus]\";"
        lappend out "$indent    direction : \"[dict get $pin direction]\";"
        lappend out "$indent    related_power_pin : \"[lindex [dict get $pin rails] 0]\";"
        lappend out "$indent    related_ground_pin : \"[lindex [dict get $pin rails] 1]\";"
        foreach {bit capacitance} [dict get $pin bits] {
            lappend out "$indent    pin (\"$name\[$bit\]\") \{"
            lappend out "$indent        capacitance : [number $capacitance];"
            lappend out "$indent    \}"
        }
        lappend out "$indent\}"
        return $out
    }
    lappend out "${indent}pin (\"$name\") \{"
    lappend out "$indent    direction : \"[dict get $pin direction]\";"
    lappend out "$indent    related_power_pin : \"[lindex [dict get $pin rails] 0]\";"
    lappend out "$indent    related_ground_pin : \"[lindex [dict get $pin rails] 1]\";"
    if {[dict exists $pin capacitance]} {
        lappend out "$indent    capacitance : [number [dict get $pin capacitance]];"
    }
    foreach attribute {function three_state} {
        if {[dict exists $pin $attribute]} {
            lappend out "$indent    $attribute : \"[dict get $pin $attribute]\";"
        }
    }
    if {[dict exists $pin is_pad]} {
        lappend out "$indent    is_pad : true;"
    }
    if {[dict exists $pin timing]} {
        foreach timing [dict get $pin timing] {
            lappend out "$indent    timing () \{"
            lappend out "$indent        related_pin : \"[dict get $timing related_pin]\";"
            lappend out "$indent        timing_type : \"[dict get $timing timing_type]\";"
            lappend out "$indent        timing_sense : \"[dict get $timing timing_sense]\";"
            if {[dict exists $timing when]} {
                lappend out "$indent        when : \"[dict get $timing when]\";"
                lappend out "$indent        sdf_cond : \"[dict get $timing sdf_cond]\";"
            }
            set template [dict get $timing template]
            foreach table {cell_rise rise_transition cell_fall fall_transition} {
                lappend out [table $table $template [dict get $timing index_1] \
                    [dict get $timing index_2] [dict get $timing $table] "$indent        "]
            }
            lappend out "$indent    \}"
        }
    }
    lappend out "$indent\}"
    return $out
}

# A when condition the kit's way, for example
# !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW, and its sdf_cond.
proc kopje::liberty::when {levels} {
    set terms {}
    set sdf {}
    foreach {port level} $levels {
        if {$level ni {0 1}} {
            error "liberty: level of $port must be 0 or 1, not $level"
        }
        lappend terms [expr {$level ? $port : "!$port"}]
        lappend sdf "$port==1'b$level"
    }
    return [list [join $terms " & "] [join $sdf " & "]]
}
