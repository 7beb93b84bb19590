# Liberty fragments per cell and corner, and their merge into one library

package require allcorner::kit
package require allcorner::vector
package provide allcorner::liberty 1.0

namespace eval liberty {
    variable fragment_limit 50000
    variable ccs_template ccs_current

    # Number formats by kind: decimals, least and greatest printed value, unit.
    # The range bounds the printed width, so the size budget of a fragment
    # holds for any value the writer accepts.
    variable formats {
        time        {2 0 99999.99 ps}
        current     {6 -9.999999 9.999999 mA}
        delay       {3 -999.999 9999.999 ps}
        constraint  {1 -999.9 999.9 ps}
        capacitance {4 0 99.9999 fF}
        index       {4 0 9999.9999 {}}
        area        {6 0 9999.999999 um2}
        voltage     {6 0 9.999999 V}
        temperature {2 -999.99 999.99 C}
        ratio       {4 -9999.9999 9999.9999 {}}
    }

    # The formats above are in these units
    variable units {
        time_unit 1ps capacitive_load_unit 1ff current_unit 1mA voltage_unit 1V
    }

    variable driver_tables {cell_rise cell_fall rise_transition fall_transition}

    # Our own timing attributes: the driver capacitance of each CCS edge
    # (fF), which the playback puts behind the vectors
    variable defines {
        {allcorner_driver_capacitance_rise timing float}
        {allcorner_driver_capacitance_fall timing float}
    }
    variable constraint_tables {rise_constraint fall_constraint}
    variable receiver_tables {
        receiver_capacitance1_rise receiver_capacitance1_fall
        receiver_capacitance2_rise receiver_capacitance2_fall
    }
}

# Numbers

proc liberty::number {value kind} {
    variable formats
    if {![dict exists $formats $kind]} {
        error "liberty: no number format for kind '$kind'"
    }
    lassign [dict get $formats $kind] decimals least greatest unit
    if {![kit::is_number $value]} {
        error "liberty: $kind '$value' is not a number"
    }
    # scan reads 010 as ten, where expr would read it as octal
    scan $value %f parsed
    set text [format %.${decimals}f $parsed]
    scan $text %f printed
    # Index values are the kit's grid, which a rounding would shift unseen
    if {$kind eq "index" && abs($printed - $parsed) > 1e-9} {
        error "liberty: index $value has more than $decimals decimals"
    }
    if {$printed < $least || $printed > $greatest} {
        error "liberty: $kind $value[expr {$unit eq "" ? "" : " $unit"}] is outside $least .. $greatest"
    }
    if {$decimals > 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc liberty::numbers {values kind} {
    return [join [lmap value $values {number $value $kind}] ", "]
}

proc liberty::quoted {text} {
    return "\"$text\""
}

proc liberty::attribute {indent name value {quote 0}} {
    set pad [string repeat " " $indent]
    if {$quote} {
        set value [quoted $value]
    }
    return "$pad$name : $value;\n"
}

# Templates

# One template per distinct grid, named by its kind, size and last values
proc liberty::template_name {kind index_1 index_2} {
    set tags [lmap value [list [lindex $index_1 end] {*}[lrange $index_2 end end]] {
        string map {. p} $value
    }]
    set size [llength $index_1]
    if {[llength $index_2]} {
        append size x[llength $index_2]
    }
    return [join [list $kind $size {*}$tags] _]
}

# Adds the template of a table's grid to the dict in templates_var and
# returns its name; a name already held by another grid fails, since the
# tables on that name leave their index lines out
proc liberty::template {templates_var kind variables index_1 index_2} {
    upvar 1 $templates_var templates
    set index_1 [lmap value $index_1 {number $value index}]
    set index_2 [lmap value $index_2 {number $value index}]
    set name [template_name $kind $index_1 $index_2]
    set template [dict create type lu_table_template variables $variables \
        index_1 $index_1 index_2 $index_2]
    if {[dict exists $templates $name] && [dict get $templates $name] ne $template} {
        error "liberty: template $name stands for two grids:\n  [dict get $templates $name]\n  $template"
    }
    dict set templates $name $template
    return $name
}

# A lookup table. An index line is left out where it equals the template's.
# values is a list of rows, or one flat row for a one-dimensional table.
proc liberty::table {indent name template grid index_1 index_2 values kind} {
    set pad [string repeat " " $indent]
    set text "$pad$name ($template) \{\n"
    foreach key {index_1 index_2} {
        set index [set $key]
        if {![llength $index]} {
            continue
        }
        set printed [numbers $index index]
        if {$printed ne [join [dict get $grid $key] ", "]} {
            append text "$pad  $key (\"$printed\");\n"
        }
    }

    if {![llength $index_2]} {
        if {[llength $values] != [llength $index_1]} {
            error "liberty: table $name has [llength $values] values for [llength $index_1] index values"
        }
        append text "$pad  values (\"[numbers $values $kind]\");\n"
        append text "$pad\}\n"
        return $text
    }

    if {[llength $values] != [llength $index_1]} {
        error "liberty: table $name has [llength $values] rows for [llength $index_1] index values"
    }
    set lines {}
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            error "liberty: table $name has a row of [llength $row] values for [llength $index_2] index values"
        }
        lappend lines "$pad    \"[numbers $row $kind]\""
    }
    append text "$pad  values ( \\\n[join $lines ", \\\n"] \\\n$pad  );\n"
    append text "$pad\}\n"
    return $text
}

