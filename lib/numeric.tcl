# Small numerical kernels shared by the vector fit and the playback

package provide allcorner::numeric 1.0

namespace eval numeric {}

# Solve a symmetric tridiagonal system (Thomas algorithm). upper holds the
# off-diagonal, so upper j couples rows j and j+1; its last entry is unused.
proc numeric::tridiagonal {diagonal upper rhs} {
    set n [llength $diagonal]
    if {$n == 0 || [llength $upper] != $n || [llength $rhs] != $n} {
        error "tridiagonal system of [llength $diagonal] rows, [llength $upper] couplings and [llength $rhs] right-hand sides"
    }
    set c [lrepeat $n 0.0]
    set d [lrepeat $n 0.0]
    set previous_c 0.0
    set previous_d 0.0
    set lower 0.0
    for {set j 0} {$j < $n} {incr j} {
        set pivot [expr {[lindex $diagonal $j] - $lower * $previous_c}]
        if {$pivot <= 0} {
            error "tridiagonal system is singular at row $j"
        }
        set previous_c [expr {[lindex $upper $j] / $pivot}]
        set previous_d [expr {([lindex $rhs $j] - $lower * $previous_d) / $pivot}]
        lset c $j $previous_c
        lset d $j $previous_d
        set lower [lindex $upper $j]
    }
    set x [lrepeat $n 0.0]
    set next [lindex $d end]
    lset x end $next
    for {set j [expr {$n - 2}]} {$j >= 0} {incr j -1} {
        set next [expr {[lindex $d $j] - [lindex $c $j] * $next}]
        lset x $j $next
    }
    return $x
}

# Linear interpolation in increasing xs; x outside them is an error
proc numeric::linear {xs ys x} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "linear interpolation needs two or more matching points"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "linear interpolation at $x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    set k [lsearch -sorted -real -bisect $xs $x]
    if {$k >= [llength $xs] - 1} {
        return [lindex $ys end]
    }
    set x0 [lindex $xs $k]
    set y0 [lindex $ys $k]
    return [expr {$y0 + ([lindex $ys $k+1] - $y0) * ($x - $x0) / ([lindex $xs $k+1] - $x0)}]
}

# Monotone piecewise cubic through (xs, ys) at x (Fritsch and Carlson).
# xs must increase strictly and x lie within them.
proc numeric::pchip {xs ys x} {
    set n [llength $xs]
    if {$n < 2 || [llength $ys] != $n} {
        error "monotone cubic through [llength $xs] abscissae and [llength $ys] values"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "monotone cubic evaluated at $x outside [lindex $xs 0] to [lindex $xs end]"
    }
    set widths {}
    set slopes {}
    for {set k 0} {$k < $n - 1} {incr k} {
        set h [expr {double([lindex $xs $k+1]) - [lindex $xs $k]}]
        if {$h <= 0} {
            error "monotone cubic abscissae [lindex $xs $k] and [lindex $xs $k+1] do not increase"
        }
        lappend widths $h
        lappend slopes [expr {([lindex $ys $k+1] - [lindex $ys $k]) / $h}]
    }
    set segment [expr {min(max([lsearch -sorted -real -bisect $xs $x], 0), $n - 2)}]
    set derivatives {}
    foreach k [list $segment [expr {$segment + 1}]] {
        lappend derivatives [end_slope $widths $slopes $k $n]
    }
    lassign $derivatives d0 d1
    set h [lindex $widths $segment]
    set y0 [lindex $ys $segment]
    set y1 [lindex $ys $segment+1]
    set s [expr {($x - [lindex $xs $segment]) / $h}]
    set h00 [expr {(1 + 2 * $s) * (1 - $s) * (1 - $s)}]
    set h10 [expr {$s * (1 - $s) * (1 - $s)}]
    set h01 [expr {$s * $s * (3 - 2 * $s)}]
    set h11 [expr {$s * $s * ($s - 1)}]
    return [expr {$h00 * $y0 + $h10 * $h * $d0 + $h01 * $y1 + $h11 * $h * $d1}]
}

# Derivative at knot k: the weighted harmonic mean of the neighbouring
# slopes inside, zero at a local extremum, and the three-point end formula
# limited so it cannot overshoot
proc numeric::end_slope {widths slopes k n} {
    if {$n == 2} {
        return [lindex $slopes 0]
    }
    if {$k > 0 && $k < $n - 1} {
        set left [lindex $slopes $k-1]
        set right [lindex $slopes $k]
        if {$left * $right <= 0} {
            return 0.0
        }
        set h0 [lindex $widths $k-1]
        set h1 [lindex $widths $k]
        set w1 [expr {2 * $h1 + $h0}]
        set w2 [expr {$h1 + 2 * $h0}]
        return [expr {($w1 + $w2) / ($w1 / $left + $w2 / $right)}]
    }
    if {$k == 0} {
        set h0 [lindex $widths 0]
        set h1 [lindex $widths 1]
        set s0 [lindex $slopes 0]
        set s1 [lindex $slopes 1]
    } else {
        set h0 [lindex $widths end]
        set h1 [lindex $widths end-1]
        set s0 [lindex $slopes end]
        set s1 [lindex $slopes end-1]
    }
    set d [expr {((2 * $h0 + $h1) * $s0 - $h0 * $s1) / ($h0 + $h1)}]
    if {$d * $s0 <= 0} {
        return 0.0
    }
    if {$s0 * $s1 <= 0 && abs($d) > abs(3 * $s0)} {
        return [expr {3 * $s0}]
    }
    return $d
}

# Solve a small dense system by Gaussian elimination with partial pivoting.
# matrix is a list of rows.
proc numeric::solve {matrix rhs} {
    set n [llength $rhs]
    if {$n == 0 || [llength $matrix] != $n} {
        error "dense system of [llength $matrix] rows and [llength $rhs] right-hand sides"
    }
    set scale 0.0
    foreach row $matrix {
        if {[llength $row] != $n} {
            error "dense system row of [llength $row] values for $n unknowns"
        }
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $r
            }
        }
        if {abs([lindex $matrix $pivot $k]) <= 1e-12 * $scale} {
            error "dense system is singular at column $k"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $rhs $k]
            lset rhs $k [lindex $rhs $pivot]
            lset rhs $pivot $value
        }
        set diagonal [expr {double([lindex $matrix $k $k])}]
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set factor [expr {[lindex $matrix $r $k] / $diagonal}]
            for {set c $k} {$c < $n} {incr c} {
                lset matrix $r $c [expr {[lindex $matrix $r $c] - $factor * [lindex $matrix $k $c]}]
            }
            lset rhs $r [expr {[lindex $rhs $r] - $factor * [lindex $rhs $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [expr {double([lindex $rhs $k])}]
        for {set c [expr {$k + 1}]} {$c < $n} {incr c} {
            set sum [expr {$sum - [lindex $matrix $k $c] * [lindex $x $c]}]
        }
        lset x $k [expr {$sum / [lindex $matrix $k $k]}]
    }
    return $x
}
