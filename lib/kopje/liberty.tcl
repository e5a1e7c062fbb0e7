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

# Reader of the Liberty files that write produces. It parses the whole
# file into statements, then reads one timing group and refuses anything
# inside the groups on its way that the writer does not write.
package require kopje::corners

# A number as the writer prints it. A leading zero before more digits is
# refused, because Tcl would read 010 as octal.
proc kopje::liberty::is_number {word} {
    return [regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# The file as nested statements, read with the Liberty scanner of
# kopje::corners. Each is a dict of kind (attribute, complex or group),
# name, args, the lines of the args, line, and for a group its body.
proc kopje::liberty::parse {path} {
    if {[catch {
        set name [kopje::corners::open_library $path scan]
        set body [kopje::corners::statements scan 0]
        lassign [kopje::corners::token scan] kind value line
    } message]} {
        error "liberty: $message"
    }
    if {$kind ne "end"} {
        error "liberty: $path line $line: text after the library group"
    }
    return [dict create kind group name library args [list $name] lines {} line 1 \
        body [convert $body]]
}

proc kopje::liberty::convert {statements} {
    set result {}
    foreach statement $statements {
        lassign $statement kind name value line extra
        switch -- $kind {
            simple {
                lappend result [dict create kind attribute name $name args [list $value] \
                    lines [list $line] line $line]
            }
            complex {
                lappend result [dict create kind complex name $name args $value lines $extra \
                    line $line]
            }
            group {
                lappend result [dict create kind group name $name args $value lines {} \
                    line $line body [convert $extra]]
            }
        }
    }
    return $result
}

# Statements of NAME and KIND in BODY, with ARGUMENTS when given
proc kopje::liberty::find {body kind name {arguments *}} {
    set found {}
    foreach statement $body {
        if {[dict get $statement kind] eq $kind && [dict get $statement name] eq $name
                && ($arguments eq "*" || [dict get $statement args] eq $arguments)} {
            lappend found $statement
        }
    }
    return $found
}

# Every statement of a group must be one of KNOWN (name and kind), and
# an attribute at most once
proc kopje::liberty::known {path group what known} {
    set seen {}
    foreach statement [dict get $group body] {
        set name [dict get $statement name]
        set kind [dict get $statement kind]
        set line [dict get $statement line]
        if {![dict exists $known $name] || [dict get $known $name] ne $kind} {
            error "liberty: $path line $line: unexpected $kind $name in $what"
        }
        if {$kind ne "group" && $name in $seen} {
            error "liberty: $path line $line: a second $name in $what"
        }
        lappend seen $name
    }
}

proc kopje::liberty::attribute {path group what name} {
    set found [find [dict get $group body] attribute $name]
    if {![llength $found]} {
        error "liberty: $path line [dict get $group line]: $what has no $name"
    }
    if {[llength $found] > 1} {
        error "liberty: $path line [dict get [lindex $found 1] line]: a second $name in $what"
    }
    set statement [lindex $found 0]
    return [list [lindex [dict get $statement args] 0] [dict get $statement line]]
}

# A comma-separated string of numbers
proc kopje::liberty::numbers {path line what text} {
    set values {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![is_number $word]} {
            error "liberty: $path line $line: \"$word\" in $what is not a number"
        }
        lappend values $word
    }
    return $values
}

proc kopje::liberty::read_table {path group name templates} {
    set line [dict get $group line]
    if {[llength [dict get $group args]] != 1} {
        error "liberty: $path line $line: $name must name exactly one template"
    }
    known $path $group $name {index_1 complex index_2 complex values complex}

    # template axes
    set template [lindex [dict get $group args] 0]
    set found [find $templates group lu_table_template [list $template]]
    if {[llength $found] != 1} {
        error "liberty: $path line $line: $name needs one lu_table_template $template,\
            the library has [llength $found]"
    }
    foreach {variable meaning} {variable_1 input_net_transition
            variable_2 total_output_net_capacitance} {
        lassign [attribute $path [lindex $found 0] "template $template" $variable] value
        if {$value ne $meaning} {
            error "liberty: $path line $line: $variable of template $template is $value, not $meaning"
        }
    }

    set table {}
    foreach axis {index_1 index_2} {
        set found [find [dict get $group body] complex $axis]
        if {![llength $found]} {
            error "liberty: $path line $line: $name has no $axis"
        }
        set statement [lindex $found 0]
        if {[llength [dict get $statement args]] != 1} {
            error "liberty: $path line [dict get $statement line]: $axis of $name must be one string"
        }
        dict set table $axis [numbers $path [dict get $statement line] "$axis of $name" \
            [lindex [dict get $statement args] 0]]
    }
    set found [find [dict get $group body] complex values]
    if {![llength $found]} {
        error "liberty: $path line $line: $name has no values"
    }
    set statement [lindex $found 0]
    set rows [dict get $statement args]
    set count_1 [llength [dict get $table index_1]]
    set count_2 [llength [dict get $table index_2]]
    if {[llength $rows] != $count_1} {
        error "liberty: $path line [dict get $statement line]: $name has [llength $rows] rows\
            for $count_1 index_1 points"
    }
    set values {}
    set number 0
    foreach row $rows row_line [dict get $statement lines] {
        incr number
        set row [numbers $path $row_line $name $row]
        if {[llength $row] != $count_2} {
            error "liberty: $path line $row_line: row $number of $name has [llength $row] values\
                for $count_2 index_2 points"
        }
        lappend values $row
    }
    dict set table values $values
    return $table
}

# The tables of the timing group of PIN with related_pin RELATED in CELL,
# as a dict of index_1, index_2, cell_rise, rise_transition, cell_fall,
# fall_transition and the pin's capacitance. Slews are in ns and loads in
# pF, and a file in other units is refused.
proc kopje::liberty::read_tables {path cell pin related} {
    if {![file isfile $path] || ![file readable $path]} {
        error "liberty: no file $path"
    }
    set library [parse $path]

    # units
    lassign [attribute $path $library library time_unit] unit line
    if {$unit ne "1ns"} {
        error "liberty: $path line $line: time_unit is $unit, the reader takes 1ns only"
    }
    set found [find [dict get $library body] complex capacitive_load_unit]
    if {[llength $found] != 1} {
        error "liberty: $path: expected one capacitive_load_unit, found [llength $found]"
    }
    set load_unit [dict get [lindex $found 0] args]
    if {[llength $load_unit] != 2 || ![is_number [lindex $load_unit 0]]
            || [lindex $load_unit 0] != 1 || [string tolower [lindex $load_unit 1]] ne "pf"} {
        error "liberty: $path line [dict get [lindex $found 0] line]: capacitive_load_unit\
            is ([join $load_unit {, }]), the reader takes (1, pf) only"
    }

    # cell and pin, which may sit in a bus
    set found [find [dict get $library body] group cell [list $cell]]
    if {![llength $found]} {
        error "liberty: $path: no cell $cell"
    }
    if {[llength $found] > 1} {
        error "liberty: $path line [dict get [lindex $found 1] line]: a second cell $cell"
    }
    set cell_body [dict get [lindex $found 0] body]
    set found [find $cell_body group pin [list $pin]]
    foreach bus [find $cell_body group bus] {
        lappend found {*}[find [dict get $bus body] group pin [list $pin]]
    }
    if {![llength $found]} {
        error "liberty: $path: no pin $pin in cell $cell"
    }
    if {[llength $found] > 1} {
        error "liberty: $path line [dict get [lindex $found 1] line]: a second pin $pin in cell $cell"
    }
    set pin_group [lindex $found 0]
    known $path $pin_group "pin $pin" {direction attribute related_power_pin attribute
        related_ground_pin attribute capacitance attribute function attribute
        three_state attribute is_pad attribute timing group}
    lassign [attribute $path $pin_group "pin $pin" capacitance] capacitance line
    if {![is_number $capacitance]} {
        error "liberty: $path line $line: capacitance \"$capacitance\" of pin $pin is not a number"
    }

    # timing group
    set timing {}
    foreach group [find [dict get $pin_group body] group timing] {
        set line [dict get $group line]
        if {[llength [dict get $group args]] != 0} {
            error "liberty: $path line $line: timing group of pin $pin with arguments"
        }
        known $path $group "timing group of pin $pin" {related_pin attribute
            timing_type attribute timing_sense attribute when attribute sdf_cond attribute
            cell_rise group rise_transition group cell_fall group fall_transition group}
        lassign [attribute $path $group "timing group of pin $pin" related_pin] name
        if {$name ne $related} {
            continue
        }
        if {[llength $timing]} {
            error "liberty: $path line $line: a second timing group of pin $pin\
                with related_pin $related"
        }
        set timing $group
    }
    if {![llength $timing]} {
        error "liberty: $path: pin $pin has no timing group with related_pin $related"
    }

    # tables
    set result [dict create]
    set what "timing group of pin $pin at line [dict get $timing line]"
    set first {}
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        set found [find [dict get $timing body] group $name]
        if {![llength $found]} {
            error "liberty: $path: the $what has no $name"
        }
        if {[llength $found] > 1} {
            error "liberty: $path line [dict get [lindex $found 1] line]: a second $name in the $what"
        }
        set table [read_table $path [lindex $found 0] $name [dict get $library body]]
        if {$first eq ""} {
            set first $name
            dict set result index_1 [dict get $table index_1]
            dict set result index_2 [dict get $table index_2]
        }
        foreach axis {index_1 index_2} {
            set ours [dict get $table $axis]
            set theirs [dict get $result $axis]
            set same [expr {[llength $ours] == [llength $theirs]}]
            foreach a $ours b $theirs {
                if {$same && $a != $b} {
                    set same 0
                }
            }
            if {!$same} {
                error "liberty: $path line [dict get [lindex $found 0] line]: $axis of $name\
                    differs from that of $first"
            }
        }
        dict set result $name [dict get $table values]
    }
    dict set result capacitance $capacitance
    return $result
}
