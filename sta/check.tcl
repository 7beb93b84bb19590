# Usage: tclsh sta/check.tcl LIBERTY [LIBERTY ...]

package require Tcl 8.6

namespace eval sta_check {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

    # Test design of sta/ccs_arc.tcl
    variable cell DFFHQNx1_ASAP7_75t_R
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

    # Setup and hold figures are the margin of sta's own check, a lookup of
    # the same table. Printing four decimals rounds by up to 0.00005 ps, and
    # single-precision storage left tt within 0.000001 ps of our reading.
    variable constraint_tolerance 0.0005

    variable time_units {1ps 1 1ns 1000}
    variable cap_units {1ff 1 1pf 1000}
}
lappend auto_path [file join $sta_check::root lib]
package require allcorner::kit

# Running sta

proc sta_check::run_sta {library} {
    variable root
    variable seconds
    set script [file join $root sta ccs_arc.tcl]
    set saved [array get ::env CCS_ARC_LIBS]
    set ::env(CCS_ARC_LIBS) [list $library]
    try {
        set status [catch {exec timeout $seconds sta -no_init -no_splash -exit $script 2>@1} output options]
    } finally {
        unset ::env(CCS_ARC_LIBS)
        array set ::env $saved
    }
    if {!$status} {
        return $output
    }
    set code [dict get $options -errorcode]
    regsub {\n?child process exited abnormally$} $output {} output
    set tail [join [lrange [split $output \n] end-5 end] "\n  "]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            set exit [lindex $code 2]
            if {$exit == 124} {
                error "sta timed out after $seconds s\n  $tail"
            }
            if {$exit > 128} {
                error "sta crashed (signal [expr {$exit - 128}])\n  $tail"
            }
            error "sta exited with status $exit\n  $tail"
        }
        CHILDKILLED {
            error "sta crashed ([lindex $code 2])\n  $tail"
        }
        default {
            error "sta could not be run: $output"
        }
    }
}

# Reading what sta printed
#
# Returns {figures reports}: figures maps each name to its value, reports
# maps "scene load_model edge" to the report text. Any line we do not know
# fails, as does a Warning or Error line anywhere, inside a report too.
proc sta_check::parse_output {text} {
    set figures [dict create]
    set reports [dict create]
    set block {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^(Warning|Error)} $line]} {
            error "sta line $number: $line"
        }
        if {$block ne ""} {
            if {$line eq "report end"} {
                dict set reports $block [join $lines \n]
                set block {}
            } else {
                lappend lines $line
            }
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^report begin (\S+ \S+ \S+)$} $line -> block]} {
            if {[dict exists $reports $block]} {
                error "sta line $number: report $block printed twice"
            }
            set lines {}
            continue
        }
        if {[regexp {^(\S+) = (.*)$} $line -> name value]} {
            if {![kit::is_number $value]} {
                error "sta line $number: $name is '$value', which is not a number"
            }
            if {[dict exists $figures $name]} {
                error "sta line $number: $name printed twice"
            }
            dict set figures $name $value
            continue
        }
        error "sta line $number is not one we know: $line"
    }
    if {$block ne ""} {
        error "sta output ends inside report $block"
    }
    list $figures $reports
}

# NLDM table of the library

proc sta_check::single {node kind name where file} {
    set found [kit::children $node $kind $name]
    if {[llength $found] != 1} {
        error "$file: expected one $kind $name in $where, found [llength $found]"
    }
    lindex $found 0
}

