# Setup and hold by bisection on the data to clock offset, judged by the
# pushout or the pass-fail criterion. The runs themselves are built and read
# by lib/capture.tcl; what searches and judges stays here, outside the
# result cache's key.

package require allcorner::deck
package require allcorner::capture
package provide allcorner::constraint 1.0

namespace eval constraint {
    variable criteria {pushout passfail}
    # Search (ps)
    variable resolution 0.2
    variable first_half 50.0
    variable near_half 4.0
    variable line_half 0.8
    variable planar_half 0.4
    variable doublings 6
    variable max_steps 24
    variable confirm 2.0
    # Judgement
    variable pushout 1.10
    variable flatness 0.01
    # Maximum step of references and searches, and of the second simulation
    # that must put each table's extreme points within check_margin of the
    # bracket the search ended on
    variable tmax 1.0
    variable check_tmax 0.5
    variable check_margin 0.1
    variable check_width 0.03
}

# Roles

# The constraint arcs of a cell: {PIN INDEX ARC} for every setup or hold arc
proc constraint::arcs {skeleton} {
    set found {}
    dict for {pin data} [dict get $skeleton pins] {
        set index 0
        foreach arc [dict get $data arcs] {
            if {[dict exists $arc timing_type]
                    && [regexp {^(setup|hold)_(rising|falling)$} [dict get $arc timing_type]]} {
                lappend found [list $pin $index $arc]
            }
            incr index
        }
    }
    return $found
}

# setup_rising rise_constraint -> {kind setup edge rise}
proc constraint::table_roles {timing_type table} {
    if {![regexp {^(setup|hold)_(rising|falling)$} $timing_type -> kind]} {
        error "constraint: $timing_type is not a setup or hold arc"
    }
    if {![regexp {^(rise|fall)_constraint$} $table -> edge]} {
        error "constraint: $table is not a rise or fall constraint table"
    }
    return [dict create kind $kind edge $edge]
}

# Judgement

# pass, fail or void for one capture's recorded values. The output must
# hold the prior level where the state-setting cycle ends, or the run tells
# nothing. A missing judged edge is a fail.
proc constraint::judge {criterion capture measured vdd reference} {
    variable pushout
    variable criteria
    if {$criterion ni $criteria} {
        error "constraint: no criterion '$criterion' (known: [join $criteria {, }])"
    }
    set limit [expr {$capture::level_share * $vdd}]
    if {abs([dict get $measured read] - [dict get $capture prior]) > $limit} {
        return void
    }
    if {abs([dict get $measured final] - [dict get $capture stored]) > $limit} {
        return fail
    }
    set edge [dict get $capture edge]
    if {[dict get $measured $edge] eq ""} {
        return fail
    }
    if {$criterion eq "pushout"} {
        set delay [expr {[dict get $measured $edge] - [dict get $measured clock]}]
        if {$delay > $pushout * $reference} {
            return fail
        }
    }
    return pass
}

# A reference is flat when the run further out gives its delay within 1 %
proc constraint::flat {near far} {
    variable flatness
    return [expr {abs($far - $near) <= $flatness * $near}]
}

# Bisection

# A search for the least passing offset, in steps of the offset grid.
# Offsets above the threshold pass. The search asks for runs through its
# 'wants' list and stops with a status: found (result is the passing end of
# the final bracket), not_found, not_converged, not_interval or void.
proc constraint::search_new {center half step} {
    variable resolution
    variable confirm
    variable doublings
    variable near_half
    set center [expr {round($center)}]
    set half [expr {round($half)}]
    if {$half < 1} {
        error "constraint: a bracket needs a half-width of at least one step"
    }
    # A narrow bracket may double until it reaches as far as the one-neighbour
    # bracket's doublings do
    set reach [expr {round($near_half / $step) * 2 ** $doublings}]
    set limit $doublings
    while {$half * 2 ** $limit < $reach} {
        incr limit
    }
    return [search_advance [dict create center $center half $half \
        pass [expr {$center + $half}] fail [expr {$center - $half}] \
        resolution [expr {round($resolution / $step)}] confirm [expr {round($confirm / $step)}] \
        doublings 0 limit $limit steps 0 state bracket known {} wants {} status {} result {}]]
}

