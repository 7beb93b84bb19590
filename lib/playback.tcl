# CCS playback: a fixed-step delay calculator that drives an RC net from the
# written library's output current vectors. At each step it solves
# Kirchhoff's current law on the net with the driver current looked up at
# the driver pin's present voltage, and the receiver pin takes its C1 until
# it crosses 50 % and its C2 after. The driver is a current source behind
# the cell's own output capacitance, which the library gives per edge.

package require allcorner::kit
package require allcorner::table
package require allcorner::numeric
package provide allcorner::playback 1.0

namespace eval playback {
    # Integration step (ps)
    variable step 0.05
    # Share of the swing below which the current is looked up at equal time,
    # and above which at equal voltage
    variable equal_time_share 0.05
    variable equal_voltage_share 0.20
    # A driver pin this far ahead of the lightest stored curve (ps) is out
    # of the stored range; closer than this it counts as on that curve
    variable range_tolerance 0.1
    # Driver pin solve at each step: agreement (V) and iteration count
    variable solve_tolerance 1e-7
    variable solve_iterations 30
    # Step count after which a pin that has not crossed its last slew
    # threshold stops the run (20 ns)
    variable step_limit 400000
    # Receiver pin slew: agreement of two passes (ps) and pass count
    variable slew_agreement 0.05
    variable pass_limit 6
}

# Load text of the command line: C, pi:CNEAR,R,CFAR or line:R,C,N (fF, kOhm)
proc playback::parse_load {text} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {[regexp "^($number)\$" $text -> c]} {
        if {$c <= 0} {
            error "load '$text': a lumped load must be above 0 fF"
        }
        return [dict create kind lumped c [expr {double($c)}]]
    }
    if {[regexp "^pi:($number),($number),($number)\$" $text -> near r far]} {
        if {$r <= 0 || $near < 0 || $far < 0 || $near + $far <= 0} {
            error "load '$text': a pi load needs R above 0 kOhm, capacitances of 0 fF or more and some capacitance"
        }
        return [dict create kind pi cnear [expr {double($near)}] r [expr {double($r)}] cfar [expr {double($far)}]]
    }
    if {[regexp "^line:($number),($number),(\[0-9\]+)\$" $text -> r c sections]} {
        if {$r <= 0 || $c <= 0 || $sections < 1} {
            error "load '$text': a line needs R above 0 kOhm, C above 0 fF and at least one section"
        }
        return [dict create kind line r [expr {double($r)}] c [expr {double($c)}] sections [scan $sections %d]]
    }
    error "load '$text' is garbled: give C, pi:CNEAR,R,CFAR or line:R,C,N (fF, kOhm, sections)"
}

# Node capacitances (fF) and the conductances (mS) that join node j to j+1.
# Node 0 is the driver pin, the last node the receiver pin.
proc playback::network {net} {
    switch -- [dict get $net kind] {
        lumped {
            return [list [list [expr {double([dict get $net c])}]] {}]
        }
        pi {
            return [list [list [expr {double([dict get $net cnear])}] [expr {double([dict get $net cfar])}]] \
                [list [expr {1.0 / [dict get $net r]}]]]
        }
        line {
            set sections [dict get $net sections]
            if {![string is integer -strict $sections] || $sections < 1} {
                error "a line of '$sections' sections"
            }
            set caps [list 0.0]
            set conductances {}
            for {set k 0} {$k < $sections} {incr k} {
                lappend caps [expr {double([dict get $net c]) / $sections}]
                lappend conductances [expr {double($sections) / [dict get $net r]}]
            }
            return [list $caps $conductances]
        }
        default {
            error "net kind '[dict get $net kind]' is not lumped, pi or line"
        }
    }
}

proc playback::total_capacitance {net} {
    set total 0.0
    foreach c [lindex [network $net] 0] {
        set total [expr {$total + $c}]
    }
    return $total
}

# Curves
#
# A curve is {load times currents charges peaks gain}: the current is
# linear between its points and zero outside them; the charge is its exact
# integral, signed so that it grows along the edge, and peaks its running
# maximum, which the first passage bisects. The gain turns the current into
# the load into the source current behind the driver capacitance.

