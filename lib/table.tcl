# Liberty tables read from a kit::parse tree, and the one interpolation in them

package require Tcl 8.6
# Provided before kit is required, since kit's skeleton reads its index
# lines here and each package requires the other
package provide allcorner::table 1.0
package require allcorner::kit

namespace eval table {
    variable ccs_variables {input_net_transition total_output_net_capacitance time}
}

# Groups

# The one group of a kind below node whose names hold name
proc table::named {node kind name where file} {
    set found {}
    foreach child [kit::children $node group $kind] {
        if {$name in [lindex $child 2]} {
            lappend found $child
        }
    }
    if {![llength $found]} {
        error "no $kind $name in $where in $file"
    }
    if {[llength $found] > 1} {
        error "$kind $name appears [llength $found] times in $where in $file (lines [join [lmap node $found {lindex $node 3}] {, }])"
    }
    return [lindex $found 0]
}

proc table::cell {library name file} {
    named $library cell $name "the library" $file
}

proc table::pin {cell name file} {
    named $cell pin $name "cell [lindex $cell 2 0]" $file
}

# The one group of a kind directly below node, whatever its names
proc table::group {node kind where file} {
    set found [kit::children $node group $kind]
    if {[llength $found] != 1} {
        error "$where in $file has [llength $found] $kind groups instead of 1"
    }
    return [lindex $found 0]
}

# Timing groups of a pin, kept where related_pin and timing_type equal the
# values asked for. A group without the attribute is not kept.
proc table::arcs {pin file args} {
    if {[llength $args] % 2} {
        error "table::arcs takes -related PIN and -type TYPE, not '$args'"
    }
    set wanted [dict create]
    foreach {option value} $args {
        switch -- $option {
            -related {dict set wanted related_pin $value}
            -type {dict set wanted timing_type $value}
            default {error "table::arcs takes -related PIN and -type TYPE, not $option"}
        }
    }
    set arcs {}
    foreach timing [kit::children $pin group timing] {
        set keep 1
        dict for {name value} $wanted {
            set found [kit::children $timing simple $name]
            if {[llength $found] > 1} {
                error "timing group at line [lindex $timing 3] of pin [lindex $pin 2 0] in $file has $name [llength $found] times"
            }
            if {![llength $found] || [lindex $found 0 2] ne $value} {
                set keep 0
            }
        }
        if {$keep} {
            lappend arcs $timing
        }
    }
    return $arcs
}

# Index lines

# The index lines a group carries itself, {index_1 {..} ...} in file order.
# Each appears once, as one string of increasing plain numbers.
proc table::indices {node where file} {
    set result [dict create]
    foreach child [lindex $node 4] {
        lassign $child kind name arguments line
        if {$kind ne "complex" || ![regexp {^index_[123]$} $name]} {
            continue
        }
        if {[dict exists $result $name]} {
            error "$where in $file has $name twice (line $line)"
        }
        if {[llength $arguments] != 1} {
            error "$name of $where in $file has [llength $arguments] strings instead of 1 (line $line)"
        }
        set index [kit::number_list [lindex $arguments 0] "$name of $where" $file $line]
        increasing $index "$name of $where in $file line $line"
        dict set result $name $index
    }
    return $result
}

proc table::increasing {index what} {
    foreach earlier [lrange $index 0 end-1] later [lrange $index 1 end] {
        if {$later <= $earlier} {
            error "$what does not increase: $later follows $earlier"
        }
    }
}

# Templates

