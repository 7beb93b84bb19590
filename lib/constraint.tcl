# Setup and hold by bisection on the data to clock offset, judged by the
# pushout or the pass-fail criterion. Every capture is preceded by its own
# state-setting clock cycle, and each search run is a transient of its own.
# Offsets count so that a larger one gives the data more margin: setup is
# clock 50 % minus data 50 %, hold is data 50 % minus clock 50 %.

package require allcorner::deck
package require allcorner::receiver
package provide allcorner::constraint 1.0

namespace eval constraint {
    variable criteria {pushout passfail}
    # Search (ps)
    variable resolution 0.2
    variable first_half 50.0
    variable near_half 4.0
    variable doublings 6
    variable max_steps 24
    variable confirm 2.0
    # Judgement
    variable pushout 1.10
    variable level_share 0.10
    variable flatness 0.01
    variable flat_shift 100.0
    # Stimulus (ps). The capture's low clock phase is the ample-margin
    # distance: both half ramps plus phase_margin.
    variable phase_margin 150.0
    variable settle 120.0
    variable window 150.0
    variable state_high 60.0
    variable data_lead 50.0
    variable edge_gap 20.0
    variable start 40.0
    variable tmax 0.5
}

# Roles

# The constraint arcs of a cell: {PIN INDEX ARC} for every setup or hold arc
proc constraint::arcs {skeleton} {
    set found {}
    dict for {pin data} [dict get $skeleton pins] {
        set index 0
        foreach arc [dict get $data arcs] {
            if {[dict exists $arc timing_type]
                    && [regexp {^(setup|hold)_rising$} [dict get $arc timing_type]]} {
                lappend found [list $pin $index $arc]
            }
            incr index
        }
    }
    return $found
}

# setup_rising rise_constraint -> {kind setup edge rise}
proc constraint::table_roles {timing_type table} {
    if {![regexp {^(setup|hold)_rising$} $timing_type -> kind]} {
        error "constraint: $timing_type is not a setup or hold arc to a rising clock"
    }
    if {![regexp {^(rise|fall)_constraint$} $table -> edge]} {
        error "constraint: $table is not a rise or fall constraint table"
    }
    return [dict create kind $kind edge $edge]
}

# Data levels of a capture (1 or 0): the new level the data edge goes to,
# the value that must be stored, and the prior value the state-setting
# cycle stores, which is its opposite
proc constraint::levels {kind edge} {
    set new [expr {$edge eq "rise"}]
    switch -- $kind {
        setup {set stored $new}
        hold {set stored [expr {!$new}]}
        default {error "constraint: no kind $kind"}
    }
    return [dict create new $new stored $stored prior [expr {!$stored}]]
}

# Whether the output pin shows the stored data inverted, from the ff group
# and the output's function: {PIN INVERTED}
proc constraint::output {skeleton} {
    set flops [lmap group [dict get $skeleton state] {
        if {[dict get $group type] ne "ff"} continue
        set group
    }]
    if {[llength $flops] != 1} {
        error "constraint: [dict get $skeleton cell] has [llength $flops] ff groups, not one"
    }
    set flop [lindex $flops 0]
    if {![regexp {^(!?)D$} [dict get $flop attrs next_state] -> negated]} {
        error "constraint: next_state [dict get $flop attrs next_state] is not handled"
    }
    lassign [dict get $flop names] true_name false_name
    set outputs {}
    dict for {pin data} [dict get $skeleton pins] {
        if {[dict get $data direction] eq "output"} {
            lappend outputs $pin [dict get $data function]
        }
    }
    if {[llength $outputs] != 2} {
        error "constraint: [dict get $skeleton cell] has [expr {[llength $outputs] / 2}] outputs, not one"
    }
    lassign $outputs pin function
    switch -- $function \
        $true_name {set inverted [expr {$negated eq "!"}]} \
        $false_name {set inverted [expr {$negated ne "!"}]} \
        default {error "constraint: output function $function is not handled"}
    return [list $pin $inverted]
}

# The smallest load of the kit's delay index: every constraint run,
# reference and sweep uses it
proc constraint::load {skeleton} {
    return [lindex [receiver::output_loads $skeleton] 0]
}

