# Liberty fragments per cell and corner, and their merge into one library

package provide allcorner::liberty 1.0

namespace eval liberty {
    variable fragment_limit 50000
    variable ccs_template ccs_current
}

proc liberty::number {value} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    set text [format %.5g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc liberty::numbers {values} {
    return [join [lmap value $values {number $value}] ", "]
}

proc liberty::quoted {text} {
    return "\"$text\""
}

# Template name from its grid, so each distinct grid gets its own template
proc liberty::template_name {kind index_1 index_2} {
    set tag [lmap value [list [lindex $index_1 end] [lindex $index_2 end]] {
        string map {. p} [number $value]
    }]
    return [format %s_%dx%d_%s_%s $kind [llength $index_1] [llength $index_2] {*}$tag]
}

proc liberty::table {indent name template index_1 index_2 rows} {
    if {[llength $rows] != [llength $index_1]} {
        error "table $name has [llength $rows] rows for [llength $index_1] index values"
    }
    set pad [string repeat " " $indent]
    set text "$pad$name ($template) \{\n"
    append text "$pad  index_1 (\"[numbers $index_1]\");\n"
    if {[llength $index_2]} {
        append text "$pad  index_2 (\"[numbers $index_2]\");\n"
    }
    set lines {}
    foreach row $rows {
        if {[llength $index_2] && [llength $row] != [llength $index_2]} {
            error "table $name has a row of [llength $row] values for [llength $index_2] index values"
        }
        lappend lines "$pad    \"[numbers $row]\""
    }
    append text "$pad  values ( \\\n[join $lines ", \\\n"] \\\n$pad  );\n"
    append text "$pad\}\n"
    return $text
}

proc liberty::vector {indent template vector} {
    set pad [string repeat " " $indent]
    foreach key {slew load reference_time times currents} {
        if {![dict exists $vector $key]} {
            error "CCS vector has no $key"
        }
    }
    if {[llength [dict get $vector times]] != [llength [dict get $vector currents]]} {
        error "CCS vector has unequal times and currents"
    }
    set text "$pad  vector ($template) \{\n"
    append text "$pad    reference_time : [number [dict get $vector reference_time]];\n"
    append text "$pad    index_1 (\"[number [dict get $vector slew]]\");\n"
    append text "$pad    index_2 (\"[number [dict get $vector load]]\");\n"
    append text "$pad    index_3 (\"[numbers [dict get $vector times]]\");\n"
    append text "$pad    values (\"[numbers [dict get $vector currents]]\");\n"
    append text "$pad  \}\n"
    return $text
}

proc liberty::attribute {indent name value {quote 0}} {
    set pad [string repeat " " $indent]
    if {$quote} {
        set value [quoted $value]
    }
    return "$pad$name : $value;\n"
}

# One cell group with the skeleton's function and the measured tables.
#   measured: pins {PIN {capacitance C rise_capacitance C ... }}
#             arcs {KEY {pin PIN arc INDEX tables {NAME {index_1 I index_2 I values ROWS}}
#                        ccs {rise VECTORS fall VECTORS}}}
# Returns {text TEXT templates TEMPLATES}.
proc liberty::cell {skeleton measured} {
    variable ccs_template
    set templates [dict create]
    set cell [dict get $skeleton cell]
    set text "cell ($cell) \{\n"
    append text [attribute 2 area [number [dict get $skeleton area]]]
    if {[dict get $skeleton clock_gating_integrated_cell] ne ""} {
        append text [attribute 2 clock_gating_integrated_cell [dict get $skeleton clock_gating_integrated_cell] 1]
    }
    dict for {name pg} [dict get $skeleton pg_pins] {
        append text "  pg_pin ($name) \{\n"
        append text [attribute 4 pg_type [dict get $pg pg_type]]
        append text [attribute 4 voltage_name [dict get $pg voltage_name] 1]
        append text "  \}\n"
    }

    set arcs [dict create]
    if {[dict exists $measured arcs]} {
        set arcs [dict get $measured arcs]
    }
    dict for {pin data} [dict get $skeleton pins] {
        append text "  pin ($pin) \{\n"
        append text [attribute 4 direction [dict get $data direction]]
        foreach key {clock function state_function internal_node related_power_pin related_ground_pin
                clock_gate_clock_pin clock_gate_enable_pin clock_gate_test_pin clock_gate_out_pin
                max_capacitance max_transition} {
            if {[dict exists $data $key]} {
                set quote [expr {$key in {function state_function}}]
                append text [attribute 4 $key [dict get $data $key] $quote]
            }
        }
        if {[dict get $data direction] eq "input"} {
            if {![dict exists $measured pins $pin]} {
                error "input pin $pin of $cell has no measured capacitance"
            }
            set caps [dict get $measured pins $pin]
            foreach key {capacitance rise_capacitance fall_capacitance} {
                append text [attribute 4 $key [number [dict get $caps $key]]]
            }
            foreach key {rise_capacitance_range fall_capacitance_range} {
                append text "    $key ([numbers [dict get $caps $key]]);\n"
            }
        }
        set index 0
        foreach arc [dict get $data arcs] {
            set key $pin/$index
            incr index
            if {![dict exists $arcs $key]} {
                continue
            }
            set found [dict get $arcs $key]
            append text "    timing () \{\n"
            foreach name {related_pin timing_sense timing_type when sdf_cond} {
                if {[dict exists $arc $name]} {
                    set quote [expr {$name in {related_pin when sdf_cond}}]
                    append text [attribute 6 $name [dict get $arc $name] $quote]
                }
            }
            dict for {table values} [dict get $found tables] {
                set index_1 [dict get $values index_1]
                set index_2 [dict get $values index_2]
                set kind [expr {[string match *constraint $table] ? "constraint" : "delay"}]
                set template [template_name $kind $index_1 $index_2]
                if {$kind eq "delay"} {
                    set variables {input_net_transition total_output_net_capacitance}
                } else {
                    set variables {constrained_pin_transition related_pin_transition}
                }
                dict set templates $template [dict create type lu_table_template \
                    variables $variables index_1 $index_1 index_2 $index_2]
                append text [table 6 $table $template $index_1 $index_2 [dict get $values values]]
            }
            if {[dict exists $found ccs]} {
                dict set templates $ccs_template [dict create type output_current_template \
                    variables {input_net_transition total_output_net_capacitance time}]
                foreach edge {rise fall} {
                    if {![dict exists $found ccs $edge]} {
                        error "arc $key of $cell has no output_current_$edge"
                    }
                    append text "      output_current_$edge () \{\n"
                    foreach vector [dict get $found ccs $edge] {
                        append text [vector 6 $ccs_template $vector]
                    }
                    append text "      \}\n"
                }
            }
            append text "    \}\n"
        }
        append text "  \}\n"
    }

    foreach group [dict get $skeleton state] {
        set type [dict get $group type]
        append text "  $type ([join [dict get $group names] ,]) \{\n"
        dict for {name value} [dict get $group attrs] {
            if {$type eq "statetable" && $name eq "table"} {
                append text "    table : \"$value\";\n"
            } else {
                append text [attribute 4 $name $value 1]
            }
        }
        append text "  \}\n"
    }
    append text "\}\n"
    return [dict create text $text templates $templates]
}

# A fragment is a cell group with a comment that names what made it and the
# templates it uses, which the merge collects
proc liberty::fragment {path skeleton measured corner_name header} {
    variable fragment_limit
    set cell [cell $skeleton $measured]
    set text "/* [dict get $skeleton cell] at $corner_name, written by lib/liberty.tcl\n"
    foreach line $header {
        append text "   $line\n"
    }
    append text "   templates [list [dict get $cell templates]]\n*/\n"
    append text [dict get $cell text]
    check_size $path $text
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc liberty::check_size {path text} {
    variable fragment_limit
    set size [string length [encoding convertto utf-8 $text]]
    if {$size > $fragment_limit} {
        error "fragment [file tail $path] is $size bytes, over the $fragment_limit-byte limit"
    }
    return $size
}

proc liberty::read_fragment {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^   templates (.*)$} $text -> templates] || [catch {llength $templates}]} {
        error "fragment [file tail $path] has no templates line"
    }
    set body [string range $text [expr {[string first "*/\n" $text] + 3}] end]
    if {![regexp {^cell \(} $body]} {
        error "fragment [file tail $path] holds no cell group"
    }
    return [dict create templates [lindex $templates 0] text $body]
}