proc playback::curve {load times currents sign} {
    set charges [list 0.0]
    set peaks [list 0.0]
    set total 0.0
    set peak 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        set total [expr {$total + 0.5 * $sign * ($i0 + $i1) * ($t1 - $t0)}]
        set peak [expr {max($peak, $total)}]
        lappend charges $total
        lappend peaks $peak
    }
    return [list $load $times $currents $charges $peaks 1.0]
}

# The curves with the driver capacitance C behind the pin. A stored curve
# drove its load C_k at dV/dt = I_k / C_k, so the source delivered
# I_k (C_k + C) / C_k; a lumped load equal to a stored one replays that
# curve exactly, whatever C is.
proc playback::behind {curves capacitance} {
    if {![string is double -strict $capacitance] || $capacitance < 0} {
        error "driver capacitance '$capacitance' is not a capacitance of 0 fF or more"
    }
    return [lmap curve $curves {
        lreplace $curve 5 5 [expr {1.0 + $capacitance / [lindex $curve 0]}]
    }]
}

# Current and signed charge of a curve at time t
proc playback::curve_at {curve t sign} {
    lassign $curve load times currents charges
    set j [lsearch -sorted -real -bisect $times $t]
    if {$j < 0} {
        return [list 0.0 0.0]
    }
    if {$j >= [llength $times] - 1} {
        if {$t == [lindex $times end]} {
            return [list [lindex $currents end] [lindex $charges end]]
        }
        return [list 0.0 [lindex $charges end]]
    }
    set t0 [lindex $times $j]
    set i0 [lindex $currents $j]
    set slope [expr {([lindex $currents $j+1] - $i0) / ([lindex $times $j+1] - $t0)}]
    set tau [expr {$t - $t0}]
    return [list [expr {$i0 + $slope * $tau}] \
        [expr {[lindex $charges $j] + $sign * ($i0 * $tau + 0.5 * $slope * $tau * $tau)}]]
}

# First time at which a curve's signed charge reaches goal, with the
# current there; empty when it never does
proc playback::first_passage {curve goal sign} {
    lassign $curve load times currents charges peaks
    set j [lsearch -sorted -real -bisect $peaks $goal]
    if {$j >= 0 && [lindex $peaks $j] == $goal} {
        while {$j > 0 && [lindex $peaks $j-1] == $goal} {
            incr j -1
        }
    } else {
        incr j
    }
    if {$j >= [llength $times]} {
        return {}
    }
    if {$j == 0} {
        return [list [lindex $times 0] [lindex $currents 0]]
    }
    set t0 [lindex $times $j-1]
    set i0 [lindex $currents $j-1]
    set h [expr {[lindex $times $j] - $t0}]
    set slope [expr {([lindex $currents $j] - $i0) / $h}]
    set tau [quadratic_root [expr {0.5 * $sign * $slope}] [expr {$sign * $i0}] \
        [expr {[lindex $charges $j-1] - $goal}] $h]
    return [list [expr {$t0 + $tau}] [expr {$i0 + $slope * $tau}]]
}

# Least root in [0, h] of a x^2 + b x + c with c <= 0 at 0 and the value at
# h at or above 0
proc playback::quadratic_root {a b c h} {
    if {abs($a) * $h < 1e-12 * (abs($b) + 1e-30)} {
        if {$b <= 0} {
            return $h
        }
        return [expr {min(max(-$c / $b, 0.0), $h)}]
    }
    set disc [expr {$b * $b - 4.0 * $a * $c}]
    if {$disc < 0} {
        set disc 0.0
    }
    set root [expr {sqrt($disc)}]
    # The form without cancellation for each root
    if {$b >= 0} {
        set q [expr {-0.5 * ($b + $root)}]
    } else {
        set q [expr {-0.5 * ($b - $root)}]
    }
    set roots {}
    if {$q != 0} {
        lappend roots [expr {$c / $q}]
    }
    lappend roots [expr {$q / $a}]
    set best {}
    foreach x $roots {
        if {$x >= -1e-12 * $h && $x <= $h * (1 + 1e-12) && ($best eq "" || $x < $best)} {
            set best $x
        }
    }
    if {$best eq ""} {
        return [expr {-$c >= 0 && $b + $a * $h > 0 ? min(max(-$c / ($b + $a * $h), 0.0), $h) : $h}]
    }
    return [expr {min(max($best, 0.0), $h)}]
}

