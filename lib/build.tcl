# Characterise one cell at one corner, write its fragment, and merge a corner

package require allcorner::kit
package require allcorner::corner
package require allcorner::deck
package require allcorner::driver
package require allcorner::driver_capacitance
package require allcorner::receiver
package require allcorner::liberty
package require allcorner::grid
package require allcorner::constraint
package require allcorner::gate
package require allcorner::receiver_gate
package require allcorner::constraint_gate
package require allcorner::playback_gate
package require allcorner::path_gate
package require allcorner::playback
package provide allcorner::build 1.0

namespace eval build {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable project allcorner
    # The signoff configurations under signoff/, by name
    variable configurations {allcorner release}
    variable todo allcorner_ccs:todo
    variable pending_path [file join $root signoff pending]
}

# signoff/pending: 'KEY reason' rows, '#' comments. The build only reads it.
proc build::pending {{path {}}} {
    variable pending_path
    if {$path eq ""} {
        set path $pending_path
    }
    if {![file exists $path]} {
        error "pending list $path is missing"
    }
    set rows [dict create]
    set handle [open $path]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            close $handle
            error "pending list line $number has a key and no reason: $line"
        }
        if {[dict exists $rows $key]} {
            close $handle
            error "pending list line $number repeats $key"
        }
        dict set rows $key $reason
    }
    close $handle
    return $rows
}

# The pending key that stands for an arc the flow does not build yet
proc build::todo_key {cell pin arc corner} {
    variable todo
    set type [dict get $arc timing_type]
    switch -glob -- $type {
        min_pulse_width {return $todo:min_pulse_width}
        recovery_* {return $todo:recovery}
        removal_* {return $todo:removal}
        default {return $todo:arc:$cell:$pin:$type}
    }
}

proc build::leave_out_key {cell corner} {
    variable project
    return $project:liberty:$cell/$corner/present
}

# The pending row that leaves a cell out at a corner, under the name of the
# signoff configuration that judges it (the CI sample's or the release's),
# or empty
proc build::leave_out_row {pending cell corner} {
    variable configurations
    foreach name $configurations {
        set key $name:liberty:$cell/$corner/present
        if {[dict exists $pending $key]} {
            return $key
        }
    }
    return {}
}

# A constraint arc that misses is left out of the fragment only under its
# own row
proc build::arc_key {cell corner pin type} {
    variable todo
    return [string map {:todo {}} $todo]:arc:$cell/$corner/$pin/$type
}

# Clock-to-output arcs are built, and setup and hold; every other arc must
# have a pending row. The pending list never shrinks a build: what the CI
# sample leaves out is named by its own list (see leave_out).
proc build::plan {cell skeleton pending corner} {
    set driver_arcs {}
    set constraint_arcs {}
    set missing {}
    dict for {pin data} [dict get $skeleton pins] {
        set index 0
        foreach arc [dict get $data arcs] {
            if {![dict exists $arc timing_type]} {
                lappend missing "$pin arc $index from [dict get $arc related_pin] has no timing_type"
            } elseif {[dict get $arc timing_type] in {rising_edge falling_edge}
                    && [dict get $data direction] eq "output"} {
                lappend driver_arcs [list $pin $index $arc]
            } elseif {[regexp {^(setup|hold)_(rising|falling)$} [dict get $arc timing_type]]} {
                lappend constraint_arcs [list $pin $index $arc]
            } else {
                set key [todo_key $cell $pin $arc $corner]
                if {![dict exists $pending $key]} {
                    lappend missing "$pin [dict get $arc timing_type] from [dict get $arc related_pin] (no pending row $key)"
                }
            }
            incr index
        }
    }
    return [dict create driver_arcs $driver_arcs constraint_arcs $constraint_arcs missing $missing]
}

# The constraint tables of a build less those the CI sample's list leaves
# out. Each item is setup_hold (every table), PIN/TYPE or PIN/TYPE/TABLE
# and must name a table of the cell. Returns {tables TABLES left {KEY ...}}
# with KEY PIN/TYPE/TABLE of each table left out.
proc build::leave_out {skeleton tables items} {
    set names [lmap table $tables {
        list [dict get $table pin] [dict get $table type] [dict get $table name]
    }]
    set dropped {}
    foreach item $items {
        set parts [split $item /]
        if {$item eq "setup_hold"} {
            set pattern {* * *}
        } elseif {[llength $parts] in {2 3} && [lsearch -exact $parts ""] < 0} {
            set pattern [lrange [concat $parts *] 0 2]
        } else {
            error "leave-out item '$item' is neither setup_hold, PIN/TYPE nor PIN/TYPE/TABLE"
        }
        set hits 0
        foreach name $names {
            if {[string match [join $pattern /] [join $name /]]} {
                lappend dropped [join $name /]
                incr hits
            }
        }
        if {!$hits} {
            error "leave-out item '$item' names no constraint table of [dict get $skeleton cell]"
        }
    }
    set kept {}
    foreach table $tables name $names {
        if {[join $name /] ni $dropped} {
            lappend kept $table
        }
    }
    return [dict create tables $kept left [lsort -unique $dropped]]
}

proc build::arc_grid {arc} {
    set tables [dict get $arc tables]
    set grid {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $tables $name]} {
            error "arc from [dict get $arc related_pin] has no $name table in the kit"
        }
        set table [dict get $tables $name]
        set this [list [dict get $table index_1] [dict get $table index_2]]
        if {$grid ne "" && $grid ne $this} {
            error "arc from [dict get $arc related_pin] has tables on different grids"
        }
        set grid $this
    }
    return [dict create slews [lindex $grid 0] loads [lindex $grid 1]]
}

