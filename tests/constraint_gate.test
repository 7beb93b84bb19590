# Tests for the setup and hold gate in lib/constraint_gate.tcl and its runs in lib/gate_runs.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::build

set scratch [file join $repo build tests constraint_gate]
file delete -force $scratch
file mkdir $scratch

# The kit's slew index, and a row of values on it
set index {5 10 20 40 80 160 320}
set values {0.41 0.43 0.44 0.46 0.47 0.49 0.52}

set liberty [kit::liberty_path R]
set conventions [kit::conventions $liberty]
set skeleton [kit::skeleton $liberty DFFHQNx1_ASAP7_75t_R]
set corner [corner::get tt [dict get $conventions nom_voltage]]

# A 7 by 7 table of 100 i + 10 j + i j at row i and column j: all 49
# entries differ, and bilinear interpolation reproduces the formula
# between the index positions exactly
set rows {}
for {set i 0} {$i < 7} {incr i} {
    set row {}
    for {set j 0} {$j < 7} {incr j} {
        lappend row [expr {100 * $i + 10 * $j + $i * $j}]
    }
    lappend rows $row
}

proc pair_grid {index_1 index_2 rows} {
    dict create variables {constrained_pin_transition related_pin_transition} \
        index_1 $index_1 index_2 $index_2 values $rows
}

test constraint_gate-1.1 {2-D interpolation off the grid in both axes, in the last interval of each, on a grid point, and with x and y swapped} -body {
    lmap {x y} {7.5 30 240 200 20 160 320 5 30 7.5} {
        format %.4f [constraint_gate::pair_value [pair_grid $index $index $rows] [list $x $y]]
    }
} -result {76.2500 631.3750 260.0000 600.0000 256.2500}

test constraint_gate-1.2 {2-D interpolation outside either index, or on a garbled table, fails} -body {
    set short [lreplace $rows 3 3 [lrange [lindex $rows 3] 0 5]]
    set word [lreplace $rows 2 2 [lreplace [lindex $rows 2] 4 4 fast]]
    list [catch {constraint_gate::pair_value [pair_grid $index $index $rows] {4.9 20}} message] $message \
        [catch {constraint_gate::pair_value [pair_grid $index $index $rows] {20 321}} message] $message \
        [catch {constraint_gate::pair_value [pair_grid $index $index $short] {20 20}} message] $message \
        [catch {constraint_gate::pair_value [pair_grid $index $index [lrange $rows 0 5]] {20 20}} message] $message \
        [catch {constraint_gate::pair_value [pair_grid $index $index $word] {20 20}} message] $message \
        [catch {constraint_gate::pair_value [pair_grid {5 20 10} {5 10} {{1 2} {3 4} {5 6}}] {7 7}} message] $message
} -result {1 {4.9 lies outside index_1 of table (5 to 320)} 1 {321 lies outside index_2 of table (5 to 320)} 1 {table has a row of 6 values for 7 index_2 values} 1 {table has 6 rows of values instead of 7} 1 {table holds the value 'fast', which is not a number} 1 {index_1 of table does not increase: 10 follows 20}}

test constraint_gate-2.1 {gate bound of 1.5 ps, inclusive: a table value 1.6 ps off the first passing offset fails, 1.5 and 1.4 pass, above and below} -body {
    lmap value {11.6 11.5 11.4 8.4 8.5 8.6} {
        dict get [constraint_gate::item [dict create value $value] 10.0] pass
    }
} -result {0 1 1 0 1 1}

test constraint_gate-3.1 {a sweep in which every offset passes, every one fails, or the top fails has no transition and is a miss} -body {
    set offsets {9.6 9.8 10.0 10.2 10.4}
    set results {}
    foreach outcomes {{pass pass pass pass pass} {fail fail fail fail fail} {fail fail pass pass fail}} {
        set first [constraint_gate::first_passing $offsets $outcomes]
        set item [constraint_gate::item [dict create pin D type setup_rising table rise_constraint \
            pair {7.072 7.072} value 10.0] $first]
        lappend results [list $first [dict get $item pass]]
    }
    dict set item offsets $offsets
    lappend results [constraint_gate::miss_text DFFHQNx1_ASAP7_75t_R $item]
} -result {{{} 0} {{} 0} {{} 0} {DFFHQNx1_ASAP7_75t_R D setup_rising rise_constraint at 7.072 ps, 7.072 ps: table 10.00 ps, no transition from 9.60 to 10.40 ps (error beyond 2 ps)}}

