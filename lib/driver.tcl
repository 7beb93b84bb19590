# Clock-to-output driver arcs: NLDM delay and slew and CCS current vectors

package require allcorner::deck
package require allcorner::numeric
package require allcorner::vector
package require allcorner::corner
package provide allcorner::driver 1.0

namespace eval driver {
    # Simulated charge against load times swing
    variable cv_tolerance 0.02
    # Output at the ends of an edge window, as a share of the supply
    variable settle_fraction 0.005
    # The dense charge against ngspice's crossings of the thresholds (ps)
    variable start_tolerance_ps 0.05
    # Largest time step of a first run (ps)
    variable tmax 0.5
    # Printed step of a vector's times (ps)
    variable time_step 0.01
    # Window factors measured in this process, by build, cell, corner and probe
    variable factors [dict create]
}

# Stimulus of one driver point of a flop (all in ps). Clock edges 1, 3
# and 5 capture (see deck::clock_levels). A fast cycle stores 0; then D
# rises and a measured capturing edge stores 1; a fast clock edge and D
# falling lead to a second measured capturing edge that stores 0 again.
# Each window runs from the start of the measured clock ramp until the
# output has settled, and is named by the edge the output makes in it.
proc driver::flop_stimulus {conventions roles fast_slew slew load factor} {
    set clock_edge [dict get $roles edge]
    set fast [deck::ramp $conventions $fast_slew $clock_edge]
    set ramp [deck::ramp $conventions $slew $clock_edge]
    set settle [deck::grid [expr {$factor * (60.0 + 30.0 * $load)}]]
    set margin 200.0

    # The stored 0 must have settled on the load before the first window
    dict set times c1 [list 40.0 $fast]
    dict set times c2 [list 100.0 $fast]
    set first_start [expr {max(340.0, 40.0 + $fast + $settle + 50.0)}]
    dict set times d1 [list [expr {$first_start - $margin}] $fast]
    dict set times c3 [list $first_start $ramp]
    set first_end [expr {$first_start + $ramp + $settle}]
    dict set times c4 [list $first_end $fast]
    dict set times d2 [list [expr {$first_end + 40.0}] $fast]
    set second_start [expr {$first_end + 40.0 + $margin}]
    dict set times c5 [list $second_start $ramp]
    set second_end [expr {$second_start + $ramp + $settle}]
    set tstop [expr {$second_end + 1.0}]

    # Storing 1 makes the output rise unless it shows the data inverted
    lassign [expr {[dict get $roles inverted] ? {fall rise} : {rise fall}}] first second
    return [dict create times $times tstop $tstop \
        windows [dict create $first [list $first_start $first_end] $second [list $second_start $second_end]]]
}

# Threshold voltages of an output edge, and the clock's on its capturing edge
proc driver::thresholds {conventions vdd edge clock_edge} {
    return [dict create \
        vin [expr {$vdd * [dict get $conventions input_threshold_pct_$clock_edge] / 100.0}] \
        vout [expr {$vdd * [dict get $conventions output_threshold_pct_$edge] / 100.0}] \
        vlo [expr {$vdd * [dict get $conventions slew_lower_threshold_pct_$edge] / 100.0}] \
        vhi [expr {$vdd * [dict get $conventions slew_upper_threshold_pct_$edge] / 100.0}]]
}