proc constraint::search_advance {search} {
    dict with search {
        while 1 {
            set wants {}
            switch -- $state {
                bracket {
                    foreach end [list $pass $fail] {
                        if {![dict exists $known $end]} {
                            lappend wants $end
                        }
                    }
                    if {[llength $wants]} {
                        break
                    }
                    set at_pass [dict get $known $pass]
                    set at_fail [dict get $known $fail]
                    if {"void" in [list $at_pass $at_fail]} {
                        set state done
                        set status void
                    } elseif {$at_pass eq "pass" && $at_fail eq "fail"} {
                        set state bisect
                    } elseif {$at_pass eq "fail" && $at_fail eq "pass"} {
                        set state done
                        set status not_interval
                    } elseif {$doublings >= $limit} {
                        set state done
                        set status not_found
                    } else {
                        incr doublings
                        set half [expr {2 * $half}]
                        if {$at_pass eq "fail"} {
                            set fail $pass
                            set pass [expr {$center + $half}]
                        } else {
                            set pass $fail
                            set fail [expr {$center - $half}]
                        }
                    }
                }
                bisect {
                    if {$pass - $fail <= $resolution} {
                        set state confirm
                        continue
                    }
                    if {$steps >= $constraint::max_steps} {
                        set state done
                        set status not_converged
                        continue
                    }
                    set middle [expr {($pass + $fail) / 2}]
                    if {![dict exists $known $middle]} {
                        lappend wants $middle
                        break
                    }
                    incr steps
                    switch -- [dict get $known $middle] {
                        pass {set pass $middle}
                        fail {set fail $middle}
                        default {
                            set state done
                            set status void
                        }
                    }
                }
                confirm {
                    set further [expr {$pass + $confirm}]
                    if {![dict exists $known $further]} {
                        lappend wants $further
                        break
                    }
                    set state done
                    switch -- [dict get $known $further] {
                        pass {
                            set status found
                            set result $pass
                        }
                        fail {set status not_interval}
                        default {set status void}
                    }
                }
                done {
                    break
                }
            }
        }
    }
    return $search
}

# Runs every search to its end. judge is called with a list of {ID STEPS}
# requests and returns a dict of the same pairs to pass, fail or void.
proc constraint::search_all {searches judge} {
    while 1 {
        set requests {}
        dict for {id search} $searches {
            foreach steps [dict get $search wants] {
                lappend requests [list $id $steps]
            }
        }
        if {![llength $requests]} {
            return $searches
        }
        set outcomes [{*}$judge $requests]
        foreach request $requests {
            lassign $request id steps
            if {![dict exists $outcomes $request]} {
                error "constraint: no outcome for search $id at step $steps"
            }
            dict set searches $id known $steps [dict get $outcomes $request]
            dict set searches $id [search_advance [dict get $searches $id]]
        }
    }
}

# Starting bracket from the neighbours found before, as {centre C half H}:
# planar from the neighbours below, to the left and their corner; else the
# extrapolation of two found in line along the first row or column; else
# the one found. Empty for a table's first point.
proc constraint::predict {found row column index_1 index_2} {
    variable planar_half
    variable line_half
    variable near_half
    set below [found_at $found [expr {$row - 1}] $column]
    set left [found_at $found $row [expr {$column - 1}]]
    set corner [found_at $found [expr {$row - 1}] [expr {$column - 1}]]
    if {$below ne "" && $left ne "" && $corner ne ""} {
        return [dict create centre [expr {$below + $left - $corner}] half $planar_half]
    }
    set lines [list $below [found_at $found [expr {$row - 2}] $column] $index_1 $row \
        $left [found_at $found $row [expr {$column - 2}]] $index_2 $column]
    foreach {near far index at} $lines {
        if {$near ne "" && $far ne ""} {
            return [dict create centre [extrapolate [list $far $near] \
                [lrange $index [expr {$at - 2}] $at]] half $line_half]
        }
    }
    foreach near [list $below $left] {
        if {$near ne ""} {
            return [dict create centre $near half $near_half]
        }
    }
    return {}
}

proc constraint::found_at {found row column} {
    if {$row < 0 || $column < 0 || ![dict exists $found $row $column]} {
        return {}
    }
    return [dict get $found $row $column]
}