# Stimulus

# Offsets that place the data edge on the print-step grid: BASE + k * step
proc constraint::offset_base {clock_ramp data_ramp} {
    set half [expr {($clock_ramp - $data_ramp) / 2.0}]
    return [expr {$half - [deck::grid $half]}]
}

proc constraint::offset {base steps} {
    return [expr {$base + $steps * $deck::step}]
}

proc constraint::steps {base offset} {
    return [expr {round(($offset - $base) / $deck::step)}]
}

# The capture's low clock phase: a setup reference puts the data edge this
# far before the capturing edge, a hold reference this far after it
proc constraint::phase {clock_ramp data_ramp} {
    variable phase_margin
    return [deck::grid [expr {$clock_ramp / 2.0 + $data_ramp / 2.0 + $phase_margin}]]
}

# Reference offset and its flatness run, on the offset grid
proc constraint::reference_offsets {conventions related constrained edge} {
    variable flat_shift
    set clock_ramp [deck::ramp $conventions $related rise]
    set data_ramp [deck::ramp $conventions $constrained $edge]
    set base [offset_base $clock_ramp $data_ramp]
    set near [offset $base [steps $base [phase $clock_ramp $data_ramp]]]
    return [list $near [offset $base [steps $base [expr {$near + $flat_shift}]]]]
}

# One capture's edges, in ps from the start of the capturing clock ramp:
#   spec  {kind setup|hold edge rise|fall related SLEW constrained SLEW offset PS}
# Clock edges are {start ramp}, data edges {level start ramp}.
proc constraint::capture_plan {conventions fast_slew spec factor} {
    variable settle
    variable window
    variable state_high
    variable data_lead
    variable edge_gap
    foreach key {kind edge related constrained offset} {
        if {![dict exists $spec $key]} {
            error "constraint: capture has no $key"
        }
        set $key [dict get $spec $key]
    }
    set levels [levels $kind $edge]
    set fast [deck::ramp $conventions $fast_slew rise]
    set clock_ramp [deck::ramp $conventions $related rise]
    set data_ramp [deck::ramp $conventions $constrained $edge]
    set middle [expr {$clock_ramp / 2.0}]
    set phase [phase $clock_ramp $data_ramp]

    # Data edges of the capture
    set fall_start [deck::grid [expr {$middle - $phase - $fast / 2.0}]]
    if {$kind eq "setup"} {
        set data_start [expr {$middle - $offset - $data_ramp / 2.0}]
        set data [list [list [dict get $levels new] $data_start $data_ramp]]
    } else {
        set data_start [expr {$middle + $offset - $data_ramp / 2.0}]
        set old_start [expr {min($fall_start, [deck::grid [expr {$data_start - $fast - $edge_gap}]])}]
        set data [list [list [dict get $levels stored] $old_start $fast] \
            [list [dict get $levels new] $data_start $data_ramp]]
    }
    deck::ps $data_start

    # The state-setting cycle ends before the capture's first ramp, where
    # the output is read
    set first [expr {min(0.0, [lindex $data 0 1])}]
    set read [expr {$first - 1.0}]
    set rise_middle [expr {min($middle - $phase - $state_high, $read - $factor * $settle)}]
    set rise_start [deck::grid [expr {$rise_middle - $fast / 2.0}]]
    set data_end [expr {max([lindex $data end 1] + [lindex $data end 2], [lindex $data 0 1] + [lindex $data 0 2])}]
    set window_end [deck::grid [expr {max($clock_ramp + $factor * $window, $data_end + $edge_gap)}]]
    return [dict create levels $levels fast $fast phase $phase \
        state [list [list $rise_start $fast] [list $fall_start $fast]] \
        clock [list 0.0 $clock_ramp] data $data \
        data_start $data_start data_ramp $data_ramp read $read window_end $window_end \
        lead [expr {$rise_start - $data_lead - $fast}]]
}