proc driver::point {context arc slew load factor tmax} {
    set conventions [dict get $context conventions]
    set vdd [dict get $context corner vdd]
    set fast [lindex [dict get $arc slews] 0]
    set roles [dict get $context roles]
    set clock_edge [dict get $roles edge]
    set stimulus [flop_stimulus $conventions $roles $fast $slew $load $factor]
    set control [deck::stimulus_control $context [dict get $stimulus times] \
        [dict get $stimulus tstop] $load $tmax]
    set levels [dict create]
    dict for {edge window} [dict get $stimulus windows] {
        dict set levels $edge [thresholds $conventions $vdd $edge $clock_edge]
        append control [spice::render [deck::section $context driver] [dict create \
            edge $edge clock_edge $clock_edge start [deck::ps [lindex $window 0]] end [deck::ps [lindex $window 1]] \
            vin [dict get $levels $edge vin] vmid [dict get $levels $edge vout] \
            vlo [dict get $levels $edge vlo] vhi [dict get $levels $edge vhi]]]
    }
    append control [deck::section $context driver_wave]
    return [dict create id [format s%gc%g $slew $load] slew $slew load $load factor $factor tmax $tmax \
        points [dict get $arc points] \
        control $control sim_ns [expr {[dict get $stimulus tstop] / 1000.0}] \
        windows [dict get $stimulus windows] levels $levels vdd $vdd]
}

# Post-processing of a finished driver run: NLDM values and the reduced vector
# of each output edge, in library units (ps, fF, mA)
proc driver::post {point values wave} {
    variable settle_fraction
    variable cv_tolerance
    variable start_tolerance_ps
    set vdd [dict get $point vdd]
    set load [dict get $point load]
    lassign [spice::read_wave $wave 2] times currents voltages
    set result [dict create]
    dict for {edge window} [dict get $point windows] {
        foreach name {in out s10 s90 q v0 v1} {
            if {![dict exists $values ${name}_$edge]} {
                error "run printed no ${name}_$edge"
            }
            set $name [dict get $values ${name}_$edge]
        }
        lassign $window start end
        if {$edge eq "rise"} {
            set before 0.0
            set after $vdd
            set sign 1.0
        } else {
            set before $vdd
            set after 0.0
            set sign -1.0
        }
        if {abs($v0 - $before) > $settle_fraction * $vdd} {
            error "unsettled: output $edge starts at $v0 V, not at the rail $before V"
        }
        if {abs($v1 - $after) > $settle_fraction * $vdd} {
            error "unsettled: output $edge ends at $v1 V, not at the rail $after V"
        }
        set delay [expr {($out - $in) * 1e12}]
        set transition [expr {$sign * ($s90 - $s10) * 1e12}]
        if {$delay <= 0 || $transition <= 0} {
            error "output $edge has delay $delay ps and transition $transition ps"
        }
        set charge [expr {$q * 1e15}]
        set cv [expr {$load * $vdd}]
        if {$sign * $charge <= 0} {
            error "output $edge charge $charge fC has the wrong sign"
        }
        set charge_error [expr {abs($charge) / $cv - 1.0}]
        if {abs($charge_error) > $cv_tolerance} {
            error "output $edge charge [format %.4g $charge] fC is [format %.2f [expr {100 * $charge_error}]] % off C*VDD"
        }

        set start_ps [expr {$start * 1.0}]
        set end_ps [expr {$end * 1.0}]
        set window_times {}
        set window_currents {}
        foreach t $times i $currents {
            set t_ps [expr {$t * 1e12}]
            if {$t_ps >= $start_ps - 1e-6 && $t_ps <= $end_ps + 1e-6} {
                lappend window_times [expr {$t_ps - $start_ps}]
                lappend window_currents [expr {$i * 1e3}]
            }
        }
        set dense [vector::integral $window_times $window_currents]
        if {abs($dense - $charge) > 0.005 * abs($charge)} {
            error "waveform charge $dense fC disagrees with the measured $charge fC"
        }
        set crossing [expr {$out * 1e12 - $start_ps}]

        set anchors [anchors [dict get $point levels $edge] $edge $vdd \
            [dict create vlo $s10 vout $out vhi $s90] $start_ps]
        check_anchors $window_times $window_currents $anchors $sign $cv $transition $edge
        # The vector starts where the output leaves its rail, not at the
        # clock's ramp, because OpenSTA takes a vector's first point as the
        # start of the output's edge. From a lead that first pushed the output
        # the wrong way, prima started its driver at the clock's ramp or left
        # it at the rail. Times keep the window's origin, so reference_time
        # is unchanged.
        lassign [onset $window_times $window_currents $sign $crossing] onset_time onset_current
        set kept_times [list $onset_time]
        set kept_currents [list $onset_current]
        foreach t $window_times i $window_currents {
            if {$t > $onset_time} {
                lappend kept_times $t
                lappend kept_currents $i
            }
        }
        set run [dict create load $load vdd $vdd sign $sign charge $charge crossing $crossing \
            transition $transition from [lindex $anchors 0 1] middle [lindex $anchors 1 1] \
            to [lindex $anchors end 1] anchors $anchors points [dict get $point points]]
        set vector [reduce $kept_times $kept_currents $run]
        dict set result $edge [dict create delay $delay transition $transition \
            charge $charge charge_error $charge_error \
            reference_time [expr {$in * 1e12 - $start_ps}] crossing $crossing \
            vector [list [dict get $vector times] [dict get $vector currents]] \
            slew_error [dict get $vector errors slew_error]]
    }
    return $result
}

