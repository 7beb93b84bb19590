# Tests for lib/compare.tcl, the receiver gate and the setup and hold gate

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::build

set scratch [file join $repo build tests compare]
file delete -force $scratch
file mkdir $scratch
source [file join $repo tests cases pin_wave.tcl]

# A table whose entries all differ, on the kit's slew index
set index {5 10 20 40 80 160 320}
set values {0.41 0.43 0.44 0.46 0.47 0.49 0.52}

proc slew_value {index values x} {
    table::lookup [dict create variables input_net_transition index_1 $index values [list $values]] \
        [dict create input_net_transition $x]
}

test compare-1.1 {interpolation between grid points, in the first and the last interval, and on a point} -body {
    lmap x {7.5 30 240 320 5} {format %.4f [slew_value $index $values $x]}
} -result {0.4200 0.4500 0.5050 0.5200 0.4100}

test compare-1.2 {interpolation outside the index, or on a garbled table, fails} -body {
    list [catch {slew_value $index $values 400} message] $message \
        [catch {slew_value $index $values 4.9} message] $message \
        [catch {slew_value {5 20 10} {1 2 3} 15} message] $message \
        [catch {slew_value {5 10} {1 2 3} 7} message] $message
} -result {1 {400 lies outside index_1 of table (5 to 320)} 1 {4.9 lies outside index_1 of table (5 to 320)} 1 {index_1 of table does not increase: 10 follows 20} 1 {table has a row of 3 values for 2 index_1 values}}

test compare-2.1 {bound of 10 % at an unseen slew: a table value just past it fails and one just inside passes, above and below} -body {
    lmap table {0.5501 0.5499 0.4499 0.4501} {dict get [compare::receiver_item unseen $table 0.5] pass}
} -result {0 1 0 1}

test compare-2.2 {bound of 0.03 fF where it is the larger: just past fails, just inside passes, above and below} -body {
    set results [lmap table {0.2301 0.2299 0.1699 0.1701} {dict get [compare::receiver_item unseen $table 0.2] pass}]
    lappend results [dict get [compare::receiver_item unseen 0.2 0.2] bound]
} -result {0 1 0 1 0.03}

test compare-2.3 {bound of 1 % at a grid slew, with no floor: just past fails, just inside passes, above and below} -body {
    set results [lmap table {0.50501 0.50499 0.49499 0.49501} {dict get [compare::receiver_item grid $table 0.5] pass}]
    lappend results {*}[lmap table {0.2021 0.2019} {dict get [compare::receiver_item grid $table 0.2] pass}]
} -result {0 1 0 1 0 1}

test compare-2.4 {an item of another kind fails} -body {
    compare::receiver_item near 0.5 0.5
} -returnCodes error -result {no receiver bound for kind near}

test compare-3.1 {the gate compares the state of larger summed charge, whichever comes first} -body {
    list [compare::larger_state {s0 4.33 s1 4.34}] [compare::larger_state {s1 4.34 s0 4.33}] \
        [compare::larger_state {s0 4.30 s1 4.29}] [compare::larger_state {s1 4.29 s0 4.30}]
} -result {s1 s1 s0 s0}

test compare-4.1 {the committed unseen list holds the six interval means of both DFFHQNx1 pins, one in each interval} -body {
    set unseen [compare::unseen]
    foreach pin {D CLK} {
        compare::check_unseen_slews $index [dict get $unseen receiver DFFHQNx1 $pin] $pin
    }
    dict get $unseen receiver DFFHQNx1 CLK
} -result {7.072 14.144 28.288 56.568 113.136 226.272}

test compare-4.2 {an unseen slew on a grid value, outside the index, or an interval without one, fails} -body {
    list [catch {compare::check_unseen_slews {5 10 20} {7 10} T} message] $message \
        [catch {compare::check_unseen_slews {5 10 20} {7 25} T} message] $message \
        [catch {compare::check_unseen_slews {5 10 20} {7} T} message] $message
} -result {1 {T: unseen slew 10 ps is not strictly between two index values of 5 10 20} 1 {T: unseen slew 25 ps is not strictly between two index values of 5 10 20} 1 {T: no unseen slew between 10 and 20 ps}}

