# Tests for lib/constraint.tcl and lib/capture.tcl: the bisection, the criterion, the stimulus
# of a capture and two real points of DFFHQNx1_ASAP7_75t_R at tt

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::build

set scratch [file join $repo build tests constraint]
file delete -force $scratch
file mkdir $scratch
set cell DFFHQNx1_ASAP7_75t_R

# Synthetic pass region: offsets at or above the threshold pass, in grid
# steps; a second pass region may sit below a failing gap
proc threshold_judge {threshold {gap {}} requests} {
    set outcomes [dict create]
    foreach request $requests {
        set steps [lindex $request 1]
        set pass [expr {$steps >= $threshold}]
        if {[llength $gap] && $steps >= [lindex $gap 0] && $steps < [lindex $gap 1]} {
            set pass [expr {!$pass}]
        }
        dict set outcomes $request [expr {$pass ? "pass" : "fail"}]
    }
    return $outcomes
}

# One search from centre and half-width (ps) against a threshold (ps)
proc search_once {centre half threshold {gap {}}} {
    set search [constraint::search_new [expr {round($centre / 0.01)}] [expr {round($half / 0.01)}] 0.01]
    set steps [expr {round($threshold / 0.01)}]
    set gap [lmap value $gap {expr {round($value / 0.01)}}]
    set done [constraint::search_all [dict create a $search] [list threshold_judge $steps $gap]]
    set search [dict get $done a]
    set result [dict get $search result]
    if {$result ne ""} {
        set result [format %.2f [expr {$result * 0.01}]]
    }
    return [list [dict get $search status] $result [dict size [dict get $search known]]]
}

# Search

test constraint-1.1 {a first-point search ends on the passing side within 0.2 ps, above and below zero} -body {
    set errors {}
    foreach threshold {12.34 -43.21 0.07 49.99} {
        lassign [search_once 0.0 50.0 $threshold] status result
        lappend errors $status [expr {$result >= $threshold && $result - $threshold <= 0.2}]
    }
    set errors
} -result {found 1 found 1 found 1 found 1}

test constraint-1.2 {a near search on its predicted bracket takes two ends, six halvings and the confirmation} -body {
    search_once 10.0 4.0 11.03
} -result {found 11.12 9}

test constraint-1.3 {the answer outside the bracket: the search widens by doubling and finds it, either side} -body {
    list [search_once 10.0 4.0 40.03] [search_once 10.0 4.0 -29.97]
} -result {{found 40.12 13} {found -29.88 15}}

test constraint-1.4 {six doublings reach 256 ps from the centre; a threshold just past them is not found} -body {
    list [lindex [search_once 0.0 4.0 255.99] 0] [search_once 0.0 4.0 256.01]
} -result {found {not_found {} 8}}

test constraint-1.5 {a pass region of two intervals is reported when the second starts within 2 ps of the passing end} -body {
    list [search_once 0.0 4.0 -0.5 {0.5 3.0}] [search_once 0.0 4.0 -0.5 {2.0 3.0}]
} -result {{not_interval {} 9} {found -0.50 9}}

test constraint-1.6 {a bracket whose passing end fails while the failing end passes is not one interval} -body {
    search_once 0.0 4.0 100.0 {-10.0 0.0}
} -result {not_interval {} 2}

test constraint-1.7 {a void run ends the search void, at the bracket and in the bisection} -body {
    set void_at {}
    foreach at {400 100} {
        set search [constraint::search_new 0 400 0.01]
        set done [constraint::search_all [dict create a $search] [list apply {{at requests} {
            set outcomes [dict create]
            foreach request $requests {
                set steps [lindex $request 1]
                dict set outcomes $request [expr {$steps == $at ? "void" : ($steps >= 50 ? "pass" : "fail")}]
            }
            return $outcomes
        }} $at]]
        lappend void_at [dict get $done a status]
    }
    set void_at
} -result {void void}

test constraint-1.8 {24 halvings are allowed; one step fewer leaves the search not converged} -body {
    set saved $constraint::max_steps
    set results {}
    foreach limit {9 8} {
        set constraint::max_steps $limit
        lappend results [lindex [search_once 0.0 50.0 12.34] 0]
    }
    set constraint::max_steps $saved
    set results
} -result {found not_converged}

test constraint-1.9 {a judge without an outcome for a request fails} -body {
    constraint::search_all [dict create a [constraint::search_new 0 400 0.01]] [list apply {{requests} {return {}}}]
} -returnCodes error -result {constraint: no outcome for search a at step 400}

# The planted faults, each applied to a copy of lib/constraint.tcl

proc patched {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir [file join $copy lib]
    file copy [file join $::repo lib constraint.tcl] [file join $copy lib constraint.tcl]
    exec patch -s -p1 -d $copy -i [file join $::repo tests faults $name.patch]
    set child [interp create]
    $child eval [list set auto_path $::auto_path]
    $child eval {package require allcorner::deck; package require allcorner::receiver}
    $child eval [list source [file join $copy lib constraint.tcl]]
    return $child
}