# Header line of a driver capacitance measurement
proc build::capacitance_note {measured} {
    set nets [join [lmap net [dict get $measured nets] {
        format "%g fF, %g kOhm, %g fF" {*}$net
    }] "; "]
    set edges [join [lmap edge {rise fall} {
        format "%s %.4f fF (rms %.2f %% of the peak current)" $edge [dict get $measured $edge capacitance] \
            [expr {100.0 * [dict get $measured $edge rms] / [dict get $measured $edge peak]}]
    }] ", "]
    return "driver capacitance: $edges, fitted at [dict get $measured slew] ps on pi nets of $nets"
}

# The slews and loads a driver arc is run at: the kit's grid and the
# cell's CCS grid together
proc build::run_grid {cell arc} {
    set grid [arc_grid $arc]
    set ccs_grid [grid::ccs $cell [dict get $grid slews] [dict get $grid loads]]
    return [dict create related_pin [dict get $arc related_pin] \
        slews [lsort -real -unique [concat [dict get $grid slews] [dict get $ccs_grid slews]]] \
        loads [lsort -real -unique [concat [dict get $grid loads] [dict get $ccs_grid loads]]] \
        points [dict get $ccs_grid points]]
}

# The context with the corner's window factor, which the constraint runs
# and the gates' runs take, and the state-setting pulse of the receiver and
# constraint runs: both from the probes of the cell's first clock-to-output
# arc, the same runs as its driver runs make, so a built cell has them cached
proc build::with_window_factor {context} {
    set cell [dict get $context cell]
    set arcs [dict get [plan $cell [dict get $context skeleton] {} [dict get $context corner name]] driver_arcs]
    if {![llength $arcs]} {
        error "$cell has no clock-to-output arc to measure the corner's windows on"
    }
    lassign [lindex $arcs 0] pin index arc
    set grid [run_grid $cell $arc]
    set factor [spice::in_phase driver {driver::corner_factor $context $grid}]
    set pulse [spice::in_phase driver {state_pulse $context $grid}]
    return [dict replace $context window_factor $factor state_pulse $pulse]
}

# A clock pulse that sets a state must outlast the cell's own clock to
# output settling: DFFHQNx3 did not store a value with a 60 ps high phase,
# whose output takes 102 ps to settle at 1.44 fF. The pulse is the longer
# edge's settling on the window probe at the smallest slew and the lightest
# load, from the clock's 50 % crossing (ps, on the print-step grid).
proc build::state_pulse {context arc} {
    set slew [lindex [lsort -real [dict get $arc slews]] 0]
    set load [lindex [lsort -real [dict get $arc loads]] 0]
    set probe [driver::point $context $arc $slew $load $deck::probe_factor $driver::tmax]
    set entry [dict get [deck::run_points $context [list $probe] driver::settling \
        [list driver::remake $context $arc]] [dict get $probe id]]
    if {![dict exists $entry result]} {
        error "settling probe [dict get $probe id] of [dict get $context cell] has no result: [dict get $entry void]"
    }
    set longest [lindex [lsort -real [dict values [dict get $entry result]]] end]
    return [deck::grid [expr {ceil($longest / $deck::step) * $deck::step}]]
}

# NLDM tables on the kit's grid and CCS vectors on the cell's CCS grid, from
# one arc's driver runs at supply vdd. Misses are returned, not thrown, so
# the caller can name them all, and a table is made only when every point
# of it ran. Each vector carries its run's transition, crossing, charge and
# supply, which the writer checks it against, and worst_slew names the
# written vector whose own slew lies furthest from its run's.
proc build::driver_tables {grid ccs_grid results vdd} {
    set misses {}
    set worst_charge 0.0
    dict for {id entry} $results {
        if {![dict exists $entry result]} {
            lappend misses "driver point slew [dict get $entry slew] ps load [dict get $entry load] fF: [dict get $entry void]"
            continue
        }
        foreach edge {rise fall} {
            set worst_charge [expr {max($worst_charge, abs([dict get $entry result $edge charge_error]))}]
        }
    }
    if {[llength $misses]} {
        return [dict create tables {} ccs {} misses $misses worst_charge $worst_charge worst_slew {}]
    }

    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set tables [dict create]
    foreach {table edge quantity} {cell_rise rise delay cell_fall fall delay
            rise_transition rise transition fall_transition fall transition} {
        set rows {}
        foreach slew $slews {
            lappend rows [lmap load $loads {
                dict get $results [format s%gc%g $slew $load] result $edge $quantity
            }]
        }
        dict set tables $table [dict create index_1 $slews index_2 $loads values $rows]
    }
    set ccs [dict create rise {} fall {}]
    set worst_slew {}
    foreach slew [dict get $ccs_grid slews] {
        foreach load [dict get $ccs_grid loads] {
            foreach edge {rise fall} {
                set data [dict get $results [format s%gc%g $slew $load] result $edge]
                lassign [dict get $data vector] times currents
                dict lappend ccs $edge [dict create slew $slew load $load \
                    reference_time [dict get $data reference_time] times $times currents $currents \
                    transition [dict get $data transition] crossing [dict get $data crossing] \
                    charge [dict get $data charge] vdd $vdd points [dict get $ccs_grid points]]
                set worst_slew [worse_slew $worst_slew [dict create error [dict get $data slew_error] \
                    slew $slew load $load edge $edge]]
            }
        }
    }
    return [dict create tables $tables ccs $ccs misses {} worst_charge $worst_charge worst_slew $worst_slew]
}

# The one of two own-slew records {error E slew S load L edge E} whose
# error is the larger in size, the first on a tie; an empty one loses
proc build::worse_slew {first second} {
    foreach record [list $first $second] {
        if {$record ne "" && ![string is double -strict [dict get $record error]]} {
            error "own slew error '[dict get $record error]' is not a number"
        }
    }
    if {$first eq ""} {
        return $second
    }
    if {$second eq "" || abs([dict get $first error]) >= abs([dict get $second error])} {
        return $first
    }
    return $second
}