test compare-4.3 {a missing or garbled unseen list fails} -body {
    set garbled [file join $scratch unseen.tcl]
    set handle [open $garbled w]
    puts $handle {set unseen {receiver {DFFHQNx1 {D {7.072 fast}}}}}
    close $handle
    set empty [file join $scratch empty.tcl]
    set handle [open $empty w]
    puts $handle {set unseen {}}
    close $handle
    list [catch {compare::unseen [file join $scratch none.tcl]} message] [string match {unseen-point list * is missing} $message] \
        [catch {compare::unseen $garbled} message] $message \
        [catch {compare::unseen $empty} message] $message
} -result {1 1 1 {unseen-point list unseen.tcl: slew 'fast' of DFFHQNx1 D is not a positive number} 1 {unseen-point list empty.tcl has no receiver entry}}

# The gate's own measurement on the synthetic 1 fF pin
set wave [file join $scratch pin.dat]

test compare-5.1 {the gate's own integration of a synthetic pin of 1 fF to 50 % and 2 fF after it gives C1 1 fF and C2 2 fF on both edges} -body {
    pin_wave::write $wave 0.7 1.0 2.0 20.0
    set result [compare::receiver_post [pin_wave::point 0.7] {} $wave]
    lmap edge {rise fall} {lmap key {c1 c2 total} {format %.3f [dict get $result $edge $key]}}
} -result {{1.000 2.000 1.050} {1.000 2.000 1.050}}

test compare-5.2 {a pin that never crosses 50 %, one that has not settled, or a waveform short of the window, fails} -body {
    # A 400 ps ramp from 300 ps is at 49.6 % at 490 ps
    pin_wave::write $wave 0.7 1.0 1.0 400.0
    set slow [catch {compare::receiver_post [dict replace [pin_wave::point 0.7] windows {rise {300.0 490.0}}] {} $wave} message]
    lappend slow $message
    # A 190 ps ramp is still short of the rail at 470 ps
    pin_wave::write $wave 0.7 1.0 1.0 190.0
    set unsettled [catch {compare::receiver_post [dict replace [pin_wave::point 0.7] windows {rise {300.0 470.0}} settle 0.0] {} $wave} message]
    lappend unsettled $message
    pin_wave::write $wave 0.7 1.0 1.0 20.0 650.0
    set short [catch {compare::receiver_post [pin_wave::point 0.7] {} $wave} message]
    list $slow $unsettled $short $message
} -result {{1 {pin D never crosses 50 % in the rise window}} {1 {unsettled: pin D ends the rise window at 0.6600 V}} 1 {waveform does not cover the fall window}}

test compare-5.2.1 {the end of a window within 0.5 % of VDD of its rail passes, just past fails} -body {
    # The second half of a 100 ps ramp from 300 ps is 3.3 mV short of 0.7 V
    # at 397.14 ps and 3.7 mV short at 396.97 ps; the limit is 3.5 mV
    pin_wave::write $wave 0.7 1.0 1.0 100.0
    lmap end {397.14 396.97} {
        catch {compare::receiver_post [dict replace [pin_wave::point 0.7] windows [list rise [list 300.0 $end]] settle 0.0] {} $wave}
    }
} -result {0 1}

test compare-5.2.2 {current settling, just inside and just past: within 1 % of its peak, by half the settling time before the end} -body {
    set results {}
    foreach {share end} {0.009 480.0 0.011 480.0 0.05 449.0 0.05 451.0} {
        pin_wave::write $wave 0.7 1.0 2.0 20.0 701.0 $share $end
        lappend results [catch {compare::receiver_post [pin_wave::point 0.7] {} $wave}]
    }
    set results
} -result {0 1 0 1}

test compare-5.3 {window samples are interpolated at both ends} -body {
    compare::window_samples {0 1 2 3} {0 2 2 0} {0 1 1 0} 0.5 2.5
} -result {{0.5 1.0 0.5 1} {1 2 1 0} {2 2 1 0} {2.5 1.0 0.5 1}}

test compare-5.4 {histogram bins by fixed edges, a value on an edge in the upper bin} -body {
    compare::histogram {-12 -1 0 0.5 1 11} {-10 0 1 10}
} -result {1 1 2 1 1}

# Tables read back from a library the writer made
set liberty [kit::liberty_path R]
set conventions [kit::conventions $liberty]
set skeleton [kit::skeleton $liberty DFFHQNx1_ASAP7_75t_R]
set corner [corner::get tt [dict get $conventions nom_voltage]]