# CCS

# One vector on one line
proc liberty::vector {indent template vector} {
    foreach key {slew load reference_time times currents} {
        if {![dict exists $vector $key]} {
            error "liberty: CCS vector has no $key"
        }
    }
    set times [dict get $vector times]
    set currents [dict get $vector currents]
    if {[llength $times] != [llength $currents]} {
        error "liberty: CCS vector has [llength $times] times and [llength $currents] currents"
    }
    if {[llength $times] < 2} {
        error "liberty: CCS vector has [llength $times] points"
    }

    # Rounding to the time format can merge two close points
    set printed [lmap time $times {number $time time}]
    foreach earlier [lrange $printed 0 end-1] later [lrange $printed 1 end] {
        if {$later <= $earlier} {
            error "liberty: CCS vector at slew [dict get $vector slew] load [dict get $vector load] has time $later ps after $earlier ps"
        }
    }

    set pad [string repeat " " $indent]
    return [format {%svector (%s) { reference_time : %s; index_1 ("%s"); index_2 ("%s"); index_3 ("%s"); values ("%s"); }%s} \
        $pad $template [number [dict get $vector reference_time] time] \
        [number [dict get $vector slew] index] [number [dict get $vector load] index] \
        [join $printed ", "] [numbers $currents current] \n]
}

# A vector as written, against the run it came from: its own charge, its
# crossing of the output threshold and its own slew on its load, each as
# vector::check takes them. The vector carries its run's transition (ps),
# crossing (ps on the vector's time axis), charge (fC) and vdd (V).
proc liberty::check_vector {where edge vector conventions} {
    foreach key {transition crossing charge vdd points} {
        if {![dict exists $vector $key]} {
            error "liberty: a CCS vector of $where has no $key of its run"
        }
    }
    set sign [expr {$edge eq "rise" ? 1 : -1}]
    set shares {}
    foreach key [list output_threshold_pct_$edge slew_lower_threshold_pct_$edge slew_upper_threshold_pct_$edge] {
        set share [expr {[dict get $conventions $key] / 100.0}]
        lappend shares [expr {$edge eq "rise" ? $share : 1.0 - $share}]
    }
    lassign $shares middle lower upper
    set times [lmap time [dict get $vector times] {number $time time}]
    set currents [lmap current [dict get $vector currents] {number $current current}]
    set run [dict create load [number [dict get $vector load] index] vdd [dict get $vector vdd] sign $sign \
        charge [dict get $vector charge] crossing [dict get $vector crossing] \
        transition [dict get $vector transition] middle $middle \
        from [expr {min($lower, $upper)}] to [expr {max($lower, $upper)}] points [dict get $vector points]]
    if {[catch {vector::check $times $currents $run} message]} {
        error "liberty: $where at slew [dict get $vector slew] load [dict get $vector load]: $message"
    }
    return
}

