# Movement of every table between a committed and a rebuilt library

package require allcorner::kit
package require allcorner::table
package provide allcorner::movement 1.0

namespace eval movement {
    variable kinds {
        cell_rise delay cell_fall delay rise_transition delay fall_transition delay
        rise_constraint constraint fall_constraint constraint
        receiver_capacitance1_rise receiver receiver_capacitance1_fall receiver
        receiver_capacitance2_rise receiver receiver_capacitance2_fall receiver
        capacitance capacitance rise_capacitance capacitance fall_capacitance capacitance
        output_current_rise ccs output_current_fall ccs
    }
    variable units {delay ps constraint ps receiver fF capacitance fF}
    # Bounds in ps, and as a share of the committed value
    variable constraint_bound 0.3
    variable delay_floor 0.2
    variable share 0.005
    # Both libraries are written to 6 decimals at most, so a movement this
    # much past its bound is rounding in the subtraction, not a movement
    variable epsilon 1e-9
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable axis_names {
        input_net_transition slew total_output_net_capacitance load
        constrained_pin_transition constrained related_pin_transition related
    }
}

# Reading

# Every table of a library: {CELL PIN ARC TABLE} -> {kind K variables {..}
# index_1 {..} index_2 {..} values ROWS} and for the CCS groups
# {kind ccs vectors {..}}. ARC is empty for a pin's own tables.
proc movement::read {path} {
    set file [file tail $path]
    set library [kit::parse $path]
    set conventions [kit::conventions $path]
    foreach {key unit} {time_unit 1ps capacitive_load_unit 1ff} {
        if {[dict get $conventions $key] ne $unit} {
            error "movement: $file has $key [dict get $conventions $key], where the bounds are in ps and fF"
        }
    }
    set templates [table::templates $library $file]
    set tables [dict create]
    foreach cell [kit::children $library group cell] {
        set cell_name [lindex $cell 2 0]
        foreach pin [kit::children $cell group pin] {
            set pin_name [lindex $pin 2 0]
            set where "pin $pin_name of $cell_name"
            foreach node [lindex $pin 4] {
                lassign $node kind name arguments line
                if {$kind eq "simple" && $name in {capacitance rise_capacitance fall_capacitance}} {
                    if {![kit::is_number $arguments]} {
                        error "movement: $name of $where in $file is '$arguments', which is not a number"
                    }
                    add tables [list $cell_name $pin_name {} $name] \
                        [dict create kind capacitance variables {} index_1 {} index_2 {} values [list [list $arguments]]] $file
                } elseif {$kind eq "group" && $name eq "receiver_capacitance"} {
                    foreach group [kit::children $node group] {
                        set table_name [lindex $group 1]
                        add tables [list $cell_name $pin_name {} $table_name] \
                            [table_entry $library $group "$table_name of $where" $file] $file
                    }
                } elseif {$kind eq "group" && $name eq "timing"} {
                    set arc [arc_label $node "timing group at line $line of $where" $file]
                    foreach group [kit::children $node group] {
                        set table_name [lindex $group 1]
                        set table_where "$table_name of $arc of $where"
                        if {[string match output_current_* $table_name]} {
                            set entry [ccs_entry $templates $group $table_where $file]
                        } else {
                            set entry [table_entry $library $group $table_where $file]
                        }
                        add tables [list $cell_name $pin_name $arc $table_name] $entry $file
                    }
                } elseif {$kind eq "group"} {
                    error "movement: $where in $file holds group $name at line $line, which the comparison does not know"
                }
            }
        }
    }
    if {![dict size $tables]} {
        error "movement: $file holds no tables"
    }
    return $tables
}

proc movement::add {name key entry file} {
    upvar 1 $name tables
    if {[dict exists $tables $key]} {
        error "movement: $file has [key_text $key] twice"
    }
    dict set tables $key $entry
}

# related pin, timing_type and when of a timing group, as one label
proc movement::arc_label {node where file} {
    set parts {}
    foreach name {related_pin timing_type when} {
        set found [kit::children $node simple $name]
        if {[llength $found] > 1} {
            error "movement: $where in $file has $name [llength $found] times"
        }
        if {$name eq "related_pin" && ![llength $found]} {
            error "movement: $where in $file has no related_pin"
        }
        if {[llength $found]} {
            set value [lindex $found 0 2]
            lappend parts [expr {$name eq "when" ? "when $value" : $value}]
        }
    }
    return [join $parts " "]
}