test constraint-2.1 {with the update patched as in bisection_keeps_fail the same search ends at the far passing end} -body {
    set child [patched bisection_keeps_fail]
    $child eval [list proc threshold_judge [info args threshold_judge] [info body threshold_judge]]
    set found {}
    foreach {centre half threshold} {0.0 50.0 12.34 10.0 4.0 11.03} {
        set done [$child eval [list constraint::search_all \
            [dict create a [constraint::search_new [expr {round($centre / 0.01)}] [expr {round($half / 0.01)}] 0.01]] \
            [list threshold_judge [expr {round($threshold / 0.01)}] {}]]]
        lappend found [dict get $done a status] [format %.2f [expr {[dict get $done a result] * 0.01}]]
    }
    interp delete $child
    set found
} -result {found 50.00 found 14.00}

test constraint-2.2 {with the criterion patched as in pushout_wrong_edge a passing run fails, under pushout only} -body {
    set child [patched pushout_wrong_edge]
    set run [dict create clock 100.0 data 90.0 read 0.7 final 0.0 rise {} fall 150.0]
    set capture {prior 0.7 stored 0.0 edge fall}
    set results [list [constraint::judge pushout $capture $run 0.7 50.0] \
        [$child eval [list constraint::judge pushout $capture $run 0.7 50.0]] \
        [$child eval [list constraint::judge passfail $capture $run 0.7 50.0]]]
    interp delete $child
    set results
} -result {pass fail pass}

# Bracket prediction and the written value

test constraint-3.1 {the bracket is planar from three found neighbours, extrapolated from two in line, else the one found} -body {
    set slews {5 10 20 40}
    set found [dict create 0 [dict create 0 10.0 1 13.0 2 15.0] 1 [dict create 0 7.0 1 11.0] 2 [dict create 0 2.0]]
    list [constraint::predict $found 1 2 $slews $slews] [constraint::predict $found 0 3 $slews $slews] \
        [constraint::predict $found 3 0 $slews $slews] [constraint::predict $found 2 1 $slews $slews] \
        [constraint::predict {} 0 0 $slews $slews] [constraint::predict $found 3 3 $slews $slews]
} -result {{centre 13.0 half 0.4} {centre 18.0 half 0.8} {centre -5.5 half 0.8} {centre 6.0 half 0.4} {} {}}

test constraint-3.1.1 {unequal neighbours in both orders: the in-line extrapolation follows the order, planar takes below and left alike} -body {
    set slews {5 10 20}
    set rising [dict create 0 [dict create 0 10.0 1 13.0]]
    set falling [dict create 0 [dict create 0 13.0 1 10.0]]
    set swapped [dict create 0 [dict create 0 1.0 1 4.0] 1 [dict create 0 2.0]]
    set mirrored [dict create 0 [dict create 0 1.0 1 2.0] 1 [dict create 0 4.0]]
    list [dict get [constraint::predict $rising 0 2 $slews $slews] centre] \
        [dict get [constraint::predict $falling 0 2 $slews $slews] centre] \
        [dict get [constraint::predict $swapped 1 1 $slews $slews] centre] \
        [dict get [constraint::predict $mirrored 1 1 $slews $slews] centre]
} -result {17.5 5.5 5.0 5.0}

test constraint-3.1.4 {below and left found without their corner: the one below with the wide bracket} -body {
    set slews {5 10 20}
    constraint::predict [dict create 0 [dict create 1 4.0] 1 [dict create 0 2.0]] 1 1 $slews $slews
} -result {centre 4.0 half 4.0}

test constraint-3.1.2 {the in-line rule is the mean of the linear and logarithmic extrapolations; bad slews fail} -body {
    set uneven [constraint::extrapolate {1.0 2.0} {1 2 5}]
    set expected [expr {(5.0 + 2.0 + log(2.5) / log(2.0)) / 2.0}]
    list [constraint::extrapolate {4.0 7.0} {5 10 20}] [expr {abs($uneven - $expected) < 1e-12}] \
        [catch {constraint::extrapolate {1.0 2.0} {10 5 20}} message] $message \
        [catch {constraint::extrapolate {1.0 2.0} {0 5 10}} message] $message \
        [catch {constraint::extrapolate {1.0} {5 10 20}} message] $message
} -result {11.5 1 1 {constraint: slews 10 5 20 are not positive and increasing} 1 {constraint: slews 0 5 10 are not positive and increasing} 1 {constraint: extrapolation takes two values at three slews, not '1.0' at '5 10 20'}}

test constraint-3.1.3 {a narrow bracket that misses doubles at least as far as the one-neighbour bracket reaches (256 ps); just past its own reach is not found} -body {
    list [search_once 10.0 0.4 10.13] [search_once 10.0 0.4 11.03] [search_once 10.0 0.4 8.03] \
        [lindex [search_once 0.0 0.4 409.59] 0] [lindex [search_once 0.0 0.4 409.61] 0] \
        [lindex [search_once 0.0 0.8 -409.59] 0] [lindex [search_once 0.0 0.8 -409.61] 0] \
        [catch {constraint::search_new 0 0 0.01} message] $message
} -result {{found 10.20 5} {found 11.20 7} {found 8.20 9} found not_found found not_found 1 {constraint: a bracket needs a half-width of at least one step}}