# Rows of the vectors: slew -> curves by increasing load, each with its
# reference_time, on the vector's own time axis
proc playback::rows {vectors sign} {
    set rows [dict create]
    foreach vector $vectors {
        set slew [dict get $vector slew]
        set curve [curve [dict get $vector load] [dict get $vector times] [dict get $vector currents] $sign]
        if {[lindex $curve 3 end] <= 0} {
            error "vector at [dict get $vector slew] ps and [dict get $vector load] fF carries charge of the wrong sign for this edge"
        }
        dict lappend rows $slew [list [dict get $vector reference_time] $curve]
    }
    set sorted [dict create]
    foreach slew [lsort -real [dict keys $rows]] {
        set row [lsort -real -index {1 0} [dict get $rows $slew]]
        if {[llength $row] < 2} {
            error "slew row $slew ps holds [llength $row] loads; the lookup needs two or more"
        }
        dict set sorted $slew $row
    }
    return $sorted
}

# Delay of a row: its middle load's output crossing less its reference time
proc playback::row_delay {row share vdd sign} {
    lassign [lindex $row [expr {([llength $row] - 1) / 2}]] reference curve
    set passage [first_passage $curve [expr {$share * [lindex $curve 0] * $vdd}] $sign]
    if {$passage eq ""} {
        error "the middle load's vector of a slew row never reaches [expr {100 * $share}] % of the swing"
    }
    return [expr {[lindex $passage 0] - $reference}]
}

# Curves at input slew s on the playback's time axis (t = 0 at the related
# pin's threshold crossing). The two rows around s are each shifted so that
# their own output crossing lines up, the shift is interpolated in slew,
# and the shapes are blended on the aligned axis.
proc playback::blend {rows slew share vdd sign} {
    set slews [dict keys $rows]
    if {$slew < [lindex $slews 0] || $slew > [lindex $slews end]} {
        error "input slew $slew ps lies outside the vectors' slews [lindex $slews 0] to [lindex $slews end] ps"
    }
    set upper [lsearch -sorted -real -bisect $slews $slew]
    if {[lindex $slews $upper] == $slew || $upper == [llength $slews] - 1} {
        set lower $upper
        set weight 0.0
    } else {
        set lower $upper
        incr upper
        set weight [expr {($slew - [lindex $slews $lower]) / double([lindex $slews $upper] - [lindex $slews $lower])}]
    }
    set row_a [dict get $rows [lindex $slews $lower]]
    set row_b [dict get $rows [lindex $slews $upper]]
    if {[lmap entry $row_a {lindex $entry 1 0}] ne [lmap entry $row_b {lindex $entry 1 0}]} {
        error "slew rows [lindex $slews $lower] and [lindex $slews $upper] ps hold different loads"
    }
    set delay_a [row_delay $row_a $share $vdd $sign]
    set delay_b [row_delay $row_b $share $vdd $sign]
    set delay [expr {$delay_a + $weight * ($delay_b - $delay_a)}]

    set curves {}
    foreach entry_a $row_a entry_b $row_b {
        lassign $entry_a reference_a curve_a
        lassign $entry_b reference_b curve_b
        set load [lindex $curve_a 0]
        set shift_a [expr {$delay - $delay_a - $reference_a}]
        set shift_b [expr {$delay - $delay_b - $reference_b}]
        if {$weight == 0.0} {
            lappend curves [curve $load [lmap t [lindex $curve_a 1] {expr {$t + $shift_a}}] [lindex $curve_a 2] $sign]
            continue
        }
        set times {}
        foreach t [lindex $curve_a 1] {
            lappend times [expr {$t + $shift_a}]
        }
        foreach t [lindex $curve_b 1] {
            lappend times [expr {$t + $shift_b}]
        }
        set merged {}
        foreach t [lsort -real $times] {
            if {![llength $merged] || $t - [lindex $merged end] > 1e-9} {
                lappend merged $t
            }
        }
        set currents [lmap t $merged {
            expr {(1.0 - $weight) * [lindex [curve_at $curve_a [expr {$t - $shift_a}] $sign] 0]
                + $weight * [lindex [curve_at $curve_b [expr {$t - $shift_b}] $sign] 0]}
        }]
        lappend curves [curve $load $merged $currents $sign]
    }
    return [dict create curves $curves delay $delay weight $weight \
        rows [list [lindex $slews $lower] [lindex $slews $upper]]]
}

