# Unseen-point gates: the written library's tables against direct ngspice
# runs at points no table was built from. The gate reads the tables back
# from the Liberty text and measures the runs with its own code, so neither
# the writer nor the product's measurement stands between the two. This
# file holds the unseen-point list and the report helpers that the gates
# share.

package require allcorner::constraint
package require allcorner::gate_runs
package provide allcorner::gate 1.0

namespace eval gate {
    # Fields of a net of each kind
    variable net_fields {
        lumped {c}
        pi {cnear r cfar}
        line {r c sections}
    }
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable unseen_path [file join $root tests cases unseen.tcl]
    # Largest time step of a first run (ps)
    variable tmax 0.5
}

# The comment a merged library holds above a cell: its fragment's header
proc gate::cell_note {library_path cell} {
    set handle [open $library_path]
    set text [read $handle]
    close $handle
    set at [string first "cell ($cell)" $text]
    if {$at < 0} {
        error "no cell $cell in [file tail $library_path]"
    }
    set before [string range $text 0 $at]
    return [string range $before [string last "/*" $before] end]
}

# The tables the CI sample's list left out of a cell, from the note the
# merge keeps above it: {PIN/TYPE/TABLE ...}
proc gate::sample_left_out {library_path cell} {
    set found {}
    foreach line [split [cell_note $library_path $cell] \n] {
        if {![string match "left out by the CI sample's list*" [string trim $line]]} {
            continue
        }
        if {![regexp {^\s*left out by the CI sample's list: (\S.*\S)\s*$} $line -> items]} {
            error "[file tail $library_path]: garbled leave-out line of $cell: [string trim $line]"
        }
        foreach item [split $items ,] {
            set item [string trim $item]
            if {![regexp {^\w+/\w+/\w+$} $item]} {
                error "[file tail $library_path]: leave-out '$item' of $cell is not PIN/TYPE/TABLE"
            }
            lappend found $item
        }
    }
    return $found
}

# The receiver state of each input pin of a cell, as its fragment's header
# recorded it in the note the merge keeps above the cell: PIN -> {rise S
# fall S}. A cell without such a note, or with a garbled line, fails.
proc gate::receiver_states {library_path cell} {
    set states [dict create]
    foreach line [split [cell_note $library_path $cell] \n] {
        if {![string match "*receiver state of*" $line]} {
            continue
        }
        if {![regexp {receiver state of (\w+): rise (\w+), fall (\w+) \(} $line -> pin rise fall]} {
            error "[file tail $library_path]: garbled receiver state of $cell: [string trim $line]"
        }
        dict set states $pin [dict create rise $rise fall $fall]
    }
    if {![dict size $states]} {
        error "[file tail $library_path] records no receiver state of $cell"
    }
    return $states
}

# The fixed unseen points: tests/cases/unseen.tcl sets the dict 'unseen'
proc gate::unseen {{path {}}} {
    variable unseen_path
    if {$path eq ""} {
        set path $unseen_path
    }
    if {![file readable $path]} {
        error "unseen-point list $path is missing"
    }
    set unseen {}
    source $path
    if {![dict exists $unseen receiver]} {
        error "unseen-point list [file tail $path] has no receiver entry"
    }
    dict for {cell pins} [dict get $unseen receiver] {
        dict for {pin slews} $pins {
            if {![llength $slews]} {
                error "unseen-point list [file tail $path] has no slews for $cell $pin"
            }
            foreach slew $slews {
                if {![string is double -strict $slew] || $slew <= 0} {
                    error "unseen-point list [file tail $path]: slew '$slew' of $cell $pin is not a positive number"
                }
            }
        }
    }
    if {![dict exists $unseen constraint]} {
        error "unseen-point list [file tail $path] has no constraint entry"
    }
    check_unseen_constraint [dict get $unseen constraint] "unseen-point list [file tail $path]"
    if {![dict exists $unseen playback]} {
        error "unseen-point list [file tail $path] has no playback entry"
    }
    check_unseen_playback_shape [dict get $unseen playback] "unseen-point list [file tail $path]"
    return $unseen
}

# Counts of relative errors (%) in fixed bins, for the report
proc gate::histogram {errors edges} {
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $errors {
        set bin 0
        foreach edge $edges {
            if {$value >= $edge} {
                incr bin
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

# Rows of a Markdown histogram table, one a bin
proc gate::histogram_rows {values edges} {
    set counts [histogram $values $edges]
    set rows {}
    for {set k 0} {$k < [llength $counts]} {incr k} {
        if {$k == 0} {
            set label "below [lindex $edges 0]"
        } elseif {$k == [llength $edges]} {
            set label "[lindex $edges end] and above"
        } else {
            set label "[lindex $edges [expr {$k - 1}]] to [lindex $edges $k]"
        }
        lappend rows "| $label | [lindex $counts $k] |"
    }
    return $rows
}

# Shape of the constraint entry of an unseen-point list: CELL -> TYPE ->
# TABLE -> four {CONSTRAINED RELATED} slew pairs, all positive and distinct.
# Where each pair lies in the index is checked against the written table.
proc gate::check_unseen_constraint {entry where} {
    if {[catch {dict size $entry} size] || !$size} {
        error "$where: the constraint entry is empty or not a dict"
    }
    dict for {cell types} $entry {
        if {[catch {dict size $types} size] || !$size} {
            error "$where: the constraint entry of $cell is empty or not a dict"
        }
        dict for {type tables} $types {
            if {[catch {dict size $tables} size] || !$size} {
                error "$where: $type of $cell is empty or not a dict"
            }
            dict for {table pairs} $tables {
                constraint::table_roles $type $table
                set name "$type $table of $cell"
                if {[llength $pairs] != 4} {
                    error "$where: $name has [llength $pairs] slew pairs instead of 4"
                }
                foreach pair $pairs {
                    if {[llength $pair] != 2} {
                        error "$where: $name has a pair '$pair' that is not two slews"
                    }
                    foreach slew $pair {
                        if {![string is double -strict $slew] || $slew <= 0} {
                            error "$where: $name has a slew '$slew' that is not a positive number"
                        }
                    }
                }
                if {[llength [lsort -unique $pairs]] != [llength $pairs]} {
                    error "$where: $name lists a slew pair twice"
                }
            }
        }
    }
}

# Shape of the playback entry of an unseen-point list: CELL -> a list of
# cases {slew S net NET}, one of them with 'expect out_of_range'. Where
# each case lies on the cell's grid is checked against its CCS grid.
proc gate::check_unseen_playback_shape {entry where} {
    if {[catch {dict size $entry} size] || !$size} {
        error "$where: the playback entry is empty or not a dict"
    }
    dict for {cell cases} $entry {
        if {![llength $cases]} {
            error "$where: the playback entry of $cell has no cases"
        }
        foreach case $cases {
            check_playback_case $case "$where: playback case '$case' of $cell"
        }
    }
}

proc gate::check_playback_case {case where} {
    if {[catch {dict size $case}] || ![dict exists $case slew] || ![dict exists $case net]} {
        error "$where has no slew or no net"
    }
    foreach key [dict keys $case] {
        if {$key ni {slew net expect receiver}} {
            error "$where has an unknown field '$key'"
        }
    }
    if {[dict exists $case receiver] && [dict get $case receiver] ne "none"} {
        error "$where: receiver '[dict get $case receiver]' is not none"
    }
    set slew [dict get $case slew]
    if {![string is double -strict $slew] || $slew <= 0} {
        error "$where: slew '$slew' is not a positive number"
    }
    if {[dict exists $case expect] && [dict get $case expect] ne "out_of_range"} {
        error "$where: expect '[dict get $case expect]' is not out_of_range"
    }
    if {[catch {gate::net_total [dict get $case net]} message]} {
        error "$where: $message"
    }
}

# Interval of a sorted index that holds x strictly inside it, counted from
# 1, or 0
proc gate::interval {index x} {
    for {set k 1} {$k < [llength $index]} {incr k} {
        if {$x > [lindex $index [expr {$k - 1}]] && $x < [lindex $index $k]} {
            return $k
        }
    }
    return 0
}

# The misses of a report's items, one line each with its reasons, after a
# heading; nothing when every item passed
proc gate::miss_lines {items edge_label} {
    set reasons {}
    foreach item $items {
        if {![dict get $item pass]} {
            lappend reasons "- [dict get $item case] at [dict get $item slew] ps, $edge_label[dict get $item edge]: [join [dict get $item reasons] {; }]"
        }
    }
    if {![llength $reasons]} {
        return {}
    }
    return [list "" "Misses:" "" {*}$reasons]
}

# A report cell: the number in the format, or a dash when there is none
proc gate::report_number {value {format %.2f}} {
    if {$value eq ""} {
        return -
    }
    return [format $format $value]
}

# Total capacitance of a net (fF). A net is {kind lumped c C}, {kind pi
# cnear C1 r R cfar C2} or {kind line r R c C sections N}, in fF and kOhm.
proc gate::net_total {net} {
    variable net_fields
    if {[catch {dict size $net}] || ![dict exists $net kind]} {
        error "net '$net' is not a dict with a kind"
    }
    set kind [dict get $net kind]
    if {![dict exists $net_fields $kind]} {
        error "net kind '$kind' is not lumped, pi or line"
    }
    set fields [dict get $net_fields $kind]
    foreach key [dict keys $net] {
        if {$key ne "kind" && $key ni $fields} {
            error "$kind net has an unknown field '$key'"
        }
    }
    foreach field $fields {
        if {![dict exists $net $field]} {
            error "$kind net has no $field"
        }
        set value [dict get $net $field]
        if {![string is double -strict $value] || $value <= 0} {
            error "$field '$value' of the $kind net is not a positive number"
        }
    }
    switch -- $kind {
        lumped {return [expr {double([dict get $net c])}]}
        pi {return [expr {double([dict get $net cnear]) + [dict get $net cfar]}]}
        line {
            if {![string is integer -strict [dict get $net sections]]} {
                error "sections '[dict get $net sections]' of the line net is not a whole number"
            }
            return [expr {double([dict get $net c])}]
        }
    }
}

# The net as the load argument of the playback command line
proc gate::net_label {net} {
    switch -- [dict get $net kind] {
        lumped {return [dict get $net c]}
        pi {return pi:[join [list [dict get $net cnear] [dict get $net r] [dict get $net cfar]] ,]}
        line {return line:[join [list [dict get $net r] [dict get $net c] [dict get $net sections]] ,]}
    }
}

# SPICE lines of a net from node 'from'; every element and node it adds
# starts with prefix. Returns {lines LINES last NODE nodes NODES}, the
# receiver's node last and the added nodes in order.
proc gate::net_lines {net from prefix} {
    net_total $net
    set lines {}
    set nodes {}
    switch -- [dict get $net kind] {
        lumped {
            lappend lines [format "c%s0 %s 0 %.9gf" $prefix $from [dict get $net c]]
            set last $from
        }
        pi {
            set last ${prefix}1
            lappend lines [format "c%s0 %s 0 %.9gf" $prefix $from [dict get $net cnear]] \
                [format "r%s1 %s %s %.9gk" $prefix $from $last [dict get $net r]] \
                [format "c%s1 %s 0 %.9gf" $prefix $last [dict get $net cfar]]
            lappend nodes $last
        }
        line {
            set count [dict get $net sections]
            set r [expr {double([dict get $net r]) / $count}]
            set c [expr {double([dict get $net c]) / $count}]
            set last $from
            for {set k 1} {$k <= $count} {incr k} {
                lappend lines [format "r%s%d %s %s%d %.9gk" $prefix $k $last $prefix $k $r] \
                    [format "c%s%d %s%d 0 %.9gf" $prefix $k $prefix $k $c]
                set last $prefix$k
                lappend nodes $last
            }
        }
    }
    return [dict create lines $lines last $last nodes $nodes]
}