proc movement::table_entry {library group where file} {
    variable kinds
    set name [lindex $group 1]
    if {![dict exists $kinds $name] || [dict get $kinds $name] eq "ccs"} {
        error "movement: $where in $file is a table the comparison does not know"
    }
    set table [table::read $library $group $where $file]
    return [dict create kind [dict get $kinds $name] variables [dict get $table variables] \
        index_1 [dict get $table index_1] \
        index_2 [expr {[dict exists $table index_2] ? [dict get $table index_2] : {}}] \
        values [dict get $table values]]
}

proc movement::ccs_entry {templates group where file} {
    set vectors {}
    foreach node [lindex $group 4] {
        lassign $node kind name arguments line
        if {$kind ne "group" || $name ne "vector"} {
            error "movement: $where in $file holds $kind $name at line $line, which is not a vector"
        }
        lappend vectors [table::vector $templates $node "vector at line $line of $where" $file]
    }
    if {![llength $vectors]} {
        error "movement: $where in $file holds no vectors"
    }
    return [dict create kind ccs vectors $vectors]
}

# Comparison

# The bound of one committed value
proc movement::bound {kind value} {
    variable constraint_bound
    variable delay_floor
    variable share
    switch -- $kind {
        constraint {return $constraint_bound}
        delay {return [expr {max($share * abs($value), $delay_floor)}]}
        receiver - capacitance {return [expr {$share * abs($value)}]}
        default {error "movement: no bound for tables of kind $kind"}
    }
}

proc movement::same_index {before after} {
    if {[llength $before] != [llength $after]} {
        return 0
    }
    foreach x $before y $after {
        if {$x != $y} {
            return 0
        }
    }
    return 1
}

# One table of both libraries: {status S ...}. status is pass, beyond,
# before_only, after_only, indices or information (CCS vectors, no bound).
proc movement::compare_table {before after} {
    variable epsilon
    if {$before eq ""} {
        return [dict create status after_only kind [dict get $after kind]]
    }
    if {$after eq ""} {
        return [dict create status before_only kind [dict get $before kind]]
    }
    set kind [dict get $before kind]
    if {$kind eq "ccs"} {
        return [compare_vectors [dict get $before vectors] [dict get $after vectors]]
    }
    foreach key {variables index_1 index_2} {
        if {[dict get $before $key] ne [dict get $after $key]
                && ($key eq "variables" || ![same_index [dict get $before $key] [dict get $after $key]])} {
            return [dict create status indices kind $kind \
                detail "$key [join [dict get $before $key] {, }] against [join [dict get $after $key] {, }]"]
        }
    }
    set rows_before [dict get $before values]
    set rows_after [dict get $after values]
    if {[llength $rows_before] != [llength $rows_after]} {
        return [dict create status indices kind $kind detail "[llength $rows_before] rows against [llength $rows_after]"]
    }

    # The largest movement, the largest share of the bound, and the point
    # furthest beyond its bound, first on a tie
    set largest {}
    set worst {}
    set beyond {}
    set points 0
    for {set row 0} {$row < [llength $rows_before]} {incr row} {
        if {[llength [lindex $rows_before $row]] != [llength [lindex $rows_after $row]]} {
            return [dict create status indices kind $kind detail "row [expr {$row + 1}] differs in length"]
        }
        set column 0
        foreach old [lindex $rows_before $row] new [lindex $rows_after $row] {
            incr points
            set movement [expr {double($new) - double($old)}]
            set limit [bound $kind $old]
            if {$limit > 0} {
                set share [expr {abs($movement) / $limit}]
            } else {
                set share [expr {$movement == 0 ? 0.0 : "Inf"}]
            }
            set point [dict create movement $movement old $old bound $limit share $share row $row column $column]
            if {$largest eq "" || abs($movement) > abs([dict get $largest movement])} {
                set largest $point
            }
            if {$worst eq "" || $share > [dict get $worst share]} {
                set worst $point
            }
            if {abs($movement) - $limit > $epsilon && ($beyond eq "" || $share > [dict get $beyond share])} {
                set beyond $point
            }
            incr column
        }
    }
    return [dict create status [expr {$beyond eq "" ? "pass" : "beyond"}] kind $kind points $points \
        largest $largest worst $worst beyond $beyond \
        variables [dict get $before variables] index_1 [dict get $before index_1] index_2 [dict get $before index_2]]
}

