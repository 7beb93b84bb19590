# Characterise one cell at one corner, write its fragment, and merge a corner

package require allcorner::kit
package require allcorner::corner
package require allcorner::deck
package require allcorner::driver
package require allcorner::receiver
package require allcorner::liberty
package provide allcorner::build 1.0

namespace eval build {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable project allcorner
    variable todo allcorner_ccs:todo
}

# signoff/pending: 'KEY reason' rows, '#' comments. The build only reads it.
proc build::pending {{path {}}} {
    variable root
    if {$path eq ""} {
        set path [file join $root signoff pending]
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

# NLDM tables and CCS vectors of one arc from its driver runs; misses are
# returned, not thrown, so the caller can name them all
proc build::driver_tables {grid results} {
    set misses {}
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set ccs_loads [lmap i [driver::ccs_load_indices [llength $loads]] {lindex $loads $i}]
    set tables [dict create]
    set ccs [dict create rise {} fall {}]
    set worst_charge 0.0
    foreach {table edge quantity} {cell_rise rise delay cell_fall fall delay
            rise_transition rise transition fall_transition fall transition} {
        set rows {}
        foreach slew $slews {
            set row {}
            foreach load $loads {
                set entry [dict get $results [format s%gc%g $slew $load]]
                if {![dict exists $entry result]} {
                    lappend row 0
                    continue
                }
                lappend row [dict get $entry result $edge $quantity]
            }
            lappend rows $row
        }
        dict set tables $table [dict create index_1 $slews index_2 $loads values $rows]
    }
    foreach slew $slews {
        foreach load $loads {
            set id [format s%gc%g $slew $load]
            set entry [dict get $results $id]
            if {![dict exists $entry result]} {
                lappend misses "driver point slew $slew ps load $load fF: [dict get $entry void]"
                continue
            }
            foreach edge {rise fall} {
                set data [dict get $entry result $edge]
                set worst_charge [expr {max($worst_charge, abs([dict get $data charge_error]))}]
                if {$load in $ccs_loads} {
                    lassign [dict get $data vector] times currents
                    dict lappend ccs $edge [dict create slew $slew load $load \
                        reference_time [dict get $data reference_time] times $times currents $currents]
                }
            }
        }
    }
    return [dict create tables $tables ccs $ccs misses $misses worst_charge $worst_charge]
}

# Characterise and write the fragment of CELL at CORNER; returns a summary
proc build::characterise {cell corner_name build jobs} {
    set pending [pending]
    set flavour [kit::flavour $cell]
    set liberty_path [kit::liberty_path $flavour]
    kit::write_build $cell $build
    set conventions [kit::conventions $liberty_path]
    set skeleton [kit::skeleton $liberty_path $cell]
    set corner [corner::get $corner_name [dict get $conventions nom_voltage]]
    set context [deck::context $cell $corner $conventions $skeleton $build $jobs]
    set plan [plan $cell $skeleton $pending]
    set misses [dict get $plan missing]
    set measured [dict create pins {} arcs {}]
    set summary [dict create cell $cell corner $corner_name worst_charge 0.0]

    foreach item [dict get $plan driver_arcs] {
        lassign $item pin index arc
        set grid [arc_grid $arc]
        set results [driver::characterise $context [dict merge $grid [dict create related_pin [dict get $arc related_pin]]]]
        set tables [driver_tables $grid $results]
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
            dict set measured pins $pin [receiver::pin_capacitance $results]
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