# The slew thresholds and the output threshold as ngspice crossed them
# (times in s by level name), each as {TIME SHARE}: ps from the window's
# start and the share of the swing the output has made there, in time
# order. A falling output makes 10 % of its swing at the upper threshold.
proc driver::anchors {levels edge vdd times start} {
    set before [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set anchors {}
    foreach level {vlo vout vhi} {
        lappend anchors [list [expr {[dict get $times $level] * 1e12 - $start}] \
            [expr {$sign * ([dict get $levels $level] - $before) / $vdd}]]
    }
    return [lsort -real -index 0 $anchors]
}

# The output must start on the rail: a tail of the previous edge shifts
# the charge that reaches each threshold against ngspice's crossing of it.
# The dense charge must reach each anchor's share of the swing within
# start_tolerance_ps, or a thousandth of the transition where that is more,
# of the anchor's time, so the vector is never bent to a crossing its own
# waveform does not make.
proc driver::check_anchors {times currents anchors sign cv transition edge} {
    variable start_tolerance_ps
    set tolerance [expr {max($start_tolerance_ps, 0.001 * $transition)}]
    foreach anchor $anchors {
        lassign $anchor time share
        set reached [vector::charge_crossing $times $currents [expr {$sign * $share * $cv}]]
        if {$reached eq "" || abs($reached - $time) > $tolerance} {
            error [format "unsettled: output %s reaches %g %% of its charge at %s ps, against the crossing at %.3f ps" \
                $edge [expr {100 * $share}] [expr {$reached eq "" ? "no time" : [format %.3f $reached]}] $time]
        }
    }
    return
}

# Last time before the 50 % crossing at which the charge delivered since
# the first sample comes back up to zero from below, with the current there
# (ps, mA). The clock's feedthrough first drives the output the wrong way,
# and the charge comes back through zero as the output leaves its rail. The
# charge before that time sums to zero, so a vector cut there keeps the
# whole charge and the 50 % time. A window whose charge never goes below
# zero fails rather than start its vector at the clock's ramp again.
proc driver::onset {times currents sign crossing} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $currents]} {
        error "onset needs matching times and currents"
    }
    set onset {}
    set total 0.0
    for {set k 1} {$k < $count} {incr k} {
        set t0 [lindex $times $k-1]
        set h [expr {[lindex $times $k] - $t0}]
        if {$t0 >= $crossing} {
            break
        }
        set i0 [expr {$sign * [lindex $currents $k-1]}]
        set i1 [expr {$sign * [lindex $currents $k]}]
        set step [expr {0.5 * ($i0 + $i1) * $h}]
        if {$total < 0.0 && $total + $step >= 0.0} {
            # Zero of total + i0 x + (i1 - i0) x^2 / 2h in [0, h]
            set slope [expr {($i1 - $i0) / $h}]
            if {abs($slope) * $h < 1e-12 * (abs($i0) + 1e-30)} {
                set x [expr {-$total / $i0}]
            } else {
                set disc [expr {max($i0 * $i0 - 2.0 * $slope * $total, 0.0)}]
                set x [expr {(-$i0 + sqrt($disc)) / $slope}]
                if {$x < 0 || $x > $h} {
                    set x [expr {(-$i0 - sqrt($disc)) / $slope}]
                }
            }
            set x [expr {min(max($x, 0.0), $h)}]
            set onset [list [expr {$t0 + $x}] [expr {$sign * ($i0 + $slope * $x)}]]
        }
        set total [expr {$total + $step}]
    }
    if {$onset eq ""} {
        error "the output's charge never goes below zero and back before its 50 % crossing at $crossing ps"
    }
    return $onset
}