# The next value of a line of two, at the third slew: the mean of the
# extrapolations linear in the slew and linear in its logarithm. On the
# kit's doubling slews the first overshoots and the second falls short.
proc constraint::extrapolate {values slews} {
    if {[llength $values] != 2 || [llength $slews] != 3} {
        error "constraint: extrapolation takes two values at three slews, not '$values' at '$slews'"
    }
    lassign $values first second
    lassign $slews x0 x1 x2
    if {!($x0 > 0 && $x1 > $x0 && $x2 > $x1)} {
        error "constraint: slews $slews are not positive and increasing"
    }
    set rise [expr {$second - $first}]
    set linear [expr {$second + $rise * double($x2 - $x1) / ($x1 - $x0)}]
    set logarithmic [expr {$second + $rise * log(double($x2) / $x1) / log(double($x1) / $x0)}]
    return [expr {($linear + $logarithmic) / 2.0}]
}

# A written constraint: the passing end rounded up to the 0.1 ps format,
# so the value in the library still passes
proc constraint::written {offset} {
    return [expr {ceil($offset * 10.0 - 1e-6) / 10.0}]
}

# Characterisation

# The tables to build: one dict per rise or fall table of each arc
proc constraint::plan {skeleton} {
    set tables {}
    set clock_edge [dict get [kit::flop_roles $skeleton] edge]
    foreach item [arcs $skeleton] {
        lassign $item pin index arc
        set type [dict get $arc timing_type]
        # The capture follows clocked_on, so an arc to the other edge would
        # be measured on the wrong one
        if {[string match *_[expr {$clock_edge eq "rise" ? "rising" : "falling"}] $type] == 0} {
            error "constraint: $type arc of $pin, but [dict get $skeleton cell] captures on the $clock_edge edge of its clock"
        }
        foreach name {rise_constraint fall_constraint} {
            if {![dict exists $arc tables $name index_2]} {
                error "constraint: $type arc of $pin has no two-dimensional $name table in the kit"
            }
            set info [dict get $arc tables $name]
            lappend tables [dict merge [table_roles $type $name] [dict create \
                key $pin/$index/$name pin $pin index $index type $type name $name \
                related [dict get $arc related_pin] \
                when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}] \
                index_1 [dict get $info index_1] index_2 [dict get $info index_2]]]
        }
    }
    return $tables
}

# Constrained slew by row, related slew by column: the kit's variable order
proc constraint::spec {table row column offset} {
    return [dict create kind [dict get $table kind] edge [dict get $table edge] \
        constrained [lindex [dict get $table index_1] $row] \
        related [lindex [dict get $table index_2] $column] offset $offset]
}

proc constraint::run_id {table spec} {
    return [format %s_%s_d%g_c%g_o%.3f [dict get $table type] [dict get $table edge] \
        [dict get $spec constrained] [dict get $spec related] [dict get $spec offset]]
}

# References

# The capture whose delay is the pushout reference of a table's point: the
# data settles at the value the table stores one ample phase before the
# capturing edge. Tables that store the same value, and so time the same
# output edge, share it at each slew pair (setup rise and hold fall of a
# flip-flop).
proc constraint::reference_spec {table row column offset} {
    set levels [capture::levels [dict get $table kind] [dict get $table edge]]
    return [dict create kind setup edge [expr {[dict get $levels stored] ? "rise" : "fall"}] \
        constrained [lindex [dict get $table index_1] $row] \
        related [lindex [dict get $table index_2] $column] offset $offset]
}

# A reference run is shared exactly where its name is: same constrained pin
# and when state, same stored value and timed output edge, same slew pair,
# offset and step
proc constraint::reference_id {part table spec timed tmax} {
    set when [expr {[dict exists $table when] ? [string map {" " ""} [dict get $table when]] : ""}]
    return [format ref_%s_%s_when%s_store%s_out%s_d%g_c%g_o%.3f_t%g $part [dict get $table pin] $when \
        [expr {[dict get $spec edge] eq "rise"}] $timed \
        [dict get $spec constrained] [dict get $spec related] [dict get $spec offset] $tmax]
}

# The output edge a capture of the table times: the stored value as the
# output shows it
proc constraint::timed_edge {skeleton table} {
    lassign [capture::output $skeleton] pin inverted
    set stored [dict get [capture::levels [dict get $table kind] [dict get $table edge]] stored]
    return [expr {$stored ^ $inverted ? "rise" : "fall"}]
}