# lu_table_template and output_current_template groups of a library:
# NAME -> {variables {..} index_1 {..} index_2 {..} index_3 {..}}, an index
# the template leaves out being empty
proc table::templates {library file} {
    set templates [dict create]
    foreach node [lindex $library 4] {
        lassign $node kind type names line
        if {$kind ne "group" || $type ni {lu_table_template output_current_template}} {
            continue
        }
        if {[llength $names] != 1} {
            error "$type at line $line of $file has [llength $names] names instead of 1"
        }
        set name [lindex $names 0]
        set where "template $name"
        if {[dict exists $templates $name]} {
            error "$where is defined twice in $file (line $line)"
        }

        set variables {}
        foreach position {1 2 3} {
            set found [kit::children $node simple variable_$position]
            if {[llength $found] > 1} {
                error "$where in $file has variable_$position [llength $found] times"
            }
            if {[llength $found] && [llength $variables] < $position - 1} {
                error "$where in $file has variable_$position without variable_[expr {$position - 1}]"
            }
            if {[llength $found]} {
                lappend variables [lindex $found 0 2]
            }
        }
        if {![llength $variables]} {
            error "$where in $file has no variable_1"
        }

        set indices [indices $node $where $file]
        set template [dict create variables $variables]
        foreach position {1 2 3} {
            set index {}
            if {[dict exists $indices index_$position]} {
                if {$position > [llength $variables]} {
                    error "$where in $file has index_$position but [llength $variables] variables"
                }
                set index [dict get $indices index_$position]
            }
            dict set template index_$position $index
        }
        dict set templates $name $template
    }
    return $templates
}

# Tables

# A one- or two-dimensional table group:
# {template T where W variables {..} index_1 {..} ?index_2 {..}? values ROWS}.
# Index lines the table leaves out are its template's. A 2-D table has a
# row over index_2 for each index_1 value, a 1-D table one row over index_1.
proc table::read {library node where file} {
    set names [lindex $node 2]
    if {[llength $names] != 1} {
        error "$where in $file names [llength $names] templates instead of 1"
    }
    set name [lindex $names 0]
    set templates [templates $library $file]
    if {![dict exists $templates $name]} {
        error "$where in $file names template $name, which the library does not define"
    }
    set variables [dict get $templates $name variables]
    set size [llength $variables]
    if {$size > 2} {
        error "$where in $file is on template $name of $size variables, where 1 or 2 are read"
    }

    set table [dict create template $name where "$where in $file" variables $variables]
    set own [indices $node $where $file]
    foreach key [dict keys $own] {
        if {[string index $key end] > $size} {
            error "$where in $file has $key, but its template $name has $size variables"
        }
    }
    set position 0
    foreach index [template_indices $templates $name $own $where $file] {
        dict set table index_[incr position] $index
    }

    dict set table values [values $node $where $file]
    shape $table
    return $table
}

# The index lines of a table on template name, one list per variable of the
# template: the table's own (own holds index_N lines), else the template's
proc table::template_indices {templates name own where file} {
    if {![dict exists $templates $name]} {
        error "$where in $file names template $name, which the library does not define"
    }
    set template [dict get $templates $name]
    set indices {}
    for {set position 1} {$position <= [llength [dict get $template variables]]} {incr position} {
        if {[dict exists $own index_$position]} {
            set index [dict get $own index_$position]
        } else {
            set index [dict get $template index_$position]
        }
        if {![llength $index]} {
            error "$where in $file has no index_$position, nor has its template $name"
        }
        lappend indices $index
    }
    return $indices
}

# The rows of the one values line of a group, each a list of numbers
proc table::values {node where file} {
    set found [kit::children $node complex values]
    if {[llength $found] != 1} {
        error "$where in $file has [llength $found] values lines instead of 1"
    }
    lassign [lindex $found 0] kind name strings line
    lmap row $strings {
        kit::number_list $row "values of $where" $file $line
    }
}

# The one interpolation of a table from table::read, at point, a dict from
# each variable of the table to a value: linear in 1-D, bilinear in 2-D. A
# point outside an index is an error, never an extrapolation or a clamp.
proc table::lookup {table point} {
    if {![dict exists $table where]} {
        dict set table where table
    }
    set where [dict get $table where]
    set variables [dict get $table variables]
    if {[lsort [dict keys $point]] ne [lsort $variables] || [llength $variables] != [dict size $point]} {
        set template [expr {[dict exists $table template] ? " (template [dict get $table template])" : ""}]
        error "$where$template has variables [join $variables {, }], but the point gives [join [dict keys $point] {, }]"
    }
    set size [llength $variables]
    if {$size < 1 || $size > 2} {
        error "$where has [llength $variables] variables, where 1 or 2 are looked up"
    }

    shape $table
    set rows [dict get $table values]

    set segments {}
    set position 0
    foreach variable $variables {
        incr position
        lappend segments [segment [dict get $table index_$position] [dict get $point $variable] \
            "index_$position of $where"]
    }

    if {$size == 1} {
        lassign [lindex $segments 0] j v
        set row [lindex $rows 0]
        return [expr {(1 - $v) * [lindex $row $j] + $v * [lindex $row $j+1]}]
    }
    lassign [lindex $segments 0] i u
    lassign [lindex $segments 1] j v
    expr {(1 - $u) * (1 - $v) * [lindex $rows $i $j] + (1 - $u) * $v * [lindex $rows $i $j+1]
          + $u * (1 - $v) * [lindex $rows $i+1 $j] + $u * $v * [lindex $rows $i+1 $j+1]}
}