# The measurement context of CELL at CORNER, from the kit's TT Liberty of
# its flavour
proc build::context {cell corner_name build jobs} {
    set liberty_path [kit::liberty_path [kit::flavour $cell]]
    kit::write_build $cell $build
    set conventions [kit::conventions $liberty_path]
    set skeleton [kit::skeleton $liberty_path $cell]
    set corner [corner::get $corner_name [dict get $conventions nom_voltage]]
    return [deck::context $cell $corner $conventions $skeleton $build $jobs]
}

# Capacitances and receiver tables of an input pin from its runs, and the
# state of each edge's tables
proc build::input_pin {skeleton pin results} {
    set receiver [receiver::tables $results [receiver::pin_slews $skeleton $pin]]
    set caps [dict merge [receiver::pin_capacitance $results] \
        [dict create receiver_capacitance [dict get $receiver receiver_capacitance]]]
    return [list $caps [dict get $receiver states]]
}

# Characterise and write the fragment of CELL at CORNER; returns a summary
proc build::characterise {cell corner_name build jobs {criterion pushout} {sample_leave_out {}} {run {not named}}} {
    set pending [pending]
    set context [context $cell $corner_name $build $jobs]
    set skeleton [dict get $context skeleton]
    set corner [dict get $context corner]
    set plan [plan $cell $skeleton $pending $corner_name]
    if {[llength [dict get $plan missing]]} {
        error "$cell has arcs that are neither built nor pending:\n  [join [dict get $plan missing] "\n  "]"
    }
    set misses {}
    set measured [dict create pins {} arcs {}]
    set summary [dict create cell $cell corner $corner_name worst_charge 0.0 worst_slew {} \
        receiver_states {} constraints {} constraints_left_out {}]

    set capacitance_notes {}
    foreach item [dict get $plan driver_arcs] {
        lassign $item pin index arc
        set grid [arc_grid $arc]
        set ccs_grid [grid::ccs $cell [dict get $grid slews] [dict get $grid loads]]
        set run_grid [run_grid $cell $arc]
        set results [spice::in_phase driver {driver::characterise $context $run_grid}]
        set tables [driver_tables $grid $ccs_grid $results [dict get $corner vdd]]
        lappend misses {*}[dict get $tables misses]
        set entry [dict create tables [dict get $tables tables] ccs [dict get $tables ccs]]
        if {![llength [dict get $tables misses]]} {
            # A fit that cannot be made is a miss of the arc, like a void run
            if {[catch {spice::in_phase driver_capacitance {driver_capacitance::measure $context $run_grid \
                    $ccs_grid [dict get $tables tables] [dict get $tables ccs]}} capacitance]} {
                lappend misses "driver capacitance of $pin arc $index: $capacitance"
            } else {
                dict set entry driver_capacitance [dict create \
                    rise [dict get $capacitance rise capacitance] fall [dict get $capacitance fall capacitance]]
                lappend capacitance_notes [capacitance_note $capacitance]
            }
        }
        dict set measured arcs $pin/$index $entry
        dict set summary worst_charge [expr {max([dict get $summary worst_charge], [dict get $tables worst_charge])}]
        dict set summary worst_slew [worse_slew [dict get $summary worst_slew] [dict get $tables worst_slew]]
    }

    set context [with_window_factor $context]
    dict for {pin data} [dict get $skeleton pins] {
        if {[dict get $data direction] ne "input"} {
            continue
        }
        set results [spice::in_phase receiver {receiver::characterise $context $pin}]
        set ok 1
        dict for {id entry} $results {
            if {![dict exists $entry result]} {
                lappend misses "pin $pin run $id: [dict get $entry void]"
                set ok 0
            }
        }
        if {$ok} {
            lassign [input_pin $skeleton $pin $results] caps states
            dict set measured pins $pin $caps
            dict set summary receiver_states $pin $states
        }
    }

    set sample [leave_out $skeleton [constraint::plan $skeleton] $sample_leave_out]
    set constraint_note "setup and hold: not built, the CI sample's list leaves out every table"
    set step_notes {}
    if {[llength [dict get $sample tables]]} {
        set constraints [constraint::characterise $context $criterion [dict get $sample tables]]
        dict set summary constraints [dict get $constraints points]
        dict set summary constraint_runs [dict get $constraints runs]
        dict set summary constraint_checks [dict get $constraints checks]
        set left {}
        foreach item [dict get $plan constraint_arcs] {
            lassign $item pin index arc
            set type [dict get $arc timing_type]
            set dropped [lmap name [dict keys [dict get $arc tables]] {
                if {"$pin/$type/$name" ni [dict get $sample left]} continue
                set name
            }]
            if {[llength $dropped] == [dict size [dict get $arc tables]]} {
                continue
            }
            if {![dict exists $constraints misses $pin/$index]} {
                dict set measured arcs $pin/$index [dict create tables [dict get $constraints tables $pin/$index] \
                    left_out $dropped]
                continue
            }
            set arc_misses [dict get $constraints misses $pin/$index]
            set key [arc_key $cell $corner_name $pin $type]
            if {[dict exists $pending $key]} {
                lappend left "$pin $type (pending row $key): [join $arc_misses {; }]"
            } else {
                lappend misses {*}$arc_misses
            }
        }
        dict set summary constraints_left_out $left
        set constraint_note "setup and hold: $criterion criterion, output load [capture::load $skeleton] fF (the smallest of the kit index)"
        lappend step_notes {*}[step_notes [dict get $constraints checks]]
    }
    if {[llength [dict get $sample left]]} {
        lappend step_notes "left out by the CI sample's list: [join [dict get $sample left] {, }]"
    }
    dict set summary sample_left_out [dict get $sample left]

    set fragment [file join $build frag $corner_name $cell.lib]
    file delete $fragment
    set key [leave_out_key $cell $corner_name]
    if {[llength $misses]} {
        if {[leave_out_row $pending $cell $corner_name] ne ""} {
            dict set summary left_out $misses
            return $summary
        }
        error "$cell at $corner_name has [llength $misses] misses and no pending row $key:\n  [join $misses "\n  "]"
    }
    set header [list "card [dict get $corner card], VDD [dict get $corner vdd] V, [dict get $corner temp] C" \
        "run: $run" "measuring code [measuring_digest]" \
        [slew_note [dict get $summary worst_slew]] {*}$capacitance_notes $constraint_note {*}$step_notes]
    foreach line [dict get $summary constraints_left_out] {
        lappend header "left out: $line"
    }
    dict for {pin states} [dict get $summary receiver_states] {
        lappend header "receiver state of $pin: rise [dict get $states rise], fall [dict get $states fall] (the larger total charge)"
    }
    liberty::fragment $fragment $skeleton $measured $corner_name $header
    dict set summary fragment $fragment
    dict set summary size [file size $fragment]
    return $summary
}