# Reference of every point of the tables at maximum step tmax. The near run
# is shared as above. Flatness is judged per row, at its first and last
# column, by runs 100 ps further out; a row that is not flat at either end
# gets a far run at every point and each point is judged by its own pair. A
# hold table's own reference is run at its corner points and must agree with
# the shared one there. With flatness 0 only the near runs are made. Returns
#   KEY -> ROW -> COLUMN -> {delay D far F factor X} or {miss TEXT}
#   and runs -> the number of runs asked for
proc constraint::references {context tables tmax {flatness 1}} {
    set points [dict create]
    set near_ids [dict create]
    set row_far [dict create]
    set hold_ids [dict create]
    foreach table $tables {
        set key [dict get $table key]
        for {set row 0} {$row < [llength [dict get $table index_1]]} {incr row} {
            for {set column 0} {$column < [llength [dict get $table index_2]]} {incr column} {
                lassign [reference_run $context $table $row $column near $tmax] id point
                dict set points $id $point
                dict set near_ids $key $row $column $id
                if {$flatness && $column in [list 0 [expr {[llength [dict get $table index_2]] - 1}]]} {
                    lassign [reference_run $context $table $row $column far $tmax] id point
                    dict set points $id $point
                    dict set row_far $key $row $column $id
                }
            }
        }
        if {$flatness && [dict get $table kind] eq "hold"} {
            foreach corner [extreme_points $table] {
                lassign $corner row column
                lassign [hold_reference_run $context $table $row $column $tmax] id point
                dict set points $id $point
                dict lappend hold_ids $key [list $row $column $id]
            }
        }
    }
    set results [run_references $context $points]

    # Rows not shown flat at their first column: a far run at every point
    set own_far [dict create]
    set again [dict create]
    foreach table $tables {
        set key [dict get $table key]
        if {![dict exists $row_far $key]} {
            continue
        }
        dict for {row ends} [dict get $row_far $key] {
            set flat_row 1
            set far_void 0
            dict for {column id} $ends {
                set near [dict get $results [dict get $near_ids $key $row $column]]
                set far [dict get $results $id]
                if {[dict exists $far void]} {
                    set far_void 1
                } elseif {[dict exists $near void]
                        || ![flat [dict get $near result delay] [dict get $far result delay]]} {
                    set flat_row 0
                }
            }
            if {$far_void || $flat_row} {
                continue
            }
            for {set column 0} {$column < [llength [dict get $table index_2]]} {incr column} {
                lassign [reference_run $context $table $row $column far $tmax] id point
                if {![dict exists $points $id]} {
                    dict set again $id $point
                }
                dict set own_far $key $row $column $id
            }
        }
    }
    if {[dict size $again]} {
        set results [dict merge $results [run_references $context $again]]
    }

    set references [dict create runs [expr {[dict size $points] + [dict size $again]}]]
    dict for {key rows} $near_ids {
        dict for {row columns} $rows {
            dict for {column id} $columns {
                set near [dict get $results $id]
                if {[dict exists $own_far $key $row $column]} {
                    set entry [reference_entry $near [dict get $results [dict get $own_far $key $row $column]] 1]
                } elseif {$flatness && [dict exists $row_far $key $row $column]} {
                    set entry [reference_entry $near [dict get $results [dict get $row_far $key $row $column]] 1]
                } elseif {$flatness} {
                    set entry [reference_entry $near [row_far_result $results [dict get $row_far $key $row]] 0]
                } else {
                    set entry [reference_entry $near {} 0]
                }
                dict set references $key $row $column $entry
            }
        }
    }

    # A hold table takes the shared references only where its own agree at
    # its corner points
    dict for {key corners} $hold_ids {
        set text {}
        foreach corner $corners {
            lassign $corner row column id
            set own [dict get $results $id]
            set shared [dict get $references $key $row $column]
            if {[dict exists $own void]} {
                set text "hold reference run void at row $row, column $column: [dict get $own void]"
                break
            }
            if {[dict exists $shared delay] && ![flat [dict get $shared delay] [dict get $own result delay]]} {
                set text [format "shared reference %.3f ps, and the hold capture's own %.3f ps, at row %d, column %d" \
                    [dict get $shared delay] [dict get $own result delay] $row $column]
                break
            }
        }
        if {$text ne ""} {
            dict for {row columns} [dict get $near_ids $key] {
                dict for {column near} $columns {
                    dict set references $key $row $column [dict create miss $text]
                }
            }
        }
    }
    return $references
}

# The far run of a row that judges its points: a void one at either end
# voids the row's flatness
proc constraint::row_far_result {results ends} {
    dict for {column id} $ends {
        set far [dict get $results $id]
        if {[dict exists $far void]} {
            return $far
        }
    }
    return [dict get $results [lindex [dict values $ends] 0]]
}

