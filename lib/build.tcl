# Characterise one cell at one corner, write its fragment, and merge a corner

package require allcorner::kit
package require allcorner::corner
package require allcorner::deck
package require allcorner::driver
package require allcorner::receiver
package require allcorner::liberty
package require allcorner::grid
package require allcorner::compare
package provide allcorner::build 1.0

namespace eval build {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable project allcorner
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
proc build::todo_key {cell pin arc} {
    variable todo
    set type [dict get $arc timing_type]
    switch -glob -- $type {
        setup_* - hold_* {return $todo:setup_hold}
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

# Clock-to-output arcs are built; every other arc must have a pending row
proc build::plan {cell skeleton pending} {
    set driver_arcs {}
    set missing {}
    dict for {pin data} [dict get $skeleton pins] {
        set index 0
        foreach arc [dict get $data arcs] {
            if {[dict exists $arc timing_type]
                    && [dict get $arc timing_type] in {rising_edge falling_edge}
                    && [dict get $data direction] eq "output"} {
                lappend driver_arcs [list $pin $index $arc]
            } elseif {![dict exists $arc timing_type]} {
                lappend missing "$pin arc $index from [dict get $arc related_pin] has no timing_type"
            } else {
                set key [todo_key $cell $pin $arc]
                if {![dict exists $pending $key]} {
                    lappend missing "$pin [dict get $arc timing_type] from [dict get $arc related_pin] (no pending row $key)"
                }
            }
            incr index
        }
    }
    return [dict create driver_arcs $driver_arcs missing $missing]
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

# NLDM tables on the kit's grid and CCS vectors on the cell's CCS grid, from
# one arc's driver runs. Misses are returned, not thrown, so the caller can
# name them all, and a table is made only when every point of it ran.
proc build::driver_tables {grid ccs_grid results} {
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
        return [dict create tables {} ccs {} misses $misses worst_charge $worst_charge]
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
    foreach slew [dict get $ccs_grid slews] {
        foreach load [dict get $ccs_grid loads] {
            foreach edge {rise fall} {
                set data [dict get $results [format s%gc%g $slew $load] result $edge]
                lassign [dict get $data vector] times currents
                dict lappend ccs $edge [dict create slew $slew load $load \
                    reference_time [dict get $data reference_time] times $times currents $currents]
            }
        }
    }
    return [dict create tables $tables ccs $ccs misses {} worst_charge $worst_charge]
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
proc build::characterise {cell corner_name build jobs} {
    set pending [pending]
    set context [context $cell $corner_name $build $jobs]
    set skeleton [dict get $context skeleton]
    set corner [dict get $context corner]
    set plan [plan $cell $skeleton $pending]
    if {[llength [dict get $plan missing]]} {
        error "$cell has arcs that are neither built nor pending:\n  [join [dict get $plan missing] "\n  "]"
    }
    set misses {}
    set measured [dict create pins {} arcs {}]
    set summary [dict create cell $cell corner $corner_name worst_charge 0.0 receiver_states {}]

    foreach item [dict get $plan driver_arcs] {
        lassign $item pin index arc
        set grid [arc_grid $arc]
        set ccs_grid [grid::ccs $cell [dict get $grid slews] [dict get $grid loads]]
        set run_grid [dict create related_pin [dict get $arc related_pin] \
            slews [lsort -real -unique [concat [dict get $grid slews] [dict get $ccs_grid slews]]] \
            loads [lsort -real -unique [concat [dict get $grid loads] [dict get $ccs_grid loads]]]]
        set results [driver::characterise $context $run_grid]
        set tables [driver_tables $grid $ccs_grid $results]
        lappend misses {*}[dict get $tables misses]
        dict set measured arcs $pin/$index [dict create tables [dict get $tables tables] ccs [dict get $tables ccs]]
        dict set summary worst_charge [expr {max([dict get $summary worst_charge], [dict get $tables worst_charge])}]
    }

    dict for {pin data} [dict get $skeleton pins] {
        if {[dict get $data direction] ne "input"} {
            continue
        }
        set results [receiver::characterise $context $pin]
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

    set fragment [file join $build frag $corner_name $cell.lib]
    file delete $fragment
    set key [leave_out_key $cell $corner_name]
    if {[llength $misses]} {
        if {[dict exists $pending $key]} {
            dict set summary left_out $misses
            return $summary
        }
        error "$cell at $corner_name has [llength $misses] misses and no pending row $key:\n  [join $misses "\n  "]"
    }
    set header [list "card [dict get $corner card], VDD [dict get $corner vdd] V, [dict get $corner temp] C" \
        "setup and hold criterion: none (no constraint tables yet)"]
    dict for {pin states} [dict get $summary receiver_states] {
        lappend header "receiver state of $pin: rise [dict get $states rise], fall [dict get $states fall] (the larger total charge)"
    }
    liberty::fragment $fragment $skeleton $measured $corner_name $header
    dict set summary fragment $fragment
    dict set summary size [file size $fragment]
    return $summary
}

# Merge the fragments of the listed cells; a cell without a fragment must
# have a pending row
proc build::merge {corner_name cells build} {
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
        if {[file exists $fragment]} {
            lappend fragments $fragment
        } elseif {![dict exists $pending [leave_out_key $cell $corner_name]]} {
            error "$cell has no fragment at $corner_name and no pending row [leave_out_key $cell $corner_name]"
        }
    }
    set corner [corner::get $corner_name [dict get $conventions nom_voltage]]
    set path [file join $build lib $corner_name allcorner_ccs_$corner_name.lib]
    return [liberty::merge $path allcorner_ccs_$corner_name $conventions $corner $fragments \
        "lib/liberty.tcl (bin/allcorner merge $corner_name)"]
}

# The receiver gate on the written library of a corner: C1 and C2 of every
# input pin of each cell at the listed unseen slews. Writes one report a
# cell under build/unseen/ and returns {items N misses M reports PATHS}.
proc build::unseen {corner_name cells build jobs library_path run} {
    set unseen [compare::unseen]
    set total 0
    set misses {}
    set reports {}
    foreach cell $cells {
        set context [context $cell $corner_name $build $jobs]
        set pins {}
        dict for {pin data} [dict get $context skeleton pins] {
            if {[dict get $data direction] eq "input"} {
                lappend pins $pin
            }
        }
        set items [compare::receiver_gate $context $library_path $pins $unseen]
        incr total [llength $items]
        set path [file join $build unseen receiver.$cell.$corner_name.md]
        lappend misses {*}[gate_report $path $cell $corner_name $library_path $items "bin/allcorner unseen" $run]
        lappend reports $path
    }
    return [dict create items $total misses $misses reports $reports]
}

# Writes the gate's report and returns its misses
proc build::gate_report {path cell corner_name library_path items command run} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [compare::receiver_report $cell $corner_name $library_path $items $command $run]
    close $handle
    set misses {}
    foreach item $items {
        if {![dict get $item pass]} {
            lappend misses [compare::miss_text $cell $item]
        }
    }
    return $misses
}

# The receiver tables of one pin alone: measured, written through the
# writer into a one-pin library under build/receiver/, and judged by the
# receiver gate. Returns what build::unseen returns.
proc build::receiver_pin {cell corner_name pin build jobs run} {
    set context [context $cell $corner_name $build $jobs]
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
    set items [compare::receiver_gate $context $library [list $pin] [compare::unseen]]
    set path [file join $dir receiver.$cell.$pin.md]
    set misses [gate_report $path $cell $corner_name $library $items "bin/allcorner receiver" $run]
    return [dict create items [llength $items] misses $misses reports [list $path]]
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
    set lines [list [format "%-24s %-13s %5s %6s %6s %5s %8s %8s %9s %8s %8s" \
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
    return [join $lines \n]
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
    return [format "%-24s %-13s %5d %6d %6d %5d %8d %8.1f %9.1f %8s %8s" $cell $corner $runs \
        [dict get $record cached] [dict get $record voided] [dict get $record rerun] \
        [dict get $record timestep_too_small] $cpu $simulated $per_run $per_ns]
}