# CCS vectors: the same slews and loads on both sides, and for each vector
# the largest difference of the two currents relative to the committed
# vector's peak, over the times of both vectors inside both spans
proc movement::compare_vectors {before after} {
    set grid_before [lmap vector $before {list [dict get $vector slew] [dict get $vector load]}]
    set grid_after [lmap vector $after {list [dict get $vector slew] [dict get $vector load]}]
    if {[llength $grid_before] != [llength $grid_after]} {
        return [dict create status indices kind ccs detail "[llength $grid_before] vectors against [llength $grid_after]"]
    }
    foreach old $grid_before new $grid_after {
        if {![same_index $old $new]} {
            return [dict create status indices kind ccs detail "a vector at slew [lindex $old 0] and load [lindex $old 1] against one at [lindex $new 0] and [lindex $new 1]"]
        }
    }
    set largest {}
    foreach old $before new $after {
        set peak 0.0
        foreach current [dict get $old currents] {
            set peak [expr {max($peak, abs($current))}]
        }
        if {$peak <= 0} {
            error "movement: committed vector at slew [dict get $old slew] and load [dict get $old load] has no current"
        }
        set start [expr {max([lindex [dict get $old times] 0], [lindex [dict get $new times] 0])}]
        set end [expr {min([lindex [dict get $old times] end], [lindex [dict get $new times] end])}]
        foreach time [lsort -real -unique [concat [dict get $old times] [dict get $new times]]] {
            if {$time < $start || $time > $end} {
                continue
            }
            set movement [expr {[current_at $new $time] - [current_at $old $time]}]
            set relative [expr {$movement / $peak}]
            if {$largest eq "" || abs($relative) > abs([dict get $largest relative])} {
                set largest [dict create relative $relative time $time \
                    slew [dict get $old slew] load [dict get $old load]]
            }
        }
    }
    return [dict create status information kind ccs points [llength $before] largest $largest]
}

# Current of a vector at a time inside its span, linear between samples
proc movement::current_at {vector time} {
    set times [dict get $vector times]
    set currents [dict get $vector currents]
    for {set k 1} {$k < [llength $times]} {incr k} {
        set right [lindex $times $k]
        if {$time <= $right} {
            set left [lindex $times $k-1]
            set share [expr {($time - $left) / double($right - $left)}]
            return [expr {(1 - $share) * [lindex $currents $k-1] + $share * [lindex $currents $k]}]
        }
    }
    return [lindex $currents end]
}

# Both libraries, every table: {rows {{KEY RESULT} ...} failures {LINE ...}}
proc movement::compare {before_path after_path} {
    set before [read $before_path]
    set after [read $after_path]
    set keys [dict keys $before]
    foreach key [dict keys $after] {
        if {![dict exists $before $key]} {
            lappend keys $key
        }
    }
    set rows {}
    set failures {}
    foreach key $keys {
        set old [expr {[dict exists $before $key] ? [dict get $before $key] : ""}]
        set new [expr {[dict exists $after $key] ? [dict get $after $key] : ""}]
        set result [compare_table $old $new]
        lappend rows [list $key $result]
        set name [key_text $key]
        switch -- [dict get $result status] {
            before_only {lappend failures "$name: only in [library_name $before_path]"}
            after_only {lappend failures "$name: only in [library_name $after_path]"}
            indices {lappend failures "$name: indices differ ([dict get $result detail])"}
            beyond {
                set point [dict get $result beyond]
                lappend failures [format "%s: moved %+g %s at %s, beyond its bound of %g" $name \
                    [rounded [dict get $point movement]] [dict get $movement::units [dict get $result kind]] \
                    [point_text $result $point] [rounded [dict get $point bound]]]
            }
        }
    }
    return [dict create rows $rows failures $failures]
}

# Text

proc movement::key_text {key} {
    lassign $key cell pin arc table
    set parts [list $cell $pin]
    if {$arc ne ""} {
        lappend parts $arc
    }
    lappend parts $table
    return [join $parts " / "]
}

# Differences of values written to 6 decimals, without the subtraction's noise
proc movement::rounded {value} {
    return [expr {double(round($value * 1e6)) / 1e6}]
}

# Index values of a point. A 1-D table holds its one index along its one row.
proc movement::point_text {result point} {
    variable axis_names
    set variables [dict get $result variables]
    switch -- [llength $variables] {
        0 {return "the pin"}
        1 {set positions [list [dict get $point column]]}
        default {set positions [list [dict get $point row] [dict get $point column]]}
    }
    set parts {}
    set number 0
    foreach variable $variables position $positions {
        incr number
        set name [expr {[dict exists $axis_names $variable] ? [dict get $axis_names $variable] : $variable}]
        lappend parts "$name [lindex [dict get $result index_$number] $position]"
    }
    return [join $parts ", "]
}

