# one package per stage, each in its own file
foreach name {pad netlist corners deck spiceout pool arcs liberty kit flow sta extract reduce lookup ibis playback iv kitref vt endpoint switching} {
    package ifneeded kopje::$name 0.1 [list source [file join $dir $name.tcl]]
}