# Driver current lookup
#
# Progress p is the share of the swing the driver pin has moved. Above the
# equal-voltage share each curve gives the time it first reaches p and its
# current there, and the current is a monotone cubic in time through those
# points. Below the equal-time share every curve still sits near the rail
# and the current is taken across the loads at the present time, at the
# net's whole capacitance. Between the two shares the lookups are blended
# linearly.
#
# Near the rail the loads' voltages do not tell the loads apart: the
# clock's feedthrough first lifts a light load the wrong way (by 3 % of the
# swing on 0.72 fF at a 5 ps clock, falling), so their voltages cross.
# Placing the pin between the loads by its voltage there walked it along
# the load axis at each crossing and put a pin loaded with exactly 0.72 fF
# 0.32 ps ahead of that load's own curve. So the equal-time place is the
# net's capacitance (position, in load steps), which is what the pin sees
# before it moves.

proc playback::lookup {curves t progress vdd sign position} {
    variable equal_time_share
    variable equal_voltage_share
    if {$progress <= $equal_time_share} {
        return [equal_time $curves $t $sign $position]
    }
    set by_voltage [equal_voltage $curves $t $progress $vdd $sign]
    if {$progress >= $equal_voltage_share} {
        return $by_voltage
    }
    set beta [expr {($progress - $equal_time_share) / ($equal_voltage_share - $equal_time_share)}]
    set by_time [equal_time $curves $t $sign $position]
    return [expr {(1.0 - $beta) * $by_time + $beta * $by_voltage}]
}

proc playback::equal_time {curves t sign position} {
    set k [expr {min(int($position), [llength $curves] - 2)}]
    set fraction [expr {$position - $k}]
    set low [expr {[lindex $curves $k 5] * [lindex [curve_at [lindex $curves $k] $t $sign] 0]}]
    if {$fraction == 0.0} {
        return $low
    }
    set high [expr {[lindex $curves $k+1 5] * [lindex [curve_at [lindex $curves $k+1] $t $sign] 0]}]
    return [expr {$low + $fraction * ($high - $low)}]
}

# Place of a capacitance on the load axis, in load steps, held at the ends
proc playback::load_position {curves capacitance} {
    set loads [lmap curve $curves {lindex $curve 0}]
    if {$capacitance <= [lindex $loads 0]} {
        return 0.0
    }
    for {set k 0} {$k < [llength $loads] - 1} {incr k} {
        set c0 [lindex $loads $k]
        set c1 [lindex $loads $k+1]
        if {$capacitance <= $c1} {
            return [expr {$k + ($capacitance - $c0) / ($c1 - $c0)}]
        }
    }
    return [expr {[llength $loads] - 1.0}]
}

proc playback::equal_voltage {curves t progress vdd sign} {
    variable range_tolerance
    set times {}
    set currents {}
    set first 1
    set lightest_reaches 0
    foreach curve $curves {
        set passage [first_passage $curve [expr {$progress * [lindex $curve 0] * $vdd}] $sign]
        if {$passage ne ""} {
            if {$first} {
                set lightest_reaches 1
            }
            lassign $passage time current
            if {[llength $times] && $time <= [lindex $times end]} {
                # A heavier curve that passes no later than a lighter one
                # adds no time to interpolate across
                continue
            }
            lappend times $time
            lappend currents [expr {[lindex $curve 5] * $current}]
        }
        set first 0
    }
    if {![llength $times]} {
        return 0.0
    }
    if {$t < [lindex $times 0]} {
        if {$lightest_reaches && [lindex $times 0] - $t > $range_tolerance} {
            set lightest [lindex $curves 0 0]
            return -code error -errorcode {PLAYBACK RANGE} [format \
                "out of range: at %.2f ps the driver pin has moved %.1f %% of the swing, %.2f ps ahead of the lightest stored load's curve (%g fF)" \
                $t [expr {100 * $progress}] [expr {[lindex $times 0] - $t}] $lightest]
        }
        return [lindex $currents 0]
    }
    if {$t >= [lindex $times end]} {
        return [lindex $currents end]
    }
    return [numeric::pchip $times $currents $t]
}