# Reduce a dense current waveform to at most the run's points
# that keep the run's slew thresholds and 50 % crossing exactly. The knots
# are the first and last samples, the crossing of each anchor in run (a
# {time share} list: the output reaches share of its swing at time), the
# peak, and then the samples where linear interpolation between the knots
# chosen deviates most, weighted by the width of the segment. The values at
# the knots are a least-squares fit that holds the first and last simulated
# currents, puts share times C * VDD of charge at each anchor and the run's
# charge at the end, and keeps every other point driving the edge. run also
# holds what vector::check reads. Returns {times T currents I errors E},
# the numbers as the library writes them.
proc driver::reduce {times currents run} {
    variable time_step
    foreach key {load vdd sign charge anchors points} {
        if {![dict exists $run $key]} {
            error "vector reduction has no $key"
        }
        set $key [dict get $run $key]
    }
    set count [llength $times]
    if {$count < 3 || $count != [llength $currents]} {
        error "vector reduction needs matching times and currents"
    }

    # Anchors on the written time grid, as samples of their own
    set grid_anchors {}
    foreach anchor $anchors {
        lassign $anchor time share
        set time [expr {round($time / $time_step) * $time_step}]
        if {$time <= [lindex $times 0] || $time >= [lindex $times end]} {
            error "vector anchor at $time ps lies outside the waveform"
        }
        lappend grid_anchors [list $time $share]
        set k [lsearch -sorted -real -bisect $times $time]
        if {[lindex $times $k] == $time} {
            continue
        }
        set t0 [lindex $times $k]
        set t1 [lindex $times $k+1]
        set i0 [lindex $currents $k]
        set part [expr {($time - $t0) / ($t1 - $t0)}]
        set times [linsert $times $k+1 $time]
        set currents [linsert $currents $k+1 [expr {$i0 + ([lindex $currents $k+1] - $i0) * $part}]]
    }
    set count [llength $times]

    # Knots: the ends and anchors, the peak unless it sits on one of them,
    # then the worst fitted samples
    set fixed [list 0 [expr {$count - 1}]]
    foreach anchor $grid_anchors {
        lappend fixed [lsearch -exact -real $times [lindex $anchor 0]]
    }
    set peak 0
    for {set k 0} {$k < $count} {incr k} {
        if {$sign * [lindex $currents $k] > $sign * [lindex $currents $peak]} {
            set peak $k
        }
    }
    set near 0
    foreach k $fixed {
        if {abs([lindex $times $k] - [lindex $times $peak]) < $time_step} {
            set near 1
        }
    }
    set chosen [lsort -integer -unique [expr {$near ? $fixed : [concat $fixed $peak]}]]
    while {[llength $chosen] < [dict get $run points]} {
        set best -1
        set best_score 0.0
        foreach left [lrange $chosen 0 end-1] right [lrange $chosen 1 end] {
            set t0 [lindex $times $left]
            set t1 [lindex $times $right]
            set i0 [lindex $currents $left]
            set i1 [lindex $currents $right]
            for {set k [expr {$left + 1}]} {$k < $right} {incr k} {
                set t [lindex $times $k]
                # Written times have 0.01 ps steps, so closer knots would merge
                if {$t - $t0 < $time_step || $t1 - $t < $time_step} {
                    continue
                }
                set line [expr {$i0 + ($i1 - $i0) * ($t - $t0) / ($t1 - $t0)}]
                set score [expr {abs([lindex $currents $k] - $line) * ($t1 - $t0)}]
                if {$score > $best_score} {
                    set best_score $score
                    set best $k
                }
            }
        }
        if {$best < 0} {
            break
        }
        set chosen [lsort -integer [concat $chosen $best]]
    }

    # Charge targets at knots: each anchor's share of C * VDD, and the run's
    # charge at the end. Printing each current to the current format's step
    # can move the charge by half a step over the window, so the whole
    # charge is held that far short of C * VDD: an output that settles on
    # the rail could otherwise print its next-to-last point past it.
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set ceiling [expr {$load * $vdd - $span * $vector::least_current}]
    if {$sign * $charge > $ceiling} {
        set charge [expr {$sign * $ceiling}]
    }
    set targets [dict create]
    foreach anchor $grid_anchors {
        lassign $anchor time share
        dict set targets [lsearch -exact -integer $chosen [lsearch -exact -real $times $time]] \
            [expr {$sign * $share * $load * $vdd}]
    }
    dict set targets [expr {[llength $chosen] - 1}] $charge
    set values [fit $times $currents $chosen $targets $sign]

    set reduced_times [lmap k $chosen {format %.2f [lindex $times $k]}]
    set reduced_currents [lmap value $values {format %.6f $value}]
    set errors [vector::check $reduced_times $reduced_currents $run]
    return [dict create times $reduced_times currents $reduced_currents errors $errors]
}