# One reference run of a point: {ID POINT}; part is near or far
proc constraint::reference_run {context table row column part tmax} {
    set conventions [dict get $context conventions]
    set spec [reference_spec $table $row $column 0.0]
    set offsets [capture::reference_offsets $conventions [dict get $context roles edge] [dict get $spec related] \
        [dict get $spec constrained] [dict get $spec edge]]
    dict set spec offset [lindex $offsets [expr {$part eq "near" ? 0 : 1}]]
    set id [reference_id $part $table $spec [timed_edge [dict get $context skeleton] $table] $tmax]
    return [list $id [capture::point $context $id [list $spec] [window_factor $context] $tmax]]
}

# A hold table's own reference at one of its points: the old data stored,
# the new data one ample phase after the capturing edge
proc constraint::hold_reference_run {context table row column tmax} {
    set conventions [dict get $context conventions]
    set spec [spec $table $row $column 0.0]
    dict set spec offset [lindex [capture::reference_offsets $conventions [dict get $context roles edge] [dict get $spec related] \
        [dict get $spec constrained] [dict get $spec edge]] 0]
    set id hold_[run_id $table $spec][format _t%g $tmax]
    return [list $id [capture::point $context $id [list $spec] [window_factor $context] $tmax]]
}

proc constraint::run_references {context points} {
    return [deck::run_points $context [dict values $points] capture::reference_post \
        [list capture::remake $context]]
}

# A point's reference from its near run and the far run that judges its
# flatness: its own (judged here, and kept as far), its row's (a row shown
# flat at both ends, where only a void counts) or none
proc constraint::reference_entry {near far own} {
    if {[dict exists $near void]} {
        return [dict create miss "reference run void: [dict get $near void]"]
    }
    set delay [dict get $near result delay]
    set entry [dict create delay $delay factor [dict get $near result factor] far {}]
    if {$far eq ""} {
        return $entry
    }
    if {[dict exists $far void]} {
        return [dict create miss "flatness run void: [dict get $far void]"]
    }
    if {!$own} {
        return $entry
    }
    set far_delay [dict get $far result delay]
    if {![flat $delay $far_delay]} {
        return [dict create miss [format \
            "reference not flat: %.3f ps, and %.3f ps 100 ps further out" $delay $far_delay]]
    }
    return [dict set entry far $far_delay]
}

# Searches

# The judge of search_all for real runs: each request is a run at its
# search's offset; meta gives each search's table, cell, reference and
# maximum step
proc constraint::search_runs {context criterion meta requests} {
    set points {}
    set asked [dict create]
    foreach request $requests {
        lassign $request id steps
        set info [dict get $meta $id]
        set spec [dict get $info spec]
        dict set spec offset [capture::offset [dict get $info base] $steps]
        set run [run_id [dict get $info table] $spec][format _t%g [dict get $info tmax]]
        lappend points [capture::point $context $run [list $spec] [dict get $info factor] [dict get $info tmax]]
        dict set asked $request $run
    }
    set results [deck::run_points $context $points capture::post [list capture::remake $context]]
    set vdd [dict get $context corner vdd]
    set outcomes [dict create]
    foreach point $points {
        set by_id([dict get $point id]) $point
    }
    dict for {request run} $asked {
        set entry [dict get $results $run]
        if {[dict exists $entry void]} {
            dict set outcomes $request void
            continue
        }
        set capture [lindex [dict get $by_id($run) captures] 0]
        set reference [dict get $meta [lindex $request 0] reference]
        dict set outcomes $request [judge $criterion $capture [lindex [dict get $entry result] 0] $vdd $reference]
    }
    return $outcomes
}

