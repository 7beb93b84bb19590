# Measured run cost per unit of work, and the projected CPU time of a release

package require allcorner::kit
package require allcorner::table
package require allcorner::corner
package require allcorner::grid
package require allcorner::receiver
package require allcorner::gate
package require allcorner::constraint_gate
package require allcorner::playback_gate
package provide allcorner::cost 1.0

namespace eval cost {
    # The first release: every kind in every flavour at every corner
    variable kinds {
        DFFHQNx1 flip-flop
        DFFHQNx3 flip-flop
        DFFLQNx2 {falling-edge flip-flop}
        DHLx1    latch
        ICGx2    {clock gate}
        SDFHx1   {scan flip-flop}
    }
    variable flavours {R L SL}
    variable classes {7nm_TT tt 7nm_SS ss 7nm_FF ff}
    variable stages {driver receiver reference search step_check}
    # The unseen-point gates a release runs, each counted in its own unit:
    # a receiver or constraint gate run, or a playback case with its
    # reference run and two replays
    variable gate_stages {receiver_gate receiver_gate_runs constraint_gate constraint_gate_runs playback_gate playback_cases}
    # The unseen pairs of a constraint table, as in CI
    variable gate_pairs 4
    # The kind whose unseen-point lists stand in for a kind that has none yet
    variable listed_kind DFFHQNx1
    variable record_numbers {runs cached voided rerun timestep_too_small cpu simulated_ns wall}
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    variable constraint_tables {rise_constraint fall_constraint}
    # Input arcs that the first release leaves to the next one
    variable later_types {min_pulse_width recovery_* removal_*}
}

# Work of one cell

# The units of work of one cell from its kit Liberty:
# {driver {ARC...} receiver {PIN...} constraint {GROUP...} later {ARC...}
#  driver_points N receiver_runs N constraint_points N}
proc cost::count {file cell} {
    variable delay_tables
    variable constraint_tables
    variable later_types
    set skeleton [kit::skeleton $file $cell]
    set templates [table::templates [kit::parse $file] $file]
    set pins [dict get $skeleton pins]
    set result [dict create driver {} receiver {} constraint {} later {} \
        driver_points 0 receiver_runs 0 constraint_points 0]

    dict for {pin data} $pins {
        set direction [dict get $data direction]
        set number 0
        foreach arc [dict get $data arcs] {
            incr number
            set type [expr {[dict exists $arc timing_type] ? [dict get $arc timing_type] : ""}]
            set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
            set related [dict get $arc related_pin]
            set tables [dict get $arc tables]
            set where "timing group $number of pin $pin of $cell"

            # Delay arcs of an output, on the union of the kit and CCS grids
            if {$direction eq "output"} {
                set found [present $tables $delay_tables]
                if {![llength $found] || [llength $found] != [dict size $tables]} {
                    error "cost: $where holds [join [dict keys $tables] {, }], not delay and slew tables only"
                }
                set grid {}
                foreach name $found {
                    set shape [table_indices $templates [dict get $tables $name] "$name of $where" $file]
                    if {[llength $shape] != 2} {
                        error "cost: $name of $where in $file is not a slew by load table"
                    }
                    if {$grid ne "" && $grid ne $shape} {
                        error "cost: $where in $file has its delay tables on different grids"
                    }
                    set grid $shape
                }
                lassign $grid slews loads
                set ccs [grid::ccs $cell $slews $loads]
                set slews [lsort -real -unique [concat $slews [dict get $ccs slews]]]
                set loads [lsort -real -unique [concat $loads [dict get $ccs loads]]]
                set points [expr {[llength $slews] * [llength $loads]}]
                set clocked [expr {[dict exists $pins $related clock] && [dict get $pins $related clock] eq "true"}]
                dict lappend result driver [dict create pin $pin related $related type $type when $when \
                    clocked $clocked slews [llength $slews] loads [llength $loads] points $points]
                dict incr result driver_points $points
                continue
            }

            if {$direction ne "input"} {
                error "cost: $where in $file is on a pin of direction $direction"
            }

            # Setup and hold of every state, rise and fall
            if {[string match setup_* $type] || [string match hold_* $type]} {
                set found [present $tables $constraint_tables]
                if {![llength $found] || [llength $found] != [dict size $tables]} {
                    error "cost: $type $where holds [join [dict keys $tables] {, }], not constraint tables only"
                }
                foreach name $found {
                    set shape [table_indices $templates [dict get $tables $name] "$name of $where" $file]
                    set points 1
                    foreach index $shape {
                        set points [expr {$points * [llength $index]}]
                    }
                    dict lappend result constraint [dict create pin $pin related $related type $type \
                        when $when table $name size [join [lmap index $shape {llength $index}] x] points $points]
                    dict incr result constraint_points $points
                }
                continue
            }

            set later 0
            foreach pattern $later_types {
                if {[string match $pattern $type]} {
                    set later 1
                }
            }
            if {!$later} {
                error "cost: $where in $file has timing_type '$type', which the count does not know"
            }
            dict lappend result later [dict create pin $pin related $related type $type when $when]
        }
    }

    # Receiver runs of every input pin: its slews in every state. The
    # receiver knows the states of D and CLK only, so a clock pin is counted
    # with the states of CLK and any other input with those of D.
    dict for {pin data} $pins {
        if {[dict get $data direction] ne "input"} {
            continue
        }
        set clock [expr {[dict exists $data clock] && [dict get $data clock] eq "true"}]
        set states [llength [receiver::flop_states {clock CLK data D} [expr {$clock ? "CLK" : "D"}]]]
        set slews [llength [receiver::pin_slews $skeleton $pin]]
        dict lappend result receiver [dict create pin $pin clock $clock slews $slews states $states \
            runs [expr {$slews * $states}]]
        dict incr result receiver_runs [expr {$slews * $states}]
    }
    return [dict merge $result [gate_work $cell $result]]
}