proc driver::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# Least-squares piecewise-linear fit of the dense current with knots at the
# chosen dense indices. The first and last knots hold the dense current, and
# the charge up to each knot of targets (knot position -> charge, fC) is
# held by Lagrange multipliers. A knot whose value comes out short of
# vector::least_current along the edge (or, next to last, short of making
# the last segment drive the edge) is held at that bound and the fit is
# solved again. The mass matrix of the hat functions is tridiagonal; the
# right-hand side integrates the dense (piecewise-linear) current against
# each hat by Simpson's rule, which is exact for the product of two linear
# pieces.
proc driver::fit {times currents chosen targets sign} {
    set n [llength $chosen]
    set knots [lmap k $chosen {lindex $times $k}]
    set diagonal [lrepeat $n 0.0]
    set upper [lrepeat $n 0.0]
    set rhs [lrepeat $n 0.0]
    for {set j 0} {$j < $n - 1} {incr j} {
        set left [lindex $chosen $j]
        set right [lindex $chosen $j+1]
        set t0 [expr {double([lindex $knots $j])}]
        set h [expr {[lindex $knots $j+1] - $t0}]
        foreach index [list $j [expr {$j + 1}]] {
            lset diagonal $index [expr {[lindex $diagonal $index] + $h / 3.0}]
        }
        lset upper $j [expr {$h / 6.0}]
        set down 0.0
        set up 0.0
        for {set k $left} {$k < $right} {incr k} {
            set a [lindex $times $k]
            set b [lindex $times $k+1]
            set ia [lindex $currents $k]
            set ib [lindex $currents $k+1]
            set im [expr {0.5 * ($ia + $ib)}]
            set w [expr {($b - $a) / 6.0}]
            set pa [expr {($a - $t0) / $h}]
            set pm [expr {(0.5 * ($a + $b) - $t0) / $h}]
            set pb [expr {($b - $t0) / $h}]
            set up [expr {$up + $w * ($ia * $pa + 4.0 * $im * $pm + $ib * $pb)}]
            set down [expr {$down + $w * ($ia * (1.0 - $pa) + 4.0 * $im * (1.0 - $pm) + $ib * (1.0 - $pb))}]
        }
        lset rhs $j [expr {[lindex $rhs $j] + $down}]
        lset rhs $j+1 [expr {[lindex $rhs $j+1] + $up}]
    }

    # Charge up to knot p is the sum of w_pj y_j
    set rows [dict create]
    dict for {position target} $targets {
        set weights [lrepeat $n 0.0]
        for {set j 0} {$j < $position} {incr j} {
            set h [expr {[lindex $knots $j+1] - [lindex $knots $j]}]
            lset weights $j [expr {[lindex $weights $j] + $h / 2.0}]
            lset weights $j+1 [expr {[lindex $weights $j+1] + $h / 2.0}]
        }
        dict set rows $position $weights
    }

    set held [dict create 0 [lindex $currents [lindex $chosen 0]] [expr {$n - 1}] [lindex $currents [lindex $chosen end]]]
    set last [format %.6f [dict get $held [expr {$n - 1}]]]
    for {set round 0} {$round < $n} {incr round} {
        set values [fit_held $diagonal $upper $rhs $rows $targets $held]
        set low {}
        for {set j 1} {$j < $n - 1} {incr j} {
            set bound $vector::least_current
            if {$j == $n - 2} {
                set bound [expr {max($bound, $vector::least_current - $sign * $last)}]
            }
            if {![dict exists $held $j] && $sign * [lindex $values $j] < $bound} {
                dict set low $j [expr {$sign * $bound}]
            }
        }
        if {![dict size $low]} {
            return $values
        }
        set held [dict merge $held $low]
    }
    error "vector fit holds every knot at its bound and still misses it"
}