# Integration
#
# Every capacitor has a trapezoidal companion model, and Kirchhoff's current
# law at each node at the new time gives a symmetric tridiagonal system. The
# net is linear, so its node voltages are the history part plus the driver
# current times the response to a unit current at the driver pin, and only
# the driver pin's voltage needs solving against the lookup. A capacitance
# that changes (the receiver's C1 to C2) takes one backward Euler step, so
# the trapezoidal history cannot ring. The driver capacitance sits on the
# driver pin's node; the current into the net is the source current less
# the share of the node's capacitor current that flows into it.

proc playback::integrate {curves caps conductances receiver levels vdd sign driver_capacitance} {
    variable step
    variable step_limit
    set count [llength $caps]
    set last [expr {$count - 1}]
    set start [expr {$sign > 0 ? 0.0 : $vdd}]
    lassign $levels low middle high

    # Receiver on the last node: C1 before it crosses, C2 after
    set receiver_caps [lrepeat $count 0.0]
    if {[llength $receiver]} {
        lset receiver_caps $last [dict get $receiver c1]
    }

    set t0 [expr {$step * floor([lindex $curves 0 1 0] / $step)}]
    foreach curve $curves {
        set t0 [expr {min($t0, $step * floor([lindex $curve 1 0] / $step))}]
    }
    set volts [lrepeat $count $start]
    set histories [lrepeat $count 0.0]
    set euler [lrepeat $count 0]
    set switched [expr {![llength $receiver]}]
    set matrix {}
    set response {}
    set previous_drive $start
    set times {}
    set drives {}
    set crossings [dict create]
    set capacitance 0.0
    foreach c $caps c_receiver $receiver_caps {
        set capacitance [expr {$capacitance + $c + $c_receiver}]
    }
    set position [load_position $curves $capacitance]
    lset caps 0 [expr {[lindex $caps 0] + $driver_capacitance}]

    for {set n 1} {$n <= $step_limit} {incr n} {
        set t [expr {$t0 + $n * $step}]
        if {$matrix eq ""} {
            set diagonal {}
            set weights {}
            for {set j 0} {$j < $count} {incr j} {
                set c [expr {[lindex $caps $j] + [lindex $receiver_caps $j]}]
                set weight [expr {([lindex $euler $j] ? 1.0 : 2.0) * $c / $step}]
                lappend weights $weight
                set g [expr {($j > 0 ? [lindex $conductances $j-1] : 0.0) + ($j < $last ? [lindex $conductances $j] : 0.0)}]
                lappend diagonal [expr {$weight + $g}]
            }
            set upper [lmap g [concat $conductances 0.0] {expr {-$g}}]
            set matrix [list $diagonal $upper]
            set unit [lrepeat $count 0.0]
            lset unit 0 1.0
            set response [numeric::tridiagonal $diagonal $upper $unit]
        }

        # History part of the new voltages
        set rhs {}
        foreach v $volts history $histories weight $weights flag $euler {
            lappend rhs [expr {$weight * $v + ($flag ? 0.0 : $history)}]
        }
        set base [numeric::tridiagonal {*}$matrix $rhs]
        set base0 [lindex $base 0]
        set response0 [lindex $response 0]

        # Driver pin against the lookup
        set guess [expr {2.0 * [lindex $volts 0] - $previous_drive}]
        lassign [solve_drive $curves $t $guess $base0 [lindex $response 0] $start $vdd $sign $position] next current
        set previous_drive [lindex $volts 0]
        set new [lmap b $base r $response {expr {$b + $r * $current}}]
        set next_histories {}
        foreach v $volts u $new history $histories weight $weights flag $euler {
            lappend next_histories [expr {$flag ? $weight * ($u - $v) : $weight * ($u - $v) - $history}]
        }
        # A line puts no capacitor of its own on the driver pin
        set into_net $current
        if {$driver_capacitance > 0} {
            set node [expr {[lindex $caps 0] + [lindex $receiver_caps 0]}]
            set into_net [expr {$current - $driver_capacitance / $node * [lindex $next_histories 0]}]
        }
        set old $volts
        set volts $new
        set histories $next_histories
        if {[lsearch $euler 1] >= 0} {
            set euler [lrepeat $count 0]
            set matrix {}
        }
        lappend times $t
        lappend drives $into_net

        # Threshold crossings of the driver pin and the last node
        foreach node [lsort -unique [list 0 $last]] {
            set before [expr {$sign * ([lindex $old $node] - $start) / $vdd}]
            set after [expr {$sign * ([lindex $volts $node] - $start) / $vdd}]
            foreach name {low middle high} share [list $low $middle $high] {
                if {![dict exists $crossings $node $name] && $before < $share && $after >= $share} {
                    dict set crossings $node $name [expr {$t - $step + $step * ($share - $before) / ($after - $before)}]
                }
            }
        }

        # The receiver's capacitance steps from C1 to C2 once it crosses
        if {!$switched && [dict exists $crossings $last middle]} {
            lset receiver_caps $last [dict get $receiver c2]
            lset histories $last 0.0
            lset euler $last 1
            set matrix {}
            set switched 1
        }
        if {[dict exists $crossings 0 high] && [dict exists $crossings $last high]} {
            break
        }
    }
    if {$n > $step_limit} {
        error [format "the net did not reach %g %% of the swing within %d steps of %g ps" \
            [expr {100 * $high}] $step_limit $step]
    }
    return [dict create crossings $crossings times $times currents $drives]
}