# Digest of the code that measures the build's runs: the packages of the
# driver, driver capacitance, receiver and constraint runs' posts, with all
# they require (the capacitance fit takes the playback's lookup). A
# fragment records it, so one made by other measuring code can be named.
proc build::measuring_digest {{library {}}} {
    return [spice::key {*}[lmap post {driver::post driver_capacitance::post receiver::post capture::post capture::reference_post} {
        spice::code_digest $post $library
    }]]
}

# The fragment header's and the build's line on the written vectors
proc build::slew_note {worst} {
    if {$worst eq ""} {
        return "CCS vectors: none written"
    }
    return [format "CCS vectors: worst own slew %+.3f %% of its run's (%g ps, %g fF, %s)" \
        [expr {100 * [dict get $worst error]}] [dict get $worst slew] [dict get $worst load] [dict get $worst edge]]
}

# Merge the fragments of the listed cells; a cell without a fragment must
# have a pending row
proc build::merge {corner_name cells build {run {not named}}} {
    set pending [pending]
    set fragments {}
    set conventions {}
    foreach cell $cells {
        set fragment [file join $build frag $corner_name $cell.lib]
        set liberty_path [kit::liberty_path [kit::flavour $cell]]
        set these [kit::conventions $liberty_path]
        if {$conventions ne "" && $these ne $conventions} {
            error "cells of different flavours have different library conventions"
        }
        set conventions $these
        # A cell whose row says its model misses stays out, fragment or not
        set row [leave_out_row $pending $cell $corner_name]
        if {$row ne ""} {
            puts "merge: $cell left out at $corner_name (pending row $row)"
        } elseif {[file exists $fragment]} {
            lappend fragments $fragment
        } else {
            error "$cell has no fragment at $corner_name and no pending row [leave_out_key $cell $corner_name]"
        }
    }
    set corner [corner::get $corner_name [dict get $conventions nom_voltage]]
    set path [file join $build lib $corner_name allcorner_ccs_$corner_name.lib]
    return [liberty::merge $path allcorner_ccs_$corner_name $conventions $corner $fragments \
        "lib/liberty.tcl (bin/allcorner merge $corner_name, run: $run)"]
}