# The fit with the values of the held knots (position -> value) fixed
proc driver::fit_held {diagonal upper rhs rows targets held} {
    set n [llength $diagonal]
    set free {}
    for {set j 0} {$j < $n} {incr j} {
        if {![dict exists $held $j]} {
            lappend free $j
        }
    }
    if {![llength $free]} {
        error "vector fit has no free knot"
    }

    # The system of the free knots, with the held ones moved to the right
    set free_diagonal {}
    set free_upper {}
    set free_rhs {}
    foreach j $free next [concat [lrange $free 1 end] {{}}] {
        lappend free_diagonal [lindex $diagonal $j]
        lappend free_upper [expr {$next ne "" && $next == $j + 1 ? [lindex $upper $j] : 0.0}]
        set value [lindex $rhs $j]
        foreach neighbour [list [expr {$j - 1}] [expr {$j + 1}]] coupling \
                [list [lindex $upper [expr {$j - 1}]] [lindex $upper $j]] {
            if {[dict exists $held $neighbour]} {
                set value [expr {$value - $coupling * [dict get $held $neighbour]}]
            }
        }
        lappend free_rhs $value
    }
    set matrix {}
    set goals {}
    dict for {position weights} $rows {
        set goal [dict get $targets $position]
        dict for {j value} $held {
            set goal [expr {$goal - [lindex $weights $j] * $value}]
        }
        lappend matrix [lmap j $free {lindex $weights $j}]
        lappend goals $goal
    }

    # Unconstrained fit, then the charges by Lagrange multipliers:
    # y = y0 + sum of z_k mu_k with z_k = M^-1 a_k
    set fitted [numeric::tridiagonal $free_diagonal $free_upper $free_rhs]
    set directions [lmap row $matrix {numeric::tridiagonal $free_diagonal $free_upper $row}]
    set gram [lmap row $matrix {lmap direction $directions {dot $row $direction}}]
    set misses [lmap row $matrix goal $goals {expr {$goal - [dot $row $fitted]}}]
    set multipliers [numeric::solve $gram $misses]
    foreach direction $directions multiplier $multipliers {
        set fitted [lmap value $fitted step $direction {expr {$value + $multiplier * $step}}]
    }

    set values [lrepeat $n 0.0]
    dict for {j value} $held {
        lset values $j $value
    }
    foreach j $free value $fitted {
        lset values $j $value
    }
    return $values
}