# The driver pin's voltage v at time t solves v = base + response * I(v).
# Plain iteration settles in a few steps where the lookup is smooth. Where
# it is steep (at the rail, every curve's voltage lies within microvolts
# while their currents differ) the root is bracketed and bisected instead.
proc playback::solve_drive {curves t guess base response start vdd sign position} {
    variable solve_tolerance
    variable solve_iterations
    set v $guess
    for {set k 0} {$k < 4} {incr k} {
        set current [lookup $curves $t [expr {$sign * ($v - $start) / $vdd}] $vdd $sign $position]
        set next [expr {$base + $response * $current}]
        if {abs($next - $v) < $solve_tolerance} {
            return [list $next $current]
        }
        set v $next
    }

    # Residual base + response * I(v) - v falls from positive to negative
    set arguments [list $curves $t $base $response $start $vdd $sign $position]
    set width 1e-4
    set low $guess
    set high $guess
    set low_residual [residual $low {*}$arguments]
    set high_residual $low_residual
    for {set k 0} {$k < $solve_iterations && $low_residual <= 0} {incr k} {
        set low [expr {$low - $width}]
        set width [expr {2.0 * $width}]
        set low_residual [residual $low {*}$arguments]
    }
    set width 1e-4
    for {set k 0} {$k < $solve_iterations && $high_residual >= 0} {incr k} {
        set high [expr {$high + $width}]
        set width [expr {2.0 * $width}]
        set high_residual [residual $high {*}$arguments]
    }
    if {$low_residual <= 0 || $high_residual >= 0} {
        error [format "driver pin solve found no root near %.6f V at %.2f ps" $guess $t]
    }
    for {set k 0} {$k < 200 && $high - $low > $solve_tolerance} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[residual $middle {*}$arguments] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set v [expr {0.5 * ($low + $high)}]
    set current [lookup $curves $t [expr {$sign * ($v - $start) / $vdd}] $vdd $sign $position]
    return [list [expr {$base + $response * $current}] $current]
}

proc playback::residual {v curves t base response start vdd sign position} {
    set current [lookup $curves $t [expr {$sign * ($v - $start) / $vdd}] $vdd $sign $position]
    return [expr {$base + $response * $current - $v}]
}

