# Tests for lib/receiver.tcl: pin capacitance, C1 and C2, their hand checks and the choice of state

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::build

set scratch [file join $repo build tests receiver]
file delete -force $scratch
file mkdir $scratch

proc pin_result {capacitances} {
    set results [dict create]
    set index 0
    foreach {rise fall} $capacitances {
        dict set results run$index [dict create result [dict create \
            rise [dict create capacitance $rise] fall [dict create capacitance $fall]]]
        incr index
    }
    return $results
}

test receiver-1.1 {the larger capacitance of two states is written, in either order} -body {
    list [receiver::pin_capacitance [pin_result {0.50 0.40 0.52 0.41}]] \
        [receiver::pin_capacitance [pin_result {0.52 0.41 0.50 0.40}]]
} -result [lrepeat 2 {rise_capacitance 0.52 rise_capacitance_range {0.50 0.52} fall_capacitance 0.41 fall_capacitance_range {0.40 0.41} capacitance 0.52}]

test receiver-1.2 {capacitance is the larger edge, rise or fall} -body {
    list [dict get [receiver::pin_capacitance [pin_result {0.50 0.60}]] capacitance] \
        [dict get [receiver::pin_capacitance [pin_result {0.60 0.50}]] capacitance]
} -result {0.6 0.6}

test receiver-1.3 {a void run or no runs fail} -body {
    list [catch {receiver::pin_capacitance {run0 {void {timestep too small}}}} message] $message \
        [catch {receiver::pin_capacitance {}} message] $message
} -result {1 {pin run run0 has no result: timestep too small} 1 {no rise capacitance runs}}

test receiver-1.4 {an input without states fails} -body {
    receiver::flop_states {clock CLK data D} SE
} -returnCodes error -result {no input states for pin SE}

# C1 and C2 from a recorded run: a synthetic 1 fF pin (tests/cases/pin_wave.tcl)
source [file join $repo tests cases pin_wave.tcl]
set wave [file join $scratch pin.dat]

test receiver-3.1 {a synthetic pin of 1 fF to 50 % and 2 fF after it gives C1 1 fF and C2 2 fF on both edges} -body {
    set values [pin_wave::write $wave 0.7 1.0 2.0 20.0]
    set result [receiver::post [pin_wave::point 0.7] $values $wave]
    lmap edge {rise fall} {
        lmap key {c1 c2 capacitance} {format %.3f [dict get $result $edge $key]}
    }
} -result {{1.000 2.000 1.500} {1.000 2.000 1.500}}

test receiver-3.2 {a pin that never crosses 50 % of the swing fails with a clear error} -body {
    set values [pin_wave::write $wave 0.7 1.0 2.0 20.0]
    receiver::post [pin_wave::point 0.7] [dict remove $values in_rise] $wave
} -returnCodes error -result {pin D never crosses 50 % of the swing in the rise window}

test receiver-3.3 {a crossing outside its window fails} -body {
    set values [pin_wave::write $wave 0.7 1.0 2.0 20.0]
    dict set values in_fall 7.2e-10
    receiver::post [pin_wave::point 0.7] $values $wave
} -returnCodes error -result {pin D crosses 50 % at 720.0 ps, outside the fall window 500.0 to 700.0 ps}