# A row over index_2 for each index_1 value in 2-D, one row over index_1 in
# 1-D, and nothing but numbers
proc table::shape {table} {
    set where [dict get $table where]
    set size [llength [dict get $table variables]]
    set rows [dict get $table values]
    set row_count [expr {$size == 1 ? 1 : [llength [dict get $table index_1]]}]
    set column_count [llength [dict get $table index_$size]]
    if {[llength $rows] != $row_count} {
        error "$where has [llength $rows] rows of values instead of $row_count"
    }
    foreach row $rows {
        if {[llength $row] != $column_count} {
            error "$where has a row of [llength $row] values for $column_count index_$size values"
        }
        foreach value $row {
            if {![kit::is_number $value]} {
                error "$where holds the value '$value', which is not a number"
            }
        }
    }
}

# Interval of an index that holds value, and the share of the way across it:
# {K SHARE} with index K <= value <= index K+1
proc table::segment {index value what} {
    if {[llength $index] < 2} {
        error "$what has [llength $index] values, fewer than two"
    }
    foreach item $index {
        if {![kit::is_number $item]} {
            error "$what holds '$item', which is not a number"
        }
    }
    increasing $index $what
    if {![kit::is_number $value]} {
        error "the point gives '$value' on $what, which is not a number"
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "$value lies outside $what ([lindex $index 0] to [lindex $index end])"
    }
    set last [expr {[llength $index] - 2}]
    for {set k 0} {$k < $last} {incr k} {
        if {$value <= [lindex $index $k+1]} {
            break
        }
    }
    set low [lindex $index $k]
    set high [lindex $index $k+1]
    list $k [expr {($value - $low) / double($high - $low)}]
}

# CCS vectors

# The vectors of the one timing group of a pin that holds output_current_EDGE,
# as {slew S load C reference_time R times {..} currents {..}} sorted by
# slew, then load. Every slew must have a vector at every load.
proc table::vectors {library cell pin edge file args} {
    if {$edge ni {rise fall}} {
        error "table::vectors takes edge rise or fall, not '$edge'"
    }
    if {[llength $args] && ([llength $args] != 2 || [lindex $args 0] ne "-related")} {
        error "table::vectors takes -related PIN, not '$args'"
    }
    set pin_node [pin [cell $library $cell $file] $pin $file]
    set from [expr {[llength $args] ? " from [lindex $args 1]" : ""}]
    set where "output_current_$edge of pin $pin of cell $cell$from"

    set groups {}
    foreach arc [arcs $pin_node $file {*}$args] {
        set found [kit::children $arc group output_current_$edge]
        if {[llength $found] > 1} {
            error "timing group at line [lindex $arc 3] of pin $pin of cell $cell in $file has [llength $found] output_current_$edge groups"
        }
        lappend groups {*}$found
    }
    if {![llength $groups]} {
        error "no output_current_$edge vectors on pin $pin of cell $cell$from in $file"
    }
    if {[llength $groups] > 1} {
        error "$where in $file: [llength $groups] timing groups hold output_current_$edge (lines [join [lmap group $groups {lindex $group 3}] {, }])"
    }

    set templates [templates $library $file]
    set vectors {}
    set lines [dict create]
    foreach node [lindex $groups 0 4] {
        lassign $node kind name arguments line
        if {$kind ne "group" || $name ne "vector"} {
            error "$where in $file holds $kind $name at line $line, which is not a vector"
        }
        set vector [vector $templates $node "vector at line $line of $where" $file]
        set key [list [expr {double([dict get $vector slew])}] [expr {double([dict get $vector load])}]]
        if {[dict exists $lines $key]} {
            error "$where in $file has two vectors at slew [dict get $vector slew] and load [dict get $vector load] (lines [dict get $lines $key] and $line)"
        }
        dict set lines $key $line
        lappend vectors $vector
    }
    if {![llength $vectors]} {
        error "$where in $file holds no vectors"
    }

    # Full slew by load grid
    set loads [lsort -real -unique [lmap key [dict keys $lines] {lindex $key 1}]]
    foreach slew [lsort -real -unique [lmap key [dict keys $lines] {lindex $key 0}]] {
        foreach load $loads {
            if {![dict exists $lines [list $slew $load]]} {
                error "$where in $file has no vector at slew $slew and load $load, which other slews have"
            }
        }
    }

    # The dicts begin slew S load C, so the list indices sort them
    lsort -real -index 1 [lsort -real -index 3 $vectors]
}

