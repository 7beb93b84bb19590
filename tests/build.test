# Tests for lib/build.tcl: the pending list, the arc plan and the handling of misses

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::build

set scratch [file join $repo build tests build]
file delete -force $scratch
file mkdir $scratch
set cell DFFHQNx1_ASAP7_75t_R

proc write_pending {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set todo_rows "allcorner_ccs:todo:min_pulse_width  next release
"

test build-1.1 {pending rows and comments are read} -body {
    build::pending [write_pending rows "# comment\n\nallcorner:liberty:X/tt/present  misses by 7 %\nallcorner_ccs:todo:playback  not built\n"]
} -result {allcorner:liberty:X/tt/present {misses by 7 %} allcorner_ccs:todo:playback {not built}}

test build-1.2 {a missing list, a row without reason and a repeated key fail} -body {
    list [catch {build::pending [file join $scratch none]} message] [string match {pending list * is missing} $message] \
        [catch {build::pending [write_pending bare "allcorner_ccs:todo:playback\n"]} message] $message \
        [catch {build::pending [write_pending twice "a:b  one\na:b  two\n"]} message] $message
} -result {1 1 1 {pending list line 1 has a key and no reason: allcorner_ccs:todo:playback} 1 {pending list line 2 repeats a:b}}

test build-2.1 {DFFHQNx1: one driver arc and two constraint arcs are built, pulse width needs rows} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] $cell]
    set plan [build::plan $cell $skeleton {} tt]
    list [lmap item [dict get $plan driver_arcs] {lrange $item 0 1}] \
        [lmap item [dict get $plan constraint_arcs] {lrange $item 0 1}] [llength [dict get $plan missing]] \
        [lsort -unique [regexp -all -inline {allcorner_ccs:todo:[a-z_]+} [dict get $plan missing]]]
} -result {{{QN 0}} {{D 0} {D 1}} 2 allcorner_ccs:todo:min_pulse_width}

test build-2.2 {with the todo rows nothing is missing, and no pending row puts off setup and hold} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] $cell]
    set pending [build::pending [write_pending todo "${todo_rows}allcorner_ccs:todo:setup_hold:tt  an old row\n"]]
    list [dict get [build::plan $cell $skeleton $pending tt] missing] \
        [llength [dict get [build::plan $cell $skeleton $pending tt] constraint_arcs]] \
        [llength [dict get [build::plan $cell $skeleton $pending ss_hot] constraint_arcs]]
} -result {{} 2 2}

test build-2.6 {the state-setting pulse is the longer edge's settling of the lightest-load probe, rounded up to the print step, in either order; a void probe fails} -setup {
    rename deck::run_points real_run_points
    proc deck::run_points {context points post remake} {
        return [dict create [dict get [lindex $points 0] id] $::fake_probe]
    }
} -body {
    set context [build::context $cell tt $scratch 1]
    set arc {related_pin CLK slews {20 5 320} loads {46.08 0.72} points 16}
    set results {}
    foreach ::fake_probe {{result {fall 71.375 rise 73.875}} {result {fall 101.871 rise 96.875}} {void {unsettled: output rise ends at 0.6 V}}} {
        lappend results [catch {build::state_pulse $context $arc} value] $value
    }
    set results
} -cleanup {
    rename deck::run_points {}
    rename real_run_points deck::run_points
} -result {0 73.88 0 101.88 1 {settling probe s5c0.72 of DFFHQNx1_ASAP7_75t_R has no result: unsettled: output rise ends at 0.6 V}}

test build-2.3 {the sample's leave-out items drop whole arcs, one table or every table, and nothing else} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] $cell]
    set tables [constraint::plan $skeleton]
    lmap items {{} setup_hold D/hold_rising D/setup_rising/fall_constraint {D/setup_rising/fall_constraint D/setup_rising}} {
        set sample [build::leave_out $skeleton $tables $items]
        list [llength [dict get $sample tables]] [dict get $sample left]
    }
} -result {{4 {}} {0 {D/hold_rising/fall_constraint D/hold_rising/rise_constraint D/setup_rising/fall_constraint D/setup_rising/rise_constraint}} {2 {D/hold_rising/fall_constraint D/hold_rising/rise_constraint}} {3 D/setup_rising/fall_constraint} {2 {D/setup_rising/fall_constraint D/setup_rising/rise_constraint}}}