# The one group of a kind whose names hold name
proc sta_check::named_group {node kind name where file} {
    set found {}
    foreach child [kit::children $node group $kind] {
        if {$name in [lindex $child 2]} {
            lappend found $child
        }
    }
    if {[llength $found] != 1} {
        error "$file: expected one $kind $name$where, found [llength $found]"
    }
    lindex $found 0
}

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
proc sta_check::nldm_delay {file edge slew load} {
    variable cell
    variable related_pin
    variable output_pin
    variable cap_units

    set library [kit::parse $file]
    set time_factor [time_factor $library $file]
    set cap_node [single $library complex capacitive_load_unit library $file]
    set cap_factor [unit_factor [join [lindex $cap_node 2] ""] $cap_units capacitive_load_unit $file]

    set cell_node [named_group $library cell $cell "" $file]
    set pin_node [named_group $cell_node pin $output_pin " in $cell" $file]

    set arcs {}
    foreach timing [kit::children $pin_node group timing] {
        set related [kit::children $timing simple related_pin]
        if {[llength $related] == 1 && [lindex $related 0 2] eq $related_pin} {
            lappend arcs $timing
        }
    }
    if {[llength $arcs] != 1} {
        error "$file: expected one timing arc from $related_pin to $output_pin in $cell, found [llength $arcs]"
    }
    set where "cell_$edge of $cell $related_pin to $output_pin"
    set table [single [lindex $arcs 0] group cell_$edge $where $file]

    set point [dict create \
                   input_net_transition [expr {$slew / double($time_factor)}] \
                   total_output_net_capacitance [expr {$load / double($cap_factor)}]]
    expr {[table_value $library $table $point $where $file] * $time_factor}
}

# Timing groups on D of one check (setup or hold) from the rising CLK
proc sta_check::constraint_arcs {file check} {
    variable cell
    variable related_pin
    variable data_pin

    set library [kit::parse $file]
    set cell_node [named_group $library cell $cell "" $file]
    set pin_node [named_group $cell_node pin $data_pin " in $cell" $file]
    set arcs {}
    foreach timing [kit::children $pin_node group timing] {
        set related [kit::children $timing simple related_pin]
        set type [kit::children $timing simple timing_type]
        if {[llength $related] == 1 && [lindex $related 0 2] eq $related_pin
            && [llength $type] == 1 && [lindex $type 0 2] eq "${check}_rising"} {
            lappend arcs $timing
        }
    }
    return $arcs
}

# Value of rise_constraint or fall_constraint of a setup or hold arc at the
# D and CLK slews (ps), in ps
proc sta_check::constraint_time {file check edge data_slew clock_slew} {
    variable cell
    variable related_pin
    variable data_pin

    set arcs [constraint_arcs $file $check]
    if {[llength $arcs] != 1} {
        error "$file: expected one ${check}_rising arc from $related_pin to $data_pin in $cell, found [llength $arcs]"
    }
    set library [kit::parse $file]
    set time_factor [time_factor $library $file]
    set where "${edge}_constraint of $cell ${check}_rising $related_pin to $data_pin"
    set table [single [lindex $arcs 0] group ${edge}_constraint $where $file]

    set point [dict create \
                   constrained_pin_transition [expr {$data_slew / double($time_factor)}] \
                   related_pin_transition [expr {$clock_slew / double($time_factor)}]]
    expr {[table_value $library $table $point $where $file] * $time_factor}
}

# Value of a two-variable table at point, a dict from each variable of its
# template to a value in library units
proc sta_check::table_value {library table point where file} {
    set template_name [lindex $table 2 0]
    set template {}
    foreach node [kit::children $library group lu_table_template] {
        if {[lindex $node 2] eq [list $template_name]} {
            set template $node
        }
    }
    if {$template eq ""} {
        error "$file: $where names template '$template_name', which the library does not define"
    }
    set variables [list [kit::required $template variable_1 $template_name $file] \
                       [kit::required $template variable_2 $template_name $file]]
    if {[lsort $variables] ne [lsort [dict keys $point]]} {
        error "$file: template $template_name has variables $variables"
    }

    # Indices of the table itself, else those of its template
    foreach key {index_1 index_2} {
        set found [kit::children $table complex $key]
        if {![llength $found]} {
            set found [kit::children $template complex $key]
        }
        if {[llength $found] != 1} {
            error "$file: $where has no single $key"
        }
        lassign [lindex $found 0] kind name arguments line
        dict set indices $key [kit::number_list [join $arguments ,] "$key of $where" $file $line]
    }
    set values [single $table complex values $where $file]
    set rows [lmap row [lindex $values 2] {
        kit::number_list $row "values of $where" $file [lindex $values 3]
    }]

    interpolate [dict get $indices index_1] [dict get $indices index_2] $rows \
        [dict get $point [lindex $variables 0]] [dict get $point [lindex $variables 1]] $where
}