# The vectors of one edge must cover a full slew by load grid once
proc liberty::ccs_grid {where vectors} {
    if {![llength $vectors]} {
        error "liberty: $where has no CCS vectors"
    }
    set points [dict create]
    set slews [dict create]
    set loads [dict create]
    foreach vector $vectors {
        foreach key {slew load} {
            if {![dict exists $vector $key]} {
                error "liberty: a CCS vector of $where has no $key"
            }
        }
        set slew [number [dict get $vector slew] index]
        set load [number [dict get $vector load] index]
        if {[dict exists $points $slew/$load]} {
            error "liberty: $where has two CCS vectors at slew $slew load $load"
        }
        dict set points $slew/$load {}
        dict set slews $slew {}
        dict set loads $load {}
    }
    if {[dict size $points] != [dict size $slews] * [dict size $loads]} {
        error "liberty: CCS vectors of $where cover [dict size $points] of the [dict size $slews] by [dict size $loads] slews and loads"
    }
    return [lsort [dict keys $points]]
}

# Conventions

# The writer's numbers are in the kit's units and its delay tables are slew
# by load, so a kit that says otherwise stops here
proc liberty::check_conventions {conventions where} {
    variable units
    dict for {key unit} $units {
        if {[dict get $conventions $key] ne $unit} {
            error "liberty: $where has $key [dict get $conventions $key], but the writer's formats are in $unit"
        }
    }
    set order [dict get $conventions delay_variables]
    if {$order ne {input_net_transition total_output_net_capacitance}} {
        error "liberty: $where orders its delay tables as $order, but the writer's tables are slew by load"
    }
    return $conventions
}

# Arcs

# driver, constraint or none for an arc the writer leaves out
proc liberty::arc_class {arc} {
    if {![dict exists $arc timing_type]} {
        return driver
    }
    switch -- [dict get $arc timing_type] {
        combinational - combinational_rise - combinational_fall -
        rising_edge - falling_edge {
            return driver
        }
        setup_rising - setup_falling - hold_rising - hold_falling {
            return constraint
        }
        default {
            return none
        }
    }
}