# Every point of the tables at maximum step tmax. The points are searched
# in diagonal waves, so each search can start from the bracket its found
# neighbours predict while the points of one wave run side by side. Returns
#   found   KEY -> ROW -> COLUMN -> passing end (ps)
#   points  KEY -> ROW -> COLUMN -> {status S value V bracket {FAIL PASS} runs R reference D table LABEL}
#   misses  KEY -> one line per point that failed a check
#   references  the runs the references took
proc constraint::find {context criterion tables tmax} {
    variable first_half
    set conventions [dict get $context conventions]
    set references [dict create runs 0]
    if {$criterion eq "pushout"} {
        set references [spice::in_phase reference {references $context $tables $tmax}]
    }
    set found [dict create]
    set points [dict create]
    set misses [dict create]
    set waves 0
    foreach table $tables {
        set waves [expr {max($waves, [llength [dict get $table index_1]] + [llength [dict get $table index_2]] - 1)}]
    }
    for {set wave 0} {$wave < $waves} {incr wave} {
        set searches [dict create]
        set meta [dict create]
        foreach table $tables {
            set key [dict get $table key]
            for {set row 0} {$row < [llength [dict get $table index_1]]} {incr row} {
                set column [expr {$wave - $row}]
                if {$column < 0 || $column >= [llength [dict get $table index_2]]} {
                    continue
                }
                set spec [spec $table $row $column 0.0]
                set reference {}
                set factor [window_factor $context]
                if {$criterion eq "pushout"} {
                    set entry [dict get $references $key $row $column]
                    if {[dict exists $entry miss]} {
                        dict lappend misses $key "[point_name $table $spec]: [dict get $entry miss]"
                        dict set points $key $row $column [dict create status reference runs 0 \
                            table [table_label $table]]
                        continue
                    }
                    set reference [dict get $entry delay]
                    set factor [dict get $entry factor]
                }
                set base [capture::offset_base [deck::ramp $conventions [dict get $spec related] [dict get $context roles edge]] \
                    [deck::ramp $conventions [dict get $spec constrained] [dict get $spec edge]]]
                set prediction [predict [expr {[dict exists $found $key] ? [dict get $found $key] : {}}] \
                    $row $column [dict get $table index_1] [dict get $table index_2]]
                if {$prediction eq ""} {
                    set search [search_new [capture::steps $base 0.0] [expr {$first_half / $deck::step}] $deck::step]
                } else {
                    set search [search_new [capture::steps $base [dict get $prediction centre]] \
                        [expr {[dict get $prediction half] / $deck::step}] $deck::step]
                }
                set id $key/$row/$column
                dict set searches $id $search
                dict set meta $id [dict create table $table spec $spec base $base factor $factor \
                    reference $reference tmax $tmax]
            }
        }
        if {![dict size $searches]} {
            continue
        }
        set searches [spice::in_phase search {search_all $searches [list constraint::search_runs $context $criterion $meta]}]
        dict for {id search} $searches {
            lassign [split $id /] pin index name row column
            set key $pin/$index/$name
            set info [dict get $meta $id]
            set status [dict get $search status]
            set entry [dict create status $status runs [dict size [dict get $search known]] \
                reference [dict get $info reference] factor [dict get $info factor] \
                table [table_label [dict get $info table]]]
            if {$status eq "found"} {
                set value [capture::offset [dict get $info base] [dict get $search result]]
                dict set found $key $row $column $value
                dict set entry value $value
                dict set entry bracket [list [capture::offset [dict get $info base] [dict get $search fail]] $value]
            } else {
                dict lappend misses $key "[point_name [dict get $info table] [dict get $info spec]]: search $status"
            }
            dict set points $key $row $column $entry
        }
    }
    return [dict create found $found points $points misses $misses \
        references [dict get $references runs]]
}

# Second simulation

# The extreme points of a table: its four corners, fewer on a table of one
# row or column
proc constraint::extreme_points {table} {
    set rows [expr {[llength [dict get $table index_1]] - 1}]
    set columns [expr {[llength [dict get $table index_2]] - 1}]
    return [lsort -unique [list {0 0} [list 0 $columns] [list $rows 0] [list $rows $columns]]]
}