test constraint_gate-3.2 {the first passing offset is the bottom of the last unbroken run of passes, on non-monotone lists given in either order} -body {
    set offsets {9.6 9.8 10.0 10.2 10.4 10.6}
    set results {}
    foreach outcomes {{fail pass fail pass pass pass} {pass fail pass pass fail pass} {fail fail fail fail pass pass}} {
        lappend results [constraint_gate::first_passing $offsets $outcomes] \
            [constraint_gate::first_passing [lreverse $offsets] [lreverse $outcomes]]
    }
    set results
} -result {10.2 10.2 10.6 10.6 10.4 10.4}

test constraint_gate-3.3 {an outcome other than pass or fail, or lists of different lengths, fail} -body {
    list [catch {constraint_gate::first_passing {1 2 3} {fail void pass}} message] $message \
        [catch {constraint_gate::first_passing {1 2 3} {fail pass}} message] $message
} -result {1 {outcome 'void' is neither pass nor fail} 1 {3 offsets and 2 outcomes}}

test constraint_gate-3.4 {sweep offsets: 21 offsets 0.2 ps apart around the value, each on the stimulus' grid} -body {
    set plain [constraint_gate::sweep_offsets 0.0 10.0]
    set shifted [constraint_gate::sweep_offsets 0.005 10.013]
    list [llength $plain] [lindex $plain 0] [lindex $plain 10] [lindex $plain end] \
        [llength $shifted] [lindex $shifted 0] [lindex $shifted end]
} -result {21 8.0 10.0 12.0 21 8.015 12.015}

test constraint_gate-3.5 {the report lists every item, bins the errors and counts a sweep without a transition as a miss} -body {
    set items [list \
        [dict create pin D type setup_rising table rise_constraint pair {7.072 7.072} value 10.0 \
            first 10.4 error -0.4 bound 1.5 pass 1 reference 48.78] \
        [dict create pin D type hold_rising table fall_constraint pair {7.072 7.072} value 11.0 \
            first {} error {} bound 1.5 pass 0 reference 48.78]]
    set lines [split [constraint_gate::report DFFHQNx1_ASAP7_75t_R tt one.lib pushout $items test run] \n]
    list [lsearch -all -inline -glob $lines {| D *}] [lsearch -inline $lines {| -0.5 to -0.2 | 1 |}] \
        [lsearch -inline $lines {| no transition in the sweep | 1 |}] [lindex $lines end-1]
} -result {{{| D | setup_rising | rise_constraint | 7.072 | 7.072 | 10.00 | 10.40 | -0.40 | 48.78 | pass |} {| D | hold_rising | fall_constraint | 7.072 | 7.072 | 11.00 | none | beyond 2 | 48.78 | MISS |}} {| -0.5 to -0.2 | 1 |} {| no transition in the sweep | 1 |} {2 items, 1 misses, worst error beyond 2 ps (1 without a transition in the sweep).}}

test constraint_gate-4.1 {the gate's own levels: QN shows the stored D inverted, setup stores the new data and hold the old} -body {
    set results [list [constraint_gate::output $skeleton D]]
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            lappend results [gate_runs::constraint_levels $kind $edge 1 0.7]
        }
    }
    set results
} -result {{QN 1} {prior 0.7 stored 0.0 edge fall} {prior 0.0 stored 0.7 edge rise} {prior 0.0 stored 0.7 edge rise} {prior 0.7 stored 0.0 edge fall}}

test constraint_gate-4.2 {the output's sense follows next_state and the function; two flops or another next_state fail} -body {
    set flop [lindex [dict get $skeleton state] 0]
    set plain [dict replace $skeleton state [list [dict set flop attrs next_state D]]]
    set complement [dict set skeleton pins QN function IQNN]
    set pair [dict replace $skeleton state [list $flop $flop]]
    set other [dict replace $skeleton state [list [dict set flop attrs next_state (D&CLK)]]]
    list [constraint_gate::output $plain D] [constraint_gate::output $complement D] \
        [catch {constraint_gate::output $pair D} message] $message \
        [catch {constraint_gate::output $other D} message] $message \
        [catch {constraint_gate::output $skeleton CLK} message] $message
} -result {{QN 0} {QN 0} 1 {kit: DFFHQNx1_ASAP7_75t_R has 2 ff groups, not one} 1 {kit: next_state '(D&CLK)' of DFFHQNx1_ASAP7_75t_R is not one pin or its negation} 1 {next_state of DFFHQNx1_ASAP7_75t_R names D, not CLK}}