# One vector group: {slew S load C reference_time R times {..} currents {..}}
proc table::vector {templates node where file} {
    variable ccs_variables
    set name [lindex $node 2 0]
    if {[llength [lindex $node 2]] != 1 || ![dict exists $templates $name]} {
        error "$where in $file names template '[lindex $node 2]', which the library does not define"
    }
    set variables [dict get $templates $name variables]
    if {[lsort $variables] ne [lsort $ccs_variables]} {
        error "$where in $file is on template $name of variables [join $variables {, }], not [join $ccs_variables {, }]"
    }

    foreach child [lindex $node 4] {
        lassign $child kind key arguments line
        if {!($kind eq "simple" && $key eq "reference_time")
                && !($kind eq "complex" && $key in {index_1 index_2 index_3 values})} {
            error "$where in $file holds $kind $key at line $line, which a vector does not take"
        }
    }
    set reference [kit::required $node reference_time $where $file]
    if {![kit::is_number $reference]} {
        error "reference_time of $where in $file is '$reference', which is not a number"
    }

    # The template's variable order says which index is which
    set indices [indices $node $where $file]
    set result [dict create]
    foreach variable $ccs_variables field {slew load times} {
        set key index_[expr {[lsearch -exact $variables $variable] + 1}]
        if {![dict exists $indices $key]} {
            error "$where in $file has no $key"
        }
        dict set result $field [dict get $indices $key]
    }
    foreach field {slew load} {
        if {[llength [dict get $result $field]] != 1} {
            error "$where in $file has [llength [dict get $result $field]] $field values instead of 1"
        }
    }
    set times [dict get $result times]
    if {[llength $times] < 2} {
        error "$where in $file has [llength $times] times, fewer than two"
    }

    set rows [values $node $where $file]
    if {[llength $rows] != 1} {
        error "values of $where in $file has [llength $rows] strings instead of 1"
    }
    set currents [lindex $rows 0]
    if {[llength $currents] != [llength $times]} {
        error "$where in $file has [llength $currents] currents for [llength $times] times"
    }
    dict create slew [dict get $result slew] load [dict get $result load] reference_time $reference \
        times $times currents $currents
}

# Receiver model

# The four receiver_capacitance tables of a pin, each on input_net_transition
# alone: {receiver_capacitance1_rise TABLE ...}
proc table::receiver {library cell pin file} {
    set where "pin $pin of $cell"
    set group [group [pin [table::cell $library $cell $file] $pin $file] receiver_capacitance $where $file]
    set tables [dict create]
    foreach name {receiver_capacitance1_rise receiver_capacitance1_fall
            receiver_capacitance2_rise receiver_capacitance2_fall} {
        set table [read $library [group $group $name "receiver_capacitance of $where" $file] "$name of $where" $file]
        if {[dict get $table variables] ne "input_net_transition"} {
            error "$name of $where in $file: template [dict get $table template] has variables [dict get $table variables], not input_net_transition"
        }
        dict set tables $name $table
    }
    return $tables
}
