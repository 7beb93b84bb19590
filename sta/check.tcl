# Usage: tclsh sta/check.tcl -cells "CELL [CELL ...]" LIBERTY [LIBERTY ...]

package require Tcl 8.6

namespace eval sta_check {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

    variable build [file join $root build sta ccs_arc]

    # Test design of sta/ccs_arc.tcl, whose flop takes the cell under test
    variable design [file join $root tests cases ccs_arc.v]
    variable related_pin CLK
    variable output_pin QN
    variable data_pin D

    variable seconds 300
    variable ceiling 1000.0

    # Lumped figures are OpenSTA's own lookup of the same table, so only the
    # printed four decimals and single-precision storage separate them.
    variable lumped_tolerance 0.002

    # Through the output_current vectors, at a load that has its own vector,
    # the worst gap to the NLDM table over all 7 slews and 4 such loads of
    # tt and ss_droop_hot was 0.03 ps (0.02 %). Between vector loads OpenSTA
    # interpolates the waveforms and the gap reaches 2.65 % (2.88 fF, fall),
    # so a fixed point moved off a vector load needs its own measurement.
    variable ccs_tolerance 0.01
    # The CCS check's output load is the stored vector load nearest this
    variable design_load 5.76

    # Setup and hold figures are the margin of sta's own check, a lookup of
    # the same table. Printing four decimals rounds by up to 0.00005 ps, and
    # single-precision storage left tt within 0.000001 ps of our reading.
    variable constraint_tolerance 0.0005

    variable time_units {1ps 1 1ns 1000}
    variable cap_units {1ff 1 1pf 1000}
}
lappend auto_path [file join $sta_check::root lib]
package require allcorner::kit
package require allcorner::table
package require allcorner::timing

# Running sta