# Recorded values of a capture: QN falls for a setup rise and rises for a
# hold rise; the reference delay is 50 ps
set setup_expect [gate_runs::constraint_levels setup rise 1 0.7]
set hold_expect [gate_runs::constraint_levels hold rise 1 0.7]
set setup_pass {clock 100.0 read 0.7 final 0.0 rise {} fall 150.0}
set hold_pass {clock 100.0 read 0.0 final 0.7 rise 152.0 fall {}}

test constraint_gate-4.3 {setup and hold judged on recorded values: pass and fail under both criteria} -body {
    set results {}
    foreach criterion {pushout passfail} {
        foreach {expect measured} [list $setup_expect $setup_pass $setup_expect [dict replace $setup_pass final 0.7] \
                $hold_expect $hold_pass $hold_expect [dict replace $hold_pass final 0.0] \
                $setup_expect [dict replace $setup_pass fall 160.0] $hold_expect [dict replace $hold_pass rise 160.0]] {
            lappend results [constraint_gate::judge $criterion $expect $measured 0.7 50.0]
        }
    }
    set results
} -result {pass fail pass fail fail fail pass fail pass fail pass pass}

test constraint_gate-4.4 {a missing judged edge fails, also when the output crosses the other way} -body {
    list [constraint_gate::judge passfail $setup_expect [dict replace $setup_pass fall {}] 0.7 50.0] \
        [constraint_gate::judge passfail $setup_expect [dict replace $setup_pass fall {} rise 150.0] 0.7 50.0] \
        [constraint_gate::judge pushout $hold_expect [dict replace $hold_pass rise {} fall 150.0] 0.7 50.0]
} -result {fail fail fail}

test constraint_gate-4.5 {limits just inside and just past: pushout at 1.10 of the reference, output within 10 % of VDD of its levels} -body {
    set results {}
    foreach delay {54.99 55.01} {
        lappend results [constraint_gate::judge pushout $setup_expect [dict replace $setup_pass fall [expr {100.0 + $delay}]] 0.7 50.0]
    }
    foreach level {0.069 0.071} {
        lappend results [constraint_gate::judge passfail $setup_expect [dict replace $setup_pass final $level] 0.7 50.0]
    }
    foreach level {0.631 0.629} {
        lappend results [constraint_gate::judge passfail $setup_expect [dict replace $setup_pass read $level] 0.7 50.0]
    }
    set results
} -result {pass fail pass fail pass void}

test constraint_gate-4.6 {an output off its prior level at the read time is void, and a void or failed run is an error naming it; so is an unknown criterion} -body {
    list [constraint_gate::judge pushout $hold_expect [dict replace $hold_pass read 0.35] 0.7 50.0] \
        [catch {constraint_gate::outcome pushout $hold_expect [dict create result [list [dict replace $hold_pass read 0.35]]] 0.7 50.0 gate_x} message] $message \
        [catch {constraint_gate::outcome pushout $hold_expect {void {Timestep too small}} 0.7 50.0 gate_y} message] $message \
        [constraint_gate::outcome pushout $hold_expect [dict create result [list $hold_pass]] 0.7 50.0 gate_z] \
        [catch {constraint_gate::judge slack $hold_expect $hold_pass 0.7 50.0} message] $message
} -result {void 1 {gate run gate_x is void: output at 0.350 V where the state-setting cycle ends, not at its prior 0.000 V} 1 {gate run gate_y failed: Timestep too small} pass 1 {no constraint criterion 'slack' (known: pushout, passfail)}}

test constraint_gate-4.7 {the gate's reference delay, and a reference off its prior level or without its settled edge, which fails} -body {
    list [gate_runs::constraint_reference $setup_expect $setup_pass 0.7] \
        [catch {gate_runs::constraint_reference $setup_expect [dict replace $setup_pass read 0.0] 0.7} message] $message \
        [catch {gate_runs::constraint_reference $setup_expect [dict replace $setup_pass fall {}] 0.7} message] $message \
        [catch {gate_runs::constraint_reference $setup_expect [dict replace $setup_pass final 0.2] 0.7} message] $message
} -result {50.0 1 {prior state: output at 0.000 V where the state-setting cycle ends} 1 {unsettled: the reference output makes no settled fall edge in its window} 1 {unsettled: the reference output makes no settled fall edge in its window}}

