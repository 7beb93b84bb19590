# Tests for lib/receiver.tcl: the pin capacitance hand check and the choice of state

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
    receiver::flop_states SE
} -returnCodes error -result {no input states for pin SE}

# Hand check: two 1 fF capacitors in place of the cell, driven by the same
# sources and measured by the same code, give C = Q / VDD = 1 fF
set liberty [kit::liberty_path R]
set conventions [kit::conventions $liberty]
set skeleton [kit::skeleton $liberty DFFHQNx1_ASAP7_75t_R]
set corner [corner::get tt [dict get $conventions nom_voltage]]
set template [deck::parse [deck::read_file [file join $repo tests cases decks linear_cap.sp]]]
set context [dict create cell linear_cap corner $corner conventions $conventions skeleton $skeleton \
    build $scratch jobs 2 template $template files {} \
    circuit [spice::render [dict get $template circuit] [dict create vdd [dict get $corner vdd] \
        temp [dict get $corner temp] tstep [format %gp $deck::step]]]]

test receiver-2.1 {hand check: 1 fF on D and on CLK reads 1 fF within 1 % at every slew and state} -body {
    set off {}
    foreach pin {D CLK} {
        set results [receiver::characterise $context $pin]
        dict for {id entry} $results {
            foreach edge {rise fall} {
                set value [dict get $entry result $edge capacitance]
                if {abs($value - 1.0) > 0.01} {
                    lappend off $id/$edge=$value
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

file delete -force $scratch
cleanupTests