proc one_pin_library {path skeleton conventions corner} {
    set group [dict create]
    set k 0
    foreach name $liberty::receiver_tables {
        dict set group $name [dict create index_1 $::index values [lmap v $::values {expr {$v + 0.1 * $k}}]]
        incr k
    }
    set measured [dict create pins [dict create D [dict create capacitance 0.5 rise_capacitance 0.5 \
        fall_capacitance 0.5 rise_capacitance_range {0.5 0.5} fall_capacitance_range {0.5 0.5} \
        receiver_capacitance $group]]]
    set data [dict get $skeleton pins D]
    dict set data arcs {}
    dict set skeleton pins [dict create D $data]
    dict set skeleton state {}
    set fragment [liberty::fragment [file join [file dirname $path] D.frag] $skeleton $measured tt {}]
    return [liberty::merge $path one $conventions $corner [list $fragment] test]
}

test compare-6.1 {the four tables of a written pin read back with the template's index} -body {
    set library [one_pin_library [file join $scratch one.lib] $skeleton $conventions $corner]
    set tables [compare::written_receiver $library DFFHQNx1_ASAP7_75t_R D]
    list [dict keys $tables] [dict get $tables receiver_capacitance1_fall index_1] \
        [dict get $tables receiver_capacitance2_rise values]
} -result {{receiver_capacitance1_rise receiver_capacitance1_fall receiver_capacitance2_rise receiver_capacitance2_fall} {5 10 20 40 80 160 320} {{0.61 0.63 0.64 0.66 0.67 0.69 0.72}}}