# A synthetic capture in the deck's capture columns: CLK rises from 1000 ps
# and D 10 ps of setup ahead of it, both over 25 ps, and QN falls from
# 1030 to 1040 ps; samples every 0.5 ps
proc ramp_level {t start ramp from to} {
    expr {$t <= $start ? $from : $t >= $start + $ramp ? $to : $from + ($to - $from) * ($t - $start) / $ramp}
}

proc capture_wave {path} {
    set handle [open $path w]
    for {set k 0} {$k <= 2500} {incr k} {
        set t [expr {$k * 0.5}]
        set s [expr {$t * 1e-12}]
        puts $handle [format "%.9e %.9e %.9e %.9e %.9e %.9e" $s [ramp_level $t 1000.0 25.0 0.0 0.7] \
            $s [ramp_level $t 990.0 25.0 0.0 0.7] $s [ramp_level $t 1030.0 10.0 0.7 0.0]]
    }
    close $handle
}

set capture_point [dict create vdd 0.7 \
    specs {{kind setup edge rise constrained 20 related 20 offset 10.0}} \
    captures {{clock_start 1000.0 clock_ramp 25.0 clock_edge rise data_start 990.0 data_ramp 25.0 read 900.0 window_end 1200.0}}]

test constraint_gate-4.8 {the gate's own reading of a synthetic capture waveform, its reference delay and the window factor the sweep takes} -body {
    set wave [file join $scratch capture.dat]
    capture_wave $wave
    set measured [lindex [gate_runs::constraint_measure $capture_point $wave] 0]
    list [lmap key {clock data offset read final fall} {format %.3f [dict get $measured $key]}] \
        [dict get $measured rise] [format %.3f [dict get [gate_runs::constraint_reference_post 1 [dict merge $capture_point {factor 2.0}] {} $wave] delay]] \
        [dict get [gate_runs::constraint_reference_post 1 [dict merge $capture_point {factor 2.0}] {} $wave] factor]
} -result {{1012.500 1002.500 10.000 0.700 0.000 1035.000} {} 22.500 2.0}

test constraint_gate-4.9 {a data edge away from the asked offset, or one going the other way, fails} -body {
    set wave [file join $scratch capture.dat]
    capture_wave $wave
    list [catch {gate_runs::constraint_measure [dict set capture_point specs {{kind setup edge rise offset 10.01}}] $wave} message] $message \
        [catch {gate_runs::constraint_measure [dict set capture_point specs {{kind setup edge fall offset 10.0}}] $wave} message] $message
} -result {1 {stimulus: data rise 10.0000 ps from the clock, not at the offset 10.0100 ps} 1 {stimulus: no clock rise or data fall through 50 % within its ramp}}

test constraint_gate-5.1 {the committed unseen pairs: four a table inside the kit's index, the last interval of both axes in each, every interval of both axes among them, and the fault check's pair first} -body {
    set listed [dict get [gate::unseen] constraint DFFHQNx1]
    set all {}
    dict for {type tables} $listed {
        dict for {table pairs} $tables {
            constraint_gate::check_unseen_pairs $index $index $pairs "$type $table"
            lappend all {*}$pairs
        }
    }
    receiver_gate::check_unseen_slews $index [lmap pair $all {lindex $pair 0}] D
    receiver_gate::check_unseen_slews $index [lmap pair $all {lindex $pair 1}] CLK
    list [llength $all] [lindex [dict get $listed setup_rising rise_constraint] 0] \
        [lindex [dict get $listed hold_rising fall_constraint] 0]
} -result {16 {7.072 7.072} {7.072 7.072}}