# The whole slew by load grid of one clock-to-output arc
proc driver::characterise {context arc} {
    variable tmax
    set factor [corner_factor $context $arc]
    set points {}
    foreach slew [dict get $arc slews] {
        foreach load [dict get $arc loads] {
            lappend points [point $context $arc $slew $load $factor $tmax]
        }
    }
    set results [deck::run_points $context $points driver::post \
        [list driver::remake $context $arc]]
    foreach point $points {
        dict set results [dict get $point id] slew [dict get $point slew]
        dict set results [dict get $point id] load [dict get $point load]
    }
    return $results
}

# Window factor of an arc at the context's corner. Two probes at the
# smallest slew, on the lightest and the heaviest load, run with long
# windows at the reference corner and at this one. Settling grows about
# linearly with the load at both corners, so the ratio of the two is
# greatest at one end of the load range.
proc driver::corner_factor {context arc} {
    variable tmax
    variable factors
    set slew [lindex [lsort -real [dict get $arc slews]] 0]
    set loads [lsort -real [dict get $arc loads]]
    # The build asks once for its driver runs and once for its constraint
    # runs; the second answer is the first, so it counts no runs twice
    set key [list [dict get $context build] [dict get $context cell] [dict get $context corner name] $slew \
        [lindex $loads 0] [lindex $loads end]]
    if {[dict exists $factors $key]} {
        return [dict get $factors $key]
    }
    set settling {}
    foreach probe_context [deck::probe_contexts $context] {
        set probes [lmap load [lsort -unique -real [list [lindex $loads 0] [lindex $loads end]]] {
            point $probe_context $arc $slew $load $deck::probe_factor $tmax
        }]
        set results [deck::run_points $probe_context $probes driver::settling \
            [list driver::remake $probe_context $arc]]
        set times [dict create]
        dict for {id entry} $results {
            if {![dict exists $entry result]} {
                error "probe $id at [dict get $probe_context corner name] has no result: [dict get $entry void]"
            }
            dict for {edge time} [dict get $entry result] {
                dict set times $id/$edge $time
            }
        }
        lappend settling $times
    }
    dict set factors $key [deck::window_factor [lindex $settling 0] [lindex $settling end]]
    return [dict get $factors $key]
}

# Settling of each output edge of a probe run (ps): from the clock's 50 %
# crossing to the last sample more than settle_fraction of VDD off the rail
proc driver::settling {point values wave} {
    variable settle_fraction
    set vdd [dict get $point vdd]
    set band [expr {$settle_fraction * $vdd}]
    lassign [spice::read_wave $wave 2] times currents voltages
    set result [dict create]
    dict for {edge window} [dict get $point windows] {
        foreach name {in v1} {
            if {![dict exists $values ${name}_$edge]} {
                error "run printed no ${name}_$edge"
            }
        }
        lassign $window start end
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        set v1 [dict get $values v1_$edge]
        if {abs($v1 - $rail) > $band} {
            error "unsettled: output $edge ends at $v1 V, not at the rail $rail V"
        }
        set crossing [expr {[dict get $values in_$edge] * 1e12}]
        set last {}
        foreach t $times v $voltages {
            set t [expr {$t * 1e12}]
            if {$t >= $start && $t <= $end && abs($v - $rail) > $band} {
                set last $t
            }
        }
        if {$last eq "" || $last <= $crossing} {
            error "output $edge does not move after the clock's 50 % crossing at $crossing ps"
        }
        dict set result $edge [expr {$last - $crossing}]
    }
    return $result
}

proc driver::remake {context arc point change} {
    return [point $context $arc [dict get $point slew] [dict get $point load] \
        [dict get $change factor] [dict get $change tmax]]
}