test compare-6.2 {a pin without the group, a missing table or a short row fails} -body {
    set library [one_pin_library [file join $scratch one.lib] $skeleton $conventions $corner]
    set handle [open $library]
    set text [read $handle]
    close $handle
    set results [list [catch {compare::written_receiver $library DFFHQNx1_ASAP7_75t_R CLK} message] $message]
    set cut [file join $scratch cut.lib]
    foreach {from to} {{receiver_capacitance2_fall (} {receiver_capacitance3_fall (}
            {"0.61, 0.63, } {"0.63, }} {
        set handle [open $cut w]
        puts -nonewline $handle [string map [list $from $to] $text]
        close $handle
        lappend results [catch {compare::written_receiver $cut DFFHQNx1_ASAP7_75t_R D} message] $message
    }
    set results
} -result {1 {no pin CLK in cell DFFHQNx1_ASAP7_75t_R in one.lib} 1 {receiver_capacitance of pin D of DFFHQNx1_ASAP7_75t_R in cut.lib has 0 receiver_capacitance2_fall groups instead of 1} 1 {receiver_capacitance2_rise of pin D of DFFHQNx1_ASAP7_75t_R in cut.lib has a row of 6 values for 7 index_1 values}}

# Hand check of the gate's own measurement in ngspice: 1 fF capacitors in
# place of the cell give C1 = C2 = 1 fF within 1 %
set template [deck::parse [deck::read_file [file join $repo tests cases decks linear_cap.sp]]]
set linear [dict create cell linear_cap corner $corner conventions $conventions skeleton $skeleton \
    build $scratch jobs 2 template $template files {} \
    circuit [spice::render [dict get $template circuit] [dict create vdd [dict get $corner vdd] \
        temp [dict get $corner temp] tstep [format %gp $deck::step]]]]

test compare-7.1 {hand check: the gate reads 1 fF as C1 and C2 within 1 % at unseen slews of D and CLK} -body {
    set points {}
    foreach pin {D CLK} state {clk_low stored_0} {
        foreach slew {7.072 226.272} {
            lappend points [compare::receiver_point $linear $pin $state $slew 1.0 0.5]
        }
    }
    set off {}
    dict for {id entry} [deck::run_points $linear $points compare::receiver_post \
            [list compare::receiver_remake $linear]] {
        foreach edge {rise fall} {
            foreach key {c1 c2} {
                set value [dict get $entry result $edge $key]
                if {abs($value - 1.0) > 0.01} {
                    lappend off $id/$edge/$key=$value
                }
            }
        }
    }
    list [llength $points] $off
} -result {4 {}}

# Second measurement of one real point: the gate's code and the product's on
# the same DFFHQNx1 run agree on C1 and C2
test compare-7.2 {DFFHQNx1 D at tt, 20 ps, clock low: the gate's C1 and C2 agree with the product's within 0.5 %} -body {
    set context [deck::context DFFHQNx1_ASAP7_75t_R $corner $conventions $skeleton $scratch 2]
    set product [dict get [deck::run_points $context [list [receiver::point $context D clk_low 20 1.0 0.5]] \
        receiver::post [list receiver::remake $context]] D_clk_low_s20 result]
    set gate [dict get [deck::run_points $context [list [compare::receiver_point $context D clk_low 20 1.0 0.5]] \
        compare::receiver_post [list compare::receiver_remake $context]] gate_D_clk_low_s20 result]
    set off {}
    foreach edge {rise fall} {
        foreach key {c1 c2} {
            set a [dict get $product $edge $key]
            set b [dict get $gate $edge $key]
            if {abs($a - $b) > 0.005 * $b} {
                lappend off $edge/$key=$a/$b
            }
        }
    }
    set off
} -result {}

# Setup and hold gate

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

test compare-8.1 {2-D interpolation off the grid in both axes, in the last interval of each, on a grid point, and with x and y swapped} -body {
    lmap {x y} {7.5 30 240 200 20 160 320 5 30 7.5} {
        format %.4f [compare::pair_value [pair_grid $index $index $rows] [list $x $y]]
    }
} -result {76.2500 631.3750 260.0000 600.0000 256.2500}

test compare-8.2 {2-D interpolation outside either index, or on a garbled table, fails} -body {
    set short [lreplace $rows 3 3 [lrange [lindex $rows 3] 0 5]]
    set word [lreplace $rows 2 2 [lreplace [lindex $rows 2] 4 4 fast]]
    list [catch {compare::pair_value [pair_grid $index $index $rows] {4.9 20}} message] $message \
        [catch {compare::pair_value [pair_grid $index $index $rows] {20 321}} message] $message \
        [catch {compare::pair_value [pair_grid $index $index $short] {20 20}} message] $message \
        [catch {compare::pair_value [pair_grid $index $index [lrange $rows 0 5]] {20 20}} message] $message \
        [catch {compare::pair_value [pair_grid $index $index $word] {20 20}} message] $message \
        [catch {compare::pair_value [pair_grid {5 20 10} {5 10} {{1 2} {3 4} {5 6}}] {7 7}} message] $message
} -result {1 {4.9 lies outside index_1 of table (5 to 320)} 1 {321 lies outside index_2 of table (5 to 320)} 1 {table has a row of 6 values for 7 index_2 values} 1 {table has 6 rows of values instead of 7} 1 {table holds the value 'fast', which is not a number} 1 {index_1 of table does not increase: 10 follows 20}}

test compare-9.1 {gate bound of 1.5 ps, inclusive: a table value 1.6 ps off the first passing offset fails, 1.5 and 1.4 pass, above and below} -body {
    lmap value {11.6 11.5 11.4 8.4 8.5 8.6} {
        dict get [compare::constraint_item [dict create value $value] 10.0] pass
    }
} -result {0 1 1 0 1 1}

test compare-10.1 {a sweep in which every offset passes, every one fails, or the top fails has no transition and is a miss} -body {
    set offsets {9.6 9.8 10.0 10.2 10.4}
    set results {}
    foreach outcomes {{pass pass pass pass pass} {fail fail fail fail fail} {fail fail pass pass fail}} {
        set first [compare::first_passing $offsets $outcomes]
        set item [compare::constraint_item [dict create pin D type setup_rising table rise_constraint \
            pair {7.072 7.072} value 10.0] $first]
        lappend results [list $first [dict get $item pass]]
    }
    dict set item offsets $offsets
    lappend results [compare::constraint_miss_text DFFHQNx1_ASAP7_75t_R $item]
} -result {{{} 0} {{} 0} {{} 0} {DFFHQNx1_ASAP7_75t_R D setup_rising rise_constraint at 7.072 ps, 7.072 ps: table 10.00 ps, no transition from 9.60 to 10.40 ps (error beyond 2 ps)}}

test compare-10.2 {the first passing offset is the bottom of the last unbroken run of passes, on non-monotone lists given in either order} -body {
    set offsets {9.6 9.8 10.0 10.2 10.4 10.6}
    set results {}
    foreach outcomes {{fail pass fail pass pass pass} {pass fail pass pass fail pass} {fail fail fail fail pass pass}} {
        lappend results [compare::first_passing $offsets $outcomes] \
            [compare::first_passing [lreverse $offsets] [lreverse $outcomes]]
    }
    set results
} -result {10.2 10.2 10.6 10.6 10.4 10.4}

test compare-10.3 {an outcome other than pass or fail, or lists of different lengths, fail} -body {
    list [catch {compare::first_passing {1 2 3} {fail void pass}} message] $message \
        [catch {compare::first_passing {1 2 3} {fail pass}} message] $message
} -result {1 {outcome 'void' is neither pass nor fail} 1 {3 offsets and 2 outcomes}}

test compare-10.4 {sweep offsets: 21 offsets 0.2 ps apart around the value, each on the stimulus' grid} -body {
    set plain [compare::sweep_offsets 0.0 10.0]
    set shifted [compare::sweep_offsets 0.005 10.013]
    list [llength $plain] [lindex $plain 0] [lindex $plain 10] [lindex $plain end] \
        [llength $shifted] [lindex $shifted 0] [lindex $shifted end]
} -result {21 8.0 10.0 12.0 21 8.015 12.015}

test compare-10.5 {the report lists every item, bins the errors and counts a sweep without a transition as a miss} -body {
    set items [list \
        [dict create pin D type setup_rising table rise_constraint pair {7.072 7.072} value 10.0 \
            first 10.4 error -0.4 bound 1.5 pass 1 reference 48.78] \
        [dict create pin D type hold_rising table fall_constraint pair {7.072 7.072} value 11.0 \
            first {} error {} bound 1.5 pass 0 reference 48.78]]
    set lines [split [compare::constraint_report DFFHQNx1_ASAP7_75t_R tt one.lib pushout $items test run] \n]
    list [lsearch -all -inline -glob $lines {| D *}] [lsearch -inline $lines {| -0.5 to -0.2 | 1 |}] \
        [lsearch -inline $lines {| no transition in the sweep | 1 |}] [lindex $lines end-1]
} -result {{{| D | setup_rising | rise_constraint | 7.072 | 7.072 | 10.00 | 10.40 | -0.40 | 48.78 | pass |} {| D | hold_rising | fall_constraint | 7.072 | 7.072 | 11.00 | none | beyond 2 | 48.78 | MISS |}} {| -0.5 to -0.2 | 1 |} {| no transition in the sweep | 1 |} {2 items, 1 misses, worst error beyond 2 ps (1 without a transition in the sweep).}}

test compare-11.1 {the gate's own levels: QN shows the stored D inverted, setup stores the new data and hold the old} -body {
    set results [list [compare::constraint_output $skeleton D]]
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            lappend results [compare::constraint_levels $kind $edge 1 0.7]
        }
    }
    set results
} -result {{QN 1} {prior 0.7 stored 0.0 edge fall} {prior 0.0 stored 0.7 edge rise} {prior 0.0 stored 0.7 edge rise} {prior 0.7 stored 0.0 edge fall}}

