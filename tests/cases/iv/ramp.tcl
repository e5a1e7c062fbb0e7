# A quasi-static stage: the pad held at -1 V, ramped linearly to 2 V over
# 100 us and back over 100 us, then held again, into a conductance in
# parallel with a capacitance. The sample spacing alternates between
# 100 ns and 130 ns (3 mV and 3.9 mV of ramp), so samples fall between
# lattice points. The result is the times, voltages and currents, then the
# start, top and end times of the ramp.
proc ramp_stage {conductance capacitance} {
    set start 1e-5
    set length 1e-4
    set slope [expr {3.0 / $length}]
    set times {}
    set volts {}
    set amps {}
    set add {{time value rate} {
        upvar 1 times times volts volts amps amps conductance conductance capacitance capacitance
        lappend times $time
        lappend volts $value
        lappend amps [expr {$conductance * $value + $capacitance * $rate}]
    }}

    # hold, then up
    for {set time 0.0} {$time < $start} {set time [expr {$time + 1e-6}]} {
        apply $add $time -1.0 0.0
    }
    set time $start
    set count 0
    while {$time < $start + $length} {
        apply $add $time [expr {-1.0 + $slope * ($time - $start)}] $slope
        set time [expr {$time + (([incr count] % 2) ? 1.0e-7 : 1.3e-7)}]
    }

    # Down, then hold. No sample falls on the top, where the capacitive
    # current would have no single value.
    set top [expr {$start + $length}]
    set time [expr {$top + 1.0e-7}]
    while {$time < $top + $length} {
        apply $add $time [expr {2.0 - $slope * ($time - $top)}] [expr {-$slope}]
        set time [expr {$time + (([incr count] % 2) ? 1.0e-7 : 1.3e-7)}]
    }
    set end [expr {$top + $length}]
    apply $add $end -1.0 [expr {-$slope}]
    for {set time [expr {$end + 1e-6}]} {$time < $end + 1e-5} {set time [expr {$time + 1e-6}]} {
        apply $add $time -1.0 0.0
    }
    return [list $times $volts $amps $start $top $end]
}