# The unseen-point gates on the written library of a corner: C1 and C2 of
# every input pin at the listed unseen slews, the CCS playback of the
# listed nets into pin D, and setup and hold at the listed slew pairs where
# the corner has them. Writes one report a gate and cell under
# build/unseen/ and returns {items N misses M reports PATHS notes N}, the
# notes naming each gate not run and its pending row.
proc build::unseen {corner_name cells build jobs library_path run {criterion pushout} {playback playback::run}} {
    set unseen [gate::unseen]
    set pending [pending]
    set total 0
    set misses {}
    set reports {}
    set notes {}
    set cost {}
    foreach cell $cells {
        # A cell its row leaves out of the library is not in it to judge
        set row [leave_out_row $pending $cell $corner_name]
        if {$row ne ""} {
            lappend notes "gates not run for $cell at $corner_name: left out of the library (pending row $row)"
            continue
        }
        # Progress lines name the cell being judged
        if {$spice::label ne ""} {
            set spice::label "$cell $corner_name"
        }
        set context [with_window_factor [context $cell $corner_name $build $jobs]]
        set pins {}
        dict for {pin data} [dict get $context skeleton pins] {
            if {[dict get $data direction] eq "input"} {
                lappend pins $pin
            }
        }
        set items [spice::in_phase receiver_gate {receiver_gate::run $context $library_path $pins $unseen}]
        incr total [llength $items]
        set path [file join $build unseen receiver.$cell.$corner_name.md]
        lappend misses {*}[gate_report $path \
            [receiver_gate::report $cell $corner_name $library_path $items "bin/allcorner unseen" $run] \
            $items receiver_gate::miss_text $cell]
        lappend reports $path

        set items [spice::in_phase playback_gate {playback_gate::run $context $library_path \
            [playback_gate::grid $library_path $cell D] \
            [playback_gate::cases $unseen $cell] $playback D}]
        incr total [llength $items]
        foreach item $items {
            if {[dict get $item cpu] ne ""} {
                lappend cost [dict create cell $cell case [dict get $item case] slew [dict get $item slew] \
                    edge [dict get $item edge] cpu [dict get $item cpu]]
            }
        }
        set path [file join $build unseen playback.$cell.$corner_name.md]
        lappend misses {*}[gate_report $path \
            [playback_gate::report $cell $corner_name $library_path $items "bin/allcorner unseen" $run] \
            $items playback_gate::miss_text $cell]
        lappend reports $path

        # Timed paths, with the four-way table's figures kept for the RC
        # comparison; the path cases are written for some cells only
        if {[path_gate::has_cases $cell]} {
            lassign [spice::in_phase path_gate {path_gate $context $library_path $playback [file join $build unseen] path \
                "bin/allcorner unseen" $run}] items path gate_misses
            incr total [llength $items]
            kit::write_text [file join $build unseen path.$cell.$corner_name.tcl] \
                [list cell $cell corner $corner_name run $run items $items]\n
            lappend misses {*}$gate_misses
            lappend reports $path
        } else {
            lappend notes "path gate not run for $cell at $corner_name: tests/cases/paths.tcl has no path cases for [path_gate::base $cell]"
        }

        # Setup and hold on the tables the library carries. One that it does
        # not carry must be named by the CI sample's list in the cell's note,
        # or by a pending row of its arc.
        regexp {^([A-Za-z0-9]+)_} $cell -> base
        if {![dict exists $unseen constraint $base]} {
            error "the unseen-point list has no constraint pairs for $base"
        }
        set plan [plan $cell [dict get $context skeleton] $pending $corner_name]
        set carried [constraint_tables $library_path $cell]
        set sample_left [gate::sample_left_out $library_path $cell]
        set listed $unseen
        dict for {type tables} [dict get $unseen constraint $base] {
            set pins [lsort -unique [lmap item [dict get $plan constraint_arcs] {
                if {[dict get [lindex $item 2] timing_type] ne $type} continue
                lindex $item 0
            }]]
            if {[llength $pins] != 1} {
                error "$cell has $type arcs on [llength $pins] pins, and the unseen-point list names one"
            }
            set pin [lindex $pins 0]
            set key [arc_key $cell $corner_name $pin $type]
            foreach table [dict keys $tables] {
                if {[dict exists $pending $key]} {
                    lappend notes "setup and hold gate not run on $pin $type $table of $cell at $corner_name: pending row $key"
                } elseif {"$pin/$type/$table" in $carried} {
                    continue
                } elseif {"$pin/$type/$table" in $sample_left} {
                    lappend notes "setup and hold gate not run on $pin $type $table of $cell at $corner_name: left out by the CI sample's list"
                } else {
                    error "[file tail $library_path] has no $type $table of $cell $pin, and neither the cell's note nor a pending row leaves it out"
                }
                dict unset listed constraint $base $type $table
            }
            if {![dict size [dict get $listed constraint $base $type]]} {
                dict unset listed constraint $base $type
            }
        }
        if {![dict size [dict get $listed constraint $base]]} {
            continue
        }
        check_criterion $library_path $cell $criterion
        set items [spice::in_phase constraint_gate {constraint_gate::run $context $criterion \
            [constraint_gate::checks $library_path $cell $listed]}]
        incr total [llength $items]
        set path [file join $build unseen constraint.$cell.$corner_name.md]
        lappend misses {*}[gate_report $path [constraint_gate::report $cell $corner_name $library_path \
            $criterion $items "bin/allcorner unseen" $run] $items constraint_gate::miss_text $cell]
        lappend reports $path
    }
    return [dict create items $total misses $misses reports $reports notes $notes playback $cost cells $cells]
}

# The setup and hold tables a library carries for a cell: PIN/TYPE/TABLE
proc build::constraint_tables {library_path cell} {
    set file [file tail $library_path]
    set found {}
    foreach pin_node [kit::children [table::cell [kit::parse $library_path] $cell $file] group pin] {
        foreach timing [kit::children $pin_node group timing] {
            set types [kit::children $timing simple timing_type]
            if {[llength $types] != 1 || ![regexp {^(setup|hold)_} [lindex $types 0 2]]} {
                continue
            }
            foreach table [kit::children $timing group *_constraint] {
                lappend found [lindex $pin_node 2 0]/[lindex $types 0 2]/[lindex $table 1]
            }
        }
    }
    return $found
}

# The criterion a library's setup and hold were built with, from the note
# the merge keeps above the cell
proc build::check_criterion {library_path cell criterion} {
    set notes [regexp -all -inline {setup and hold: (\S+) criterion} [gate::cell_note $library_path $cell]]
    if {![llength $notes]} {
        error "[file tail $library_path] records no setup and hold criterion for $cell"
    }
    if {[lindex $notes end] ne $criterion} {
        error "$cell in [file tail $library_path] was built with the [lindex $notes end] criterion, not $criterion"
    }
}