test compare-11.2 {the output's sense follows next_state and the function; two flops or another next_state fail} -body {
    set flop [lindex [dict get $skeleton state] 0]
    set plain [dict replace $skeleton state [list [dict set flop attrs next_state D]]]
    set complement [dict set skeleton pins QN function IQNN]
    set pair [dict replace $skeleton state [list $flop $flop]]
    set other [dict replace $skeleton state [list [dict set flop attrs next_state (D&CLK)]]]
    list [compare::constraint_output $plain D] [compare::constraint_output $complement D] \
        [catch {compare::constraint_output $pair D} message] $message \
        [catch {compare::constraint_output $other D} message] $message
} -result {{QN 0} {QN 0} 1 {DFFHQNx1_ASAP7_75t_R has 2 ff groups; the gate takes one} 1 {next_state '(D&CLK)' of DFFHQNx1_ASAP7_75t_R is not D or !D}}

# Recorded values of a capture: QN falls for a setup rise and rises for a
# hold rise; the reference delay is 50 ps
set setup_expect [compare::constraint_levels setup rise 1 0.7]
set hold_expect [compare::constraint_levels hold rise 1 0.7]
set setup_pass {clock 100.0 read 0.7 final 0.0 rise {} fall 150.0}
set hold_pass {clock 100.0 read 0.0 final 0.7 rise 152.0 fall {}}

