# CCS output current vectors: their charge, their output on their own load,
# and the checks every written vector must pass

package provide allcorner::vector 1.0

namespace eval vector {
    # Against the run the vector came from
    variable charge_tolerance 0.01
    variable crossing_tolerance_ps 0.2
    variable slew_tolerance 0.01
    # Step of the current format (mA)
    variable least_current 1e-6
}

# Trapezoidal charge of a piecewise-linear current (ps and mA give fC)
proc vector::integral {times currents} {
    set total 0.0
    set previous_t {}
    foreach t $times i $currents {
        if {$previous_t ne ""} {
            set total [expr {$total + 0.5 * ($i + $previous_i) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_i $i
    }
    return $total
}

# Time at which the charge of a piecewise-linear current first reaches
# target (same sign as the current); empty when it never does
proc vector::charge_crossing {times currents target} {
    set total 0.0
    set previous_t {}
    foreach t $times i $currents {
        if {$previous_t ne ""} {
            set step [expr {0.5 * ($i + $previous_i) * ($t - $previous_t)}]
            set reached [expr {$target >= 0 ? $total + $step >= $target : $total + $step <= $target}]
            if {$reached && $step != 0} {
                # Solve the quadratic charge of the segment for the remainder
                set need [expr {double($target) - $total}]
                set h [expr {double($t) - $previous_t}]
                set slope [expr {($i - double($previous_i)) / $h}]
                if {abs($slope) < 1e-15} {
                    return [expr {$previous_t + $need / $previous_i}]
                }
                set disc [expr {$previous_i * $previous_i + 2.0 * $slope * $need}]
                if {$disc < 0} {
                    set disc 0.0
                }
                set root [expr {sqrt($disc)}]
                set x [expr {(-$previous_i + $root) / $slope}]
                if {$x < 0 || $x > $h} {
                    set x [expr {(-$previous_i - $root) / $slope}]
                }
                return [expr {$previous_t + min(max($x, 0.0), $h)}]
            }
            set total [expr {$total + $step}]
        }
        set previous_t $t
        set previous_i $i
    }
    return {}
}

# Signed charge delivered up to each point, by trapezoids (fC)
proc vector::point_charges {times currents sign} {
    set charges [list 0.0]
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        set total [expr {$total + 0.5 * $sign * ($i0 + $i1) * ($t1 - $t0)}]
        lappend charges $total
    }
    return $charges
}

# First time the output reaches share of its swing, as OpenSTA builds the
# output from a vector: the voltage at each point by trapezoids of the
# current into the load, and linear in time between points. Empty when it
# never does.
proc vector::point_crossing {times charges goal} {
    for {set k 1} {$k < [llength $charges]} {incr k} {
        set before [lindex $charges $k-1]
        set after [lindex $charges $k]
        if {$before < $goal && $after >= $goal} {
            set t0 [lindex $times $k-1]
            return [expr {$t0 + ($goal - $before) / ($after - $before) * ([lindex $times $k] - $t0)}]
        }
    }
    return {}
}

# The checks of one vector against the run it came from. run holds load
# (fF), vdd (V), sign (1 rise, -1 fall), charge (fC, signed), crossing (the
# time on the vector's time axis at which the output passes middle, ps),
# transition (ps), the output threshold and the slew's ends as shares of
# the swing (middle, from, to), and the most points the cell's vectors may
# keep (points). Returns the errors
# {charge_error C crossing_error X slew_error S}; a vector that fails a
# check is an error naming it.
proc vector::check {times currents run} {
    variable charge_tolerance
    variable crossing_tolerance_ps
    variable slew_tolerance
    foreach key {load vdd sign charge crossing transition middle from to} {
        if {![dict exists $run $key] || ![string is double -strict [dict get $run $key]]} {
            error "vector check has no number $key of its run"
        }
        set $key [dict get $run $key]
    }
    if {$sign != 1 && $sign != -1} {
        error "vector check has sign $sign, not 1 or -1"
    }
    if {![dict exists $run points] || ![string is integer -strict [dict get $run points]]
            || [dict get $run points] < 2} {
        error "vector check has no point count of two or more"
    }
    set max_points [dict get $run points]
    if {$load <= 0 || $vdd <= 0 || $transition <= 0
            || !($from > 0 && $from < $middle && $middle < $to && $to < 1)} {
        error "vector check has a load, supply, transition or threshold share out of range"
    }
    set count [llength $times]
    if {$count < 2 || $count != [llength $currents]} {
        error "vector has [llength $times] times and [llength $currents] currents"
    }
    foreach value [concat $times $currents] {
        if {![string is double -strict $value]} {
            error "vector holds '$value', which is not a number"
        }
    }
    if {$count > $max_points} {
        error "vector has $count points, more than $max_points"
    }
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {$later <= $earlier} {
            error "vector times $earlier and $later are not increasing"
        }
    }

    # Every segment drives the edge, so the output never turns back, and it
    # stays short of the rail until the last point, where OpenSTA puts it
    # on the rail anyway; a next-to-last point past the rail gives OpenSTA
    # a negative final resistance
    if {$sign * [lindex $currents 0] <= 0} {
        error "vector starts at [lindex $times 0] ps with current [lindex $currents 0] mA, which does not drive its edge"
    }
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        if {$sign * ($i0 + $i1) <= 0} {
            error "vector charge goes back between $t0 and $t1 ps"
        }
    }
    set swing [expr {$load * $vdd}]
    set charges [point_charges $times $currents $sign]
    if {[lindex $charges end-1] >= $swing} {
        error [format "vector reaches the rail at %s ps, before its last point" [lindex $times end-1]]
    }

    set kept [expr {$sign * [lindex $charges end]}]
    set charge_error [expr {($kept - $charge) / abs($charge)}]
    if {abs($charge_error) > $charge_tolerance} {
        error [format "vector charge %.4f fC is %+.3f %% off the run's %.4f fC" $kept \
            [expr {100 * $charge_error}] $charge]
    }
    set half [point_crossing $times $charges [expr {$middle * $swing}]]
    set low [point_crossing $times $charges [expr {$from * $swing}]]
    set high [point_crossing $times $charges [expr {$to * $swing}]]
    if {$half eq "" || $low eq "" || $high eq ""} {
        error "vector never takes its load through the swing"
    }
    set crossing_error [expr {$half - $crossing}]
    if {abs($crossing_error) > $crossing_tolerance_ps} {
        error [format "vector crosses %g %% at %.3f ps, %+.3f ps off the run's %.3f ps" \
            [expr {100 * $middle}] $half $crossing_error $crossing]
    }
    set slew [expr {$high - $low}]
    set slew_error [expr {$slew / $transition - 1.0}]
    if {abs($slew_error) > $slew_tolerance} {
        error [format "vector's own slew %.3f ps is %+.2f %% off the run's %.3f ps" $slew \
            [expr {100 * $slew_error}] $transition]
    }
    return [dict create charge_error $charge_error crossing_error $crossing_error slew_error $slew_error]
}