# The gates' work on a cell at one corner: the receiver gate runs every
# input in every state at its grid slews and at an unseen slew in each
# interval between them, the constraint gate sweeps each table at the CI
# sample's unseen pairs with a reference at each, and the playback gate
# plays each listed case that is not out of range on every clock-to-output
# arc without when. A kind without a playback list is counted with that
# of listed_kind.
proc cost::gate_work {cell count} {
    variable gate_pairs
    variable listed_kind
    set receiver_runs 0
    foreach pin [dict get $count receiver] {
        incr receiver_runs [expr {(2 * [dict get $pin slews] - 1) * [dict get $pin states]}]
    }
    set sweep [expr {round(2 * $constraint_gate::sweep_half / $constraint_gate::sweep_step) + 1}]
    set constraint_runs [expr {[llength [dict get $count constraint]] * $gate_pairs * ($sweep + 1)}]

    set unseen [gate::unseen]
    set kind [grid::base $cell]
    set listed [expr {[dict exists $unseen playback $kind] ? $kind : $listed_kind}]
    set cases 0
    foreach case [dict get $unseen playback $listed] {
        if {![playback_gate::out_of_range $case]} {
            incr cases
        }
    }
    set arcs 0
    foreach arc [dict get $count driver] {
        if {[dict get $arc clocked] && [dict get $arc when] eq ""} {
            incr arcs
        }
    }
    return [dict create receiver_gate_runs $receiver_runs constraint_gate_runs $constraint_runs \
        playback_cases [expr {$cases * $arcs}] playback_listed $listed]
}

proc cost::present {tables names} {
    set found {}
    foreach name $names {
        if {[dict exists $tables $name]} {
            lappend found $name
        }
    }
    return $found
}

# The index lines of a skeleton table, those it leaves out taken from its
# template, one list per variable of the template
proc cost::table_indices {templates info where file} {
    if {[catch {table::template_indices $templates [dict get $info template] $info $where $file} indices]} {
        error "cost: $indices"
    }
    return $indices
}

# Build records

