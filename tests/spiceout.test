package require tcltest 2.5
namespace import tcltest::*
package require kopje::spiceout

set cases [file join [testsDirectory] cases spiceout]
proc case {name} {
    return [file join $::cases $name]
}

# good tables
test spiceout-1.1 {a wrdata table reads with its header and every row} -body {
    set table [kopje::spiceout::read_table [case good.txt]]
    list [dict get $table columns] [llength [dict get $table rows]] \
        [lindex [dict get $table rows] 2]
} -result {{v-sweep i(V1) v(b)} 5 {5.00000000e-01 -1.92932764e-06 4.98070672e-01}}

test spiceout-1.2 {a descending sweep is one table} -body {
    kopje::spiceout::column [kopje::spiceout::read_table [case descending.txt]] v-sweep
} -result {1.00000000e+00 7.50000000e-01 5.00000000e-01 2.50000000e-01 0.00000000e+00}

# more than one table
test spiceout-2.1 {a second header line from appendwrite fails} -body {
    kopje::spiceout::read_table [case two_tables.txt]
} -returnCodes error -match glob -result {*two_tables.txt line 5: more than one table*}

test spiceout-2.2 {a nested sweep whose first column restarts fails} -body {
    kopje::spiceout::read_table [case nested.txt]
} -returnCodes error -match glob -result {*nested.txt line 5: more than one table*}

test spiceout-2.3 {a sweep value equal to the one before fails at the first step} -body {
    kopje::spiceout::read_table [case repeat.txt]
} -returnCodes error -match glob -result {*repeat.txt line 3: more than one table*}

test spiceout-2.4 {a sweep value equal to the one before fails at the last step} -body {
    kopje::spiceout::read_table [case back_to_equal.txt]
} -returnCodes error -match glob -result {*back_to_equal.txt line 6: more than one table*}

# garbled input
test spiceout-3.1 {an ngspice print listing is not a table} -body {
    kopje::spiceout::read_table [case listing.txt]
} -returnCodes error -match glob -result {*listing.txt line 1: no header*}

test spiceout-3.2 {a row with a missing field fails} -body {
    kopje::spiceout::read_table [case wrong_columns.txt]
} -returnCodes error -match glob -result {*wrong_columns.txt line 5: 2 fields where the header has 3}

test spiceout-3.3 {a field that is not a number fails} -body {
    kopje::spiceout::read_table [case not_number.txt]
} -returnCodes error -match glob -result {*not_number.txt line 3: field "-1.23877251e-1O" is not a number}

test spiceout-3.4 {nan fails} -body {
    kopje::spiceout::read_table [case nan.txt]
} -returnCodes error -match glob -result {*nan.txt line 6: field "nan" is not a number}

test spiceout-3.5 {an empty file fails} -body {
    kopje::spiceout::read_table [case empty.txt]
} -returnCodes error -match glob -result {*empty.txt: empty table file}

test spiceout-3.6 {a header without rows fails} -body {
    kopje::spiceout::read_table [case header_only.txt]
} -returnCodes error -match glob -result {*header_only.txt: header but no rows}

test spiceout-3.7 {a missing file fails} -body {
    kopje::spiceout::read_table [case absent.txt]
} -returnCodes error -match glob -result {table file not found: *absent.txt}

test spiceout-3.8 {a blank line inside the rows fails} -setup {
    set path [makeFile " time v(out)\n 0 0\n\n 1e-9 0.5\n" blank.txt]
} -body {
    kopje::spiceout::read_table $path
} -cleanup {
    removeFile blank.txt
} -returnCodes error -match glob -result {*blank.txt line 3: blank line inside the table}

# columns
test spiceout-4.1 {a column is found by its name in any case} -body {
    kopje::spiceout::column [kopje::spiceout::read_table [case good.txt]] I(v1)
} -result {-6.91146804e-31 -1.23877251e-10 -1.92932764e-06 -1.41564681e-04 -3.67083874e-04}

test spiceout-4.2 {an unknown column fails} -body {
    kopje::spiceout::column [kopje::spiceout::read_table [case good.txt]] v(c)
} -returnCodes error -result {no column v(c) in table (columns: v-sweep, i(V1), v(b))}

test spiceout-4.3 {a column name that appears twice fails} -body {
    kopje::spiceout::column {columns {frequency v(b) v(b)} rows {{1 2 3}}} v(b)
} -returnCodes error -result {column v(b) appears 2 times in table}

cleanupTests