test constraint_gate-5.2 {a missing or garbled constraint entry, a wrong count of pairs, or no pair in a last interval, fails} -body {
    set receiver {dict set unseen receiver DFFHQNx1 {D {7.072} CLK {7.072}}}
    set results {}
    foreach entry [list {} {dict set unseen constraint DFFHQNx1 setup_rising} \
            {dict set unseen constraint DFFHQNx1 setup_rising rise_constraint {{7.072 7.072} {28.288 fast} {226.272 56.568} {113.136 14.144}}} \
            {dict set unseen constraint DFFHQNx1 setup_rising rise_constraint {{7.072 7.072} {28.288} {226.272 56.568} {113.136 14.144}}} \
            {dict set unseen constraint DFFHQNx1 setup_rising rise_constraint {{7.072 7.072} {226.272 56.568} {113.136 14.144}}} \
            {dict set unseen constraint DFFHQNx1 setup_rising rise_delay {{7.072 7.072} {28.288 226.272} {226.272 56.568} {113.136 14.144}}}] {
        set path [file join $scratch unseen.tcl]
        set handle [open $path w]
        puts $handle "set unseen {}\n$receiver\n$entry"
        close $handle
        lappend results [catch {gate::unseen $path} message] $message
    }
    lappend results [catch {constraint_gate::check_unseen_pairs $index $index {{7.072 7.072} {28.288 226.272} {113.136 56.568} {113.136 14.144}} T} message] $message \
        [catch {constraint_gate::check_unseen_pairs $index $index {{7.072 7.072} {226.272 28.288} {113.136 56.568} {113.136 14.144}} T} message] $message \
        [catch {constraint_gate::check_unseen_pairs $index $index {{7.072 7.072} {226.272 226.272} {20 56.568} {113.136 14.144}} T} message] $message
} -result {1 {unseen-point list unseen.tcl has no constraint entry} 1 {unseen-point list unseen.tcl: the constraint entry of DFFHQNx1 is empty or not a dict} 1 {unseen-point list unseen.tcl: setup_rising rise_constraint of DFFHQNx1 has a slew 'fast' that is not a positive number} 1 {unseen-point list unseen.tcl: setup_rising rise_constraint of DFFHQNx1 has a pair '28.288' that is not two slews} 1 {unseen-point list unseen.tcl: setup_rising rise_constraint of DFFHQNx1 has 3 slew pairs instead of 4} 1 {constraint: rise_delay is not a rise or fall constraint table} 1 {T: no unseen pair between 160 and 320 ps of index_1} 1 {T: no unseen pair between 160 and 320 ps of index_2} 1 {T: unseen pair {20 56.568} has 20 ps, not strictly between two values of index_1 5 10 20 40 80 160 320}}

test constraint_gate-5.3 {the unseen pairs of DFFHQNx3 and DFFLQNx2 on the kit tables of D in every flavour: the cell's own setup and hold types, four pairs a table inside both indices with the last interval of each, every interval of both axes among them, and the fault check's pair first} -body {
    set unseen [gate::unseen]
    set results {}
    foreach base {DFFHQNx3 DFFLQNx2} {
        set listed [dict get $unseen constraint $base]
        foreach flavour {R L SL} {
            set kit_skeleton [kit::skeleton [kit::liberty_path $flavour] ${base}_ASAP7_75t_$flavour]
            set types {}
            set indices {}
            set constrained {}
            set related {}
            set first {}
            foreach arc [dict get $kit_skeleton pins D arcs] {
                set type [dict get $arc timing_type]
                if {![regexp {^(setup|hold)_} $type -> kind]} {
                    continue
                }
                lappend types $type
                dict for {table info} [dict get $arc tables] {
                    set pairs [dict get $listed $type $table]
                    set index_1 [dict get $info index_1]
                    set index_2 [dict get $info index_2]
                    constraint_gate::check_unseen_pairs $index_1 $index_2 $pairs "$base $flavour $type $table"
                    lappend indices [list $index_1 $index_2]
                    lappend constrained {*}[lmap pair $pairs {lindex $pair 0}]
                    lappend related {*}[lmap pair $pairs {lindex $pair 1}]
                    if {"$kind $table" in {{setup rise_constraint} {hold fall_constraint}}} {
                        lassign [lindex $pairs 0] x y
                        lappend first [gate::interval $index_1 $x] [gate::interval $index_2 $y]
                    }
                }
            }
            if {[llength [lsort -unique $indices]] != 1} {
                error "$base $flavour: the tables of D have different indices"
            }
            lassign [lindex $indices 0] index_1 index_2
            receiver_gate::check_unseen_slews $index_1 $constrained "$base $flavour D"
            receiver_gate::check_unseen_slews $index_2 $related "$base $flavour CLK"
            lappend results "$base $flavour [lsort $types] [llength $constrained] $first"
        }
        lappend results [lsort [dict keys $listed]]
    }
    set results
} -result {{DFFHQNx3 R hold_rising setup_rising 16 1 1 1 1} {DFFHQNx3 L hold_rising setup_rising 16 1 1 1 1} {DFFHQNx3 SL hold_rising setup_rising 16 1 1 1 1} {hold_rising setup_rising} {DFFLQNx2 R hold_falling setup_falling 16 1 1 1 1} {DFFLQNx2 L hold_falling setup_falling 16 1 1 1 1} {DFFLQNx2 SL hold_falling setup_falling 16 1 1 1 1} {hold_falling setup_falling}}

