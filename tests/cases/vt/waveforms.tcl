# Hand-check waveforms for kopje::vt: staircases on a lattice, exponential
# edges and a pad ramped into a linear capacitor with a known leakage

namespace eval vtcase {}

# Lattice positions where each of STEPS steps starts to rise, spread from
# 0 so that the last step's top lands on position TOP
proc vtcase::step_starts {steps top} {
    set starts {}
    for {set step 0} {$step < $steps} {incr step} {
        lappend starts [expr {round($step * double($top - 1) / ($steps - 1))}]
    }
    return $starts
}

# A staircase from 0 V to SWING on COUNT lattice points. Each step rises
# over one lattice interval and then stays flat, so every step has two
# kinks that need a row unless one of them is an end of the lattice.
# SPIKES alternates a position and a voltage added there.
proc vtcase::staircase {steps top count swing {spikes {}}} {
    set height [expr {double($swing) / $steps}]
    set tops [lmap start [step_starts $steps $top] {expr {$start + 1}}]
    set values {}
    set reached 0
    for {set position 0} {$position < $count} {incr position} {
        while {$reached < $steps && [lindex $tops $reached] <= $position} {
            incr reached
        }
        lappend values [expr {$reached * $height}]
    }
    foreach {position volts} $spikes {
        lset values $position [expr {[lindex $values $position] + $volts}]
    }
    return $values
}

# An exponential edge from START by SWING (signed) with time constant TAU,
# sampled every TAU/PER from 0 to SPAN: times, then values
proc vtcase::exponential {start swing tau span per} {
    set times {}
    set values {}
    set count [expr {round($span / $tau * $per)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $tau / $per}]
        lappend times $time
        lappend values [expr {$start + $swing * (1 - exp(-$time / $tau))}]
    }
    return [list $times $values]
}

# static current of the pad: a diode-like curve at four voltages
namespace eval vtcase {
    variable static_volts {0.0 0.6 1.2 1.8}
    variable static_amps {1e-6 4e-6 13e-6 40e-6}
}

# The pad ramped linearly from FROM_VOLTS at 5 ns to TO_VOLTS at 105 ns
# into CAPACITANCE and the static current (linear between its points),
# held before and after, sampled every 3 ns to 120 ns: times, volts, amps
proc vtcase::capacitor_ramp {capacitance from_volts to_volts} {
    variable static_volts
    variable static_amps
    set slope [expr {($to_volts - $from_volts) / 100e-9}]
    set times {}
    set volts {}
    set amps {}
    for {set index 0} {$index <= 40} {incr index} {
        set time [expr {$index * 3e-9}]
        if {$time <= 5e-9} {
            set pad $from_volts
            set rate 0.0
        } elseif {$time < 105e-9} {
            set pad [expr {$from_volts + $slope * ($time - 5e-9)}]
            set rate $slope
        } else {
            set pad $to_volts
            set rate 0.0
        }
        lappend times $time
        lappend volts $pad
        lappend amps [expr {$capacitance * $rate + [static $pad]}]
    }
    return [list $times $volts $amps]
}

proc vtcase::static {volts} {
    variable static_volts
    variable static_amps
    foreach v0 [lrange $static_volts 0 end-1] v1 [lrange $static_volts 1 end] \
            i0 [lrange $static_amps 0 end-1] i1 [lrange $static_amps 1 end] {
        if {$volts <= $v1} {
            return [expr {$i0 + ($i1 - $i0) * ($volts - $v0) / ($v1 - $v0)}]
        }
    }
    error "static: $volts V lies past the last point"
}
