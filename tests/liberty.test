# Tests for lib/liberty.tcl and lib/grid.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::liberty
package require allcorner::grid
package require allcorner::corner
package require allcorner::receiver

set scratch [file join $repo build tests liberty]
file delete -force $scratch
file mkdir $scratch

set kit_r [kit::liberty_path R]
set conventions_r [kit::conventions $kit_r]
set corner_tt [corner::get tt [dict get $conventions_r nom_voltage]]
set slews {5 10 20 40 80 160 320}
set loads_narrow {0.72 1.44 2.88 5.76 11.52 23.04 46.08}
set loads_wide {1.44 2.88 5.76 11.52 23.04 46.08 92.16}
set first_release {DFFHQNx1 DFFHQNx3 DFFLQNx2 DHLx1 ICGx2 SDFHx1}

namespace eval libtest {}

proc libtest::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc libtest::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The bound of a kind that prints widest; the most negative one on a tie
proc libtest::widest {kind} {
    lassign [dict get $liberty::formats $kind] decimals least greatest
    if {[string length [liberty::number $least $kind]] >= [string length [liberty::number $greatest $kind]]} {
        return $least
    }
    return $greatest
}


# A vector's run figures taken from the vector itself at 0.7 V: the
# writer's checks then hold it to its own charge, crossing and slew, and
# to the cell's most points
proc libtest::with_run {vector edge points} {
    set sign [expr {$edge eq "rise" ? 1 : -1}]
    set times [dict get $vector times]
    set currents [dict get $vector currents]
    set swing [expr {[dict get $vector load] * 0.7}]
    set charges [vector::point_charges $times $currents $sign]
    set at [lmap share {0.1 0.5 0.9} {vector::point_crossing $times $charges [expr {$share * $swing}]}]
    dict merge $vector [dict create vdd 0.7 charge [vector::integral $times $currents] \
        crossing [lindex $at 1] transition [expr {[lindex $at 2] - [lindex $at 0]}] points $points]
}

# As many points as the cell's vectors may keep (12 or 16) that the
# writer's checks pass, every number printed at the widest those checks
# allow: times just under the top of the time format, 0.02 ps or more apart
# so that none ends in a zero that trimming would drop, and currents with
# six decimals in 1 to 10 mA. A falling vector's currents are all negative; a
# rising one alternates between a positive and a smaller negative current,
# each segment still driving the edge. The vector carries 99.9 % of the
# load's charge at 0.7 V.
proc libtest::widest_vector {edge slew load reference points} {
    set goal [expr {0.999 * $load * 0.7}]
    set segments [expr {$points - 1}]
    set step [expr {0.02 * ceil($goal / ($segments * 4.4 * 0.02))}]
    set level [expr {$goal / ($segments * $step)}]
    set indexes [lsearch -all [lrepeat $points x] x]
    set times [lmap k $indexes {format %.2f [expr {99980.01 + $k * $step}]}]
    if {$edge eq "fall"} {
        set currents [lrepeat $points [format %.6f [expr {-$level}]]]
    } else {
        set high 9.999999
        set low [format %.6f [expr {-($high - 2.0 * $level)}]]
        set currents [lmap k $indexes {expr {$k % 2 ? $low : $high}}]
    }
    with_run [dict create slew $slew load $load reference_time $reference times $times currents $currents] \
        $edge $points
}

# A plain 4-point vector of an edge that carries the load's charge at 0.7 V
proc libtest::plain_vector {edge slew load} {
    set sign [expr {$edge eq "rise" ? 1 : -1}]
    set shape {0.0003053 0.02 0.0074544 0.0000140}
    set scale [expr {0.999 * $load * 0.7 / [vector::integral {0 6.4 9 34} $shape]}]
    set currents [lmap i $shape {format %.6f [expr {$sign * $scale * $i}]}]
    with_run [dict create slew $slew load $load reference_time 3.125 times {0 6.4 9 34} currents $currents] $edge 16
}

proc libtest::ccs_arc {skeleton arc} {
    set related [dict get $arc related_pin]
    expr {[liberty::arc_class $arc] eq "driver" && ![dict exists $arc when]
          && [dict exists $skeleton pins $related clock]}
}

# Measured data of a cell at full size: NLDM on every driver arc, CCS on the
# clock-to-output arcs over the cell's CCS grid, constraint tables on every
# setup and hold arc and receiver groups on every input pin, every number
# at the widest its format prints
proc libtest::full {cell} {
    set skeleton [kit::skeleton $::kit_r $cell]
    set delay [widest delay]
    set constraint [widest constraint]
    set capacitance [widest capacitance]
    set reference [widest time]
    set measured [dict create pins {} arcs {}]

    dict for {pin data} [dict get $skeleton pins] {
        if {[dict get $data direction] eq "input"} {
            set pin_slews [receiver::pin_slews $skeleton $pin]
            set group {}
            foreach name $liberty::receiver_tables {
                dict set group $name [dict create index_1 $pin_slews values [lrepeat 7 $capacitance]]
            }
            dict set measured pins $pin [dict create capacitance $capacitance \
                rise_capacitance $capacitance fall_capacitance $capacitance \
                rise_capacitance_range [list $capacitance $capacitance] \
                fall_capacitance_range [list $capacitance $capacitance] \
                receiver_capacitance $group]
        }
        set index 0
        foreach arc [dict get $data arcs] {
            set key $pin/$index
            incr index
            set class [liberty::arc_class $arc]
            if {$class eq "none"} {
                continue
            }
            set value [expr {$class eq "driver" ? $delay : $constraint}]
            set tables {}
            dict for {name table} [dict get $arc tables] {
                dict set tables $name [dict create index_1 [dict get $table index_1] \
                    index_2 [dict get $table index_2] values [lrepeat 7 [lrepeat 7 $value]]]
            }
            set found [dict create tables $tables]
            if {[ccs_arc $skeleton $arc]} {
                set table [lindex [dict values [dict get $arc tables]] 0]
                set grid [grid::ccs $cell [dict get $table index_1] [dict get $table index_2]]
                set ccs {}
                set driver {}
                foreach edge {rise fall} {
                    if {![dict exists $arc tables cell_$edge]} {
                        continue
                    }
                    set vectors {}
                    foreach slew [dict get $grid slews] {
                        foreach load [dict get $grid loads] {
                            lappend vectors [widest_vector $edge $slew $load $reference [dict get $grid points]]
                        }
                    }
                    dict set ccs $edge $vectors
                    dict set driver $edge $capacitance
                }
                dict set found ccs $ccs
                dict set found driver_capacitance $driver
            }
            dict set measured arcs $key $found
        }
    }
    return [list $skeleton $measured]
}

