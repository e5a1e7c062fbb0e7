# Synthetic pad for the kopje::iv tests: diode clamps with series
# resistance, a leak and square-law drivers, swept on a lattice
namespace eval ivcase {
    # name, VDDIO, temperature (C), clamp saturation current, then beta
    # and threshold of the pulldown and of the pullup
    variable corners {
        tt 1.80  25 1e-15 0.034 0.60 0.0115 0.65
        ss 1.65 100 2e-13 0.026 0.70 0.0090 0.75
        ff 1.95 -40 4e-18 0.058 0.50 0.0150 0.55
    }
}

# Current of a diode with a series resistance for a voltage across both,
# by Newton on the junction voltage. A forward start at the junction
# voltage that would carry volts/series keeps Newton on the convex side of
# the root, so it falls towards it without overshoot.
proc ivcase::diode {volts temperature {saturation 1e-15} {ideality 1.2} {series 0.8}} {
    set slope_voltage [expr {$ideality * 8.617333e-5 * ($temperature + 273.15)}]
    set junction $volts
    if {$volts > 0} {
        set junction [expr {min($volts,
            $slope_voltage * log($volts / $series / $saturation + 1))}]
    }
    for {set count 0} {$count < 200} {incr count} {
        set exponential [expr {exp($junction / $slope_voltage)}]
        set residual [expr {$saturation * ($exponential - 1) - ($volts - $junction) / $series}]
        set move [expr {$residual / ($saturation * $exponential / $slope_voltage + 1.0 / $series)}]
        set junction [expr {$junction - $move}]
        if {abs($move) < 1e-15} {
            return [expr {$saturation * (exp($junction / $slope_voltage) - 1)}]
        }
    }
    error "diode: Newton did not converge at $volts V"
}

# Square-law channel current for a drain-source voltage, the same both ways
proc ivcase::channel {volts beta overdrive} {
    set size [expr {abs($volts)}]
    if {$size < $overdrive} {
        set current [expr {$beta * ($overdrive * $size - $size * $size / 2.0)}]
    } else {
        set current [expr {$beta * $overdrive * $overdrive / 2.0 * (1 + 0.05 * ($size - $overdrive))}]
    }
    return [expr {$volts < 0 ? -$current : $current}]
}

# Current into the pad in one state (off, low or high) for one corner, given
# as the values of a row of the corner list after its name
proc ivcase::current {state volts corner} {
    lassign $corner vddio temperature saturation beta_n threshold_n beta_p threshold_p
    set current [expr {[diode [expr {$volts - $vddio}] $temperature $saturation]
        - [diode [expr {-$volts}] $temperature $saturation] + 1e-9 * $volts}]
    switch -- $state {
        low {
            set current [expr {$current + [channel $volts $beta_n [expr {$vddio - $threshold_n}]]}]
        }
        high {
            set current [expr {$current
                - [channel [expr {$vddio - $volts}] $beta_p [expr {$vddio - $threshold_p}]]}]
        }
    }
    return $current
}

proc ivcase::corner {name} {
    variable corners
    foreach {corner vddio temperature saturation beta_n threshold_n beta_p threshold_p} $corners {
        if {$corner eq $name} {
            return [list $vddio $temperature $saturation $beta_n $threshold_n $beta_p $threshold_p]
        }
    }
    error "no corner $name"
}

proc ivcase::lattice_volts {index step} {
    return [expr {double([format %.12g [expr {$index * $step}]])}]
}

# The family of the named corners, each swept over
# min(-Vmax, VDDIO - 2 Vmax) .. max(2 Vmax, VDDIO - Vmin + 2 Vmax)
# on a lattice of the given step
proc ivcase::family {step {names {tt ss ff}}} {
    set supplies {}
    foreach name $names {
        lappend supplies [expr {round([lindex [corner $name] 0] / $step)}]
    }
    set top [tcl::mathfunc::max {*}$supplies]
    set bottom [tcl::mathfunc::min {*}$supplies]
    set family [dict create]
    foreach name $names supply $supplies {
        set corner [corner $name]
        set first [expr {min(-$top, $supply - 2 * $top)}]
        set last [expr {max(2 * $top, $supply - $bottom + 2 * $top)}]
        set data [dict create vddio [lindex $corner 0] volts {} off {} low {} high {}]
        for {set index $first} {$index <= $last} {incr index} {
            set volts [lattice_volts $index $step]
            dict lappend data volts $volts
            foreach state {off low high} {
                dict lappend data $state [current $state $volts $corner]
            }
        }
        dict set family $name $data
    }
    return $family
}