test compare-11.3 {setup and hold judged on recorded values: pass and fail under both criteria} -body {
    set results {}
    foreach criterion {pushout passfail} {
        foreach {expect measured} [list $setup_expect $setup_pass $setup_expect [dict replace $setup_pass final 0.7] \
                $hold_expect $hold_pass $hold_expect [dict replace $hold_pass final 0.0] \
                $setup_expect [dict replace $setup_pass fall 160.0] $hold_expect [dict replace $hold_pass rise 160.0]] {
            lappend results [compare::constraint_judge $criterion $expect $measured 0.7 50.0]
        }
    }
    set results
} -result {pass fail pass fail fail fail pass fail pass fail pass pass}

test compare-11.4 {a missing judged edge fails, also when the output crosses the other way} -body {
    list [compare::constraint_judge passfail $setup_expect [dict replace $setup_pass fall {}] 0.7 50.0] \
        [compare::constraint_judge passfail $setup_expect [dict replace $setup_pass fall {} rise 150.0] 0.7 50.0] \
        [compare::constraint_judge pushout $hold_expect [dict replace $hold_pass rise {} fall 150.0] 0.7 50.0]
} -result {fail fail fail}

test compare-11.5 {limits just inside and just past: pushout at 1.10 of the reference, output within 10 % of VDD of its levels} -body {
    set results {}
    foreach delay {54.99 55.01} {
        lappend results [compare::constraint_judge pushout $setup_expect [dict replace $setup_pass fall [expr {100.0 + $delay}]] 0.7 50.0]
    }
    foreach level {0.069 0.071} {
        lappend results [compare::constraint_judge passfail $setup_expect [dict replace $setup_pass final $level] 0.7 50.0]
    }
    foreach level {0.631 0.629} {
        lappend results [compare::constraint_judge passfail $setup_expect [dict replace $setup_pass read $level] 0.7 50.0]
    }
    set results
} -result {pass fail pass fail pass void}

test compare-11.6 {an output off its prior level at the read time is void, and a void or failed run is an error naming it; so is an unknown criterion} -body {
    list [compare::constraint_judge pushout $hold_expect [dict replace $hold_pass read 0.35] 0.7 50.0] \
        [catch {compare::constraint_outcome pushout $hold_expect [dict create result [list [dict replace $hold_pass read 0.35]]] 0.7 50.0 gate_x} message] $message \
        [catch {compare::constraint_outcome pushout $hold_expect {void {Timestep too small}} 0.7 50.0 gate_y} message] $message \
        [compare::constraint_outcome pushout $hold_expect [dict create result [list $hold_pass]] 0.7 50.0 gate_z] \
        [catch {compare::constraint_judge slack $hold_expect $hold_pass 0.7 50.0} message] $message
} -result {void 1 {gate run gate_x is void: output at 0.350 V where the state-setting cycle ends, not at its prior 0.000 V} 1 {gate run gate_y failed: Timestep too small} pass 1 {no constraint criterion 'slack' (known: pushout, passfail)}}

test compare-11.7 {the gate's reference delay, and a reference off its prior level or without its settled edge, which fails} -body {
    list [compare::constraint_reference $setup_expect $setup_pass 0.7] \
        [catch {compare::constraint_reference $setup_expect [dict replace $setup_pass read 0.0] 0.7} message] $message \
        [catch {compare::constraint_reference $setup_expect [dict replace $setup_pass fall {}] 0.7} message] $message \
        [catch {compare::constraint_reference $setup_expect [dict replace $setup_pass final 0.2] 0.7} message] $message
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
    captures {{clock_start 1000.0 clock_ramp 25.0 data_start 990.0 data_ramp 25.0 read 900.0 window_end 1200.0}}]

test compare-11.8 {the gate's own reading of a synthetic capture waveform, its reference delay and the window factor the sweep takes} -body {
    set wave [file join $scratch capture.dat]
    capture_wave $wave
    set measured [lindex [compare::constraint_measure $capture_point $wave] 0]
    list [lmap key {clock data offset read final fall} {format %.3f [dict get $measured $key]}] \
        [dict get $measured rise] [format %.3f [dict get [compare::constraint_reference_post 1 [dict merge $capture_point {factor 2.0}] {} $wave] delay]] \
        [dict get [compare::constraint_reference_post 1 [dict merge $capture_point {factor 2.0}] {} $wave] factor]
} -result {{1012.500 1002.500 10.000 0.700 0.000 1035.000} {} 22.500 2.0}