# A small DFFHQNx1 measurement: NLDM and a 2 by 2 CCS grid on CLK to QN,
# and the pin capacitances
proc libtest::small {} {
    set skeleton [kit::skeleton $::kit_r DFFHQNx1_ASAP7_75t_R]
    set tables {}
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        dict set tables $name [dict create index_1 $::slews index_2 $::loads_narrow \
            values [lrepeat 7 {10 20 30 40 50 60 70}]]
    }
    set ccs [dict create]
    foreach edge {rise fall} {
        foreach slew {5 320} {
            foreach load {0.72 46.08} {
                dict lappend ccs $edge [plain_vector $edge $slew $load]
            }
        }
    }
    set caps [dict create capacitance 0.5 rise_capacitance 0.5 fall_capacitance 0.45 \
        rise_capacitance_range {0.4 0.5} fall_capacitance_range {0.4 0.45}]
    set measured [dict create pins [dict create CLK $caps D $caps] \
        arcs [dict create QN/0 [dict create tables $tables ccs $ccs driver_capacitance {rise 1.25 fall 2.5}]]]
    return [list $skeleton $measured]
}

# Setup and hold tables for every constraint arc of D
proc libtest::with_constraints {skeleton measured} {
    set index 0
    foreach arc [dict get $skeleton pins D arcs] {
        set tables {}
        dict for {name table} [dict get $arc tables] {
            dict set tables $name [dict create index_1 [dict get $table index_1] \
                index_2 [dict get $table index_2] values [lrepeat 7 {1 2 3 4 5 6 7}]]
        }
        dict set measured arcs D/$index [dict create tables $tables]
        incr index
    }
    return $measured
}

# The kit's hand-written header case in library units
proc libtest::toy_library {name {swap_constraint 0}} {
    set text [read_file [file join $::repo tests cases kit header_good.lib]]
    set text [string map {1ns 1ps "(1, pf)" "(1, ff)" 1uA 1mA} $text]
    if {$swap_constraint} {
        set text [string map {
            "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;"
            "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;"
        } $text]
    }
    return [write_file [file join $::scratch $name.lib] $text]
}

proc libtest::toy_measured {} {
    set caps [dict create capacitance 0.5 rise_capacitance 0.5 fall_capacitance 0.5 \
        rise_capacitance_range {0.5 0.5} fall_capacitance_range {0.5 0.5}]
    set delay [dict create index_1 {0.01 0.1} index_2 {0.001 0.002 0.004} values {{1 2 3} {4 5 6}}]
    set constraint [dict create index_1 {0.01 0.1} index_2 {0.01 0.1} values {{1 2} {3 4}}]
    return [dict create pins [dict create CK $caps D $caps] arcs [dict create \
        Q/0 [dict create tables [dict create cell_rise $delay fall_transition $delay]] \
        D/0 [dict create tables [dict create rise_constraint $constraint]]]]
}

# Number formats

test liberty-1.1 {each kind prints its bounds and fails one step past them} -body {
    set results {}
    dict for {kind format} $liberty::formats {
        lassign $format decimals least greatest
        set step [expr {10.0 ** -$decimals}]
        lappend results $kind [liberty::number $least $kind] [liberty::number $greatest $kind] \
            [catch {liberty::number [expr {$least - $step}] $kind}] \
            [catch {liberty::number [expr {$greatest + $step}] $kind}]
    }
    set results
} -result {time 0 99999.99 1 1 current -9.999999 9.999999 1 1 delay -999.999 9999.999 1 1 constraint -999.9 999.9 1 1 capacitance 0 99.9999 1 1 index 0 9999.9999 1 1 area 0 9999.999999 1 1 voltage 0 9.999999 1 1 temperature -999.99 999.99 1 1 ratio -9999.9999 9999.9999 1 1}

test liberty-1.2 {widest printed number of each measured kind} -body {
    lmap kind {time current delay constraint capacitance} {
        string length [liberty::number [libtest::widest $kind] $kind]
    }
} -result {8 9 8 6 7}

test liberty-1.3 {an out-of-range value is named with its kind} -body {
    liberty::number 10000 delay
} -returnCodes error -result {liberty: delay 10000 ps is outside -999.999 .. 9999.999}

test liberty-1.4 {the range applies to the printed value} -body {
    list [liberty::number 99999.994 time] [catch {liberty::number 99999.996 time}] \
        [liberty::number -0.004 time] [catch {liberty::number -0.006 time}] \
        [liberty::number -999.9004 delay] [catch {liberty::number -999.9996 constraint}]
} -result {99999.99 1 0 1 -999.9 1}

test liberty-1.5 {trailing zeros and negative zero are dropped} -body {
    list [liberty::number 1.50 delay] [liberty::number 2.000 constraint] [liberty::number 320 index] \
        [liberty::number -0.0004 delay] [liberty::number 1e-05 current] [liberty::number 4e-07 current] \
        [liberty::number 0.36 index] [liberty::number 010 delay]
} -result {1.5 2 320 0 0.00001 0 0.36 10}