test build-2.4 {a leave-out item that is garbled or names no table of the cell fails} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] $cell]
    set tables [constraint::plan $skeleton]
    lmap item {D/ D/setup_falling CLK/setup_rising/rise_constraint D/setup_rising/rise_transition setup} {
        catch {build::leave_out $skeleton $tables [list $item]} message
        set message
    }
} -result {{leave-out item 'D/' is neither setup_hold, PIN/TYPE nor PIN/TYPE/TABLE} {leave-out item 'D/setup_falling' names no constraint table of DFFHQNx1_ASAP7_75t_R} {leave-out item 'CLK/setup_rising/rise_constraint' names no constraint table of DFFHQNx1_ASAP7_75t_R} {leave-out item 'D/setup_rising/rise_transition' names no constraint table of DFFHQNx1_ASAP7_75t_R} {leave-out item 'setup' is neither setup_hold, PIN/TYPE nor PIN/TYPE/TABLE}}

# The release builds every cell whole: no make recipe of a release passes
# the sample's list to the build
test build-2.5 {a sample leave-out reaches the sample's build and no release build} -body {
    set sample [exec make -n -C $repo sample RUN=test]
    set release [exec make -n -C $repo release CORNERS=tt CELLS=DFFLQNx2_ASAP7_75t_R RUN=test]
    list [regexp -all -- {-leave-out "D/setup_falling/fall_constraint D/hold_falling/rise_constraint"} $sample] \
        [regexp -all -- {-leave-out "setup_hold"} $sample] \
        [regexp -all -- {-leave-out} $release] [regexp -all {for cell in DFFLQNx2_ASAP7_75t_R; do} $release] \
        [regexp -all {allcorner char \$cell tt -j} $release]
} -result {1 2 0 1 1}

# Synthetic driver and pin results, so the build's handling of a void point
# can be shown without 77 ngspice runs. The real runs are judged by signoff.
namespace eval fake {
    variable void_point {}
    variable capacitance_error {}
}

# A straight ramp of T = transition / 0.8 ps that carries the load's
# charge, so it crosses 50 % at T / 2
proc fake::vector {sign load transition} {
    set length [expr {$transition / 0.8}]
    set current [expr {$sign * $load * 0.7 / $length}]
    return [list [lmap share {0 0.25 0.5 0.75 1} {format %.2f [expr {$share * $length}]}] \
        [lrepeat 5 [format %.6f $current]]]
}

proc fake::driver {context arc} {
    variable void_point
    set results [dict create]
    foreach slew [dict get $arc slews] {
        foreach load [dict get $arc loads] {
            set id [format s%gc%g $slew $load]
            if {$id eq $void_point} {
                dict set results $id [dict create void "Error: measure m_out_fall out of interval" slew $slew load $load]
                continue
            }
            set result {}
            foreach edge {rise fall} sign {1.0 -1.0} {
                set transition [expr {10.0 + 8.0 * $load}]
                dict set result $edge [dict create delay [expr {40.0 + $slew / 4.0 + 3.0 * $load}] \
                    transition $transition charge [expr {$sign * 0.7 * $load}] \
                    charge_error 0.001 reference_time [expr {$slew / 1.6}] crossing [expr {$transition / 1.6}] \
                    vector [vector $sign $load $transition] slew_error [expr {$sign * $load * $slew * ($sign < 0 ? 1.5 : 1.0) / 1e6}]]
            }
            dict set results $id [dict create result $result slew $slew load $load]
        }
    }
    return $results
}

proc fake::receiver {context pin} {
    set results [dict create]
    foreach slew {5 10 20 40 80 160 320} {
        dict set results ${pin}_a_s$slew [dict create state a slew $slew result \
            {rise {charge 0.35 capacitance 0.5 c1 0.45 c2 0.55 crossing 10.0} fall {charge -0.35 capacitance 0.5 c1 0.46 c2 0.54 crossing 10.0}}]
    }
    return $results
}

# A driver capacitance fit of the fake vectors, or its failure
proc fake::capacitance {context arc ccs_grid tables ccs} {
    variable capacitance_error
    if {$capacitance_error ne ""} {
        error $capacitance_error
    }
    return {nets {{1.44 3 23.04} {1.44 12 5.76}} slew 40
        rise {capacitance 1.25 rms 0.002 peak 0.1} fall {capacitance 1.75 rms 0.004 peak 0.1}}
}

