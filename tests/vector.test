# Tests for lib/vector.tcl: the checks every written CCS vector passes

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::vector

# A straight ramp: 0.05 mA from 0 to 140 ps into 10 fF takes the output
# through 0.7 V, so it passes 10, 50 and 90 % at 14, 70 and 126 ps and its
# 10 to 90 % slew is 112 ps. Eight points cut the ramp at 14 ps steps from
# 0 to 98 ps, then 126 and 140 ps.
set ramp_times {0 14 28 42 56 70 84 98 126 140}
set ramp_currents [lrepeat 10 0.05]
set ramp_run [dict create load 10.0 vdd 0.7 sign 1 charge 7.0 crossing 70.0 transition 112.0 \
    middle 0.5 from 0.1 to 0.9 points 12]

# The ramp on a falling edge
proc falling {currents} {
    lmap i $currents {expr {-$i}}
}
set fall_run [dict replace $ramp_run sign -1 charge -7.0]

# A run that a vector matches exactly: its load takes the vector's whole
# charge through 0.7 V, and its crossing and slew are the vector's own, so
# only the check under test can fail
proc run_of {times currents sign} {
    set charge [vector::integral $times $currents]
    set load [expr {abs($charge) / 0.7}]
    set charges [vector::point_charges $times $currents $sign]
    set swing [expr {$load * 0.7}]
    set low [vector::point_crossing $times $charges [expr {0.1 * $swing}]]
    set high [vector::point_crossing $times $charges [expr {0.9 * $swing}]]
    dict create load $load vdd 0.7 sign $sign charge $charge middle 0.5 from 0.1 to 0.9 points 12 \
        crossing [vector::point_crossing $times $charges [expr {0.5 * $swing}]] transition [expr {$high - $low}]
}

test vector-1.1 {hand check: a straight ramp passes with no error, on either edge} -body {
    lmap currents [list $ramp_currents [falling $ramp_currents]] run [list $ramp_run $fall_run] {
        lmap value [dict values [vector::check $ramp_times $currents $run]] {expr {abs($value) < 1e-9}}
    }
} -result {{1 1 1} {1 1 1}}

test vector-1.2 {charge 0.99 % off passes, 1.01 % off fails, on either side} -body {
    lmap scale {1.0099 1.0101 0.9901 0.9899} {
        catch {vector::check $ramp_times $ramp_currents [dict replace $ramp_run charge [expr {7.0 / $scale}]]}
    }
} -result {0 1 0 1}