# The own check of the constraint faults. The grid point of one table with
# the largest weight at the table's first unseen pair is rebuilt alone, as
# a first point, and put into the table of the corner's built library; the
# gate then sweeps the pair. Returns what build::unseen returns.
proc build::constraint_check {cell corner_name pin type name build jobs criterion run} {
    set context [with_window_factor [context $cell $corner_name $build $jobs]]
    set library [file join $build lib $corner_name allcorner_ccs_$corner_name.lib]
    if {![file exists $library]} {
        error "no built library [file tail $library] to rebuild a point of; build the sample first"
    }
    set tables [lmap table [constraint::plan [dict get $context skeleton]] {
        if {[dict get $table pin] ne $pin || [dict get $table type] ne $type || [dict get $table name] ne $name} continue
        set table
    }]
    if {[llength $tables] != 1} {
        error "$cell has no $type $name table of pin $pin"
    }
    set table [lindex $tables 0]
    regexp {^([A-Za-z0-9]+)_} $cell -> base
    set unseen [gate::unseen]
    if {![dict exists $unseen constraint $base $type $name]} {
        error "the unseen-point list has no $type $name pairs for $base"
    }
    set pair [lindex [dict get $unseen constraint $base $type $name] 0]
    set written [constraint_gate::written $library $cell $pin $type $name]
    set row [nearest [dict get $written index_1] [lindex $pair 0]]
    set column [nearest [dict get $written index_2] [lindex $pair 1]]
    dict set table index_1 [list [lindex [dict get $written index_1] $row]]
    dict set table index_2 [list [lindex [dict get $written index_2] $column]]

    set rebuilt [constraint::characterise $context $criterion [list $table]]
    set entry [dict get $rebuilt points [dict get $table key] 0 0]
    set misses {}
    set items {}
    if {[dict get $entry status] ne "found"} {
        lappend misses "$cell $type $name of $pin at [lindex [dict get $table index_1] 0] and [lindex [dict get $table index_2] 0] ps, rebuilt alone: search [dict get $entry status]"
    } else {
        set values [dict get $written values]
        lset values $row $column [constraint::written [dict get $entry value]]
        set value [constraint_gate::pair_value [dict replace $written values $values] $pair]
        set items [constraint_gate::run $context $criterion [list [dict create \
            pin $pin type $type table $name pair $pair value $value]]]
    }
    set path [file join $build constraint $corner_name check.$cell.$type.$name.md]
    set command "bin/allcorner constraint (grid point [lindex [dict get $table index_1] 0] by [lindex [dict get $table index_2] 0] ps rebuilt: [dict get $entry status][expr {[dict exists $entry value] ? ", [dict get $entry value] ps" : ""}])"
    lappend misses {*}[gate_report $path [constraint_gate::report $cell $corner_name $library $criterion \
        $items $command $run] $items constraint_gate::miss_text $cell]
    return [dict create items [llength $items] misses $misses reports [list $path]]
}

# Index position with the larger bilinear weight at x
proc build::nearest {index x} {
    for {set k 1} {$k < [llength $index]} {incr k} {
        set low [lindex $index [expr {$k - 1}]]
        set high [lindex $index $k]
        if {$x >= $low && $x <= $high} {
            return [expr {($high - $x) >= ($x - $low) ? $k - 1 : $k}]
        }
    }
    error "$x lies outside the index $index"
}

# Writes a gate's report and returns its misses, each named by miss_text
proc build::gate_report {path text items miss_text cell} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set misses {}
    foreach item $items {
        if {![dict get $item pass]} {
            lappend misses [{*}$miss_text $cell $item]
        }
    }
    return $misses
}

# The path gate alone, on the corner's built library (the own check of
# the spef_ohm fault). Returns what build::unseen returns.
proc build::path_check {cell corner_name build jobs run {playback playback::run}} {
    set library [file join $build lib $corner_name allcorner_ccs_$corner_name.lib]
    if {![file exists $library]} {
        error "no built library [file tail $library] to time the paths with; build the sample first"
    }
    set context [with_window_factor [context $cell $corner_name $build $jobs]]
    lassign [path_gate $context $library $playback [file join $build paths] check \
        "bin/allcorner path" $run] items path misses
    return [dict create items [llength $items] misses $misses reports [list $path]]
}

# The path gate of a context's cell and corner, its OpenSTA files under
# folder/PREFIXs.CELL.CORNER and its report folder/PREFIX.CELL.CORNER.md:
# {ITEMS REPORT MISSES}
proc build::path_gate {context library playback folder prefix command run} {
    set cell [dict get $context cell]
    set corner_name [dict get $context corner name]
    set gate [path_gate::run $context $library [path_gate::cases $cell] \
        build::path_timing $playback [file join $folder ${prefix}s.$cell.$corner_name]]
    set items [dict get $gate items]
    set path [file join $folder $prefix.$cell.$corner_name.md]
    set misses [gate_report $path [path_gate::report $cell $corner_name $library $items \
        $command $run] $items path_gate::miss_text $cell]
    list $items $path $misses
}

# The receiver tables of one pin alone: measured, written through the
# writer into a one-pin library under build/receiver/, and judged by the
# receiver gate. Returns what build::unseen returns.
proc build::receiver_pin {cell corner_name pin build jobs run} {
    set context [with_window_factor [context $cell $corner_name $build $jobs]]
    set skeleton [dict get $context skeleton]
    if {![dict exists $skeleton pins $pin] || [dict get $skeleton pins $pin direction] ne "input"} {
        error "$pin is not an input pin of $cell"
    }
    set measured [dict create pins [dict create $pin \
        [lindex [input_pin $skeleton $pin [receiver::characterise $context $pin]] 0]]]
    # The cell with this pin only and none of its arcs
    set data [dict get $skeleton pins $pin]
    dict set data arcs {}
    dict set skeleton pins [dict create $pin $data]
    dict set skeleton state {}
    set dir [file join $build receiver $corner_name]
    set fragment [liberty::fragment [file join $dir frag $cell.lib] $skeleton $measured $corner_name \
        [list "pin $pin alone, for the receiver gate"]]
    set library [liberty::merge [file join $dir allcorner_ccs_${pin}_$corner_name.lib] \
        allcorner_ccs_${pin}_$corner_name [dict get $context conventions] [dict get $context corner] \
        [list $fragment] "lib/liberty.tcl (bin/allcorner receiver $cell $corner_name $pin)"]
    set items [receiver_gate::run $context $library [list $pin] [gate::unseen]]
    set path [file join $dir receiver.$cell.$pin.md]
    set misses [gate_report $path [receiver_gate::report $cell $corner_name $library $items \
        "bin/allcorner receiver" $run] $items receiver_gate::miss_text $cell]
    return [dict create items [llength $items] misses $misses reports [list $path]]
}