# At every extreme point of each complete table the final bracket is first
# halved at the search's own step until it is check_width wide. Then, at
# maximum step check_tmax and against a reference run at that step, the run
# above its passing end and the run below its failing end, each check_margin
# less the bracket's width away, must pass and fail. The boundary at
# check_tmax then lies within check_margin of the boundary the search found.
# Returns
#   KEY -> {points N disagree {TEXT ...}} for each complete table
#   and runs -> the number of runs asked for
proc constraint::step_check {context criterion tables points tmax} {
    variable check_tmax
    variable check_margin
    variable check_width
    set conventions [dict get $context conventions]
    set vdd [dict get $context corner vdd]
    set checked [dict create]
    set extremes [dict create]
    foreach table $tables {
        set key [dict get $table key]
        set complete 1
        for {set row 0} {$row < [llength [dict get $table index_1]]} {incr row} {
            for {set column 0} {$column < [llength [dict get $table index_2]]} {incr column} {
                if {![dict exists $points $key $row $column bracket]} {
                    set complete 0
                }
            }
        }
        if {!$complete} {
            continue
        }
        foreach corner [extreme_points $table] {
            lassign $corner row column
            set entry [dict get $points $key $row $column]
            lassign [dict get $entry bracket] fail pass
            set spec [spec $table $row $column 0.0]
            set base [capture::offset_base [deck::ramp $conventions [dict get $spec related] [dict get $context roles edge]] \
                [deck::ramp $conventions [dict get $spec constrained] [dict get $spec edge]]]
            dict set extremes $key/$row/$column [dict create key $key row $row column $column \
                table $table spec $spec base $base fail [capture::steps $base $fail] pass [capture::steps $base $pass] \
                reference [dict get $entry reference] factor [dict get $entry factor] tmax $tmax]
        }
        dict set checked $key [dict create points [llength [extreme_points $table]] disagree {}]
    }
    if {![dict size $checked]} {
        return [dict create runs 0]
    }
    set runs 0

    # Halving at the search's step
    set width [expr {round($check_width / $deck::step)}]
    while 1 {
        set requests {}
        dict for {id extreme} $extremes {
            dict with extreme {
                if {$pass - $fail > $width} {
                    lappend requests [list $id [expr {($pass + $fail) / 2}]]
                }
            }
        }
        if {![llength $requests]} {
            break
        }
        incr runs [llength $requests]
        set outcomes [spice::in_phase step_check {search_runs $context $criterion $extremes $requests}]
        foreach request $requests {
            lassign $request id middle
            switch -- [dict get $outcomes $request] {
                pass {dict set extremes $id pass $middle}
                fail {dict set extremes $id fail $middle}
                default {
                    set extreme [dict get $extremes $id]
                    check_disagrees checked $extreme "run void at [dict get $extreme tmax] ps while halving the bracket"
                    dict unset extremes $id
                }
            }
        }
    }

    # Second simulation
    set margin [expr {round($check_margin / $deck::step)}]
    set reference_points [dict create]
    set batch {}
    set asked {}
    dict for {id extreme} $extremes {
        set table [dict get $extreme table]
        set reference_id {}
        if {$criterion eq "pushout"} {
            lassign [reference_run $context $table [dict get $extreme row] [dict get $extreme column] \
                near $check_tmax] reference_id point
            dict set reference_points $reference_id $point
        }
        set apart [expr {$margin - ([dict get $extreme pass] - [dict get $extreme fail])}]
        foreach side {pass fail} steps [list [expr {[dict get $extreme pass] + $apart}] \
                [expr {[dict get $extreme fail] - $apart}]] {
            set spec [dict get $extreme spec]
            dict set spec offset [capture::offset [dict get $extreme base] $steps]
            set run [run_id $table $spec][format _t%g $check_tmax]
            lappend asked [dict create extreme $id side $side run $run spec $spec reference $reference_id]
        }
    }
    set references [dict create]
    if {[dict size $reference_points]} {
        set references [spice::in_phase step_check {run_references $context $reference_points}]
    }
    foreach item $asked {
        set factor [window_factor $context]
        set reference [dict get $item reference]
        if {$reference ne "" && [dict exists $references $reference result]} {
            set factor [dict get $references $reference result factor]
        }
        lappend batch [capture::point $context [dict get $item run] [list [dict get $item spec]] $factor $check_tmax]
    }
    incr runs [expr {[llength $batch] + [dict size $reference_points]}]
    set results [spice::in_phase step_check {deck::run_points $context $batch capture::post \
        [list capture::remake $context]}]
    foreach point $batch {
        set by_id([dict get $point id]) $point
    }
    foreach item $asked {
        set extreme [dict get $extremes [dict get $item extreme]]
        set entry [dict get $results [dict get $item run]]
        set reference [dict get $item reference]
        set delay {}
        if {$reference ne "" && [dict exists $references $reference void]} {
            check_disagrees checked $extreme "reference run void at $check_tmax ps: [dict get $references $reference void]"
            continue
        }
        if {[dict exists $entry void]} {
            check_disagrees checked $extreme "run void at $check_tmax ps: [dict get $entry void]"
            continue
        }
        if {$reference ne ""} {
            set delay [dict get $references $reference result delay]
        }
        set outcome [judge $criterion [lindex [dict get $by_id([dict get $item run]) captures] 0] \
            [lindex [dict get $entry result] 0] $vdd $delay]
        if {$outcome ne [dict get $item side]} {
            check_disagrees checked $extreme [format "offset %.2f ps is %s at %g ps, not %s" \
                [dict get $item spec offset] $outcome $check_tmax [dict get $item side]]
        }
    }
    dict set checked runs $runs
    return $checked
}