# Stimulus of one run of one or more captures, each after its own
# state-setting cycle: {times TIMES tstop T captures {CAPTURE ...}} where
# each capture gives its clock, data, read and window times and the
# output's prior and stored levels in V
proc constraint::stimulus {conventions skeleton vdd fast_slew specs factor} {
    variable start
    variable edge_gap
    lassign [output $skeleton] pin inverted
    set clock_edges {}
    set data_edges {}
    set clock_level 0
    set data_level 0
    set free $start
    set captures {}
    foreach spec $specs {
        set plan [capture_plan $conventions $fast_slew $spec $factor]
        set levels [dict get $plan levels]
        set fast [dict get $plan fast]

        # Edges relative to the capturing clock ramp
        set clock {}
        set data {}
        lassign [dict get $plan state] rise fall
        if {$clock_level} {
            lappend clock [list [deck::grid [expr {[lindex $rise 0] - $fast - $constraint::state_high}]] $fast]
        }
        lappend clock $rise $fall [dict get $plan clock]
        if {$data_level != [dict get $levels prior]} {
            lappend data [list [dict get $levels prior] [dict get $plan lead] $fast]
        }
        lappend data {*}[dict get $plan data]
        set earliest [lindex $clock 0 0]
        if {[llength $data]} {
            set earliest [expr {min($earliest, [lindex $data 0 1])}]
        }
        set shift [expr {ceil(($free - $earliest) / $deck::step - 1e-6) * $deck::step}]

        foreach edge $clock {
            lassign $edge at ramp
            lappend clock_edges [list [expr {$at + $shift}] $ramp]
        }
        foreach edge $data {
            lassign $edge level at ramp
            if {$level == $data_level} {
                error "constraint: data edge to $level follows a data level of $level"
            }
            set data_level $level
            lappend data_edges [list [expr {$at + $shift}] $ramp]
        }
        set clock_level 1
        set prior [expr {[dict get $levels prior] ^ $inverted}]
        set stored [expr {[dict get $levels stored] ^ $inverted}]
        lappend captures [dict create output $pin \
            clock_start $shift clock_ramp [lindex [dict get $plan clock] 1] \
            data_start [expr {[dict get $plan data_start] + $shift}] data_ramp [dict get $plan data_ramp] \
            data_edge [expr {[dict get $levels new] ? "rise" : "fall"}] \
            read [expr {[dict get $plan read] + $shift}] window_end [expr {[dict get $plan window_end] + $shift}] \
            prior [expr {$prior * $vdd}] stored [expr {$stored * $vdd}] \
            edge [expr {$stored ? "rise" : "fall"}]]
        set free [expr {[dict get $plan window_end] + $shift + $edge_gap}]
    }
    set times [dict create]
    set number 0
    foreach edge $clock_edges {
        dict set times c[incr number] $edge
    }
    set number 0
    foreach edge $data_edges {
        dict set times d[incr number] $edge
    }
    return [dict create times $times tstop [expr {[dict get [lindex $captures end] window_end] + 1.0}] \
        captures $captures]
}

# One run: its captures in a transient of its own
proc constraint::point {context id specs factor tmax} {
    set conventions [dict get $context conventions]
    set skeleton [dict get $context skeleton]
    set vdd [dict get $context corner vdd]
    set fast [lindex [receiver::pin_slews $skeleton CLK] 0]
    set stimulus [stimulus $conventions $skeleton $vdd $fast $specs $factor]
    set control [deck::stimulus_control $context [dict get $stimulus times] \
        [dict get $stimulus tstop] [load $skeleton] $tmax]
    append control [deck::section $context capture]
    return [dict create id $id specs $specs factor $factor tmax $tmax control $control vdd $vdd \
        sim_ns [expr {[dict get $stimulus tstop] / 1000.0}] captures [dict get $stimulus captures]]
}

proc constraint::remake {context point change} {
    return [point $context [dict get $point id] [dict get $point specs] \
        [dict get $change factor] [dict get $change tmax]]
}

# Measurement