# The constraint tables of a cell under both criteria and their difference
# at every grid point, as a Markdown report
proc build::criteria_report {cell corner_name build jobs run} {
    set context [with_window_factor [context $cell $corner_name $build $jobs]]
    set results [dict create]
    foreach criterion $constraint::criteria {
        dict set results $criterion [constraint::characterise $context $criterion]
    }
    set lines [list "# Pass-fail against pushout: $cell at $corner_name" "" \
        "Made by bin/allcorner criteria (lib/build.tcl); run: $run." \
        "Each cell of a table is the pushout value minus the pass-fail value (ps), rows by D slew, columns by CLK slew, both in ps." \
        "A point that either search missed is marked with its status."]
    set differences {}
    foreach table [constraint::plan [dict get $context skeleton]] {
        set key [dict get $table key]
        lappend lines "" "## [dict get $table type] [dict get $table name]" ""
        lappend lines "| D \\ CLK | [join [dict get $table index_2] { | }] |"
        lappend lines "| --- |[string repeat { --- |} [llength [dict get $table index_2]]]"
        for {set row 0} {$row < [llength [dict get $table index_1]]} {incr row} {
            set cells {}
            for {set column 0} {$column < [llength [dict get $table index_2]]} {incr column} {
                set pushout [dict get $results pushout points $key $row $column]
                set passfail [dict get $results passfail points $key $row $column]
                if {[dict get $pushout status] ne "found" || [dict get $passfail status] ne "found"} {
                    lappend cells "[dict get $pushout status]/[dict get $passfail status]"
                    continue
                }
                set difference [expr {[dict get $pushout value] - [dict get $passfail value]}]
                lappend differences $difference
                lappend cells [format %+.2f $difference]
            }
            lappend lines "| [lindex [dict get $table index_1] $row] | [join $cells { | }] |"
        }
    }
    lappend lines "" "## Differences of all tables" "" "| pushout minus pass-fail (ps) | points |" "| --- | --- |"
    lappend lines {*}[gate::histogram_rows $differences {0 1 2 3 5 10}]
    if {[llength $differences]} {
        set sorted [lsort -real $differences]
        lappend lines "" [format "%d points, least %+.2f ps, median %+.2f ps, greatest %+.2f ps." \
            [llength $sorted] [lindex $sorted 0] [lindex $sorted [expr {[llength $sorted] / 2}]] [lindex $sorted end]]
    }
    return [join $lines \n]\n
}

# Run cost of the cells and corners built, one line each and a total
proc build::bench {records} {
    if {![llength $records]} {
        error "no run statistics under build/stats; build the sample first"
    }
    set keys {runs cached voided rerun timestep_too_small cpu simulated_ns wall}
    set total [dict create]
    foreach key $keys {
        dict set total $key 0
    }
    set lines [list [format "%-30s %-13s %5s %6s %6s %5s %8s %8s %9s %8s %8s" \
        cell corner runs cached voided rerun tstep_err "CPU s" "sim ns" "CPU s/run" "CPU s/ns"]]
    foreach record $records {
        foreach key $keys {
            if {![dict exists $record $key] || ![string is double -strict [dict get $record $key]]} {
                error "run statistics of [dict get $record cell] at [dict get $record corner] have no $key"
            }
            dict set total $key [expr {[dict get $total $key] + [dict get $record $key]}]
        }
        lappend lines [bench_line [dict get $record cell] [dict get $record corner] $record]
    }
    lappend lines [bench_line total "" $total]

    # Constraint searches: runs per table and per point. A rebuild that took
    # every run from the cache searched nothing, and its first line says so.
    set header 0
    foreach record $records {
        if {![dict exists $record constraint] || ![dict size [dict get $record constraint]]
                || [dict get $record runs] == 0} {
            continue
        }
        if {!$header} {
            lappend lines "" [format "%-30s %-13s %-30s %6s %5s %8s %6s" cell corner table points runs runs/pt misses]
            set header 1
        }
        dict for {table cost} [dict get $record constraint] {
            foreach key {points runs misses} {
                if {![dict exists $cost $key] || ![string is integer -strict [dict get $cost $key]]} {
                    error "constraint statistics of $table at [dict get $record corner] have no $key"
                }
            }
            set points [dict get $cost points]
            set per_point -
            if {$points > 0} {
                set per_point [format %.2f [expr {double([dict get $cost runs]) / $points}]]
            }
            lappend lines [format "%-30s %-13s %-30s %6d %5d %8s %6d" [dict get $record cell] \
                [dict get $record corner] $table $points [dict get $cost runs] $per_point [dict get $cost misses]]
        }
    }

    # Stages: runs and CPU time of the driver, receiver and constraint
    # runs, and the constraint cost per point over every table
    set header 0
    foreach record $records {
        if {![dict exists $record phases] || ![dict size [dict get $record phases]]} {
            continue
        }
        if {!$header} {
            lappend lines "" [format "%-30s %-13s %-10s %6s %8s %8s %9s" cell corner stage runs "CPU s" "sim ns" "CPU s/run"]
            set header 1
        }
        dict for {phase cost} [dict get $record phases] {
            foreach key {runs cpu simulated_ns} {
                if {![dict exists $cost $key] || ![string is double -strict [dict get $cost $key]]} {
                    error "stage $phase at [dict get $record corner] has no $key"
                }
            }
            set per_run -
            if {[dict get $cost runs] > 0} {
                set per_run [format %.2f [expr {[dict get $cost cpu] / [dict get $cost runs]}]]
            }
            lappend lines [format "%-30s %-13s %-10s %6d %8.1f %8.1f %9s" [dict get $record cell] \
                [dict get $record corner] $phase [dict get $cost runs] [dict get $cost cpu] \
                [dict get $cost simulated_ns] $per_run]
        }
        if {![dict exists $record constraint] || ![dict size [dict get $record constraint]]} {
            continue
        }
        set points 0
        dict for {table cost} [dict get $record constraint] {
            incr points [dict get $cost points]
        }
        set runs 0
        set cpu 0.0
        foreach phase {reference search step_check} {
            if {[dict exists $record phases $phase]} {
                incr runs [expr {int([dict get $record phases $phase runs])}]
                set cpu [expr {$cpu + [dict get $record phases $phase cpu]}]
            }
        }
        if {$points > 0} {
            lappend lines [format "%-30s %-13s constraint points %d, %.2f runs and %.2f CPU s per point" \
                [dict get $record cell] [dict get $record corner] $points \
                [expr {double($runs) / $points}] [expr {$cpu / $points}]]
        }
    }

    # Playback: CPU time of each case and edge of the gate
    set header 0
    foreach record $records {
        if {![dict exists $record playback] || ![llength [dict get $record playback]]} {
            continue
        }
        if {!$header} {
            lappend lines "" [format "%-30s %-13s %-20s %8s %5s %8s" cell corner "playback case" "slew ps" edge "CPU s"]
            set header 1
        }
        set total 0.0
        foreach entry [dict get $record playback] {
            foreach key {cell case slew edge cpu} {
                if {![dict exists $entry $key]} {
                    error "playback statistics at [dict get $record corner] have no $key"
                }
            }
            if {![string is double -strict [dict get $entry cpu]]} {
                error "playback statistics at [dict get $record corner] have CPU time '[dict get $entry cpu]'"
            }
            set total [expr {$total + [dict get $entry cpu]}]
            lappend lines [format "%-30s %-13s %-20s %8s %5s %8.2f" [dict get $entry cell] [dict get $record corner] \
                [dict get $entry case] [dict get $entry slew] [dict get $entry edge] [dict get $entry cpu]]
        }
        set count [llength [dict get $record playback]]
        lappend lines [format "%-30s %-13s %-20s %8s %5s %8.2f" playback [dict get $record corner] \
            "mean of $count" "" "" [expr {$total / $count}]]
    }
    return [join $lines \n]
}

