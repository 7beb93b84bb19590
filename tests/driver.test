# Tests for lib/driver.tcl: CCS vector reduction and hand checks at one real point

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::build

set scratch [file join $repo build tests driver]
file delete -force $scratch
file mkdir $scratch

# A smooth output current pulse: a rise over about 10 ps and an exponential
# tail, sampled every 0.5 ps as ngspice writes it at a 0.5 ps maximum step
proc smooth_pulse {peak_time tau scale} {
    set times {}
    set currents {}
    for {set k 0} {$k <= 800} {incr k} {
        set t [expr {$k * 0.5}]
        set x [expr {$t - 20.0}]
        set i [expr {$x <= 0 ? 0.0 : $scale * ($x / $peak_time) * exp(1.0 - $x / $peak_time) * exp(-$x / $tau)}]
        lappend times $t
        lappend currents $i
    }
    return [list $times $currents]
}

# The run of a dense waveform on the load its charge takes through 0.7 V:
# its 10, 50 and 90 % times are the anchors and its slew the transition
proc dense_run {times currents sign {points 12}} {
    set charge [vector::integral $times $currents]
    set anchors [lmap share {0.1 0.5 0.9} {
        list [vector::charge_crossing $times $currents [expr {$share * $charge}]] $share
    }]
    dict create load [expr {abs($charge) / 0.7}] vdd 0.7 sign $sign charge $charge \
        crossing [lindex $anchors 1 0] transition [expr {[lindex $anchors 2 0] - [lindex $anchors 0 0]}] \
        middle 0.5 from 0.1 to 0.9 anchors $anchors points $points
}

# The pulse from its first sample above 1 uA, where the onset would start it
proc from_rise {pulse} {
    lassign $pulse times currents
    set first [lsearch -exact [lmap i $currents {expr {$i > 0.001}}] 1]
    list [lrange $times $first end] [lrange $currents $first end]
}

proc negate {values} {
    lmap value $values {expr {-$value}}
}

test driver-3.1 {smooth pulse on either edge: the run's 12 or 16 points, the thresholds as knots, and every check passed} -body {
    lassign [from_rise [smooth_pulse 8.0 15.0 0.05]] times currents
    set results {}
    foreach {sign points} {1 12 -1 12 1 16 -1 16} {
        set signed [expr {$sign > 0 ? $currents : [negate $currents]}]
        set run [dense_run $times $signed $sign $points]
        set reduced [driver::reduce $times $signed $run]
        set knots [lmap anchor [dict get $run anchors] {
            expr {[lsearch -exact -real [dict get $reduced times] [format %.2f [lindex $anchor 0]]] >= 0}
        }]
        set errors [dict get $reduced errors]
        lappend results [llength [dict get $reduced times]] $knots \
            [expr {abs([dict get $errors slew_error]) < 0.001}] [expr {abs([dict get $errors charge_error]) < 0.001}]
    }
    set results
} -result {12 {1 1 1} 1 1 12 {1 1 1} 1 1 16 {1 1 1} 1 1 16 {1 1 1} 1 1}

test driver-3.2 {the first and last points hold the simulated currents} -body {
    lassign [from_rise [smooth_pulse 8.0 15.0 0.05]] times currents
    set reduced [driver::reduce $times $currents [dense_run $times $currents 1]]
    list [lindex $times 0] [lindex [dict get $reduced currents] 0] [format %.6f [lindex $currents 0]] \
        [lindex [dict get $reduced currents] end] [format %.6f [lindex $currents end]]
} -result {20.5 0.007718 0.007718 0.000000 0.000000}

test driver-3.3 {hand check: a constant current into a capacitor is a straight ramp of 0.8 C V / I between 10 and 90 %} -body {
    # 0.05 mA into 10 fF through 0.7 V takes 140 ps, so 10 to 90 % is
    # 112 ps; the current then stops
    set times {}
    set currents {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 0.5}]
        lappend times $t
        lappend currents [expr {$t <= 140.0 ? 0.05 : 0.0}]
    }
    set run [dict create load 10.0 vdd 0.7 sign 1 charge 7.0 crossing 70.0 transition 112.0 \
        middle 0.5 from 0.1 to 0.9 anchors {{14.0 0.1} {70.0 0.5} {126.0 0.9}} points 12]
    set reduced [driver::reduce [lrange $times 1 end] [lrange $currents 1 end] $run]
    set charges [vector::point_charges [dict get $reduced times] [dict get $reduced currents] 1]
    set low [vector::point_crossing [dict get $reduced times] $charges 0.7]
    set high [vector::point_crossing [dict get $reduced times] $charges 6.3]
    list [format %.3f [expr {$high - $low}]] [expr {abs(($high - $low) / 112.0 - 1.0) < 0.01}]
} -result {112.000 1}