test constraint-3.2 {a written value is the passing end rounded up to 0.1 ps} -body {
    lmap offset {9.805 9.8 9.801 -4.31 -4.3 -0.04} {constraint::written $offset}
} -result {9.9 9.8 9.9 -4.3 -4.3 -0.0}

# Criterion on recorded values (ps and V)

set vdd 0.7
# Setup rise of DFFHQNx1: QN holds 0.7 V before and falls to store 1
set setup_capture {prior 0.7 stored 0.0 edge fall}
# Hold rise: QN holds 0 V before and rises to keep the old 0
set hold_capture {prior 0.0 stored 0.7 edge rise}

proc recorded {read final rise fall} {
    return [dict create clock 100.0 data 90.0 read $read final $final rise $rise fall $fall]
}

test constraint-4.1 {setup and hold, a passing and a failing run, under both criteria} -body {
    set results {}
    foreach criterion {pushout passfail} {
        lappend results $criterion \
            [constraint::judge $criterion $setup_capture [recorded 0.7 0.0 {} 150.0] $vdd 50.0] \
            [constraint::judge $criterion $setup_capture [recorded 0.7 0.7 {} {}] $vdd 50.0] \
            [constraint::judge $criterion $hold_capture [recorded 0.0 0.7 150.0 {}] $vdd 50.0] \
            [constraint::judge $criterion $hold_capture [recorded 0.0 0.0 {} {}] $vdd 50.0]
    }
    set results
} -result {pushout pass fail pass fail passfail pass fail pass fail}

test constraint-4.2 {pushout: 1.10 times the reference passes, just past fails; pass-fail takes either} -body {
    list [constraint::judge pushout $setup_capture [recorded 0.7 0.0 {} 154.99] $vdd 50.0] \
        [constraint::judge pushout $setup_capture [recorded 0.7 0.0 {} 155.01] $vdd 50.0] \
        [constraint::judge passfail $setup_capture [recorded 0.7 0.0 {} 155.01] $vdd 50.0]
} -result {pass fail pass}

test constraint-4.3 {a settled output without its judged edge fails, never void} -body {
    list [constraint::judge pushout $setup_capture [recorded 0.7 0.0 {} {}] $vdd 50.0] \
        [constraint::judge passfail $hold_capture [recorded 0.0 0.7 {} 120.0] $vdd 50.0]
} -result {fail fail}

test constraint-4.4 {the final level within 10 % of the rail passes, just past fails} -body {
    list [constraint::judge passfail $setup_capture [recorded 0.7 0.0699 {} 150.0] $vdd 50.0] \
        [constraint::judge passfail $setup_capture [recorded 0.7 0.0701 {} 150.0] $vdd 50.0] \
        [constraint::judge passfail $hold_capture [recorded 0.0 0.6301 150.0 {}] $vdd 50.0] \
        [constraint::judge passfail $hold_capture [recorded 0.0 0.6299 150.0 {}] $vdd 50.0]
} -result {pass fail pass fail}

test constraint-4.5 {an output off its prior level where the state-setting cycle ends makes the run void} -body {
    list [constraint::judge pushout $setup_capture [recorded 0.6301 0.0 {} 150.0] $vdd 50.0] \
        [constraint::judge pushout $setup_capture [recorded 0.6299 0.0 {} 150.0] $vdd 50.0] \
        [constraint::judge passfail $hold_capture [recorded 0.0701 0.7 150.0 {}] $vdd 50.0]
} -result {pass void void}

test constraint-4.6 {an unknown criterion fails} -body {
    constraint::judge window $setup_capture [recorded 0.7 0.0 {} 150.0] $vdd 50.0
} -returnCodes error -result {constraint: no criterion 'window' (known: pushout, passfail)}

test constraint-4.7 {a reference without its settled judged edge asks for a longer window; off its prior level it fails} -body {
    list [capture::reference_delay $setup_capture [recorded 0.7 0.0 {} 152.5] $vdd] \
        [catch {capture::reference_delay $setup_capture [recorded 0.7 0.3 {} 152.5] $vdd} message] $message \
        [catch {capture::reference_delay $setup_capture [recorded 0.5 0.0 {} 152.5] $vdd} message] $message
} -result {52.5 1 {unsettled: the reference output makes no settled fall edge in its window} 1 {prior state: output at 0.500 V where the state-setting cycle ends}}

test constraint-4.8 {reference flatness: 0.9 % apart passes, 1.1 % fails, in both orders} -body {
    list [constraint::flat 100.0 100.9] [constraint::flat 100.0 101.1] \
        [constraint::flat 100.9 100.0] [constraint::flat 101.1 100.0]
} -result {1 0 1 0}

# Roles, load and stimulus

set liberty [kit::liberty_path R]
set conventions [kit::conventions $liberty]
set skeleton [kit::skeleton $liberty $cell]

test constraint-5.1 {roles of the four tables: setup stores the new data, hold the old, the prior is the opposite} -body {
    lmap {kind edge} {setup rise setup fall hold rise hold fall} {
        dict values [capture::levels $kind $edge]
    }
} -result {{1 1 0} {0 0 1} {1 0 1} {0 1 0}}