proc liberty::unit_pair {unit} {
    if {![regexp {^([0-9.]+)([A-Za-z]+)$} $unit -> scale name]} {
        error "unit '$unit' is not a number and a unit"
    }
    return [list $scale $name]
}

# The merged library of one corner
proc liberty::merge {path library conventions corner fragments generator} {
    set templates [dict create]
    set cells {}
    foreach fragment $fragments {
        set data [read_fragment $fragment]
        dict for {name template} [dict get $data templates] {
            if {[dict exists $templates $name] && [dict get $templates $name] ne $template} {
                error "template $name differs between fragments"
            }
            dict set templates $name $template
        }
        lappend cells [dict get $data text]
    }
    if {![llength $cells]} {
        error "no fragments to merge for $library"
    }
    set vdd [dict get $corner vdd]
    set text "/* Generated by $generator from allcorner_ccs's own ngspice runs. Do not edit. */\n"
    append text "library ($library) \{\n"
    append text [attribute 2 comment "Re-characterised ASAP7 cells at corner [dict get $corner name]: [dict get $corner card], [number $vdd] V, [number [dict get $corner temp]] C" 1]
    append text [attribute 2 delay_model [dict get $conventions delay_model]]
    foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        append text [attribute 2 $key [dict get $conventions $key] 1]
    }
    lassign [unit_pair [dict get $conventions capacitive_load_unit]] scale unit
    append text "  capacitive_load_unit ($scale, $unit);\n"
    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        append text [attribute 2 $key [number [dict get $conventions $key]]]
    }
    append text [attribute 2 nom_process [number [dict get $conventions nom_process]]]
    append text [attribute 2 nom_temperature [number [dict get $corner temp]]]
    append text [attribute 2 nom_voltage [number $vdd]]
    append text "  voltage_map (VDD, [number $vdd]);\n"
    append text "  voltage_map (VSS, 0);\n"
    append text "  operating_conditions ([dict get $corner name]) \{\n"
    append text [attribute 4 process [number [dict get $conventions nom_process]]]
    append text [attribute 4 temperature [number [dict get $corner temp]]]
    append text [attribute 4 voltage [number $vdd]]
    append text "  \}\n"
    append text [attribute 2 default_operating_conditions [dict get $corner name]]
    foreach name [lsort [dict keys $templates]] {
        set template [dict get $templates $name]
        append text "  [dict get $template type] ($name) \{\n"
        set number 1
        foreach variable [dict get $template variables] {
            append text [attribute 4 variable_$number $variable]
            incr number
        }
        if {[dict exists $template index_1]} {
            append text "    index_1 (\"[numbers [dict get $template index_1]]\");\n"
            if {[llength [dict get $template index_2]]} {
                append text "    index_2 (\"[numbers [dict get $template index_2]]\");\n"
            }
        }
        append text "  \}\n"
    }
    foreach cell $cells {
        foreach line [split [string trimright $cell \n] \n] {
            append text "  $line\n"
        }
    }
    append text "\}\n"
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