proc liberty::timing {cell skeleton arc key found conventions templates_var} {
    variable ccs_template
    variable driver_tables
    variable constraint_tables
    upvar 1 $templates_var templates
    set where "arc $key of $cell"
    set class [arc_class $arc]
    if {$class eq "none"} {
        error "liberty: $where is a [dict get $arc timing_type] arc, which the writer leaves out"
    }
    if {![dict exists $found tables]} {
        error "liberty: $where has no tables"
    }
    set tables [dict get $found tables]
    set names [dict keys [dict get $arc tables]]
    # Tables the CI sample's list leaves out
    if {[dict exists $found left_out]} {
        foreach name [dict get $found left_out] {
            if {$name ni $names} {
                error "liberty: $where leaves out $name, which the kit arc does not have"
            }
        }
        set names [lmap name $names {
            if {$name in [dict get $found left_out]} continue
            set name
        }]
        if {![llength $names]} {
            error "liberty: $where leaves out every table"
        }
    }
    if {[lsort [dict keys $tables]] ne [lsort $names]} {
        error "liberty: $where has tables [lsort [dict keys $tables]], the kit arc [lsort $names]"
    }
    if {$class eq "driver"} {
        set kind delay
        set allowed $driver_tables
        set variables [dict get $conventions delay_variables]
    } else {
        set kind constraint
        set allowed $constraint_tables
        set variables [dict get $conventions constraint_variables]
    }

    set text "    timing () \{\n"
    foreach name {related_pin timing_sense timing_type when sdf_cond} {
        if {[dict exists $arc $name]} {
            set quote [expr {$name in {related_pin when sdf_cond}}]
            append text [attribute 6 $name [dict get $arc $name] $quote]
        }
    }

    foreach name $names {
        if {$name ni $allowed} {
            error "liberty: $where has a $name table, which a $class arc does not take"
        }
        set table [dict get $tables $name]
        foreach field {index_1 index_2 values} {
            if {![dict exists $table $field]} {
                error "liberty: $name of $where has no $field"
            }
        }
        set index_1 [dict get $table index_1]
        set index_2 [dict get $table index_2]
        if {![llength $index_2]} {
            error "liberty: $name of $where has no index_2"
        }
        set template [template templates $kind $variables $index_1 $index_2]
        append text [table 6 $name $template [dict get $templates $template] \
            $index_1 $index_2 [dict get $table values] $kind]
    }

    if {[dict exists $found ccs]} {
        set related [dict get $arc related_pin]
        if {$class ne "driver" || [dict exists $arc when]
                || ![dict exists $skeleton pins $related clock]
                || [dict get $skeleton pins $related clock] ne "true"} {
            error "liberty: $where takes no CCS vectors: they belong on clock-to-output arcs without when"
        }
        set edges [lmap edge {rise fall} {
            if {"cell_$edge" ni $names} continue
            set edge
        }]
        set ccs [dict get $found ccs]
        if {[lsort [dict keys $ccs]] ne [lsort $edges]} {
            error "liberty: $where has CCS edges [lsort [dict keys $ccs]] for delay edges [lsort $edges]"
        }
        set grids {}
        foreach edge $edges {
            lappend grids [ccs_grid "output_current_$edge of $where" [dict get $ccs $edge]]
        }
        if {[llength [lsort -unique $grids]] > 1} {
            error "liberty: $where has rise and fall CCS vectors on different grids"
        }
        dict set templates $ccs_template [dict create type output_current_template \
            variables {input_net_transition total_output_net_capacitance time}]
        foreach edge $edges {
            if {![dict exists $found driver_capacitance $edge]} {
                error "liberty: $where has CCS vectors but no driver capacitance of its $edge edge"
            }
            append text [attribute 6 allcorner_driver_capacitance_$edge \
                [number [dict get $found driver_capacitance $edge] capacitance]]
        }
        foreach edge $edges {
            append text "      output_current_$edge () \{\n"
            foreach vector [dict get $ccs $edge] {
                set line [vector 8 $ccs_template $vector]
                check_vector "output_current_$edge of $where" $edge $vector $conventions
                append text $line
            }
            append text "      \}\n"
        }
    }
    append text "    \}\n"
    return $text
}

# Input pins

proc liberty::capacitances {cell pin caps} {
    set text ""
    foreach key {capacitance rise_capacitance fall_capacitance} {
        if {![dict exists $caps $key]} {
            error "liberty: input pin $pin of $cell has no $key"
        }
        append text [attribute 4 $key [number [dict get $caps $key] capacitance]]
    }
    foreach key {rise_capacitance_range fall_capacitance_range} {
        if {![dict exists $caps $key] || [llength [dict get $caps $key]] != 2} {
            error "liberty: input pin $pin of $cell has no $key pair"
        }
        append text "    $key ([numbers [dict get $caps $key] capacitance]);\n"
    }
    return $text
}

proc liberty::receiver {cell pin group templates_var} {
    variable receiver_tables
    upvar 1 $templates_var templates
    set where "receiver_capacitance of pin $pin of $cell"
    if {[lsort [dict keys $group]] ne [lsort $receiver_tables]} {
        error "liberty: $where has [lsort [dict keys $group]] instead of [lsort $receiver_tables]"
    }
    set text "    receiver_capacitance () \{\n"
    foreach name $receiver_tables {
        set table [dict get $group $name]
        foreach field {index_1 values} {
            if {![dict exists $table $field]} {
                error "liberty: $name of $where has no $field"
            }
        }
        set index_1 [dict get $table index_1]
        set template [template templates receiver input_net_transition $index_1 {}]
        append text [table 6 $name $template [dict get $templates $template] \
            $index_1 {} [dict get $table values] capacitance]
    }
    append text "    \}\n"
    return $text
}