test constraint-5.2 {QN of DFFHQNx1 shows the stored D inverted; a garbled next_state or table fails} -body {
    set garbled $skeleton
    dict set garbled state [list [dict create type ff names {IQN IQNN} attrs {clocked_on CLK next_state {D&SE}}]]
    list [capture::output $skeleton] \
        [catch {capture::output $garbled} message] $message \
        [catch {constraint::table_roles recovery_rising rise_constraint} message] $message \
        [catch {constraint::table_roles setup_rising rise_transition} message] $message
} -result {{QN 1} 1 {kit: next_state 'D&SE' of DFFHQNx1_ASAP7_75t_R is not one pin or its negation} 1 {constraint: recovery_rising is not a setup or hold arc} 1 {constraint: rise_transition is not a rise or fall constraint table}}

test constraint-5.4 {DFFLQNx2's tables are setup_falling and hold_falling; an arc to the edge its clocked_on does not capture on fails} -body {
    set falling [kit::skeleton $liberty DFFLQNx2_ASAP7_75t_R]
    set swapped $skeleton
    set flop [lindex [dict get $skeleton state] 0]
    dict set flop attrs clocked_on !CLK
    dict set swapped state [list $flop]
    list [lsort -unique [lmap table [constraint::plan $falling] {dict get $table type}]] \
        [catch {constraint::plan $swapped} message] $message
} -result {{hold_falling setup_falling} 1 {constraint: hold_rising arc of D, but DFFHQNx1_ASAP7_75t_R captures on the fall edge of its clock}}

test constraint-5.3 {the constraint load is the smallest of the kit index: 0.72 fF on DFFHQNx1, 1.44 fF on DFFLQNx2} -body {
    list [capture::load $skeleton] [capture::load [kit::skeleton $liberty DFFLQNx2_ASAP7_75t_R]]
} -result {0.72 1.44}

test constraint-5.4 {the four tables of DFFHQNx1 on the kit's 7 by 7 index, D slew by CLK slew} -body {
    lmap table [constraint::plan $skeleton] {
        list [dict get $table key] [dict get $table kind] [dict get $table edge] \
            [llength [dict get $table index_1]] [llength [dict get $table index_2]]
    }
} -result {{D/0/rise_constraint hold rise 7 7} {D/0/fall_constraint hold fall 7 7} {D/1/rise_constraint setup rise 7 7} {D/1/fall_constraint setup fall 7 7}}

# 50 % time of a ramp that starts at start and lasts ramp
proc middle {edge} {
    return [expr {[lindex $edge 0] + [lindex $edge 1] / 2.0}]
}

test constraint-5.5 {the data edge sits exactly the offset from the clock edge, on the grid, for every table} -body {
    set results {}
    foreach {kind edge related constrained offset} {setup rise 20 10 9.56 setup fall 5 320 -38.205
            hold rise 320 5 -4.3 hold fall 10 40 12.5} {
        set base [capture::offset_base [deck::ramp $conventions $related rise] [deck::ramp $conventions $constrained $edge]]
        set offset [capture::offset $base [capture::steps $base $offset]]
        set stimulus [capture::stimulus $conventions $skeleton 0.7 5 \
            [list [dict create kind $kind edge $edge related $related constrained $constrained offset $offset]] 1.0 0.0]
        set times [dict get $stimulus times]
        set capture [lindex [dict get $stimulus captures] 0]
        set clock [expr {[dict get $capture clock_start] + [dict get $capture clock_ramp] / 2.0}]
        set data [expr {[dict get $capture data_start] + [dict get $capture data_ramp] / 2.0}]
        set measured [expr {$kind eq "setup" ? $clock - $data : $data - $clock}]
        set on_grid 1
        dict for {name edge_times} $times {
            if {[catch {deck::ps [lindex $edge_times 0]; deck::ps [lindex $edge_times 1]}]} {
                set on_grid 0
            }
        }
        lappend results [expr {abs($measured - $offset) < 1e-9}] $on_grid
    }
    set results
} -result {1 1 1 1 1 1 1 1}