test liberty-1.6 {garbled numbers fail} -body {
    lmap value {"" 1.2.3 12ps NaN Inf -Inf 0x10 " 5" 1e 1,5} {
        list [catch {liberty::number $value delay} message] [string match "*is not a number" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test liberty-1.8 {an index value that its format would round fails} -body {
    list [liberty::number 0.7225 index] [catch {liberty::number 0.72251 index} message] $message
} -result {0.7225 1 {liberty: index 0.72251 has more than 4 decimals}}

test liberty-1.7 {a kind without a format fails} -body {
    liberty::number 1 power
} -returnCodes error -result {liberty: no number format for kind 'power'}

# Tables and templates

test liberty-2.1 {index lines equal to the template's are left out} -body {
    liberty::table 0 cell_rise delay_2x2_20_2 {index_1 {10 20} index_2 {1 2}} \
        {10 20} {1.0 2} {{1 2} {3 4}} delay
} -result "cell_rise (delay_2x2_20_2) \{\n  values ( \\\n    \"1, 2\", \\\n    \"3, 4\" \\\n  );\n\}\n"

test liberty-2.2 {an index line that differs from the template's is kept, alone} -body {
    set grid {index_1 {10 20} index_2 {1 2}}
    lmap {index_1 index_2} {{10 20} {1 3} {10 30} {1 2} {10 30} {1 3}} {
        regexp -all -inline -line {^  index_.*$} \
            [liberty::table 0 cell_rise delay_2x2_20_2 $grid $index_1 $index_2 {{1 2} {3 4}} delay]
    }
} -result {{{  index_2 ("1, 3");}} {{  index_1 ("10, 30");}} {{  index_1 ("10, 30");} {  index_2 ("1, 3");}}}

test liberty-2.3 {one-dimensional table on one values line} -body {
    liberty::table 2 receiver_capacitance1_rise receiver_3_20 {index_1 {5 10 20} index_2 {}} \
        {5 10 20} {} {0.1 0.2 0.30004} capacitance
} -result "  receiver_capacitance1_rise (receiver_3_20) \{\n    values (\"0.1, 0.2, 0.3\");\n  \}\n"

test liberty-2.4 {tables of the wrong shape fail} -body {
    set grid {index_1 {10 20} index_2 {1 2}}
    list [catch {liberty::table 0 cell_rise t $grid {10 20} {1 2} {{1 2}} delay} one] $one \
        [catch {liberty::table 0 cell_rise t $grid {10 20} {1 2} {{1 2} {3}} delay} two] $two \
        [catch {liberty::table 0 r t {index_1 {5 10} index_2 {}} {5 10} {} {1 2 3} capacitance} three] $three
} -result {1 {liberty: table cell_rise has 1 rows for 2 index values} 1 {liberty: table cell_rise has a row of 1 values for 2 index values} 1 {liberty: table r has 3 values for 2 index values}}

test liberty-2.5 {template names and a name held by two grids} -body {
    set templates {}
    set first [liberty::template templates delay {input_net_transition total_output_net_capacitance} \
        $slews $loads_narrow]
    set again [liberty::template templates delay {input_net_transition total_output_net_capacitance} \
        $slews $loads_narrow]
    set receiver [liberty::template templates receiver input_net_transition $slews {}]
    set other [catch {liberty::template templates delay {input_net_transition total_output_net_capacitance} \
        $slews {0.72 1 2.88 5.76 11.52 23.04 46.08}} collision]
    list $first $again $receiver [dict size $templates] $other [string match "*delay_7x7_320_46p08 stands for two grids*" $collision]
} -result {delay_7x7_320_46p08 delay_7x7_320_46p08 receiver_7_320 2 1 1}

test liberty-2.6 {a measured cell writes no table index lines, only vector indexes} -body {
    lassign [libtest::small] skeleton measured
    set text [dict get [liberty::cell $skeleton [libtest::with_constraints $skeleton $measured]] text]
    set stray {}
    foreach line [split $text \n] {
        if {[regexp {index_\d} $line] && ![string match "*vector (*" $line]} {
            lappend stray $line
        }
    }
    list [regexp -all {vector \(} $text] [regexp -all {_constraint \(constraint_7x7_320_320\)} $text] $stray
} -result {8 4 {}}

test liberty-2.7 {constraint templates take the kit's variable order} -body {
    set orders {}
    foreach {name swap} {toy_plain 0 toy_swapped 1} {
        set skeleton [kit::skeleton [libtest::toy_library $name $swap] TOYDFFx1_ASAP7_75t_R]
        set templates [dict get [liberty::cell $skeleton [libtest::toy_measured]] templates]
        lappend orders [dict get $templates constraint_2x2_0p1_0p1 variables]
    }
    set orders
} -result {{constrained_pin_transition related_pin_transition} {related_pin_transition constrained_pin_transition}}

test liberty-2.8 {a kit in other units than the writer's fails} -body {
    set skeleton [kit::skeleton [file join $repo tests cases kit header_good.lib] TOYDFFx1_ASAP7_75t_R]
    liberty::cell $skeleton [libtest::toy_measured]
} -returnCodes error -match glob -result {liberty: the kit Liberty of TOYDFFx1_ASAP7_75t_R has time_unit 1ns, but the writer's formats are in 1ps}

test liberty-2.9 {a kit whose delay tables are load by slew fails} -body {
    set text [libtest::read_file [libtest::toy_library toy_units]]
    set text [string map {
        "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;"
        "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;"
    } $text]
    set path [libtest::write_file [file join $scratch toy_load_first.lib] $text]
    liberty::cell [kit::skeleton $path TOYDFFx1_ASAP7_75t_R] [libtest::toy_measured]
} -returnCodes error -match glob -result {*orders its delay tables as total_output_net_capacitance input_net_transition*}

# CCS vectors

test liberty-3.1 {a vector is one line} -body {
    liberty::vector 2 ccs_current [dict create slew 20 load 2.88 reference_time 12.5 \
        times {0 6.4 9.004 34} currents {0.0003053 -0.00059733 6.9141e-05 0.0041911}]
} -result "  vector (ccs_current) \{ reference_time : 12.5; index_1 (\"20\"); index_2 (\"2.88\"); index_3 (\"0, 6.4, 9, 34\"); values (\"0.000305, -0.000597, 0.000069, 0.004191\"); \}\n"

test liberty-3.2 {times that rounding merges or reverses fail} -body {
    list [catch {liberty::vector 0 t {slew 5 load 1 reference_time 1 times {0 1.001 1.004} currents {0 1 0}}} message] $message \
        [catch {liberty::vector 0 t {slew 5 load 1 reference_time 1 times {0 2 1} currents {0 1 0}}}] \
        [catch {liberty::vector 0 t {slew 5 load 1 reference_time 1 times {0 1.004 1.006} currents {0 1 0}}}]
} -result {1 {liberty: CCS vector at slew 5 load 1 has time 1 ps after 1 ps} 1 0}

test liberty-3.3 {incomplete vectors fail} -body {
    set good {slew 5 load 1 reference_time 1 times {0 1 2} currents {0 1 0}}
    list [catch {liberty::vector 0 t [dict remove $good reference_time]} one] $one \
        [catch {liberty::vector 0 t [dict replace $good currents {0 1}]} two] $two \
        [catch {liberty::vector 0 t [dict replace $good times 0 currents 0]} three] $three \
        [catch {liberty::vector 0 t [dict replace $good currents {0 x 0}]} four] $four
} -result {1 {liberty: CCS vector has no reference_time} 1 {liberty: CCS vector has 3 times and 2 currents} 1 {liberty: CCS vector has 1 points} 1 {liberty: current 'x' is not a number}}

test liberty-3.4 {vectors must cover their grid once} -body {
    set vector {slew 5 load 1 reference_time 1 times {0 1} currents {0 1}}
    set other [dict replace $vector load 2]
    set third [dict replace $vector slew 10]
    list [llength [liberty::ccs_grid arc [list $vector $other $third [dict replace $other slew 10]]]] \
        [catch {liberty::ccs_grid arc [list $vector $other $vector]} twice] $twice \
        [catch {liberty::ccs_grid arc [list $vector $other $third]} holes] $holes \
        [catch {liberty::ccs_grid arc {}} none] $none
} -result {4 1 {liberty: arc has two CCS vectors at slew 5 load 1} 1 {liberty: CCS vectors of arc cover 3 of the 2 by 2 slews and loads} 1 {liberty: arc has no CCS vectors}}

test liberty-3.5 {rise and fall on different grids fail} -body {
    lassign [libtest::small] skeleton measured
    set fall [lmap vector [dict get $measured arcs QN/0 ccs fall] {dict replace $vector load [expr {[dict get $vector load] == 46.08 ? 23.04 : 0.72}]}]
    dict set measured arcs QN/0 ccs fall $fall
    liberty::cell $skeleton $measured
} -returnCodes error -result {liberty: arc QN/0 of DFFHQNx1_ASAP7_75t_R has rise and fall CCS vectors on different grids}

test liberty-3.6 {a driver arc with one CCS edge fails} -body {
    lassign [libtest::small] skeleton measured
    dict unset measured arcs QN/0 ccs fall
    liberty::cell $skeleton $measured
} -returnCodes error -result {liberty: arc QN/0 of DFFHQNx1_ASAP7_75t_R has CCS edges rise for delay edges fall rise}

test liberty-3.7 {CCS on the latch's D to Q arc fails} -body {
    lassign [libtest::full DHLx1_ASAP7_75t_R] skeleton measured
    dict set measured arcs Q/1 ccs [dict get $measured arcs Q/0 ccs]
    liberty::cell $skeleton $measured
} -returnCodes error -result {liberty: arc Q/1 of DHLx1_ASAP7_75t_R takes no CCS vectors: they belong on clock-to-output arcs without when}

test liberty-3.8 {CCS on a conditioned ICGx2 arc fails} -body {
    lassign [libtest::full ICGx2_ASAP7_75t_R] skeleton measured
    dict set measured arcs GCLK/0 ccs [dict create fall [dict get $measured arcs GCLK/2 ccs fall]]
    liberty::cell $skeleton $measured
} -returnCodes error -result {liberty: arc GCLK/0 of ICGx2_ASAP7_75t_R takes no CCS vectors: they belong on clock-to-output arcs without when}

# One vector of the small cell replaced, and the writer's answer
proc libtest::write_with {edge index change} {
    lassign [libtest::small] skeleton measured
    set vectors [dict get $measured arcs QN/0 ccs $edge]
    lset vectors $index [{*}$change [lindex $vectors $index]]
    dict set measured arcs QN/0 ccs $edge $vectors
    catch {liberty::cell $skeleton $measured} message
    return $message
}

proc libtest::last_against {vector} {
    # The falling vector at 320 ps and 0.72 fF ends on -0.019344 mA and
    # then, 1 nA past cancelling it, on 0.019345 mA
    dict set vector currents [lreplace [dict get $vector currents] end end 0.019345]
    return $vector
}

test liberty-3.9 {the writer checks every vector against its run: a good one is written, and a last segment against the edge fails, on a falling edge too} -body {
    lassign [libtest::small] skeleton measured
    list [expr {[dict exists [liberty::cell $skeleton $measured] text]}] \
        [libtest::write_with fall 2 libtest::last_against]
} -result {1 {liberty: output_current_fall of arc QN/0 of DFFHQNx1_ASAP7_75t_R at slew 320 load 0.72: vector charge goes back between 9 and 34 ps}}

test liberty-3.10 {the writer fails a vector whose own slew is 1.01 % off its run's, and writes one 0.99 % off} -body {
    set results [lmap scale {1.0099 1.0101} {
        libtest::write_with rise 1 [list apply {{scale vector} {
            dict replace $vector transition [expr {[dict get $vector transition] / $scale}]
        }} $scale]
    }]
    list [string match "text *" [lindex $results 0]] [lindex $results 1]
} -match glob -result {1 {liberty: output_current_rise of arc QN/0 of DFFHQNx1_ASAP7_75t_R at slew 5 load 46.08: vector's own slew * is +1.01 % off *}}

test liberty-3.11 {a garbled vector, or one without its run's figures, fails the writer} -body {
    list [libtest::write_with rise 0 [list apply {{vector} {dict replace $vector currents {0.01 x 0.01 0.01}}}]] \
        [libtest::write_with rise 0 [list apply {{vector} {dict remove $vector transition}}]] \
        [libtest::write_with fall 3 [list apply {{vector} {dict replace $vector charge abc}}]]
} -result {{liberty: current 'x' is not a number} {liberty: a CCS vector of output_current_rise of arc QN/0 of DFFHQNx1_ASAP7_75t_R has no transition of its run} {liberty: output_current_fall of arc QN/0 of DFFHQNx1_ASAP7_75t_R at slew 320 load 46.08: vector check has no number charge of its run}}

test liberty-3.12 {an arc with CCS vectors and no driver capacitance, or without one edge's, fails; 0 and 99.9999 fF are written, one step past either fails, and a garbled one fails} -body {
    lassign [libtest::small] skeleton measured
    set results {}
    foreach change {none {rise 1.25} {fall 2.5} {rise 0 fall 99.9999} {rise -0.0001 fall 2.5}
            {rise 1.25 fall 100.0000} {rise abc fall 2.5}} {
        set changed $measured
        if {$change eq "none"} {
            dict unset changed arcs QN/0 driver_capacitance
        } else {
            dict set changed arcs QN/0 driver_capacitance $change
        }
        if {[catch {liberty::cell $skeleton $changed} message]} {
            lappend results $message
        } else {
            lappend results [regexp -all -inline {allcorner_driver_capacitance_\w+ : [^;]*;} [dict get $message text]]
        }
    }
    set results
} -result {{liberty: arc QN/0 of DFFHQNx1_ASAP7_75t_R has CCS vectors but no driver capacitance of its rise edge} {liberty: arc QN/0 of DFFHQNx1_ASAP7_75t_R has CCS vectors but no driver capacitance of its fall edge} {liberty: arc QN/0 of DFFHQNx1_ASAP7_75t_R has CCS vectors but no driver capacitance of its rise edge} {{allcorner_driver_capacitance_rise : 0;} {allcorner_driver_capacitance_fall : 99.9999;}} {liberty: capacitance -0.0001 fF is outside 0 .. 99.9999} {liberty: capacitance 100.0000 fF is outside 0 .. 99.9999} {liberty: capacitance 'abc' is not a number}}

test liberty-3.13 {the driver capacitance of each edge is written once, in capacitance format, in the timing group that holds the vectors and ahead of them} -body {
    lassign [libtest::small] skeleton measured
    dict set measured arcs QN/0 driver_capacitance {rise 1.23456 fall 2.5}
    set text [dict get [liberty::cell $skeleton $measured] text]
    regexp {timing \(\) \{\n      related_pin : "CLK";.*?\n    \}\n} $text group
    list [regexp -all -inline -line {^\s*allcorner_driver_capacitance_.*$} $text] \
        [regexp {allcorner_driver_capacitance_rise : 1.2346;\n      allcorner_driver_capacitance_fall : 2.5;\n      output_current_rise \(\) \{} $group]
} -result {{{      allcorner_driver_capacitance_rise : 1.2346;} {      allcorner_driver_capacitance_fall : 2.5;}} 1}

# Cells

test liberty-4.1 {a measured arc the skeleton lacks fails} -body {
    lassign [libtest::small] skeleton measured
    dict set measured arcs QN/1 [dict get $measured arcs QN/0]
    liberty::cell $skeleton $measured
} -returnCodes error -result {liberty: measured arc QN/1 is not an arc of DFFHQNx1_ASAP7_75t_R}

test liberty-4.2 {minimum pulse width data fails rather than being written} -body {
    lassign [libtest::small] skeleton measured
    dict set measured arcs CLK/0 [dict create tables [dict create \
        rise_constraint {index_1 {5 10 20 40 80 160 320} index_2 {} values {1 2 3 4 5 6 7}}]]
    liberty::cell $skeleton $measured
} -returnCodes error -result {liberty: arc CLK/0 of DFFHQNx1_ASAP7_75t_R is a min_pulse_width arc, which the writer leaves out}

test liberty-4.3 {tables other than the kit arc's fail} -body {
    lassign [libtest::full ICGx2_ASAP7_75t_R] skeleton measured
    dict set measured arcs GCLK/0 tables [dict get $measured arcs GCLK/2 tables]
    liberty::cell $skeleton $measured
} -returnCodes error -result {liberty: arc GCLK/0 of ICGx2_ASAP7_75t_R has tables cell_fall cell_rise fall_transition rise_transition, the kit arc cell_fall fall_transition}

test liberty-4.4 {an input pin without capacitance, or with half a receiver group, fails} -body {
    lassign [libtest::small] skeleton measured
    set one [catch {liberty::cell $skeleton [dict remove $measured pins]} first]
    dict unset measured pins D rise_capacitance_range
    set two [catch {liberty::cell $skeleton $measured} second]
    lassign [libtest::full DFFHQNx1_ASAP7_75t_R] skeleton measured
    dict unset measured pins D receiver_capacitance receiver_capacitance2_fall
    set three [catch {liberty::cell $skeleton $measured} third]
    list $one $first $two $second $three $third
} -result {1 {liberty: input pin CLK of DFFHQNx1_ASAP7_75t_R has no measured capacitance} 1 {liberty: input pin D of DFFHQNx1_ASAP7_75t_R has no rise_capacitance_range pair} 1 {liberty: receiver_capacitance of pin D of DFFHQNx1_ASAP7_75t_R has receiver_capacitance1_fall receiver_capacitance1_rise receiver_capacitance2_rise instead of receiver_capacitance1_fall receiver_capacitance1_rise receiver_capacitance2_fall receiver_capacitance2_rise}}

test liberty-4.5 {measured data for an output pin fails} -body {
    lassign [libtest::small] skeleton measured
    dict set measured pins QN [dict get $measured pins D]
    liberty::cell $skeleton $measured
} -returnCodes error -result {liberty: measured pin QN is not an input pin of DFFHQNx1_ASAP7_75t_R}

test liberty-4.6 {ICGx2: the kit's untyped CLK to GCLK arc is written untyped, pulse width arcs are not} -body {
    lassign [libtest::full ICGx2_ASAP7_75t_R] skeleton measured
    set text [dict get [liberty::cell $skeleton $measured] text]
    regexp {pin \(GCLK\) \{.*?\n  \}\n} $text gclk
    regexp {timing \(\) \{\n      related_pin : "CLK";\n      timing_sense : positive_unate;\n      (\S+)} \
        [string range $gclk [string last "timing ()" $gclk] end] -> after
    list [regexp -all {timing \(\)} $gclk] [regexp -all {timing_type : combinational_fall;} $gclk] \
        [regexp -all {output_current_(rise|fall)} $gclk] $after \
        [regexp -all {min_pulse_width} $text] [regexp -all {timing \(\)} $text]
} -result {3 2 2 cell_rise 0 11}

test liberty-4.7 {statetable inputs stay one quoted name} -body {
    lassign [libtest::full ICGx2_ASAP7_75t_R] skeleton measured
    regexp -inline {statetable \([^)]*\)} [dict get [liberty::cell $skeleton $measured] text]
} -result {{statetable ("CLK ENA SE",IQ)}}

# Fragment size limit

test liberty-5.1 {a fragment of exactly the limit is written, one byte more fails} -body {
    lassign [libtest::small] skeleton measured
    set path [file join $scratch limit DFFHQNx1_ASAP7_75t_R.lib]
    liberty::fragment $path $skeleton $measured tt {}
    set base [file size $path]
    file delete $path
    # Each header line adds three spaces and a newline
    set pad [expr {$liberty::fragment_limit - $base - 4}]
    liberty::fragment $path $skeleton $measured tt [list [string repeat x $pad]]
    set written [file size $path]
    file delete $path
    set failed [catch {liberty::fragment $path $skeleton $measured tt [list [string repeat x [expr {$pad + 1}]]]} message]
    list $written $failed $message [file exists $path]
} -result {50000 1 {liberty: fragment DFFHQNx1_ASAP7_75t_R.lib is 50001 bytes, over the 50000-byte limit} 0}

# Full-size fragments of the first release

set full_paths {}

# Vectors, constraint tables, receiver groups and input pins
set full_counts {
    DFFHQNx1 {70 4 2 2}
    DFFHQNx3 {70 4 2 2}
    DFFLQNx2 {70 4 2 2}
    DHLx1    {70 4 2 2}
    ICGx2    {70 16 3 3}
    SDFHx1   {40 36 4 4}
}
set number 0
foreach base $first_release {
    incr number
    test liberty-6.$number "full-size $base fragment fits the limit" -body {
        set cell ${base}_ASAP7_75t_R
        lassign [libtest::full $cell] skeleton measured
        set path [file join $scratch full $cell.lib]
        liberty::fragment $path $skeleton $measured tt {{card 7nm_TT, VDD 0.7 V, 25 C}}
        set size [file size $path]
        lappend full_paths $path
        puts "liberty-6.$number: $cell full-size fragment is $size bytes"
        set text [libtest::read_file $path]
        list [expr {$size <= $liberty::fragment_limit}] \
            [regexp -all {vector \(} $text] [regexp -all {_constraint \(} $text] \
            [regexp -all {receiver_capacitance \(\)} $text] \
            [llength [lmap {pin data} [dict get $skeleton pins] {
                if {[dict get $data direction] ne "input"} continue
                set pin
            }]]
    } -result [list 1 {*}[dict get $full_counts $base]]
}

test liberty-6.7 {widest values appear as written in a full-size fragment} -body {
    set text [libtest::read_file [file join $scratch full ICGx2_ASAP7_75t_R.lib]]
    set found [lmap value {"-999.999, " "-999.9, " "reference_time : 99999.99;" "99.9999, "} {
        expr {[string first $value $text] >= 0}
    }]
    # Vector times of eight characters; currents of eight with a plus and
    # nine with a minus
    set times {}
    set currents {}
    foreach {all index values} [regexp -all -inline {index_3 \("([^"]*)"\); values \("([^"]*)"\)} $text] {
        lappend times {*}[split [string map {" " ""} $index] ,]
        lappend currents {*}[split [string map {" " ""} $values] ,]
    }
    list $found [lsort -unique [lmap time $times {string length $time}]] \
        [lsort -unique [lmap current $currents {expr {[string length $current] - [string match -* $current]}}]] \
        [expr {[llength [lsearch -all -glob $currents -*]] > [llength $currents] / 2}]
} -result {{1 1 1 1} 8 8 1}

test liberty-6.8 {merged library of the six full-size fragments, with its driver capacitance defines and attributes, reads in OpenSTA without a warning} -body {
    set merged [liberty::merge [file join $scratch full_merged.lib] allcorner_ccs_synthetic \
        $conventions_r $corner_tt $full_paths "tests/liberty.test"]
    set script [libtest::write_file [file join $scratch read.tcl] [string map [list @merged [list $merged]] {
        read_liberty @merged
        puts "cells [llength [get_lib_cells allcorner_ccs_synthetic/*]]"
    }]]
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    set complaints [regexp -all -inline -line {^(?:Warning|Error).*$} $output]
    set text [libtest::read_file $merged]
    list [llength $full_paths] [regexp -all -line {^  define \(allcorner_driver_capacitance_(rise|fall), timing, float\);$} $text] \
        [regexp -all {allcorner_driver_capacitance_rise : 99.9999;} $text] \
        [regexp -all {allcorner_driver_capacitance_fall : 99.9999;} $text] \
        $complaints [regexp -inline -line {^cells \d+$} $output]
} -result {6 2 6 6 {} {{cells 6}}}

test liberty-6.9 {the merged library parses with our kit reader} -body {
    set tree [kit::parse [file join $scratch full_merged.lib]]
    list [lindex $tree 2] [lmap cell [kit::children $tree group cell] {lindex $cell 2}] \
        [lsort [lmap template [kit::children $tree group *template] {lindex $template 2}]]
} -result {allcorner_ccs_synthetic {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DFFLQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFHx1_ASAP7_75t_R} {ccs_current constraint_7x7_320_320 delay_7x7_320_46p08 delay_7x7_320_92p16 receiver_7_320}}

# Merge

test liberty-7.1 {merge in other units than the writer's fails} -body {
    liberty::merge [file join $scratch units.lib] x [dict replace $conventions_r current_unit 1uA] \
        $corner_tt $full_paths test
} -returnCodes error -result {liberty: the library conventions of x has current_unit 1uA, but the writer's formats are in 1mA}

test liberty-7.2 {two fragments that disagree on a template fail the merge} -body {
    set text [libtest::read_file [file join $scratch full DFFHQNx1_ASAP7_75t_R.lib]]
    set other [libtest::write_file [file join $scratch other.lib] [string map [list "index_1 \{5 10 20" "index_1 \{6 10 20" \
        "cell (DFFHQNx1_ASAP7_75t_R)" "cell (OTHERx1_ASAP7_75t_R)"] $text]]
    liberty::merge [file join $scratch disagree.lib] x $conventions_r $corner_tt \
        [list [file join $scratch full DFFHQNx1_ASAP7_75t_R.lib] $other] test
} -returnCodes error -match glob -result {liberty: template * differs between fragments}

test liberty-7.3 {a fragment without its templates line fails the merge} -body {
    set path [libtest::write_file [file join $scratch bare.lib] "cell (X) \{\n\}\n"]
    liberty::merge [file join $scratch bare_merged.lib] x $conventions_r $corner_tt [list $path] test
} -returnCodes error -result {liberty: fragment bare.lib has no templates line}

test liberty-7.4 {a cell that comes in two fragments fails the merge} -body {
    set path [file join $scratch full DFFHQNx1_ASAP7_75t_R.lib]
    set copy [file join $scratch copy DFFHQNx1_ASAP7_75t_R.lib]
    file mkdir [file dirname $copy]
    file copy -force $path $copy
    liberty::merge [file join $scratch twice.lib] x $conventions_r $corner_tt [list $path $copy] test
} -returnCodes error -result {liberty: cell DFFHQNx1_ASAP7_75t_R comes twice, the second time in DFFHQNx1_ASAP7_75t_R.lib}

test liberty-7.5 {the merged library keeps each fragment's header lines above its cell, without the templates line} -body {
    set text [libtest::read_file [file join $scratch full DFFHQNx1_ASAP7_75t_R.lib]]
    set noted [libtest::write_file [file join $scratch noted DFFHQNx1_ASAP7_75t_R.lib] \
        [string map [list "written by lib/liberty.tcl\n" "written by lib/liberty.tcl\n   receiver state of CLK: rise stored_1\n"] $text]]
    set merged [libtest::read_file [liberty::merge [file join $scratch noted.lib] x $conventions_r $corner_tt [list $noted] test]]
    list [regexp {  /\* receiver state of CLK: rise stored_1\n +card 7nm_TT, VDD 0.7 V, 25 C \*/\n  cell \(DFFHQNx1_ASAP7_75t_R\)} $merged] \
        [regexp -all {templates } $merged]
} -result {1 0}

test liberty-7.6 {a merged library starts with the define lines of both driver capacitance attributes} -body {
    set merged [liberty::merge [file join $scratch defines.lib] x $conventions_r $corner_tt \
        [list [file join $scratch full SDFHx1_ASAP7_75t_R.lib]] test]
    join [lrange [split [libtest::read_file $merged] \n] 1 3] \n
} -result "library (x) \{
  define (allcorner_driver_capacitance_rise, timing, float);
  define (allcorner_driver_capacitance_fall, timing, float);"

# CCS grid of each cell

test liberty-8.1 {CCS grid of each first-release cell on its kit index} -body {
    lmap base $first_release {
        set skeleton [kit::skeleton $kit_r ${base}_ASAP7_75t_R]
        set output [lindex [dict keys [dict filter [dict get $skeleton pins] script {pin data} {
            expr {[dict get $data direction] eq "output"}
        }]] 0]
        set table [lindex [dict values [dict get [lindex [dict get $skeleton pins $output arcs] end] tables]] 0]
        set grid [grid::ccs ${base}_ASAP7_75t_R [dict get $table index_1] [dict get $table index_2]]
        list $base [dict get $grid slews] [dict get $grid loads]
    }
} -result {{DFFHQNx1 {5 10 20 40 80 160 320} {0.72 1.44 5.76 23.04 46.08}} {DFFHQNx3 {5 10 20 40 80 160 320} {1.44 2.88 11.52 46.08 92.16}} {DFFLQNx2 {5 10 20 40 80 160 320} {1.44 2.88 11.52 46.08 92.16}} {DHLx1 {5 10 20 40 80 160 320} {0.72 1.44 5.76 23.04 46.08}} {ICGx2 {5 10 20 40 80 160 320} {0.36 1.44 5.76 23.04 92.16}} {SDFHx1 {5 20 80 160 320} {0.72 2.88 11.52 46.08}}}

test liberty-8.2 {the flavour suffix is stripped for L and SL} -body {
    lmap cell {DHLx1_ASAP7_75t_L SDFHx1_ASAP7_75t_SL} {
        dict get [grid::ccs $cell $slews $loads_narrow] loads
    }
} -result {{0.72 1.44 5.76 23.04 46.08} {0.72 2.88 11.52 46.08}}

test liberty-8.3 {an unknown base cell fails} -body {
    grid::ccs DFFHQNx2_ASAP7_75t_R $slews $loads_narrow
} -returnCodes error -result {grid: no CCS grid for DFFHQNx2 (known: DFFHQNx1, DFFHQNx3, DFFLQNx2, DHLx1, SDFHx1, ICGx2)}

test liberty-8.4 {the made-up kit suffix nokit fails} -body {
    grid::ccs DFFHQNx1_nokit $slews $loads_narrow
} -returnCodes error -result {grid: cell DFFHQNx1_nokit has no ASAP7 flavour suffix (_ASAP7_75t_R, _L or _SL)}

test liberty-8.5 {missing or garbled kit indexes fail} -body {
    lmap {slew_index load_index} [list \
        {} $loads_narrow \
        [lrange $slews 0 5] $loads_narrow \
        $slews {0.72 1.44 2.88 5.76 11.52 23.04 46.08 92.16} \
        {5 10 20 40 80 160 3x0} $loads_narrow \
        $slews {0.72 1.44 2.88 2.88 11.52 23.04 46.08} \
        $slews {0.72 1.44 2.88 5.76 11.52 46.08 23.04} \
        $slews {0 1.44 2.88 5.76 11.52 23.04 46.08}] {
        catch {grid::ccs DFFHQNx1_ASAP7_75t_R $slew_index $load_index} message
        set message
    }
} -result {{grid: kit slew index has 0 points instead of 7} {grid: kit slew index has 6 points instead of 7} {grid: kit load index has 8 points instead of 7} {grid: kit slew index holds '3x0', which is not a positive number} {grid: kit load index does not increase: 2.88 after 2.88} {grid: kit load index does not increase: 23.04 after 46.08} {grid: kit load index holds '0', which is not a positive number}}

test liberty-8.6 {a CCS load gap of exactly 4 passes, 4.01 fails} -body {
    list [dict get [grid::ccs DFFHQNx1_ASAP7_75t_R $slews {1 2 3 4 5 16 17}] loads] \
        [catch {grid::ccs DFFHQNx1_ASAP7_75t_R $slews {1 2 3 4 5 16.04 17}} message] $message
} -result {{1 2 4 16 17} 1 {grid: CCS loads of DFFHQNx1_ASAP7_75t_R jump from 4 to 16.04 fF, more than a factor of 4}}

test liberty-8.7 {the widest gap is found whichever end it is at} -body {
    list [catch {grid::ccs SDFHx1_ASAP7_75t_R $slews {1 2 4.1 8 16 32 64}} first] $first \
        [catch {grid::ccs SDFHx1_ASAP7_75t_R $slews {1 2 4 8 16 32 64.1}} last] $last
} -result {1 {grid: CCS loads of SDFHx1_ASAP7_75t_R jump from 1 to 4.1 fF, more than a factor of 4} 1 {grid: CCS loads of SDFHx1_ASAP7_75t_R jump from 16 to 64.1 fF, more than a factor of 4}}

test liberty-8.8 {the most points of a vector: 16 for DFFHQNx3 and DFFLQNx2, 12 for the others, in any flavour, and grid::ccs gives the same; an unknown base cell or a name without a flavour fails} -body {
    list [lmap base $first_release {list $base [grid::points ${base}_ASAP7_75t_R]}] \
        [grid::points DFFLQNx2_ASAP7_75t_SL] [grid::points ICGx2_ASAP7_75t_L] \
        [dict get [grid::ccs DFFHQNx3_ASAP7_75t_R $slews $loads_wide] points] \
        [dict get [grid::ccs DHLx1_ASAP7_75t_R $slews $loads_narrow] points] \
        [catch {grid::points DFFHQNx2_ASAP7_75t_R} message] $message \
        [catch {grid::points DFFHQNx1} message] $message
} -result {{{DFFHQNx1 12} {DFFHQNx3 16} {DFFLQNx2 16} {DHLx1 12} {ICGx2 12} {SDFHx1 12}} 16 12 16 12 1 {grid: no CCS grid for DFFHQNx2 (known: DFFHQNx1, DFFHQNx3, DFFLQNx2, DHLx1, SDFHx1, ICGx2)} 1 {grid: cell DFFHQNx1 has no ASAP7 flavour suffix (_ASAP7_75t_R, _L or _SL)}}

file delete -force $scratch
catch {file delete [file dirname $scratch]}
cleanupTests
