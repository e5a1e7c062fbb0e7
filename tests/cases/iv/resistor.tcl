# Hand-check pads whose driver is a plain resistor to each rail and whose
# clamps are absent, swept on a lattice

# One corner: pulldown RESISTANCE to ground, pullup RESISTANCE to VDDIO,
# nothing when off, from LOW to HIGH steps
proc resistor_corner {vddio resistance step low high} {
    set data [dict create vddio $vddio volts {} off {} low {} high {}]
    for {set index $low} {$index <= $high} {incr index} {
        set volts [expr {double([format %.12g [expr {$index * $step}]])}]
        dict lappend data volts $volts
        dict lappend data off 0.0
        dict lappend data low [expr {$volts / $resistance}]
        dict lappend data high [expr {($volts - $vddio) / $resistance}]
    }
    return $data
}
