# Library conventions and cell skeletons from the ASAP7 kit's TT Liberty

package require Tcl 8.6
# Provided first, since allcorner::table requires kit in turn
package provide allcorner::kit 1.0
package require allcorner::table

namespace eval kit {
    variable tree_cache [dict create]

    variable vt_of_flavour {R RVT L LVT SL SLVT}

    # One token per match.  The catch-all \S turns a stray character, an
    # unterminated string or an unterminated comment into a token that the
    # parser rejects, so nothing is skipped silently.
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.)*"|\\\r?\n|[{}();:,]|(?:[^\s{}();:,"\\/]|/(?!\*))+|\S}

    variable unit_patterns {
        time_unit               {^1(ps|ns)$}
        capacitive_load_unit    {^1(ff|pf)$}
        current_unit            {^1(mA|uA)$}
        voltage_unit            {^1(V|mV)$}
        leakage_power_unit      {^1(pW|nW|uW|mW)$}
        pulling_resistance_unit {^1(kohm|ohm)$}
    }

    variable percent_attributes {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }

    variable number_attributes {
        slew_derate_from_library nom_voltage nom_temperature nom_process
    }

    # Items of a cell that we read, and those we drop on purpose.  Anything
    # else stops the skeleton, so a new construct in the kit is never lost.
    variable pin_kept {
        direction function clock state_function internal_node
        max_capacitance max_transition related_power_pin related_ground_pin
        clock_gate_clock_pin clock_gate_enable_pin clock_gate_test_pin
        clock_gate_out_pin
    }
    variable pin_dropped {
        capacitance rise_capacitance fall_capacitance
        rise_capacitance_range fall_capacitance_range
        driver_waveform_rise driver_waveform_fall
        input_voltage output_voltage input_signal_level
        power_down_function internal_power
    }
    variable arc_kept {related_pin timing_type timing_sense when sdf_cond}
    variable cell_dropped {leakage_power}
    variable state_dropped {power_down_function}
}

# Cell names and files

proc kit::flavour {cell} {
    if {![regexp {_ASAP7_75t_(R|L|SL)$} $cell -> flavour]} {
        error "kit: cell $cell has no ASAP7 flavour suffix (_ASAP7_75t_R, _L or _SL)"
    }
    return $flavour
}

proc kit::liberty_path {flavour} {
    variable vt_of_flavour
    if {![dict exists $vt_of_flavour $flavour]} {
        error "kit: unknown flavour '$flavour' (expected R, L or SL)"
    }
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        error "kit: FLOW_HOME is not set, so the kit Liberty cannot be found"
    }
    set vt [dict get $vt_of_flavour $flavour]
    set folder [file join $::env(FLOW_HOME) platforms asap7 lib NLDM]
    set pattern asap7sc7p5t_SEQ_${vt}_TT_nldm_*.lib
    set matches [glob -nocomplain -directory $folder -types f $pattern]
    if {[llength $matches] != 1} {
        error "kit: expected exactly one $pattern in $folder, found [llength $matches]"
    }
    return [lindex $matches 0]
}

# Liberty parser
#
# A node is a list {kind name args line body}.  kind is simple, complex or
# group.  args is the value of a simple attribute, the argument list of a
# complex attribute or the names of a group.  body holds the child nodes of
# a group in file order.  Quoted strings lose their quotes and nothing else.