test compare-11.9 {a data edge away from the asked offset, or one going the other way, fails} -body {
    set wave [file join $scratch capture.dat]
    capture_wave $wave
    list [catch {compare::constraint_measure [dict set capture_point specs {{kind setup edge rise offset 10.01}}] $wave} message] $message \
        [catch {compare::constraint_measure [dict set capture_point specs {{kind setup edge fall offset 10.0}}] $wave} message] $message
} -result {1 {stimulus: data rise 10.0000 ps from the clock, not at the offset 10.0100 ps} 1 {stimulus: no clock rise or data fall through 50 % within its ramp}}

test compare-12.1 {the committed unseen pairs: four a table inside the kit's index, the last interval of both axes in each, every interval of both axes among them, and the fault check's pair first} -body {
    set listed [dict get [compare::unseen] constraint DFFHQNx1]
    set all {}
    dict for {type tables} $listed {
        dict for {table pairs} $tables {
            compare::check_unseen_pairs $index $index $pairs "$type $table"
            lappend all {*}$pairs
        }
    }
    compare::check_unseen_slews $index [lmap pair $all {lindex $pair 0}] D
    compare::check_unseen_slews $index [lmap pair $all {lindex $pair 1}] CLK
    list [llength $all] [lindex [dict get $listed setup_rising rise_constraint] 0] \
        [lindex [dict get $listed hold_rising fall_constraint] 0]
} -result {16 {7.072 7.072} {7.072 7.072}}

test compare-12.2 {a missing or garbled constraint entry, a wrong count of pairs, or no pair in a last interval, fails} -body {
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
        lappend results [catch {compare::unseen $path} message] $message
    }
    lappend results [catch {compare::check_unseen_pairs $index $index {{7.072 7.072} {28.288 226.272} {113.136 56.568} {113.136 14.144}} T} message] $message \
        [catch {compare::check_unseen_pairs $index $index {{7.072 7.072} {226.272 28.288} {113.136 56.568} {113.136 14.144}} T} message] $message \
        [catch {compare::check_unseen_pairs $index $index {{7.072 7.072} {226.272 226.272} {20 56.568} {113.136 14.144}} T} message] $message
} -result {1 {unseen-point list unseen.tcl has no constraint entry} 1 {unseen-point list unseen.tcl: the constraint entry of DFFHQNx1 is empty or not a dict} 1 {unseen-point list unseen.tcl: setup_rising rise_constraint of DFFHQNx1 has a slew 'fast' that is not a positive number} 1 {unseen-point list unseen.tcl: setup_rising rise_constraint of DFFHQNx1 has a pair '28.288' that is not two slews} 1 {unseen-point list unseen.tcl: setup_rising rise_constraint of DFFHQNx1 has 3 slew pairs instead of 4} 1 {constraint: rise_delay is not a rise or fall constraint table} 1 {T: no unseen pair between 160 and 320 ps of index_1} 1 {T: no unseen pair between 160 and 320 ps of index_2} 1 {T: unseen pair {20 56.568} has 20 ps, not strictly between two values of index_1 5 10 20 40 80 160 320}}

# Tables read back from a hand-written library
set constraint_lib [file join $repo tests cases constraint_lib.lib]

test compare-13.1 {constraint tables read back with the template's index where the table leaves it out, and the checks interpolated in them} -body {
    set hold_rise [compare::written_constraint $constraint_lib DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint]
    set hold_fall [compare::written_constraint $constraint_lib DFFHQNx1_ASAP7_75t_R D hold_rising fall_constraint]
    set checks [compare::constraint_checks $constraint_lib DFFHQNx1_ASAP7_75t_R \
        {constraint {DFFHQNx1 {hold_rising {fall_constraint {{20 200} {100 20}}}}}}]
    list [dict get $hold_rise index_1] [dict get $hold_rise index_2] [lindex [dict get $hold_rise values] 2] \
        [dict get $hold_fall index_1] [dict get $hold_fall index_2] \
        [lmap check $checks {list [dict get $check pin] [dict get $check pair] [format %.4f [dict get $check value]]}]
} -result {{5 20 80} {10 40 160 320} {-11.7 -11.1 -9.9 -4.1} {10 40 160} {10 40 160 320} {{D {20 200} 16.0833} {D {100 20} 5.5500}}}