# A library's name in the report: its path inside the project, else its file name
proc movement::library_name {path} {
    variable root
    set parts [file split [file normalize $path]]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return [file tail $path]
}

proc movement::report {before_path after_path comparison run} {
    variable units
    variable constraint_bound
    variable delay_floor
    variable share
    set percent [format %g [expr {100 * $share}]]
    set before_name [library_name $before_path]
    set after_name [library_name $after_path]
    set lines [list "# Table movement: $after_name against $before_name" ""]
    lappend lines "Made by \`allcorner movement\` (lib/movement.tcl), run: $run. $before_name is the committed library and $after_name the rebuilt one. Each row is one table of one cell, pin and timing arc, and gives its largest movement (rebuilt minus committed) and where it lies."
    lappend lines "" "A constraint may move by $constraint_bound ps, a delay or slew by $percent % of the committed value or $delay_floor ps, whichever is larger, and a pin capacitance or a C1 or C2 value by $percent % of the committed value. Since a delay's bound depends on its value, the largest share of the bound can lie at another point than the largest movement. A table in one library only, or with other indices, fails as well."
    lappend lines "" "The CCS output current vectors have no bound. Their row gives the largest difference of the two currents as a share of the committed vector's peak current, over the times of both vectors inside both their spans, for information."
    lappend lines "" "| cell | pin | arc | table | points | largest movement | at | committed value there | bound there | largest share of bound | result |"
    lappend lines "| --- | --- | --- | --- | ---: | ---: | --- | ---: | ---: | ---: | --- |"
    foreach row [dict get $comparison rows] {
        lassign $row key result
        lassign $key cell pin arc table
        if {$arc eq ""} {
            set arc "-"
        }
        set status [dict get $result status]
        switch -- $status {
            before_only - after_only {
                set side [expr {$status eq "before_only" ? $before_name : $after_name}]
                lappend lines "| $cell | $pin | $arc | $table | | | | | | | only in $side |"
            }
            indices {
                lappend lines "| $cell | $pin | $arc | $table | | | | | | | indices differ: [dict get $result detail] |"
            }
            information {
                set largest [dict get $result largest]
                lappend lines [format "| %s | %s | %s | %s | %d vectors | %+.2f %% of peak | slew %s, load %s, %s ps | | none | | information |" \
                    $cell $pin $arc $table [dict get $result points] [expr {100 * [dict get $largest relative]}] \
                    [dict get $largest slew] [dict get $largest load] [dict get $largest time]]
            }
            default {
                set largest [dict get $result largest]
                set worst [dict get $result worst]
                set unit [dict get $units [dict get $result kind]]
                lappend lines [format "| %s | %s | %s | %s | %d | %+g %s | %s | %g | %g | %.2f | %s |" \
                    $cell $pin $arc $table [dict get $result points] [rounded [dict get $largest movement]] $unit \
                    [point_text $result $largest] [dict get $largest old] [rounded [dict get $largest bound]] \
                    [dict get $worst share] [expr {$status eq "pass" ? "pass" : "BEYOND"}]]
            }
        }
    }
    set failures [dict get $comparison failures]
    lappend lines "" [verdict $comparison]
    if {[llength $failures]} {
        lappend lines "" "Tables beyond their bound or not alike:" ""
        foreach line $failures {
            lappend lines "- $line"
        }
    }
    return [join $lines \n]\n
}

proc movement::verdict {comparison} {
    set counts [dict create pass 0 beyond 0 before_only 0 after_only 0 indices 0 information 0]
    foreach row [dict get $comparison rows] {
        dict incr counts [dict get [lindex $row 1] status]
    }
    set failures [llength [dict get $comparison failures]]
    set bounded [expr {[dict get $counts pass] + [dict get $counts beyond]}]
    return "movement: [expr {$failures ? "FAIL" : "PASS"}], [llength [dict get $comparison rows]] tables,\
$bounded with a bound and [dict get $counts beyond] beyond it, [dict get $counts information] CCS groups for information,\
[expr {[dict get $counts before_only] + [dict get $counts after_only]}] in one library only, [dict get $counts indices] with other indices"
}