# One cell group with the skeleton's function and the measured tables.
#   measured: pins {PIN {capacitance C rise_capacitance C fall_capacitance C
#                        rise_capacitance_range {MIN MAX} fall_capacitance_range {MIN MAX}
#                        receiver_capacitance {NAME {index_1 SLEWS values CAPS} ...}}}
#             arcs {PIN/N {tables {NAME {index_1 I index_2 I values ROWS}}
#                          ccs {EDGE {{slew S load L reference_time T times TS currents IS} ...}}}}
#   Every input pin needs the capacitances; receiver_capacitance, when given,
#   holds receiver_capacitance1_rise, 1_fall, 2_rise and 2_fall.  PIN/N is
#   arc N of PIN in the skeleton's order; an arc left out of arcs is not
#   written.  Table names are those of the kit arc: cell_rise, cell_fall,
#   rise_transition, fall_transition on a driver arc, rise_constraint and
#   fall_constraint on a setup or hold arc, whose index_1 is the first of the
#   kit's constraint_variables.  ccs holds an edge for each cell_EDGE table.
# Returns {text TEXT templates TEMPLATES}.
proc liberty::cell {skeleton measured} {
    set cell [dict get $skeleton cell]
    set conventions [check_conventions [kit::conventions [dict get $skeleton file]] \
        "the kit Liberty of $cell"]
    set templates [dict create]
    set arcs [dict create]
    if {[dict exists $measured arcs]} {
        set arcs [dict get $measured arcs]
    }

    # Every measured arc must be one of the skeleton's
    set keys {}
    dict for {pin data} [dict get $skeleton pins] {
        for {set index 0} {$index < [llength [dict get $data arcs]]} {incr index} {
            lappend keys $pin/$index
        }
    }
    foreach key [dict keys $arcs] {
        if {$key ni $keys} {
            error "liberty: measured arc $key is not an arc of $cell"
        }
    }
    if {[dict exists $measured pins]} {
        foreach pin [dict keys [dict get $measured pins]] {
            if {![dict exists $skeleton pins $pin] || [dict get $skeleton pins $pin direction] ne "input"} {
                error "liberty: measured pin $pin is not an input pin of $cell"
            }
        }
    }

    set text "cell ($cell) \{\n"
    append text [attribute 2 area [number [dict get $skeleton area] area]]
    if {[dict get $skeleton clock_gating_integrated_cell] ne ""} {
        append text [attribute 2 clock_gating_integrated_cell [dict get $skeleton clock_gating_integrated_cell] 1]
    }
    dict for {name pg} [dict get $skeleton pg_pins] {
        append text "  pg_pin ($name) \{\n"
        append text [attribute 4 pg_type [dict get $pg pg_type]]
        append text [attribute 4 voltage_name [dict get $pg voltage_name] 1]
        append text "  \}\n"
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
                error "liberty: input pin $pin of $cell has no measured capacitance"
            }
            set caps [dict get $measured pins $pin]
            append text [capacitances $cell $pin $caps]
            if {[dict exists $caps receiver_capacitance]} {
                append text [receiver $cell $pin [dict get $caps receiver_capacitance] templates]
            }
        }
        set index 0
        foreach arc [dict get $data arcs] {
            set key $pin/$index
            incr index
            if {[dict exists $arcs $key]} {
                append text [timing $cell $skeleton $arc $key [dict get $arcs $key] $conventions templates]
            }
        }
        append text "  \}\n"
    }

    foreach group [dict get $skeleton state] {
        set type [dict get $group type]
        # A statetable names its inputs as one quoted, space-separated list
        set names [lmap name [dict get $group names] {
            expr {[regexp {\s} $name] ? [quoted $name] : $name}
        }]
        append text "  $type ([join $names ,]) \{\n"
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

# Fragments

# A fragment is a cell group with a comment that names what made it and the
# templates it uses, which the merge collects
proc liberty::fragment {path skeleton measured corner_name header} {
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
        error "liberty: fragment [file tail $path] is $size bytes, over the $fragment_limit-byte limit"
    }
    return $size
}