proc constraint::check_disagrees {name extreme text} {
    upvar 1 $name checked
    set key [dict get $extreme key]
    set disagree [dict get $checked $key disagree]
    lappend disagree "[point_name [dict get $extreme table] [dict get $extreme spec]]: $text"
    dict set checked $key disagree $disagree
}

# Characterisation

# Every constraint table of the cell, or the listed ones. Tables are found
# at maximum step tmax; a complete table whose extreme points disagree with
# the second simulation at check_tmax is found again at check_tmax, and that
# result is written. Returns
#   tables  PIN/INDEX -> {NAME {index_1 I index_2 I values ROWS}} (complete tables only)
#   misses  PIN/INDEX -> one line per point of that arc that failed a check
#   points  KEY -> ROW -> COLUMN -> {status S value V runs R reference D table LABEL}
#   checks  KEY -> {points N disagree {TEXT ...} tmax T}, the step of its written table
#   runs    {reference N step_check N}
proc constraint::characterise {context criterion {tables {}}} {
    variable criteria
    variable tmax
    variable check_tmax
    if {$criterion ni $criteria} {
        error "constraint: no criterion '$criterion' (known: [join $criteria {, }])"
    }
    if {![llength $tables]} {
        set tables [plan [dict get $context skeleton]]
    }
    if {![llength $tables]} {
        error "constraint: [dict get $context cell] has no setup or hold arc"
    }
    set result [find $context $criterion $tables $tmax]
    set references [dict get $result references]
    set checks [step_check $context $criterion $tables [dict get $result points] $tmax]
    set check_runs [dict get $checks runs]
    dict unset checks runs
    set again {}
    dict for {key check} $checks {
        dict set checks $key tmax $tmax
        if {[llength [dict get $check disagree]]} {
            lappend again {*}[lmap table $tables {
                if {[dict get $table key] ne $key} continue
                set table
            }]
            dict set checks $key tmax $check_tmax
        }
    }
    if {[llength $again]} {
        set redo [find $context $criterion $again $check_tmax]
        incr references [dict get $redo references]
        foreach table $again {
            set key [dict get $table key]
            foreach part {found points misses} {
                dict unset result $part $key
                if {[dict exists $redo $part $key]} {
                    dict set result $part $key [dict get $redo $part $key]
                }
            }
        }
    }

    # Misses by arc, complete tables only
    set misses [dict create]
    set written [dict create]
    foreach table $tables {
        set key [dict get $table key]
        set arc [dict get $table pin]/[dict get $table index]
        if {[dict exists $result misses $key]} {
            dict lappend misses $arc {*}[dict get $result misses $key]
            continue
        }
        set rows {}
        for {set row 0} {$row < [llength [dict get $table index_1]]} {incr row} {
            set values {}
            for {set column 0} {$column < [llength [dict get $table index_2]]} {incr column} {
                lappend values [written [dict get $result found $key $row $column]]
            }
            lappend rows $values
        }
        dict set written $arc [dict get $table name] \
            [dict create index_1 [dict get $table index_1] index_2 [dict get $table index_2] values $rows]
    }
    return [dict create tables $written misses $misses points [dict get $result points] \
        checks $checks runs [dict create reference $references step_check $check_runs]]
}

# The corner's window factor, which every first run of a constraint point
# and of every gate but the receiver gate takes; the build measures it on
# the cell's clock-to-output arc
proc constraint::window_factor {context} {
    if {![dict exists $context window_factor]} {
        error "constraint: the context of [dict get $context cell] at [dict get $context corner name] has no window factor"
    }
    return [dict get $context window_factor]
}

proc constraint::table_label {table} {
    return "[dict get $table pin] [dict get $table type] [dict get $table name]"
}

proc constraint::point_name {table spec} {
    return [format "%s %s of %s to %s at %s %g ps, %s %g ps" [dict get $table type] [dict get $table name] \
        [dict get $table pin] [dict get $table related] [dict get $table pin] [dict get $spec constrained] \
        [dict get $table related] [dict get $spec related]]
}