# Bilinear inside the table; a point outside it is an error, not an
# extrapolation
proc sta_check::interpolate {first second rows x y where} {
    if {[llength $rows] != [llength $first]} {
        error "$where has [llength $rows] rows for [llength $first] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != [llength $second]} {
            error "$where has a row of [llength $row] values for [llength $second] index_2 values"
        }
    }
    set i [segment $first $x "index_1 of $where"]
    set j [segment $second $y "index_2 of $where"]
    set x0 [lindex $first $i]
    set x1 [lindex $first $i+1]
    set y0 [lindex $second $j]
    set y1 [lindex $second $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]
    set v11 [lindex $rows $i+1 $j+1]
    expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01
          + $u * (1 - $v) * $v10 + $u * $v * $v11}
}

proc sta_check::segment {axis value what} {
    if {[llength $axis] < 2} {
        error "$what has fewer than two values"
    }
    for {set k 0} {$k < [llength $axis] - 1} {incr k} {
        if {[lindex $axis $k+1] <= [lindex $axis $k]} {
            error "$what is not increasing"
        }
    }
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "$value lies outside $what ([lindex $axis 0] to [lindex $axis end])"
    }
    for {set k 0} {$k < [llength $axis] - 2} {incr k} {
        if {$value <= [lindex $axis $k+1]} {
            break
        }
    }
    return $k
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
# A library without tables on D must leave sta with no check at flop/D. We
# return a line that says so, so the log shows which corners went unchecked.
proc sta_check::check_constraints {library scene figures} {
    variable cell
    variable constraint_tolerance

    set data_slew [figure $figures data_slew]
    set clock_slew [figure $figures clock_slew]
    set carried {}
    set missing {}
    set parts {}
    foreach check {setup hold} {
        set count [figure $figures $scene.${check}_checks]
        if {![llength [constraint_arcs $library $check]]} {
            foreach edge {rise fall} {
                if {[dict exists $figures $scene.${check}_$edge]} {
                    error "$cell has no ${check}_rising tables on D, yet sta printed $scene.${check}_$edge"
                }
            }
            if {$count != 0} {
                error "$cell has no ${check}_rising tables on D, yet sta found $count $check checks at flop/D"
            }
            lappend missing $check
            continue
        }
        lappend carried $check
        if {$count != 2} {
            error "sta found $count of the 2 $check checks at flop/D"
        }
        foreach edge {rise fall} {
            set value [figure $figures $scene.${check}_$edge]
            set table [constraint_time $library $check $edge $data_slew $clock_slew]
            if {abs($value - $table) > $constraint_tolerance} {
                error [format "D %s %s time %.4f ps differs from the table %.4f ps by more than %g ps" \
                           $edge $check $value $table $constraint_tolerance]
            }
            lappend parts [format "%s %s table %.3f sta %.4f" $check $edge $table $value]
        }
    }
    if {![llength $carried]} {
        return "$scene carries no setup or hold tables on D of $cell, and sta times no check at flop/D"
    }
    set summary "$scene at D $data_slew ps, CLK $clock_slew ps: [join $parts {; }]"
    if {[llength $missing]} {
        append summary "; no [lindex $missing 0] tables on D"
    }
    return $summary
}

# One library, a summary line for the CLK to QN arc and one for setup and hold

proc sta_check::check {library} {
    variable cell
    variable ceiling
    variable lumped_tolerance
    variable ccs_tolerance

    if {![file isfile $library]} {
        error "library $library does not exist"
    }
    set scene [file rootname [file tail $library]]
    lassign [parse_output [run_sta $library]] figures reports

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
    set load [dict get $figures output_load]
    set summary "$scene at $slew ps, $load fF:"
    foreach edge {rise fall} {
        set table [nldm_delay $library $edge $slew $load]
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
    list [string trimright $summary ";"] [check_constraints $library $scene $figures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh sta/check.tcl LIBERTY \[LIBERTY ...\]"
        exit 1
    }
    set failed 0
    foreach library $argv {
        if {[catch {sta_check::check $library} result]} {
            puts "FAIL $library: $result"
            set failed 1
        } else {
            foreach line $result {
                puts "ok $line"
            }
        }
    }
    exit $failed
}
