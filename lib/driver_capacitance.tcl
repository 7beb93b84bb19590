# Driver capacitance of a CCS arc: the output capacitance that the playback
# puts behind the stored vectors, fitted on resistively shielded nets

package require allcorner::deck
package require allcorner::driver
package require allcorner::numeric
package require allcorner::playback
package provide allcorner::driver_capacitance 1.0

namespace eval driver_capacitance {
    # Calibration nets: the near capacitor and the far one as positions on
    # the CCS load axis, the resistor in units of the cell's own drive
    # resistance
    variable nets {
        {near 1 resistance 1.0 far end-1}
        {near 1 resistance 4.0 far middle}
    }
    # Share of the swing the fit takes, and its sampling step
    variable from 0.2
    variable to 0.9
    variable sample 0.01
    # Half-width of the slope estimate (ps)
    variable slope_span 0.5
    # Coarse scan over [0, the middle stored load], then golden-section steps
    variable scan 24
    variable steps 40
}

# Drive resistance (kOhm): the NLDM delay's slope (ps per fF) between the
# middle and the second-heaviest CCS load at the slew, mean of the edges
proc driver_capacitance::drive_resistance {tables slew loads} {
    set middle [lindex $loads [expr {[llength $loads] / 2}]]
    set heavy [lindex $loads end-1]
    if {$heavy <= $middle} {
        error "driver capacitance: the CCS loads $loads have no load between the middle one and the heaviest"
    }
    set slopes {}
    foreach name {cell_rise cell_fall} {
        if {![dict exists $tables $name]} {
            error "driver capacitance: no $name table"
        }
        set table [dict get $tables $name]
        set row [lsearch -exact -real [dict get $table index_1] $slew]
        set near [lsearch -exact -real [dict get $table index_2] $middle]
        set far [lsearch -exact -real [dict get $table index_2] $heavy]
        if {$row < 0 || $near < 0 || $far < 0} {
            error "driver capacitance: $name has no entry at $slew ps and $middle or $heavy fF"
        }
        set values [lindex [dict get $table values] $row]
        lappend slopes [expr {([lindex $values $far] - [lindex $values $near]) / ($heavy - $middle)}]
    }
    set resistance [expr {([lindex $slopes 0] + [lindex $slopes 1]) / 2.0}]
    if {$resistance <= 0} {
        error "driver capacitance: the delay does not grow with the load at $slew ps ($slopes ps/fF)"
    }
    return $resistance
}

# The calibration nets of a CCS load axis: {cnear R cfar} in fF and kOhm
proc driver_capacitance::calibration_nets {loads resistance} {
    variable nets
    set middle [expr {[llength $loads] / 2}]
    return [lmap net $nets {
        set far [dict get $net far]
        list [lindex $loads [dict get $net near]] \
            [format %.4g [expr {[dict get $net resistance] * $resistance}]] \
            [lindex $loads [expr {$far eq "middle" ? $middle : $far}]]
    }]
}

# The driver deck with its load capacitor replaced by a pi net
proc driver_capacitance::circuit {context net} {
    lassign $net near resistance far
    set load "cl QL 0 {cload}"
    set lines [split [dict get $context circuit] \n]
    set at [lsearch -all -exact [lmap line $lines {string trim $line}] $load]
    if {[llength $at] != 1} {
        error "the deck circuit of [dict get $context cell] has [llength $at] lines '$load' instead of 1"
    }
    set pi [list "cnear QL 0 ${near}f" "rnet QL far ${resistance}k" "cfar far 0 ${far}f"]
    return [join [lreplace $lines [lindex $at 0] [lindex $at 0] {*}$pi] \n]
}

proc driver_capacitance::point {context arc net factor tmax} {
    lassign $net near resistance far
    set point [driver::point $context $arc [dict get $arc slew] [expr {$near + $far}] $factor $tmax]
    return [dict replace $point id [format pi%g_%g_%g $near $resistance $far] net $net]
}

proc driver_capacitance::remake {context arc point change} {
    return [point $context $arc [dict get $point net] [dict get $change factor] [dict get $change tmax]]
}