proc kit::parse {file} {
    variable tree_cache
    set path [file normalize $file]
    if {![file isfile $path]} {
        error "kit: Liberty file $file does not exist"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    # The cache compares the whole text, because a rewrite within the same
    # second can leave both mtime and size unchanged.
    if {[dict exists $tree_cache $path]} {
        lassign [dict get $tree_cache $path] cached_text tree
        if {$cached_text eq $text} {
            return $tree
        }
    }
    set tree [parse_text $text $file]
    dict set tree_cache $path [list $text $tree]
    return $tree
}

proc kit::parse_text {text file} {
    variable token_pattern

    # Newline offsets give the line of a token by bisection
    set newlines [list -1]
    foreach pair [regexp -all -inline -indices \n $text] {
        lappend newlines [lindex $pair 0]
    }

    # Tokens, without comments and line continuations
    set tokens {}
    set starts {}
    foreach pair [regexp -all -inline -indices $token_pattern $text] {
        lassign $pair first last
        set token [string range $text $first $last]
        if {[string match {/\**} $token] || ($last > $first && [string index $token 0] eq "\\")} {
            continue
        }
        if {$last == $first && ($token eq "\"" || ($token eq "/" && [string index $text $last+1] eq "*"))} {
            set line [expr {[lsearch -sorted -integer -bisect $newlines $first] + 1}]
            set what [expr {$token eq "/" ? "comment" : "quoted string"}]
            error "kit: syntax error in $file line $line: $what is not closed"
        }
        lappend tokens $token
        lappend starts $first
    }
    set count [llength $tokens]

    # Statements, with an explicit stack of open groups
    set stack {}
    set body {}
    set index 0
    while {$index < $count} {
        set token [lindex $tokens $index]
        set line [expr {[lsearch -sorted -integer -bisect $newlines [lindex $starts $index]] + 1}]

        if {$token eq "\}"} {
            if {![llength $stack]} {
                error "kit: syntax error in $file line $line: unmatched '\}'"
            }
            lassign [lindex $stack end] kind name args group_line parent_body
            set stack [lrange $stack 0 end-1]
            lappend parent_body [list group $name $args $group_line $body]
            set body $parent_body
            incr index
            if {$index < $count && [lindex $tokens $index] eq ";"} {
                incr index
            }
            continue
        }

        if {![word_token $token]} {
            error "kit: syntax error in $file line $line: expected an attribute or group name, found '$token'"
        }
        set name $token
        set next [lindex $tokens [incr index]]

        if {$next eq ":"} {
            set value [lindex $tokens [incr index]]
            if {$index >= $count || !([word_token $value] || [string_token $value])} {
                error "kit: syntax error in $file line $line: attribute $name has no value"
            }
            set value_end [expr {[lindex $starts $index] + [string length $value]}]
            lappend body [list simple $name [unquote $value] $line {}]
            incr index
            # Liberty lets a newline end a simple attribute; the R kit
            # file relies on this for a few area lines.
            if {[lindex $tokens $index] eq ";"} {
                incr index
            } elseif {$index < $count && ![ends_line $text $value_end [lindex $starts $index]]} {
                error "kit: syntax error in $file line $line: attribute $name is not ended by ';' or a newline"
            }
            continue
        }

        if {$next ne "("} {
            error "kit: syntax error in $file line $line: expected ':' or '(' after $name, found '$next'"
        }
        set args {}
        incr index
        if {[lindex $tokens $index] eq ")"} {
            incr index
        } else {
            while 1 {
                set argument [lindex $tokens $index]
                if {$index >= $count || !([word_token $argument] || [string_token $argument])} {
                    error "kit: syntax error in $file line $line: bad argument '$argument' in $name (...)"
                }
                lappend args [unquote $argument]
                set separator [lindex $tokens [incr index]]
                incr index
                if {$separator eq ")"} {
                    break
                }
                if {$separator ne ","} {
                    error "kit: syntax error in $file line $line: expected ',' or ')' in $name (...), found '$separator'"
                }
            }
        }

        set next [lindex $tokens $index]
        if {$next eq "\{"} {
            lappend stack [list group $name $args $line $body]
            set body {}
            incr index
        } elseif {$next eq ";"} {
            lappend body [list complex $name $args $line {}]
            incr index
        } else {
            error "kit: syntax error in $file line $line: expected '\{' or ';' after $name (...), found '$next'"
        }
    }

    if {[llength $stack]} {
        lassign [lindex $stack end] kind name args group_line
        error "kit: syntax error in $file: group $name ([join $args ,]) opened at line $group_line is not closed"
    }
    if {[llength $body] != 1 || [lindex $body 0 0] ne "group" || [lindex $body 0 1] ne "library"} {
        error "kit: $file does not hold exactly one library group"
    }
    return [lindex $body 0]
}

proc kit::ends_line {text from to} {
    set newline [string first \n $text $from]
    expr {$newline >= 0 && $newline < $to}
}

proc kit::word_token {token} {
    expr {$token ne "" && [string first [string index $token 0] "\{\}();:,\"\\"] < 0
          && ![string match /\\** $token]}
}

proc kit::string_token {token} {
    expr {[string length $token] >= 2 && [string index $token 0] eq "\""
          && [string index $token end] eq "\""}
}

proc kit::unquote {token} {
    if {[string_token $token]} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Tree access

proc kit::children {node kind {name *}} {
    set found {}
    foreach child [lindex $node 4] {
        if {[lindex $child 0] eq $kind && [string match $name [lindex $child 1]]} {
            lappend found $child
        }
    }
    return $found
}

# The value of a simple attribute that must be present exactly once
proc kit::required {node name where file} {
    set found [children $node simple $name]
    if {[llength $found] == 0} {
        error "kit: attribute $name is missing from $where in $file"
    }
    if {[llength $found] > 1} {
        error "kit: attribute $name appears [llength $found] times in $where in $file (line [lindex $found 1 3])"
    }
    return [lindex $found 0 2]
}

# Plain decimal numbers only; string is double would also take Inf, NaN
# and hexadecimal.
proc kit::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc kit::number_list {text what file line} {
    set numbers {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![is_number $item]} {
            error "kit: $what in $file line $line holds '$item', which is not a number"
        }
        lappend numbers $item
    }
    return $numbers
}

# Library conventions

proc kit::conventions {file} {
    variable unit_patterns
    variable percent_attributes
    variable number_attributes
    set library [parse $file]
    set where "the library group"
    set result [dict create]

    dict for {name pattern} $unit_patterns {
        if {$name eq "capacitive_load_unit"} {
            set found [children $library complex $name]
            if {[llength $found] != 1} {
                error "kit: attribute $name is missing from $where in $file"
            }
            set args [lindex $found 0 2]
            if {[llength $args] != 2} {
                error "kit: attribute $name in $file has [llength $args] arguments instead of 2"
            }
            set value [join [lmap part $args {string trim $part}] ""]
        } else {
            set value [required $library $name $where $file]
        }
        if {![regexp $pattern $value]} {
            error "kit: attribute $name in $file is '$value', which is not a unit we accept"
        }
        dict set result $name $value
    }

    foreach name $percent_attributes {
        set value [required $library $name $where $file]
        if {![is_number $value] || $value < 0 || $value > 100} {
            error "kit: attribute $name in $file is '$value', which is not a percentage"
        }
        dict set result $name $value
    }

    foreach name $number_attributes {
        set value [required $library $name $where $file]
        if {![is_number $value]} {
            error "kit: attribute $name in $file is '$value', which is not a number"
        }
        dict set result $name $value
    }

    set value [required $library delay_model $where $file]
    if {![regexp {^[a-z_]+$} $value]} {
        error "kit: attribute delay_model in $file is '$value', which is not a delay model name"
    }
    dict set result delay_model $value

    dict set result delay_variables \
        [template_variables $library {input_net_transition total_output_net_capacitance} delay_variables $file]
    dict set result constraint_variables \
        [template_variables $library {constrained_pin_transition related_pin_transition} constraint_variables $file]
    return $result
}

# Variable order of the two-dimensional lu_table_templates over one pair of
# variables.  Every such template must agree on the order.
proc kit::template_variables {library pair key file} {
    set orders {}
    foreach template [children $library group lu_table_template] {
        if {[llength [children $template simple variable_3]]} {
            continue
        }
        set first [children $template simple variable_1]
        set second [children $template simple variable_2]
        if {[llength $first] != 1 || [llength $second] != 1} {
            continue
        }
        set order [list [lindex $first 0 2] [lindex $second 0 2]]
        if {[lsort $order] eq [lsort $pair]} {
            lappend orders $order [lindex $template 3]
        }
    }
    if {![llength $orders]} {
        error "kit: $key missing from $file: no lu_table_template has variables [join $pair { and }]"
    }
    set order [lindex $orders 0]
    foreach {other line} $orders {
        if {$other ne $order} {
            error "kit: $key in $file: lu_table_template at line $line orders its variables as $other, another as $order"
        }
    }
    return $order
}

# Cell skeleton

proc kit::skeleton {file cell} {
    variable cell_dropped
    set library [parse $file]
    set found [children $library group cell]
    set cell_node {}
    foreach node $found {
        if {[lindex $node 2] eq [list $cell]} {
            if {[llength $cell_node]} {
                error "kit: cell $cell appears twice in $file"
            }
            set cell_node $node
        }
    }
    if {![llength $cell_node]} {
        error "kit: cell $cell is not in $file"
    }
    set where "cell $cell"

    set area [required $cell_node area $where $file]
    if {![is_number $area]} {
        error "kit: area of cell $cell in $file is '$area', which is not a number"
    }
    set gating {}
    set gating_nodes [children $cell_node simple clock_gating_integrated_cell]
    if {[llength $gating_nodes]} {
        set gating [required $cell_node clock_gating_integrated_cell $where $file]
    }

    set pg_pins [dict create]
    set pins [dict create]
    set states {}
    foreach node [lindex $cell_node 4] {
        lassign $node kind name args line
        switch -- $kind/$name {
            simple/area -
            simple/clock_gating_integrated_cell {}
            group/pg_pin {
                set pin [single_name $node $where $file]
                if {[dict exists $pg_pins $pin]} {
                    error "kit: pg_pin $pin appears twice in $where in $file (line $line)"
                }
                dict set pg_pins $pin [dict create \
                    pg_type [required $node pg_type "pg_pin $pin of $where" $file] \
                    voltage_name [required $node voltage_name "pg_pin $pin of $where" $file]]
            }
            group/pin {
                set pin [single_name $node $where $file]
                if {[dict exists $pins $pin]} {
                    error "kit: pin $pin appears twice in $where in $file (line $line)"
                }
                dict set pins $pin [pin_skeleton $node "pin $pin of $where" $file]
            }
            group/ff -
            group/latch -
            group/statetable {
                lappend states [state_skeleton $node $where $file]
            }
            default {
                if {!($kind eq "group" && $name in $cell_dropped)} {
                    error "kit: $where in $file holds $kind $name at line $line, which the skeleton does not know"
                }
            }
        }
    }
    if {![dict size $pins]} {
        error "kit: $where in $file has no pins"
    }

    return [dict create \
        cell $cell area $area file $file \
        pg_pins $pg_pins pins $pins state $states \
        clock_gating_integrated_cell $gating]
}

proc kit::single_name {node where file} {
    set names [lindex $node 2]
    if {[llength $names] != 1} {
        error "kit: [lindex $node 1] group at line [lindex $node 3] of $where in $file has [llength $names] names instead of 1"
    }
    return [lindex $names 0]
}

proc kit::pin_skeleton {pin where file} {
    variable pin_kept
    variable pin_dropped
    set result [dict create direction [required $pin direction $where $file]]
    set arcs {}
    foreach node [lindex $pin 4] {
        lassign $node kind name args line
        if {$kind eq "simple" && $name in $pin_kept} {
            set value [required $pin $name $where $file]
            if {$name in {max_capacitance max_transition} && ![is_number $value]} {
                error "kit: $name of $where in $file is '$value', which is not a number"
            }
            dict set result $name $value
        } elseif {$kind eq "group" && $name eq "timing"} {
            lappend arcs [arc_skeleton $node "timing group at line $line of $where" $file]
        } elseif {$name ni $pin_dropped} {
            error "kit: $where in $file holds $kind $name at line $line, which the skeleton does not know"
        }
    }
    dict set result arcs $arcs
    return $result
}

proc kit::arc_skeleton {timing where file} {
    variable arc_kept
    set result [dict create related_pin [required $timing related_pin $where $file]]
    set tables [dict create]
    foreach node [lindex $timing 4] {
        lassign $node kind name args line
        if {$kind eq "simple" && $name in $arc_kept} {
            dict set result $name [required $timing $name $where $file]
        } elseif {$kind eq "group"} {
            if {[dict exists $tables $name]} {
                error "kit: $where in $file has two $name tables (line $line)"
            }
            dict set tables $name [table_skeleton $node "$name table at line $line of $where" $file]
        } else {
            error "kit: $where in $file holds $kind $name at line $line, which the skeleton does not know"
        }
    }
    dict set result tables $tables
    return $result
}

proc kit::table_skeleton {table where file} {
    set names [lindex $table 2]
    if {[llength $names] != 1} {
        error "kit: $where in $file names [llength $names] templates instead of 1"
    }
    foreach node [lindex $table 4] {
        lassign $node kind name args line
        if {!($kind eq "complex" && $name in {index_1 index_2 values})} {
            error "kit: $where in $file holds $kind $name at line $line, which the skeleton does not know"
        }
    }
    set indices [table::indices $table $where $file]
    if {![dict exists $indices index_1]} {
        error "kit: $where in $file has no index_1"
    }
    return [dict merge [dict create template [lindex $names 0]] $indices]
}

proc kit::state_skeleton {state where file} {
    variable state_dropped
    lassign $state kind type names line body
    set attributes [dict create]
    foreach node $body {
        lassign $node kind name args attribute_line
        if {$kind ne "simple"} {
            error "kit: $type group at line $line of $where in $file holds $kind $name, which the skeleton does not know"
        }
        if {$name in $state_dropped} {
            continue
        }
        if {[dict exists $attributes $name]} {
            error "kit: $type group at line $line of $where in $file has $name twice (line $attribute_line)"
        }
        dict set attributes $name $args
    }
    return [dict create type $type names $names attrs $attributes]
}

# Roles of a flip-flop

# One input pin named by a state attribute, with or without a leading !:
# {NEGATED PIN}
proc kit::state_pin {skeleton attribute value} {
    set cell [dict get $skeleton cell]
    if {![regexp {^\s*(!?)\s*\(?\s*([A-Za-z_][A-Za-z0-9_]*)\s*\)?\s*$} $value -> negated pin]} {
        error "kit: $attribute '$value' of $cell is not one pin or its negation"
    }
    if {![dict exists $skeleton pins $pin] || [dict get $skeleton pins $pin direction] ne "input"} {
        error "kit: $attribute '$value' of $cell names $pin, which is not an input pin"
    }
    return [list [expr {$negated eq "!"}] $pin]
}

# Clock, data and output of a cell with one ff group: the clock pin and
# the edge it captures on, the data pin, the output pin and whether the
# output shows the captured data inverted
proc kit::flop_roles {skeleton} {
    set cell [dict get $skeleton cell]
    set flops [lmap group [dict get $skeleton state] {
        if {[dict get $group type] ne "ff"} continue
        set group
    }]
    if {[llength $flops] != 1} {
        error "kit: $cell has [llength $flops] ff groups, not one"
    }
    set flop [lindex $flops 0]
    foreach attribute {clocked_on next_state} {
        if {![dict exists $flop attrs $attribute]} {
            error "kit: the ff group of $cell has no $attribute"
        }
    }
    lassign [state_pin $skeleton clocked_on [dict get $flop attrs clocked_on]] clock_negated clock
    lassign [state_pin $skeleton next_state [dict get $flop attrs next_state]] data_negated data
    if {$clock eq $data} {
        error "kit: $cell clocks and captures the same pin $clock"
    }

    set outputs [lmap {pin fields} [dict get $skeleton pins] {
        if {[dict get $fields direction] ne "output"} continue
        set pin
    }]
    if {[llength $outputs] != 1} {
        error "kit: $cell has [llength $outputs] output pins, not one"
    }
    set output [lindex $outputs 0]
    if {![dict exists $skeleton pins $output function]} {
        error "kit: output $output of $cell has no function"
    }
    set function [dict get $skeleton pins $output function]
    if {![regexp {^\s*(!?)\s*\(?\s*([A-Za-z_][A-Za-z0-9_]*)\s*\)?\s*$} $function -> output_negated variable]} {
        error "kit: function '$function' of $output of $cell is not a state variable"
    }
    lassign [dict get $flop names] state complement
    if {$variable eq $state} {
        set inverted 0
    } elseif {$variable eq $complement} {
        set inverted 1
    } else {
        error "kit: function '$function' of $output of $cell names neither $state nor $complement"
    }
    set inverted [expr {$inverted ^ $data_negated ^ ($output_negated eq "!")}]
    return [dict create clock $clock edge [expr {$clock_negated ? "fall" : "rise"}] \
        data $data output $output inverted $inverted]
}

# Build outputs

proc kit::write_build {cell build_dir} {
    set flavour [flavour $cell]
    set file [liberty_path $flavour]
    set conventions [conventions $file]
    set skeleton [skeleton $file $cell]

    set folder [file join $build_dir kit]
    file mkdir $folder
    set header "# Written by lib/kit.tcl from [file tail $file]"

    set conventions_path [file join $folder conventions_$flavour.tcl]
    set text "$header\ndict create \\\n"
    set lines {}
    dict for {key value} $conventions {
        lappend lines "    [list $key $value]"
    }
    append text [join $lines " \\\n"] \n
    write_text $conventions_path $text

    set skeleton_path [file join $folder $cell.skeleton]
    write_text $skeleton_path "$header\n[format_skeleton $skeleton]"
    return [list $conventions_path $skeleton_path]
}

proc kit::write_text {path text} {
    set channel [open $path.tmp w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file rename -force $path.tmp $path
}

# The skeleton as a dict create command, one item a line.  Leaves go
# through list quoting, so sourcing the text gives back the same values.
proc kit::format_skeleton {skeleton} {
    set lines {}
    foreach key {cell area file clock_gating_integrated_cell} {
        lappend lines "    [list $key [dict get $skeleton $key]]"
    }

    set block "    pg_pins \{"
    dict for {pin fields} [dict get $skeleton pg_pins] {
        append block "\n        [list $pin $fields]"
    }
    lappend lines "$block\n    \}"

    set block "    state \{"
    foreach state [dict get $skeleton state] {
        append block "\n        \{[list type [dict get $state type] names [dict get $state names]]"
        append block "\n            attrs \{"
        dict for {name value} [dict get $state attrs] {
            append block "\n                [list $name $value]"
        }
        append block "\n            \}\n        \}"
    }
    lappend lines "$block\n    \}"

    set block "    pins \{"
    dict for {pin fields} [dict get $skeleton pins] {
        append block "\n        [list $pin] \{"
        dict for {name value} $fields {
            if {$name ne "arcs"} {
                append block "\n            [list $name $value]"
            }
        }
        append block "\n            arcs \{"
        foreach arc [dict get $fields arcs] {
            append block "\n                \{"
            dict for {name value} $arc {
                if {$name ne "tables"} {
                    append block "\n                    [list $name $value]"
                }
            }
            append block "\n                    tables \{"
            dict for {table fields} [dict get $arc tables] {
                append block "\n                        [list $table $fields]"
            }
            append block "\n                    \}\n                \}"
        }
        append block "\n            \}\n        \}"
    }
    lappend lines "$block\n    \}"

    return "dict create \\\n[join $lines " \\\n"]\n"
}
