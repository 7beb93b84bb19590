# Writes tests/cases/vectors/old_reduction.tcl: the 12-point vector that the
# reduction of commit c4ef2ec made from a synthetic output current, kept so
# that the tests can show the vector checks refusing it. The procs below are
# that commit's reduction, renamed into the namespace old; run as
#   tclsh tests/cases/vectors/make_old_reduction.tcl

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. .. lib]
package require allcorner::vector
package require allcorner::numeric

namespace eval old {
    variable max_points 12
}

# Reduce a dense current waveform to at most max_points points. The times
# are chosen where linear interpolation of the samples deviates most,
# weighted by the width of the segment, starting from the waveform's ends, the
# peak and the simulated 50 % crossing. The values at those times are a
# least-squares fit that keeps the whole charge and the charge up to the
# crossing. The reduced vector must keep the simulated charge within 1 % and
# cross 50 % of the swing on the load within 0.2 ps of the simulated crossing.
proc old::reduce {times currents load vdd sign crossing} {
    variable max_points
    set count [llength $times]
    if {$count < 3 || $count != [llength $currents]} {
        error "vector reduction needs matching times and currents"
    }
    set peak 0
    set middle 0
    for {set k 0} {$k < $count} {incr k} {
        if {abs([lindex $currents $k]) > abs([lindex $currents $peak])} {
            set peak $k
        }
        if {abs([lindex $times $k] - $crossing) < abs([lindex $times $middle] - $crossing)} {
            set middle $k
        }
    }
    set chosen [lsort -integer -unique [list 0 $peak $middle [expr {$count - 1}]]]
    while {[llength $chosen] < $max_points} {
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
                if {$t - $t0 < 0.01 || $t1 - $t < 0.01} {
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
    set values [fit $times $currents $chosen [lsearch -exact $chosen $middle]]

    # The check holds for the numbers as the library writes them
    set reduced_times [lmap k $chosen {format %.2f [lindex $times $k]}]
    set values [lmap value $values {format %.6f $value}]
    return [list $reduced_times $values]
}

proc old::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# Least-squares piecewise-linear fit with knots at the chosen dense indices,
# constrained to keep the whole charge and the charge up to knot split. The
# mass matrix of the hat functions is tridiagonal; the right-hand side
# integrates the dense (piecewise-linear) current against each hat by
# Simpson's rule, which is exact for the product of two linear pieces.
proc old::fit {times currents chosen split} {
    set n [llength $chosen]
    set knots [lmap k $chosen {lindex $times $k}]
    set diagonal [lrepeat $n 0.0]
    set upper [lrepeat $n 0.0]
    set rhs [lrepeat $n 0.0]
    set whole [lrepeat $n 0.0]
    set part [lrepeat $n 0.0]
    set total 0.0
    set before 0.0
    for {set j 0} {$j < $n - 1} {incr j} {
        set left [lindex $chosen $j]
        set right [lindex $chosen [expr {$j + 1}]]
        set t0 [expr {double([lindex $knots $j])}]
        set h [expr {[lindex $knots [expr {$j + 1}]] - $t0}]
        foreach index [list $j [expr {$j + 1}]] {
            lset diagonal $index [expr {[lindex $diagonal $index] + $h / 3.0}]
            lset whole $index [expr {[lindex $whole $index] + $h / 2.0}]
            if {$j < $split} {
                lset part $index [expr {[lindex $part $index] + $h / 2.0}]
            }
        }
        lset upper $j [expr {$h / 6.0}]
        set down 0.0
        set up 0.0
        set charge 0.0
        for {set k $left} {$k < $right} {incr k} {
            set a [lindex $times $k]
            set b [lindex $times [expr {$k + 1}]]
            set ia [lindex $currents $k]
            set ib [lindex $currents [expr {$k + 1}]]
            set im [expr {0.5 * ($ia + $ib)}]
            set w [expr {($b - $a) / 6.0}]
            set pa [expr {($a - $t0) / $h}]
            set pm [expr {(0.5 * ($a + $b) - $t0) / $h}]
            set pb [expr {($b - $t0) / $h}]
            set up [expr {$up + $w * ($ia * $pa + 4.0 * $im * $pm + $ib * $pb)}]
            set down [expr {$down + $w * ($ia * (1.0 - $pa) + 4.0 * $im * (1.0 - $pm) + $ib * (1.0 - $pb))}]
            set charge [expr {$charge + ($b - $a) * $im}]
        }
        lset rhs $j [expr {[lindex $rhs $j] + $down}]
        lset rhs [expr {$j + 1}] [expr {[lindex $rhs [expr {$j + 1}]] + $up}]
        set total [expr {$total + $charge}]
        if {$j < $split} {
            set before [expr {$before + $charge}]
        }
    }

    # Unconstrained fit, then the two charge constraints by Lagrange
    # multipliers: y = y0 + z1 mu1 + z2 mu2 with z = M^-1 a
    set y0 [numeric::tridiagonal $diagonal $upper $rhs]
    set z1 [numeric::tridiagonal $diagonal $upper $whole]
    set z2 [numeric::tridiagonal $diagonal $upper $part]
    set g11 [dot $whole $z1]
    set g12 [dot $whole $z2]
    set g22 [dot $part $z2]
    set r1 [expr {$total - [dot $whole $y0]}]
    set r2 [expr {$before - [dot $part $y0]}]
    set det [expr {$g11 * $g22 - $g12 * $g12}]
    if {$split <= 0 || $split >= $n - 1 || abs($det) < 1e-12 * $g11 * $g22} {
        set mu1 [expr {$r1 / $g11}]
        set mu2 0.0
    } else {
        set mu1 [expr {($r1 * $g22 - $r2 * $g12) / $det}]
        set mu2 [expr {($r2 * $g11 - $r1 * $g12) / $det}]
    }
    return [lmap a $y0 b $z1 c $z2 {expr {$a + $mu1 * $b + $mu2 * $c}}]
}

# The smooth pulse of tests/driver.test at peak time 2 ps, tail 3 ps and
# 0.05 mA, sampled every 0.5 ps
proc pulse {peak tau scale} {
    set times {}
    set currents {}
    for {set k 0} {$k <= 800} {incr k} {
        set t [expr {$k * 0.5}]
        set x [expr {$t - 20.0}]
        lappend times $t
        lappend currents [expr {$x <= 0 ? 0.0 : $scale * ($x / $peak) * exp(1.0 - $x / $peak) * exp(-$x / $tau)}]
    }
    return [list $times $currents]
}

lassign [pulse 2.0 3.0 0.05] times currents
set charge [vector::integral $times $currents]
set crossing [vector::charge_crossing $times $currents [expr {0.5 * $charge}]]
lassign [old::reduce $times $currents [expr {$charge / 0.7}] 0.7 1.0 $crossing] old_times old_currents

set handle [open [file join $here old_reduction.tcl] w]
puts $handle "# Written by tests/cases/vectors/make_old_reduction.tcl: the 12-point vector"
puts $handle "# that the reduction of commit c4ef2ec made from the smooth pulse of"
puts $handle "# tests/driver.test at peak time 2 ps, tail 3 ps and 0.05 mA."
puts $handle [list set old_pulse {2.0 3.0 0.05}]
puts $handle [list set old_times $old_times]
puts $handle [list set old_currents $old_currents]
close $handle