test driver-3.11 {an output that settles on the rail: the whole charge is held short of C * VDD by the rounding the printed currents can add, so the next-to-last point stays short of the rail, on either edge} -body {
    # 0.05 mA into 10 fF through 0.7 V over 140 ps, then a tail of 0.1 nA
    # either way to 400 ps, which prints as zero; the run's charge is C * VDD
    set times {}
    set currents {}
    for {set k 1} {$k <= 800} {incr k} {
        set t [expr {$k * 0.5}]
        lappend times $t
        lappend currents [expr {$t <= 140.0 ? 0.05 : ($k % 2 ? 1e-7 : -1e-7)}]
    }
    set results {}
    foreach sign {1 -1} {
        set signed [lmap i $currents {expr {$sign * $i}}]
        set run [dict create load 10.0 vdd 0.7 sign $sign charge [expr {$sign * 7.0}] crossing 70.0 transition 112.0 \
            middle 0.5 from 0.1 to 0.9 anchors {{14.0 0.1} {70.0 0.5} {126.0 0.9}} points 12]
        set reduced [driver::reduce $times $signed $run]
        set charges [vector::point_charges [dict get $reduced times] [dict get $reduced currents] $sign]
        lappend results [expr {[lindex $charges end-1] < 7.0}] [expr {[lindex $charges end] <= 7.0}] \
            [expr {7.0 - [lindex $charges end] <= 400.0 * 1e-6}]
    }
    set results
} -result {1 1 1 1 1 1}

test driver-3.4 {the larger of two peaks is kept, in either order} -body {
    set results {}
    foreach {first second} {0.05 0.02 0.02 0.05} {
        set times {}
        set currents {}
        for {set k 0} {$k <= 400} {incr k} {
            set t [expr {$k * 0.5}]
            lappend times $t
            lappend currents [expr {$first * exp(-((($t - 50.0) / 4.0) ** 2)) + $second * exp(-((($t - 120.0) / 4.0) ** 2)) + 1e-6}]
        }
        set reduced [driver::reduce [lrange $times 1 end] [lrange $currents 1 end] \
            [dense_run [lrange $times 1 end] [lrange $currents 1 end] 1]]
        set peak [expr {$first > $second ? 50.0 : 120.0}]
        lappend results [llength [lsearch -all -real -exact [dict get $reduced times] $peak]]
    }
    set results
} -result {1 1}

test driver-3.5 {mismatched, too short, anchorless or countless input fails} -body {
    lassign [smooth_pulse 8.0 15.0 0.05] times currents
    set run [dense_run $times $currents 1]
    list [catch {driver::reduce {0 1 2} {0 1} $run} message] $message \
        [catch {driver::reduce {0 1} {0 1} $run}] \
        [catch {driver::reduce $times $currents [dict remove $run anchors]} message] $message \
        [catch {driver::reduce $times $currents [dict replace $run anchors {{500.0 0.5}}]} message] $message \
        [catch {driver::reduce $times $currents [dict remove $run points]} message] $message
} -result {1 {vector reduction needs matching times and currents} 1 1 {vector reduction has no anchors} 1 {vector anchor at 500.0 ps lies outside the waveform} 1 {vector reduction has no points}}

test driver-3.6 {the old reduction's vector of a pulse is 4 % long on its own slew and the checks refuse it; the reduction now keeps it} -body {
    source [file join $repo tests cases vectors old_reduction.tcl]
    lassign [smooth_pulse {*}$old_pulse] times currents
    set run [dense_run $times $currents 1]
    set swing [expr {[dict get $run load] * 0.7}]
    set charges [vector::point_charges $old_times $old_currents 1]
    set old_slew [expr {[vector::point_crossing $old_times $charges [expr {0.9 * $swing}]] \
        - [vector::point_crossing $old_times $charges [expr {0.1 * $swing}]]}]
    set reduced [driver::reduce {*}[from_rise [list $times $currents]] $run]
    list [format %+.1f [expr {100 * ($old_slew / [dict get $run transition] - 1.0)}]] \
        [catch {vector::check $old_times $old_currents $run}] \
        [expr {abs([dict get $reduced errors slew_error]) < 0.01}]
} -result {+4.3 1 1}

test driver-3.7 {an end current against the edge: the point before it is held so the last segment still drives the edge} -body {
    # The pulse's tail ends 3 nA against the edge, and rounds to -0.000003
    lassign [from_rise [smooth_pulse 8.0 15.0 0.05]] times currents
    set currents [lreplace $currents end end -0.000003]
    set results {}
    foreach sign {1 -1} {
        set signed [expr {$sign > 0 ? $currents : [negate $currents]}]
        set reduced [driver::reduce $times $signed [dense_run $times $signed $sign]]
        lappend results [lrange [dict get $reduced currents] end-1 end]
    }
    set results
} -result {{0.000004 -0.000003} {-0.000004 0.000003}}

test driver-3.8 {a reduced vector holds the written formats} -body {
    lassign [from_rise [smooth_pulse 8.0 15.0 0.05]] times currents
    set reduced [driver::reduce $times $currents [dense_run $times $currents 1]]
    list [llength [lsearch -all -not -regexp [dict get $reduced times] {^-?[0-9]+\.[0-9]{2}$}]] \
        [llength [lsearch -all -not -regexp [dict get $reduced currents] {^-?[0-9]+\.[0-9]{6}$}]]
} -result {0 0}