# Tables read back from a hand-written library
set constraint_lib [file join $repo tests cases constraint_lib.lib]

test constraint_gate-6.1 {constraint tables read back with the template's index where the table leaves it out, and the checks interpolated in them} -body {
    set hold_rise [constraint_gate::written $constraint_lib DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint]
    set hold_fall [constraint_gate::written $constraint_lib DFFHQNx1_ASAP7_75t_R D hold_rising fall_constraint]
    set checks [constraint_gate::checks $constraint_lib DFFHQNx1_ASAP7_75t_R \
        {constraint {DFFHQNx1 {hold_rising {fall_constraint {{20 200} {100 20}}}}}}]
    list [dict get $hold_rise index_1] [dict get $hold_rise index_2] [lindex [dict get $hold_rise values] 2] \
        [dict get $hold_fall index_1] [dict get $hold_fall index_2] \
        [lmap check $checks {list [dict get $check pin] [dict get $check pair] [format %.4f [dict get $check value]]}]
} -result {{5 20 80} {10 40 160 320} {-11.7 -11.1 -9.9 -4.1} {10 40 160} {10 40 160 320} {{D {20 200} 16.0833} {D {100 20} 5.5500}}}

test constraint_gate-6.2 {a missing pin, arc or table, a short row, swapped template variables, or a cell without the listed pairs, fails} -body {
    set handle [open $constraint_lib]
    set text [read $handle]
    close $handle
    set results [list [catch {constraint_gate::written $constraint_lib DFFHQNx1_ASAP7_75t_R CLK setup_rising rise_constraint} message] $message]
    set cut [file join $scratch cut.lib]
    foreach {map table} {
        {setup_rising; setup_falling;} rise_constraint
        {{fall_constraint (} {fall_transition (}} fall_constraint
        {{"16.7, 11.8, 10.0, 10.6"} {"16.7, 11.8, 10.0"}} rise_constraint
        {{variable_1 : constrained_pin_transition} {variable_1 : related_pin_transition}
         {variable_2 : related_pin_transition} {variable_2 : constrained_pin_transition}} fall_constraint
    } {
        set handle [open $cut w]
        puts -nonewline $handle [string map $map $text]
        close $handle
        lappend results [catch {constraint_gate::written $cut DFFHQNx1_ASAP7_75t_R D setup_rising $table} message] $message
    }
    lappend results [catch {constraint_gate::checks $constraint_lib DFFHQNx1_ASAP7_75t_R {constraint {DFFHQNx2 {}}}} message] $message
} -result {1 {no pin CLK in cell DFFHQNx1_ASAP7_75t_R in constraint_lib.lib} 1 {pin D of DFFHQNx1_ASAP7_75t_R in cut.lib has 0 setup_rising arcs instead of 1} 1 {setup_rising fall_constraint of pin D of DFFHQNx1_ASAP7_75t_R in cut.lib has 0 fall_constraint groups instead of 1} 1 {setup_rising rise_constraint of pin D of DFFHQNx1_ASAP7_75t_R in cut.lib has a row of 3 values for 4 index_2 values} 1 {setup_rising fall_constraint of pin D of DFFHQNx1_ASAP7_75t_R in cut.lib: template constraint_3x4_80_320 has variables related_pin_transition constrained_pin_transition, not constrained_pin_transition and related_pin_transition} 1 {the unseen-point list has no constraint pairs for DFFHQNx1}}

# Both constraint arcs of D through the writer, every table 100 i + 10 j
# + i j - 300 at row i and column j
proc constraint_library {path skeleton conventions corner} {
    set group [dict create]
    foreach name $liberty::receiver_tables {
        dict set group $name [dict create index_1 $::index values $::values]
    }
    set measured [dict create pins [dict create D [dict create capacitance 0.5 rise_capacitance 0.5 \
        fall_capacitance 0.5 rise_capacitance_range {0.5 0.5} fall_capacitance_range {0.5 0.5} \
        receiver_capacitance $group]] arcs {}]
    set rows [lmap row $::rows {lmap value $row {expr {$value - 300}}}]
    set data [dict get $skeleton pins D]
    for {set k 0} {$k < [llength [dict get $data arcs]]} {incr k} {
        foreach name {rise_constraint fall_constraint} {
            dict set measured arcs D/$k tables $name [dict create index_1 $::index index_2 $::index values $rows]
        }
    }
    dict set skeleton pins [dict create D $data]
    dict set skeleton state {}
    set fragment [liberty::fragment [file join [file dirname $path] D.frag] $skeleton $measured tt {}]
    return [liberty::merge $path one $conventions $corner [list $fragment] test]
}

test constraint_gate-6.3 {the writer's constraint tables read back through their template, at the committed pairs} -body {
    set library [constraint_library [file join $scratch constraint.lib] $skeleton $conventions $corner]
    set checks [constraint_gate::checks $library DFFHQNx1_ASAP7_75t_R [gate::unseen]]
    list [llength $checks] [lmap check [lrange $checks 0 1] {
        list [dict get $check type] [dict get $check table] [dict get $check pair] [format %.4f [dict get $check value]]
    }]
} -result {16 {{setup_rising rise_constraint {7.072 7.072} -254.2443} {setup_rising rise_constraint {28.288 226.272} 8.6540}}}

# One real point: DFFHQNx1 setup rise at D 20 ps and CLK 20 ps at tt, the
# reference read by both codes from one run, then 20 ps either side
proc both_references {inverted point values wave} {
    list [dict get [capture::reference_post $point $values $wave] delay] \
        [dict get [gate_runs::constraint_reference_post $inverted $point $values $wave] delay]
}

test constraint_gate-7.1 {DFFHQNx1 setup rise at D 20 ps, CLK 20 ps, tt: the gate's reference delay agrees with the product's within 0.05 ps, 20 ps passes and -20 ps fails} -body {
    set context [dict replace [build::context DFFHQNx1_ASAP7_75t_R tt $scratch 2] state_pulse 73.88]
    set table {kind setup edge rise index_1 20 index_2 20}
    set offset [lindex [capture::reference_offsets [dict get $context conventions] rise 20 20 rise] 0]
    set point [capture::point $context reference [list [constraint::spec $table 0 0 $offset]] 1.0 0.5]
    lassign [dict get [deck::run_points $context [list $point] [list both_references 1] \
        [list capture::remake $context]] reference result] product gate
    set points [lmap offset {20.0 -20.0} {
        capture::point $context sweep_$offset [list [constraint::spec $table 0 0 $offset]] 1.0 0.5
    }]
    set results [deck::run_points $context $points gate_runs::constraint_post [list capture::remake $context]]
    set expect [gate_runs::constraint_levels setup rise 1 [dict get $context corner vdd]]
    list [expr {abs($product - $gate) <= 0.05}] [expr {$gate > 0}] [lmap offset {20.0 -20.0} {
        constraint_gate::outcome pushout $expect [dict get $results sweep_$offset] \
            [dict get $context corner vdd] $gate sweep_$offset
    }]
} -result {1 1 {pass fail}}

test constraint_gate-7.2 {the gate's runs refuse an unknown criterion, no checks, and a check on a pin without the arc} -body {
    set context [build::context DFFHQNx1_ASAP7_75t_R tt $scratch 2]
    set check [dict create pin D type setup_rising table rise_constraint pair {7.072 7.072} value 10.0]
    list [catch {constraint_gate::run $context slack [list $check]} message] $message \
        [catch {constraint_gate::run $context pushout {}} message] $message \
        [catch {constraint_gate::run $context pushout [list [dict replace $check pin CLK]]} message] $message
} -result {1 {no constraint criterion 'slack' (known: pushout, passfail)} 1 {no constraint checks for DFFHQNx1_ASAP7_75t_R} 1 {DFFHQNx1_ASAP7_75t_R has no setup_rising arc on pin CLK}}

file delete -force $scratch
cleanupTests