# The test design with the cell in its flop, written under the build folder
proc sta_check::write_design {cell} {
    variable design
    variable build
    set handle [open $design]
    set text [read $handle]
    close $handle
    if {[regsub -all -line {^(\s*)\S+(\s+flop\s*\()} $text "\\1$cell\\2" text] != 1} {
        error "$design does not hold exactly one instance named flop"
    }
    file mkdir $build
    set path [file join $build $cell.v]
    kit::write_text $path $text
    return $path
}

# A library without CCS vectors (a hand-written constraint case) is given
# its load
proc sta_check::run_sta {library cell {load {}}} {
    variable root
    variable seconds
    if {$load eq ""} {
        set load [vector_load $library $cell]
    }
    set environment [dict create CCS_ARC_LIBS [list $library] CCS_ARC_VERILOG [write_design $cell] \
                         CCS_ARC_CLOCK_EDGE [clock_edge $library $cell] CCS_ARC_LOAD $load]
    timing::run_sta $environment $seconds [file join $root sta ccs_arc.tcl]
}

# Reading what sta printed
#
# Returns {figures reports}: figures maps each name to its value, reports
# maps "scene load_model edge" to the report text. Any line we do not know
# fails, as does a Warning or Error line anywhere, inside a report too.
proc sta_check::parse_output {text} {
    timing::parse_output $text {\S+ \S+ \S+}
}

# The cell in the library

proc sta_check::cell_node {file cell} {
    set library [kit::parse $file]
    foreach node [kit::children $library group cell] {
        if {[lindex $node 2] eq [list $cell]} {
            return [table::cell $library $cell $file]
        }
    }
    error "$file holds no cell $cell"
}

# Clock edge that clocks the flop, rising or falling, from its ff group.
# The CLK to QN arc must be launched by the same edge.
proc sta_check::clock_edge {file cell} {
    variable related_pin
    variable output_pin
    set node [cell_node $file $cell]
    set flop [table::group $node ff "cell $cell" $file]
    set clocked_on [string map {" " ""} [kit::required $flop clocked_on "the ff group of $cell" $file]]
    if {$clocked_on eq $related_pin} {
        set edge rising
    } elseif {$clocked_on eq "!$related_pin"} {
        set edge falling
    } else {
        error "$file: $cell is clocked on '$clocked_on', not on $related_pin or !$related_pin"
    }
    set arcs [table::arcs [table::pin $node $output_pin $file] $file -related $related_pin]
    if {[llength $arcs] != 1} {
        error "$file: expected one timing arc from $related_pin to $output_pin in $cell, found [llength $arcs]"
    }
    set type [kit::required [lindex $arcs 0] timing_type "the $related_pin to $output_pin arc of $cell" $file]
    if {$type ne "${edge}_edge"} {
        error "$file: the $related_pin to $output_pin arc of $cell is $type, but its ff group is clocked on $clocked_on"
    }
    return $edge
}

# The CCS check is held to the NLDM table only at a load that has its own
# vector: the stored load nearest the design load (by ratio), read from the
# output_current_rise vectors of the clock-to-output arc
proc sta_check::vector_load {file cell} {
    variable related_pin
    variable output_pin
    variable design_load
    set node [cell_node $file $cell]
    set arcs [table::arcs [table::pin $node $output_pin $file] $file -related $related_pin]
    if {[llength $arcs] != 1} {
        error "$file: expected one timing arc from $related_pin to $output_pin in $cell, found [llength $arcs]"
    }
    set loads {}
    foreach current [kit::children [lindex $arcs 0] group output_current_rise] {
        foreach vector [kit::children $current group vector] {
            set index [kit::children $vector complex index_2]
            if {[llength $index] != 1 || [llength [lindex $index 0 2]] != 1
                    || ![kit::is_number [string trim [lindex $index 0 2 0]]]} {
                error "$file: a vector of the $related_pin to $output_pin arc of $cell has no single index_2 load"
            }
            lappend loads [string trim [lindex $index 0 2 0]]
        }
    }
    if {![llength $loads]} {
        error "$file: the $related_pin to $output_pin arc of $cell has no output_current_rise vectors"
    }
    set best {}
    foreach load [lsort -unique -real $loads] {
        set distance [expr {abs(log($load / $design_load))}]
        if {$best eq "" || $distance < [lindex $best 1]} {
            set best [list $load $distance]
        }
    }
    return [lindex $best 0]
}

# NLDM table of the library

proc sta_check::unit_factor {value units what file} {
    set key [string tolower [string map {{"} {} { } {}} $value]]
    if {![dict exists $units $key]} {
        error "$file: $what '$value' is not a unit we read"
    }
    dict get $units $key
}

proc sta_check::time_factor {library file} {
    variable time_units
    unit_factor [kit::required $library time_unit library $file] $time_units time_unit $file
}

# Value of cell_rise or cell_fall at slew (ps) and load (fF), in ps
proc sta_check::nldm_delay {file cell edge slew load} {
    variable related_pin
    variable output_pin
    timing::table_delay $file $cell $related_pin $output_pin $edge $slew $load
}

# Timing groups on D of one check type (setup_rising, hold_falling, ...)
proc sta_check::constraint_arcs {file cell type} {
    variable related_pin
    variable data_pin

    set pin_node [table::pin [cell_node $file $cell] $data_pin $file]
    table::arcs $pin_node $file -related $related_pin -type $type
}

# Edges of D whose table the one arc of a check type carries: {rise fall},
# one of them or none
proc sta_check::constraint_edges {file cell type} {
    variable related_pin
    variable data_pin

    set arcs [constraint_arcs $file $cell $type]
    if {![llength $arcs]} {
        return {}
    }
    if {[llength $arcs] != 1} {
        error "$file: expected one $type arc from $related_pin to $data_pin in $cell, found [llength $arcs]"
    }
    lmap edge {rise fall} {
        if {![llength [kit::children [lindex $arcs 0] group ${edge}_constraint]]} continue
        set edge
    }
}

# Value of rise_constraint or fall_constraint of a setup or hold arc at the
# D and CLK slews (ps), in ps
proc sta_check::constraint_time {file cell type edge data_slew clock_slew} {
    variable related_pin
    variable data_pin

    set arcs [constraint_arcs $file $cell $type]
    if {[llength $arcs] != 1} {
        error "$file: expected one $type arc from $related_pin to $data_pin in $cell, found [llength $arcs]"
    }
    set library [kit::parse $file]
    set time_factor [time_factor $library $file]
    set where "${edge}_constraint of $cell $type $related_pin to $data_pin"
    set table [table::read $library [table::group [lindex $arcs 0] ${edge}_constraint $where $file] $where $file]
    set point [dict create \
                   constrained_pin_transition [expr {$data_slew / double($time_factor)}] \
                   related_pin_transition [expr {$clock_slew / double($time_factor)}]]
    expr {[table::lookup $table $point] * $time_factor}
}

# A figure sta must have printed
proc sta_check::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "sta printed no '$name = ...' line"
    }
    dict get $figures $name
}

# Setup and hold figures of one library against its tables
#
# A check sta times must have its table on D, and a table on D its check.
# A library without tables on D must leave sta with no check at flop/D. We
# return a line that says so, so the log shows which corners went unchecked.
proc sta_check::check_constraints {library cell scene figures} {
    variable constraint_tolerance

    set clock_edge [clock_edge $library $cell]
    set data_slew [figure $figures data_slew]
    set clock_slew [figure $figures clock_slew]
    set types {}
    set missing {}
    set parts {}
    foreach check {setup hold} {
        set type ${check}_$clock_edge
        lappend types $type
        set count [figure $figures $scene.${check}_checks]
        set edges [constraint_edges $library $cell $type]
        foreach edge {rise fall} {
            if {$edge in $edges || ![dict exists $figures $scene.${check}_$edge]} {
                continue
            }
            if {![llength $edges]} {
                error "$cell has no $type tables on D, yet sta printed $scene.${check}_$edge"
            }
            error "$cell has no $type ${edge}_constraint on D, yet sta printed $scene.${check}_$edge"
        }
        if {![llength $edges]} {
            if {$count != 0} {
                error "$cell has no $type tables on D, yet sta found $count $check checks at flop/D"
            }
            lappend missing "$type tables"
            continue
        }
        if {$count != [llength $edges]} {
            error "sta found $count $check checks at flop/D, for the [llength $edges] $type tables on D of $cell"
        }
        foreach edge {rise fall} {
            if {$edge ni $edges} {
                lappend missing "$type ${edge}_constraint"
                continue
            }
            set value [figure $figures $scene.${check}_$edge]
            set table [constraint_time $library $cell $type $edge $data_slew $clock_slew]
            if {abs($value - $table) > $constraint_tolerance} {
                error [format "D %s %s time %.4f ps differs from the table %.4f ps by more than %g ps" \
                           $edge $check $value $table $constraint_tolerance]
            }
            lappend parts [format "%s %s table %.3f sta %.4f" $type $edge $table $value]
        }
    }
    if {![llength $parts]} {
        return "$scene carries no [join $types { or }] tables on D of $cell, and sta times no check at flop/D"
    }
    set summary "$scene $cell at D $data_slew ps, $clock_edge CLK $clock_slew ps: [join $parts {; }]"
    foreach item $missing {
        append summary "; no $item on D"
    }
    return $summary
}

# The clock edge and slew at flop/CLK of one report_checks path
proc sta_check::report_clock {report key cell} {
    set pattern [format {^\s+([-0-9.]+)\s+[-0-9.]+\s+[-0-9.]+ ([\^v]) flop/CLK \(%s\)$} $cell]
    set found [regexp -all -inline -line $pattern $report]
    if {[llength $found] != 3} {
        error "report_checks for $key has no single flop/CLK line with its slew"
    }
    list [dict get {^ rising v falling} [lindex $found 2]] [lindex $found 1]
}

# One cell in one library, a summary line for the CLK to QN arc and one for
# setup and hold

proc sta_check::check {library cell} {
    variable ceiling
    variable lumped_tolerance
    variable ccs_tolerance

    if {![file isfile $library]} {
        error "library $library does not exist"
    }
    set scene [file rootname [file tail $library]]
    set clock_edge [clock_edge $library $cell]
    lassign [parse_output [run_sta $library $cell]] figures reports

    set expected [list clock_slew data_slew output_load ccs_route_rise ccs_route_fall ccs_failures \
                      $scene.setup_checks $scene.hold_checks]
    set optional {}
    foreach check {setup hold} {
        foreach edge {rise fall} {
            lappend optional $scene.${check}_$edge
        }
    }
    foreach model {lumped ccs} {
        foreach edge {rise fall} {
            lappend expected $scene.${model}_$edge
            set key "$scene $model $edge"
            if {![dict exists $reports $key]} {
                error "sta printed no report_checks for $key"
            }
            if {![string match "*($cell)*" [dict get $reports $key]]} {
                error "report_checks for $key does not pass $cell"
            }
        }
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "sta printed no '$name = ...' line"
        }
    }
    foreach name [dict keys $figures] {
        if {$name ni $expected && $name ni $optional} {
            error "sta printed a figure we do not expect: $name"
        }
    }
    foreach edge {rise fall} {
        if {[dict get $figures ccs_route_$edge] < 1} {
            error "ccs_ceff took no $edge arc through the output_current vectors"
        }
    }
    if {[dict get $figures ccs_failures] != 0} {
        error "ccs_ceff reported [dict get $figures ccs_failures] failed CCS calculations"
    }

    set slew [dict get $figures clock_slew]
    dict for {key report} $reports {
        lassign [report_clock $report $key $cell] edge report_slew
        if {$edge ne $clock_edge || $report_slew != $slew} {
            error "report_checks for $key launches QN at a $edge CLK of $report_slew ps, not at the $clock_edge CLK of $slew ps"
        }
    }
    set load [dict get $figures output_load]
    set summary "$scene $cell at $clock_edge CLK $slew ps, $load fF:"
    foreach edge {rise fall} {
        set table [nldm_delay $library $cell $edge $slew $load]
        set lumped [dict get $figures $scene.lumped_$edge]
        set ccs [dict get $figures $scene.ccs_$edge]
        foreach {name value} [list lumped $lumped ccs $ccs] {
            if {$value <= 0 || $value >= $ceiling} {
                error "$edge $name delay $value ps lies outside 0 to $ceiling ps"
            }
        }
        if {abs($lumped - $table) > $lumped_tolerance} {
            error [format "%s lumped delay %.4f ps differs from the NLDM table %.4f ps by more than %g ps" \
                       $edge $lumped $table $lumped_tolerance]
        }
        set gap [expr {($ccs - $table) / $table}]
        if {abs($gap) > $ccs_tolerance} {
            error [format "%s CCS delay %.4f ps differs from the NLDM table %.4f ps by %+.2f %%, over %g %%" \
                       $edge $ccs $table [expr {100 * $gap}] [expr {100 * $ccs_tolerance}]]
        }
        append summary [format " %s NLDM %.3f lumped %.3f CCS %.3f (%+.3f %%);" \
                            $edge $table $lumped $ccs [expr {100 * $gap}]]
    }
    list [string trimright $summary ";"] [check_constraints $library $cell $scene $figures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set libraries [lassign $argv option cells]
    if {$option ne "-cells" || ![llength $cells] || ![llength $libraries] || [string match -* [lindex $libraries 0]]} {
        puts stderr "usage: tclsh sta/check.tcl -cells \"CELL \[CELL ...\]\" LIBERTY \[LIBERTY ...\]"
        exit 1
    }
    set failed 0
    foreach library $libraries {
        foreach cell $cells {
            if {[catch {sta_check::check $library $cell} result]} {
                puts "FAIL $library $cell: $result"
                set failed 1
            } else {
                foreach line $result {
                    puts "ok $line"
                }
            }
        }
    }
    exit $failed
}