# One pass on a net, with the receiver's C1 and C2 given
proc playback::pass {blend net receiver levels vdd sign driver_capacitance} {
    lassign [network $net] caps conductances
    set result [integrate [behind [dict get $blend curves] $driver_capacitance] $caps $conductances \
        $receiver $levels $vdd $sign $driver_capacitance]
    set crossings [dict get $result crossings]
    set last [expr {[llength $receiver] ? [llength $caps] - 1 : 0}]
    return [dict create \
        delay [dict get $crossings $last middle] \
        slew [expr {[dict get $crossings $last high] - [dict get $crossings $last low]}] \
        driver_slew [expr {[dict get $crossings 0 high] - [dict get $crossings 0 low]}] \
        current [list [dict get $result times] [dict get $result currents]]]
}

# Playback of one arc edge on a net. model holds the vectors, the supply,
# the output thresholds and the receiver pin's four tables (or none);
# returns {delay slew driver_slew passes current receiver}
proc playback::simulate {model slew net edge} {
    variable slew_agreement
    variable pass_limit
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set vdd [dict get $model vdd]
    set levels [lmap name {lower middle upper} {dict get $model thresholds $edge $name}]
    set rows [rows [dict get $model vectors $edge] $sign]
    set blend [blend $rows $slew [lindex $levels 1] $vdd $sign]
    set driver [dict get $model driver_capacitance $edge]

    if {![dict exists $model receiver]} {
        set result [pass $blend $net {} $levels $vdd $sign $driver]
        dict set result passes 1
        return $result
    }

    # The receiver's C1 and C2 at the slew its pin sees, which the pass
    # itself gives; the first pass takes the middle load's own slew
    set receiver [dict get $model receiver]
    set tables [dict get $receiver tables $edge]
    set index [dict get $tables c1 index_1]
    set middle [lindex [dict get $blend curves] [expr {([llength [dict get $blend curves]] - 1) / 2}]]
    set guess [curve_slew $middle $levels $vdd $sign]
    set guess [expr {min(max($guess, [lindex $index 0]), [lindex $index end])}]
    for {set passes 1} {$passes <= $pass_limit} {incr passes} {
        set point [dict create input_net_transition $guess]
        set c1 [table::lookup [dict get $tables c1] $point]
        set c2 [table::lookup [dict get $tables c2] $point]
        set result [pass $blend $net [dict create c1 $c1 c2 $c2] $levels $vdd $sign $driver]
        set seen [dict get $result slew]
        if {$seen < [lindex $index 0] || $seen > [lindex $index end]} {
            return -code error -errorcode [list PLAYBACK RECEIVER_RANGE [lindex $index 0] [lindex $index end]] \
                [format "the receiver pin's slew %.3f ps lies outside its receiver_capacitance index %g to %g ps" \
                    $seen [lindex $index 0] [lindex $index end]]
        }
        if {abs($seen - $guess) <= $slew_agreement} {
            dict set result passes $passes
            dict set result receiver [dict create c1 $c1 c2 $c2 slew $guess \
                vmid [expr {$sign > 0 ? [lindex $levels 1] * $vdd : (1.0 - [lindex $levels 1]) * $vdd}]]
            return $result
        }
        set guess $seen
    }
    error [format "the receiver pin's slew did not settle within %d passes (last %.3f ps)" $pass_limit $guess]
}

# 10 to 90 % time of a curve driven into its own load
proc playback::curve_slew {curve levels vdd sign} {
    lassign $levels low middle high
    set load [lindex $curve 0]
    set first [first_passage $curve [expr {$low * $load * $vdd}] $sign]
    set second [first_passage $curve [expr {$high * $load * $vdd}] $sign]
    if {$first eq "" || $second eq ""} {
        error "the vector at $load fF does not cross both slew thresholds on its own load"
    }
    return [expr {[lindex $second 0] - [lindex $first 0]}]
}

# The written library
#
# Everything the playback uses comes from the merged library: the supply,
# the thresholds, the vectors of the cell's one arc that carries them and
# the receiver pin's C1 and C2.

