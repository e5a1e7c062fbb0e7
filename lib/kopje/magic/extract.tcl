# Magic script: flat, capacitance-only extraction of $KOPJE_EXTRACT_CELL into $KOPJE_EXTRACT_SPICE

proc kopje_extract {} {
    global env
    foreach name {KOPJE_EXTRACT_CELL KOPJE_EXTRACT_SPICE} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set cell $env(KOPJE_EXTRACT_CELL)
    set spice $env(KOPJE_EXTRACT_SPICE)
    set flat ${cell}_flat

    # extra cell folder ahead of the magicrc's own
    if {[info exists env(KOPJE_EXTRACT_PATH)] && $env(KOPJE_EXTRACT_PATH) ne ""} {
        path search [concat [list $env(KOPJE_EXTRACT_PATH)] [path search]]
    }

    # Magic makes an empty cell for a name it can't find and only prints a
    # note, so an empty bounding box is taken as a missing cell.
    load $cell -dereference
    select top cell
    if {[box values] eq {0 0 1 1}} {
        error "cell $cell not found or empty"
    }

    # flatten
    flatten $flat
    load $flat
    select top cell
    if {[box values] eq {0 0 1 1}} {
        error "flattened cell $flat is empty"
    }

    # A new cell has no folder of its own, and Magic writes its .ext into the
    # first folder of the search path. Pin it to the run folder instead.
    cellname filepath $flat [pwd]

    # capacitance only
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $spice
}

if {[catch kopje_extract message]} {
    puts stderr "kopje-extract: error: $message"
    exit 1
}
quit -noprompt
