# Tests for lib/deck.tcl: the print-step grid and stimulus rendering

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::build

test deck-1.1 {times on the 0.01 ps grid render exactly} -body {
    list [deck::ps 6.25] [deck::ps 340.0] [deck::ps [expr {40.0 + 6.25 + 81.6}]]
} -result {6.25p 340.00p 127.85p}

test deck-1.2 {a time 0.001 ps off the grid fails, on both sides} -body {
    list [catch {deck::ps 24.371} message] $message [catch {deck::ps 24.379}]
} -result {1 {time 24.371 ps is off the 0.01 ps print-step grid} 1}

test deck-1.3 {grid rounds to the nearest step} -body {
    lmap value {24.374 24.376 -0.006} {format %.2f [deck::grid $value]}
} -result {24.37 24.38 -0.01}

test deck-1.4 {every time of a rendered driver and pin deck lies on the grid} -body {
    set liberty [kit::liberty_path R]
    set conventions [kit::conventions $liberty]
    set skeleton [kit::skeleton $liberty DFFHQNx1_ASAP7_75t_R]
    set corner [corner::get tt [dict get $conventions nom_voltage]]
    set context [deck::context DFFHQNx1_ASAP7_75t_R $corner $conventions $skeleton \
        [file join $repo build tests deck] 1]
    dict set context state_pulse 73.88
    set controls {}
    foreach slew {5 160} load {0.72 23.04} {
        lappend controls [dict get [driver::point $context [dict create slews {5 10 20 40 80 160 320} points 16] \
            $slew $load 2.0 0.25] control]
    }
    lappend controls [dict get [receiver::point $context D clk_low 320 4.0 0.5] control]
    set off {}
    foreach control $controls {
        foreach {all value} [regexp -all -inline {(?:alterparam (?:c|d|rc|rd)[0-9]|alterparam tstop|td|from|to|at)=([-0-9.]+)p} $control] {
            if {![regexp {^-?[0-9]+\.[0-9]{2}$} $value]} {
                lappend off $value
            }
        }
    }
    list [llength $controls] $off [string match {*.tran 0.01p *} [dict get $context circuit]]
} -cleanup {
    file delete -force [file join $repo build tests deck]
} -result {3 {} 1}

test deck-1.5 {a template whose stimulus section sets no minbreak right after its reset fails} -body {
    set text [deck::read_file [deck::template_path DFFHQNx1_ASAP7_75t_R]]
    set results [list [dict exists [deck::parse $text] sections stimulus]]
    # No minbreak, no reset, and minbreak after the run
    foreach change [list "option minbreak=1e-18\n" "reset\n" "option minbreak=1e-18\nrun\n"] \
            to [list {} {} "run\noption minbreak=1e-18\n"] {
        if {[string first $change $text] < 0} {
            error "template has no '$change'"
        }
        lappend results [catch {deck::parse [string map [list $change $to] $text]} message]
    }
    list $results $message
} -result {{1 1 1 1} {deck template's stimulus section sets no minbreak right after its reset}}

test deck-2.1 {an edge after tstop or out of order fails} -body {
    list [catch {deck::stimulus {c1 {100.0 6.25} c2 {50.0 6.25}} 200.0 0.72 0.5} message] $message \
        [catch {deck::stimulus {c1 {195.0 6.25}} 200.0 0.72 0.5} message] $message
} -result {1 {edge c2 at 50.0 ps (ramp 6.25 ps) is out of order or past tstop} 1 {edge c1 at 195.0 ps (ramp 6.25 ps) is out of order or past tstop}}

# A run that voids as unsettled at its first window and passes at twice
# the window: the RC's resistor scales with the factor, and the post asks
# for a delay above 15 ps
proc ::window_point {factor tmax} {
    dict create id rc factor $factor tmax $tmax sim_ns 0.2 control "alterparam rload=[expr {$factor}]k
reset\nrun\nmeas tran m_t when v(b)=0.5 rise=1\nlet t = m_t\nprint t\n"
}

proc ::window_post {point values wave} {
    set delay [expr {[dict get $values t] * 1e12}]
    if {$delay < 15.0} {
        error [format "unsettled: delay %.3f ps" $delay]
    }
    return $delay
}

test deck-3.1 {run_points from a full cache simulates nothing, its reruns included, and counts no rerun} -body {
    set build [file join $repo build tests deck_cache]
    file delete -force $build
    set context [dict create build $build jobs 1 files {netlist card osdi} \
        circuit "* window test\n.param rload=1k\nv1 a 0 pwl(0 0 10p 1)\nr1 a b {rload}\nc1 b 0 10f\n.options klu\n.tran 0.01p 200p uic\n"]
    set remake [list apply {{point change} {window_point [dict get $change factor] [dict get $change tmax]}}]
    set counts {}
    set results {}
    foreach pass {1 2} {
        set before $spice::stats
        lappend results [deck::run_points $context [list [window_point 1.0 0.5]] ::window_post $remake]
        lappend counts [lmap key {runs cached rerun} {expr {[dict get $spice::stats $key] - [dict get $before $key]}}]
    }
    lassign $results first second
    list $counts [expr {$first eq $second}] [expr {[dict get $first rc result] > 15.0}]
} -cleanup {
    file delete -force [file join $repo build tests deck_cache]
} -result {{{2 0 1} {0 2 0}} 1 1}

# Clock levels and the windows' reference

test deck-3.1 {the clock idles at the level its capturing edge leaves, and odd edge counts leave it at the other} -body {
    list [deck::clock_levels rise] [deck::clock_levels fall] \
        [lmap count {0 1 2 3} {deck::clock_level {edge rise} $count}] \
        [lmap count {0 1 2 3} {deck::clock_level {edge fall} $count}] \
        [catch {deck::clock_levels high} message] $message
} -result {{0 {{vdd}}} {{{vdd}} 0} {0 1 0 1} {1 0 1 0} 1 {no clock edge 'high'}}

test deck-3.2 {the windows' reference is the R flavour of the same cell at tt; another name fails} -body {
    list [deck::reference_cell DFFHQNx3_ASAP7_75t_SL] [deck::reference_cell DFFLQNx2_ASAP7_75t_L] \
        [deck::reference_cell DFFHQNx1_ASAP7_75t_R] \
        [deck::is_reference {cell DFFHQNx1_ASAP7_75t_R corner {name tt}}] \
        [deck::is_reference {cell DFFHQNx1_ASAP7_75t_SL corner {name tt}}] \
        [deck::is_reference {cell DFFHQNx1_ASAP7_75t_R corner {name ss_droop_hot}}] \
        [catch {deck::reference_cell nokit_ASAP7_75t_X} message] $message
} -result {DFFHQNx3_ASAP7_75t_R DFFLQNx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R 1 0 0 1 {cell name 'nokit_ASAP7_75t_X' is not an ASAP7 7.5-track cell of flavour R, L or SL}}

cleanupTests