# Samples of the driver pin along one edge of a calibration run: every
# sample step of the swing from the fitted share's start to its end, as
# {t share current slope} with t from the clock's threshold crossing (ps),
# the current into the net (mA) and dV/dt (V/ps), both signed as ngspice
# gives them
proc driver_capacitance::samples {times currents voltages start end clock vdd edge} {
    variable from
    variable to
    variable sample
    variable slope_span
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set rail [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set window_times {}
    set window_currents {}
    set window_voltages {}
    foreach t $times i $currents v $voltages {
        if {$t >= $start && $t <= $end} {
            lappend window_times $t
            lappend window_currents $i
            lappend window_voltages $v
        }
    }
    if {[llength $window_times] < 3} {
        error "the $edge window holds [llength $window_times] samples"
    }

    set samples {}
    set k 1
    set count [expr {int(round(($to - $from) / $sample))}]
    for {set n 0} {$n <= $count} {incr n} {
        set share [expr {$from + $n * $sample}]
        set level [expr {$rail + $sign * $share * $vdd}]
        while {$k < [llength $window_times]
                && !($sign * ([lindex $window_voltages $k] - $level) >= 0
                     && $sign * ([lindex $window_voltages $k-1] - $level) < 0)} {
            incr k
        }
        if {$k >= [llength $window_times]} {
            error [format "the pin never reaches %g %% of its %s swing" [expr {100 * $share}] $edge]
        }
        set t0 [lindex $window_times $k-1]
        set v0 [lindex $window_voltages $k-1]
        set part [expr {($level - $v0) / ([lindex $window_voltages $k] - $v0)}]
        set t [expr {$t0 + $part * ([lindex $window_times $k] - $t0)}]
        set i0 [lindex $window_currents $k-1]
        set current [expr {$i0 + $part * ([lindex $window_currents $k] - $i0)}]
        set before [numeric::linear $window_times $window_voltages [expr {$t - $slope_span}]]
        set after [numeric::linear $window_times $window_voltages [expr {$t + $slope_span}]]
        lappend samples [list [expr {$t - $clock}] $share $current [expr {($after - $before) / (2.0 * $slope_span)}]]
    }
    return $samples
}

# Post-processing of a calibration run: the samples of each edge
proc driver_capacitance::post {point values wave} {
    set vdd [dict get $point vdd]
    lassign [spice::read_wave $wave 2] times currents voltages
    set times [lmap t $times {expr {$t * 1e12}}]
    set currents [lmap i $currents {expr {$i * 1e3}}]
    set result [dict create]
    dict for {edge window} [dict get $point windows] {
        foreach name {in v0 v1} {
            if {![dict exists $values ${name}_$edge]} {
                error "run printed no ${name}_$edge"
            }
        }
        set before [expr {$edge eq "rise" ? 0.0 : $vdd}]
        set after [expr {$vdd - $before}]
        foreach name {v0 v1} rail [list $before $after] {
            if {abs([dict get $values ${name}_$edge] - $rail) > $driver::settle_fraction * $vdd} {
                error "unsettled: the pin's $edge edge has $name [dict get $values ${name}_$edge] V, not the rail $rail V"
            }
        }
        lassign $window start end
        dict set result $edge [samples $times $currents $voltages $start $end \
            [expr {[dict get $values in_$edge] * 1e12}] $vdd $edge]
    }
    return $result
}

# Sum of squared misses of the source current: what the lookup on the
# curves gives with capacitance behind them, against the pin's current
# plus capacitance times its slope
proc driver_capacitance::cost {curves samples capacitance vdd sign} {
    set behind [playback::behind $curves $capacitance]
    set total 0.0
    foreach sample $samples {
        lassign $sample t share current slope
        set source [playback::equal_voltage $behind $t $share $vdd $sign]
        set total [expr {$total + pow($source - $current - $capacitance * $slope, 2)}]
    }
    return $total
}

# The capacitance of least cost on [0, largest]: a scan, then golden
# section around the best scan point. A best point on the upper bound
# fails, because the stored curves then disagree with the nets beyond any
# output capacitance the cell can have. Returns {capacitance C rms R}.
proc driver_capacitance::fit {curves samples largest vdd sign} {
    variable scan
    variable steps
    if {![llength $samples]} {
        error "driver capacitance fit has no samples"
    }
    if {![string is double -strict $largest] || $largest <= 0} {
        error "driver capacitance fit has no upper bound above 0 fF"
    }
    set costs {}
    for {set k 0} {$k <= $scan} {incr k} {
        lappend costs [cost $curves $samples [expr {$largest * $k / double($scan)}] $vdd $sign]
    }
    set best 0
    for {set k 1} {$k <= $scan} {incr k} {
        if {[lindex $costs $k] < [lindex $costs $best]} {
            set best $k
        }
    }
    if {$best == $scan} {
        error [format "driver capacitance fit ends on its upper bound of %g fF" $largest]
    }

    set low [expr {$largest * max($best - 1, 0) / double($scan)}]
    set high [expr {$largest * ($best + 1) / double($scan)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set left_cost [cost $curves $samples $left $vdd $sign]
    set right_cost [cost $curves $samples $right $vdd $sign]
    for {set k 0} {$k < $steps} {incr k} {
        if {$left_cost <= $right_cost} {
            set high $right
            set right $left
            set right_cost $left_cost
            set left [expr {$high - $ratio * ($high - $low)}]
            set left_cost [cost $curves $samples $left $vdd $sign]
        } else {
            set low $left
            set left $right
            set left_cost $right_cost
            set right [expr {$low + $ratio * ($high - $low)}]
            set right_cost [cost $curves $samples $right $vdd $sign]
        }
    }
    set capacitance [expr {($low + $high) / 2.0}]
    set rms [expr {sqrt([cost $curves $samples $capacitance $vdd $sign] / [llength $samples])}]
    return [dict create capacitance $capacitance rms $rms]
}

# Curves of one edge at one slew row of the written vectors, on the
# playback's time axis
proc driver_capacitance::curves {vectors slew vdd middle sign} {
    set row [lmap vector $vectors {
        if {[dict get $vector slew] != $slew} continue
        set vector
    }]
    if {![llength $row]} {
        error "driver capacitance: no vectors at $slew ps"
    }
    set rows [playback::rows $row $sign]
    return [dict get [playback::blend $rows $slew $middle $vdd $sign] curves]
}

# The driver capacitance of each edge of a CCS arc from two calibration runs
# at the middle slew of the CCS grid. arc is the arc's run grid, tables its
# NLDM tables and ccs its written vectors by edge. Returns {EDGE {capacitance
# C rms R peak P}} and the nets as {nets {{CNEAR R CFAR} ...} slew S}.
proc driver_capacitance::measure {context arc ccs_grid tables ccs} {
    set slews [dict get $ccs_grid slews]
    set loads [dict get $ccs_grid loads]
    set slew [lindex $slews [expr {[llength $slews] / 2}]]
    set nets [calibration_nets $loads [drive_resistance $tables $slew $loads]]
    set factor [driver::corner_factor $context $arc]
    set own [dict replace $arc slew $slew]

    set points {}
    set runs {}
    foreach net $nets {
        set net_context [dict replace $context circuit [circuit $context $net]]
        set point [point $net_context $own $net $factor $driver::tmax]
        set entry [dict get [deck::run_points $net_context [list $point] driver_capacitance::post \
            [list driver_capacitance::remake $net_context $own]] [dict get $point id]]
        if {![dict exists $entry result]} {
            error "driver capacitance run [dict get $point id] of [dict get $context cell] has no result: [dict get $entry void]"
        }
        lappend runs [dict get $entry result]
    }

    set vdd [dict get $context corner vdd]
    set conventions [dict get $context conventions]
    set result [dict create nets $nets slew $slew]
    foreach edge {rise fall} {
        set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
        set middle [expr {[dict get $conventions output_threshold_pct_$edge] / 100.0}]
        if {$edge eq "fall"} {
            set middle [expr {1.0 - $middle}]
        }
        set curves [curves [dict get $ccs $edge] $slew $vdd $middle $sign]
        set samples [concat {*}[lmap run $runs {dict get $run $edge}]]
        set peak 0.0
        foreach sample $samples {
            set peak [expr {max($peak, abs([lindex $sample 2]))}]
        }
        set fitted [fit $curves $samples [lindex $loads [expr {[llength $loads] / 2}]] $vdd $sign]
        dict set result $edge [dict merge $fitted [dict create peak $peak]]
    }
    return $result
}