test driver-3.10 {anchors in time order with their share of the swing: a falling output makes 10 % at the upper threshold} -body {
    set levels [dict create vin 0.35 vout 0.35 vlo 0.07 vhi 0.63]
    lmap edge {rise fall} times {{vlo 110e-12 vout 120e-12 vhi 135e-12} {vlo 135e-12 vout 120e-12 vhi 110e-12}} {
        lmap anchor [driver::anchors $levels $edge 0.7 $times 100.0] {
            list [format %.2f [lindex $anchor 0]] [format %.2f [lindex $anchor 1]]
        }
    }
} -result {{{10.00 0.10} {20.00 0.50} {35.00 0.90}} {{10.00 0.10} {20.00 0.50} {35.00 0.90}}}

test driver-3.9 {an anchor whose dense crossing lies 0.049 ps away passes, 0.051 ps fails; on a 100 ps slew the bound is 0.1 ps} -body {
    lassign [smooth_pulse 8.0 15.0 0.05] times currents
    set run [dense_run $times $currents 1]
    set cv [expr {[dict get $run load] * 0.7}]
    set results {}
    foreach {shift transition} {0.049 20.0 0.051 20.0 0.099 100.0 0.101 100.0} {
        set anchors [dict get $run anchors]
        lset anchors 0 0 [expr {[lindex $anchors 0 0] + $shift}]
        lappend results [catch {driver::check_anchors $times $currents $anchors 1 $cv $transition rise} message]
    }
    list $results [string match "unsettled: output rise reaches 10 % of its charge at *" $message]
} -result {{0 1 0 1} 1}