# DFFLQNx2's clock idles high, so its capturing edges are the odd clock
# edges of the same sequence, and they fall
test constraint-5.5.1 {a falling-edge capture: the same edges as a rising-edge one, read on the falling clock, with QN showing the stored D inverted} -body {
    set falling [kit::skeleton $liberty DFFLQNx2_ASAP7_75t_R]
    set specs [list [dict create kind setup edge rise related 20 constrained 20 offset 10.0] \
        [dict create kind hold edge fall related 20 constrained 20 offset 5.0]]
    set rising [capture::stimulus $conventions $skeleton 0.7 5 $specs 1.0 0.0]
    set stimulus [capture::stimulus $conventions $falling 0.7 5 $specs 1.0 0.0]
    set circuit [dict get [deck::context DFFLQNx2_ASAP7_75t_R [corner::get tt 0.7] $conventions $falling $scratch 1] circuit]
    list [expr {[dict get $stimulus times] eq [dict get $rising times]}] \
        [lmap capture [dict get $stimulus captures] {dict get $capture clock_edge}] \
        [lmap capture [dict get $stimulus captures] {list [dict get $capture prior] [dict get $capture stored] [dict get $capture edge]}] \
        [regexp -inline {pwl\(0 0 20p \{vdd\} \{c1\} \{vdd\} \{c1\+rc1\} 0} $circuit]
} -result {1 {fall fall} {{0.7 0.0 fall} {0.7 0.0 fall}} {{pwl(0 0 20p {vdd} {c1} {vdd} {c1+rc1} 0}}}

test constraint-5.6 {the output is read after the state-setting clock has settled and before any capture ramp} -body {
    set results {}
    foreach {kind edge offset} {setup rise 400.0 setup rise -200.0 hold rise -150.0 hold fall 300.0} {
        set stimulus [capture::stimulus $conventions $skeleton 0.7 5 \
            [list [dict create kind $kind edge $edge related 20 constrained 80 offset $offset]] 1.0 0.0]
        set times [dict get $stimulus times]
        set capture [lindex [dict get $stimulus captures] 0]
        set read [dict get $capture read]
        # State clock c1, its fall c2, the capture c3
        set settled [expr {$read - [middle [dict get $times c1]] >= $capture::settle}]
        set first [dict get $capture clock_start]
        dict for {name edge_times} $times {
            if {[string match d* $name] && [lindex $edge_times 0] > [middle [dict get $times c1]] + 1.0} {
                set first [expr {min($first, [lindex $edge_times 0])}]
            }
        }
        lappend results $settled [expr {$read < $first}] [expr {[dict size $times] <= 6}]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# DFFHQNx3 stored nothing with a 60 ps high phase; the pulse measured on
# the cell lengthens it
test constraint-5.6.1 {the state-setting pulse lasts the measured settling where that is longer than 60 ps, and 60 ps where it is shorter} -body {
    lmap pulse {0.0 59.99 60.01 101.88} {
        set times [dict get [capture::stimulus $conventions $skeleton 0.7 5 \
            [list [dict create kind setup edge rise related 20 constrained 20 offset 10.0]] 1.0 $pulse] times]
        format %.2f [expr {[lindex [dict get $times c2] 0] - [lindex [dict get $times c1] 0]}]
    }
} -result {60.00 60.00 60.01 101.88}

test constraint-5.7 {two captures in one run: each gets its own state-setting cycle, the second after a clock fall} -body {
    set stimulus [capture::stimulus $conventions $skeleton 0.7 5 [list \
        [dict create kind setup edge rise related 20 constrained 20 offset -60.0] \
        [dict create kind setup edge fall related 20 constrained 20 offset 200.0]] 1.0 0.0]
    set times [dict get $stimulus times]
    lassign [dict get $stimulus captures] first second
    list [lsort [dict keys $times]] [dict get $first prior] [dict get $second prior] \
        [expr {[dict get $second read] > [dict get $first window_end]}] \
        [expr {[middle [dict get $times c5]] < [dict get $second read]}] \
        [expr {[dict get $times c5] ne [dict get $times c3]}]
} -result {{c1 c2 c3 c4 c5 c6 c7 d1 d2} 0.7 0.0 1 1 1}

test constraint-5.8 {a capture with a missing field fails} -body {
    capture::stimulus $conventions $skeleton 0.7 5 [list [dict create kind setup edge rise related 20 offset 1.0]] 1.0 0.0
} -returnCodes error -result {constraint: capture has no constrained}

test constraint-5.9 {the rendered constraint deck carries the smallest kit load and writes the three waveforms} -body {
    set corner [corner::get tt [dict get $conventions nom_voltage]]
    set context [deck::context $cell $corner $conventions $skeleton [file join $scratch deck] 1]
    dict set context state_pulse 73.88
    set point [capture::point $context run0 \
        [list [dict create kind setup edge rise related 20 constrained 20 offset 10.0]] 1.0 0.5]
    list [regexp -inline {alterparam cload=\S+} [dict get $point control]] \
        [regexp -inline {wrdata @wave@ [^\n]+} [dict get $point control]]
} -result {{{alterparam cload=0.72f}} {{wrdata @wave@ v(CLK) v(D) v(QN)}}}

# Measurement of a written waveform

proc write_wave {path rows} {
    set handle [open $path w]
    foreach row $rows {
        lassign $row t clock data output
        puts $handle [format "%g %g %g %g %g %g" $t $clock $t $data $t $output]
    }
    close $handle
    return $path
}

test constraint-6.1 {crossings and levels are read from the waveform, and a missing clock crossing voids} -body {
    set capture {clock_start 100.0 clock_ramp 10.0 clock_edge rise data_start 80.0 data_ramp 10.0 data_edge rise read 79.0 window_end 200.0}
    set point [dict create vdd 0.7 captures [list $capture]]
    set rows {}
    foreach {t clock data output} {0 0 0 0.7 79 0 0 0.7 80 0 0 0.7 90 0 0.7 0.7 100 0 0.7 0.7 110 0.7 0.7 0.7
            140 0.7 0.7 0.7 150 0.7 0.7 0.1 160 0.7 0.7 0.0 210 0.7 0.7 0.0} {
        lappend rows [list [expr {$t * 1e-12}] $clock $data $output]
    }
    set result [lindex [capture::post $point {} [write_wave [file join $scratch wave.dat] $rows]] 0]
    set flat [lmap row $rows {lreplace $row 1 1 0}]
    list [lmap key {clock data read final rise fall} {
        set value [dict get $result $key]
        if {$value eq ""} {
            set value -
        } else {
            format %.2f $value
        }
    }] [catch {capture::post $point {} [write_wave [file join $scratch flat.dat] $flat]} message] $message \
        [catch {capture::post [dict replace $point captures [list [dict replace $capture clock_edge fall]]] {} \
            [write_wave [file join $scratch wave.dat] $rows]} message] $message
} -result {{105.00 85.00 0.70 0.00 - 145.83} 1 {stimulus: clock or data never crosses 50 % within its ramp} 1 {stimulus: clock or data never crosses 50 % within its ramp}}

# The kit's rise and fall thresholds are equal, so uneven ones show which
# edge's a capture takes
test constraint-6.3 {a capture's clock ramps follow the capturing edge's slew thresholds} -body {
    set uneven [dict merge $conventions {slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80}]
    set spec {kind setup edge rise related 30 constrained 20 offset 10.0}
    lmap clock_edge {rise fall} {
        set plan [capture::capture_plan $uneven $clock_edge 5 $spec 1.0 0.0]
        list [lindex [dict get $plan clock] 1] [dict get $plan fast] [dict get $plan data_ramp]
    }
} -result {{37.5 6.25 25.0} {50.0 8.333333333333334 25.0}}

test constraint-6.2 {a falling clock is read on its falling crossing} -body {
    set capture {clock_start 100.0 clock_ramp 10.0 clock_edge fall data_start 80.0 data_ramp 10.0 data_edge rise read 79.0 window_end 200.0}
    set point [dict create vdd 0.7 captures [list $capture]]
    set rows {}
    foreach {t clock data output} {0 0.7 0 0.7 79 0.7 0 0.7 80 0.7 0 0.7 90 0.7 0.7 0.7 100 0.7 0.7 0.7 110 0 0.7 0.7
            140 0 0.7 0.7 150 0 0.7 0.1 160 0 0.7 0.0 210 0 0.7 0.0} {
        lappend rows [list [expr {$t * 1e-12}] $clock $data $output]
    }
    set result [lindex [capture::post $point {} [write_wave [file join $scratch falling.dat] $rows]] 0]
    list [format %.2f [dict get $result clock]] [format %.2f [dict get $result fall]]
} -result {105.00 145.83}

# Shared references, row flatness and the second simulation, on stubbed
# runs: every run's outcome is a function of its point, so no ngspice runs

# The stubbed runs are at tt, whose window factor is 1 by definition
set stub_context [deck::context $cell [corner::get tt [dict get $conventions nom_voltage]] \
    $conventions $skeleton [file join $scratch stub] 1]
dict set stub_context window_factor 1.0
dict set stub_context state_pulse 73.88

proc stub_table {kind edge {pin D} {when {}}} {
    set type ${kind}_rising
    set name ${edge}_constraint
    dict create key $pin/[expr {$kind eq "setup" ? 0 : 1}]/$name pin $pin index [expr {$kind eq "setup" ? 0 : 1}] \
        type $type name $name related CLK when $when kind $kind edge $edge index_1 {10 20} index_2 {5 10 20}
}

# Stub runs: references give delay 50 ps unless ::stub_delay names the run;
# a capture passes above the boundary of its step (a setup capture at 0.5 ps
# further by ::stub_setup_shift), with the reference's delay, and fails
# below it by keeping the prior level
set stub_delay {}
set stub_boundary {1 3.0 0.5 3.0}
set stub_setup_shift 0.0
set stub_asked {}
proc stub_run_points {context points post remake {retries 2}} {
    set results [dict create]
    foreach point $points {
        set id [dict get $point id]
        lappend ::stub_asked $id
        if {[lindex $post 0] eq "capture::reference_post"} {
            set delay 50.0
            foreach {pattern value} $::stub_delay {
                if {[string match $pattern $id]} {
                    set delay $value
                }
            }
            if {$delay eq "void"} {
                dict set results $id [dict create void "unsettled: stub"]
            } else {
                dict set results $id [dict create result [dict create delay $delay factor 1.0]]
            }
            continue
        }
        set capture [lindex [dict get $point captures] 0]
        set offset [dict get [lindex [dict get $point specs] 0] offset]
        set boundary [dict get $::stub_boundary [format %g [dict get $point tmax]]]
        if {[dict get [lindex [dict get $point specs] 0] kind] eq "setup" && [dict get $point tmax] == 0.5} {
            set boundary [expr {$boundary + $::stub_setup_shift}]
        }
        set passes [expr {$offset >= $boundary}]
        set edge [dict get $capture edge]
        set measured [dict create clock 100.0 data 90.0 read [dict get $capture prior] \
            final [dict get $capture [expr {$passes ? "stored" : "prior"}]] rise {} fall {}]
        if {$passes} {
            dict set measured $edge 150.0
        }
        dict set results $id [dict create result [list $measured]]
    }
    return $results
}

proc with_stub {script} {
    rename ::deck::run_points ::deck::real_run_points
    rename ::stub_run_points ::deck::run_points
    try {
        uplevel 1 $script
    } finally {
        rename ::deck::run_points ::stub_run_points
        rename ::deck::real_run_points ::deck::run_points
    }
}

proc reference_summary {references} {
    set lines {}
    dict for {key rows} $references {
        if {$key eq "runs"} {
            lappend lines "runs $rows"
            continue
        }
        dict for {row columns} $rows {
            dict for {column entry} $columns {
                if {[dict exists $entry miss]} {
                    lappend lines "$key $row $column miss"
                }
            }
        }
    }
    return $lines
}

test constraint-8.1 {setup rise and hold fall share each slew pair's reference; setup fall, another pin or when state does not} -body {
    set setup_rise [stub_table setup rise]
    set hold_fall [stub_table hold fall]
    set spec [constraint::reference_spec $setup_rise 1 2 10.0]
    set ids [list [constraint::reference_id near $setup_rise $spec fall 1.0] \
        [constraint::reference_id near $hold_fall [constraint::reference_spec $hold_fall 1 2 10.0] fall 1.0] \
        [constraint::reference_id near [stub_table setup fall] [constraint::reference_spec [stub_table setup fall] 1 2 10.0] rise 1.0] \
        [constraint::reference_id near [stub_table setup rise SI] $spec fall 1.0] \
        [constraint::reference_id near [stub_table setup rise D SE] $spec fall 1.0]]
    set ::stub_asked {}
    set references [with_stub {constraint::references $stub_context [list $setup_rise $hold_fall] 1.0}]
    list [expr {[lindex $ids 0] eq [lindex $ids 1]}] [llength [lsort -unique $ids]] \
        [constraint::timed_edge $skeleton $setup_rise] [constraint::timed_edge $skeleton [stub_table hold rise]] \
        [reference_summary $references] [llength $::stub_asked] \
        [dict get $references D/1/fall_constraint 1 2 delay] \
        [dict get $references D/0/rise_constraint 0 1 far] [dict get $references D/0/rise_constraint 0 2 far]
} -result {1 4 fall rise {{runs 14}} 14 50.0 {} 50.0}

test constraint-8.2 {a void shared reference fails the point in both tables; a void flatness run at a row's end fails that end and the points between, and the other end stands on its own pair} -body {
    set ::stub_delay {ref_near_*_d10_c10_* void ref_far_*_d20_c20_* void}
    set references [with_stub {constraint::references $stub_context [list [stub_table setup rise] [stub_table hold fall]] 1.0}]
    set ::stub_delay {}
    reference_summary $references
} -result {{runs 14} {D/0/rise_constraint 0 1 miss} {D/0/rise_constraint 1 1 miss} {D/0/rise_constraint 1 2 miss} {D/1/fall_constraint 0 1 miss} {D/1/fall_constraint 1 1 miss} {D/1/fall_constraint 1 2 miss}}

test constraint-8.3 {a row whose end is 1 % out of flat gets a far run at every point, and only the point out of flat misses; just inside keeps the row's run} -body {
    set results {}
    foreach far {50.49 50.51} {
        set ::stub_delay [list ref_far_*_d20_c20_* $far]
        lappend results [reference_summary [with_stub {constraint::references $stub_context [list [stub_table setup rise]] 1.0}]]
    }
    set ::stub_delay {}
    set results
} -result {{{runs 10}} {{runs 11} {D/0/rise_constraint 1 2 miss}}}

test constraint-8.4 {a hold table whose own reference is 1 % away from the shared one at any corner point, or void, misses every point; just inside takes the shared one} -body {
    set results {}
    foreach {corner own} {* 50.49 * 50.51 * 49.51 * 49.49 *_d20_c20_* 50.51 *_d10_c20_* 49.49 *_d20_c10_* 50.51 *_d10_c5_* void} {
        set ::stub_delay [list hold_$corner $own]
        set references [with_stub {constraint::references $stub_context [list [stub_table setup rise] [stub_table hold fall]] 1.0}]
        lappend results [llength [reference_summary $references]]
    }
    set ::stub_delay {}
    set results
} -result {1 7 1 7 7 7 1 7}

# A table found at boundary B: its points' final brackets as a search
# leaves them, the passing end the first grid offset at or above B
proc stub_points {table boundary} {
    set points [dict create]
    for {set row 0} {$row < [llength [dict get $table index_1]]} {incr row} {
        for {set column 0} {$column < [llength [dict get $table index_2]]} {incr column} {
            set spec [constraint::spec $table $row $column 0.0]
            set base [capture::offset_base [deck::ramp $::conventions [dict get $spec related] rise] \
                [deck::ramp $::conventions [dict get $spec constrained] [dict get $spec edge]]]
            set pass [capture::offset $base [expr {int(ceil(($boundary - $base) / 0.01 - 1e-9))}]]
            dict set points [dict get $table key] $row $column [dict create status found value $pass \
                bracket [list [expr {$pass - 0.2}] $pass] reference 50.0 factor 1.0 runs 5 table x]
        }
    }
    return $points
}

test constraint-9.1 {the second simulation accepts a boundary 0.06 ps away either side and refuses one 0.11 ps away either side} -body {
    set table [stub_table setup rise]
    set results {}
    foreach shift {0.06 -0.06 0.11 -0.11} {
        set ::stub_boundary [list 1 3.0 0.5 [expr {3.0 + $shift}]]
        set checked [with_stub {constraint::step_check $stub_context pushout [list $table] [stub_points $table 3.0] 1.0}]
        lappend results [llength [dict get $checked D/0/rise_constraint disagree]]
    }
    set ::stub_boundary {1 3.0 0.5 3.0}
    set results
} -result {0 0 4 4}

test constraint-9.2 {a table the second simulation refuses is searched again at 0.5 ps and written from it; the other keeps 1 ps} -body {
    set ::stub_setup_shift 0.5
    set tables [list [stub_table setup rise] [stub_table hold fall]]
    set result [with_stub {constraint::characterise $stub_context pushout $tables}]
    set ::stub_setup_shift 0.0
    set ::stub_boundary {1 3.0 0.5 3.0}
    list [dict get $result checks D/0/rise_constraint tmax] [dict get $result checks D/1/fall_constraint tmax] \
        [lsort -unique [join [dict get $result tables D/0 rise_constraint values]]] \
        [lsort -unique [join [dict get $result tables D/1 fall_constraint values]]] [dict size [dict get $result misses]] \
        [llength [dict get $result checks D/0/rise_constraint disagree]]
} -result {0.5 1.0 3.6 {3.0 3.1 3.2} 0 4}

test constraint-9.3 {a void run of the second simulation refuses the table} -body {
    set table [stub_table setup rise]
    set ::stub_delay {ref_near_*_d10_c5_*_t0.5 void}
    set checked [with_stub {constraint::step_check $stub_context pushout [list $table] [stub_points $table 3.0] 1.0}]
    set ::stub_delay {}
    dict get $checked D/0/rise_constraint disagree
} -match glob -result {{setup_rising rise_constraint of D to CLK at D 10 ps, CLK 5 ps: reference run void at 0.5 ps: unsettled: stub}*}

# Real points of DFFHQNx1_ASAP7_75t_R at tt, 20 ps slews

set context [build::with_window_factor [build::context $cell tt [file join $scratch build] 4]]

test constraint-7.0 {the first runs of a point take the corner's window factor, and a context without one fails} -body {
    set table [lindex [constraint::plan [dict get $context skeleton]] 0]
    set slow [dict replace $context window_factor 1.685]
    lassign [constraint::reference_run $slow $table 0 0 near 1.0] id point
    lassign [constraint::reference_run $context $table 0 0 near 1.0] id base
    list [dict get $context window_factor] [dict get $point factor] \
        [expr {[dict get $point sim_ns] > [dict get $base sim_ns]}] \
        [catch {constraint::reference_run [dict remove $context window_factor] $table 0 0 near 1.0} message] $message
} -result {1.0 1.685 1 1 {constraint: the context of DFFHQNx1_ASAP7_75t_R at tt has no window factor}}

test constraint-7.1 {row 12: a rise capture far on the failing side, then a fall capture with ample margin in the same transient; the fall capture passes} -body {
    set specs [list [dict create kind setup edge rise related 20 constrained 20 offset -60.0] \
        [dict create kind setup edge fall related 20 constrained 20 offset 200.0]]
    set reference_spec [dict create kind setup edge fall related 20 constrained 20 offset 200.0]
    set points [list [capture::point $context row12 $specs 1.0 0.5] \
        [capture::point $context row12_reference [list $reference_spec] 1.0 0.5]]
    set results [deck::run_points $context $points capture::post [list capture::remake $context]]
    set measured [dict get $results row12 result]
    set reference [capture::reference_delay [lindex [dict get [lindex $points 1] captures] 0] \
        [lindex [dict get $results row12_reference result] 0] 0.7]
    lassign [dict get [lindex $points 0] captures] rise_capture fall_capture
    list [constraint::judge pushout $rise_capture [lindex $measured 0] 0.7 $reference] \
        [constraint::judge pushout $fall_capture [lindex $measured 1] 0.7 $reference] \
        [constraint::judge passfail $fall_capture [lindex $measured 1] 0.7 $reference]
} -result {fail pass pass}

test constraint-7.2 {row 19: the hold reference makes the judged QN edge and its flatness run agrees within 1 %} -body {
    set results {}
    foreach edge {rise fall} {
        set table [dict create key D/0/${edge}_constraint pin D index 0 type hold_rising name ${edge}_constraint \
            kind hold edge $edge related CLK index_1 {20} index_2 {20}]
        set references [constraint::references $context [list $table] 1.0]
        set entry [dict get $references D/0/${edge}_constraint 0 0]
        lappend results [dict exists $entry delay] \
            [expr {[dict exists $entry delay] && [constraint::flat [dict get $entry delay] [dict get $entry far]]}] \
            [expr {[dict exists $entry delay] && [dict get $entry delay] > 20.0 && [dict get $entry delay] < 100.0}]
    }
    set results
} -result {1 1 1 1 1 1}

file delete -force $scratch
cleanupTests