test vector-1.3 {50 % crossing 0.19 ps off passes, 0.21 ps off fails, either way} -body {
    set results [lmap shift {0.19 0.21 -0.19 -0.21} {
        catch {vector::check $ramp_times $ramp_currents [dict replace $ramp_run crossing [expr {70.0 + $shift}]]} message
    }]
    list $results $message
} -result {{0 1 0 1} {vector crosses 50 % at 70.000 ps, +0.210 ps off the run's 69.790 ps}}

test vector-1.4 {own slew 0.99 % off passes, 1.01 % off fails, long or short} -body {
    set results [lmap scale {1.0099 1.0101 0.9901 0.9899} {
        catch {vector::check $ramp_times $ramp_currents [dict replace $ramp_run transition [expr {112.0 / $scale}]]} message
    }]
    list $results $message
} -result {{0 1 0 1} {vector's own slew 112.000 ps is -1.01 % off the run's 113.143 ps}}

test vector-1.5 {the own slew is OpenSTA's: linear between points, not the charge's parabola} -body {
    # 0 to 0.1 mA over 0 to 100 ps puts 5 fC on 5/0.7 fF; the exact 10 and
    # 90 % times are 31.62 and 94.87 ps, while linear voltage between the
    # two points gives 10 and 90 ps
    set run [dict create load [expr {5.0 / 0.7}] vdd 0.7 sign 1 charge 5.0 crossing 50.0 transition 80.0 \
        middle 0.5 from 0.1 to 0.9 points 12]
    list [expr {abs([dict get [vector::check {0 100} {0.000001 0.1} $run] slew_error]) < 1e-4}] \
        [catch {vector::check {0 100} {0.000001 0.1} [dict replace $run transition 63.25]}]
} -result {1 1}

test vector-1.6 {12 points pass, 13 fail on a 12-point run} -body {
    set times {0 7 14 21 28 35 42 56 70 84 98 126 140}
    set currents [lrepeat 13 0.05]
    list [catch {vector::check [lreplace $times 1 1] [lrange $currents 1 end] $ramp_run}] \
        [catch {vector::check $times $currents $ramp_run} message] $message
} -result {0 1 {vector has 13 points, more than 12}}

test vector-1.13 {16 points pass, 17 fail on a 16-point run, on either edge} -body {
    # The ramp cut at 7 ps steps from 0 to 105 ps, then 126 and 140 ps
    set times {0 7 14 21 28 35 42 49 56 63 70 77 84 91 98 105 126 140}
    set currents [lrepeat 18 0.05]
    set sixteen [dict replace $ramp_run points 16]
    set results {}
    foreach sign {1 -1} run [list $sixteen [dict replace $sixteen sign -1 charge -7.0]] {
        set signed [lmap i $currents {expr {$sign * $i}}]
        lappend results [catch {vector::check [lreplace $times 1 2] [lrange $signed 2 end] $run}] \
            [catch {vector::check [lreplace $times 1 1] [lrange $signed 1 end] $run} message] $message
    }
    set results
} -result {0 1 {vector has 17 points, more than 16} 0 1 {vector has 17 points, more than 16}}

test vector-1.14 {a run without a point count, or with a garbled one or one below two, fails} -body {
    lmap run [list [dict remove $ramp_run points] [dict replace $ramp_run points many] \
            [dict replace $ramp_run points 12.5] [dict replace $ramp_run points 1]] {
        catch {vector::check $ramp_times $ramp_currents $run} message
        set message
    }
} -result [lrepeat 4 {vector check has no point count of two or more}]

test vector-1.7 {times that repeat or go back fail} -body {
    lmap times {{0 14 28 28 56 70 84 98 126 140} {0 14 28 27.99 56 70 84 98 126 140}} {
        catch {vector::check $times $ramp_currents $ramp_run} message
        set message
    }
} -result {{vector times 28 and 28 are not increasing} {vector times 28 and 27.99 are not increasing}}

test vector-1.8 {the first current must drive the edge: 1 nA with it passes, 0 and 1 nA against fail, on either edge} -body {
    lmap sign {1 -1} {
        lmap first {0.000001 0 -0.000001} {
            set currents [lmap i [lreplace $ramp_currents 0 0 $first] {expr {$sign * $i}}]
            catch {vector::check $ramp_times $currents [run_of $ramp_times $currents $sign]} message
        }
    }
} -result {{0 1 1} {0 1 1}}

test vector-1.9 {every segment, the last one too, carries charge along the edge: just along passes, just against fails} -body {
    set results {}
    foreach sign {1 -1} {
        # The last segment from 126 to 140 ps runs from 0.00001 mA to
        # -0.000009 or -0.000011 mA
        foreach tail {-0.000009 -0.000011} {
            set currents [lmap i [lreplace $ramp_currents end-1 end 0.00001 $tail] {expr {$sign * $i}}]
            lappend results [catch {vector::check $ramp_times $currents [run_of $ramp_times $currents $sign]} message]
        }
    }
    list $results $message
} -result {{0 1 0 1} {vector charge goes back between 126 and 140 ps}}

test vector-1.10 {the next-to-last point must stay short of the rail: just short passes, on it or past fails} -body {
    # On 7 fC, 0.05 mA reaches the rail at 140 ps; the last point follows
    # at 150 ps with 1 nA
    set results {}
    foreach last {139.99 140 140.01} {
        set times [list 0 14 28 42 56 70 84 98 126 $last 150]
        set currents [concat [lrepeat 10 0.05] 0.000001]
        set charge [vector::integral $times $currents]
        lappend results [catch {vector::check $times $currents [dict replace $ramp_run charge $charge]} message]
    }
    list $results $message
} -result {{0 1 1} {vector reaches the rail at 140.01 ps, before its last point}}

test vector-1.11 {a vector that never takes its load through the swing fails} -body {
    vector::check $ramp_times [lrepeat 10 0.04] [dict replace $ramp_run charge 5.6]
} -returnCodes error -result {vector never takes its load through the swing}

test vector-1.12 {a garbled vector or run fails} -body {
    set results {}
    foreach {times currents run} [list \
            $ramp_times [lrange $ramp_currents 1 end] $ramp_run \
            {0} {0.05} $ramp_run \
            $ramp_times [lreplace $ramp_currents 3 3 x] $ramp_run \
            $ramp_times $ramp_currents [dict remove $ramp_run transition] \
            $ramp_times $ramp_currents [dict replace $ramp_run sign 0] \
            $ramp_times $ramp_currents [dict replace $ramp_run from 0.6] \
            $ramp_times $ramp_currents [dict replace $ramp_run load 0]] {
        catch {vector::check $times $currents $run} message
        lappend results $message
    }
    set results
} -result {{vector has 10 times and 9 currents} {vector has 1 times and 1 currents} {vector holds 'x', which is not a number} {vector check has no number transition of its run} {vector check has sign 0, not 1 or -1} {vector check has a load, supply, transition or threshold share out of range} {vector check has a load, supply, transition or threshold share out of range}}

test vector-2.1 {charge crossing solves inside a linear segment} -body {
    # 0 to 2 mA over 0 to 10 ps: the charge is t^2 / 10, so 2.5 fC at 5 ps
    format %.6f [vector::charge_crossing {0 10} {0 2} 2.5]
} -result 5.000000

test vector-2.2 {point charges and their linear crossing, on either edge} -body {
    set rise [vector::point_charges {0 10 20} {0 2 2} 1]
    set fall [vector::point_charges {0 10 20} {0 -2 -2} -1]
    list $rise $fall [vector::point_crossing {0 10 20} $rise 15.0] [vector::point_crossing {0 10 20} $rise 5.0] \
        [vector::point_crossing {0 10 20} $rise 31.0]
} -result {{0.0 10.0 30.0} {0.0 10.0 30.0} 12.5 5.0 {}}

cleanupTests