# Value of a sampled waveform at time t (ps)
proc constraint::value_at {times values t} {
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "time $t ps lies outside the waveform"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First crossing of level in direction rise or fall within [from, to] (ps);
# empty when there is none
proc constraint::crossing {times values level direction from to} {
    set index [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    set count [llength $times]
    for {} {$index < $count - 1} {incr index} {
        set t0 [lindex $times $index]
        if {$t0 > $to} {
            break
        }
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        set through [expr {$direction eq "rise" ? $v0 < $level && $v1 >= $level : $v0 > $level && $v1 <= $level}]
        if {$through} {
            set t1 [lindex $times [expr {$index + 1}]]
            set t [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$t >= $from && $t <= $to} {
                return $t
            }
        }
    }
    return {}
}

# Crossings and levels of every capture of a run, in ps and V. The clock and
# data crossings are stimulus and must be found; the output's are recorded
# whether or not they happened.
proc constraint::post {point values wave} {
    set vdd [dict get $point vdd]
    set middle [expr {$vdd / 2.0}]
    lassign [spice::read_wave $wave 3] seconds clock data output
    set times [lmap t $seconds {expr {$t * 1e12}}]
    set measured {}
    foreach capture [dict get $point captures] {
        set clock_start [dict get $capture clock_start]
        set clock_end [expr {$clock_start + [dict get $capture clock_ramp]}]
        set clock_at [crossing $times $clock $middle rise $clock_start $clock_end]
        set data_start [dict get $capture data_start]
        set data_at [crossing $times $data $middle [dict get $capture data_edge] \
            $data_start [expr {$data_start + [dict get $capture data_ramp]}]]
        if {$clock_at eq "" || $data_at eq ""} {
            error "stimulus: clock or data never crosses 50 % within its ramp"
        }
        set end [dict get $capture window_end]
        lappend measured [dict create clock $clock_at data $data_at \
            read [value_at $times $output [dict get $capture read]] \
            final [value_at $times $output $end] \
            rise [crossing $times $output $middle rise $clock_at $end] \
            fall [crossing $times $output $middle fall $clock_at $end]]
    }
    return $measured
}

# Judgement

# pass, fail or void for one capture's recorded values. The output must
# hold the prior level where the state-setting cycle ends, or the run tells
# nothing. A missing judged edge is a fail.
proc constraint::judge {criterion capture measured vdd reference} {
    variable level_share
    variable pushout
    variable criteria
    if {$criterion ni $criteria} {
        error "constraint: no criterion '$criterion' (known: [join $criteria {, }])"
    }
    set limit [expr {$level_share * $vdd}]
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

# Clock-to-output delay of a reference run on its judged edge. An output
# that has not made that edge by the window's end asks for a longer window.
proc constraint::reference_delay {capture measured vdd} {
    variable level_share
    set edge [dict get $capture edge]
    if {abs([dict get $measured read] - [dict get $capture prior]) > $level_share * $vdd} {
        error "prior state: output at [format %.3f [dict get $measured read]] V where the state-setting cycle ends"
    }
    if {[dict get $measured $edge] eq ""
            || abs([dict get $measured final] - [dict get $capture stored]) > $level_share * $vdd} {
        error "unsettled: the reference output makes no settled $edge edge in its window"
    }
    return [expr {[dict get $measured $edge] - [dict get $measured clock]}]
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
    set center [expr {round($center)}]
    set half [expr {round($half)}]
    return [search_advance [dict create center $center half $half \
        pass [expr {$center + $half}] fail [expr {$center - $half}] \
        resolution [expr {round($resolution / $step)}] confirm [expr {round($confirm / $step)}] \
        doublings 0 steps 0 state bracket known {} wants {} status {} result {}]]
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
                    } elseif {$doublings >= $constraint::doublings} {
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

# Bracket centre from the neighbours found before: below, to the left and
# their corner, planar where all three are known. Empty for a first point.
proc constraint::predict {found row column} {
    set below [expr {$row > 0 && [dict exists $found [expr {$row - 1}] $column]}]
    set left [expr {$column > 0 && [dict exists $found $row [expr {$column - 1}]]}]
    set corner [expr {$row > 0 && $column > 0 && [dict exists $found [expr {$row - 1}] [expr {$column - 1}]]}]
    if {$below && $left && $corner} {
        return [expr {[dict get $found [expr {$row - 1}] $column] + [dict get $found $row [expr {$column - 1}]]
            - [dict get $found [expr {$row - 1}] [expr {$column - 1}]]}]
    }
    if {$below} {
        return [dict get $found [expr {$row - 1}] $column]
    }
    if {$left} {
        return [dict get $found $row [expr {$column - 1}]]
    }
    return {}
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
    foreach item [arcs $skeleton] {
        lassign $item pin index arc
        set type [dict get $arc timing_type]
        foreach name {rise_constraint fall_constraint} {
            if {![dict exists $arc tables $name index_2]} {
                error "constraint: $type arc of $pin has no two-dimensional $name table in the kit"
            }
            set info [dict get $arc tables $name]
            lappend tables [dict merge [table_roles $type $name] [dict create \
                key $pin/$index/$name pin $pin index $index type $type name $name \
                related [dict get $arc related_pin] \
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

# Ample-margin reference of every point of the tables: the near run's
# delay and whether the run further out agrees. Returns
# KEY -> ROW -> COLUMN -> {delay D far D factor F} or {miss TEXT}.
proc constraint::references {context tables} {
    variable tmax
    set conventions [dict get $context conventions]
    set points {}
    set where [dict create]
    foreach table $tables {
        for {set row 0} {$row < [llength [dict get $table index_1]]} {incr row} {
            for {set column 0} {$column < [llength [dict get $table index_2]]} {incr column} {
                set spec [spec $table $row $column 0.0]
                set offsets [reference_offsets $conventions [dict get $spec related] \
                    [dict get $spec constrained] [dict get $spec edge]]
                foreach part {near far} offset $offsets {
                    set id ref_$part\_[run_id $table [dict set spec offset $offset]]
                    lappend points [point $context $id [list $spec] 1.0 $tmax]
                    dict set where [dict get $table key] $row $column $part $id
                }
            }
        }
    }
    set results [deck::run_points $context $points constraint::reference_post \
        [list constraint::remake $context]]
    set references [dict create]
    dict for {key rows} $where {
        dict for {row columns} $rows {
            dict for {column ids} $columns {
                set near [dict get $results [dict get $ids near]]
                set far [dict get $results [dict get $ids far]]
                if {[dict exists $near void] || [dict exists $far void]} {
                    set reason [expr {[dict exists $near void] ? [dict get $near void] : [dict get $far void]}]
                    dict set references $key $row $column [dict create miss "reference run void: $reason"]
                    continue
                }
                set factor [dict get $near result factor]
                set near [dict get $near result delay]
                set far [dict get $far result delay]
                if {![flat $near $far]} {
                    dict set references $key $row $column [dict create miss [format \
                        "reference not flat: %.3f ps, and %.3f ps 100 ps further out" $near $far]]
                    continue
                }
                dict set references $key $row $column [dict create delay $near far $far factor $factor]
            }
        }
    }
    return $references
}

# The reference delay and the window factor it needed, which the point's
# search runs take too
proc constraint::reference_post {point values wave} {
    set measured [post $point $values $wave]
    return [dict create delay [reference_delay [lindex [dict get $point captures] 0] [lindex $measured 0] \
        [dict get $point vdd]] factor [dict get $point factor]]
}

# The judge of search_all for real runs: each request is a run at its
# search's offset; meta gives each search's table, cell and reference
proc constraint::search_runs {context criterion meta requests} {
    variable tmax
    set points {}
    set asked [dict create]
    foreach request $requests {
        lassign $request id steps
        set info [dict get $meta $id]
        set spec [dict get $info spec]
        dict set spec offset [offset [dict get $info base] $steps]
        set run [run_id [dict get $info table] $spec]
        lappend points [point $context $run [list $spec] [dict get $info factor] $tmax]
        dict set asked $request $run
    }
    set results [deck::run_points $context $points constraint::post [list constraint::remake $context]]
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

# Every constraint table of the cell, or the listed ones. The points are searched in diagonal
# waves, so each search can start from the bracket its found neighbours
# predict while the points of one wave run side by side. Returns
#   tables  PIN/INDEX -> {NAME {index_1 I index_2 I values ROWS}} (complete tables only)
#   misses  PIN/INDEX -> one line per point of that arc that failed a check
#   points  KEY -> ROW -> COLUMN -> {status S value V runs R reference D table LABEL}
proc constraint::characterise {context criterion {tables {}}} {
    variable first_half
    variable near_half
    variable criteria
    if {$criterion ni $criteria} {
        error "constraint: no criterion '$criterion' (known: [join $criteria {, }])"
    }
    set conventions [dict get $context conventions]
    if {![llength $tables]} {
        set tables [plan [dict get $context skeleton]]
    }
    if {![llength $tables]} {
        error "constraint: [dict get $context cell] has no setup or hold arc to a rising clock"
    }
    if {$criterion eq "pushout"} {
        set references [spice::in_phase reference {references $context $tables}]
    }
    set found [dict create]
    set points [dict create]
    set misses [dict create]
    set waves [expr {[llength [dict get [lindex $tables 0] index_1]] + [llength [dict get [lindex $tables 0] index_2]] - 1}]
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
                set factor 1.0
                if {$criterion eq "pushout"} {
                    set entry [dict get $references $key $row $column]
                    if {[dict exists $entry miss]} {
                        dict lappend misses [dict get $table pin]/[dict get $table index] \
                            "[point_name $table $spec]: [dict get $entry miss]"
                        dict set points $key $row $column [dict create status reference runs 2 \
                            table [table_label $table]]
                        continue
                    }
                    set reference [dict get $entry delay]
                    set factor [dict get $entry factor]
                }
                set base [offset_base [deck::ramp $conventions [dict get $spec related] rise] \
                    [deck::ramp $conventions [dict get $spec constrained] [dict get $spec edge]]]
                set centre [predict [expr {[dict exists $found $key] ? [dict get $found $key] : {}}] $row $column]
                if {$centre eq ""} {
                    set search [search_new [steps $base 0.0] [expr {$first_half / $deck::step}] $deck::step]
                } else {
                    set search [search_new [steps $base $centre] [expr {$near_half / $deck::step}] $deck::step]
                }
                set id $key/$row/$column
                dict set searches $id $search
                dict set meta $id [dict create table $table spec $spec base $base factor $factor reference $reference]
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
            set runs [expr {[dict size [dict get $search known]] + ($criterion eq "pushout" ? 2 : 0)}]
            set status [dict get $search status]
            set entry [dict create status $status runs $runs reference [dict get $info reference] \
                table [table_label [dict get $info table]]]
            if {$status eq "found"} {
                set value [offset [dict get $info base] [dict get $search result]]
                dict set found $key $row $column $value
                dict set entry value $value
            } else {
                dict lappend misses $pin/$index "[point_name [dict get $info table] [dict get $info spec]]: search $status"
            }
            dict set points $key $row $column $entry
        }
    }

    # Complete tables only
    set written [dict create]
    foreach table $tables {
        set key [dict get $table key]
        set rows {}
        set complete 1
        for {set row 0} {$row < [llength [dict get $table index_1]]} {incr row} {
            set values {}
            for {set column 0} {$column < [llength [dict get $table index_2]]} {incr column} {
                if {![dict exists $found $key $row $column]} {
                    set complete 0
                    break
                }
                lappend values [written [dict get $found $key $row $column]]
            }
            lappend rows $values
        }
        if {$complete} {
            dict set written [dict get $table pin]/[dict get $table index] [dict get $table name] \
                [dict create index_1 [dict get $table index_1] index_2 [dict get $table index_2] values $rows]
        }
    }
    return [dict create tables $written misses $misses points $points]
}

proc constraint::table_label {table} {
    return "[dict get $table pin] [dict get $table type] [dict get $table name]"
}

proc constraint::point_name {table spec} {
    return [format "%s %s of %s to %s at %s %g ps, %s %g ps" [dict get $table type] [dict get $table name] \
        [dict get $table pin] [dict get $table related] [dict get $table pin] [dict get $spec constrained] \
        [dict get $table related] [dict get $spec related]]
}