proc with_fakes {void_point pending_text body} {
    rename ::driver::characterise ::fake::real_driver
    rename ::receiver::characterise ::fake::real_receiver
    rename ::driver_capacitance::measure ::fake::real_capacitance
    interp alias {} ::driver::characterise {} ::fake::driver
    interp alias {} ::receiver::characterise {} ::fake::receiver
    interp alias {} ::driver_capacitance::measure {} ::fake::capacitance
    set fake::void_point $void_point
    set saved $build::pending_path
    set build::pending_path [write_pending case $pending_text]
    set status [catch {uplevel 1 $body} result options]
    set build::pending_path $saved
    interp alias {} ::driver::characterise {}
    interp alias {} ::receiver::characterise {}
    interp alias {} ::driver_capacitance::measure {}
    rename ::fake::real_driver ::driver::characterise
    rename ::fake::real_receiver ::receiver::characterise
    rename ::fake::real_capacitance ::driver_capacitance::measure
    return -options $options $result
}

test build-3.1 {every point good: the fragment is written} -body {
    with_fakes {} $todo_rows {
        set summary [build::characterise $cell tt $scratch 1 pushout setup_hold]
    }
    list [file exists [dict get $summary fragment]] [dict exists $summary left_out]
} -result {1 0}

test build-3.2 {an unlisted void driver point fails the build and names the point and the row} -body {
    with_fakes s20c2.88 $todo_rows {
        build::characterise $cell tt $scratch 1 pushout setup_hold
    }
} -returnCodes error -match glob -result "$cell at tt has 1 misses and no pending row allcorner:liberty:$cell/tt/present:*driver point slew 20 ps load 2.88 fF: Error: measure m_out_fall out of interval"

test build-3.3 {the failed build leaves no fragment behind} -body {
    file exists [file join $scratch frag tt $cell.lib]
} -result 0

test build-3.4 {a listed cell with a void point is left out, not written} -body {
    with_fakes s20c2.88 "$todo_rows\nallcorner:liberty:$cell/tt/present  a point misses\n" {
        set summary [build::characterise $cell tt $scratch 1 pushout setup_hold]
    }
    list [dict get $summary left_out] [file exists [file join $scratch frag tt $cell.lib]]
} -result {{{driver point slew 20 ps load 2.88 fF: Error: measure m_out_fall out of interval}} 0}

test build-3.5 {a row for another corner does not cover the miss} -body {
    with_fakes s320c46.08 "$todo_rows\nallcorner:liberty:$cell/ss_hot/present  a point misses\n" {
        build::characterise $cell tt $scratch 1 pushout setup_hold
    }
} -returnCodes error -match glob -result "*no pending row allcorner:liberty:$cell/tt/present*"

test build-3.6 {an arc that is neither built nor pending stops the build} -body {
    with_fakes {} "allcorner_ccs:todo:recovery  not here\n" {
        build::characterise $cell tt $scratch 1
    }
} -returnCodes error -match glob -result "*CLK min_pulse_width from CLK (no pending row allcorner_ccs:todo:min_pulse_width)*"

# Synthetic constraint results: every point found but those listed
proc fake::constraint {context criterion {tables {}}} {
    variable constraint_misses
    if {![llength $tables]} {
        set tables [constraint::plan [dict get $context skeleton]]
    }
    set written [dict create]
    set points [dict create]
    set misses {}
    foreach table $tables {
        set rows {}
        foreach slew [dict get $table index_1] {
            lappend rows [lmap related [dict get $table index_2] {expr {$slew / 10.0 - $related / 20.0}}]
        }
        dict set written [dict get $table pin]/[dict get $table index] [dict get $table name] \
            [dict create index_1 [dict get $table index_1] index_2 [dict get $table index_2] values $rows]
        dict set points [dict get $table key] 0 0 [dict create status found runs 11 value 1.0 \
            table [constraint::table_label $table]]
        dict set checks [dict get $table key] [dict create points 4 disagree {} tmax 1.0]
    }
    if {[dict exists $checks D/1/fall_constraint]} {
        dict set checks D/1/fall_constraint [dict create points 4 disagree {{one run}} tmax 0.5]
    }
    foreach {arc miss} $constraint_misses {
        dict lappend misses $arc $miss
    }
    return [dict create tables $written misses $misses points $points checks $checks \
        runs {reference 10 step_check 5}]
}