proc playback::model {path cell {receiver {}}} {
    set library [kit::parse $path]
    foreach {name unit} {time_unit 1ps current_unit 1mA voltage_unit 1V} {
        set value [kit::required $library $name "the library" $path]
        if {$value ne $unit} {
            error "$path gives $name $value; the playback reads $unit only"
        }
    }
    set load_unit [kit::children $library complex capacitive_load_unit]
    if {[llength $load_unit] != 1 || [string tolower [join [lindex $load_unit 0 2] ""]] ne "1ff"} {
        error "$path gives no capacitive_load_unit of 1 fF, the only one the playback reads"
    }
    set vdd [kit::required $library nom_voltage "the library" $path]
    if {![kit::is_number $vdd] || $vdd <= 0} {
        error "nom_voltage of $path is '$vdd', not a supply"
    }
    set model [dict create vdd $vdd]

    # Thresholds as shares of the swing moved from the starting rail
    foreach edge {rise fall} {
        set shares {}
        foreach key {slew_lower_threshold_pct output_threshold_pct slew_upper_threshold_pct} {
            set value [kit::required $library ${key}_$edge "the library" $path]
            if {![kit::is_number $value] || $value <= 0 || $value >= 100} {
                error "${key}_$edge of $path is '$value', not a percentage"
            }
            lappend shares [expr {$edge eq "rise" ? $value / 100.0 : 1.0 - $value / 100.0}]
        }
        if {$edge eq "fall"} {
            set shares [lreverse $shares]
        }
        lassign $shares lower middle upper
        if {!($lower < $middle && $middle < $upper)} {
            error "the $edge thresholds of $path are out of order"
        }
        dict set model thresholds $edge [dict create lower $lower middle $middle upper $upper]
    }

    # The one arc with vectors
    set cell_node [table::cell $library $cell $path]
    set found {}
    foreach pin_node [kit::children $cell_node group pin] {
        foreach arc [kit::children $pin_node group timing] {
            if {[llength [kit::children $arc group output_current_*]]} {
                lappend found [list [lindex $pin_node 2 0] [kit::required $arc related_pin \
                    "a timing group of pin [lindex $pin_node 2 0] of $cell" $path] $arc]
            }
        }
    }
    if {![llength $found]} {
        error "cell $cell in $path has no output current vectors"
    }
    if {[llength $found] > 1} {
        error "cell $cell in $path has [llength $found] arcs with output current vectors; the playback takes a cell with one"
    }
    lassign [lindex $found 0] pin related arc
    dict set model arc [dict create pin $pin related $related]
    foreach edge {rise fall} {
        dict set model vectors $edge [table::vectors $library $cell $pin $edge $path -related $related]
        set name allcorner_driver_capacitance_$edge
        set value [kit::required $arc $name "the timing group of pin $pin of $cell with vectors" $path]
        if {![kit::is_number $value] || $value < 0} {
            error "$name of $cell in $path is '$value', not a capacitance of 0 fF or more"
        }
        dict set model driver_capacitance $edge [expr {double($value)}]
    }

    # The receiver pin's C1 and C2, rising and falling
    if {[llength $receiver]} {
        lassign $receiver receiver_cell receiver_pin
        set tables [table::receiver $library $receiver_cell $receiver_pin $path]
        dict set model receiver cell $receiver_cell
        dict set model receiver pin $receiver_pin
        foreach edge {rise fall} {
            foreach stage {1 2} {
                dict set model receiver tables $edge c$stage [dict get $tables receiver_capacitance${stage}_$edge]
            }
        }
    }
    return $model
}

# One playback from the written library: the dict of simulate with the
# CPU seconds it took
proc playback::run {path cell slew net edge {receiver {}}} {
    if {$edge ni {rise fall}} {
        error "edge '$edge' is not rise or fall"
    }
    if {![string is double -strict $slew] || $slew <= 0} {
        error "input slew '$slew' is not a positive number of ps"
    }
    set started [cpu_seconds]
    set result [simulate [model $path $cell $receiver] $slew $net $edge]
    dict set result cpu [expr {[cpu_seconds] - $started}]
    return $result
}

# User and system time of this process (s), from /proc
proc playback::cpu_seconds {} {
    variable ticks
    if {![info exists ticks]} {
        set ticks [exec getconf CLK_TCK]
    }
    set handle [open /proc/self/stat]
    set text [read $handle]
    close $handle
    # Fields after the command name, which sits in parentheses: state,
    # then utime and stime as the 12th and 13th
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
    return [expr {([lindex $fields 11] + [lindex $fields 12]) / double($ticks)}]
}