# A piecewise-linear current through the knots {time current ...}, held
# after the last one, sampled every 0.1 ps up to 150 ps
proc knot_wave {knots} {
    set times {}
    set currents {}
    for {set k 0} {$k <= 1500} {incr k} {
        set t [expr {$k * 0.1}]
        set i [lindex $knots end]
        foreach {t0 i0} [lrange $knots 0 end-2] {t1 i1} [lrange $knots 2 end] {
            if {$t1 ne "" && $t >= $t0 && $t <= $t1} {
                set i [expr {$i0 + ($i1 - $i0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        lappend times $t
        lappend currents $i
    }
    return [list $times $currents]
}

# The clock's feedthrough ahead of the output's edge: the current dips to
# -0.0125 mA over 10 to 30 ps (-0.125 fC), then climbs at 0.01 mA/ps from
# 30 ps and holds 0.1 mA from 40 ps. The charge after 30 ps is
# -0.125 + 0.005 (t - 30)^2, so it comes back through zero at 35 ps, where
# the current is 0.05 mA.
set feedthrough {0 0 10 0 20 -0.0125 30 0 40 0.1}

test driver-7.1 {onset: the charge comes back through zero, on a rising and a falling edge} -body {
    lassign [knot_wave $feedthrough] times currents
    set crossing [vector::charge_crossing $times $currents 5.0]
    lassign [driver::onset $times $currents 1.0 $crossing] rise_time rise_current
    set negated [lmap i $currents {expr {-$i}}]
    lassign [driver::onset $times $negated -1.0 $crossing] fall_time fall_current
    list [format %.4f $rise_time] [format %.4f $rise_current] [format %.4f $fall_time] [format %.4f $fall_current]
} -result {35.0000 0.0500 35.0000 -0.0500}

test driver-7.2 {onset: the waveform cut there keeps the whole charge and the 50 % time} -body {
    lassign [knot_wave $feedthrough] times currents
    set whole [vector::integral $times $currents]
    set half [vector::charge_crossing $times $currents [expr {0.5 * $whole}]]
    lassign [driver::onset $times $currents 1.0 $half] onset current
    set kept_times [list $onset]
    set kept_currents [list $current]
    foreach t $times i $currents {
        if {$t > $onset} {
            lappend kept_times $t
            lappend kept_currents $i
        }
    }
    list [expr {abs([vector::integral $kept_times $kept_currents] - $whole) < 1e-9}] \
        [expr {abs([vector::charge_crossing $kept_times $kept_currents [expr {0.5 * $whole}]] - $half) < 1e-9}]
} -result {1 1}

test driver-7.3 {onset: the last return through zero is taken, whichever dip is the deeper} -body {
    # Two dips of -0.1 and -0.05 fC around a bump that lifts the charge above
    # zero between them; either way round the charge ends at -0.025 fC at
    # 30 ps and comes back through zero at 30 + sqrt(0.5) ps, on a climb of
    # 0.1 mA/ps
    set results {}
    foreach {first bump second} {0.02 0.025 0.01 0.01 0.025 0.02} {
        lassign [knot_wave [list 0 0 5 -$first 10 0 15 $bump 20 0 25 -$second 30 0 31 0.1]] times currents
        set crossing [vector::charge_crossing $times $currents 5.0]
        lappend results [format %.3f [lindex [driver::onset $times $currents 1.0 $crossing] 0]]
    }
    set results
} -result {30.707 30.707}

test driver-7.4 {onset: a crossing just before the charge's return through zero fails, just after passes} -body {
    lassign [knot_wave $feedthrough] times currents
    list [catch {driver::onset $times $currents 1.0 34.85} message] $message \
        [catch {driver::onset $times $currents 1.0 35.05}]
} -result {1 {the output's charge never goes below zero and back before its 50 % crossing at 34.85 ps} 0}

test driver-7.8 {onset: a window whose charge never goes below zero fails, also when it only touches zero, and a just negative one passes} -body {
    set results {}
    foreach dip {0 0.0 -0.0001} {
        lassign [knot_wave [list 0 0 10 $dip 20 0 30 0.1 40 0.1]] times currents
        set crossing [vector::charge_crossing $times $currents 0.5]
        lappend results [catch {driver::onset $times $currents 1.0 $crossing} message]
    }
    lappend results [format %.3f [lindex $message 0]]
    lassign [knot_wave {0 0 10 0.01 20 0.05 30 0.1}] times currents
    lappend results [catch {driver::onset $times $currents 1.0 25.0} message] $message
} -result {1 1 0 20.447 1 {the output's charge never goes below zero and back before its 50 % crossing at 25.0 ps}}

test driver-7.5 {onset: mismatched or too short input fails} -body {
    list [catch {driver::onset {0 1 2} {0 1} 1.0 1.0} message] $message \
        [catch {driver::onset {0} {0} 1.0 1.0}]
} -result {1 {onset needs matching times and currents} 1}

# Output of a probe run at VDD 0.7 V: QN rises over 110 to 130 ps in the
# rise window (100 to 300 ps) and falls over 410 to 430 ps in the fall window
# (400 to 600 ps). After each ramp it stays 'offset' V short of its rail
# until 'tail_end' ps after the ramp's start. Samples are 0.1 ps apart.
proc probe_wave {path offset tail_end} {
    set handle [open $path w]
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 0.1 + 0.037}]
        set start [expr {$t < 400.0 ? 110.0 : 410.0}]
        set x [expr {min(max(($t - $start) / 20.0, 0.0), 1.0)}]
        set v [expr {0.7 * $x}]
        if {$x >= 1.0 && $t < $start + $tail_end} {
            set v [expr {$v - $offset}]
        }
        if {$t >= 400.0} {
            set v [expr {0.7 - $v}]
        }
        set s [expr {$t * 1e-12}]
        puts $handle [format "%.9e 0 %.9e %.9e" $s $s $v]
    }
    close $handle
    return [dict create in_rise 112e-12 v1_rise 0.7 in_fall 412e-12 v1_fall 0.0]
}

set probe_point [dict create vdd 0.7 windows {rise {100.0 300.0} fall {400.0 600.0}}]
set probe_path [file join $scratch probe.dat]

test driver-5.1 {a probe's settling runs from the clock's crossing to the last sample off the rail by more than 0.5 % of VDD} -body {
    # 3.4 mV stays inside the band of 3.5 mV, 3.6 mV leaves it until 150 ps
    # after the ramp's start
    set results {}
    foreach offset {0.0034 0.0036} {
        set values [probe_wave $probe_path $offset 150.0]
        set times [driver::settling $probe_point $values $probe_path]
        lappend results [format %.1f [dict get $times rise]] [format %.1f [dict get $times fall]]
    }
    set results
} -result {17.8 17.8 147.9 147.9}

test driver-5.2 {a probe that ends off its rail is unsettled, just past the limit on either edge} -body {
    set values [probe_wave $probe_path 0.0 0.0]
    lmap change {{v1_rise 0.6966} {v1_rise 0.6964} {v1_fall 0.0034} {v1_fall 0.0036}} {
        catch {driver::settling $probe_point [dict replace $values {*}$change] $probe_path}
    }
} -result {0 1 0 1}

test driver-5.3 {a probe without its crossing, or whose output does not move after it, fails} -body {
    set values [probe_wave $probe_path 0.0 0.0]
    list [catch {driver::settling $probe_point [dict remove $values in_fall] $probe_path} message] $message \
        [catch {driver::settling $probe_point [dict replace $values in_rise 200e-12] $probe_path} message] $message
} -result {1 {run printed no in_fall} 1 {output rise does not move after the clock's 50 % crossing at 200.0 ps}}

test driver-6.1 {the window factor is the corner's settling over the reference's, never below 1} -body {
    list [deck::window_factor {a 100.0} {a 99.0}] [deck::window_factor {a 100.0} {a 100.0}] \
        [deck::window_factor {a 100.0} {a 101.0}]
} -result {1.0 1.0 1.01}

test driver-6.2 {the greatest ratio of unequal probes is taken, in either order} -body {
    list [deck::window_factor {a 100.0 b 200.0} {a 150.0 b 240.0}] \
        [deck::window_factor {a 200.0 b 100.0} {a 240.0 b 150.0}] \
        [deck::window_factor {a 100.0 b 200.0} {a 120.0 b 300.0}]
} -result {1.5 1.5 1.5}

test driver-6.3 {a missing or garbled settling time fails} -body {
    lmap pair {
        {{} {}} {{a 100.0} {}} {{a 100.0} {a 120.0 b 90.0}} {{a 100.0} {a abc}}
        {{a 0} {a 120.0}} {{a 100.0} {a -5.0}}
    } {
        catch {deck::window_factor {*}$pair} message
        set message
    }
} -result {{no reference settling times} {probe a has no settling time at the corner} {probe b has no reference settling time} {settling time 'abc' of probe a is not a positive number} {settling time '0' of probe a is not a positive number} {settling time '-5.0' of probe a is not a positive number}}

# Driver capacitance

# NLDM delay tables on the kit's wide load index: the delay grows by the
# given ps per fF with the load and by a quarter of the slew
proc delay_tables {rise_slope fall_slope} {
    set slews {5 10 20 40 80 160 320}
    set loads {1.44 2.88 5.76 11.52 23.04 46.08 92.16}
    set tables {}
    foreach name {cell_rise cell_fall} slope [list $rise_slope $fall_slope] {
        dict set tables $name [dict create index_1 $slews index_2 $loads values [lmap slew $slews {
            lmap load $loads {expr {20.0 + $slew / 4.0 + $slope * $load}}
        }]]
    }
    return $tables
}
set wide_ccs_loads {1.44 2.88 11.52 46.08 92.16}

test driver-9.1 {drive resistance: the mean delay slope of both edges between the middle and the second-heaviest CCS load, with the edges either way round} -body {
    lmap {rise fall} {2.0 3.0 3.0 2.0 1.001 -1.0} {
        format %.4f [driver_capacitance::drive_resistance [delay_tables $rise $fall] 40 $wide_ccs_loads]
    }
} -result {2.5000 2.5000 0.0005}

test driver-9.2 {drive resistance: a flat or falling delay, a missing table, or a slew or load the table lacks fails} -body {
    set results {}
    foreach {tables slew loads} [list \
            [delay_tables 0.0 0.0] 40 $wide_ccs_loads \
            [delay_tables 1.0 -1.0] 40 $wide_ccs_loads \
            [delay_tables -2.0 -3.0] 40 $wide_ccs_loads \
            [dict remove [delay_tables 2.0 3.0] cell_fall] 40 $wide_ccs_loads \
            [delay_tables 2.0 3.0] 30 $wide_ccs_loads \
            [delay_tables 2.0 3.0] 40 {1.44 2.88 11.52 50 92.16} \
            [delay_tables 2.0 3.0] 40 {1.44 11.52 11.52}] {
        catch {driver_capacitance::drive_resistance $tables $slew $loads} message
        lappend results $message
    }
    set results
} -result {{driver capacitance: the delay does not grow with the load at 40 ps (0.0 0.0 ps/fF)} {driver capacitance: the delay does not grow with the load at 40 ps (1.0 -1.0 ps/fF)} {driver capacitance: the delay does not grow with the load at 40 ps (-2.0 -3.0 ps/fF)} {driver capacitance: no cell_fall table} {driver capacitance: cell_rise has no entry at 30 ps and 11.52 or 46.08 fF} {driver capacitance: cell_rise has no entry at 40 ps and 11.52 or 50 fF} {driver capacitance: the CCS loads 1.44 11.52 11.52 have no load between the middle one and the heaviest}}

test driver-9.3 {calibration nets of DFFHQNx3's CCS loads at 1 kOhm: the second-lightest load at the pin, the second-heaviest behind R and the middle one behind 4 R} -body {
    driver_capacitance::calibration_nets $wide_ccs_loads 1.0
} -result {{2.88 1 46.08} {2.88 4 11.52}}

test driver-9.4 {the calibration circuit replaces the one load capacitor line with the pi net; none or two such lines fail} -body {
    set text "* deck\nxdut VSS VDD CLK D QN DFFHQNx3_ASAP7_75t_R\nvq QN QL 0\ncl QL 0 {cload}\n.tran 0.01p {tstop} 0 {tmax} uic\n"
    set context [dict create cell DFFHQNx3_ASAP7_75t_R circuit $text]
    set results [list [split [driver_capacitance::circuit $context {2.88 1 46.08}] \n]]
    foreach broken [list [string map {"cl QL" "cx QL"} $text] "$text  cl QL 0 {cload}\n"] {
        lappend results [catch {driver_capacitance::circuit [dict replace $context circuit $broken] {2.88 1 46.08}} message] $message
    }
    set results
} -result {{{* deck} {xdut VSS VDD CLK D QN DFFHQNx3_ASAP7_75t_R} {vq QN QL 0} {cnear QL 0 2.88f} {rnet QL far 1k} {cfar far 0 46.08f} {.tran 0.01p {tstop} 0 {tmax} uic} {}} 1 {the deck circuit of DFFHQNx3_ASAP7_75t_R has 0 lines 'cl QL 0 {cload}' instead of 1} 1 {the deck circuit of DFFHQNx3_ASAP7_75t_R has 2 lines 'cl QL 0 {cload}' instead of 1}}

# A driver pin that leaves its rail at 100 ps and moves 0.01 V/ps on a
# constant 0.01 mA until it has moved top V (0.7 V is the whole swing),
# sampled every 0.1 ps from 0 to 300 ps
proc pin_ramp {edge top} {
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set rail [expr {$edge eq "rise" ? 0.0 : 0.7}]
    set times {}
    set currents {}
    set voltages {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 0.1}]
        set moved [expr {min(max(($t - 100.0) * 0.01, 0.0), $top)}]
        lappend times $t
        lappend currents [expr {$sign * 0.01}]
        lappend voltages [expr {$rail + $sign * $moved}]
    }
    list $times $currents $voltages
}

test driver-9.5 {samples of a ramp: 71 from 20 to 90 % of the swing, t from the clock's crossing at 90 ps, the current and the slope, on both edges} -body {
    set results {}
    foreach edge {rise fall} sign {1.0 -1.0} {
        set samples [driver_capacitance::samples {*}[pin_ramp $edge 0.7] 50.0 250.0 90.0 0.7 $edge]
        set off 0
        foreach sample $samples {
            lassign $sample t share current slope
            if {abs($t - (10.0 + 70.0 * $share)) > 1e-6 || abs($current - $sign * 0.01) > 1e-9
                    || abs($slope - $sign * 0.01) > 1e-9} {
                incr off
            }
        }
        lappend results [llength $samples] $off [lmap value [lindex $samples 0] {format %.4f $value}] \
            [lmap value [lindex $samples end] {format %.4f $value}]
    }
    set results
} -result {71 0 {24.0000 0.2000 0.0100 0.0100} {73.0000 0.9000 0.0100 0.0100} 71 0 {24.0000 0.2000 -0.0100 -0.0100} {73.0000 0.9000 -0.0100 -0.0100}}

test driver-9.6 {samples: a pin that reaches 90.1 % of its swing passes, one that stops at 89.9 % fails, on both edges; a window of under three points fails} -body {
    set results {}
    foreach edge {rise fall} {
        foreach top {0.6307 0.6293} {
            lappend results [catch {driver_capacitance::samples {*}[pin_ramp $edge $top] 50.0 250.0 90.0 0.7 $edge} message]
        }
    }
    lappend results $message [catch {driver_capacitance::samples {*}[pin_ramp rise 0.7] 50.0 50.15 90.0 0.7 rise} message] $message
} -result {0 1 0 1 {the pin never reaches 90 % of its fall swing} 1 {the rise window holds 2 samples}}

# Stored curves of a source J = a t (a = 0.001 mA/ps) behind C fF into
# loads of 1, 2, 4 and 8 fF: curve k carries J C_k / (C_k + C). Pins of 3
# and 6 fF behind the same source carry J - C dV/dt, sampled at every 1 %
# from 20 to 90 % of the swing, where each lies between two curves'
# passages.
proc source_curves {capacitance sign} {
    lmap load {1 2 4 8} {
        playback::curve $load {0.0 400.0} [list 0.0 [expr {$sign * 0.4 * $load / ($load + $capacitance)}]] $sign
    }
}

proc source_samples {capacitance sign} {
    set samples {}
    foreach pin {3.0 6.0} {
        for {set n 20} {$n <= 90} {incr n} {
            set share [expr {$n / 100.0}]
            set t [expr {sqrt(2.0 * $share * 0.7 * ($pin + $capacitance) / 0.001)}]
            set slope [expr {$sign * 0.001 * $t / ($pin + $capacitance)}]
            lappend samples [list $t $share [expr {$pin * $slope}] $slope]
        }
    }
    return $samples
}

test driver-9.7 {the fit recovers the capacitance behind the curves within 1e-3 fF, 0.5 and 2.5 fF on both edges} -body {
    set results {}
    foreach capacitance {0.5 2.5} {
        foreach sign {1.0 -1.0} {
            set fitted [driver_capacitance::fit [source_curves $capacitance $sign] \
                [source_samples $capacitance $sign] 4.0 0.7 $sign]
            lappend results [expr {abs([dict get $fitted capacitance] - $capacitance) < 1e-3}] \
                [expr {[dict get $fitted rms] < 1e-6}]
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test driver-9.8 {the fit fails at or past its upper bound, without samples, and on a bound of 0 or a garbled one} -body {
    set results {}
    foreach {capacitance largest} {4.0 4.0 5.0 4.0} {
        lappend results [catch {driver_capacitance::fit [source_curves $capacitance 1.0] \
            [source_samples $capacitance 1.0] $largest 0.7 1.0} message] $message
    }
    foreach {samples largest} [list {} 4.0 [source_samples 0.5 1.0] 0 [source_samples 0.5 1.0] four] {
        lappend results [catch {driver_capacitance::fit [source_curves 0.5 1.0] $samples $largest 0.7 1.0} message] $message
    }
    set results
} -result {1 {driver capacitance fit ends on its upper bound of 4 fF} 1 {driver capacitance fit ends on its upper bound of 4 fF} 1 {driver capacitance fit has no samples} 1 {driver capacitance fit has no upper bound above 0 fF} 1 {driver capacitance fit has no upper bound above 0 fF}}

# One real point of DFFHQNx1_ASAP7_75t_R at tt: slew 20 ps, load 2.88 fF
set liberty [kit::liberty_path R]
set conventions [kit::conventions $liberty]
set skeleton [kit::skeleton $liberty DFFHQNx1_ASAP7_75t_R]
set corner [corner::get tt [dict get $conventions nom_voltage]]
set context [deck::context DFFHQNx1_ASAP7_75t_R $corner $conventions $skeleton $scratch 2]
# The state-setting pulse the window probe measured on this cell at tt
dict set context state_pulse 73.88
set results [driver::characterise $context [dict create slews {20} loads {2.88} points 16]]
set point [dict get $results s20c2.88]

test driver-4.1 {hand check: the vector's charge is C times VDD, with the sign of its edge} -body {
    set vdd [dict get $corner vdd]
    set checks {}
    foreach edge {rise fall} sign {1 -1} {
        lassign [dict get $point result $edge vector] times currents
        set charge [vector::integral $times $currents]
        lappend checks [expr {abs($sign * $charge / (2.88 * $vdd) - 1.0) < 0.02}]
    }
    set checks
} -result {1 1}

test driver-4.2 {hand check: reference_time is the input ramp's 50 % crossing} -body {
    # A 20 ps slew between 10 and 90 % is a 25 ps ramp, so 50 % is 12.5 ps
    # after the ramp starts
    lmap edge {rise fall} {format %.3f [dict get $point result $edge reference_time]}
} -result {12.500 12.500}

# Second simulation: ngspice drives the load from a PWL current that holds
# the written vector, and the 50 % crossing must come at reference_time plus
# the NLDM delay of the same run. A PWL source holds its first value before
# its first point, so the vector is played from its own first time.
test driver-4.3 {second simulation: the vector alone gives the NLDM delay} -body {
    set vdd [dict get $corner vdd]
    set errors {}
    foreach edge {rise fall} {
        set data [dict get $point result $edge]
        lassign [dict get $data vector] times currents
        set first [lindex $times 0]
        set pwl [join [lmap t $times i $currents {format "%.6gp %.6gm" [expr {$t - $first}] $i}] " "]
        set start [expr {$edge eq "rise" ? 0.0 : $vdd}]
        set deck [file join $scratch playback_$edge.sp]
        set handle [open $deck w]
        puts $handle "* vector playback\ni1 0 out pwl($pwl)\ncl out 0 2.88f\n.ic v(out)=$start\n.tran 0.05p [expr {[lindex $times end] - $first}]p uic\n.control\nrun\nmeas tran t50 when v(out)=[expr {0.5 * $vdd}]\nprint t50\nquit\n.endc\n.end"
        close $handle
        set output [exec ngspice -b $deck 2>@1]
        regexp -line {^t50 = (\S+)$} $output -> t50
        set expected [expr {[dict get $data reference_time] + [dict get $data delay]}]
        lappend errors [expr {abs($t50 * 1e12 + $first - $expected) < 0.3}]
    }
    set errors
} -result {1 1}

test driver-4.6 {hand check: a real point's vector starts after the clock's ramp, where the output leaves its rail, and drives its edge from there} -body {
    # The 20 ps clock slew is a 25 ps ramp from the window's start
    lmap edge {rise fall} sign {1.0 -1.0} {
        lassign [dict get $point result $edge vector] times currents
        list [expr {[lindex $times 0] > 25.0}] \
            [expr {[lindex $times 0] < [dict get $point result $edge crossing]}] \
            [expr {$sign * [lindex $currents 0] > 0}]
    }
} -result {{1 1 1} {1 1 1}}

test driver-4.4 {NLDM and vector of a real point have the right edge} -body {
    set rise [dict get $point result rise]
    set fall [dict get $point result fall]
    list [expr {[dict get $rise delay] > 20 && [dict get $rise delay] < 200}] \
        [expr {[dict get $fall delay] > 20 && [dict get $fall delay] < 200}] \
        [expr {[dict get $rise charge] > 0}] [expr {[dict get $fall charge] < 0}]
} -result {1 1 1 1}

# Second reading of the output slew: the vector alone, integrated on its
# load as OpenSTA integrates it, must give the run's own 10 to 90 %
# transition
test driver-4.5 {the vector's own slew on its load matches the NLDM transition within 1 %} -body {
    lmap edge {rise fall} sign {1 -1} {
        set data [dict get $point result $edge]
        lassign [dict get $data vector] times currents
        set swing [expr {2.88 * [dict get $corner vdd]}]
        set charges [vector::point_charges $times $currents $sign]
        set slew [expr {[vector::point_crossing $times $charges [expr {0.9 * $swing}]] \
            - [vector::point_crossing $times $charges [expr {0.1 * $swing}]]}]
        list [expr {abs($slew / [dict get $data transition] - 1.0) < 0.01}] \
            [expr {abs([dict get $data slew_error]) < 0.01}]
    }
} -result {{1 1} {1 1}}

test driver-6.4 {at the reference corner the factor is exactly 1, so the windows stay those set for it} -body {
    driver::corner_factor $context [dict create slews {20} loads {2.88} points 16]
} -result 1.0

test driver-6.7 {a second ask for the same factor runs and reads nothing} -body {
    set runs [dict get $spice::stats runs]
    set cached [dict get $spice::stats cached]
    list [driver::corner_factor $context [dict create slews {20} loads {2.88} points 16]] \
        [expr {[dict get $spice::stats runs] - $runs}] [expr {[dict get $spice::stats cached] - $cached}]
} -result {1.0 0 0}

test driver-6.5 {a probe without a result fails the arc} -setup {
    set saved_factors $driver::factors
    set driver::factors {}
    rename deck::run_points real_run_points
    proc deck::run_points {context points post remake} {
        return [dict create [dict get [lindex $points 0] id] {void {unsettled: output rise ends at 0.6 V}}]
    }
} -body {
    driver::corner_factor $context [dict create slews {20} loads {2.88} points 16]
} -cleanup {
    rename deck::run_points {}
    rename real_run_points deck::run_points
    set driver::factors $saved_factors
} -returnCodes error -result {probe s20c2.88 at tt has no result: unsettled: output rise ends at 0.6 V}

test driver-6.6 {every run built on the deck template sets minbreak right after its reset} -body {
    set specs [list [dict create kind setup edge rise related 20 constrained 20 offset 10.0]]
    lmap control [list [dict get [driver::point $context {slews {20} points 16} 20 2.88 1.0 0.5] control] \
            [dict get [receiver::point $context D clk_low 20 1.0 0.5] control] \
            [dict get [capture::point $context c $specs 1.0 0.5] control]] {
        regexp {\nreset\noption minbreak=1e-18\nrun\n} $control
    }
} -result {1 1 1}

# One real point of DFFLQNx2_ASAP7_75t_R at tt, which captures on the
# falling clock edge: slew 20 ps, load 1.44 fF. The window factor at the
# reference corner is exactly 1 (driver-6.4), so no probes are run.
set falling_cell DFFLQNx2_ASAP7_75t_R
set falling_skeleton [kit::skeleton $liberty $falling_cell]
set falling_context [deck::context $falling_cell $corner $conventions $falling_skeleton $scratch 1]
set falling_arc [build::run_grid $falling_cell [lindex [dict get $falling_skeleton pins QN arcs] 0]]
set falling_point [driver::point $falling_context $falling_arc 20 1.44 1.0 $driver::tmax]
set falling_entry [dict get [deck::run_points $falling_context [list $falling_point] driver::post \
    [list driver::remake $falling_context $falling_arc]] [dict get $falling_point id]]

# Direct ngspice run of the same netlist and card with its own sources and
# measures. The clock starts high with the supply, and each capturing fall
# comes 100 ps after a rise. D changes only while the clock is low and at
# least 250 ps before the fall that captures it, to keep setup from pushing
# the delay out. Edges start at (ps):
#   40    clock falls, stores D=0
#   150   D rises
#   300   clock rises
#   400   clock falls, stores D=1, QN falls
#   550   D falls
#   800   clock rises
#   900   clock falls, stores D=0, QN rises
proc direct_falling_run {folder card netlist vdd temp} {
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "osdi [corner::osdi_path]\nset num_threads=1"
    close $handle

    set deck [string map [list @card@ $card @netlist@ $netlist @vdd@ $vdd @mid@ [expr {0.5 * $vdd}] @temp@ $temp] {* DFFLQNx2 falling-edge hand check
.include "@card@"
.include "@netlist@"
.temp @temp@
.options klu
vvdd VDD 0 pwl(0 0 20p @vdd@)
vvss VSS 0 0
vclk CLK 0 pwl(0 0 20p @vdd@ 40p @vdd@ 65p 0 300p 0 325p @vdd@ 400p @vdd@ 425p 0
+ 800p 0 825p @vdd@ 900p @vdd@ 925p 0)
vd D 0 pwl(0 0 150p 0 175p @vdd@ 550p @vdd@ 575p 0)
xdut VSS VDD CLK D QN DFFLQNx2_ASAP7_75t_R
cl QN 0 1.44f
.tran 0.01p 1100p 0 0.5p uic
.control
run
meas tran fall_delay trig v(CLK) val=@mid@ td=390p fall=1 targ v(QN) val=@mid@ td=390p fall=1
meas tran rise_delay trig v(CLK) val=@mid@ td=890p fall=1 targ v(QN) val=@mid@ td=890p rise=1
meas tran fall_from_rise trig v(CLK) val=@mid@ td=290p rise=1 targ v(QN) val=@mid@ td=390p fall=1
meas tran rise_from_rise trig v(CLK) val=@mid@ td=790p rise=1 targ v(QN) val=@mid@ td=890p rise=1
print fall_delay
print rise_delay
print fall_from_rise
print rise_from_rise
quit
.endc
.end
}]
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle

    # ngspice reads .spiceinit from its working folder
    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    set delays [dict create]
    foreach name {fall_delay rise_delay fall_from_rise rise_from_rise} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "direct run printed no $name:\n$output"
        }
        dict set delays $name [expr {$value * 1e12}]
    }
    return $delays
}

set direct [direct_falling_run [file join $scratch hand] [corner::card_path [dict get $corner card]] \
    [file join $scratch netlist $falling_cell.sp] [dict get $corner vdd] [dict get $corner temp]]

test driver-8.1 {hand check: on the falling-edge DFFLQNx2 the driver's delay of each QN edge is a direct run's within 1 %} -body {
    lmap edge {fall rise} {
        set product [dict get $falling_entry result $edge delay]
        expr {abs($product / [dict get $direct ${edge}_delay] - 1.0) < 0.01}
    }
} -result {1 1}

# The clock's rising 50 % crossing comes 100 ps before its capturing fall.
# The delay at 1.44 fF is under 100 ps, so one taken from the rising edge is
# more than twice the right one.
test driver-8.2 {hand check: the direct run's delay from the clock's rising edge is more than 20 % off the driver's} -body {
    lmap edge {fall rise} {
        set product [dict get $falling_entry result $edge delay]
        expr {abs([dict get $direct ${edge}_from_rise] / $product - 1.0) > 0.2}
    }
} -result {1 1}

file delete -force $scratch
cleanupTests