test compare-13.2 {a missing pin, arc or table, a short row, swapped template variables, or a cell without the listed pairs, fails} -body {
    set handle [open $constraint_lib]
    set text [read $handle]
    close $handle
    set results [list [catch {compare::written_constraint $constraint_lib DFFHQNx1_ASAP7_75t_R CLK setup_rising rise_constraint} message] $message]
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
        lappend results [catch {compare::written_constraint $cut DFFHQNx1_ASAP7_75t_R D setup_rising $table} message] $message
    }
    lappend results [catch {compare::constraint_checks $constraint_lib DFFHQNx1_ASAP7_75t_R {constraint {DFFHQNx2 {}}}} message] $message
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

test compare-13.3 {the writer's constraint tables read back through their template, at the committed pairs} -body {
    set library [constraint_library [file join $scratch constraint.lib] $skeleton $conventions $corner]
    set checks [compare::constraint_checks $library DFFHQNx1_ASAP7_75t_R [compare::unseen]]
    list [llength $checks] [lmap check [lrange $checks 0 1] {
        list [dict get $check type] [dict get $check table] [dict get $check pair] [format %.4f [dict get $check value]]
    }]
} -result {16 {{setup_rising rise_constraint {7.072 7.072} -254.2443} {setup_rising rise_constraint {28.288 226.272} 8.6540}}}

# One real point: DFFHQNx1 setup rise at D 20 ps and CLK 20 ps at tt, the
# reference read by both codes from one run, then 20 ps either side
proc both_references {inverted point values wave} {
    list [dict get [capture::reference_post $point $values $wave] delay] \
        [dict get [compare::constraint_reference_post $inverted $point $values $wave] delay]
}

test compare-14.1 {DFFHQNx1 setup rise at D 20 ps, CLK 20 ps, tt: the gate's reference delay agrees with the product's within 0.05 ps, 20 ps passes and -20 ps fails} -body {
    set context [build::context DFFHQNx1_ASAP7_75t_R tt $scratch 2]
    set table {kind setup edge rise index_1 20 index_2 20}
    set offset [lindex [capture::reference_offsets [dict get $context conventions] 20 20 rise] 0]
    set point [capture::point $context reference [list [constraint::spec $table 0 0 $offset]] 1.0 0.5]
    lassign [dict get [deck::run_points $context [list $point] [list both_references 1] \
        [list capture::remake $context]] reference result] product gate
    set points [lmap offset {20.0 -20.0} {
        capture::point $context sweep_$offset [list [constraint::spec $table 0 0 $offset]] 1.0 0.5
    }]
    set results [deck::run_points $context $points compare::constraint_post [list capture::remake $context]]
    set expect [compare::constraint_levels setup rise 1 [dict get $context corner vdd]]
    list [expr {abs($product - $gate) <= 0.05}] [expr {$gate > 0}] [lmap offset {20.0 -20.0} {
        compare::constraint_outcome pushout $expect [dict get $results sweep_$offset] \
            [dict get $context corner vdd] $gate sweep_$offset
    }]
} -result {1 1 {pass fail}}

test compare-14.2 {the gate's runs refuse an unknown criterion, no checks, and a check on a pin without the arc} -body {
    set context [build::context DFFHQNx1_ASAP7_75t_R tt $scratch 2]
    set check [dict create pin D type setup_rising table rise_constraint pair {7.072 7.072} value 10.0]
    list [catch {compare::constraint_items $context slack [list $check]} message] $message \
        [catch {compare::constraint_items $context pushout {}} message] $message \
        [catch {compare::constraint_items $context pushout [list [dict replace $check pin CLK]]} message] $message
} -result {1 {no constraint criterion 'slack' (known: pushout, passfail)} 1 {no constraint checks for DFFHQNx1_ASAP7_75t_R} 1 {DFFHQNx1_ASAP7_75t_R has no setup_rising arc on pin CLK}}

file delete -force $scratch
cleanupTests