proc liberty::read_fragment {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^   templates (.*)$} $text -> templates] || [catch {llength $templates}]} {
        error "liberty: fragment [file tail $path] has no templates line"
    }
    set end [string first "*/\n" $text]
    set body [string range $text [expr {$end + 3}] end]
    if {![regexp {^cell \(([^)]+)\)} $body -> cell]} {
        error "liberty: fragment [file tail $path] holds no cell group"
    }
    # The header's lines but the first and the templates go into the merged library
    set notes {}
    foreach line [lrange [split [string range $text 0 [expr {$end - 1}]] \n] 1 end] {
        set line [string trim $line]
        if {$line ne "" && ![string match "templates *" $line]} {
            lappend notes $line
        }
    }
    return [dict create cell $cell templates [lindex $templates 0] text $body notes $notes]
}

proc liberty::unit_pair {unit} {
    if {![regexp {^([0-9.]+)([A-Za-z]+)$} $unit -> scale name]} {
        error "liberty: unit '$unit' is not a number and a unit"
    }
    return [list $scale $name]
}

# Merge

# The merged library of one corner
proc liberty::merge {path library conventions corner fragments generator} {
    variable defines
    check_conventions $conventions "the library conventions of $library"
    set templates [dict create]
    set cells {}
    set names {}
    foreach fragment $fragments {
        set data [read_fragment $fragment]
        if {[dict get $data cell] in $names} {
            error "liberty: cell [dict get $data cell] comes twice, the second time in [file tail $fragment]"
        }
        lappend names [dict get $data cell]
        dict for {name template} [dict get $data templates] {
            if {[dict exists $templates $name] && [dict get $templates $name] ne $template} {
                error "liberty: template $name differs between fragments"
            }
            dict set templates $name $template
        }
        set cell_text [dict get $data text]
        if {[llength [dict get $data notes]]} {
            set cell_text "/* [join [dict get $data notes] "\n   "] */\n$cell_text"
        }
        lappend cells $cell_text
    }
    if {![llength $cells]} {
        error "liberty: no fragments to merge for $library"
    }

    set vdd [number [dict get $corner vdd] voltage]
    set temperature [number [dict get $corner temp] temperature]
    set process [number [dict get $conventions nom_process] ratio]
    set text "/* Generated by $generator from allcorner_ccs's own ngspice runs. Do not edit. */\n"
    append text "library ($library) \{\n"
    foreach define $defines {
        append text "  define ([join $define {, }]);\n"
    }
    append text [attribute 2 comment "Re-characterised ASAP7 cells at corner [dict get $corner name]: [dict get $corner card], $vdd V, $temperature C" 1]
    append text [attribute 2 delay_model [dict get $conventions delay_model]]
    foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        append text [attribute 2 $key [dict get $conventions $key] 1]
    }
    lassign [unit_pair [dict get $conventions capacitive_load_unit]] scale unit
    append text "  capacitive_load_unit ($scale, $unit);\n"
    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        append text [attribute 2 $key [number [dict get $conventions $key] ratio]]
    }
    append text [attribute 2 nom_process $process]
    append text [attribute 2 nom_temperature $temperature]
    append text [attribute 2 nom_voltage $vdd]
    append text "  voltage_map (VDD, $vdd);\n"
    append text "  voltage_map (VSS, 0);\n"
    append text "  operating_conditions ([dict get $corner name]) \{\n"
    append text [attribute 4 process $process]
    append text [attribute 4 temperature $temperature]
    append text [attribute 4 voltage $vdd]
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
        foreach key {index_1 index_2} {
            if {[dict exists $template $key] && [llength [dict get $template $key]]} {
                append text "    $key (\"[join [dict get $template $key] ", "]\");\n"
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