proc with_constraint_fake {misses body} {
    rename ::constraint::characterise ::fake::real_constraint
    interp alias {} ::constraint::characterise {} ::fake::constraint
    set fake::constraint_misses $misses
    set status [catch {uplevel 1 $body} result options]
    interp alias {} ::constraint::characterise {}
    rename ::fake::real_constraint ::constraint::characterise
    return -options $options $result
}

set pulse_row "allcorner_ccs:todo:min_pulse_width  next release\n"

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
set setup_miss "setup_rising fall_constraint of D to CLK at D 80 ps, CLK 5 ps: search not_found"

test build-3.9 {the build and the fragment header name the written vector whose own slew lies furthest from its run's} -body {
    # The fakes' own slew error grows with slew and load, and is half as
    # large again and negative on the falling edge; the 2.88 and 11.52 fF
    # points are not written
    with_fakes {} $todo_rows {
        set summary [build::characterise $cell tt $scratch 1 pushout setup_hold]
    }
    set worst [dict get $summary worst_slew]
    list [format %.6f [dict get $worst error]] [dict remove $worst error] \
        [regexp -inline {CCS vectors: [^\n]+} [read_text [dict get $summary fragment]]]
} -cleanup {
    file delete [file join $scratch frag tt $cell.lib]
} -result {-0.022118 {slew 320 load 46.08 edge fall} {{CCS vectors: worst own slew -2.212 % of its run's (320 ps, 46.08 fF, fall)}}}

test build-3.10 {the worse own slew is the larger in size, in either order; an empty record loses and a garbled one fails} -body {
    set small {error 0.002 slew 5 load 0.72 edge rise}
    set large {error -0.004 slew 320 load 46.08 edge fall}
    list [dict get [build::worse_slew $small $large] error] [dict get [build::worse_slew $large $small] error] \
        [dict get [build::worse_slew {} $small] error] [dict get [build::worse_slew $small {}] error] \
        [build::worse_slew {} {}] [catch {build::worse_slew $small {error x slew 5 load 1 edge rise}} message] $message \
        [build::slew_note {}]
} -result {-0.004 -0.004 0.002 0.002 {} 1 {own slew error 'x' is not a number} {CCS vectors: none written}}

test build-3.11 {the fitted driver capacitance of each edge goes into the CCS arc and its note into the header; a fit that cannot be made is a miss of the arc without a row} -body {
    with_fakes {} $todo_rows {
        set summary [build::characterise $cell tt $scratch 1 pushout setup_hold]
    }
    set text [read_text [dict get $summary fragment]]
    set fake::capacitance_error "driver capacitance fit ends on its upper bound of 5.76 fF"
    with_fakes {} $todo_rows {
        set failed [catch {build::characterise $cell tt $scratch 1 pushout setup_hold} message]
    }
    list [regexp -all -inline {allcorner_driver_capacitance_\w+ : [^;]*;} $text] \
        [regexp -inline {driver capacitance: [^\n]+} $text] $failed \
        [string match "*has 1 misses and no pending row*driver capacitance of QN arc 0: driver capacitance fit ends on its upper bound of 5.76 fF" $message]
} -cleanup {
    set fake::capacitance_error {}
    file delete [file join $scratch frag tt $cell.lib]
} -result {{{allcorner_driver_capacitance_rise : 1.25;} {allcorner_driver_capacitance_fall : 1.75;}} {{driver capacitance: rise 1.2500 fF (rms 2.00 % of the peak current), fall 1.7500 fF (rms 4.00 % of the peak current), fitted at 40 ps on pi nets of 1.44 fF, 3 kOhm, 23.04 fF; 1.44 fF, 12 kOhm, 5.76 fF}} 1 1}

test build-3.7 {constraint tables go into the fragment with the criterion, the load and each table's step in its header} -body {
    with_constraint_fake {} {
        with_fakes {} $pulse_row {
            set summary [build::characterise $cell tt $scratch 1]
        }
    }
    set text [read_text [dict get $summary fragment]]
    list [regexp -all {timing_type : (setup|hold)_rising;} $text] [regexp -all {_constraint \(} $text] \
        [regexp -inline {setup and hold: [^\n]+} $text] [dict get $summary constraints_left_out] \
        [regexp -all {searched at a 1 ps maximum step, and a second simulation at 0.5 ps} $text] \
        [regexp -inline {D/1/fall_constraint: [^\n]+} $text] \
        [build::constraint_cost [dict get $summary constraints] [dict get $summary constraint_runs]]
} -cleanup {
    file delete [file join $scratch frag tt $cell.lib]
} -result {2 4 {{setup and hold: pushout criterion, output load 0.72 fF (the smallest of the kit index)}} {} 3 {{D/1/fall_constraint: searched at a 0.5 ps maximum step because the second simulation at that step disagreed with the 1 ps search at its 4 extreme points (disagreements: 1)}} {{D hold_rising rise_constraint} {points 1 runs 11 misses 0} {D hold_rising fall_constraint} {points 1 runs 11 misses 0} {D setup_rising rise_constraint} {points 1 runs 11 misses 0} {D setup_rising fall_constraint} {points 1 runs 11 misses 0} {shared references} {points 0 runs 10 misses 0} {0.5 ps step check} {points 0 runs 5 misses 0}}}

test build-3.8 {a constraint miss without a row fails the build; with its arc's row only that arc is left out} -body {
    with_constraint_fake [list D/1 $setup_miss] {
        with_fakes {} $pulse_row {
            set failed [catch {build::characterise $cell tt $scratch 1} message]
        }
        with_fakes {} "${pulse_row}allcorner_ccs:arc:$cell/tt/D/setup_rising  misses at one point\n" {
            set summary [build::characterise $cell tt $scratch 1]
        }
    }
    set text [read_text [dict get $summary fragment]]
    list $failed [string match "*no pending row allcorner:liberty:$cell/tt/present*$setup_miss" $message] \
        [regexp -all {timing_type : setup_rising;} $text] [regexp -all {timing_type : hold_rising;} $text] \
        [string match "*left out: D setup_rising (pending row allcorner_ccs:arc:$cell/tt/D/setup_rising)*" $text]
} -cleanup {
    file delete [file join $scratch frag tt $cell.lib]
} -result {1 1 0 1 1}


test build-4.1 {merge fails for a cell with no fragment and no row, and passes over a listed one} -body {
    with_fakes {} $todo_rows {
        set first [catch {build::merge tt [list $cell] $scratch} message]
    }
    with_fakes {} "$todo_rows\nallcorner:liberty:$cell/tt/present  left out\n" {
        set second [catch {build::merge tt [list $cell] $scratch} other]
    }
    list $first [string match "*$cell has no fragment at tt and no pending row*" $message] $second \
        [string match "*no fragments to merge for allcorner_ccs_tt" $other]
} -result {1 1 1 1}

test build-4.9 {a cell's leave-outs are read from its own note line only; the note that no table was built names none, and a garbled item fails} -body {
    set head "/* $cell at tt, written by lib/liberty.tcl\n   setup and hold: not built, the CI sample's list leaves out every table\n"
    set tail "*/\ncell ($cell) \{\n\}\n"
    set results {}
    foreach line {{} {   left out by the CI sample's list: D/setup_rising/rise_constraint, D/hold_rising/fall_constraint
} {   left out by the CI sample's list: D/setup_rising
}} {
        set path [write_pending note.lib "$head$line$tail"]
        lappend results [catch {gate::sample_left_out $path $cell} value] $value
    }
    set results
} -result {0 {} 0 {D/setup_rising/rise_constraint D/hold_rising/fall_constraint} 1 {note.lib: leave-out 'D/setup_rising' of DFFHQNx1_ASAP7_75t_R is not PIN/TYPE/TABLE}}

test build-4.8 {a cell whose pending row, under the CI sample's or the release's configuration, says it misses stays out of the merge though its fragment exists; another name does not} -body {
    set other DFFHQNx1_ASAP7_75t_L
    with_fakes {} $todo_rows {
        build::characterise $cell tt $scratch 1 pushout setup_hold
        build::characterise $other tt $scratch 1 pushout setup_hold
    }
    set results {}
    foreach name {allcorner release} {
        with_fakes {} "$todo_rows\n$name:liberty:$cell/tt/present  misses a gate\n" {
            set path [build::merge tt [list $cell $other] $scratch]
        }
        set text [read_text $path]
        lappend results [regexp -all "cell \\($cell\\)" $text] [regexp -all "cell \\($other\\)" $text]
    }
    with_fakes {} "$todo_rows\nnokit:liberty:$cell/tt/present  another configuration\n" {
        set path [build::merge tt [list $cell $other] $scratch]
    }
    lappend results [regexp -all "cell \\($cell\\)" [read_text $path]]
} -cleanup {
    file delete [file join $scratch frag tt $cell.lib] [file join $scratch frag tt DFFHQNx1_ASAP7_75t_L.lib]
} -result {0 1 0 1 1}

test build-4.3 {a merged library names the run that made it} -body {
    with_fakes {} $todo_rows {
        build::characterise $cell tt $scratch 1 pushout setup_hold
        set path [build::merge tt [list $cell] $scratch "make lib at commit abc1234"]
    }
    set handle [open $path]
    gets $handle first
    close $handle
    set first
} -cleanup {
    file delete [file join $scratch frag tt $cell.lib]
} -result {/* Generated by lib/liberty.tcl (bin/allcorner merge tt, run: make lib at commit abc1234) from allcorner_ccs's own ngspice runs. Do not edit. */}

test build-4.2 {the receiver gate fails on a missing library and on one without receiver tables} -body {
    list [catch {build::unseen tt [list $cell] $scratch 1 [file join $scratch none.lib] test} message] \
        [string match {kit: Liberty file * does not exist} $message] \
        [catch {build::unseen tt [list $cell] $scratch 1 [kit::liberty_path R] test} message] \
        [string match {pin * of DFFHQNx1_ASAP7_75t_R in asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib has 0 receiver_capacitance groups instead of 1} $message]
} -result {1 1 1 1}

# The gates' runs replaced by items that pass, to show which checks run
proc fake::receiver_gate {context library pins unseen} {
    return {}
}

proc fake::constraint_gate {context criterion checks} {
    lmap check $checks {
        dict merge $check {first 1.0 error 0.0 bound 1.5 pass 1 reference 50.0 related CLK}
    }
}

# Each out-of-range case passes at one edge, the others are left out
proc fake::playback_gate {context library grid cases playback receiver_pin} {
    lmap case $cases {
        if {![playback_gate::out_of_range $case]} continue
        playback_gate::range_item $case rise {error {out of range} errorcode {PLAYBACK RANGE}}
    }
}

# The path gate with no items
proc fake::path_gate {context library entry timing playback folder} {
    return {items {} timed {}}
}

proc with_gate_fakes {pending_text body} {
    foreach name {receiver_gate constraint_gate playback_gate path_gate} {
        rename ::${name}::run ::fake::real_$name
        interp alias {} ::${name}::run {} ::fake::$name
    }
    set saved $build::pending_path
    set build::pending_path [write_pending gate $pending_text]
    set status [catch {uplevel 1 $body} result options]
    set build::pending_path $saved
    foreach name {receiver_gate constraint_gate playback_gate path_gate} {
        interp alias {} ::${name}::run {}
        rename ::fake::real_$name ::${name}::run
    }
    return -options $options $result
}

test build-4.4 {the setup and hold gate runs every listed pair, and an arc's row puts it off with a note} -body {
    set library [file join $repo liberty allcorner_ccs_tt.lib]
    set results {}
    foreach rows [list $pulse_row "${pulse_row}allcorner_ccs:arc:$cell/tt/D/setup_rising  misses\n"] {
        with_gate_fakes $rows {
            set gate [build::unseen tt [list $cell] $scratch 1 $library test]
        }
        lappend results [dict get $gate items] [llength [dict get $gate reports]] [dict get $gate notes]
    }
    set results
} -result [list 17 4 {} 9 4 [list "setup and hold gate not run on D setup_rising rise_constraint of $cell at tt: pending row allcorner_ccs:arc:$cell/tt/D/setup_rising" \
    "setup and hold gate not run on D setup_rising fall_constraint of $cell at tt: pending row allcorner_ccs:arc:$cell/tt/D/setup_rising"]]

test build-4.7 {tables the sample's list leaves out are written nowhere and named in the header; the gate skips them with a note and fails on a table missing without one} -body {
    with_constraint_fake {} {
        with_fakes {} $pulse_row {
            set summary [build::characterise $cell tt $scratch 1 pushout {D/setup_rising/fall_constraint D/hold_rising}]
            set library [build::merge tt [list $cell] $scratch]
        }
    }
    set text [read_text [dict get $summary fragment]]
    with_gate_fakes $pulse_row {
        set gate [build::unseen tt [list $cell] $scratch 1 $library test]
    }
    # The same library with the note's line cut: the missing tables are then unexplained
    set cut [file join $scratch cut.lib]
    set handle [open $cut w]
    puts -nonewline $handle [regsub -line {^.*left out by the CI sample's list.*$} [read_text $library] ""]
    close $handle
    with_gate_fakes $pulse_row {
        set failed [catch {build::unseen tt [list $cell] $scratch 1 $cut test} message]
    }
    list [regexp -all {timing_type : setup_rising;} $text] [regexp -all {timing_type : hold_rising;} $text] \
        [regexp -all {_constraint \(} $text] [regexp -inline {left out by the CI sample's list: [^\n]+} $text] \
        [dict get $summary sample_left_out] [dict get $gate items] [llength [dict get $gate notes]] \
        [lindex [dict get $gate notes] 0] $failed $message
} -cleanup {
    file delete [file join $scratch frag tt $cell.lib]
} -result [list 1 0 1 {{left out by the CI sample's list: D/hold_rising/fall_constraint, D/hold_rising/rise_constraint, D/setup_rising/fall_constraint}} \
    {D/hold_rising/fall_constraint D/hold_rising/rise_constraint D/setup_rising/fall_constraint} 5 3 \
    "setup and hold gate not run on D setup_rising fall_constraint of $cell at tt: left out by the CI sample's list" \
    1 "cut.lib has no setup_rising fall_constraint of $cell D, and neither the cell's note nor a pending row leaves it out"]

test build-4.10 {the gates pass over a cell that its row leaves out of the library, with a note} -body {
    set library [file join $repo liberty allcorner_ccs_tt.lib]
    with_gate_fakes "${pulse_row}release:liberty:DFFHQNx1_ASAP7_75t_SL/tt/present  misses a gate\n" {
        set gate [build::unseen tt [list $cell DFFHQNx1_ASAP7_75t_SL] $scratch 1 $library test]
    }
    list [dict get $gate items] [dict get $gate notes]
} -result {17 {{gates not run for DFFHQNx1_ASAP7_75t_SL at tt: left out of the library (pending row release:liberty:DFFHQNx1_ASAP7_75t_SL/tt/present)}}}

test build-4.6 {the playback gate runs after the receiver gate, on playback::run unless told otherwise, and a playback command that does not exist fails it before any run} -body {
    set library [file join $repo tests cases playback constant.lib]
    rename ::receiver_gate::run ::fake::real_receiver_gate
    interp alias {} ::receiver_gate::run {} ::fake::receiver_gate
    set results {}
    info default build::unseen playback default
    lappend results $default [namespace which -command $default]
    lappend results [catch {build::unseen tt [list $cell] $scratch 1 $library test pushout fake::absent_playback} message] $message
    interp alias {} ::receiver_gate::run {}
    rename ::fake::real_receiver_gate ::receiver_gate::run
    set results
} -result {playback::run ::playback::run 1 {playback command 'fake::absent_playback' does not exist}}

test build-4.5 {the gate's criterion must be the one the library records; a library without the note fails} -body {
    set library [file join $repo liberty allcorner_ccs_tt.lib]
    set bare [write_pending bare.lib [string map {"setup and hold: pushout criterion" "setup and hold:"} [read_text $library]]]
    list [build::check_criterion $library $cell pushout] \
        [catch {build::check_criterion $library $cell passfail} message] $message \
        [catch {build::check_criterion $bare $cell pushout} message] $message
} -result [list {} 1 "$cell in allcorner_ccs_tt.lib was built with the pushout criterion, not passfail" \
    1 "bare.lib records no setup and hold criterion for $cell"]

test build-4.3 {one pin rebuilt alone must be an input pin of the cell} -body {
    list [catch {build::receiver_pin $cell tt QN $scratch 1 test} message] $message \
        [catch {build::receiver_pin $cell tt SE $scratch 1 test} message] $message
} -result {1 {QN is not an input pin of DFFHQNx1_ASAP7_75t_R} 1 {SE is not an input pin of DFFHQNx1_ASAP7_75t_R}}

set stats_a {cell A corner tt runs 10 cached 2 voided 1 rerun 1 timestep_too_small 0 cpu 12.0 simulated_ns 10.0 wall 7.0}
set stats_b {cell B corner tt runs 30 cached 0 voided 3 rerun 2 timestep_too_small 1 cpu 28.0 simulated_ns 30.0 wall 9.0}

test build-5.1 {bench totals the records and gives CPU per run and per simulated ns} -body {
    set lines [split [build::bench [list $stats_a $stats_b]] \n]
    list [llength $lines] [lrange [lindex $lines end] 1 end]
} -result {4 {40 2 4 3 1 40.0 40.0 1.00 1.00}}

test build-5.2 {bench with no records, or a record without CPU time, fails} -body {
    list [catch {build::bench {}} message] $message \
        [catch {build::bench [list [dict remove $stats_b cpu]]} message] $message
} -result {1 {no run statistics under build/stats; build the sample first} 1 {run statistics of B at tt have no cpu}}

test build-5.3 {bench gives runs per constraint point for each table, and a garbled table record fails} -body {
    set record [dict merge $stats_a [dict create constraint \
        [dict create {D setup_rising rise_constraint} {points 49 runs 541 misses 0} \
            {D hold_rising fall_constraint} {points 49 runs 0 misses 49}]]]
    set lines [split [build::bench [list $record]] \n]
    list [lrange [lindex $lines end-1] 2 end] [lrange [lindex $lines end] 2 end] \
        [catch {build::bench [list [dict set record constraint {{D x} {points 49 runs many misses 0}}]]} message] $message
} -result {{D setup_rising rise_constraint 49 541 11.04 0} {D hold_rising fall_constraint 49 0 0.00 49} 1 {constraint statistics of D x at tt have no runs}}

test build-5.3.1 {bench gives the playback's CPU time per case and their mean; a garbled playback record fails} -body {
    set record [dict merge $stats_a [dict create playback [list \
        {cell C case 0.57 slew 7.072 edge rise cpu 0.5} {cell C case line:1.0,10,10 slew 14.144 edge fall cpu 1.5}]]]
    set lines [split [build::bench [list $record]] \n]
    list [lrange [lindex $lines end-2] 2 end] [lrange [lindex $lines end-1] 2 end] [lrange [lindex $lines end] 0 end] \
        [catch {build::bench [list [dict set record playback {{cell C case 0.57 slew 7.072 edge rise}}]]} message] $message \
        [catch {build::bench [list [dict set record playback {{cell C case 0.57 slew 7.072 edge rise cpu slow}}]]} message] $message
} -result {{0.57 7.072 rise 0.50} {line:1.0,10,10 14.144 fall 1.50} {playback tt mean of 2 1.00} 1 {playback statistics at tt have no cpu} 1 {playback statistics at tt have CPU time 'slow'}}

test build-5.3.2 {bench gives each stage's runs and CPU time and the constraint cost per point with references, searches and the step check; a garbled stage fails} -body {
    set record [dict merge $stats_a [dict create \
        phases {driver {runs 4 cpu 2.0 simulated_ns 3.0} reference {runs 10 cpu 5.0 simulated_ns 6.0} search {runs 30 cpu 20.0 simulated_ns 18.0} step_check {runs 5 cpu 2.5 simulated_ns 1.0}} \
        constraint {{D setup_rising rise_constraint} {points 4 runs 30 misses 0} {D hold_rising fall_constraint} {points 1 runs 10 misses 0}}]]
    set lines [split [build::bench [list $record]] \n]
    set at [lsearch -glob $lines "*stage*"]
    list [lrange [lindex $lines [expr {$at + 1}]] 2 end] [lrange [lindex $lines [expr {$at + 3}]] 2 end] \
        [lrange [lindex $lines [expr {$at + 5}]] 2 end] \
        [catch {build::bench [list [dict set record phases search {runs 3 cpu slow simulated_ns 1.0}]]} message] $message
} -result {{driver 4 2.0 3.0 0.50} {search 30 20.0 18.0 0.67} {constraint points 5, 9.00 runs and 5.50 CPU s per point} 1 {stage search at tt has no cpu}}

test build-5.3.3 {a record whose runs all came from the cache lists no constraint tables} -body {
    set record [dict merge $stats_a [dict create runs 0 cached 40 constraint \
        [dict create {D setup_rising rise_constraint} {points 49 runs 270 misses 0}]]]
    set lines [split [build::bench [list $record]] \n]
    list [llength $lines] [lsearch -glob $lines "*setup_rising*"]
} -result {3 -1}

test build-5.4 {constraint cost counts points, runs and points that were not found, per table} -body {
    build::constraint_cost [dict create D/1/rise_constraint [dict create \
        0 [dict create 0 {status found runs 14 table {D setup_rising rise_constraint}} \
               1 {status not_found runs 9 table {D setup_rising rise_constraint}}] \
        1 [dict create 0 {status reference runs 2 table {D setup_rising rise_constraint}}]]]
} -result {{D setup_rising rise_constraint} {points 3 runs 25 misses 2}}

file delete -force $scratch
cleanupTests