# The fragment header's account of each written constraint table's step
proc build::step_notes {checks} {
    set notes {}
    dict for {key check} $checks {
        set text [format "%s: searched at a %g ps maximum step" $key [dict get $check tmax]]
        if {![llength [dict get $check disagree]]} {
            append text [format ", and a second simulation at %g ps put the boundary within %g ps of the final bracket at its %d extreme points" \
                $constraint::check_tmax $constraint::check_margin [dict get $check points]]
        } else {
            append text [format " because the second simulation at that step disagreed with the %g ps search at its %d extreme points (disagreements: %d)" \
                $constraint::tmax [dict get $check points] [llength [dict get $check disagree]]]
        }
        lappend notes $text
    }
    return $notes
}

# Points, runs and misses of each constraint table from the summary's
# points: KEY -> ROW -> COLUMN -> {status S runs R table LABEL ...}; the
# search runs are the table's, and the shared reference and step check runs
# stand on lines of their own
proc build::constraint_cost {points {overhead {}}} {
    set cost [dict create]
    dict for {key rows} $points {
        set count 0
        set runs 0
        set misses 0
        set label $key
        dict for {row columns} $rows {
            dict for {column entry} $columns {
                set label [dict get $entry table]
                incr count
                incr runs [dict get $entry runs]
                if {[dict get $entry status] ne "found"} {
                    incr misses
                }
            }
        }
        dict set cost $label [dict create points $count runs $runs misses $misses]
    }
    foreach {name label} {reference "shared references" step_check "0.5 ps step check"} {
        if {[dict exists $overhead $name]} {
            dict set cost $label [dict create points 0 runs [dict get $overhead $name] misses 0]
        }
    }
    return $cost
}

proc build::bench_line {cell corner record} {
    set runs [dict get $record runs]
    set cpu [dict get $record cpu]
    set simulated [dict get $record simulated_ns]
    set per_run -
    set per_ns -
    if {$runs > 0} {
        set per_run [format %.2f [expr {$cpu / $runs}]]
    }
    if {$simulated > 0} {
        set per_ns [format %.2f [expr {$cpu / $simulated}]]
    }
    return [format "%-30s %-13s %5d %6d %6d %5d %8d %8.1f %9.1f %8s %8s" $cell $corner $runs \
        [dict get $record cached] [dict get $record voided] [dict get $record rerun] \
        [dict get $record timestep_too_small] $cpu $simulated $per_run $per_ns]
}

namespace eval build {
    # The kit's shipped library is timed under this calculator
    variable kit_calculator dmp_ceff_elmore
}

# OpenSTA's figures of every case: the design and its SPEF written once,
# then one OpenSTA process per calculator on our library, and at the kit's
# corner one on the kit's library. Returns NAME -> {result R} or {error
# MESSAGE}, NAME being a calculator or 'kit'.
proc build::path_timing {context library_path entry folder} {
    variable kit_calculator
    package require allcorner::timing
    set path_calculators $path_gate::calculators
    set cell [dict get $context cell]
    set written [timing::write_design $cell $entry $library_path $folder]
    dict with written {}

    set runs [lmap calculator $path_calculators {list $calculator $library_path $calculator}]
    if {[path_gate::kit_corner $context]} {
        lappend runs [list kit [kit::liberty_path [kit::flavour $cell]] $kit_calculator]
    }
    set timed [dict create]
    foreach run $runs {
        lassign $run name library calculator
        set options {}
        if {$name eq [lindex $path_calculators 0]} {
            set options [list -sdf [file join $folder paths.sdf]]
        }
        if {[catch {timing::run $library $calculator $verilog $spef $design {*}$options} result]} {
            dict set timed $name [dict create error $result]
        } else {
            dict set timed $name [dict create result $result]
        }
    }
    return $timed
}