test receiver-3.4 {a run with no settling fails: the pin off its rail, or its current still moving late in the window} -body {
    set values [pin_wave::write $wave 0.7 1.0 2.0 20.0 701.0 0.05 480.0]
    list [catch {receiver::post [pin_wave::point 0.7] [dict replace $values v1_rise 0.69] $wave} message] $message \
        [catch {receiver::post [pin_wave::point 0.7] $values $wave} message] $message
} -result {1 {unsettled: pin ends the rise window at 0.69 V} 1 {unsettled: pin D current of the rise edge still moves at 479.94 ps, within half the settling time of the window's end}}

test receiver-3.4.1 {settling limits, just inside and just past: the rail within 0.5 % of VDD, the current within 1 % of its peak, and that by half the settling time before the end} -body {
    # 0.5 % of 0.7 V is 3.5 mV; a tail at 1.1 % or 0.9 % of the peak current
    # until 480 ps; a tail at 5 % that ends at 449 or 451 ps, against the
    # window's end of 500 ps less half of 100 ps
    set point [pin_wave::point 0.7]
    set values [pin_wave::write $wave 0.7 1.0 2.0 20.0]
    set results [lmap change {{v1_rise 0.6966} {v1_rise 0.6964} {v1_fall 0.0034} {v1_fall 0.0036}} {
        catch {receiver::post $point [dict replace $values {*}$change] $wave}
    }]
    foreach {share end} {0.009 480.0 0.011 480.0 0.05 449.0 0.05 451.0} {
        set values [pin_wave::write $wave 0.7 1.0 2.0 20.0 701.0 $share $end]
        lappend results [catch {receiver::post $point $values $wave}]
    }
    set results
} -result {0 1 0 1 0 1 0 1}

test receiver-3.4.2 {charge after the settling time is not counted} -body {
    # A tail at 0.9 % of the peak adds nothing; one at 5 % until 440 ps adds
    # its charge from 320 to 440 ps to C2, 0.05 * 2 fF * 0.35 V * 1.5 / 10 ps
    # * 120 ps / 0.35 V = 1.8 fF
    set results {}
    foreach {share end} {0.009 480.0 0.05 440.0} {
        set values [pin_wave::write $wave 0.7 1.0 2.0 20.0 701.0 $share $end]
        lappend results [format %.2f [dict get [receiver::post [pin_wave::point 0.7] $values $wave] rise c2]]
    }
    set results
} -result {2.00 3.80}

test receiver-3.5 {a missing waveform file or column fails} -body {
    set values [pin_wave::write $wave 0.7 1.0 2.0 20.0]
    list [catch {receiver::post [pin_wave::point 0.7] $values [file join $scratch none.dat]} message] $message \
        [catch {receiver::post [dict replace [pin_wave::point 0.7] pin SE] $values $wave} message] $message
} -result {1 {waveform file none.dat is missing} 1 {waveform has no i(vd) or v(SE) column}}

test receiver-3.6 {the waveform charge is interpolated at the window ends} -body {
    set times {0 1 2 3}
    set currents {0 2 2 0}
    list [receiver::charge $times $currents 0.5 2.5] [receiver::charge $times $currents 0 3] \
        [catch {receiver::charge $times $currents 0 4} message] $message
} -result {3.5 4.0 1 {waveform does not cover 0 to 4 ps}}

test receiver-3.7 {the settling time is the last sample more than the share of the peak from the final current} -body {
    set times {0 1 2 3 4 5 6}
    list [receiver::settling_time $times {0 10 5 0.2 0.05 0.01 0} 0 6 1.5 0.01] \
        [receiver::settling_time $times {0 -10 -5 -0.2 -0.05 -0.01 0} 0 6 1.5 0.01] \
        [receiver::settling_time $times {0 10 5 0.2 0.05 0.01 0} 0 6 1.5 0.03] \
        [receiver::settling_time $times {0 10 5 0.2 0.25 0.21 0.2} 0 6 1.5 0.01] \
        [catch {receiver::settling_time $times {0 1 2 3 4 5 6} 7 8 7.5 0.01} message] $message
} -result {3 3 2 2 1 {waveform has no sample between 7 and 8 ps}}

# Receiver tables: two states of unequal charge, entered in both orders
proc state_results {order charges} {
    set results [dict create]
    foreach state $order {
        lassign [dict get $charges $state] rise fall
        foreach slew {5 20} {
            dict set results ${state}_s$slew [dict create state $state slew $slew result [dict create \
                rise [dict create charge $rise c1 [expr {$rise + 0.01 * $slew}] c2 [expr {$rise + 0.5}]] \
                fall [dict create charge [expr {-$fall}] c1 [expr {$fall + 0.02 * $slew}] c2 [expr {$fall + 0.4}]]]]
        }
    }
    return $results
}

test receiver-4.1 {CLK: the state with the larger total charge is written, whichever runs first} -body {
    set charges {stored_0 {0.33 0.30} stored_1 {0.34 0.29}}
    lmap order {{stored_0 stored_1} {stored_1 stored_0}} {
        set tables [receiver::tables [state_results $order $charges] {5 20}]
        list [dict get $tables states] \
            [dict get $tables receiver_capacitance receiver_capacitance1_rise values] \
            [dict get $tables receiver_capacitance receiver_capacitance2_fall values]
    }
} -result [lrepeat 2 {{rise stored_1 fall stored_0} {0.39 0.54} {0.7 0.7}}]

test receiver-4.2 {the tables carry the slews as their index, C1 and C2 of both edges} -body {
    set tables [receiver::tables [state_results {a} {a {0.3 0.3}}] {5 20}]
    dict map {name table} [dict get $tables receiver_capacitance] {dict get $table index_1}
} -result {receiver_capacitance1_rise {5 20} receiver_capacitance2_rise {5 20} receiver_capacitance1_fall {5 20} receiver_capacitance2_fall {5 20}}

test receiver-4.3 {a void run, or a state without a run at a slew, fails} -body {
    set results [state_results {a b} {a {0.3 0.3} b {0.2 0.2}}]
    list [catch {receiver::tables [dict replace $results b_s20 {void {timestep too small}}] {5 20}} message] $message \
        [catch {receiver::tables [dict remove $results b_s20] {5 20}} message] $message \
        [catch {receiver::tables {} {5 20}} message] $message
} -result {1 {pin run b_s20 has no result: timestep too small} 1 {state b has no pin run at slew 20 ps} 1 {no pin runs for the receiver tables}}

# Hand check: two 1 fF capacitors in place of the cell, driven by the same
# sources and measured by the same code, give C = Q / VDD = 1 fF
set liberty [kit::liberty_path R]
set conventions [kit::conventions $liberty]
set skeleton [kit::skeleton $liberty DFFHQNx1_ASAP7_75t_R]
set corner [corner::get tt [dict get $conventions nom_voltage]]
set template [deck::parse [deck::read_file [file join $repo tests cases decks linear_cap.sp]]]
# The context keeps the flop's name, skeleton and roles, so the pins, grids
# and the reference of the window factor are those of DFFHQNx1_ASAP7_75t_R
set context [dict create cell DFFHQNx1_ASAP7_75t_R corner $corner conventions $conventions skeleton $skeleton \
    roles [kit::flop_roles $skeleton] state_pulse 73.88 build $scratch jobs 2 template $template files {} \
    circuit [spice::render [dict get $template circuit] [dict create vdd [dict get $corner vdd] \
        temp [dict get $corner temp] tstep [format %gp $deck::step]]]]

test receiver-2.1 {hand check: 1 fF on D and on CLK reads 1 fF within 1 % as capacitance, C1 and C2, at every slew and state} -body {
    set off {}
    foreach pin {D CLK} {
        set results [receiver::characterise $context $pin]
        dict for {id entry} $results {
            foreach edge {rise fall} {
                foreach key {capacitance c1 c2} {
                    set value [dict get $entry result $edge $key]
                    if {abs($value - 1.0) > 0.01} {
                        lappend off $id/$edge/$key=$value
                    }
                }
            }
        }
        lappend off [dict size $results]
    }
    set off
} -result {14 14}

test receiver-2.2 {hand check: the charge of a rising edge is positive, of a falling edge negative} -body {
    set entry [dict get [receiver::characterise $context D] D_clk_low_s20]
    list [expr {[dict get $entry result rise charge] > 0}] [expr {[dict get $entry result fall charge] < 0}]
} -result {1 1}

test receiver-5.1 {each edge is timed by its slowest probe, in either order} -body {
    set early {rise {crossing 10.0 settled 40.0} fall {crossing 10.0 settled 60.0}}
    set late {rise {crossing 12.0 settled 52.0} fall {crossing 12.0 settled 50.0}}
    list [receiver::slowest [list $early $late]] [receiver::slowest [list $late $early]]
} -result [lrepeat 2 {rise 40.0 fall 50.0}]

test receiver-5.2 {no probe, or a probe without an edge's settling, fails} -body {
    list [catch {receiver::slowest {}} message] $message \
        [catch {receiver::slowest {{rise {crossing 10.0 settled 40.0}}}} message] $message
} -result {1 {no probe results} 1 {probe result has no fall settling}}

test receiver-5.3 {a pin window sized from the probes, just past the limit on either side} -body {
    # The slowest edge settles 1 % sooner or later than at the reference
    lmap measured {{rise 29.7 fall 20.0} {rise 30.3 fall 20.0}} {
        set factor [deck::window_factor {rise 30.0 fall 20.0} $measured]
        dict get [receiver::flop_stimulus $conventions [dict get $context roles] 5 D clk_low 20 $factor 0.0] settle
    }
} -result {100.0 101.0}

test receiver-5.4 {at the reference corner the factor of each pin is exactly 1} -body {
    list [receiver::corner_factor $context D] [receiver::corner_factor $context CLK]
} -result {1.0 1.0}

test receiver-5.5 {a probe without a result fails the pin} -setup {
    rename deck::run_points real_run_points
    proc deck::run_points {context points post remake} {
        return [dict create [dict get [lindex $points 0] id] {void {unsettled: pin ends the rise window at 0.6 V}}]
    }
} -body {
    receiver::corner_factor $context D
} -cleanup {
    rename deck::run_points {}
    rename real_run_points deck::run_points
} -returnCodes error -result {probe D_clk_low_s5 at tt has no result: unsettled: pin ends the rise window at 0.6 V}

file delete -force $scratch
set rising [kit::flop_roles $skeleton]
set falling [kit::flop_roles [kit::skeleton $liberty DFFLQNx2_ASAP7_75t_R]]

test receiver-9.1 {the levels a state's setting edges leave the other input at, for both pins of a rising and a falling-edge flop; an unknown state fails} -body {
    lmap roles [list $rising $falling] {
        list [receiver::held_levels $conventions $roles D clk_low] [receiver::held_levels $conventions $roles D clk_high] \
            [receiver::held_levels $conventions $roles CLK stored_0] [receiver::held_levels $conventions $roles CLK stored_1] \
            [catch {receiver::held_levels $conventions $roles D stored_0} message] $message
    }
} -result [lrepeat 2 {{CLK 0} {CLK 1} {D 0} {D 1} 1 {no stimulus for pin D in state stored_0}}]

# The clock of a falling-edge flop idles high, so one edge leaves it low
# and its first measured ramp after an even count of edges falls
test receiver-9.2 {state-setting clock edges and the measured ramps' directions of a rising and a falling-edge flop} -body {
    lmap roles [list $rising $falling] {
        list [lmap state {clk_low clk_high} {
            llength [lsearch -all -glob [dict keys [dict get [receiver::flop_stimulus $conventions $roles 5 D $state 20 1.0 0.0] times]] c*]
        }] [dict keys [dict get [receiver::flop_stimulus $conventions $roles 5 CLK stored_0 20 1.0 0.0] windows]] \
            [dict keys [dict get [receiver::flop_stimulus $conventions $roles 5 D clk_low 20 1.0 0.0] windows]]
    }
} -result {{{2 1} {rise fall} {rise fall}} {{1 2} {fall rise} {rise fall}}}

cleanupTests
