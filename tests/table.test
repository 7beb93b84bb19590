# Tests for lib/table.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::table

set case [file join $repo tests cases table_case.lib]
set scratch [file join $repo build tests table]
file delete -force $scratch
file mkdir $scratch

namespace eval tabletest {
    variable cell DFFHQNx1_ASAP7_75t_R
}

# A copy of the case library with each pair of the map replaced once
proc tabletest::altered {name map} {
    set handle [open $::case]
    set text [read $handle]
    close $handle
    foreach {from to} $map {
        set at [string first $from $text]
        if {$at < 0} {
            error "'$from' is not in [file tail $::case]"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A table of the CLK to QN arc, or of the receiver group of CLK
proc tabletest::library_table {path name} {
    variable cell
    set file [file tail $path]
    set library [kit::parse $path]
    set cell_node [table::cell $library $cell $file]
    if {[string match receiver_* $name]} {
        set parent [table::group [table::pin $cell_node CLK $file] receiver_capacitance "pin CLK" $file]
    } else {
        set parent [lindex [table::arcs [table::pin $cell_node QN $file] $file -related CLK] 0]
    }
    table::read $library [table::group $parent $name $name $file] $name $file
}

proc tabletest::delay {table slew load} {
    table::lookup $table [dict create input_net_transition $slew total_output_net_capacitance $load]
}

proc tabletest::vectors {path edge args} {
    variable cell
    table::vectors [kit::parse $path] $cell QN $edge [file tail $path] {*}$args
}

# Templates and reading

test table-1.1 {templates of the case library} -body {
    table::templates [kit::parse $case] table_case.lib
} -result {ccs_current {variables {input_net_transition total_output_net_capacitance time} index_1 {} index_2 {} index_3 {}} delay_3x3 {variables {input_net_transition total_output_net_capacitance} index_1 {10 20 40} index_2 {1 2 4} index_3 {}} receiver_3 {variables input_net_transition index_1 {10 20 40} index_2 {} index_3 {}}}

test table-1.2 {a template defined twice, or with an index it has no variable for, fails} -body {
    set twice [tabletest::altered twice.lib {{lu_table_template (receiver_3)} {lu_table_template (delay_3x3)}}]
    set extra [tabletest::altered extra.lib [list "(receiver_3) \{" "(receiver_3) \{\n    index_2 (\"1, 2\");"]]
    list [catch {table::templates [kit::parse $twice] twice.lib} message] $message \
        [catch {table::templates [kit::parse $extra] extra.lib} message] $message
} -result {1 {template delay_3x3 is defined twice in twice.lib (line 21)} 1 {template receiver_3 in extra.lib has index_2 but 1 variables}}

test table-2.1 {a 2-D table without index lines takes both from its template} -body {
    tabletest::library_table $case cell_rise
} -result {template delay_3x3 where {cell_rise in table_case.lib} variables {input_net_transition total_output_net_capacitance} index_1 {10 20 40} index_2 {1 2 4} values {{10 14 20} {13 18 26} {19 25 37}}}

test table-2.2 {a table's own index_1 wins over the template's, and index_2 still comes from the template} -body {
    set table [tabletest::library_table $case cell_fall]
    list [dict get $table index_1] [dict get $table index_2] [tabletest::delay $table 275 1] [tabletest::delay $table 50 2]
} -result {{5 50 500} {1 2 4} 17.0 19.0}

test table-2.3 {a 1-D table on receiver_3 has one row of values over the template's index} -body {
    tabletest::library_table $case receiver_capacitance1_rise
} -result {template receiver_3 where {receiver_capacitance1_rise in table_case.lib} variables input_net_transition index_1 {10 20 40} values {{0.30 0.34 0.41}}}

test table-2.4 {a missing values line, a short row or a row too many fails} -body {
    set missing [tabletest::altered missing.lib {{values ("0.30, 0.34, 0.41");} {}}]
    set short [tabletest::altered short.lib {{"13, 18, 26"} {"13, 18"}}]
    set extra [tabletest::altered extra.lib {{"0.30, 0.34, 0.41"} {"0.30, 0.34, 0.41", "1, 2, 3"}}]
    list [catch {tabletest::library_table $missing receiver_capacitance1_rise} message] $message \
        [catch {tabletest::library_table $short cell_rise} message] $message \
        [catch {tabletest::library_table $extra receiver_capacitance1_rise} message] $message
} -result {1 {receiver_capacitance1_rise in missing.lib has 0 values lines instead of 1} 1 {cell_rise in short.lib has a row of 2 values for 3 index_2 values} 1 {receiver_capacitance1_rise in extra.lib has 2 rows of values instead of 1}}

test table-2.5 {a value or index that is not a plain number fails} -body {
    set results {}
    foreach word {1.2e nan 0x10} {
        set path [tabletest::altered word_$word.lib [list {"13, 18, 26"} "\"13, $word, 26\""]]
        lappend results [catch {tabletest::library_table $path cell_rise} message] $message
    }
    set path [tabletest::altered word_index.lib {{index_1 ("5, 50, 500")} {index_1 ("5, 50, inf")}}]
    lappend results [catch {tabletest::library_table $path cell_fall} message] $message
} -result {1 {kit: values of cell_rise in word_1.2e.lib line 32 holds '1.2e', which is not a number} 1 {kit: values of cell_rise in word_nan.lib line 32 holds 'nan', which is not a number} 1 {kit: values of cell_rise in word_0x10.lib line 32 holds '0x10', which is not a number} 1 {kit: index_1 of cell_fall in word_index.lib line 39 holds 'inf', which is not a number}}

test table-2.6 {an index that does not increase, a template the library lacks, or an index neither table nor template gives, fails} -body {
    set falling [tabletest::altered falling.lib {{index_1 ("5, 50, 500")} {index_1 ("5, 500, 50")}}]
    set nameless [tabletest::altered nameless.lib {{cell_rise (delay_3x3)} {cell_rise (delay_9x9)}}]
    set bare [tabletest::altered bare.lib [list "(receiver_3) \{\n    variable_1 : input_net_transition;\n    index_1 (\"10, 20, 40\");" \
        "(receiver_3) \{\n    variable_1 : input_net_transition;"]]
    list [catch {tabletest::library_table $falling cell_fall} message] $message \
        [catch {tabletest::library_table $nameless cell_rise} message] $message \
        [catch {tabletest::library_table $bare receiver_capacitance1_rise} message] $message
} -result {1 {index_1 of cell_fall in falling.lib line 39 does not increase: 50 follows 500} 1 {cell_rise in nameless.lib names template delay_9x9, which the library does not define} 1 {receiver_capacitance1_rise in bare.lib has no index_1, nor has its template receiver_3}}

# The interpolation

# By hand on cell_rise, rows over slews 10, 20, 40 ps and columns over loads
# 1, 2, 4 fF:
#   15 ps, 1.25 fF: u = 0.5, v = 0.25 between 10, 14 (10 ps) and 13, 18 (20 ps)
#     0.5 * 0.75 * 10 + 0.5 * 0.25 * 14 + 0.5 * 0.75 * 13 + 0.5 * 0.25 * 18 = 12.625
#   25 ps, 3.5 fF: u = 0.25, v = 0.75 between 18, 26 (20 ps) and 25, 37 (40 ps)
#     0.75 * 0.25 * 18 + 0.75 * 0.75 * 26 + 0.25 * 0.25 * 25 + 0.25 * 0.75 * 37 = 26.5
# With u and v swapped the second point would give 26.0.
test table-3.1 {bilinear off the grid in both axes, in the first intervals and in the last interval of each axis} -body {
    set table [tabletest::library_table $case cell_rise]
    list [tabletest::delay $table 15 1.25] [tabletest::delay $table 25 3.5]
} -result {12.625 26.5}

test table-3.2 {on a grid line of either axis and on the grid's first and last points} -body {
    set table [tabletest::library_table $case cell_rise]
    list [tabletest::delay $table 20 3] [tabletest::delay $table 30 2] \
        [tabletest::delay $table 10 1] [tabletest::delay $table 40 4]
} -result {22.0 21.5 10.0 37.0}

test table-3.3 {a point just outside either end of either index fails} -body {
    set table [tabletest::library_table $case cell_rise]
    set results {}
    foreach {slew load} {9.999 2 40.001 2 20 0.999 20 4.001} {
        lappend results [catch {tabletest::delay $table $slew $load} message] $message
    }
    set results
} -result {1 {9.999 lies outside index_1 of cell_rise in table_case.lib (10 to 40)} 1 {40.001 lies outside index_1 of cell_rise in table_case.lib (10 to 40)} 1 {0.999 lies outside index_2 of cell_rise in table_case.lib (1 to 4)} 1 {4.001 lies outside index_2 of cell_rise in table_case.lib (1 to 4)}}

test table-3.4 {1-D lookup between points, on both ends, and just outside each end} -body {
    set table [tabletest::library_table $case receiver_capacitance1_rise]
    set results [lmap slew {15 30 10 40} {
        format %.6f [table::lookup $table [dict create input_net_transition $slew]]
    }]
    foreach slew {9.999 40.001} {
        lappend results [catch {table::lookup $table [dict create input_net_transition $slew]} message] $message
    }
    set results
} -result {0.320000 0.375000 0.300000 0.410000 1 {9.999 lies outside index_1 of receiver_capacitance1_rise in table_case.lib (10 to 40)} 1 {40.001 lies outside index_1 of receiver_capacitance1_rise in table_case.lib (10 to 40)}}

test table-3.5 {the template's variable order holds: swapped variables and transposed values give the same figure} -body {
    set path [tabletest::altered swapped.lib {
        {variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 2, 4");}
        {variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 4");
    index_2 ("10, 20, 40");}
        {"10, 14, 20"} {"10, 13, 19"}
        {"13, 18, 26"} {"14, 18, 25"}
        {"19, 25, 37"} {"20, 26, 37"}
    }]
    set table [tabletest::library_table $path cell_rise]
    list [dict get $table variables] [tabletest::delay $table 15 1.25] [tabletest::delay $table 25 3.5]
} -result {{total_output_net_capacitance input_net_transition} 12.625 26.5}

test table-3.6 {an index that does not increase, a point on other variables, or a point that is not a number, fails} -body {
    set table [dict create variables input_net_transition index_1 {10 20 20 40} values {{1 2 3 4}}]
    set rise [tabletest::library_table $case cell_rise]
    list [catch {table::lookup $table {input_net_transition 15}} message] $message \
        [catch {table::lookup $rise {input_net_transition 15}} message] $message \
        [catch {table::lookup $rise {input_net_transition 15 total_output_net_capacitance 2 time 1}} message] $message \
        [catch {tabletest::delay $rise 15 Inf} message] $message
} -result {1 {index_1 of table does not increase: 20 follows 20} 1 {cell_rise in table_case.lib (template delay_3x3) has variables input_net_transition, total_output_net_capacitance, but the point gives input_net_transition} 1 {cell_rise in table_case.lib (template delay_3x3) has variables input_net_transition, total_output_net_capacitance, but the point gives input_net_transition, total_output_net_capacitance, time} 1 {the point gives 'Inf' on index_2 of cell_rise in table_case.lib, which is not a number}}

# Groups

test table-4.1 {a cell or pin that is missing or appears twice fails} -body {
    set library [kit::parse $case]
    set cell_node [table::cell $library DFFHQNx1_ASAP7_75t_R table_case.lib]
    set doubled [tabletest::altered doubled.lib {{pin (D)} {pin (CLK)}}]
    list [catch {table::cell $library DFFHQNx2_ASAP7_75t_R table_case.lib} message] $message \
        [catch {table::pin $cell_node SE table_case.lib} message] $message \
        [catch {table::pin [table::cell [kit::parse $doubled] DFFHQNx1_ASAP7_75t_R doubled.lib] CLK doubled.lib} message] $message
} -result {1 {no cell DFFHQNx2_ASAP7_75t_R in the library in table_case.lib} 1 {no pin SE in cell DFFHQNx1_ASAP7_75t_R in table_case.lib} 1 {pin CLK appears 2 times in cell DFFHQNx1_ASAP7_75t_R in doubled.lib (lines 60, 69)}}

test table-4.2 {timing groups are kept by related pin and timing type, and an attribute given twice fails} -body {
    set library [kit::parse $case]
    set pin [table::pin [table::cell $library DFFHQNx1_ASAP7_75t_R table_case.lib] QN table_case.lib]
    set twice [tabletest::altered twice.lib {{related_pin : "CLK";} {related_pin : "CLK"; related_pin : "D";}}]
    set pin_twice [table::pin [table::cell [kit::parse $twice] DFFHQNx1_ASAP7_75t_R twice.lib] QN twice.lib]
    list [llength [table::arcs $pin table_case.lib]] [llength [table::arcs $pin table_case.lib -related CLK]] \
        [llength [table::arcs $pin table_case.lib -related D]] \
        [llength [table::arcs $pin table_case.lib -related CLK -type rising_edge]] \
        [llength [table::arcs $pin table_case.lib -related CLK -type setup_rising]] \
        [catch {table::arcs $pin_twice twice.lib -related CLK} message] $message
} -result {1 1 0 1 0 1 {timing group at line 28 of pin QN in twice.lib has related_pin 2 times}}

# CCS vectors

test table-5.1 {vectors of 2 slews by 2 loads come back sorted by slew, then load, as numbers} -body {
    set vectors [tabletest::vectors $case rise]
    list [lmap vector $vectors {list [dict get $vector slew] [dict get $vector load]}] [lindex $vectors 1]
} -result {{{5 2} {5 10} {40 2} {40 10}} {slew 5 load 10 reference_time 4 times {0 6 25 70} currents {0.001 0.035 0.028 0.0001}}}

test table-5.2 {the fall vectors of the arc from CLK} -body {
    lmap vector [tabletest::vectors $case fall -related CLK] {
        list [dict get $vector slew] [dict get $vector load] [lindex [dict get $vector currents] 1]
    }
} -result {{5 2 -0.021} {5 10 -0.036} {40 2 -0.026} {40 10 -0.041}}

test table-5.3 {no output_current group on the pin, or none from the related pin asked for, fails} -body {
    set path [tabletest::altered no_fall.lib {output_current_fall output_current_none}]
    list [catch {tabletest::vectors $path fall} message] $message \
        [catch {tabletest::vectors $case rise -related D} message] $message \
        [catch {table::vectors [kit::parse $case] DFFHQNx1_ASAP7_75t_R D rise table_case.lib} message] $message
} -result {1 {no output_current_fall vectors on pin QN of cell DFFHQNx1_ASAP7_75t_R in no_fall.lib} 1 {no output_current_rise vectors on pin QN of cell DFFHQNx1_ASAP7_75t_R from D in table_case.lib} 1 {no output_current_rise vectors on pin D of cell DFFHQNx1_ASAP7_75t_R in table_case.lib}}

test table-5.4 {a vector with a garbled number fails} -body {
    set current [tabletest::altered current.lib {{0.001, 0.02, 0.01} {0.001, 0.0.2, 0.01}}]
    set time [tabletest::altered time.lib {{index_3 ("0, 4, 9, 20")} {index_3 ("0, 4, 9e, 20")}}]
    set reference [tabletest::altered reference.lib {{reference_time : 4;} {reference_time : 4x;}}]
    list [catch {tabletest::vectors $current rise} message] $message \
        [catch {tabletest::vectors $time rise} message] $message \
        [catch {tabletest::vectors $reference rise} message] $message
} -result {1 {kit: values of vector at line 48 of output_current_rise of pin QN of cell DFFHQNx1_ASAP7_75t_R in current.lib line 48 holds '0.0.2', which is not a number} 1 {kit: index_3 of vector at line 48 of output_current_rise of pin QN of cell DFFHQNx1_ASAP7_75t_R in time.lib line 48 holds '9e', which is not a number} 1 {reference_time of vector at line 48 of output_current_rise of pin QN of cell DFFHQNx1_ASAP7_75t_R in reference.lib is '4x', which is not a number}}

test table-5.5 {a vector whose times do not increase fails} -body {
    set path [tabletest::altered times.lib {{index_3 ("0, 4, 9, 20")} {index_3 ("0, 9, 4, 20")}}]
    tabletest::vectors $path rise
} -returnCodes error -result {index_3 of vector at line 48 of output_current_rise of pin QN of cell DFFHQNx1_ASAP7_75t_R in times.lib line 48 does not increase: 4 follows 9}

test table-5.6 {a slew row missing a load the other row has fails} -body {
    set path [tabletest::altered row.lib {{vector (ccs_current) { reference_time : 30; index_1 ("40"); index_2 ("10"); index_3 ("0, 20, 45, 90"); values ("0.001, 0.04, 0.03, 0.0002"); }} {}}]
    tabletest::vectors $path rise
} -returnCodes error -result {output_current_rise of pin QN of cell DFFHQNx1_ASAP7_75t_R in row.lib has no vector at slew 40.0 and load 10.0, which other slews have}

test table-5.7 {two vectors at one slew and load, a second slew in one vector, a missing reference time, times or currents, or more currents than times, fails} -body {
    set results {}
    foreach {name map} {
        twice.lib {{index_1 ("40"); index_2 ("2")} {index_1 ("40.0"); index_2 ("10")}}
        slews.lib {{index_1 ("5"); index_2 ("2")} {index_1 ("5, 10"); index_2 ("2")}}
        reference.lib {{reference_time : 4; index_1 ("5"); index_2 ("2")} {index_1 ("5"); index_2 ("2")}}
        count.lib {{0.001, 0.02, 0.01, 0.0005} {0.001, 0.02, 0.01, 0.0005, 0}}
        times.lib {{index_3 ("0, 4, 9, 20"); } {}}
        values.lib {{values ("0.001, 0.02, 0.01, 0.0005"); } {}}
    } {
        set path [tabletest::altered $name $map]
        lappend results [catch {tabletest::vectors $path rise} message] $message
    }
    set results
} -result {1 {output_current_rise of pin QN of cell DFFHQNx1_ASAP7_75t_R in twice.lib has two vectors at slew 40.0 and load 10 (lines 47 and 49)} 1 {vector at line 48 of output_current_rise of pin QN of cell DFFHQNx1_ASAP7_75t_R in slews.lib has 2 slew values instead of 1} 1 {kit: attribute reference_time is missing from vector at line 48 of output_current_rise of pin QN of cell DFFHQNx1_ASAP7_75t_R in reference.lib} 1 {vector at line 48 of output_current_rise of pin QN of cell DFFHQNx1_ASAP7_75t_R in count.lib has 5 currents for 4 times} 1 {vector at line 48 of output_current_rise of pin QN of cell DFFHQNx1_ASAP7_75t_R in times.lib has no index_3} 1 {vector at line 48 of output_current_rise of pin QN of cell DFFHQNx1_ASAP7_75t_R in values.lib has 0 values lines instead of 1}}

file delete -force $scratch
cleanupTests