# One build record file, 'set stats {...}', read in a safe interpreter
proc cost::read_record {path} {
    if {![file isfile $path]} {
        error "cost: build record $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set reader [interp create -safe]
    try {
        if {[catch {$reader eval $text} message]} {
            error "cost: build record $path does not read as Tcl: $message"
        }
        if {![$reader eval {info exists stats}]} {
            error "cost: build record $path sets no stats"
        }
        set record [$reader eval {set stats}]
    } finally {
        interp delete $reader
    }
    if {[catch {dict size $record}]} {
        error "cost: stats of build record $path are not a dict"
    }
    return $record
}

# A record's fields that the cost uses, each present and a plain number.
# Returns {cell C corner K class T stages {STAGE {runs cpu}} points N}.
proc cost::check_record {record} {
    variable record_numbers
    variable stages
    foreach key {cell corner phases constraint} {
        if {![dict exists $record $key]} {
            error "cost: a build record has no $key"
        }
    }
    set cell [dict get $record cell]
    set corner_name [dict get $record corner]
    set where "build record of $cell at $corner_name"
    kit::flavour $cell

    foreach key $record_numbers {
        if {![dict exists $record $key]} {
            error "cost: $where has no $key"
        }
        if {![kit::is_number [dict get $record $key]]} {
            error "cost: $where has $key '[dict get $record $key]', which is not a number"
        }
    }
    # Cached runs cost no CPU time here, so the record would understate the work
    if {[dict get $record cached] != 0} {
        error "cost: $where took [dict get $record cached] runs from the cache, so its CPU time is not the whole cost"
    }

    set measured [dict create]
    foreach stage $stages {
        if {![dict exists $record phases $stage]} {
            error "cost: $where has no $stage stage"
        }
        foreach key {runs cpu simulated_ns} {
            if {![dict exists $record phases $stage $key]} {
                error "cost: $stage stage of $where has no $key"
            }
            set value [dict get $record phases $stage $key]
            if {![kit::is_number $value] || $value < 0} {
                error "cost: $stage stage of $where has $key '$value', which is not a number"
            }
        }
        dict set measured $stage [dict create runs [dict get $record phases $stage runs] \
            cpu [dict get $record phases $stage cpu]]
    }

    set points 0
    dict for {label table} [dict get $record constraint] {
        if {[catch {dict get $table points} value] || ![string is integer -strict $value] || $value < 0} {
            error "cost: constraint table $label of $where has no count of points"
        }
        incr points $value
    }
    return [dict create cell $cell corner $corner_name class [corner_class $corner_name] \
        stages $measured points $points]
}

# A gate record's fields that the cost uses: the cells the gates ran on and
# each gate's stage. Returns {cells {C ...} corner K class T stages {STAGE
# {runs cpu}}}. The probes that size the gates' windows come from the
# build's cache and stand in other stages, so a gate record may hold cached
# runs.
proc cost::check_gate_record {record} {
    variable gate_stages
    foreach key {gate_cells corner phases} {
        if {![dict exists $record $key]} {
            error "cost: a gate record has no $key"
        }
    }
    set corner_name [dict get $record corner]
    set cells [dict get $record gate_cells]
    if {![llength $cells]} {
        error "cost: the gate record at $corner_name names no cell"
    }
    foreach cell $cells {
        kit::flavour $cell
    }
    set where "gate record at $corner_name"
    set measured [dict create]
    foreach {stage unit} $gate_stages {
        if {![dict exists $record phases $stage]} {
            error "cost: $where has no $stage stage"
        }
        foreach key {runs cpu} {
            if {![dict exists $record phases $stage $key]} {
                error "cost: $stage stage of $where has no $key"
            }
            set value [dict get $record phases $stage $key]
            if {![kit::is_number $value] || $value < 0} {
                error "cost: $stage stage of $where has $key '$value', which is not a number"
            }
        }
        if {[dict get $record phases $stage runs] == 0} {
            error "cost: $stage stage of $where simulated nothing, so it measures no cost"
        }
        dict set measured $stage [dict create runs [dict get $record phases $stage runs] \
            cpu [dict get $record phases $stage cpu]]
    }
    return [dict create cells $cells corner $corner_name class [corner_class $corner_name] stages $measured]
}

# tt, ss or ff from the model card of a corner in corners.tcl
proc cost::corner_class {corner_name} {
    variable classes
    foreach {name card supply temperature} [lindex [corner::table] 0] {
        if {$name ne $corner_name} {
            continue
        }
        if {![dict exists $classes $card]} {
            error "cost: corner $name is on model card $card, which is in no corner class"
        }
        return [dict get $classes $card]
    }
    error "cost: corner $corner_name is not in corners.tcl"
}

# Cost per unit

# CPU seconds per driver point, receiver run and constraint point in each
# class, pooled over the build records of the class, and per gate unit,
# pooled over its gate records. A rerun's CPU time is charged to the planned
# run it repeats. counts maps each measured cell to its count. Returns
# CLASS -> {driver S receiver S constraint S receiver_gate S
# constraint_gate S playback_gate S corners {..} cells {..}}.
proc cost::unit_costs {records counts} {
    variable classes
    variable gate_stages
    set pooled [dict create]
    set gates [dict create]
    foreach record $records {
        if {[dict exists $record gate_cells]} {
            set checked [check_gate_record $record]
            set class [dict get $checked class]
            foreach {stage unit} $gate_stages {
                set units 0
                foreach cell [dict get $checked cells] {
                    if {![dict exists $counts $cell]} {
                        error "cost: no count of the work of $cell, which a gate record measured"
                    }
                    incr units [dict get $counts $cell $unit]
                }
                foreach {key value} [list cpu [dict get $checked stages $stage cpu] units $units] {
                    set old [expr {[dict exists $gates $class $stage $key] ? [dict get $gates $class $stage $key] : 0}]
                    dict set gates $class $stage $key [expr {$old + $value}]
                }
            }
            continue
        }
        set checked [check_record $record]
        set cell [dict get $checked cell]
        set class [dict get $checked class]
        if {![dict exists $counts $cell]} {
            error "cost: no count of the work of $cell, which a build record measured"
        }
        set count [dict get $counts $cell]
        set stages [dict get $checked stages]
        set where "build record of $cell at [dict get $checked corner]"
        foreach {stage planned} [list driver driver_points receiver receiver_runs] {
            if {[dict get $stages $stage runs] < [dict get $count $planned]} {
                error "cost: $where has [dict get $stages $stage runs] $stage runs, fewer than the [dict get $count $planned] planned from the kit"
            }
        }

        if {![dict exists $pooled $class]} {
            dict set pooled $class [dict create driver_cpu 0.0 driver_units 0 receiver_cpu 0.0 \
                receiver_units 0 constraint_cpu 0.0 constraint_units 0 corners {} cells {}]
        }
        set sums [dict get $pooled $class]
        dict set sums driver_cpu [expr {[dict get $sums driver_cpu] + [dict get $stages driver cpu]}]
        dict incr sums driver_units [dict get $count driver_points]
        dict set sums receiver_cpu [expr {[dict get $sums receiver_cpu] + [dict get $stages receiver cpu]}]
        dict incr sums receiver_units [dict get $count receiver_runs]
        dict set sums constraint_cpu [expr {[dict get $sums constraint_cpu] \
            + [dict get $stages reference cpu] + [dict get $stages search cpu] + [dict get $stages step_check cpu]}]
        dict incr sums constraint_units [dict get $checked points]
        dict lappend sums corners [dict get $checked corner]
        dict lappend sums cells $cell
        dict set pooled $class $sums
    }

    set costs [dict create]
    foreach class [dict values $classes] {
        if {![dict exists $pooled $class]} {
            error "cost: corner class $class has no measured corner"
        }
        set sums [dict get $pooled $class]
        set entry [dict create corners [lsort -unique [dict get $sums corners]] \
            cells [lsort -unique [dict get $sums cells]]]
        foreach unit {driver receiver constraint} {
            if {[dict get $sums ${unit}_units] <= 0} {
                error "cost: corner class $class has no measured $unit work (corners [join [dict get $entry corners] {, }])"
            }
            dict set entry $unit [expr {[dict get $sums ${unit}_cpu] / [dict get $sums ${unit}_units]}]
        }
        dict set costs $class $entry
    }
    foreach class [dict values $classes] {
        foreach {stage unit} $gate_stages {
            if {![dict exists $gates $class $stage] || [dict get $gates $class $stage units] <= 0} {
                error "cost: corner class $class has no gate record that measures the $stage"
            }
            dict set costs $class $stage [expr {[dict get $gates $class $stage cpu] / double([dict get $gates $class $stage units])}]
        }
    }
    return $costs
}

# Projection

# CPU hours of every cell at every corner. counts maps each cell to its
# count, corners lists {NAME CLASS} pairs. Returns
# {kinds {KIND {CLASS hours ...}} classes {CLASS hours} total hours
#  gates {KIND {CLASS hours ...}}}, the gates' share of each kind's hours
# in gates.
proc cost::project {costs counts corners} {
    set gated [dict create]
    set kinds [dict create]
    set classes [dict create]
    set total 0.0
    dict for {cell count} $counts {
        set kind [grid::base $cell]
        foreach pair $corners {
            lassign $pair corner_name class
            if {![dict exists $costs $class]} {
                error "cost: corner class $class of $corner_name has no measured corner"
            }
            set unit [dict get $costs $class]
            set gate_hours [expr {[gate_seconds $unit $count] / 3600.0}]
            set hours [expr {([dict get $count driver_points] * [dict get $unit driver]
                + [dict get $count receiver_runs] * [dict get $unit receiver]
                + [dict get $count constraint_points] * [dict get $unit constraint]) / 3600.0 + $gate_hours}]
            if {![dict exists $gated $kind $class]} {
                dict set gated $kind $class 0.0
            }
            dict set gated $kind $class [expr {[dict get $gated $kind $class] + $gate_hours}]
            if {![dict exists $kinds $kind $class]} {
                dict set kinds $kind $class 0.0
            }
            dict set kinds $kind $class [expr {[dict get $kinds $kind $class] + $hours}]
            if {![dict exists $classes $class]} {
                dict set classes $class 0.0
            }
            dict set classes $class [expr {[dict get $classes $class] + $hours}]
            set total [expr {$total + $hours}]
        }
    }
    return [dict create kinds $kinds classes $classes total $total gates $gated]
}

# CPU seconds of the gates' work of one cell at one corner of a class
proc cost::gate_seconds {unit count} {
    variable gate_stages
    set seconds 0.0
    foreach {stage work} $gate_stages {
        set seconds [expr {$seconds + [dict get $count $work] * [dict get $unit $stage]}]
    }
    return $seconds
}

# The cells of the release and the counts of their work from the kit
proc cost::release_counts {} {
    variable kinds
    variable flavours
    set counts [dict create]
    foreach flavour $flavours {
        set file [kit::liberty_path $flavour]
        foreach kind [dict keys $kinds] {
            set cell ${kind}_ASAP7_75t_$flavour
            dict set counts $cell [count $file $cell]
        }
    }
    return $counts
}

proc cost::release_corners {} {
    lmap name [corner::names] {list $name [corner_class $name]}
}

# Report

# reports/cost.md from the build record files
proc cost::report {paths run {plan_hours 280} {target_hours 100}} {
    variable kinds
    variable classes
    if {![llength $paths]} {
        error "cost: no build records given"
    }
    set records [lmap path $paths {read_record $path}]
    set counts [release_counts]
    set measured_counts [dict create]
    set build_records {}
    set gate_records {}
    foreach record $records {
        if {[dict exists $record gate_cells]} {
            lappend gate_records $record
            set cells [dict get [check_gate_record $record] cells]
        } else {
            lappend build_records $record
            set cells [list [dict get [check_record $record] cell]]
        }
        foreach cell $cells {
            if {![dict exists $counts $cell]} {
                dict set measured_counts $cell [count [kit::liberty_path [kit::flavour $cell]] $cell]
            }
        }
    }
    set costs [unit_costs $records [dict merge $counts $measured_counts]]
    set corners [release_corners]
    set projection [project $costs $counts $corners]
    set class_names [dict values $classes]
    set measured_cells [lsort -unique [lmap record $build_records {dict get $record cell}]]

    set lines {}
    lappend lines "# Run cost of the first release" ""
    lappend lines "The first release holds [llength [dict keys $kinds]] cells in [llength $cost::flavours] flavours, [dict size $counts] in all, at [llength $corners] corners. We measure the CPU time of one unit of work in each corner class ([join [lmap {card class} $classes {string cat "$class on model card $card"}] {, }]) from build records, count the units of every cell from the kit's TT Liberty of its flavour, and multiply. The unit costs of a class are pooled over the records of that class, and a class without a measured corner stops the report."
    lappend lines "" "This file is generated by \`allcorner cost\` (lib/cost.tcl), run: $run. It was made from these build records:" ""
    lappend lines "| cell | corner | runs | CPU s | driver runs | driver CPU s | receiver runs | receiver CPU s | constraint points | reference, search and step check CPU s |"
    lappend lines "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
    foreach record $build_records {
        set checked [check_record $record]
        set stages [dict get $checked stages]
        lappend lines [format "| %s | %s | %d | %.1f | %d | %.1f | %d | %.1f | %d | %.1f |" \
            [dict get $checked cell] [dict get $checked corner] [dict get $record runs] [dict get $record cpu] \
            [dict get $stages driver runs] [dict get $stages driver cpu] \
            [dict get $stages receiver runs] [dict get $stages receiver cpu] [dict get $checked points] \
            [expr {[dict get $stages reference cpu] + [dict get $stages search cpu] + [dict get $stages step_check cpu]}]]
    }

    lappend lines "" "and these gate records, of \`allcorner unseen\` on the libraries of those builds:" ""
    lappend lines "| cells | corner | receiver gate runs | receiver gate CPU s | constraint gate runs | constraint gate CPU s | playback gate runs | playback gate CPU s |"
    lappend lines "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |"
    foreach record $gate_records {
        set checked [check_gate_record $record]
        set cells [list [join [dict get $checked cells] ", "] [dict get $checked corner]]
        foreach stage {receiver_gate constraint_gate playback_gate} {
            lappend cells [dict get $checked stages $stage runs] [format %.1f [dict get $checked stages $stage cpu]]
        }
        lappend lines "| [join $cells { | }] |"
    }

    lappend lines "" "## Cost per unit" ""
    lappend lines "A driver point is one slew and load of a delay arc, one ngspice run that gives both output edges. A receiver run is one slew of an input pin in one state. A constraint point is one grid point of one setup or hold table, and its cost is the CPU time of the references, the searches and the 0.5 ps step check over the points. The probe runs that size a corner's windows and any rerun are charged to the planned runs, so a driver point costs the driver CPU time over the points planned from the kit."
    lappend lines "" "The gates are counted as a release runs them. A receiver gate run is one slew of an input pin in one state, at the table's slews and at one unseen slew between each two of them. A constraint gate run is one offset of the sweep of an unseen pair, or its reference, at the CI sample's four pairs a table. A playback case is one listed net and clock slew with its reference run and the two replays of its edges. Their cost is the CPU time of the gate's stage over the units counted from the kit, so reruns are charged to the planned runs here too. The path gate and the OpenSTA runs are not counted, because a release does not time paths."
    lappend lines "" "| class | measured corners | cells | CPU s per driver point | CPU s per receiver run | CPU s per constraint point | CPU s per receiver gate run | CPU s per constraint gate run | CPU s per playback case |"
    lappend lines "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |"
    foreach class $class_names {
        set unit [dict get $costs $class]
        lappend lines [format "| %s | %s | %s | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f |" $class [join [dict get $unit corners] ", "] \
            [join [dict get $unit cells] ", "] [dict get $unit driver] [dict get $unit receiver] [dict get $unit constraint] \
            [dict get $unit receiver_gate] [dict get $unit constraint_gate] [dict get $unit playback_gate]]
    }

    lappend lines "" "## Work per cell" ""
    lappend lines "Each cell's work at one corner, counted from the kit's TT Liberty of its flavour. The driver points of an arc are the union of the kit's slew and load index and the cell's CCS grid (lib/grid.tcl). Receiver runs are the pin's slews times its states; the receiver knows the states of D and CLK only, so a clock pin is counted with the two of CLK and every other input with the two of D. Constraint points count every setup and hold timing group of every pin, each \`when\` state on its own, each of its rise and fall tables, times the grid of the table."
    lappend lines "" "| cell | delay arcs | driver points | input pins | receiver runs | setup and hold tables | constraint points | arcs for the next release | receiver gate runs | constraint gate runs | playback cases |"
    lappend lines "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
    set borrowed {}
    dict for {cell count} $counts {
        lappend lines [format "| %s | %d | %d | %d | %d | %d | %d | %d | %d | %d | %d |" $cell \
            [llength [dict get $count driver]] [dict get $count driver_points] \
            [llength [dict get $count receiver]] [dict get $count receiver_runs] \
            [llength [dict get $count constraint]] [dict get $count constraint_points] \
            [llength [dict get $count later]] [dict get $count receiver_gate_runs] \
            [dict get $count constraint_gate_runs] [dict get $count playback_cases]]
        if {[dict get $count playback_listed] ne [grid::base $cell]} {
            lappend borrowed [grid::base $cell]
        }
    }
    if {[llength $borrowed]} {
        lappend lines "" "The unseen-point list has no playback cases yet for [join [lsort -unique $borrowed] {, }], whose cases are counted as those of $cost::listed_kind."
    }
    set data_arcs {}
    dict for {cell count} $counts {
        foreach arc [dict get $count driver] {
            if {![dict get $arc clocked]} {
                lappend data_arcs "[dict get $arc related] to [dict get $arc pin] of $cell"
            }
        }
    }
    if {[llength $data_arcs]} {
        lappend lines "" "Delay arcs from a pin that is not a clock are counted as driver arcs too, at the cost of a clock-to-output point: [join $data_arcs {, }]."
    }
    lappend lines "" "Min_pulse_width, recovery and removal arcs belong to the next release and are not counted. Nor are the path gate and the criteria reports, which are not part of a release."

    lappend lines "" "## Projected CPU time" ""
    lappend lines "Hours of CPU time for every flavour of a kind at the [llength [lsearch -all -index 1 $corners tt]] tt, [llength [lsearch -all -index 1 $corners ss]] ss and [llength [lsearch -all -index 1 $corners ff]] ff corners. The units are those of one corner, summed over the flavours."
    lappend lines "" "| kind | type | driver points | receiver runs | constraint points | [join [lmap class $class_names {string cat "$class h"}] { | }] | total h | of which gates h | costs from |"
    lappend lines "| --- | --- | ---: | ---: | ---: |[string repeat { ---: |} [llength $class_names]] ---: | ---: | --- |"
    dict for {kind description} $kinds {
        set units [dict create driver_points 0 receiver_runs 0 constraint_points 0]
        dict for {cell count} $counts {
            if {[grid::base $cell] eq $kind} {
                foreach key [dict keys $units] {
                    dict incr units $key [dict get $count $key]
                }
            }
        }
        set hours [lmap class $class_names {format %.1f [dict get $projection kinds $kind $class]}]
        set sum [tcl::mathop::+ {*}[lmap class $class_names {dict get $projection kinds $kind $class}]]
        set measured_here [lsearch -all -inline -glob $measured_cells ${kind}_*]
        if {[llength $measured_here]} {
            set basis "measured on [join $measured_here {, }], for every flavour"
        } else {
            set basis "projected with the costs per unit of [join [lmap cell $measured_cells {
                string cat $cell " ([dict get $kinds [grid::base $cell]])"}] {, }]"
        }
        set gate_sum [tcl::mathop::+ {*}[lmap class $class_names {dict get $projection gates $kind $class}]]
        lappend lines [format "| %s | %s | %d | %d | %d | %s | %.1f | %.1f | %s |" $kind $description \
            [dict get $units driver_points] [dict get $units receiver_runs] [dict get $units constraint_points] \
            [join $hours { | }] $sum $gate_sum $basis]
    }
    set total [dict get $projection total]
    set gate_total 0.0
    dict for {kind by_class} [dict get $projection gates] {
        set gate_total [expr {$gate_total + [tcl::mathop::+ {*}[dict values $by_class]]}]
    }
    lappend lines [format "| total | | | | | %s | %.1f | %.1f | |" \
        [join [lmap class $class_names {format %.1f [dict get $projection classes $class]}] { | }] $total $gate_total]

    set plan_verdict [expr {$total <= $plan_hours ? "within" : "over"}]
    set target_verdict [expr {$total < $target_hours ? "meets" : "misses"}]
    lappend lines "" [format "The projected total is %.1f CPU hours, %s the plan's %g hours, and it %s our target of under %g hours." \
        $total $plan_verdict $plan_hours $target_verdict $target_hours]
    return [join $lines \n]\n
}
